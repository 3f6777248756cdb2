# The one list of unmet figures and the strict check CI runs over it (issue 13): the checks
# themselves, on test cases (the design's own strict check is tests/test_9_check.tcl, last).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl speccheck.tcl]
set cases [file join $root tests cases]
set req_all {}
foreach id [spec::ids] { lappend req_all [list $id loop_a [expr {$id eq "area" ? "est" : "tt_27_1.80"}]] }
proc strict_run {dir unmet} {
    set rc [catch {exec tclsh $::root/tcl/speccheck.tcl -results $dir -required $::req_all -unmet $unmet -quiet 1 2>@1} out]
    return [list $rc $out]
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
