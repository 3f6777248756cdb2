# vco_csr3 and div48, CI short form (issues 4, 11): tuning coverage at the CI corners, a 3-run
# fixed-seed Monte Carlo, the divider at the top and bottom of the VCO range, and the planted
# fault (one ring pfet at half its width) caught by the tuning row at the tightest corner.
# The VCO benches add the wiring estimate (10 fF per ring node, bench-only) to the schematic.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl bench.tcl]
source [file join $root tcl faults.tcl]
source [file join $root tcl speccheck.tcl]
source [file join $root blocks vco_csr3 bench.tcl]
source [file join $root blocks div48 bench.tcl]
set ::vco_fault_inst XMPR_S2   ;# the inverter pfet XMPR of ring stage XS2 (its own copy of vco_stage)


test "vco: tuning coverage row passes at every CI corner" {
    vco::main ci
    set v [row_verdicts vco_ci tuning]
    foreach c [corners::ci] {
        assert {[dict exists $v $c]} "no tuning row at $c"
        assert {[lindex [dict get $v $c] 0] eq "PASS"} "tuning at $c: [dict get $v $c]"
    }
}
test "vco: 3-run fixed-seed Monte Carlo (process + mismatch) covers the spec in every run" {
    set s [vco::main mc-ci]
    set v [row_verdicts vco_mc-ci tuning]
    assert {[dict size $v] == [llength $corners::mc_seeds_ci]}
    dict for {c x} $v { assert {[lindex $x 0] eq "PASS"} "MC $c: $x" }
    # the runs differ (the seeds act): not all coverages equal
    set covs {}; dict for {c x} $s { lappend covs [dict get $x cover_pct] }
    assert {[llength [lsort -unique $covs]] > 1} "MC runs identical: seeds not effective ($covs)"
}
test "div48: divides by exactly 48 at the top (ff, -40 C, 1.89 V) and bottom (ss, 125 C, 1.71 V) of the VCO range" {
    lassign [div::main ci] out bad
    assert {$bad == 0} "divider cases failing: $out"
    foreach l $out { lassign $l c k st v; if {$k eq "top"} { assert {[dict get $v fin] > 1.2e9} "top case not at the top of the range: [dict get $v fin]" } }
}
# The planted fault (issues 4, 11): XMPR of stage XS2 at half width. The stage is one subcircuit
# shared by the three instances, so vco::fault_netlist gives XS2 its own copy (vco_stage_S2) and
# halves XMPR_S2 with fault::scale_param. Judged where the row is tightest at the top of the range
# (ss/-40/1.71: the fault slows the ring, so it eats the top margin), against the good design
# at the same corner. The band code leaves a stated margin there (NOTES.md), smaller than the
# fault's shift.
test "vco: planted fault (stage XS2's pfet XMPR at half width) fails the tuning row at ss/-40/1.71" {
    set c $vco::tightest
    set g [vco::main [list ci -corners $c -tag vco_tight_good]]
    set gv [row_verdicts vco_tight_good tuning]
    assert {[lindex [dict get $gv $c] 0] eq "PASS"} "good design at $c: [dict get $gv $c]"
    set f [vco::main [list fault -corners $c]]
    # the fault's rows (dut vco+pfet_half, build/faults/results) judged by the spec check with faults allowed
    set dir [file join $::root build tests rows_vco_fault_pfet]; file delete -force $dir; file mkdir $dir
    file copy -force [bench::rowsfile vco_fault_pfet] $dir
    set fv {}
    foreach l [dict get [speccheck::check $dir {} 1] lines] { if {[lindex $l 0] eq "tuning"} { dict set fv [lindex $l 2] [list [lindex $l 7] [lindex $l 5]] } }
    set cg [dict get $g $c cover_pct]; set cf [dict get $f $c cover_pct]
    puts -nonewline [format "(good %+.2f %%, margin %.2f %% over the 10 %% row; fault %+.2f %%, shift %.2f %%) " $cg [expr {$cg-10}] $cf [expr {$cg-$cf}]]
    assert {[lindex [dict get $fv $c] 0] eq "FAIL"} "fault NOT caught at $c: [dict get $fv $c]"
}
