* Madtrim wiring inside the drawn pair and load: none here, because their extraction holds it
.subckt madtrim_cell_wiring G GS X D1 D2 D3 VREF
.ends madtrim_cell_wiring
