# vco_csr3 layout (Magic, sky130A), second design: drawn for the ring. Every size is read from
# the netlist (env SIGNOFF_NETLIST_vco_csr3, default blocks/vco_csr3/vco_csr3.spice): a re-sizing is a re-run.
# Run by tcl/signoff.tcl (draw step), which sets env(SIGNOFF_OUT) to the output folder.
#
# Floorplan (bottom to top):
#   block : every top-level device of the netlist that is not a ring stage (bias network, band
#           switches, resistors, buffer and ring loads) in three rows with the channel router
#           of tcl/layoutlib.tcl: R row (res_high_po), N row (nfets, own p-tap ring), P row
#           (pfets, n-well with an n-tap ring); dummy poly stripes at both ends of the N and P rows.
#   core  : the ring, three identical tiles of the cell vco_stage (ll::stage: starver p,
#           inverter p, inverter n, starver n stacked; dummies at both ends of each device
#           row), abutted in the order XS1, XS3 (mirrored), XS2: each ring node then runs one
#           tile pitch on metal3 (n1: XS1 out -> XS2 in over XS3; n2: XS2 out -> XS3 in;
#           n3: XS3 out -> XS1 in), so the return from stage 3 to stage 1 is as short as the
#           others. p-tap ring around the nfets, n-tap ring (n-well) around the pfets.
#   pb, nb, vdd and the ring nodes leave the core downward on metal3 columns (left margin for
#   pb/nb/vdd, below each ring node's run for n1..n3) that continue into the block's channels;
#   one outer p-tap ring (vss) around everything.
set blk vco_csr3
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root tcl layoutlib.tcl]
set out [expr {[info exists env(SIGNOFF_OUT)] ? $env(SIGNOFF_OUT) : [file join $root build layout $blk]}]
set netlist [expr {[info exists env(SIGNOFF_NETLIST_vco_csr3)] ? $env(SIGNOFF_NETLIST_vco_csr3) : [file join $here vco_csr3.spice]}]
file mkdir $out; cd $out

# ---- netlist ----
proc readnet {file} {
    set f [open $file]; set t [read $f]; close $f
    set t [regsub -all {\n\+} $t { }]
    set subs {}; set cur ""
    foreach l [split $t \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $l -> name pins]} { set cur $name; dict set subs $name pins $pins; dict set subs $name devs {}; continue }
        if {[regexp -nocase {^\.ends} $l]} { set cur ""; continue }
        if {$cur eq "" || [string toupper [string index $l 0]] ne "X"} continue
        set nets {}; set model ""; set par {}
        foreach w [lrange $l 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $w -> k v]} { dict set par [string tolower $k] $v } elseif {$model eq "" && ![dict size $par]} { lappend nets $w }
        }
        set model [lindex $nets end]; set nets [lrange $nets 0 end-1]
        dict with subs $cur { lappend devs [list [lindex $l 0] $model $nets $par] }
    }
    return $subs
}
set subs [readnet $netlist]
if {![dict exists $subs vco_stage]} { error "layout: $netlist has no .subckt vco_stage" }
set stpins [dict get $subs vco_stage pins]
set spec {}
foreach d [dict get $subs vco_stage devs] {
    lassign $d name model nets par
    set key [string range $name 1 end]
    if {$key ni {MPS MPR MNR MNS}} { error "layout: vco_stage has an unexpected device $name" }
    set nf [expr {[dict exists $par nf] ? [dict get $par nf] : 1}]
    set m [expr {[dict exists $par m] ? [dict get $par m] : 1}]
    dict set spec $key [list $model [dict get $par w] [dict get $par l] $nf $m]
    dict set stnets $key $nets
}
# the tile's wiring assumes this connectivity (d g s b): check it
foreach {k want} {MPS {ps pb vdd vdd} MPR {out in ps vdd} MNR {out in ns vss} MNS {ns nb vss vss}} {
    set have [dict get $stnets $k]
    foreach h [lrange $have 0 3] w $want { if {$w in {pb nb vdd vss in out} && $h ne $w} { error "layout: vco_stage $k nets $have, the tile wires $want" } }
}
set stages {}; set topdevs {}; set loads {}
foreach d [dict get $subs vco_csr3 devs] {
    lassign $d name model nets par
    if {$model eq "vco_stage"} {
        set map {}; foreach p $stpins n $nets { dict set map $p $n }
        dict set stages $name $map
    } elseif {[lindex $nets 1] in {n1 n2 n3} && [regexp {(nfet|pfet)} $model -> k]} {
        # a ring load (gate on a ring node): drawn in the core, beside the node's straps
        set nf [expr {[dict exists $par nf] ? [dict get $par nf] : 1}]
        set m [expr {[dict exists $par m] ? [dict get $par m] : 1}]
        set kk [expr {$k eq "pfet" ? "P" : "N"}]
        set want [expr {$k eq "pfet" ? "vdd" : "vss"}]
        if {[lindex $nets 2] ne $want || [lindex $nets 3] ne $want} { error "layout: ring load $name: source/body [lrange $nets 2 3], the load slot ties them to $want" }
        if {[dict exists $loads [lindex $nets 1] $kk]} { error "layout: more than one [string tolower $kk]fet load on [lindex $nets 1]" }
        dict set loads [lindex $nets 1] $kk [list $model [dict get $par w] [dict get $par l] $nf $m [lindex $nets 0] $name]
    } else { lappend topdevs $d }
}
foreach n {n1 n2 n3} { foreach k {P N} { if {![dict exists $loads $n $k]} { error "layout: ring node $n has no [string tolower $k]fet load (the core draws one pfet and one nfet per node)" } } }
foreach n {n1 n2 n3} { if {[lindex [dict get $loads $n P] 5] ne [lindex [dict get $loads $n N] 5]} { error "layout: the loads of $n drive different nets" } }
if {[lsort [dict keys $stages]] ne {XS1 XS2 XS3}} { error "layout: expected stage instances XS1 XS2 XS3, got [dict keys $stages]" }
foreach {s i o} {XS1 n3 n1 XS2 n1 n2 XS3 n2 n3} {
    if {[dict get $stages $s in] ne $i || [dict get $stages $s out] ne $o} { error "layout: $s is [dict get $stages $s in] -> [dict get $stages $s out], the floorplan wants $i -> $o" }
}
set ringnodes {n1 n2 n3}

