* Madtrim PMOS mirror, cascode bias and N2 cascode
* Every mirror device is the same 2/10 um unit (two fingers) and every cascode the same 1/2 um unit,
* so branch ratios are unit counts. Long mirror units for matching; gate current at
* V_SG = 0.3 V is far below 1 % of 5 nA. Every n-well is tied to VDD, not to the switched
* VDDI, so that no P+ junction can be forward biased into a well that follows VDDI down.
.subckt madtrim_mirror VDD VDDI VBP VBPC G GS D1 D2 D3 VREF BS VSS

* Reference branch: N2 through its cascode into the diode at VBP. The lv PMOS sits at only
* 0.23 to 0.38 V of V_SG here, too little for a cascode under the diode as well, so the
* diode has none and the output cascodes hold every other unit at the same V_SD.
xp1 VBP VBP VDDI VDD sg13_lv_pmos w=2u l=10u ng=2
* N2 cascode: long against DIBL, gate on N3's lifted drain D3, so that N2's drain sits
* with N3's, above 6 U_T at ff, 70 C, at any supply
xnc2 VBP D3 D2 VSS sg13_lv_nmos w=4u l=4u ng=2

* N1 branch
xp2 S2 VBP VDDI VDD sg13_lv_pmos w=2u l=10u ng=2
xpc2 D1 VBPC S2 VDD sg13_lv_pmos w=1u l=2u

* N3 branch, into N3's drain D3. Its cascode is a third of the others' width: the higher
* V_SG lifts S3 about 35 mV and gives D3, which sits highest of the cascoded drains at ss, 0 C,
* that much more room, at the cost of the same amount of p3's V_SD at ff, 70 C.
xp3 S3 VBP VDDI VDD sg13_lv_pmos w=2u l=10u ng=2
xpc3 D3 VBPC S3 VDD sg13_lv_pmos w=0.3u l=2u

* Load branch, gain 4
xp4a S4 VBP VDDI VDD sg13_lv_pmos w=2u l=10u ng=2
xp4b S4 VBP VDDI VDD sg13_lv_pmos w=2u l=10u ng=2
xp4c S4 VBP VDDI VDD sg13_lv_pmos w=2u l=10u ng=2
xp4d S4 VBP VDDI VDD sg13_lv_pmos w=2u l=10u ng=2
xpc4a VREF VBPC S4 VDD sg13_lv_pmos w=1u l=2u
xpc4b VREF VBPC S4 VDD sg13_lv_pmos w=1u l=2u
xpc4c VREF VBPC S4 VDD sg13_lv_pmos w=1u l=2u
xpc4d VREF VBPC S4 VDD sg13_lv_pmos w=1u l=2u

* Cascode bias: a half-width replica of a mirror unit over a cascode replica at a quarter of
* the cascodes' density, both at I_C. This sets every mirror unit's V_SD about 25 mV below the
* diode's V_SG, which the N1 and N3 branch cascodes need at ss, 0 C.
xpb1 B1 B1 VDDI VDD sg13_lv_pmos w=1u l=10u
xpb2 VBPC VBPC B1 VDD sg13_lv_pmos w=4u l=2u ng=2
* Bias sink on the pair gate, W/L = 1/10 like N1's 2/20, so it sinks I_C (5.9 nA at tt).
* Its source BS goes to VSS through
* the power-down switch, because a long NMOS at V_GS = 0 leaks nanoamps at ff, 70 C with
* VBPC clamped to VDD.
xnb VBPC G BS VSS sg13_lv_nmos w=1u l=10u ng=2

* 75 fF on the cascode gate, a MIM because VBPC sits above 0.3 V. It holds VBPC against the
* charge the PD edge couples in; with a clamp to VDD and without it, VBPC overshot VDD and
* forward-biased the cascodes' drain junctions at ss, 0 C.
xcb VBPC VSS cap_cmim w=7u l=7u
.ends madtrim_mirror
