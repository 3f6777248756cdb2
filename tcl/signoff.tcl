#!/usr/bin/env tclsh
# sentry-ring layout sign-off for a block BLK drawn by blocks/BLK/layout.tcl (Magic, sky130A):
#   signoff::draw BLK            -> build/layout/BLK/BLK.mag and BLK.gds
#   signoff::drc  BLK ?mag?      -> dict count N rules {message ...} (kit deck, drc(full), own session)
#   signoff::extract BLK ?mag?   -> LVS netlist build/layout/BLK/BLK_lvs.spice (own session)
#   signoff::lvs  BLK ?mag?      -> dict pass 0|1 match "..." property_errors 0|1 report file
#                                   (netgen, the kit's setup with exact MOS W/L: signoff::netgen_setup)
#   signoff::pex  BLK ?RC|C|RCraw? -> build/layout/BLK/BLK_pex.spice (RC) / BLK_pexc.spice (C only),
#                                   same .subckt name and pins as blocks/BLK/BLK.spice
#   signoff::area BLK ?mag?      -> dict um2 .. mm2 .. w .. h ..
# Command line: tclsh tcl/signoff.tcl BLK ?draw|drc|lvs|pex|area|all? (default all)
# Every Magic step is its own session: extracting after drc(full) in one session dropped the
# res_high_po resistors (shared/notes/flow-notes.md).
package require Tcl 8.6
namespace eval signoff {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable rc_ignore {vdd vss}   ;# nets extracted without a resistance network (see signoff::pex)
    variable mos_tol 1e-6          ;# LVS: relative W and L tolerance of a transistor (see signoff::netgen_setup)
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
# the schematic a block is checked against: blocks/BLK/BLK.spice, or env SIGNOFF_NETLIST_BLK
# (a candidate netlist under development; the layout script reads the same variable)
proc signoff::schematic {blk} {
    variable root
    if {[info exists ::env(SIGNOFF_NETLIST_$blk)]} { return [file normalize $::env(SIGNOFF_NETLIST_$blk)] }
    return [file join $root blocks $blk $blk.spice]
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
# netgen's setup for LVS: the kit's sky130A_setup.tcl, then every transistor's W and L
# tolerance set to mos_tol (relative). The kit's 1 % passes a transistor one 5 nm grid step too
# wide whenever it is wider than 0.5 um (xor_pd's 6 um output nfet at 6.005 um: 0.08 %); the
# drawn devices match their netlists exactly (every block and loop), so any difference is an
# error. The kit's tolerances of all other devices stay. Written to build/layout/netgen/.
proc signoff::netgen_setup {} {
    variable mos_tol
    set f [file join [dir netgen] sky130A_setup_lvs.tcl]
    set t "# written by tcl/signoff.tcl (signoff::netgen_setup): the kit's setup, MOS W/L tolerance $mos_tol\n"
    append t "source [list [file join [pdk] libs.tech netgen sky130A_setup.tcl]]\n"
    append t [string map [list @T@ $mos_tol] {foreach c {1 2} {
    foreach dev [cells list -all -circuit$c] {
        if {[regexp {^sky130_fd_pr__(special_)?[np]fet_} $dev]} { property "-circuit$c $dev" tolerance {w @T@} {l @T@} }
    }
}
}]
    if {![file exists $f] || [rd $f] ne $t} { wr $f $t }
    return $f
}
proc signoff::lvs {blk {mag ""}} {
    variable root
    set d [dir $blk]
    if {$mag eq ""} { set mag [file join $d $blk.mag] }
    set cell [file rootname [file tail $mag]]
    set lay [extract $blk $mag]
    set sch [schematic $blk]
    set rep [file join [file dirname $mag] ${cell}_lvs.report]
    set setup [netgen_setup]
    catch {exec netgen -batch lvs [list $lay $blk] [list $sch $blk] $setup $rep < /dev/null >& [file rootname $rep].log}
    set t [rd $rep]
    set unique [regexp {Circuits match uniquely} $t]
    set perr [regexp {Property errors were found} $t]
    set final [regexp -line {^Final result: (.*)$} $t -> fr]
    set lines [regexp -all -inline -line {^(?:Circuits match uniquely|Netlists do not match|Circuits do not match|Property errors were found|Top level cell failed pin matching|Final result:).*$} $t]
    return [dict create pass [expr {$unique && !$perr}] unique $unique property_errors $perr lines $lines report $rep layout $lay]
}
# RC and C-only extraction, one recipe (after the Magic author's, magic issue 528): flatten the
# cell, give the flat copy the block's name back, `extract do unique`, extract with coupling
# capacitance, then (RC) the resistance network by extresist on the flat cell, then ext2spice.
#
# The capacitance correction (why the RC netlist needs one): extresist reads every coupling
# capacitor of a net it splits and adds its value to the net's capacitance "moving it to the
# substrate" (resis/ResReadExt.c, magic issue 550), and distributes that sum over the sub-nodes
# (rnode lines of the .res.ext) as grounded capacitors; ext2spice keeps the original coupling
# capacitors as well (no killnode: a sub-node keeps the net's name) and the net's own grounded
# capacitance on that name. Each split net thus carried its coupling capacitance twice
# (n1: 8.3 fF in total by C-only extraction, 14.8 fF by RC; the whole excess, 6.48 fF, is n1's
# coupling sum). It was not `select top cell` as such: without a selection the explicit
# extresist did not run at all, so only the port nets (split by extract's built-in pass)
# carried the excess. signoff::fixcap rewrites the files between extresist and ext2spice: the
# sub-node capacitances of a split net are scaled so that they sum to the net's grounded
# capacitance from the .ext, and that lumped value is removed from the net's node line. The
# coupling capacitors stay as extracted (between the nets' named nodes); the grounded
# capacitance is spread over the sub-nodes in extresist's own proportions (wire area). Total C
# per net is then the C-only value; tcl/pexcheck.tcl proves it per node.
#
# Supplies vdd/vss: capacitance kept (grounded and coupling, lumped), no resistance network.
# With it Magic wrote small negative sub-node capacitors on vdd (div48: -0.62 fF; the sign
# error of extresist's one-breakpoint east-west case, magic issue 537) and ngspice stopped with
# "timestep too small"; the rails are wide and short, their IR drop belongs to a power-grid
# check of the finished tile, not to this block re-simulation.
# The .subckt gets the schematic's name and pin order.
# want: RC (default), C (capacitance only: the CI short form), RCraw (RC without the correction:
# the known double count, kept only so that the RC-vs-C check can be shown to catch it).
proc signoff::pex {blk {want RC}} {
    variable root
    set d [dir $blk]
    set sfx [dict get {RC pex C pexc RCraw pexraw} $want]
    set x [file join $d $sfx]; file delete -force $x; file mkdir $x
    set head [string map [list @C@ $blk @X@ $x] {
        load @C@ -dereference
        flatten @C@_flat
        load @C@_flat
        cellname delete @C@
        cellname rename @C@_flat @C@
        select top cell
        cd @X@
        extract do unique
        extract do capacitance
        extract do coupling
        extract no resistance
        extract all
    }]
    set tail [string map [list @C@ $blk @X@ $x] {
        cd @X@
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice subcircuit top on
        ext2spice cthresh 0
        ext2spice rthresh 0
        ext2spice extresist @R@
        ext2spice -o @C@_pex.spice @C@
    }]
    set mode C; set fix {}
    if {$want ne "C"} {
        set mode RC
        magic $d ${sfx}_ext "$head
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        [join [lmap n $::signoff::rc_ignore {list extresist ignore $n}] "\n        "]
        extresist all
        "
        if {![file exists [file join $x $blk.res.ext]]} { error "signoff: extresist of $blk wrote no $blk.res.ext" }
        if {$want eq "RC"} { set fix [fixcap [file join $x $blk]] }
        magic $d ${sfx}_spice [string map {@R@ on} $tail]
    } else {
        magic $d ${sfx}_ext "$head\n[string map {@R@ off} $tail]"
    }
    set t [rd [file join $x ${blk}_pex.spice]]
    # schematic pin order
    set s [rd [schematic $blk]]
    regexp -line "^\\.subckt\\s+$blk\\s+(.*)\$" $s -> spins
    if {![regexp -line "^\\.subckt\\s+$blk\\s+(.*)\$" $t -> lpins]} { error "signoff: pex netlist has no .subckt $blk" }
    foreach p $spins { if {$p ni $lpins} { error "signoff: pex netlist of $blk lacks pin $p (has: $lpins)" } }
    set t [regsub -line "^\\.subckt\\s+$blk\\s+.*\$" $t ".subckt $blk [string trim $spins]"]
    set t [canonical $t]
    set what [dict get {RC "RC extraction, sub-node C corrected by signoff::fixcap" C "C-only extraction" RCraw "RC extraction WITHOUT the C correction (double-counted coupling C: for checks only)"} $want]
    set t "* $blk extracted by tcl/signoff.tcl ($what, Magic, sky130A)\n$t"
    wr [file join $d ${blk}_$sfx.spice] $t
    return [dict create file [file join $d ${blk}_$sfx.spice] mode $mode fix $fix]
}
# Magic writes the same extraction in a different element order from run to run (hash order),
# which defeats the test suite's result cache (deck stamps include the netlist). Elements sorted
# by type and text, renumbered per type: the same layout gives the same file.
proc signoff::canonical {text} {
    set lines [split [regsub -all {\n\+} $text { }] \n]
    set out {}; set el {}; set inside 0
    foreach l $lines {
        if {[regexp -nocase {^\.subckt} $l]} { set inside 1; lappend out $l; continue }
        if {[regexp -nocase {^\.ends} $l]} {
            set n {}
            foreach e [lsort -index 1 [lsort -index 0 $el]] {
                lassign $e ty rest
                set k [expr {[dict exists $n $ty] ? [dict get $n $ty] : 0}]; dict set n $ty [expr {$k+1}]
                lappend out "$ty$k $rest"
            }
            set el {}; set inside 0; lappend out $l; continue
        }
        if {$inside && [regexp {^([CRXcrx])\S*\s+(.*)$} $l -> ty rest]} {
            # capacitor values to 4 significant digits (extresist's sums differ in the last digit
            # from run to run); ext2spice's "**FLOATING" remark dropped: fixcap reconnected those
            # nodes (tcl/pexcheck.tcl counts a truly floating capacitor as such)
            if {[string toupper $ty] eq "C" && [regexp {^(\S+\s+\S+)\s+([-+0-9.eE]+)([a-zA-Z]*)} $rest -> nn v u]} { set rest "$nn [format %.4g $v]$u" }
            lappend el [list [string toupper $ty] $rest]; continue
        }
        lappend out $l
    }
    return [join $out \n]
}
# The capacitance correction of an RC extraction (see signoff::pex): base = folder/cell of the
# .ext and .res.ext. Returns dict net -> {ground_aF rnode_sum_aF_before}.
proc signoff::fixcap {base} {
    set ext [rd $base.ext]; set res [rd $base.res.ext]
    # grounded C of every net from the .ext node lines: node "name" R C x y type ...
    set gnd {}
    foreach l [split $ext \n] {
        if {[regexp {^node "([^"]+)" (\S+) (\S+) } $l -> n r c]} { dict set gnd $n $c }
    }
    # extresist names the sub-nodes of an unlabeled net a_X_Y# as a_X_Y.nK / .tK and kills the
    # original node (killnode): its coupling capacitors would then float (ext2spice marks them
    # "**FLOATING") and count for nothing. One sub-node (the first internal .nK, else the first)
    # takes the original name back, as the labeled nets' main sub-node does.
    set killed {}
    foreach l [split $res \n] { if {[regexp {^killnode "([^"]+)"} $l -> n]} { dict set killed $n 1 } }
    set subs {}
    foreach l [split $res \n] {
        if {[regexp {^rnode "([^"]+)" } $l -> rn]} { dict lappend subs [signoff::netof $rn $gnd] $rn }
    }
    set ren {}
    dict for {n rl} $subs {
        if {![dict exists $killed $n]} continue
        set pick [lindex $rl 0]
        foreach rn $rl { if {[regexp {\.n[0-9]+$} $rn]} { set pick $rn; break } }
        dict set ren "\"$pick\"" "\"$n\""
    }
    set lines {}
    foreach l [split $res \n] {
        if {[regexp {^killnode "([^"]+)"} $l -> n] && [dict exists $subs $n]} continue
        lappend lines [string map $ren $l]
    }
    # sub-node capacitance sums per net
    set sum {}
    foreach l $lines {
        if {[regexp {^rnode "([^"]+)" \S+ (\S+) } $l -> rn c]} {
            set n [signoff::netof $rn $gnd]
            dict set sum $n [expr {([dict exists $sum $n] ? [dict get $sum $n] : 0.0) + $c}]
        }
    }
    set out {}; set log {}
    foreach l $lines {
        if {[regexp {^(rnode "([^"]+)" \S+ )(\S+)( .*)$} $l -> pre rn c post]} {
            set n [signoff::netof $rn $gnd]
            set g [expr {[dict exists $gnd $n] ? [dict get $gnd $n] : 0.0}]
            set s [dict get $sum $n]
            # a net with no sub-node capacitance at all keeps its lumped C on its node line
            if {$s != 0} { set l "$pre[format %.6g [expr {$c*$g/$s}]]$post" }
        }
        lappend out $l
    }
    set eout {}
    foreach l [split $ext \n] {
        if {[regexp {^(node "([^"]+)" \S+ )(\S+)( .*)$} $l -> pre n c post] && [dict exists $sum $n] && [dict get $sum $n] != 0} {
            set l "${pre}0$post"
            dict set log $n [list $c [dict get $sum $n]]
        }
        lappend eout $l
    }
    wr $base.res.ext [join $out \n]
    wr $base.ext [join $eout \n]
    return $log
}
# the .ext net of an extresist sub-node name (net.nK, net.tK, net; unlabeled nets lose their #)
proc signoff::netof {rn gnd} {
    regsub {\.[nt][0-9]+$} $rn {} n
    if {![dict exists $gnd $n] && [dict exists $gnd $n#]} { return $n# }
    return $n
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
# Bounding-box utilisation of a drawn block whose layout script wrote BLK.geo.tcl (`cells`: name
# -> {x1 y1 x2 y2} of each placed group: device rows, ring core, capacitors; channels and the
# routing between them count as unused): fraction of the bounding box they cover, overall and
# per quadrant (ll ul lr ur). A quadrant under 10 % is reported as empty.
proc signoff::utilisation {blk} {
    set d [dir $blk]
    set g [file join $d $blk.geo.tcl]
    if {![file exists $g]} { error "signoff::utilisation: no $g" }
    namespace eval ::signoff::geo [list source $g]
    set cells $::signoff::geo::cells
    set bb [rd [file join $d $blk.bbox]]
    lassign [lmap v $bb {expr {$v*0.005}}] X1 Y1 X2 Y2
    set xm [expr {0.5*($X1+$X2)}]; set ym [expr {0.5*($Y1+$Y2)}]
    set q [dict create ll [list $X1 $Y1 $xm $ym] ul [list $X1 $ym $xm $Y2] lr [list $xm $Y1 $X2 $ym] ur [list $xm $ym $X2 $Y2]]
    set tot 0.0; set cov {}
    dict for {k b} $q { dict set cov $k 0.0 }
    dict for {n b} $cells {
        lassign $b a c e f
        set tot [expr {$tot + ($e-$a)*($f-$c)}]
        dict for {k qb} $q {
            lassign $qb qa qc qe qf
            set w [expr {min($e,$qe) - max($a,$qa)}]; set h [expr {min($f,$qf) - max($c,$qc)}]
            if {$w > 0 && $h > 0} { dict set cov $k [expr {[dict get $cov $k] + $w*$h}] }
        }
    }
    set A [expr {($X2-$X1)*($Y2-$Y1)}]; set qa [expr {$A/4.0}]
    set empty {}
    dict for {k v} $cov { dict set cov $k [expr {$v/$qa}]; if {$v/$qa < 0.10} { lappend empty $k } }
    return [dict create util [expr {$tot/$A}] quadrants $cov empty $empty cells [dict size $cells]]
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
