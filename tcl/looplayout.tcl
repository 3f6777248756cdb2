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
    if {![namespace exists ::signoff]} { uplevel #0 [list source [file join $root tcl signoff.tcl]] }
    set reuse [expr {[info exists ::env(LOOP_REUSE)] && $::env(LOOP_REUSE)}]
    foreach b $blocks {
        set m [file join [signoff::dir $b] $b.mag]
        if {!$reuse || ![file exists $m]} {
            unset -nocomplain ::env(SIGNOFF_OUT)
            set cwd [pwd]
            signoff::draw $b
            cd $cwd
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
            set f [file join [signoff::dir $b] $c.mag]
            if {![file exists $f]} continue  ;# a kit library cell, found by the kit's search path
            foreach {- u} [regexp -all -inline -line {^use (\S+) } [signoff::rd $f]] { lappend todo $u }
        }
        foreach c $cells {
            set f [file join [signoff::dir $b] $c.mag]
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
    place XVCO vco_csr3 0 0 N
    place XF $filt [expr {$wv+$gc}] 0 N
    lassign [bb XF] fx1 fy1 fx2 fy2
    place XDIV div48 0 [expr {$hv+$g}] FY
    # channel tracks above the filter: the filter-bound nets (in pin order), then fb, ref
    set fnets {}
    foreach {n fp} $fpins { lappend fnets [list $n $fp [lindex [pxy XF $fp] 0]] }
    set fnets [lsort -real -index 2 $fnets]
    set tracks {}; set k 0
    foreach e $fnets { dict set tracks [lindex $e 0] [expr {$fy2 + 1.6 + $k*$tp}]; incr k }
    foreach n {fb ref} { dict set tracks $n [expr {$fy2 + 1.6 + $k*$tp}]; incr k }
    set yv [expr {$fy2 + 1.6 + $k*$tp + 0.6}]   ;# vdd metal5 strap centre
    set yt [expr {$yv + 1.6}]                   ;# top row bottom
    set xt [expr {max($wd + $g + 1.2, $fx1)}]
    place XPD xor_pd $xt $yt FY
    place XNO nonoverlap [expr {[lindex [bb XPD] 2] + $g}] $yt FY
    set content [bbof {XVCO XF XDIV XPD XNO}]
    lassign $content cx1 cy1 cx2 cy2
    set ytop [expr {$cy2 + 2.0}]          ;# top edge pins just under the ring
    # ---- Vcont: filter vout (metal3 column) up 1 um, left on metal3 to the column, up on
    # metal4, across on metal5 to the VCO's vcont pin
    lassign [pin XF vout] - xo yo - - - yo2
    set xg [expr {$wv + $gc/2.0}]
    set yh [expr {$yo2 + 0.8}]
    path metal3 [list $xo $yo $xo $yh $xg $yh]
    stack $xg $yh 3 4
    lassign [pxy XVCO vcont] xvc yvc
    path metal4 [list $xg $yh $xg $yvc]
    stack $xg $yvc 4 5
    path metal5 [list $xg $yvc $xvc $yvc]
    stack $xvc $yvc [lev [lindex [pin XVCO vcont] 0]] 5
    toppin vcont metal4 $xg [expr {$yh + 1.5}] 10
    set sites [dict create vcont_open [list metal4 [expr {$xg-0.3}] [expr {$yh+3.0}] [expr {$xg+0.3}] [expr {$yh+4.0}]]]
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
    path metal4 [list $xf $ytop $xf $yk]; stack $xf $yk 3 4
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
    # ---- out: VCO out -> metal4 up to the divider's clk height -> left to clk; on to the top pin
    lassign [pin XVCO out] lo xo2 yo3
    lassign [pxy XDIV clk] xk yk
    stack $xo2 $yo3 [lev $lo] 4
    path metal4 [list $xo2 $yo3 $xo2 $ytop]
    path metal4 [list $xo2 $yk $xk $yk]; stack $xk $yk 2 4
    toppin out metal4 $xo2 [expr {$ytop-0.3}] 8
    # ---- band code b3..b0: metal4 straight up from each pin to the top edge
    set i 4
    foreach b {b3 b2 b1 b0} {
        lassign [pin XVCO $b] lb xb yb
        stack $xb $yb [lev $lb] 4
        path metal4 [list $xb $yb $xb $ytop]
        toppin $b metal4 $xb [expr {$ytop-0.3}] $i
        incr i
    }
    # ---- vdd: metal5 strap at yv from the VCO's vdd riser to the nonoverlap's vdd; drops
    lassign [pin XVCO vdd] lv xv yvv
    stack $xv $yvv [lev $lv] 4
    path metal4 [list $xv $yvv $xv $yv]; stack $xv $yv 4 5
    set xe [lindex [pxy XNO vdd] 0]
    path metal5 [list $xv $yv $xe $yv]
    foreach i {XPD XNO} {
        lassign [pxy $i vdd] x y
        stack $x $y 3 4; path metal4 [list $x $y $x $yv]; stack $x $yv 4 5
    }
    # filter vdd: its n-ring (metal1) reached from the left: via1 on the ring's left side at
    # mid-height, metal2 left across the outer ring to a riser just left of the filter (right of
    # the Vcont riser's via4), metal4 up to the strap
    namespace eval ::lp::rt [list source [file join [signoff::dir $filt] $filt.route.tcl]]
    lassign [dict get $::lp::rt::rings nring_p] - nx1 ny1 nx2 ny2
    lassign [xf XF $nx1 [expr {0.5*($ny1+$ny2)}]] xn yn
    set xr [expr {$xg + 1.4}]
    stack $xn $yn 1 2
    path metal2 [list $xn $yn $xr $yn]
    stack $xr $yn 2 4; path metal4 [list $xr $yn $xr $yv]; stack $xr $yv 4 5
    # divider vdd rail (bottom, upside down): a riser from the strap between the VCO's vdd riser and out
    set xdv [expr {0.5*($xv+$xo2)}]
    lassign [pin XDIV vdd] - - ydv
    path metal4 [list $xdv $yv $xdv $ydv]; stack $xdv $yv 4 5; stack $xdv $ydv 1 4
    toppin vdd metal5 [expr {0.5*($xv+$xe)}] $yv 1 1.6
    # ---- vss: outer p-tap ring 1.6 um outside the content; each block's vss corner strapped to it
    set rx1 [expr {$cx1-1.6}]; set ry1 [expr {$cy1-1.6}]; set rx2 [expr {$cx2+1.6}]; set ry2 [expr {$ytop+1.0}]
    ll::tapring p $rx1 $ry1 $rx2 $ry2
    foreach i {XVCO XF} { lassign [pxy $i vss] x y; path metal1 [list $x $y $x $ry1] 0.44 }
    foreach i {XPD XNO} { lassign [pxy $i vss] x y; path metal1 [list $x $y $x $ry2] 0.44 }
    lassign [pin XDIV vss] - - ys; path metal1 [list [expr {$xdv+2.0}] $ys [expr {$xdv+2.0}] $ry2] 0.44
    toppin vss metal1 $rx1 $ry1 2 0.44
    finish [dict create ring [list p $rx1 $ry1 $rx2 $ry2] content $content sites $sites tracks $tracks]
}