# ---- block rows from the top-level devices ----
set wmaxf 4.0  ;# tallest finger in the block rows (um)
set gapd 0.6 ; set gapr 0.9
# one netlist device as n parallel drawn units of equal width (netgen adds parallel widths)
proc mos {name gen w l nets} {
    set n [expr {int(ceil(double($w)/$::wmaxf - 1e-9))}]
    while {abs(round(200.0*$w/$n) - 200.0*$w/$n) > 1e-6} { incr n }
    if {$n <= 1} { return [list [list $name $gen [list w $w l $l] $nets]] }
    set r {}
    for {set i 0} {$i < $n} {incr i} { lappend r [list ${name}_$i $gen [list w [expr {double($w)/$n}] l $l] $nets] }
    return $r
}
set Rlist {}; set Clist {}; set Mlist {}; set Nrow {}; set Prow {}; set Lmax 0.15
foreach d $topdevs {
    lassign $d name model nets par
    set m [expr {[dict exists $par m] ? [dict get $par m] : 1}]
    if {[string match sky130_fd_pr__res_high_po* $model]} {
        set w [dict get $par w]
        if {abs($w-0.35) > 1e-6 && $model ne "sky130_fd_pr__res_high_po_0p35"} { error "layout: $name: only the 0.35 um res_high_po is drawn (w=$w)" }
        for {set i 0} {$i < $m} {incr i} { lappend Rlist [list [expr {$m > 1 ? "${name}_$i" : $name}] [dict get $par l] {*}[lrange $nets 0 1]] }
    } elseif {$model eq "sky130_fd_pr__cap_mim_m3_1"} {
        for {set i 0} {$i < $m} {incr i} { lappend Clist [list [expr {$m > 1 ? "${name}_$i" : $name}] [dict get $par w] [dict get $par l] {*}[lrange $nets 0 1]] }
    } elseif {[string match *nfet* $model] || [string match *pfet* $model]} {
        lassign $nets nd ng ns nb
        set want [expr {[string match *nfet* $model] ? "vss" : "vdd"}]
        if {$nb ne $want} { error "layout: $name body $nb (the rows tie every body to $want)" }
        set w [expr {[dict get $par w]*$m}]
        set l [dict get $par l]
        if {[string match *nfet* $model] && $nd eq $nb && $ns eq $nb && $l >= 1.0} {
            # a MOS capacitor (drain = source = body): long-gate units in rows of their own
            # inside the nfet ring (see below), one unit per netlist width up to 10 um
            set wu [dict get $par w]; set k $m
            while {$wu > 10.0 + 1e-9} { set wu [expr {$wu/2.0}]; set k [expr {$k*2}] }
            for {set i 0} {$i < $k} {incr i} { lappend Mlist [list ${name}_$i $model [list w $wu l $l] [list $nd $ng $ns]] }
            continue
        }
        set Lmax [expr {max($Lmax,$l)}]
        set u [mos $name $model $w $l [list $nd $ng $ns]]
        if {[string match *nfet* $model]} { lappend Nrow {*}$u } else { lappend Prow {*}$u }
    } else { error "layout: $name: no drawing for model $model" }
}
set dumN [list DUMN dummypoly [list l $Lmax h [expr {$wmaxf+0.26}]] {vss}]
set dumP [list DUMP dummypoly [list l $Lmax h [expr {$wmaxf+0.26}]] {vdd}]
set Nrow [concat [list $dumN] $Nrow [list $dumN]]
set Prow [concat [list $dumP] $Prow [list $dumP]]

