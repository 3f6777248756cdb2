#!/usr/bin/env tclsh
# Specification check: every measured figure (build/results/*.rows.tsv) against spec/spec.tcl.
# Prints one table (row, dut, corner, brief, limit, measured, margin, PASS/FAIL), writes it
# to a markdown report, exits 1 if any row fails or a required measurement is missing.
#   tclsh tcl/speccheck.tcl ?-results DIR? ?-report FILE? ?-required LIST? ?-quiet 1?
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root spec spec.tcl]
source [file join $root spec measured.tcl]
source [file join $root spec corners.tcl]

namespace eval speccheck { variable root $root }
proc speccheck::load {dir} {
    set meas {}
    foreach f [lsort [glob -nocomplain -directory $dir *.rows.tsv]] {
        set ch [open $f]
        foreach line [split [read $ch] \n] {
            if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
            set fl [split $line \t]
            if {[llength $fl] < 4} { error "speccheck: malformed line in $f: $line" }
            lassign $fl row dut corner value note
            # the same figure from two files (a short and a long form of one bench): the later file wins
            dict set meas "$row|$dut|$corner" [dict create row $row dut $dut corner $corner value $value note $note src [file tail $f]]
        }
        close $ch
    }
    return [dict values $meas]
}
proc speccheck::expand {cset} {
    switch -- $cset { ci { return [corners::ci] } default { return $cset } }
}
proc speccheck::fmtnum {v} {
    if {![string is double -strict $v]} { return $v }
    if {$v == 0} { return 0 }
    return [format %.4g $v]
}
# Returns dict {lines {...} nfail N nmissing N}
proc speccheck::check {dir required {faults 0}} {
    set meas [load $dir]
    set lines {}; set nfail 0; set nmiss 0
    set ids [spec::ids]
    foreach m $meas {
        if {[dict get $m row] ni $ids} { error "speccheck: result names unknown row '[dict get $m row]' ([dict get $m src])" }
        # a planted-fault run (dut "design+fault") is never judged as the design
        if {!$faults && [string match *+* [dict get $m dut]]} { error "speccheck: fault run '[dict get $m dut]' among the design results ([dict get $m src])" }
    }
    foreach id $ids {
        set r [spec::row $id]
        set brief [spec::fmt_limit [dict replace $r limit [dict get $r brief]] limit]
        set lim [spec::fmt_limit $r limit]
        set seen {}
        foreach m $meas {
            if {[dict get $m row] ne $id} continue
            set v [dict get $m value]
            lappend seen "[dict get $m dut]|[dict get $m corner]"
            if {![string is double -strict $v]} {
                set verdict FAIL; set mg "-"; incr nfail
                set v "no value: [dict get $m note]"
            } else {
                set mg [spec::margin $id $v]
                set verdict [expr {$mg >= 0 ? "PASS" : "FAIL"}]
                if {$verdict eq "FAIL"} { incr nfail }
                set v [fmtnum $v]; set mg [fmtnum $mg]
            }
            lappend lines [list $id [dict get $m dut] [dict get $m corner] $brief $lim $v $mg $verdict]
        }
        set any 0
        foreach req $required {
            lassign $req rrow rdut rcs
            if {$rrow ne $id} continue
            set any 1
            foreach c [expand $rcs] {
                if {"$rdut|$c" ni $seen} {
                    lappend lines [list $id $rdut $c $brief $lim "NOT MEASURED" - FAIL]; incr nmiss; incr nfail
                }
            }
        }
        if {!$any && ![llength $seen]} {
            lappend lines [list $id - - $brief $lim "NOT MEASURED" - "pending (release [dict get $r release])"]
        }
    }
    return [dict create lines $lines nfail $nfail nmissing $nmiss]
}
# Markdown table of check lines (plain, one line per measurement; used by the tests).
proc speccheck::table {lines} {
    set hdr {row dut corner brief limit measured margin verdict}
    set out "| [join $hdr { | }] |\n|[string repeat ---| [llength $hdr]]\n"
    foreach l $lines { append out "| [join $l { | }] |\n" }
    return $out
}

