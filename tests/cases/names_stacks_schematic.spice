* Two stacks that differ only in the lower gate
.subckt names_stacks B G H VSS
xa1 B G M1 VSS sg13_lv_nmos w=0.5u l=2u
xb1 M1 G VSS VSS sg13_lv_nmos w=0.5u l=2u
xa2 B G M2 VSS sg13_lv_nmos w=0.5u l=2u
xb2 M2 H VSS VSS sg13_lv_nmos w=0.5u l=2u
.ends names_stacks
