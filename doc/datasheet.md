# Madtrim datasheet

Madtrim is a nanowatt voltage reference built from MOS devices only, a hard macro on IHP SG13G2 (sg13_lv devices) for the duty-cycled sensor ADC of a medical implant. It runs from 1.08 to 1.32 V over 0 to 70 C, draws 49 nA at tt and 27 C, and holds about 0.42 V on a 2 pF load. A 6-bit code on static pins sets the inversion level of its load and so the slope of VREF over temperature. The code is chosen once at test by the procedure in `madtrim/trim.py`, which brings the box TC to 10 to 21 ppm/C at the three corners.

## Where the figures come from

Each figure names its source in the table or the sentence that gives it.

| Mark | Run | View |
|---|---|---|
| E | `signoff run signoff/madtrim.toml` in `.ci/run` on a clean clone of commit 5223f7a (2026-12-25) | every block extracted from its layout (capacitance), the wiring between the blocks estimated |
| S | `signoff run runs/schematic_view.toml` on commit fb3ebf8, the same circuit | every block schematic, the pair's and the load's wiring estimated |
| M | the compiled model `model/madtrim.va`, with a card fitted at each corner by `model/fit.py` in the model bench of E and again by `make model-records` on commit 5898b78 (`runs/model-records.md`) | Verilog-A model |
| R | `signoff sim signoff/madtrim.toml model --corner CORNER` at each corner on commit 210e9ea (2026-12-26), the same circuit as E | as E |

The plots are drawn by `doc/plots.py` (`make plots`) from the run folders of E. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 70 C), with the kit's resistor and capacitor corners following the transistors. Mismatch runs use 20 fixed seeds. The crossings (ff at 70 C and 1.08 V, sf and fs, capacitors against transistors) were run on the same core and are in `runs/crossings.md`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | ground and substrate |
| VREF | output | reference, about 0.42 V at tt, up to 2 pF |
| PD | input | 1 turns every branch off and pulls VREF to VSS. PD must switch with a logic edge, as in the wake bench (1 us). A slowly falling PD, for example through an RC filter, can end the start-up kick before the core runs, and at slow_cold VREF then settles long after 500 us |
| TRIM0 to TRIM5 | input, static | trim code, binary; a set bit shorts its segment of the load |

The logic pins are driven by CMOS logic on the same VDD. There is no clock and no digital state inside.

## Electrical characteristics

Figures are tt / slow_cold / fast_hot. Where a row is run at fewer corners, a dash stands for the others.

