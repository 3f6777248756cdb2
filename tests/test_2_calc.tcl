# tests/test_2_calc.tcl -- proofs of calc/pll.tcl against the thesis, and checks on
# the sizing (calc/sizing_lib.tcl). Sourced by tests/run.tcl.
# No simulation: nothing to plan (the suite's plan passes would run the whole calculator each time)
if {[info exists ::bench::planning] && $::bench::planning} { return }
set ::calc_dir [file join [file dirname [file dirname [file normalize [info script]]]] calc]
source [file join $::calc_dir pll.tcl]
set ::pi [expr {acos(-1)}]

# complex helpers: exact arithmetic identities, tolerance 1e-12 (rounding only)
test calc_complex_helpers {
    set z [pll::c::div [pll::c::mul {1 2} {3 -1}] {3 -1}]
    assert_near [lindex $z 0] 1.0 1e-12
    assert_near [lindex $z 1] 2.0 1e-12
    assert_near [pll::c::abs {3 4}] 5.0 1e-12
    assert_near [pll::c::arg {0 1}] [expr {$::pi/2}] 1e-12
}

# (a) thesis :1229-1231: C2 = 1 pF, KPD = 2.2 V/rad, N = 120, fREF = 20 MHz -> -126 dBc/Hz.
# Tolerance 1 dB: the thesis rounds to whole dB and does not state T (300 K vs 290 K = 0.15 dB).
# The value compared is the one-sided S_phi (see calc/README.md); L(f) is 3 dB lower.
test calc_a_ktc_noise {
    set d [pll::ktc_noise 1e-12 20e6 120 2.2]
    puts -nonewline "S_phi [format %.2f [dict get $d s_phi_db]] dB, L [format %.2f [dict get $d l_dbc]] dBc/Hz ... "
    assert_near [dict get $d s_phi_db] -126.0 1.0
    assert_near [expr {[dict get $d s_phi_db]-[dict get $d l_dbc]}] [expr {10*log10(2.0)}] 1e-9
    # KPD divides: the printed N^2 KPD^2 form is 20 log(2.2^2) = 13.7 dB away
    assert {abs([dict get $d thesis_form_db] + 126.0) > 10}
    # loop B single-cap variant is 6 dB above the MSSF form for the same C (rounding tolerance)
    set s [pll::ktc_noise_single 1e-12 20e6 120 2.2]
    assert_near [expr {[dict get $s s_phi_db]-[dict get $d s_phi_db]}] [expr {10*log10(4.0)}] 1e-9
}

# (b) thesis :433-438: (RC)^-1 = 2 pi 40 MHz, KVCO = 1500 MHz/V, N = 120, KPD = 1/pi -> "5.6 MHz".
# Numerical f_bw must equal the second-order formula to 0.1 % (root-finder accuracy). The
# difference from 5.6 MHz is explained (README) by omega_0 = 40e6 rad/s: 2 % tolerance = the
# thesis's two significant figures.
test calc_b_type1_example {
    set d [pll::type1 [expr {1/$::pi}] 1500e6 120 [expr {2*$::pi*40e6}]]
    puts -nonewline "wn [format %.4g [dict get $d wn]] rad/s zeta [format %.3f [dict get $d zeta]] f_bw [format %.3f [expr {[dict get $d f_bw]/1e6}]] MHz vs thesis 5.6 MHz ... "
    assert_near [dict get $d wn] 7.9267e7 1e4
    assert_near [dict get $d zeta] 1.5853 1e-3
    assert_near [dict get $d f_bw] [dict get $d f_bw_formula] [expr {1e-3*[dict get $d f_bw_formula]}]
    assert {[dict get $d f_bw] < 5.6e6} "numerical bandwidth differs from the thesis, documented"
    set alt [pll::type1 [expr {1/$::pi}] 1500e6 120 40e6]
    assert_near [dict get $alt f_bw] 5.6e6 [expr {0.02*5.6e6}]
}

