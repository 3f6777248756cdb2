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
proc ll::plan {chans ringsides {skipcol {}}} {
    variable plan_chans $chans; variable cols {}; variable ivals {}; variable cpitch; variable ringx {}
    set where {}; set xs {}
    dict for {ch cd} $chans {
        lassign $cd row dir
        dict for {n l} [row_nets $row $dir] { dict lappend where $n $ch; foreach x $l { dict lappend xs $n $x } }
    }
    # columns
    set taken {}
    foreach n [lsort [dict keys $where]] {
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
