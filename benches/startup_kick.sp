Madtrim start-up kick: its current into D3 and GS with the core running and with it dead, code 31
.include benches/harness.spice
.include spice/madtrim_pair.spice
.include spice/madtrim_load.spice
.include spice/madtrim_mirror.spice
.include spice/madtrim_shift.spice
.include spice/madtrim_pd.spice

* Whole circuit at code 31, for the running state's port voltages
vsup sup 0 {vdd}
rsup sup vdd 10
vlogic logic 0 {vdd}
xdut vdd vref 0 logic logic logic logic logic 0 madtrim_bench
.nodeset v(xdut.g)=0.13 v(xdut.gs)=0.33 v(xdut.d1)=0.42 v(xdut.d3)=0.44

* Running: a copy of the start-up on buffered copies of the core's nets, so that it loads
* nothing and each port's current is its source's
erun_vddi run_vddi 0 xdut.vddi 0 1
erun_vbp run_vbp 0 xdut.vbp 0 1
erun_vbpc run_vbpc 0 xdut.vbpc 0 1
erun_gs run_gs 0 xdut.gs 0 1
erun_g run_g 0 xdut.g 0 1
erun_d3 run_d3 0 xdut.d3 0 1
xrun vdd run_vddi 0 0 run_vbp run_vbpc run_gs run_g run_d3 madtrim_startup

* Dead: mirror and cascode gates at the supply, G, GS and D3 at VSS
vdead_vdd dead_vdd 0 {vdd}
vdead_vddi dead_vddi 0 {vdd}
vdead_vbp dead_vbp 0 {vdd}
vdead_vbpc dead_vbpc 0 {vdd}
vdead_gs dead_gs 0 0
vdead_g dead_g 0 0
vdead_d3 dead_d3 0 0
xdead dead_vdd dead_vddi 0 0 dead_vbp dead_vbpc dead_gs dead_g dead_d3 madtrim_startup

.control
save v(xdut.xcore.xstart.sns) v(xdut.xcore.xstart.kick) v(xrun.sns) v(xrun.kick)
+ v(xdead.sns) v(xdead.kick) i(erun_d3) i(erun_gs) i(vdead_d3) i(vdead_gs)
+ @n.xdut.xcore.xmirror.xp2.nsg13_lv_pmos[ids]
op

let icore = @n.xdut.xcore.xmirror.xp2.nsg13_lv_pmos[ids]
if icore < 0.5e-9 | icore > 50e-9
  echo "startup_kick: core current $&icore A at the operating point, not the reference's own"
  quit 1
end

* The copy must sit where the core's own start-up sits. SNS and KICK are driven by nanoamperes
* at most, and a solve can leave either at a false point.
let sns_gap = abs(v(xrun.sns) - v(xdut.xcore.xstart.sns))
let kick_gap = abs(v(xrun.kick) - v(xdut.xcore.xstart.kick))
if sns_gap > 0.01 | kick_gap > 0.01
  echo "startup_kick: the running copy's SNS or KICK is not the core's own"
  quit 1
end

* Currents the start-up delivers into D3 and GS. Running, the kick stack's gate at VSS draws
* more out of D3 by tunnelling than its channel passes in, so a fraction of a picoampere flows
* out of D3 and the ratio takes its magnitude.
let icore_na = 1e9*icore
let kick_run_pa = 1e12*i(erun_d3)
let pull_run_pa = 1e12*i(erun_gs)
let kick_dead_na = 1e9*i(vdead_d3)
let pull_dead_na = 1e9*i(vdead_gs)
let kick_ratio = 1e3*kick_dead_na/abs(kick_run_pa)
let sns_run_v = v(xrun.sns)
let kick_run_v = v(xrun.kick)
let sns_dead_v = v(xdead.sns)
let kick_dead_v = v(xdead.kick)
echo "icore_na = $&icore_na"
echo "sns_run_v = $&sns_run_v"
echo "kick_run_v = $&kick_run_v"
echo "sns_dead_v = $&sns_dead_v"
echo "kick_dead_v = $&kick_dead_v"
echo "kick_run_pa = $&kick_run_pa"
echo "pull_run_pa = $&pull_run_pa"
echo "kick_dead_na = $&kick_dead_na"
echo "pull_dead_na = $&pull_dead_na"
echo "kick_ratio = $&kick_ratio"
.endc
.end
