# Layout gates at their edges (issue 21, item 1, layout side): each gate shown to fail one
# manufacturing grid step (5 nm, the kit's GDS grid) past its limit, on the named rule, and to
# pass at the limit.
#  - DRC (the kit's drc(full) deck through signoff::drc): met2.2, capm.2a, poly.2, diff/tap.3
#    (the kit's name of difftap.3), each on a two-shape cell drawn by Magic Tcl at the rule value
#    read from the kit's tech file minus one grid step (fails on that rule only) and at the rule
#    value (zero errors).
#  - Guard rings (blocks/vco_csr3/guardring_check.py) on the VCO's layout: G2 (the n-tap ring
#    around the pfets removed; cut open) and G3 (the outer p ring removed); G1 is in
#    tests/test_5_layout.tcl. The contact gap (the rule's `gap` parameter) on a synthetic ring
#    (tests/cases/layout_edges/ring_gap.py): licon, and apart mcon, cuts the limit + 5 nm apart
#    fail naming that contact gap; at the limit they pass.
#  - MIM centroid rule M2 (tcl/mimarray.tcl) at its one-pitch tolerance: rcfilt's C2 unit swapped
#    with its C1 neighbour, a C1 unit moved onto a core dummy (C1's centroid back on the array
#    centre), and C2's unit moved by 5 nm: centroids one pitch + 5 nm apart (fails on M2 only),
#    one pitch and one pitch - 5 nm apart (pass).
#  - LVS, a device one grid step off: xor_pd against netlist copies with one transistor's W, and
#    apart its L, 5 nm larger than drawn: netgen reports the property error, the verdict fails.
# Where the other LVS cases live: the open (the Vcont pin cut) in tests/test_5_layout.tcl
# ("vco_csr3 fault: Vcont net opened ..."; asserts "disconnected node: vcont"), in
# tests/test_7_blocks_layout.tcl ("mssf fault: the vout (Vcont) net opened ..."; asserts the
# layout's vout keeps the switches and loses C2) and tests/test_8_loops_layout.tcl ("<loop> fault:
# the Vcont net opened ..."; asserts the unmatched net is XVCO.vcont); the short in
# tests/test_7_blocks_layout.tcl ("mssf fault: the sampling clock p1 shorted to vout ...";
# asserts the merged p1/vout pair) and tests/test_8_loops_layout.tcl ("<loop> fault: the sampling
# clock ... shorted to Vcont"; asserts the clock net swallowed by vcont).
# No simulation. Output: build/layout/edges/ (DRC cells, ring GDS, LVS netlist copies) and the
# blocks' own folders (variants). Cost: Magic, KLayout and netgen runs of about a second each.
if {[info exists ::bench::planning] && $::bench::planning} { return }
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl signoff.tcl]
source [file join $root tcl layout_blocks.tcl]
source [file join $root blocks vco_csr3 guardring_check.tcl]

