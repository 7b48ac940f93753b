# Model fit: binary segment weights

The first fit of the model gave the load exactly binary segments, 41 fixed units plus 63 minus the code. It fitted the extracted load at every code and temperature of a corner to 0.19 mV at best, and the error did not fall with a cubic threshold term, a temperature-dependent slope factor or a VREF-dependent one. Code 7 at 70 C was worst, at 0.3 mV, and every code carried an offset of its own of up to 0.15 mV that stayed the same over temperature.

Cause: the drawn segments do not act as exactly 1, 2, 4, 8, 16 and 32 units. Fitted at every corner, the 1-unit and 2-unit segments act as about 0.94 and 1.94 units and the 32-unit segment as about 32.1. The same segments give the drawn load its 0.39 LSB worst step. A second, smaller part of the error was a code-dependent bow over temperature, because the unit's specific current does not follow a pure power of T.

Fix: the model carries the units that each segment acts as (seg0 to seg5), fitted with their sum held at 63 so that the slope factor stays set by the span of the codes, and the unit's specific current has a ln^2(T/T_R) term beside its power law. The fit now leaves 0.10 to 0.13 mV at the worst code and temperature, and the model is within 0.05 to 0.11 mV of the transistors at the trimmed code. The fitted weights are also what catches a load wired with its trim pins out of order.
