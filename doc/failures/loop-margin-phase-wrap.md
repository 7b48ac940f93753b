# Phase margin read from the wrong side of -180 degrees

**Seen.** With D3's MIM left out of madtrim_shift, the loop bench reported an N3 loop phase margin of 358 deg at tt and 363 deg at fast_hot, so `n3_shift_phase_margin` passed on a loop with no margin at all.

**Cause.** The margin was taken as 180 degrees plus the loop's phase at the unity-gain crossing. Without the MIM the phase at the crossing lies near +178 degrees after unwrapping (within a few degrees of the point where the loop oscillates), which that formula turns into 358.

**Fix.** The margin is now 180 minus the magnitude of the phase at the crossing, the distance to the nearer of -180 and +180 degrees. For every loop that has a margin the figure is unchanged. The fault `shift_d3_mim_missing` plants the missing MIM in the schematic and the drawing alike and now reads 1.6 / 4.7 / -3.2 deg (tt / slow_cold / fast_hot).
