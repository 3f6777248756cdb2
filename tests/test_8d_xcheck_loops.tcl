# Locked-loop cross-checks (issue 21 item 2): each figure of the locked loop against the same quantity
# found another way, on loop_c at tt (the one loop and corner that lock in CI: loops A and B lock at no
# CI corner). The figures come from the CI run (loops::main ci: cached after tests/test_4_loops.tcl);
# REPORTED is each figure as build/results/loops_ci.rows.tsv records it (what reports/spec-check.md
# prints). One extra run: loop_c at tt, noise off, started locked, the reference phase-modulated by two
# tones (bandwidth). tcl/xcheck.tcl writes one line per check for the report.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl bench.tcl]
source [file join $root tcl xcheck.tcl]
source [file join $root benches loops bench.tcl]

namespace eval xl {
    variable loop loop_c
    variable corner tt_27_1.80
}
# a figure as the CI run recorded it: the value field of row/dut/corner in build/results/loops_ci.rows.tsv
proc xl::reported {row} {
    variable loop; variable corner
    set f [bench::rowsfile loops_ci]
    if {![file exists $f]} { error "no $f: the loops' CI run has not recorded its rows" }
    set v ""
    foreach line [split [bench::_slurp $f] \n] {
        lassign [split $line \t] r d c val
        if {$r eq $row && $d eq $loop && $c eq $corner} { set v $val }
    }
    if {![string is double -strict $v]} { error "$row of $loop at $corner has no recorded value in [bench::rel $f]" }
    return $v
}
# a key the CI run's analysis printed (build/loops/loops_ci/.../tb_loop.meas, via loops::main's summary)
proc xl::val {key} {
    variable loop; variable corner
    set v [dict get $::xl::sum $loop $corner values]
    if {![dict exists $v $key]} { error "the CI run of $loop at $corner printed no $key ([dict get $::xl::sum $loop $corner cause])" }
    return [dict get $v $key]
}
proc xl::db {x} { expr {20.0*log10($x)} }
# a key of the quiet run (noise off, from the locked point: loops::quiet_job): spur and bandwidth
proc xl::sval {key} {
    variable loop; variable corner
    set s [dict get $::xl::sum $loop $corner]
    if {![dict exists $s quiet]} { error "no quiet run of $loop at $corner in the CI summary" }
    set v [dict get $s quiet values]
    if {![dict exists $v $key]} { error "the quiet run of $loop at $corner printed no $key ([dict get $s quiet cause])" }
    return [dict get $v $key]
}

test "xcheck loops: the CI run of loop_c at tt (cached) is locked and carries the cross-check keys" {
    set ::xl::sum [loops::main ci]
    set s [dict get $::xl::sum $xl::loop $xl::corner]
    assert {[dict get $s status] eq "PASS"} "loop_c at tt: [dict get $s cause]"
    foreach k {iblk_xvco lock_f_us lock_env_us tie960_ps} { xl::val $k }
    foreach k {sb_lo_1 sb_hi_1 vrip_1 hstep_db_1 step_end bw_mhz} { xl::sval $k }
}
# slope of a tuning curve {{vcont f} ..} on the segment holding vc (Hz/V)
proc xl::slope {curve vc} {
    for {set i 0} {$i < [llength $curve]-1} {incr i} {
        lassign [lindex $curve $i] v0 f0; lassign [lindex $curve $i+1] v1 f1
        if {$vc >= $v0 && $vc <= $v1} { return [expr {($f1-$f0)/($v1-$v0)}] }
    }
    error "Vcont $vc outside the tuning curve $curve"
}

