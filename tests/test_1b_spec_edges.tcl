# Just-past cases of the spec gates (issue 21 item 1): for every row, a figure one resolution step
# (spec/spec.tcl res) past its limit must FAIL and one at the limit and one step inside must PASS,
# on both sides of the supply window; the same for the conditions every bench is held to (the supply
# a deck applies, the supply corners spanning the window, the record and seeds a row is judged from).
# The sets are derived from spec/spec.tcl here (build/tests/edges/), so they follow the table; the
# far cases (tests/cases/speccheck/violate_*) stay in tests/test_1_spec.tcl.
if {[info exists ::bench::planning] && $::bench::planning} { return }
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl speccheck.tcl]
source [file join $root tcl conditions.tcl]

namespace eval edges { variable dir [file join $::root build tests edges] }
# {value expected-verdict where} for one row: one step past each bound, at it, one step inside
proc edges::cases {id} {
    set r [spec::row $id]; set res [dict get $r res]; set lim [dict get $r limit]
    switch -- [dict get $r op] {
        >= { return [list [list [expr {$lim-$res}] FAIL "one step below"] [list $lim PASS "at the limit"] [list [expr {$lim+$res}] PASS "one step inside"]] }
        <= { return [list [list [expr {$lim+$res}] FAIL "one step above"] [list $lim PASS "at the limit"] [list [expr {$lim-$res}] PASS "one step inside"]] }
        in {
            lassign $lim lo hi
            return [list [list [expr {$lo-$res}] FAIL "one step below the low side"] [list $lo PASS "at the low side"] [list [expr {$lo+$res}] PASS "one step inside the low side"] \
                         [list [expr {$hi-$res}] PASS "one step inside the high side"] [list $hi PASS "at the high side"] [list [expr {$hi+$res}] FAIL "one step above the high side"]]
        }
    }
}
# a results folder holding the conforming set with row `id` replaced by `value` (rounded to the row's
# resolution as a bench would print it); returns the verdict the spec check CLI gives that line
proc edges::verdict {id value} {
    variable dir
    set res [dict get [spec::row $id] res]
    set digits [expr {max(0, -int(floor(log10($res))))}]
    set v [format %.${digits}f $value]
    set d [file join $dir ${id}_$v]; file delete -force $d; file mkdir $d
    set src [file join $::root tests cases speccheck conforming set.rows.tsv]
    set in [open $src]; set out [open [file join $d set.rows.tsv] w]
    set n 0
    foreach l [split [string trimright [read $in]] \n] {
        set fl [split $l \t]
        if {[lindex $fl 0] eq $id} { lset fl 3 $v; lset fl 4 "just-past case: $v"; incr n }
        puts $out [join $fl \t]
    }
    close $in; close $out
    if {$n != 1} { error "edges: the conforming set has $n lines of row $id" }
    set rc [catch {exec tclsh $::root/tcl/speccheck.tcl -results $d -required {} -long "" -outcomes none 2>@1} out]
    foreach l [dict get [speccheck::check $d {}] lines] { if {[lindex $l 0] eq $id} { return [list $v [lindex $l 7] $rc] } }
    return [list $v "(no line)" $rc]
}

foreach id [spec::ids] {
    test "spec edges: row '$id' fails one resolution step past its limit and passes at it and one step inside (every side)" [string map [list @ID@ $id] {
        set msg {}
        foreach c [edges::cases @ID@] {
            lassign $c value want where
            lassign [edges::verdict @ID@ $value] v got rc
            lappend msg "$v $got"
            assert {$got eq $want} "row @ID@ at $v ($where): verdict $got, expected $want"
            # the CLI's exit code follows the verdict (the conforming rest of the set passes)
            assert {($rc != 0) == ($want eq "FAIL")} "row @ID@ at $v ($where): spec check exit [expr {$rc ? 1 : 0}]"
        }
        puts -nonewline "([spec::fmt_limit [spec::row @ID@] limit] [dict get [spec::row @ID@] unit], step [dict get [spec::row @ID@] res]: [join $msg {; }]) "
    }]
}

