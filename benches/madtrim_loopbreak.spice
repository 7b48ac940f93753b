* Madtrim top with its two loops open, for the loop and loopmap benches
*
* Neither loop can be opened from outside the top, so this copy rebuilds the top from the
* same blocks, wire loads and connections as spice/madtrim.spice, with three nets split. Keep
* it in step with the top.
*   D1: the follower side (madtrim_shift pin D1, follower gates and xcc) is split from the
*       N1 drain and its PMOS cascode, as D1F.
*   D3: the follower side (madtrim_shift pin D3, the N3 follower gates and xc3) is split
*       from N3's drain, its PMOS cascode and the N2 cascode gate, as D3F.
*   D2: the N2 drains are split from the source of the N2 cascode xnc2, as D2M. Every path
*       of the self-biased loop (N2 current, VBP, mirrors, G and X, back to N2) crosses it.
.subckt madtrim_loopbreak VDD VSS VREF PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 D1 D1F D2 D2M D3 D3F
xpd VDD VSS PD PDB VDDI VBPC BS madtrim_pd
xstart VDD VDDI VSS PD VBP VBPC GS G D3 madtrim_startup
xmirror VDD VDDI VBP VBPC G GS D1 D2M D3 VREF BS VSS madtrim_mirror
xshift VDDI D1F G D3F GS VSS madtrim_shift
xpair D1 D2 D3 G X GS VSS madtrim_pair
xload VREF VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 madtrim_load
xwvbp VBP VSS cparasitic c=10f
xwvbpc VBPC VSS cparasitic c=10f
xwg G VSS cparasitic c=5f
xwgs GS VSS cparasitic c=5f
xwd1 D1 VSS cparasitic c=2f
xwd2 D2 VSS cparasitic c=2f
xwd3 D3 VSS cparasitic c=2f
xwvref VREF VSS cparasitic c=10f
xwvddi VDDI VSS cparasitic c=10f
.ends madtrim_loopbreak