# (c) thesis :651-656: C1 = 16 pF, C2 = 1 pF, fREF = 20 MHz: 3 dB at 7.4 MHz, phase -75 deg there.
# Phase at 7.4 MHz: 1 deg (the thesis quotes whole degrees). Eq. 3.2's own -3 dB point: 20 %
# of 7.4 MHz, because the thesis reads 7.4 MHz off a simulated plot (eq. 3.2 gives 8.69 MHz).
test calc_c_mssf_response {
    set d [pll::mssf 16e-12 1e-12 20e6 7.4e6]
    puts -nonewline "phase@7.4MHz [format %.2f [dict get $d phase_deg]] deg, |H| [format %.2f [dict get $d mag_db]] dB, f3dB [format %.3f [expr {[dict get $d f3db]/1e6}]] MHz ... "
    assert_near [dict get $d phase_deg] -75.0 1.0
    assert_near [dict get $d f3db] 7.4e6 [expr {0.2*7.4e6}]
    # notch at fREF
    assert {[dict get [pll::mssf 16e-12 1e-12 20e6 20e6] mag] < 1e-9}
}

# (d) thesis :903-907: f_UGB = fREF/4 -> PM ~ 45 deg. eq. 3.6 exactly (1e-9); numerical with the
# sinc and the C2/C1 pole (C1 = 16 C2): within 3 deg (the pole costs ~2 deg at 5 MHz).
test calc_d_pm_at_quarter_fref {
    set kvco [expr {20e6/4*120/2.2}]
    set d [pll::mssf_loop 2.2 $kvco 120 16e-12 1e-12 20e6]
    puts -nonewline "pm_eq36 [format %.2f [dict get $d pm_eq36]] numerical [format %.2f [dict get $d pm]] deg at f_ugb [format %.3f [expr {[dict get $d f_ugb]/1e6}]] MHz ... "
    assert_near [dict get $d pm_eq36] 45.0 1e-9
    assert_near [dict get $d pm] 45.0 3.0
    # the delay-only loop of eq. 3.6 solved numerically gives 45 deg to root-finder accuracy
    assert_near [dict get [pll::delay_loop [expr {$::pi/2}] 20e6] pm] 45.0 0.01
}

# (e) thesis :987 and :1013: 0.55..0.71 fREF and 0.16..0.26 fREF for pi/2 < alpha < pi.
# Closed forms vs thesis: 0.006 fREF (thesis rounds to 2 digits). Numerical (same loop
# K/(N j w) e^{-j pi f T}): f_nvco within 1 %; f_bw within 10 % at alpha = pi/2 and 20 % at
# alpha = pi (closed form truncates sin to x - x^3/6; PM = 0 there).
test calc_e_mssf_ranges {
    set fr 20e6
    foreach {alpha bw nv tolbw} [list [expr {$::pi/2}] 0.55 0.16 0.10 $::pi 0.71 0.26 0.20] {
        set cf [pll::mssf_closed_form $alpha $fr]
        set nu [pll::delay_loop $alpha $fr]
        puts -nonewline "\n      alpha [format %.3f $alpha]: f_bw cf [format %.3f [expr {[dict get $cf f_bw_cf]/$fr}]] num [format %.3f [expr {[dict get $nu f_bw]/$fr}]] fREF; f_nvco cf [format %.3f [expr {[dict get $cf f_nvco_cf]/$fr}]] num [format %.3f [expr {[dict get $nu f_nvco]/$fr}]] fREF"
        assert_near [expr {[dict get $cf f_bw_cf]/$fr}] $bw 0.006
        assert_near [expr {[dict get $cf f_nvco_cf]/$fr}] $nv 0.006
        assert_near [dict get $nu f_nvco] [dict get $cf f_nvco_cf] [expr {0.01*[dict get $cf f_nvco_cf]}]
        assert_near [dict get $nu f_bw] [dict get $cf f_bw_cf] [expr {$tolbw*[dict get $cf f_bw_cf]}]
    }
    puts -nonewline "\n      "
}

