# calc/pll.tcl -- loop arithmetic for the three sentry-ring rivals (pure Tcl 8.6).
#
# Units: SI throughout. Frequencies in Hz, KVCO in Hz/V (converted to rad/s/V
# internally), KPD in V/rad, ICP in A, angles returned in degrees.
# Every proc returns a dict. Thesis = docs/refs/000_60f8d9d665645b71.txt.
#
# Definitions used everywhere (thesis section 2.2.3, docs/refs/000_60f8d9d665645b71.txt:389-395):
#   G(jw)       open-loop transmission (loop gain, divider included)
#   H(jw)       = G/(1+G), closed-loop input->output response normalised to N
#   f_bw        highest-first frequency where |H| falls through 1/sqrt2 (-3 dB)
#   f_ugb       |G| = 1
#   f_nvco      VCO-noise transfer 1/(1+G) (= 1-H) rises through 1/sqrt2, i.e.
#               the -3 dB corner of the high-pass seen by the VCO phase noise
#   pm          180 + angle(G(j 2 pi f_ugb)) in degrees
package require Tcl 8.6
package provide pll 1.0

namespace eval pll {
    variable pi [expr {acos(-1.0)}]
    variable kB 1.380649e-23
    # log-sweep span (Hz) used by the numerical root finders
    variable fmin 1e3
    variable fmax 1e10
    # grid density of the log sweep (points per decade) before bisection
    variable ppd 40
}

# ---------------------------------------------------------------- complex helpers
# A complex number is a two-element list {re im}.
namespace eval pll::c {}
proc pll::c::mk {re {im 0.0}} { list [expr {double($re)}] [expr {double($im)}] }
proc pll::c::add {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar+$br}] [expr {$ai+$bi}] }
proc pll::c::sub {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar-$br}] [expr {$ai-$bi}] }
proc pll::c::mul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar*$br-$ai*$bi}] [expr {$ar*$bi+$ai*$br}]
}
proc pll::c::div {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br+$bi*$bi}]
    if {$d == 0.0} { error "pll::c::div: division by zero" }
    list [expr {($ar*$br+$ai*$bi)/$d}] [expr {($ai*$br-$ar*$bi)/$d}]
}
proc pll::c::inv {a} { div {1.0 0.0} $a }
proc pll::c::abs {a} { lassign $a r i; expr {hypot($r,$i)} }
proc pll::c::arg {a} { lassign $a r i; expr {atan2($i,$r)} }
proc pll::c::expj {phi} { list [expr {cos($phi)}] [expr {sin($phi)}] }
proc pll::c::scale {a k} { lassign $a r i; list [expr {$r*$k}] [expr {$i*$k}] }
proc pll::c::db {a} { expr {20.0*log10([abs $a])} }

# ---------------------------------------------------------------- small utilities
proc pll::sinc {x} {
    variable pi
    if {abs($x) < 1e-12} { return 1.0 }
    expr {sin($pi*$x)/($pi*$x)}
}
proc pll::deg {rad} { variable pi; expr {$rad*180.0/$pi} }
# unwrapped phase of a list of complex samples is not needed: we evaluate the
# phase of G as a sum of known terms where it matters (see loop_eval).

# crossing cmd target ?dir? ?lo? ?hi? : first frequency (scanning up from lo on
# a 40-points/decade log grid) where [{*}cmd f] crosses target; dir = down|up|any.
# Refined by 60 bisection steps in log f. Returns "" when no crossing exists.
proc pll::crossing {cmd target {dir any} {lo ""} {hi ""}} {
    variable fmin; variable fmax
    if {$lo eq ""} { set lo $fmin }
    if {$hi eq ""} { set hi $fmax }
    variable ppd
    set n [expr {int(ceil($ppd*log10($hi/$lo)))}]
    set fp $lo
    set yp [expr {[{*}$cmd $fp] - $target}]
    for {set i 1} {$i <= $n} {incr i} {
        set f [expr {$lo*pow($hi/$lo, double($i)/$n)}]
        set y [expr {[{*}$cmd $f] - $target}]
        set hit [expr {($dir eq "down" && $yp > 0 && $y <= 0) ||
                       ($dir eq "up"   && $yp < 0 && $y >= 0) ||
                       ($dir eq "any"  && $yp*$y <= 0 && ($yp != 0 || $y != 0))}]
        if {$hit} {
            set a $fp; set b $f; set ya $yp
            for {set k 0} {$k < 60} {incr k} {
                set m [expr {sqrt($a*$b)}]
                set ym [expr {[{*}$cmd $m] - $target}]
                if {($ya <= 0) == ($ym <= 0)} { set a $m; set ya $ym } else { set b $m }
            }
            return [expr {sqrt($a*$b)}]
        }
        set fp $f; set yp $y
    }
    return ""
}

