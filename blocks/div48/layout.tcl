# div48 layout: hand-written Magic Tcl, SKY130 (sky130A).
# Draws build/layout/div48/div48.{mag,gds} from blocks/div48/div48.spice:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc blocks/div48/layout.tcl
# Repo root: $SENTRY_ROOT if set, else two levels above this script.
#
# Method (generic, from the netlist): every X line of .subckt div48 becomes one kit-generated
# device (magic::gencell sky130::sky130_fd_pr__{n,p}fet_01v8, nf 1, no guard ring, li only).
# One row of pfets (gate contacts at the bottom) under a vdd rail with a continuous n-well tap,
# one row of nfets (gate contacts at the top) over a vss rail with a p-substrate tap, and a
# routing channel between them. Each device owns three met1 stub positions in its column
# (source -P, gate 0, drain +P); a pfet and an nfet share a column when the vertical
# constraints stay acyclic. vdd/vss terminals go straight to the rails; every other net gets
# a horizontal met2 track in the channel (constrained left-edge track assignment; the pairing
# window and constraint-chain limit are swept and the smallest plan kept), reached
# by vertical met1 stubs and via1. Pins (ports 1..5): vdd vss clk out outb.
# Units inside: Magic internal units (magscale 1 2: 1 unit = 0.005 um).

set blk div48
if {[info exists env(SENTRY_ROOT)]} {
    set root [file normalize $env(SENTRY_ROOT)]
} else {
    set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
}
set netlist [file join $root blocks $blk $blk.spice]
set outdir  [file join $root build layout $blk]
file mkdir $outdir

# ---------------------------------------------------------------- geometry (internal units)
set P    80     ;# stub pitch inside a column (0.40 um); column pitch 3P
set CW   [expr {3*$P}]
set SW2  26     ;# half width of a met1 stub / via1 (0.26 um)
set VE   32     ;# stub/track end beyond a via centre (0.16 um)
set T    92     ;# track pitch (0.46 um)
set MH   29     ;# half height of a met1 pad on an mcon (0.17 + 2*0.06)
set GAP  92     ;# gate-pad centre to nearest track (pad 29 + 28 space + stub end 32 + 3)
set RAILH 48    ;# half height of the vdd/vss met1 rails (0.48 um rails)
set TAPH 41     ;# half height of the tap diffusion
set TAPG 80     ;# device diffusion to tap diffusion (0.40 um)

proc u2um {v} { return [format %.3f [expr {$v*0.005}]] }
proc paintbox {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# ---------------------------------------------------------------- read the netlist
set devs {}
set f [open $netlist]; set in 0; set pins {}
while {[gets $f line] >= 0} {
    set line [string trim $line]
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> nm rest] && $nm eq $blk} { set in 1; set pins $rest; continue }
    if {!$in} continue
    if {[regexp -nocase {^\.ends} $line]} break
    if {![regexp -nocase {^x} $line]} continue
    set tok [regexp -all -inline {\S+} $line]
    lassign $tok name d g s b model
    set w ""; set l ""
    foreach kv [lrange $tok 6 end] {
        if {[regexp -nocase {^w=(\S+)} $kv -> v]} { set w $v }
        if {[regexp -nocase {^l=(\S+)} $kv -> v]} { set l $v }
    }
    switch -glob -- $model {
        *pfet_01v8 { set type p }
        *nfet_01v8 { set type n }
        default { error "div48 layout: unsupported device $model in $name" }
    }
    if {$type eq "p" && $b ne "vdd"} { error "$name: pfet body must be vdd" }
    if {$type eq "n" && $b ne "vss"} { error "$name: nfet body must be vss" }
    lappend devs [dict create name $name type $type d $d g $g s $s model $model w $w l $l]
}
close $f
if {[llength $devs] == 0} { error "div48 layout: no devices read from $netlist" }

