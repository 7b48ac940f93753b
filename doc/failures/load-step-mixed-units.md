# Uneven code steps with long devices beside the segments

**Seen.** With the load's fixed part all long devices right below the segments, the load bench's worst step was 1.6 LSB at tt and 2.4 LSB at slow_cold (row load_step_dnl, 0.5 LSB). The steps grew steadily towards code 63, where the step from code 62 to 63 was 2.7 mean steps.

**Cause.** A long device's lower threshold makes it act as about 2.5 short units rather than the 7.1 of its W/L. Near code 63 the stack is mostly long devices, and each short unit that a code adds or removes weighs far more than near code 0.

**Fix.** 16 short units of the trimmed unit's size sit between the segments and the long devices' end of the stack, so that every code step changes a stack whose end next to the segments is of one kind of unit. The worst step is 0.39 to 0.50 LSB on the extracted load. The model counts each long device as 2.5 units (model/fit.py).
