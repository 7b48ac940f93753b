Madtrim trim reading noise
{circuit}
.control
op
let icore = {icore}
echo "readnoise icore $&icore"
{nets}
noise v(vref) vsup dec 20 0.1 10
setplot noise2
echo "readnoise vn $&onoise_total"
.endc
.end
