* names_stacks, extracted by Magic
.subckt names_stacks B G H VSS
X0 B G net_5_1 VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=2u pre_layout=0
X1 net_5_1 H VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=2u pre_layout=0
X2 B G net_7_3 VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=2u pre_layout=0
X3 net_7_3 G VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=2u pre_layout=0
.ends names_stacks
