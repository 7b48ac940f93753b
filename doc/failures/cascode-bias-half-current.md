# Cascode bias and start-up sense at a fraction of I_C

**Seen.** The cascode-bias sink, one 1/10 um NMOS on G, carried 1.28 I_C at fast_hot and the start-up sense 0.74 I_C, for 74.6 nA in all. With the sink made a stack at I_C/2 and both replica devices above it at half their W/L, p3's V_DS margin at fast_hot fell from 25.6 to 14.4 mV, while pc3's at slow_cold rose from 62 to 67 mV. With the replica's upper device drawn as two 1/10 um in series, the power bench's power-down DC point failed at tt and slow_cold. A sense cut to half a mirror unit against a sixth or an eighth of N1 failed plain DC solves on 1 to 13 of 20 seeds at slow_cold and lifted the wake overshoot at fast_hot to 47 mV. Once the sense NMOS was a stack, a dead core left SNS at 0.36 V at slow_cold, close to where KICK falls, and the leaker's mismatch took the sense over I_C/4 on 4 of 20 seeds at fast_hot.

**Cause.** The single sink sat at V_DS = 0.88 V at fast_hot, and its DIBL lowered VBPC there and nowhere else. That gave the mirror units about 10 mV at fast_hot which a replica at its nominal density cannot give. The middle node of the series pair sits between two off PMOS in power-down and is held only by femtoamps. A weaker sense pull-up charges SNS more slowly, so the kick ran longer. While KICK is high the NOR's PMOS xka is on, and its gate current (0.7 pA at slow_cold, 12 pA at tt) flows into SNS. The old single 0.5/10 um sense NMOS leaked enough at V_GS = 0 to outrun it, but three in series do not. The leaker is one minimum NMOS, whose leakage at fast_hot varies about tenfold over seeds.

**Fix.** The sink is two 1/10 um NMOS (0.5 um fingers) in series, which is N1 at half its width. The replica is a 1/20 um PMOS under a 2/2 um one, half the W/L of the old 1/10 um and 4/2 um devices. The long single device replaces the series pair. The sense keeps its full mirror unit and sinks through three 0.5/10 um in series, a sixth of N1. xka went from 0.15/2 to 0.15/0.5 um, which cuts its gate current fourfold, and the leaker became two minimum NMOS in series. The power bench now solves its three power-down DC points one copy at a time, because the three together failed at tt with the new netlist although each solved alone.

On the schematic view the supply current is 48.9, 36.6 and 66.0 nA at tt, slow_cold and fast_hot. The sink carries 0.52, 0.48 and 0.56 I_C and the sense 0.18, 0.17 and 0.20 I_C, at most 0.22 I_C over 20 seeds at fast_hot. The worst V_DS margin of 20 seeds is 13.1 mV at slow_cold (pc3) and 2.9 mV at fast_hot (p3). Over seeds p3's margin at fast_hot follows I_C's spread with a sigma of about 7 mV (C1), so its 14.4 mV nominal is thin until the loop's return comes down. A dead core (mirror gate at VDDI, pair gate at VSS) leaves SNS below 0.11 V at every corner, a clamped cascode gate leaves it below 3 mV, and a running core holds it at VDDI with the sense sourcing about five times what it sinks. Note that at fast_hot a mirror held 100 mV into conduction with the pair gate at VSS now reads as running, because the stacked leaker sets the smallest current the sense treats as live at about 0.1 nA, against 0.7 nA before. At tt and slow_cold the leaker never set that threshold.
