# selfbias_high_return, attempt 2: self-cascode at S3/S4 = 1

**Change.** N3 and N4 each became four 0.28/10 um units in series (S3/S4 = 1, against 2 with two and four 0.5/5 um units), so N4 runs at i_f/i_r = 3 and needs moderate inversion to reach U_T ln 8. V_X then climbs with current much faster. Forced by it: the N1 follower sink grew from three to six 0.15/10 um units and the N3 follower from 0.5/10 to 6/10 um, because GS rises by about 60 mV and would otherwise take the headroom of D1 and D3; and the load's fixed part grew from 41 to 78 units, because I_C now rises only 14 % from 0 to 70 C at tt (28 % before) and 41 units left every code with a negative slope at tt and slow_cold.

**Run.** As for attempt 1: loop map, loop, margin (20 seeds at slow_cold and fast_hot), line, noise, startup and slowramp benches, and VREF from 0 to 70 C at nine codes, on a scratch copy of the schematic netlist at the three corners.

**Result.** The row is met on the schematic: 0.45 / 0.42 / 0.47 at tt / slow_cold / fast_hot, with one crossing at every corner. The other figures moved as follows (tt / slow_cold / fast_hot where three are given):

| Figure | Now | Attempt 2 |
|---|---|---|
| Phase margin, N1 follower loop (deg) | 54.0 / 57.1 / 68.8 | 47.1 / 46.3 / 63.2 |
| Supply current (nA) | 54.7 / 40.7 / 74.2 | 66.0 / 57.1 / 75.5 |
| VREF at code 31 (V) | 0.399 / 0.446 / 0.361 | 0.438 / 0.489 / 0.391 |
| Line sensitivity (%/V) | 0.45 / 0.37 / 1.01 | 0.22 / 0.17 / 0.65 |
| Output noise at tt (uV rms) | 391 | 231 |
| Zero-slope code | 32.7 / 24.3 / 43.8 | 29.5 / 23.4 / 39.7 |
| Bow at code 31 (mV) | -0.31 / -0.10 / -0.88 | +0.44 / +0.64 / +0.11 |

The small-signal return at the working point falls from 0.80 to 0.65, which is why line sensitivity, noise and the spread of the zero-slope code over mismatch (sigma about 1.2 codes against 5 to 7) all improve. The costs are the N1 follower loop's margin, close to its 45 deg limit (a 9.5 um capacitor on D1 gives 51 deg), 11 nA more supply current at tt, mostly in the N3 follower's sink, which now carries about 3 I_C because every weaker sink made the slow_cold loop map fall back to a transient operating point near 12 uA, and VREF at tt 12 mV from the 0.45 V limit of `vref_typical`.

The change redraws both drawn cells (the self-cascode in madtrim_pair and 37 more units in madtrim_load), and the trim, wake, power, leakage and switch benches, the extraction and the crossings have not been run on it. It is the next change to carry into the drawn core, so the row stays in `signoff/pending` until then.
