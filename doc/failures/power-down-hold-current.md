# VBP hold raised the power-down current at fast_hot

**Seen.** With VBP held at VDD in power-down by two 0.15/5 um PMOS in series, the power bench read 1.23 nA at fast_hot against the 1 nA row (0.57 nA with the hold left off).

**Cause.** The hold carries all that leaves VBP once it sits at VDD over a grounded VDDI: 0.26 nA down the N2 cascode and the pair, which are off but wide and low in threshold at ff, 70 C, and about 0.15 nA of gate-overlap current from the eight 2/10 um mirror gates. The hold's own long gates added about 0.4 nA of gate tunnelling, since they are in strong inversion in power-down.

**Fix.** The hold is a 0.15/0.13 um PMOS under a 0.15/0.5 um one, with their middle node HBM held low by a 0.15/2 um PMOS while running. The lower device then sits at V_GS = VDD - VBP, about +0.2 V, and draws 0.6 pA out of VBP at fast_hot, against 3 pA for the long pair. An NMOS holder for HBM was tried first and leaked 3 nA in power-down at 0.15/2 um, with 1 nA of gate current while running. The power bench now reads 0.87 nA at fast_hot.
