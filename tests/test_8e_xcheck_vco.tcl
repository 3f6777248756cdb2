# Independent cross-checks of the VCO's reported figures (issue 21): KVCO, tuning coverage, FoM.
# REPORTED is read from the results the reports use: the VCO summary of `vco::main ci` (KVCO = the
# one band rule's segment slope at 960 MHz, coverage = vco::analyse's cover_pct) and the jitter
# bench's summary of `jit::main ci` (FoM from sigma(1 ns) of the free-running VCO). Both mains are
# cached by deck, so calling them here costs no simulation when test_3 and test_6 ran.
# The independent runs are the tuning bench's own deck (tb_tuning.sp: same load, same wiring
# estimate) at chosen points, the frequency from a count of periods (vco::point_job).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl bench.tcl]
source [file join $root tcl xcheck.tcl]
source [file join $root blocks vco_csr3 bench.tcl]
if {[info commands ::jit::main] eq ""} { source [file join $root benches jitter bench.tcl] }

namespace eval xv {
    # 100 periods from the 2nd rising edge (~104 ns at 960 MHz): a 1 ps crossing error at each end
    # is 1e-5 of the count, 0.01 MHz, against the 20 mV x KVCO (~4 MHz) of the KVCO step
    variable nper 100
    variable dv 0.01        ;# the KVCO step: Vcont = V_op -+ 10 mV
    variable tedge 1e-12    ;# crossing-time error allowed per counted edge (10 ps steps, linear interpolation)
}
proc xv::netlist {} { file join $vco::here vco_csr3.spice }
# the VCO summary of `vco::main ci`, once per run of this file
proc xv::vsum {} { variable vs; if {![info exists vs]} { set vs [vco::main ci] }; return $vs }
# the independent figures found by this file's checks, by check id (the planted cases compare with them)
namespace eval xv { variable ind; array set ind {} }
# the first segment of a curve {{vc f p} ..} holding f (as vco::op_rule): its index, or -1
proc xv::seg {pts f} {
    for {set i 0} {$i < [llength $pts]-1} {incr i} {
        set f0 [lindex $pts $i 1]; set f1 [lindex $pts $i+1 1]
        if {($f0-$f)*($f1-$f) <= 0 && $f1 != $f0} { return $i }
    }
    return -1
}
# f on a curve at vc (linear; the run's expected frequency, for its stop time)
proc xv::fat {pts vc} {
    for {set i 0} {$i < [llength $pts]-1} {incr i} {
        lassign [lindex $pts $i] v0 f0; lassign [lindex $pts $i+1] v1 f1
        if {$vc >= $v0 - 1e-9 && $vc <= $v1 + 1e-9} { return [expr {$f0 + ($vc-$v0)*($f1-$f0)/($v1-$v0)}] }
    }
    error "xv: Vcont $vc outside the curve"
}
proc xv::mhz {f} { format %.3f [expr {$f/1e6}] }

