# selfbias_high_return, attempt 1: wider pair

**Change.** Every N1 and N2 device went from 2/10 um (4 fingers) to 8/10 um (16 fingers), so each pair unit became W/L = 8/20 with the same long channel. The cascode-bias sink `xnb` followed N1 to 4/10 um so that it still sinks I_C.

**Run.** The loop map (`benches/loopmap.sp` with `benches/loopmap_post.py`) at tt, slow_cold and fast_hot on a scratch copy of the schematic netlist, with the project's solver options, then the loop, margin and line benches and a DC sweep of VREF from 0 to 70 C at nine codes, all on the same copy.

**Result.** The highest return above 30 nA fell only to 0.54 / 0.51 / 0.58 (base 0.61 / 0.58 / 0.65). A pair 16 times wider reached 0.52 at tt. The pair was already close to ideal at 30 nA, so it is not what holds the return up. The wider pair also lowers the pair gate by about n U_T ln 4, to 11 mV at fast_hot, where the N1 follower sink falls into triode. N1 then loses 78 mV of V_DS margin, the N1 follower loop has no unity-gain crossing, and VREF at code 31 bows by 10 mV, so no code zeroes the slope at fast_hot. Not adopted.
