Madtrim power-down block: its own current from VDD in power-down
* The block alone, PD high; its outputs rest where the block holds them
vsup vdd 0 {vdd}
vpd pd 0 {vdd}
xpd vdd 0 pd pdb vddi vbpc vbp bs vref d3 d1 madtrim_pd

.control
save i(vsup) i(vpd) v(vdd) v(pdb) v(vddi) v(vbpc) v(vbp) v(vref)
op
let off_pa = -1e12*i(vsup)
let pin_pa = -1e12*i(vpd)
let vddi_mv = 1000*v(vddi)
let vbp_drop_mv = 1000*(v(vdd) - v(vbp))
let pdb_mv = 1000*v(pdb)
echo "off_pa = $&off_pa"
echo "pd_pin_pa = $&pin_pa"
echo "vddi_mv = $&vddi_mv"
echo "vbp_drop_mv = $&vbp_drop_mv"
echo "pdb_mv = $&pdb_mv"
.endc
.end
