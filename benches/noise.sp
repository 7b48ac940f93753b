Madtrim noise: output noise 0.1 Hz to 1 kHz at code 31, .noise estimate
.include benches/harness.spice

vsup sup 0 {vdd} ac 0
rsup sup vdd 10
xdut vdd vref 0 vdd vdd vdd vdd vdd 0 madtrim_bench

.nodeset v(xdut.g)=0.13 v(xdut.gs)=0.33 v(xdut.d1)=0.42 v(xdut.d3)=0.44

.control
op
let icore = @n.xdut.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]
if icore < 0.5e-9 | icore > 50e-9
  echo "noise: core current $&icore A at the operating point, not the reference's own"
  quit 1
end
noise v(vref) vsup dec 20 0.1 1k
wrdata spectrum.txt noise1.onoise_spectrum
setplot noise2
let vn_uv = onoise_total * 1e6
echo "vn_uvrms = $&vn_uv"
.endc
.end
