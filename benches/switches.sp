Madtrim switches: VREF shift from the trim switches at codes 0, 31 and 63

* Each code runs twice side by side: the real top, and a copy whose load has no switches
* (set segments shorted by resistors, clear segments with nothing across them). The copies
* come from benches/switches_ref.py. The resistors take the on-resistance of the real
* switches from a first solve, so the shift is what leakage and gate current do.
.include spice/madtrim.spice
.include benches/switches_ref.spice

vlogic logic 0 {vdd}

* Code 0
vsup0 sup0 0 {vdd}
rsup0 sup0 vdd0 10
rpd0 0 pd0 1k
ra0 0 a0 1k
xdut0 vdd0 0 vref0 pd0 a0 a0 a0 a0 a0 a0 madtrim
xcl0 vref0 0 cap_cmim w=36.5u l=36.5u
vsupr0 supr0 0 {vdd}
rsupr0 supr0 vddr0 10
rpdr0 0 pdr0 1k
rar0 0 ar0 1k
xref0 vddr0 0 vrefr0 pdr0 ar0 ar0 ar0 ar0 ar0 ar0 madtrim_ref0
xclr0 vrefr0 0 cap_cmim w=36.5u l=36.5u

* Code 31
vsup31 sup31 0 {vdd}
rsup31 sup31 vdd31 10
rpd31 0 pd31 1k
rb0 logic b0 1k
rb1 logic b1 1k
rb2 logic b2 1k
rb3 logic b3 1k
rb4 logic b4 1k
rb5 0 b5 1k
xdut31 vdd31 0 vref31 pd31 b0 b1 b2 b3 b4 b5 madtrim
xcl31 vref31 0 cap_cmim w=36.5u l=36.5u
vsupr31 supr31 0 {vdd}
rsupr31 supr31 vddr31 10
rpdr31 0 pdr31 1k
rbr0 logic br0 1k
rbr1 logic br1 1k
rbr2 logic br2 1k
rbr3 logic br3 1k
rbr4 logic br4 1k
rbr5 0 br5 1k
xref31 vddr31 0 vrefr31 pdr31 br0 br1 br2 br3 br4 br5 madtrim_ref31
xclr31 vrefr31 0 cap_cmim w=36.5u l=36.5u

* Code 63
vsup63 sup63 0 {vdd}
rsup63 sup63 vdd63 10
rpd63 0 pd63 1k
rc0 logic c0 1k
rc1 logic c1 1k
rc2 logic c2 1k
rc3 logic c3 1k
rc4 logic c4 1k
rc5 logic c5 1k
xdut63 vdd63 0 vref63 pd63 c0 c1 c2 c3 c4 c5 madtrim
xcl63 vref63 0 cap_cmim w=36.5u l=36.5u
vsupr63 supr63 0 {vdd}
rsupr63 supr63 vddr63 10
rpdr63 0 pdr63 1k
rcr0 logic cr0 1k
rcr1 logic cr1 1k
rcr2 logic cr2 1k
rcr3 logic cr3 1k
rcr4 logic cr4 1k
rcr5 logic cr5 1k
xref63 vddr63 0 vrefr63 pdr63 cr0 cr1 cr2 cr3 cr4 cr5 madtrim_ref63
xclr63 vrefr63 0 cap_cmim w=36.5u l=36.5u

