Madtrim leak: off-state current of start-up and power-down devices into core nodes, code 31
.include benches/harness.spice

vsup sup 0 {vdd}
rsup sup vdd 10
cdec vdd 0 100p
xdut vdd vref 0 sup sup sup sup sup 0 madtrim_bench

.control
save all @n.xdut.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xstart.xkva.nsg13_lv_nmos[ids] @n.xdut.xcore.xstart.xkp.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xstart.xcpa.nsg13_lv_nmos[ids] @n.xdut.xcore.xstart.xcpb.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xpd.xcl.nsg13_lv_nmos[ids] @n.xdut.xcore.xpd.xhba.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xpd.xhbb.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xpd.xvpa.nsg13_lv_nmos[ids] @n.xdut.xcore.xpd.xvpc.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xpd.xd3a.nsg13_lv_nmos[ids] @n.xdut.xcore.xpd.xd1a.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xstart.xrsa.nsg13_lv_nmos[ids] @n.xdut.xcore.xstart.xrsc.nsg13_lv_nmos[ids]
op
let icore = @n.xdut.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]
if icore < 0.5e-9 | icore > 50e-9
  echo "leak: core current $&icore A at the operating point, not the reference's own"
  quit 1
end
if v(xdut.xcore.xstart.kick) > 0.1
  echo "leak: the start-up still kicks at the operating point"
  quit 1
end

* Each path counted at the core node it touches
let kick_vbp_pa = abs(@n.xdut.xcore.xstart.xkva.nsg13_lv_nmos[ids])*1e12
let kick_d3_pa = abs(@n.xdut.xcore.xstart.xkp.nsg13_lv_pmos[ids])*1e12
let pull_vbpc_pa = abs(@n.xdut.xcore.xstart.xcpa.nsg13_lv_nmos[ids])*1e12
let pull_gs_pa = abs(@n.xdut.xcore.xstart.xcpb.nsg13_lv_nmos[ids])*1e12
let clamp_vbpc_pa = abs(@n.xdut.xcore.xpd.xcl.nsg13_lv_nmos[ids])*1e12
let hold_vbp_pa = abs(@n.xdut.xcore.xpd.xhba.nsg13_lv_pmos[ids])*1e12
let pulldown_vref_pa = abs(@n.xdut.xcore.xpd.xvpa.nsg13_lv_nmos[ids])*1e12
let discharge_d3_pa = abs(@n.xdut.xcore.xpd.xd3a.nsg13_lv_nmos[ids])*1e12
let discharge_d1_pa = abs(@n.xdut.xcore.xpd.xd1a.nsg13_lv_nmos[ids])*1e12
let reset_sns_pa = abs(@n.xdut.xcore.xstart.xrsa.nsg13_lv_nmos[ids])*1e12
echo "kick_vbp_pa = $&kick_vbp_pa"
echo "kick_d3_pa = $&kick_d3_pa"
echo "pull_vbpc_pa = $&pull_vbpc_pa"
echo "pull_gs_pa = $&pull_gs_pa"
echo "clamp_vbpc_pa = $&clamp_vbpc_pa"
echo "hold_vbp_pa = $&hold_vbp_pa"
echo "pulldown_vref_pa = $&pulldown_vref_pa"
echo "discharge_d3_pa = $&discharge_d3_pa"
echo "discharge_d1_pa = $&discharge_d1_pa"
echo "reset_sns_pa = $&reset_sns_pa"

* The lower stacks of the VREF pull-down and the SNS reset and the upper device of the VBP hold,
* between their held node and a rail: supply current only, reported beside the row
let pulldown_stack_pa = abs(@n.xdut.xcore.xpd.xvpc.nsg13_lv_nmos[ids])*1e12
let reset_stack_pa = abs(@n.xdut.xcore.xstart.xrsc.nsg13_lv_nmos[ids])*1e12
let hold_stack_pa = abs(@n.xdut.xcore.xpd.xhbb.nsg13_lv_pmos[ids])*1e12
echo "pulldown_stack_pa = $&pulldown_stack_pa"
echo "reset_stack_pa = $&reset_stack_pa"
echo "hold_stack_pa = $&hold_stack_pa"
.endc
.end
