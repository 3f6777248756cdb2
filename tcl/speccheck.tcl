#!/usr/bin/env tclsh
# Specification check: every measured figure (build/results/*.rows.tsv) against spec/spec.tcl.
# Prints one table (row, dut, corner, brief, limit, measured, margin, PASS/FAIL), writes it
# to a markdown report, exits 1 if any row fails or a required measurement is missing.
#   tclsh tcl/speccheck.tcl ?-results DIR? ?-report FILE? ?-required LIST? ?-quiet 1?
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root spec spec.tcl]
source [file join $root spec measured.tcl]
source [file join $root spec corners.tcl]

source [file join $root spec items.tcl]
source [file join $root tcl longform.tcl]

namespace eval speccheck { variable root $root }
# Measurements of one results folder (*.rows.tsv: row dut corner value note ?conds?), after the
# committed long-form data of longdir (reports/long, tcl/longform.tcl) when given: a figure of the
# CI short form replaces the long form's for the same row, dut and corner (it ran on this tree).
proc speccheck::load {dir {longdir ""}} {
    set meas {}
    if {$longdir ne ""} {
        foreach m [longform::load $longdir] { dict set meas "[dict get $m row]|[dict get $m dut]|[dict get $m corner]" $m }
    }
    foreach f [lsort [glob -nocomplain -directory $dir *.rows.tsv]] {
        set ch [open $f]
        foreach line [split [read $ch] \n] {
            if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
            set fl [split $line \t]
            if {[llength $fl] < 4} { error "speccheck: malformed line in $f: $line" }
            lassign $fl row dut corner value note conds
            # the same figure from two files (a short and a long form of one bench): the later file wins
            dict set meas "$row|$dut|$corner" [dict create row $row dut $dut corner $corner value $value note $note \
                conds $conds src "CI run ([file tail $f])"]
        }
        close $ch
    }
    return [dict values $meas]
}
# A corner set: ci (spec/corners.tcl's CI set), signoff (every PVT corner), mcN (the first N fixed
# Monte Carlo seeds at tt/27/1.80), or a list of corner names.
proc speccheck::expand {cset} {
    switch -regexp -matchvar m -- $cset {
        {^ci$} { return [corners::ci] }
        {^signoff$} { return [corners::signoff] }
        {^mc([0-9]+)$} { return [corners::mc [lrange $corners::mc_seeds_full 0 [lindex $m 1]-1]] }
        default { return $cset }
    }
}
proc speccheck::fmtnum {v} {
    if {![string is double -strict $v]} { return $v }
    if {$v == 0} { return 0 }
    return [format %.4g $v]
}
# Returns dict {lines {...} nfail N nmissing N}. A line: {row dut corner brief limit measured margin
# verdict source conds}. verdict: PASS, FAIL, "screen PASS"/"screen FAIL" (a figure taken in shorter
# conditions than the row states, spec::judged_id: printed, never judged as the row), "condition"
# (a row applied by every bench, not measured: tcl/conditions.tcl), or "pending (release N)".
proc speccheck::check {dir required {faults 0} {longdir ""}} {
    set meas [load $dir $longdir]
    set lines {}; set nfail 0; set nmiss 0
    set ids [spec::ids]
    foreach m $meas {
        set r [dict get $m row]
        if {$r ni $ids && [spec::screen_of $r] eq ""} { error "speccheck: result names unknown row '$r' ([dict get $m src])" }
        # a planted-fault run (dut "design+fault") is never judged as the design
        if {!$faults && [string match *+* [dict get $m dut]]} { error "speccheck: fault run '[dict get $m dut]' among the design results ([dict get $m src])" }
    }
    foreach id $ids {
        set r [spec::row $id]
        set brief [spec::fmt_limit [dict replace $r limit [dict get $r brief]] limit]
        set lim [spec::fmt_limit $r limit]
        set seen {}
        foreach m $meas {
            set mrow [dict get $m row]
            set screen [expr {$mrow ne $id}]
            if {$screen && [spec::screen_of $mrow] ne $id} continue
            set v [dict get $m value]
            if {!$screen} { lappend seen "[dict get $m dut]|[dict get $m corner]" }
            if {![string is double -strict $v]} {
                set verdict FAIL; set mg "-"
                set v "no value: [dict get $m note]"
            } else {
                set mg [spec::margin $id $v]
                set verdict [expr {$mg >= 0 ? "PASS" : "FAIL"}]
                set v [fmtnum $v]; set mg [fmtnum $mg]
            }
            if {$screen} { set verdict "screen $verdict" } elseif {$verdict eq "FAIL"} { incr nfail }
            lappend lines [list $mrow [dict get $m dut] [dict get $m corner] $brief $lim $v $mg $verdict [dict get $m src] [dict get $m conds]]
        }
        set any 0
        foreach req $required {
            lassign $req rrow rdut rcs
            if {$rrow ne $id} continue
            set any 1
            foreach c [expand $rcs] {
                if {"$rdut|$c" ni $seen} {
                    lappend lines [list $id $rdut $c $brief $lim "NOT MEASURED" - FAIL - -]; incr nmiss; incr nfail
                }
            }
        }
        if {!$any && ![llength $seen]} {
            if {[spec::is_condition $id]} {
                lappend lines [list $id - - $brief $lim "condition, not measured" - condition "every bench's deck (tcl/conditions.tcl)" -]
            } else {
                lappend lines [list $id - - $brief $lim "NOT MEASURED" - "pending (release [dict get $r release])" - -]
            }
        }
    }
    return [dict create lines $lines nfail $nfail nmissing $nmiss]
}
# Markdown table of check lines (plain, one line per measurement; used by the tests).
proc speccheck::table {lines} {
    set hdr {row dut corner brief limit measured margin verdict source}
    set out "| [join $hdr { | }] |\n|[string repeat ---| [llength $hdr]]\n"
    foreach l $lines { append out "| [join [lrange $l 0 8] { | }] |\n" }
    return $out
}

