#!/usr/bin/env tclsh
# sentry-ring layout sign-off for a block BLK drawn by blocks/BLK/layout.tcl (Magic, sky130A):
#   signoff::draw BLK            -> build/layout/BLK/BLK.mag and BLK.gds
#   signoff::drc  BLK ?mag?      -> dict count N rules {message ...} (kit deck, drc(full), own session)
#   signoff::extract BLK ?mag?   -> LVS netlist build/layout/BLK/BLK_lvs.spice (own session)
#   signoff::lvs  BLK ?mag?      -> dict pass 0|1 match "..." property_errors 0|1 report file
#   signoff::pex  BLK            -> build/layout/BLK/BLK_pex.spice, same .subckt name and pins as
#                                   blocks/BLK/BLK.spice (RC: extresist; C only if RC fails)
#   signoff::area BLK ?mag?      -> dict um2 .. mm2 .. w .. h ..
# Command line: tclsh tcl/signoff.tcl BLK ?draw|drc|lvs|pex|area|all? (default all)
# Every Magic step is its own session: extracting after drc(full) in one session dropped the
# res_high_po resistors (shared/notes/flow-notes.md).
package require Tcl 8.6
namespace eval signoff {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
proc signoff::pdk {} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/sky130A]} { error "signoff: PDK_ROOT has no sky130A" }
    return $::env(PDK_ROOT)/sky130A
}
# output folder: build/layout/BLK (env SIGNOFF_BUILD replaces build/layout, for experiments)
proc signoff::dir {blk} {
    variable root
    set base [expr {[info exists ::env(SIGNOFF_BUILD)] ? $::env(SIGNOFF_BUILD) : [file join $root build layout]}]
    set d [file join $base $blk]; file mkdir $d; return $d
}
proc signoff::rd {f} { set c [open $f]; set t [read $c]; close $c; return $t }
proc signoff::wr {f t} { set c [open $f w]; puts -nonewline $c $t; close $c; return $f }
# Run a Magic batch script (text) in folder d; returns the log text.
proc signoff::magic {d name script} {
    set sf [wr [file join $d $name.tcl] "if {\[catch {\n$script\n} e\]} { puts \"SIGNOFF-ERROR \$::errorInfo\" }\nquit -noprompt\n"]
    set rc [file join [pdk] libs.tech magic sky130A.magicrc]
    set cwd [pwd]; cd $d
    catch {exec magic -dnull -noconsole -rcfile $rc $sf < /dev/null >& $name.log}
    cd $cwd
    set log [rd [file join $d $name.log]]
    if {[regexp -line {SIGNOFF-ERROR (.*)$} $log -> m]} { error "signoff: magic $name failed: $m (see [file join $d $name.log])" }
    return $log
}
proc signoff::draw {blk} {
    variable root
    set d [dir $blk]
    set script [file join $root blocks $blk layout.tcl]
    if {![file exists $script]} { error "signoff: no $script" }
    foreach f [glob -nocomplain -directory $d *.mag *.gds] { file delete $f }
    set ::env(SIGNOFF_OUT) $d
    magic $d draw "source [list $script]"
    if {![file exists [file join $d $blk.mag]]} { error "signoff: draw of $blk wrote no $blk.mag" }
    return [file join $d $blk.mag]
}
# DRC with the kit's full deck; mag: a .mag file (default the block's)
proc signoff::drc {blk {mag ""}} {
    set d [dir $blk]
    if {$mag eq ""} { set mag [file join $d $blk.mag] }
    set cell [file rootname [file tail $mag]]
    set out [file join $d $cell.drc.txt]
    magic [file dirname $mag] drc_$cell [string map [list @C@ $cell @O@ $out] {
        load @C@ -dereference
        select top cell
        drc style drc(full)
        drc euclidean on
        drc check
        drc catchup
        set n 0; set t ""
        foreach {why boxes} [drc listall why] { incr n [llength $boxes]; append t "[llength $boxes]\t$why\n" }
        set f [open @O@ w]; puts -nonewline $f "total $n\n$t"; close $f
    }]
    set t [rd $out]
    regexp {^total (\d+)} $t -> n
    set rules {}
    foreach l [lrange [split [string trim $t] \n] 1 end] { lappend rules [lindex [split $l \t] 1] }
    return [dict create count $n rules $rules file $out]
}
# The extracted device names of the kit's fixed-width resistors are written as the generic
# device with its width (the kit's own model file defines res_high_po_0p35 as
# res_high_po w=0.35, libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice)
proc signoff::generic_res {text} {
    foreach {suf w} {0p35 0.35 0p69 0.69 1p41 1.41 2p85 2.85 5p73 5.73} {
        set text [regsub -all -line "sky130_fd_pr__res_high_po_${suf}( .*)\$" $text "sky130_fd_pr__res_high_po w=$w\\1"]
    }
    return $text
}
# LVS extraction of a .mag (flattened copy), own session -> spice file
proc signoff::extract {blk {mag ""}} {
    set d [dir $blk]
    if {$mag eq ""} { set mag [file join $d $blk.mag] }
    set cell [file rootname [file tail $mag]]
    set md [file dirname $mag]
    set x [file join $md ${cell}_x]; file delete -force $x; file mkdir $x
    magic $md ext_$cell [string map [list @C@ $cell @X@ $x] {
        load @C@ -dereference
        flatten @C@_flat
        load @C@_flat
        cd @X@
        extract no all
        extract all
        ext2spice lvs
        ext2spice -o @C@_lvs.spice
    }]
    set sp [file join $x ${cell}_lvs.spice]
    if {![file exists $sp]} { error "signoff: extraction of $cell wrote nothing" }
    set t [generic_res [rd $sp]]
    set t [regsub -all {@C@_flat} [string map [list @C@ $cell] $t] $blk]
    set t [string map [list ${cell}_flat $blk] $t]
    return [wr [file join $md ${cell}_lvs.spice] $t]
}
proc signoff::lvs {blk {mag ""}} {
    variable root
    set d [dir $blk]
    if {$mag eq ""} { set mag [file join $d $blk.mag] }
    set cell [file rootname [file tail $mag]]
    set lay [extract $blk $mag]
    set sch [file join $root blocks $blk $blk.spice]
    set rep [file join [file dirname $mag] ${cell}_lvs.report]
    set setup [file join [pdk] libs.tech netgen sky130A_setup.tcl]
    catch {exec netgen -batch lvs [list $lay $blk] [list $sch $blk] $setup $rep < /dev/null >& [file rootname $rep].log}
    set t [rd $rep]
    set unique [regexp {Circuits match uniquely} $t]
    set perr [regexp {Property errors were found} $t]
    set final [regexp -line {^Final result: (.*)$} $t -> fr]
    set lines [regexp -all -inline -line {^(?:Circuits match uniquely|Netlists do not match|Circuits do not match|Property errors were found|Top level cell failed pin matching|Final result:).*$} $t]
    return [dict create pass [expr {$unique && !$perr}] unique $unique property_errors $perr lines $lines report $rep layout $lay]
}
# RC extraction; falls back to C only (cthresh 0) if the RC run fails. The supply nets vdd/vss
# keep their capacitance but no resistance network: with it, Magic wrote small negative
# capacitors on vdd (div48: -0.62 fF) and ngspice stopped with "timestep too small"; the rails'
# IR drop belongs to a power-grid check of the finished tile, not to this block re-simulation.
# The .subckt gets the schematic's name and pin order.
# want C: capacitance only (the CI short form: the RC netlist of the VCO simulates ~6x slower).
proc signoff::pex {blk {want RC}} {
    variable root
    set d [dir $blk]
    set sfx [expr {$want eq "C" ? "pexc" : "pex"}]
    set x [file join $d $sfx]; file delete -force $x; file mkdir $x
    set mode RC
    set rc_script [string map [list @C@ $blk @X@ $x] {
        load @C@ -dereference
        flatten @C@_flat
        load @C@_flat
        select top cell
        cd @X@
        extract do capacitance
        extract do coupling
        extract do resistance
        extract all
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist ignore vdd
        extresist ignore vss
        extresist all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice rthresh 0
        ext2spice extresist on
        ext2spice -o @C@_pex.spice
    }]
    if {$want eq "C" || [catch {magic $d pex $rc_script} e] || ![file exists [file join $x ${blk}_pex.spice]]} {
        set mode C
        magic $d pexc [string map [list @C@ $blk @X@ $x] {
            load @C@ -dereference
            flatten @C@_flat
            load @C@_flat
            cd @X@
            extract do capacitance
            extract do coupling
            extract all
            ext2spice lvs
            ext2spice cthresh 0
            ext2spice -o @C@_pex.spice
        }]
    }
    set t [rd [file join $x ${blk}_pex.spice]]
    set t [string map [list ${blk}_flat $blk] $t]
    # schematic pin order
    set s [rd [file join $root blocks $blk $blk.spice]]
    regexp -line "^\\.subckt\\s+$blk\\s+(.*)\$" $s -> spins
    if {![regexp -line "^\\.subckt\\s+$blk\\s+(.*)\$" $t -> lpins]} { error "signoff: pex netlist has no .subckt $blk" }
    foreach p $spins { if {$p ni $lpins} { error "signoff: pex netlist of $blk lacks pin $p (has: $lpins)" } }
    set t [regsub -line "^\\.subckt\\s+$blk\\s+.*\$" $t ".subckt $blk [string trim $spins]"]
    set t "* $blk extracted by tcl/signoff.tcl ($mode extraction, Magic, sky130A)\n$t"
    wr [file join $d ${blk}_$sfx.spice] $t
    return [dict create file [file join $d ${blk}_$sfx.spice] mode $mode]
}
proc signoff::area {blk {mag ""}} {
    set d [dir $blk]
    if {$mag eq ""} { set mag [file join $d $blk.mag] }
    set cell [file rootname [file tail $mag]]
    set out [file join $d $cell.bbox]
    magic [file dirname $mag] area_$cell [string map [list @C@ $cell @O@ $out] {
        load @C@ -dereference
        select top cell
        set f [open @O@ w]; puts $f [box values]; close $f
    }]
    lassign [rd $out] a b c e
    # internal units of 0.005 um (sky130A, magscale 1 2)
    set w [expr {($c-$a)*0.005}]; set h [expr {($e-$b)*0.005}]
    return [dict create w $w h $h um2 [expr {$w*$h}] mm2 [expr {$w*$h*1e-6}]]
}
# ---- layout variants (faults) generated by command from the good layout ----
# Edit a copy of build/layout/BLK/BLK.mag with Magic commands (coordinates through the helper
# `r layer x1 y1 x2 y2 paint|erase` in um); writes BLK_<name>.mag and .gds, returns the .mag.
proc signoff::variant {blk name edits} {
    set d [dir $blk]
    set v ${blk}_$name
    foreach f [glob -nocomplain -directory $d $v.*] { file delete $f }
    magic $d var_$name [string map [list @C@ $blk @V@ $v @E@ $edits] {
        load @C@ -dereference
        snap internal
        drc off
        proc r {layer x1 y1 x2 y2 op} {
            box [expr {round($x1*200)}] [expr {round($y1*200)}] [expr {round($x2*200)}] [expr {round($y2*200)}]
            ::magic::$op $layer
        }
        @E@
        cellname rename @C@ @V@
        save @V@
        gds write @V@
    }]
    return [file join $d $v.mag]
}
proc signoff::route {blk} { set d [dir $blk]; namespace eval ::signoff::rt [list source [file join $d $blk.route.tcl]]; return [file join $d $blk.route.tcl] }
# the tap ring `ring` (a name in the layout's route file) removed, all its layers
proc signoff::ring_removed {blk ring} {
    route $blk
    lassign [dict get $::signoff::rt::rings $ring] kind x1 y1 x2 y2
    set e ""
    foreach l [ringlayers $kind] {
        foreach {a b c dd} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
            append e "r $l [expr {$a-0.36}] [expr {$b-0.36}] [expr {$c+0.36}] [expr {$dd+0.36}] erase\n"
        }
    }
    return [variant $blk noring $e]
}
# a 1 um gap cut through the ring `ring` (all its layers) in the middle of its left side
proc signoff::ring_broken {blk ring} {
    route $blk
    lassign [dict get $::signoff::rt::rings $ring] kind x1 y1 x2 y2
    set ym [expr {0.5*($y1+$y2)}]; set e ""
    foreach l [ringlayers $kind] { append e "r $l [expr {$x1-0.36}] [expr {$ym-0.5}] [expr {$x1+0.36}] [expr {$ym+0.5}] erase\n" }
    return [variant $blk ringgap $e]
}
proc signoff::ringlayers {kind} {
    return [expr {$kind eq "p" ? {psubdiffcont psubdiff viali locali metal1} : {nsubdiffcont nsubdiff viali locali metal1}}]
}
# the pin net `net` opened: its metal2 pin stub cut between the last device strap and the label
proc signoff::pin_open {blk net} {
    route $blk
    foreach k [lsort [dict keys $::signoff::rt::segs]] {
        lassign [split $k ,] ch n
        if {$n ne $net} continue
        lassign [dict get $::signoff::rt::segs $k] a b
        set y [dict get $::signoff::rt::tracks $k]
        return [variant $blk open_$net "r metal2 [expr {$b-0.9}] [expr {$y-0.25}] [expr {$b-0.5}] [expr {$y+0.25}] erase"]
    }
    error "signoff::pin_open: no track of $net in $blk"
}
# spacing cut: a metal2 bump on one track pulled to 0.10 um of the next track of the same
# channel (met2.2 asks 0.14 um); returns {mag description}
proc signoff::spacing_cut {blk} {
    route $blk
    set tr $::signoff::rt::tracks; set sg $::signoff::rt::segs; set tw $::signoff::rt::tw
    foreach k1 [lsort [dict keys $sg]] {
        lassign [split $k1 ,] c1 n1; lassign [dict get $sg $k1] a1 b1; set y1 [dict get $tr $k1]
        foreach k2 [lsort [dict keys $sg]] {
            lassign [split $k2 ,] c2 n2
            if {$c1 ne $c2 || $k1 eq $k2} continue
            lassign [dict get $sg $k2] a2 b2; set y2 [dict get $tr $k2]
            set lo [expr {max($a1,$a2)}]; set hi [expr {min($b1,$b2)}]
            if {$y2 > $y1 && $y2-$y1 < 0.7 && $hi-$lo > 2.0} {
                set x [expr {0.5*($lo+$hi)}]
                set top [expr {$y2 - $tw/2 - 0.10}]
                set m [variant $blk spacing "r metal2 [expr {$x-0.25}] [expr {$y1}] [expr {$x+0.25}] $top paint"]
                return [list $m "metal2 of $n1 pulled to 0.10 um of $n2 at x=[format %.2f $x] ($c1)"]
            }
        }
    }
    error "signoff::spacing_cut: no pair of neighbouring tracks in $blk"
}
proc signoff::main {argv} {
    lassign $argv blk step
    if {$blk eq ""} { puts stderr "usage: tclsh tcl/signoff.tcl BLK ?draw|drc|lvs|pex|area|all?"; exit 2 }
    if {$step eq ""} { set step all }
    set ok 1
    if {$step in {draw all}} { puts "draw: [draw $blk]" }
    if {$step in {drc all}} {
        set r [drc $blk]; puts "drc: [dict get $r count] errors"
        foreach m [dict get $r rules] { puts "  $m" }
        if {[dict get $r count] != 0} { set ok 0 }
    }
    if {$step in {lvs all}} {
        set r [lvs $blk]; puts "lvs: [expr {[dict get $r pass] ? "PASS" : "FAIL"}] ([dict get $r report])"
        foreach l [dict get $r lines] { puts "  $l" }
        if {![dict get $r pass]} { set ok 0 }
    }
    if {$step in {pex all}} { set r [pex $blk]; puts "pex: [dict get $r file] ([dict get $r mode])" }
    if {$step in {area all}} { set r [area $blk]; puts [format "area: %.2f x %.2f um = %.1f um2 = %.5f mm2" [dict get $r w] [dict get $r h] [dict get $r um2] [dict get $r mm2]] }
    exit [expr {$ok ? 0 : 1}]
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} { signoff::main $argv }