# bisection on a monotonic scalar function of a linear variable
proc pll::bisect {cmd target lo hi {iter 80}} {
    set ylo [expr {[{*}$cmd $lo] - $target}]
    set yhi [expr {[{*}$cmd $hi] - $target}]
    if {$ylo*$yhi > 0} { error "pll::bisect: target $target not bracketed in \[$lo,$hi\]" }
    for {set k 0} {$k < $iter} {incr k} {
        set m [expr {0.5*($lo+$hi)}]
        set ym [expr {[{*}$cmd $m] - $target}]
        if {($ylo <= 0) == ($ym <= 0)} { set lo $m; set ylo $ym } else { set hi $m }
    }
    expr {0.5*($lo+$hi)}
}

# ---------------------------------------------------------------- generic loop figures
# G is given as a command prefix returning complex G(j 2 pi f).
proc pll::_absH {G f}  { set g [{*}$G $f]; c::abs [c::div $g [c::add {1.0 0.0} $g]] }
proc pll::_absS {G f}  { set g [{*}$G $f]; c::abs [c::inv [c::add {1.0 0.0} $g]] }
proc pll::_absG {G f}  { c::abs [{*}$G $f] }

# loop_eval G phaseG : numeric f_bw, f_ugb, f_nvco, pm, plus the peaking of |H|.
# phaseG (command prefix, radians, unwrapped) is needed because the ZOH delay
# makes the phase run past -180 deg; atan2 alone would wrap.
proc pll::loop_eval {G phaseG {what {f_bw f_ugb f_nvco pm peaking_db}}} {
    set r1 [expr {1.0/sqrt(2.0)}]
    set d [dict create]
    if {"f_bw" in $what} { dict set d f_bw [crossing [list pll::_absH $G] $r1 down] }
    if {"f_ugb" in $what || "pm" in $what} {
        set fugb [crossing [list pll::_absG $G] 1.0 down]
        dict set d f_ugb $fugb
        dict set d pm [expr {$fugb eq "" ? "" : 180.0 + [deg [{*}$phaseG $fugb]]}]
    }
    if {"f_nvco" in $what} { dict set d f_nvco [crossing [list pll::_absS $G] $r1 up] }
    if {"peaking_db" in $what} {
        # peaking of |H| (closed loop) on a log grid, 1 kHz .. 10 MHz x 10
        set pk 0.0
        for {set i 0} {$i <= 300} {incr i} {
            set f [expr {1e3*pow(10.0, $i*6.0/300)}]
            set h [_absH $G $f]
            if {$h > $pk} { set pk $h }
        }
        dict set d peaking_db [expr {20*log10($pk)}]
    }
    return $d
}

# ---------------------------------------------------------------- extra loop terms
# x = dict {vco_pole fp vco_frac a td t} (any key may be missing, {} = none): the VCO's
# control path and the detector's sampling delay, multiplied into any loop gain G:
#   Vcont -> frequency:  KVCO [(1-a) + a/(1 + j f/fp)]   (a fraction a of KVCO behind a real pole fp)
#   delay:               exp(-j 2 pi f td)               (CP/PFD: td = T/2, the proportional path's
#                                                          kick reaches the next sample, calc/README.md)
proc pll::_xget {x key {def 0.0}} { expr {[dict exists $x $key] ? [dict get $x $key] : $def} }
proc pll::vco_factor {x f} {
    set fp [_xget $x vco_pole]; set a [_xget $x vco_frac]
    if {$fp <= 0 || $a == 0} { return {1.0 0.0} }
    c::add [c::mk [expr {1.0-$a}]] [c::scale [c::inv [c::mk 1.0 [expr {$f/$fp}]]] $a]
}
proc pll::_Gx {x G f} {
    variable pi
    set g [c::mul [{*}$G $f] [vco_factor $x $f]]
    set td [_xget $x td]
    if {$td > 0} { set g [c::mul $g [c::expj [expr {-2*$pi*$f*$td}]]] }
    return $g
}
# unwrapped phase: the factor's own phase lies in (-90, 0] deg, the delay's is exact
proc pll::_Px {x P f} {
    variable pi
    expr {[{*}$P $f] + [c::arg [vco_factor $x $f]] - 2*$pi*$f*[_xget $x td]}
}

