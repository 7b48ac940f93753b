# Core collapse after the start-up kick

**Seen.** After N3's drain was lifted to D3 by its own follower, the startup bench at tt needed 400 us to settle, and the 1 ms ramp at slow_cold ended 185 mV short of the DC value. In the transient the core current reached 23 nA during the kick, then fell to 0.26 nA at 80 us and climbed back only slowly, while the sense node still read a running core.

**Cause.** The kick returned VBP into GS. With GS now driven by a follower, the kick overdrove N3, which pulled D3 below GS. D3 also biases the N2 cascode, so the N2 branch and with it the mirror were cut off just as the kick let go. From there the loop grows only with its low-current return of about 1.2.

**Fix.** The kick returns into D3 instead (madtrim_startup gained the D3 pin). Current into D3 lifts GS through the follower, so N3 is never driven against its own drain. Off, the kick devices sit at V_GS near -D3 and leak far less than before. A kick into the pair gate G was tried as well and latched the core with N1 in triode, so it stays out.
