Madtrim loopmap: DC return of the self-biased loop, broken at D2, from 0.3 nA to 30 uA
.include spice/madtrim.spice
.include benches/madtrim_loopbreak.spice

* Code 31 and PD low, each pin through 1 kohm, shared by both references
vlogic logic 0 {vdd}
rt0 logic t0 1k
rt1 logic t1 1k
rt2 logic t2 1k
rt3 logic t3 1k
rt4 logic t4 1k
rt5 0 t5 1k
rpd 0 pd 1k

* Closed reference, for the working point
vsup sup 0 {vdd}
rsup sup vdd 10
xdut vdd 0 vref pd t0 t1 t2 t3 t4 t5 madtrim
xcl vref 0 cap_cmim w=36.5u l=36.5u

* Reference with the self-biased loop open at D2, on its own supply. Its follower loop
* stays closed.
vsupm supm 0 {vdd}
rsupm supm vddm 10
xmap vddm 0 vrefm pd t0 t1 t2 t3 t4 t5 d1 d1 d2 d2m d3 d3 madtrim_loopbreak
xclm vrefm 0 cap_cmim w=36.5u l=36.5u

* The forced current, 0.3 nA times 10^v(decade), is drawn from the source of the N2
* cascode, so a linear sweep is logarithmic in current. The N2 drains sit at a copy of
* that source's voltage, and vreturn reads the current they draw.
vdecade decade 0 0
bforce d2m 0 i = 0.3n*pow(10, v(decade))
ecopy d2c 0 d2m 0 1
vreturn d2c d2 0

.control
save v(decade) v(d2m) i(vreturn) @n.xdut.xmirror.xp2.nsg13_lv_pmos[ids]
+ @n.xdut.xmirror.xnc2.nsg13_lv_nmos[ids]
op
let in1 = @n.xdut.xmirror.xp2.nsg13_lv_pmos[ids]
let in2 = @n.xdut.xmirror.xnc2.nsg13_lv_nmos[ids]
echo "closed $&in2 $&in1"

* Five points a decade. Past what the mirror diode can carry (about 2 uA at tt) the N2
* drains fall below X and then below ground and return a negative current. That reads as
* a return below 1, which is right because the loop cannot reach those currents.
dc vdecade 0 5 0.2
let forced = 0.3e-9*10^v(decade)
let returned = i(vreturn)
wrdata loopmap.txt forced returned v(d2m)
.endc
.end