# 1. Spur. The reported spur is the largest sideband at k fREF (k = 1..5, both sides) of the coherent FFT of
# v(out) over the quiet run's locked record (loops::quiet_job: the noisy record's bins held the ring's noise,
# -41 dBc beside the lines at tt). Narrow-band FM: a Vcont ripple of amplitude Vk at k fREF makes sidebands
# K Vk / (2 k fREF) with K the VCO's gain at that frequency. K at DC is the lock band's tuning-curve slope
# at the locked Vcont; the fine path (Vcont -> MVC -> pb, and the decoupled nb leg) has poles in the
# 10 MHz range, so K at k fREF is measured (tb_fm: Vcont tones of 1 mV at 2 MHz and k fREF, the gain
# read from the VCO's edge times) and the prediction uses the tuning slope times the measured roll-off.
test "xcheck loops: spur - the FFT's reference spur against narrow-band FM from the measured Vcont ripple (loop_c, tt)" {
    # (the extra deck first: in the suite's plan pass it is planned beside the loops' CI decks)
    set c $xl::corner
    set fm [bench::values [loops::fm_job $c loops_xcheck]]
    set rep [xl::reported spur]
    lassign [loops::band_for $c] band
    set vcl [xl::sval vcont_lock]
    set kdc [xl::slope [loops::band_curve $c $band] $vcl]
    # the method's premise: at 2 MHz (below the bias poles) the edge-read gain is the tuning curve's slope
    set k0 [dict get $fm fm_k_1]
    puts -nonewline "(fine-path gain at [format %.0f [expr {$loops::fm_low/1e6}]] MHz [format %.1f [expr {$k0/1e6}]] MHz/V, tuning slope at [format %.3f $vcl] V [format %.1f [expr {$kdc/1e6}]] MHz/V) "
    assert {abs($k0/$kdc - 1) < 0.05} "the FM gain read at $loops::fm_low Hz ([expr {$k0/1e6}] MHz/V) is not the tuning slope ([expr {$kdc/1e6}] MHz/V): the method reads the wrong gain"
    set f1 $loops::f1
    set pred {}; set fft {}; set tab ""
    foreach k {1 2 3 4 5} {
        set vk [xl::sval vrip_$k]
        set att [expr {[dict get $fm fm_k_[expr {$k+1}]]/$k0}]
        set pdc [xl::db [expr {$kdc*$vk/(2.0*$k*$f1)}]]
        set p [expr {$pdc + [xl::db $att]}]
        lappend pred [list $k $p]
        foreach sd {lo hi} { lappend fft [list $k $sd [xl::sval sb_${sd}_$k] [xl::sval sbnear_${sd}_$k]] }
        append tab [format "k=%d: Vk %.3f mV, gain %.1f dB, FM %.1f dBc (DC slope %.1f); FFT lo %.1f hi %.1f (own bin %.1f/%.1f, beside %.1f/%.1f); " $k [expr {$vk*1e3}] [xl::db $att] $p $pdc \
                        [xl::sval sb_lo_$k] [xl::sval sb_hi_$k] [xl::sval sb_lo_$k] [xl::sval sb_hi_$k] [xl::sval sbnear_lo_$k] [xl::sval sbnear_hi_$k]]
    }
    puts -nonewline "($tab) "
    # the reported figure is the max over k and sides: against the largest predicted line
    set pmax [lindex [lsort -real -decreasing -index 1 $pred] 0]
    set fmax [lindex [lsort -real -decreasing -index 2 $fft] 0]
    set fmin [lindex [lsort -real -increasing -index 2 $fft] 0]
    assert {abs([lindex $fmax 2] - $rep) < 0.01} "the recorded spur $rep dBc is not the largest sideband of the run ([lindex $fmax 2])"
    lassign $pmax kp pv
    lassign $fmax kf sf vf
    set pdc1 [xl::db [expr {$kdc*[xl::sval vrip_$kp]/(2.0*$kp*$f1)}]]
    # min for max, and the other sideband of the reported line where the tolerance can tell them apart
    set other [xl::sval sb_[expr {$sf eq "lo" ? "hi" : "lo"}]_$kf]
    set alts [list "min for max (k=[lindex $fmin 0] [lindex $fmin 1])" [lindex $fmin 2]]
    set note [format "FM with the DC slope alone (no pole) %.1f dBc; the k=%d line's own bins %.1f/%.1f dBc (lo/hi), the bins 2-3 away %.1f/%.1f dBc (noise off)" \
                  $pdc1 $kf [xl::sval sb_lo_$kf] [xl::sval sb_hi_$kf] [xl::sval sbnear_lo_$kf] [xl::sval sbnear_hi_$kf]]
    if {abs($other - $pv) > 3.0} { lappend alts "the other sideband (k=$kf)" $other } else { append note [format "; the other sideband %.1f dBc lies within the tolerance of the prediction: not told apart" $other] }
    set r [xcheck::check loop_c_spur "spur (loop_c, tt; FFT line k=$kf $sf)" $rep $pv db 3.0 -unit dBc \
               -method "narrow-band FM 20log(K Vk/(2k fREF)), k=$kp: Vk from the FFT of v(vcont) over the record, K the tuning slope [format %.0f [expr {$kdc/1e6}]] MHz/V x the fine path's measured gain at k fREF (tb_fm)" \
               -alts $alts -note $note]
    xcheck::assert_ok $r
}

