* Small cell for the renamer: two parallel two-finger PMOS, two stacks and a MIM
* xnd with a length that is no number
.subckt names_cell A B G VDD VSS
* parallel units, two fingers each
xpa A G VDD VDD sg13_lv_pmos w=2u l=4u ng=2
XPB A G VDD VDD sg13_lv_pmos
+ w=2u l=4u ng=2
* single device on a named inner net
xpc tap G VDD VDD sg13_lv_pmos w=1u l=4u ; beside the units
* two stacks, middle nets unnamed in the extraction
xna B G M1 VSS sg13_lv_nmos w=0.5u l=2u
xnb M1 G VSS VSS sg13_lv_nmos w=0.5u l=2u
xnc B G M2 VSS sg13_lv_nmos w=0.5u l=2u
xnd M2 G VSS VSS sg13_lv_nmos w=0.5u l=two
xc A VSS cap_cmim w=7u l=7u
.ends names_cell
