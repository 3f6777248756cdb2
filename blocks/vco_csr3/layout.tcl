# vco_csr3 layout (Magic, sky130A): drawn from the kit's device generators plus the wiring of
# tcl/layoutlib.tcl. Run by tcl/signoff.tcl (draw step), which sets env(SIGNOFF_OUT) to the
# output folder (build/layout/vco_csr3) and runs Magic with the kit's rc file there.
#
# Floorplan, bottom to top, all devices in one orientation, regular pitch:
#   R row  : the six res_high_po (w 0.35) bias resistors, tops aligned to one channel
#   N row  : fine-tune leg MVC (4 x w/4), base/band switches, nbias diode, the ring nfets
#            (starver + inverter per stage, stage 1..3 at one pitch), buffer nfets
#   P row  : bias diode MPD (m=4: four unit fingers), mirror MPM, ring pfets (starver +
#            inverter per stage), buffer pfets; inside an n-well with a closed n-tap ring (vdd)
#   columns: metal3, one per net that spans channels; everything inside a closed p-tap ring (vss)
# Sizes are variables (um). wscale (env VCO_WSCALE, default 1) multiplies every MOS width and
# divides the bias resistor lengths (same frequency, wscale x current, for noise scaling);
# only wscale 1 matches blocks/vco_csr3/vco_csr3.spice today.
set blk vco_csr3
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tcl layoutlib.tcl]
set out [expr {[info exists env(SIGNOFF_OUT)] ? $env(SIGNOFF_OUT) : [file join $here .. .. build layout $blk]}]
file mkdir $out; cd $out

# ---- sizes (um) ----
set wscale [expr {[info exists env(VCO_WSCALE)] ? $env(VCO_WSCALE) : 1}]
set Lr 0.22 ;  set Ls 0.3 ; set Lb 0.15 ; set Lmin 0.15
set Wpr [expr {1*$wscale}] ;   set Wnr [expr {0.5*$wscale}]    ;# ring inverter p/n
set Wps [expr {5*$wscale}] ;   set Wns [expr {2.5*$wscale}]    ;# starvers p/n (and MPD unit, MPM, MND)
set Wvc [expr {16*$wscale}]                                    ;# MVC (drawn as parallel units)
set Wsb [expr {4*$wscale}] ; set Wsw [lmap w {1 1 2 4} {expr {$w*$wscale}}] ;# base switch, band switches b0..b3
set Wbp1 [expr {1*$wscale}] ; set Wbn1 [expr {0.5*$wscale}] ; set Wbp2 [expr {3*$wscale}] ; set Wbn2 [expr {1.5*$wscale}] ;# buffer
set Rw 0.35
# resistor lengths divided by wscale: the bias currents scale with the widths (same f)
set Rl [dict map {n l} [dict create RVC 15 RB 14.5 RB0 30 RB1 15 RB2 7.5 RB3 3.75] {expr {$l/double($wscale)}}]
set mpd 4                                                       ;# MPD multiplicity
set gapd 0.6  ;# gap between device boxes in a row
set gapr 0.9  ;# gap between resistors

set nf sky130_fd_pr__nfet_01v8 ; set pf sky130_fd_pr__pfet_01v8 ; set rp sky130_fd_pr__res_high_po_0p35
set wmaxf 2.5  ;# tallest finger (um): wider devices are drawn as parallel units (row height)
# one schematic device as n parallel drawn units of equal width (netgen adds parallel widths)
proc mos {name gen w l nets} {
    set n [expr {int(ceil(double($w)/$::wmaxf - 1e-9))}]
    # unit width on the 5 nm grid
    while {abs(round(200.0*$w/$n) - 200.0*$w/$n) > 1e-6} { incr n }
    if {$n <= 1} { return [list [list $name $gen [list w $w l $l] $nets]] }
    set r {}
    for {set i 0} {$i < $n} {incr i} { lappend r [list ${name}_$i $gen [list w [expr {double($w)/$n}] l $l] $nets] }
    return $r
}