# KVCO: the op_rule segment slope (a chord over 0.4 V of the curve) against the slope of a +-10 mV
# Vcont step at the operating point. The chord is the mean of f'(Vcont) over its segment, so chord
# and local slope both lie within the range of f' over the segment: the tolerance is that range,
# measured (the slopes of +-10 mV pairs at both ends of the segment and at V_op: the curvature over
# the segment), plus the window term (the tuning sweep counts 6 periods from the 2nd edge, before
# the bias has settled: the chord from those windows against the chord from 100-period counts, both
# measured here) and the count's resolution.
proc xv::kvco {c} {
    variable nper; variable dv; variable tedge; variable ind
    set s [vsum]
    set afc [dict get $s $c at_fc]
    if {$afc eq ""} { error "no 960 MHz operating point at $c in the VCO summary" }
    set b [dict get $afc band]; set vop [dict get $afc vcont]; set rep [dict get $afc kvco]
    set curves [dict get $s $c curves]; set pts [dict get $curves $b]
    set i [seg $pts $vco::fc]
    lassign [lindex $pts $i] v0 f0; lassign [lindex $pts $i+1] v1 f1
    set pl {}
    foreach {lab vc} [list a0 $v0 a1 [expr {$v0+2*$dv}] m [expr {$vop-$dv}] p [expr {$vop+$dv}] b0 [expr {$v1-2*$dv}] b1 $v1] {
        lappend pl [list $lab $b [format %.4f $vc] [fat $pts $vc]]
    }
    set v [bench::values [vco::point_job $c [netlist] xcheck kvco $pl $nper]]
    foreach q $pl { set x([lindex $q 0]) [lindex $q 2] }
    set sl {{a b} {upvar v v x x; expr {([dict get $v f_$b]-[dict get $v f_$a])/($x($b)-$x($a))}}}
    set ka [apply $sl a0 a1]; set kop [apply $sl m p]; set kb [apply $sl b0 b1]
    set chn [apply $sl a0 b1]
    set ch6 [expr {([dict get $v f6_b1]-[dict get $v f6_a0])/($v1-$v0)}]
    # the deck is the tuning sweep's: its 6-period window reproduces the reported curve's points
    foreach {lab fr} [list a0 $f0 b1 $f1] {
        set d [expr {abs([dict get $v f6_$lab]/$fr - 1)}]
        if {$d > 1e-4} { error "$c: the point run at Vcont $x($lab) reads [mhz [dict get $v f6_$lab]] MHz over the tuning window, the tuning curve [mhz $fr] MHz: not the tuning bench's deck" }
    }
    set spread [expr {([tcl::mathfunc::max $ka $kop $kb] - [tcl::mathfunc::min $ka $kop $kb])/$kop}]
    set win [expr {abs($ch6/$chn - 1)}]
    set fo [dict get $v f_p]
    set res [expr {2*$tedge*$fo*$fo/$nper/(2*$dv)/$kop}]
    set tol [expr {$spread + $win + $res}]
    set info [format "band %d, V_op %.3f V, segment %.1f..%.1f V; f' at %.2f / V_op / %.2f V: %.1f / %.1f / %.1f MHz/V (curvature over the segment %.1f %%); chord %.1f MHz/V from 100-period counts, %.1f from the 6-period windows (window term %.2f %%); resolution %.2f %%" \
                  $b $vop $v0 $v1 [expr {$v0+$dv}] [expr {$v1-$dv}] [expr {$ka/1e6}] [expr {$kop/1e6}] [expr {$kb/1e6}] [expr {100*$spread}] [expr {$chn/1e6}] [expr {$ch6/1e6}] [expr {100*$win}] [expr {100*$res}]]
    # a wrong band: the neighbouring bands' slope on their segment holding 960 MHz (else the same segment)
    set alts {}; set left {}
    foreach nb [list [expr {$b-1}] [expr {$b+1}]] {
        if {![dict exists $curves $nb]} continue
        set np [dict get $curves $nb]; set j [seg $np $vco::fc]; if {$j < 0} { set j $i }
        set k [expr {([lindex $np $j+1 1]-[lindex $np $j 1])/([lindex $np $j+1 0]-[lindex $np $j 0])}]
        if {abs($k/$kop - 1) > $tol} { lappend alts "band $nb" $k } else { lappend left [format "band %d (%.0f MHz/V)" $nb [expr {$k/1e6}]] }
    }
    if {[llength $left]} { append info "; not different enough to be an alternative: [join $left {, }]" }
    set r [xcheck::check kvco_$c "KVCO at 960 MHz, $c" [expr {$rep/1e6}] [expr {$kop/1e6}] rel $tol -unit MHz/V \
               -method "slope of a +-10 mV Vcont step at V_op, $nper-period counts (tuning deck)" -alts [lmap a $alts {expr {[string is double -strict $a] ? $a/1e6 : $a}}] -note $info]
    set ind(kvco_$c) [list [expr {$kop/1e6}] $tol]
    puts -nonewline "($info) "
    return $r
}
test "xcheck: KVCO at tt_27_1.80, op_rule segment slope against a +-10 mV Vcont step at the operating point" {
    xcheck::assert_ok [xv::kvco tt_27_1.80]
}
test "xcheck: KVCO at the CI corner with the highest KVCO, op_rule segment slope against a +-10 mV Vcont step" {
    set s [xv::vsum]; set c ""; set k 0
    foreach cc [corners::ci] { set a [dict get $s $cc at_fc]; if {$a ne "" && [dict get $a kvco] > $k} { set k [dict get $a kvco]; set c $cc } }
    assert {$c ne ""} "no CI corner with an operating point"
    if {$c eq "tt_27_1.80"} { puts -nonewline "(tt_27_1.80 has the highest KVCO: checked above) "; return }
    puts -nonewline "($c) "
    xcheck::assert_ok [xv::kvco $c]
}

