* madtrim, extracted by Magic
.subckt madtrim VDD VSS VREF PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
X0 xcore_xmirror_s2 vbp vddi VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=10u pre_layout=0
X1 vref vbpc xcore_xmirror_s4 VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X2 xcore_xmirror_s2 vbpc d1 VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X3 d1 vbpc xcore_xmirror_s2 VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
C0 d1 VSS 1.2f
.ends madtrim