# ---- draw ----
load $blk -force
snap internal
drc off
# the stage tile
set tile [ll::stage vco_stage $spec]
set TW [dict get $tile W]; set TH [dict get $tile H]
set N [ll::row $blk N $Nrow $gapd]
set P [ll::row $blk P $Prow $gapd]
set xR 0.0; set xN 0.0; set xP 0.0
set pr_x1 -2.6 ; set pr_y1 -1.0
# ---- core floorplan ----
set gap [dict get $tile gap]; lassign $gap ypt ynb
set tA [expr {$ypt + 0.25}] ; set tB [expr {$ypt + 0.95}]     ;# ring-node metal3 tracks (tile y)
set tL [dict get $tile L]; set tR [dict get $tile R]
# load slots: n3 left of XS1 (gate strap facing XS1's in), n1 between XS1 and XS3 (mirrored:
# gate facing XS1's out), n2 right of XS2 (mirrored: gate facing XS2's out)
set lsl {}
foreach n {n1 n2 n3} { dict set lsl $n [ll::loadslot ${blk}_load_$n $n [dict get $loads $n P] [dict get $loads $n N] $tile] }
# which load outputs leave the core (used by a block device)
set blocknets {}; foreach d $topdevs { foreach x [lindex $d 2] { dict set blocknets $x 1 } }
foreach n {n1} { if {[dict exists $blocknets [dict get $lsl $n out]]} { error "layout: the load of $n ([dict get $lsl $n out]) feeds the block, but n1's slot sits inside the core" } }
# cells left to right: {name cell mirrored width}
set order [list [list L3 ${blk}_load_n3 0 [dict get $lsl n3 W]] [list XS1 vco_stage 0 $TW] [list L1 ${blk}_load_n1 1 [dict get $lsl n1 W]] \
               [list XS3 vco_stage 1 $TW] [list XS2 vco_stage 0 $TW] [list L2 ${blk}_load_n2 1 [dict get $lsl n2 W]]]
set xcore 3.0
set cx {}; set x 0.0
foreach c $order { lassign $c nm cell mir w; dict set cx $nm [list $x $mir $w]; set x [expr {$x + $w}] }
set CW $x
# strap x (core coordinates)
proc sx {nm which} {
    lassign [dict get $::cx $nm] x0 mir w
    if {[string match XS* $nm]} { set x [expr {$which eq "in" ? $::tL : $::tR}] } else { set x [dict get $::lsl n[string index $nm 1] [expr {$which eq "in" ? "gx" : "dx"}]] }
    if {$mir} { set x [expr {$w - $x}] }
    return [expr {$x0 + $x}]
}
set runs [dict create \
    n3 [list [list [sx XS3 out] [sx XS1 in] [sx L3 in]] A] \
    n1 [list [list [sx XS1 out] [sx XS2 in] [sx L1 in]] B] \
    n2 [list [list [sx XS2 out] [sx XS3 in] [sx L2 in]] A]]