# 2. Jitter. The row's figure is the TIE rms against the least-squares ideal clock over the locked record
# (benches/jitter/jitter.py tie_ps); on a locked loop the same record against an exact 960 MHz clock
# (tie960_ps) must agree, and so must the rms integrated from the phase-noise estimate of the record.
# loop_c's CI screen at tt has no value (mean output not within 0.1 MHz of 960 over the 0.4 us record):
# REPORTED is the figure the row would carry, tie_ps of the same run. A frequency offset df over the
# record ramps tie960: tie960^2 = tie^2 + (df/f T std(k))^2 exactly (the least-squares clock removes the ramp).
# The offset is not a loop still settling: with the record 1.6 us after the step it was -224 ppm, with it
# 2.0 us after -304 ppm. It is the locked loop's in-band phase wander (a 2.3 MHz loop, a 0.4 us record): the
# least-squares clock takes it for a frequency error and removes it from the jitter.
test "xcheck loops: jitter - TIE (least-squares clock) against TIE to an exact 960 MHz clock on the locked record (loop_c, tt)" {
    set tie [xl::val tie_ps]; set t960 [xl::val tie960_ps]
    set fo [xl::val fout_mhz]; set n [xl::val nedges]
    # what the offset alone adds: |1/fo - 1/960 MHz| x std(k) over the record's edges
    set ramp [expr {abs(1.0/($fo*1e6) - 1.0/960e6)*sqrt(($n*$n - 1)/12.0)*1e12}]
    set pred [expr {sqrt($tie*$tie + $ramp*$ramp)}]
    puts -nonewline "(mean output [format %.4f $fo] MHz ([format %.0f [expr {($fo/960.0-1)*1e6}]] ppm) over [format %.2f [expr {$n/960e6*1e6}]] us: its ramp [format %.2f $ramp] ps rms; sqrt(tie^2 + ramp^2) = [format %.2f $pred] ps against tie960 [format %.2f $t960] ps) "
    assert {abs($pred/$t960 - 1) < 0.01} "tie960 $t960 ps is not tie $tie ps with the offset's ramp $ramp ps added ($pred ps): the two estimators differ by more than the frequency offset"
    set r [xcheck::check loop_c_jitter_tie960 "jitter (TIE rms, loop_c, tt, 0.4 us CI record; the screen has no value: not locked in frequency)" $tie $t960 rel 0.10 -unit ps \
               -method "TIE against an exact 960 MHz clock over the same record (tie960)" \
               -note [format "mean output %.4f MHz (%.0f ppm): the offset's ramp adds %.1f ps rms; the loop is still settling (phase error ringing about its final value 1.6..2.0 us after the step)" $fo [expr {($fo/960.0-1)*1e6}] $ramp]]
    xcheck::assert_ok $r
}
test "xcheck loops: jitter - TIE against the rms integrated from the record's phase-noise estimate L(f) (loop_c, tt)" {
    set tie [xl::val tie_ps]
    set lf1 [xl::val tie_lf1_ps]; set lf [xl::val tie_lf_ps]
    puts -nonewline "(Welch L(f) of jitter.py, first bin [format %.1f [xl::val lf_fmin_mhz]] MHz: [format %.2f $lf] ps; one Hann segment over the record, first bin [format %.2f [expr {960.0/[xl::val nedges]}]] MHz: [format %.2f $lf1] ps) "
    # one Hann segment: its first bin is 1/record, the least-squares clock's own reach; the Hann window
    # weights the record's ends down and leaks part of the first bin into DC (lost): 20 % covers it and
    # still catches /2
    set r [xcheck::check loop_c_jitter_lf "jitter (TIE rms, loop_c, tt, 0.4 us CI record)" $tie $lf1 rel 0.20 -unit ps \
               -method "rms integrated from L(f), one Hann segment over the record (1/record .. f0/2)" \
               -note [format "jitter.py's Welch L(f) (4 segments, first bin %.0f MHz, above the 1.9 MHz loop bandwidth) integrates to %.1f ps: it misses the in-band noise" [xl::val lf_fmin_mhz] $lf]]
    xcheck::assert_ok $r
}