# ---------------------------------------------------------------- placement: columns
# a terminal net at one stub position; "up"/"down" = rail stub, else channel net
proc railnet {type net} {
    if {$type eq "p" && $net eq "vdd"} { return 1 }
    if {$type eq "n" && $net eq "vss"} { return 1 }
    if {$net eq "vdd" || $net eq "vss"} { error "rail net $net on a $type terminal: not supported" }
    return 0
}
proc devnets {dev flip} {
    # nets at positions -P, 0, +P
    if {$flip} { return [list [dict get $dev d] [dict get $dev g] [dict get $dev s]] }
    return [list [dict get $dev s] [dict get $dev g] [dict get $dev d]]
}
# vertical constraint edges of a column: pnet must lie above nnet
proc coledges {pdev pflip ndev nflip} {
    set e {}
    foreach a [devnets $pdev $pflip] b [devnets $ndev $nflip] {
        if {[railnet p $a] || [railnet n $b] || $a eq $b} continue
        lappend e [list $a $b]
    }
    return $e
}
proc acyclic {edges} {
    set succ [dict create]; set nodes {}
    foreach e $edges { lassign $e a b; dict lappend succ $a $b; lappend nodes $a $b }
    set nodes [lsort -unique $nodes]
    set indeg [dict create]; foreach n $nodes { dict set indeg $n 0 }
    foreach e $edges { dict incr indeg [lindex $e 1] }
    set q {}; foreach n $nodes { if {[dict get $indeg $n] == 0} { lappend q $n } }
    set seen 0
    while {[llength $q]} {
        set n [lindex $q 0]; set q [lrange $q 1 end]; incr seen
        if {[dict exists $succ $n]} {
            foreach m [dict get $succ $n] { dict incr indeg $m -1; if {[dict get $indeg $m] == 0} { lappend q $m } }
        }
    }
    return [expr {$seen == [llength $nodes]}]
}
# longest chain (in nets) of the vertical constraint graph: a lower bound on the tracks
proc longest {edges} {
    set succ [dict create]; set nodes {}
    foreach e $edges { lassign $e a b; dict lappend succ $a $b; lappend nodes $a $b }
    set depth [dict create]
    set best 0
    foreach n [lsort -unique $nodes] { set best [expr {max($best,[_dd $n succ depth])}] }
    return $best
}
proc _dd {n succv depthv} {
    upvar 1 $succv succ $depthv depth
    if {[dict exists $depth $n]} { return [dict get $depth $n] }
    set m 1
    if {[dict exists $succ $n]} { foreach k [dict get $succ $n] { set m [expr {max($m, 1+[_dd $k succ depth])}] } }
    dict set depth $n $m
    return $m
}
# One placement + channel plan. Columns: dicts {p dev pflip 0/1 n dev nflip 0/1}, greedy
# pairing in netlist order within a look-back window `win`, a pairing accepted only while
# the constraint chain stays <= Lmax nets.
proc plan {Lmax win} {
    global devs CW P VE
    set cols {}; set edges {}
    foreach dev $devs {
        set t [dict get $dev type]; set o [expr {$t eq "p" ? "n" : "p"}]
        set placed 0
        set ncol [llength $cols]
        for {set ci [expr {max(0,$ncol-$win)}]} {$ci < $ncol && !$placed} {incr ci} {
            set c [lindex $cols $ci]
            if {[dict exists $c $t] || ![dict exists $c $o]} continue
            set best {}
            foreach fl {0 1} {
                if {$t eq "p"} { set e [coledges $dev $fl [dict get $c n] [dict get $c nflip]] } else { set e [coledges [dict get $c p] [dict get $c pflip] $dev $fl] }
                set all [concat $edges $e]
                if {![acyclic $all]} continue
                set lp [longest $all]
                if {$lp > $Lmax} continue
                if {$best eq "" || $lp < [lindex $best 2] || ($lp == [lindex $best 2] && [llength $e] < [llength [lindex $best 1]])} { set best [list $fl $e $lp] }
            }
            if {$best ne ""} {
                dict set c $t $dev; dict set c ${t}flip [lindex $best 0]
                lset cols $ci $c; set edges [concat $edges [lindex $best 1]]; set placed 1
            }
        }
        if {!$placed} { lappend cols [dict create $t $dev ${t}flip 0] }
    }
    # stub list: {net x side}; channel nets only
    set stubs {}
    set xi 0
    foreach c $cols {
        set xc [expr {$xi*$CW + $CW/2}]
        foreach t {p n} {
            if {![dict exists $c $t]} continue
            foreach net [devnets [dict get $c $t] [dict get $c ${t}flip]] off [list -$P 0 $P] {
                if {[railnet $t $net]} continue
                lappend stubs [list $net [expr {$xc+$off}] $t]
            }
        }
        incr xi
    }
    set width [expr {[llength $cols]*$CW}]
    # track assignment: constrained left-edge, top track first
    set span [dict create]
    foreach s $stubs {
        lassign $s net x
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
        } else { dict set span $net [list $x $x] }
    }
    set above [dict create]   ;# net -> nets that must be above it
    foreach e $edges { lassign $e a b; dict lappend above $b $a }
    set track [dict create]; set ntr 0
    set left [dict keys $span]
    while {[llength $left]} {
        set cand {}
        foreach n $left {
            set ok 1
            if {[dict exists $above $n]} { foreach a [dict get $above $n] { if {![dict exists $track $a]} { set ok 0; break } } }
            if {$ok} { lappend cand [list $n {*}[dict get $span $n]] }
        }
        if {![llength $cand]} { error "div48 layout: cyclic vertical constraints" }
        set cand [lsort -integer -index 1 $cand]
        set last -1000000
        foreach cd $cand {
            lassign $cd n a b
            if {$a >= $last + 2*$VE + 28} { dict set track $n $ntr; set last $b }
        }
        set rest {}
        foreach n $left { if {![dict exists $track $n]} { lappend rest $n } }
        set left $rest
        incr ntr
    }
    return [dict create cols $cols edges $edges stubs $stubs width $width span $span track $track ntr $ntr]
}
# choose the plan of least estimated area (rows and rails about 6.3 um high besides the channel)
set bestarea ""
foreach Lmax {2 3 4 5 6 7 8 10 12 16 100} {
    foreach win {1 2 3 4 6} {
        set pl [plan $Lmax $win]
        set area [expr {[dict get $pl width] * ([dict get $pl ntr]*$T + 1300)}]
        if {$bestarea eq "" || $area < $bestarea} { set bestarea $area; set best $pl; set bestkey "$Lmax/$win" }
    }
}
dict with best {}
puts "div48 layout: plan Lmax/window $bestkey"

