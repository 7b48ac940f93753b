# Probes that read one finger of an extracted device

**Seen.** Once madtrim_mirror was drawn, its extraction named after the schematic (`make extracted`) gave the N1 mirror unit xp2 as two devices, `xp2` and `xp2_f2`, because Magic writes every finger of an ng=2 PCell as a device of its own. The benches read the core current as `@n.xdut.xcore.xmirror.xp2.nsg13_lv_pmos[ids]`, which would have been half of I_C with no error.

**Cause.** A probe on an instance name reads one ngspice device, and only single-finger devices stay one device after extraction.

**Fix.** The core current is read at N1's cascode xpc2, a single finger carrying the same current, and the N2 cascode xnc2 (4/4 um) is drawn as one finger. The V_DS margins still read xp2, xp3 and xp4a, whose fingers share their drain and source, so one finger gives the device's V_DS and V_DSsat.
