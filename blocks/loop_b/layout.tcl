# loop_b laid out whole (issue 14 item 3): vco_csr3, div48, xor_pd, nonoverlap, ssf as placed
# instances of their own generated layouts, top routing, supplies, outer p-tap ring.
# Run by tcl/signoff.tcl (signoff::draw loop_b); floorplan and figures: LAYOUT.md.
set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
source [file join $root tcl layoutlib.tcl]
source [file join $root tcl looplayout.tcl]
# nonoverlap p1, p1b stay unconnected (only p2, p2b drive the single switch), as in loop_b.spice
lp::typeI loop_b ssf {xo vin p2 p p2b p_b}
quit -noprompt