.control
save v(vref0) v(vrefr0) v(vref31) v(vrefr31) v(vref63) v(vrefr63)
+ @n.xdut0.xmirror.xp2.nsg13_lv_pmos[ids] @n.xref0.xmirror.xp2.nsg13_lv_pmos[ids]
+ @n.xdut31.xmirror.xp2.nsg13_lv_pmos[ids] @n.xref31.xmirror.xp2.nsg13_lv_pmos[ids]
+ @n.xdut63.xmirror.xp2.nsg13_lv_pmos[ids] @n.xref63.xmirror.xp2.nsg13_lv_pmos[ids]
+ @n.xdut31.xmirror.xpc4a.nsg13_lv_pmos[ids] @n.xdut31.xmirror.xpc4b.nsg13_lv_pmos[ids] @n.xdut31.xmirror.xpc4c.nsg13_lv_pmos[ids] @n.xdut31.xmirror.xpc4d.nsg13_lv_pmos[ids]
+ @n.xdut63.xmirror.xpc4a.nsg13_lv_pmos[ids] @n.xdut63.xmirror.xpc4b.nsg13_lv_pmos[ids] @n.xdut63.xmirror.xpc4c.nsg13_lv_pmos[ids] @n.xdut63.xmirror.xpc4d.nsg13_lv_pmos[ids]
+ v(vref63) v(vrefr63) v(xdut31.xload.t0) v(xdut31.xload.t1) v(xdut31.xload.t2) v(xdut31.xload.t3) v(xdut31.xload.t4) v(xdut31.xload.t5) v(xdut63.xload.t0) v(xdut63.xload.t1) v(xdut63.xload.t2) v(xdut63.xload.t3) v(xdut63.xload.t4) v(xdut63.xload.t5) v(xref31.xload.t0) v(xref31.xload.t1) v(xref31.xload.t2) v(xref31.xload.t3) v(xref31.xload.t4) v(xref31.xload.t5) v(xref63.xload.t0) v(xref63.xload.t1) v(xref63.xload.t2) v(xref63.xload.t3) v(xref63.xload.t4) v(xref63.xload.t5)
op

* The extracted load has no device names to probe, so each on-resistance starts from the
* load current, which the four output cascodes carry. The share that bypasses a set switch
* through its segment is then taken out by matching the drop across each reference resistor
* to the drop across its switch.
let iload31 = @n.xdut31.xmirror.xpc4a.nsg13_lv_pmos[ids] + @n.xdut31.xmirror.xpc4b.nsg13_lv_pmos[ids] + @n.xdut31.xmirror.xpc4c.nsg13_lv_pmos[ids] + @n.xdut31.xmirror.xpc4d.nsg13_lv_pmos[ids]
let drop31_0 = v(xdut31.xload.t1) - v(xdut31.xload.t0)
let ron31_0 = drop31_0/iload31
alter @r.xref31.xload.rshort0[resistance] = ron31_0
let drop31_1 = v(xdut31.xload.t2) - v(xdut31.xload.t1)
let ron31_1 = drop31_1/iload31
alter @r.xref31.xload.rshort1[resistance] = ron31_1
let drop31_2 = v(xdut31.xload.t3) - v(xdut31.xload.t2)
let ron31_2 = drop31_2/iload31
alter @r.xref31.xload.rshort2[resistance] = ron31_2
let drop31_3 = v(xdut31.xload.t4) - v(xdut31.xload.t3)
let ron31_3 = drop31_3/iload31
alter @r.xref31.xload.rshort3[resistance] = ron31_3
let drop31_4 = v(xdut31.xload.t5) - v(xdut31.xload.t4)
let ron31_4 = drop31_4/iload31
alter @r.xref31.xload.rshort4[resistance] = ron31_4
let iload63 = @n.xdut63.xmirror.xpc4a.nsg13_lv_pmos[ids] + @n.xdut63.xmirror.xpc4b.nsg13_lv_pmos[ids] + @n.xdut63.xmirror.xpc4c.nsg13_lv_pmos[ids] + @n.xdut63.xmirror.xpc4d.nsg13_lv_pmos[ids]
let drop63_0 = v(xdut63.xload.t1) - v(xdut63.xload.t0)
let ron63_0 = drop63_0/iload63
alter @r.xref63.xload.rshort0[resistance] = ron63_0
let drop63_1 = v(xdut63.xload.t2) - v(xdut63.xload.t1)
let ron63_1 = drop63_1/iload63
alter @r.xref63.xload.rshort1[resistance] = ron63_1
let drop63_2 = v(xdut63.xload.t3) - v(xdut63.xload.t2)
let ron63_2 = drop63_2/iload63
alter @r.xref63.xload.rshort2[resistance] = ron63_2
let drop63_3 = v(xdut63.xload.t4) - v(xdut63.xload.t3)
let ron63_3 = drop63_3/iload63
alter @r.xref63.xload.rshort3[resistance] = ron63_3
let drop63_4 = v(xdut63.xload.t5) - v(xdut63.xload.t4)
let ron63_4 = drop63_4/iload63
alter @r.xref63.xload.rshort4[resistance] = ron63_4
let drop63_5 = v(vref63) - v(xdut63.xload.t5)
let ron63_5 = drop63_5/iload63
alter @r.xref63.xload.rshort5[resistance] = ron63_5
op

