* Madtrim PMOS mirror, cascode bias and N2 cascode
* Every mirror device is one 2/10 um unit (two fingers), long for matching, so branch ratios
* are unit counts. Every n-well is tied to VDD, so no P+ junction forward-biases into VDDI.
.subckt madtrim_mirror VDD VDDI VBP VBPC G D1 D2 D3 VREF BS VSS

* Reference branch: N2 through its cascode into the diode at VBP; no cascode under the diode,
* for which 0.23 to 0.38 V of V_SG leaves no room
xp1 VBP VBP VDDI VDD sg13_lv_pmos w=2u l=10u ng=2
* N2 cascode, long against DIBL; gate on D3, so N2's drain sits with N3's at any supply
xnc2 VBP D3 D2 VSS sg13_lv_nmos w=4u l=4u

* N1 branch, cascode 1/2 um
xp2 S2 VBP VDDI VDD sg13_lv_pmos w=2u l=10u ng=2
xpc2 D1 VBPC S2 VDD sg13_lv_pmos w=1u l=2u

* N3 branch, cascode 0.6/2 um: narrower than the others, so its higher V_SG gives D3 room at
* ss, 0 C, but no narrower, since it takes the same from p3's V_SD at ff, 70 C
xp3 S3 VBP VDDI VDD sg13_lv_pmos w=2u l=10u ng=2
xpc3 D3 VBPC S3 VDD sg13_lv_pmos w=0.6u l=2u

* Load branch, gain 4, cascodes 1/2 um
xp4a S4 VBP VDDI VDD sg13_lv_pmos w=2u l=10u ng=2
xp4b S4 VBP VDDI VDD sg13_lv_pmos w=2u l=10u ng=2
xp4c S4 VBP VDDI VDD sg13_lv_pmos w=2u l=10u ng=2
xp4d S4 VBP VDDI VDD sg13_lv_pmos w=2u l=10u ng=2
xpc4a VREF VBPC S4 VDD sg13_lv_pmos w=1u l=2u
xpc4b VREF VBPC S4 VDD sg13_lv_pmos w=1u l=2u
xpc4c VREF VBPC S4 VDD sg13_lv_pmos w=1u l=2u
xpc4d VREF VBPC S4 VDD sg13_lv_pmos w=1u l=2u

* Cascode bias at I_C/2, at twice the units' and a quarter of the cascodes' density, so the
* mirror units' V_SD sits about 25 mV below the diode's V_SG
* xpb1 is one 1/20 um device, because a series pair's middle node floats in power-down
xpb1 B1 B1 VDDI VDD sg13_lv_pmos w=1u l=20u
xpb2 VBPC VBPC B1 VDD sg13_lv_pmos w=2u l=2u
* Bias sink, N1's stack at half its width, so it sinks I_C/2 with little DIBL at V_DS 0.9 V.
* BS goes to VSS through the power-down switch, since the sink leaks at ff, 70 C with VBPC
* at VDDI.
xnba VBPC G NBM VSS sg13_lv_nmos w=1u l=10u ng=2
xnbb NBM G BS VSS sg13_lv_nmos w=1u l=10u ng=2

* 75 fF MIM on the cascode gate, against the charge the PD edge couples into VBPC
xcb VBPC VSS cap_cmim w=7u l=7u
.ends madtrim_mirror
