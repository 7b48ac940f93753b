* Madtrim weak-inversion pair and self-cascode
.subckt madtrim_pair D1 D2 D3 G X GS VSS

* N1, one unit: two 4-finger 0.5/10 um in series (W/L = 2/20), long against DIBL
xn1a D1 G N1M VSS sg13_lv_nmos w=2u l=10u ng=4
xn1b N1M G VSS VSS sg13_lv_nmos w=2u l=10u ng=4

* N2, twelve units, so V_X = U_T ln 12. Against ln 8 the self-cascode sits deeper in moderate
* inversion, which takes the loop's return at its working point from about 0.65 to 0.57.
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
xn2ia D2 G N2MI VSS sg13_lv_nmos w=2u l=10u ng=4
xn2ib N2MI G X VSS sg13_lv_nmos w=2u l=10u ng=4
xn2ja D2 G N2MJ VSS sg13_lv_nmos w=2u l=10u ng=4
xn2jb N2MJ G X VSS sg13_lv_nmos w=2u l=10u ng=4
xn2ka D2 G N2MK VSS sg13_lv_nmos w=2u l=10u ng=4
xn2kb N2MK G X VSS sg13_lv_nmos w=2u l=10u ng=4
xn2la D2 G N2ML VSS sg13_lv_nmos w=2u l=10u ng=4
xn2lb N2ML G X VSS sg13_lv_nmos w=2u l=10u ng=4

* N3, eight 0.3/10 um units in series (W/L = 0.3/80), saturated at I_C. The units are narrower
* than the 0.5 um of the other ratio-critical devices, because at 0.5 um the same W/L takes
* 133 um2 for N3 and N4 and three times their gate current.
xn3a D3 GS N3M1 VSS sg13_lv_nmos w=0.3u l=10u
xn3b N3M1 GS N3M2 VSS sg13_lv_nmos w=0.3u l=10u
xn3c N3M2 GS N3M3 VSS sg13_lv_nmos w=0.3u l=10u
xn3d N3M3 GS N3M4 VSS sg13_lv_nmos w=0.3u l=10u
xn3e N3M4 GS N3M5 VSS sg13_lv_nmos w=0.3u l=10u
xn3f N3M5 GS N3M6 VSS sg13_lv_nmos w=0.3u l=10u
xn3g N3M6 GS N3M7 VSS sg13_lv_nmos w=0.3u l=10u
xn3h N3M7 GS X VSS sg13_lv_nmos w=0.3u l=10u

* N4, eight units as N3 (S3/S4 = 1), triode at 2 I_C; sets I_C near 4.6 nA at tt
xn4a X GS N4M1 VSS sg13_lv_nmos w=0.3u l=10u
xn4b N4M1 GS N4M2 VSS sg13_lv_nmos w=0.3u l=10u
xn4c N4M2 GS N4M3 VSS sg13_lv_nmos w=0.3u l=10u
xn4d N4M3 GS N4M4 VSS sg13_lv_nmos w=0.3u l=10u
xn4e N4M4 GS N4M5 VSS sg13_lv_nmos w=0.3u l=10u
xn4f N4M5 GS N4M6 VSS sg13_lv_nmos w=0.3u l=10u
xn4g N4M6 GS N4M7 VSS sg13_lv_nmos w=0.3u l=10u
xn4h N4M7 GS VSS VSS sg13_lv_nmos w=0.3u l=10u
.ends madtrim_pair
