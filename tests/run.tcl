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
    # a deck's weight, to start the longest first: simulated time (the sum of its transient stop
    # times) x the devices it evaluates each step, from the netlists it includes: a transistor counts
    # 1, any other element 0.03 (measured: the RC-extracted VCO, 22 transistors and ~1300 R/C, runs
    # its tuning deck 3x as long as the 22-transistor schematic; the divider's 103 transistors make a
    # loop deck several times a VCO deck)
    proc simweight {j} {
        set t [bench::_slurp [dict get $j deck]]; set w 0.0
        foreach {m stop} [regexp -all -inline -line -nocase {^\s*\.?tran\s+\S+\s+(\S+)} $t] {
            set v [string map -nocase {u e-6 n e-9 p e-12} $stop]
            if {[string is double -strict $v]} { set w [expr {$w + $v}] }
        }
        set n 1.0
        foreach {m inc} [regexp -all -inline -line -nocase {^\.include\s+(\S+)} $t] {
            if {[file pathtype $inc] ne "absolute"} { set inc [file join [file dirname [dict get $j deck]] $inc] }
            if {![info exists ::incweight($inc)]} {
                set mos 0; set other 0
                foreach line [split [bench::_slurp $inc] \n] {
                    if {[regexp -nocase {^[xm]\S*\s.*\m(sky130_fd_pr__[np]fet\S*)} $line]} { incr mos } elseif {[regexp {^[A-Za-z]} $line]} { incr other }
                }
                set ::incweight($inc) [expr {$mos + 0.03*$other}]
            }
            set n [expr {$n + $::incweight($inc)}]
        }
        return [expr {$w*$n}]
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
        set planned [lmap p [lsort -decreasing -real -index 0 [lmap j $planned {list [simweight $j] $j}]] {lindex $p 1}]
        puts "== simulations, pass $pass: [llength $planned] decks, [bench::ncores] at a time"
        bench::run $planned
    }
    puts "== simulations done in [expr {[clock seconds]-$t0}] s; the tests read their results"
}

# this run's outcomes only (the strict check reads them)
file delete -force $::th::outcomes
foreach f $files {
    puts "== [file tail $f]"
    if {[catch {uplevel #0 [list source $f]} msg]} {
        incr ::th::failed; lappend ::th::failures "[file tail $f] (load)"
        puts "  FAIL loading [file tail $f]: $msg"
    }
}
if {$::th::failures ne ""} { puts "failed: [join $::th::failures {, }]" }
if {$::th::listed} { puts "listed: $::th::listed proof tests of items in spec/unmet.tcl failed as the list says (neither passed nor failed)" }
puts "$::th::passed passed, $::th::failed failed"
if {$::th::passed + $::th::failed + $::th::listed == 0} { puts "harness error: no test executed"; exit 2 }
exit [expr {$::th::failed ? 1 : 0}]
