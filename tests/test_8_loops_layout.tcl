# The three loops laid out whole (issue 14, item 3 and the loop-level faults of item 5):
# loop_a, loop_b, loop_c drawn by blocks/<loop>/layout.tcl (tcl/looplayout.tcl) as top cells
# holding the layouts of vco_csr3, div48 and their own detector and filter blocks, each block
# drawn by its own script into build/layout/<loop>/sub/ and placed as an instance of its
# generated .mag (never copied). At the top of each loop: zero errors on the kit's drc(full)
# deck; netgen LVS against blocks/<loop>/<loop>.spice with every block's netlist (lb::loopsch)
# matches uniquely, no property errors, no black box but kit primitives. Faults generated from
# the good layout by command (lb::loop_open, lb::loop_short): the Vcont net opened between the
# VCO and the filter, and a sampling clock (loop_a p1, loop_b p2; loop_c the pump's up drive)
# shorted to Vcont; each fails LVS in its own way while the good layout passes.
# Output: build/layout/<loop>/. Cost: Magic and netgen only; the draws dominate (each loop
# draws its blocks and routes the VCO's pins by a maze: tens of seconds), then a few seconds per
# DRC/LVS run.
if {[info exists ::bench::planning] && $::bench::planning} { return }
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl signoff.tcl]
source [file join $root tcl layout_blocks.tcl]
source [file join $root blocks vco_csr3 guardring_check.tcl]
source [file join $root tcl bench.tcl]
# the spec's area row from the drawn layouts: VCO + detector + filter bounding box (div48 apart)
bench::reset layout_area

namespace eval t8 {
    variable loops {loop_a loop_b loop_c}
    variable clock {loop_a p1 loop_b p2 loop_c up}
}
proc t8::drawn {loop} {
    variable done
    if {![info exists done($loop)]} { signoff::draw $loop; set done($loop) 1 }
    return [file join [signoff::dir $loop] $loop.mag]
}
proc t8::report {r} { return [signoff::rd [dict get $r report]] }
# net counts {layout schematic} of a netgen report's top-level summary
proc t8::nets {t} {
    set l [lindex [regexp -all -inline -line {^Number of nets: .*$} $t] end]
    regexp {Number of nets: (\d+).*\|Number of nets: (\d+)} $l -> a b
    return [list $a $b]
}
# the pairs {left right} of a netgen report's NET mismatch list
proc t8::netpairs {t} {
    set out {}; set on 0
    foreach l [split $t \n] {
        if {[string match {NET mismatches*} $l]} { set on 1; continue }
        if {$on && [string match {Netlists do not match*} $l]} break
        if {$on && [regexp {^(Net: \S+|\(no matching net\))\s*\|(Net: \S+|\(no matching net\))} $l -> a b]} { lappend out [list $a $b] }
    }
    return $out
}