# The supply is a condition: the supply a figure's deck applied lies in the window (tcl/conditions.tcl).
# A figure at a low-supply corner whose record says it applied one step less, and one at a high-supply
# corner one step more, each fail on the supply window; at the window's ends they pass.
test "spec edges: the supply a bench applied fails one step outside the window (each side) and passes at its ends" {
    set res [dict get [spec::row supply] res]
    lassign [dict get [spec::row supply] limit] lo hi
    foreach {corner vdd want} [list tt_27_1.71 [expr {$lo-$res}] 1 tt_27_1.71 $lo 0 tt_27_1.89 $hi 0 tt_27_1.89 [expr {$hi+$res}] 1] {
        set vdd [format %.2f $vdd]
        set m [dict create row power dut loop_a corner $corner value 1.0 note "just-past case" src case conds "lib=tt temp=27 vdd=$vdd"]
        set v [conditions::check_one $m]
        set hit [expr {[lsearch -glob $v "*supply $vdd V outside the supply row*"] >= 0}]
        assert {$hit == $want} "vdd $vdd at $corner: [expr {$want ? "not caught" : "caught"}] ($v)"
    }
}
test "spec edges: supply corners one step inside either end of the window do not span it; one step outside either end fails; the spec's own set passes" {
    set res [dict get [spec::row supply] res]
    lassign [dict get [spec::row supply] limit] lo hi
    set keep $corners::supplies
    try {
        foreach {set want} [list [list [expr {$lo+$res}] 1.80 $hi] 1 [list $lo 1.80 [expr {$hi-$res}]] 1 \
                                 [list [expr {$lo-$res}] 1.80 $hi] 1 [list $lo 1.80 [expr {$hi+$res}]] 1 $keep 0] {
            set corners::supplies [lmap x $set {format %.2f $x}]
            set v [conditions::check_corners]
            set hit [expr {[lsearch -glob $v "*do not span the supply row*"] >= 0}]
            assert {$hit == $want} "supplies $corners::supplies: [expr {$want ? "not caught" : "caught"}] ($v)"
        }
    } finally { set corners::supplies $keep }
}
# A row is judged only from its own record and seeds (spec/spec.tcl at): one step short is a screen.
test "spec edges: a lock or jitter figure from a record one 10 ns step short of 2 us, or from one seed fewer than three, is a screen; at the row's conditions it is the row" {
    set rec [dict get [spec::at lock] record]
    assert {[spec::judged_id lock [expr {$rec - 10e-9}]] eq "lock_1.99us"} [spec::judged_id lock [expr {$rec - 10e-9}]]
    assert {[spec::judged_id lock $rec] eq "lock"}
    set n [dict get [spec::at jitter] seeds]
    assert {[spec::judged_id jitter [dict get [spec::at jitter] record] [expr {$n-1}]] eq "jitter_[expr {$n-1}]seed"}
    assert {[spec::judged_id jitter [dict get [spec::at jitter] record] $n] eq "jitter"}
    # and the conditions check refuses a row judged from one step short
    set m [dict create row jitter dut loop_a corner tt_27_1.80 value 1.0 note case src case \
               conds "lib=tt temp=27 vdd=1.80 record=[expr {$rec - 10e-9}] seeds=$n"]
    assert {[lsearch -glob [conditions::check_one $m] "*judged as row jitter from a*record*"] >= 0} [conditions::check_one $m]
    dict set m conds "lib=tt temp=27 vdd=1.80 record=$rec seeds=[expr {$n-1}]"
    assert {[lsearch -glob [conditions::check_one $m] "*judged as row jitter from [expr {$n-1}] seed*"] >= 0} [conditions::check_one $m]
    dict set m conds "lib=tt temp=27 vdd=1.80 record=$rec seeds=$n"
    assert {![llength [conditions::check_one $m]]} [conditions::check_one $m]
}
# The cross-check library's own gate (tcl/xcheck.tcl): a figure just inside its tolerance agrees, just
# outside disagrees; a tolerance wide enough to pass x2 is refused.
source [file join $root tcl xcheck.tcl]
test "xcheck: agreement just inside the tolerance passes, just outside fails; a tolerance that would pass x2, /2 or a named alternative is refused" {
    set xcheck::dir [file join $::root build tests xcheck]
    set r [xcheck::check t_in "case" 1.0195 1.0 rel 0.02]
    assert {[dict get $r pass] && ![llength [dict get $r missed]]} $r
    set r [xcheck::check t_out "case" 1.0205 1.0 rel 0.02]
    assert {![dict get $r pass]} $r
    assert {[catch {xcheck::assert_ok $r}]} "a disagreement passed assert_ok"
    set r [xcheck::check t_db "case" -45.4 -45.0 db 0.5]
    assert {[dict get $r pass] && "x2 (+6.02 dB)" in [dict get $r caught]} $r
    set r [xcheck::check t_db2 "case" -45.6 -45.0 db 0.5]
    assert {![dict get $r pass]} $r
    set r [xcheck::check t_wide "case" 1.0 1.0 rel 1.5]
    assert {[llength [dict get $r missed]] && [catch {xcheck::assert_ok $r} e] && [string match "*would pass*" $e]} $r
    set r [xcheck::check t_alt "case" 10.0 10.1 abs 0.3 -alts {"min for max" 10.2}]
    assert {[catch {xcheck::assert_ok $r} e] && [string match "*min for max*" $e]} "an alternative inside the tolerance was not refused"
    set xcheck::dir [file join $::root build xcheck]
}
