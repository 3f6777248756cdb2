# The one list of unmet figures and the strict check CI runs over it (issue 13): the checks
# themselves, on test cases (the design's own strict check is tests/test_9_check.tcl, last).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl speccheck.tcl]
set cases [file join $root tests cases]
set req_all {}
foreach id [spec::ids] { lappend req_all [list $id loop_a [expr {$id eq "area" ? "est" : "tt_27_1.80"}]] }
# the row cases: no committed long-form data, no item check (-outcomes none)
proc strict_run {dir unmet {outcomes none}} {
    set rc [catch {exec tclsh $::root/tcl/speccheck.tcl -results $dir -required $::req_all -unmet $unmet -quiet 1 -long "" -outcomes $outcomes 2>@1} out]
    return [list $rc $out]
}
source [file join $root spec items.tcl]
# an outcomes file (tests/harness.tcl's format) where every item's proof test has the given verdict,
# but for the items of the dict `except` (item -> verdict, or "absent": the test did not run)
proc outcomes_case {name except} {
    set f [file join $::root build tests items_$name.tsv]; file mkdir [file dirname $f]
    set c [open $f w]
    foreach id [items::ids] {
        set v [expr {[dict exists $except $id] ? [dict get $except $id] : "PASS"}]
        if {$v ne "absent"} { puts $c "[dict get [items::row $id] proof]\t$v\t" }
    }
    close $c
    return $f
}
test "strict check: a conforming set with an empty list passes" {
    lassign [strict_run $cases/speccheck/conforming $cases/unmet/empty.tcl] rc out
    assert {$rc == 0} $out
    assert {[regexp {strict spec check: 0 violations} $out]} $out
}
test "strict check: a FAIL not in the list fails CI (planted: jitter missing, empty list) and names the row" {
    lassign [strict_run $cases/speccheck/missing $cases/unmet/empty.tcl] rc out
    assert {$rc == 1} $out
    assert {[regexp -line {^STRICT: \(a\) jitter loop_a tt_27_1.80: NOT MEASURED} $out]} $out
}
test "strict check: the same FAIL, listed, passes and is printed with the list" {
    lassign [strict_run $cases/speccheck/missing $cases/unmet/lists_jitter.tcl] rc out
    assert {$rc == 0} $out
    assert {[regexp -line {^  jitter\s+loop_a\s+tt_27_1.80} $out]} "list not printed: $out"
}
test "strict check: a listed row that now passes fails CI (the list must shrink)" {
    lassign [strict_run $cases/speccheck/conforming $cases/unmet/lists_jitter.tcl] rc out
    assert {$rc == 1} $out
    assert {[regexp -line {^STRICT: \(b\) jitter loop_a tt_27_1.80: 2.5 PASSES} $out]} $out
}
test "strict check: a listed row's corners named in its except field may pass; its other corners stay listed" {
    set keys [speccheck::unmet_keys $cases/unmet/lists_jitter_except.tcl]
    assert {![dict exists $keys jitter|loop_a|tt_27_1.80] && [dict exists $keys jitter|loop_a|ss_125_1.71]} [dict keys $keys]
    lassign [strict_run $cases/speccheck/conforming $cases/unmet/lists_jitter_except.tcl] rc out
    assert {![regexp {STRICT: \(b\) jitter loop_a tt_27_1.80} $out]} $out
}
test "strict check: a listed row that no bench measures and nothing requires fails CI" {
    lassign [strict_run $cases/speccheck/conforming $cases/unmet/lists_unmeasured.tcl] rc out
    assert {$rc == 1} $out
    assert {[regexp -line {^STRICT: \(c\) power loop_b ss_125_1.71} $out]} $out
}
test "spec check refuses a planted-fault dut among the design results" {
    set d [file join $root build tests faultdut]; file delete -force $d; file mkdir $d
    file copy -force $cases/speccheck/conforming/set.rows.tsv $d
    set f [open $d/fault.rows.tsv w]; puts $f "spur\tloop_a+sw_x10\tff_-40_1.89\t-34\tfault"; close $f
    assert {[catch {speccheck::check $d $req_all} e]} "fault dut accepted"
    assert {[string match "*fault run 'loop_a+sw_x10'*" $e]} $e
}
test "make release refuses while the list holds a row, and names it" {
    set rc [catch {exec tclsh $root/tcl/release.tcl $cases/unmet/lists_jitter.tcl 2>@1} out]
    assert {$rc == 1} $out
    assert {[regexp {release: refused} $out] && [regexp {jitter\s+loop_a} $out]} $out
}

