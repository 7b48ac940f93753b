* names_cell, extracted by Magic
* one finger of XPB missing
.subckt names_cell A B G VDD VSS
X0 VSS VSS VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0 ps=0 w=0.5u l=2u pre_layout=0
X1 net_1_2 G VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=2u pre_layout=0
X2 B G net_3_4 VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=2u pre_layout=0
X3 B G net_1_2 VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=2u pre_layout=0
X4 VSS G net_3_4 VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=2u pre_layout=0
X5 A G VDD VDD sg13_lv_pmos ad=0.19p pd=2.38u as=0.19p ps=2.38u w=1u l=4u pre_layout=0
X6 VDD G A VDD sg13_lv_pmos ad=0.19p pd=2.38u as=0.19p ps=2.38u w=1u l=4u pre_layout=0
X7 A G VDD VDD sg13_lv_pmos ad=0.19p pd=2.38u as=0.19p ps=2.38u w=1u l=4u pre_layout=0
X9 tap G VDD VDD sg13_lv_pmos ad=0.19p pd=2.38u as=0.19p ps=2.38u w=1u l=4u pre_layout=0
X10 VDD VDD VDD VDD sg13_lv_pmos ad=0.19p pd=2.38u as=0 ps=0 w=1u l=4u pre_layout=0
X11 A VSS cap_cmim w=7u l=7u
C0 A VSS 1.2f
C1 net_3_4 G 0.31f
Cw2 net_1_2 VSS 2.5e-17
.ends names_cell