set cr_x1 [expr {$xcore - 2.6}] ; set cr_x2 [expr {$xcore + $CW + 1.2}]    ;# core ring vertical sides
# forced columns: pb/nb in the core's left margin, vdd on the ring side, load outputs that feed the block
set xpb [expr {$xcore - 1.0}] ; set xnb [expr {$xcore - 1.7}] ; set xvd $cr_x1
set force [dict create pb $xpb nb $xnb vdd $xvd]
foreach {n nm} {n3 L3 n2 L2} { set o [dict get $lsl $n out]; if {[dict exists $blocknets $o]} { dict set force $o [expr {$xcore + [sx $nm out]}] } }
# MOS-capacitor rows (M1, M2 ...), stacked above the nfet row inside its ring, each about as
# wide as the widest of the N/P rows and the ring core
set mrows {}
if {[llength $Mlist]} {
    set uw [expr {[dict get [lindex $Mlist 0 2] l] + 0.9}]
    set per [expr {max(2, int(floor(max([dict get $N w], [dict get $P w], $CW + 3.0)/($uw + $gapd))))}]
    set k 1
    for {set i 0} {$i < [llength $Mlist]} {incr i $per} {
        ll::row $blk M$k [lrange $Mlist $i [expr {$i+$per-1}]] $gapd
        lappend mrows M$k; incr k
    }
}
# Resistors folded into equal series segments (netgen adds series lengths) so that the R row is
# about as wide as the rows above it: segment length = total length x pitch / row width.
# Each extra segment adds two contact heads to the drawn resistance (the extracted netlist has them).
set rpitch [expr {0.35 + 0.56 + $gapr}]   ;# drawn body plus contact margins, plus the gap
set Rtot 0.0; foreach r $Rlist { set Rtot [expr {$Rtot + [lindex $r 1]}] }
set capw 0.0; foreach c $Clist { set capw [expr {max($capw, [lindex $c 1] + 1.9)}] }
set Rwidth [expr {max([dict get $N w], [dict get $P w], $CW + 6.0)}]
foreach m $mrows { set Rwidth [expr {max($Rwidth, [dict get $ll::rows $m w])}] }
set Lseg [expr {max(4.0, $Rtot*$rpitch/$Rwidth)}]
set Rrow {}
foreach r $Rlist {
    lassign $r name l a b
    set k [expr {int(ceil($l/$Lseg - 1e-9))}]
    while {abs(round(200.0*$l/$k) - 200.0*$l/$k) > 1e-6} { incr k }
    set ls [expr {round(200.0*$l/$k)/200.0}]
    set prev $a
    for {set i 0} {$i < $k} {incr i} {
        set next [expr {$i == $k-1 ? $b : "${name}_x$i"}]
        set nm [expr {$k > 1 ? "${name}_s$i" : $name}]
        set nets [expr {$i % 2 ? [list $next $prev] : [list $prev $next]}]
        lappend Rrow [list $nm sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $ls] $nets]
        set prev $next
    }
}
set R [ll::row $blk R $Rrow $gapr]
set wmax [expr {max([dict get $N w], [dict get $P w], [dict get $R w])}]
set nr_x1 -1.0
# MIM capacitors (bias-node filters): right of the rows and the core; those with the bottom plate
# on vss at the bottom (their plates drop to the outer p-tap ring's bottom side), those on vdd at
# the top. Each top plate reaches its net's column (left of the rows) on metal4 straight across
# (nothing else uses metal4); a vdd bottom plate through its own metal4 right-edge strip, fed on
# metal4 from the vdd column in the gap below it. Heights from the generator (l + 0.4 um, checked).
set Clist [concat [lsearch -all -inline -index 4 $Clist vss] [lsearch -all -inline -index 4 $Clist vdd]]
if {[llength $Clist] != [llength [lsearch -all -index 4 -regexp $Clist {^(vdd|vss)$}]]} { error "layout: a MIM capacitor's bottom plate is on neither vdd nor vss" }
foreach c $Clist { if {![dict exists $force [lindex $c 3]]} { error "layout: MIM top plate on [lindex $c 3]: no column for it" } }
set capgap 2.4
set ystack 0.0
set chans [dict create R.dn {R down} R.up {R up} N.dn {N down} N.up {N up} P.dn {P down} P.up {P up}]
set rsides [dict create R.* [dict create vss [list $pr_x1]] N.* [dict create vss [list $pr_x1 $nr_x1]] P.* [dict create vdd [list $nr_x1]]]
foreach m $mrows { dict set chans $m.dn [list $m down]; dict set chans $m.up [list $m up]; dict set rsides $m.* [dict create vss [list $pr_x1 $nr_x1]] }
ll::plan $chans $rsides {vss} $force
set pins {vdd vss vcont b3 b2 b1 b0 out}
set stubs {}
foreach p $pins {
    if {$p eq "vss" || [dict exists $ll::cols $p]} continue
    foreach k [lsort [dict keys $ll::ivals *,$p]] { set ch [lindex [split $k ,] 0]; dict set stubs $p [list $ch [ll::stub $ch $p 1.2]]; break }
}
set first [concat $ringnodes pb nb]
foreach ch [dict keys $chans] { set nt($ch) [ll::pack $ch $first] }
# y stacking of the block
set y $ystack
set yR [expr {$y + [ll::chan_height $nt(R.dn)]}]
set ytR [expr {$yR + [dict get $R h]}]
set pring_lo [expr {$ytR + [ll::chan_height $nt(R.up)] + 0.8}]
set yN [expr {$pring_lo + 0.8 + [ll::chan_height $nt(N.dn)]}]
set ytN [expr {$yN + [dict get $N h]}]
set ytop [expr {$ytN + [ll::chan_height $nt(N.up)]}]
foreach m $mrows {
    set ym($m) [expr {$ytop + [ll::chan_height $nt($m.dn)]}]
    set ytm($m) [expr {$ym($m) + [dict get $ll::rows $m h]}]
    set ytop [expr {$ytm($m) + [ll::chan_height $nt($m.up)]}]
}
set pring_hi [expr {$ytop + 0.8}]
set nring_lo [expr {$pring_hi + 1.6}]
set yP [expr {$nring_lo + 0.8 + [ll::chan_height $nt(P.dn)]}]
set ytP [expr {$yP + [dict get $P h]}]
set nring_hi [expr {$ytP + [ll::chan_height $nt(P.up)] + 0.8}]
# core: tile bottom so that its p-ring bottom side sits 1.6 above the block's n-ring top side
set ycore [expr {$nring_hi + 1.6 + 0.6 - [dict get $tile ypb]}]
set cyb [expr {$ycore + [dict get $tile ypb]}]   ;# core p-ring bottom side (centre)
set cyt [expr {$ycore + [dict get $tile ypt]}]
set cnb [expr {$ycore + [dict get $tile ynb]}]
set cnt [expr {$ycore + [dict get $tile ynt]}]
ll::place_row R $xR $yR
ll::place_row N $xN $yN
ll::place_row P $xP $yP
ll::settracks R.dn down $yR ; ll::settracks R.up up $ytR
ll::settracks N.dn down $yN ; ll::settracks N.up up $ytN
foreach m $mrows { ll::place_row $m 0.0 $ym($m); ll::settracks $m.dn down $ym($m); ll::settracks $m.up up $ytm($m) }
ll::settracks P.dn down $yP ; ll::settracks P.up up $ytP
# columns continue to the core's bottom (drops come down to cyb - 0.8)
set ydrop [expr {$cyb - 0.8}]
set ll::colext [dict create]
dict for {n x} $force { dict set ll::colext $n $ydrop }
# capacitor y: vss-plate capacitors from the outer ring's bottom side up, vdd-plate ones from
# the core's top down (the two groups fill the right side's lower and upper parts)
set yb [expr {$pr_y1 + 1.5}] ; set yt [expr {$cnt + 0.3}] ; set capy {}
foreach c $Clist {
    lassign $c name w l top bot
    if {$bot eq "vss"} { dict set capy $name [list $yb [expr {$yb + $l + 0.4}]]; set yb [expr {$yb + $l + 0.4 + $capgap}] } else { dict set capy $name [list [expr {$yt - $l - 0.4}] $yt]; set yt [expr {$yt - $l - 0.4 - $capgap}] }
}
if {$yb - $capgap > $yt + $capgap} { error "layout: the MIM capacitors do not fit beside the rows and the core" }
# one group only: centred on the right side (no empty quadrant above or below it)
set groups [lsort -unique [lmap c $Clist {lindex $c 4}]]
if {[llength $groups] == 1} {
    set lo 1e9; set hi -1e9
    dict for {k v} $capy { set lo [expr {min($lo,[lindex $v 0])}]; set hi [expr {max($hi,[lindex $v 1])}] }
    set sh [expr {0.5*(($pr_y1 + 1.5) + ($cnt + 0.3)) - 0.5*($lo + $hi)}]
    dict for {k v} $capy { dict set capy $k [list [expr {[lindex $v 0]+$sh}] [expr {[lindex $v 1]+$sh}]] }
}
set capstrap {}
foreach c $Clist {
    lassign $c name w l top bot
    lassign [dict get $capy $name] y1 y2
    dict set capstrap $name [expr {0.5*($y1+$y2)}]
    dict lappend ll::colext $top [expr {0.5*($y1+$y2)}]
    if {$bot eq "vdd"} { dict lappend ll::colext vdd [expr {$y1 - $capgap/2.0}] }
}
set colspan [ll::wire]
# capacitors: right of everything the rows and their tracks occupy
# (the R row and its channels count only if the capacitor column reaches down to them)
set rrows [concat {R N P} $mrows]
set xr 0.0
dict for {k iv} $ll::ivals { if {[lindex [split $k .] 0] in $rrows} { set xr [expr {max($xr,[lindex $iv 1])}] } }
dict for {n x} $ll::cols { set xr [expr {max($xr,$x)}] }
foreach r $rrows { set xr [expr {max($xr, [dict get $ll::rows $r x] + [dict get $ll::rows $r w])}] }
set xr [expr {max($xr, $cr_x2 + 0.6 - 2.6)}]
set capx [expr {$xr + 1.0 + 2.6}]
set caps {}
::magic::snap internal
foreach c $Clist {
    lassign $c name w l top bot
    lassign [dict get $capy $name] cy1 cy2
    box [ll::u $capx] [ll::u $cy1] [ll::u $capx] [ll::u $cy1]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l guard 0
    set bb [lmap v [box values] {ll::um $v}]
    if {abs([lindex $bb 3] - $cy2) > 0.02} { error "layout: MIM $name height [expr {[lindex $bb 3]-[lindex $bb 1]}], expected l + 0.4" }
    set cd [instance list celldef $name]; if {![file exists $cd.mag]} { writeall force $cd }
    lappend caps [list $name $top $bot $bb]
}
foreach c $caps {
    lassign $c name top bot bb
    lassign $bb x1 y1 x2 y2
    set xc [dict get $force $top]; set ys [dict get $capstrap $name]
    # column (metal3) to the strap (metal4): via3 only (no metal2 pad among the channels' tracks)
    ll::rect metal3 [expr {$xc-0.2}] [expr {$ys-0.2}] [expr {$xc+0.2}] [expr {$ys+0.2}] ; ll::rect via3 [expr {$xc-0.16}] [expr {$ys-0.16}] [expr {$xc+0.16}] [expr {$ys+0.16}]
    ll::rect metal4 [expr {$xc-0.3}] [expr {$ys-0.3}] [expr {$x1+3.0}] [expr {$ys+0.3}]
    if {$bot eq "vdd"} {
        set xv [dict get $force vdd]; set yg [expr {$y1 - $capgap/2.0}]
        ll::rect metal3 [expr {$xv-0.2}] [expr {$yg-0.2}] [expr {$xv+0.2}] [expr {$yg+0.2}] ; ll::rect via3 [expr {$xv-0.16}] [expr {$yg-0.16}] [expr {$xv+0.16}] [expr {$yg+0.16}]
        ll::rect metal4 [expr {$xv-0.3}] [expr {$yg-0.3}] $x2 [expr {$yg+0.3}]
        ll::rect metal4 [expr {$x2-0.48}] [expr {$yg-0.3}] [expr {$x2-0.02}] [expr {$y1+2.0}]
    } else {
        set xm [expr {0.5*($x1+$x2)}]; set yr $pr_y1
        ll::rect metal3 [expr {$xm-1.0}] $yr [expr {$xm+1.0}] [expr {$y1+0.5}]
        foreach dx {-0.7 0 0.7} { ll::via2 [expr {$xm+$dx}] $yr ; ll::via1 [expr {$xm+$dx}] $yr }
    }
}

