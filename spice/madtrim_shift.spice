* Madtrim level shifts closing the diode connections of N1 and N3
.subckt madtrim_shift VDDI D1 G D3 GS VSS

* N1 follower, four 0.15/10 um in series (6 um2); its V_GS holds within 25 mV from 0 to 70 C
xf1a VDDI D1 F1M1 VSS sg13_lv_nmos w=0.15u l=10u
xf1b F1M1 D1 F1M2 VSS sg13_lv_nmos w=0.15u l=10u
xf1c F1M2 D1 F1M3 VSS sg13_lv_nmos w=0.15u l=10u
xf1d F1M3 D1 G VSS sg13_lv_nmos w=0.15u l=10u

* N1 follower sink, three 0.15/10 um in series: 5.3 nA at tt, 2.8 nA at ss, 0 C
xk1a G GS K1M1 VSS sg13_lv_nmos w=0.15u l=10u
xk1b K1M1 GS K1M2 VSS sg13_lv_nmos w=0.15u l=10u
xk1c K1M2 GS VSS VSS sg13_lv_nmos w=0.15u l=10u

* N1 loop compensation, 108 fF: 54 deg at tt; a larger one slows the start-up at ss, 0 C
xcc D1 VSS cap_cmim w=8.5u l=8.5u

* N3 follower, two 0.5/10 um in series: D3 sits 0.13 V (ff, 70 C) to 0.27 V (ss, 0 C) above GS
xf3a VDDI D3 F3M VSS sg13_lv_nmos w=0.5u l=10u
xf3b F3M D3 GS VSS sg13_lv_nmos w=0.5u l=10u

* N3 follower sink, a diode of ten 0.5/5 um pair units in series, about I_C
xk3a GS GS K3M1 VSS sg13_lv_nmos w=0.5u l=5u
xk3b K3M1 GS K3M2 VSS sg13_lv_nmos w=0.5u l=5u
xk3c K3M2 GS K3M3 VSS sg13_lv_nmos w=0.5u l=5u
xk3d K3M3 GS K3M4 VSS sg13_lv_nmos w=0.5u l=5u
xk3e K3M4 GS K3M5 VSS sg13_lv_nmos w=0.5u l=5u
xk3f K3M5 GS K3M6 VSS sg13_lv_nmos w=0.5u l=5u
xk3g K3M6 GS K3M7 VSS sg13_lv_nmos w=0.5u l=5u
xk3h K3M7 GS K3M8 VSS sg13_lv_nmos w=0.5u l=5u
xk3i K3M8 GS K3M9 VSS sg13_lv_nmos w=0.5u l=5u
xk3j K3M9 GS VSS VSS sg13_lv_nmos w=0.5u l=5u

* N3 loop compensation, 150 fF
xc3 D3 VSS cap_cmim w=10u l=10u
.ends madtrim_shift