# Exact impulse-sampled loop gain of a PFD/CP loop (cross-check of the T/2 delay model):
#   L(f) = sum_k G(f + k fREF),  k = -K..K
# G: the continuous loop gain WITHOUT the delay; it must fall as 1/f^2 or faster (C2 > 0), so the
# sum converges and the tail beyond K (relative ~ 2 (f/fREF)^2/K) is negligible at the crossover.
# Returns {f_c pm}: |L| = 1 by bisection in log f over lo..hi (|L| falls monotonically there), PM = 180 + arg L.
proc pll::impulse_L {G fref f {K 50}} {
    set s {0.0 0.0}
    for {set k -$K} {$k <= $K} {incr k} { set s [c::add $s [{*}$G [expr {$f + $k*$fref}]]] }
    return $s
}
proc pll::impulse_pm {G fref {lo 1e4} {hi ""} {K 50}} {
    if {$hi eq ""} { set hi [expr {0.49*$fref}] }
    if {[c::abs [impulse_L $G $fref $lo $K]] < 1.0 || [c::abs [impulse_L $G $fref $hi $K]] > 1.0} { return {"" ""} }
    for {set i 0} {$i < 40} {incr i} {
        set m [expr {sqrt($lo*$hi)}]
        if {[c::abs [impulse_L $G $fref $m $K]] > 1.0} { set lo $m } else { set hi $m }
    }
    set f [expr {sqrt($lo*$hi)}]
    list $f [expr {180.0 + [deg [c::arg [impulse_L $G $fref $f $K]]]}]
}

# ---------------------------------------------------------------- (1) type-I XOR + RC
# G(s) = KPD*KVCO/(N s (1+s/w0)), thesis eq. 2.1 (docs/refs/000_60f8d9d665645b71.txt:197-242)
proc pll::_G1 {k n w0 f} {
    variable pi
    set w [expr {2*$pi*$f}]
    c::div [c::mk [expr {$k/$n}]] [c::mul [c::mk 0 $w] [c::mk 1.0 [expr {$w/$w0}]]]
}
proc pll::_P1 {k n w0 f} { variable pi; set w [expr {2*$pi*$f}]; expr {-$pi/2 - atan($w/$w0)} }
proc pll::type1 {kpd kvco n w0} {
    variable pi
    set k [expr {$kpd*2*$pi*$kvco}]          ;# rad/s per rad
    set wn [expr {sqrt($k*$w0/$n)}]
    set zeta [expr {0.5*sqrt($n*$w0/$k)}]
    set d [loop_eval [list pll::_G1 $k $n $w0] [list pll::_P1 $k $n $w0]]
    dict set d wn $wn
    dict set d fn [expr {$wn/(2*$pi)}]
    dict set d zeta $zeta
    # analytic second-order -3 dB as a cross-check of the numerical value
    set a [expr {1-2*$zeta*$zeta}]
    dict set d f_bw_formula [expr {$wn*sqrt($a+sqrt($a*$a+1))/(2*$pi)}]
    return $d
}