# The second kind of row (issue 18): items of the brief (spec/items.tcl) with the test that proves each.
test "strict check: every item proven and none listed passes" {
    lassign [strict_run $cases/speccheck/conforming $cases/unmet/empty.tcl [outcomes_case all {}]] rc out
    assert {$rc == 0} $out
}
test "strict check: an item listed as unbuilt whose proof now passes fails CI (planted: gyrator_trap listed, its proof passes)" {
    lassign [strict_run $cases/speccheck/conforming $cases/unmet/lists_item.tcl [outcomes_case all {}]] rc out
    assert {$rc == 1} $out
    assert {[regexp -line {^STRICT: \(d\) item gyrator_trap: its proof .* passes but the item is listed} $out]} $out
}
test "strict check: the same item listed while its proof fails (LISTED) or does not exist passes, and is printed with release and proof" {
    foreach o {LISTED absent} {
        lassign [strict_run $cases/speccheck/conforming $cases/unmet/lists_item.tcl [outcomes_case $o [list gyrator_trap $o]]] rc out
        assert {$rc == 0} "$o: $out"
        assert {[regexp -line {^  gyrator_trap\s+release 6} $out] && [regexp {proof: test "gyrator trap:} $out]} "$o: list not printed: $out"
    }
}
test "strict check: an item not listed whose proof is missing or fails fails CI (planted: datasheet proof absent, pex_loops proof failed)" {
    lassign [strict_run $cases/speccheck/conforming $cases/unmet/empty.tcl [outcomes_case missing {datasheet absent pex_loops FAIL}]] rc out
    assert {$rc == 1} $out
    assert {[regexp -line {^STRICT: \(e\) item datasheet: not listed .* did not run} $out]} $out
    assert {[regexp -line {^STRICT: \(e\) item pex_loops: not listed .* failed} $out]} $out
}
test "unmet list: an item row naming no item of spec/items.tcl is refused" {
    assert {[catch {speccheck::unmet_keys $cases/unmet/unknown_item.tcl} e]} "unknown item accepted"
    assert {[string match "*unknown item 'nokit_port'*" $e]} $e
}
# The harness side: a planted-fault test that cannot show its fault. Not listed, it FAILS; listed
# (its item in spec/unmet.tcl), it is LISTED, neither passed nor failed. Run in a separate tclsh
# with its own outcomes file and list.
proc harness_case {unmet} {
    set d [file join $::root build tests harness_case]; file mkdir $d
    set pr [dict get [items::row fault_mssf_sw_x10] proof]
    set s [open $d/case.tcl w]
    puts $s [list source [file join $::root tests harness.tcl]]
    puts $s [list set ::th::outcomes $d/outcomes.tsv]
    puts $s [list set ::th::unmet_file $unmet]
    puts $s [list file delete -force $d/outcomes.tsv]
    puts $s [list test $pr {error "planted case: the design fails the spur row at every CI corner, so the fault cannot be caught"}]
    puts $s {puts "$::th::passed passed, $::th::failed failed, $::th::listed listed"}
    close $s
    exec tclsh $d/case.tcl 2>@1
}
test "harness: a fault test that cannot show its fault fails when its item is not listed, and is LISTED (not passed) when it is" {
    set out [harness_case $cases/unmet/empty.tcl]
    assert {[regexp -line {^0 passed, 1 failed, 0 listed$} $out]} $out
    set out [harness_case $cases/unmet/lists_fault.tcl]
    assert {[regexp -line {^0 passed, 0 failed, 1 listed$} $out]} $out
    assert {[regexp {listed .*item fault_mssf_sw_x10} $out]} $out
}
test "make release refuses while the list holds only an item row" {
    set rc [catch {exec tclsh $root/tcl/release.tcl $cases/unmet/lists_item.tcl 2>@1} out]
    assert {$rc == 1} $out
    assert {[regexp {release: refused} $out] && [regexp {gyrator_trap} $out]} $out
}
# Committed long-form data (tcl/longform.tcl): a line whose netlist changed since is stale, has no
# value, and fails the strict check unless listed.
test "long form: a committed line whose netlist's sha256 no longer matches is stale (no value) and fails the strict check unless listed" {
    source [file join $root tcl longform.tcl]
    set ld [file join $root tests cases longform stale]
    set m [lindex [longform::load $ld] 0]
    assert {[dict get $m value] eq "" && [string match "stale: blocks/vco_csr3/vco_csr3.spice changed since the long form of 2026-01-01*" [dict get $m note]]} $m
    set req [concat $::req_all {{tuning vco tt_27_1.80}}]
    set rc [catch {exec tclsh $::root/tcl/speccheck.tcl -results $cases/speccheck/conforming -required $req -unmet $cases/unmet/empty.tcl -quiet 1 -long $ld -outcomes none 2>@1} out]
    assert {$rc == 1 && [regexp -line {^STRICT: \(a\) tuning vco tt_27_1.80: no value: stale} $out]} $out
    # and a fresh copy of the same file (the netlist's real checksum) is judged on its value
    set fresh [file join $root build tests longfresh]; file delete -force $fresh; file mkdir $fresh
    set c [open [file join $ld vco_case.tsv]]; set t [read $c]; close $c
    regsub {sha256 0+} $t "sha256 [longform::sha [file join $root blocks vco_csr3 vco_csr3.spice]]" t
    set f [open $fresh/vco_case.tsv w]; puts -nonewline $f $t; close $f
    set m [lindex [longform::load $fresh] 0]
    assert {[dict get $m value] == 20.5 && [string match "long form *" [dict get $m src]]} $m
}
