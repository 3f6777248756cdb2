# Spec table, spec check and bench library tests (issue 2).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl speccheck.tcl]
source [file join $root tcl bench.tcl]
set cases [file join $root tests cases speccheck]
# while planning, only the bench-library tests run (they start the suite's only simulations here)
set ::plan_only "bench library*"
# the requirement used by these cases: every row for loop_a at typical (area: estimate)
set req_all {}
foreach id [spec::ids] { lappend req_all [list $id loop_a [expr {$id eq "area" ? "est" : "tt_27_1.80"}]] }

# Run the check as the Makefile does (a separate tclsh), return {exitcode output}.
proc run_check {dir req} {
    set rc [catch {exec tclsh $::root/tcl/speccheck.tcl -results $dir -required $req 2>@1} out opts]
    if {$rc} { set code [lindex [dict get $opts -errorcode] 2] } else { set code 0 }
    return [list $code $out]
}
# the verdict of one row for loop_a in a checked set
proc verdict_of {dir req row} {
    foreach l [dict get [speccheck::check $dir $req] lines] {
        if {[lindex $l 0] eq $row && [lindex $l 1] eq "loop_a"} { return [lindex $l 7] }
    }
    return "(no line)"
}

test "spec table has the 8 rows of the brief, each with brief figure and limit" {
    assert {[llength $spec::rows] == 8}
    foreach id {supply tuning bw spur lock jitter power area} { spec::row $id }
    foreach r $spec::rows { foreach k {id quantity unit op brief limit reason release cond} { assert {[dict exists $r $k]} "row [dict get $r id] lacks $k" } }
}
test "make spec prints 8 rows with the brief's figure" {
    set out [exec tclsh $root/spec/print.tcl]
    assert {[string match "*8 rows*" $out]}
    assert {[regexp -line {^spur\s+dBc\s+<= -40\s+<= -} $out]}
}
test "spec check passes a conforming results set" {
    lassign [run_check $cases/conforming $req_all] code out
    assert {$code == 0} "exit $code: $out"
    assert {[regexp {8 lines, 0 failing} $out]} $out
}
foreach id [spec::ids] {
    test "spec check fails a set violating row '$id' (and only that row)" [string map [list @ID@ $id] {
        lassign [run_check $cases/violate_@ID@ $req_all] code out
        assert {$code == 1} "exit $code"
        assert {[verdict_of $cases/violate_@ID@ $req_all @ID@] eq "FAIL"}
        assert {[verdict_of $cases/conforming $req_all @ID@] eq "PASS"} "unviolated set must pass row @ID@"
        assert {[regexp {8 lines, 1 failing} $out]} "exactly one failing line expected: $out"
    }]
}
test "spec check fails a set with a missing measurement (NOT MEASURED jitter)" {
    lassign [run_check $cases/missing $req_all] code out
    assert {$code == 1}
    assert {[regexp -line {^\| jitter \| loop_a \| tt_27_1.80 .*NOT MEASURED.*FAIL} $out]} $out
}
test "a row with no requirement yet prints NOT MEASURED as pending, not pass" {
    set res [speccheck::check $cases/missing {}]
    set l [lsearch -inline -index 0 [dict get $res lines] jitter]
    assert {[lindex $l 5] eq "NOT MEASURED" && [string match pending* [lindex $l 7]]}
    assert {[dict get $res nfail] == 0}
}
test "spec check fails a result whose simulation failed (empty value), naming the cause" {
    lassign [run_check $cases/simfail $req_all] code out
    assert {$code == 1}
    assert {[regexp -line {^\| lock \| loop_a .*did not converge.*FAIL} $out]} $out
}
test "bench library: a non-converging deck is a FAIL naming bench, corner and cause" {
    set d [bench::deck $root/tests/cases/nonconverge.sp $root/build/tests/nonconverge/tt.sp tt_27_1.80]
    set r [bench::run [list [dict create name nc bench nonconverge corner tt_27_1.80 deck $d keys va]] -quiet 1]
    set r [dict get $r nc]
    assert {[dict get $r status] eq "FAIL"}
    assert {[string match "nonconverge @ tt_27_1.80: did not converge*" [dict get $r cause]]} [dict get $r cause]
}
test "bench library: a measure that returns nothing is a FAIL" {
    set f [open $root/build/tests/empty.sp w]
    puts $f "* empty-measure case\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nmeas dc x find v(a) at=5\necho \"x \$&x\" > @MEAS@\n.endc\n.end"
    close $f
    set d [bench::deck $root/build/tests/empty.sp $root/build/tests/empty/run.sp tt_27_1.80]
    set r [dict get [bench::run [list [dict create name e bench empty corner tt_27_1.80 deck $d keys x]] -quiet 1] e]
    assert {[dict get $r status] eq "FAIL" && [string match "*measure returned nothing: x*" [dict get $r cause]]} [dict get $r cause]
}
test "bench library: KLU on a transient deck; a noise deck keeps Sparse 1.3 and measures sqrt(kT/C) of an RC" {
    set d [bench::deck $root/benches/loops/tb_floor.sp $root/build/tests/solver/floor.sp tt_27_1.80 \
               [dict create vconet x vc0 0 bandsrc "" bandpins "" biasic "" wire "" tranopt "" tstep 10p tmax 10p tstop 1n nspur 1 wave w python p rmwave ""]]
    assert {[regexp -line {^\.option klu$} [bench::_slurp $d]]} "transient deck without .option klu"
    set d [bench::deck $root/tests/cases/noise_rc.sp $root/build/tests/solver/noise.sp tt_27_1.80]
    assert {![regexp -line {^\.option klu$} [bench::_slurp $d]]} "noise deck with .option klu"
    set r [dict get [bench::run [list [dict create name n bench noise_rc corner tt_27_1.80 deck $d keys vn]] -quiet 1] n]
    assert {[dict get $r status] eq "PASS"} [dict get $r cause]
    set kTC [expr {sqrt(1.380649e-23*300.15/1e-12)}]
    assert_near [dict get $r values vn] $kTC [expr {0.02*$kTC}] "RC output noise (V rms)"
}
test "corners: 45 sign-off PVT points and the CI set inside them" {
    assert {[llength [corners::signoff]] == 45}
    foreach c [corners::ci] { assert {$c in [corners::signoff]} }
    assert {[llength $corners::mc_seeds_full] == 30}
}
source [file join $root spec freeze.tcl]
test "spec table frozen at milestone 1: no limit, brief, op or reason changed, no row removed" {
    assert {[llength $spec::rows] >= [llength $spec::frozen]}
    foreach fr $spec::frozen {
        set id [lindex $fr 0]
        set r [spec::row $id]
        assert {[spec::frozen_part $r] eq $fr} "row $id changed after the freeze: [spec::frozen_part $r] vs $fr"
    }
}
test "every row carries its milestone-1 review" {
    foreach r $spec::rows { assert {[dict exists $r review] && [string match confirmed* [dict get $r review]] || [dict get $r reason] ne ""} "row [dict get $r id]" }
}
test "freeze check catches a changed limit (planted: spur limit -40 -> -30)" {
    set r [dict replace [spec::row spur] limit -30]
    assert {[spec::frozen_part $r] ne [lsearch -inline -index 0 $spec::frozen spur]}
    assert {[spec::frozen_part [spec::row spur]] eq [lsearch -inline -index 0 $spec::frozen spur]}
}
test "required-measurement list only grows (release 1 entries present)" {
    foreach e {{area loop_a est} {area loop_b est} {area loop_c est} {tuning vco ci} {supply vco ci} {lock loop_a ci} {spur loop_a ci} {power loop_a ci}} { assert {$e in $spec::required} "missing $e" }
}
test "ranking: a loop failing a row ranks below a larger loop that passes" {
    exec tclsh $root/tcl/ranking.tcl $root/build/tests/ranking.md $root/tests/cases/ranking {}
    set f [open $root/build/tests/ranking.md]; set t [read $f]; close $f
    assert {[regexp -line {^\| 1 \| loop_a \|.*\| 0.02 \| layout \| passes \|} $t]} $t
    assert {[regexp -line {^\| 3 \| loop_c \|.*\| FAILS \| spur@tt_27_1.80 \|} $t]} $t
}
unset -nocomplain ::plan_only
