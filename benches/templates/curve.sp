Madtrim {what} at code {code}
{circuit}
.control
save v(vref)
dc temp {temp_first:g} {temp_last:g} {temp_step:g}
echo "curve {name} $&v(vref)"
.endc
.end
