* Madtrim weak-inversion pair and self-cascode
.subckt madtrim_pair D1 D2 D3 G X GS VSS

* N1, one unit: two 4-finger 0.5/10 um in series (W/L = 2/20), long against DIBL
xn1a D1 G N1M VSS sg13_lv_nmos w=2u l=10u ng=4
xn1b N1M G VSS VSS sg13_lv_nmos w=2u l=10u ng=4

* N2, eight units, so V_X = U_T ln 8
xn2aa D2 G N2MA VSS sg13_lv_nmos w=2u l=10u ng=4
xn2ab N2MA G X VSS sg13_lv_nmos w=2u l=10u ng=4
xn2ba D2 G N2MB VSS sg13_lv_nmos w=2u l=10u ng=4
xn2bb N2MB G X VSS sg13_lv_nmos w=2u l=10u ng=4
xn2ca D2 G N2MC VSS sg13_lv_nmos w=2u l=10u ng=4
xn2cb N2MC G X VSS sg13_lv_nmos w=2u l=10u ng=4
xn2da D2 G N2MD VSS sg13_lv_nmos w=2u l=10u ng=4
xn2db N2MD G X VSS sg13_lv_nmos w=2u l=10u ng=4
xn2ea D2 G N2ME VSS sg13_lv_nmos w=2u l=10u ng=4
xn2eb N2ME G X VSS sg13_lv_nmos w=2u l=10u ng=4
xn2fa D2 G N2MF VSS sg13_lv_nmos w=2u l=10u ng=4
xn2fb N2MF G X VSS sg13_lv_nmos w=2u l=10u ng=4
xn2ga D2 G N2MG VSS sg13_lv_nmos w=2u l=10u ng=4
xn2gb N2MG G X VSS sg13_lv_nmos w=2u l=10u ng=4
xn2ha D2 G N2MH VSS sg13_lv_nmos w=2u l=10u ng=4
xn2hb N2MH G X VSS sg13_lv_nmos w=2u l=10u ng=4

* N3, two 0.5/5 um units in series (W/L = 0.5/10), saturated at I_C
xn3a D3 GS N3M VSS sg13_lv_nmos w=0.5u l=5u
xn3b N3M GS X VSS sg13_lv_nmos w=0.5u l=5u

* N4, four units (W/L = 0.5/20), triode at 2 I_C; S3/S4 = 2 sets I_C near 5 nA at tt
xn4a X GS N4M1 VSS sg13_lv_nmos w=0.5u l=5u
xn4b N4M1 GS N4M2 VSS sg13_lv_nmos w=0.5u l=5u
xn4c N4M2 GS N4M3 VSS sg13_lv_nmos w=0.5u l=5u
xn4d N4M3 GS VSS VSS sg13_lv_nmos w=0.5u l=5u
.ends madtrim_pair