# ---- netlists of the rows: MOS nets {d g s}, resistor {top bottom} ----
set Rrow {}
foreach {n t b} {RVC svc vss RB pb sb RB0 pb s0 RB1 pb s1 RB2 pb s2 RB3 pb s3} {
    lappend Rrow [list X$n $rp [list w $Rw l [dict get $Rl $n]] [list $t $b]]
}
set Nrow {}
lappend Nrow {*}[mos XMVC $nf $Wvc $Lmin {pb vcont svc}]
lappend Nrow {*}[mos XMSB $nf $Wsb $Lmin {sb vdd vss}]
foreach k {0 1 2 3} { lappend Nrow {*}[mos XMS$k $nf [lindex $Wsw $k] $Lmin [list s$k b$k vss]] }
lappend Nrow {*}[mos XMND $nf $Wns $Ls {nb nb vss}]
# ring stage k: starver, inverter, then the buffer (or dummy-load) inverter on the same input
# node, so each ring node's gates sit together: stage 1 (in n3) + MB*13, stage 2 (in n1) + MB*11,
# stage 3 (in n2) + MB*12
set dumN [list DUMN dummypoly [list l $Ls h [expr {min($Wns,$wmaxf)+0.26}]] {vss}]
lappend Nrow $dumN
foreach {k in o b bo} {1 n3 n1 13 bm 2 n1 n2 11 dm1 3 n2 n3 12 dm2} {
    lappend Nrow {*}[mos XMNS$k $nf $Wns $Ls [list ns$k nb vss]]
    lappend Nrow {*}[mos XMNR$k $nf $Wnr $Lr [list $o $in ns$k]]
    lappend Nrow {*}[mos XMBN$b $nf $Wbn1 $Lb [list $bo $in vss]]
}
lappend Nrow $dumN
lappend Nrow {*}[mos XMBN2 $nf $Wbn2 $Lb {out bm vss}]
set Prow {}
for {set i 0} {$i < $mpd} {incr i} { lappend Prow {*}[mos XMPD$i $pf $Wps $Ls {pb pb vdd}] }
lappend Prow {*}[mos XMPM $pf $Wps $Ls {nb pb vdd}]
set dumP [list DUMP dummypoly [list l $Ls h [expr {min($Wps,$wmaxf)+0.26}]] {vdd}]
lappend Prow $dumP
foreach {k in o b bo} {1 n3 n1 13 bm 2 n1 n2 11 dm1 3 n2 n3 12 dm2} {
    lappend Prow {*}[mos XMPS$k $pf $Wps $Ls [list ps$k pb vdd]]
    lappend Prow {*}[mos XMPR$k $pf $Wpr $Lr [list $o $in ps$k]]
    lappend Prow {*}[mos XMBP$b $pf $Wbp1 $Lb [list $bo $in vdd]]
}
lappend Prow $dumP
lappend Prow {*}[mos XMBP2 $pf $Wbp2 $Lb {out bm vdd}]