# ---- core ----
foreach c $order {
    lassign $c nm cell mir w
    set x0 [expr {$xcore + [lindex [dict get $cx $nm] 0]}]
    box [ll::u $x0] [ll::u $ycore] [ll::u $x0] [ll::u $ycore]
    getcell $cell
    identify $nm
    if {$mir} { sideways }
}
# rings closed around the cells (the cells carry the horizontal sides over their width)
ll::tapring_around p $cr_x1 $cyb $cr_x2 $cyt $xcore [expr {$xcore+$CW}]
ll::tapring_around n $cr_x1 $cnb $cr_x2 $cnt $xcore [expr {$xcore+$CW}]
ll::rect nwell [expr {$cr_x1-0.6}] [expr {$cnb-0.5}] [expr {$cr_x2+0.6}] [expr {$cnt+0.6}]
# ring-node runs (metal3) and the via2s onto the cells' straps
dict for {n r} $runs {
    lassign $r xs tr
    set yt [expr {$ycore + ($tr eq "A" ? $tA : $tB)}]
    set a [tcl::mathfunc::min {*}$xs]; set b [tcl::mathfunc::max {*}$xs]
    ll::rect metal3 [expr {$xcore+$a-0.2}] [expr {$yt-0.15}] [expr {$xcore+$b+0.2}] [expr {$yt+0.15}]
    foreach x $xs { ll::via2 [expr {$xcore+$x}] $yt }
    ll::pin $n metal3 [expr {$xcore+0.5*($a+$b)-0.05}] [expr {$yt-0.05}] [expr {$xcore+0.5*($a+$b)+0.05}] [expr {$yt+0.05}]
}
# load outputs that feed the block: metal3 down from the drain strap
set ymid [expr {$ycore + 0.5*($ypt+$ynb)}]
foreach {n nm} {n3 L3 n2 L2} {
    set o [dict get $lsl $n out]
    if {![dict exists $force $o]} continue
    set xd [dict get $force $o]
    ll::via2 $xd $ymid
    ll::rect metal3 [expr {$xd-0.2}] $ydrop [expr {$xd+0.2}] [expr {$ymid+0.2}]
}
# pb: tile bus (metal1) extended left, via1+via2, metal3 down; nb the same
lassign [dict get $tile pbus] b1 b2
set ypb_ [expr {$ycore + 0.5*($b1+$b2)}]
ll::rect metal1 [expr {$xpb-0.16}] [expr {$ycore+$b1}] $xcore [expr {$ycore+$b2}]
ll::via1 $xpb $ypb_ ; ll::via2 $xpb $ypb_
ll::rect metal3 [expr {$xpb-0.2}] $ydrop [expr {$xpb+0.2}] [expr {$ypb_+0.2}]
lassign [dict get $tile nbus] b1 b2
set ynb_ [expr {$ycore + 0.5*($b1+$b2)}]
ll::rect metal1 [expr {$xnb-0.16}] [expr {$ycore+$b1}] $xcore [expr {$ycore+$b2}]
ll::via1 $xnb $ynb_ ; ll::via2 $xnb $ynb_
ll::rect metal3 [expr {$xnb-0.2}] $ydrop [expr {$xnb+0.2}] [expr {$ynb_+0.2}]
# vdd: n-ring left side down to the block on metal3
ll::via1 $xvd [expr {$cnb+0.3}] ; ll::via2 $xvd [expr {$cnb+0.3}]
ll::rect metal3 [expr {$xvd-0.2}] $ydrop [expr {$xvd+0.2}] [expr {$cnb+0.5}]

