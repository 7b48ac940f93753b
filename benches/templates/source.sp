Madtrim source with its load
{circuit}
iout 0 vref dc 0 ac 1
.control
save v(vref) i(vsup) {icore} {iload_parts}
dc temp {temp_first:g} {temp_last:g} {temp_step:g}
let icore = {icore}
let iload = {iload}
let idd = -i(vsup)
echo "source temp_icore $&icore"
echo "source temp_iload $&iload"
echo "source temp_idd $&idd"
echo "source temp_vref $&v(vref)"
option temp={tnom:g}
dc vsup {vdd_min:g} {vdd_max:g} {vdd_step:g}
let iload = {iload}
let idd = -i(vsup)
echo "source supply_iload $&iload"
echo "source supply_idd $&idd"
op
let icore = {icore}
echo "source op_icore $&icore"
ac dec 1 {f_low:g} {f_high:g}
let zreal = real(v(vref))
let zimag = imag(v(vref))
echo "source ac_real $&zreal"
echo "source ac_imag $&zimag"
.endc
.end
