# Operating points that fell back to a transient

**Seen.** Once every failed solve was refused, a few runs of a full sign-off failed: 2 of 63 trim samples (one sweep each, at tt and slow_cold), and the wake bench's DC point at slow_cold on the schematic, which had read 0.12 V where the reference sits at 0.446 V.

**Cause.** Every operating point and every `dc` command starts from scratch. Now and then, at some corner, code or mismatch draw, plain Newton, gmin stepping and source stepping all fail, and ngspice hands back the end of a short transient instead. Sweeping the trim codes in Gray order and alternating the direction of the temperature sweep did not help, because each `dc` command still starts afresh.

**Fix.** Every simulation sets a 1e14 ohm shunt on every node (10 fA at 1 V, 5 uV on VREF) and 500 Newton iterations for an operating point, which solved the failing wake point and trim sweep directly. That was not enough for the trim bench, whose 64 `dc` commands a run each started afresh: a later full sign-off still lost 1 of 20 samples at tt and at slow_cold. Starting a `dc` from a `.nodeset` of the core's nets solved at the same code and temperature did not help either (2 of 20 samples at slow_cold fell back), since every other node still started from zero. The trim bench now solves one operating point a run: its `.noise` run's, at mid-code and the corner's temperature, from the fixed start. Every code at every temperature then comes from one nested `dc` sweep, started from that solution, that steps through the codes in Gray order and moves each changing switch gate in tenths of the supply, so that every point starts from its neighbour. Stepping a whole segment at once had sent the sweep into gmin stepping, and twice into a transient operating point on a state of 9.6 nA. When the sweep's own operating point still falls back, the sweep is solved once more from the fixed start (1 of 20 samples at slow_cold needed it), and a second fallback fails the run.
