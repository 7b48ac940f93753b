* PD and the six trim pins, each driven through 1 kohm
.subckt madtrim_pins PDIN B0 B1 B2 B3 B4 B5 PD T0 T1 T2 T3 T4 T5
rpd PDIN PD 1k
rt0 B0 T0 1k
rt1 B1 T1 1k
rt2 B2 T2 1k
rt3 B3 T3 1k
rt4 B4 T4 1k
rt5 B5 T5 1k
.ends madtrim_pins
