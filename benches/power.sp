Madtrim power: supply current at idle, then in power-down
.include benches/harness.spice

* Supply through 1 kohm with 100 pF of decoupling (under 0.1 mV of drop at 75 nA), 10 us ramp;
* code 31 through 1 kohm. A DC solve takes the source's DC value, the transient its ramp.
vsup sup 0 dc {vdd} pwl(0 0 10u {vdd})
rsup sup vdd 1k
cdec vdd 0 100p

* PD asserted at 1.5 ms with a 10 us edge, from logic on the same supply
vshape shape 0 pwl(0 0 1.5m 0 1.51m 1)
epd pds 0 shape 0 {vdd}
xdut vdd vref pds sup sup sup sup sup 0 madtrim_bench

* Codes 0 and 63 held in power-down, each on its own supply, so that the currents above are
* those of code 31 alone. Their supplies ramp as well: at the full supply from zero they
* stopped the transient at its first step.
vsup0 sup0 0 dc {vdd} pwl(0 0 10u {vdd})
rsup0 sup0 vdd0 1k
xdut0 vdd0 vref0 sup0 0 0 0 0 0 0 madtrim_bench
vsup63 sup63 0 dc {vdd} pwl(0 0 10u {vdd})
rsup63 sup63 vdd63 1k
xdut63 vdd63 vref63 sup63 sup63 sup63 sup63 sup63 sup63 sup63 madtrim_bench

.control
save v(vref) i(vsup) v(vref0) v(vref63) i(vsup0) i(vsup63)
+ v(vdd) v(vdd0) v(vdd63) v(xdut.vddi) v(xdut0.vddi) v(xdut63.vddi)

* Tighter absolute tolerances suit nanoamp branches; without them ngspice stops on the
* ramp at ss, 0 C with a timestep too small
option abstol=1e-14 vntol=1e-7 chgtol=1e-16

* Steps of at most 10 us: both averages are over settled stretches, and the edges are
* breakpoints where ngspice steps finely anyway. The ramp starts from zero (uic), so no
* operating point at the full supply is solved first; at slow_cold that solve can fail.
tran 0.2u 12m 0 10u uic

* Idle current over the last 0.3 ms before PD, power-down current over the last millisecond
meas tran idle avg i(vsup) from=1.2m to=1.5m
meas tran down avg i(vsup) from=11m to=12m
meas tran vref_tran find v(vref) at=12m
let idd_na = -idle*1e9
let ipd_na = -down*1e9
let vref_pd_tran_mv = vref_tran*1e3
echo "idd_na = $&idd_na"
echo "ipd_na = $&ipd_na"
echo "vref_pd_tran_mv = $&vref_pd_tran_mv"

* VREF in power-down at codes 0, 31 and 63, one DC point a copy with PD asserted; the
* pull-down gives VREF a real path to VSS, so this is the state a long power-down reaches.
* The DC points run at the default tolerances; at slow_cold gmin stepping needs more than the
* default 100 iterations a step, or it falls back to a transient op that balances nothing.
* Each copy is solved with the other two unpowered: the three solved together failed at tt
* once the bias sink became a stack, although each solves alone.
option abstol=1e-12 vntol=1e-6 chgtol=1e-14 itl1=2000 itl6=2000
let vdd_dc = @vsup[dc]
set vdd_dc = "$&vdd_dc"

* Code 31
alter @vshape[pwl] = [ 0 1 1 1 ]
alter @vsup0[dc] = 0
alter @vsup63[dc] = 0
op
if v(vdd) < 1 | v(xdut.vddi) > 0.05 | abs(i(vsup)) > 5e-9
  echo "power: code 31 is unpowered, its VDDI is not discharged or it draws over 5 nA"
  quit 1
end
let vref_pd_code31_mv = v(vref)*1e3
echo "vref_pd_code31_mv = $&vref_pd_code31_mv"
set vref_pd_code31 = "$&vref_pd_code31_mv"

* Code 0
alter @vshape[pwl] = [ 0 0 1 0 ]
alter @vsup[dc] = 0
alter @vsup0[dc] = $vdd_dc
op
if v(vdd0) < 1 | v(xdut0.vddi) > 0.05 | abs(i(vsup0)) > 5e-9
  echo "power: code 0 is unpowered, its VDDI is not discharged or it draws over 5 nA"
  quit 1
end
let vref_pd_code0_mv = v(vref0)*1e3
echo "vref_pd_code0_mv = $&vref_pd_code0_mv"
set vref_pd_code0 = "$&vref_pd_code0_mv"

* Code 63
alter @vsup0[dc] = 0
alter @vsup63[dc] = $vdd_dc
op
if v(vdd63) < 1 | v(xdut63.vddi) > 0.05 | abs(i(vsup63)) > 5e-9
  echo "power: code 63 is unpowered, its VDDI is not discharged or it draws over 5 nA"
  quit 1
end
let vref_pd_code63_mv = v(vref63)*1e3
echo "vref_pd_code63_mv = $&vref_pd_code63_mv"
set vref_pd_code63 = "$&vref_pd_code63_mv"

* The row's figure, the highest of the three: max(a, b) = (a + b + |a - b|)/2. Each DC point
* has its own plot, so the three come over as variables.
let code0 = $vref_pd_code0
let code31 = $vref_pd_code31
let code63 = $vref_pd_code63
let vref_pd_mv = (code0 + code31 + abs(code0 - code31))/2
let vref_pd_mv = (vref_pd_mv + code63 + abs(vref_pd_mv - code63))/2
echo "vref_pd_mv = $&vref_pd_mv"
.endc
.end