| Parameter | Conditions | Value | Limit | Source |
|---|---|---|---|---|
| VREF | code 31, 2 pF | 0.421 / 0.469 / 0.374 V | 0.22 to 0.55 V (0.27 to 0.45 at tt) | E |
| VREF spread over 20 mismatch seeds | code 31, sigma | 6.1 / 6.2 / 5.9 mV | reported | E |
| VREF at the trimmed code, mean over 0 to 70 C | code from the trim | 0.423 / 0.477 / 0.369 V | reported | E |
| Trimmed code | noisy readings at 0 and 70 C | 28 / 22 / 36 | inside 0 to 63 | E |
| TC after trim, box method, 0 to 70 C | trimmed code | 19.7 / 20.2 / 10.3 ppm/C | 60 ppm/C | E |
| TC after trim over 20 mismatch seeds | trimmed code of each seed | 18.2 to 20.8 / 19.6 to 21.8 / 9.5 to 14.0 ppm/C | 60 ppm/C, 18 of 20 seeds | E |
| TC before trim | code 31 | 31 / 53 / 30 ppm/C | reported | E |
| Line sensitivity | 1.08 to 1.32 V, worst of codes 0, 31, 63 | 0.10 / 0.08 / 0.39 %/V | 1.5 %/V (0.5 at tt, stretch) | E |
| Lowest supply meeting 1.5 %/V | slow_cold | – / 0.80 / – V | 1.08 V | E |
| Supply current | code 31, settled | 49.1 / 41.9 / 55.6 nA | 100 nA at tt | E |
| Core current I_C spread over 20 mismatch seeds | sigma over mean | 6.3 / 7.0 / 5.2 % | reported | E |
| Power-down current | PD = 1, 10 ms after the edge | 0.046 / 0.007 / 0.777 nA | 1 nA at fast_hot | E |
| VREF in power-down | DC with PD = 1, worst of codes 0, 31, 63 | 0.06 / 0.01 / 0.75 uV | 50 mV | E |
| Settling to 1 mV after a 10 us supply ramp | code 31, 2 pF | 92 / 247 / 118 us | 500 us | E |
| Settling to 1 mV after PD release | worst of the long power-down and 10 us, 1 ms, 100 ms pulses | 111 / 243 / 119 us | 500 us | E |
| Peak of VREF above its final value on PD release | worst case, 2 pF | 2.7 / 0.0 / 26.7 mV | 50 mV | E |
| Peak mirror-unit current on PD release | worst case, in units of its final current | 17.7 / 10.6 / 16.5 I_C | reported | E |
| Output noise | 0.1 Hz to 1 kHz, `.noise` | 190 uV rms at tt | reported | E |
| Reading noise | 0.1 to 10 Hz, `.noise`, code 31 | 103 / 101 / 102 uV rms | used by the trim bench | E |
| Output resistance | code 31, 27 C, 1 Hz | 5.88 / 6.14 / 5.59 MOhm | | E |
| Output capacitance without the load | code 31, 27 C | 597 / 573 / 618 fF | | E |
| Drop and recovery after a 40 fC draw | fixed 40 fC (4 uA for 10 ns), 2 pF MIM load, back within 0.1 mV | 15.8 mV, 77 us / 14.5 mV, 80 us / 17.3 mV, 76 us | reported | E |
| Model against the transistors | trimmed code, at 5, 15, ..., 65 C, which the fit does not use | 0.085 / 0.058 / 0.090 mV | 0.3 mV | E, M |
| Model against the transistors at every code | 0 to 70 C in 10 C steps | 0.18 / 0.23 / 0.20 mV | reported | E, M |
| Committed model card against the transistors | card in `runs/model/CORNER/madtrim.model`, trimmed code, 0 to 70 C in 5 C steps | 0.089 / 0.064 / 0.113 mV | 0.3 mV | R, M |
| Area | madtrim_pair, madtrim_load | 73.1 x 122.5 um, 65.6 x 37.3 um | 150 x 150 um | layout |
| Area | the whole macro, madtrim | 190.6 x 182.2 um | | layout |

The schematic (S) gives the same figures to within a few percent for the rows that have no mismatch, except the settling after a supply ramp and after PD release at slow_cold (203 and 198 us against 247 and 243 us) and the overshoot on release at fast_hot (27.5 against 26.7 mV). The schematic has estimated wiring for the pair and the load only, so the other blocks' own wiring is missing from it. Over the 20 seeds the schematic spreads less (I_C 3.2 / 3.6 / 2.6 %, VREF 3.9 / 3.9 / 3.8 mV): the seeds draw each device's mismatch in netlist order, and the two views list different devices. The README's table gives both views row by row.

## Trim at test

