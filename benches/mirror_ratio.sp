Madtrim mirror: branch currents against N2's at the working V_SD, code 31
.include benches/harness.spice
.include spice/madtrim_pair.spice
.include spice/madtrim_shift.spice
.include spice/madtrim_startup.spice
.include spice/madtrim_pd.spice
.include spice/madtrim_load.spice

* madtrim_core's blocks with a 0 V source in each of the mirror's output nets, so that the
* currents come from the mirror's ports whatever its devices are called
vsup sup 0 {vdd}
rsup vdd sup 10
vlogic logic 0 {vdd}
xpins 0 logic logic logic logic logic 0 pd t0 t1 t2 t3 t4 t5 madtrim_pins
xpd vdd 0 pd pdb vddi vbpc vbp bs vref d3 d1 madtrim_pd
xstart vdd vddi 0 pd vbp vbpc gs g d3 madtrim_startup
xmirror vdd vddi vbp vbpc g m1 m2 m3 mref bs 0 madtrim_mirror
vd1 m1 d1 0
vd2 m2 d2 0
vd3 m3 d3 0
vload mref vref 0
xshift vddi d1 g d3 gs 0 madtrim_shift
xpair d1 d2 d3 g x gs 0 madtrim_pair
xload vref 0 t0 t1 t2 t3 t4 t5 madtrim_load
xwiring vddi vbp vbpc g gs x d1 d2 d3 vref madtrim_wiring
xcl vref 0 cap_cmim w=36.5u l=36.5u

.nodeset v(g)=0.13 v(gs)=0.33 v(d1)=0.42 v(d3)=0.44

.control
save i(vd1) i(vd2) i(vd3) i(vload) v(vddi) v(vbp) v(vbpc) v(d1) v(vref)
op

* N2's current comes up through its cascode into the diode; every other branch copies it
let n2_na = 1e9*i(vd2)
let n1_na = 1e9*i(vd1)
let n3_na = 1e9*i(vd3)
let load_na = 1e9*i(vload)
if n2_na < 0.5 | n2_na > 50
  echo "mirror_ratio: the core is not at its working point"
  quit 1
end
let n1_ratio = n1_na/n2_na
let n3_ratio = n3_na/n2_na
let load_ratio = load_na/(4*n2_na)
let n1_error = 100*abs(n1_ratio - 1)
let n3_error = 100*abs(n3_ratio - 1)
let load_error = 100*abs(load_ratio - 1)
let vsd_mv = 1000*(v(vddi) - v(vbp))
echo "n2_na = $&n2_na"
echo "n1_over_n2 = $&n1_ratio"
echo "n3_over_n2 = $&n3_ratio"
echo "load_over_4n2 = $&load_ratio"
echo "diode_vsg_mv = $&vsd_mv"
echo "n1_error_pct = $&n1_error"
echo "n3_error_pct = $&n3_error"
echo "load_error_pct = $&load_error"
.endc
.end