# ---------------------------------------------------------------- (2) type-II CP
# Z(s) of R1-C1 in parallel with C2; G = ICP/(2 pi) * Z * KVCO/(N s)
proc pll::_Zf {r1 c1 c2 w} {
    set s [c::mk 0 $w]
    set zb [c::add [c::mk $r1] [c::inv [c::scale $s $c1]]]      ;# R1 + 1/sC1
    if {$c2 <= 0} { return $zb }
    set yc2 [c::scale $s $c2]
    c::inv [c::add [c::inv $zb] $yc2]
}
proc pll::_G2 {icp kv n r1 c1 c2 f} {
    variable pi
    set w [expr {2*$pi*$f}]
    set z [_Zf $r1 $c1 $c2 $w]
    c::div [c::scale $z [expr {$icp/(2*$pi)*$kv/$n}]] [c::mk 0 $w]
}
proc pll::_P2 {icp kv n r1 c1 c2 f} {
    variable pi
    set w [expr {2*$pi*$f}]
    set p [expr {-$pi + atan($w*$r1*$c1)}]
    if {$c2 > 0} { set p [expr {$p - atan($w*$r1*$c1*$c2/($c1+$c2))}] }
    return $p
}
# x: optional extra loop terms (VCO control-path pole, sampling delay; see pll::_Gx)
proc pll::type2 {icp kvco n r1 c1 {c2 0.0} {x {}}} {
    variable pi
    set kv [expr {2*$pi*$kvco}]
    set wn [expr {sqrt($icp*$kv/(2*$pi*$n*$c1))}]
    set zeta [expr {$r1/2.0*sqrt($icp*$kv*$c1/(2*$pi*$n))}]
    set G [list pll::_G2 $icp $kv $n $r1 $c1 $c2]; set P [list pll::_P2 $icp $kv $n $r1 $c1 $c2]
    if {[llength $x]} { set G [list pll::_Gx $x $G]; set P [list pll::_Px $x $P] }
    set d [loop_eval $G $P]
    dict set d wn $wn
    dict set d fn [expr {$wn/(2*$pi)}]
    dict set d zeta $zeta
    dict set d f_zero [expr {1.0/(2*$pi*$r1*$c1)}]
    if {$c2 > 0} { dict set d f_p3 [expr {($c1+$c2)/(2*$pi*$r1*$c1*$c2)}] }
    return $d
}

# 2.5 / 2.1 / 1.55 x wn at zeta = 1 (docs/refs/000_60f8d9d665645b71.txt:397-403):
#   2 pi f_BW ~ 2.5 wn, 2 pi f_UGB ~ 2.1 wn, 2 pi f_n,VCO ~ 1.55 wn.
# Exact values at zeta = 1 are returned too:
#   f_BW: sqrt(3+sqrt10) = 2.482, f_UGB: sqrt(2+sqrt5) = 2.058, f_nVCO: 1/sqrt(sqrt2-1) = 1.554
proc pll::rel25 {wn} {
    variable pi
    set t [expr {2*$pi}]
    dict create f_bw [expr {2.5*$wn/$t}] f_ugb [expr {2.1*$wn/$t}] f_nvco [expr {1.55*$wn/$t}] \
        f_bw_exact   [expr {sqrt(3+sqrt(10.0))*$wn/$t}] \
        f_ugb_exact  [expr {sqrt(2+sqrt(5.0))*$wn/$t}] \
        f_nvco_exact [expr {$wn/sqrt(sqrt(2.0)-1)/$t}]
}

# ---------------------------------------------------------------- (3) MSSF
# eq. 3.2 (docs/refs/000_60f8d9d665645b71.txt:630-643):
#   H = 1/(1 + C2/(C1 fCK) jw) * exp(-j pi f T) * sinc(f T)
proc pll::_Hmssf {c1 c2 fref f} {
    variable pi
    set T [expr {1.0/$fref}]
    set w [expr {2*$pi*$f}]
    set pole [c::inv [c::mk 1.0 [expr {$c2/($c1*$fref)*$w}]]]
    c::mul $pole [c::scale [c::expj [expr {-$pi*$f*$T}]] [sinc [expr {$f*$T}]]]
}
proc pll::_Pmssf {c1 c2 fref f} {
    # unwrapped phase; sinc sign flips add -pi each lobe
    variable pi
    set x [expr {$f/$fref}]
    set p [expr {-atan(2*$pi*$f*$c2/($c1*$fref)) - $pi*$x}]
    if {$x > 1} { set p [expr {$p - $pi*floor($x)}] }
    return $p
}
proc pll::_absMssf {c1 c2 fref f} { c::abs [_Hmssf $c1 $c2 $fref $f] }
proc pll::mssf {c1 c2 fref f} {
    set h [_Hmssf $c1 $c2 $fref $f]
    set f3 [crossing [list pll::_absMssf $c1 $c2 $fref] [expr {1/sqrt(2.0)}] down 1e3 $fref]
    dict create re [lindex $h 0] im [lindex $h 1] h $h mag [c::abs $h] mag_db [c::db $h] \
        phase_deg [deg [_Pmssf $c1 $c2 $fref $f]] f3db $f3 \
        phase_at_f3db_deg [deg [_Pmssf $c1 $c2 $fref $f3]]
}

