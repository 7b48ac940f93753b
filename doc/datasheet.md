# Madtrim datasheet

Madtrim is a nanowatt voltage reference built from MOS devices only, a hard macro on IHP SG13G2 (sg13_lv devices) for the duty-cycled sensor ADC of a medical implant. It runs from 1.08 to 1.32 V over 0 to 70 C, draws 55 nA at tt and 27 C, and holds about 0.40 V on a 2 pF load. A 6-bit code on static pins sets the inversion level of its load and so the slope of VREF over temperature. The code is chosen once at test by the procedure in `madtrim/trim.py`, which brings the box TC to 8 to 32 ppm/C at the three corners.

## Where the figures come from

Each figure names its source in the table or the sentence that gives it.

| Mark | Run | View |
|---|---|---|
| E | `signoff run signoff/madtrim.toml` in `.ci/run` on a clean clone of commit 33c2d4f (2026-12-25) | madtrim_pair and madtrim_load extracted from their layout (capacitance), the other blocks schematic |
| S | `signoff run runs/schematic_view.toml` on commit 33c2d4f | every block schematic |
| M | the compiled model `model/madtrim.va`, with a card fitted at each corner by `model/fit.py` in the model bench of E and again by `make model-records` (`runs/model-records.md`) | Verilog-A model |

The plots are drawn by `doc/plots.py` (`make plots`) from the run folders of E. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 70 C), with the kit's resistor and capacitor corners following the transistors. Mismatch runs use 20 fixed seeds. The crossings (ff at 70 C and 1.08 V, sf and fs, capacitors against transistors) were run once and are in `runs/crossings.md`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | ground and substrate |
| VREF | output | reference, about 0.40 V at tt, up to 2 pF |
| PD | input, static | 1 turns every branch off and pulls VREF to VSS |
| TRIM0 to TRIM5 | input, static | trim code, binary; a set bit shorts its segment of the load |

The logic pins are driven by CMOS logic on the same VDD. There is no clock and no digital state inside.

## Electrical characteristics

Figures are tt / slow_cold / fast_hot. Where a row is run at fewer corners, a dash stands for the others.

| Parameter | Conditions | Value | Limit | Source |
|---|---|---|---|---|
| VREF | code 31, 2 pF | 0.399 / 0.446 / 0.361 V | 0.22 to 0.55 V (0.27 to 0.45 at tt) | E |
| VREF at the trimmed code, mean over 0 to 70 C | code from the trim | 0.397 / 0.451 / 0.339 V | reported | E |
| Trimmed code | noisy readings at 0 and 70 C | 33 / 25 / 44 | inside 0 to 63 | E |
| TC after trim, box method, 0 to 70 C | trimmed code | 13.2 / 8.3 / 32.3 ppm/C | 60 ppm/C | E |
| TC after trim over 20 mismatch seeds | trimmed code of each seed | 8.9 to 16.3 / 3.7 to 11.2 / 22.4 to 39.5 ppm/C | 60 ppm/C, 18 of 20 seeds | E |
| TC before trim | code 31 | 25 / 70 / 216 ppm/C | reported | E |
| Line sensitivity | 1.08 to 1.32 V, worst of codes 0, 31, 63 | 0.45 / 0.37 / 1.01 %/V | 1.5 %/V (0.5 at tt, stretch) | E |
| Lowest supply meeting 1.5 %/V | slow_cold | – / 0.84 / – V | 1.08 V | E |
| Supply current | code 31, settled | 54.7 / 40.7 / 74.6 nA | 100 nA at tt | E |
| Power-down current | PD = 1, 10 ms after the edge | 0.072 / 0.011 / 0.872 nA | 1 nA at fast_hot | E |
| VREF in power-down | DC with PD = 1, worst of codes 0, 31, 63 | 0.12 / 0.02 / 1.2 uV | 50 mV | E; a 300 ms transient at slow_cold, code 63, ends at the same value (`runs/pd-vref.md`) |
| Settling to 1 mV after a 10 us supply ramp | code 31, 2 pF | 143 / 322 / 93 us | 500 us | E |
| Settling to 1 mV after PD release | worst of the long power-down and 10 us, 1 ms, 100 ms pulses | 130 / 347 / 92 us | 500 us | E |
| Peak of VREF above its final value on PD release | worst case | 0.2 / 1.5 / 30.5 mV | 50 mV | E |
| Peak mirror-unit current on PD release | worst case, in units of its final current | 8.2 / 2.9 / 11.3 I_C | reported | E |
| Output noise | 0.1 Hz to 1 kHz, `.noise` | 391 uV rms at tt | reported | E |
| Reading noise | 0.1 to 10 Hz, `.noise`, code 31 | 225 / 235 / 212 uV rms | used by the trim bench | E |
| Output resistance | code 31, 27 C, 1 Hz | 4.42 / 4.89 / 3.99 MOhm | | E |
| Output capacitance without the load | code 31, 27 C | 367 / 356 / 378 fF | | E |
| Drop and recovery after a 40 fC draw | 100 fF sampled to VREF, back within 0.1 mV | 16.3 mV, 53 us / 14.9 mV, 62 us / 17.8 mV, 46 us | reported | E |
| Model against the transistors | trimmed code, at 5, 15, ..., 65 C, which the fit does not use | 0.070 / 0.051 / 0.072 mV | 0.3 mV | E, M |
| Model against the transistors at every code | 0 to 70 C in 10 C steps | 0.13 / 0.14 / 0.17 mV | reported | E, M |
| Area | madtrim_pair, madtrim_load | 69.2 x 85.6 um, 47.6 x 34.1 um | 150 x 150 um | layout |