# ---------------------------------------------------------------- the list of unmet figures
# Keys row|dut|corner of spec/unmet.tcl (corner set "ci" expanded).
proc speccheck::unmet_keys {{file ""}} {
    variable ::root
    if {$file eq ""} { set file [file join $::speccheck::root spec unmet.tcl] }
    namespace eval ::unmet { variable rows {} }
    uplevel #0 [list source $file]
    set keys {}
    foreach r $::unmet::rows {
        foreach k {row dut corners measured reason} { if {![dict exists $r $k]} { error "unmet: a row lacks '$k': $r" } }
        if {[dict get $r row] ni [spec::ids]} { error "unmet: unknown spec row '[dict get $r row]'" }
        foreach c [expand [dict get $r corners]] { dict set keys "[dict get $r row]|[dict get $r dut]|$c" $r }
    }
    return $keys
}
# Strict verdict over a check result: {violations {..} listed {..}} where a violation is
#  (a) FAIL / NOT MEASURED not in the list, (b) a listed line that PASSES, (c) a listed line
#  that nothing measures and nothing requires.
proc speccheck::strict {res keys} {
    set viol {}; set listed {}; set seen {}
    foreach l [dict get $res lines] {
        lassign $l row dut corner brief lim v mg verdict
        set k "$row|$dut|$corner"
        if {![string match pending* $verdict]} { dict set seen $k 1 }
        if {$verdict eq "FAIL"} {
            if {[dict exists $keys $k]} { lappend listed [list $row $dut $corner $v] } else { lappend viol "(a) $row $dut $corner: $v, FAIL and not in spec/unmet.tcl" }
        } elseif {$verdict eq "PASS" && [dict exists $keys $k]} {
            lappend viol "(b) $row $dut $corner: $v PASSES but is listed in spec/unmet.tcl: remove the row"
        }
    }
    dict for {k r} $keys {
        if {![dict exists $seen $k]} { lappend viol "(c) [string map {| { }} $k]: listed in spec/unmet.tcl but no bench measures it and nothing requires it" }
    }
    return [dict create violations $viol listed $listed]
}
# The list as text (printed by CI on every run), with the value measured in this run beside it.
proc speccheck::print_unmet {keys {res ""}} {
    set now {}
    if {$res ne ""} { foreach l [dict get $res lines] { dict set now "[lindex $l 0]|[lindex $l 1]|[lindex $l 2]" [lindex $l 5] } }
    set out "unmet figures (spec/unmet.tcl): [llength [lsort -unique [dict values $keys]]] rows, [dict size $keys] lines\n"
    foreach r [lsort -unique [dict values $keys]] {
        set lim [spec::fmt_limit [spec::row [dict get $r row]] limit]
        append out [format "  %-7s %-9s %-28s limit %-8s last %s\n" [dict get $r row] [dict get $r dut] [join [dict get $r corners] ,] $lim [dict get $r measured]]
        foreach c [expand [dict get $r corners]] {
            set k "[dict get $r row]|[dict get $r dut]|$c"
            if {[dict exists $now $k]} { append out [format "  %-7s %-9s   %-26s this run: %s\n" "" "" $c [dict get $now $k]] }
        }
        append out "          why: [dict get $r reason]\n"
    }
    return $out
}

