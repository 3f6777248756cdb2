# sentry-ring: the loop blocks (xor_pd, nonoverlap, mssf, ssf, pfd, cp, rcfilt) drawn in Magic
# from their schematic netlists. Sourced inside Magic (sky130A) by blocks/<blk>/layout.tcl:
#     source tcl/layout_blocks.tcl ; lb::draw <blk> ?options?
# Every size (W, L of each MOS, l of each resistor, w/l and count of the MIM units) is READ from
# blocks/<blk>/<blk>.spice: a re-sizing is a re-run of the script, not a redraw.
#
# Floorplan (the VCO's, tcl/layoutlib.tcl): bottom to top
#   R row : res_high_po resistors (the schematic's dummies, all terminals on vss, at both ends)
#   N row : nfets inside a closed p-tap ring (vss)
#   P row : pfets inside an n-well with a closed n-tap ring (vdd)
#   an outer closed p-tap ring around all rows; metal2 channel tracks above/below each row,
#   metal3 columns for nets that span channels (and for every MIM net and pin).
#   MIM array (tcl/mimarray.tcl) right of the outer ring, bottom-aligned (option mim): its metal3
#   plate is vss, joined to the outer ring; each capacitor net leaves the rings on one of its
#   metal2 tracks (a stub through the ring's right side) to its metal4 bus left of the array.
# Options (lb::draw blk ?key value ...?):
#   mim right|inside|top   MIM units right of the rings (default), in the resistor band (one
#                        row of lone units, array 0), or above the rings
#   match {{A B ..} ..}  devices drawn as one interleaved group (units A B C C B A A B C ..:
#                        common centroid for each), with a dummy poly stripe at both ends
#   order {names}        row order of the devices (default: netlist order)
#   array 0|1            MIM units as a common-centroid array with a dummy ring (default 1);
#                        0: the units side by side without dummies (a lone reservoir cap)
#   wmaxf um             widest drawn finger; wider devices are equal parallel units (2.5)
source [file join [file dirname [file normalize [info script]]] layoutlib.tcl]
source [file join [file dirname [file normalize [info script]]] mimarray.tcl]
namespace eval lb {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable gapd 0.6
    variable gapr 0.9
}
# Netlist of .subckt blk: dict pins {..} devs {{name model nets params} ..}
proc lb::readnet {file blk} {
    set f [open $file]; set t [read $f]; close $f
    set t [regsub -all {\n\+} $t " "]
    set in 0; set devs {}; set pins {}
    foreach line [split $t \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> nm rest]} { if {$nm eq $blk} { set in 1; set pins $rest }; continue }
        if {!$in} continue
        if {[regexp -nocase {^\.ends} $line]} break
        if {![regexp -nocase {^x} $line]} continue
        set tok [regexp -all -inline {\S+} $line]
        set nets {}; set params {}; set model ""
        foreach x [lrange $tok 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $x -> k v]} { dict set params [string tolower $k] $v } elseif {$model eq "" && [string match sky130_* $x]} { set model $x } elseif {$model eq ""} { lappend nets $x }
        }
        if {[dict exists $params m] && [dict get $params m] != 1} { error "lb::readnet: $blk [lindex $tok 0]: m=[dict get $params m] not supported, write the units" }
        lappend devs [dict create name [lindex $tok 0] model $model nets $nets params $params]
    }
    if {!$in} { error "lb::readnet: no .subckt $blk in $file" }
    return [dict create pins $pins devs $devs]
}
# one schematic MOS as n equal parallel units no wider than wmaxf (netgen adds parallel widths),
# each unit's width on the 10 nm grid: the kit's generator draws a device centred on its origin,
# so an odd number of 5 nm steps puts its edges off the grid and Magic widens it by one step
# (cp re-sized, W 11.25 as 2 x 5.625: drawn 2 x 5.63, found by LVS with exact MOS W)
proc lb::units {d wmaxf} {
    set w [dict get $d params w]; set l [dict get $d params l]
    lassign [dict get $d nets] nd ng ns nb
    set n [expr {int(ceil(double($w)/$wmaxf - 1e-9))}]
    while {abs(round(100.0*$w/$n) - 100.0*$w/$n) > 1e-6} { incr n }
    set gen [dict get $d model]
    if {$n <= 1} { return [list [list [dict get $d name] $gen [list w $w l $l] [list $nd $ng $ns]]] }
    set r {}
    for {set i 0} {$i < $n} {incr i} { lappend r [list [dict get $d name]_$i $gen [list w [expr {double($w)/$n}] l $l] [list $nd $ng $ns]] }
    return $r
}
# Row spec of a list of MOS devices: groups interleaved (A B C C B A ...), dummy poly at their ends
proc lb::mosrow {devs match rail wmaxf} {
    set byname {}; foreach d $devs { dict set byname [dict get $d name] $d }
    set done {}; set spec {}
    foreach d $devs {
        set nm [dict get $d name]
        if {$nm in $done} continue
        set grp {}
        foreach g $match { if {$nm in $g} { set grp [lmap x $g {expr {[dict exists $byname $x] ? $x : [continue]}}]; break } }
        if {$grp eq ""} { lappend spec {*}[units $d $wmaxf]; lappend done $nm; continue }
        set us {}; set hmax 0; set lg 0
        foreach x $grp {
            lappend us [units [dict get $byname $x] $wmaxf]; lappend done $x
            set dd [dict get $byname $x]
            set hmax [expr {max($hmax, min([dict get $dd params w], $wmaxf))}]
            set lg [dict get $dd params l]
        }
        set dum [list DUM_$nm dummypoly [list l $lg h [expr {$hmax+0.26}]] [list $rail]]
        lappend spec $dum
        # round r: members forward on even rounds, backward on odd rounds
        set k [tcl::mathfunc::max {*}[lmap u $us {llength $u}]]
        for {set r 0} {$r < $k} {incr r} {
            set idx [expr {$r % 2 ? [lreverse [lsearch -all $us *]] : [lsearch -all $us *]}]
            foreach i $idx { set u [lindex $us $i $r]; if {$u ne ""} { lappend spec $u } }
        }
        lappend spec $dum
    }
    return $spec
}
# Resistor row: schematic order, all-rail resistors (dummies) split to both ends
proc lb::resrow {devs} {
    set dum {}; set act {}
    foreach d $devs {
        lassign [dict get $d nets] a b
        set gen [dict get $d model]
        set e [list [dict get $d name] [string map {sky130_fd_pr__ ""} $gen] [list w [lb::resw $gen] l [dict get $d params l]] [list $a $b]]
        set e [lreplace $e 1 1 $gen]
        if {$a eq $b} { lappend dum $e } else { lappend act $e }
    }
    set h [expr {[llength $dum]/2}]
    return [concat [lrange $dum 0 [expr {$h-1}]] $act [lrange $dum $h end]]
}
proc lb::resw {gen} {
    foreach {s w} {0p35 0.35 0p69 0.69 1p41 1.41 2p85 2.85 5p73 5.73} { if {[string match *_$s $gen]} { return $w } }
    error "lb: resistor model $gen: no fixed width known"
}
# A metal3 column for net n even if it stays in one channel (pins, MIM nets)
proc lb::forcecol {n} {
    if {[dict exists $ll::cols $n]} return
    set xs {}
    dict for {ch cd} $ll::plan_chans { lassign $cd row dir; dict for {m l} [ll::row_nets $row $dir] { if {$m eq $n} { lappend xs {*}$l } } }
    if {$xs eq ""} { error "lb::forcecol: net $n has no terminal" }
    set l [lsort -real $xs]; set xm [expr {round([lindex $l [expr {[llength $l]/2}]]/0.05)*0.05}]
    set taken [dict values $ll::cols]
    for {set k 0} {1} {incr k} {
        set cand [expr {$xm + (($k%2) ? -1 : 1)*(($k+1)/2)*$ll::cpitch}]
        set ok [expr {$cand >= 0.0}]; foreach t $taken { if {abs($t-$cand) < $ll::cpitch-1e-6} { set ok 0; break } }
        if {$ok} break
    }
    dict set ll::cols $n $cand
    foreach k [dict keys $ll::ivals *,$n] { lassign [dict get $ll::ivals $k] a b; dict set ll::ivals $k [list [expr {min($a,$cand)}] [expr {max($b,$cand)}]] }
}