The trim needs VREF at all 64 codes at two temperatures, 0 C and 70 C, in that order. At each temperature the tester steps through the codes, waits about 1 ms after each change for VREF to settle (the output's time constant with 2 pF is about 10 us, E) and averages each reading over 100 ms. The procedure takes each code's end-point slope, fits a quadratic to slope against code, and returns the code nearest the zero crossing of that fit. It refuses a missing or non-finite reading, temperatures in the wrong order, a dead reference, a slope that turns back inside the range and a fit that leaves more than twice the residual that reading noise explains.

```
python3 -m madtrim.trim table.csv      # temp_c,code,vref_v, 128 lines
```

A reading averaged over 100 ms carries the output's noise from 0.1 to 10 Hz, 103 uV rms at tt, against about 0.18 mV that one code moves the end-point difference. The fit over all codes is what makes the procedure robust to it. On the model's tables with 200 draws of tester noise (M, `runs/model-records.md`) the chosen code is always 28 at tt, 22 or 23 at slow_cold and 35 or 36 at fast_hot, and the TC after trim stays within 18.5, 21.4 and 11.7 ppm/C.

Mismatch moves the code more than noise does. Over 20 seeds (E, `runs/trim-range.md`) the chosen code spans 25 to 31 at tt (sigma 1.6), 19 to 25 at slow_cold (sigma 1.7) and 34 to 40 at fast_hot (sigma 1.6), so mean ±3 sigma lies inside codes 17.5 to 41.2, well inside the plan's 4 to 59. One code moves the slope by about 6 ppm/C at tt, so a part trimmed one code off lands about 6 ppm/C from its best.

![Zero-slope code over corners and seeds](plots/trim_codes.png)

![VREF over temperature at the trimmed code](plots/vref_temperature.png)

## Start-up and power-down

After a supply ramp the start-up circuit senses the core current through a cascode copy and, until it sees it, kicks the mirror gate and pulls the cascode gate. VREF settles to 1 mV within 92 to 247 us of a 10 us ramp (E), and within 218 to 281 us over 10 mismatch seeds at slow_cold (`runs/settling-seeds.md`, extracted). A 1 ms ramp ends at the DC value at every corner; at slow_cold VREF enters the 1 mV band at 1.62 ms (E).

PD = 1 opens the supply header, discharges the internal rail, clamps the cascode gate, holds the mirror gate at VDD, resets the start-up's sense node and opens its kick path, opens the bias sink, discharges D1 and D3 and pulls VREF to VSS. The supply current falls to 7 to 777 pA (E, 10 ms after the edge); at fast_hot most of it is leakage out of the held mirror gate. VREF rests at 0.01 to 0.75 uV at codes 0, 31 and 63 (E). A 300 ms transient at slow_cold, code 63, on the core before the return was lowered, fell below 1 mV within 7 us and ended at the DC reading (`runs/pd-vref.md`).

On release the mirror starts with no current, the start-up sees a dead core and its kick brings the mirror up, with a mirror unit's peak at 10.6 to 17.7 I_C. With 2 pF on VREF, VREF peaks at most 26.7 mV above its final value (fast_hot) and settles to 1 mV within 111 to 243 us of the edge, worst of the long power-down and pulses of 10 us, 1 ms and 100 ms (E). Over 10 mismatch seeds at slow_cold the worst case takes 232 to 274 us (`runs/settling-seeds.md`, extracted). The kick fires after every pulse, including 100 ms of power-down entered from the running state. The ADC should not sample VREF for 600 us after release.

A lighter load overshoots far more on release and after a supply ramp: with 10 fF in place of the 2 pF, VREF rose 285 mV above its final value on release from a long power-down at fast_hot, code 0, and 212 mV after a 10 us supply ramp at tt, code 31, though it settled within 102 and 95 us (one-off runs of the wake and start-up decks, extracted blocks, commit 7a047f8).

The release figures hold for the wake bench's 1 us PD edge (pins table). With PD falling linearly over 1 ms at slow_cold, code 31, the kick ran and ended while PD was still falling, before the core ran. From 0.5 to 1.5 ms after PD reached 0 V, VREF was still 160 to 190 mV low, and it came within 1 mV only 2.16 ms after PD reached 0 V (a one-off run of the wake deck's long case with that edge, extracted blocks, commit 7a047f8).

![VREF after a 10 us supply ramp](plots/startup.png)

![VREF after PD release](plots/wake.png)

## Output and a sampling load

VREF is the drain of the load stack, fed by a cascoded PMOS mirror, so the output is a current source into a diode. Its small-signal resistance is 5.6 to 6.1 MOhm and its own capacitance about 0.6 pF (E). With the 2 pF load the time constant is about 15 us at tt. A sampling ADC draws charge in short bursts, and VREF recovers from each with that time constant. The charge bench (`benches/charge.sp`) draws a fixed 40 fC (4 uA for 10 ns), which drops VREF by 14.5 to 17.3 mV on the 2 pF MIM load at the three corners, and VREF is back within 0.1 mV after 76 to 80 us (E). The drop is smallest at slow_cold, where the kit's MIM is at its largest. A 100 fF capacitor charged from 0 V draws 100 fF times VREF, 37 to 47 fC over the corners, and the drop grows with that charge. For a smaller error or a faster rate the ADC needs a larger reservoir capacitor, or a buffer, on VREF. A larger capacitor lowers the drop in proportion but stretches the recovery by the same factor.

![Output noise at tt](plots/noise.png)

## Model

