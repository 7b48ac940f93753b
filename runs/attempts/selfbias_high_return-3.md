# selfbias_high_return, attempt 3: degenerated N1 copy

**Change.** Three 0.15/10 um PMOS in series, gates at VSS, went between VDDI and the source of N1's mirror unit `xp2`, so that N1's copy falls behind I_C as the current rises. The self-cascode units went from 0.5/5 to 2/5 um to bring the N2 branch back to 5 nA at tt.

**Run.** As for attempt 1, on a scratch copy of the schematic netlist at the three corners.

**Result.** 0.56 / 0.50 / 0.60 at tt / slow_cold / fast_hot, not met. Before I_C was re-centred the same degeneration gave 0.45 / 0.40 / 0.49, but only because the working point had moved further from 30 nA. The degeneration acts at the working point as well: N1 carries 0.76 I_C there, V_X settles about 5 mV below U_T ln 8, and the self-cascode sits in weaker inversion, where V_X climbs more slowly with current, which cancels most of the gain once I_C is re-centred. The wider self-cascode also lowers GS by about 55 mV, which starves both follower sinks, drops the N3 follower loop's margin to 37 to 41 deg and takes N1, N2 and N3 below their V_DS margin at fast_hot. The degeneration adds a supply-dependent term to I_C as well, which moves the zero-slope code at slow_cold to 2.4. Not adopted.