proc lb::draw {blk args} {
    variable root; variable gapd; variable gapr
    set o [dict merge {match {} order {} array 1 wmaxf 2.5 mim right} $args]
    set out [expr {[info exists ::env(SIGNOFF_OUT)] ? $::env(SIGNOFF_OUT) : [file join $root build layout $blk]}]
    file mkdir $out; cd $out
    # env LB_NETLIST: draw from another netlist of the same block (a re-sizing, see the tests)
    set nf [expr {[info exists ::env(LB_NETLIST)] ? $::env(LB_NETLIST) : [file join $root blocks $blk $blk.spice]}]
    set net [readnet $nf $blk]
    set pins [dict get $net pins]
    set N {}; set P {}; set R {}; set C {}
    set devs [dict get $net devs]
    if {[dict get $o order] ne ""} {
        set byn {}; foreach d $devs { dict set byn [dict get $d name] $d }
        set devs [concat [lmap x [dict get $o order] {dict get $byn $x}] [lmap d $devs {expr {[dict get $d name] in [dict get $o order] ? [continue] : $d}}]]
    }
    foreach d $devs {
        switch -glob -- [dict get $d model] {
            *nfet_01v8 { if {[lindex [dict get $d nets] 3] ne "vss"} { error "$blk [dict get $d name]: nfet body must be vss" }; lappend N $d }
            *pfet_01v8 { if {[lindex [dict get $d nets] 3] ne "vdd"} { error "$blk [dict get $d name]: pfet body must be vdd" }; lappend P $d }
            *res_high_po* { if {[lindex [dict get $d nets] 2] ne "vss"} { error "$blk [dict get $d name]: resistor body must be vss" }; lappend R $d }
            *cap_mim_m3_1 { if {[lindex [dict get $d nets] 1] ne "vss"} { error "$blk [dict get $d name]: MIM bottom plate must be vss" }; lappend C $d }
            default { error "$blk: unsupported device [dict get $d model] ([dict get $d name])" }
        }
    }
    ::magic::load $blk -force
    ::magic::snap internal
    ::magic::drc off
    set rows {}
    if {[llength $R]} { dict set rows R [ll::row $blk R [resrow $R] $gapr] }
    if {[llength $N]} { dict set rows N [ll::row $blk N [mosrow $N [dict get $o match] vss [dict get $o wmaxf]] $gapd] }
    if {[llength $P]} { dict set rows P [ll::row $blk P [mosrow $P [dict get $o match] vdd [dict get $o wmaxf]] $gapd] }
    set wmax 0.0; dict for {k r} $rows { set wmax [expr {max($wmax, [dict get $r w])}] }
    set nr_x1 -1.0; set nr_x2 [expr {$wmax + 1.0}]; set pr_x1 -2.6
    set chans {}; set rs {}
    dict for {k r} $rows { dict set chans $k.dn [list $k down]; dict set chans $k.up [list $k up] }
    dict set rs R.* [dict create vss [list $pr_x1]]
    dict set rs N.* [dict create vss [list $pr_x1 $nr_x1]]
    dict set rs P.* [dict create vdd [list $nr_x1] vss [list $pr_x1]]
    ll::plan $chans $rs {vss}
    # the MIM nets and every pin (but vss) get a metal3 column: the pin label sits on it
    set capnets {}
    foreach d $C { set n [lindex [dict get $d nets] 0]; if {$n ne "vss" && $n ni $capnets} { lappend capnets $n } }
    set rimpins {}
    set side [expr {[dict get $o mim] in {right inside}}]
    set inside [expr {[dict get $o mim] eq "inside"}]
    foreach n [concat [expr {$side ? {} : $capnets}] $pins] {
        if {$n eq "vss"} continue
        if {[llength [dict keys $ll::ivals *,$n]] == 0} {
            # a pin with no terminal in any channel: vdd of a block whose pfets use it as body only
            if {$n eq "vdd" && [llength $P]} { lappend rimpins $n; continue }
            error "$blk: pin $n has no terminal"
        }
        forcecol $n
    }
    # right edge of the wiring (before any MIM stub)
    set xpre $nr_x2
    dict for {k iv} $ll::ivals { set xpre [expr {max($xpre,[lindex $iv 1])}] }
    dict for {n x} $ll::cols { set xpre [expr {max($xpre,$x)}] }
    # mim right: each MIM net leaves on one of its metal2 tracks, extended right through the ring
    # side to its metal4 bus left of the array (the stub's end is set once the bus x is known)
    set stubk {}
    if {$side} {
        foreach n $capnets {
            set k [lindex [lsort [dict keys $ll::ivals *,$n]] end]
            if {$k eq ""} { error "$blk: MIM net $n has no track" }
            lassign [dict get $ll::ivals $k] a b
            dict set ll::ivals $k [list $a [expr {$xpre + 100.0}]]
            dict set stubk $n $k
            set stub0($n) [list $a $b]
        }
    }
    # mim inside (one row of lone units, option array 0): the units sit in the resistor band,
    # flush with the outer ring's right side; the bus is left of them, clear of the columns, and
    # the net's track runs to it inside the ring
    if {$inside} {
        if {[dict get $o array] || [llength $capnets] != 1 || ![dict exists $rows R]} { error "$blk: mim inside needs array 0, one MIM net and a resistor row" }
        set cw0 0.0; foreach d $C { set cw0 [expr {$cw0 + [dict get $d params w] + 1.86}] }
        set xfree 0.0
        foreach k [dict keys $ll::ivals R.*] {
            set xfree [expr {max($xfree, [lindex [dict get $ll::ivals $k] 1])}]
            set n [lindex [split $k ,] 1]; if {[dict exists $ll::cols $n]} { set xfree [expr {max($xfree, [dict get $ll::cols $n])}] }
        }
        set xb [expr {round(($xpre + 1.4 - 1.2 - $cw0 - 2.2)/0.05)*0.05}]
        while {1} {
            set ok 1; dict for {m x} $ll::cols { if {abs($x - $xb) < 0.8} { set ok 0 } }
            if {$ok} break
            set xb [expr {$xb - 0.05}]
        }
        if {$xb - 0.7 < $xfree + 0.6} { error "$blk: no room for the MIM units in the resistor band (bus at $xb, band free from $xfree)" }
        set n [lindex $capnets 0]; set k [dict get $stubk $n]
        lassign $stub0($n) a b
        dict set ll::ivals $k [list [expr {min($a,$xb)}] [expr {max($b,$xb)}]]
        set busx($n) $xb
    }
    foreach ch [dict keys $chans] { set nt($ch) [ll::pack $ch] }
    # y stacking
    set y 0.0; set rings {}
    if {[dict exists $rows R]} {
        set yR [expr {$y + [ll::chan_height $nt(R.dn)]}]
        set y [expr {$yR + [dict get $rows R h] + [ll::chan_height $nt(R.up)] + 0.8}]
    } else { set y 0.8 }
    if {[dict exists $rows N]} {
        set pring_lo $y
        set yN [expr {$pring_lo + 0.8 + [ll::chan_height $nt(N.dn)]}]
        set pring_hi [expr {$yN + [dict get $rows N h] + [ll::chan_height $nt(N.up)] + 0.8}]
        set y [expr {$pring_hi + 1.6}]
    }
    if {[dict exists $rows P]} {
        set nring_lo $y
        set yP [expr {$nring_lo + 0.8 + [ll::chan_height $nt(P.dn)]}]
        set nring_hi [expr {$yP + [dict get $rows P h] + [ll::chan_height $nt(P.up)] + 0.8}]
        set y [expr {$nring_hi + 1.6}]
    } elseif {[dict exists $rows N]} {
    } else { set y [expr {$y + 0.8}] }
    set ybandtop [expr {[dict exists $rows N] ? $pring_lo - 0.6 : ([info exists nring_lo] ? $nring_lo - 0.6 : $y)}]
    dict for {k r} $rows { ll::place_row $k 0.0 [set y$k] }
    dict for {k r} $rows {
        ll::settracks $k.dn down [set y$k]
        ll::settracks $k.up up [expr {[set y$k] + [dict get $r h]}]
    }
    set pr_x2 [expr {$xpre + 1.4}]
    if {$side && !$inside && [llength $capnets]} {
        set nn [llength $capnets]
        set xa [expr {$pr_x2 + 0.5 + 0.7 + 1.5 + $mim::bw/2 + ($nn-1)*$mim::bp}]
        foreach n [lsort $capnets] { set busx($n) [expr {$xa - 1.5 - $mim::bw/2 - ($nn-1-[lsearch [lsort $capnets] $n])*$mim::bp}] }
        foreach n $capnets { set k [dict get $stubk $n]; lassign [dict get $ll::ivals $k] a b; dict set ll::ivals $k [list $a $busx($n)] }
    }
    set colspan [ll::wire]
    if {[dict exists $rows N]} { ll::tapring p $nr_x1 $pring_lo $nr_x2 $pring_hi; dict set rings pring_n [list p $nr_x1 $pring_lo $nr_x2 $pring_hi] }
    if {[dict exists $rows P]} {
        ll::tapring n $nr_x1 $nring_lo $nr_x2 $nring_hi
        ll::rect nwell [expr {$nr_x1-0.6}] [expr {$nring_lo-0.6}] [expr {$nr_x2+0.6}] [expr {$nring_hi+0.6}]
        dict set rings nring_p [list n $nr_x1 $nring_lo $nr_x2 $nring_hi]
    }
    set pr_y1 -1.0; set pr_y2 $y
    ll::tapring p $pr_x1 $pr_y1 $pr_x2 $pr_y2
    dict set rings pring_core [list p $pr_x1 $pr_y1 $pr_x2 $pr_y2]
    # columns of the MIM nets and pins run up to the top ring (pin labels there, on the edge)
    set ytop [expr {$pr_y2 + 1.2}]
    # the vss strap of the MIM plate runs up the outer ring's left side: keep the columns clear
    dict for {n x} $ll::cols { if {$x < $pr_x1 + 1.3} { error "$blk: column of $n at x $x too close to the left ring side" } }
    foreach n [concat $capnets $pins] {
        if {$n eq "vss" || ![dict exists $ll::cols $n]} continue
        set xc [dict get $ll::cols $n]; lassign [dict get $colspan $n] lo hi
        ll::rect metal3 [expr {$xc-0.2}] $hi [expr {$xc+0.2}] $ytop
        dict set colspan $n [list $lo $ytop]
    }
    set mimd {}
    if {[llength $C]} {
        # the MIM array above the block
        set counts {}; set uw {}; set dummies 0
        foreach d $C {
            set n [lindex [dict get $d nets] 0]
            lappend uw "[dict get $d params w] [dict get $d params l]"
            if {$n eq "vss"} { incr dummies; continue }
            dict incr counts $n
        }
        set uw [lsort -unique $uw]
        if {[llength $uw] != 1} { error "$blk: MIM units of more than one size: $uw" }
        lassign [lindex $uw 0] w l
        if {[dict get $o array]} { set pat [mim::pattern $counts 1] } else { set pat [list [dict keys $counts]] }
        set nd 0; foreach row $pat { foreach e $row { if {$e eq "D"} { incr nd } } }
        if {$nd != $dummies} { error "$blk: the array needs $nd dummy units, the schematic lists $dummies (cap_mim_m3_1 vss vss)" }
        if {$side} {
            if {[lsort [mim::nets $pat]] ne [lsort $capnets]} { error "$blk: MIM nets [mim::nets $pat] vs $capnets" }
            if {$inside} {
                set xa [expr {$busx([lindex $capnets 0]) + 1.5 + $mim::bw/2}]
                set mimd [mim::draw $pat $w $l $xa 0.3]
                lassign [dict get $mimd box] - - - ytopc
                if {[dict get $mimd bushi [lindex $capnets 0]] + 1.2 > $ybandtop} { error "$blk: MIM units do not fit under the nfet ring" }
            } else {
                set mimd [mim::draw $pat $w $l $xa [expr {$pr_y1 - 0.3}]]
            }
            foreach n $capnets {
                set xb [dict get $mimd bus $n]
                if {abs($xb - $busx($n)) > 1e-6} { error "$blk: bus of $n at $xb, stub to $busx($n)" }
                set yt [dict get $ll::tracks [dict get $stubk $n]]
                ll::via2 $xb $yt
                ll::rect metal3 [expr {$xb-0.2}] [expr {$yt-0.3}] [expr {$xb+0.2}] [expr {$yt+0.3}]
                ll::rect via3 [expr {$xb-0.16}] [expr {$yt-0.16}] [expr {$xb+0.16}] [expr {$yt+0.16}]
                ll::rect metal4 [expr {$xb-$mim::bw/2}] [expr {min($yt,[dict get $mimd buslo $n])-0.4}] [expr {$xb+$mim::bw/2}] [expr {max($yt,[dict get $mimd bushi $n])+0.8}]
            }
            if {$inside} {
                # bottom plate down to the outer ring's bottom side: via1 + via2 on the ring
                ll::via1 [expr {$xa+1.0}] $pr_y1
                ll::via2 [expr {$xa+1.0}] $pr_y1
                ll::rect metal3 [expr {$xa+0.8}] $pr_y1 [expr {$xa+1.2}] 0.5
            } else {
            # bottom plate to the outer ring's bottom-right corner: via1 + via2 on the ring, metal3 across
            ll::via1 $pr_x2 [expr {$pr_y1+0.3}]
            ll::via2 $pr_x2 [expr {$pr_y1+0.3}]
            ll::rect metal3 [expr {$pr_x2-0.2}] [expr {$pr_y1}] [expr {$xa+1.0}] [expr {$pr_y1+0.5}]
            }
        } else {
        set nn [llength [mim::nets $pat]]
        set ylev {}; set i 0
        foreach n [mim::nets $pat] { dict set ylev $n [expr {$ytop + 1.6 + $i*3.4}]; incr i }
        set ya [expr {$ytop + 1.6 + $nn*3.4 + 0.6}]
        # the buses left of the ring's left side (clear of every column's metal4 pad)
        set xa [expr {$pr_x1 + 1.0}]
        set mimd [mim::draw $pat $w $l $xa $ya]
        foreach n [mim::nets $pat] {
            set xc [dict get $ll::cols $n]
            ll::rect metal3 [expr {$xc-0.2}] $ytop [expr {$xc+0.2}] [expr {[dict get $ylev $n]+0.3}]
        }
        mim::connect $mimd $ylev $ll::cols
        # bottom plate to the outer ring's top-left corner: via1 + via2 on the ring, metal3 up
        ll::via1 [expr {$pr_x1+0.3}] $pr_y2
        ll::via2 [expr {$pr_x1+0.3}] $pr_y2
        ll::rect metal3 [expr {$pr_x1+0.1}] $pr_y2 [expr {$pr_x1+0.5}] [expr {$ya+0.4}]
        ll::rect metal3 [expr {min($pr_x1,$xa)+0.1}] [expr {$ya-0.4}] [expr {max($pr_x1,$xa)+1.0}] [expr {$ya+0.4}]
        }
        # (no label on the buses: a second label of the same name would let Magic join an opened net by name)
        mim::sidecar [file join $out $blk.mim.tcl] $mimd
    }
    # pins (subckt order)
    set i 1
    foreach p $pins {
        if {$p in $rimpins} {
            ll::pin $p metal1 [expr {$nr_x1-0.2}] [expr {$nring_lo-0.2}] [expr {$nr_x1+0.2}] [expr {$nring_lo+0.2}] $i
        } elseif {$p eq "vss"} {
            ll::pin vss metal1 [expr {$pr_x1-0.2}] [expr {$pr_y1-0.2}] [expr {$pr_x1+0.2}] [expr {$pr_y1+0.2}] $i
        } else {
            set xc [dict get $ll::cols $p]; lassign [dict get $colspan $p] lo hi
            ll::pin $p metal3 [expr {$xc-0.2}] [expr {$hi-0.4}] [expr {$xc+0.2}] $hi $i
        }
        incr i
    }
    set named $pins
    foreach k [dict keys $ll::ivals] { set n [lindex [split $k ,] 1]; if {$n ni $named} { ll::netlabel $n; lappend named $n } }
    ll::sidecar [file join $out $blk.route.tcl] $rings
    set f [open [file join $out $blk.lb.tcl] w]
    puts $f "# written by lb::draw: metal3 columns (net -> x), their top ytop, the outer ring (um)"
    set stubs {}
    dict for {n k} $stubk { dict set stubs $n [list [dict get $ll::tracks $k] $pr_x2 [lindex [dict get $ll::ivals $k] 1]] }
    puts $f [list set stubs $stubs]
    puts $f [list set cols $ll::cols]; puts $f [list set ytop $ytop]; puts $f [list set ring [list $pr_x1 $pr_y1 $pr_x2 $pr_y2]]
    close $f
    ::magic::select top cell
    ::magic::drc on
    ::magic::save $blk
    ::magic::gds write $blk
    puts "DRAWN $blk bbox [::magic::box values] cols $ll::cols"
    return [dict create rows $rows mim $mimd]
}

