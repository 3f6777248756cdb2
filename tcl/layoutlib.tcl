# sentry-ring layout helpers, sourced inside Magic (sky130A) by blocks/<blk>/layout.tcl.
# Devices come from the kit's generators (magic::gencell); everything else (straps, tracks,
# columns, vias, guard rings, labels) is drawn here. Coordinates in um; Magic runs with
# `snap internal` (1 internal unit = 0.005 um on sky130A, magscale 1 2).
#
# Routing scheme (channel router, deliberately simple and regular):
#  - devices stand in rows, all in the same orientation; every MOS terminal leaves its device
#    vertically on metal1: the gate upward (gate contact on top only), drain (left diffusion
#    strip) and source (right strip) downward. Resistors: first terminal up, second down.
#  - above and below each row is a channel of horizontal metal2 tracks, one per net; a strap
#    ends on its net's track with a via1.
#  - a net found in more than one channel gets a vertical metal3 column right of the rows,
#    with a via2 on each of its tracks.
#  - nets listed in `ll::ringnets` (vss, vdd) extend their tracks right onto a guard ring side
#    and drop a via1 there.
namespace eval ll {
    variable devs {}        ;# list of dicts: name kind bbox terms
    variable rows {}        ;# dict row -> {ylo yhi devs}
    variable chans {}       ;# dict chan -> {dir up|down yref nets {..}}
    variable tracks {}      ;# dict chan,net -> y center
    variable segs {}        ;# dict chan,net -> {xmin xmax}
    variable pitch 0.6      ;# track pitch (um)
    variable tw 0.32        ;# track width (metal2)
    variable cw 0.4         ;# column width (metal3)
    variable cpitch 0.9     ;# column pitch
    variable margin 0.35    ;# row edge to first track
}
proc ll::u {x} { return [expr {round($x*200.0)}] }
proc ll::um {i} { return [expr {$i/200.0}] }
proc ll::rect {layer x1 y1 x2 y2} {
    ::magic::box [u $x1] [u $y1] [u $x2] [u $y2]
    if {[catch {::magic::paint $layer} e]} { error "paint $layer at [box values]: $e ($::errorInfo)" }
}
# metal1-metal2 via centred at (x,y): via1 0.26 square, metal pads 0.32
proc ll::via1 {x y} {
    rect metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# local interconnect - metal2 stack centred at (x,y) on a 0.17 um li strip: mcon, metal1 pad,
# via1, metal2 pad
proc ll::via01 {x y} {
    rect viali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    via1 $x $y
}
# metal2-metal3 via: via2 0.28, metal2 pad 0.38, metal3 pad 0.4
proc ll::via2 {x y} {
    rect metal2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# Read one generated cell's paint from its .mag: dict layer -> list of rects (internal units)
proc ll::readmag {file} {
    set f [open $file]; set t [read $f]; close $f
    set layer ""; set r {}
    foreach line [split $t \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d] && $layer ni {checkpaint labels properties}} {
            dict lappend r $layer [list $a $b $c $d]
        }
    }
    return $r
}
# Place a kit device with its bounding box lower-left at (x,y) um. gen: generator name
# (sky130_fd_pr__nfet_01v8 ...), nets: MOS {d g s}, resistor {top bottom}.
# Returns the device dict; terminals are {net dir x1 x2 yend} in um (dir up|down).
proc ll::device {name gen params nets x y} {
    variable devs
    ::magic::box [u $x] [u $y] [u $x] [u $y]
    if {[string match *res* $gen]} {
        magic::gencell sky130::$gen $name {*}$params guard 0
    } else {
        magic::gencell sky130::$gen $name {*}$params nf 1 guard 0 topc 1 botc 0
    }
    set bb [::magic::box values]
    set cd [::magic::instance list celldef $name]
    if {![file exists $cd.mag]} { ::magic::writeall force $cd }
    set g [readmag $cd.mag]
    # child bbox (all paint)
    set mx 1e9; set my 1e9
    dict for {l rs} $g { foreach r $rs { set mx [expr {min($mx,[lindex $r 0])}]; set my [expr {min($my,[lindex $r 1])}] } }
    set ox [expr {[lindex $bb 0]-$mx}]; set oy [expr {[lindex $bb 1]-$my}]
    set vs {}; foreach r [dict get $g viali] { lassign $r a b c d; lappend vs [list [expr {$a+$ox}] [expr {$b+$oy}] [expr {$c+$ox}] [expr {$d+$oy}]] }
    set terms {}
    if {[string match *res* $gen]} {
        set vs [lsort -integer -index 1 $vs]
        lassign $nets ntop nbot
        lassign [lindex $vs end] a b c d
        lappend terms [list $ntop up [um [expr {$a-6}]] [um [expr {$c+6}]] [um $d]]
        lassign [lindex $vs 0] a b c d
        lappend terms [list $nbot down [um [expr {$a-6}]] [um [expr {$c+6}]] [um $b]]
    } else {
        lassign $nets nd ng ns
        # gate contact: the viali above the others; diffusion strips sorted by x
        set vs [lsort -integer -index 1 $vs]
        set gate [lindex $vs end]; set sd [lsort -integer -index 0 [lrange $vs 0 end-1]]
        if {[llength $sd] != 2} { error "ll::device $name: expected 2 diffusion contacts, got [llength $sd]" }
        lassign $gate a b c d
        lappend terms [list $ng up [um [expr {$a-12}]] [um [expr {$c+12}]] [um $d]]
        foreach r $sd n [list $nd $ns] {
            lassign $r a b c d
            lappend terms [list $n down [um [expr {$a-6}]] [um [expr {$c+6}]] [um $b]]
        }
    }
    set dv [dict create name $name gen $gen bbox [lmap v $bb {um $v}] terms $terms]
    lappend devs $dv
    return $dv
}
# ---- rows ----
# A row is its own cell BLK_<row>: devices left to right from x=0 with their bottoms on y=0.
# spec: list of {name gen params nets}. Returns the row dict (w h terms relative to the row).
proc ll::row {top row spec gap} {
    variable rows
    set cell ${top}_$row
    ::magic::load $cell -force
    ::magic::snap internal
    set x 0.0; set h 0.0; set terms {}; set devx {}
    foreach s $spec {
        lassign $s name gen params nets
        if {$gen eq "dummypoly"} {
            # dummy poly stripe (no diffusion, so no device): equal poly surroundings for the
            # first and last device of a matched group; tied through a poly contact on top to
            # the net in nets (routed like a gate, so it does not float)
            set l [dict get $params l]; set dh [dict get $params h]
            set pw [expr {max($l,0.33)/2.0}]; set xc [expr {$x + $pw}]
            rect poly [expr {$xc-$l/2.0}] 0.0 [expr {$xc+$l/2.0}] $dh
            rect poly [expr {$xc-$pw}] $dh [expr {$xc+$pw}] [expr {$dh+0.33}]
            rect polycont [expr {$xc-0.085}] [expr {$dh+0.08}] [expr {$xc+0.085}] [expr {$dh+0.25}]
            rect locali [expr {$xc-0.165}] [expr {$dh+0.08}] [expr {$xc+0.165}] [expr {$dh+0.25}]
            rect viali [expr {$xc-0.085}] [expr {$dh+0.08}] [expr {$xc+0.085}] [expr {$dh+0.25}]
            rect metal1 [expr {$xc-0.145}] [expr {$dh+0.05}] [expr {$xc+0.145}] [expr {$dh+0.28}]
            lappend terms [list [lindex $nets 0] up [expr {$xc-0.145}] [expr {$xc+0.145}] [expr {$dh+0.25}]]
            set x [expr {$xc + $pw + $gap}]; set h [expr {max($h,$dh+0.33)}]
            continue
        }
        set d [device $name $gen $params $nets $x 0.0]
        lassign [dict get $d bbox] a b c e
        set x [expr {$c + $gap}]; set h [expr {max($h,$e)}]
        foreach t [dict get $d terms] { lappend terms $t }
        dict set devx $name $a
    }
    ::magic::save $cell
    ::magic::load $top
    ::magic::snap internal
    set r [dict create cell $cell w [expr {$x-$gap}] h $h terms $terms x 0 y 0 spec $spec devx $devx]
    dict set rows $row $r
    return $r
}
# Nets a row sends into its channel dir (up|down) with the x of each terminal: dict net -> xs
proc ll::row_nets {row dir} {
    variable rows
    set r {}
    foreach t [dict get $rows $row terms] {
        lassign $t net d x1 x2 ye
        if {$d eq $dir} { dict lappend r $net [expr {0.5*($x1+$x2)+[dict get $rows $row x]}] }
    }
    return $r
}
# Place a row cell with its lower-left corner at (x,y)
proc ll::place_row {row x y} {
    variable rows
    dict set rows $row x $x; dict set rows $row y $y
    ::magic::box [u $x] [u $y] [u $x] [u $y]
    ::magic::getcell [dict get $rows $row cell]
}
# ---- channels ----
# chans: dict chan -> {row dir}. A net in more than one channel gets a metal3 column at the
# median x of its terminals (moved to the nearest free slot, columns 0.9 um apart).
# ringsides: dict chan-pattern -> {net {x ...}}: that net's tracks in those channels also run
# to every x of the list (tap ring sides) and drop a via1 on each: the supply reaches every
# ring through metal, never only through the substrate or the well.
# force: dict net -> x of a metal3 column placed there whatever the net's channel count (a
# column that continues to cells outside the rows, to every y in the list ll::colext(net)).
proc ll::plan {chans ringsides {skipcol {}} {force {}}} {
    variable plan_chans $chans; variable cols {}; variable ivals {}; variable cpitch; variable ringx {}
    set where {}; set xs {}
    dict for {ch cd} $chans {
        lassign $cd row dir
        dict for {n l} [row_nets $row $dir] { dict lappend where $n $ch; foreach x $l { dict lappend xs $n $x } }
    }
    # columns
    set taken {}
    dict for {n x} $force { if {[dict exists $where $n]} { lappend taken $x; dict set cols $n $x } }
    foreach n [lsort [dict keys $where]] {
        if {[dict exists $force $n]} continue
        if {[llength [lsort -unique [dict get $where $n]]] < 2 || $n in $skipcol} continue
        set l [lsort -real [dict get $xs $n]]; set xm [lindex $l [expr {[llength $l]/2}]]
        set xm [expr {round($xm/0.05)*0.05}]
        for {set k 0} {1} {incr k} {
            set cand [expr {$xm + (($k%2) ? -1 : 1)*(($k+1)/2)*$cpitch}]
            set ok 1; foreach t $taken { if {abs($t-$cand) < $cpitch-1e-6} { set ok 0; break } }
            if {$ok} break
        }
        lappend taken $cand; dict set cols $n $cand
    }
    # intervals per channel and net
    dict for {ch cd} $chans {
        lassign $cd row dir
        dict for {n l} [row_nets $row $dir] {
            set a [tcl::mathfunc::min {*}$l]; set b [tcl::mathfunc::max {*}$l]
            if {[dict exists $cols $n]} { set c [dict get $cols $n]; set a [expr {min($a,$c)}]; set b [expr {max($b,$c)}] }
            dict for {pat rs} $ringsides {
                if {[string match $pat $ch] && [dict exists $rs $n]} {
                    dict set ringx $ch,$n [dict get $rs $n]
                    foreach xr [dict get $rs $n] { set a [expr {min($a,$xr)}]; set b [expr {max($b,$xr)}] }
                }
            }
            dict set ivals $ch,$n [list $a $b]
        }
    }
}
# Extend net's interval in channel ch (pin stub); returns the stub end x
proc ll::stub {ch n len} {
    variable ivals
    lassign [dict get $ivals $ch,$n] a b
    dict set ivals $ch,$n [list $a [expr {$b+$len}]]
    return [expr {$b+$len}]
}
# Left-edge packing of a channel: nets in `first` get the tracks nearest the row.
# Returns the number of tracks; sets ll::slot(ch,net).
proc ll::pack {ch {first {}}} {
    variable ivals; variable slot
    set nets {}; foreach k [dict keys $ivals $ch,*] { lappend nets [lindex [split $k ,] 1] }
    set order {}
    foreach grp [list [lmap n $nets {expr {$n in $first ? $n : [continue]}}] [lmap n $nets {expr {$n ni $first ? $n : [continue]}}]] {
        foreach n [lsort -command [list ll::_byleft $ch] $grp] { lappend order $n }
    }
    set tracks {}
    foreach n $order {
        lassign [dict get $ivals $ch,$n] a b
        set i 0; set placed 0
        foreach tr $tracks {
            set ok 1; foreach iv $tr { lassign $iv c d; if {$a < $d + 0.9 && $c < $b + 0.9} { set ok 0; break } }
            if {$ok} { lset tracks $i [concat $tr [list [list $a $b]]]; set slot($ch,$n) $i; set placed 1; break }
            incr i
        }
        if {!$placed} { lappend tracks [list [list $a $b]]; set slot($ch,$n) [expr {[llength $tracks]-1}] }
    }
    return [llength $tracks]
}
proc ll::_byleft {ch x y} { variable ivals; return [expr {[lindex [dict get $ivals $ch,$x] 0] < [lindex [dict get $ivals $ch,$y] 0] ? -1 : 1}] }
proc ll::chan_height {n} { variable pitch; variable margin; return [expr {2*$margin + $n*$pitch}] }
# Track y of every net of channel ch, from the row edge yedge (dir up: above, down: below)
proc ll::settracks {ch dir yedge} {
    variable ivals; variable slot; variable tracks; variable pitch; variable margin
    foreach k [dict keys $ivals $ch,*] {
        set i $slot($k)
        dict set tracks $k [expr {$dir eq "up" ? $yedge + $margin + ($i+0.5)*$pitch : $yedge - $margin - ($i+0.5)*$pitch}]
    }
}
# Draw straps of all rows, tracks, columns, ring vias. Returns dict net -> {ylo yhi} of columns.
proc ll::wire {} {
    variable plan_chans; variable rows; variable tracks; variable ivals; variable cols; variable ringx; variable tw; variable cw; variable segs
    set segs $ivals
    dict for {ch cd} $plan_chans {
        lassign $cd row dir
        set ox [dict get $rows $row x]; set oy [dict get $rows $row y]
        foreach t [dict get $rows $row terms] {
            lassign $t net d x1 x2 ye
            if {$d ne $dir} continue
            set x1 [expr {$x1+$ox}]; set x2 [expr {$x2+$ox}]; set ye [expr {$ye+$oy}]
            set yt [dict get $tracks $ch,$net]
            if {$dir eq "up"} { rect metal1 $x1 [expr {$ye-0.1}] $x2 $yt } else { rect metal1 $x1 $yt $x2 [expr {$ye+0.1}] }
            via1 [expr {0.5*($x1+$x2)}] $yt
        }
    }
    set colspan {}
    dict for {k iv} $ivals {
        lassign [split $k ,] ch n; lassign $iv a b
        set y [dict get $tracks $k]
        rect metal2 [expr {$a-$tw/2}] [expr {$y-$tw/2}] [expr {$b+$tw/2}] [expr {$y+$tw/2}]
        if {[dict exists $cols $n]} {
            via2 [dict get $cols $n] $y
            if {[dict exists $colspan $n]} { lassign [dict get $colspan $n] lo hi; dict set colspan $n [list [expr {min($lo,$y)}] [expr {max($hi,$y)}]] } else { dict set colspan $n [list $y $y] }
        }
        if {[dict exists $ringx $k]} { foreach xr [dict get $ringx $k] { via1 $xr $y } }
    }
    variable colext
    if {[info exists colext]} {
        dict for {n ys} $colext { foreach y $ys { if {[dict exists $colspan $n]} { lassign [dict get $colspan $n] lo hi; dict set colspan $n [list [expr {min($lo,$y)}] [expr {max($hi,$y)}]] } } }
    }
    dict for {n sp} $colspan {
        lassign $sp lo hi; set xc [dict get $cols $n]
        rect metal3 [expr {$xc-$cw/2}] [expr {$lo-0.2}] [expr {$xc+$cw/2}] [expr {$hi+0.2}]
    }
    return $colspan
}
# Closed tap ring: centre line rectangle (x1,y1)-(x2,y2), kind p (psubdiff) or n (nsubdiff).
# Diffusion 0.6 wide, contacts along the whole ring (licon, li, mcon), metal1 0.44 wide.
proc ll::tapring {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set cont [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    foreach {l w} [list $diff 0.6 $cont 0.17 locali 0.33 viali 0.17 metal1 0.44] {
        set h [expr {$w/2.0}]
        rect $l [expr {$x1-$h}] [expr {$y1-$h}] [expr {$x2+$h}] [expr {$y1+$h}]
        rect $l [expr {$x1-$h}] [expr {$y2-$h}] [expr {$x2+$h}] [expr {$y2+$h}]
        rect $l [expr {$x1-$h}] [expr {$y1-$h}] [expr {$x1+$h}] [expr {$y2+$h}]
        rect $l [expr {$x2-$h}] [expr {$y1-$h}] [expr {$x2+$h}] [expr {$y2+$h}]
    }
}
# The same ring with its horizontal sides left out between x sx1 and sx2 (cells abutted there
# carry those sides, ll::stage); contacts stop 0.3 short of sx1/sx2 so that they keep their
# spacing to the cells' own contact rows.
proc ll::tapring_around {kind x1 y1 x2 y2 sx1 sx2} {
    set diff [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set cont [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    foreach {l w} [list $diff 0.6 $cont 0.17 locali 0.33 viali 0.17 metal1 0.44] {
        set h [expr {$w/2.0}]
        set c [expr {$l in [list $cont viali] ? 0.3 : 0.0}]
        foreach y [list $y1 $y2] {
            rect $l [expr {$x1-$h}] [expr {$y-$h}] [expr {$sx1-$c}] [expr {$y+$h}]
            rect $l [expr {$sx2+$c}] [expr {$y-$h}] [expr {$x2+$h}] [expr {$y+$h}]
        }
        rect $l [expr {$x1-$h}] [expr {$y1-$h}] [expr {$x1+$h}] [expr {$y2+$h}]
        rect $l [expr {$x2-$h}] [expr {$y1-$h}] [expr {$x2+$h}] [expr {$y2+$h}]
    }
}
# Label a pin (port index idx) on a rectangle of a layer; idx "" = internal net name only
proc ll::pin {name layer x1 y1 x2 y2 {idx ""}} {
    ::magic::box [u $x1] [u $y1] [u $x2] [u $y2]
    ::magic::label $name c $layer
    if {$idx ne ""} { ::magic::port make $idx }
}
# Label a net on its first track, at the interval's middle (internal names survive extraction)
proc ll::netlabel {net {idx ""}} {
    variable ivals; variable tracks
    foreach k [lsort [dict keys $ivals]] {
        lassign [split $k ,] ch n
        if {$n ne $net} continue
        lassign [dict get $ivals $k] a b; set y [dict get $tracks $k]
        set x [expr {0.5*($a+$b)}]
        pin $net metal2 [expr {$x-0.05}] [expr {$y-0.05}] [expr {$x+0.05}] [expr {$y+0.05}] $idx
        return
    }
    error "ll::netlabel: no track for $net"
}
# Routing and ring geometry for the layout fault generators: build/layout/BLK/BLK.route.tcl
proc ll::sidecar {file rings} {
    variable tracks; variable ivals; variable tw
    set f [open $file w]
    puts $f "# written by the layout script: tracks (chan,net -> y), segments (chan,net -> x range), rings"
    puts $f [list set tracks $tracks]
    puts $f [list set segs $ivals]
    puts $f [list set tw $tw]
    puts $f [list set rings $rings]
    close $f
}

# ===================== multi-finger devices and the ring-stage tile =====================
# ll::mosf: one kit MOS (generator, guard 0, gate contacts top and bottom, metal1 on every
# diffusion strip) with nf fingers of width wf, its bounding box lower-left at (x,y).
# Returns a dict (um): bbox {x1 y1 x2 y2}, fingers {{x1 x2} ..}, diff {x1 y1 x2 y2},
# sd {x ..} (diffusion strip centres, left to right), mtop/mbot {y1 y2} (metal1 of the gate
# heads above/below the diffusion), htop/hbot {{x1 x2} ..} (those heads' metal1 x ranges),
# ptop/pbot {y1 y2} (poly of the heads), m1w (metal1 strip half width)
# Diffusion strips carry local interconnect only (no metal1 along them: less coupling between
# the drain and source strips); ll::via01 drops a metal2 contact onto a strip where needed.
# side: gate contacts on both ends (both), or only on top / bot where the finger pitch allows
# (the generator alternates them when it does not; the poly of unused heads is wiring C).
proc ll::mosf {name gen wf l nf x y {side both}} {
    ::magic::box [u $x] [u $y] [u $x] [u $y]
    set tc [expr {$side ne "bot"}]; set bc [expr {$side ne "top"}]
    magic::gencell sky130::$gen $name w $wf l $l nf $nf m 1 guard 0 topc $tc botc $bc full_metal 1 viasrc 0 viadrn 0 viagate 100
    set bb [::magic::box values]
    set cd [::magic::instance list celldef $name]
    if {![file exists $cd.mag]} { ::magic::writeall force $cd }
    set g [readmag $cd.mag]
    set mx 1e9; set my 1e9
    dict for {ly rs} $g { foreach r $rs { set mx [expr {min($mx,[lindex $r 0])}]; set my [expr {min($my,[lindex $r 1])}] } }
    set ox [expr {[lindex $bb 0]-$mx}]; set oy [expr {[lindex $bb 1]-$my}]
    set T {}
    dict for {ly rs} $g {
        foreach r $rs { lassign $r a b c d; dict lappend T $ly [list [um [expr {$a+$ox}]] [um [expr {$b+$oy}]] [um [expr {$c+$ox}]] [um [expr {$d+$oy}]]] }
    }
    set gl [expr {[string match *pfet* $gen] ? "pmos" : "nmos"}]
    set dl [expr {[string match *pfet* $gen] ? "pdiff" : "ndiff"}]
    set fingers [lsort -real -index 0 [lmap r [dict get $T $gl] {list [lindex $r 0] [lindex $r 2]}]]
    set dx1 1e9; set dy1 1e9; set dx2 -1e9; set dy2 -1e9
    foreach r [concat [dict get $T $dl] [dict get $T $gl]] { lassign $r a b c d; set dx1 [expr {min($dx1,$a)}]; set dy1 [expr {min($dy1,$b)}]; set dx2 [expr {max($dx2,$c)}]; set dy2 [expr {max($dy2,$d)}] }
    set sd {}; set htop {}; set hbot {}; set mtop {}; set mbot {}
    foreach r [dict get $T viali] {
        lassign $r a b c d
        if {$b >= $dy2} { lappend htop [list $a $c]; set mtop [list $b $d] } elseif {$d <= $dy1} { lappend hbot [list $a $c]; set mbot [list $b $d] }
    }
    set dc [expr {[string match *pfet* $gen] ? "pdiffc" : "ndiffc"}]
    foreach r [dict get $T $dc] { lassign $r a b c d; lappend sd [expr {0.5*($a+$c)}] }
    set ptop {}; set pbot {}
    foreach r [dict get $T poly] {
        lassign $r a b c d
        if {$b > $dy2} { if {$ptop eq ""} { set ptop [list $b $d] } else { set ptop [list [expr {min($b,[lindex $ptop 0])}] [expr {max($d,[lindex $ptop 1])}]] } }
        if {$d < $dy1} { if {$pbot eq ""} { set pbot [list $b $d] } else { set pbot [list [expr {min($b,[lindex $pbot 0])}] [expr {max($d,[lindex $pbot 1])}]] } }
    }
    # metal1 of the heads (the via pad is wider than the viali)
    foreach {which lst} [list mtop htop mbot hbot] {
        set ys [set $which]; if {$ys eq ""} continue
        lassign $ys y1 y2; set yy1 $y1; set yy2 $y2; set xs {}
        foreach r [dict get $T metal1] { lassign $r a b c d; if {$b >= $y1-0.1 && $d <= $y2+0.1 && ($b < $dy1 || $b >= $dy2)} { set yy1 [expr {min($yy1,$b)}]; set yy2 [expr {max($yy2,$d)}] } }
        set $which [list $yy1 $yy2]
    }
    set m1w 0.115
    return [dict create bbox [lmap v $bb {um $v}] fingers $fingers diff [list $dx1 $dy1 $dx2 $dy2] sd [lsort -real $sd] \
                htop [lsort -real -index 0 $htop] hbot [lsort -real -index 0 $hbot] mtop $mtop mbot $mbot ptop $ptop pbot $pbot m1w $m1w]
}
# Split a netlist device (w, l, nf, m: w is the width of all nf fingers, as BSIM4 reads it)
# into equal layout fingers no wider than wmax: returns {nfingers wf}. The drawn finger count
# follows the total width w*m only (netgen compares the parallel sum of widths). An even finger count
# (when more than one) puts sources on both outer strips and halves the drain diffusion.
proc ll::fsplit {w nf m wmax} {
    set tot [expr {double($w)*$m}]
    set n [expr {max(1, int(ceil($tot/$wmax - 1e-9)))}]
    if {$n > 1 && $n % 2} { incr n }
    while {abs(round(200.0*$tot/$n) - 200.0*$tot/$n) > 1e-6} { incr n 2 }
    return [list $n [expr {round(200.0*$tot/$n)/200.0}]]
}
# ll::stage: the ring-stage tile (cell `cell`), drawn from spec: dict MPS|MPR|MNR|MNS ->
# {gen w l nf m} (netlist sizes). Stacked bottom to top: p-tap ring side, MNS (starver n, gate
# nb), MNR (inverter n), p-tap ring side, [gap: ring-node metal3 tracks, drawn by the top],
# n-tap ring side, MPR (inverter p), MPS (starver p, gate pb), n-tap ring side; the n-well over
# the p half. Devices are centred on the tile; each row has a dummy poly stripe at both ends,
# tied through its own poly contact and local interconnect to the nearest tap-ring side.
# Wiring: metal1 diffusion strips (generator), metal2 source/drain bars across each device,
# metal2 straps ps (MPS drain - MPR source), ns, out (at x R, MPR drain - MNR drain across the
# gap) and in (at x L, MPR bottom gate heads - MNR top gate heads across the gap); pb/nb metal1
# buses along the starvers' outer gate heads and vdd/vss metal2 bars over the starvers' sources,
# all four across the full tile width so that abutted tiles share them. The tile is closed by
# the top cell (ring ends). Returns a dict of the geometry (um, tile coordinates).
# Tap-ring sides across a tile of width W (p taps at ypb/ypt, n taps at ynb/ynt) and the n-well:
# shared by the ring-stage tile and the ring-load slot, which must abut with identical rings.
proc ll::tapsides {W ypb ypt ynb ynt} {
    foreach {kind yc} [list p $ypb p $ypt n $ynb n $ynt] {
        set diff [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
        set cont [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
        foreach {ly w} [list $diff 0.6 $cont 0.17 locali 0.33 viali 0.17 metal1 0.44] {
            set x0 [expr {$ly in [list $cont viali] ? 0.3 : 0.0}]
            rect $ly $x0 [expr {$yc-$w/2}] [expr {$W-$x0}] [expr {$yc+$w/2}]
        }
    }
    rect nwell 0 [expr {$ynb-0.5}] $W [expr {$ynt+0.6}]
}
proc ll::stage {cell spec {wmax 4.0}} {
    variable stagegeo
    set gring 0.3 ; set gdev 0.4 ; set gap 1.2
    # finger split and scratch generation to learn each device's size
    set top [::magic::cellname list self]
    ::magic::load ${cell}_scratch -force; ::magic::snap internal
    set dims {}
    # inverters first (fingers up to wmax); the starvers then get fingers tall enough to keep
    # their rows about as wide as the inverter rows (narrow tiles: short ring-node runs),
    # between wmax and smax
    set smax 10.0
    foreach d {MNR MPR MNS MPS} {
        lassign [dict get $spec $d] gen w l nf m
        set wm $wmax
        if {$d in {MNS MPS}} {
            set wi [expr {max([dict get $dims MNR dw], [dict get $dims MPR dw]) + 1.0}]
            set nfit [expr {max(2, int(floor($wi/($l + 0.34))))}]
            set wm [expr {min($smax, max($wmax, ceil(100.0*$w*$m/$nfit)/100.0))}]
        }
        lassign [fsplit $w $nf $m $wm] n wf
        if {$n > 1 && $wf < 0.86} {
            # two metal2 bars must fit over one finger: fewer, wider fingers
            set n [expr {max(1, int(floor($w*$m/0.86)))}]; if {$n > 1 && $n % 2} { incr n -1 }
            set wf [expr {round(200.0*$w*$m/$n)/200.0}]
            if {abs($wf*$n - $w*$m) > 1e-6} { error "ll::stage: $d w=$w m=$m cannot be split on the grid" }
        }
        set side [dict get {MPS top MPR bot MNR top MNS bot} $d]
        set g [mosf ${d}_s $gen $wf $l $n 0 0 $side]
        lassign [dict get $g bbox] a b c e; lassign [dict get $g diff] p q r s
        dict set dims $d [dict create gen $gen wf $wf l $l n $n bw [expr {$c-$a}] bh [expr {$e-$b}] dxo [expr {$p-$a}] dw [expr {$r-$p}] side $side]
    }
    # tile width: widest row with its dummies (0.075 from the diffusion, L wide) and 0.15 edge room
    set W 0.0
    foreach d {MNS MNR MPR MPS} {
        set dd [dict get $dims $d]
        set pl [expr {max([dict get $dd l],0.15)}]
        set W [expr {max($W, [dict get $dd dw] + 2*(0.075 + $pl + 0.15 + 0.2))}]
    }
    set W [expr {ceil($W/0.01)*0.01}]
    ::magic::load $cell -force; ::magic::snap internal
    set geo [dict create W $W]
    # y stack
    set ypb 0.3
    set y [expr {$ypb + 0.3 + $gring}]
    foreach d {MNS MNR} { dict set geo y$d $y; set y [expr {$y + [dict get $dims $d bh] + $gdev}] }
    set ypt [expr {$y - $gdev + $gring + 0.3}]
    set ynb [expr {$ypt + $gap}]
    set y [expr {$ynb + 0.3 + $gring}]
    foreach d {MPR MPS} { dict set geo y$d $y; set y [expr {$y + [dict get $dims $d bh] + $gdev}] }
    set ynt [expr {$y - $gdev + $gring + 0.3}]
    set H [expr {$ynt + 0.8}]
    dict set geo ypb $ypb; dict set geo ypt $ypt; dict set geo ynb $ynb; dict set geo ynt $ynt; dict set geo H $H
    # devices, centred
    set D {}
    foreach d {MNS MNR MPR MPS} {
        set dd [dict get $dims $d]
        set x [expr {round(200.0*($W/2.0 - [dict get $dd dw]/2.0 - [dict get $dd dxo]))/200.0}]
        dict set D $d [mosf $d [dict get $dd gen] [dict get $dd wf] [dict get $dd l] [dict get $dd n] $x [dict get $geo y$d] [dict get $dd side]]
        dict set D $d l [dict get $dd l]
    }
    # tap-ring sides across the tile (the top cell closes the rings)
    tapsides $W $ypb $ypt $ynb $ynt
    # source/drain bars: upper and lower metal2 bar over each device
    set role {MPS {vdd ps} MPR {ps out} MNR {out ns} MNS {ns vss}}
    set bars {}
    foreach d {MNS MNR MPR MPS} {
        set g [dict get $D $d]
        lassign [dict get $g diff] dx1 dy1 dx2 dy2
        lassign [dict get $role $d] nu nl
        # even strips: source, odd: drain; upper bar gets the net named first
        set src {}; set drn {}; set i 0
        foreach x [dict get $g sd] { if {$i % 2} { lappend drn $x } else { lappend src $x }; incr i }
        set isp [expr {$d in {MPS MPR}}]
        # MPS: source up (vdd); MPR: source up (ps); MNR: drain up (out); MNS: drain up (ns)
        set upx [expr {$isp ? $src : $drn}]; set lox [expr {$isp ? $drn : $src}]
        set yu [expr {$dy2 - 0.2}]; set yl [expr {$dy1 + 0.2}]
        if {[llength [dict get $g sd]] == 2} { set yu [expr {0.5*($dy1+$dy2)}]; set yl $yu }
        foreach xs [list $upx $lox] yb [list $yu $yl] n [list $nu $nl] {
            set a [expr {[tcl::mathfunc::min {*}$xs]-0.16}]; set b [expr {[tcl::mathfunc::max {*}$xs]+0.16}]
            if {$n in {vdd vss}} { set a 0.0; set b $W }
            rect metal2 $a [expr {$yb-0.16}] $b [expr {$yb+0.16}]
            foreach x $xs { via01 $x $yb }
            dict set bars $d,$n [list $a $b $yb]
            if {$n eq "vdd"} { dict set geo vddbar $yb } elseif {$n eq "vss"} { dict set geo vssbar $yb }
        }
        # gate poly bars joining every finger at both ends
        set f1 [lindex [dict get $g fingers] 0 0]; set f2 [lindex [dict get $g fingers] end 1]
        foreach hs [list [dict get $g htop] [dict get $g hbot]] pr [list [dict get $g ptop] [dict get $g pbot]] {
            if {$pr eq ""} continue
            set a $f1; set b $f2
            foreach h $hs { set a [expr {min($a,[lindex $h 0]-0.05)}]; set b [expr {max($b,[lindex $h 1]+0.05)}] }
            if {[lindex $pr 0] > $dy2} { set py1 [expr {$dy2 + 0.1}]; set py2 [lindex $pr 1] } else { set py1 [lindex $pr 0]; set py2 [expr {$dy1 - 0.1}] }
            rect poly $a $py1 $b $py2
        }
        foreach hs [list [dict get $g htop] [dict get $g hbot]] my [list [dict get $g mtop] [dict get $g mbot]] {
            if {$my eq "" || [llength $hs] == 0} continue
            set a [expr {min([lindex $hs 0 0],$f1)}]; set b [expr {max([lindex $hs end 1],$f2)}]
            if {$b - $a < 0.5} { set m [expr {0.5*($a+$b)}]; set a [expr {$m-0.25}]; set b [expr {$m+0.25}] }
            rect metal1 $a [lindex $my 0] $b [lindex $my 1]
        }
        # dummy poly stripes, tied to the ring side beyond the device's outer gate heads
        set l [dict get $g l]; set pw [expr {max($l,0.15)}]
        set tie [dict get {MNS below MNR above MPR below MPS above} $d]
        foreach xl [list [expr {$dx1 - 0.075 - $pw}] [expr {$dx2 + 0.075}]] {
            set xc [expr {$xl + $pw/2.0}]
            if {$tie eq "below"} {
                set yr [dict get {MNS 0 MPR 0} $d]
                set yr [expr {$d eq "MNS" ? $ypb : $ynb}]
                set p1 [expr {$yr + 0.3 + 0.2}]; set p2 [expr {$p1 + 0.33}]
                rect poly $xl $p1 [expr {$xl+$pw}] [expr {$dy2 + 0.13}]
                set yl1 $yr; set yl2 $p2
            } else {
                set yr [expr {$d eq "MNR" ? $ypt : $ynt}]
                set p2 [expr {$yr - 0.3 - 0.2}]; set p1 [expr {$p2 - 0.33}]
                rect poly $xl [expr {$dy1 - 0.13}] [expr {$xl+$pw}] $p2
                set yl1 $p1; set yl2 $yr
            }
            rect poly [expr {$xc-max($pw,0.33)/2}] $p1 [expr {$xc+max($pw,0.33)/2}] $p2
            rect polycont [expr {$xc-0.085}] [expr {$p1+0.08}] [expr {$xc+0.085}] [expr {$p1+0.25}]
            rect locali [expr {$xc-0.085}] $yl1 [expr {$xc+0.085}] $yl2
            rect locali [expr {$xc-0.085}] [expr {$p1+0.08}] [expr {$xc+0.085}] [expr {$p1+0.25}]
        }
        dict set geo dev$d $g
    }
    # pb / nb buses over the starvers' outer gate heads (metal1, full width)
    lassign [dict get $D MPS mtop] a b; rect metal1 0.0 $a $W $b; dict set geo pbus [list $a $b]
    lassign [dict get $D MNS mbot] a b; rect metal1 0.0 $a $W $b; dict set geo nbus [list $a $b]
    # vertical straps ps, ns (centre of the overlap of the two bars)
    foreach {n d1 d2} {ps MPS MPR ns MNR MNS} {
        lassign [dict get $bars $d1,$n] a1 b1 y1; lassign [dict get $bars $d2,$n] a2 b2 y2
        set x [expr {0.5*(max($a1,$a2)+min($b1,$b2))}]
        rect metal2 [expr {$x-0.16}] [expr {min($y1,$y2)-0.16}] [expr {$x+0.16}] [expr {max($y1,$y2)+0.16}]
    }
    # out strap at R: right of both inverters' diffusion (mirror of L), the drain bars run to it
    lassign [dict get $bars MPR,out] a1 b1 y1; lassign [dict get $bars MNR,out] a2 b2 y2
    set R [expr {max([lindex [dict get $D MPR diff] 2], [lindex [dict get $D MNR diff] 2]) + 0.3}]
    rect metal2 $b1 [expr {$y1-0.16}] [expr {$R+0.16}] [expr {$y1+0.16}]
    rect metal2 $b2 [expr {$y2-0.16}] [expr {$R+0.16}] [expr {$y2+0.16}]
    rect metal2 [expr {$R-0.16}] [expr {$y2-0.16}] [expr {$R+0.16}] [expr {$y1+0.16}]
    # in strap at L: left of both inverters' diffusion; the gate-head metal1 bars run to it
    set dl [expr {min([lindex [dict get $D MPR diff] 0], [lindex [dict get $D MNR diff] 0])}]
    set L [expr {$dl - 0.3}]
    lassign [dict get $D MPR mbot] pa pb_; lassign [dict get $D MNR mtop] na nb_
    set hx2 [expr {max([lindex [dict get $D MPR hbot] end 1], [lindex [dict get $D MNR htop] end 1])}]
    rect metal1 [expr {$L-0.16}] $pa $hx2 $pb_
    rect metal1 [expr {$L-0.16}] $na $hx2 $nb_
    set yi1 [expr {$pb_ - 0.16}]; set yi2 [expr {$na + 0.16}]
    via1 $L $yi1; via1 $L $yi2
    rect metal2 [expr {$L-0.16}] [expr {$yi2-0.16}] [expr {$L+0.16}] [expr {$yi1+0.16}]
    # supply jogs: vdd bar up to the n-ring top side, vss bar down to the p-ring bottom side
    foreach fx {0.25 0.75} {
        set x [expr {round(200.0*$W*$fx)/200.0}]
        lassign [dict get $bars MPS,vdd] a b yb
        rect metal2 [expr {$x-0.16}] $yb [expr {$x+0.16}] $ynt; via1 $x $ynt
        lassign [dict get $bars MNS,vss] a b yb
        rect metal2 [expr {$x-0.16}] $ypb [expr {$x+0.16}] $yb; via1 $x $ypb
    }
    dict set geo L $L; dict set geo R $R
    dict set geo gap [list [expr {$ypt}] [expr {$ynb}]]
    # ports (vco_stage order) and labels
    set i 1
    foreach {n ly x1 y1 x2 y2} [list \
        vdd metal1 0.0 [expr {$ynt-0.2}] 0.3 [expr {$ynt+0.2}] \
        vss metal1 0.0 [expr {$ypb-0.2}] 0.3 [expr {$ypb+0.2}] \
        in metal2 [expr {$L-0.1}] [expr {0.5*($ypt+$ynb)-0.1}] [expr {$L+0.1}] [expr {0.5*($ypt+$ynb)+0.1}] \
        out metal2 [expr {$R-0.1}] [expr {0.5*($ypt+$ynb)-0.1}] [expr {$R+0.1}] [expr {0.5*($ypt+$ynb)+0.1}] \
        pb metal1 0.0 [lindex [dict get $geo pbus] 0] 0.2 [lindex [dict get $geo pbus] 1] \
        nb metal1 0.0 [lindex [dict get $geo nbus] 0] 0.2 [lindex [dict get $geo nbus] 1]] {
        pin $n $ly $x1 $y1 $x2 $y2 $i; incr i
    }
    lassign [dict get $bars MPS,ps] a b yb; pin ps metal2 [expr {$a}] [expr {$yb-0.1}] [expr {$a+0.2}] [expr {$yb+0.1}]
    lassign [dict get $bars MNS,ns] a b yb; pin ns metal2 [expr {$a}] [expr {$yb-0.1}] [expr {$a+0.2}] [expr {$yb+0.1}]
    ::magic::save $cell
    if {$top ne "" && $top ne "(UNNAMED)"} { ::magic::load $top; ::magic::snap internal }
    set stagegeo $geo
    return $geo
}
# ll::loadslot: a cell of the ring core holding the loads of one ring node (the devices whose
# gate is that node: one pfet at the inverter-p level, one nfet at the inverter-n level), drawn
# on the y grid of the stage tile `geo` (ll::stage) so that it abuts the tiles: it carries the
# tile's ring sides, n-well, pb/nb buses and vdd/vss bars across its width. Gate strap (metal2,
# across the gap, gate heads on metal1) on the right side, drain strap (the load's output) on
# the left; pfet source up to the vdd bar, nfet source down to the vss bar.
# p/n: {gen w l nf m d} (d: drain net). Returns dict W gx dx (strap x), out (drain net).
proc ll::loadslot {cell node p n geo} {
    set top [::magic::cellname list self]
    ::magic::load ${cell}_scratch -force; ::magic::snap internal
    set dims {}
    foreach k {P N} spec [list $p $n] {
        lassign $spec gen w l nf m dn
        lassign [fsplit $w $nf $m 2.0] nn wf
        set g [mosf ${k}_s $gen $wf $l $nn 0 0 [expr {$k eq "P" ? "bot" : "top"}]]
        lassign [dict get $g bbox] a b c e; lassign [dict get $g diff] pp q r s
        dict set dims $k [dict create gen $gen wf $wf l $l n $nn dxo [expr {$pp-$a}] dw [expr {$r-$pp}] bh [expr {$e-$b}]]
    }
    set dw [expr {max([dict get $dims P dw], [dict get $dims N dw])}]
    set W [expr {ceil(($dw + 2*(0.3 + 0.16 + 0.35))/0.01)*0.01}]
    ::magic::load $cell -force; ::magic::snap internal
    set ypb [dict get $geo ypb]; set ypt [dict get $geo ypt]; set ynb [dict get $geo ynb]; set ynt [dict get $geo ynt]
    tapsides $W $ypb $ypt $ynb $ynt
    foreach bus {pbus nbus} { lassign [dict get $geo $bus] a b; rect metal1 0 $a $W $b }
    foreach {bar} {vddbar vssbar} { lassign [dict get $geo $bar] yb; rect metal2 0 [expr {$yb-0.16}] $W [expr {$yb+0.16}] }
    set xc [expr {$W/2.0}]
    set D {}
    foreach k {P N} y [list [dict get $geo yMPR] [dict get $geo yMNR]] {
        set dd [dict get $dims $k]
        set x [expr {round(200.0*($xc - [dict get $dd dw]/2.0 - [dict get $dd dxo]))/200.0}]
        dict set D $k [mosf L$k [dict get $dd gen] [dict get $dd wf] [dict get $dd l] [dict get $dd n] $x $y [expr {$k eq "P" ? "bot" : "top"}]]
    }
    set gx [expr {$xc + $dw/2.0 + 0.3}] ; set dx [expr {$xc - $dw/2.0 - 0.3}]
    set bars {}
    foreach k {P N} {
        set g [dict get $D $k]; lassign [dict get $g diff] x1 y1 x2 y2
        set src {}; set drn {}; set i 0
        foreach x [dict get $g sd] { if {$i % 2} { lappend drn $x } else { lappend src $x }; incr i }
        set yb [dict get $geo [expr {$k eq "P" ? "vddbar" : "vssbar"}]]
        if {[llength [dict get $g sd]] == 2} {
            # one finger: drain = left strip, source = right strip, each with one via at mid
            # height; the drain strap runs vertically from the pfet's drain via to the nfet's,
            # the source straight to its supply bar (no horizontal bars: they would not fit)
            lassign [dict get $g sd] xd xs
            if {$y2 - $y1 < 0.8} { error "ll::loadslot $cell: one-finger load $k narrower than 0.8 um (w [expr {$y2-$y1}])" }
            # drain via on the gap side, source via on the supply side
            set yd [expr {$k eq "P" ? $y1 + 0.16 : $y2 - 0.16}]; set ys [expr {$k eq "P" ? $y2 - 0.16 : $y1 + 0.16}]
            via01 $xd $yd; via01 $xs $ys
            rect metal2 [expr {$xs-0.16}] [expr {min($ys,$yb)-0.16}] [expr {$xs+0.16}] [expr {max($ys,$yb)+0.16}]
            dict set bars $k [list $ys $yd $xd]
        } else {
            set yu [expr {$y2 - 0.2}]; set yl [expr {$y1 + 0.2}]
            # P: source up, drain down; N: drain up, source down
            set ys [expr {$k eq "P" ? $yu : $yl}]; set yd [expr {$k eq "P" ? $yl : $yu}]
            rect metal2 [expr {[tcl::mathfunc::min {*}$src]-0.16}] [expr {$ys-0.16}] [expr {[tcl::mathfunc::max {*}$src]+0.16}] [expr {$ys+0.16}]
            foreach x $src { via01 $x $ys }
            rect metal2 [expr {$dx-0.16}] [expr {$yd-0.16}] [expr {[tcl::mathfunc::max {*}$drn]+0.16}] [expr {$yd+0.16}]
            foreach x $drn { via01 $x $yd }
            dict set bars $k [list $ys $yd $dx]
            set xs [lindex $src end]
            rect metal2 [expr {$xs-0.16}] [expr {min($ys,$yb)-0.16}] [expr {$xs+0.16}] [expr {max($ys,$yb)+0.16}]
        }
        # gate poly bars and head metal1
        set f1 [lindex [dict get $g fingers] 0 0]; set f2 [lindex [dict get $g fingers] end 1]
        foreach hs [list [dict get $g htop] [dict get $g hbot]] pr [list [dict get $g ptop] [dict get $g pbot]] my [list [dict get $g mtop] [dict get $g mbot]] {
            if {$pr eq ""} continue
            set a $f1; set b $f2
            foreach h $hs { set a [expr {min($a,[lindex $h 0]-0.05)}]; set b [expr {max($b,[lindex $h 1]+0.05)}] }
            if {[lindex $pr 0] > $y2} { set py1 [expr {$y2 + 0.1}]; set py2 [lindex $pr 1] } else { set py1 [lindex $pr 0]; set py2 [expr {$y1 - 0.1}] }
            rect poly $a $py1 $b $py2
            if {$my ne "" && [llength $hs]} {
                set a [expr {min([lindex $hs 0 0],$f1)}]; set b [expr {max([lindex $hs end 1],$f2)}]
                if {$b - $a < 0.5} { set m [expr {0.5*($a+$b)}]; set a [expr {$m-0.25}]; set b [expr {$m+0.25}] }
                rect metal1 $a [lindex $my 0] $b [lindex $my 1]
            }
        }
    }
    # gate strap at gx: pfet bottom heads - nfet top heads
    lassign [dict get $D P mbot] pa pb_; lassign [dict get $D N mtop] na nb_
    set hx1 [expr {min([lindex [dict get $D P hbot] 0 0], [lindex [dict get $D N htop] 0 0])}]
    rect metal1 $hx1 $pa [expr {$gx+0.16}] $pb_
    rect metal1 $hx1 $na [expr {$gx+0.16}] $nb_
    set yi1 [expr {$pb_ - 0.16}]; set yi2 [expr {$na + 0.16}]
    via1 $gx $yi1; via1 $gx $yi2
    rect metal2 [expr {$gx-0.16}] [expr {$yi2-0.16}] [expr {$gx+0.16}] [expr {$yi1+0.16}]
    # drain strap: at dx, or (one finger) on the drain strips
    lassign [dict get $bars P] - ypd xpd; lassign [dict get $bars N] - ynd xnd
    if {abs($xpd-$xnd) > 1e-6} { error "ll::loadslot $cell: pfet and nfet drain strips not aligned (give the loads one length)" }
    set dx $xpd
    rect metal2 [expr {$dx-0.16}] [expr {$ynd-0.16}] [expr {$dx+0.16}] [expr {$ypd+0.16}]
    set ym [expr {0.5*($ypt+$ynb)}]
    pin $node metal2 [expr {$gx-0.1}] [expr {$ym-0.1}] [expr {$gx+0.1}] [expr {$ym+0.1}]
    pin [lindex $p 5] metal2 [expr {$dx-0.1}] [expr {$ym-0.1}] [expr {$dx+0.1}] [expr {$ym+0.1}]
    ::magic::save $cell
    if {$top ne "" && $top ne "(UNNAMED)"} { ::magic::load $top; ::magic::snap internal }
    return [dict create W $W gx $gx dx $dx out [lindex $p 5]]
}
