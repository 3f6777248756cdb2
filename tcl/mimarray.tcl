# sentry-ring: common-centroid arrays of unit MIM capacitors (sky130 cap_mim_m3_1), drawn in
# Magic by blocks/<blk>/layout.tcl (through tcl/layout_blocks.tcl), and their layout rule
# checked on the GDS by KLayout (mim::check).
#
# Array (mim::draw):
#  - one unit cell from the kit generator (magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1),
#    placed as identical instances on a fixed pitch: x pitch = the unit's metal3 width (the
#    bottom plates abut), y pitch = capm height + 0.9 um (capm.2a asks 0.84); one metal3 plate
#    under the whole array is the single bottom-plate bus (every capacitor here has its bottom
#    plate on the same net, vss).
#  - the gap above each row carries one metal5 line per capacitor net present in that row,
#    across the whole array width; an active unit reaches its own net's line through a metal4
#    tab from its top plate and one via4 at the unit's centre x: the same routing for every unit
#    of a capacitor. The lines end on a metal4 bus per net left of the array. The gaps are as tall
#    as their lines need and symmetric about the array centre.
#  - dummy units: the outer ring of the array and any spare core position; the top plate is
#    tied to the unit's own bottom-plate contact strip by a metal4 bridge (tied to vss, not
#    floating). They are devices for LVS, so the block netlist lists them (cap vss vss).
#  - the assignment (mim::pattern) is point-symmetric about the array centre: positions are
#    taken in mirror pairs, nearest the centre first, smallest capacitor first; an odd count
#    takes the exact centre (odd x odd core) or one position of the central pair.
namespace eval mim {
    variable here [file dirname [file normalize [info script]]]
    variable vgap 0.9     ;# capm to capm between rows (um)
    variable lw 1.6       ;# metal5 line width (met5.1)
    variable bw 1.4       ;# metal4 bus width
    variable bp 3.0       ;# metal4 bus pitch
}

