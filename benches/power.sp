Madtrim power: supply current at idle, then in power-down
.include benches/harness.spice

* Supply through 1 kohm with 100 pF of decoupling (under 0.1 mV of drop at 75 nA), 10 us ramp;
* code 31 through 1 kohm
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 1k
cdec vdd 0 100p

* PD asserted at 1.5 ms with a 10 us edge, from logic on the same supply
vshape shape 0 pwl(0 0 1.5m 0 1.51m 1)
epd pds 0 shape 0 {vdd}
xdut vdd vref pds sup sup sup sup sup 0 madtrim_bench

.control
save v(vref) i(vsup)

* Tighter absolute tolerances suit nanoamp branches; without them ngspice stops on the
* ramp at ss, 0 C with a timestep too small
option abstol=1e-14 vntol=1e-7 chgtol=1e-16

* Steps of at most 10 us: both averages are over settled stretches, and the edges are
* breakpoints where ngspice steps finely anyway
tran 0.2u 12m 0 10u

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

* VREF discharges through the load only, ever more slowly, so the level a long power-down
* leaves is taken from the DC point with PD asserted
alter @vshape[pwl] = [ 0 1 1 1 ]
op
let vref_pd_mv = v(vref)*1e3
echo "vref_pd_mv = $&vref_pd_mv"
.endc
.end
