* The drawn macro under test, as one extracted cell: pins through 1 kohm, 2 pF of the kit's MIM
* on VREF, and no estimated wiring, since the extraction holds it all
.include benches/pins.spice

.subckt madtrim_bench_macro VDD VREF PDIN B0 B1 B2 B3 B4 B5
xpins PDIN B0 B1 B2 B3 B4 B5 PD T0 T1 T2 T3 T4 T5 madtrim_pins
xmacro VDD 0 VREF PD T0 T1 T2 T3 T4 T5 madtrim
xcl VREF 0 cap_cmim w=36.5u l=36.5u
.ends madtrim_bench_macro
