# VREF in power-down read from the wrong DC state

**Seen.** The power bench reads VREF in power-down from a DC operating point with PD asserted, and it gives 0.00003 mV at tt. The model fit's first power-down deck, a DC solve of the same state from other starts, fell back to a transient operating point and then read 55 to 65 mV. Transients of 0.5 s after PD on the extracted core, with steps of at most 100 us, settle at 43.7 mV at tt (43.9 mV at 0.1 s, 43.71 mV at 0.3 s and 0.5 s) and at 34.5 mV at fast_hot (from 0.1 s on). At slow_cold VREF is still falling, at 96.8, 71.7 and 62.5 mV after 0.1, 0.3 and 0.5 s.

**Cause.** In power-down the load stack is the only path from VREF to VSS, and its subthreshold current falls off exponentially as VREF falls. A few picoamps of junction and off-state leakage into VREF hold it where the two balance, tens of millivolts up. The DC equations also have a solution near 0 V, and the power bench's solve lands on it.

**Fix.** Not yet made. The power bench must read VREF from the settled transient, at every corner, before the pd_vref row can stand. Against the 50 mV limit tt and fast_hot pass and slow_cold does not yet after 0.5 s, so the item is held open in `signoff/pending` as `pd_vref_settled`. Each 0.5 s transient took about 2 minutes, and with 1 ms steps the run stopped at the PD edge with a timestep too small. The model fit reads the power-down current from a 3 ms transient after the PD edge instead of a DC solve.
