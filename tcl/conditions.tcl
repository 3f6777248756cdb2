# What the benches apply, held against the spec's own values (issue 18): every measured figure
# (build/results and the committed long-form data) carries the conditions its deck applied
# (bench::conds: lib, temp, vdd, deck, record, seeds). A figure fails this check when
#   - its corner is not a corner of spec/corners.tcl (a sign-off PVT point or a fixed MC seed),
#   - the process section, temperature or supply it records (or its deck applies) is not its corner's,
#   - its supply lies outside the supply row's window (the supply is a condition, not a measurement),
#   - it is judged as a row (not a screen) from a shorter record or fewer seeds than the row's `at`.
#   tclsh tcl/conditions.tcl ?-results DIR? ?-long DIR?   -> prints violations, exit 1 if any
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl speccheck.tcl]
source [file join $root tcl bench.tcl]
namespace eval conditions { variable root $root }

proc conditions::parse_conds {s} {
    set d {}
    foreach tok $s { if {[regexp {^([a-z_]+)=(.*)$} $tok -> k v]} { dict set d $k $v } }
    return $d
}
proc conditions::spec_corner {corner} {
    if {$corner in [corners::signoff]} { return 1 }
    if {[regexp {^mc([0-9]+)_27_1\.80$} $corner -> s] && $s in $corners::mc_seeds_full} { return 1 }
    return 0
}
proc conditions::same {a b} { expr {[string is double -strict $a] && [string is double -strict $b] ? abs($a-$b) < 1e-9 : $a eq $b} }
# Violations of one measurement dict (row dut corner value note conds src).
proc conditions::check_one {m} {
    variable root
    set row [dict get $m row]; set c [dict get $m corner]
    set id [expr {$row in [spec::ids] ? $row : [spec::screen_of $row]}]
    set where "$row [dict get $m dut] $c ([dict get $m src])"
    if {$id eq ""} { return [list "$where: unknown row"] }
    if {$c in {est layout}} {
        if {$id ne "area"} { return [list "$where: corner $c is for the area row only"] }
        return {}
    }
    set v {}
    if {![spec_corner $c]} { return [list "$where: corner $c is not a corner of spec/corners.tcl"] }
    set want [corners::parse $c]
    set cd [parse_conds [dict get $m conds]]
    foreach k {lib temp vdd} {
        if {![dict exists $cd $k] || [dict get $cd $k] eq ""} { lappend v "$where: no $k recorded in its conditions"; continue }
        if {![same [dict get $cd $k] [dict get $want $k]]} { lappend v "$where: applied $k=[dict get $cd $k], its corner says [dict get $want $k]" }
    }
    # the deck itself (when this tree has it) must apply what the line says
    if {[dict exists $cd deck]} {
        set dk [file join $root [dict get $cd deck]]
        if {[file exists $dk]} {
            set ap [bench::applied $dk]
            foreach k {lib temp vdd} {
                if {![same [dict get $ap $k] [dict get $want $k]]} { lappend v "$where: deck [dict get $cd deck] applies $k=[dict get $ap $k], its corner says [dict get $want $k]" }
            }
        }
    }
    # the supply is a condition: inside the supply row's window
    if {[dict exists $cd vdd] && [string is double -strict [dict get $cd vdd]] && [spec::margin supply [dict get $cd vdd]] < -1e-9} {
        lappend v "$where: supply [dict get $cd vdd] V outside the supply row [spec::fmt_limit [spec::row supply] limit] V"
    }
    # judged as the row: the row's record and seeds
    if {$row eq $id} {
        set a [spec::at $id]
        if {[dict get $a record] > 0} {
            if {![dict exists $cd record]} { lappend v "$where: no record length recorded (the row needs >= [dict get $a record] s)" } elseif {[dict get $cd record] < [dict get $a record]*(1-1e-6)} {
                lappend v "$where: judged as row $id from a [dict get $cd record] s record; the row needs >= [dict get $a record] s (record it as the screen [spec::judged_id $id [dict get $cd record]])"
            }
        }
        if {[dict get $a seeds] > 1} {
            if {![dict exists $cd seeds] || [dict get $cd seeds] < [dict get $a seeds]} {
                lappend v "$where: judged as row $id from [expr {[dict exists $cd seeds] ? [dict get $cd seeds] : "an unstated number of"}] seed(s); the row takes the worst of [dict get $a seeds]"
            }
        }
    }
    return $v
}
# Every measurement of a results folder (and of committed long-form data when longdir is given).
proc conditions::check {dir {longdir ""}} {
    set v {}; set n 0
    foreach m [speccheck::load $dir $longdir] {
        if {[string match *+* [dict get $m dut]]} continue
        incr n
        lappend v {*}[check_one $m]
    }
    return [dict create checked $n violations $v]
}
# The corner set itself: the supply corners span the supply row's window with the nominal inside.
proc conditions::check_corners {} {
    set v {}
    lassign [dict get [spec::row supply] limit] lo hi
    set s [lsort -real $corners::supplies]
    if {![same [lindex $s 0] $lo] || ![same [lindex $s end] $hi]} { lappend v "corners: supplies $s do not span the supply row $lo..$hi V" }
    if {$corners::vnom < $lo || $corners::vnom > $hi} { lappend v "corners: nominal $corners::vnom V outside the supply row" }
    foreach c [corners::ci] { if {$c ni [corners::signoff]} { lappend v "corners: CI corner $c is not a sign-off corner" } }
    set mc [dict get [spec::at tuning] mc]
    if {[llength $corners::mc_seeds_full] < $mc} { lappend v "corners: [llength $corners::mc_seeds_full] Monte Carlo seeds, the tuning row needs $mc" }
    return $v
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set opt [dict create -results [file join $root build results] -long [file join $root reports long]]
    foreach {k v} $argv { dict set opt $k $v }
    set r [conditions::check [dict get $opt -results] [dict get $opt -long]]
    set v [concat [conditions::check_corners] [dict get $r violations]]
    foreach x $v { puts "CONDITIONS: $x" }
    puts "conditions: [dict get $r checked] figures checked, [llength $v] violations"
    exit [expr {[llength $v] ? 1 : 0}]
}
