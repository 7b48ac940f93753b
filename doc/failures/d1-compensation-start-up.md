# Slow start-up through the D1 capacitor

**Seen.** After a 1 ms supply ramp at slow_cold, VREF took 1.3 ms past the ramp to reach its DC value. After a 10 us ramp it needed about 420 us.

**Cause.** While the core grows from a nanoamp, D1 must charge from the N1 branch current before the follower can lift the pair gate. The 10x10 um MIM capacitor (150 fF) on D1 made that the slowest node of the loop.

**Fix.** The capacitor is 8.5x8.5 um (108 fF). The phase margin of the N1 loop is still 54 deg at tt, the 1 ms ramp at slow_cold settles 0.8 ms after the ramp and the 10 us ramp in about 270 us. A 7x7 um capacitor started faster again but left only 45.5 deg at tt.
