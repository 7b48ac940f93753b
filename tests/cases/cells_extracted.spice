* The cells of bench startup
* madtrim_pair, extracted by Magic
.subckt madtrim_pair D1 D2 D3 G X GS VSS
X0 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=10u
.ends
* madtrim_load, extracted by Magic
.subckt madtrim_load VREF VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
X0 VREF VREF VSS VSS sg13_lv_nmos w=0.5u l=1.4u
.ends
* madtrim_pd
.subckt madtrim_pd VDD VSS PD PDB VDDI VBPC BS
* header, open in PD
XP1 VDDI PDB VDD VDD sg13_lv_pmos w=0.15u l=2u
.ends
* madtrim_mirror
.subckt madtrim_mirror VDD VDDI VBP VBPC G GS D1 D2 D3 VREF BS VSS
XP2 VBP VBP VDDI VDDI sg13_lv_pmos w=0.5u l=10u
.ends
