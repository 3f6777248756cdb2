#!/usr/bin/env tclsh
# Test runner: sources tests/test_*.tcl (or the files named on the command line)
# and ends with "N passed, N failed". No test executed is a harness failure.
set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
set files [expr {[llength $argv] ? $argv : [lsort [glob -directory $here test_*.tcl]]}]
foreach f $files {
    puts "== [file tail $f]"
    if {[catch {uplevel #0 [list source $f]} msg]} {
        incr ::th::failed; lappend ::th::failures "[file tail $f] (load)"
        puts "  FAIL loading [file tail $f]: $msg"
    }
}
if {$::th::failures ne ""} { puts "failed: [join $::th::failures {, }]" }
puts "$::th::passed passed, $::th::failed failed"
if {$::th::passed + $::th::failed == 0} { puts "harness error: no test executed"; exit 2 }
exit [expr {$::th::failed ? 1 : 0}]