# Coverage: at the CI corner with the least margin, the band and Vcont that vco::analyse's union
# says reach its lowest and highest frequency, run directly (100-period counts); coverage =
# min(fhi/960 - 1, 1 - flo/960) x 100 against the reported cover_pct. Tolerance 0.3 %-points:
# the count resolves 1e-5 of a frequency; the tuning sweep's 6-period window reads the settled
# frequency high by up to 0.5 % at the low band codes (band 0 at ss/125/1.71: 453.43 against 451.10
# MHz counted over 100 periods) and by < 0.01 % at the top code (1129.23 against 1129.34 MHz), so the
# binding top edge agrees to ~0.01 %-points; 0.3 % still lies far inside the other side (~35 %-points
# away there) and the x2, /2 and sign errors. Beside it, by another arithmetic than the interval merge,
# a 0.5 MHz grid over 960 (1 +- x/100) MHz is inside the bands' ranges and 0.1 % past the binding edge is not.
test "xcheck: tuning coverage at the CI corner with the least margin, direct runs at the reported band edges" {
    set s [xv::vsum]; set c ""; set x 1e9
    foreach cc [corners::ci] { if {[dict get $s $cc cover_pct] < $x} { set x [dict get $s $cc cover_pct]; set c $cc } }
    set sc [dict get $s $c]
    set lo [dict get $sc cover_lo]; set hi [dict get $sc cover_hi]
    assert {$lo ne "" && $hi ne ""} "$c: 960 MHz not covered ($x %)"
    # the band and Vcont of each edge, from the curves (inside the valid Vcont window, as the union)
    set ivals {}; set elo ""; set ehi ""
    dict for {b pts} [dict get $sc curves] {
        set fs {}
        foreach q $pts {
            lassign $q vc f
            if {$vc < $vco::vc_lo || $vc > $vco::vc_hi} continue
            lappend fs $f
            if {$f == $lo} { set elo [list lo $b $vc $f] }
            if {$f == $hi} { set ehi [list hi $b $vc $f] }
        }
        if {[llength $fs]} { lappend ivals [list [tcl::mathfunc::min {*}$fs] [tcl::mathfunc::max {*}$fs]] }
    }
    assert {$elo ne "" && $ehi ne ""} "$c: no curve point at the reported edges [xv::mhz $lo] / [xv::mhz $hi] MHz"
    # every frequency of 960 (1 +- x/100) reachable; 0.1 % past the binding edge not
    set fc $vco::fc; set flo [expr {$fc*(1-$x/100)}]; set fhi [expr {$fc*(1+$x/100)}]
    set in {{f} {upvar ivals iv; foreach q $iv { if {$f >= [lindex $q 0] && $f <= [lindex $q 1]} { return 1 } }; return 0}}
    for {set f $flo} {$f <= $fhi} {set f [expr {$f + 0.5e6}]} { assert {[apply $in $f]} "$c: [xv::mhz $f] MHz inside +-$x % but in no band's range" }
    assert {[apply $in $fhi] && [apply $in $flo]} "$c: an edge of +-$x % not reached"
    set bind [expr {$hi - $fc < $fc - $lo ? "hi" : "lo"}]
    set past [expr {$bind eq "hi" ? $fhi + 1e-3*$fc : $flo - 1e-3*$fc}]
    assert {![apply $in $past]} "$c: [xv::mhz $past] MHz, 0.1 % past the binding edge, is reachable: the coverage is not the largest"
    # direct runs at the two edges
    set v [bench::values [vco::point_job $c [xv::netlist] xcheck cover [list $elo $ehi] $xv::nper]]
    set dlo [dict get $v f_lo]; set dhi [dict get $v f_hi]
    set ind [expr {100.0*min($dhi/$fc - 1, 1 - $dlo/$fc)}]
    set other [expr {100.0*max($hi/$fc - 1, 1 - $lo/$fc)}]
    set info [format "%s: low edge band %d Vcont %.1f V: %s MHz reported, %s counted (6-period window %s); high edge band %d Vcont %.1f V: %s reported, %s counted (window %s); binding edge: %s" \
                  $c [lindex $elo 1] [lindex $elo 2] [xv::mhz $lo] [xv::mhz $dlo] [xv::mhz [dict get $v f6_lo]] \
                  [lindex $ehi 1] [lindex $ehi 2] [xv::mhz $hi] [xv::mhz $dhi] [xv::mhz [dict get $v f6_hi]] $bind]
    puts -nonewline "($info) "
    set xv::ind(tuning_cover) [list $c $ind]
    set r [xcheck::check tuning_cover "tuning coverage, $c" $x $ind abs 0.3 -unit % \
               -method "direct $xv::nper-period runs at the reported band edges" -alts [list "the other side (max for min)" $other] -note $info]
    xcheck::assert_ok $r
}