# channel density (lower bound on tracks) for the report
set dens 0
foreach s $stubs {
    set x [lindex $s 1]; set k 0
    dict for {n sp} $span { if {[lindex $sp 0] <= $x && $x <= [lindex $sp 1]} { incr k } }
    set dens [expr {max($dens,$k)}]
}
puts "div48 layout: channel density $dens, tracks $ntr, vertical constraints [llength $edges]"

# ---------------------------------------------------------------- draw
drc off
snap internal
load $blk
# start from an empty cell even if $blk.mag was found on the search path
box values -200000 -200000 200000 200000
select area
delete
select clear
box values 0 0 0 0

# make one device cell per (type,w,l) with the kit generator and read its geometry
set cellgeo [dict create]
proc devcell {type w l} {
    global cellgeo blk
    set key $type/$w/$l
    if {[dict exists $cellgeo $key]} { return [dict get $cellgeo $key] }
    set before [cellname list children $blk]
    if {$type eq "p"} {
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 GEN_tmp w $w l $l nf 1 m 1 topc 0 botc 1 guard 0 full_metal 0 viasrc 0 viadrn 0 viagate 0
    } else {
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 GEN_tmp w $w l $l nf 1 m 1 topc 1 botc 0 guard 0 full_metal 0 viasrc 0 viadrn 0 viagate 0
    }
    select cell GEN_tmp
    set after [cellname list children $blk]
    set cname ""
    foreach cn $after { if {[lsearch -exact $before $cn] < 0} { set cname $cn } }
    if {$cname eq ""} { error "div48 layout: cannot find the generated cell for $key" }
    delete
    load $cname
    select top cell; set bb [box values]
    select clear; select area ${type}diffc; set dc [select bbox]
    select clear; select top cell; select area polycont; set pc [select bbox]
    select clear; select top cell; select area ${type}diff; set df [select bbox]
    select clear
    load $blk
    set g [dict create cell $cname bb $bb dc $dc pc $pc diff $df]
    dict set cellgeo $key $g
    return $g
}

