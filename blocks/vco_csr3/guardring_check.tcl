#!/usr/bin/env tclsh
# Guard-ring rule check of a block's GDS (rules in guardring_check.py, run by KLayout in batch:
# Magic has no hole/enclosure operation to prove a ring closed around every transistor).
#   tclsh blocks/vco_csr3/guardring_check.tcl ?GDS? ?CELL?   (default build/layout/vco_csr3/vco_csr3.gds)
# grc::check GDS ?CELL? ?GAP? returns dict pass 0|1 fails {..} lines {..} gap UM (the contact gap
# limit the rule applied: guardring_check.py's own unless GAP is given)
namespace eval grc { variable here [file dirname [file normalize [info script]]] }
proc grc::check {gds {cell ""} {gap ""}} {
    variable here
    if {$cell eq ""} { set cell [file rootname [file tail $gds]] }
    if {![file exists $gds]} { error "guardring_check: no $gds" }
    set opt [expr {$gap eq "" ? {} : [list -rd gap=$gap]}]
    catch {exec klayout -b -r [file join $here guardring_check.py] -rd gds=$gds -rd cell=$cell {*}$opt 2>@1} out
    set lines [split [string trim $out] \n]
    set fails {}; foreach l $lines { if {[string match "FAIL *" $l]} { lappend fails [string range $l 5 end] } }
    set pass [expr {[lindex $lines end] eq "RESULT PASS"}]
    if {![regexp {RESULT (PASS|FAIL)} $out]} { error "guardring_check: no result from klayout: $out" }
    if {![regexp -line {^RULE contact gap (\S+) um} $out -> g]} { error "guardring_check: no contact gap rule line: $out" }
    return [dict create pass $pass fails $fails lines $lines gap $g]
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file normalize [file join $grc::here .. ..]]
    lassign $argv gds cell
    if {$gds eq ""} { set gds [file join $root build layout vco_csr3 vco_csr3.gds] }
    set r [grc::check $gds $cell]
    puts [join [dict get $r lines] \n]
    exit [expr {[dict get $r pass] ? 0 : 1}]
}