`model/madtrim.va` has the pins of madtrim and the ACM equations of the plan. The load's voltage at current I and code c is

    VREF = V_T0 - K_VT T/T_R + K_2 (T/T_R - 1)^2 + n U_T F(i_F),   F(i) = sqrt(1+i) - 2 + ln(sqrt(1+i) - 1)
    i_F = I N(c) / I_SU(T),   N(c) = 71 + sum of seg_k over the clear bits k,   I_SU(T) = I_SU (T/T_R)^b exp(c ln^2(T/T_R))

and the source's current is I_L (T/T_R)^a exp(c_L ln^2(T/T_R)) times its supply and VREF sensitivities. The output capacitance, the rest of the supply current and the power-down current complete it. The load's 16 fixed units count as 16 and each of its 13 long devices as 4.2 units, because their lower threshold makes them act as far fewer than the 7.1 units of their W/L. It is continuous-time only and compiles with OpenVAF. Each corner's card is fitted by `model/fit.py` from block runs on the transistors, the macro at every code from 0 to 70 C (the load with its real bias) and at code 31 (the source with its real next stage). The model bench (`benches/model_bench.py`) fits at 10 C steps and compares the model with the transistors at the trimmed code at 5, 15, ..., 65 C, which the fit does not use. The cards that `make model-records` fitted, with the same fit at each corner, are kept in `runs/model/CORNER/madtrim.model`, and the model bench also holds each corner's card against the transistors at the trimmed code from 0 to 70 C in 5 C steps, so that a card left behind by a change of the circuit fails its row.

| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| V_T0 (mV) | 372 | 409 | 326 |
| K_VT (mV) | 78 | 41 | 92 |
| K_2 (mV) | -73 | -83 | -44 |
| n | 1.45 | 1.81 | 1.22 |
| I_SU (nA) | 113 | 181 | 83 |
| I_L at 27 C (nA) | 18.4 | 17.5 | 19.4 |
| Segment weights, bit 0 to 5 (units) | 0.91, 1.92, 3.99, 8.03, 16.08, 32.07 | 0.89, 1.89, 3.97, 8.01, 16.07, 32.17 | 0.91, 1.93, 4.03, 8.08, 16.12, 31.92 |
| Output resistance, model against transistors (MOhm, E) | 5.33 / 5.88 | 5.77 / 6.14 | 4.90 / 5.59 |

The model holds VREF over temperature and code, the supply current, PD and the output's resistance and capacitance. It has no start-up circuit, so after a supply ramp or PD release it charges the load at the source current with no overshoot, and it has no noise and no mismatch. Use the transistor figures above for start-up, wake-up and noise.

## Layout

Every block is drawn, and the macro places the six of them on one routing channel: the pair, the mirror and the start-up below it, the shift, the power-down block and the load above it, 190.6 x 182.2 um in all, with its pins on Metal2 at its left edge (VDD, VSS, PD, VREF) and its right edge (TRIM0 to TRIM5) inside a substrate-tie ring. Each block and the macro are DRC clean and match their schematic in LVS (the macro flat against the hierarchy of `spice/`), and each block meets its own row on its extraction; the macro's TC after trim on its own extraction is 19.7 / 20.1 / 10.4 ppm/C against 60 (the README's Layout section, E's `.ci/run`). The pair's thirteen units stand in one column with N1 as the middle unit, at the centroid of the twelve N2 units, and N3 and N4 are interleaved in four rows so that both centroids lie in the middle. The mirror's seven units stand in one column with the load branch's four around the diode. Every matched row carries dummies at both ends and every matched device conducts the same way. The pictures come from `layout/picture.py` (`make pictures`).

![madtrim](madtrim.png)

![madtrim_pair](madtrim_pair.png) ![madtrim_load](madtrim_load.png) ![madtrim_mirror](madtrim_mirror.png)
![madtrim_shift](madtrim_shift.png) ![madtrim_startup](madtrim_startup.png) ![madtrim_pd](madtrim_pd.png)

## Not met

- The load loses 3.7 % of its current to gate tunnelling at fast_hot, over the plan's 1 % a branch; it is trimmed with the rest of the load's temperature law (README, current budget).
- The planted fault that leaves the D1 MIM out of madtrim_shift is no longer caught by the N1 loop's phase margin row (45.3 deg at slow_cold without the MIM against 45), since the power-down block's D1 discharge adds to D1; it is a listed miss in `signoff/pending`.
- The crossings were last run before every block was drawn (`runs/crossings.md`).