# 3. Lock time. The row's criterion (analyse.py lock_us): the divided frequency, averaged over 4 reference
# periods, within 0.1 % and the phase within 1 % of a period of its final value, to the end of the window.
# Independent estimate from the same edges: the upper envelope of the divider-vs-reference phase error
# (running maximum of |error| to the window's end) inside +-80 ps (loops::env_band: 0.1 % as a phase
# excursion at the spec's 2 MHz bandwidth, ftol / (2 pi bw)). Tolerance 0.25 us: the criterion's
# 4-period averaging window (0.2 us) plus one reference period (edge quantisation).
test "xcheck loops: lock time - the frequency criterion against the phase-error envelope's entry into +-80 ps (loop_c, tt)" {
    set rep [xl::reported lock]
    set tenv [xl::val lock_env_us]
    puts -nonewline "(frequency part [format %.3f [xl::val lock_f_us]] us, phase part (1 %) [format %.3f [xl::val lock_p_us]] us, first entry [format %.3f [xl::val lock_first_us]] us) "
    set r [xcheck::check loop_c_lock "lock time (loop_c, tt)" $rep $tenv abs 0.25 -unit us \
               -method [format "phase-error envelope (running max of |divider - reference edge - final|) inside +-%.0f ps" [expr {$loops::env_band/$loops::f1*1e12}]] \
               -alts [list "first entry for last exit" [xl::val lock_first_us]]]
    xcheck::assert_ok $r
}

