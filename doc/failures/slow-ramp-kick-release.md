# Start-up kick released at picoamps after a slow supply ramp

**Seen.** With the larger compensation capacitors of the lower-return core (216 fF on D1, 384 fF on D3), a 1 ms supply ramp at slow_cold left VREF at 0.41 V instead of 0.45 V at the end of the 2 ms bench. The kick had fired while VDD was 0.4 to 0.53 V and ended at 0.5 ms, when the core ran at about 10 pA.

**Cause.** During the kick the mirror runs hard, so its sense copy charges SNS within about 130 us, whether or not the pair gate has followed. The kick ends on that, and the core then grows from picoamps by its own regeneration, whose time constant is set by nanofarad-scale gate and compensation capacitance over picoamp currents.

**Fix.** The sense branch sinks a sixth of I_C on G, so the kick holds until G has followed, and D3's capacitor is sized for the N3 loop's margin rather than larger. The slow ramp ends within 1 mV of the DC value at every corner (bench slowramp).