The schematic (S), with estimated loads standing in for the drawn cells' wiring, gives the same figures to within a few percent, except the VREF shift from the trim switches (0.066 against 0.055 mV at fast_hot), the peak mirror-unit current on PD release (9.0 / 3.2 / 11.8 I_C), the overshoot on PD release at tt and slow_cold (0.0 and 0.6 mV against 0.2 and 1.5 mV), the output capacitance without the load (388 / 383 / 394 fF) and the worst seed's V_DS margin (9.4 and 7.5 mV against 5.7 and 11.4 mV at slow_cold and fast_hot). The README's table gives both views row by row.

## Trim at test

The trim needs VREF at all 64 codes at two temperatures, 0 C and 70 C, in that order. At each temperature the tester steps through the codes, waits about 1 ms after each change for VREF to settle (the output's time constant with 2 pF is about 10 us, E) and averages each reading over 100 ms. The procedure takes each code's end-point slope, fits a quadratic to slope against code, and returns the code nearest the zero crossing of that fit. It refuses a missing or non-finite reading, temperatures in the wrong order, a dead reference, a slope that turns back inside the range and a fit that leaves more than twice the residual that reading noise explains.

```
python3 -m madtrim.trim table.csv      # temp_c,code,vref_v, 128 lines
```

A reading averaged over 100 ms carries the output's noise from 0.1 to 10 Hz, 225 uV rms at tt, against about 0.34 mV that one code moves the end-point difference. The noise is flicker noise, flat per decade, so longer averaging helps little: 1 s leaves 159 uV rms (0.1 to 1 Hz, from the `.noise` spectrum in E). The fit over all codes is what makes the procedure robust to it. On the model's tables with 200 draws of tester noise (M, `runs/model-records.md`) the chosen code is 32 or 33 at tt (sigma 0.50), 24 or 25 at slow_cold (sigma 0.44) and 43 or 44 at fast_hot (sigma 0.50), and the TC after trim stays within 12.7, 7.9 and 35.2 ppm/C.

Mismatch moves the code much more than noise does. Over 20 seeds (E, `runs/trim-range.md`) the chosen code spans 26 to 42 at tt (sigma 5.05), 17 to 36 at slow_cold (sigma 5.95) and 36 to 52 at fast_hot (sigma 4.65). Mean ±3 sigma lies inside codes 4 to 59 at tt and slow_cold; at fast_hot mean + 3 sigma is 59.6, 0.6 codes past the plan's bound. One code moves the slope by about 14 ppm/C at tt, so a part trimmed one code off lands about 14 ppm/C from its best.

![Zero-slope code over corners and seeds](plots/trim_codes.png)

![VREF over temperature at the trimmed code](plots/vref_temperature.png)

## Start-up and power-down

After a supply ramp the start-up circuit senses the core current through a cascode copy and, until it sees it, kicks the mirror gate and pulls the cascode gate. VREF settles to 1 mV within 93 to 322 us of a 10 us ramp (E). A 1 ms ramp ends at the same DC value at every corner.

PD = 1 opens the supply header, discharges the internal rail, clamps the cascode gate, holds the mirror gate at VDD, resets the start-up's sense node, opens the bias sink and pulls VREF to VSS. The supply current falls to 11 to 872 pA (E, 10 ms after the edge); at fast_hot about 0.4 nA of it is leakage out of the held mirror gate. VREF falls below 1 mV within 7 us of the edge and rests at 0.02 to 1.2 uV at codes 0, 31 and 63 (E). One 300 ms transient at slow_cold, code 63, ends at the DC reading to five digits (`runs/pd-vref.md`).

On release the mirror starts with no current, the start-up sees a dead core and its kick brings the mirror up, with a mirror unit's peak at 3 to 11 I_C. VREF peaks at most 30.5 mV above its final value (fast_hot, after a long power-down) and settles to 1 mV within 92 to 347 us of the edge, the slowest case being a 100 ms pulse at slow_cold (E). The kick fires after every pulse, including 100 ms of power-down entered from the running state. The ADC should not sample VREF for 400 us after release.

![VREF after a 10 us supply ramp](plots/startup.png)

![VREF after PD release](plots/wake.png)

## Output and a sampling load

VREF is the drain of the load stack, fed by a cascoded PMOS mirror, so the output is a current source into a diode. Its small-signal resistance is 4.0 to 4.9 MOhm and its own capacitance about 0.37 pF (E). With the 2 pF load the time constant is about 10 us at tt. A sampling ADC draws charge in short bursts, and VREF recovers from each with that time constant. A 100 fF sampling capacitor charged from 0 V to VREF takes 40 fC, which drops VREF by 15 to 18 mV, and VREF is back within 0.1 mV after 46 to 62 us (E, `benches/charge.sp`). For a smaller error or a faster rate the ADC needs a larger reservoir capacitor, or a buffer, on VREF. A larger capacitor lowers the drop in proportion but stretches the recovery by the same factor.

![Output noise at tt](plots/noise.png)

## Model

`model/madtrim.va` has the pins of madtrim and the ACM equations of the plan. The load's voltage at current I and code c is

    VREF = V_T0 - K_VT T/T_R + K_2 (T/T_R - 1)^2 + n U_T F(i_F),   F(i) = sqrt(1+i) - 2 + ln(sqrt(1+i) - 1)
    i_F = I N(c) / I_SU(T),   N(c) = 41 + sum of seg_k over the clear bits k,   I_SU(T) = I_SU (T/T_R)^b exp(c ln^2(T/T_R))

and the source's current is I_L (T/T_R)^a exp(c_L ln^2(T/T_R)) times its supply and VREF sensitivities. The output capacitance, the rest of the supply current and the power-down current complete it. It is continuous-time only and compiles with OpenVAF. Each corner's card is fitted by `model/fit.py` from block runs on the transistors, the macro at every code from 0 to 70 C (the load with its real bias) and at code 31 (the source with its real next stage). The model bench (`benches/model_bench.py`) fits at 10 C steps and compares the model with the transistors at the trimmed code at 5, 15, ..., 65 C, which the fit does not use. The cards that `make model-records` fitted, with the same fit at each corner, are kept in `runs/model/CORNER/madtrim.model`.

| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| V_T0 (mV) | 463 | 516 | 411 |
| K_VT (mV) | 164 | 166 | 151 |
| K_2 (mV) | -95 | -96 | -89 |
| n | 1.45 | 1.42 | 1.56 |
| I_SU (nA) | 117 | 106 | 150 |
| I_L at 27 C (nA) | 20.0 | 17.4 | 23.1 |
| Segment weights, bit 0 to 5 (units) | 0.95, 1.95, 3.98, 8.00, 16.03, 32.09 | 0.94, 1.94, 3.98, 7.99, 16.03, 32.12 | 0.94, 1.95, 3.99, 8.01, 16.04, 32.08 |
| Output resistance, model against transistors (MOhm) | 4.39 / 4.42 | 4.86 / 4.89 | 3.93 / 3.99 |

The model holds VREF over temperature and code, the supply current, PD and the output's resistance and capacitance. It has no start-up circuit, so after a supply ramp or PD release it charges the load at the source current with no overshoot, and it has no noise and no mismatch. Use the transistor figures above for start-up, wake-up and noise.

## Layout

The drawn core is madtrim_pair (69.2 x 85.6 um) and madtrim_load (47.6 x 34.1 um), both DRC and LVS clean. The pair's N1 and N2 stand in common centroid with N1 in the centre unit, N3 and N4 are interleaved, and every row carries dummies at both ends. The load's units stand in rows of 16, every unit conducting the same way, with each segment's switches beside its row. The pictures come from `layout/picture.py` (`make pictures`).

![madtrim_pair](madtrim_pair.png) ![madtrim_load](madtrim_load.png)

## Not met

- The highest DC return of the self-biased loop above 30 nA is 0.61 / 0.58 / 0.65 (E) against the project's own limit of 0.5. The loop has one solution at every corner and its return falls smoothly from 1 at the working point, but the margin against a strong-inversion point is smaller than the row asks. Three attempts are recorded in `runs/attempts/`. A self-cascode at S3/S4 = 1 meets the row on the schematic (0.42 to 0.47) but needs both drawn cells redrawn.
- The supply current at fast_hot is 74.6 nA, over the 60 nA budget row, which is a stretch row and gates nothing.
- The zero-slope code's mean + 3 sigma over 20 seeds at fast_hot is 59.6, past the plan's code 59, leaving no trim range to spare there (E).
- Over 20 seeds the V_DS margin's mean - 3 sigma is below 0 at slow_cold and at fast_hot (E), although every seed passes; the loop's return at its working point, 0.77 to 0.82, multiplies the pair's mismatch into the core current.
- Only madtrim_pair and madtrim_load are drawn. The other blocks are simulated from their schematic with estimated wire loads, and the whole macro has no layout, LVS or extraction yet.