# FoM of the free-running VCO (jit::main ci, tt): reported from sigma(1 ns) (white FM:
# 10 log10(sigma^2/tau * 1 Hz) + 10 log10(P/1 mW)) against L(f) where L(f) falls at -20 dB/dec:
# FoM = L - 20 log10(f0/df) + 10 log10(P/1 mW), the mean of L df^2/f0^2 over that window. L(f) is
# the bench's own estimate (pn.txt: edge-timing phase, Welch with a quarter of the 2 us record per
# segment, 2 MHz bins), corrected for the phase being sampled once a period (a sampled random walk:
# x (pi f/f0)^2/sin^2(pi f/f0), 0.9 dB at f0/4). The window: two octaves [df, 4 df], df from 4 MHz
# in half octaves, the lowest whose fitted slope lies within -20 +- 3 dB/dec (the slope's scatter on
# ~100 bins of +-1.8 dB each is ~1 dB/dec). Tolerance 1.5 dB: the window mean's scatter (~0.3 dB) and
# a +-3 dB/dec residual slope over the window (+-0.9 dB at its mean); it catches sigma x2 (6 dB) and
# P x2 (3 dB).
# Measured (2 us record, tt): the check disagrees by 6.1 dB. The one noise source on the bias node nb
# (common to the 48 nfet starvers, low-passed by nb's decoupling) makes FM noise correlated over many
# periods: sigma(2T)/sigma(T) = 1.86, L(f) at -39 dB/dec over 5..20 MHz, 73 % of sigma(1 ns)^2. The
# bench's diagnostics (jit::main ci -bias 0|pb|nb): FoM from sigma(1 ns) / from L(f) -160.4 / -160.8 dB
# with both bias sources off (the check agrees, 0.4 dB), -159.6 / -160.7 with pb's alone, -154.5 /
# -159.1 with nb's alone, -154.3 / -160.5 with both (the CI run).
proc xv::pn_rows {file} {
    if {![file exists $file]} { error "no $file: the free-running deck writes L(f) there" }
    set rows {}; set ch [open $file]
    foreach l [split [read $ch] \n] { if {[llength $l] == 2} { lappend rows $l } }
    close $ch
    return $rows
}
proc xv::linfit {xs ys} {
    set n [llength $xs]; set mx [expr {[tcl::mathop::+ {*}$xs]/$n}]; set my [expr {[tcl::mathop::+ {*}$ys]/$n}]
    set sxy 0; set sxx 0
    foreach x $xs y $ys { set sxy [expr {$sxy + ($x-$mx)*($y-$my)}]; set sxx [expr {$sxx + ($x-$mx)**2}] }
    return [expr {$sxy/$sxx}]
}
# {slope fom n} of L(f) over [fa, fb]
proc xv::window {rows f0 p fa fb} {
    set xs {}; set ys {}; set k2 0.0
    foreach r $rows {
        lassign $r f l
        if {$f < $fa || $f > $fb} continue
        set a [expr {acos(-1)*$f/$f0}]
        set lc [expr {$l + 10*log10(sin($a)**2/$a**2)}]
        lappend xs [expr {log10($f)}]; lappend ys $lc
        set k2 [expr {$k2 + 10**($lc/10.0)*$f*$f/($f0*$f0)}]
    }
    set n [llength $xs]
    if {$n < 3} { return [list "" "" $n] }
    return [list [linfit $xs $ys] [expr {10*log10($k2/$n) + 10*log10($p/1e-3)}] $n]
}
test "xcheck: free-running VCO FoM, sigma(1 ns) against L(f) in its -20 dB/dec region" {
    set js [jit::main ci]
    set fr [dict get $js tt_27_1.80 free]
    assert {[dict get $fr status] eq "PASS"} [dict get $fr cause]
    set v [dict get $fr values]; set rep [dict get $fr fom_1ns]
    set p [dict get $v power]; set f0 [expr {[dict get $v fout_mhz]*1e6}]
    set rows [xv::pn_rows [file join [dict get $fr dir] pn.txt]]
    set rec [expr {$jit::free_trec ne "" ? $jit::free_trec : $jit::trec}]
    lassign [xv::window $rows $f0 $p 5e6 20e6] s520 fom520 n520
    set win ""
    for {set fa 4e6} {4*$fa <= $f0/2} {set fa [expr {$fa*sqrt(2)}]} {
        lassign [xv::window $rows $f0 $p $fa [expr {4*$fa}]] sl fom n
        if {$sl ne "" && abs($sl + 20) <= 3} { set win [list $fa $sl $fom $n]; break }
    }
    # the accumulated jitter's first lags: sigma^2 = a tau + b tau^2 (a white FM, b FM correlated over
    # many periods): white FM alone has sigma(2T)/sigma(T) = sqrt 2
    set acc {}; set ch [open [file join [dict get $fr dir] acc.txt]]; foreach l [split [read $ch] \n] { if {[llength $l] == 2} { lappend acc $l } }; close $ch
    lassign [lindex $acc 0] t1 s1; lassign [lindex $acc 1] t2 s2
    set aw [expr {2*$s1**2 - $s2**2/2}]; set bw [expr {$s2**2/2 - $s1**2}]
    set wshare [expr {$aw/($aw+$bw)}]
    set fomw [expr {$wshare > 0 ? $rep + 10*log10($wshare) : ""}]
    set info [format "record %.1f us, L(f) bins %.2f MHz; L slope 5..20 MHz %.1f dB/dec (%d bins, FoM there %.1f dB); sigma(2T)/sigma(T) = %.2f (white FM 1.41): white share of sigma(1 ns)^2 %.0f %%, white part alone FoM %s dB" \
                  [expr {$rec*1e6}] [expr {([lindex $rows 1 0]-[lindex $rows 0 0])/1e6}] $s520 $n520 $fom520 [expr {$s2/$s1}] [expr {100*$wshare}] [expr {$fomw eq "" ? "-" : [format %.1f $fomw]}]]
    if {$win eq ""} { error "no two-octave window of L(f) below f0/2 with a slope of -20 +- 3 dB/dec ($info)" }
    lassign $win fa sl foml n
    append info [format "; -20 dB/dec window %.1f..%.1f MHz: slope %.1f dB/dec, %d bins" [expr {$fa/1e6}] [expr {4*$fa/1e6}] $sl $n]
    puts -nonewline "($info) "
    set xv::ind(fom_free_vco) $foml
    set r [xcheck::check fom_free_vco "FoM of the free-running VCO, tt_27_1.80" $rep $foml db 1.5 -unit dB \
               -method "L(f) in its -20 dB/dec window, FoM = L - 20 log10(f0/df) + 10 log10(P/1 mW)" \
               -alts [list "P x2 (+3.01 dB)" [expr {$rep + 10*log10(2)}] "P /2 (-3.01 dB)" [expr {$rep - 10*log10(2)}]] -note $info]
    # a disagreement first, with what sets it (assert_ok would name the error the gap happens to match)
    if {![dict get $r pass]} {
        error [format "FoM from sigma(1 ns) %.1f dB, from L(f) in its -20 dB/dec window %.1f dB: off by %.1f dB, tolerance 1.5 dB. sigma(1 ns) is not white FM here: FM noise correlated over many periods takes %.0f %% of sigma(1 ns)^2 (sigma(2T)/sigma(T) %.2f) and L(f) up to ~%.0f MHz (slope %.1f dB/dec at 5..20 MHz); its white part alone gives %s dB" \
                   $rep $foml [dict get $r dev] [expr {100*(1-$wshare)}] [expr {$s2/$s1}] [expr {$fa/1e6}] $s520 [expr {$fomw eq "" ? "-" : [format %.1f $fomw]}]]
    }
    xcheck::assert_ok $r
}

