* Madtrim top
.subckt madtrim VDD VSS VREF PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
xcore VDD VSS VREF PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDDI VBP VBPC G GS X D1 D1 D2 D2 D3 D3
+ madtrim_core
.ends madtrim

* Blocks and the nets between them. D1, D2 and D3 come as two ports each, which the top joins
* and the loop benches keep apart: D1F and D3F are the follower sides, D2M the N2 cascode's source.
.subckt madtrim_core VDD VSS VREF PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDDI VBP VBPC G GS X
+ D1 D1F D2 D2M D3 D3F
xpd VDD VSS PD PDB VDDI VBPC VBP BS VREF D3 D1 madtrim_pd
xstart VDD VDDI VSS PD VBP VBPC GS G D3 madtrim_startup
xmirror VDD VDDI VBP VBPC G D1 D2M D3 VREF BS VSS madtrim_mirror
xshift VDDI D1F G D3F GS VSS madtrim_shift
xpair D1 D2 D3 G X GS VSS madtrim_pair
xload VREF VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 madtrim_load
.ends madtrim_core
