* Madtrim under test: pins through 1 kohm, 2 pF of the kit's MIM on VREF, estimated wiring
.include spice/madtrim.spice
.include benches/pins.spice

.subckt madtrim_bench VDD VREF PDIN B0 B1 B2 B3 B4 B5
xpins PDIN B0 B1 B2 B3 B4 B5 PD T0 T1 T2 T3 T4 T5 madtrim_pins
xcore VDD 0 VREF PD T0 T1 T2 T3 T4 T5 VDDI VBP VBPC G GS X D1 D1 D2 D2 D3 D3 madtrim_core
xwiring VDDI VBP VBPC G GS X D1 D2 D3 VREF madtrim_wiring
xcl VREF 0 cap_cmim w=36.5u l=36.5u
.ends madtrim_bench

* The same with D1, D2 and D3 opened, for the loop benches
.subckt madtrim_bench_open VDD VREF PDIN B0 B1 B2 B3 B4 B5 D1 D1F D2 D2M D3 D3F
xpins PDIN B0 B1 B2 B3 B4 B5 PD T0 T1 T2 T3 T4 T5 madtrim_pins
xcore VDD 0 VREF PD T0 T1 T2 T3 T4 T5 VDDI VBP VBPC G GS X D1 D1F D2 D2M D3 D3F madtrim_core
xwiring VDDI VBP VBPC G GS X D1 D2 D3 VREF madtrim_wiring
xcl VREF 0 cap_cmim w=36.5u l=36.5u
.ends madtrim_bench_open

* The same without the 2 pF, for the macro's own output impedance
.subckt madtrim_bench_bare VDD VREF PDIN B0 B1 B2 B3 B4 B5
xpins PDIN B0 B1 B2 B3 B4 B5 PD T0 T1 T2 T3 T4 T5 madtrim_pins
xcore VDD 0 VREF PD T0 T1 T2 T3 T4 T5 VDDI VBP VBPC G GS X D1 D1 D2 D2 D3 D3 madtrim_core
xwiring VDDI VBP VBPC G GS X D1 D2 D3 VREF madtrim_wiring
.ends madtrim_bench_bare


* Estimated wiring between the blocks, which no extraction holds yet: 2 fF on a short local
* net, 5 fF on the pair gates and 10 fF on the long nets. The drawn cells' own wiring comes
* from madtrim_cell_wiring, which each configuration supplies.
.subckt madtrim_wiring VDDI VBP VBPC G GS X D1 D2 D3 VREF
xwvbp VBP 0 cparasitic c=10f
xwvbpc VBPC 0 cparasitic c=10f
xwg G 0 cparasitic c=5f
xwgs GS 0 cparasitic c=5f
xwd1 D1 0 cparasitic c=2f
xwd2 D2 0 cparasitic c=2f
xwd3 D3 0 cparasitic c=2f
xwvref VREF 0 cparasitic c=10f
xwvddi VDDI 0 cparasitic c=10f
xcells G GS X D1 D2 D3 VREF madtrim_cell_wiring
.ends madtrim_wiring
