.include {header}
.include {netlist}
.include {harness}

* Supply through 10 ohm
vsup sup 0 {vdd} ac 0
rsup sup vdd 10
vpd pdin 0 {pd}
vidx idx 0 {position}
{pins}
xdut vdd vref pdin pin0 pin1 pin2 pin3 pin4 pin5 {bench}

* Start near the working point, not on the dead one
{nodeset}

* More Newton iterations a sweep point before ngspice falls back to stepping
.option itl2=200
