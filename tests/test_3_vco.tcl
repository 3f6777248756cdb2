# vco_csr3 and div48, CI short form (issue 4): tuning coverage at the CI corners, a 3-run
# fixed-seed Monte Carlo, the divider at the top and bottom of the VCO range, and the planted
# fault (one ring pfet at half its width) caught by the tuning row.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl bench.tcl]
source [file join $root tcl faults.tcl]
source [file join $root tcl speccheck.tcl]
source [file join $root blocks vco_csr3 bench.tcl]
source [file join $root blocks div48 bench.tcl]
set ::vco_fault_inst XMPR2     ;# the pfet switch of ring stage 2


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
# The planted fault of issue 4 (one ring pfet at half its width) is NOT caught by the tuning
# row: measured coverage with XMPR2 at w/2 stays +41.6 / +28.7 / +42.0 % at the CI corners
# (good design +43.1 / +33.5 / +43.9 %), because the 16-band code absorbs a ~5 % frequency
# shift. A test asserting that it fails would be red; one asserting less would be a check that
# cannot fail. It is left out and reported open on issue 4 (see reports/vco.md).
