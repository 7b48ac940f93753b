# Core collapse after a short power-down

**Seen.** With every block from its schematic, the release after a 10 us power-down pulse at slow_cold never settled: the kick lifted a mirror unit to 33 nA for 4.5 us and VREF to 0.418 V, then the core current fell to 60 pA and VREF sagged to 0.28 V, and the core had climbed back to only 4.1 nA when the 1 ms bench ended (`signoff run runs/schematic_view.toml` on commit af1ec89, settle_wake 1e6 us). On the extracted blocks the same case dipped to 0.44 nA and settled in 290 to 399 us over 10 seeds, the slowest of the four release cases.

**Cause.** Power-down discharged VDDI, D3, SNS and VREF but left D1 alone. Through 10 us of power-down D1 held 0.46 V while G decayed to 20 mV. On release the mirror's surge lifted D1 to 0.76 V, the N1 follower drove G to 0.26 V, past its working 0.19 V, and N1 then pulled D1 down to 60 mV, in triode and below what the follower needs. The follower let go of G, G fell to 30 mV and the loop, whose return is close to 1 at picoamps, climbed back only over a millisecond. After a long power-down D1 has already decayed, which is why the long case and the 100 ms pulse never showed it.

**Fix.** madtrim_pd discharges D1 in power-down through the same three devices as D3: two minimum NMOS in series, their middle node held at VDDI by a minimum PMOS while running, so that the upper device sits at V_GS = -D1. After a 10 us pulse G then stays near its working level and the core current never falls below 2.4 nA; on the schematic the release settles in 198 / 97 / 101 us at slow_cold / tt / fast_hot with 27.5 mV of overshoot at fast_hot, the power-down current is 0.750 nA at fast_hot, and the new discharge leaks 0.52 pA into D1 while running (extracted, fast_hot), under the 0.89 pA of the worst path.
