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
