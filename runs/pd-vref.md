# VREF into a long power-down

One transient of the power bench's harness at slow_cold (ss, 1.08 V, 0 C), code 63, run with `make pd-vref` (`runs/pd_vref.toml`, deck `runs/pd_vref_transient.sp`) outside CI on 2026-12-25, on the commit that adds this record. madtrim_pair and madtrim_load are simulated from their extraction and the other blocks from their schematic. PD is asserted at 1.5 ms with a 10 us edge and held for 300 ms, in steps of at most 100 us. The last line is the power bench's own reading, a DC point with PD asserted at the same tolerances.

| Reading | Value |
|---|---|
| VREF running, before PD | 0.40594 V |
| Supply current running | 40.74 nA |
| Time from PD to VREF below 1 mV | 7.0 us |
| VREF 10 us after PD | 0.30 uV |
| VREF 1 ms after PD | 25.1 nV |
| VREF 10 ms after PD | 20.2 nV |
| VREF 100 ms after PD | 20.17 nV |
| VREF 300 ms after PD | 20.17 nV |
| Highest VREF from 100 to 300 ms | 20.17 nV |
| Supply current over the last 10 ms | 0.011 nA |
| VREF at the DC point with PD asserted | 20.17 nV |

The transient ends at the DC reading to the five digits printed, so the power bench's DC point is the state a long power-down reaches. Before the pull-down, VREF at this corner and code was still falling at 62.5 mV after 0.5 s (`doc/failures/power-down-vref-solution.md`).
