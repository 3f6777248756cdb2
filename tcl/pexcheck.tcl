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

# ---- device vs wiring capacitance of chosen nodes (layout figure of merit) ----
# Device C of a node: from the devices of an extracted netlist (ngspice, BSIM4 operating-point
# values), the gate capacitance cgg of every device whose gate is on the node plus, for every
# drain / source on it, the junction capacitance (capbd / capbs) and the gate overlap
# capacitance (cgdo / cgso, counted once: no Miller doubling).
# Operating point: tt, 27 C, vdd 1.8 V, vcont 0.9 V, band MSB on, the rest off; a ring has no
# stable state, so .op finds it at its switching point, all ring nodes equal.
# Wiring C of a node: the total extracted capacitance on it (pexcheck::totals, C-only netlist).
# Returns dict node -> {dev wire} (F). dir: a work folder.
proc pexcheck::devcap {netlist cell nodes dir} {
    file mkdir $dir
    set pins {}; set devs {}
    foreach l [lines $netlist] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $l -> ps]} { set pins $ps }
        if {[regexp -nocase {^(x\S+)\s+(.*)$} $l -> name rest]} {
            set ws {}; foreach w $rest { if {[string first = $w] >= 0} break; lappend ws $w }
            set model [lindex $ws end]
            if {[regexp {(nfet|pfet)} $model]} { lappend devs [list [string tolower $name] $model {*}[lrange $ws 0 3]] }
        }
    }
    set bits [lsort -decreasing -dictionary [lsearch -all -inline -regexp $pins {^b[0-9]+$}]]
    set src ""
    foreach p $pins {
        switch -regexp -- $p {
            {^vdd$} { append src "Vvdd vdd 0 1.8\n" }
            {^vss$} { }
            {^vcont$} { append src "Vvc vcont 0 0.9\n" }
            {^b[0-9]+$} { append src "V$p $p 0 [expr {$p eq [lindex $bits 0] ? 1.8 : 0}]\n" }
            {^out$} { }
            default { error "pexcheck::devcap: no stimulus for pin $p" }
        }
    }
    set conn [lmap p $pins {expr {$p eq "vss" ? 0 : $p}}]
    set probes {}; set want {}
    foreach d $devs {
        lassign $d name model dn gn sn bn
        set m "@m.x1.$name.m$model"
        foreach {t n pars} [list g $gn cgg d $dn {capbd cgdo} s $sn {capbs cgso}] {
            if {$n in $nodes} { foreach par $pars { lappend probes "$m\[$par\]"; lappend want [list $n "$m\[$par\]"] } }
        }
    }
    set deck "* device capacitance probe (tcl/pexcheck.tcl)\n.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.include [file normalize $netlist]\n.temp 27\n$src"
    append deck "X1 $conn $cell\n.control\nop\n"
    foreach p $probes { append deck "echo PROBE $p \$&$p\n" }
    append deck ".endc\n.end\n"
    set f [open [file join $dir devcap.sp] w]; puts -nonewline $f $deck; close $f
    set f [open [file join $dir .spiceinit] w]; puts $f "set num_threads=1"; close $f
    set cwd [pwd]; cd $dir
    catch {exec ngspice -b devcap.sp 2>@1} out
    cd $cwd
    set val {}
    foreach l [split $out \n] { if {[regexp {^PROBE (\S+) (\S+)} $l -> p v]} { dict set val $p $v } }
    set wire [totals $netlist]
    set r {}
    foreach n $nodes {
        set c 0.0
        foreach w $want { lassign $w nn p; if {$nn eq $n} { if {![dict exists $val $p]} { error "pexcheck::devcap: no value for $p ([file join $dir devcap.sp])" }; set c [expr {$c + [dict get $val $p]}] } }
        dict set r $n [list $c [expr {[dict exists $wire $n] ? [dict get $wire $n] : 0.0}]]
    }
    return $r
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv rc c tol
    if {$c eq ""} { puts stderr "usage: tclsh tcl/pexcheck.tcl RC.spice C.spice ?tol_pct?"; exit 2 }
    if {$tol eq ""} { set tol 5.0 }
    set r [pexcheck::compare $rc $c $tol]
    puts -nonewline [pexcheck::table $r]
    exit [expr {[dict get $r pass] ? 0 : 1}]
}
