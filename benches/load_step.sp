Madtrim load: VREF step a code at a fixed 23 nA (4 I_C at tt), codes 0 to 63

* 23 nA through a PMOS mirror unit of the core's size, so that VREF sees a real output
* resistance; the reference into the diode is the bench's own
vsup vdd 0 {vdd}
iref pg 0 23n
xpref pg pg vdd vdd sg13_lv_pmos w=2u l=10u ng=2
xpout vref pg vdd vdd sg13_lv_pmos w=2u l=10u ng=2

* The code as a swept voltage; each trim pin is one of its bits at VDD or 0, through 1 kohm.
* The sweep runs a quarter code above each integer so that floor() never sits on an edge.
vcode code 0 0.25
bt0 b0 0 v = {vdd}*(floor(v(code)) - 2*floor(v(code)/2))
bt1 b1 0 v = {vdd}*(floor(v(code)/2) - 2*floor(v(code)/4))
bt2 b2 0 v = {vdd}*(floor(v(code)/4) - 2*floor(v(code)/8))
bt3 b3 0 v = {vdd}*(floor(v(code)/8) - 2*floor(v(code)/16))
bt4 b4 0 v = {vdd}*(floor(v(code)/16) - 2*floor(v(code)/32))
bt5 b5 0 v = {vdd}*(floor(v(code)/32) - 2*floor(v(code)/64))
rt0 b0 t0 1k
rt1 b1 t1 1k
rt2 b2 t2 1k
rt3 b3 t3 1k
rt4 b4 t4 1k
rt5 b5 t5 1k
xdut vref 0 t0 t1 t2 t3 t4 t5 madtrim_load

.control
save v(vref) v(code)
dc vcode 0.25 63.25 1
let points = length(v(vref))
if points ne 64
  echo "load_step: the sweep stopped after $&points codes"
  quit 1
end

* Steps down the codes, their mean, and the worst step against the mean in steps
let steps = v(vref)[0,62] - v(vref)[1,63]
let mean_step = mean(steps)
let dnl = abs(steps/mean_step - 1)
let dnl_lsb = vecmax(dnl)
let mean_step_mv = 1000*mean_step
let smallest_step_lsb = vecmin(steps)/mean_step
let largest_step_lsb = vecmax(steps)/mean_step
let vref_code0_v = v(vref)[0]
let vref_code63_v = v(vref)[63]
echo "vref_code0_v = $&vref_code0_v"
echo "vref_code63_v = $&vref_code63_v"
echo "mean_step_mv = $&mean_step_mv"
echo "smallest_step_lsb = $&smallest_step_lsb"
echo "largest_step_lsb = $&largest_step_lsb"
echo "dnl_lsb = $&dnl_lsb"
.endc
.end
