Madtrim line: supply sweep 0.8 to 1.32 V at codes 0, 31 and 63
.include spice/madtrim.spice

* One reference per code on a common supply through 10 ohm; a set TRIM pin is tied to the
* supply through 1 kohm, as CMOS logic on the same VDD would drive it
vsup sup 0 {vdd}
rsup sup vdd 10
rpd 0 pd 1k

* Code 0
xdut0 vdd 0 vref0 pd t0 t0 t0 t0 t0 t0 madtrim
rc0 0 t0 1k
xcl0 vref0 0 cap_cmim w=36.5u l=36.5u

* Code 31
xdut31 vdd 0 vref31 pd h31 h31 h31 h31 h31 l31 madtrim
rh31 vdd h31 1k
rl31 0 l31 1k
xcl31 vref31 0 cap_cmim w=36.5u l=36.5u

* Code 63
xdut63 vdd 0 vref63 pd h63 h63 h63 h63 h63 h63 madtrim
rh63 vdd h63 1k
xcl63 vref63 0 cap_cmim w=36.5u l=36.5u

.nodeset v(xdut0.g)=0.13 v(xdut0.gs)=0.23 v(xdut0.d1)=0.39 v(xdut0.d3)=0.44
.nodeset v(xdut31.g)=0.13 v(xdut31.gs)=0.23 v(xdut31.d1)=0.39 v(xdut31.d3)=0.44
.nodeset v(xdut63.g)=0.13 v(xdut63.gs)=0.23 v(xdut63.d1)=0.39 v(xdut63.d3)=0.44

* The sweep starts at the top, where the first operating point is easiest to find
.control
save v(vref0) v(vref31) v(vref63) @n.xdut0.xmirror.xp2.nsg13_lv_pmos[ids] @n.xdut31.xmirror.xp2.nsg13_lv_pmos[ids] @n.xdut63.xmirror.xp2.nsg13_lv_pmos[ids]
dc vsup 1.32 0.8 -0.01
wrdata line.txt v(vref0) v(vref31) v(vref63) @n.xdut0.xmirror.xp2.nsg13_lv_pmos[ids] @n.xdut31.xmirror.xp2.nsg13_lv_pmos[ids] @n.xdut63.xmirror.xp2.nsg13_lv_pmos[ids]
.endc
.end
