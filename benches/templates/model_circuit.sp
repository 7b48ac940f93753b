.control
pre_osdi {osdi}
.endc
.include {header}
.include {harness}

* The transistors' supply, pins and load around the compiled model
vsup sup 0 {vdd} ac 0
rsup sup vdd 10
vidx idx 0 {position}
{pins}
xpins 0 pin0 pin1 pin2 pin3 pin4 pin5 pd t0 t1 t2 t3 t4 t5 madtrim_pins
ndut vdd 0 vref pd t0 t1 t2 t3 t4 t5 madtrim_fit
xcl vref 0 cap_cmim w=36.5u l=36.5u
{card}
