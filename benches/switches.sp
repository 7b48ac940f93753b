Madtrim switches: VREF shift from the trim switches at codes 0, 31 and 63

* Each code runs twice side by side: the real top, and a copy whose load has no switches
* (set segments shorted by resistors, clear segments with nothing across them). The copies
* come from benches/switches_ref.py. The resistors take the on-resistance of the real
* switches from a first solve, so the shift is what leakage and gate current do.
.include benches/harness.spice
.include benches/switches_ref.spice

vlogic logic 0 {vdd}

* Code 0
vsup0 sup0 0 {vdd}
rsup0 sup0 vdd0 10
xdut0 vdd0 vref0 0 0 0 0 0 0 0 madtrim_bench
vsupr0 supr0 0 {vdd}
rsupr0 supr0 vddr0 10
xref0 vddr0 vrefr0 0 0 0 0 0 0 0 madtrim_bench_ref0

* Code 31
vsup31 sup31 0 {vdd}
rsup31 sup31 vdd31 10
xdut31 vdd31 vref31 0 logic logic logic logic logic 0 madtrim_bench
vsupr31 supr31 0 {vdd}
rsupr31 supr31 vddr31 10
xref31 vddr31 vrefr31 0 logic logic logic logic logic 0 madtrim_bench_ref31

* Code 63
vsup63 sup63 0 {vdd}
rsup63 sup63 vdd63 10
xdut63 vdd63 vref63 0 logic logic logic logic logic logic madtrim_bench
vsupr63 supr63 0 {vdd}
rsupr63 supr63 vddr63 10
xref63 vddr63 vrefr63 0 logic logic logic logic logic logic madtrim_bench_ref63

.control
save v(vref0) v(vrefr0) v(vref31) v(vrefr31) v(vref63) v(vrefr63)
+ @n.xdut0.xcore.xmirror.xpc2.nsg13_lv_pmos[ids] @n.xref0.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]
+ @n.xdut31.xcore.xmirror.xpc2.nsg13_lv_pmos[ids] @n.xref31.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]
+ @n.xdut63.xcore.xmirror.xpc2.nsg13_lv_pmos[ids] @n.xref63.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]
+ @n.xdut31.xcore.xmirror.xpc4a.nsg13_lv_pmos[ids] @n.xdut31.xcore.xmirror.xpc4b.nsg13_lv_pmos[ids] @n.xdut31.xcore.xmirror.xpc4c.nsg13_lv_pmos[ids] @n.xdut31.xcore.xmirror.xpc4d.nsg13_lv_pmos[ids]
+ @n.xdut63.xcore.xmirror.xpc4a.nsg13_lv_pmos[ids] @n.xdut63.xcore.xmirror.xpc4b.nsg13_lv_pmos[ids] @n.xdut63.xcore.xmirror.xpc4c.nsg13_lv_pmos[ids] @n.xdut63.xcore.xmirror.xpc4d.nsg13_lv_pmos[ids]
+ v(vref63) v(vrefr63) v(xdut31.xcore.xload.t0) v(xdut31.xcore.xload.t1) v(xdut31.xcore.xload.t2) v(xdut31.xcore.xload.t3) v(xdut31.xcore.xload.t4) v(xdut31.xcore.xload.t5) v(xdut63.xcore.xload.t0) v(xdut63.xcore.xload.t1) v(xdut63.xcore.xload.t2) v(xdut63.xcore.xload.t3) v(xdut63.xcore.xload.t4) v(xdut63.xcore.xload.t5) v(xdut63.xcore.xload.t6) v(xref31.xcore.xload.t0) v(xref31.xcore.xload.t1) v(xref31.xcore.xload.t2) v(xref31.xcore.xload.t3) v(xref31.xcore.xload.t4) v(xref31.xcore.xload.t5) v(xref63.xcore.xload.t0) v(xref63.xcore.xload.t1) v(xref63.xcore.xload.t2) v(xref63.xcore.xload.t3) v(xref63.xcore.xload.t4) v(xref63.xcore.xload.t5) v(xref63.xcore.xload.t6)
op

