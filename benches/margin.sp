Madtrim margin: V_DS headroom of the pair and of every cascoded device at code 31
.include benches/harness.spice

* Supply, pins and load, code 31
vsup sup 0 {vdd}
rsup sup vdd 10
vlogic logic 0 {vdd}
xdut vdd vref 0 logic logic logic logic logic 0 madtrim_bench

.control
save all
op
let icore = @n.xdut.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]
echo "icore $&icore"

* I_C and VREF at code 31, for their spread over seeds
let ic_na = icore*1e9
let vref_v = v(vref)
echo "ic_na = $&ic_na"
echo "vref_v = $&vref_v"
* One line a device: V_DS and the model's V_DSsat, both as magnitudes. N1 and N2 are
* stacks of two, so their V_DS is taken across the stack.
let vds = v(xdut.d1)
echo "device n1 pair $&vds 0"
let vds = v(xdut.d2) - v(xdut.x)
echo "device n2 pair $&vds 0"
* N3 is a stack of two, with its drain lifted above its gate to D3
let vds = v(xdut.d3) - v(xdut.x)
echo "device n3 n3 $&vds 0"
let vds = abs(@n.xdut.xcore.xmirror.xnc2.nsg13_lv_nmos[vds])
let vdss = abs(@n.xdut.xcore.xmirror.xnc2.nsg13_lv_nmos[vdss])
echo "device nc2 cascode $&vds $&vdss"
let vds = abs(@n.xdut.xcore.xmirror.xp2.nsg13_lv_pmos[vds])
let vdss = abs(@n.xdut.xcore.xmirror.xp2.nsg13_lv_pmos[vdss])
echo "device p2 cascode $&vds $&vdss"
let vds = abs(@n.xdut.xcore.xmirror.xp3.nsg13_lv_pmos[vds])
let vdss = abs(@n.xdut.xcore.xmirror.xp3.nsg13_lv_pmos[vdss])
echo "device p3 cascode $&vds $&vdss"
let vds = abs(@n.xdut.xcore.xmirror.xp4a.nsg13_lv_pmos[vds])
let vdss = abs(@n.xdut.xcore.xmirror.xp4a.nsg13_lv_pmos[vdss])
echo "device p4 cascode $&vds $&vdss"
let vds = abs(@n.xdut.xcore.xmirror.xpc2.nsg13_lv_pmos[vds])
let vdss = abs(@n.xdut.xcore.xmirror.xpc2.nsg13_lv_pmos[vdss])
echo "device pc2 cascode $&vds $&vdss"
let vds = abs(@n.xdut.xcore.xmirror.xpc3.nsg13_lv_pmos[vds])
let vdss = abs(@n.xdut.xcore.xmirror.xpc3.nsg13_lv_pmos[vdss])
echo "device pc3 cascode $&vds $&vdss"
let vds = abs(@n.xdut.xcore.xmirror.xpc4a.nsg13_lv_pmos[vds])
let vdss = abs(@n.xdut.xcore.xmirror.xpc4a.nsg13_lv_pmos[vdss])
echo "device pc4 cascode $&vds $&vdss"
.endc
.end
