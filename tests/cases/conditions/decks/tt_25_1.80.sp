* conditions test case: a deck run at 25 C for the corner tt_27_1.80 (planted)
.lib /models/sky130.lib.spice tt
.temp 25
Vdd vdd 0 1.80
.end
