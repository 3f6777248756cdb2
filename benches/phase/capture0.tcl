#!/usr/bin/env tclsh
# Loop A's band-0 capture case (issue 12, item 8), on the frozen design copy of budget_runs.tcl
# (build/budget/tree): the bench's widest start (benches/loops/bench.tcl capture: band 0, Vcont and
# C1 preset to 0 V, reference moved so that N fREF is band 0's frequency at Vcont = 1.35 V), run
# 2.5 us instead of 1.2 us with the waveform kept, plus the VCO alone in band 0 at Vcont 1.2..1.8 V
# (KVCO where the loop has to settle). Analysis: benches/phase/capture_an.py (Vcont, divider phase
# and frequency against time).
#   tclsh benches/phase/capture0.tcl ?tend_us?
set here [file dirname [file normalize [info script]]]
set tree [file normalize [file join $here .. .. build budget tree]]
if {![file exists [file join $tree build vco vco_ci summary.tcl]]} { error "capture0: run tclsh benches/phase/budget_runs.tcl setup first" }
source [file join $tree benches loops bench.tcl]
source [file join $tree calc pll.tcl]
set tend [expr {[llength $argv] ? [lindex $argv 0]*1e-6 : 2.5e-6}]
set c tt_27_1.80
set tj [loops::tune_job $c {0} {1.2 1.35 1.5 1.65 1.8} cap0]
set tr [dict get [bench::run [list $tj] -jobs 1] [dict get $tj name]]
set meas [file rootname [dict get $tj deck]].meas
set f [open $meas]; set fk {}
foreach l [split [read $f] \n] { if {[llength $l] == 4} { dict set fk [lindex $l 2] [lindex $l 3] } }
close $f
puts "band 0 tuning (tt): $fk"
set fref [expr {[dict get $fk 1.35]/48.0}]
set ::env(KEEP_WAVES) 1
set j [loops::lock_job loop_a $c 0 $fref 0.0 $tend cap0 b0_long \
           "capture range: band 0 from Vcont 0, N fREF = band 0 at 1.35 V; long record" \
           "--capture --nlast 8" {locked fstart_mhz fdiv_end_mhz vcont_end}]
set r [dict get [bench::run [list $j] -jobs 1 -timeout 7200] [dict get $j name]]
puts "capture: [dict get $r status] [dict get $r values] [dict get $r cause]"
set dir [file dirname [dict get $j deck]]
set f [open [file join $dir cap0.tcl] w]; puts $f [list set cap0 [dict create tune $fk fref $fref tend $tend values [dict get $r values] dir $dir]]; close $f
