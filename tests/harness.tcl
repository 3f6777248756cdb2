# Minimal test harness: every tests/test_*.tcl file is sourced by tests/run.tcl.
# A test is `test name body`; the body fails by raising an error (use `assert`).
namespace eval ::th { variable passed 0 failed 0 failures {} }
proc test {name body} {
    puts -nonewline "  $name ... "; flush stdout
    set t0 [clock milliseconds]
    if {[catch {uplevel #0 $body} msg]} {
        incr ::th::failed; lappend ::th::failures $name
        puts "FAIL ([expr {([clock milliseconds]-$t0)/1000.0}] s)\n      $msg"
    } else {
        incr ::th::passed
        puts "ok ([expr {([clock milliseconds]-$t0)/1000.0}] s)"
    }
}
proc assert {cond {msg ""}} {
    if {![uplevel 1 [list expr $cond]]} {
        error "assertion failed: $cond $msg"
    }
}
# assert |a-b| <= tol (absolute)
proc assert_near {a b tol {msg ""}} {
    if {abs($a-$b) > $tol} { error "expected $b +- $tol, got $a $msg" }
}
# verdicts of one spec row over one results file (build/results/<tag>.rows.tsv), by corner:
# dict corner -> {PASS|FAIL measured}. Needs tcl/bench.tcl and tcl/speccheck.tcl sourced and ::root set.
proc row_verdicts {tag row} {
    set dir [file join $::root build tests rows_$tag]
    file delete -force $dir; file mkdir $dir
    file copy -force [bench::rowsfile $tag] $dir
    set v {}
    foreach l [dict get [speccheck::check $dir {}] lines] {
        if {[lindex $l 0] eq $row} { dict set v [lindex $l 2] [list [lindex $l 7] [lindex $l 5]] }
    }
    return $v
}
