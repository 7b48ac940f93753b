* Madtrim wiring inside the drawn pair and load, for views that simulate their schematics.
* Each load is the wiring that the extraction of the cell puts on that net.
.subckt madtrim_cell_wiring G GS X D1 D2 D3 VREF
xwg G 0 cparasitic c=253f
xwgs GS 0 cparasitic c=49f
xwx X 0 cparasitic c=105f
xwd1 D1 0 cparasitic c=12f
xwd2 D2 0 cparasitic c=73f
xwd3 D3 0 cparasitic c=14f
xwvref VREF 0 cparasitic c=72f
.ends madtrim_cell_wiring