# Loop transmission of a sampled XOR loop (thesis eq. before 3.6, :835-859):
#   G = KPD KVCO/(N jw) * Hfilt,  Hfilt = eq. 3.2, optionally times the
#   retention pole of the tracking capacitor (tau = Ron*C1 not << T, see README):
#   a = exp(-T/(2 tau)), tau_eq = T a/(1-a)  -> 1/(1+jw tau_eq)
proc pll::_tau_eq {tau fref} {
    if {$tau <= 0} { return 0.0 }
    set T [expr {1.0/$fref}]
    set a [expr {exp(-$T/(2.0*$tau))}]
    expr {$T*$a/(1.0-$a)}
}
proc pll::_Gs {k n c1 c2 fref teq f} {
    variable pi
    set w [expr {2*$pi*$f}]
    set h [_Hmssf $c1 $c2 $fref $f]
    if {$teq > 0} { set h [c::div $h [c::mk 1.0 [expr {$w*$teq}]]] }
    c::div [c::scale $h [expr {$k/$n}]] [c::mk 0 $w]
}
proc pll::_Ps {k n c1 c2 fref teq f} {
    variable pi
    set p [expr {-$pi/2 + [_Pmssf $c1 $c2 $fref $f]}]
    if {$teq > 0} { set p [expr {$p - atan(2*$pi*$f*$teq)}] }
    return $p
}
# sampled_loop kpd kvco n c1 c2 fref ?tau? : numeric figures for loop A (c2>0)
# or loop B (c2 = 0: no charge-sharing pole, single hold capacitor).
# x: optional extra loop terms (VCO control-path pole; see pll::_Gx). The sampling delay of the
# XOR + sampling filter is already in eq. 3.2.
proc pll::sampled_loop {kpd kvco n c1 c2 fref {tau 0.0} {what {f_bw f_ugb f_nvco pm peaking_db}} {x {}}} {
    variable pi
    set k [expr {$kpd*2*$pi*$kvco}]
    set teq [_tau_eq $tau $fref]
    set G [list pll::_Gs $k $n $c1 $c2 $fref $teq]; set P [list pll::_Ps $k $n $c1 $c2 $fref $teq]
    if {[llength $x]} { set G [list pll::_Gx $x $G]; set P [list pll::_Px $x $P] }
    set d [loop_eval $G $P $what]
    dict set d tau_eq $teq
    # eq. 3.6 (docs/refs/000_60f8d9d665645b71.txt:877-901)
    set fugb36 [expr {$kpd*$kvco/$n}]
    dict set d f_ugb_eq36 $fugb36
    dict set d pm_eq36 [expr {90.0 - 180.0*$fugb36/$fref}]
    dict set d alpha [expr {2*$pi*$fugb36/$fref}]
    return $d
}
proc pll::mssf_loop {kpd kvco n c1 c2 fref {tau 0.0}} {
    set d [sampled_loop $kpd $kvco $n $c1 $c2 $fref $tau]
    dict merge $d [mssf_closed_form [dict get $d alpha] $fref]
}
# closed forms of section 3.1.5 (docs/refs/000_60f8d9d665645b71.txt:969-1013),
# alpha = K T/N = 2 pi f_UGB / f_REF
proc pll::mssf_closed_form {alpha fref} {
    variable pi
    set a $alpha
    set bw [expr {2*sqrt(3.0)*$fref*sqrt(($a-1+sqrt(($a-1)**2+$a**3/6.0))/$a)/(2*$pi)}]
    set disc [expr {($a+1)**2-$a**3/6.0}]
    set nv [expr {$disc >= 0 ? 2*sqrt(3.0)*$fref*sqrt(($a+1-sqrt($disc))/$a)/(2*$pi) : ""}]
    dict create f_bw_cf $bw f_nvco_cf $nv
}
# "ideal" MSSF loop of section 3.1.5: G = K/(N jw) exp(-j pi f T) (no sinc, no pole)
proc pll::_Gd {k n fref f} {
    variable pi
    set w [expr {2*$pi*$f}]
    c::div [c::scale [c::expj [expr {-$pi*$f/$fref}]] [expr {$k/$n}]] [c::mk 0 $w]
}
proc pll::_Pd {k n fref f} { variable pi; expr {-$pi/2-$pi*$f/$fref} }
proc pll::delay_loop {alpha fref} {
    variable pi
    # K/N = alpha fREF
    set kn [expr {$alpha*$fref}]
    loop_eval [list pll::_Gd $kn 1.0 $fref] [list pll::_Pd $kn 1.0 $fref]
}

