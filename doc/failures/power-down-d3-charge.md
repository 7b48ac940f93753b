# Weak kick after a long power-down

**Seen.** With every block simulated from its extraction, the release after 100 ms of power-down at slow_cold settled in 632 us against the 500 us row, while the release from the wake bench's long case took 189 us. The kick pulled the mirror to 3.3 I_C instead of 15 I_C, SNS saw current after 5 us, and I_C then fell back to 0.08 nA and climbed for 500 us on the loop's low-current return.

**Cause.** The kick pulls VBP into D3. In power-down nothing held D3, and the kick stack's own leakage from VBP, which the hold keeps at VDD, lifted D3 to 0.27 V within the 100 ms. From there the kick could pull VBP only about 0.39 V below VDD, and the pair gate G was still at 20 mV when the kick let go. The long case starts with D3 at 0 V, so it never showed this. The schematic view's lighter wiring had left the same case at 454 us, just inside the row.

**Fix.** madtrim_pd discharges D3 in power-down through two minimum NMOS whose middle node a PMOS holds at VDDI while running, as for VREF, so that the upper device sits at V_GS = -D3 and leaks 0.04 pA into D3 at fast_hot. With D3 at 0 V the two long kick devices, at V_GS = 0 with the whole supply across them, then leaked 0.3 nA at fast_hot and took the power-down current to 1.09 nA, over its 1 nA row. A PMOS switch at the kick's VBP end, gated by PD, stopped that but drew 20 pA from VBP by gate tunnelling while running (0.15/2 um), or leaked as much as before at minimum length. The switch now sits at the kick's D3 end (0.3/0.5 um): in power-down its gate is at VDD above both its ends, and while running its channel sits at D3's level, so it draws almost nothing. The power-down current is 0.77 nA and the worst off-state leak into a core node 0.89 pA at fast_hot.