# rel25 vs numerical type2 at zeta = 1 (no C2). The thesis rounds 2.48/2.06/1.55 to 2.5/2.1/1.55:
# 2.5 % tolerance on the rounded relations; the exact values to 0.1 % (root finder).
test calc_rel25_vs_type2 {
    set icp 50e-6; set kv 500e6; set n 48; set c1 10e-12
    set wn [expr {sqrt($icp*2*$::pi*$kv/(2*$::pi*$n*$c1))}]
    set r1 [expr {2/($wn*$c1)}]
    set d [pll::type2 $icp $kv $n $r1 $c1]
    set r [pll::rel25 $wn]
    assert_near [dict get $d zeta] 1.0 1e-9
    foreach k {f_bw f_ugb f_nvco} {
        assert_near [dict get $d $k] [dict get $r $k] [expr {0.025*[dict get $r $k]}] $k
        assert_near [dict get $d $k] [dict get $r ${k}_exact] [expr {0.001*[dict get $r $k]}] $k
    }
}

# eqs. 3.3-3.5: thesis tau = 1.8 ns, T = 50 ns, VDD = 1 V. eq. 3.3 must invert eq. 3.4 (1e-12);
# KPD at V1 = VDD/2 is the thesis's 2.2 V/rad (:1229-1231) to 0.05 V/rad; the 0.1..0.9 VDD
# variation is "approximately 9" (:812-814): 10 %.
test calc_kpd_mssf {
    set d [pll::kpd_mssf 1.0 1.8e-9 50e-9 0.5]
    assert_near [dict get $d v1_eq33] 0.5 1e-12
    assert_near [dict get $d kpd] 2.2 0.05
    set r [expr {[dict get [pll::kpd_mssf 1.0 1.8e-9 50e-9 0.1] kpd]/[dict get [pll::kpd_mssf 1.0 1.8e-9 50e-9 0.9] kpd]}]
    assert_near $r 9.0 0.9
    set c [pll::capture 48 20e6]
    assert_near [dict get $c f_lo] 640e6 1.0
    assert_near [dict get $c f_hi] 1920e6 1.0
}

# Sizing: the dict is produced for A, B, C and each rival's nominal bandwidth >= 2 MHz and
# nominal PM > 40 deg. These are checks on the design and may legitimately fail.
test calc_sizing_dict {
    source [file join $::calc_dir sizing_lib.tcl]
    set ::sizing_all [sizing::all]
    foreach r {A B C} {
        assert {[dict exists $::sizing_all $r area_mm2]} "$r area"
        assert {[dict get $::sizing_all $r area_mm2] > 0} "$r area"
    }
}
foreach r {A B C} {
    test calc_sizing_bw_pm_$r [string map [list @R@ $r] {
        set d [dict get $::sizing_all @R@]
        puts -nonewline "f_bw [format %.2f [expr {[dict get $d f_bw]/1e6}]] MHz PM [format %.1f [dict get $d pm]] deg ... "
        assert {[dict get $d f_bw] >= 2e6} "@R@ bandwidth"
        assert {[dict get $d pm] > 40} "@R@ phase margin"
    }]
}

# reports/sizing.md is generated: the committed copy must equal a fresh regeneration
test calc_sizing_report_is_generated {
    set calcroot [file normalize [file join [file dirname [info script]] ..]]
    file mkdir $calcroot/build/tests
    exec tclsh $calcroot/calc/sizing.tcl $calcroot/build/tests/sizing.md
    set a [open $calcroot/build/tests/sizing.md]; set ta [read $a]; close $a
    set b [open $calcroot/reports/sizing.md]; set tb [read $b]; close $b
    assert {$ta eq $tb} "reports/sizing.md is stale: run make calc"
}
set ::root [file normalize [file join [file dirname [info script]] ..]]
source [file join $::root tcl bench.tcl]
source [file join $::root tcl speccheck.tcl]
test "calc: the hand-estimated area of each rival recorded as the spec check's 'area <loop> est' rows (calc/record_area.tcl)" {
    exec tclsh [file join $::root calc record_area.tcl]
    set v [speccheck::verdicts [bench::rowsfile calc]]
    foreach l {loop_a loop_b loop_c} { assert {[string is double -strict [lindex [dict get $v $l est area] 1]]} "$l: [dict get $v $l est area]" }
}
