Madtrim shift: V_GS of the two followers at their working current, code 31
.include benches/harness.spice
.include spice/madtrim_mirror.spice
.include spice/madtrim_pair.spice
.include spice/madtrim_startup.spice
.include spice/madtrim_pd.spice
.include spice/madtrim_load.spice

* The shift sits in the whole circuit, so that each follower carries its own sink's current and
* the core sets D1, G, D3 and GS; only the shift is drawn.
vsup sup 0 {vdd}
rsup sup vdd 10
vlogic logic 0 {vdd}
xdut vdd vref 0 logic logic logic logic logic 0 madtrim_bench

* Near the working point, away from the dead one
.nodeset v(xdut.g)=0.13 v(xdut.gs)=0.33 v(xdut.d1)=0.42 v(xdut.d3)=0.44

.control
save v(xdut.d1) v(xdut.g) v(xdut.d3) v(xdut.gs) @n.xdut.xcore.xmirror.xp2.nsg13_lv_pmos[ids]
op

let ic_na = 1e9*@n.xdut.xcore.xmirror.xp2.nsg13_lv_pmos[ids]
if ic_na < 0.5 | ic_na > 50
  echo "shift_vgs: the core is not at its working point"
  quit 1
end

let n1_vgs_mv = 1000*(v(xdut.d1) - v(xdut.g))
let n3_vgs_mv = 1000*(v(xdut.d3) - v(xdut.gs))
let g_mv = 1000*v(xdut.g)
let gs_mv = 1000*v(xdut.gs)
echo "ic_na = $&ic_na"
echo "g_mv = $&g_mv"
echo "gs_mv = $&gs_mv"
echo "n1_vgs_mv = $&n1_vgs_mv"
echo "n3_vgs_mv = $&n3_vgs_mv"

* Each follower against the middle of its range over the corners, so that one bound holds both
let n1_offset_mv = n1_vgs_mv - 260
let n3_offset_mv = n3_vgs_mv - 99
echo "n1_offset_mv = $&n1_offset_mv"
echo "n3_offset_mv = $&n3_offset_mv"
.endc
.end