* The extracted load has no device names to probe, so each on-resistance starts from the
* load current, which the four output cascodes carry. The share that bypasses a set switch
* through its segment is then taken out by matching the drop across each reference resistor
* to the drop across its switch.
let iload31 = @n.xdut31.xcore.xmirror.xpc4a.nsg13_lv_pmos[ids] + @n.xdut31.xcore.xmirror.xpc4b.nsg13_lv_pmos[ids] + @n.xdut31.xcore.xmirror.xpc4c.nsg13_lv_pmos[ids] + @n.xdut31.xcore.xmirror.xpc4d.nsg13_lv_pmos[ids]
let drop31_0 = v(xdut31.xcore.xload.t1) - v(xdut31.xcore.xload.t0)
let ron31_0 = drop31_0/iload31
alter @r.xref31.xcore.xload.rshort0[resistance] = ron31_0
let drop31_1 = v(xdut31.xcore.xload.t2) - v(xdut31.xcore.xload.t1)
let ron31_1 = drop31_1/iload31
alter @r.xref31.xcore.xload.rshort1[resistance] = ron31_1
let drop31_2 = v(xdut31.xcore.xload.t3) - v(xdut31.xcore.xload.t2)
let ron31_2 = drop31_2/iload31
alter @r.xref31.xcore.xload.rshort2[resistance] = ron31_2
let drop31_3 = v(xdut31.xcore.xload.t4) - v(xdut31.xcore.xload.t3)
let ron31_3 = drop31_3/iload31
alter @r.xref31.xcore.xload.rshort3[resistance] = ron31_3
let drop31_4 = v(xdut31.xcore.xload.t5) - v(xdut31.xcore.xload.t4)
let ron31_4 = drop31_4/iload31
alter @r.xref31.xcore.xload.rshort4[resistance] = ron31_4
let iload63 = @n.xdut63.xcore.xmirror.xpc4a.nsg13_lv_pmos[ids] + @n.xdut63.xcore.xmirror.xpc4b.nsg13_lv_pmos[ids] + @n.xdut63.xcore.xmirror.xpc4c.nsg13_lv_pmos[ids] + @n.xdut63.xcore.xmirror.xpc4d.nsg13_lv_pmos[ids]
let drop63_0 = v(xdut63.xcore.xload.t1) - v(xdut63.xcore.xload.t0)
let ron63_0 = drop63_0/iload63
alter @r.xref63.xcore.xload.rshort0[resistance] = ron63_0
let drop63_1 = v(xdut63.xcore.xload.t2) - v(xdut63.xcore.xload.t1)
let ron63_1 = drop63_1/iload63
alter @r.xref63.xcore.xload.rshort1[resistance] = ron63_1
let drop63_2 = v(xdut63.xcore.xload.t3) - v(xdut63.xcore.xload.t2)
let ron63_2 = drop63_2/iload63
alter @r.xref63.xcore.xload.rshort2[resistance] = ron63_2
let drop63_3 = v(xdut63.xcore.xload.t4) - v(xdut63.xcore.xload.t3)
let ron63_3 = drop63_3/iload63
alter @r.xref63.xcore.xload.rshort3[resistance] = ron63_3
let drop63_4 = v(xdut63.xcore.xload.t5) - v(xdut63.xcore.xload.t4)
let ron63_4 = drop63_4/iload63
alter @r.xref63.xcore.xload.rshort4[resistance] = ron63_4
let drop63_5 = v(xdut63.xcore.xload.t6) - v(xdut63.xcore.xload.t5)
let ron63_5 = drop63_5/iload63
alter @r.xref63.xcore.xload.rshort5[resistance] = ron63_5
op

