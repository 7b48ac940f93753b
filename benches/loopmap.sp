Madtrim loopmap: DC return of the self-biased loop, broken at D2, from 0.3 nA to 30 uA
.include benches/harness.spice

* Code 31 and PD low for both references
vlogic logic 0 {vdd}

* Closed reference, for the working point
vsup sup 0 {vdd}
rsup sup vdd 10
xdut vdd vref 0 logic logic logic logic logic 0 madtrim_bench

* Reference with the self-biased loop open at D2, on its own supply. Its follower loops
* stay closed.
vsupm supm 0 {vdd}
rsupm supm vddm 10
xmap vddm vrefm 0 logic logic logic logic logic 0 d1 d1 d2 d2m d3 d3 madtrim_bench_open

* The forced current, 0.3 nA times 10^v(decade), is drawn from the source of the N2
* cascode, so a linear sweep is logarithmic in current. The N2 drains sit at a copy of
* that source's voltage, and vreturn reads the current they draw.
vdecade decade 0 0
bforce d2m 0 i = 0.3n*pow(10, v(decade))
ecopy d2c 0 d2m 0 1
vreturn d2c d2 0

* Near the working point for both references, as in the other benches: without it the map's
* first point at fast_hot on the extracted blocks failed gmin and source stepping
.nodeset v(xdut.g)=0.13 v(xdut.gs)=0.33 v(xdut.d1)=0.42 v(xdut.d3)=0.44
.nodeset v(xmap.g)=0.13 v(xmap.gs)=0.33 v(d1)=0.42 v(d3)=0.44

.control
save v(decade) v(d2m) i(vreturn) @n.xdut.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xmirror.xnc2.nsg13_lv_nmos[ids]
op
let in1 = @n.xdut.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]
let in2 = @n.xdut.xcore.xmirror.xnc2.nsg13_lv_nmos[ids]
echo "closed $&in2 $&in1"

* Twenty points a decade: with five the solver lost the point past 4 uA at slow_cold. Past
* what the mirror diode can carry (about 2 uA at tt) the N2 drains fall below X and then below
* ground and return a negative current. That reads as a return below 1, which is right
* because the loop cannot reach those currents.
dc vdecade 0 5 0.05
let forced = 0.3e-9*10^v(decade)
let returned = i(vreturn)
wrdata loopmap.txt forced returned v(d2m)
.endc
.end
