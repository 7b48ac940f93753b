Madtrim VREF into a long power-down at code 63, against the DC reading of the same state
.include benches/harness.spice

* Run outside CI with `make pd-vref` (slow_cold; record in runs/pd-vref.md). The power bench's
* harness at code 63: supply through 1 kohm with 100 pF of decoupling, PD from logic on the
* same supply, asserted at 1.5 ms with a 10 us edge.
vsup sup 0 dc {vdd} pwl(0 0 10u {vdd})
rsup sup vdd 1k
cdec vdd 0 100p
vshape shape 0 pwl(0 0 1.5m 0 1.51m 1)
epd pds 0 shape 0 {vdd}
xdut vdd vref pds sup sup sup sup sup sup madtrim_bench

.control
save v(vref) i(vsup)
option abstol=1e-14 vntol=1e-7 chgtol=1e-16

* 300 ms of power-down in steps of at most 100 us, from a ramp that starts at zero as in the
* power bench
tran 1u 301.5m 0 100u uic

* Running state, then VREF after PD
meas tran vref_run find v(vref) at=1.5m
meas tran idd_run avg i(vsup) from=1.2m to=1.5m
meas tran vref_10us find v(vref) at=1.52m
meas tran vref_1ms find v(vref) at=2.5m
meas tran vref_10ms find v(vref) at=11.5m
meas tran vref_100ms find v(vref) at=101.5m
meas tran vref_300ms find v(vref) at=301.5m
meas tran vref_late_max max v(vref) from=101.5m to=301.5m
meas tran ipd_300ms avg i(vsup) from=291.5m to=301.5m
meas tran fall_1mv when v(vref)=1m fall=1
let vref_run_v = vref_run
let idd_run_na = -idd_run*1e9
let vref_10us_mv = vref_10us*1e3
let vref_1ms_mv = vref_1ms*1e3
let vref_10ms_mv = vref_10ms*1e3
let vref_100ms_mv = vref_100ms*1e3
let vref_300ms_mv = vref_300ms*1e3
let vref_late_max_mv = vref_late_max*1e3
let ipd_300ms_na = -ipd_300ms*1e9
let fall_1mv_us = (fall_1mv - 1.5m)*1e6
echo "vref_run_v = $&vref_run_v"
echo "idd_run_na = $&idd_run_na"
echo "fall_1mv_us = $&fall_1mv_us"
echo "vref_10us_mv = $&vref_10us_mv"
echo "vref_1ms_mv = $&vref_1ms_mv"
echo "vref_10ms_mv = $&vref_10ms_mv"
echo "vref_100ms_mv = $&vref_100ms_mv"
echo "vref_300ms_mv = $&vref_300ms_mv"
echo "vref_late_max_mv = $&vref_late_max_mv"
echo "ipd_300ms_na = $&ipd_300ms_na"

* The power bench's reading: the DC point with PD asserted, at its tolerances
alter @vshape[pwl] = [ 0 1 1 1 ]
option abstol=1e-12 vntol=1e-6 chgtol=1e-14 itl1=2000 itl6=2000
op
let vref_dc_mv = v(vref)*1e3
echo "vref_dc_mv = $&vref_dc_mv"
.endc
.end
