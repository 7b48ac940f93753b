# Crossings

Each block's shortest bench, run once outside CI at the crossings of the specification's ranges with `make crossings` (configuration `runs/crossings.toml`, which adds five corners to `signoff/madtrim.toml`). The pair and the load are their extraction, the other blocks their schematic. The benches are func (whole circuit), margin (pair and mirror headroom, 20 mismatch seeds), loop (both follower loops and the self-biased loop), leak (start-up and power-down devices), switches (load), power (power-down) and startup and line (whole circuit).

| Crossing | Process | VDD | Temp | Passives |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 70 C | bcs |
| sf | sf | 1.2 V | 27 C | typical |
| fs | fs | 1.2 V | 27 C | typical |
| ff_cap_wcs | ff | 1.32 V | 70 C | wcs (MIM and wire capacitance against fast transistors) |
| ss_cap_bcs | ss | 1.08 V | 0 C | bcs |

| Figure | Row limit | ff_hot_low | sf | fs | ff_cap_wcs | ss_cap_bcs |
|---|---|---|---|---|---|---|
| VREF at code 31 (V) | 0.22 to 0.55 | 0.360 | 0.422 | 0.378 | 0.360 | 0.446 |
| Supply current (nA) | | 72.8 | 50.1 | 59.7 | 74.2 | 40.7 |
| Worst V_DS margin, 20 seeds (mV) | 0 | 5.2 (p3) | 64.0 | 77.0 | 10.1 (p3) | 15.5 (pc3) |
| Phase margin, N1 loop (deg) | 45 | 74.9 | 60.0 | 59.7 | 80.3 | 60.5 |
| Phase margin, N3 loop (deg) | 45 | 58.0 | 57.0 | 54.5 | 60.1 | 58.4 |
| Return ratio of the self-biased loop | 1 | 0.774 | 0.811 | 0.799 | 0.773 | 0.824 |
| Off-state leakage into core nodes (pA) | 5 | 0.56 | 0.0005 | 0.0056 | 0.59 | 0.000005 |
| VREF shift from the trim switches (mV) | 0.1 | 0.015 | 0.011 | 0.020 | 0.053 | 0.003 |
| Power-down current (nA) | 1 | 0.25 | 0.038 | 0.029 | 0.35 | 0.0032 |
| Settling after a 10 us ramp (us) | 500 | 54 | 175 | 118 | 102 | 290 |
| Line sensitivity, worst of codes 0, 31, 63 (%/V) | 1.5 | 1.00 | 0.43 | 0.50 | 1.00 | 0.36 |

Every block works at every crossing and no row is missed, so no crossing was added as a corner. Two things were mended on the way. The power bench stopped with a timestep too small on the ramp at ss_cap_bcs, and now sets the same tighter absolute tolerances as the other transient benches. The switches bench read stale reference copies of the load after the unit was resized, so the generated copies are now written by `make load` and a test compares them with their generator. At ss_cap_bcs the off-state leakage is a few femtoamps, which signoff's unit check reads as a missing prefix; the leakage row holds at fast_hot only, where it is 0.59 pA. The line-sensitivity stretch row (0.5 %/V) holds at tt only and is shown here for reference.
