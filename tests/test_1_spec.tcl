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
    set rc [catch {exec tclsh $::root/tcl/speccheck.tcl -results $dir -required $req -long "" -outcomes none 2>@1} out opts]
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
    foreach r $spec::rows { foreach k {id quantity unit res op brief limit reason release cond} { assert {[dict exists $r $k]} "row [dict get $r id] lacks $k" } }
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
test "required list: each row's figures are required over its own conditions (spec at), at least the CI corners; the release-1 estimates stay; supply is a condition" {
    foreach e {{area loop_a est} {area loop_b est} {area loop_c est}} { assert {$e in $spec::required} "missing $e" }
    foreach {row dut} {tuning vco lock loop_a spur loop_a power loop_a bw loop_a jitter loop_a lock loop_c bw loop_c} {
        set cs {}
        foreach e $spec::required { if {[lindex $e 0] eq $row && [lindex $e 1] eq $dut} { lappend cs {*}[speccheck::expand [lindex $e 2]] } }
        foreach c [corners::ci] { assert {$c in $cs} "$row $dut not required at $c" }
        assert {[llength $cs] >= [llength [speccheck::expand [dict get [spec::at $row] corners]]]} "$row $dut: fewer corners than the row's at"
    }
    assert {[llength [lsearch -all -inline -index 0 $spec::required tuning]] == 2} "tuning: sign-off corners and the Monte Carlo"
    assert {[llength [speccheck::expand mc30]] == 30}
    assert {[spec::is_condition supply] && [lsearch -index 0 $spec::required supply] < 0} "supply must be a condition, not a required measurement"
}
test "screens: a figure from a shorter record or fewer seeds than its row is named as a screen, never the row" {
    assert {[spec::judged_id jitter 0.4e-6 1] eq "jitter_0.4us"}
    assert {[spec::judged_id jitter 2e-6 1] eq "jitter_1seed"}
    assert {[spec::judged_id jitter 2e-6 3] eq "jitter"}
    assert {[spec::judged_id lock 1.0e-6] eq "lock_1us" && [spec::judged_id lock 2.0e-6] eq "lock"}
    assert {[spec::screen_of jitter_0.4us] eq "jitter" && [spec::screen_of nokit_1us] eq ""}
    # a screen is printed beside its row, not judged as it: a failing screen adds no failing line
    set d [file join $root build tests screen]; file delete -force $d; file mkdir $d
    file copy -force $cases/conforming/set.rows.tsv $d
    set f [open $d/screen.rows.tsv w]; puts $f "jitter_0.4us\tloop_a\ttt_27_1.80\t9.5\tscreen case"; close $f
    set res [speccheck::check $d $req_all]
    assert {[dict get $res nfail] == 0} "a screen counted as a failing row"
    assert {[lsearch -index 0 -inline [dict get $res lines] jitter_0.4us] ne ""}
    assert {[lindex [lsearch -index 0 -inline [dict get $res lines] jitter_0.4us] 7] eq "screen FAIL"}
}
test "ranking: a loop failing a row ranks below a larger loop that passes" {
    exec tclsh $root/tcl/ranking.tcl $root/build/tests/ranking.md $root/tests/cases/ranking {}
    set f [open $root/build/tests/ranking.md]; set t [read $f]; close $f
    assert {[regexp -line {^\| 1 \| loop_a \|.*\| 0.02 \| layout \| passes \|} $t]} $t
    assert {[regexp -line {^\| 3 \| loop_c \|.*\| FAILS \| spur@tt_27_1.80 \|} $t]} $t
}
# What the benches apply against the spec (tcl/conditions.tcl): corner, process section, temperature,
# supply, record length and seeds of every figure, from its conditions field and its deck.
source [file join $root tcl conditions.tcl]
test "conditions: a figure taken in its row's conditions passes; planted: a deck at 25 C for a 27 C corner, the jitter row from a 0.4 us record, a supply of no spec corner each fail" {
    set cc [file join $root tests cases conditions]
    set r [conditions::check $cc/good]
    assert {[dict get $r checked] == 4 && ![llength [dict get $r violations]]} [dict get $r violations]
    set v [dict get [conditions::check $cc/wrong_temp] violations]
    assert {[llength $v] == 1 && [string match "*deck tests/cases/conditions/decks/tt_25_1.80.sp applies temp=25, its corner says 27*" [lindex $v 0]]} $v
    set v [dict get [conditions::check $cc/short_record] violations]
    assert {[llength $v] == 1 && [string match "*judged as row jitter from a 4e-07 s record; the row needs >= 2e-6 s*jitter_0.4us*" [lindex $v 0]]} $v
    set v [dict get [conditions::check $cc/off_corner] violations]
    assert {[llength $v] == 1 && [string match "*corner tt_27_1.85 is not a corner of spec/corners.tcl*" [lindex $v 0]]} $v
    assert {![llength [conditions::check_corners]]} [conditions::check_corners]
}
test "conditions: a supply corner set that does not span the supply row fails (planted: 1.75 V as the low corner)" {
    set keep $corners::supplies
    set corners::supplies {1.75 1.80 1.89}
    set v [conditions::check_corners]
    set corners::supplies $keep
    assert {[lsearch -glob $v "*supplies 1.75 1.80 1.89 do not span the supply row 1.71..1.89*"] >= 0} $v
}
# The wall-clock limit of bench::run is a backstop, never a verdict: a run that hits it stops the bench
# with an error naming the deck and leaves no result (no .done: it is not cached as the deck's result).
# Not a "bench library" test: the suite's planning pass would run the deck to the end first.
test "backstop: a deck that outlasts bench::run's wall-clock limit stops the bench with an error naming it, not a FAIL row" {
    # never planned: the suite's planning pass would run it to the end
    if {$::bench::planning} return
    set f [open $root/build/tests/backstop.sp w]
    puts $f "* backstop case: an RC driven at 1 GHz for 20 us at 1 ps steps (longer than the 1 s limit given below)\nV1 a 0 sin(0 1 1G)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 1p 20u\necho \"x 1\" > @MEAS@\n.endc\n.end"
    close $f
    set d [bench::deck $root/build/tests/backstop.sp $root/build/tests/backstop/run.sp tt_27_1.80]
    file delete -force [file rootname $d].done
    set rc [catch {bench::run [list [dict create name b bench backstop corner tt_27_1.80 deck $d keys x]] -quiet 1 -timeout 1} e]
    assert {$rc == 1} "no error: $e"
    assert {[string match "*stopped by the wall-clock backstop (1 s*not a design verdict*backstop @ tt_27_1.80*" $e]} $e
    assert {![file exists [file rootname $d].done]} "a backstop hit was cached as the deck's result"
}
unset -nocomplain ::plan_only
