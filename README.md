# Madtrim

Madtrim is a nanowatt MOS-only voltage reference with a trimmed temperature coefficient, a hard macro on IHP SG13G2 built from sg13_lv devices for the duty-cycled sensor ADC of a medical implant. It runs from 1.08 to 1.32 V over 0 to 70 C, draws about 49 nA at tt, holds about 0.42 V on a 2 pF load, and its temperature coefficient is trimmed once at test with a 6-bit code on static pins.

```
 VDD ──┬──────────────── madtrim_pd: header (open in PD) ────── VDDI ──────────────────────────┐
       │                                                                                       │
       │        madtrim_mirror: PMOS units and cascodes, cascode bias, N2 cascode gated from D3 │
       │           I_C (diode)       I_C              I_C                  4 I_C               │
       │              │               │                │                     │
 madtrim_startup      │          D1 ──┤ madtrim_shift  ├── D3                │
  sense through a     │               │ (followers     │   (N3 follower      │
  cascode copy;       │               │  D1 → G)       │    D3 → GS)         │
  kick VBP into D3,   N2 x12 ── X ── N4 (triode)   N1 x1       N3 ── GS       madtrim_load ── VREF ── 2 pF
  pull VBPC into GS   madtrim_pair: pair gate G, weak inversion;              13 long devices, 6 segments
       │              self-cascode N3 and N4 (S3/S4 = 1) sets I_C              (TRIM5..0), 16 units
 PD ───┴── madtrim_pd: inverter, VDDI discharge, VBPC clamp, VBP hold, VREF pull-down, D1 and D3 discharge
 VSS ─────────────────────────────────────────────────────────────────────────────────────────────
```

## Results

The table is the datasheet's (`doc/datasheet.md`). The extracted figures come from `signoff run signoff/madtrim.toml` inside `.ci/run` on a clean clone of commit 5223f7a (2026-12-25), where all six blocks are simulated from the extraction of their layout (capacitance only) and only the wiring between the blocks is an estimate. The schematic figures come from `signoff run runs/schematic_view.toml` on commit fb3ebf8, which has the same circuit and differs from 5223f7a only in the loop-map bench's starting point, the power bench's time-out, comments and records; there every block is simulated from its schematic, with the pair's and the load's wiring as estimated loads and no estimate for the other four blocks' own wiring. The typical corner is tt (1.2 V, 27 C); the corners are slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 70 C), given as slow_cold / fast_hot, and the spread over 20 fixed mismatch seeds is given as tt / slow_cold / fast_hot where a row runs them. A dash marks a corner where the row is not run. Every row of both configurations is met. In that `.ci/run` the main configuration ended SIGNOFF OPEN, only because one planted fault is no longer caught (listed below and in `signoff/pending`), and every other configuration ended SIGNOFF PASS; the schematic view ended SIGNOFF PASS. The seeds draw each device's mismatch in netlist order, so the two views, whose netlists list different devices, draw differently: the spread of I_C is 6.3 / 7.0 / 5.2 % extracted against 3.2 / 3.6 / 2.6 % on the schematic, and the extracted figure moved from 5.2 to 6.3 % at tt between two runs of this core when three power-down devices were added. What the plan still asks and no row judges yet is listed below and in `signoff/pending`.

