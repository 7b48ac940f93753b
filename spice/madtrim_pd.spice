* Madtrim power-down: header, VDDI discharge, cascode-gate clamp, mirror-gate hold, bias-sink
* switch, VREF pull-down and D3 and D1 discharges
.subckt madtrim_pd VDD VSS PD PDB VDDI VBPC VBP BS VREF D3 D1

* PD inverter, long PMOS and stacked NMOS to keep off-state leakage low at ff, 70 C
xip PDB PD VDD VDD sg13_lv_pmos w=0.15u l=2u
xina PDB PD INM VSS sg13_lv_nmos w=0.15u l=0.13u
xinb INM PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* Header, gate on the PD pin so it sees a full VDD; a few millivolts of drop at 75 nA
xhdr VDDI PD VDD VDD sg13_lv_pmos w=0.3u l=0.5u

* VDDI discharge, two minimum NMOS: with VDDI at VSS no branch runs on the header's leakage
xdda VDDI PD DDM VSS sg13_lv_nmos w=0.15u l=0.13u
xddb DDM PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* VBPC clamp to VDDI, the cascodes' own off rail; in normal operation at V_GS = -VBPC
xcl VDDI PD VBPC VSS sg13_lv_nmos w=0.3u l=0.13u

* VBP hold at VDD, so that the mirror wakes with no current. Short devices, since a 0.15/5 um
* pair tunnelled 0.4 nA from its gate in power-down. While running HBM is held low, so the
* lower device sits at V_GS = VDD - VBP.
xhba VBP PDB HBM VDD sg13_lv_pmos w=0.15u l=0.13u
xhbb HBM PDB VDD VDD sg13_lv_pmos w=0.15u l=0.5u
* HBM holder, long against leakage in power-down
xhbl VSS PD HBM VDD sg13_lv_pmos w=0.15u l=2u

* Cascode-bias sink switch, open in power-down; carries 2.4 nA at tt
xbs BS PDB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* VREF pull-down, three minimum NMOS. While running VPM is held at VDDI, so the upper device
* sits at V_GS = -VREF and the lower two carry all of VDDI
xvpa VREF PD VPM VSS sg13_lv_nmos w=0.15u l=0.13u
xvpb VPM PD VPL VSS sg13_lv_nmos w=0.15u l=0.13u
xvpc VPL PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* VPM hold, minimum size for least gate current from VDDI
xvph VPM PD VDDI VDD sg13_lv_pmos w=0.15u l=0.13u

* D3 discharge, two minimum NMOS with their middle node held at VDDI while running, as for VREF.
* Left alone, D3 rests near 0.27 V in power-down on the N2 cascode's gate current from VBP, so
* the kick, which pulls VBP into D3, woke the mirror only weakly after a long power-down.
xd3a D3 PD D3M VSS sg13_lv_nmos w=0.15u l=0.13u
xd3b D3M PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xd3h D3M PD VDDI VDD sg13_lv_pmos w=0.15u l=0.13u
* D1 discharge, the same three devices. Left alone, D1 holds its running level through a short
* power-down while G decays; on release the mirror's surge lifts D1 further, the N1 follower
* drives G past its working level, N1 pulls D1 into triode and G and the core current collapse
xd1a D1 PD D1M VSS sg13_lv_nmos w=0.15u l=0.13u
xd1b D1M PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xd1h D1M PD VDDI VDD sg13_lv_pmos w=0.15u l=0.13u
.ends madtrim_pd
