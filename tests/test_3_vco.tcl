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
# One band rule (issue 18 item 4): vco::op_rule owns the VCO's operating point at 960 MHz. The VCO
# summary's at_fc (vco::analyse) and the loops' band (loops::band_for -> vco::operating_point) both
# come from it: the band that holds both ends of the lock row's +5 % step, Vcont nearest mid-window.
test "one band rule: the VCO summary's 960 MHz band equals the loops' band at every CI corner" {
    if {[info commands ::loops::band_for] eq ""} { source [file join $::root benches loops bench.tcl] }
    set sf [file join $::root build vco vco_ci summary.tcl]
    assert {[file exists $sf]} "no $sf (written by the first test of this file)"
    set summary {}; source $sf
    set msg {}
    foreach c [corners::ci] {
        assert {[dict exists $summary $c]} "no $c in $sf"
        set afc [dict get $summary $c at_fc]
        assert {$afc ne ""} "no 960 MHz operating point in the VCO summary at $c"
        lassign [loops::band_for $c] band vs vl
        assert {[dict get $afc band] eq $band} "$c: VCO summary band [dict get $afc band], loops band $band"
        assert_near [dict get $afc vcont] $vl 1e-9 "(Vcont at 960 MHz, $c)"
        lappend msg [format "%s band %s Vcont %.3f..%.3f V" $c $band $vs $vl]
    }
    puts -nonewline "([join $msg {; }]) "
}
test "one band rule: op_rule takes the band holding both ends of the step, not the one nearest mid-window" {
    # band 1 holds 960 MHz at Vcont 0.9 V (mid-window) but starts at 930 MHz: not the step's 914 MHz
    # end. Bands 0 and 3 hold both ends, band 0 nearer mid-window (960 MHz at 1.10 V, 3 at 1.22 V);
    # band 2 holds neither.
    set curves {
        0 {{0.5 850e6 0.6e-3} {0.9 920e6 0.7e-3} {1.3 1000e6 0.8e-3}}
        1 {{0.5 930e6 0.6e-3} {0.9 960e6 0.7e-3} {1.3 990e6 0.8e-3}}
        2 {{0.5 1000e6 0.6e-3} {0.9 1050e6 0.7e-3} {1.3 1100e6 0.8e-3}}
        3 {{0.5 900e6 0.6e-3} {0.9 940e6 0.7e-3} {1.3 965e6 0.8e-3}}
    }
    set vals {vsup 1.8 ib_0_0.9 40e-6 ib_0_1.3 60e-6}
    set op [vco::op_rule $curves $vals]
    assert {[dict get $op band] eq "0"} "band [dict get $op band], expected 0: $op"
    assert_near [dict get $op vcont] 1.1 1e-9 "(Vcont at 960 MHz)"
    assert_near [dict get $op vstart] [expr {0.5 + (960e6/1.05-850e6)*0.4/70e6}] 1e-9 "(Vcont at 914 MHz)"
    assert_near [dict get $op kvco] 200e6 1e-3 "(KVCO of the segment holding 960 MHz)"
    assert_near [dict get $op power] 0.75e-3 1e-12 "(power at 960 MHz)"
    assert_near [dict get $op ibias] 50e-6 1e-12 "(bias branches at 960 MHz)"
    assert_near [dict get $op bias_pct] [expr {100.0*50e-6*1.8/0.75e-3}] 1e-9 "(bias share)"
    # without the step (start at 960 MHz) the rule is the old "nearest mid-window" one: band 1
    assert {[dict get [vco::op_rule $curves {} $vco::fc] band] eq "1"}
    # no band holding both ends: no operating point
    assert {[vco::op_rule [dict filter $curves key 1 2]] eq ""}
}
# The long form (make benches-long): the 45 PVT corners and the 30-run Monte Carlo of the tuning row,
# committed as reports/long/vco_long.tsv and vco_mc-long.tsv with the sha256 of the netlist and the
# deck template they ran (tcl/longform.tcl). The spec check reads them beside the CI short form; a
# changed netlist makes them stale (the rows then need listing until the long form is re-run).
test "long form: vco_csr3's 45-corner tuning and 30-run Monte Carlo are committed and match the netlists" {
    source [file join $::root tcl longform.tcl]
    foreach {tag cs} [list vco_long [corners::signoff] vco_mc-long [speccheck::expand mc[dict get [spec::at tuning] mc]]] {
        set e [longform::verify $tag [lmap c $cs {list tuning|vco|$c}]]
        assert {$e eq ""} $e
        assert {"blocks/vco_csr3/vco_csr3.spice" in [dict get [longform::read_file [file join $::root reports long $tag.tsv]] files]} "$tag: the netlist's checksum is not recorded"
    }
}