# ---- guard rings of the block and the outer ring ----
# each ring as wide as its row and that row's tracks
foreach r {N P} {
    set xr [dict get $ll::rows $r w]
    foreach rr [expr {$r eq "N" ? [concat N $mrows] : "P"}] {
        set xr [expr {max($xr, [dict get $ll::rows $rr w])}]
        dict for {k iv} $ll::ivals { if {[string match $rr.* $k]} { set xr [expr {max($xr, [lindex $iv 1])}] } }
    }
    set rx2($r) [expr {$xr + 1.0}]
}
ll::tapring p $nr_x1 $pring_lo $rx2(N) $pring_hi
ll::tapring n $nr_x1 $nring_lo $rx2(P) $nring_hi
ll::rect nwell [expr {$nr_x1-0.6}] [expr {$nring_lo-0.6}] [expr {$rx2(P)+0.6}] [expr {$nring_hi+0.6}]
set xmax [expr {max($rx2(N), $rx2(P), $cr_x2)}]
foreach c $caps { set xmax [expr {max($xmax, [lindex $c 3 2] - 0.5)}] }
dict for {k iv} $ll::ivals { set xmax [expr {max($xmax,[lindex $iv 1])}] }
dict for {n x} $ll::cols { set xmax [expr {max($xmax,$x)}] }
set pr_x2 [expr {$xmax + 1.4}] ; set pr_y2 [expr {$cnt + 1.6}]
ll::tapring p $pr_x1 $pr_y1 $pr_x2 $pr_y2
# core p-ring to the outer ring (vss) on metal1, left
ll::rect metal1 $pr_x1 [expr {$cyb-0.22}] $cr_x1 [expr {$cyb+0.22}]

