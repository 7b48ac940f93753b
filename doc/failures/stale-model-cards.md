# Model cards behind the circuit

**Seen.** The cards in `runs/model/CORNER/madtrim.model`, which the datasheet tabulates, read 0.381 / 0.405 / 0.367 mV below the extracted transistors at the trimmed code (28 / 22 / 36) over 0 to 70 C at tt / slow_cold / fast_hot, against 0.3 mV (`signoff sim signoff/madtrim.toml model` at each corner, commit 5898b78). The error was a near-constant offset with a small bow, and its slope was right. The model bench's own card, fitted in the same run, met `model_match` at 0.085 / 0.058 / 0.090 mV.

**Cause.** `make model-records` had last written the cards on f1bcbc6, before the power-down block gained its D1 and D3 discharges and before the mirror, shift, start-up and power-down blocks were simulated from their extraction. The load current rose by about 0.3 % since then (I_L 18.35 to 18.41 nA at tt), which moves VREF by about 0.3 mV. The model bench compared only the card it had just fitted, so nothing saw the committed cards fall behind. `make model-records` also built only the layout and not the extraction that its runs read.

**Fix.** The model bench holds each corner's committed card against the transistors at the trimmed code from 0 to 70 C in 5 C steps, in the row `model_card_match` of `signoff/madtrim.toml`, so a stale card now fails. The cards were refitted by `make model-records` on 5898b78, which now builds the extraction first, and meet the row at 0.089 / 0.064 / 0.113 mV (commit 210e9ea).
