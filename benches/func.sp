Madtrim func: whole circuit from a 10 us supply ramp, mid code 31, 2 pF load
.include benches/harness.spice

* Supply and logic-high rail, 10 us ramp through 10 ohm, 100 pF of decoupling at the pin
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 10
cdec vdd 0 100p
vlogic logic 0 pwl(0 0 10u {vdd})

* Code 31, PD low
xdut vdd vref 0 logic logic logic logic logic 0 madtrim_bench

.control
save v(vref) i(vsup)

* Tighter absolute tolerances suit nanoamp branches; without them ngspice stops on the
* ramp at slow_cold with a timestep too small
option abstol=1e-14 vntol=1e-7 chgtol=1e-16
tran 0.2u 2m
meas tran vref_end find v(vref) at=2m
meas tran idd_end avg i(vsup) from=1.8m to=2m
let idd_na = -idd_end*1e9
echo "vref_v = $&vref_end"
echo "idd_na = $&idd_na"
.endc
.end