# eqs. 3.3-3.5 (docs/refs/000_60f8d9d665645b71.txt:733-804): XOR + S1/C1 gain vs Vcont
proc pll::kpd_mssf {vdd tau tref v1} {
    variable pi
    set e [expr {1-exp(-$tref/(2.0*$tau))}]
    set arg [expr {1-$v1/$vdd*$e}]
    if {$arg <= 0} { error "pll::kpd_mssf: V1 out of range" }
    set dphi [expr {-2*$pi*$tau/$tref*log($arg)}]                        ;# eq. 3.4
    set kpd [expr {$vdd/$e*$tref/(2*$pi*$tau)*exp(-$dphi*$tref/(2*$pi*$tau))}] ;# eq. 3.5
    set v1chk [expr {$vdd*(1-exp(-$dphi*$tref/(2*$pi*$tau)))/$e}]       ;# eq. 3.3
    dict create dphi $dphi dphi_deg [deg $dphi] kpd $kpd v1_eq33 $v1chk
}

# dphi_window: eq. 3.3 solved for dphi (as eq. 3.4) when S1's tracking window is not exactly the
# half period ending on the divider edge: S1 is on for win, the XOR is high for the last
# dphi T/2pi of it except that S1 stays on for tail after the XOR falls (tail > 0 discharges C1
# again). Periodic steady state VA = V1 at the end of each window:
#   V1 = VDD (1 - exp(-dt/tau)) exp(-tail/tau) / (1 - exp(-win/tau)),  dt = dphi T/(2 pi)
# win = T/2, tail = 0 gives eq. 3.3/3.4 (docs/refs/000_60f8d9d665645b71.txt:749-792).
proc pll::dphi_window {vdd tau tref v1 win tail} {
    set arg [expr {1 - $v1/$vdd*(1-exp(-$win/$tau))*exp($tail/$tau)}]
    if {$arg <= 0} { error "pll::dphi_window: V1 out of range" }
    set dt [expr {-$tau*log($arg)}]
    expr {360.0*$dt/$tref}
}
# tau_from_dphi: the tau1 = R1 C1 for which eq. 3.4 gives a measured static phase error dphi_deg
# at V1 (eq. 3.4 rises monotonically with tau toward pi V1/VDD); "" when no tau reproduces it.
# Used by the loop benches to state the effective tau a measured point implies.
proc pll::tau_from_dphi {vdd tref v1 dphi_deg} {
    set lim [expr {180.0*$v1/$vdd}]
    if {$dphi_deg <= 0 || $dphi_deg >= $lim} { return "" }
    set lo 1e-13; set hi 1e-4
    for {set k 0} {$k < 200} {incr k} {
        set m [expr {sqrt($lo*$hi)}]
        if {[dict get [kpd_mssf $vdd $m $tref $v1] dphi_deg] < $dphi_deg} { set lo $m } else { set hi $m }
    }
    expr {sqrt($lo*$hi)}
}

# eq. 3.7/3.8 (docs/refs/000_60f8d9d665645b71.txt:1046-1081): 2/3 fREF < f1/N < 2 fREF
proc pll::capture {n fref} {
    set f0 [expr {$n*$fref}]
    dict create f_lo [expr {2.0/3.0*$f0}] f_hi [expr {2.0*$f0}] \
        rel_lo_pct [expr {-100.0/3.0}] rel_hi_pct 100.0
}