# 4. Power. The figure: ngspice's average of i(vdd) over the locked record x VDD. The same run goes
# through a bench-only copy of the loop netlist with a 0 V source in each block's supply pin
# (loops::sense_net; blocks/loop_c/loop_c.spice is unchanged): the blocks' mean currents, averaged by
# analyse.py on the simulator's time points, summed, x VDD. By KCL they must make up i(vdd): 0.5 %.
test "xcheck loops: power - i(vdd) x VDD against the sum of the blocks' supply currents x VDD (loop_c, tt)" {
    set rep [xl::reported power]
    set vdd [dict get [corners::parse $xl::corner] vdd]
    set blks [dict get $::xl::sum $xl::loop $xl::corner blocks]
    set sum 0.0; set parts {}; set share {}
    foreach b $blks { set i [xl::val iblk_$b]; set sum [expr {$sum + $i}]; lappend parts "$b [format %.1f [expr {$i*1e6}]] uA" }
    set ind [expr {$sum*$vdd*1e3}]
    foreach b $blks { lappend share "$b [format %.1f [expr {100.0*[xl::val iblk_$b]/$sum}]] %" }
    # a block missing from the sum: each block whose share is above twice the tolerance is an error the
    # check must catch; the others are named in the note
    set alts {}; set small {}
    foreach b $blks {
        set sh [expr {[xl::val iblk_$b]/$sum}]
        if {$sh > 0.01} { lappend alts "without $b" [expr {$rep*(1 - $sh)}] } else { lappend small [format "%s %.2f %%" $b [expr {100*$sh}]] }
    }
    lappend alts "at VDD 1.71 V (another corner's supply)" [expr {$rep*1.71/$vdd}]
    puts -nonewline "([join $parts {, }]; [join $share {, }]) "
    set r [xcheck::check loop_c_power "power (loop_c, tt)" $rep $ind rel 0.005 -unit mW \
               -method "sum of the blocks' mean supply currents x VDD (0 V sense sources in a bench copy of the netlist)" \
               -alts $alts -note [expr {[llength $small] ? "blocks under 1 % of the total (not caught if missing): [join $small {, }]" : ""}]]
    xcheck::assert_ok $r
}

