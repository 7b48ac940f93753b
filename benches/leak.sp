Madtrim leak: off-state current of start-up and power-down devices into core nodes, code 31
.include spice/madtrim.spice

vsup sup 0 {vdd}
rsup sup vdd 10
cdec vdd 0 100p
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
save all @n.xdut.xmirror.xp2.nsg13_lv_pmos[ids]
+ @n.xdut.xstart.xkva.nsg13_lv_nmos[ids] @n.xdut.xstart.xkvb.nsg13_lv_nmos[ids]
+ @n.xdut.xstart.xcpa.nsg13_lv_nmos[ids] @n.xdut.xstart.xcpb.nsg13_lv_nmos[ids]
+ @n.xdut.xpd.xcl.nsg13_lv_nmos[ids]
op
let icore = @n.xdut.xmirror.xp2.nsg13_lv_pmos[ids]
if icore < 0.5e-9 | icore > 50e-9
  echo "leak: core current $&icore A at the operating point, not the reference's own"
  quit 1
end
if v(xdut.xstart.kick) > 0.1
  echo "leak: the start-up still kicks at the operating point"
  quit 1
end

* Each path counted at the core node it touches
let kick_vbp_pa = abs(@n.xdut.xstart.xkva.nsg13_lv_nmos[ids])*1e12
let kick_d3_pa = abs(@n.xdut.xstart.xkvb.nsg13_lv_nmos[ids])*1e12
let pull_vbpc_pa = abs(@n.xdut.xstart.xcpa.nsg13_lv_nmos[ids])*1e12
let pull_gs_pa = abs(@n.xdut.xstart.xcpb.nsg13_lv_nmos[ids])*1e12
let clamp_vbpc_pa = abs(@n.xdut.xpd.xcl.nsg13_lv_nmos[ids])*1e12
echo "kick_vbp_pa = $&kick_vbp_pa"
echo "kick_d3_pa = $&kick_d3_pa"
echo "pull_vbpc_pa = $&pull_vbpc_pa"
echo "pull_gs_pa = $&pull_gs_pa"
echo "clamp_vbpc_pa = $&clamp_vbpc_pa"
.endc
.end
