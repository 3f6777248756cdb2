# sentry-ring: a loop (loop_a, loop_b, loop_c) laid out whole in Magic (sky130A), issue 14 item 3.
# Sourced inside Magic by blocks/<loop>/layout.tcl (run by signoff::draw <loop>):
#     source tcl/looplayout.tcl ; lp::init <loop> ; lp::place ... ; lp::path ... ; lp::finish
# The blocks are NOT copied: each is drawn by its own script (signoff::draw <blk>: vco_csr3 and
# div48 through their layout.tcl, the loop blocks through lb::draw) into build/layout/<blk>/, and
# its generated .mag files are taken into the loop's folder as they are (so that the loop's .mag
# loads with `load -dereference`, as signoff::drc/extract do). A new VCO layout is a re-run.
# Where each block's pins are is READ from its generated .mag (port labels), so the top routing
# follows the block; the routing is drawn by the loop script from those pin positions.
# Coordinates in um (0.005 um internal units), origin: lower-left of the loop's first block.
namespace eval lp {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable insts {}     ;# inst -> dict cell orient bb {x1 y1 x2 y2}(top, um) cbb (child, um)
    variable out ""
    variable loop ""
    variable wid [dict create metal1 0.4 metal2 0.4 metal3 0.4 metal4 0.4 metal5 1.6]
}
proc lp::u {x} { return [expr {round($x*200.0)}] }
proc lp::rect {layer x1 y1 x2 y2} {
    ::magic::box [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    ::magic::paint $layer
}
# draw the blocks the loop uses (env LOOP_REUSE=1: keep a block already drawn) and take their
# generated .mag files into the loop's folder; then open the loop's cell
proc lp::init {loop blocks} {
    variable root; variable out; variable insts {}
    set lp::loop $loop
    set out [expr {[info exists ::env(SIGNOFF_OUT)] ? $::env(SIGNOFF_OUT) : [file join $root build layout $loop]}]
    file mkdir $out
    set keep [expr {[info exists ::env(SIGNOFF_OUT)] ? $::env(SIGNOFF_OUT) : ""}]
    set keepb [expr {[info exists ::env(SIGNOFF_BUILD)] ? $::env(SIGNOFF_BUILD) : ""}]
    set keepr [expr {[info exists ::env(SENTRY_ROOT)] ? $::env(SENTRY_ROOT) : ""}]
    if {![namespace exists ::signoff]} { uplevel #0 [list source [file join $root tcl signoff.tcl]] }
    set reuse [expr {[info exists ::env(LOOP_REUSE)] && $::env(LOOP_REUSE)}]
    # each block drawn by its own script into the loop's folder (sub/<blk>), so that a loop never
    # races another run over build/layout/<blk>; div48's script writes <root>/build/layout/div48
    # with root = $SENTRY_ROOT: a root of its own under sub/ (holding the netlist it reads)
    variable bdir
    set sub [file join $out sub]
    foreach b $blocks {
        set base [expr {$b eq "div48" ? [file join $sub root build layout] : $sub}]
        set bdir($b) [file join $base $b]
        set m [file join $bdir($b) $b.mag]
        if {!$reuse || ![file exists $m]} {
            unset -nocomplain ::env(SIGNOFF_OUT)
            set ::env(SIGNOFF_BUILD) $base
            set cwd [pwd]
            # the netlist the block's script reads, kept beside the drawn block (the loop's LVS
            # compares against what was drawn, even if the netlist is edited meanwhile)
            file mkdir $sub
            file copy -force [signoff::schematic $b] [file join $sub $b.spice]
            if {$b eq "div48"} {
                file mkdir [file join $sub root blocks div48]
                file copy -force [file join $sub $b.spice] [file join $sub root blocks div48 div48.spice]
                set ::env(SENTRY_ROOT) [file join $sub root]
            }
            try { signoff::draw $b } finally {
                cd $cwd
                if {$keepr ne ""} { set ::env(SENTRY_ROOT) $keepr } else { unset -nocomplain ::env(SENTRY_ROOT) }
                if {$keepb ne ""} { set ::env(SIGNOFF_BUILD) $keepb } else { unset -nocomplain ::env(SIGNOFF_BUILD) }
            }
        }
    }
    if {$keep ne ""} { set ::env(SIGNOFF_OUT) $keep } else { unset -nocomplain ::env(SIGNOFF_OUT) }
    # the blocks' .mag files into the loop's folder: a cell name met twice must be the same cell
    foreach f [glob -nocomplain -directory $out *.mag] { file delete $f }
    set seen {}
    foreach b $blocks {
        # the block's cell and every cell it uses (the `use` lines, recursively)
        set todo [list $b]; set cells {}
        while {[llength $todo]} {
            set todo [lassign $todo c]
            if {$c in $cells} continue
            lappend cells $c
            set f [file join $bdir($b) $c.mag]
            if {![file exists $f]} continue  ;# a kit library cell, found by the kit's search path
            foreach {- u} [regexp -all -inline -line {^use (\S+) } [signoff::rd $f]] { lappend todo $u }
        }
        foreach c $cells {
            set f [file join $bdir($b) $c.mag]
            if {![file exists $f]} continue
            set body [regsub -line -all {^timestamp .*$} [signoff::rd $f] {}]
            if {[dict exists $seen $c]} {
                if {[dict get $seen $c] ne $body} { error "lp::init: cell $c differs between [dict get $seen $c,from] and $b" }
                continue
            }
            dict set seen $c $body; dict set seen $c,from $b
            file copy -force $f [file join $out $c.mag]
        }
    }
    cd $out
    ::magic::load $loop -force
    ::magic::snap internal
    ::magic::drc off
}
# the port labels of a block's .mag: dict name -> {layer x1 y1 x2 y2} (um, the block's coordinates)
proc lp::ports {cell} {
    variable out
    set ls [split [signoff::rd [file join $out $cell.mag]] \n]
    set r {}
    for {set i 0} {$i < [llength $ls]} {incr i} {
        if {[regexp {^(?:rlabel|flabel) (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} [lindex $ls $i] -> lay a b c d nm]
            && [string match "port *" [lindex $ls [expr {$i+1}]]]} {
            dict set r $nm [list $lay [expr {$a/200.0}] [expr {$b/200.0}] [expr {$c/200.0}] [expr {$d/200.0}]]
        }
    }
    return $r
}
# orientation: N, FX (mirrored about a vertical axis), FY (about a horizontal axis), R90 (clockwise),
# R180, R270; the point (x,y) of the child in that orientation (before the offset)
proc lp::orient {o x y} {
    switch $o {
        N { list $x $y } FX { list [expr {-$x}] $y } FY { list $x [expr {-$y}] }
        R90 { list $y [expr {-$x}] } R180 { list [expr {-$x}] [expr {-$y}] } R270 { list [expr {-$y}] $x }
        default { error "lp: orientation $o" }
    }
}
# child bounding box (um) of a cell
proc lp::cellbb {cell} {
    ::magic::load $cell
    ::magic::select top cell
    set b [lmap v [::magic::box values] {expr {$v/200.0}}]
    ::magic::load $lp::loop
    return $b
}
# place cell as instance inst with its bounding box's lower-left at (x,y), orientation o
proc lp::place {inst cell x y {o N}} {
    variable insts
    set cbb [cellbb $cell]
    ::magic::box [u $x] [u $y] [u $x] [u $y]
    ::magic::getcell $cell
    ::magic::identify $inst
    switch $o {
        N {} FX { ::magic::sideways } FY { ::magic::upsidedown } R90 { ::magic::clockwise 90 }
        R180 { ::magic::clockwise 180 } R270 { ::magic::clockwise 270 }
    }
    ::magic::select clear; ::magic::select cell $inst
    set bb [lmap v [::magic::box values] {expr {$v/200.0}}]
    lassign $bb X1 Y1
    if {abs($X1-$x) > 1e-6 || abs($Y1-$y) > 1e-6} {
        ::magic::move [u [expr {$x-$X1}]] [u [expr {$y-$Y1}]]
        set bb [lmap v [::magic::box values] {expr {$v/200.0}}]
    }
    ::magic::select clear
    dict set insts $inst [dict create cell $cell orient $o bb $bb cbb $cbb]
    return $bb
}
# the VCO's orientation that puts its vcont pin on its right half (the filter side): N or FX
proc lp::vcoorient {} {
    lassign [cellbb vco_csr3] a b c d
    set x [lindex [dict get [ports vco_csr3] vcont] 1]
    return [expr {$x - $a < 0.5*($c - $a) ? "FX" : "N"}]
}
proc lp::size {cell} { lassign [cellbb $cell] a b c d; return [list [expr {$c-$a}] [expr {$d-$b}]] }
proc lp::bb {i} { return [dict get $lp::insts $i bb] }
# a placed block's point (child coordinates) in the loop's coordinates
proc lp::xf {i x y} {
    set d [dict get $lp::insts $i]
    set o [dict get $d orient]
    lassign [dict get $d cbb] a b c e
    set xs {}; set ys {}
    foreach {p q} [list $a $b $a $e $c $b $c $e] { lassign [orient $o $p $q] px py; lappend xs $px; lappend ys $py }
    lassign [dict get $d bb] X1 Y1
    lassign [orient $o $x $y] px py
    return [list [expr {$px - [tcl::mathfunc::min {*}$xs] + $X1}] [expr {$py - [tcl::mathfunc::min {*}$ys] + $Y1}]]
}
# pin `name` of instance i: {layer xc yc x1 y1 x2 y2} in the loop's coordinates
proc lp::pin {i name} {
    set p [dict get [ports [dict get $lp::insts $i cell]] $name]
    lassign $p lay a b c d
    lassign [xf $i $a $b] x1 y1; lassign [xf $i $c $d] x2 y2
    return [list $lay [expr {0.5*($x1+$x2)}] [expr {0.5*($y1+$y2)}] [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
}
proc lp::pxy {i name} { return [lrange [pin $i $name] 1 2] }
# via stack at (x,y) from metal level l1 to l2 (1..5), with pads
proc lp::stack {x y l1 l2} {
    if {$l1 > $l2} { lassign [list $l2 $l1] l1 l2 }
    proc sq {layer x y h} { lp::rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
    for {set l $l1} {$l < $l2} {incr l} {
        switch $l {
            1 { sq metal1 $x $y 0.16; sq metal2 $x $y 0.16; sq via1 $x $y 0.13 }
            2 { sq via2 $x $y 0.14; lp::rect metal2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}] }
            3 { sq via3 $x $y 0.16; sq metal4 $x $y 0.2 }
            4 { sq metal4 $x $y 0.8; sq metal5 $x $y 0.8; sq via4 $x $y 0.59 }
        }
    }
    # a metal3 pad that only joins two vias: 0.5 um square (met3.6 minimum area)
    if {$l1 <= 2 && $l2 >= 4} { sq metal3 $x $y 0.25 } elseif {$l1 == 2 || $l1 == 3} { sq metal3 $x $y 0.2 }
}
proc lp::lev {layer} { return [string index $layer end] }
# Manhattan path on one layer through points {x y x y ...}, width w (default the layer's)
proc lp::path {layer pts {w ""}} {
    if {$w eq ""} { set w [dict get $lp::wid $layer] }
    set h [expr {$w/2.0}]
    foreach {x1 y1} [lrange $pts 0 end-2] {x2 y2} [lrange $pts 2 end] {
        if {$x2 eq ""} break
        if {abs($x1-$x2) > 1e-9 && abs($y1-$y2) > 1e-9} { error "lp::path: not Manhattan ($x1,$y1)-($x2,$y2)" }
        rect $layer [expr {min($x1,$x2)-$h}] [expr {min($y1,$y2)-$h}] [expr {max($x1,$x2)+$h}] [expr {max($y1,$y2)+$h}]
    }
}
# pin i.name taken up to metal level l at its centre (a stack); returns {x y}
proc lp::up {i name l} {
    lassign [pin $i $name] lay x y
    stack $x $y [lev $lay] $l
    return [list $x $y]
}
# a top-level pin label (port) on layer at (x,y), square of side s
proc lp::toppin {name layer x y idx {s 0.4}} {
    set h [expr {$s/2.0}]
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    ::magic::box [u [expr {$x-$h}]] [u [expr {$y-$h}]] [u [expr {$x+$h}]] [u [expr {$y+$h}]]
    ::magic::label $name c $layer
    ::magic::port make $idx
}
# bounding box (um) of the given instances
proc lp::bbof {insts} {
    set xs {}; set ys {}
    foreach i $insts { lassign [bb $i] a b c d; lappend xs $a $c; lappend ys $b $d }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}
# save (mag + gds) and write the placement sidecar <loop>.lp.tcl (instances, bounding boxes, and
# the caller's extra dict: nets drawn, fault sites)
proc lp::finish {extra} {
    variable out; variable loop
    ::magic::select top cell
    set bb [lmap v [::magic::box values] {expr {$v/200.0}}]
    ::magic::drc on
    ::magic::save $loop
    ::magic::gds write $loop
    set f [open [file join $out $loop.lp.tcl] w]
    puts $f "# written by tcl/looplayout.tcl: instances (cell orient bb), the loop's bbox, sites (um)"
    puts $f [list set inst $lp::insts]
    puts $f [list set bbox $bb]
    puts $f [list set extra $extra]
    close $f
    puts "DRAWN $loop bbox $bb"
}

# ---------------------------------------------------------------- the type-I loops (loop_a, loop_b)
# Floorplan (see blocks/loop_a/LAYOUT.md): the VCO at the left (as drawn), the sampling filter
# right of it behind a 3 um column; the filter's transistor corner (its pins) sits at its
# lower-left, next to that column, so Vcont leaves its pin to the left on metal3, rises in the
# column on metal4 and crosses to the VCO's vcont pin on metal5; the sampling clocks and the
# detector output come DOWN the filter's empty left column (metal4) from a channel (metal3
# tracks) above the filter, never through the Vcont column. The detector (xor_pd) and the
# phase generator (nonoverlap) sit upside down above the channel (pins facing it), the divider
# upside down above the VCO (VCO out rises to its clk on metal4; fb leaves at its right end).
# A metal5 vdd strap runs along the channel; an outer p-tap ring (vss) closes the loop.
#   filt: mssf|ssf; fpins: the filter's pin of each net {net filtpin ...} where net is
#   xo or a nonoverlap pin (p1 p1b p2 p2b)
proc lp::typeI {loop filt fpins} {
    set g 2.0; set gc 3.0; set tp 1.0
    init $loop [list vco_csr3 div48 xor_pd nonoverlap $filt]
    lassign [size vco_csr3] wv hv
    lassign [size div48] wd hd
    place XVCO vco_csr3 0 0 [vcoorient]
    place XF $filt [expr {$wv+$gc}] 0 N
    lassign [bb XF] fx1 fy1 fx2 fy2
    place XDIV div48 0 [expr {$hv+$g}] FY
    # channel tracks: the filter-bound nets (in pin order), then fb, ref; above them the vdd
    # strap, then the detector row (upside down). The channel sits above the filter (the
    # detector row over the filter), or, when the VCO is lower than the filter and wide enough
    # to take the detector row beside the divider, above the VCO (the row in the notch over it):
    # the lower of the two tops is drawn.
    set fnets {}
    foreach {n fp} $fpins { lappend fnets [list $n $fp [lindex [pxy XF $fp] 0]] }
    set fnets [lsort -real -index 2 $fnets]
    set nt [expr {[llength $fnets] + 2}]
    lassign [size xor_pd] wx hx; lassign [size nonoverlap] wn hn
    set rowh [expr {max($hx,$hn)}]; set roww [expr {$wx + $g + $wn}]
    set base $fy2; set xt [expr {max($wd + $g + 1.2, $fx1)}]
    set topA [expr {$fy2 + 1.6 + $nt*$tp + 2.2 + $rowh}]
    set xtB [expr {$wd + $g + 1.2}]
    set topB [expr {max($fy2, $hv + $g + 1.6 + $nt*$tp + 2.2 + $rowh)}]
    if {$xtB + $roww <= $wv && $topB < $topA} { set base [expr {$hv + $g}]; set xt $xtB }
    set tracks {}; set k 0
    foreach e $fnets { dict set tracks [lindex $e 0] [expr {$base + 1.6 + $k*$tp}]; incr k }
    foreach n {fb ref} { dict set tracks $n [expr {$base + 1.6 + $k*$tp}]; incr k }
    set yv [expr {$base + 1.6 + $k*$tp + 0.6}]   ;# vdd metal5 strap centre
    set yt [expr {$yv + 1.6}]                   ;# detector row bottom
    place XPD xor_pd $xt $yt FY
    place XNO nonoverlap [expr {[lindex [bb XPD] 2] + $g}] $yt FY
    set content [bbof {XVCO XF XDIV XPD XNO}]
    lassign $content cx1 cy1 cx2 cy2
    set ytop [expr {$cy2 + 2.0}]          ;# top edge pins just under the ring
    # ---- the VCO's pins (escapes over the VCO); the divider's vdd and clk with them
    set xg [expr {$wv + 0.8}]
    set xe [lindex [pxy XNO vdd] 0]
    set esc [vco_escapes $xg $yv $ytop [expr {max($xe, $fx1 + 1.0)}] 5]
    lassign [dict get $esc vcont_end] xg yvc
    # ---- Vcont: filter vout (metal3 column) up 0.8 um, left on metal3 to the column right of the
    # VCO, metal4 up (or down) to the VCO's vcont escape
    lassign [pin XF vout] - xo yo - - - yo2
    set yh [expr {$yo2 + 0.8}]
    path metal3 [list $xo $yo $xo $yh $xg $yh]
    stack $xg $yh 3 4
    path metal4 [list $xg $yh $xg $yvc]
    toppin vcont metal3 [expr {0.5*($xo+$xg)}] $yh 10
    if {abs($yh - $yvc) < 2.0} { error "lp::typeI: the VCO's vcont riser is too short for the open-fault site" }
    set ym [expr {0.5*($yh+$yvc)}]
    set sites [dict create vcont_open [list metal4 [expr {$xg-0.3}] [expr {$ym-0.5}] [expr {$xg+0.3}] [expr {$ym+0.5}]] yh $yh xo $xo]
    set vlen [expr {$::lp::vlen + abs($yh-$yvc) + abs($xo-$xg) + abs($yh-$yo)}]
    # ---- filter-bound nets: source pin (top row, metal3) -> metal4 down to its track -> metal3
    # -> metal4 down the filter's left column to the filter pin
    foreach e $fnets {
        lassign $e n fp xd
        set src [expr {$n eq "xo" ? {XPD y} : [list XNO $n]}]
        lassign [pxy {*}$src] xs ys
        set yk [dict get $tracks $n]
        stack $xs $ys 3 4; path metal4 [list $xs $ys $xs $yk]; stack $xs $yk 3 4
        path metal3 [list $xs $yk $xd $yk]
        lassign [pxy XF $fp] xd yd
        stack $xd $yk 3 4; path metal4 [list $xd $yk $xd $yd]; stack $xd $yd 3 4
        dict set sites net_$n [list $xd $yd]
    }
    # the short site: a metal3 bar from the Vcont riser (xo, yh) to the first clock's column
    # (a via3 onto its metal4)
    # ---- fb: divider out (right end) -> metal4 down to its track -> xor b, nonoverlap clk; up to the top pin
    lassign [pxy XDIV out] xf yf
    set yk [dict get $tracks fb]
    stack $xf $yf 2 4
    path metal4 [list $xf $ytop $xf $yk]; path metal4 [list $xf $yf $xf $yk]; stack $xf $yk 3 4
    lassign [pxy XPD b] xb yb; lassign [pxy XNO clk] xc yc
    path metal3 [list $xf $yk [expr {max($xb,$xc)}] $yk]
    foreach {x y} [list $xb $yb $xc $yc] { stack $x $yk 3 4; path metal4 [list $x $yk $x $y]; stack $x $y 3 4 }
    toppin fb metal4 $xf [expr {$ytop-0.3}] 9
    # ---- ref: xor a -> down to its track -> left to the gap between divider and detector -> up to the top pin
    lassign [pxy XPD a] xa ya
    set yk [dict get $tracks ref]
    set xr [expr {$xf + 1.0}]
    stack $xa $ya 3 4; path metal4 [list $xa $ya $xa $yk]; stack $xa $yk 3 4
    path metal3 [list $xa $yk $xr $yk]; stack $xr $yk 3 4
    path metal4 [list $xr $yk $xr $ytop]
    toppin ref metal4 $xr [expr {$ytop-0.3}] 3
    # ---- vdd: the metal5 strap at yv (drawn with the VCO's escapes) to the nonoverlap's vdd
    foreach i {XPD XNO} {
        lassign [pxy $i vdd] x y
        stack $x $y 3 4; path metal4 [list $x $y $x $yv]; stack $x $yv 4 5
    }
    # filter vdd: its n-ring (metal1) reached from the left: via1 on the ring's left side at
    # mid-height, metal2 left across the outer ring to a riser just left of the filter (right of
    # the Vcont riser's via4), metal4 up to the strap
    namespace eval ::lp::rt [list source [file join $lp::bdir($filt) $filt.route.tcl]]
    lassign [dict get $::lp::rt::rings nring_p] - nx1 ny1 nx2 ny2
    lassign [xf XF $nx1 [expr {0.5*($ny1+$ny2)}]] xn yn
    set xr [expr {$xg + 1.4}]
    stack $xn $yn 1 2
    path metal2 [list $xn $yn $xr $yn]
    stack $xr $yn 2 4; path metal4 [list $xr $yn $xr $yv]; stack $xr $yv 4 5
    set xdv [dict get $esc xdv]
    toppin vdd metal5 [expr {$xe - 3.0}] $yv 1 1.6
    # ---- vss: outer p-tap ring 1.6 um outside the content; each block's vss corner strapped to it
    set rx1 [expr {min($cx1,[lindex [bb XVCO] 0]-$lp::ml-0.4)-1.6}]; set ry1 [expr {$cy1-1.6}]; set rx2 [expr {$cx2+1.6}]; set ry2 [expr {$ytop+1.0}]
    ll::tapring p $rx1 $ry1 $rx2 $ry2
    foreach i {XVCO XF} { lassign [pxy $i vss] x y; path metal1 [list $x $y $x $ry1] 0.44 }
    foreach i {XPD XNO} { lassign [pxy $i vss] x y; path metal1 [list $x $y $x $ry2] 0.44 }
    lassign [pin XDIV vss] - - ys; path metal1 [list [expr {$xdv+2.0}] $ys [expr {$xdv+2.0}] $ry2] 0.44
    toppin vss metal1 $rx1 $ry1 2 0.44
    # the clock drops: their distance to the Vcont riser (the nearest wires of the two nets
    # outside the filter's own pin row)
    set dmin 1e9
    foreach {n fp} $fpins { if {$n ne "xo"} { set dmin [expr {min($dmin, abs([lindex [dict get $sites net_$n] 0] - $xg))}] } }
    finish [dict create ring [list p $rx1 $ry1 $rx2 $ry2] content $content sites $sites tracks $tracks vcont_len $vlen clock_riser_dx $dmin]
}

# ---------------------------------------------------------------- the type-II loop (loop_c)
# Floorplan (see blocks/loop_c/LAYOUT.md): one row VCO (mirrored: its vcont pin on the right) |
# charge pump (mirrored: out and vdd on the right of its pins) | RC filter, the PFD on top of the
# filter (pins up), the divider upside down above the VCO. Vcont: the pump's out rises to a
# metal3 run just above the pump; the run ends in the two 3 um columns beside the pump: left,
# down on metal4 and across on metal5 to the VCO's vcont; right, down and across on metal4 to
# the filter's vout. up/upb/dn/dnb: metal3 tracks above the PFD, metal4 drops onto the pump.
proc lp::typeII {loop} {
    set g 2.0; set gc 3.0; set tp 1.0
    init $loop [list vco_csr3 div48 pfd cp rcfilt]
    lassign [size vco_csr3] wv hv
    place XVCO vco_csr3 0 0 [vcoorient]
    place XCP cp [expr {$wv+$gc}] 0 FX
    lassign [bb XCP] px1 py1 px2 py2
    place XF rcfilt [expr {$px2+$gc}] 0 N
    lassign [bb XF] fx1 fy1 fx2 fy2
    place XPFD pfd $fx1 [expr {$fy2+$g}] N
    lassign [bb XPFD] dx1 dy1 dx2 dy2
    place XDIV div48 0 [expr {$hv + $g}] FY
    set content [bbof {XVCO XCP XF XPFD XDIV}]
    lassign $content cx1 cy1 cx2 cy2
    # the vdd strap above the PFD's tracks, its level on the escape maze's grid (lp::P): the VCO's
    # vdd escape lands on the strap's metal5 within 0.1 um of yv, so an off-grid level has no
    # landing (the 32-unit rcfilt put it at 134.26 um, between the grid lines 134.05 and 134.40)
    set yv [expr {$lp::P * ceil(($dy2 + 4*$tp + 0.4)/$lp::P - 1e-9)}]
    # fb's metal3 run above the PFD's tracks and the vdd strap
    set yfb [expr {$yv + 1.6}]
    set ytop [expr {max($cy2, $yfb) + 2.0}]
    set xgl [expr {$wv + $gc/2.0}]; set xgr [expr {$px2 + $gc/2.0}]
    # ---- the VCO's pins (escapes over the VCO); the divider's vdd and clk with them
    set esc [vco_escapes [expr {$wv + 0.8}] $yv $ytop [lindex [pxy XPFD vdd] 0]]
    lassign [dict get $esc vcont_end] xgl yvc
    # ---- Vcont: the pump's out up to a metal3 run above the pump, from the VCO's vcont riser
    # (left column) to the filter's riser (right column)
    lassign [pin XCP out] - xo yo - - - yo2
    set yh [expr {$py2 + 1.4}]
    path metal3 [list $xo $yo $xo $yh]
    path metal3 [list $xgl $yh $xgr $yh]
    stack $xgl $yh 3 4; path metal4 [list $xgl $yh $xgl $yvc]
    lassign [pxy XF vout] xfo yfo
    stack $xgr $yh 3 4; path metal4 [list $xgr $yh $xgr $yfo $xfo $yfo]; stack $xfo $yfo 3 4
    toppin vcont metal4 $xgr [expr {$yh - 1.5}] 10
    if {abs($yh - $yvc) < 2.0} { error "lp::typeII: the VCO's vcont riser is too short for the open-fault site" }
    set ym [expr {0.5*($yh+$yvc)}]
    set sites [dict create vcont_open [list metal4 [expr {$xgl-0.3}] [expr {$ym-0.5}] [expr {$xgl+0.3}] [expr {$ym+0.5}]] yh $yh]
    set vlen [expr {$::lp::vlen + abs($yh-$yvc) + abs($xgr-$xgl) + abs($yh-$yo) + abs($yh-$yfo) + abs($xfo-$xgr)}]
    # ---- up/upb/dn/dnb: metal3 tracks above the PFD, metal4 drops
    set k 0
    foreach n {up upb dn dnb} {
        set yk [expr {$dy2 + 0.9 + $k*$tp}]; incr k
        lassign [pxy XPFD $n] xs ys; lassign [pxy XCP $n] xd yd
        stack $xs $ys 3 4; path metal4 [list $xs $ys $xs $yk]; stack $xs $yk 3 4
        path metal3 [list $xs $yk $xd $yk]
        stack $xd $yk 3 4; path metal4 [list $xd $yk $xd $yd]; stack $xd $yd 3 4
        dict set sites net_$n [list $xd $yd]
    }
    # ---- fb: divider out -> metal4 riser to fb's metal3 run above the PFD tracks and the strap
    # -> down to the PFD's fb; the riser goes on up to the top pin. The riser spans the divider's
    # out, the run and the top pin whichever way they lie: the divider sits beside the PFD level
    # (out below the run) only while the VCO is lower than the PFD's top plus its tracks; a
    # taller VCO puts the divider, and its out, above the run (the riser then goes down to it)
    lassign [pxy XDIV out] xf yf
    lassign [pxy XPFD fb] xb yb
    stack $xf $yf 2 4; path metal4 [list $xf [expr {min($yf,$yfb)}] $xf $ytop]; stack $xf $yfb 3 4
    path metal3 [list $xf $yfb $xb $yfb]; stack $xb $yfb 3 4
    path metal4 [list $xb $yfb $xb $yb]; stack $xb $yb 3 4
    toppin fb metal4 $xf [expr {$ytop-0.3}] 9
    # ---- ref: PFD ref straight up to the top pin
    lassign [pxy XPFD ref] xr yr
    stack $xr $yr 3 4; path metal4 [list $xr $yr $xr $ytop]
    toppin ref metal4 $xr [expr {$ytop-0.3}] 3
    # ---- vdd: the strap (drawn with the VCO's escapes) taken to the pump's and the PFD's vdd
    foreach i {XCP XPFD} { lassign [pxy $i vdd] x y; stack $x $y 3 4; path metal4 [list $x $y $x $yv]; stack $x $yv 4 5 }
    set xdv [dict get $esc xdv]
    toppin vdd metal5 [expr {[lindex [pxy XPFD vdd] 0] - 3.0}] $yv 1 1.6
    # ---- vss ring and straps
    set rx1 [expr {min($cx1,[lindex [bb XVCO] 0]-$lp::ml-0.4)-1.6}]; set ry1 [expr {$cy1-1.6}]; set rx2 [expr {$cx2+1.6}]; set ry2 [expr {$ytop+1.0}]
    ll::tapring p $rx1 $ry1 $rx2 $ry2
    foreach i {XVCO XCP XF} { lassign [pxy $i vss] x y; path metal1 [list $x $y $x $ry1] 0.44 }
    lassign [pxy XPFD vss] x y; path metal1 [list $x $y $x $ry2] 0.44
    lassign [pin XDIV vss] - - ys; path metal1 [list [expr {$xdv+2.0}] $ys [expr {$xdv+2.0}] $ry2] 0.44
    toppin vss metal1 $rx1 $ry1 2 0.44
    # the pump's drive drops that cross the Vcont run (metal4 over metal3, 0.4 x 0.4 um each)
    set nx 0
    foreach n {up upb dn dnb} { set x [lindex [dict get $sites net_$n] 0]; if {$x > min($xgl,$xgr) && $x < max($xgl,$xgr)} { incr nx } }
    finish [dict create ring [list p $rx1 $ry1 $rx2 $ry2] content $content sites $sites vcont_len $vlen drive_crossings $nx]
}

# ---------------------------------------------------------------- escapes from a block's inner pins
# A block whose pins sit inside it (vco_csr3: labels on its channel tracks, metal4 straps across
# it) is left by a maze route on two layers, metal4 (wire 0.4, 0.3 clear) and metal5 (wire 1.6,
# 1.6 clear), with via4 between them, on a 0.35 um grid, clear of every metal4/metal5-level
# shape of the block and of every route drawn before: a re-drawn block is a re-run.
namespace eval lp { variable P 0.35; variable routed4 {}; variable routed5 {}; variable ml 4.2; variable pending {} }
# the block's shapes on the given .mag layers, flattened, in the loop's coordinates (um)
proc lp::shapes {i layers} {
    variable out
    set cell [dict get $lp::insts $i cell]
    if {![info exists ::lp::flat($cell)]} {
        set tmp [file join $out lp_flat_$cell]
        ::magic::load $cell -dereference
        ::magic::flatten lp_flat_$cell
        ::magic::load lp_flat_$cell
        ::magic::save $tmp
        set ::lp::flat($cell) [signoff::rd $tmp.mag]
        ::magic::load $lp::loop
        ::magic::cellname delete lp_flat_$cell
        file delete $tmp.mag
    }
    set r {}; set on 0
    foreach l [split $::lp::flat($cell) \n] {
        if {[regexp {^<< (\S+) >>} $l -> ly]} { set on [expr {$ly in $layers}]; continue }
        if {$on && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d]} {
            lassign [xf $i [expr {$a/200.0}] [expr {$b/200.0}]] x1 y1
            lassign [xf $i [expr {$c/200.0}] [expr {$d/200.0}]] x2 y2
            lappend r [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
        }
    }
    return $r
}
proc lp::gi {v} { return [expr {int(round($v/$lp::P))}] }
proc lp::gv {i} { return [expr {$i*$lp::P}] }
# mark grid cells of region whose centre lies within margin m of a rect of rs in array name
proc lp::raster {name rs m reg} {
    upvar $name blk
    lassign $reg i1 j1 i2 j2
    foreach r $rs {
        lassign $r a b c d
        set ia [expr {max($i1, int(ceil(($a-$m)/$lp::P - 1e-9)))}]; set ib [expr {min($i2, int(floor(($c+$m)/$lp::P + 1e-9)))}]
        set ja [expr {max($j1, int(ceil(($b-$m)/$lp::P - 1e-9)))}]; set jb [expr {min($j2, int(floor(($d+$m)/$lp::P + 1e-9)))}]
        for {set i $ia} {$i <= $ib} {incr i} { for {set j $ja} {$j <= $jb} {incr j} { set blk($i,$j) 1 } }
    }
}
# Two-layer maze (Dijkstra, bucket queue) inside region {x1 y1 x2 y2} from (sx,sy) on metal4 to a
# target: {up Y} {right X} {pt X Y} (on metal4) or {rect5 x1 y1 x2 y2} (a metal5 shape of the
# same net). o4/o5: obstacle rects on metal4/metal5. Returns a list of {layer x y} points.
proc lp::maze2 {region o4 o5 sx sy target {soft {}} {opt {}}} {
    set opt [dict merge {startL 4 only4 0 prefer5 0} $opt]
    lassign $region X1 Y1 X2 Y2
    set reg [list [gi $X1] [gi $Y1] [gi $X2] [gi $Y2]]
    lassign $reg i1 j1 i2 j2
    array set b4 {}; array set b5 {}; array set bv {}
    raster b4 $o4 0.5 $reg
    raster bv $o4 1.1 $reg
    raster b5 $o5 2.4 $reg
    # soft keep-out: metal4 steps within 1.6 um of a pin still waiting cost 10 more
    array set pen {}
    raster pen [lmap q $soft {lassign $q qx qy; list $qx $qy $qx $qy}] 1.6 $reg
    set si [gi $sx]; set sj [gi $sy]
    if {[info exists b4($si,$sj)]} { error "lp::maze2: start ($sx,$sy) blocked on metal4" }
    lassign $target tk t1 t2 t3 t4
    set C5 2; set CV 12; set C4 1
    if {[dict get $opt prefer5]} { set C5 1; set C4 3 }
    if {[dict get $opt startL] == 5} {
        if {[info exists bv($si,$sj)] || [info exists b5($si,$sj)]} { error "lp::maze2: no room for a via4 at the start ($sx,$sy)" }
        set bucket(0) [list [list $si $sj 4]]; set dist($si,$sj,4) 0; set prev($si,$sj,4) ""
        set bucket(1) [list [list $si $sj 5]]; set dist($si,$sj,5) 1; set prev($si,$sj,5) [list $si $sj 4]
        set b4($si,$sj,only) 1
    } else {
        set bucket(0) [list [list $si $sj 4]]; set dist($si,$sj,4) 0; set prev($si,$sj,4) ""
    }
    set cmax 1; set c 0; set hit ""
    while {$c <= $cmax && $hit eq ""} {
        if {![info exists bucket($c)]} { incr c; continue }
        foreach st $bucket($c) {
            lassign $st i j L
            if {$dist($i,$j,$L) < $c} continue
            set x [gv $i]; set y [gv $j]
            set done [switch $tk {
                up { expr {$L == 4 && $y >= $t1} } down { expr {$L == 4 && $y <= $t1} } right { expr {$L == 4 && $x >= $t1} } left { expr {$L == 4 && $x <= $t1} }
                pt { expr {$L == 4 && abs($x-$t1) < $lp::P/2+1e-9 && abs($y-$t2) < $lp::P/2+1e-9} }
                rect5 { expr {$L == 5 && $x >= $t1 && $x <= $t3 && $y >= $t2 && $y <= $t4} }
            }]
            if {$done} { set hit $st; break }
            set nb {}
            if {$L == 4 && [info exists b4($i,$j,only)]} continue
            foreach {di dj} {0 1 1 0 -1 0 0 -1} {
                set ni [expr {$i+$di}]; set nj [expr {$j+$dj}]
                if {$ni < $i1 || $ni > $i2 || $nj < $j1 || $nj > $j2} continue
                if {$L == 4 && [info exists b4($ni,$nj)]} continue
                if {$L == 5 && [info exists b5($ni,$nj)]} continue
                lappend nb [list $ni $nj $L [expr {$c + ($L == 5 ? $C5 : ([info exists pen($ni,$nj)] ? 10+$C4 : $C4))}]]
            }
            if {![dict get $opt only4] && ![info exists bv($i,$j)] && ![info exists b5($i,$j)] && ![info exists b4($i,$j)]} {
                lappend nb [list $i $j [expr {9 - $L}] [expr {$c + $CV}]]
            }
            foreach n $nb {
                lassign $n ni nj nL nc
                if {[info exists dist($ni,$nj,$nL)] && $dist($ni,$nj,$nL) <= $nc} continue
                set dist($ni,$nj,$nL) $nc; set prev($ni,$nj,$nL) $st
                lappend bucket($nc) [list $ni $nj $nL]
                if {$nc > $cmax} { set cmax $nc }
            }
        }
        unset -nocomplain bucket($c)
        incr c
    }
    if {$hit eq ""} {
        set xs {}; set ys {}
        foreach k [array names dist] { lassign [split $k ,] i j; lappend xs $i; lappend ys $j }
        error "lp::maze2: no path from ($sx,$sy) to $target ([array size dist] states reached, x [gv [tcl::mathfunc::min {*}$xs]]..[gv [tcl::mathfunc::max {*}$xs]], y [gv [tcl::mathfunc::min {*}$ys]]..[gv [tcl::mathfunc::max {*}$ys]])"
    }
    set cells {}
    set st $hit
    while {$st ne ""} { set cells [linsert $cells 0 $st]; set st $prev([join $st ,]) }
    set pts [list [list 4 $sx $sy] [list 4 [gv $si] $sy]]
    foreach st $cells { lassign $st i j L; lappend pts [list $L [gv $i] [gv $j]] }
    if {$tk eq "pt"} { lassign [lindex $pts end] L x y; lappend pts [list 4 $t1 $y] [list 4 $t1 $t2] }
    return $pts
}
# draw a maze2 path: wires per layer, via4 where the layer changes; returns {rects4 rects5}
proc lp::drawmaze {pts} {
    set r4 {}; set r5 {}
    set run {}; set L ""
    set flush {
        if {[llength $run] >= 4} {
            set xy [simplify $run]
            path metal$L $xy
            foreach rr [pathrects $xy [dict get $lp::wid metal$L]] { if {$L == 4} { lappend r4 $rr } else { lappend r5 $rr } }
        }
    }
    foreach p $pts {
        lassign $p pl x y
        if {$L ne "" && $pl != $L} {
            eval $flush
            stack $x $y 4 5
            set v [list [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]]
            lappend r4 $v; lappend r5 $v
            set run [list $x $y]
        } else { lappend run $x $y }
        set L $pl
    }
    eval $flush
    return [list $r4 $r5]
}
# points without repeats and without straight-through corners
proc lp::simplify {xy} {
    set o {}
    foreach {x y} $xy { if {[llength $o] && abs([lindex $o end-1]-$x) < 1e-9 && abs([lindex $o end]-$y) < 1e-9} continue; lappend o $x $y }
    set r [lrange $o 0 1]
    for {set k 2} {$k < [llength $o]-2} {incr k 2} {
        lassign [lrange $o [expr {$k-2}] [expr {$k+3}]] ax ay bx by cx cy
        if {(abs($ax-$bx) < 1e-9 && abs($bx-$cx) < 1e-9) || (abs($ay-$by) < 1e-9 && abs($by-$cy) < 1e-9)} continue
        lappend r $bx $by
    }
    if {[llength $o] > 2} { lappend r {*}[lrange $o end-1 end] }
    return $r
}
# drawn length (um) of a maze path ({layer x y} ...) or of a point list {x y x y ...}
proc lp::plen {pts} {
    if {[llength [lindex $pts 0]] == 3} { set pts [concat {*}[lmap p $pts {lrange $p 1 2}]] }
    set l 0.0
    foreach {x1 y1} [lrange $pts 0 end-2] {x2 y2} [lrange $pts 2 end] { if {$x2 eq ""} break; set l [expr {$l + abs($x2-$x1) + abs($y2-$y1)}] }
    return $l
}
proc lp::pathrects {pts {w 0.4}} {
    set h [expr {$w/2.0}]; set r {}
    foreach {x1 y1} [lrange $pts 0 end-2] {x2 y2} [lrange $pts 2 end] {
        if {$x2 eq ""} break
        lappend r [list [expr {min($x1,$x2)-$h}] [expr {min($y1,$y2)-$h}] [expr {max($x1,$x2)+$h}] [expr {max($y1,$y2)+$h}]]
    }
    return $r
}
# leave pin i.name by a maze route to target inside region, clear of the block's metal4/metal5
# shapes, of the routes drawn before and of the pads of the pins still waiting; drawn, and kept
# as obstacles for the next; returns the path points ({layer x y} ...)
# where pin i.name is taken up: the label's centre if that is clear, else the nearest point
# along the pin's own metal2 (or metal1) shape whose via2 (metal3 pad 0.5 um) is 0.3 um clear
# of every metal3-level shape of the block (a label may sit under another net's metal3 column)
proc lp::landing {i name} {
    variable land
    if {[info exists land($i,$name)]} { return $land($i,$name) }
    lassign [pin $i $name] lay x y
    if {[lev $lay] >= 3} { return [set land($i,$name) [list $lay $x $y]] }
    set m3 [shapes $i {metal3 via2 via3 mimcap}]
    # the pin's shape: every rect of its layer touching, directly or through others, the one under the label (within 30 um)
    set all [lmap r [shapes $i $lay] {lassign $r a b c d; expr {abs($a-$x) < 30 && abs($b-$y) < 30 ? $r : [continue]}}]
    set comp {}; set todo {}
    foreach r $all { lassign $r a b c d; if {$a <= $x && $x <= $c && $b <= $y && $y <= $d} { lappend todo $r } }
    while {[llength $todo]} {
        set todo [lassign $todo r]
        if {$r in $comp} continue
        lappend comp $r
        lassign $r a b c d
        foreach q $all { if {$q in $comp} continue; lassign $q e f g h; if {$e <= $c && $g >= $a && $f <= $d && $h >= $b} { lappend todo $q } }
    }
    set best ""
    foreach r $comp {
        lassign $r a b c d
        set horiz [expr {($c-$a) >= ($d-$b)}]
        if {$horiz} { set cy [expr {0.5*($b+$d)}]; set lo [expr {$a+0.15}]; set hi [expr {$c-0.15}] } else { set cx [expr {0.5*($a+$c)}]; set lo [expr {$b+0.15}]; set hi [expr {$d-0.15}] }
        for {set p $lo} {$p <= $hi + 1e-9} {set p [expr {$p + 0.05}]} {
            if {$horiz} { set cx $p } else { set cy $p }
            set dd [expr {abs($cx-$x) + abs($cy-$y)}]
            if {$best ne "" && $dd >= [lindex $best 0]} continue
            set ok 1
            foreach q $m3 { lassign $q e f g h; if {$e < $cx+0.55 && $g > $cx-0.55 && $f < $cy+0.55 && $h > $cy-0.55} { set ok 0; break } }
            if {$ok} { set best [list $dd $cx $cy] }
        }
    }
    if {$best eq ""} { error "lp::landing: $i.$name ($lay at $x,$y): no point of its shape clear of metal3 for a via2" }
    lassign $best - cx cy
    # metal2 from the label along the shape to the landing is the shape itself
    return [set land($i,$name) [list $lay $cx $cy]]
}
# leave pin i.name by a maze route to target inside region, clear of the block's metal4/metal5
# shapes, of the routes drawn before and of the pads of the pins still waiting; drawn, and kept
# as obstacles for the next; returns the path points ({layer x y} ...)
proc lp::escape {i name region target {own5 {}} {opt {}}} {
    variable routed4; variable routed5; variable pending
    lassign [landing $i $name] lay x y
    stack $x $y [lev $lay] 4
    set pads {}; set soft {}
    foreach p $pending {
        if {$p eq $name} continue
        lassign [landing $i $p] - px py
        lappend pads [list [expr {$px-0.5}] [expr {$py-0.5}] [expr {$px+0.5}] [expr {$py+0.5}]]
        lappend soft [list $px $py]
    }
    set pending [lsearch -all -inline -not -exact $pending $name]
    set o4 [concat [shapes $i {metal4 via3 mimcapcontact via4 mimcap}] $routed4 $pads]
    set o5 [concat [shapes $i {metal5 via4}] [lmap r $routed5 {expr {$r in $own5 ? [continue] : $r}}]]
    set pts [maze2 $region $o4 $o5 $x $y $target $soft $opt]
    puts "ESCAPE $i.$name: [llength $pts] points, layers [lsort -unique [lmap p $pts {lindex $p 0}]]: [simplify [concat {*}[lmap p $pts {lrange $p 1 2}]]]"
    lassign [drawmaze $pts] r4 r5
    # notches of the route around its own start: the box of its first points within 0.8 um filled
    set fx1 $x; set fy1 $y; set fx2 $x; set fy2 $y
    foreach p $pts {
        lassign $p pl px py
        if {$pl != 4 || abs($px-$x) > 0.8 || abs($py-$y) > 0.8} break
        set fx1 [expr {min($fx1,$px)}]; set fy1 [expr {min($fy1,$py)}]; set fx2 [expr {max($fx2,$px)}]; set fy2 [expr {max($fy2,$py)}]
    }
    set fr [list [expr {$fx1-0.2}] [expr {$fy1-0.2}] [expr {$fx2+0.2}] [expr {$fy2+0.2}]]
    rect metal4 {*}$fr
    lappend routed4 {*}$r4 $fr; lappend routed5 {*}$r5
    return $pts
}
# escape with the first of several option sets that routes (state restored between tries)
proc lp::escape_try {i name region target own5 opts} {
    set msgs {}
    foreach o $opts {
        set keep [list $lp::routed4 $lp::routed5 $lp::pending]
        if {![catch {escape $i $name $region $target $own5 $o} r]} { return $r }
        lappend msgs "$o: $r"
        lassign $keep lp::routed4 lp::routed5 lp::pending
    }
    error "lp::escape_try: $i.$name: [join $msgs {; }]"
}
# The VCO's connections (both loop types; VCO instance XVCO, divider XDIV above it, upside down),
# by escapes over the VCO:
#   vcont -> to x >= xgap on metal4 (right of the VCO); returns that end
#   vdd   -> onto the metal5 strap (y yv, from x xs1 to xs2: drawn here, the caller extends it)
#   out   -> to the divider's clk (its pin label there)
#   b3..b0 -> down to the loop's bottom edge on metal4 (pin labels there)
#   divider vdd: a drop from the strap onto its rail (x returned)
proc lp::vco_escapes {xgap yv ytop xs2 {vcontL 4}} {
    variable routed4 {}; variable routed5 {}; variable ml
    variable pending {vcont vdd out b3 b2 b1 b0}
    array unset lp::land
    lassign [bb XVCO] vx1 vy1 vx2 vy2
    set reg [list [expr {$vx1-$ml}] $vy1 [expr {$xgap + 0.7}] $ytop]
    # the strap: metal5 from the left margin to xs2
    set xs1 [expr {$vx1 - $ml + 1.0}]
    path metal5 [list $xs1 $yv $xs2 $yv]
    set strap [list [expr {$xs1-0.8}] [expr {$yv-0.8}] [expr {$xs2+0.8}] [expr {$yv+0.8}]]
    lappend lp::routed5 $strap
    # divider vdd: a drop from the strap onto its rail (before the escapes: they avoid it)
    lassign [pin XDIV vdd] - - ydv
    set xdv [expr {[lindex [bb XDIV] 2] - 4.0}]
    path metal4 [list $xdv $yv $xdv $ydv]; stack $xdv $yv 4 5; stack $xdv $ydv 1 4
    lappend lp::routed4 [list [expr {$xdv-0.8}] [expr {$yv-0.8}] [expr {$xdv+0.8}] [expr {$yv+0.8}]] {*}[pathrects [list $xdv $yv $xdv $ydv]]
    lassign [pxy XDIV clk] xk yk
    stack $xk $yk 2 4
    set clkpad [list [expr {$xk-0.2}] [expr {$yk-0.2}] [expr {$xk+0.2}] [expr {$yk+0.2}]]
    lappend lp::routed4 $clkpad
    # order and layers: vcont first, lifted to metal5 at its pin when the loop's opt says so
    # (it then crosses the band-code fan-out); vdd on metal5 from its pin; out and b3..b0 on metal4
    set pv [escape_try XVCO vcont $reg [list right $xgap] {} [list [dict create startL $vcontL prefer5 [expr {$vcontL == 5}]] {startL 4}]]
    set ve [lrange [lindex $pv end] 1 2]
    set ::lp::vlen [plen $pv]
    escape_try XVCO vdd $reg [concat rect5 [list [expr {$xs1}] [expr {$yv-0.1}] $xs2 [expr {$yv+0.1}]]] [list $strap] {{startL 5 prefer5 1} {startL 4 prefer5 1} {startL 4}}
    set lp::routed4 [lsearch -all -inline -not -exact $lp::routed4 $clkpad]
    escape XVCO out $reg [list pt $xk $yk] {} {only4 1}
    lappend lp::routed4 $clkpad
    toppin out metal4 $xk $yk 8
    foreach n {b3 b2 b1 b0} {
        set p [escape XVCO $n $reg [list down [expr {$vy1 + 0.7}]] {} {only4 1}]
        lassign [lindex $p end] - xe ye
        toppin $n metal4 $xe $ye [dict get {b3 4 b2 5 b1 6 b0 7} $n]
    }
    return [dict create vcont_end $ve xdv $xdv]
}