# rows: gate contact centre lines
set chan_h [expr {($ntr-1)*$T}]
set yPg 0
set ytop [expr {$yPg - $GAP}]
set yNg [expr {$ytop - $chan_h - $GAP}]
proc tracky {net} { global track ytop T; return [expr {$ytop - [dict get $track $net]*$T}] }

set pmaxdiff -1000000; set nmindiff 1000000
set pdevs {}
set xi 0
foreach c $cols {
    set xc [expr {$xi*$CW + $CW/2}]
    foreach t {p n} {
        if {![dict exists $c $t]} continue
        set dev [dict get $c $t]
        set g [devcell $t [dict get $dev w] [dict get $dev l]]
        lassign [dict get $g pc] px1 py1 px2 py2
        # gate mcon on a li extension beyond the poly contact (not stacked on it)
        set pcy [expr {$t eq "p" ? $py1-17 : $py2+17}]
        set oy [expr {($t eq "p" ? $yPg : $yNg) - $pcy}]
        box values 0 0 0 0
        getcell [dict get $g cell] child 0 0 parent $xc $oy
        lassign [dict get $g diff] dx1 dy1 dx2 dy2
        lassign [dict get $g dc] cx1 cy1 cx2 cy2
        if {$t eq "p"} { set pmaxdiff [expr {max($pmaxdiff, $oy+$dy2)}] } else { set nmindiff [expr {min($nmindiff, $oy+$dy1)}] }
        # S/D contact mcon (far end from the gate) + met1 jog to the stub position
        # S/D mcon on a li extension beyond the diffusion contact (not stacked on it)
        set jy [expr {$t eq "p" ? $oy+$cy2+17 : $oy+$cy1-17}]
        set sdx [expr {$cx2 - 17}]            ;# right strip centre (symmetric device)
        dict set c ${t}geo [list $oy $jy $sdx]
    }
    lset cols $xi $c
    incr xi
}
set yVdd [expr {$pmaxdiff + $TAPG + $TAPH}]
set yVss [expr {$nmindiff - $TAPG - $TAPH}]