# ---------------------------------------------------------------- the list of unmet figures
# spec/unmet.tcl holds rows of two kinds: a figure ({row R dut D corners C measured M reason Y}) and
# an item of the brief not built yet ({item I measured M reason Y}; release and proof are the
# item's own, spec/items.tcl).
proc speccheck::_unmet_rows {file} {
    if {$file eq ""} { set file [file join $::speccheck::root spec unmet.tcl] }
    namespace eval ::unmet { variable rows {} }
    uplevel #0 [list source $file]
    return $::unmet::rows
}
# Keys row|dut|corner of the figure rows (corner sets expanded).
proc speccheck::unmet_keys {{file ""}} {
    set keys {}
    foreach r [_unmet_rows $file] {
        if {[dict exists $r item]} {
            foreach k {item reason} { if {![dict exists $r $k]} { error "unmet: an item row lacks '$k': $r" } }
            if {[dict get $r item] ni [items::ids]} { error "unmet: unknown item '[dict get $r item]' (spec/items.tcl)" }
            continue
        }
        foreach k {row dut corners measured reason} { if {![dict exists $r $k]} { error "unmet: a row lacks '$k': $r" } }
        if {[dict get $r row] ni [spec::ids]} { error "unmet: unknown spec row '[dict get $r row]'" }
        # except: corners of the set that pass (e.g. the CI corner of a sign-off row measured so far)
        set ex [expr {[dict exists $r except] ? [dict get $r except] : {}}]
        foreach c [expand [dict get $r corners]] { if {$c ni $ex} { dict set keys "[dict get $r row]|[dict get $r dut]|$c" $r } }
    }
    return $keys
}
# The item rows: dict item -> row.
proc speccheck::unmet_items {{file ""}} {
    set d {}
    unmet_keys $file
    foreach r $::unmet::rows { if {[dict exists $r item]} { dict set d [dict get $r item] $r } }
    return $d
}
# This run's test outcomes (tests/harness.tcl): dict name -> PASS|FAIL|LISTED.
proc speccheck::outcomes {file} {
    set d {}
    if {$file eq "" || ![file exists $file]} { return $d }
    set c [open $file]
    foreach line [split [read $c] \n] { if {$line ne ""} { lassign [split $line \t] n v; dict set d $n $v } }
    close $c
    return $d
}
# Strict verdict over a check result: {violations {..} listed {..}} where a violation is
#  (a) FAIL / NOT MEASURED not in the list, (b) a listed line that PASSES, (c) a listed line
#  that nothing measures and nothing requires; and over the items (outcomes given):
#  (d) a listed item whose proof test passed in this run, (e) an item not listed whose proof
#  test did not pass (failed, or did not run).
proc speccheck::strict {res keys {uitems ""} {outc ""}} {
    set viol {}; set listed {}; set seen {}
    foreach l [dict get $res lines] {
        lassign $l row dut corner brief lim v mg verdict
        set k "$row|$dut|$corner"
        if {$verdict in {PASS FAIL}} { dict set seen $k 1 }
        if {$verdict eq "FAIL"} {
            if {[dict exists $keys $k]} { lappend listed [list $row $dut $corner $v] } else { lappend viol "(a) $row $dut $corner: $v, FAIL and not in spec/unmet.tcl" }
        } elseif {$verdict eq "PASS" && [dict exists $keys $k]} {
            lappend viol "(b) $row $dut $corner: $v PASSES but is listed in spec/unmet.tcl: remove the row"
        }
    }
    dict for {k r} $keys {
        if {![dict exists $seen $k]} { lappend viol "(c) [string map {| { }} $k]: listed in spec/unmet.tcl but no bench measures it and nothing requires it" }
    }
    if {$outc ne "none"} {
        foreach id [items::ids] {
            set pr [dict get [items::row $id] proof]
            set o [expr {[dict exists $outc $pr] ? [dict get $outc $pr] : "did not run"}]
            if {[dict exists $uitems $id]} {
                if {$o eq "PASS"} { lappend viol "(d) item $id: its proof \"$pr\" passes but the item is listed in spec/unmet.tcl: remove the row" }
            } elseif {$o ne "PASS"} {
                lappend viol "(e) item $id: not listed in spec/unmet.tcl and its proof \"$pr\" [expr {$o eq "did not run" ? "did not run (no such test in this run)" : "failed"}]"
            }
        }
    }
    return [dict create violations $viol listed $listed]
}
# The list as text (printed by CI on every run), with the value measured in this run beside it.
proc speccheck::print_unmet {keys {res ""} {uitems ""}} {
    set now {}
    if {$res ne ""} { foreach l [dict get $res lines] { dict set now "[lindex $l 0]|[lindex $l 1]|[lindex $l 2]" [lindex $l 5] } }
    set rows [lsort -unique [dict values $keys]]
    set out "unmet (spec/unmet.tcl): [expr {[llength $rows] + [dict size $uitems]}] rows: [llength $rows] figures ([dict size $keys] lines), [dict size $uitems] items of the brief not built or not shown\n"
    append out "figures not met:\n"
    foreach r $rows {
        set lim [spec::fmt_limit [spec::row [dict get $r row]] limit]
        set cl [join [dict get $r corners] ,]
        if {[dict exists $r except]} { append cl " but [join [dict get $r except] ,]" }
        append out [format "  %-7s %-9s %-28s limit %-8s last %s\n" [dict get $r row] [dict get $r dut] $cl $lim [dict get $r measured]]
        # this run's value beside each corner of a short corner list
        set cs [expand [dict get $r corners]]
        if {[llength $cs] <= 6} {
            foreach c $cs {
                set k "[dict get $r row]|[dict get $r dut]|$c"
                if {[dict exists $now $k]} { append out [format "  %-7s %-9s   %-26s this run: %s\n" "" "" $c [dict get $now $k]] }
            }
        }
        append out "          why: [dict get $r reason]\n"
    }
    append out "items not built or not shown:\n"
    dict for {id r} $uitems {
        set it [items::row $id]
        append out [format "  %-18s release %s  %-6s %s\n" $id [dict get $it release] [dict get $it kind] [dict get $it what]]
        append out "          proof: test \"[dict get $it proof]\"\n"
        if {[dict exists $r measured]} { append out "          best:  [dict get $r measured]\n" }
        append out "          why:   [dict get $r reason]\n"
    }
    return $out
}

