* The cells of bench startup
* madtrim_pd
.subckt madtrim_pd VDD VSS PD PDB VDDI VBPC BS
XP1 VDDI PDB VDD VDD sg13_lv_pmos w=0.15u l=2u
.ends
* madtrim_pair
.subckt madtrim_pair D1 D2 D3 G X GS VSS
XN1 D1 G VSS VSS sg13_lv_nmos w=0.5u l=10u
.ends
