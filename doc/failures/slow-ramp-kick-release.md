# Start-up kick released at picoamps after a slow supply ramp

**Seen.** With the larger compensation capacitors of the lower-return core (216 fF on D1, 384 fF on D3), a 1 ms supply ramp at slow_cold left VREF at 0.41 V instead of 0.45 V at the end of the 2 ms bench. The kick had fired while VDD was 0.4 to 0.53 V and ended at 0.5 ms, when the pair gate G was at 5 mV and the core ran at about 10 pA.

**Cause.** During the kick the mirror runs hard, so its sense copy charges SNS within about 130 us, whether or not G has followed. The kick ends on that. G then rises only as fast as the mirror's picoamps charge D1 and the N1 follower lifts G, while the core's own regeneration grows from there with a time constant of picofarads over picoamps.

**Fix, in part.** The final sizes (600 fF on D3, 216 fF on D1, the kick devices at 0.15/20 um and the sense sinking I_C/6) end the 1 ms ramp within 1 mV of the DC value at every corner, but at slow_cold only just: VREF enters the 1 mV band at 1.99 ms of the 2 ms bench, 0.6 mV below the DC value. A kick that also lifts D1 would cure it and is the next change to the start-up; it is not built yet.

**Later.** With every block simulated from its extraction (`.ci/run` of commit 5223f7a), VREF enters the 1 mV band at 1.62 ms at slow_cold.
