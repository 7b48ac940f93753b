Madtrim slowramp: 1 ms supply ramp from zero, code 31, 2 pF
.include spice/madtrim.spice

* Supply through 10 ohm with 100 pF of decoupling; DC value is the final supply
vsup sup 0 dc {vdd} pwl(0 0 1m {vdd})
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
tran 0.5u 2m
wrdata slow.txt v(vref)
echo "case slow slow.txt 0"
.endc
.end
