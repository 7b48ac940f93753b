# Mirror woke at full gate drive after power-down

**Seen.** On PD release from a long power-down VREF peaked at 0.67 V at fast_hot, 310 mV above its final value, and at 0.59 V at tt. The start-up kick never fired.

**Cause.** In power-down VDDI and VBP both sit at VSS. On release the header brings VDDI to VDD within 1 us, while VBP is still near 0 V, so every mirror unit starts at a V_SG of the whole supply and carries about 50 I_C (367 nA at fast_hot). That current lifts the sense node at once, so the kick stays off, and the load branch charges the 2 pF far past its final value before the diode pulls VBP up.

**Fix.** madtrim_pd holds VBP at VDD in power-down, so on release the mirror sees V_SG near 0 and carries no current until the start-up kick pulls VBP down. The wake bench prints whether the kick fired and the peak unit current, and `wake_overshoot` is a row of at most 50 mV at every corner.

**Seen again.** Once the hold was redrawn with short gates (`power-down-hold-current.md`), the long power-down case at fast_hot peaked 51.9 mV above its final value, with a mirror unit at 14.9 I_C just after release, over the 50 mV row.

**Cause.** While the mirror is off, VBP carries little more than overlap capacitance, so the kick pulls it down almost at once and the mirror's peak is set by how fast D3 and its MIM rise, not by the kick alone. The core then carries 1.3 to 1.7 I_C for tens of microseconds, and the load's 2 pF holds the excess.

**Fix.** The kick's two devices went from 0.15/2 to 0.15/10 um. On the long power-down case at fast_hot (extracted pair and load) the overshoot against the kick's length was 51.9, 47.5, 43.9, 38.8 and 30.5 mV at 2, 3, 4, 6 and 10 um, with the unit's peak falling from 14.9 to 11.3 I_C; at slow_cold the same case settles in 310 us at 2 um and 317 us at 10 um.
