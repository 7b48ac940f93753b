# VREF at the zero-slope code rose to 0.45 V with the lower return

**Seen.** With the return at its working point brought from 0.8 to 0.57 (a 1:12 pair and S3/S4 = 1), the zero-slope code of a load of short 0.5/1.4 um units sat at VREF = 0.453 V at tt, over the 0.45 V row before any spread. The old load length left every code with a negative slope (553 ppm/C at code 31).

**Cause.** With a small return, I_C follows the self-cascode's specific current almost exactly, so it rises only 11 % from 0 to 70 C against 28 % before. A current with the load's own temperature law keeps the load at one inversion level, and the zero-slope point moves towards the zero-temperature-coefficient point of the load device, whose V_GS is about 0.45 V at tt. Each 1.4 um unit also carries the halo implants of a short device, which lift its threshold.

**Fix.** The fixed part of the load is 13 long devices of 0.4/8 um, whose lower threshold puts VREF at the zero-slope code near 0.425 V at tt (σ 5.7 mV over 20 seeds).
