* conditions test case: a deck applying tt, 27 C, 1.80 V (what tcl/conditions.tcl reads)
.lib /models/sky130.lib.spice tt
.temp 27
Vdd vdd 0 1.80
.end