# ---- draw ----
load $blk -force
snap internal
drc off
set R [ll::row $blk R $Rrow $gapr]
set N [ll::row $blk N $Nrow $gapd]
set P [ll::row $blk P $Prow $gapd]
# x: ring stage 1 of the P row above ring stage 1 of the N row
proc firstx {row prefix} { dict for {n x} [dict get $row devx] { if {$n eq $prefix || [string match ${prefix}_* $n]} { return $x } } ; error "no $prefix" }
set dx [expr {[firstx $N XMNS1] - [firstx $P XMPS1]}]
set xN [expr {$dx < 0 ? -$dx : 0.0}] ; set xP [expr {$dx > 0 ? $dx : 0.0}] ; set xR 0.0
dict set ll::rows N x $xN ; dict set ll::rows P x $xP
set wmax [expr {max($xN+[dict get $N w], $xP+[dict get $P w], [dict get $R w])}]
# ring side lines (centre lines of the tap rings)
set nr_x1 -1.0 ; set nr_x2 [expr {$wmax + 1.0}]     ;# N p-tap ring and P n-tap ring
set pr_x1 -2.6
set chans [dict create R.dn {R down} R.up {R up} N.dn {N down} N.up {N up} P.dn {P down} P.up {P up}]
# vss: the N-row tracks land on the N p-ring and the outer p-ring (left sides), the R-row
# track on the outer ring; vdd: the P-row tracks land on the n-ring (left side)
ll::plan $chans [dict create R.* [dict create vss [list $pr_x1]] N.* [dict create vss [list $pr_x1 $nr_x1]] P.* [dict create vdd [list $nr_x1]]] {vss}
# pins without a column: a stub right of their last strap carries the label
set pins {vdd vss vcont b3 b2 b1 b0 out}
set stubs {}
foreach p $pins {
    if {$p eq "vss" || [dict exists $ll::cols $p]} continue
    foreach k [lsort [dict keys $ll::ivals *,$p]] { set ch [lindex [split $k ,] 0]; dict set stubs $p [list $ch [ll::stub $ch $p 1.2]]; break }
}
set first {n1 n2 n3 ns1 ns2 ns3 ps1 ps2 ps3}
foreach ch [dict keys $chans] { set nt($ch) [ll::pack $ch $first] }
# y stacking
set y 0.0
set yR [expr {$y + [ll::chan_height $nt(R.dn)]}]
set ytR [expr {$yR + [dict get $R h]}]
set pring_lo [expr {$ytR + [ll::chan_height $nt(R.up)] + 0.8}]
set yN [expr {$pring_lo + 0.8 + [ll::chan_height $nt(N.dn)]}]
set ytN [expr {$yN + [dict get $N h]}]
set pring_hi [expr {$ytN + [ll::chan_height $nt(N.up)] + 0.8}]
set nring_lo [expr {$pring_hi + 1.6}]
set yP [expr {$nring_lo + 0.8 + [ll::chan_height $nt(P.dn)]}]
set ytP [expr {$yP + [dict get $P h]}]
set nring_hi [expr {$ytP + [ll::chan_height $nt(P.up)] + 0.8}]
ll::place_row R $xR $yR
ll::place_row N $xN $yN
ll::place_row P $xP $yP
ll::settracks R.dn down $yR ; ll::settracks R.up up $ytR
ll::settracks N.dn down $yN ; ll::settracks N.up up $ytN
ll::settracks P.dn down $yP ; ll::settracks P.up up $ytP
set colspan [ll::wire]
# guard rings: p-tap around the nfets, n-tap (in n-well) around the pfets, p-tap around all
ll::tapring p $nr_x1 $pring_lo $nr_x2 $pring_hi
ll::tapring n $nr_x1 $nring_lo $nr_x2 $nring_hi
ll::rect nwell [expr {$nr_x1-0.6}] [expr {$nring_lo-0.6}] [expr {$nr_x2+0.6}] [expr {$nring_hi+0.6}]
set xmax $nr_x2
dict for {k iv} $ll::ivals { set xmax [expr {max($xmax,[lindex $iv 1])}] }
dict for {n x} $ll::cols { set xmax [expr {max($xmax,$x)}] }
set pr_y1 -1.0 ; set pr_x2 [expr {$xmax + 1.4}] ; set pr_y2 [expr {$nring_hi + 1.6}]
ll::tapring p $pr_x1 $pr_y1 $pr_x2 $pr_y2

# ---- pins (subckt order) and internal net names ----
set i 1
foreach p $pins {
    if {$p eq "vss"} {
        ll::pin vss metal1 [expr {$pr_x1-0.2}] [expr {$pr_y1-0.2}] [expr {$pr_x1+0.2}] [expr {$pr_y1+0.2}] $i
    } elseif {[dict exists $ll::cols $p]} {
        set xc [dict get $ll::cols $p]; lassign [dict get $colspan $p] lo hi
        ll::pin $p metal3 [expr {$xc-0.2}] $lo [expr {$xc+0.2}] [expr {$lo+0.1}] $i
    } else {
        lassign [dict get $stubs $p] ch xs; set ys [dict get $ll::tracks $ch,$p]
        ll::pin $p metal2 [expr {$xs-0.1}] [expr {$ys-0.1}] [expr {$xs+0.1}] [expr {$ys+0.1}] $i
    }
    incr i
}
foreach n {n1 n2 n3 ps1 ps2 ps3 ns1 ns2 ns3 pb nb svc sb s0 s1 s2 s3 bm dm1 dm2} { ll::netlabel $n }
ll::sidecar [file join $out $blk.route.tcl] [dict create \
    pring_n [list p $nr_x1 $pring_lo $nr_x2 $pring_hi] \
    nring_p [list n $nr_x1 $nring_lo $nr_x2 $nring_hi] \
    pring_core [list p $pr_x1 $pr_y1 $pr_x2 $pr_y2]]
select top cell
drc on
save $blk
gds write $blk
puts "DRAWN $blk bbox [box values]"
quit -noprompt