# Core grid for a dict net -> unit count: rows x cols (rows <= cols) with the fewest units in the
# whole array including the dummy ring ((rows+2)(cols+2)), then the squarest
proc mim::coredims {counts {ring 1}} {
    set n 0; dict for {k v} $counts { incr n $v }
    set best {}
    for {set r 1} {$r <= $n} {incr r} {
        set c [expr {int(ceil(double($n)/$r))}]
        if {$r > $c} break
        set key [list [expr {($r+2*$ring)*($c+2*$ring)}] [expr {$c-$r}]]
        if {$best eq "" || [lindex $key 0] < [lindex $best 0 0] || ([lindex $key 0] == [lindex $best 0 0] && [lindex $key 1] < [lindex $best 0 1])} {
            set best [list $key $r $c]
        }
    }
    return [lrange $best 1 2]
}
# Point-symmetric assignment. Returns the full grid (with `ring` dummy rings) as a list of rows,
# bottom row first; each entry a net name or D (dummy).
proc mim::pattern {counts {ring 1} {dims {}}} {
    if {$dims eq ""} { set dims [coredims $counts $ring] }
    lassign $dims R C
    set cr [expr {($R-1)/2.0}]; set cc [expr {($C-1)/2.0}]
    set pos {}
    for {set r 0} {$r < $R} {incr r} { for {set c 0} {$c < $C} {incr c} {
        set d [expr {hypot($r-$cr, $c-$cc)}]
        lappend pos [list $r $c [format %.6f $d] [expr {atan2($r-$cr, $c-$cc)}]]
    } }
    set pos [lsort -real -index 3 $pos]; set pos [lsort -real -index 2 $pos]
    set free {}; foreach p $pos { dict set free [lindex $p 0],[lindex $p 1] 1 }
    set g {}
    set order [lsort -stride 2 -index 1 -integer $counts]
    foreach {net n} $order {
        set left $n
        foreach p $pos {
            if {$left == 0} break
            lassign $p r c
            if {![dict exists $free $r,$c]} continue
            set mr [expr {$R-1-$r}]; set mc [expr {$C-1-$c}]
            if {$mr == $r && $mc == $c} {
                if {$left % 2 == 1} { dict unset free $r,$c; dict set g $r,$c $net; incr left -1 }
                continue
            }
            if {![dict exists $free $mr,$mc]} continue
            if {$left >= 2} {
                dict unset free $r,$c; dict unset free $mr,$mc
                dict set g $r,$c $net; dict set g $mr,$mc $net; incr left -2
            } elseif {!($R % 2 && $C % 2) || ![dict exists $free [expr {int($cr)}],[expr {int($cc)}]]} {
                # odd count, no free exact centre: one of the pair, the other stays a dummy
                dict unset free $r,$c; dict unset free $mr,$mc
                dict set g $r,$c $net; incr left -1
            }
        }
        if {$left} { error "mim::pattern: no room for $left units of $net in $R x $C" }
    }
    set rows {}
    for {set r -$ring} {$r < $R+$ring} {incr r} {
        set row {}
        for {set c -$ring} {$c < $C+$ring} {incr c} {
            lappend row [expr {[dict exists $g $r,$c] ? [dict get $g $r,$c] : "D"}]
        }
        lappend rows $row
    }
    return $rows
}
proc mim::nets {rows} {
    set n {}; foreach row $rows { foreach e $row { if {$e ne "D" && $e ni $n} { lappend n $e } } }
    return [lsort $n]
}
# Draw the array with its lower-left (bottom-plate corner) at (x0,y0) um in the current cell.
# rows: from mim::pattern; w l: unit size (um). Returns a dict: units {r c net xc yc}, pitch,
# box {x1 y1 x2 y2} of the metal3 plate, lines {net {y ...}}, bus {net x} (metal4 buses left of
# the array at x0 - ...).
# Top-plate contact: Magic does not stack via4 on the MIM contact (the kit's tech file: "MiM cap
# contacts are not stackable"), so each active unit has a metal4 tab from its top plate up into
# the gap above it, with one via4 onto its net's metal5 line in that gap (the k-th net's line
# 3.2 um above the (k-1)-th); the gap is as tall as the lines need.
proc mim::draw {rows w l x0 y0 {prefix CU}} {
    variable lw; variable bw; variable bp
    ::magic::box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${prefix}_proto w $w l $l
    set cd [::magic::instance list celldef ${prefix}_proto]
    if {![file exists $cd.mag]} { ::magic::writeall force $cd }
    ::magic::select cell ${prefix}_proto
    ::magic::delete
    set g [ll::readmag $cd.mag]
    lassign [_ext [dict get $g metal3]] m3x1 m3y1 m3x2 m3y2
    lassign [_ext [dict get $g mimcap]] kx1 ky1 kx2 ky2
    lassign [_ext [dict get $g mimcapcontact]] tx1 ty1 tx2 ty2
    lassign [_ext [dict get $g via3]] sx1 sy1 sx2 sy2
    set nets [nets $rows]; set k [llength $nets]
    set nr [llength $rows]; set nc [llength [lindex $rows 0]]
    set px [expr {($m3x2-$m3x1)/200.0}]
    set kh [expr {($ky2-$ky1)/200.0}]
    # the nets of each row (their lines run in the gap above the row, in net order); the gap
    # above row r is as tall as its lines need, then made symmetric (gap r = gap nr-2-r) so that
    # the row centres stay symmetric about the array centre
    set rnets {}; set need {}
    for {set r 0} {$r < $nr} {incr r} {
        set rn [lsort -unique [lsearch -all -inline -not -exact [lindex $rows $r] D]]
        lappend rnets $rn
        set q [llength $rn]
        lappend need [expr {$q <= 1 ? 2.0 : 1.0 + ($q-1)*3.2 + 0.59 + 0.45}]
    }
    set gaps {}
    for {set r 0} {$r < $nr-1} {incr r} { lappend gaps [expr {max([lindex $need $r], [lindex $need [expr {$nr-2-$r}]])}] }
    set rowy {0.0}
    for {set r 1} {$r < $nr} {incr r} { lappend rowy [expr {[lindex $rowy end] + $kh + [lindex $gaps [expr {$r-1}]]}] }
    set lineoff {}
    for {set r 0} {$r < $nr} {incr r} {
        set i 0; foreach n [lindex $rnets $r] { dict set lineoff $r,$n [expr {$kh/2.0 + 1.0 + $i*3.2}]; incr i }
    }
    set units {}; set lines {}
    set ox0 [expr {$x0 - $m3x1/200.0}]; set oy0 [expr {$y0 - $m3y1/200.0}]
    set kxc [expr {($kx1+$kx2)/400.0}]; set kyc [expr {($ky1+$ky2)/400.0}]
    for {set r 0} {$r < $nr} {incr r} {
        for {set c 0} {$c < $nc} {incr c} {
            set net [lindex $rows $r $c]
            set ox [expr {$ox0 + $c*$px}]; set oy [expr {$oy0 + [lindex $rowy $r]}]
            ::magic::getcell $cd child 0 0 parent [ll::u $ox] [ll::u $oy]
            set xc [expr {$ox + $kxc}]; set yc [expr {$oy + $kyc}]
            if {$net eq "D"} {
                # tie: metal4 bridge from the top plate to the bottom-plate contact strip
                ll::rect metal4 [expr {$ox + $tx2/200.0 - 0.5}] [expr {$yc - 1.0}] [expr {$ox + $sx2/200.0}] [expr {$yc + 1.0}]
            } else {
                set yl [expr {$yc + [dict get $lineoff $r,$net]}]
                ll::rect metal4 [expr {$xc-0.7}] [expr {$oy + $ty2/200.0 - 0.2}] [expr {$xc+0.7}] [expr {$yl+0.7}]
                ll::rect via4 [expr {$xc-0.59}] [expr {$yl-0.59}] [expr {$xc+0.59}] [expr {$yl+0.59}]
            }
            lappend units [list $r $c $net $xc $yc]
        }
    }
    # one bottom plate: metal3 over the whole array
    set ax1 $x0; set ay1 $y0
    set ax2 [expr {$x0 + $nc*$px}]; set ay2 [expr {$oy0 + [lindex $rowy end] + $m3y2/200.0}]
    ll::rect metal3 $ax1 $ay1 $ax2 $ay2
    # metal4 buses left of the array, metal5 lines (whole array width) in the gap above each row
    set bus {}; set i 0
    foreach n $nets { dict set bus $n [expr {$x0 - 1.5 - $bw/2 - ($k-1-$i)*$bp}]; incr i }
    set lo {}; set hi {}
    for {set r 0} {$r < $nr} {incr r} {
        set yc [expr {$oy0 + [lindex $rowy $r] + $kyc}]
        foreach n [lindex $rnets $r] {
            set yl [expr {$yc + [dict get $lineoff $r,$n]}]
            set xb [dict get $bus $n]
            ll::rect metal5 [expr {$xb - 0.8}] [expr {$yl-$lw/2}] [expr {$ax2 - 0.2}] [expr {$yl+$lw/2}]
            ll::rect via4 [expr {$xb-0.59}] [expr {$yl-0.59}] [expr {$xb+0.59}] [expr {$yl+0.59}]
            dict lappend lines $n $yl
            if {![dict exists $lo $n]} { dict set lo $n $yl }; dict set hi $n $yl
        }
    }
    return [dict create units $units px $px rowy $rowy gaps $gaps box [list $ax1 $ay1 $ax2 $ay2] lines $lines bus $bus \
        buslo $lo bushi $hi lineoff $lineoff nets $nets cell $cd rows $rows w $w l $l \
        bridge [list [expr {$tx2/200.0 - 0.5 - $kxc}] [expr {$sx2/200.0 - $kxc}]] \
        tabbase [expr {$ty2/200.0 - 0.2 - $kyc}] khalf [list [expr {($kx2-$kx1)/400.0}] [expr {$kh/2.0}]]]
}
proc mim::_ext {rs} { set a 1e9; set b 1e9; set c -1e9; set d -1e9; foreach r $rs { lassign $r p q s t; set a [expr {min($a,$p)}]; set b [expr {min($b,$q)}]; set c [expr {max($c,$s)}]; set d [expr {max($d,$t)}] }; return [list $a $b $c $d] }
# x of the leftmost bus for an array at x0 with k nets (the caller keeps the buses clear)
proc mim::busx0 {x0 k} { variable bw; variable bp; return [expr {$x0 - 1.5 - $bw/2 - ($k-1)*$bp}] }
# Join each net's bus to its metal3 column at x xcol(net): the column (drawn by the caller up to
# ylev(net)+0.3) -> via3 -> metal4 pad -> via4 -> metal5 at ylev(net) -> via4 -> metal4 bus.
proc mim::connect {a ylev xcol} {
    variable bw; variable lw
    foreach n [dict get $a nets] {
        set xb [dict get $a bus $n]; set yl [dict get $ylev $n]
        set yh [dict get $a bushi $n]
        ll::rect metal4 [expr {$xb-$bw/2}] [expr {$yl-$lw/2}] [expr {$xb+$bw/2}] [expr {$yh+$lw/2}]
        set xc [dict get $xcol $n]
        set xa [expr {min($xb,$xc)-0.8}]; set xe [expr {max(max($xb,$xc)+0.8, $xa+2.6)}]
        ll::rect metal5 $xa [expr {$yl-$lw/2}] $xe [expr {$yl+$lw/2}]
        ll::rect via4 [expr {$xb-0.59}] [expr {$yl-0.59}] [expr {$xb+0.59}] [expr {$yl+0.59}]
        ll::rect metal4 [expr {$xc-0.7}] [expr {$yl-0.7}] [expr {$xc+0.7}] [expr {$yl+0.7}]
        ll::rect via4 [expr {$xc-0.59}] [expr {$yl-0.59}] [expr {$xc+0.59}] [expr {$yl+0.59}]
        ll::rect via3 [expr {$xc-0.16}] [expr {$yl-0.16}] [expr {$xc+0.16}] [expr {$yl+0.16}]
    }
}
# Sidecar for the fault generators and the rule: build/layout/BLK/BLK.mim.tcl
proc mim::sidecar {file a} {
    set f [open $file w]
    puts $f "# written by the layout script: MIM array geometry (um)"
    foreach k {units px rowy gaps box lines bus lineoff nets rows w l bridge tabbase khalf} { puts $f [list set $k [dict get $a $k]] }
    close $f
}

