#!/usr/bin/env tclsh
# RC-vs-C extraction check: total capacitance per node (grounded + coupling) summed from an
# RC-extracted SPICE netlist and from a C-only one, node by node.
#   tclsh tcl/pexcheck.tcl RC.spice C.spice ?tol_pct? (default 5)  -> table, exit 0 if all within tol
#   pexcheck::totals FILE            -> dict node -> total C (F)
#   pexcheck::compare RC C ?tol?     -> dict pass 0|1 rows {{node c_rc c_c dev_pct ok} ...} worst ..
# Sub-nodes of a node split by the resistance network (Magic writes them as NODE.nK / NODE.tK)
# are summed back onto NODE. A capacitor counts on both of its nodes (a coupling capacitor is
# part of each node's total); a capacitor between two sub-nodes of one node is internal to it
# and counted once. Nodes whose total is below `floor` (default 0.01 fF) in both netlists are
# not judged (a relative error of nothing is noise).
namespace eval pexcheck {}
proc pexcheck::value {s} {
    set s [string tolower $s]
    if {![regexp {^([-+0-9.eE]+)(meg|[fpnumkgt]?)} $s -> v u]} { error "pexcheck: bad value $s" }
    set m [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} $u]
    return [expr {double($v)*$m}]
}
proc pexcheck::base {n} {
    # Magic's extresist sub-node names: node.n3 (internal), node.t5 (device terminal)
    # and an unlabeled net a_X_Y# has sub-nodes a_X_Y.nK: both map to a_X_Y
    regsub {\.[nt][0-9]+$} $n {} n
    return [string trimright $n #]
}
proc pexcheck::lines {file} {
    set f [open $file]; set t [read $f]; close $f
    set t [regsub -all {\n\+} $t { }]
    return [split $t \n]
}
# Capacitors are counted only on connected nodes: a node that no device, resistor or port
# touches is floating (ext2spice writes "**FLOATING"); its capacitors are collected under
# the pseudo-node "(floating)" so that lost coupling shows as a failure, not as a match.
proc pexcheck::totals {file} {
    set tot {}; set conn {}
    foreach l [lines $file] {
        if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $l -> ps]} { foreach p $ps { dict set conn $p 1 } }
        if {[regexp -nocase {^[xrmdqlv]} $l]} {
            foreach w [lrange $l 1 end] { if {[string first = $w] >= 0} break; dict set conn $w 1 }
        }
    }
    foreach l [lines $file] {
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v]} continue
        set c [value $v]
        if {![dict exists $conn $a] || ![dict exists $conn $b]} { set a (floating); set b (floating) }
        set a [base $a]; set b [base $b]
        foreach n [list $a $b] { if {![dict exists $tot $n]} { dict set tot $n 0.0 } }
        dict set tot $a [expr {[dict get $tot $a] + $c}]
        if {$b ne $a} { dict set tot $b [expr {[dict get $tot $b] + $c}] }
    }
    return $tot
}
proc pexcheck::compare {rc c {tol 5.0} {floor 1e-17}} {
    set trc [totals $rc]; set tc [totals $c]
    set rows {}; set pass 1; set worst 0.0
    foreach n [lsort -dictionary [lsort -unique [concat [dict keys $trc] [dict keys $tc]]]] {
        set a [expr {[dict exists $trc $n] ? [dict get $trc $n] : 0.0}]
        set b [expr {[dict exists $tc $n] ? [dict get $tc $n] : 0.0}]
        if {$a < $floor && $b < $floor} { lappend rows [list $n $a $b 0.0 skip]; continue }
        set d [expr {$b > 0 ? 100.0*($a-$b)/$b : 1e9}]
        set ok [expr {abs($d) <= $tol}]
        if {!$ok} { set pass 0 }
        set worst [expr {max($worst, abs($d))}]
        lappend rows [list $n $a $b $d [expr {$ok ? "ok" : "FAIL"}]]
    }
    return [dict create pass $pass rows $rows worst $worst tol $tol]
}
proc pexcheck::table {r} {
    set t [format "%-24s %12s %12s %9s  %s\n" node "C RC (fF)" "C only (fF)" "diff %" verdict]
    foreach row [dict get $r rows] {
        lassign $row n a b d v
        append t [format "%-24s %12.3f %12.3f %+9.2f  %s\n" $n [expr {$a*1e15}] [expr {$b*1e15}] $d $v]
    }
    append t [format "worst |diff| %.2f %% (tolerance %.1f %%): %s\n" [dict get $r worst] [dict get $r tol] [expr {[dict get $r pass] ? "PASS" : "FAIL"}]]
    return $t
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv rc c tol
    if {$c eq ""} { puts stderr "usage: tclsh tcl/pexcheck.tcl RC.spice C.spice ?tol_pct?"; exit 2 }
    if {$tol eq ""} { set tol 5.0 }
    set r [pexcheck::compare $rc $c $tol]
    puts -nonewline [pexcheck::table $r]
    exit [expr {[dict get $r pass] ? 0 : 1}]
}
