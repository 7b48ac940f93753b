Madtrim wake: PD release after a long power-down and after pulses of 10 us, 1 ms and 100 ms
.include benches/harness.spice

* Two references on their own supplies, code 31, pins through 1 kohm. Each supply comes
* through 1 kohm with 100 pF of decoupling, which drops under 0.1 mV at 75 nA and keeps
* ngspice through the PD edges. PD is asserted with a 10 us edge and released with a 1 us one.
* xlong is released from the state a long power-down leaves, set by .ic below; xpulse runs
* normally and gets PD pulses of three lengths, one transient each.
vsupl supl 0 {vdd}
rsupl supl vddl 1k
cdecl vddl 0 100p
vpdl pdls 0 pwl(0 {vdd} 10u {vdd} 11u 0)
xlong vddl vrefl pdls supl supl supl supl supl 0 madtrim_bench

vsupp supp 0 {vdd}
rsupp supp vddp 1k
cdecp vddp 0 100p
* PD of xpulse: a 0 to 1 V shape scaled to the supply, so that alter can reshape it
vshape shape 0 pwl(0 0 1 0)
epd pdps 0 shape 0 {vdd}
xpulse vddp vrefp pdps supp supp supp supp supp 0 madtrim_bench

* Long power-down: header open and VDDI discharged, VBP held at VDD, the cascode gate clamped to
* VDDI, the start-up's sense node reset and VREF pulled down, so every core node but VBP sits at
* ground. The initial solve of every transient holds these nodes (no uic), so xpulse still
* starts from its operating point.
.ic v(xlong.vddi)=0 v(xlong.vbp)={vdd} v(xlong.vbpc)=0 v(xlong.g)=0 v(xlong.gs)=0
.ic v(xlong.d1)=0 v(xlong.d2)=0 v(xlong.d3)=0 v(xlong.x)=0 v(vrefl)=0
.ic v(xlong.xcore.xstart.sns)=0 v(xlong.xcore.xstart.kick)=0

.nodeset v(xpulse.g)=0.13 v(xpulse.gs)=0.33 v(xpulse.d1)=0.42 v(xpulse.d3)=0.44
.nodeset v(xlong.g)=0.13 v(xlong.gs)=0.33 v(xlong.d1)=0.42 v(xlong.d3)=0.44

.control
save v(vrefl) v(vrefp) @n.xpulse.xcore.xmirror.xpc2.nsg13_lv_pmos[ids] @n.xlong.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]

* DC point of the running reference, the value the pulse cases must settle to. The nodeset starts
* it near the working point; a solve that falls back to a transient operating point fails
* in the post.
op
let vref_dc = v(vrefp)
let icore_dc = @n.xpulse.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]
echo "dc $&vref_dc $&icore_dc"

* The long case runs on a copy of its own, which with mismatch rests at its own VREF: its DC
* point with PD released
alter @vpdl[pwl] = [ 0 0 1 0 ]
op
let vref_long = v(vrefl)
let icore_long = @n.xlong.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]
echo "casedc long $&vref_long $&icore_long"
alter @vpdl[pwl] = [ 0 {vdd} 10u {vdd} 11u 0 ]

* A fresh start after the DC point, so that the transient carries nothing from its solve. The
* saves come after it, or the transient keeps the DC point's device current. One N1 mirror
* unit's current shows the kick's peak in units of I_C.
reset
save v(vrefl) v(vrefp) v(xlong.xcore.xstart.kick) v(xpulse.xcore.xstart.kick)
+ @n.xlong.xcore.xmirror.xpc2.nsg13_lv_pmos[ids] @n.xpulse.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]

* Tighter absolute tolerances suit nanoamp branches, and without them ngspice stops on the
* PD edges with a timestep too small. They are set after the DC point, which with them can
* solve to a high-current point at slow_cold.
option abstol=1e-14 vntol=1e-7 chgtol=1e-16

* Long power-down, released at 11 us
tran 0.2u 1.011m
wrdata long.txt v(vrefl)
echo "case long long.txt 11e-6"
wrdata long_kick.txt v(xlong.xcore.xstart.kick)
echo "kick long long_kick.txt 11e-6"
wrdata long_mirror.txt @n.xlong.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]
echo "mirror long long_mirror.txt 11e-6"

* 10 us pulse, released at 61 us
alter @vshape[pwl] = [ 0 0 40u 0 50u 1 60u 1 61u 0 ]
tran 0.2u 1.061m
wrdata p10us.txt v(vrefp)
echo "case p10us p10us.txt 61e-6"
wrdata p10us_kick.txt v(xpulse.xcore.xstart.kick)
echo "kick p10us p10us_kick.txt 61e-6"
wrdata p10us_mirror.txt @n.xpulse.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]
echo "mirror p10us p10us_mirror.txt 61e-6"

* 1 ms pulse, released at 1.051 ms
alter @vshape[pwl] = [ 0 0 40u 0 50u 1 1.05m 1 1.051m 0 ]
tran 0.5u 2.051m
wrdata p1ms.txt v(vrefp)
echo "case p1ms p1ms.txt 1.051e-3"
wrdata p1ms_kick.txt v(xpulse.xcore.xstart.kick)
echo "kick p1ms p1ms_kick.txt 1.051e-3"
wrdata p1ms_mirror.txt @n.xpulse.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]
echo "mirror p1ms p1ms_mirror.txt 1.051e-3"

* 100 ms pulse, released at 100.051 ms; steps of at most 10 us keep the run short. A breakpoint
* 10 us before the release brings the step down before the edge: entered with a 10 us step,
* the edge stopped ngspice at ss, 0 C with a timestep too small.
alter @vshape[pwl] = [ 0 0 40u 0 50u 1 100.04m 1 100.05m 1 100.051m 0 ]
tran 2u 101.051m 0 10u
wrdata p100ms.txt v(vrefp)
echo "case p100ms p100ms.txt 100.051e-3"
wrdata p100ms_kick.txt v(xpulse.xcore.xstart.kick)
echo "kick p100ms p100ms_kick.txt 100.051e-3"
wrdata p100ms_mirror.txt @n.xpulse.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]
echo "mirror p100ms p100ms_mirror.txt 100.051e-3"
.endc
.end
