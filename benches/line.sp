Madtrim line: supply sweep 0.8 to 1.32 V at codes 0, 31 and 63
.include benches/harness.spice

* One reference per code on a common supply through 10 ohm; a set TRIM pin is driven from
* the supply, as CMOS logic on the same VDD would drive it
vsup sup 0 {vdd}
rsup sup vdd 10
xdut0 vdd vref0 0 0 0 0 0 0 0 madtrim_bench
xdut31 vdd vref31 0 vdd vdd vdd vdd vdd 0 madtrim_bench
xdut63 vdd vref63 0 vdd vdd vdd vdd vdd vdd madtrim_bench

.nodeset v(xdut0.g)=0.13 v(xdut0.gs)=0.33 v(xdut0.d1)=0.42 v(xdut0.d3)=0.44
.nodeset v(xdut31.g)=0.13 v(xdut31.gs)=0.33 v(xdut31.d1)=0.42 v(xdut31.d3)=0.44
.nodeset v(xdut63.g)=0.13 v(xdut63.gs)=0.33 v(xdut63.d1)=0.42 v(xdut63.d3)=0.44

* The sweep starts at the top, where the first operating point is easiest to find
.control
save v(vref0) v(vref31) v(vref63) @n.xdut0.xcore.xmirror.xpc2.nsg13_lv_pmos[ids] @n.xdut31.xcore.xmirror.xpc2.nsg13_lv_pmos[ids] @n.xdut63.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]
dc vsup 1.32 0.8 -0.01
wrdata line.txt v(vref0) v(vref31) v(vref63) @n.xdut0.xcore.xmirror.xpc2.nsg13_lv_pmos[ids] @n.xdut31.xcore.xmirror.xpc2.nsg13_lv_pmos[ids] @n.xdut63.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]
.endc
.end
