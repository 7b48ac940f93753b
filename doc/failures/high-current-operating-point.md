# Strong-inversion operating point

**Seen.** With mirror units widened from 2/10 to 4/10 um, the func bench at tt ended at 2.1 uA of supply current with VREF at 1.04 V, and DC runs at all three corners solved to 130 to 190 nA of core current.

**Cause.** The pair and the self-cascode have a second stable crossing in strong inversion. There V_X grows with the square root of the current on both sides, and it is limited only by the supply. A stronger mirror lowers the barrier to it, so the start-up kick or a DC solver can land on it.

**Fix.** The mirror units went back to 2/10 um. The kick is two long devices in series, so its current is limited. Every DC reading of the benches refuses a core current above 50 nA, as well as one below 0.5 nA, so that neither the dead point nor this one can give a figure.

A related state turned up later in the wake deck at slow_cold: a plain operating point gave 13 nA of core current with VREF at 0.377 V instead of 0.453 V. It was no second state. Its log holds `Transient op started`, so ngspice had failed to solve and handed back the end of a short transient, which balances nothing (4 x 12.6 nA into VREF against 10.3 nA in the load). Every DC reading now fails when its log holds that line.
