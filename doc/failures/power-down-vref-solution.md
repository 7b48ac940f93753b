# VREF in power-down read from the wrong DC state

**Seen.** The power bench read VREF in power-down from a DC operating point with PD asserted, and it gave 0.00003 mV at tt. The model fit's first power-down deck, a DC solve of the same state from other starts, fell back to a transient operating point and then read 55 to 65 mV. Transients of 0.5 s after PD on the extracted core, with steps of at most 100 us, settled at 43.7 mV at tt (43.9 mV at 0.1 s, 43.71 mV at 0.3 s and 0.5 s) and at 34.5 mV at fast_hot (from 0.1 s on). At slow_cold VREF was still falling, at 96.8, 71.7 and 62.5 mV after 0.1, 0.3 and 0.5 s.

**Cause.** In power-down the TRIM pins stay high and the on switches' gate current flows up the load into VREF. The load stack was the only path from VREF to VSS, and its subthreshold current falls off exponentially as VREF falls, so VREF rested where the two balance, tens of millivolts up. The bench's reading was not that state at all. Its supply source was a ramp from 0 V, and a plain `op` takes a PWL source's value at time zero, so the DC point it read had no supply.

**Fix.** madtrim_pd pulls VREF to VSS in power-down through three minimum NMOS in series, gated by PD. With its middle node free, such a stack has a few tenths of a volt across its upper device at V_GS = 0 and leaks tens of picoamps into VREF at fast_hot, which the load's megaohms turn into tenths of a millivolt. So the node under the upper device (VPM) is held at VDDI by a minimum PMOS gated by PD while running. The upper device then sits at V_GS = -VREF and passes 0.007 pA at fast_hot (leakage bench).

The power bench's supply source now carries its DC value beside the ramp, and the bench reads VREF at codes 0, 31 and 63 from one DC point with PD asserted, with two more copies of the top held in power-down on their own supplies. It fails a DC point where a copy is unpowered, VDDI is not discharged or more than 5 nA flows. With the transient's tight tolerances every stepping method failed on that point at slow_cold, so it runs at the default ones. A 300 ms transient at slow_cold, code 63 ends at the DC reading, 20 nV (`runs/pd-vref.md`).
