# N1 follower and the curvature at fast_hot

**Seen.** With N3's drain lifted, the trimmed TC at fast_hot was still 52 ppm/C with a follower of eight 0.15/10 um devices in series. The core current's deviation from a power law of temperature was -0.8 % at 40 C. An ideal level shift in its place (a controlled source of any fixed or linear value) gave +0.37 % instead.

**Cause.** Two effects of the real follower. Its sink drains the pair gate G, which sits at only 1.9 U_T at ff, 70 C, so the sink is close to triode and its current, and the follower's V_GS, bend down when hot. The core current follows N1's drain through the pair's output conductance, about 13 % per 100 mV at fast_hot. A larger follower also draws gate current from D1, 1 % of I_C with 12 um2 of gate.

**Fix.** Four 0.15/10 um devices in series (6 um2) on a three-unit sink. The bow at fast_hot fell from 2.4 mV in the first cut to 0.88 mV at the zero-slope code, and the trimmed TC to about 31 ppm/C on the extracted core. Shorter stacks give less bow but leave N1 without its margin on mismatched parts.
