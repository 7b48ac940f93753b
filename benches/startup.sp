Madtrim startup: 10 us supply ramp from zero, code 31, 2 pF
.include spice/madtrim.spice

* Supply through 10 ohm with 100 pF of decoupling at the pin. The DC value is the final
* supply, so the operating point below is the one the ramp must settle to.
vsup sup 0 dc {vdd} pwl(0 0 10u {vdd})
rsup sup vdd 10
cdec vdd 0 100p

* Code 31 from logic on the same supply, PD low, each pin through 1 kohm
rt0 sup t0 1k
rt1 sup t1 1k
rt2 sup t2 1k
rt3 sup t3 1k
rt4 sup t4 1k
rt5 0 t5 1k
rpd 0 pd 1k
xdut vdd 0 vref pd t0 t1 t2 t3 t4 t5 madtrim
xcl vref 0 cap_cmim w=36.5u l=36.5u

.control
save v(vref) @n.xdut.xmirror.xp2.nsg13_lv_pmos[ids]
op
echo "dc $&v(vref) $&@n.xdut.xmirror.xp2.nsg13_lv_pmos[ids]"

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