* One correction pass. The drops across the switches are those of the first solve (op1).
let ron31_0 = @r.xref31.xload.rshort0[resistance]*op1.drop31_0/(v(xref31.xload.t1) - v(xref31.xload.t0))
alter @r.xref31.xload.rshort0[resistance] = ron31_0
let ron31_1 = @r.xref31.xload.rshort1[resistance]*op1.drop31_1/(v(xref31.xload.t2) - v(xref31.xload.t1))
alter @r.xref31.xload.rshort1[resistance] = ron31_1
let ron31_2 = @r.xref31.xload.rshort2[resistance]*op1.drop31_2/(v(xref31.xload.t3) - v(xref31.xload.t2))
alter @r.xref31.xload.rshort2[resistance] = ron31_2
let ron31_3 = @r.xref31.xload.rshort3[resistance]*op1.drop31_3/(v(xref31.xload.t4) - v(xref31.xload.t3))
alter @r.xref31.xload.rshort3[resistance] = ron31_3
let ron31_4 = @r.xref31.xload.rshort4[resistance]*op1.drop31_4/(v(xref31.xload.t5) - v(xref31.xload.t4))
alter @r.xref31.xload.rshort4[resistance] = ron31_4
let ron63_0 = @r.xref63.xload.rshort0[resistance]*op1.drop63_0/(v(xref63.xload.t1) - v(xref63.xload.t0))
alter @r.xref63.xload.rshort0[resistance] = ron63_0
let ron63_1 = @r.xref63.xload.rshort1[resistance]*op1.drop63_1/(v(xref63.xload.t2) - v(xref63.xload.t1))
alter @r.xref63.xload.rshort1[resistance] = ron63_1
let ron63_2 = @r.xref63.xload.rshort2[resistance]*op1.drop63_2/(v(xref63.xload.t3) - v(xref63.xload.t2))
alter @r.xref63.xload.rshort2[resistance] = ron63_2
let ron63_3 = @r.xref63.xload.rshort3[resistance]*op1.drop63_3/(v(xref63.xload.t4) - v(xref63.xload.t3))
alter @r.xref63.xload.rshort3[resistance] = ron63_3
let ron63_4 = @r.xref63.xload.rshort4[resistance]*op1.drop63_4/(v(xref63.xload.t5) - v(xref63.xload.t4))
alter @r.xref63.xload.rshort4[resistance] = ron63_4
let ron63_5 = @r.xref63.xload.rshort5[resistance]*op1.drop63_5/(v(vrefr63) - v(xref63.xload.t5))
alter @r.xref63.xload.rshort5[resistance] = ron63_5
op


* Core current in all six
let n1_na = 1e9*@n.xdut0.xmirror.xp2.nsg13_lv_pmos[ids]
let n1_na = (n1_na + 1e9*@n.xref0.xmirror.xp2.nsg13_lv_pmos[ids] - abs(n1_na - 1e9*@n.xref0.xmirror.xp2.nsg13_lv_pmos[ids]))/2
let n1_na = (n1_na + 1e9*@n.xdut31.xmirror.xp2.nsg13_lv_pmos[ids] - abs(n1_na - 1e9*@n.xdut31.xmirror.xp2.nsg13_lv_pmos[ids]))/2
let n1_na = (n1_na + 1e9*@n.xref31.xmirror.xp2.nsg13_lv_pmos[ids] - abs(n1_na - 1e9*@n.xref31.xmirror.xp2.nsg13_lv_pmos[ids]))/2
let n1_na = (n1_na + 1e9*@n.xdut63.xmirror.xp2.nsg13_lv_pmos[ids] - abs(n1_na - 1e9*@n.xdut63.xmirror.xp2.nsg13_lv_pmos[ids]))/2
let n1_na = (n1_na + 1e9*@n.xref63.xmirror.xp2.nsg13_lv_pmos[ids] - abs(n1_na - 1e9*@n.xref63.xmirror.xp2.nsg13_lv_pmos[ids]))/2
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
