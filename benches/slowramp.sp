Madtrim slowramp: 1 ms supply ramp from zero, code 31, 2 pF
.include benches/harness.spice

* Supply through 10 ohm with 100 pF of decoupling; DC value is the final supply
vsup sup 0 dc {vdd} pwl(0 0 1m {vdd})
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
tran 0.5u 2m
wrdata slow.txt v(vref)
echo "case slow slow.txt 0"
.endc
.end
