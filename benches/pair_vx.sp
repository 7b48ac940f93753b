Madtrim pair: V_X against U_T ln 12, the pair fed by its own mirror at code 31
.include benches/harness.spice
.include spice/madtrim_mirror.spice
.include spice/madtrim_shift.spice
.include spice/madtrim_startup.spice
.include spice/madtrim_pd.spice
.include spice/madtrim_load.spice

* The pair sits in the whole circuit, so that D1 gets I_C through the mirror's cascoded
* output, N2 sets the reference branch and the N3 branch gets its copy; only the pair is drawn.
vsup sup 0 {vdd}
rsup sup vdd 10
vlogic logic 0 {vdd}
xdut vdd vref 0 logic logic logic logic logic 0 madtrim_bench

* Near the working point, away from the dead one
.nodeset v(xdut.g)=0.13 v(xdut.gs)=0.33 v(xdut.d1)=0.42 v(xdut.d3)=0.44

* Thermal voltage at the run's temperature, on a node of its own
but ut 0 v = 8.617333e-5*(temper + 273.15)

.control
save v(xdut.x) v(xdut.d1) v(xdut.d2) v(ut) @n.xdut.xcore.xmirror.xpc2.nsg13_lv_pmos[ids] @n.xdut.xcore.xmirror.xnc2.nsg13_lv_nmos[ids]
op

* N1's branch current from its mirror unit, N2's from its cascode
let n1_na = 1e9*@n.xdut.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]
let n2_na = 1e9*@n.xdut.xcore.xmirror.xnc2.nsg13_lv_nmos[ids]
if n1_na < 0.5 | n1_na > 50 | n2_na < 0.5 | n2_na > 50
  echo "pair_vx: the core is not at its working point"
  quit 1
end

let vx_mv = 1000*v(xdut.x)
let ideal_mv = 1000*v(ut)*ln(12)
let error_mv = vx_mv - ideal_mv
let error_pct = 100*error_mv/ideal_mv
let ratio = n1_na/n2_na
echo "ic_na = $&n1_na"
echo "n1_over_n2 = $&ratio"
echo "vx_mv = $&vx_mv"
echo "ut_ln12_mv = $&ideal_mv"
echo "error_mv = $&error_mv"
echo "error_pct = $&error_pct"
.endc
.end