namespace eval t8b {
    variable tech [file join [signoff::pdk] libs.tech magic sky130A.tech]
    # DRC cells (um): two shapes of layer `layer`, w x h, side by side at the spacing under test.
    # capm.2a: one metal3 plate under both, enclosing them by the kit's capm.3. diff/tap.3: a
    # contacted p tap (tap x tap, licon `cut`, li strip over it) `tapdy` above the pair, which
    # the latch-up rule LU.2 and licon.16 ask for; it is 1 um from the pair, far from the rule.
    variable cells {
        met2.2     {layer metal2     w 0.50 h 1.00}
        capm.2a    {layer mimcap     w 2.00 h 2.00 plate metal3}
        poly.2     {layer poly       w 0.30 h 1.00}
        diff/tap.3 {layer ndiffusion w 0.50 h 1.00 tap 0.50 cut 0.17 tapdy 1.00}
    }
    # LVS: the block and the transistor whose W, then L, is made one grid step larger in a copy
    # of the netlist (the output nfet: xor_pd's input devices are interchangeable between a and
    # b, and netgen answers a changed one there by swapping the pins a and b, not by a property)
    variable lvs_blk xor_pd
    variable lvs_dev XON
    # MIM: a block whose C2 unit sits on C1's centroid (the array centre; see t8b::mim_offset)
    variable mim_blk rcfilt
}
proc t8b::rd {f} { return [signoff::rd $f] }
proc t8b::drawn {blk} {
    variable done
    foreach a {::t8b::done ::t7::done ::t8::done ::layout_drawn} { if {[info exists ${a}($blk)]} { return [file join [signoff::dir $blk] $blk.mag] } }
    signoff::draw $blk; set done($blk) 1
    return [file join [signoff::dir $blk] $blk.mag]
}
# The kit's grid and rule values from the Magic tech file: {grid_um} and, for a rule id,
# {kind value_um message} of its first statement whose message ends "(id)" (spacing: a spacing
# of a layer set to itself, the first list within the second)
proc t8b::techfile {} {
    variable tech; variable tf
    if {[info exists tf]} { return $tf }
    set t [regsub -all {\\\n\s*} [rd $tech] { }]
    # cifoutput style gdsii (the GDS written): "scalefactor N nanometers" (one lambda), "gridlimit G" (nm)
    set on 0; set lam ""; set g ""
    foreach l [split $t \n] {
        if {[regexp {^style gdsii\s*$} $l]} { set on 1; continue }
        if {!$on} continue
        if {[regexp {^\s*style } $l] || $l eq "end"} break
        regexp {^\s*scalefactor (\d+)\s+nanometers} $l -> lam
        regexp {^\s*gridlimit (\d+)} $l -> g
    }
    if {$lam eq "" || $g eq ""} { error "no gdsii scalefactor/gridlimit in $tech" }
    if {![regexp {\ndrc\n(.*?)\nend\n} $t -> drc]} { error "no drc section in $tech" }
    if {![regexp {\n\s*scalefactor (\d+)} $drc -> ds]} { error "no drc scalefactor in $tech" }
    set tf [dict create grid [expr {$g/1000.0}] lambda [expr {$lam/1000.0}] dscale $ds drc $drc]
    return $tf
}
proc t8b::rule {id} {
    set tf [techfile]
    foreach st [split [dict get $tf drc] \n] {
        if {![regexp {^\s*(spacing|surround|width)\s+(\S+)\s+(\S+)\s+(\d+)\s+[^"]*"([^"]*)"} $st -> kind a b v msg]} continue
        if {![string match "*($id)" $msg]} continue
        if {$kind eq "spacing"} {
            set bl [split $b ,]
            if {[llength [lmap x [split $a ,] {expr {$x in $bl ? [continue] : $x}}]]} continue
        }
        set um [expr {$v / double([dict get $tf dscale]) * [dict get $tf lambda]}]
        return [list $kind $um $msg]
    }
    error "t8b::rule: no statement for ($id) in the tech file"
}
proc t8b::um {x} { return [format %g $x]um }
# the message Magic prints for a rule: %d as the value in um
proc t8b::magicmsg {id} { lassign [rule $id] k v m; return [string map [list %d [um $v]] $m] }
proc t8b::cellname {id tag} { return e_[string map {. _ / _} $id]_$tag }
# Draw every DRC cell (one Magic session): for each rule, "bad" at the rule - one grid step and
# "ok" at the rule; returns dict id -> {bad MAG ok MAG bad_sp UM ok_sp UM value UM}
proc t8b::drc_cells {} {
    variable cells; variable drawn_cells
    if {[info exists drawn_cells]} { return $drawn_cells }
    set grid [dict get [techfile] grid]
    set d [signoff::dir edges]
    set s {
        snap internal
        drc off
        proc r {layer x1 y1 x2 y2} {
            foreach v [list $x1 $y1 $x2 $y2] { if {abs($v*200 - round($v*200)) > 1e-6} { error "off the 5 nm grid: $v" } }
            box [expr {round($x1*200)}] [expr {round($y1*200)}] [expr {round($x2*200)}] [expr {round($y2*200)}]
            paint $layer
        }
    }
    set out {}
    dict for {id p} $cells {
        lassign [rule $id] kind v msg
        if {$kind ne "spacing"} { error "t8b: $id is not a spacing rule" }
        set w [dict get $p w]; set h [dict get $p h]; set l [dict get $p layer]
        foreach {tag sp} [list bad [expr {$v - $grid}] ok $v] {
            set c [cellname $id $tag]
            append s "load $c\n"
            append s "r $l 0 0 $w $h\nr $l [expr {$w+$sp}] 0 [expr {2*$w+$sp}] $h\n"
            if {[dict exists $p plate]} {
                set e [lindex [rule capm.3] 1]
                append s "r [dict get $p plate] [expr {-$e}] [expr {-$e}] [expr {2*$w+$sp+$e}] [expr {$h+$e}]\n"
            }
            if {[dict exists $p tap]} {
                set tw [dict get $p tap]; set cu [dict get $p cut]; set y0 [expr {$h + [dict get $p tapdy]}]
                set m [expr {($tw-$cu)/2.0}]
                append s "r psubstratepdiff 0 $y0 $tw [expr {$y0+$tw}]\n"
                append s "r psubstratepcontact $m [expr {$y0+$m}] [expr {$m+$cu}] [expr {$y0+$m+$cu}]\n"
                append s "r locali $m $y0 [expr {$m+$cu}] [expr {$y0+$tw}]\n"
            }
            append s "save $c\n"
            dict set out $id $tag [file join $d $c.mag]
            dict set out $id ${tag}_sp $sp
        }
        dict set out $id value $v
    }
    signoff::magic $d draw_edges $s
    set drawn_cells $out
    return $out
}

# ---------------------------------------------------------------- DRC
foreach id [dict keys $t8b::cells] {
    test "DRC $id at its edge: two shapes one grid step under the kit's value fail on $id only; at the value, zero errors (drc(full))" [string map [list @R@ $id] {
        set g [dict get [t8b::techfile] grid]
        set c [dict get [t8b::drc_cells] @R@]
        set want [t8b::magicmsg @R@]
        puts -nonewline [format "(tech file: %s = %s, grid %s; drawn %s and %s) " @R@ [t8b::um [dict get $c value]] [t8b::um $g] [t8b::um [dict get $c bad_sp]] [t8b::um [dict get $c ok_sp]]]
        assert {abs($g - 0.005) < 1e-9} "the kit's grid read as $g um"
        set r [signoff::drc edges [dict get $c bad]]
        assert {[dict get $r count] > 0} "spacing [dict get $c bad_sp] um not caught"
        assert {[dict get $r rules] eq [list $want]} "rules: [dict get $r rules] (expected only: $want)"
        set r [signoff::drc edges [dict get $c ok]]
        assert {[dict get $r count] == 0} "at the rule value: [dict get $r count] errors: [dict get $r rules]"
    }]
}

# ---------------------------------------------------------------- guard rings
# the rule on the good VCO layout (one KLayout run for the tests below)
proc t8b::grc_good {} {
    variable grc_good
    if {![info exists grc_good]} { set grc_good [grc::check [file rootname [drawn vco_csr3]].gds] }
    return $grc_good
}
test "vco_csr3 guard rings G2: the n-tap ring around the pfets removed -> fails on G2 only; cut open -> the open ring and G2" {
    assert {[dict get [t8b::grc_good] pass]} "good layout fails the rule: [dict get [t8b::grc_good] fails]"
    set v [signoff::ring_removed vco_csr3 nring_p]
    set r [grc::check [file rootname $v].gds]
    set f [dict get $r fails]
    assert {[llength $f] == 1 && [string match {G2: * pfet gate(s) not inside a closed contacted n-tap ring*} [lindex $f 0]]} "n ring removed: $f"
    puts -nonewline "(removed: [lindex $f 0]) "
    set v [signoff::ring_broken vco_csr3 nring_p]
    set r [grc::check [file rootname $v].gds]
    set f [dict get $r fails]
    assert {[llength $f] == 2 && [lsearch -glob $f {ring: open n tap structure*}] >= 0 && [lsearch -glob $f {G2: * pfet gate(s) not inside*}] >= 0} "n ring cut open: $f"
}
test "vco_csr3 guard rings G3: the outer p ring around everything removed -> fails on G3 only (the inner rings still hold G1, G2)" {
    assert {[dict get [t8b::grc_good] pass]} "good layout fails the rule: [dict get [t8b::grc_good] fails]"
    set v [signoff::ring_removed vco_csr3 pring_core]
    set r [grc::check [file rootname $v].gds]
    set f [dict get $r fails]
    assert {[llength $f] == 1 && [string match {G3: no closed contacted p-tap ring surrounds all * transistors} [lindex $f 0]]} "outer ring removed: $f"
    puts -nonewline "([lindex $f 0]) "
}
# The contact gap: rings written by tests/cases/layout_edges/ring_gap.py (klayout.db: Magic
# places contact cuts itself, see there), checked with the rule's own limit
proc t8b::ring_gds {which gap} {
    set d [signoff::dir edges]
    set f [file join $d ring_${which}_[format %.3f $gap].gds]
    set py [file join $::root tests cases layout_edges ring_gap.py]
    set out [exec klayout -b -r $py -rd out=$f -rd cell=ring_gap -rd which=$which -rd gap=$gap 2>@1]
    if {![regexp {^WROTE } $out]} { error "ring_gap.py: $out" }
    return $f
}
test "guard-ring contact gap: licon, then mcon, cuts the rule's limit + 5 nm apart fail naming that contact gap; at the limit they pass" {
    set g [dict get [t8b::techfile] grid]
    set lim [dict get [t8b::grc_good] gap]
    puts -nonewline "(limit $lim um, guardring_check.py's own) "
    foreach c {licon mcon} {
        set r [grc::check [t8b::ring_gds $c $lim] ring_gap]
        assert {[dict get $r pass]} "$c gap at the limit $lim um: [dict get $r fails]"
        set r [grc::check [t8b::ring_gds $c [expr {$lim + $g}]] ring_gap]
        set f [dict get $r fails]
        set i [lsearch -glob $f "ring: p not contacted: $c contact gap over * um at *"]
        assert {![dict get $r pass] && $i >= 0} "$c gap $lim + $g um: [dict get $r fails]"
        # the uncovered stretch is the gap's excess over the limit: one grid step wide
        regexp {at \(([-0-9.]+),[-0-9.]+\)-\(([-0-9.]+),} [lindex $f $i] -> x1 x2
        assert {abs(($x2-$x1) - $g) < 1.5e-3} "uncovered stretch [expr {$x2-$x1}] um, expected $g"
        set other [expr {$c eq "licon" ? "mcon" : "licon"}]
        assert {[lsearch -glob $f "*$other contact gap*"] < 0} "$other reported too: $f"
        puts -nonewline [format "(%s: %.3f um passes, %.3f um fails, bare %.3f um) " $c $lim [expr {$lim+$g}] [expr {$x2-$x1}]]
    }
}

# ---------------------------------------------------------------- MIM centroid rule M2
# Variant of blk with the centroids `target` um apart (within a few grid steps of the unit
# pitch): the smallest capacitor's unit swapped with its right neighbour of the largest (as
# lb::mim_swap, lb::_retie), which moves the largest one's centroid by -pitch/N; a unit of the
# largest whose right neighbour is a core dummy moved onto that dummy (+pitch/N: its centroid
# back where it was); then the smallest one's unit instance moved along x by the rest (a few
# 5 nm steps: the units abut, 0.3 um of metal4 clearance). Needs the smallest capacitor's
# centroid on the row through the largest one's (dy = 0). Returns {mag description}.
proc t8b::_untie {ns u} {
    lassign $u r c net xc yc
    set yo [expr {$yc + [dict get [set ${ns}::lineoff] $r,$net]}]
    lassign [set ${ns}::bridge] b1 b2
    set e "r via4 [expr {$xc-0.59}] [expr {$yo-0.59}] [expr {$xc+0.59}] [expr {$yo+0.59}] erase\n"
    append e "r metal4 [expr {$xc-0.7}] [expr {$yo-0.7}] [expr {$xc+0.7}] [expr {$yo+0.7}] paint\n"
    append e "r metal5 [expr {$xc-0.8}] [expr {$yo-0.8}] [expr {$xc+0.8}] [expr {$yo+0.8}] paint\n"
    append e "r metal4 [expr {$xc+$b1}] [expr {$yc-1.0}] [expr {$xc+$b2}] [expr {$yc+1.0}] paint\n"
    return $e
}
proc t8b::mim_offset {blk target name} {
    set ns [lb::side $blk mim]
    set units [set ${ns}::units]
    set cnt {}; foreach u $units { if {[lindex $u 2] ne "D"} { dict incr cnt [lindex $u 2] } }
    set order [lsort -stride 2 -index 1 -integer $cnt]
    set small [lindex $order 0]; set big [lindex $order end-1]
    set nr [llength [set ${ns}::rows]]; set nc [llength [lindex [set ${ns}::rows] 0]]
    set a ""; foreach u $units { if {[lindex $u 2] eq $small} { set a $u; break } }
    lassign $a r c
    set b [lb::_unit $ns $r [expr {$c+1}]]
    if {[lindex $b 2] ne $big} { error "t8b::mim_offset: the right neighbour of $small at ($r,$c) is [lindex $b 2], not $big" }
    set p ""; set q ""
    foreach u $units {
        lassign $u ur uc un
        if {$un ne $big || ($ur == [lindex $b 0] && $uc == [lindex $b 1]) || $uc+1 >= $nc-1 || $ur == 0 || $ur == $nr-1} continue
        set v [lb::_unit $ns $ur [expr {$uc+1}]]
        if {[lindex $v 2] eq "D"} { set p $u; set q $v; break }
    }
    if {$p eq ""} { error "t8b::mim_offset: no $big unit with a core dummy to its right in $blk" }
    # the nets after the edits, and the centroids they give
    set net {}; foreach u $units { dict set net [lindex $u 0],[lindex $u 1] [lindex $u 2] }
    dict set net [lindex $a 0],[lindex $a 1] $big; dict set net [lindex $b 0],[lindex $b 1] $small
    dict set net [lindex $p 0],[lindex $p 1] D; dict set net [lindex $q 0],[lindex $q 1] $big
    set sx 0.0; set sy 0.0; set n 0
    foreach u $units { if {[dict get $net [lindex $u 0],[lindex $u 1]] eq $big} { set sx [expr {$sx+[lindex $u 3]}]; set sy [expr {$sy+[lindex $u 4]}]; incr n } }
    set cx [expr {$sx/$n}]; set cy [expr {$sy/$n}]
    lassign $b - - - xb yb
    if {abs($yb - $cy) > 1e-6} { error "t8b::mim_offset: row $r is not through the centroid of $big ($yb vs $cy)" }
    set dx [expr {$cx + ($xb > $cx ? $target : -$target) - $xb}]
    if {abs($dx*200 - round($dx*200)) > 1e-6} { error "t8b::mim_offset: shift $dx um off the grid" }
    if {abs($dx) > 0.1} { error "t8b::mim_offset: shift $dx um too large for the unit clearance" }
    # the instance at b's centre, from the .mag (identity transforms: the array's units)
    set X [expr {round($xb*200)}]; set Y [expr {round($yb*200)}]
    set inst ""
    foreach {- nm a1 b1 c1 d1 e1 f1 x1 y1 x2 y2} [regexp -all -inline -line {^use \S+\s+(\S+)\n.*\ntransform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\nbox (\S+) (\S+) (\S+) (\S+)} [rd [file join [signoff::dir $blk] $blk.mag]]] {
        if {$X > $x1+$c1 && $X < $x2+$c1 && $Y > $y1+$f1 && $Y < $y2+$f1 && $a1 == 1 && $e1 == 1} { set inst $nm; break }
    }
    if {$inst eq ""} { error "t8b::mim_offset: no unit instance at ($xb, $yb)" }
    set e "[lb::_retie $ns $a $big][lb::_retie $ns $b $small][_untie $ns $p][lb::_retie $ns $q $big]"
    if {round($dx*200) != 0} { append e "select cell $inst\nmove [expr {$dx < 0 ? "w" : "e"}] [expr {abs(round($dx*200))}]\nselect clear\n" }
    set m [signoff::variant $blk $name $e]
    return [list $m [format "%s (%d,%d) <-> %s (%d,%d); %s (%d,%d) onto the dummy (%d,%d); %s unit moved %+.3f um" \
        $small $r $c $big [lindex $b 0] [lindex $b 1] $big [lindex $p 0] [lindex $p 1] [lindex $q 0] [lindex $q 1] $small $dx]]
}
proc t8b::mim {blk mag} {
    return [mim::check [file rootname $mag].gds [file rootname [file tail $mag]] [file join $::root blocks $blk $blk.spice] $blk]
}
proc t8b::spread {r} {
    set l [lindex [dict get $r lines] [lsearch -glob [dict get $r lines] {CENTROID-SPREAD *}]]
    if {![regexp {CENTROID-SPREAD (\S+) um \(pitch (\S+) um\)} $l -> s p]} { error "no centroid spread in [dict get $r lines]" }
    return [list $s $p]
}
test "MIM rule M2 at its tolerance: $t8b::mim_blk's centroids one pitch + 5 nm apart fail on M2 only; one pitch and one pitch - 5 nm apart pass" {
    set blk $t8b::mim_blk
    set g [dict get [t8b::techfile] grid]
    set m [t8b::drawn $blk]
    set r [t8b::mim $blk $m]
    assert {[dict get $r pass]} "good layout: [dict get $r fails]"
    lassign [t8b::spread $r] s0 pitch
    set msg [list "good: spread $s0, pitch $pitch um"]
    foreach {tag d ok} [list over [expr {$pitch+$g}] 0 at $pitch 1 under [expr {$pitch-$g}] 1] {
        lassign [t8b::mim_offset $blk $d m2$tag] v desc
        set r [t8b::mim $blk $v]
        lassign [t8b::spread $r] s p
        lappend msg [format "%s: spread %.3f um" $tag $s]
        assert {abs($p - $pitch) < 1e-9} "$tag: the variant's pitch $p, not $pitch"
        assert {abs($s - $d) < 1e-3} "$tag ($desc): spread $s um, built for $d"
        if {$ok} {
            assert {[dict get $r pass]} "$tag ($desc): [dict get $r fails]"
        } else {
            set f [dict get $r fails]
            assert {[llength $f] == 1 && [string match {M2: centroids of * and * apart (unit pitch *)} [lindex $f 0]]} "$tag ($desc): [dict get $r fails]"
        }
    }
    puts -nonewline "([join $msg {; }]) "
}

# ---------------------------------------------------------------- LVS: a device one grid step off
# a copy of the block's netlist with `param` of `dev` made one grid step larger
proc t8b::netlist_step {blk dev param} {
    set g [dict get [techfile] grid]
    set t [rd [file join $::root blocks $blk $blk.spice]]
    set n 0; set out {}
    foreach l [split $t \n] {
        if {[regexp "^$dev\\s" $l] && [regexp "\\s$param=(\[0-9.\]+)" $l -> v]} {
            set nv [format %g [expr {$v + $g}]]
            set l [regsub "(\\s$param=)\[0-9.\]+" $l "\\1$nv"]
            incr n; set old $v
        }
        lappend out $l
    }
    if {$n != 1} { error "t8b::netlist_step: $dev $param found $n times in $blk.spice" }
    set f [signoff::wr [file join [signoff::dir edges] ${blk}_${dev}_$param.spice] [join $out \n]]
    return [list $f $old $nv]
}
test "LVS device one grid step off: $t8b::lvs_blk with $t8b::lvs_dev's W, then L, 5 nm larger in the netlist -> property error, LVS fails; the unchanged netlist passes" {
    set blk $t8b::lvs_blk; set dev $t8b::lvs_dev
    t8b::drawn $blk
    set r [lb::lvs $blk]
    assert {[dict get $r pass]} "unchanged netlist: [dict get $r lines]"
    foreach p {w l} {
        lassign [t8b::netlist_step $blk $dev $p] f old new
        set r [lb::lvs $blk "" $f]
        set t [t8b::rd [dict get $r report]]
        assert {![dict get $r pass]} "$dev $p $old -> $new um passes LVS"
        assert {[dict get $r unique] && [dict get $r property_errors]} "$dev $p: not a property error: [dict get $r lines]"
        assert {[regexp -line "^ $p circuit1: $old\\s+circuit2: $new\\s+\\(delta=(\\S+), cutoff=(\\S+)\\)" $t -> dl co]} "no $p $old vs $new property line in [dict get $r report]"
        puts -nonewline "($dev $p $old -> $new: delta $dl, cutoff $co) "
    }
    # the kit's own setup (1 % on W and L) would pass the W case: why signoff::netgen_setup
    lassign [t8b::netlist_step $blk $dev w] f old new
    set lay [signoff::extract $blk]
    set sch [signoff::wr [file join [signoff::dir edges] ${blk}_kitsetup_sch.spice] [signoff::generic_res [signoff::rd $f]]]
    set rep [file join [signoff::dir edges] ${blk}_kitsetup.report]
    catch {exec netgen -batch lvs [list $lay $blk] [list $sch $blk] [file join [signoff::pdk] libs.tech netgen sky130A_setup.tcl] $rep < /dev/null >& [file rootname $rep].log}
    set t [t8b::rd $rep]
    assert {[regexp {Circuits match uniquely} $t] && ![regexp {Property errors were found} $t]} "the kit's 1 % setup was expected to pass $dev w=$new"
    puts -nonewline "(the kit's 1 % setup passes w=$new) "
}
