* Madtrim top: connects the blocks and adds estimated wire loads
.subckt madtrim VDD VSS VREF PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
xpd VDD VSS PD PDB VDDI VBPC BS madtrim_pd
xstart VDD VDDI VSS PD VBP VBPC GS G D3 madtrim_startup
xmirror VDD VDDI VBP VBPC G GS D1 D2 D3 VREF BS VSS madtrim_mirror
xshift VDDI D1 G D3 GS VSS madtrim_shift
xpair D1 D2 D3 G X GS VSS madtrim_pair
xload VREF VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 madtrim_load

* Estimated wire loads between the blocks, 2 fF a short local net and 10 fF the long ones.
* X lies inside the drawn pair, whose extraction carries its wiring.
xwvbp VBP VSS cparasitic c=10f
xwvbpc VBPC VSS cparasitic c=10f
xwg G VSS cparasitic c=5f
xwgs GS VSS cparasitic c=5f
xwd1 D1 VSS cparasitic c=2f
xwd2 D2 VSS cparasitic c=2f
xwd3 D3 VSS cparasitic c=2f
xwvref VREF VSS cparasitic c=10f
xwvddi VDDI VSS cparasitic c=10f
.ends madtrim
