Madtrim code and temperature sweep
{circuit}
.control
save v(idx) v(vref) {saves}
dc vidx {start} {stop} 1 temp {temp_first:g} {temp_last:g} {temp_step:g}
echo "grid idx $&v(idx)"
echo "grid vref $&v(vref)"
{echoes}
.endc
.end