# ---------------------------------------------------------------- outside Magic (tclsh, with tcl/signoff.tcl)
# LVS as signoff::lvs (same netgen setup), but the schematic's fixed-width resistors (res_high_po_0p69 ...) are written
# as the generic device with its width, as signoff::extract writes the layout's (same kit model:
# libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice); the mapped copy is
# build/layout/BLK/BLK_sch.spice. Same result dict as signoff::lvs. schfile: another schematic
# (default blocks/BLK/BLK.spice).
proc lb::lvs {blk {mag ""} {schfile ""}} {
    variable root
    set d [signoff::dir $blk]
    if {$mag eq ""} { set mag [file join $d $blk.mag] }
    set cell [file rootname [file tail $mag]]
    set lay [signoff::extract $blk $mag]
    if {$schfile eq ""} { set schfile [file join $root blocks $blk $blk.spice] }
    set sch [signoff::wr [file join $d ${blk}_sch.spice] [signoff::generic_res [signoff::rd $schfile]]]
    set rep [file join [file dirname $mag] ${cell}_lvs.report]
    set setup [signoff::netgen_setup]
    catch {exec netgen -batch lvs [list $lay $blk] [list $sch $blk] $setup $rep < /dev/null >& [file rootname $rep].log}
    set t [signoff::rd $rep]
    set unique [regexp {Circuits match uniquely} $t]
    set perr [regexp {Property errors were found} $t]
    set lines [regexp -all -inline -line {^(?:Circuits match uniquely|Netlists do not match|Circuits do not match|Property errors were found|Top level cell failed pin matching|Final result:).*$} $t]
    return [dict create pass [expr {$unique && !$perr}] unique $unique property_errors $perr lines $lines report $rep layout $lay]
}