# 5. Bandwidth. The figure: the -3 dB point of |H| formed from the reference phase-step response (8 reference
# periods after a 5 % step, analyse.py). One extra run: loop_c at tt, noise off, started locked at 960 MHz,
# the reference edges phase-modulated by two tones at once (loops::pm_tones, 1 ns each, whole cycles in
# the 1.2 us fit window); |H| at each tone = the divider edges' amplitude / the reference's (least squares).
# Tolerance 1.5 dB: the fit moved by 0.05 dB between windows and reads the reference back within 0.03 %;
# the step's 8 samples carry the ring noise (21 ps on a 2.5 ns step: about 0.3 dB).
# The bandwidth from the two tones: the type-II closed loop (2 zeta wn s + wn^2)/(s^2 + 2 zeta wn s + wn^2)
# through both points, its -3 dB frequency.
proc xl::h2 {f fn z} { set x [expr {$f/$fn}]; expr {10*log10((1 + (2*$z*$x)**2)/((1 - $x*$x)**2 + (2*$z*$x)**2))} }
proc xl::fit2 {f1 h1 f2 h2} {
    set best ""; set be 1e9
    for {set i 0} {$i <= 300} {incr i} {
        set fn [expr {0.2e6*pow(10, $i/100.0)}]
        for {set j 0} {$j <= 200} {incr j} {
            set z [expr {0.2*pow(10, $j/100.0)}]
            set e [expr {([h2 $f1 $fn $z] - $h1)**2 + ([h2 $f2 $fn $z] - $h2)**2}]
            if {$e < $be} { set be $e; set best [list $fn $z] }
        }
    }
    lassign $best fn z
    set a [expr {1 + 2*$z*$z}]
    return [list $fn $z [expr {$fn*sqrt($a + sqrt($a*$a + 1))}] [expr {sqrt($be)}]]
}
# the phase-step arithmetic of analyse.py (8 samples of the step response, |H| normalised at 10 kHz,
# first frequency below -3 dB) applied to a type-II loop's exact step response: what the figure's
# record length does to a loop of known bandwidth
proc xl::stepbw {fn z n T} {
    set wn [expr {2*acos(-1)*$fn}]; set wd [expr {$wn*sqrt(1 - $z*$z)}]
    set prev 0.0; set h {}
    for {set k 0} {$k < $n} {incr k} {
        set t [expr {$k*$T}]
        set y [expr {1 - exp(-$z*$wn*$t)*(cos($wd*$t) - $z*$wn/$wd*sin($wd*$t))}]
        lappend h [expr {$y - $prev}]; set prev $y
    }
    set mag {{f} { upvar h h T T; set re 0.0; set im 0.0; set k 0
        foreach x $h { set p [expr {-2*acos(-1)*$f*$T*$k}]; set re [expr {$re + $x*cos($p)}]; set im [expr {$im + $x*sin($p)}]; incr k }
        expr {hypot($re, $im)} }}
    set h0 [apply $mag 1e4]
    for {set f 1e4} {$f < 0.5/$T} {set f [expr {$f + 5e3}]} { if {[apply $mag $f]/$h0 < sqrt(0.5)} { return [list $f $prev] } }
    return [list [expr {0.5/$T}] $prev]
}
test "xcheck loops: bandwidth - |H| of the phase-step figure against sinusoidal reference PM at two tones (loop_c, tt)" {
    set pm [bench::values [loops::job $xl::loop $xl::corner transistor loops_pm "" 0 {} 5 1]]
    set rep [xl::reported bw]
    foreach i {1 2} { assert {abs([dict get $pm pm_ref_$i] - 1) < 0.01} "the PM run reads its own reference tone $i back as [dict get $pm pm_ref_$i]" }
    set fails {}
    foreach i {1 2} {
        set f [dict get $pm pm_f_$i]
        set r [xcheck::check loop_c_bw_h$i [format "|H| at %.3f MHz of the phase-step figure (loop_c, tt)" [expr {$f/1e6}]] [xl::sval hstep_db_$i] [dict get $pm pm_hdb_$i] db 1.5 -unit dB \
                   -method [format "reference phase modulated at %.3f MHz (1 ns), divider edge phase by least squares (noise off, started locked)" [expr {$f/1e6}]] \
                   -note [format "step response at the record's end %.3f (normalised; 1 = settled)" [xl::sval step_end]]]
        if {[catch {xcheck::assert_ok $r} m]} { lappend fails $m }
    }
    lassign [xl::fit2 [dict get $pm pm_f_1] [dict get $pm pm_hdb_1] [dict get $pm pm_f_2] [dict get $pm pm_hdb_2]] fn z bw2 err
    set hb [xl::h2 [expr {$rep*1e6}] $fn $z]
    puts -nonewline [format "(PM: %.2f dB at %.3f MHz, %.2f dB at %.3f MHz, phase %.1f/%.1f deg; step figure %.2f/%.2f dB, step at its end %.3f; type-II fit fn %.2f MHz zeta %.2f: -3 dB at %.2f MHz, |H| at the reported %.3f MHz %.2f dB) " \
                         [dict get $pm pm_hdb_1] [expr {[dict get $pm pm_f_1]/1e6}] [dict get $pm pm_hdb_2] [expr {[dict get $pm pm_f_2]/1e6}] [dict get $pm pm_deg_1] [dict get $pm pm_deg_2] \
                         [xl::sval hstep_db_1] [xl::sval hstep_db_2] [xl::sval step_end] [expr {$fn/1e6}] $z [expr {$bw2/1e6}] $rep $hb]
    # the mechanism when they differ: the same loop through the step figure's arithmetic (its record)
    lassign [xl::stepbw $fn $z $loops::nphase [expr {1.0/$loops::f1}]] sbw send
    puts -nonewline [format "(that loop through the step figure's %d-sample arithmetic: %.2f MHz, its step at the record's end %.3f) " $loops::nphase [expr {$sbw/1e6}] $send]
    set r [xcheck::check loop_c_bw "bandwidth (loop_c, tt)" $rep [expr {$bw2/1e6}] rel 0.10 -unit MHz \
               -method "-3 dB point of the type-II closed loop through the two PM tones' |H|" \
               -note [format "|H| of that loop at the reported bw: %.2f dB (-3.01 by definition); the same loop through the step figure's %d-sample record: %.2f MHz (step %.2f at the record's end; measured %.2f)" \
                          $hb $loops::nphase [expr {$sbw/1e6}] $send [xl::sval step_end]]]
    if {[catch {xcheck::assert_ok $r} m]} { lappend fails $m }
    if {[llength $fails]} { error [join $fails "; "] }
}