# ---- pins (subckt order) and internal net names ----
set i 1
foreach p $pins {
    if {$p eq "vss"} {
        ll::pin vss metal1 [expr {$pr_x1-0.2}] [expr {$pr_y1-0.2}] [expr {$pr_x1+0.2}] [expr {$pr_y1+0.2}] $i
    } elseif {[dict exists $ll::cols $p] && [dict exists $colspan $p]} {
        set xc [dict get $ll::cols $p]; lassign [dict get $colspan $p] lo hi
        ll::pin $p metal3 [expr {$xc-0.2}] $lo [expr {$xc+0.2}] [expr {$lo+0.1}] $i
    } else {
        lassign [dict get $stubs $p] ch xs; set ys [dict get $ll::tracks $ch,$p]
        ll::pin $p metal2 [expr {$xs-0.1}] [expr {$ys-0.1}] [expr {$xs+0.1}] [expr {$ys+0.1}] $i
    }
    incr i
}
set labelled [concat $pins $ringnodes]
foreach n {n1 n2 n3} { lappend labelled [dict get $lsl $n out] }
foreach k [dict keys $ll::ivals] {
    set n [lindex [split $k ,] 1]
    if {$n in $labelled} continue
    lappend labelled $n; ll::netlabel $n
}
ll::sidecar [file join $out $blk.route.tcl] [dict create \
    pring_n [list p $nr_x1 $pring_lo $rx2(N) $pring_hi] \
    nring_p [list n $nr_x1 $nring_lo $rx2(P) $nring_hi] \
    pring_core [list p $pr_x1 $pr_y1 $pr_x2 $pr_y2] \
    pring_ring [list p $cr_x1 $cyb $cr_x2 $cyt] \
    nring_ring [list n $cr_x1 $cnb $cr_x2 $cnt]]
# geometry for the report: bounding box and the drawn area of every device and the core
set f [open [file join $out $blk.geo.tcl] w]
puts $f [list set tile $tile]
puts $f [list set core [list [expr {$cr_x1-0.6}] [expr {$cyb-0.3}] [expr {$cr_x2+0.6}] [expr {$cnt+0.6}]]]
puts $f [list set rows [dict map {k v} $ll::rows {list [dict get $v x] [dict get $v y] [dict get $v w] [dict get $v h]}]]
# placed groups (for the utilisation figure): device rows, the ring core with its rings, capacitors
set cells {}
dict for {k v} $ll::rows { lappend cells row$k [list [dict get $v x] [dict get $v y] [expr {[dict get $v x]+[dict get $v w]}] [expr {[dict get $v y]+[dict get $v h]}]] }
lappend cells core [list [expr {$cr_x1-0.3}] [expr {$cyb-0.3}] [expr {$cr_x2+0.3}] [expr {$cnt+0.6}]]
foreach c $caps { lappend cells [lindex $c 0] [lindex $c 3] }
puts $f [list set cells $cells]
close $f
select top cell
drc on
save $blk
gds write $blk
puts "DRAWN $blk bbox [box values]"
quit -noprompt