foreach loop $t8::loops {
    test "$loop layout: drawn whole (vco_csr3, div48, detector, filter as instances of their generated layouts), areas printed" [string map [list @L@ $loop] {
        set m [signoff::draw @L@]; set t8::done(@L@) 1
        assert {[file exists $m] && [file exists [file rootname $m].gds]}
        set t [signoff::rd $m]
        foreach c {vco_csr3 div48} { assert {[regexp -line "^use $c " $t]} "$c is not placed as an instance" }
        set a [lb::looparea @L@]
        puts -nonewline [format "(cell %.0f um2, blocks %.0f um2, without div48 %.0f um2) " [dict get $a cell] [dict get $a blocks] [dict get $a nodiv]]
        assert {[dict get $a nodiv] > 0 && [dict get $a nodiv] <= [dict get $a blocks] && [dict get $a blocks] < [dict get $a cell]}
        bench::record [bench::rowsfile layout_area] area @L@ layout [format %.6f [expr {[dict get $a nodiv]*1e-6}]] \
            [format "drawn: VCO + detector + filter bounding box %.1f x %.1f um (div48 apart; whole cell %.0f um2)" [dict get $a nodiv_w] [dict get $a nodiv_h] [dict get $a cell]]
    }]
    test "$loop layout: zero DRC errors on the kit's drc(full) deck at the top" [string map [list @L@ $loop] {
        t8::drawn @L@
        set r [signoff::drc @L@]
        assert {[dict get $r count] == 0} "DRC: [dict get $r count] errors: [dict get $r rules]"
    }]
    test "$loop layout: LVS at the top against $loop.spice with its blocks matches uniquely, no property errors, no black box but kit primitives" [string map [list @L@ $loop] {
        t8::drawn @L@
        set r [lb::looplvs @L@]
        assert {[dict get $r unique]} "LVS: [dict get $r lines]"
        assert {![dict get $r property_errors]} "LVS property errors: see [dict get $r report]"
        assert {[llength [dict get $r blackbox]] == 0} "black boxes: [dict get $r blackbox]"
        assert {[dict get $r pass]}
    }]
    test "$loop layout: guard rings (the VCO's rule) on the loop's GDS: every transistor but div48's inside its closed, contacted tap ring; one p ring around all" [string map [list @L@ $loop] {
        # div48 is drawn with tap rails, not rings (blocks/div48/LAYOUT.md): its own GDS fails
        # G1/G2 with all its gates; the loop must fail them with exactly those, nothing else
        set m [t8::drawn @L@]
        set r [grc::check [file rootname $m].gds]
        set d [grc::check [file join [signoff::dir @L@] sub root build layout div48 div48.gds]]
        set own [lsort [lmap f [dict get $d fails] {expr {[regexp {^(G[12]: \d+ [np]fet)} $f -> k] ? $k : [continue]}}]]
        set got [lsort [lmap f [dict get $r fails] {expr {[regexp {^(G[12]: \d+ [np]fet)} $f -> k] ? $k : [continue]}}]]
        assert {[llength $got] == [llength [dict get $r fails]]} "other failures: [dict get $r fails]"
        assert {$got eq $own} "loop: [dict get $r fails]; div48 alone: [dict get $d fails]"
        puts -nonewline "([join $got {, }] gates uncovered, all div48's) "
    }]
    test "$loop fault: the Vcont net opened between the VCO and the filter -> LVS fails, the VCO's vcont a net of its own (good layout passes)" [string map [list @L@ $loop] {
        t8::drawn @L@
        assert {[dict get [lb::looplvs @L@] pass]} "good layout does not pass LVS"
        set v [lb::loop_open @L@]
        assert {[dict get [signoff::drc @L@ $v] count] == 0} "the open variant should be DRC-clean (an LVS fault)"
        set r [lb::looplvs @L@ $v]
        assert {![dict get $r pass]} "Vcont open not caught"
        set t [t8::report $r]
        lassign [t8::nets $t] nl ns
        assert {$nl == $ns + 1} "layout should have one net more: $nl vs $ns"
        assert {[lsearch -exact [t8::netpairs $t] {{Net: XVCO.vcont} {(no matching net)}}] >= 0} "the VCO's cut-off vcont not reported: [t8::netpairs $t]"
    }]
    test "$loop fault: the sampling clock [dict get $t8::clock $loop] shorted to Vcont -> LVS fails on the merged net (good layout passes, DRC clean)" [string map [list @L@ $loop @C@ [dict get $t8::clock $loop]] {
        t8::drawn @L@
        assert {[dict get [lb::looplvs @L@] pass]} "good layout does not pass LVS"
        set v [lb::loop_short @L@ @C@]
        assert {[dict get [signoff::drc @L@ $v] count] == 0} "the short variant should be DRC-clean (an LVS fault)"
        set r [lb::looplvs @L@ $v]
        assert {![dict get $r pass]} "@C@-vcont short not caught"
        set t [t8::report $r]
        lassign [t8::nets $t] nl ns
        assert {$nl == $ns - 1} "layout should have one net fewer: $nl vs $ns"
        assert {[lsearch -exact [t8::netpairs $t] {{(no matching net)} {Net: @C@}}] >= 0} "the clock @C@ swallowed by vcont not reported: [t8::netpairs $t]"
    }]
}