| Row | Limit | Typical, extracted | Corners, extracted | Seeds, extracted | Typical, schematic | Corners, schematic | Seeds, schematic |
|---|---|---|---|---|---|---|---|
| VREF at code 31 (V) | 0.22 to 0.55 (0.27 to 0.45 at tt) | 0.421 | 0.469 / 0.374 |  | 0.421 | 0.469 / 0.374 |  |
| TC after trim, 0 to 70 C, box method (ppm/C) | 60 | 19.7 | 20.2 / 10.3 | 18.2 to 20.8 / 19.6 to 21.8 / 9.5 to 14.0 | 19.6 | 20.1 / 11.2 | 18.0 to 20.9 / 19.5 to 21.4 / 9.0 to 11.9 |
| Trim yield at 60 ppm/C, share of 20 seeds | 0.9 at tt (own rows at the corners) |  |  | 1.0 / 1.0 / 1.0 |  |  | 1.0 / 1.0 / 1.0 |
| Trimmed code | seeds: mean ±3 sigma inside 4 to 59 (plan) | 28 | 22 / 36 | 25 to 31 / 19 to 25 / 34 to 40 | 28 | 22 / 36 | 25 to 30 / 19 to 25 / 33 to 39 |
| TC at code 31 (ppm/C, reported) |  | 31 | 53 / 30 |  | 31 | 52 / 34 |  |
| VREF at the trimmed code, 0 to 70 C mean (V, reported) |  | 0.423 | 0.477 / 0.369 |  | 0.423 | 0.477 / 0.369 |  |
| Line sensitivity, 1.08 to 1.32 V, worst of codes 0, 31, 63 (%/V) | 1.5 (0.5 at tt, stretch) | 0.10 | 0.08 / 0.39 |  | 0.11 | 0.08 / 0.50 |  |
| Lowest supply meeting 1.5 %/V (V) | 1.08 at slow_cold | – | 0.80 / – |  | – | 0.80 / – |  |
| Supply current (nA) | 100 at tt (60, stretch) | 49.1 | 41.9 / 55.6 |  | 49.1 | 41.9 / 55.5 |  |
| Power-down current (nA) | 1 at fast_hot (own row) | 0.046 | 0.007 / 0.777 |  | 0.055 | 0.008 / 0.750 |  |
| VREF in power-down, worst of codes 0, 31, 63 (uV) | 50 mV (own row) | 0.06 | 0.01 / 0.75 |  | 0.08 | 0.01 / 0.88 |  |
| Settling to 1 mV after a 10 us supply ramp (us) | 500 | 92 | 247 / 118 |  | 90 | 203 / 97 |  |
| Settling to 1 mV after PD release, worst case (us) | 500 | 111 | 242 / 119 |  | 97 | 198 / 101 |  |
| VREF peak above its final value on PD release, worst case, 2 pF (mV) | 50 (own row) | 2.6 | 0.0 / 26.7 |  | 2.2 | 0.0 / 27.5 |  |
| Peak mirror-unit current on PD release (I_C, reported) |  | 17.7 | 10.6 / 16.5 |  | 17.9 | 11.2 / 19.5 |  |
| Start-up kick fires after 100 ms of PD from the running state | fires (own row) | yes | yes / yes |  | yes | yes / yes |  |
| VREF after a 1 ms supply ramp (V) | 0.22 to 0.55 | 0.421 | 0.469 / 0.374 |  | 0.421 | 0.469 / 0.374 |  |
| Recovery to 0.1 mV after a 40 fC draw (us, reported) |  | 77 | 80 / 76 |  | 78 | 81 / 76 |  |
| Output noise, 0.1 Hz to 1 kHz, `.noise` (uV rms, reported) |  | 190 | – / – |  | 190 | – / – |  |
| Model against the transistors at the trimmed code, at 5, 15, ..., 65 C, which the fit does not use (mV) | 0.3 | 0.085 | 0.058 / 0.090 |  | 0.083 | 0.057 / 0.091 |  |
| Committed model card against the transistors at the trimmed code, 0 to 70 C in 5 C steps (mV; the model bench on commit 210e9ea, not in E's run or the schematic view) | 0.3 | 0.089 | 0.064 / 0.113 |  | – | – |  |
| Worst trim segment weight fitted by the model (units) | 0.5 (own row) | 0.090 | 0.169 / 0.121 |  | 0.090 | 0.169 / 0.122 |  |
| Return ratio of the self-biased loop at its working point | 0.65 (own row) | 0.565 | 0.572 / 0.544 |  | 0.565 | 0.572 / 0.544 |  |
| Highest return of the self-biased loop above 30 nA | 0.5 (own row) | 0.34 | 0.32 / 0.35 |  | 0.34 | 0.32 / 0.35 |  |
| Phase margin, N1 follower loop (deg) | 45 (own row) | 66.6 | 59.8 / 84.6 |  | 64.9 | 59.2 / 80.6 |  |
| Phase margin, N3 follower loop (deg) | 45 (own row) | 56.7 | 54.5 / 62.7 |  | 56.0 | 53.6 / 61.9 |  |
| Off-state current into core nodes (pA) | 5 at fast_hot (own row) | – | – / 0.89 |  | – | – / 0.89 |  |
| VREF shift from the trim switches, codes 0, 31, 63 (mV) | 0.1 at fast_hot (own row) | – | – / 0.067 |  | – | – / 0.068 |  |
| Worst V_DS margin, and mean - 3 sigma (mV) | 0 (own rows) |  |  | 105.2, 100.8 / 27.9, 12.0 / 11.5, 7.0 |  |  | 107.2, 103.3 / 30.6, 21.0 / 13.4, 9.6 |
| I_C, sigma over mean, 20 seeds (reported) |  |  |  | 6.3 % / 7.0 % / 5.2 % |  |  | 3.2 % / 3.6 % / 2.6 % |
| VREF at code 31, sigma over 20 seeds (mV, reported) |  |  |  | 6.1 / 6.2 / 5.9 |  |  | 3.9 / 3.9 / 3.8 |

The zero-slope codes over corners and seeds of this run are recorded in `runs/trim-range.md`: the code's sigma over 20 seeds is 1.6 to 1.7 codes (5 to 7 before the return was lowered), and mean ±3 sigma lies inside codes 17.5 to 41.2, at least 13.5 codes inside the plan's 4 to 59 at every corner. The trim procedure run 200 times on the model's tables with tester noise picks the best code or its neighbour at each corner (`runs/model-records.md`). Over 10 seeds at slow_cold, on the extracted blocks, the supply ramp settles in 218 to 281 us and the release from power-down, worst of its four cases, in 232 to 274 us, against 500 us (`runs/settling-seeds.md`, `make settling-seeds` on commit fb3ebf8). The curvature that the self-cascode ratio gives, for the curvature trim that follows, is in `runs/curvature-knob.md`: at tt and slow_cold the bow at the zero-slope code stays positive from S3/S4 = 1 to 2 and halves, and at fast_hot it changes sign. The drawn cells' own rows are in the Layout section.

What is not met, also listed in `signoff/pending`:
- The load loses 3.7 % of its current to gate tunnelling at fast_hot, over the plan's 1 % a branch (see the current budget below).
- The planted fault that leaves the D1 MIM out of madtrim_shift is no longer caught: since madtrim_pd also discharges D1, the N1 loop keeps 45.3 deg at slow_cold without the MIM, just over its 45 deg row (59.8 deg with it). It stays in `signoff/madtrim.toml` as a listed miss.

The weakest case that passes is the 1 ms supply ramp at slow_cold: VREF enters the 1 mV band of its DC value at 1.62 ms of the 2 ms bench, 0.62 ms after the ramp ends (`doc/failures/slow-ramp-kick-release.md`).

## How it works

A self-biased current source makes a current I_C that follows the NMOS specific current. The pair N1 and N2 (1 to 12, both in weak inversion) puts U_T ln 12 across N4, the triode half of the self-cascode N3 and N4, and the self-cascode turns that voltage into I_C of about 4.6 nA at tt. The PMOS mirror feeds I_C to the three core branches and 4 I_C to the load, a diode-connected stack of NMOS. Because the load's current follows the specific current, its inversion level, and so the slope of VREF over temperature, is set by size ratios alone. The trim code shorts binary segments of the stack, which changes the load's W/L and moves the slope through zero, as in "Sub-1 V, 4 nA CMOS Voltage References with Digitally-Trimmable Temperature Coefficient" (Luong, 2014, sections 4.3 to 4.6).

The loop that sets I_C is positive feedback, and how much of a disturbance it returns at its working point decides how far mismatch, supply and noise move the current. With N4 in weak inversion the return would be exactly 1. N3 and N4 are the same size (S3/S4 = 1) and the pair's ratio is 12, so the self-cascode must sit in moderate inversion to make U_T ln 12, where V_X rises with current and the return falls to 0.54 to 0.57. Every disturbance of I_C is then multiplied by about 2.3 rather than 5, which cut I_C's spread over seeds from 15 to 19 % to 5 to 7 %, the output noise from 391 to 190 uV rms and the zero-slope code's sigma from 5 to 7 codes to 1.6 to 1.7. The cost is that I_C now follows the specific current almost exactly, so the load sits near its own zero-temperature-coefficient point; its upper part is long devices, whose lower threshold keeps VREF near 0.42 V at tt (`doc/failures/low-return-vref.md`).

Two devices of the core must stay saturated although their gate sits at their own drain in a plain diode connection: N1 and N3. Each has its drain lifted above its gate by a follower in madtrim_shift. N1's follower is a stack of 0.3 um wide devices whose V_GS moves little between the corners, so N1's drain follows the pair gate and little else. N3's follower is wide and short, so that D3, which also gates the N2 cascode, leaves N3's cascode its headroom at ss, 0 C. Each follower forms a small feedback loop with its device, compensated by a MIM capacitor on the drain node. Without these shifts the first core's current bent up above 40 C at ff and left 104 ppm/C after trim.

Each block is one hand-written SPICE file in `spice/`, with the reason for each size beside the device. The load netlist is generated by `spice/madtrim_load.py` (`make load`), which also writes the switches bench's reference copies.

| Cell | Contents | Drawn |
|---|---|---|
| madtrim_pair | N1 and twelve N2 units (two 4-finger 0.5/10 um devices in series each), N3 and N4 (eight 0.3/10 um units in series each), dummies | yes |
| madtrim_shift | N1 follower (eight 0.3/10 um in series) and its sink, N3 follower (4/4 um) and its diode sink, 12 x 12 um MIM on D1 and 20 x 20 um MIM on D3 | yes |
| madtrim_mirror | PMOS mirror and output cascodes, their bias at I_C/2, the N2 cascode, 75 fF on the cascode gate | yes |
| madtrim_load | from VREF down: 13 long fixed devices of 0.4/8 um, segments of 32, 16, 8, 4, 2 and 1 units of 0.5/1.4 um, each with its switch, and 16 fixed units to VSS | yes |
| madtrim_startup | start-up that senses core current through a cascode copy and, until it sees it, kicks the mirror gate into D3 and pulls the cascode gate into GS; its sense node is reset and its kick path opened in power-down | yes |
| madtrim_pd | PD inverter, supply header, VDDI discharge, cascode-gate clamp to VDDI, mirror-gate hold at VDD, the switch of the cascode-bias sink, and the VREF pull-down and the D1 and D3 discharges, whose middle nodes are held at VDDI while running | yes |
| madtrim_core | the blocks and the nets between them, with D1, D2 and D3 as two ports each so that the loop benches can open them | no |
| madtrim | top, one madtrim_core with D1, D2 and D3 joined; no estimated loads, which live in the benches' harness | yes, the six blocks placed and wired |

### Current budget

The table gives each branch at code 31 on the schematic view of commit f1bcbc6 (a probe of the operating point, not a row; the later power-down and start-up changes move only picoamperes of leakage), and the supply line the schematic view of commit fb3ebf8, with the gate current that each branch loses or gains from gate tunnelling at fast_hot (`make gate-current`, bench `benches/gates.py`, schematic). The plan allows each branch 1 % of its own current in gate current at 70 C.

| Branch | Sized for | tt (nA) | slow_cold (nA) | fast_hot (nA) | Gate current at fast_hot |
|---|---|---|---|---|---|
| N1, with its follower's gate on D1 | I_C | 4.58 | 4.13 | 5.14 | 18 pA, 0.36 % |
| N2 | I_C | 4.59 | 4.14 | 5.15 | 7 pA, 0.14 % |
| N3, with the N3 follower's and N2 cascode's gates on D3 | I_C | 4.59 | 4.14 | 5.17 | 46 pA, 0.89 % |
| N4 (carries N2's and N3's current) | 2 I_C | 9.20 | 8.29 | 10.35 | 100 pA, 0.97 % |
| Mirror units and the cascode-bias replica (gates on VBP) | | | | | 19 pA, 0.37 % of I_C |
| Load | 4 I_C | 18.4 | 16.6 | 20.6 | **766 pA, 3.7 %** |
| Cascode-bias sink, N1's stack at half width | I_C/2 | 2.37 | 1.98 | 2.87 | |
| Start-up sense, three N1 fingers in series | I_C/6 | 0.79 | 0.69 | 0.93 | |
| N1 follower's sink | | 6.0 | 4.8 | 3.6 | |
| N3 follower's sink | | 7.5 | 5.3 | 10.0 | |
| Supply (row `current_budget`, 60 nA, reported) | 50 at tt | 49.1 | 41.9 | 55.5 | |

The supply draws 49.1 nA at tt and stays under the 60 nA budget row at every corner. N3 and N4 are eight 0.3/10 um units each, narrower than the plan's 0.5 um unit for ratio-critical devices: at 0.5 um the same W/L takes 133 um2 for the two and three times the gate current, while at 0.3 um they take 48 um2 and each stays just under 1 % at fast_hot. The load's 97 um2 of gate, set by the zero-slope length that the lower return asks for, loses 3.7 % of the load current at fast_hot, over the plan's 1 %; it is trimmed with the rest of the load's temperature law and is listed in `signoff/pending`. In power-down the supply draws 0.007 nA at slow_cold, 0.046 nA at tt and 0.78 nA at fast_hot (extracted), against the 1 nA row at fast_hot; there most of it leaves VBP, which is held at VDD so that the mirror wakes with no current, through the off N2 cascode and pair and the mirror gates' overlap (`doc/failures/power-down-hold-current.md`).

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | ground and substrate |
| VREF | output | reference, about 0.42 V at tt, up to 2 pF |
| PD | input | 1 turns every branch off and pulls VREF to VSS. PD must switch with a logic edge, as in the wake bench (1 us). A slowly falling PD, for example through an RC filter, can end the start-up kick before the core runs, and at slow_cold VREF then settles long after 500 us |
| TRIM0 to TRIM5 | input, static | trim code; a set bit shorts its load segment |

Madtrim has no clocked logic. The trim bits are static pins and PD a logic input, and the only gates are the PD inverter and the start-up NOR, built from transistors, so there is no logic bench or digital flow.

## Trim at test

The production procedure is `madtrim/trim.py`. It reads VREF at all 64 codes at 0 C and at 70 C and fits a quadratic to the end-point slope against code. It returns the code nearest the fit's zero crossing, clamped to 0 or 63 (and flagged) when the crossing lies outside the range. A tester reading averaged over 100 ms carries about 0.10 mV rms of the reference's own noise (0.1 to 10 Hz, `.noise`), against about 0.18 mV of end-point difference a code. In the tests the fit lands within one code of the true zero in every one of 200 fixed-seed draws each way, where picking the smallest reading managed about three in four. The procedure refuses a fit whose rms residual is more than twice what the reading noise explains, a slope that turns back inside the range, a missing code, a reading that is not finite, temperatures in the wrong order and a dead reference.

```
python3 -m madtrim.trim table.csv      # temp_c,code,vref_v, 128 lines
```

It prints the code, its slope in ppm/C against that code's own VREF, the crossing and the clamp flag. One code moves the slope by about 6 ppm/C at tt.

The trim bench (`benches/trim_bench.py`) runs the same procedure on the whole circuit at every corner and mismatch seed. It first measures the output noise from 0.1 to 10 Hz with `.noise` at mid-code, then solves every code at every temperature from 0 to 70 C in 10 C steps in one nested DC sweep that steps through the codes in Gray order. It adds a fixed-seed error of the measured noise to each of the 128 readings at 0 and 70 C, lets the procedure choose, and takes the box TC of the chosen code from the noiseless curve. The zero-slope codes over corners and seeds are recorded in `runs/trim-range.md`.

## Layout

Every block is drawn by a short klayout.db script in `layout/` with the kit's PCells, one PCell variant at a time (`make layout`, into `build/gds/`, which is not committed): `madtrim_core.py` draws the pair and the load, and `madtrim_shift.py`, `madtrim_mirror.py`, `madtrim_startup.py` and `madtrim_pd.py` the other four. They share `layout/rows.py`, which stacks rows of devices with their Metal1 strips, gate bars, Metal2 tracks in the channels between rows and Metal3 columns that join the tracks and carry the ports to the top edge, inside a substrate-tie ring. PMOS rows sit in one n-well between n-tap rows on VDD, and each MIM sits over its block, its Metal5 plate tied to the bottom ring bar and its top plate taken out in Metal4 to its net's column.

The pair's thirteen units stand in one column in groups of 4, 5 and 4 between tie rows, with N1 as the middle unit of the middle group, so that it sits at the centroid of the twelve N2 units in both directions. N3 and N4 take four rows below, interleaved as N3 N4 N4 N3 and N4 N3 N3 N4 so that both centroids lie in the middle. The load's long devices stand in rows of five at the top, then the units in rows of 16 with dummies at both ends, each segment's switches beside the row where it ends, and the sixteen fixed units after segment 0. The mirror's seven units stand one a row in one column between dummy rows, the load branch's four units around the diode and the N1 and N3 units (p4a, p2, p4b, p1, p4c, p3, p4d), so that their centroid is the diode's. Its cascodes and the cascode-bias replica follow in the same n-well, and the N2 cascode and the bias sink below it. The shift's series stacks are abutted in rows that all conduct right to left, with its two MIMs over the rows. Every matched device points the same way and every matched row has dummies at its ends.

`layout/madtrim.py` places the six blocks in two rows on one routing channel: the pair, the mirror and the start-up below it, the shift, the power-down block and the load above it, mirrored so that their pins face the channel. Each port leaves its block at the top edge on a straight Metal3 stub down or up to its net's Metal2 track in the channel, and the upper row sits 0.5 um steps to the right until no stubs of the two rows meet. VDD and VSS run on 1 um tracks (the supply draws 50 nA, and some microamperes while the mirror wakes), VSS rails over the blocks' tie bars join the macro's own substrate-tie ring, and the macro's pins are labelled on Metal2 at its left edge (VDD, VSS, PD, VREF) and its right edge (TRIM0 to TRIM5). `layout/rules.py` measures LU.b (every part of N+ outside an n-well within 20 um of a substrate tie) and the wide-metal spacing rules on every block and on the macro as part of `make layout`.

Each block has a configuration of its own (DRC on one thread, LVS against its schematic, extraction, and one row on that block alone in the core at code 31), and the macro has one too, with LVS of the flat macro against the hierarchy of `spice/` and the production trim on its extraction. In `signoff/madtrim.toml` every block is simulated from its extraction (capacitance only), and only the wiring between the blocks stays an estimate. Magic writes every finger of a PCell as a device, so `make extracted` renames the extracted devices of the shift, mirror, start-up and power-down block after their schematic instances (`layout/names.py`), which the benches probe; that configuration signs off on those named copies.

| Cell | Size | DRC, LVS | Wiring capacitance, extracted | Own row | tt / slow_cold / fast_hot |
|---|---|---|---|---|---|
| madtrim_pair | 73.1 x 122.5 um | clean, 42 devices and 7 ports match | 466 fF | V_X against U_T ln 12 in the core at its working current, at most 10 % | 5.5 / 5.2 / 6.5 % |
| madtrim_load | 65.6 x 37.3 um | clean, 100 devices and 8 ports match | 133 fF | worst VREF step a code against the mean step, codes 0 to 63, at most 0.5 LSB | 0.402 / 0.498 / 0.388 LSB |
| madtrim_mirror | 48.5 x 71.9 um | clean, 19 devices and 11 ports match | 251 fF | worst branch current against one, one and four times N2's, in the core, at most 1 % | 0.15 / 0.10 / 0.11 % |
| madtrim_shift | 80.0 x 25.4 um | clean, 30 devices and 6 ports match | 145 fF | worse follower V_GS off the middle of its range, in the core, at most 120 mV | 30 / 92 / 92 mV |
| madtrim_startup | 47.7 x 28.8 um | clean, 22 devices and 9 ports match | 106 fF | kick into D3 with the core dead over that with it running, at least 1000 | 3.8e5 / 1.6e5 / 1.7e5 |
| madtrim_pd | 13.6 x 33.1 um | clean, 21 devices and 11 ports match | 54 fF | current from VDD of the block alone in power-down, at most 500 pA | 6.5 / 1.0 / 136.7 pA |
| madtrim | 190.6 x 182.2 um | clean, 234 devices and 10 ports match | 1373 fF | box TC after trim, 0 to 70 C, from the trim bench on the extracted macro, at most 60 ppm/C | 19.7 / 20.1 / 10.4 ppm/C |

The figures come from the `.ci/run` on a clean clone of commit 5223f7a named above: `signoff run signoff/madtrim_BLOCK.toml` for each block and `signoff run signoff/madtrim_macro.toml` for the macro, every one ending SIGNOFF PASS. Each block's row runs that block's extraction (capacitance only), with any other block from its schematic: in the core at code 31 for the pair, the mirror and the shift, fed 23 nA through a PMOS unit at every code for the load, on forced ports for the start-up, and alone with PD high for the power-down block. The macro's row runs the production trim (every code at every temperature, noisy readings at 0 and 70 C, the trim procedure, then the box TC at its code) on the extraction of the whole drawn macro at each corner's nominal point. LVS compared the flat macro with the hierarchy of `spice/`. The wiring capacitance is the sum of the extracted capacitors in each cell's netlist. The load's worst step at slow_cold, 0.498 LSB, meets its 0.5 LSB row with almost nothing to spare. Mismatch is not run on any block's own row or on the macro's; the seeds run on the main configuration above. The macro is 190.6 x 182.2 um; the pair and the load, which the plan bounds at 150 x 150 um, take 73.1 x 122.5 um and 65.6 x 37.3 um.

![madtrim](doc/madtrim.png)

![madtrim_pair](doc/madtrim_pair.png) ![madtrim_load](doc/madtrim_load.png) ![madtrim_mirror](doc/madtrim_mirror.png)
![madtrim_shift](doc/madtrim_shift.png) ![madtrim_startup](doc/madtrim_startup.png) ![madtrim_pd](doc/madtrim_pd.png)

A planted layout fault (`tests/faults/pair_n1_to_x.patch`, N1's lower device drawn onto X like an N2 unit) is caught by LVS in `signoff/madtrim_pair.toml`. Three planted circuit faults sit in `signoff/madtrim.toml`. The load's instance takes TRIM1 and TRIM2 in swapped order (`tests/faults/top_trim_pins_swapped.patch`), which the model's fitted segment weights catch. The D3 compensation MIM is left out of madtrim_shift's schematic and drawing alike (`tests/faults/shift_d3_mim_missing.patch`), which the N3 loop's phase margin catches at every corner (1.6 / 4.7 / -3.2 deg against 45). The D1 MIM left out the same way (`tests/faults/shift_d1_mim_missing.patch`) is no longer caught: the drawn D1, with the power-down block's D1 discharge on it, keeps the N1 loop at 45.3 deg at slow_cold without the MIM, just over the 45 deg row; it is a listed miss in `signoff/pending`.

## Model

`model/madtrim.va` is a Verilog-A model of the macro with the same pins, for the ADC's own simulations. It follows the ACM equations of the load, with the unit's specific current, the slope factor, the threshold's fall with temperature and its curvature, and the units that each trim segment acts as, fed by the source's current with its temperature law and its supply and output sensitivities. It also carries the output capacitance, the supply current and power-down. It is continuous-time only and compiles with OpenVAF. `model/fit.py` fits a card at each corner from block runs on the transistors that it makes itself: the macro at every code and temperature (the load with its real bias) and at code 31 (the source with its real next stage). The model bench (`benches/model_bench.py`) fits at 10 C steps, compiles the model and compares it with the transistors at the code that the trim procedure picks at 5, 15, ..., 65 C, which the fit does not use (`error_mv`), and at every code. The fitted cards of the three corners and the long records on the model (every code at every temperature, and 200 tester-noise draws of the trim) are in `runs/model/` and `runs/model-records.md`. The bench also holds each corner's committed card against the transistors at the trimmed code from 0 to 70 C in 5 C steps (`card_error_mv`, row `model_card_match`). The model has no start-up circuit, noise or mismatch, so the transistor figures stand for those.

## Running it

The project needs ngspice, OpenVAF, KLayout, Magic, Netgen, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the project's sign-off tool. Only a last line of SIGNOFF PASS from `signoff` is signed off. The two commands below install the Python dependencies (pytest, the klayout module, NumPy and Matplotlib) when they are missing and do the rest.

```
make run     # draws every block and the macro, then the whole circuit at tt from a 10 us supply ramp, prints VREF
make test    # unit tests of the trim procedure, the model fit, the bench measurements and the rule script
```

`make signoff` runs every configuration: `signoff/madtrim.toml` (the whole circuit, every block simulated from its extraction), one configuration for each drawn block (`signoff/madtrim_pair.toml`, `madtrim_load.toml`, `madtrim_shift.toml`, `madtrim_mirror.toml`, `madtrim_startup.toml` and `madtrim_pd.toml`: DRC, LVS and extraction of the block with its own row) and `signoff/madtrim_macro.toml` (DRC and LVS of the drawn macro, and the trim on its extraction). CI runs the same. A configuration ends with SIGNOFF OPEN while a row fails under a key listed in `signoff/pending`; the project's own keys there list what no row judges yet. `make trim-range`, `make crossings`, `make model-records`, `make pd-vref`, `make curvature-knob`, `make settling-seeds` and `make gate-current` repeat the records in `runs/` and the README's gate currents, and `make plots` draws the datasheet's plots into `doc/plots/` from the run folders of the last `make signoff`.

## Verification

The benches are plain ngspice decks in `benches/`, run by signoff at tt, slow_cold and fast_hot. Every pin is fed through a real source impedance, VREF carries 2 pF of the kit's MIM capacitor, and every DC reading checks that the core carries its own current, because the self-biased loop also solves at a dead and at a strong-inversion point. Every bench also fails when ngspice fell back to a transient operating point, which balances nothing. Figures that need more than a `.meas` are computed by `benches/measure.py` and `benches/sweep.py`, which have their own tests. Every deck instances the macro through one harness, `benches/harness.spice`: the pins through 1 kohm, 2 pF of MIM on VREF and the estimated wiring between the blocks, which each configuration completes with the drawn cells' inner wiring (`benches/wiring_extracted.spice`, empty, or `benches/wiring_schematic.spice`, the pair's and the load's). The trim bench of the drawn macro uses `benches/harness_macro.spice` instead, the macro's extraction as one cell with its pins and load and no estimated wiring.

The crossings (ff at 70 C and 1.08 V, sf and fs at 27 C, capacitors at wcs with ff transistors and at bcs with ss) were run outside CI on the core of commit f1bcbc6, with only the pair and the load drawn and before the power-down block discharged D3 and D1, and are recorded in `runs/crossings.md`; every row held there. They have not been run again on the fully extracted core. One 300 ms transient into power-down at slow_cold, code 63, is recorded in `runs/pd-vref.md`, on the core before the return was lowered (it has not been run again), and the comparison of every figure before and after the benches moved onto one harness in `runs/harness-refactor.md`. The review of the plan, of the first cut and of the drawn core, with the test for each finding, is in `doc/design_review.rst`. Design failures met on the way are in `doc/failures/`. What is not met yet is listed in `signoff/pending`.
