# Minimal test harness: every tests/test_*.tcl file is sourced by tests/run.tcl.
# A test is `test name body`; the body fails by raising an error (use `assert`).
# Every outcome is appended to build/tests/outcomes.tsv (name, PASS|FAIL|LISTED, message): the strict
# check reads it to see which item of spec/items.tcl has its proof. A test that is the proof of an
# item listed in spec/unmet.tcl and fails is LISTED: printed with the item, counted neither passed
# nor failed (the list says why); not listed, it fails like any test.
namespace eval ::th {
    variable passed 0 failed 0 listed 0 failures {}
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable outcomes [file join $root build tests outcomes.tsv]
    variable unmet_file [file join $root spec unmet.tcl]
    variable items_file [file join $root spec items.tcl]
}
# the item a test proves, if that item is listed unmet: {item reason}, else ""
proc ::th::listed_item {name} {
    if {![file exists $::th::items_file]} { return "" }
    namespace eval ::items {}
    if {[info commands ::items::of_proof] eq ""} { uplevel #0 [list source $::th::items_file] }
    set item [::items::of_proof $name]
    if {$item eq ""} { return "" }
    namespace eval ::unmet { variable rows {} }
    uplevel #0 [list source $::th::unmet_file]
    foreach r $::unmet::rows { if {[dict exists $r item] && [dict get $r item] eq $item} { return [list $item [dict get $r reason]] } }
    return ""
}
proc ::th::outcome {name verdict msg} {
    file mkdir [file dirname $::th::outcomes]
    set f [open $::th::outcomes a]
    puts $f [join [list [string map {\t " " \n " "} $name] $verdict [string map {\t " " \n " "} $msg]] \t]
    close $f
}
proc test {name body} {
    puts -nonewline "  $name ... "; flush stdout
    set t0 [clock milliseconds]
    if {[catch {uplevel #0 $body} msg]} {
        set li [::th::listed_item $name]
        if {$li ne ""} {
            incr ::th::listed
            puts "listed ([expr {([clock milliseconds]-$t0)/1000.0}] s): item [lindex $li 0] of spec/unmet.tcl\n      $msg"
            ::th::outcome $name LISTED $msg
            return
        }
        incr ::th::failed; lappend ::th::failures $name
        puts "FAIL ([expr {([clock milliseconds]-$t0)/1000.0}] s)\n      $msg"
        ::th::outcome $name FAIL $msg
    } else {
        incr ::th::passed
        puts "ok ([expr {([clock milliseconds]-$t0)/1000.0}] s)"
        ::th::outcome $name PASS ""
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
