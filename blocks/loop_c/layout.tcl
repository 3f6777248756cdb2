# loop_c laid out whole (issue 14 item 3): vco_csr3, div48, pfd, cp, rcfilt as placed instances
# of their own generated layouts, top routing, supplies, outer p-tap ring.
# Run by tcl/signoff.tcl (signoff::draw loop_c); floorplan and figures: LAYOUT.md.
set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
source [file join $root tcl layoutlib.tcl]
source [file join $root tcl looplayout.tcl]
lp::typeII loop_c
quit -noprompt
