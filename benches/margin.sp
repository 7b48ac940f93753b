Madtrim margin: V_DS headroom of the pair and of every cascoded device at code 31
.include spice/madtrim.spice

* Supply, pins and load, code 31
vsup sup 0 {vdd}
rsup sup vdd 10
vlogic logic 0 {vdd}
rt0 logic t0 1k
rt1 logic t1 1k
rt2 logic t2 1k
rt3 logic t3 1k
rt4 logic t4 1k
rt5 0 t5 1k
rpd 0 pd 1k
xdut vdd 0 vref pd t0 t1 t2 t3 t4 t5 madtrim
xcl vref 0 cap_cmim w=36.5u l=36.5u

.control
save all
op
let icore = @n.xdut.xmirror.xp2.nsg13_lv_pmos[ids]
echo "icore $&icore"
* One line a device: V_DS and the model's V_DSsat, both as magnitudes. N1 and N2 are
* stacks of two, so their V_DS is taken across the stack.
let vds = v(xdut.d1)
echo "device n1 pair $&vds 0"
let vds = v(xdut.d2) - v(xdut.x)
echo "device n2 pair $&vds 0"
* N3 is a stack of two, with its drain lifted above its gate to D3
let vds = v(xdut.d3) - v(xdut.x)
echo "device n3 n3 $&vds 0"
let vds = abs(@n.xdut.xmirror.xnc2.nsg13_lv_nmos[vds])
let vdss = abs(@n.xdut.xmirror.xnc2.nsg13_lv_nmos[vdss])
echo "device nc2 cascode $&vds $&vdss"
let vds = abs(@n.xdut.xmirror.xp2.nsg13_lv_pmos[vds])
let vdss = abs(@n.xdut.xmirror.xp2.nsg13_lv_pmos[vdss])
echo "device p2 cascode $&vds $&vdss"
let vds = abs(@n.xdut.xmirror.xp3.nsg13_lv_pmos[vds])
let vdss = abs(@n.xdut.xmirror.xp3.nsg13_lv_pmos[vdss])
echo "device p3 cascode $&vds $&vdss"
let vds = abs(@n.xdut.xmirror.xp4a.nsg13_lv_pmos[vds])
let vdss = abs(@n.xdut.xmirror.xp4a.nsg13_lv_pmos[vdss])
echo "device p4 cascode $&vds $&vdss"
let vds = abs(@n.xdut.xmirror.xpc2.nsg13_lv_pmos[vds])
let vdss = abs(@n.xdut.xmirror.xpc2.nsg13_lv_pmos[vdss])
echo "device pc2 cascode $&vds $&vdss"
let vds = abs(@n.xdut.xmirror.xpc3.nsg13_lv_pmos[vds])
let vdss = abs(@n.xdut.xmirror.xpc3.nsg13_lv_pmos[vdss])
echo "device pc3 cascode $&vds $&vdss"
let vds = abs(@n.xdut.xmirror.xpc4a.nsg13_lv_pmos[vds])
let vdss = abs(@n.xdut.xmirror.xpc4a.nsg13_lv_pmos[vdss])
echo "device pc4 cascode $&vds $&vdss"
.endc
.end
