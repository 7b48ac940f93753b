Madtrim startup: 10 us supply ramp from zero, code 31, 2 pF
.include benches/harness.spice

* Supply through 10 ohm with 100 pF of decoupling at the pin. The DC value is the final
* supply, so the operating point below is the one the ramp must settle to.
vsup sup 0 dc {vdd} pwl(0 0 10u {vdd})
rsup sup vdd 10
cdec vdd 0 100p

* Code 31 from logic on the same supply, PD low, each pin through 1 kohm
xdut vdd vref 0 sup sup sup sup sup 0 madtrim_bench

.control
save v(vref) @n.xdut.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]
op
echo "dc $&v(vref) $&@n.xdut.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]"

* A fresh start after the DC point, so that the transient carries nothing from its solve
reset

* The 0.2 us step and tighter absolute tolerances keep ngspice through the ramp at slow_cold.
* They are set after the DC point, as in the wake bench.
option abstol=1e-14 vntol=1e-7 chgtol=1e-16
tran 0.2u 1m
wrdata ramp.txt v(vref)
echo "case ramp ramp.txt 0"
meas tran vref_end_v find v(vref) at=1m
.endc
.end
