# Crossings

Each block's shortest bench, run outside CI at the crossings of the specification's ranges with `make crossings` (configuration `runs/crossings.toml`, which adds five corners to `signoff/madtrim.toml`). The pair and the load are their extraction, the other blocks their schematic. The benches are func (whole circuit), margin (pair and mirror headroom, 20 mismatch seeds), loop (both follower loops and the self-biased loop), leak (start-up and power-down devices), switches (load), power (power-down) and startup and line (whole circuit).

| Crossing | Process | VDD | Temp | Passives |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 70 C | bcs |
| sf | sf | 1.2 V | 27 C | typical |
| fs | fs | 1.2 V | 27 C | typical |
| ff_cap_wcs | ff | 1.32 V | 70 C | wcs (MIM and wire capacitance against fast transistors) |
| ss_cap_bcs | ss | 1.08 V | 0 C | bcs |

| Fig| Figure | Row limit | ff_hot_low | sf | fs | ff_cap_wcs | ss_cap_bcs |
|---|---|---|---|---|---|---|
| VREF at code 31 (V) | 0.22 to 0.55 | 0.373 | 0.444 | 0.397 | 0.373 | 0.469 |
| Supply current (nA) | 60 (reported) | 54.3 | 46.6 | 51.3 | 54.7 | 41.8 |
| Worst V_DS margin, 20 seeds (mV) | 0 | 13.0 (p3) | 84.3 (p3) | 88.8 (n2) | 15.3 (p3) | 16.2 (pc3) |
| V_DS margin, mean - 3 sigma over 20 seeds (mV) | 0 | 6.0 | 77.2 | 83.6 | 8.3 | 9.9 |
| Phase margin, N1 loop (deg) | 45 | 80.8 | 59.6 | 67.5 | 83.1 | 54.5 |
| Phase margin, N3 loop (deg) | 45 | 62.3 | 54.6 | 58.7 | 66.4 | 48.9 |
| Return ratio of the self-biased loop | 0.65 | 0.546 | 0.567 | 0.564 | 0.544 | 0.573 |
| Off-state leakage into core nodes (pA) | 5 | 0.75 | 0.0024 | 0.022 | 0.89 | 0.0005 |
| VREF shift from the trim switches (mV) | 0.1 | 0.063 | 0.006 | 0.014 | 0.065 | 0.002 |
| Power-down current (nA) | 1 | 0.46 | 0.073 | 0.044 | 0.64 | 0.0074 |
| Settling after a 10 us ramp (us) | 500 | 77 | 151 | 113 | 75 | 189 |
| Line sensitivity, worst of codes 0, 31, 63 (%/V) | 1.5 | 0.50 | 0.09 | 0.14 | 0.50 | 0.08 |

Every block works at every crossing and no row is missed, so no crossing was added as a corner. These figures come from the core with the 1:12 pair, S3/S4 = 1 and the redrawn pair and load (commit f1bcbc6, 2026-12-25), each bench run once at each crossing with the commands of `make crossings` in parallel. The thinnest figures are p3's headroom at ff and 70 C and the N3 loop's margin at ss_cap_bcs, where MIM and wire capacitance are at their lowest against slow transistors. The line-sensitivity stretch row (0.5 %/V) holds at tt only and is shown here for reference.
