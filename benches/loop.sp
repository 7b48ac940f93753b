Madtrim loop: phase margins of the N1 and N3 follower loops, DC return ratio of the self-biased loop

.include benches/harness.spice

* The return ratio T comes from Middlebrook's double injection (voltage, then current) at
* each probe, so the operating point is that of the real top and both sides keep their load.

* Supply, pins and load, code 31
vsup sup 0 {vdd}
rsup sup vdd 10
vlogic logic 0 {vdd}
xdut vdd vref 0 logic logic logic logic logic 0 d1 d1f d2 d2m d3 d3f madtrim_bench_open

* Probes: each voltage source runs from the returning side to the forward side, and each
* current source injects into the returning side
vprobe1 d1f d1 dc 0 ac 0
iprobe1 0 d1 dc 0 ac 0
vprobe2 d2m d2 dc 0 ac 0
iprobe2 0 d2 dc 0 ac 0
vprobe3 d3f d3 dc 0 ac 0
iprobe3 0 d3 dc 0 ac 0

.control
save v(d1) v(d1f) v(d2) v(d2m) v(d3) v(d3f) i(vprobe1) i(vprobe2) i(vprobe3) @n.xdut.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]
set alive = 1

* Every ac run solves its own operating point, and a solve can land on the low-current
* point where an earlier one found the live point, so the core current is checked after
* every run. Nodesets made the repeated solves worse.
op
let n1_na = @n.xdut.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]*1e9
echo "n1_na = $&n1_na"
if n1_na < 0.5
  set alive = 0
end

* Follower loop, voltage injection
alter @vprobe1[acmag] = 1
ac dec 20 1m 100meg
let tv = -v(d1)/v(d1f)
let n1_na = real(@n.xdut.xcore.xmirror.xpc2.nsg13_lv_pmos[ids][0])*1e9
if n1_na < 0.5
  set alive = 0
end

* Follower loop, current injection
alter @vprobe1[acmag] = 0
alter @iprobe1[acmag] = 1
ac dec 20 1m 100meg
let n1_na = real(@n.xdut.xcore.xmirror.xpc2.nsg13_lv_pmos[ids][0])*1e9
if n1_na < 0.5
  set alive = 0
end
alter @iprobe1[acmag] = 0

* Phase margin at the first fall through unity gain, as the distance of the loop's phase there
* from -180 or +180 degrees, whichever is nearer: with D3's MIM left out the N3 loop's phase
* reaches +178 degrees, which 180 + phase would read as a margin of 358
let ti = (1 + i(vprobe1))/(-i(vprobe1))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
let tph = tph - 360*floor((tph[0] + 180)/360)
let shift_t0 = real(t[0])
echo "shift_t0 = $&shift_t0"
let ugf = -1
let phu = -180
meas ac ugf when tmag=1 fall=1
meas ac phu find tph at=ugf
let pm = 180 - abs(phu)
echo "ugf_hz = $&ugf"
set crossed = 1
if ugf < 0
  echo "no unity-gain crossing of the follower loop"
  set crossed = 0
end
if $alive = 1
  if $crossed = 1
    echo "pm_deg = $&pm"
  else
    echo "pm_deg = 0"
  end
else
  echo "core current lost in an ac operating point"
  echo "pm_deg = 0"
end

* Self-biased loop at the N2 drain, 1 mHz
alter @vprobe2[acmag] = 1
ac lin 1 1m 1m
let tv2 = -v(d2)/v(d2m)
let n1_na = real(@n.xdut.xcore.xmirror.xpc2.nsg13_lv_pmos[ids])*1e9
if n1_na < 0.5
  set alive = 0
end
alter @vprobe2[acmag] = 0
alter @iprobe2[acmag] = 1
ac lin 1 1m 1m
let n1_na = real(@n.xdut.xcore.xmirror.xpc2.nsg13_lv_pmos[ids])*1e9
if n1_na < 0.5
  set alive = 0
end

* The loop is positive, so its gain is -T and must stay below 1
let ti2 = (1 + i(vprobe2))/(-i(vprobe2))
let t2 = (ac3.tv2*ti2 - 1)/(ac3.tv2 + ti2 + 2)
let rr = -real(t2)
if $alive = 1
  echo "return_ratio = $&rr"
else
  echo "core current lost in an ac operating point"
  echo "return_ratio = 10"
end
alter @iprobe2[acmag] = 0

* N3 follower loop, voltage then current injection
alter @vprobe3[acmag] = 1
ac dec 20 1m 100meg
let tv3 = -v(d3)/v(d3f)
let n1_na = real(@n.xdut.xcore.xmirror.xpc2.nsg13_lv_pmos[ids][0])*1e9
if n1_na < 0.5
  set alive = 0
end
alter @vprobe3[acmag] = 0
alter @iprobe3[acmag] = 1
ac dec 20 1m 100meg
let n1_na = real(@n.xdut.xcore.xmirror.xpc2.nsg13_lv_pmos[ids][0])*1e9
if n1_na < 0.5
  set alive = 0
end
alter @iprobe3[acmag] = 0
let ti3 = (1 + i(vprobe3))/(-i(vprobe3))
let t3 = (ac5.tv3*ti3 - 1)/(ac5.tv3 + ti3 + 2)
let tmag3 = mag(t3)
let tph3 = 180/pi*cph(t3)
let tph3 = tph3 - 360*floor((tph3[0] + 180)/360)
let ugf3 = -1
let phu3 = -180
meas ac ugf3 when tmag3=1 fall=1
meas ac phu3 find tph3 at=ugf3
let pm3 = 180 - abs(phu3)
echo "ugf3_hz = $&ugf3"
if $alive = 1
  if ugf3 > 0
    echo "pm3_deg = $&pm3"
  else
    echo "no unity-gain crossing of the N3 follower loop"
    echo "pm3_deg = 0"
  end
else
  echo "core current lost in an ac operating point"
  echo "pm3_deg = 0"
end
.endc

.end
