Madtrim charge: VREF after a sampling ADC draws 40 fC from it, code 31, 2 pF load
.include benches/harness.spice

vsup sup 0 {vdd}
rsup sup vdd 10
vlogic logic 0 {vdd}
xdut vdd vref 0 logic logic logic logic logic 0 madtrim_bench

* A fixed 40 fC, about what a 100 fF sampling capacitor charged from 0 V takes at tt: 4 uA for
* 10 ns at 50 us
isample vref 0 pwl(0 0 50u 0 50.001u 4u 50.009u 4u 50.01u 0)

.nodeset v(xdut.g)=0.13 v(xdut.gs)=0.33 v(xdut.d1)=0.42 v(xdut.d3)=0.44

.control
save v(vref) @n.xdut.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]
option abstol=1e-14 vntol=1e-7 chgtol=1e-16
tran 0.1u 400u 0 1u
let icore = @n.xdut.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]
meas tran icore_before find icore at=49u
if icore_before < 0.5e-9 | icore_before > 50e-9
  echo "charge: core current $&icore_before A before the step, not the reference's own"
  quit 1
end
meas tran vref_before find v(vref) at=49u
meas tran vref_low min v(vref) from=50u to=60u
let target = vref_before - 1e-4
meas tran back when v(vref)=target rise=1 from=50.01u
let drop_mv = (vref_before - vref_low)*1e3
let recover_us = (back - 50u)*1e6
echo "charge_drop_mv = $&drop_mv"
echo "charge_recover_us = $&recover_us"
.endc
.end
