# Switch gate current lifted VREF with the segments above the fixed part

**Seen.** At fast_hot, code 31, the trim switches moved VREF by 0.146 mV against the 0.1 mV row (0.055 mV with the first core), whichever kind of fixed part sat under the segments.

**Cause.** Each on switch passes about 5 pA of gate current from its gate at VDD into the shorted segments' nodes. With the segments above the fixed part those nodes sat at 0.11 V, and the current flowed to VSS through the fixed part, whose resistance turned 35 pA into 0.16 mV at VREF. The same current injected at the foot of the stack moved VREF by 9 uV.

**Fix.** The segments sit low in the stack, under the long devices and over 16 short units to VSS. The shift is 0.067 mV at fast_hot on the schematic, and the off switches' leakage at code 0 moves VREF by -0.056 mV.