# ---- layout variants (faults) generated by command from the good layout (tclsh, signoff.tcl) ----
proc lb::side {blk what} {
    set d [signoff::dir $blk]
    # the sidecar's variables declared in the namespace first: a bare `set extra` there would
    # otherwise set a global of that name, if one exists
    set f [file join $d $blk.$what.tcl]
    set names [lsort -unique [lmap {m n} [regexp -all -inline -line {^set\s+(\S+)} [signoff::rd $f]] {set n}]]
    namespace eval ::lb::sc_$what [join [lmap n $names {list variable $n}] \n]
    namespace eval ::lb::sc_$what [list source $f]
    return ::lb::sc_$what
}
# the MIM unit at core position (r,c) (array indices, ring included) moved from its net to net
# `to`: via4 moved from its own line to the other, tab extended; returns edits text
proc lb::_retie {ns u to} {
    lassign $u r c net xc yc
    set off [set ${ns}::lineoff]
    if {![dict exists $off $r,$to]} { error "lb::_retie: row $r has no line of $to" }
    set e ""
    if {$net eq "D"} {
        lassign [set ${ns}::bridge] b1 b2
        append e "r metal4 [expr {$xc+$b1}] [expr {$yc-1.0}] [expr {$xc+$b2}] [expr {$yc+1.0}] erase\n"
    } else {
        set yo [expr {$yc + [dict get $off $r,$net]}]
        append e "r via4 [expr {$xc-0.59}] [expr {$yo-0.59}] [expr {$xc+0.59}] [expr {$yo+0.59}] erase\n"
        append e "r metal4 [expr {$xc-0.7}] [expr {$yo-0.7}] [expr {$xc+0.7}] [expr {$yo+0.7}] paint\n"
        append e "r metal5 [expr {$xc-0.8}] [expr {$yo-0.8}] [expr {$xc+0.8}] [expr {$yo+0.8}] paint\n"
    }
    set yn [expr {$yc + [dict get $off $r,$to]}]
    set tb [expr {$yc + [set ${ns}::tabbase]}]
    append e "r metal4 [expr {$xc-0.7}] [expr {min($tb,$yn-0.7)}] [expr {$xc+0.7}] [expr {$yn+0.7}] paint\n"
    append e "r via4 [expr {$xc-0.59}] [expr {$yn-0.59}] [expr {$xc+0.59}] [expr {$yn+0.59}] paint\n"
    return $e
}
proc lb::_unit {ns r c} { foreach u [set ${ns}::units] { if {[lindex $u 0] == $r && [lindex $u 1] == $c} { return $u } }; error "no unit $r,$c" }
# two units of different capacitors swapped: the first unit of the smallest capacitor with the
# unit of another capacitor farthest from it in the same row (counts unchanged)
proc lb::mim_swap {blk} {
    set ns [side $blk mim]
    set nets [set ${ns}::nets]
    if {[llength $nets] < 2} { error "lb::mim_swap: $blk has one capacitor" }
    set cnt {}; foreach u [set ${ns}::units] { if {[lindex $u 2] ne "D"} { dict incr cnt [lindex $u 2] } }
    set small [lindex [lsort -stride 2 -index 1 -integer $cnt] 0]
    set a ""; foreach u [set ${ns}::units] { if {[lindex $u 2] eq $small} { set a $u; break } }
    set b ""; set best -1
    foreach u [set ${ns}::units] {
        if {[lindex $u 0] != [lindex $a 0] || [lindex $u 2] in [list D $small]} continue
        set dx [expr {abs([lindex $u 1] - [lindex $a 1])}]
        if {$dx > $best} { set best $dx; set b $u }
    }
    if {$b eq ""} { error "lb::mim_swap: no partner for $small in row [lindex $a 0]" }
    set e "[_retie $ns $a [lindex $b 2]][_retie $ns $b $small]"
    return [list [signoff::variant $blk mimswap $e] "unit ([lindex $a 0],[lindex $a 1]) $small <-> ([lindex $b 0],[lindex $b 1]) [lindex $b 2]"]
}
# the edge dummy at the left end of the first core row made an active unit of the largest capacitor
proc lb::mim_edge {blk} {
    set ns [side $blk mim]
    set cnt {}; foreach u [set ${ns}::units] { if {[lindex $u 2] ne "D"} { dict incr cnt [lindex $u 2] } }
    set big [lindex [lsort -stride 2 -index 1 -integer -decreasing $cnt] 0]
    set u [_unit $ns 1 0]
    return [list [signoff::variant $blk mimedge [_retie $ns $u $big]] "edge dummy (1,0) tied into $big"]
}
# capm spacing cut: a 1 um capm bar in the gap above core unit (1,1), 0.50 um below the next
# row's capm (capm.2a asks 0.84 um); returns {mag description}
proc lb::capm_cut {blk} {
    set ns [side $blk mim]
    lassign [_unit $ns 1 1] r c net xc yc
    lassign [_unit $ns 2 1] - - - - yc2
    lassign [set ${ns}::khalf] hx hy
    set ynext [expr {$yc2 - $hy}]
    set e "r mimcap [expr {$xc-$hx+0.5}] [expr {$ynext-1.5}] [expr {$xc-$hx+2.5}] [expr {$ynext-0.5}] paint"
    return [list [signoff::variant $blk capmcut $e] "capm bar 0.50 um from the capm of unit (2,1)"]
}
# the MIM net `net` opened: its metal2 stub cut just outside the outer ring's right side
# (the devices and the pin on one side, the capacitor on the other)
proc lb::stub_open {blk net} {
    set ns [side $blk lb]
    lassign [dict get [set ${ns}::stubs] $net] y x1 x2
    return [signoff::variant $blk open_$net "r metal2 [expr {$x1+0.5}] [expr {$y-0.3}] [expr {$x1+0.9}] [expr {$y+0.3}] erase"]
}
# nets a and b shorted above the outer ring: a metal2 bar between their metal3 columns
proc lb::col_short {blk a b} {
    set ns [side $blk lb]
    set xa [dict get [set ${ns}::cols] $a]; set xb [dict get [set ${ns}::cols] $b]; set y [expr {[lindex [set ${ns}::ring] 3] + 0.8}]
    set e "r metal2 [expr {min($xa,$xb)-0.19}] [expr {$y-0.19}] [expr {max($xa,$xb)+0.19}] [expr {$y+0.19}] paint\n"
    foreach x [list $xa $xb] { append e "r via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}] paint\nr metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] paint\n" }
    return [signoff::variant $blk short_${a}_$b $e]
}

