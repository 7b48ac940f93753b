Madtrim power-down current
{circuit}
.control
save i(vsup) v(vref)
* Steps of at most 1 us: with 10 us the cold run gave up on its step at the PD edge
option abstol=1e-14 vntol=1e-7 chgtol=1e-16
option temp={temp_min:g}
tran 0.2u 3m 0 1u
meas tran cold avg i(vsup) from=2m to=3m
let idd = -cold
echo "source pd_cold_idd $&idd"
option temp={temp_max:g}
tran 0.2u 3m 0 1u
meas tran hot avg i(vsup) from=2m to=3m
let idd = -hot
echo "source pd_hot_idd $&idd"
.endc
.end
