Madtrim design review
=====================

The plan was reviewed before any circuit work by reviewers who had no part in it, and again
from the specification and the plan alone. Every finding below holds for the plan and is
owed a test or a run. The first seven came from the first review (R1 to R7), the next three
from the second (S1 to S3), and B1 to B9 from the review of the first cut as built. A row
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
     - The peak is reported.
     - reported row ``wake_overshoot`` (bench ``wake``)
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

