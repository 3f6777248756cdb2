#!/usr/bin/env tclsh
# Test runner: sources tests/test_*.tcl (or the files named on the command line)
# and ends with "N passed, N failed". No test executed is a harness failure.
#
# Simulations first, all at once: before the tests run, the runner sources the same test files
# in plan mode (a separate tclsh, tests/run.tcl -plan FILE): every bench::run there records the
# simulations it would start and stops. The runner starts all of them together, JOBS wide,
# longest first, and repeats until no test asks for a simulation that has not run (a bench whose
# decks need an earlier result, e.g. the loops need the VCO's band, appears one pass later).
# The tests then run as usual and read those results (bench::run finds each deck's result by its
# stamp: same deck text, same included netlists). NOPLAN=1 skips this (tests run their own sims).
set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
set plan ""
if {[lindex $argv 0] eq "-plan"} { set plan [lindex $argv 1]; set argv [lrange $argv 2 end] }
set files [expr {[llength $argv] ? $argv : [lsort [glob -directory $here test_*.tcl]]}]

if {$plan ne ""} {
    # plan mode: run the tests quietly, collect the simulations they would start
    source [file join $here .. tcl bench.tcl]
    set bench::planning 1
    # a test file may set ::plan_only to a pattern: only its tests matching it run while planning
    # (the others have no simulation, e.g. DRC/LVS, and would only cost planning time)
    proc test {name body} {
        if {[info exists ::plan_only] && ![string match $::plan_only $name]} return
        catch {uplevel #0 $body}
    }
    foreach f $files { catch {uplevel #0 [list source $f]} }
    set seen {}; set out {}
    foreach j $bench::planned { if {![dict exists $seen [dict get $j deck]]} { dict set seen [dict get $j deck] 1; lappend out $j } }
    set ch [open $plan w]; puts $ch [list set planned $out]; close $ch
    exit 0
}

if {![info exists env(NOPLAN)] || !$env(NOPLAN)} {
    source [file join $here .. tcl bench.tcl]
    # simulated time of a deck: the sum of its transient stop times (loop decks with the divider weigh 3x)
    proc simweight {j} {
        set t [bench::_slurp [dict get $j deck]]; set w 0.0
        foreach {m stop} [regexp -all -inline -line -nocase {^\s*\.?tran\s+\S+\s+(\S+)} $t] {
            set v [string map -nocase {u e-6 n e-9 p e-12} $stop]
            if {[string is double -strict $v]} { set w [expr {$w + $v}] }
        }
        if {[regexp -nocase {div48} $t]} { set w [expr {3*$w}] }
        return $w
    }
    set pf [file join [file dirname $here] build tests plan.tcl]
    file mkdir [file dirname $pf]
    set t0 [clock seconds]
    for {set pass 1} {$pass <= 8} {incr pass} {
        file delete -force $pf
        set tp [clock seconds]
        if {[catch {exec tclsh [info script] -plan $pf {*}$files 2>@1} msg]} { puts "plan pass $pass: $msg" }
        puts "== plan pass $pass: [expr {[clock seconds]-$tp}] s"
        if {![file exists $pf]} { puts "plan pass $pass wrote no plan: the tests will run their own simulations"; break }
        set planned {}; source $pf
        if {![llength $planned]} break
        set planned [lsort -decreasing -command {apply {{a b} {expr {[simweight $a] < [simweight $b] ? -1 : ([simweight $a] > [simweight $b] ? 1 : 0)}}}} $planned]
        puts "== simulations, pass $pass: [llength $planned] decks, [bench::ncores] at a time"
        bench::run $planned
    }
    puts "== simulations done in [expr {[clock seconds]-$t0}] s; the tests read their results"
}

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