# stubs, pads, vias
set xi 0
foreach c $cols {
    set xc [expr {$xi*$CW + $CW/2}]
    foreach t {p n} {
        if {![dict exists $c $t]} continue
        lassign [dict get $c ${t}geo] oy jy sdx
        set yg [expr {$t eq "p" ? $yPg : $yNg}]
        set nets [devnets [dict get $c $t] [dict get $c ${t}flip]]
        # gate li extension + mcon + pad
        paintbox locali [expr {$xc-17}] [expr {$yg-17}] [expr {$xc+17}] [expr {$t eq "p" ? $yg+51 : $yg-51}]
        paintbox mcon [expr {$xc-17}] [expr {$yg-17}] [expr {$xc+17}] [expr {$yg+17}]
        paintbox metal1 [expr {$xc-$SW2}] [expr {$yg-$MH}] [expr {$xc+$SW2}] [expr {$yg+$MH}]
        # source/drain mcons and jogs
        foreach side {-1 1} {
            set mx [expr {$xc + $side*$sdx}]
            paintbox locali [expr {$mx-17}] [expr {$jy-17}] [expr {$mx+17}] [expr {$t eq "p" ? $jy-51 : $jy+51}]
            paintbox mcon [expr {$mx-17}] [expr {$jy-17}] [expr {$mx+17}] [expr {$jy+17}]
            set sx [expr {$xc + $side*$P}]
            paintbox metal1 [expr {$mx - $side*23}] [expr {$jy-$MH}] [expr {$sx + $side*$SW2}] [expr {$jy+$MH}]
        }
        foreach net $nets off [list -$P 0 $P] {
            set sx [expr {$xc+$off}]
            set y0 [expr {$off == 0 ? $yg : $jy}]
            if {[railnet $t $net]} {
                set yr [expr {$t eq "p" ? $yVdd : $yVss}]
                paintbox metal1 [expr {$sx-$SW2}] $y0 [expr {$sx+$SW2}] $yr
                continue
            }
            set ty [tracky $net]
            if {$t eq "p"} { set yend [expr {$ty-$VE}] } else { set yend [expr {$ty+$VE}] }
            paintbox metal1 [expr {$sx-$SW2}] $y0 [expr {$sx+$SW2}] $yend
            paintbox via1 [expr {$sx-$SW2}] [expr {$ty-$SW2}] [expr {$sx+$SW2}] [expr {$ty+$SW2}]
        }
    }
    incr xi
}
# tracks
dict for {net sp} $span {
    lassign $sp a b
    set ty [tracky $net]
    paintbox metal2 [expr {$a-$VE}] [expr {$ty-$SW2}] [expr {$b+$VE}] [expr {$ty+$SW2}]
}

# rails with taps (continuous n-well tap under vdd, substrate tap over vss)
set x0 40; set x1 [expr {$width-40}]
foreach {y diff cont} [list $yVdd nsubdiff nsubdiffcont $yVss psubdiff psubdiffcont] {
    paintbox $diff $x0 [expr {$y-$TAPH}] $x1 [expr {$y+$TAPH}]
    paintbox $cont [expr {$x0+24}] [expr {$y-17}] [expr {$x1-24}] [expr {$y+17}]
    paintbox locali [expr {$x0+8}] [expr {$y-17}] [expr {$x1-8}] [expr {$y+17}]
    paintbox mcon [expr {$x0+24}] [expr {$y-17}] [expr {$x1-24}] [expr {$y+17}]
    paintbox metal1 0 [expr {$y-$RAILH}] $width [expr {$y+$RAILH}]
}
# one n-well over the whole pfet row and the n-tap
paintbox nwell 0 [expr {$yPg-40}] $width [expr {$yVdd+$TAPH+40}]

# pins: vdd/vss on the met1 rails, signals on their met2 tracks (left end)
set pinorder {vdd vss clk out outb}
set idx 1
foreach pin $pinorder {
    if {$pin eq "vdd" || $pin eq "vss"} {
        set y [expr {$pin eq "vdd" ? $yVdd : $yVss}]
        box values 0 [expr {$y-$RAILH}] $width [expr {$y+$RAILH}]
        label $pin center metal1
    } else {
        if {![dict exists $span $pin]} { error "pin $pin has no track" }
        lassign [dict get $span $pin] a b
        set ty [tracky $pin]
        box values [expr {$a-$VE}] [expr {$ty-$SW2}] [expr {$b+$VE}] [expr {$ty+$SW2}]
        label $pin center metal2
    }
    port make $idx
    incr idx
}

select top cell
set bb [box values]
puts "div48 layout: [llength $devs] devices, [llength $cols] columns, $ntr tracks, bbox [u2um [expr {[lindex $bb 2]-[lindex $bb 0]}]] x [u2um [expr {[lindex $bb 3]-[lindex $bb 1]}]] um"
cd $outdir
foreach g [dict values $cellgeo] {
    set cn [dict get $g cell]
    load $cn
    save $cn
}
load $blk
save $blk
gds write $blk
puts "div48 layout: wrote [file join $outdir $blk.mag] and $blk.gds"
quit -noprompt