# ---------------------------------------------------------------- noise terms
# kT/C of the MSSF slave capacitor, re-derived (README): S2 opens once per
# T_REF and C2 then holds a sample of variance kT/C2 for about T_REF/2; the
# other half it hangs on C1 >> C2. A rectangular pulse train of duty 1/2 with
# independent amplitude of variance s2 has a one-sided low-frequency PSD
#   2 * s2 * (T/2)^2 / T = s2 T / 2 = kT/(2 C2) / fREF     [V^2/Hz]
# Referred to the output: times (N/KPD)^2. This is the one-sided S_phi in
# rad^2/Hz; L(f) = S_phi/2 is 3 dB lower. thesis: :1218-1231.
proc pll::ktc_noise {c2 fref n kpd {temp 300.0}} {
    variable kB
    set sv [expr {$kB*$temp/(2.0*$c2)/$fref}]
    set sphi [expr {$sv*$n*$n/($kpd*$kpd)}]
    dict create sv $sv s_phi $sphi s_phi_db [expr {10*log10($sphi)}] \
        l_dbc [expr {10*log10($sphi/2.0)}] \
        thesis_form_db [expr {10*log10($sv*$n*$n*$kpd*$kpd)}]
}
# Loop B: the single hold capacitor C carries its kT/C sample for the whole
# hold half AND its tracking half (where R_on*C noise, also kT/C, is present):
# full-duty ZOH, one-sided PSD 2 s2 T = 2 kT/(C fREF): 6 dB above the MSSF
# expression for the same capacitance.
proc pll::ktc_noise_single {c fref n kpd {temp 300.0}} {
    variable kB
    set sv [expr {2.0*$kB*$temp/$c/$fref}]
    set sphi [expr {$sv*$n*$n/($kpd*$kpd)}]
    dict create sv $sv s_phi $sphi s_phi_db [expr {10*log10($sphi)}] l_dbc [expr {10*log10($sphi/2.0)}]
}
# Charge-pump current noise, referred to output phase (in-band, one-sided):
# each source (UP and DN mirror) has 4kT gamma gm with gm = 2 Icp/Vov, on for a
# fraction d = t_on/T of the period (reset pulse of the PFD when locked).
#   S_phi = 2 * 4kT gamma gm d * (2 pi/Icp)^2 * N^2
proc pll::cp_noise {icp vov ton fref n {gamma 1.0} {temp 300.0}} {
    variable kB; variable pi
    set gm [expr {2.0*$icp/$vov}]
    set d [expr {$ton*$fref}]
    set si [expr {2*4*$kB*$temp*$gamma*$gm*$d}]
    set sphi [expr {$si*(2*$pi/$icp)**2*$n*$n}]
    dict create si $si s_phi $sphi s_phi_db [expr {10*log10($sphi)}] l_dbc [expr {10*log10($sphi/2.0)}]
}
# R1 thermal noise -> output phase, one-sided rad^2/Hz at offset f:
#   v_R (4kTR1) in series with R1; Vcont = v_R * ZC2/(ZC2+R1+ZC1);
#   phi_out = Vcont * KVCO(rad/s/V)/(jw) / (1+G)
proc pll::r1_noise {icp kvco n r1 c1 c2 f {temp 300.0}} { r1_noise_x {} $icp $kvco $n $r1 $c1 $c2 $f $temp }
# the same with the extra loop terms x (pll::_Gx): in 1+G and on the Vcont -> frequency path
proc pll::r1_noise_x {x icp kvco n r1 c1 c2 f {temp 300.0}} {
    variable kB; variable pi
    set w [expr {2*$pi*$f}]
    set kv [expr {2*$pi*$kvco}]
    set s [c::mk 0 $w]
    set zc1 [c::inv [c::scale $s $c1]]
    set zc2 [c::inv [c::scale $s $c2]]
    set div [c::div $zc2 [c::add [c::add $zc2 [c::mk $r1]] $zc1]]
    set g [_Gx $x [list pll::_G2 $icp $kv $n $r1 $c1 $c2] $f]
    set div [c::mul $div [vco_factor $x $f]]
    set t [c::div [c::div [c::scale $div $kv] $s] [c::add {1.0 0.0} $g]]
    set m [c::abs $t]
    expr {4*$kB*$temp*$r1*$m*$m}
}

