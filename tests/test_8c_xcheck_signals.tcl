# Independent cross-checks (issue 21) of the loop pipeline's signal figures and of the area row:
#  spur   synthetic phase-modulated 960 MHz clocks of known first sideband (20 log10 J1(beta)/J0(beta):
#         -30, -45, -60 dBc at fREF, -45 dBc at 2 fREF) in the loop bench's wave format, read by the
#         real benches/loops/analyse.py with the arguments tb_loop passes (tests/cases/xcheck/tb_pm_clock.sp)
#  jitter a synthetic clock whose rising edges carry fixed-seed displacements of known rms, read by the
#         real benches/jitter/jitter.py: tie_ps, tie960_ps, and the rms integrated from its L(f) estimate
#         (tests/cases/xcheck/tb_tie_clock.sp)
#  area   Magic's bounding boxes (the area row of each loop, the drawn-block boxes reports/ranking.md
#         prints for vco_csr3 and div48) against the GDS read with klayout.db (tests/cases/xcheck/gds_bbox.py)
# A factor 2 planted in copies of analyse.py and jitter.py (build/, by text edit) must fail its check.
# Cost: five ngspice runs of ideal sources (about 1 s each) with numpy, one KLayout read per cell; the
# layouts are reused where tests/test_5, test_7 and test_8 drew them.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl bench.tcl]
source [file join $root tcl xcheck.tcl]
if {[info commands ::loops::main] eq ""} { uplevel #0 [list source [file join $root benches loops bench.tcl]] }
# while planning, only the tests that start simulations run (the area tests draw and read layouts)
set ::plan_only "xcheck signals:*"

namespace eval x8c {
    variable root $::root
    variable dir [file join $::root build xcheck_signals]
    variable cases [file join $::root tests cases xcheck]
    variable corner tt_27_1.80
    variable n 48
    variable lag 5e-9        ;# fb behind ref (a locked XOR loop's divider lags by a fraction of a period)
    variable vc 0.9
    # 10-90 % edge of the synthetic out, about the VCO's buffered out driving div48 (tt, Vcont 0.9 V):
    # measured 30 ps rising, 27 ps falling at 1.04 GHz (band code 2), 27 / 22 ps at 1.48 GHz (code 8)
    variable edge 25e-12
    variable tstep 5p        ;# the PM record's step: 0.003 dB from the 1 ps record at -60 dBc
    variable seed 21         ;# jitter offsets: Tcl's srand seed
    variable sigma 3e-12     ;# jitter offsets: standard deviation of d_k
    variable py [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    variable pyexe [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
}
# Bessel function of the first kind, integer order, by its power series (|x| < 2 here: 40 terms exact)
proc x8c::besselj {n x} {
    set t [expr {pow($x/2.0, $n)}]
    for {set i 1} {$i <= $n} {incr i} { set t [expr {$t/$i}] }
    set s 0.0
    for {set m 0} {$m < 40} {incr m} {
        set s [expr {$s + $t}]
        set t [expr {-$t*($x/2.0)*($x/2.0)/(($m + 1.0)*($m + 1.0 + $n))}]
    }
    return $s
}
proc x8c::sideband {n beta} { expr {20*log10(abs([besselj $n $beta])/[besselj 0 $beta])} }
# the index whose first sideband is dbc: J1/J0 rises monotonically on 0..2 (J0's first zero 2.405)
proc x8c::beta_for {dbc} {
    set lo 0.0; set hi 2.0
    for {set i 0} {$i < 80} {incr i} {
        set m [expr {($lo + $hi)/2}]
        if {[sideband 1 $m] < $dbc} { set lo $m } else { set hi $m }
    }
    return [expr {($lo + $hi)/2}]
}
# the record as the loop bench lays it out (benches/loops/bench.tcl): no step (locked from the start),
# the locked record of loops::nspur reference periods from a reference edge, no phase step
proc x8c::sched {} {
    set T [expr {1.0/$loops::f1}]
    set tspur [expr {3*$T}]
    set tphase [expr {$tspur + $loops::nspur*$T}]
    return [dict create tstep 0.0 tspur $tspur tphase $tphase tend $tphase dphi 0.0 tstop [expr {$tphase + 5e-9}]]
}
# analyse.py's arguments as loops::job formats them
proc x8c::aargs {vdd s} {
    format "--vdd %s --fref1 %s --tstep %.6e --tspur %.6e --nspur %d --tphase %.6e --dphi %.6e --tend %.6e" \
        $vdd $loops::f1 [dict get $s tstep] [dict get $s tspur] $loops::nspur [dict get $s tphase] [dict get $s dphi] [dict get $s tend]
}
# jitter.py's arguments as loops::job formats them (the locked record: tspur .. tphase)
proc x8c::jargs {vdd s d} {
    format "--vdd %s --t0 %.6e --t1 %.6e --col-out 4 --col-vc 3 --series %s --pn %s" $vdd [dict get $s tspur] [dict get $s tphase] \
        [file join $d tie.txt] [file join $d pn.txt]
}
proc x8c::vdd {} { dict get [corners::parse $x8c::corner] vdd }
# a pipeline script's sha256, written into the deck: bench::run's cache follows the deck's text and
# its .includes only, so without it an edited script would leave the old figures standing
proc x8c::sha {f} { lindex [exec sha256sum $f] 0 }
# one PM case: first sideband dbc at k fREF; the -30 dBc fREF case keeps its wave (the planted test reads it)
proc x8c::pm_job {dbc k} {
    variable dir; variable cases; variable corner; variable n; variable lag; variable vc; variable edge; variable tstep; variable py
    set id pm_k${k}_[expr {abs($dbc)}]dbc
    set d [file join $dir $id]
    set s [sched]
    set beta [beta_for $dbc]
    set f0 [expr {$n*$loops::f1}]
    # tanh(A sin th)/tanh(A) crosses 10 % and 90 % at A sin th = -+atanh(0.8) = -+ln(9)/2 (tanh A = 1 - 4e-13)
    set A [expr {log(9.0)/(2*acos(-1)*$f0*$edge)}]
    set wave [file join $d wave.txt]
    set keep [expr {$dbc == -30 && $k == 1}]
    set deck [bench::deck [file join $cases tb_pm_clock.sp] [file join $d tb_pm.sp] $corner [dict create \
        lag $lag vc $vc a [format %.6g $A] edge $edge f0 $f0 fm [expr {$k*$loops::f1}] beta [format %.15g $beta] dbc $dbc sha [sha [file join $::root benches loops analyse.py]] \
        tstep $tstep tstop [format %.6e [dict get $s tstop]] wave $wave python $py args [aargs [vdd] $s] \
        rmwave [expr {$keep ? "* wave kept: the planted-factor test reads it" : "shell rm -f $wave"}]]]
    return [dict create name xcheck/$id bench xcheck_spur corner $corner deck $deck keys {spur_dbc} \
                dbc $dbc k $k beta $beta wave $wave args [aargs [vdd] $s] id $id]
}
set x8c::pm_cases {{-30 1} {-45 1} {-60 1} {-45 2}}

# Fixed-seed edge displacements d_k (Box-Muller on Tcl's rand after srand(seed)) for every rising edge
# of the record; edge k nominally at (k + 1/2) T, T = 1/960 MHz exactly
proc x8c::offsets {} {
    variable seed; variable sigma; variable n
    set T [expr {1.0/($n*$loops::f1)}]
    set tstop [dict get [sched] tstop]
    expr {srand($seed)}
    set d {}
    for {set k 0} {($k + 1.5)*$T < $tstop} {incr k} {
        set u1 [expr {1.0 - rand()}]; set u2 [expr {rand()}]
        lappend d [expr {$sigma*sqrt(-2*log($u1))*cos(2*acos(-1)*$u2)}]
    }
    return $d
}
# expected figures from the offsets alone: the edges inside the locked record (as jitter.py selects
# them), their rms about the least-squares line over edge number (tie_ps's definition) and about
# their mean (tie960_ps's: the clock is exactly 960 MHz)
proc x8c::tie_expected {} {
    variable n
    set T [expr {1.0/($n*$loops::f1)}]
    set s [sched]
    set y {}
    set k 0
    foreach dk [offsets] {
        set te [expr {($k + 0.5)*$T + $dk}]
        if {$te >= [dict get $s tspur] && $te <= [dict get $s tphase]} { lappend y $dk }
        incr k
    }
    set m [llength $y]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    set i 0
    foreach v $y { set sx [expr {$sx + $i}]; set sy [expr {$sy + $v}]; set sxx [expr {$sxx + $i*$i}]; set sxy [expr {$sxy + $i*$v}]; incr i }
    set b [expr {($m*$sxy - $sx*$sy)/($m*$sxx - $sx*$sx)}]; set a [expr {($sy - $b*$sx)/$m}]
    set mean [expr {$sy/$m}]
    set q 0.0; set q0 0.0; set i 0
    foreach v $y { set r [expr {$v - $a - $b*$i}]; set q [expr {$q + $r*$r}]; set q0 [expr {$q0 + ($v - $mean)**2}]; incr i }
    return [dict create nedges $m tie_ps [expr {1e12*sqrt($q/$m)}] tie960_ps [expr {1e12*sqrt($q0/$m)}]]
}
proc x8c::tie_job {} {
    variable dir; variable cases; variable corner; variable n; variable lag; variable vc; variable edge; variable py; variable seed; variable sigma
    set d [file join $dir tie]
    set s [sched]
    set vdd [vdd]
    set T [expr {1.0/($n*$loops::f1)}]
    set h [expr {$edge/1.6}]          ;# linear ramp of 2h: 10-90 % in edge
    set pwl "0 0"; set k 0
    foreach dk [offsets] {
        set te [expr {($k + 0.5)*$T + $dk}]; set tf [expr {($k + 1.0)*$T}]
        append pwl [format "\n+ %.12e 0 %.12e %s %.12e %s %.12e 0" [expr {$te - $h}] [expr {$te + $h}] $vdd [expr {$tf - $h}] $vdd [expr {$tf + $h}]]
        incr k
    }
    set wave [file join $d wave.txt]
    set deck [bench::deck [file join $cases tb_tie_clock.sp] [file join $d tb_tie.sp] $corner [dict create \
        lag $lag vc $vc edge $edge outpwl $pwl sha [sha [file join $::root benches jitter jitter.py]] tstep 5p tmax 50p tstop [format %.6e [dict get $s tstop]] \
        note "Gaussian, sigma [expr {$sigma*1e12}] ps, Tcl srand($seed) then Box-Muller (tests/test_8c_xcheck_signals.tcl x8c::offsets)" \
        wave $wave python $py jargs [jargs $vdd $s $d] rmwave "* wave kept: the planted-factor test reads it"]]
    return [dict create name xcheck/tie bench xcheck_jitter corner $corner deck $deck keys {tie_ps tie960_ps tie_ends_ps per_ps nedges} \
                wave $wave pn [file join $d pn.txt] jargs [jargs $vdd $s $d]]
}
# a job's result: PASS or an error naming the cause
# the job's wave: kept by its deck; run again if it is gone (a cleaned build keeps no stale .done)
proc x8c::wave {j} {
    if {![file exists [dict get $j wave]]} {
        file delete -force [file rootname [dict get $j deck]].done
        bench::values $j -quiet 1
    }
    if {![file exists [dict get $j wave]]} { error "no wave [dict get $j wave]" }
    return [dict get $j wave]
}
# a copy of a pipeline script in build/, with one text edit (planted) or none; the edit must apply
proc x8c::copy {src tag {from ""} {to ""}} {
    variable dir
    set d [file join $dir plant]; file mkdir $d
    set t [bench::_slurp $src]
    if {$from ne ""} {
        if {[string first $from $t] < 0} { error "planting: '$from' not found in $src" }
        set t [string map [list $from $to] $t]
    }
    set f [file join $d [file rootname [file tail $src]]_$tag.py]
    set c [open $f w]; puts -nonewline $c $t; close $c
    return $f
}
# run a pipeline copy on a wave; its figures as a dict
proc x8c::runpy {script wave args} {
    variable py
    set m [file rootname $script].meas
    file delete -force $m
    exec $py $script $wave {*}[join $args] --out $m 2>@1
    return [lindex [bench::read_meas $m {}] 0]
}
# a check recorded apart from the report's (a planted copy's verdict is not a figure of the project)
proc x8c::planted_check {args} {
    set keep $xcheck::dir
    set xcheck::dir [file join $x8c::dir plant xcheck]
    try { return [xcheck::check {*}$args] } finally { set xcheck::dir $keep }
}

# ---- spur ----
foreach c $x8c::pm_cases {
    lassign $c dbc k
    test "xcheck signals: spur_dbc of analyse.py on a synthetic PM clock, first sideband $dbc dBc at $k x fREF (20 log10 J1/J0), within 0.5 dB" \
        [string map [list @D@ $dbc @K@ $k] {
        set j [x8c::pm_job @D@ @K@]
        set v [bench::values $j -quiet 1]
        set b [dict get $j beta]
        set exp [x8c::sideband 1 $b]
        assert {abs($exp - (@D@)) < 1e-6} "beta [dict get $j beta] gives $exp dBc"
        set r [xcheck::check spur_pm_k@K@_[expr {abs(@D@)}]dbc "spur_dbc (analyse.py), synthetic PM at @K@ fREF" [dict get $v spur_dbc] $exp db 0.5 \
                   -unit dBc -method [format "20 log10(J1/J0), beta %.6g, Bessel series" $b] \
                   -alts [list "10 log10 for 20 log10" [expr {$exp/2.0}] "both sidebands summed (+3.01 dB)" [expr {$exp + 10*log10(2)}] \
                              "second sideband J2/J0" [x8c::sideband 2 $b]] \
                   -note "25 ps edges, [dict get $j id]"]
        xcheck::assert_ok $r
    }]
}
test "xcheck signals: a factor 2 planted in a copy of analyse.py (sideband amplitude doubled) fails the spur cross-check at -30 dBc; the unplanted copy passes" {
    set j [x8c::pm_job -30 1]
    set w [x8c::wave $j]
    set src [file join $::root benches loops analyse.py]
    set exp [x8c::sideband 1 [dict get $j beta]]
    set ok [x8c::runpy [x8c::copy $src ok] $w [dict get $j args]]
    set bad [x8c::runpy [x8c::copy $src x2 "SIDEBANDS\[(k, s)\] = 20*np.log10(max(X\[b\], 1e-30) / c)" "SIDEBANDS\[(k, s)\] = 20*np.log10(max(2 * X\[b\], 1e-30) / c)"] $w [dict get $j args]]
    set r0 [x8c::planted_check spur_plant_ok "spur_dbc, unplanted copy" [dict get $ok spur_dbc] $exp db 0.5]
    set r1 [x8c::planted_check spur_plant_x2 "spur_dbc, sideband x2 planted" [dict get $bad spur_dbc] $exp db 0.5]
    puts -nonewline [format "(unplanted %.3f dBc, planted %.3f dBc, expected %.3f) " [dict get $ok spur_dbc] [dict get $bad spur_dbc] $exp]
    assert {[dict get $r0 pass]} "the unplanted copy reads [dict get $ok spur_dbc]"
    assert {![dict get $r1 pass]} "the planted factor 2 passes the check: [dict get $bad spur_dbc] dBc"
}

# ---- jitter ----
test "xcheck signals: tie_ps of jitter.py on a synthetic clock with fixed-seed edge offsets (rms about the least-squares line from the offsets), within 2 %" {
    set j [x8c::tie_job]
    set v [bench::values $j -quiet 1]
    set e [x8c::tie_expected]
    assert {[dict get $v nedges] == [dict get $e nedges] && [dict get $e nedges] >= 100} "edges: jitter.py [dict get $v nedges], expected [dict get $e nedges]"
    set r [xcheck::check tie_synth "tie_ps (jitter.py), synthetic edges" [dict get $v tie_ps] [dict get $e tie_ps] rel 0.02 -unit ps \
               -method "rms of the offsets about their least-squares line, Tcl" \
               -alts [list "ideal clock through the end edges (tie_ends_ps)" [dict get $v tie_ends_ps] "period jitter (per_ps)" [dict get $v per_ps]] \
               -note "[dict get $e nedges] edges, seed $x8c::seed"]
    xcheck::assert_ok $r
}
test "xcheck signals: tie960_ps of jitter.py on the same record (the clock at exactly 960 MHz) within 2 % of the offsets' rms about their mean" {
    set j [x8c::tie_job]
    set v [bench::values $j -quiet 1]
    set e [x8c::tie_expected]
    set r [xcheck::check tie960_synth "tie960_ps (jitter.py), synthetic edges" [dict get $v tie960_ps] [dict get $e tie960_ps] rel 0.02 -unit ps \
               -method "rms of the offsets about their mean, Tcl" \
               -alts [list "ideal clock through the end edges (tie_ends_ps)" [dict get $v tie_ends_ps] "period jitter (per_ps)" [dict get $v per_ps]] \
               -note "[dict get $e nedges] edges; least-squares rms [format %.4g [dict get $e tie_ps]] ps"]
    xcheck::assert_ok $r
}
# Parseval: the one-sided bins of jitter.py's Welch estimate (Hann, 50 % overlap, segment means removed)
# sum to the window-weighted mean square of the TIE phase; for white offsets over this record (384
# edges, 96-point segments) the ratio of the integrated rms to the plain rms measured 1.0009 mean,
# 0.0167 standard deviation, 0.930..1.059 extremes over 4000 seeds (tests/cases/xcheck/welch_spread.py):
# 5 % is three standard deviations, and still catches x2 and /2
test "xcheck signals: the rms TIE integrated from jitter.py's L(f) (S_phi = 2 x 10^(L/10) over f, sigma_t = sqrt(int)/(2 pi f0)) within 5 % (Parseval)" {
    set j [x8c::tie_job]
    bench::values $j -quiet 1
    set e [x8c::tie_expected]
    set f {}; set l {}
    foreach line [split [string trim [bench::_slurp [dict get $j pn]]] \n] { lassign $line a b; lappend f $a; lappend l $b }
    assert {[llength $f] >= 8} "no L(f) estimate in [dict get $j pn]"
    set df [expr {[lindex $f 1] - [lindex $f 0]}]
    assert {abs([lindex $f 0] - $df) < 1e-6*$df && abs([lindex $f end] - [lindex $f 0] - ([llength $f] - 1)*$df) < 1e-6*$df*[llength $f]} "L(f) bins not uniform from df"
    set int 0.0
    foreach x $l { set int [expr {$int + 2*pow(10.0, $x/10.0)*$df}] }
    set f0 [expr {$x8c::n*$loops::f1}]
    set sig [expr {1e12*sqrt($int)/(2*acos(-1)*$f0)}]
    set r [xcheck::check tie_from_pn_synth "rms TIE from L(f) (jitter.py --pn), synthetic edges" $sig [dict get $e tie_ps] rel 0.05 -unit ps \
               -method "rms of the offsets about their least-squares line, Tcl" \
               -alts [list "L(f) read as S_phi (3.01 dB low)" [expr {$sig/sqrt(2)}] "single sideband counted twice (3.01 dB high)" [expr {$sig*sqrt(2)}]] \
               -note "[llength $f] bins of [format %.3g [expr {$df/1e6}]] MHz to f0/2; Welch spread 1.7 % (1 sd)"]
    xcheck::assert_ok $r
}
test "xcheck signals: a factor 2 planted in a copy of jitter.py (TIE doubled) fails the tie_ps cross-check; the unplanted copy passes" {
    set j [x8c::tie_job]
    set w [x8c::wave $j]
    set e [x8c::tie_expected]
    set src [file join $::root benches jitter jitter.py]
    # the copies write their own series and L(f) files (the deck's stay the project's)
    set ja [string map [list [file join [file dirname $w] tie.txt] [file join $x8c::dir plant tie.txt] [file join [file dirname $w] pn.txt] [file join $x8c::dir plant pn.txt]] [dict get $j jargs]]
    set ok [x8c::runpy [x8c::copy $src ok] $w $ja]
    set bad [x8c::runpy [x8c::copy $src x2 "tie = e - (t0 + k * T)" "tie = 2 * (e - (t0 + k * T))"] $w $ja]
    set r0 [x8c::planted_check tie_plant_ok "tie_ps, unplanted copy" [dict get $ok tie_ps] [dict get $e tie_ps] rel 0.02]
    set r1 [x8c::planted_check tie_plant_x2 "tie_ps, TIE x2 planted" [dict get $bad tie_ps] [dict get $e tie_ps] rel 0.02]
    puts -nonewline [format "(unplanted %.4f ps, planted %.4f ps, expected %.4f) " [dict get $ok tie_ps] [dict get $bad tie_ps] [dict get $e tie_ps]]
    assert {[dict get $r0 pass]} "the unplanted copy reads [dict get $ok tie_ps] ps"
    assert {![dict get $r1 pass]} "the planted factor 2 passes the check: [dict get $bad tie_ps] ps"
}
unset -nocomplain ::plan_only
if {[info exists ::bench::planning] && $::bench::planning} { return }

# ---- area ----
source [file join $root tcl signoff.tcl]
source [file join $root tcl layout_blocks.tcl]
namespace eval x8c {
    # Magic's GDS output (sky130A cifoutput) grows the p+/n+ implants psdm 94/20 and nsdm 93/44 around
    # diffusion and tap, 0.125 um past the paint at a cell's edge: the raw GDS box exceeds Magic's box by
    # that much where a tap or diffusion meets the edge (vco_csr3: 0.6 % of its area). Magic's box measures
    # the paint; the check compares the same layers. The implants' overhang is asserted apart.
    variable implants {94/20 93/44}
    variable implant_grow 0.125
}
# the block's layout in build/layout (drawn by the tests before this file; drawn here if not)
proc x8c::drawn {blk} {
    set d [signoff::dir $blk]
    if {![file exists [file join $d $blk.gds]] || ![file exists [file join $d $blk.mag]]} { signoff::draw $blk }
    return [file join $d $blk.gds]
}
# the GDS boxes: dict raw drawn {x1 y1 x2 y2}, inst {{cell x1 y1 x2 y2} ..}, top NAME
proc x8c::gds {blk} {
    variable pyexe; variable cases; variable implants
    set out [exec $pyexe [file join $cases gds_bbox.py] [drawn $blk] {*}$implants]
    set r [dict create inst {}]
    foreach l [split $out \n] {
        switch -- [lindex $l 0] {
            top { dict set r top [lindex $l 1] }
            raw - drawn { dict set r [lindex $l 0] [lrange $l 1 4] }
            inst { dict lappend r inst [lrange $l 1 5] }
        }
    }
    return $r
}
proc x8c::barea {b} { lassign $b x1 y1 x2 y2; expr {($x2 - $x1)*($y2 - $y1)} }
proc x8c::union {boxes} {
    set xs {}; set ys {}
    foreach b $boxes { lassign $b x1 y1 x2 y2; lappend xs $x1 $x2; lappend ys $y1 $y2 }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}
# the implants' overhang: the raw box no more than the grow past the drawn one on any side
proc x8c::overhang {g} {
    lassign [dict get $g raw] a b c d; lassign [dict get $g drawn] p q r s
    expr {max($p - $a, $q - $b, $c - $r, $d - $s)}
}

foreach blk {vco_csr3 div48} {
    test "xcheck area: $blk's bounding box as reports/ranking.md prints it (Magic, build/layout/$blk/$blk.bbox) against the GDS read with klayout.db, within 0.5 %" [string map [list @B@ $blk] {
        set g [x8c::gds @B@]
        assert {[dict get $g top] eq "@B@"} "GDS top cell [dict get $g top]"
        set bbf [file join [signoff::dir @B@] @B@.bbox]
        if {![file exists $bbf] || [file mtime $bbf] < [file mtime [x8c::drawn @B@]]} { signoff::area @B@ }
        # read as tcl/ranking.tcl reads it
        lassign [signoff::rd $bbf] x0 y0 x1 y1
        set rep [expr {($x1 - $x0)*0.005*($y1 - $y0)*0.005}]
        set ind [x8c::barea [dict get $g drawn]]
        set raw [x8c::barea [dict get $g raw]]
        set oh [x8c::overhang $g]
        assert {$oh >= 0 && $oh <= $x8c::implant_grow + 1e-6} "the raw GDS box exceeds the drawn layers' by $oh um: more than the implants' grow"
        set r [xcheck::check area_@B@ "@B@ bounding box (Magic)" $rep $ind rel 0.005 -unit um2 \
                   -method "GDS top-cell box over the drawn layers, klayout.db" \
                   -alts [list "internal units read as 0.01 um (x4)" [expr {4*$rep}]] \
                   -note [format "raw GDS box with the implants %.1f um2 (+%.2f %%: psdm/nsdm up to %.3f um past the paint)" $raw [expr {100*($raw/$ind - 1)}] $oh]]
        xcheck::assert_ok $r
    }]
}
foreach loop {loop_a loop_b loop_c} {
    test "xcheck area: $loop's area row (VCO + detector + filter bounding box, div48 apart; Magic's instance boxes) against the same union of the GDS instances read with klayout.db, within 0.5 %" [string map [list @L@ $loop] {
        set g [x8c::gds @L@]
        assert {[dict get $g top] eq "@L@"} "GDS top cell [dict get $g top]"
        # the row as the spec check and the ranking read it (build/results/layout_area.rows.tsv, mm2),
        # else the same arithmetic (lb::looparea) if tests/test_8 did not record it in this build
        set rep ""; set src "layout_area.rows.tsv"
        foreach l [split [bench::_slurp [bench::rowsfile layout_area]] \n] {
            set f [split $l \t]
            if {[lindex $f 0] eq "area" && [lindex $f 1] eq "@L@" && [lindex $f 2] eq "layout"} { set rep [lindex $f 3] }
        }
        set la [lb::looparea @L@]
        if {$rep eq ""} { set rep [expr {[dict get $la nodiv]*1e-6}]; set src "lb::looparea (no row recorded in this build)" }
        # the same instances on both sides: the sidecar's cells and the GDS's (div48 apart)
        set ns [lb::side @L@ lp]
        set cells [lsort [lmap {i d} [set ${ns}::inst] {dict get $d cell}]]
        assert {$cells eq [lsort [lmap x [dict get $g inst] {lindex $x 0}]]} "instances: sidecar $cells, GDS [lmap x [dict get $g inst] {lindex $x 0}]"
        set nod {}; set all {}
        foreach x [dict get $g inst] { lappend all [lrange $x 1 4]; if {[lindex $x 0] ne "div48"} { lappend nod [lrange $x 1 4] } }
        set ind [expr {[x8c::barea [x8c::union $nod]]*1e-6}]
        set r [xcheck::check area_@L@ "@L@ area row (VCO + detector + filter box)" $rep $ind rel 0.005 -unit mm2 \
                   -method "union of the GDS instances but div48, drawn layers, klayout.db" \
                   -alts [list "div48 included" [expr {[x8c::barea [x8c::union $all]]*1e-6}] "whole loop cell" [expr {[x8c::barea [dict get $g drawn]]*1e-6}]] \
                   -note "reported from $src"]
        xcheck::assert_ok $r
    }]
}
