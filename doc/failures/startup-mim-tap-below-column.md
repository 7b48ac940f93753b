# Start-up MIM on KICK left open

**Seen.** The first drawing of madtrim_startup failed LVS with KICK split in two: the MIM's top plate sat on a net of its own and the schematic's KICK had one top plate too few.

**Cause.** The MIM's top plate reached its net through a Via3 1 um above the MIM's centre, as in madtrim_mirror. There VBPC is a port, so its Metal3 column runs from its lowest track to the top edge. KICK is an inner net, and its column stops at its lowest track, which lay above that Via3, so the Via3 landed on no Metal3.

**Fix.** Each MIM now taps its column 0.3 um above the lowest track of its net, which every column reaches, and the Metal4 run from the top-plate exit climbs to that height.
