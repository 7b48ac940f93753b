# Start-up sense node left high by a power-down

**Seen.** Once VBP was held at VDD in power-down, a 100 ms power-down entered from the running state at slow_cold left the start-up's sense node SNS near its running level. On release KICK stayed low and nothing turned the mirror on.

**Cause.** While running, SNS is high. In power-down G falls and the sense NMOS turns off, and the mirror path that would discharge SNS is held off with VBP. The leaker passes femtoamps at ss, 0 C, so SNS keeps its charge for far longer than 100 ms. The wake bench started its long power-down from an `.ic` with SNS at 0 V, which hid this.

**Fix.** madtrim_startup resets SNS to VSS in power-down through three minimum NMOS gated by PD. While running, their upper middle node is held at VDDI by a PMOS that lets go while KICK is high, so the upper device sits at a negative V_GS and no leakage lifts the SNS of a dead core. The wake bench's 100 ms case now enters power-down from the running state by a transient, without an `.ic`, and the `wake_kick` row requires that the kick fires.
