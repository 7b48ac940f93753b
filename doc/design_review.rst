Madtrim design review
=====================

The plan was reviewed before any circuit work by reviewers who had no part in it, and again
from the specification and the plan alone. Every finding below holds for the plan and is
owed a test or a run. The first seven came from the first review (R1 to R7), the next three
from the second (S1 to S3), B1 to B9 from the review of the first cut as built, and C1 to
C13 from the third review, of the drawn core and the plan that follows it. A row
whose test does not pass yet is listed in ``signoff/pending`` with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - fast_hot, steady state. A diode-connected N1 at 5 nA sits at V_GS of 20 to 40 mV,
       below its own V_DSsat, and its reverse current bends I_C up only when hot, leaving
       millivolts of bow after trim.
     - serious
     - N1's diode is closed through a follower (madtrim_shift) that holds its drain above its
       gate. N2 sits under a long cascode gated from N3's lifted drain D3 (see B1).
     - row ``vds_margin`` (bench ``margin``, 20 seeds) at slow_cold and fast_hot;
       ``tc_trimmed`` at fast_hot
   * - R2
     - tt and ff at 70 C. Gate tunnelling at the real gate voltages of the load and the
       self-cascode is several percent of a 5 nA branch and adds a curved slope.
     - serious
     - The load is 104 units of 0.5/1.4 um (73 um2) and N3 plus N4 are 6 units of
       0.5/5 um (15 um2). Ratio-critical NMOS share the 0.5 um finger width.
     - bench ``trim`` over corners and 20 seeds (the trim range is sized there)
   * - R3
     - fast_hot. A start-up or power-down device held off at V_GS = 0 with 1.1 V across it
       leaks 0.3 nA into a 5 nA core branch, only when hot.
     - serious
     - Every such device is a stack of two or sits at negative V_GS, and adds at most 5 pA.
     - row ``offstate_leak`` (bench ``leak``) at fast_hot
   * - R4
     - Supply sweep at codes with many switches on. The on switches' gate current, from
       gates at VDD, grows with the supply and takes most of the line budget.
     - serious
     - Switches stay at minimum gate area; the mirror's own share is kept small by cascodes
       and by biasing the N2 cascode from the core, not from the supply.
     - bench ``line``, worst of codes 0, 31 and 63
   * - R5
     - fast_hot, codes 0 and 31. An off switch low in the stack sees only -20 to -50 mV of
       V_GS and leaks 40 pA.
     - minor
     - Switches are judged by the VREF shift they cause. The MSB segment is next to VREF,
       the fixed part lies below the segments, and bits 0 and 1 have two switches in series.
     - row ``switch_shift`` (bench ``switches``) at fast_hot
   * - R6
     - slow_cold, PD held for a second or a 10 us ramp. Every cascode gate starts at its off
       rail, so the core restarts through picoamp paths and needs milliseconds.
     - serious
     - The start-up pulls the cascode gate VBPC as well as kicking the core, until it senses
       current that has passed through a cascode copy.
     - benches ``wake`` (from the long-PD state set by .ic) and ``startup``
   * - R7
     - fast_hot, PD asserted. A clamped weak-inversion cascode still conducts, and the core
       stays alive, throttled.
     - serious
     - PD also opens a PMOS header between VDD and the mirror sources, discharges the
       mirror supply behind it and clamps the cascode gate to it, so no branch runs on the
       header's leakage.
     - rows ``pd_current_hot`` and ``pd_vref`` (bench ``power``)
   * - S1
     - Any corner, PD released or supply ramped, start-up failing. VREF stays at 0 V, which
       is within 1 mV of the last sample, so a settling figure read against the last sample
       passes. A start-up that stays on also passes the band of ``startup_slow``.
     - serious
     - The settling benches take the final value from a DC operating point at the same
       corner and code, check its core current, and fail when VREF never enters or leaves
       the 1 mV band.
     - benches ``startup``, ``wake`` and ``slowramp``; tests of ``settle_time``
   * - S2
     - Core running, PD asserted for 1 ms. The mirror gates hardly move, so a start-up that
       senses current through a copy of the mirror gate sees a running core while the
       cascodes are still clamped off.
     - serious
     - The start-up senses current through a cascode copy, so a clamped cascode reads as no
       current. The wake bench also releases PD after pulses of 10 us, 1 ms and 100 ms from
       normal operation and reports the worst settling.
     - bench ``wake``
   * - S3
     - N1 and its follower form a feedback loop with poles at D1 and at the pair gate, whose
       capacitance is large. Without compensation the phase margin is near 10 deg.
     - serious
     - A MIM capacitor on D1 sets the dominant pole (8.5x8.5 um since B1). The N3 follower
       added by B1 forms a second such loop, compensated the same way at D3.
     - locked row ``loop_stability`` and own row ``n3_shift_phase_margin`` (bench ``loop``,
       on the extracted pair)
   * - B1
     - fast_hot, code 46: VREF bows 2.4 mV over 0 to 70 C, 104 ppm/C after trim. N3,
       diode-connected on X, falls to 3.8 U_T of V_DS, and N1's drain falls from 337 to
       173 mV as the minimum-length follower's V_GS halves.
     - serious
     - N3's drain D3 is lifted above its gate by its own follower (two 0.5/10 um on a diode
       sink), and D3 also gates the N2 cascode. N1's follower is four 0.15/10 um in series,
       whose V_GS moves about 25 mV from 0 to 70 C. The kick
       now returns into D3 (``doc/failures/n3-kick-collapse.md``).
     - ``tc_trimmed`` at fast_hot, N3 in row ``vds_margin`` (6 U_T)
   * - B2
     - fast_hot, code 31, 10 seeds: N1's V_DS margin runs from -49 to +31 mV, N2's from
       -1.2 to +26 mV; at slow_cold pc2's from -30 to +95 mV.
     - serious
     - The follower has 6 um2 of gate, and the N3 branch cascode is 0.3/2 um, which gives
       the highest cascoded drain, D3, 35 mV more room at ss, 0 C.
     - row ``vds_margin`` with 20 seeds at slow_cold and fast_hot, judged on the worst seed
   * - B3
     - Tester trim at tt: a reading carries about 212 uV rms (0.1 to 10 Hz) against 0.34 mV
       of end-point difference a code, so the smallest reading misses by 2 codes 8 % of
       the time.
     - serious
     - ``madtrim/trim.py`` takes the zero of a quadratic fit of slope against code and
       refuses a fit with large residuals. The trim bench adds a fixed-seed error sized
       from its own ``.noise`` run to every reading.
     - ``tests/test_trim.py`` (200 noisy draws each way, all within one code);
       ``tc_trimmed`` and the three trim-yield rows with noisy readings
   * - B4
     - slow_cold: the "second DC state at 13 nA" is a failed solve that ngspice turned into
       a transient operating point.
     - minor
     - Every DC reading fails when its log holds ``Transient op started``; the second state
       is withdrawn. The wake bench takes its DC value from a plain operating point.
     - ``tests/test_measure.py`` and ``tests/test_posts.py`` on a logged fallback; the post of
       every bench
   * - B5
     - Netlist comments gave the bias sink I_C/2, two followers in madtrim_shift and
       0.5/4 um pair units.
     - minor
     - Comments follow the netlist; the current budget is restated in the README.
     - none
   * - B6
     - The self-biased loop has one DC solution from 0.5 nA to 20 uA and returns 0.2 to 0.3
       in strong inversion; the B1 change alters the loop.
     - minor now
     - One crossing is kept at every corner. The return above 30 nA is 0.58 to 0.65, over
       the 0.5 of the row, and stays in ``signoff/pending``. A self-cascode at S3/S4 = 1
       meets it on the schematic (``runs/attempts/selfbias_high_return-2.md``) and waits
       for the redrawn core.
     - own row ``selfbias_high_return`` (bench ``loopmap``, loop broken at D2)
   * - B7
     - PD release from the long-PD state: VREF peaks at 0.61 to 0.76 V before settling.
     - minor
     - Repaired under C2: the mirror wakes with no current.
     - row ``wake_overshoot`` (bench ``wake``), at most 50 mV since C2
   * - B8
     - ``python3 -m madtrim.trim`` normalises the printed slope by the mean of all 128
       readings.
     - minor
     - It uses the chosen code's own readings.
     - ``tests/test_trim.py`` with VREF that differs by code
   * - B9
     - tt: line sensitivity 0.67 %/V against the 0.5 %/V stretch.
     - minor
     - With N2's drain held from D3 and N3 saturated, the core current follows the supply
       less; 0.45 %/V at tt on the extracted core.
     - reported row ``line_sensitivity_stretch``
   * - C1
     - fast_hot, 12 to 20 seeds. The self-biased loop returns 0.77 to 0.82 at its working
       point, so the pair's and self-cascode's mismatch reaches I_C multiplied by about 5:
       I_C spreads with sigma 15 to 19 %, N1's V_DS margin at mean - 3 sigma is below 0, and
       the zero-slope code spreads by sigma 5 to 7 codes.
     - serious
     - The pair is 1 to 12 and N3 and N4 are the same size (S3/S4 = 1), so the self-cascode
       sits in moderate inversion and the return at the working point is 0.54 to 0.57. I_C
       spreads with sigma of about 6 %, and the margins hold at mean - 3 sigma at slow_cold
       and fast_hot. N3 and N4 use 0.3 um units, narrower than the plan's 0.5 um (see C11).
     - row ``selfbias_return_ratio`` (at most 0.65, bench ``loop``); rows ``vds_margin`` and
       ``vds_margin_3sigma`` (bench ``margin``, 20 seeds); reported rows ``ic_spread`` and
       ``vref_sigma_code31``; ``runs/trim-range.md``
   * - C2
     - PD release, every corner: VDDI reaches VDD while VBP is near 0 V, each mirror unit
       carries about 50 I_C, the sense node jumps high and the kick never fires; VREF peaks
       310 mV above its final value at fast_hot.
     - serious
     - VBP is held at VDD in power-down, so the mirror wakes with no current and the
       start-up's kick brings it up (``doc/failures/wake-mirror-overshoot.md``). The hold
       was redrawn as a short-gate stack when it cost 0.4 nA of power-down current
       (``doc/failures/power-down-hold-current.md``).
     - row ``wake_overshoot`` (at most 50 mV, every corner), row ``wake_kick`` and reported
       row ``wake_kick_current`` (bench ``wake``)
   * - C3
     - Power-down: the on trim switches' gate current flows up the load into VREF, which
       rests at 4 to 63 mV; the power bench's DC solve lands on a false point near 0 V.
     - serious
     - VREF is pulled to VSS in power-down through a stack whose middle node is held at
       VDDI while running (``doc/failures/power-down-vref-solution.md``).
     - row ``pd_vref`` at codes 0, 31 and 63 at every corner (bench ``power``); one transient
       at slow_cold, code 63, in ``runs/pd-vref.md`` (``make pd-vref``)
   * - C4
     - 10 us ramp at tt: settling takes 80 us on the schematic and 149 us extracted, since
       the schematic view lacked the drawn cells' wiring loads; slow_cold has never run with
       mismatch.
     - minor
     - The schematic view carries the drawn cells' wiring from their extraction
       (``benches/wiring_schematic.spice``). Over 10 seeds at slow_cold, with every block
       extracted and D3 and D1 discharged in power-down (``doc/failures/power-down-d3-charge.md``,
       ``doc/failures/short-power-down-d1.md``), the ramp settles in 218 to 281 us and the
       release in 232 to 274 us, every seed within 500 us.
     - ``runs/settling-seeds.md`` (``make settling-seeds``); rows ``settle_ramp`` and
       ``settle_wake``
   * - C5
     - fast_hot: 74 nA, with the bias sink at 1.28 I_C through DIBL and the start-up sense at
       5 nA.
     - minor
     - The bias sink is N1's stack at half its width (I_C/2), and the sense sinks through
       three N1 fingers in series (about I_C/6). The supply draws 49.1 nA at tt and 55.6 nA at
       fast_hot, extracted (``doc/failures/cascode-bias-half-current.md``).
     - reported row ``current_budget`` (bench ``power``)
   * - C6
     - The model bench compared the model on the points it was fitted to.
     - minor
     - The fit uses 10 C steps and ``error_mv`` compares only at 5, 15, ..., 65 C.
     - row ``model_match`` (bench ``model``)
   * - C7
     - Comments that disagreed with their devices, and comments of history.
     - minor
     - Every comment in ``spice/`` is a label and at most one reason; the history is in
       ``doc/failures/``.
     - none
   * - C8
     - The pin harness written 23 times, the top copied by the loop-break bench, decks held
       as Python strings, ``sys.path`` edits.
     - minor
     - One harness include (``benches/harness.spice``), the top's blocks in ``madtrim_core``
       that both tops instance, decks as templates in ``benches/``, an importable package.
     - none
   * - C9
     - 100 ms PD from the running state at slow_cold, once VBP is held off: nothing resets
       the start-up's sense node, the kick never fires and restart takes milliseconds.
     - serious
     - PD pulls the sense node to VSS through a stacked NMOS
       (``doc/failures/sense-node-reset.md``).
     - row ``wake_kick``: the wake bench's 100 ms case enters power-down from the running
       state by a transient and prints whether the kick fired
   * - C10
     - fast_hot: halving the bias sink's current lowers the cascode bias so that every
       mirror unit's V_SD falls by about 53 mV.
     - serious
     - Both replica devices are at half their W/L, and N3's cascode is 0.6/2 um, which
       shares the headroom between p3 at fast_hot and pc3 at slow_cold.
     - rows ``vds_margin`` (worst seed) and ``vds_margin_3sigma`` (bench ``margin``)
   * - C11
     - S3/S4 = 1 as worked uses 0.28 um units; at 0.5 um units N3 and N4 exceed the gate
       area cap, and the N3 follower's sink leaves fast_hot over 60 nA.
     - serious
     - N3 and N4 are eight 0.3/10 um units each (48 um2 together), outside the plan's 0.5 um
       unit, because at 0.5 um the same W/L takes 133 um2 and three times the gate current.
       At fast_hot N4 loses 0.97 % of its current to gate tunnelling and N3 0.89 %, within the
       1 % rule; the load loses 3.7 %, over it (listed in ``signoff/pending``). The N3
       follower's sink is a stack of nine 0.15/10 um devices, and fast_hot draws 54.8 nA.
     - ``make gate-current`` (bench ``gates`` at fast_hot, figures in the README's budget);
       reported row ``current_budget``
   * - C12
     - LVS of the whole macro would see the top's estimated wire loads as capacitors with no
       drawn device.
     - serious
     - No estimated load in ``spice/``: they are in ``benches/harness.spice``
       (``madtrim_wiring``, ``wiring_*.spice``), which only the models configuration and the
       schematic view use.
     - LVS of the drawn macro against the hierarchy of ``spice/`` in
       ``signoff/madtrim_macro.toml``, whose trim bench runs on the macro's own extraction
       (``benches/harness_macro.spice``, no estimated wiring)
   * - C13
     - fast_hot: a plain two-device VREF pull-down leaks 40 to 80 pA, 0.15 to 0.35 mV of
       VREF, and the switches bench's reference cancelled it.
     - serious
     - The stack's middle node is held at VDDI while running; the leakage bench lists the
       new devices; the switches reference has no pull-down.
     - row ``offstate_leak`` (bench ``leak``) and row ``switch_shift`` (bench ``switches``)
   * - C14
     - A short power-down left D1 at its running level while G decayed; on release the N1
       follower drove G past its working level and the core collapsed to 60 pA at slow_cold
       on the schematic, so the 10 us pulse never settled.
     - serious
     - madtrim_pd discharges D1 as it does D3, with the middle node held at VDDI while
       running (``doc/failures/short-power-down-d1.md``). The release settles in 243 us at
       slow_cold, extracted, and 232 to 274 us over 10 seeds. The D1 MIM fault is no longer
       caught (45.3 deg without the MIM against the 45 deg row) and is listed in
       ``signoff/pending``.
     - row ``settle_wake`` (bench ``wake``, 10 us pulse) in ``signoff/madtrim.toml`` and
       ``runs/schematic_view.toml``; ``runs/settling-seeds.md``; ``discharge_d1_pa`` in row
       ``offstate_leak``
   * - C15
     - The committed model cards, fitted before the last block changes, read 0.37 to 0.41 mV
       below the transistors at the trimmed code.
     - serious
     - Refitted by ``make model-records``, now 0.064 to 0.113 mV
       (``doc/failures/stale-model-cards.md``).
     - row ``model_card_match`` (bench ``model``)
   * - C16
     - A PD falling over 1 ms ends the start-up kick early; at slow_cold VREF settles 2.16 ms
       after PD reaches 0 V.
     - serious
     - None in the circuit; the pins tables require a logic edge on PD.
     - one-off wake run, not in CI