# ---------------------------------------------------------------- lock transient
# lock_sim cfg : linear small-signal time-domain simulation of the same models
# the frequency-domain figures use, after a reference frequency step.
#   kind sampled : v_pd = KPD*phi_e -> moving average over T (= exp(-j pi f T) sinc(fT),
#                  eq. 3.1/3.2) -> retention pole tau_eq -> charge-sharing pole C2/(C1 fREF)
#   kind cp      : i = ICP*phi_e/(2 pi) into R1-C1 || C2 (continuous-time average)
# Lock = last instant at which |f_div - f_ref'|/f_ref' > ftol or |phi_e - phi_e,final| > ptol.
proc pll::lock_sim {cfg} {
    variable pi
    set fref [dict get $cfg fref]; set n [dict get $cfg n]; set kv [dict get $cfg kvco]
    set T [expr {1.0/$fref}]; set M 200; set dt [expr {$T/$M}]
    set step [dict get $cfg step]; set ftol [dict get $cfg ftol]; set ptol [dict get $cfg ptol]
    set tmax [expr {[dict exists $cfg tmax] ? [dict get $cfg tmax] : 6e-6}]
    set df [expr {$step*$fref}]
    set kind [dict get $cfg kind]
    if {$kind eq "sampled"} {
        set kpd [dict get $cfg kpd]
        set phif [expr {2*$pi*$df*$n/(2*$pi*$kpd*$kv)}]     ;# type-I static phase error
        set teq [dict get $cfg teq]
        set c1 [dict get $cfg c1]; set c2 [dict get $cfg c2]
        set tcs [expr {$c2 > 0 ? $c2/($c1*$fref) : 0.0}]
        set a1 [expr {$teq > 0 ? 1-exp(-$dt/$teq) : 1.0}]
        set a2 [expr {$tcs > 0 ? 1-exp(-$dt/$tcs) : 1.0}]
        set buf [lrepeat $M 0.0]; set sum 0.0; set bi 0
        set y1 0.0; set y2 0.0
    } else {
        set icp [dict get $cfg icp]; set r1 [dict get $cfg r1]
        set c1 [dict get $cfg c1]; set c2 [dict get $cfg c2]
        set phif 0.0
        set v1 0.0; set v2 0.0
    }
    set pe 0.0; set vc 0.0; set tlast 0.0
    set nsteps [expr {int($tmax/$dt)}]
    for {set i 0} {$i < $nsteps} {incr i} {
        set t [expr {$i*$dt}]
        if {$kind eq "sampled"} {
            set v [expr {$kpd*$pe}]
            set sum [expr {$sum + $v - [lindex $buf $bi]}]
            lset buf $bi $v; set bi [expr {($bi+1) % $M}]
            set m [expr {$sum/$M}]
            set y1 [expr {$y1 + ($m-$y1)*$a1}]
            set y2 [expr {$y2 + ($y1-$y2)*$a2}]
            set vc $y2
        } else {
            set ic [expr {$icp*$pe/(2*$pi)}]
            if {$c2 > 0} {
                set ir [expr {($v2-$v1)/$r1}]
                set v2 [expr {$v2 + ($ic-$ir)/$c2*$dt}]
                set v1 [expr {$v1 + $ir/$c1*$dt}]
                set vc $v2
            } else {
                set v1 [expr {$v1 + $ic/$c1*$dt}]
                set vc [expr {$v1 + $ic*$r1}]
            }
        }
        # phi_e = phi_ref - phi_div at the reference; ref steps by df at t = 0
        set fdiv_dev [expr {$kv*$vc/$n}]
        set pe [expr {$pe + 2*$pi*($df - $fdiv_dev)*$dt}]
        if {abs($fdiv_dev-$df) > $ftol*($fref+$df) || abs($pe-$phif) > $ptol} { set tlast $t }
    }
    dict create t_lock [expr {$tlast+$dt}] phi_final $phif settled [expr {$tlast < 0.9*$tmax}] \
        fdiv_err_end [expr {[expr {$kv*$vc/$n}]-$df}]
}