* One correction pass. The drops across the switches are those of the first solve (op1).
let ron31_0 = @r.xref31.xcore.xload.rshort0[resistance]*op1.drop31_0/(v(xref31.xcore.xload.t1) - v(xref31.xcore.xload.t0))
alter @r.xref31.xcore.xload.rshort0[resistance] = ron31_0
let ron31_1 = @r.xref31.xcore.xload.rshort1[resistance]*op1.drop31_1/(v(xref31.xcore.xload.t2) - v(xref31.xcore.xload.t1))
alter @r.xref31.xcore.xload.rshort1[resistance] = ron31_1
let ron31_2 = @r.xref31.xcore.xload.rshort2[resistance]*op1.drop31_2/(v(xref31.xcore.xload.t3) - v(xref31.xcore.xload.t2))
alter @r.xref31.xcore.xload.rshort2[resistance] = ron31_2
let ron31_3 = @r.xref31.xcore.xload.rshort3[resistance]*op1.drop31_3/(v(xref31.xcore.xload.t4) - v(xref31.xcore.xload.t3))
alter @r.xref31.xcore.xload.rshort3[resistance] = ron31_3
let ron31_4 = @r.xref31.xcore.xload.rshort4[resistance]*op1.drop31_4/(v(xref31.xcore.xload.t5) - v(xref31.xcore.xload.t4))
alter @r.xref31.xcore.xload.rshort4[resistance] = ron31_4
let ron63_0 = @r.xref63.xcore.xload.rshort0[resistance]*op1.drop63_0/(v(xref63.xcore.xload.t1) - v(xref63.xcore.xload.t0))
alter @r.xref63.xcore.xload.rshort0[resistance] = ron63_0
let ron63_1 = @r.xref63.xcore.xload.rshort1[resistance]*op1.drop63_1/(v(xref63.xcore.xload.t2) - v(xref63.xcore.xload.t1))
alter @r.xref63.xcore.xload.rshort1[resistance] = ron63_1
let ron63_2 = @r.xref63.xcore.xload.rshort2[resistance]*op1.drop63_2/(v(xref63.xcore.xload.t3) - v(xref63.xcore.xload.t2))
alter @r.xref63.xcore.xload.rshort2[resistance] = ron63_2
let ron63_3 = @r.xref63.xcore.xload.rshort3[resistance]*op1.drop63_3/(v(xref63.xcore.xload.t4) - v(xref63.xcore.xload.t3))
alter @r.xref63.xcore.xload.rshort3[resistance] = ron63_3
let ron63_4 = @r.xref63.xcore.xload.rshort4[resistance]*op1.drop63_4/(v(xref63.xcore.xload.t5) - v(xref63.xcore.xload.t4))
alter @r.xref63.xcore.xload.rshort4[resistance] = ron63_4
let ron63_5 = @r.xref63.xcore.xload.rshort5[resistance]*op1.drop63_5/(v(xref63.xcore.xload.t6) - v(xref63.xcore.xload.t5))
alter @r.xref63.xcore.xload.rshort5[resistance] = ron63_5
op


* Core current in all six
let n1_na = 1e9*@n.xdut0.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]
let n1_na = (n1_na + 1e9*@n.xref0.xcore.xmirror.xpc2.nsg13_lv_pmos[ids] - abs(n1_na - 1e9*@n.xref0.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]))/2
let n1_na = (n1_na + 1e9*@n.xdut31.xcore.xmirror.xpc2.nsg13_lv_pmos[ids] - abs(n1_na - 1e9*@n.xdut31.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]))/2
let n1_na = (n1_na + 1e9*@n.xref31.xcore.xmirror.xpc2.nsg13_lv_pmos[ids] - abs(n1_na - 1e9*@n.xref31.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]))/2
let n1_na = (n1_na + 1e9*@n.xdut63.xcore.xmirror.xpc2.nsg13_lv_pmos[ids] - abs(n1_na - 1e9*@n.xdut63.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]))/2
let n1_na = (n1_na + 1e9*@n.xref63.xcore.xmirror.xpc2.nsg13_lv_pmos[ids] - abs(n1_na - 1e9*@n.xref63.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]))/2
echo "n1_min_na = $&n1_na"

* Lowest VREF of all six
let vref_min = v(vref0)
let vref_min = (vref_min + v(vrefr0) - abs(vref_min - v(vrefr0)))/2
let vref_min = (vref_min + v(vref31) - abs(vref_min - v(vref31)))/2
let vref_min = (vref_min + v(vrefr31) - abs(vref_min - v(vrefr31)))/2
let vref_min = (vref_min + v(vref63) - abs(vref_min - v(vref63)))/2
let vref_min = (vref_min + v(vrefr63) - abs(vref_min - v(vrefr63)))/2

* A live core and a settled output in all six, or the run fails
if n1_na < 0.5 | n1_na > 50 | vref_min < 0.15
  echo "switches: core current or VREF missing in one of the circuits"
  quit 1
end

* Shifts
let shift_code0_mv = 1000*(v(vref0) - v(vrefr0))
let shift_code31_mv = 1000*(v(vref31) - v(vrefr31))
let shift_code63_mv = 1000*(v(vref63) - v(vrefr63))
echo "vref_code0_v = $&v(vref0)"
echo "vref_code31_v = $&v(vref31)"
echo "vref_code63_v = $&v(vref63)"
echo "shift_code0_mv = $&shift_code0_mv"
echo "shift_code31_mv = $&shift_code31_mv"
echo "shift_code63_mv = $&shift_code63_mv"
.endc

.end
