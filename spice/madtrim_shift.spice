* Madtrim level shifts closing the diode connections of N1 and N3
.subckt madtrim_shift VDDI D1 G D3 GS VSS

* N1 follower, eight 0.3/10 um in series. Its V_GS moves far less between ss, 0 C and ff, 70 C
* than that of the 0.15 um units, which gave N1 no V_DS margin at ff, 70 C.
xf1a VDDI D1 F1M1 VSS sg13_lv_nmos w=0.3u l=10u
xf1b F1M1 D1 F1M2 VSS sg13_lv_nmos w=0.3u l=10u
xf1c F1M2 D1 F1M3 VSS sg13_lv_nmos w=0.3u l=10u
xf1d F1M3 D1 F1M4 VSS sg13_lv_nmos w=0.3u l=10u
xf1e F1M4 D1 F1M5 VSS sg13_lv_nmos w=0.3u l=10u
xf1f F1M5 D1 F1M6 VSS sg13_lv_nmos w=0.3u l=10u
xf1g F1M6 D1 F1M7 VSS sg13_lv_nmos w=0.3u l=10u
xf1h F1M7 D1 G VSS sg13_lv_nmos w=0.3u l=10u

* N1 follower sink, ten 0.15/10 um in series: 4.8 nA (ss, 0 C), 6.0 nA (tt), 3.6 nA (ff, 70 C)
xk1a G GS K1M1 VSS sg13_lv_nmos w=0.15u l=10u
xk1b K1M1 GS K1M2 VSS sg13_lv_nmos w=0.15u l=10u
xk1c K1M2 GS K1M3 VSS sg13_lv_nmos w=0.15u l=10u
xk1d K1M3 GS K1M4 VSS sg13_lv_nmos w=0.15u l=10u
xk1e K1M4 GS K1M5 VSS sg13_lv_nmos w=0.15u l=10u
xk1f K1M5 GS K1M6 VSS sg13_lv_nmos w=0.15u l=10u
xk1g K1M6 GS K1M7 VSS sg13_lv_nmos w=0.15u l=10u
xk1h K1M7 GS K1M8 VSS sg13_lv_nmos w=0.15u l=10u
xk1i K1M8 GS K1M9 VSS sg13_lv_nmos w=0.15u l=10u
xk1j K1M9 GS VSS VSS sg13_lv_nmos w=0.15u l=10u

* N1 loop compensation, 216 fF
xcc D1 VSS cap_cmim w=12u l=12u

* N3 follower, wide and short: D3 sits 25 mV (ff, 70 C) to 170 mV (ss, 0 C) above GS, which
* leaves N3's cascode its V_SD at ss, 0 C
xf3 VDDI D3 GS VSS sg13_lv_nmos w=4u l=4u

* N3 follower sink, a diode of nine 0.15/10 um in series: 5.3 nA (ss, 0 C), 7.5 nA (tt), 10 nA
* (ff, 70 C)
xk3a GS GS K3M1 VSS sg13_lv_nmos w=0.15u l=10u
xk3b K3M1 GS K3M2 VSS sg13_lv_nmos w=0.15u l=10u
xk3c K3M2 GS K3M3 VSS sg13_lv_nmos w=0.15u l=10u
xk3d K3M3 GS K3M4 VSS sg13_lv_nmos w=0.15u l=10u
xk3e K3M4 GS K3M5 VSS sg13_lv_nmos w=0.15u l=10u
xk3f K3M5 GS K3M6 VSS sg13_lv_nmos w=0.15u l=10u
xk3g K3M6 GS K3M7 VSS sg13_lv_nmos w=0.15u l=10u
xk3h K3M7 GS K3M8 VSS sg13_lv_nmos w=0.15u l=10u
xk3i K3M8 GS VSS VSS sg13_lv_nmos w=0.15u l=10u

* N3 loop compensation, 600 fF. The N3 and N4 gates load GS, so the follower's pole sits near
* the loop's crossing and D3 must carry the dominant pole well below it: 56 deg at ss, 0 C.
xc3 D3 VSS cap_cmim w=20u l=20u
.ends madtrim_shift
