Madtrim func: whole circuit from a 10 us supply ramp, mid code 31, 2 pF load
.include spice/madtrim.spice

* Supply and logic-high rail, 10 us ramp through 10 ohm, 100 pF of decoupling at the pin
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 10
cdec vdd 0 100p
vlogic logic 0 pwl(0 0 10u {vdd})

* Code 31 and PD low, each pin through 1 kohm
rt0 logic t0 1k
rt1 logic t1 1k
rt2 logic t2 1k
rt3 logic t3 1k
rt4 logic t4 1k
rt5 0 t5 1k
rpd 0 pd 1k

xdut vdd 0 vref pd t0 t1 t2 t3 t4 t5 madtrim
xcl vref 0 cap_cmim w=36.5u l=36.5u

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