# ---------------------------------------------------------------- rule check (KLayout on the GDS)
# mim::check GDS CELL SPICE BLK -> dict pass 0|1 fails {..} lines {..}
# Rules: M1 unit count per capacitor net = the schematic's (cap_mim_m3_1 lines with that top net,
# same w/l); M2 the centroids of all capacitors coincide within one unit pitch; M3 every edge
# unit of the array is a dummy; M4 every dummy is tied (its top plate connected to the bottom
# plate, not floating); M5 all units have one size.
proc mim::check {gds cell spice blk} {
    variable here
    set t [open $spice]; set s [read $t]; close $t
    set in 0; set want {}; set uw {}
    foreach line [split $s \n] {
        if {[regexp -nocase "^\\.subckt\\s+$blk\\s" $line]} { set in 1; continue }
        if {!$in} continue
        if {[regexp -nocase {^\.ends} $line]} break
        if {[regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$} $line -> a b p]} {
            regexp -nocase {w=(\S+)} $p -> w; regexp -nocase {l=(\S+)} $p -> l
            set m 1; regexp -nocase {\mm=(\S+)} $p -> m
            set key [expr {$a eq $b ? "DUMMY" : $a}]
            dict incr want $key $m
            lappend uw "$w $l"
        }
    }
    set py [file join [file dirname $gds] mim_check.py]
    set f [open $py w]; puts $f [mim::pyrule]; close $f
    set wl [join [dict keys $want] ,]
    set wc [join [dict values $want] ,]
    catch {exec klayout -b -r $py -rd gds=$gds -rd cell=$cell -rd nets=$wl -rd counts=$wc -rd sizes=[join [lsort -unique $uw] ,] 2>@1} out
    set lines [split [string trim $out] \n]
    set fails {}; foreach l $lines { if {[string match "FAIL *" $l]} { lappend fails [string range $l 5 end] } }
    if {![regexp {RESULT (PASS|FAIL)} $out]} { error "mim::check: no result from klayout: $out" }
    return [dict create pass [expr {[lindex $lines end] eq "RESULT PASS"}] fails $fails lines $lines]
}
proc mim::pyrule {} {
    return {
# MIM common-centroid rule (written by tcl/mimarray.tcl, run by klayout -b -r)
import klayout.db as db
ly = db.Layout(); ly.read(gds)
top = ly.cell(cell)
dbu = ly.dbu
def reg(l, d):
    li = ly.find_layer(l, d)
    return db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()
capm = reg(89, 44); m2 = reg(69, 20); v2 = reg(69, 44); m3 = reg(70, 20); v3 = reg(70, 44) - capm; m4 = reg(71, 20); v4 = reg(71, 44); m5 = reg(72, 20)
want = dict(zip(nets.split(','), [int(x) for x in counts.split(',')])) if nets else {}
# text labels on metal2..metal5 (drawing, label and pin purposes) name the top-plate nets
texts = []
for (l, d) in [(m, p) for m in (69, 70, 71, 72) for p in (5, 16, 20)]:
    li = ly.find_layer(l, d)
    if li is None: continue
    it = top.begin_shapes_rec(li)
    while not it.at_end():
        sh = it.shape()
        if sh.is_text():
            t = sh.text.transformed(it.trans())
            texts.append((t.string, t.x, t.y, l))
        it.next()
fails = []
units = list(capm.each())
print("UNITS %d" % len(units))
# metal4 plates that touch each unit's capm: the top plate piece
m4p = list(m4.each())
def idx_of(polys, reg1):
    return [i for i, p in enumerate(polys) if not (db.Region(p) & reg1).is_empty()]
# connectivity: union-find over metal2..metal5 polygons through via2, via3 (outside capm), via4
m2p = list(m2.each()); m3p = list(m3.each()); m5p = list(m5.each())
layers = [('m2', m2p), ('m3', m3p), ('m4', m4p), ('m5', m5p)]
base = {}; nodes = 0
for k, lst in layers:
    base[k] = nodes; nodes += len(lst)
plist = dict(layers)
par = list(range(nodes))
def find(i):
    while par[i] != i:
        par[i] = par[par[i]]; i = par[i]
    return i
def union(a, b):
    a, b = find(a), find(b)
    if a != b: par[a] = b
for via, la, lb in ((v2, 'm2', 'm3'), (v3, 'm3', 'm4'), (v4, 'm4', 'm5')):
    for v in via.each():
        vr = db.Region(v)
        ia = [base[la] + i for i, p in enumerate(plist[la]) if p.bbox().overlaps(v.bbox()) and not (db.Region(p) & vr).is_empty()]
        ib = [base[lb] + i for i, p in enumerate(plist[lb]) if p.bbox().overlaps(v.bbox()) and not (db.Region(p) & vr).is_empty()]
        for a in ia:
            for b in ib: union(a, b)
off4 = base['m4']
# net name of a node: a label inside one of its polygons
name = {}
lk = {69: 'm2', 70: 'm3', 71: 'm4', 72: 'm5'}
for s, x, y, l in texts:
    pt = db.Point(x, y)
    k = lk[l]
    for i, p in enumerate(plist[k]):
        if p.bbox().contains(pt) and p.inside(pt):
            name.setdefault(find(base[k] + i), s)
bot = set(find(base['m3'] + i) for i, p in enumerate(m3p) if not (db.Region(p) & capm).is_empty())
info = []
for u in units:
    ur = db.Region(u)
    tops = [off4 + i for i, p in enumerate(m4p) if p.bbox().overlaps(u.bbox()) and not (db.Region(p) & ur).is_empty()]
    roots = set(find(t) for t in tops)
    b = u.bbox()
    c = b.center()
    if any(r in bot for r in roots):
        net = 'DUMMY'
    else:
        ns = [name[r] for r in roots if r in name]
        net = ns[0] if ns else '?floating'
    info.append((net, c.x * dbu, c.y * dbu, b.width() * dbu, b.height() * dbu))
if not info:
    fails.append("M1: no MIM units found")
else:
    ws = sorted(set((round(w, 3), round(h, 3)) for _, _, _, w, h in info))
    if len(ws) != 1: fails.append("M5: units of %d sizes %s" % (len(ws), ws))
    xs = sorted(set(round(x, 3) for _, x, _, _, _ in info)); ys = sorted(set(round(y, 3) for _, _, y, _, _ in info))
    px = (xs[1] - xs[0]) if len(xs) > 1 else 0; py = (ys[1] - ys[0]) if len(ys) > 1 else 0
    pitch = min(p for p in (px, py) if p > 0) if (px or py) else 0
    print("GRID %d x %d pitch %.3f x %.3f um" % (len(ys), len(xs), px, py))
    count = {}
    for n, x, y, w, h in info: count[n] = count.get(n, 0) + 1
    for n in sorted(set(list(count) + list(want))):
        g, e = count.get(n, 0), want.get(n, 0)
        print("COUNT %s layout %d schematic %d" % (n, g, e))
        if n.startswith('?'): fails.append("M4: %d unit(s) with a floating top plate (dummy not tied)" % g)
        elif g != e: fails.append("M1: %s has %d units in the layout, %d in the schematic" % (n, g, e))
    cen = {}
    for n in count:
        if n == 'DUMMY' or n.startswith('?'): continue
        pts = [(x, y) for m, x, y, _, _ in info if m == n]
        cen[n] = (sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts))
    ax = (min(xs) + max(xs)) / 2; ay = (min(ys) + max(ys)) / 2
    for n, (x, y) in sorted(cen.items()):
        print("CENTROID %s %.3f %.3f offset from the array centre %.3f um" % (n, x, y, ((x - ax) ** 2 + (y - ay) ** 2) ** 0.5))
    ks = sorted(cen)
    worst = 0.0
    for i in range(len(ks)):
        for j in range(i + 1, len(ks)):
            d = ((cen[ks[i]][0] - cen[ks[j]][0]) ** 2 + (cen[ks[i]][1] - cen[ks[j]][1]) ** 2) ** 0.5
            worst = max(worst, d)
            if d > pitch + 1e-6:
                fails.append("M2: centroids of %s and %s %.3f um apart (unit pitch %.3f um)" % (ks[i], ks[j], d, pitch))
    print("CENTROID-SPREAD %.3f um (pitch %.3f um)" % (worst, pitch))
    if len(xs) > 2 and len(ys) > 2:
        for n, x, y, _, _ in info:
            if (round(x, 3) in (xs[0], xs[-1]) or round(y, 3) in (ys[0], ys[-1])) and n != 'DUMMY':
                fails.append("M3: edge unit at (%.2f, %.2f) is %s, not a dummy" % (x, y, n))
for f in fails: print("FAIL " + f)
print("RESULT " + ("PASS" if not fails else "FAIL"))
}
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv blk
    set root [file normalize [file join $mim::here ..]]
    set d [file join $root build layout $blk]
    set r [mim::check [file join $d $blk.gds] $blk [file join $root blocks $blk $blk.spice] $blk]
    puts [join [dict get $r lines] \n]
    exit [expr {[dict get $r pass] ? 0 : 1}]
}