# Planted factor-2 errors (issue 21): the figure's arithmetic doubled in a copy of the proc that
# computes it, the reported figure recomputed from the same results, the cross-check against the
# independent figure found above must fail. The planted lines go to build/tests/xcheck_planted,
# not to the report's build/xcheck.
proc xv::planted {orig copy map} {
    set al {}
    foreach a [info args $orig] { if {[info default $orig $a d]} { lappend al [list $a $d] } else { lappend al $a } }
    set body [info body $orig]; set nb [string map $map $body]
    if {$nb eq $body} { error "planted: [lindex $map 0] not found in $orig" }
    proc $copy $al $nb
}
proc xv::planted_check {id figure rep ind kind tol} {
    set keep $xcheck::dir; set xcheck::dir [file join $::root build tests xcheck_planted]
    try { set r [xcheck::check $id $figure $rep $ind $kind $tol -method "planted x2"] } finally { set xcheck::dir $keep }
    puts -nonewline "(planted $figure [xcheck::fmt $rep] against [xcheck::fmt $ind], off by [lindex [dict get $r line] 5]) "
    return $r
}
test "xcheck planted: KVCO x2 in a copy of vco::op_rule fails the KVCO cross-check at tt_27_1.80" {
    assert {[info exists xv::ind(kvco_tt_27_1.80)]} "the KVCO cross-check at tt_27_1.80 found no independent figure"
    lassign $xv::ind(kvco_tt_27_1.80) ind tol
    xv::planted ::vco::op_rule ::vco::op_rule_x2 [list {kvco [expr {($f1-$f0)/($v1-$v0)}]} {kvco [expr {2*($f1-$f0)/($v1-$v0)}]}]
    set rep [dict get [::vco::op_rule_x2 [dict get [xv::vsum] tt_27_1.80 curves]] kvco]
    set r [xv::planted_check kvco_tt_27_1.80 "KVCO x2" [expr {$rep/1e6}] $ind rel $tol]
    assert {![dict get $r pass]} "the planted KVCO x2 passes the cross-check"
}
test "xcheck planted: coverage x2 in a copy of vco::analyse fails the coverage cross-check" {
    assert {[info exists xv::ind(tuning_cover)]} "the coverage cross-check found no independent figure"
    lassign $xv::ind(tuning_cover) c ind
    xv::planted ::vco::analyse ::vco::analyse_x2 {{100.0*min($fc-$a,$b-$fc)} {200.0*min($fc-$a,$b-$fc)}}
    # the tuning run's own values (cached: the deck of vco::main ci)
    set j [vco::job $c [xv::netlist] vco_ci $vco::vconts_ci]
    set r [dict get [bench::run [list $j] -quiet 1] [dict get $j name]]
    assert {[dict get $r status] eq "PASS"} [dict get $r cause]
    set rep [dict get [::vco::analyse_x2 [dict get $r values] [dict get $j nbands] $vco::vconts_ci] cover_pct]
    set r [xv::planted_check tuning_cover "coverage x2" $rep $ind abs 0.3]
    assert {![dict get $r pass]} "the planted coverage x2 passes the cross-check"
}
test "xcheck planted: sigma(1 ns) x2 in a copy of jit::main's FoM arithmetic fails the FoM cross-check" {
    assert {[info exists xv::ind(fom_free_vco)]} "the FoM cross-check found no independent figure"
    # the copy writes its summary beside the bench's (summary_planted.tcl), its rows nowhere (-record 0)
    xv::planted ::jit::main ::jit::main_x2 {{[dict get $v sig_1ns]*1e-12)**2/1e-9)} {[dict get $v sig_1ns]*2e-12)**2/1e-9)} {$tag summary.tcl} {$tag summary_planted.tcl}}
    set js [::jit::main_x2 {ci -record 0}]
    set r [xv::planted_check fom_free_vco "FoM, sigma x2" [dict get $js tt_27_1.80 free fom_1ns] $xv::ind(fom_free_vco) db 1.5]
    assert {![dict get $r pass]} "the planted sigma x2 passes the cross-check"
}