# ---- the loops laid out whole (tcl/looplayout.tcl, blocks/loop_x/layout.tcl) ----
# The loop's schematic for LVS: blocks/LOOP/LOOP.spice followed by the .subckt of every block it
# instantiates: the copy of its netlist taken when the loop drew it (build/layout/LOOP/sub/<blk>.spice,
# see lp::init), else blocks/<blk>/<blk>.spice or env SIGNOFF_NETLIST_<blk>; written to
# build/layout/LOOP/LOOP_full.spice
proc lb::loopsch {loop} {
    variable root
    set top [signoff::rd [file join $root blocks $loop $loop.spice]]
    set t "* $loop with its blocks, for LVS (written by lb::loopsch)\n$top\n"
    set done {}
    foreach {- b} [regexp -all -inline -line {^[Xx]\S*\s.*\s(\S+)\s*$} $top] {
        if {$b in $done} continue
        lappend done $b
        set snap [file join [signoff::dir $loop] sub $b.spice]
        set f [expr {[file exists $snap] ? $snap : [signoff::schematic $b]}]
        append t "\n* ---- $f\n[signoff::rd $f]\n"
    }
    return [signoff::wr [file join [signoff::dir $loop] ${loop}_full.spice] $t]
}
# LVS of a loop's top (or a variant mag) against that schematic; same dict as lb::lvs, plus the
# black boxes netgen reported (other than kit primitives)
proc lb::looplvs {loop {mag ""}} {
    set r [lvs $loop $mag [loopsch $loop]]
    set t [signoff::rd [dict get $r report]]
    set bb [regexp -all -inline -line {^.*black box.*$} $t]
    set bb [lmap l $bb {expr {[regexp {sky130_fd_pr__} $l] ? [continue] : $l}}]
    dict set r blackbox $bb
    return $r
}
# Loop-top faults, generated by command from the good loop layout (its sidecar LOOP.lp.tcl):
# the Vcont net opened: a 1 um cut through the metal4 riser between the VCO's vcont escape and
# the loop's Vcont run (the filter/pump and the vcont pin on one side, the VCO on the other)
proc lb::loop_open {loop} {
    set ns [side $loop lp]
    lassign [dict get [set ${ns}::extra] sites vcont_open] layer x1 y1 x2 y2
    return [signoff::variant $loop open_vcont "r $layer $x1 $y1 $x2 $y2 erase"]
}
# a sampling clock (type I: the filter's first switch clock `net`, a nonoverlap phase; type II:
# the pump's switch drive `net`, e.g. up) shorted to Vcont: type I, a metal3 bar on the Vcont
# run's level from the filter's vout column to the clock's metal4 drop and a via3 onto it;
# type II, one via3 where the clock's metal4 drop crosses the Vcont metal3 run
proc lb::loop_short {loop net} {
    set ns [side $loop lp]
    set s [dict get [set ${ns}::extra] sites]
    lassign [dict get $s net_$net] xc yc
    set yh [dict get $s yh]
    set e ""
    if {[dict exists $s xo]} {
        set xo [dict get $s xo]
        append e "r metal3 [expr {min($xo,$xc)-0.2}] [expr {$yh-0.2}] [expr {max($xo,$xc)+0.2}] [expr {$yh+0.2}] paint\n"
    }
    append e "r metal3 [expr {$xc-0.2}] [expr {$yh-0.2}] [expr {$xc+0.2}] [expr {$yh+0.2}] paint\n"
    append e "r metal4 [expr {$xc-0.2}] [expr {$yh-0.2}] [expr {$xc+0.2}] [expr {$yh+0.2}] paint\n"
    append e "r via3 [expr {$xc-0.16}] [expr {$yh-0.16}] [expr {$xc+0.16}] [expr {$yh+0.16}] paint\n"
    return [signoff::variant $loop short_${net}_vcont $e]
}
# Areas of a drawn loop (um2): cell = the top cell's bounding box (everything: divider, margins,
# outer ring); blocks = bounding box of every placed block; nodiv = bounding box of the placed
# blocks but the divider (VCO, detector, phases or pump, filter: the ranking's figure, routing
# between them included, the outer ring and the pin margin not)
proc lb::looparea {loop} {
    set ns [side $loop lp]
    set a [signoff::area $loop]
    set r [dict create cell [dict get $a um2] cell_w [dict get $a w] cell_h [dict get $a h]]
    foreach {k excl} {blocks {} nodiv XDIV} {
        set xs {}; set ys {}
        dict for {i d} [set ${ns}::inst] {
            if {$i in $excl} continue
            lassign [dict get $d bb] x1 y1 x2 y2; lappend xs $x1 $x2; lappend ys $y1 $y2
        }
        set w [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]; set h [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
        dict set r $k [expr {$w*$h}]; dict set r ${k}_w $w; dict set r ${k}_h $h
    }
    return $r
}
# PNG of a drawn loop (or block) from its GDS: KLayout's LayoutView under $PYTHON_EXE with the
# kit's sky130A.lyp, whole hierarchy, fitted; width px wide (the height follows the cell)
proc lb::png {blk png {width 1400}} {
    set gds [file join [signoff::dir $blk] $blk.gds]
    set lyp [file join [signoff::pdk] libs.tech klayout tech sky130A.lyp]
    set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set s [signoff::wr [file join [signoff::dir $blk] ${blk}_png.py] [string map [list @G@ $gds @O@ [file normalize $png] @L@ $lyp @W@ $width] {
import klayout.lay as lay
v = lay.LayoutView()
v.load_layout("@G@", 0)
v.load_layer_props("@L@")
v.max_hier()
v.zoom_fit()
bb = v.cellview(0).layout().top_cell().dbbox()
v.save_image("@O@", @W@, max(200, int(@W@ * bb.height() / bb.width())))
}]]
    exec $py $s
    return [file normalize $png]
}