# ---------------------------------------------------------------- the report a designer reads
# Grouped by block (dut), then row; one line per corner; Monte Carlo corners (mcS_T_V) summarised
# as n / min / mean / sigma / yield per row, dut and temperature/supply.
proc speccheck::report {res keys} {
    set bydut {}
    foreach l [dict get $res lines] { dict lappend bydut [lindex $l 1] $l }
    set out ""
    foreach dut [lsort [dict keys $bydut]] {
        append out "\n## $dut\n\n| row | corner | limit | measured | margin | verdict |\n|---|---|---|---|---|---|\n"
        set mc {}
        foreach l [dict get $bydut $dut] {
            lassign $l row d corner brief lim v mg verdict
            if {[regexp {^mc([0-9]+)_(.*)$} $corner -> seed cond]} { dict lappend mc "$row|$cond" $l; continue }
            set tag [expr {$verdict eq "FAIL" && [dict exists $keys "$row|$dut|$corner"] ? "FAIL (listed unmet)" : $verdict}]
            append out "| $row | $corner | $lim | $v | $mg | $tag |\n"
        }
        dict for {k ls} $mc {
            lassign [split $k |] row cond
            set vals {}; set npass 0
            foreach l $ls { if {[string is double -strict [lindex $l 5]]} { lappend vals [lindex $l 5] }; if {[lindex $l 7] eq "PASS"} { incr npass } }
            set n [llength $ls]; set lim [lindex [lindex $ls 0] 4]
            if {[llength $vals]} {
                set mean [expr {[tcl::mathop::+ {*}$vals]/double([llength $vals])}]
                set var 0.0; foreach x $vals { set var [expr {$var + ($x-$mean)**2}] }
                set sd [expr {[llength $vals] > 1 ? sqrt($var/([llength $vals]-1)) : 0.0}]
                set m [format "min %s mean %s sigma %s" [fmtnum [tcl::mathfunc::min {*}$vals]] [fmtnum $mean] [fmtnum $sd]]
            } else { set m "no value" }
            append out "| $row | MC ($n seeds, $cond) | $lim | $m | - | yield $npass/$n [expr {$npass == $n ? "PASS" : "FAIL"}] |\n"
        }
    }
    return $out
}

# Verdicts of one results file: dict dut corner row -> {verdict measured} (fault duts allowed).
proc speccheck::verdicts {rowsfile} {
    set dir [file join $::speccheck::root build tests rows_[file rootname [file tail $rowsfile]]]
    file delete -force $dir; file mkdir $dir
    if {![file exists $rowsfile]} { error "speccheck: no results file $rowsfile" }
    file copy -force $rowsfile $dir
    set v {}
    foreach l [dict get [check $dir {} 1] lines] {
        lassign $l row dut corner brief lim meas mg verdict
        dict set v $dut $corner $row [list $verdict $meas]
    }
    return $v
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set opt [dict create -results [file join $root build results] -report "" -required $spec::required -quiet 0 -unmet ""]
    foreach {k v} $argv { dict set opt $k $v }
    set res [speccheck::check [dict get $opt -results] [dict get $opt -required]]
    set n [dict get $res nfail]
    set summary "spec check: [llength [dict get $res lines]] lines, $n failing ([dict get $res nmissing] not measured)"
    set strict [expr {[dict get $opt -unmet] ne ""}]
    set keys [expr {$strict ? [speccheck::unmet_keys [dict get $opt -unmet]] : [speccheck::unmet_keys]}]
    set st [speccheck::strict $res $keys]
    if {![dict get $opt -quiet]} { puts [speccheck::table [dict get $res lines]]; puts $summary }
    if {[dict get $opt -report] ne ""} {
        file mkdir [file dirname [dict get $opt -report]]
        set f [open [dict get $opt -report] w]
        puts $f "# Specification check\n\nGenerated by `make check` (tcl/speccheck.tcl) from build/results/*.rows.tsv (the CI short form)."
        puts $f "Margin is positive when the row passes. Limits are those of spec/spec.tcl (frozen; the brief's figure is the"
        puts $f "limit in every row). Planted-fault runs are never in these results. \"FAIL (listed unmet)\" is a row of spec/unmet.tcl."
        puts -nonewline $f [speccheck::report $res $keys]
        puts $f "\n$summary; [llength [dict get $st listed]] of them listed in spec/unmet.tcl\n"
        puts $f "```\n[string trimright [speccheck::print_unmet $keys]]\n```"
        close $f
    }
    if {$strict} {
        puts [speccheck::print_unmet $keys $res]
        foreach x [dict get $st violations] { puts "STRICT: $x" }
        puts "strict spec check: [llength [dict get $st violations]] violations"
        exit [expr {[llength [dict get $st violations]] ? 1 : 0}]
    }
    exit [expr {$n ? 1 : 0}]
}