# ---------------------------------------------------------------- the report a designer reads
# Grouped by block (dut), then row; one line per corner with where the figure came from; Monte
# Carlo corners (mcS_T_V) summarised as n / min / mean / sigma / yield per row, dut and condition.
# Each row's conditions (spec/spec.tcl cond and at) head the report.
proc speccheck::conditions_text {} {
    set out "| row | judged in (spec/spec.tcl cond) | corners, record, seeds (at) |\n|---|---|---|\n"
    foreach id [spec::ids] {
        set a [spec::at $id]
        if {[spec::is_condition $id]} { set at "condition: applied by every bench, checked per deck (tcl/conditions.tcl)" } else {
            set at "[dict get $a corners] ([llength [expand [dict get $a corners]]] corners)"
            if {[dict get $a mc]} { append at " + [dict get $a mc]-run Monte Carlo" }
            if {[dict get $a record]} { append at ", record >= [expr {[dict get $a record]*1e6}] us" }
            if {[dict get $a seeds] > 1} { append at ", [dict get $a seeds] seeds (worst)" }
        }
        append out "| $id | [dict get [spec::row $id] cond] | $at |\n"
    }
    return $out
}
proc speccheck::report {res keys} {
    set bydut {}
    foreach l [dict get $res lines] { dict lappend bydut [lindex $l 1] $l }
    set out ""
    foreach dut [lsort [dict keys $bydut]] {
        append out "\n## [expr {$dut eq "-" ? "conditions (every bench)" : $dut}]\n\n| row | corner | limit | measured | margin | verdict | from |\n|---|---|---|---|---|---|---|\n"
        set mc {}; set nm {}
        foreach l [dict get $bydut $dut] {
            lassign $l row d corner brief lim v mg verdict src conds
            if {[regexp {^mc([0-9]+)_(.*)$} $corner -> seed cond]} { dict lappend mc "$row|$cond" $l; continue }
            set tag [expr {$verdict eq "FAIL" && [dict exists $keys "$row|$dut|$corner"] ? "FAIL (listed unmet)" : $verdict}]
            # a row's corners that nothing measured: one line
            if {$v eq "NOT MEASURED"} { dict lappend nm "$row|$lim|$tag" $corner; continue }
            # what the figure's run applied beyond its corner: record and seeds
            set ap {}
            if {[regexp {\mrecord=(\S+)} $conds -> x]} { lappend ap "[format %g [expr {$x*1e6}]] us record" }
            if {[regexp {\mseeds=(\S+)} $conds -> x]} { lappend ap "$x seed[expr {$x == 1 ? "" : "s"}]" }
            if {[llength $ap]} { append src "; [join $ap {, }]" }
            append out "| $row | $corner | $lim | $v | $mg | $tag | $src |\n"
        }
        dict for {k cs} $nm {
            lassign [split $k |] row lim tag
            set cl [expr {[llength $cs] > 3 ? "[llength $cs] corners ([join [lrange $cs 0 2] {, }], ...)" : [join $cs {, }]}]
            append out "| $row | $cl | $lim | NOT MEASURED | - | $tag | - |\n"
        }
        dict for {k ls} $mc {
            lassign [split $k |] row cond
            set vals {}; set npass 0; set srcs {}
            foreach l $ls {
                if {[string is double -strict [lindex $l 5]]} { lappend vals [lindex $l 5] }
                if {[lindex $l 7] eq "PASS"} { incr npass }
                lappend srcs [lindex $l 8]
            }
            set n [llength $ls]; set lim [lindex [lindex $ls 0] 4]
            if {[llength $vals]} {
                set mean [expr {[tcl::mathop::+ {*}$vals]/double([llength $vals])}]
                set var 0.0; foreach x $vals { set var [expr {$var + ($x-$mean)**2}] }
                set sd [expr {[llength $vals] > 1 ? sqrt($var/([llength $vals]-1)) : 0.0}]
                set m [format "min %s mean %s sigma %s" [fmtnum [tcl::mathfunc::min {*}$vals]] [fmtnum $mean] [fmtnum $sd]]
            } else { set m "no value" }
            set screen [expr {[string match screen* [lindex [lindex $ls 0] 7]] ? "screen " : ""}]
            append out "| $row | MC ($n seeds, $cond) | $lim | $m | - | ${screen}yield $npass/$n [expr {$npass == $n ? "PASS" : "FAIL"}] | [join [lsort -unique $srcs] {; }] |\n"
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
    # -long DIR: the committed long-form data read beside the results ("" none); -outcomes FILE: this
    # run's test outcomes for the item check ("none": no item check, for the row-only cases)
    set opt [dict create -results [file join $root build results] -report "" -required $spec::required -quiet 0 -unmet "" \
                 -long [file join $root reports long] -outcomes [file join $root build tests outcomes.tsv]]
    foreach {k v} $argv { dict set opt $k $v }
    set res [speccheck::check [dict get $opt -results] [dict get $opt -required] 0 [dict get $opt -long]]
    set n [dict get $res nfail]
    set summary "spec check: [llength [lsearch -all -index 7 -inline -regexp [dict get $res lines] {^(PASS|FAIL)$}]] lines, $n failing ([dict get $res nmissing] not measured)"
    set strict [expr {[dict get $opt -unmet] ne ""}]
    set ufile [expr {$strict ? [dict get $opt -unmet] : ""}]
    set keys [speccheck::unmet_keys $ufile]
    set uitems [speccheck::unmet_items $ufile]
    set outc [expr {[dict get $opt -outcomes] eq "none" ? "none" : [speccheck::outcomes [dict get $opt -outcomes]]}]
    set st [speccheck::strict $res $keys $uitems $outc]
    if {![dict get $opt -quiet]} { puts [speccheck::table [dict get $res lines]]; puts $summary }
    if {[dict get $opt -report] ne ""} {
        file mkdir [file dirname [dict get $opt -report]]
        set f [open [dict get $opt -report] w]
        puts $f "# Specification check\n\nGenerated by `make check` (tcl/speccheck.tcl) from build/results/*.rows.tsv (the CI short form) and the"
        puts $f "committed long-form data in reports/long/ (tcl/longform.tcl; a line whose netlists changed since is stale)."
        puts $f "Margin is positive when the row passes. Limits are those of spec/spec.tcl (frozen; the brief's figure is the"
        puts $f "limit in every row). Planted-fault runs are never in these results. \"FAIL (listed unmet)\" is a row of spec/unmet.tcl."
        puts $f "A screen (row_0.4us) is a figure taken in shorter conditions than its row states: printed, never judged as the row.\n"
        puts $f "## Conditions each row is judged in\n"
        puts -nonewline $f [speccheck::conditions_text]
        puts -nonewline $f [speccheck::report $res $keys]
        # every reported figure beside its independent cross-check (tcl/xcheck.tcl; the tests write build/xcheck)
        source [file join $root tcl xcheck.tcl]
        puts $f "\n## Cross-checks\n\nEach reported figure measured a second, independent way (tests/test_8*; tcl/xcheck.tcl): agreement within"
        puts $f "the stated tolerance, and the errors that tolerance catches (x2, /2, sign, and the named alternatives).\n"
        puts -nonewline $f [xcheck::table]
        puts $f "\n$summary; [llength [dict get $st listed]] of them listed in spec/unmet.tcl\n"
        puts $f "```\n[string trimright [speccheck::print_unmet $keys {} $uitems]]\n```"
        close $f
    }
    if {$strict} {
        puts [speccheck::print_unmet $keys $res $uitems]
        foreach x [dict get $st violations] { puts "STRICT: $x" }
        puts "strict spec check: [llength [dict get $st violations]] violations"
        exit [expr {[llength [dict get $st violations]] ? 1 : 0}]
    }
    exit [expr {$n ? 1 : 0}]
}
