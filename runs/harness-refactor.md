# Benches on one harness: figures before and after

The benches were moved onto one pin harness (`benches/harness.spice`), the estimated wire loads
out of `spice/` into the harness's `madtrim_wiring` and `benches/wiring_*.spice`, the top's
blocks into `madtrim_core`, and the decks held in Python into templates in `benches/`. The
whole of CI ran on the commit before (b15a7c3) and on the commit that made the move (2ba8594),
and the 108 figures that `signoff run signoff/madtrim.toml` printed (madtrim_pair and
madtrim_load from their extraction, the other blocks from their schematic) were compared.

97 figures are the same to every digit printed. The model bench's `error_mv` changed on
purpose in the same commit, since it now compares at held-out temperatures:

| Figure | Corner | Before | After |
|---|---|---|---|
| model.error_mv | tt | 0.074 mV | 0.069 mV |
| model.error_mv | slow_cold | 0.050 mV | 0.052 mV |
| model.error_mv | fast_hot | 0.107 mV | 0.070 mV |

Of the rest, the largest change is the switches bench's shift at fast_hot, 4.7 uV, inside the
simulator's relative tolerance of 1e-4 on VREF (about 34 uV):

| Figure | Corner | Before | After |
|---|---|---|---|
| switches.shift_mv | fast_hot | 0.0595 mV | 0.0548 mV |
| line.ls_pct_per_v | tt | 0.45005 %/V | 0.45137 %/V |
| line.ls_pct_per_v | fast_hot | 1.00329 %/V | 1.0014 %/V |
| wake.settle_us | tt | 143.14 us | 143.23 us |
| wake.settle_us | fast_hot | 103.77 us | 103.84 us |
| noise.vn_uvrms | tt | 391.436 uV rms | 391.446 uV rms |

The netlists hand ngspice the same devices in a different order and hierarchy; no other cause
was looked for. The shift is a difference of two readings of VREF near 0.4 V, so its 4.7 uV is
about 0.001 % of either; each of the other changes is under 0.3 % of its figure. The schematic
view (`runs/schematic_view.toml`) was not part of this comparison, since its estimated loads
for the drawn cells' wiring were new in the same commit.
