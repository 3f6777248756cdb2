# loop_a laid out whole (issue 14 item 3): vco_csr3, div48, xor_pd, nonoverlap, mssf as placed
# instances of their own generated layouts, top routing, supplies, outer p-tap ring.
# Run by tcl/signoff.tcl (signoff::draw loop_a); floorplan and figures: LAYOUT.md.
set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
source [file join $root tcl layoutlib.tcl]
source [file join $root tcl looplayout.tcl]
lp::typeI loop_a mssf {xo vin p1 p1 p1b p1b p2 p2 p2b p2b}
quit -noprompt
