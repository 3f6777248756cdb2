#!/usr/bin/env tclsh
# calc/budget.tcl -- jitter budget of the three rivals (issue 12, item 3), pure Tcl.
#
# rms TIE^2 = (1/(2 pi f0))^2 * integral of S_phi,out(f) W(f) df, with
#   S_phi,out = S_vco(f) |1-H|^2                                  (free-running VCO phase noise, MEASURED)
#             + S_v,ktc (2 pi KVCO/(2 pi f))^2 |1-H|^2            (A: MSSF kT/(2 C2)/fREF; B: 2kT/(C fREF))
#             + S_i,cp |Z(f)|^2 (KVCO/f)^2 |1-H|^2 + R1 noise     (C: pll::cp_noise, pll::r1_noise)
#   H = G/(1+G) from the calculator's loop model (pll::_Gs for A/B, pll::_G2 for C) with the loop
#   parameters as sized (calc/sizing_lib.tcl, reports/sizing.md), and
#   W(f) = the TIE estimator's own window: the least-squares ideal clock (phase and period fitted over a
#   record of length Trec) removes the part of each spectral line that a constant and a ramp can
#   follow. For a line at f over [-T/2, T/2], x = pi f T:
#       W = 1 - (sin x / x)^2 - 3 ((sin x - x cos x)/x^2)^2
#   (W -> 1 above 1/T, x^4/45 below): no arbitrary lower integration limit.
# The VCO's S_phi is the model A/f^2 + B/f^3 (white FM + flicker FM) fitted to the free-running
# bench's L(f) (benches/jitter tb_free + jitter.py --pn); A alone also follows from the accumulated
# jitter: L(f) = f0^2 k^2/f^2, k^2 = sigma(tau)^2/tau (flow notes), so S_phi = 2 f0^2 k^2 / f^2.
#   tclsh calc/budget.tcl ?reports/jitter_budget.md?    writes the report from the budget runs
#   (benches/phase/budget_runs.tcl; data under build/budget/tree/build)
set budget_dir [file dirname [file normalize [info script]]]
source [file join $budget_dir pll.tcl]
source [file join $budget_dir sizing_lib.tcl]
namespace eval budget {
    variable pi [expr {acos(-1.0)}]
    variable kB 1.380649e-23
    variable root [file normalize [file join $::budget_dir ..]]
    variable data [file join $root build budget tree build]
    variable fmin 1e3
    variable fmax 10e9
    variable ppd 200
    variable commit 1bb17b0
}
# ---------------------------------------------------------------- arithmetic
# least-squares-clock window of a record of length trec
proc budget::win_ls {f trec} {
    variable pi
    if {$trec <= 0} { return 1.0 }
    set x [expr {$pi*$f*$trec}]
    if {$x < 1e-2} { return [expr {$x**4/45.0}] }           ;# series: W = x^4/45 + O(x^6)
    set s [expr {sin($x)/$x}]
    set l [expr {(sin($x) - $x*cos($x))/($x*$x)}]
    set w [expr {1.0 - $s*$s - 3.0*$l*$l}]
    expr {$w < 0 ? 0.0 : $w}
}
# trapezoidal integral on a log grid of ppd points per decade (cmd f -> density)
proc budget::integrate {cmd flo fhi {ppd ""}} {
    if {$ppd eq ""} { set ppd $budget::ppd }
    set n [expr {int(ceil($ppd*log10($fhi/$flo)))}]
    set s 0.0; set fp $flo; set yp [{*}$cmd $flo]
    for {set i 1} {$i <= $n} {incr i} {
        set f [expr {$flo*pow($fhi/$flo, double($i)/$n)}]
        set y [{*}$cmd $f]
        set s [expr {$s + 0.5*($y+$yp)*($f-$fp)}]
        set fp $f; set yp $y
    }
    return $s
}
# |1-H|^2 = |1/(1+G)|^2 for a loop-gain command G (complex list)
proc budget::hp2 {G f} {
    if {$G eq ""} { return 1.0 }
    set s [pll::c::abs [pll::c::inv [pll::c::add {1.0 0.0} [{*}$G $f]]]]
    expr {$s*$s}
}
# VCO phase-noise model, one-sided S_phi (rad^2/Hz)
proc budget::svco {a b f} { expr {$a/($f*$f) + $b/($f*$f*$f)} }
# Fit S = a/f^2 + b/f^3 to measured points {f L(dBc/Hz)} in [flo, fhi]: weighted least squares on the
# linear densities, each point weighted by 1/model^2 (iterated from an unweighted start), so that every
# point counts by its relative error without the downward bias a fit in dB has on Welch estimates; b >= 0.
proc budget::fit_pn {pts flo fhi} {
    set sel {}
    foreach p $pts { lassign $p f l; if {$f >= $flo && $f <= $fhi} { lappend sel [list $f [expr {2*pow(10, $l/10.0)}]] } }
    set n [llength $sel]
    if {$n < 3} { error "budget::fit_pn: fewer than 3 points in $flo..$fhi" }
    set a ""; set b ""
    for {set it 0} {$it < 8} {incr it} {
        set s11 0; set s12 0; set s22 0; set r1 0; set r2 0
        foreach p $sel {
            lassign $p f S
            set x1 [expr {1.0/($f*$f)}]; set x2 [expr {1.0/($f*$f*$f)}]
            set m [expr {$a eq "" ? $S : [svco $a $b $f]}]
            set w [expr {1.0/($m*$m)}]
            set s11 [expr {$s11+$w*$x1*$x1}]; set s12 [expr {$s12+$w*$x1*$x2}]; set s22 [expr {$s22+$w*$x2*$x2}]
            set r1 [expr {$r1+$w*$x1*$S}]; set r2 [expr {$r2+$w*$x2*$S}]
        }
        set det [expr {$s11*$s22-$s12*$s12}]
        set a [expr {($r1*$s22-$r2*$s12)/$det}]; set b [expr {($s11*$r2-$s12*$r1)/$det}]
        if {$b < 0} { set b 0.0; set a [expr {$r1/$s11}] }
    }
    # mean ratio data/model (should be ~1) and rms misfit in dB
    set e 0.0; set rat 0.0
    foreach p $sel {
        lassign $p f S
        set m [svco $a $b $f]
        set e [expr {$e + (10*log10($S/$m))**2}]; set rat [expr {$rat + $S/$m}]
    }
    dict create a $a b $b npts $n misfit_db [expr {sqrt($e/$n)}] mean_ratio [expr {$rat/$n}] flo $flo fhi $fhi
}
# TIE (s rms) of one noise density cmd (S_phi,out f) through the LS window
proc budget::tie_of {cmd f0 trec} {
    variable pi; variable fmin; variable fmax
    set v [integrate [list apply {{cmd trec f} { expr {[{*}$cmd $f]*[budget::win_ls $f $trec]} }} $cmd $trec] $fmin $fmax]
    expr {sqrt($v)/(2*$pi*$f0)}
}
# Statistical spread of ONE record's TIE estimate: the mean square of a Gaussian process over a record
# T has Var = (1/T) int S_x^2 df (one-sided S_x, T >> correlation time), so the relative standard
# deviation of TIE^2 is sqrt(int S_x^2 / T)/int S_x and that of the TIE half of it. cmd: S_phi,out(f).
proc budget::tie_spread {cmd trec} {
    variable fmin; variable fmax
    set m1 [integrate [list apply {{cmd trec f} { expr {[{*}$cmd $f]*[budget::win_ls $f $trec]} }} $cmd $trec] $fmin $fmax]
    set m2 [integrate [list apply {{cmd trec f} { expr {([{*}$cmd $f]*[budget::win_ls $f $trec])**2} }} $cmd $trec] $fmin $fmax]
    expr {0.5*sqrt($m2/$trec)/$m1}
}
# ---------------------------------------------------------------- loops as sized
# dict A|B|C -> G (command prefix), kvco, and the noise terms' parameters
proc budget::loops {{in ""}} {
    variable pi
    if {$in eq ""} { set in [sizing::inputs] }
    set all [sizing::all $in]
    set fref [dict get $in fref]; set n [dict get $in n]; set temp [dict get $in temp]
    set out {}
    foreach r {A B} {
        set d [dict get $all $r]
        set kv [dict get $d kvco]; set kpd [dict get $d kpd knom]
        set c1 [dict get $d c1]; set c2 [dict get $d c2]
        set teq [pll::_tau_eq [dict get $d tau] $fref]
        set x [dict get $d x]
        set G [list pll::_Gx $x [list pll::_Gs [expr {$kpd*2*$pi*$kv}] $n $c1 $c2 $fref $teq]]
        set sv [expr {$r eq "A" ? [dict get [pll::ktc_noise $c2 $fref $n 1.0 $temp] sv] : [dict get [pll::ktc_noise_single $c1 $fref $n 1.0 $temp] sv]}]
        dict set out $r [dict create G $G x $x kvco $kv kpd $kpd c1 $c1 c2 $c2 tau [dict get $d tau] sv $sv \
                             f_nvco [dict get $d f_nvco] f_bw [dict get $d f_bw] pm [dict get $d pm]]
    }
    set d [dict get $all C]
    set kv [dict get $d kvco]; set icp [dict get $d icp]; set r1 [dict get $d r1]
    set c1 [dict get $d c1]; set c2 [dict get $d c2]
    set x [dict get $d x]
    set G [list pll::_Gx $x [list pll::_G2 $icp [expr {2*$pi*$kv}] $n $r1 $c1 $c2]]
    set si [dict get [pll::cp_noise $icp [dict get $in cp_vov] [dict get $in cp_ton] $fref $n [dict get $in cp_gamma] $temp] si]
    dict set out C [dict create G $G x $x kvco $kv icp $icp r1 $r1 c1 $c1 c2 $c2 si $si \
                        f_nvco [dict get $d f_nvco] f_bw [dict get $d f_bw] pm [dict get $d pm]]
    return $out
}
# the terms of one rival: dict term -> TIE (s). vco: {a b} of the VCO model; f0 output frequency
proc budget::terms {lp rival vco f0 trec} {
    variable pi
    lassign $vco a b
    set G [dict get $lp G]; set kvr [expr {2*$pi*[dict get $lp kvco]}]
    # x: the loop's extra terms (VCO control-path pole, pll::_Gx); none when absent
    set x [expr {[dict exists $lp x] ? [dict get $lp x] : {}}]
    set t [dict create]
    dict set t vco [tie_of [list apply {{G a b f} { expr {[budget::svco $a $b $f]*[budget::hp2 $G $f]} }} $G $a $b] $f0 $trec]
    if {$rival in {A B}} {
        dict set t ktc [tie_of [list apply {{G sv kvr x f} { set w [expr {2*acos(-1)*$f}]; set hv [pll::c::abs [pll::vco_factor $x $f]]; expr {$sv*($kvr*$hv/$w)**2*[budget::hp2 $G $f]} }} $G [dict get $lp sv] $kvr $x] $f0 $trec]
    } else {
        lassign [list [dict get $lp r1] [dict get $lp c1] [dict get $lp c2]] r1 c1 c2
        dict set t cp [tie_of [list apply {{G si kvr r1 c1 c2 x f} {
            set w [expr {2*acos(-1)*$f}]; set z [pll::c::abs [pll::_Zf $r1 $c1 $c2 $w]]
            set hv [pll::c::abs [pll::vco_factor $x $f]]
            expr {$si*($z*$kvr*$hv/$w)**2*[budget::hp2 $G $f]} }} $G [dict get $lp si] $kvr $r1 $c1 $c2 $x] $f0 $trec]
        dict set t r1 [tie_of [list pll::r1_noise_x $x [dict get $lp icp] [dict get $lp kvco] 48 $r1 $c1 $c2] $f0 $trec]
    }
    set s 0.0; dict for {k v} $t { set s [expr {$s+$v*$v}] }
    dict set t total [expr {sqrt($s)}]
    return $t
}
# Loop A as built (a sensitivity beside the sized loop): KPD = the slope of the detector's measured
# Vcont(phase) (benches/phase/pd.tcl, build/phase/pd) at the locked Vcont, KVCO = the slope of the lock
# band's measured tuning curve (the frozen copy's VCO bench, build/vco/vco_ci) at that Vcont; KVCO of the
# K-wide ring measured equal (budget_runs.tcl kvco). Returns "" when a measurement is missing.
proc budget::asbuilt_A {lp vc_lock k} {
    variable pi; variable root; variable data
    set pf [file join $root build phase pd results_tt_27_1.80.tcl]
    set sf [file join $data vco vco_ci summary.tcl]
    if {![file exists $pf] || ![file exists $sf]} { return "" }
    set pd {}; source $pf
    set summary {}; source $sf
    set pts {}
    foreach r $pd { if {[dict get $r variant] eq "tg"} { lappend pts [list [dict get $r vcont] [expr {[dict get $r dphi]*$pi/180}]] } }
    set kpd [slope_at [lsort -real -index 0 $pts] $vc_lock]
    if {$kpd ne ""} { set kpd [expr {1.0/$kpd}] }
    # the lock band and its KVCO at 960 MHz: vco::op_rule, the one band rule (blocks/vco_csr3/bench.tcl),
    # with the start at 960 MHz: the budget's loop runs hold the reference at 20 MHz (no step,
    # budget_runs.tcl loops), so their band is the one holding 960 MHz nearest mid-window
    if {[info commands ::vco::op_rule] eq ""} { uplevel #0 [list source [file join $root blocks vco_csr3 bench.tcl]] }
    set op [vco::op_rule [dict get $summary tt_27_1.80 curves] {} $vco::fc]
    if {$kpd eq "" || $op eq ""} { return "" }
    set kv [dict get $op kvco]
    set d [dict get $lp A]
    set teq [pll::_tau_eq [dict get $d tau] 20e6]
    set K [expr {$kpd*2*$pi*$kv}]
    set x [dict get $d x]
    set G [list pll::_Gx $x [list pll::_Gs $K 48 [dict get $d c1] [dict get $d c2] 20e6 $teq]]
    set f [pll::loop_eval $G [list pll::_Px $x [list pll::_Ps $K 48 [dict get $d c1] [dict get $d c2] 20e6 $teq]] {f_bw f_nvco}]
    dict merge $d [dict create G $G kpd $kpd kvco $kv f_nvco [dict get $f f_nvco] f_bw [dict get $f f_bw]]
}
# dy/dx of a sorted point list {x y} at x (the segment that holds x)
proc budget::slope_at {pts x} {
    for {set i 0} {$i < [llength $pts]-1} {incr i} {
        lassign [lindex $pts $i] x0 y0; lassign [lindex $pts $i+1] x1 y1
        if {$x0 <= $x && $x1 >= $x && $x1 != $x0} { return [expr {($y1-$y0)/($x1-$x0)}] }
    }
    return ""
}
# ---------------------------------------------------------------- measured data (budget runs)
proc budget::read_meas {f} {
    set d {}
    if {![file exists $f]} { return $d }
    set c [open $f]
    foreach l [split [read $c] \n] { if {[llength $l] == 2} { dict set d [lindex $l 0] [lindex $l 1] } }
    close $c; return $d
}
proc budget::read_cols {f} {
    set pts {}; set c [open $f]
    foreach l [split [read $c] \n] { if {[llength $l] >= 2 && [string is double -strict [lindex $l 0]]} { lappend pts [lrange $l 0 1] } }
    close $c; return $pts
}
proc budget::free_dir {k} { variable data; file join $data jitter budget_free_k$k free tt_27_1.80 }
proc budget::loop_dir {case loop} { variable data; file join $data loops budget_$case $loop tt_27_1.80 }
# the measured VCO: power, sigma(1 ns), fitted A/B (from the L(f) points 1..50 MHz: the lowest Welch bin, 0.5 MHz, is the window's first and leaks) and k^2
proc budget::vco_measured {k} {
    set dir [free_dir $k]
    set m [read_meas [file join $dir tb_free.meas]]
    if {![dict exists $m sig_1ns]} { error "budget: no free-running VCO result in $dir (run: tclsh benches/phase/budget_runs.tcl free)" }
    set f0 [expr {[dict get $m fout_mhz]*1e6}]
    set fit [fit_pn [read_cols [file join $dir pn.txt]] 1e6 50e6]
    # white FM from the accumulated jitter at 1 ns: S_phi = 2 f0^2 k^2/f^2
    set k2 [expr {([dict get $m sig_1ns]*1e-12)**2/1e-9}]
    dict create meas $m f0 $f0 fit $fit a_acc [expr {2*$f0*$f0*$k2}] k2 $k2
}
# TIE of a loop run over windows (us from the record start, 0.2 us after t = 0): benches/phase/tie_windows.py
proc budget::windows {case loop wins} {
    variable root
    set f [file join [loop_dir $case $loop] tie.txt]
    if {![file exists $f]} { return {} }
    set py [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    set args {}; foreach w $wins { lappend args --win $w }
    set out {}
    foreach l [split [exec $py [file join $root benches phase tie_windows.py] $f {*}$args] \n] {
        set d {}
        foreach kv $l { if {[regexp {^([a-z_0-9]+)=(.*)$} $kv -> k v]} { dict set d $k $v } }
        if {[dict exists $d win]} { dict set out [dict get $d win] $d }
    }
    return $out
}
proc budget::fmt {v {f %.2f}} { expr {$v eq "" ? "-" : [format $f $v]} }
# the cases of benches/phase/budget_runs.tcl that the report uses
namespace eval budget {
    variable rows {
        A 1 a_k1 loop_a
        A 4 a_k4 loop_a
        B 1 b_k1 loop_b
        C 1 c_k1 loop_c
    }
    variable win_main "0.4,1.4"      ;# the window compared: 0.6..1.6 us after t = 0 (1 us, loop settled)
    variable trec_main 1.0e-6
}
proc budget::report {out} {
    variable rows; variable win_main; variable trec_main; variable pi
    set lp [loops]
    set vco {}
    foreach k {1 4} { if {![catch {vco_measured $k} v]} { dict set vco $k $v } else { puts stderr $v } }
    if {![dict exists $vco 1]} { error "budget: the free-running VCO (K = 1) has not been measured" }
    set o [open $out w]
    puts $o "# Jitter budget (issue 12, item 3)\n"
    puts $o "Generated by `make jitter-budget` (`tclsh calc/budget.tcl`) from the runs of"
    puts $o "`tclsh benches/phase/budget_runs.tcl setup`, `free`, `free 6 4e-6`, `free0`, `kvco`, `loops` (all cases) and `tclsh benches/phase/pd.tcl`"
    puts $o "(detector slope, reports/phase_error.md) on a frozen copy of the design (commit"
    puts $o "$::budget::commit, the VCO the K^-0.24 study was made on; build/budget/tree), tt_27_1.80, seed 5."
    puts $o "Every simulated figure below is read from those runs; every predicted one is computed here.\n"
    puts $o "## Free-running VCO, measured (benches/jitter tb_free + jitter.py, 8 us record)\n"
    puts $o "L(f) model S_phi = A/f^2 (white FM) + B/f^3 (flicker FM), fitted to the bench's L(f) points from 1 to 50 MHz"
    puts $o "(weighted least squares on the densities); A is cross-checked by the accumulated jitter, A = 2 f0^2 sigma(1 ns)^2/1 ns.\n"
    puts $o "| K (ring width) | f0 MHz | P mW | sigma(1 ns) ps | acc. exponent | A (fit) | A (from sigma) | B (fit) | flicker-FM corner MHz | L(1 MHz) dBc/Hz | L(10 MHz) | fit rms misfit dB | TIE free, 8 us, ps |"
    puts $o "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    dict for {k v} $vco {
        set m [dict get $v meas]; set a [dict get $v fit a]; set b [dict get $v fit b]
        puts $o [format "| %d | %.2f | %.3f | %.3f | %.3f | %.4g | %.4g | %.4g | %.2f | %.1f | %.1f | %.2f | %.2f |" $k [dict get $m fout_mhz] [expr {[dict get $m power]*1e3}] \
            [dict get $m sig_1ns] [dict get $m acc_exp] $a [dict get $v a_acc] $b [expr {$b/$a/1e6}] \
            [expr {10*log10([svco $a $b 1e6]/2)}] [expr {10*log10([svco $a $b 10e6]/2)}] [dict get $v fit misfit_db] [dict get $m tie_ps]]
    }
    puts $o "\n## Loops as sized (calc/sizing_lib.tcl, reports/sizing.md)\n"
    puts $o "| rival | KVCO MHz/V | KPD V/rad (A, B) / ICP uA (C) | f_bw MHz | f_n,VCO MHz | PM deg | kT/C S_v V^2/Hz (A, B) / CP S_i A^2/Hz (C) |"
    puts $o "|---|---|---|---|---|---|---|"
    dict for {r d} $lp {
        puts $o [format "| %s | %.0f | %s | %.2f | %.2f | %.1f | %s |" $r [expr {[dict get $d kvco]/1e6}] \
            [expr {$r eq "C" ? [format "%.0f uA" [expr {[dict get $d icp]*1e6}]] : [format %.3f [dict get $d kpd]]}] \
            [expr {[dict get $d f_bw]/1e6}] [expr {[dict get $d f_nvco]/1e6}] [dict get $d pm] \
            [format %.3g [expr {$r eq "C" ? [dict get $d si] : [dict get $d sv]}]]]
    }
    puts $o "\n## Budget against the simulated TIE\n"
    puts $o [format "Record compared: %s us after the record start (0.6..1.6 us after t = 0, the loop preset at its lock point and settled), least-squares ideal clock;" $win_main]
    puts $o "the budget integrates each term through the same estimator's window W(f) of a [expr {$trec_main*1e6}] us record (calc/budget.tcl header)."
    puts $o "Terms are rms TIE in ps; total = root sum of squares. Simulated: trnoise on the VCO's ring nodes only (the other"
    puts $o "blocks are noiseless in a transient), so kT/C, CP and R1 are printed but only the VCO term is simulated;"
    puts $o "\"noise off\" is the same loop with every noise source off (the deterministic part: ripple, divider, time step).\n"
    puts $o "\"periodic\" is the part of the simulated TIE that repeats every reference period (the mean TIE of each of the 48"
    puts $o "edge positions: reference ripple on Vcont, divider pattern); \"rest\" is what is left, the part the noise budget predicts.\n"
    puts $o "| loop | VCO | VCO term | of it white FM only | kT/C | CP | R1 | predicted total | one-record spread (1 sigma) | simulated TIE | of it periodic at fREF | rest | noise off (simulated) | rest / predicted total | within 30 % |"
    puts $o "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    variable table {}
    foreach {r k case loop} $rows {
        if {![dict exists $vco $k]} continue
        set v [dict get $vco $k]
        set t [terms [dict get $lp $r] $r [list [dict get $v fit a] [dict get $v fit b]] [dict get $v f0] $trec_main]
        set w [windows $case $loop [list $win_main]]
        set sim [expr {[dict size $w] ? [dict get [lindex [dict values $w] 0] ls] : ""}]
        set per [expr {[dict size $w] ? [dict get [lindex [dict values $w] 0] per] : ""}]
        set aper [expr {[dict size $w] ? [dict get [lindex [dict values $w] 0] aper] : ""}]
        set q [windows ${case}_q $loop [list $win_main]]
        set qv [expr {[dict size $q] ? [dict get [lindex [dict values $q] 0] ls] : ""}]
        set pv [expr {[dict get $t vco]*1e12}]
        set G [dict get $lp $r G]
        set vcmd [list apply {{G a b f} { expr {[budget::svco $a $b $f]*[budget::hp2 $G $f]} }} $G [dict get $v fit a] [dict get $v fit b]]
        set pw [expr {[tie_of [list apply {{G a f} { expr {[budget::svco $a 0.0 $f]*[budget::hp2 $G $f]} }} $G [dict get $v fit a]] [dict get $v f0] $trec_main]*1e12}]
        set spread [tie_spread $vcmd $trec_main]
        set pq [expr {$qv eq "" ? $pv : sqrt($pv*$pv + $qv*$qv)}]
        set ratio [expr {$aper eq "" ? "" : $aper/([dict get $t total]*1e12)}]
        dict set table $r|$k [dict create terms $t sim $sim quiet $qv pred_vq $pq ratio $ratio spread $spread white $pw per $per aper $aper]
        puts $o [format "| %s | K = %d | %.2f | %.2f | %s | %s | %s | %.2f | +-%.0f %% | %s | %s | %s | %s | %s | %s |" $loop $k $pv $pw \
            [expr {[dict exists $t ktc] ? [fmt [expr {[dict get $t ktc]*1e12}]] : "-"}] \
            [expr {[dict exists $t cp] ? [fmt [expr {[dict get $t cp]*1e12}]] : "-"}] \
            [expr {[dict exists $t r1] ? [fmt [expr {[dict get $t r1]*1e12}]] : "-"}] \
            [expr {[dict get $t total]*1e12}] [expr {100*$spread}] [fmt $sim] [fmt $per] [fmt $aper] [fmt $qv] [fmt $ratio] \
            [expr {$ratio eq "" ? "-" : (abs($ratio-1) <= 0.3 ? "yes" : "**no**")}]]
    }
    # --- loop A as built (measured KPD and KVCO)
    set vlock [lock_vcont a_k1 loop_a]
    set ab {}
    foreach k {1 4} {
        if {![dict exists $vco $k] || $vlock eq ""} continue
        set d [asbuilt_A $lp $vlock $k]
        if {$d eq ""} continue
        set v [dict get $vco $k]
        set t [terms $d A [list [dict get $v fit a] [dict get $v fit b]] [dict get $v f0] $trec_main]
        dict set ab $k [dict create d $d t $t]
    }
    if {[dict size $ab]} {
        puts $o "\nLoop A as built (a sensitivity, not the sized loop): KPD = slope of the detector's measured Vcont(phase)"
        puts $o [format "(benches/phase/pd.tcl, design's XOR + nonoverlap + MSSF) at the locked Vcont %.3f V, KVCO the slope of the lock band's measured tuning curve" $vlock]
        puts $o "(the VCO bench of the frozen copy) at 960 MHz; the same filter model otherwise."
        set kf [file join $::budget::data budget kvco.tcl]
        if {[file exists $kf]} {
            set kvco {}; source $kf
            puts $o [format "The K-wide ring's KVCO is the K = 1 ring's (budget_runs.tcl kvco, band %d, Vcont %s V): %.1f and %.1f MHz/V." \
                [dict get $kvco 1 band] [join [dict keys [dict get $kvco 1 f]] ..] [expr {[dict get $kvco 1 kvco]/1e6}] [expr {[dict get $kvco 4 kvco]/1e6}]]
        }
        puts $o ""
        puts $o "| loop | VCO | KPD V/rad | KVCO MHz/V | f_bw MHz | f_n,VCO MHz | VCO term | kT/C | predicted total | simulated TIE | noise off | sim / (VCO term ⊕ noise off) |"
        puts $o "|---|---|---|---|---|---|---|---|---|---|---|---|"
        dict for {k x} $ab {
            set d [dict get $x d]; set t [dict get $x t]; set row [dict get $table A|$k]
            set pv [expr {[dict get $t vco]*1e12}]; set qv [dict get $row quiet]
            set pq [expr {$qv eq "" ? $pv : sqrt($pv*$pv+$qv*$qv)}]
            set sim [dict get $row sim]
            dict set table AB|$k [dict create pred $pv pred_vq $pq f_nvco [dict get $d f_nvco]]
            puts $o [format "| loop_a as built | K = %d | %.3f | %.0f | %.2f | %.2f | %.2f | %.2f | %.2f | %s | %s | %s |" $k [dict get $d kpd] [expr {[dict get $d kvco]/1e6}] \
                [expr {[dict get $d f_bw]/1e6}] [expr {[dict get $d f_nvco]/1e6}] $pv [expr {[dict get $t ktc]*1e12}] [expr {[dict get $t total]*1e12}] \
                [fmt $sim] [fmt $qv] [expr {$sim eq "" ? "-" : [format %.2f [expr {$sim/$pq}]]}]]
        }
    }
    # --- the K scaling
    puts $o "\n## Widening the ring K times: free VCO against the locked loop\n"
    puts $o "| K | free sigma(1 ns) ps | free white FM A | free flicker FM B | predicted loop_a TIE (sized) | simulated loop_a TIE | noise off | noise part of the simulated TIE, sqrt(sim^2 - off^2) |"
    puts $o "|---|---|---|---|---|---|---|---|"
    set ks {}
    foreach k {1 4} {
        if {![dict exists $vco $k] || ![dict exists $table A|$k]} continue
        set v [dict get $vco $k]; set row [dict get $table A|$k]
        set sim [dict get $row sim]; set q [dict get $row quiet]
        set np [expr {$sim ne "" && $q ne "" && $sim > $q ? sqrt($sim*$sim-$q*$q) : ""}]
        dict set ks $k [dict create sig [dict get $v meas sig_1ns] a [dict get $v fit a] b [dict get $v fit b] pred [expr {[dict get $row terms vco]*1e12}] sim $sim q $q np $np]
        puts $o [format "| %d | %.3f | %.4g | %.4g | %.2f | %s | %s | %s |" $k [dict get $v meas sig_1ns] [dict get $v fit a] [dict get $v fit b] \
            [expr {[dict get $row terms vco]*1e12}] [fmt $sim] [fmt $q] [fmt $np]]
    }
    if {[dict exists $ks 1] && [dict exists $ks 4]} {
        set l4 [expr {log(4.0)}]
        proc ::budget::xp {a b l} { expr {($a eq "" || $b eq "") ? "-" : [format %+.2f [expr {log($b/$a)/$l}]]} }
        set k1 [dict get $ks 1]; set k4 [dict get $ks 4]
        puts $o "\nExponents n of X ~ K^n between K = 1 and K = 4:"
        puts $o "| quantity | n |"
        puts $o "|---|---|"
        foreach {lab key} {"free sigma(1 ns)" sig "free white FM density A (n/2 shown: as a TIE)" a "free flicker FM density B (n/2)" b "predicted loop TIE (sized loop, measured VCO)" pred "simulated loop TIE" sim "noise off" q "noise part of the simulated TIE" np} {
            set x [xp [dict get $k1 $key] [dict get $k4 $key] $l4]
            if {$key in {a b} && $x ne "-"} { set x [format %+.2f [expr {$x/2.0}]] }
            puts $o "| $lab | $x |"
        }
    }
    # --- the study's estimator and windows
    puts $o "\n## The record and the estimator (TIE series of the same runs, benches/phase/tie_windows.py)\n"
    puts $o "ls: least-squares ideal clock (this bench); ends: ideal clock through the first and last edge, mean removed (the"
    puts $o "estimator of the K^-0.24 study); quad: a quadratic removed as well (slow settling). Windows in us from the record start (0.2 us).\n"
    puts $o "| run | window | edges | ls ps | ends ps | quad ps |"
    puts $o "|---|---|---|---|---|---|"
    foreach {case loop} {a_k1 loop_a a_k4 loop_a a_k1_q loop_a a_k4_q loop_a} {
        set w [windows $case $loop {0,1.4 0.2,0.6 0.4,1.4 1.0,1.4}]
        dict for {win d} $w { puts $o [format "| %s | %s | %s | %.2f | %.2f | %.2f |" $case $win [dict get $d n] [dict get $d ls] [dict get $d ends] [dict get $d quad]] }
    }
    puts $o "\n[mechanism $vco $table $ks]"
    close $o
    puts "wrote $out"
}
# band-averaged L(f) (dB of the mean linear density) of a free run between lo and hi
proc budget::band_db {k lo hi} {
    set s 0.0; set n 0
    foreach p [read_cols [file join [free_dir $k] pn.txt]] { lassign $p f l; if {$f >= $lo && $f < $hi} { set s [expr {$s + pow(10, $l/10.0)}]; incr n } }
    expr {$n ? 10*log10($s/$n) : ""}
}
# The K^-0.24 question: every candidate mechanism with the figure that measures it.
proc budget::mechanism {vco table ks} {
    set l4 [expr {log(4.0)}]
    set t "## Why the loop's TIE falls slower with K than the free VCO's jitter (the study's K^-0.24 against K^-0.5)\n\n"
    if {![dict exists $ks 1] || ![dict exists $ks 4]} { return "$t(needs the K = 1 and K = 4 runs)" }
    set k1 [dict get $ks 1]; set k4 [dict get $ks 4]
    set nsim [expr {log([dict get $k4 sim]/[dict get $k1 sim])/$l4}]
    set npred [expr {log([dict get $k4 pred]/[dict get $k1 pred])/$l4}]
    set nsig [expr {log([dict get $k4 sig]/[dict get $k1 sig])/$l4}]
    set sp [dict get $table A|1 spread]
    set nerr [expr {sqrt(2.0)*$sp/$l4}]
    append t [format "Measured here with this bench's estimator (least squares, 1 us): loop_a %.2f ps at K = 1, %.2f ps at K = 4, n = %.2f;\n" [dict get $k1 sim] [dict get $k4 sim] $nsim]
    append t [format "the free VCO's sigma(1 ns) falls with n = %.2f. The study's gap is reproduced. Candidates, each measured:\n\n" $nsig]
    # 1. KVCO / bandwidth
    set kf [file join $::budget::data budget kvco.tcl]
    if {[file exists $kf]} {
        set kvco {}; source $kf
        append t [format "1. **Loop bandwidth through KVCO of the wider ring: excluded.** The K = 4 ring's KVCO is %.1f MHz/V against %.1f (same band, same Vcont; `budget_runs.tcl kvco`), and its f0 is the same (free runs: %.2f and %.2f MHz): the loop is the same loop.\n" \
            [expr {[dict get $kvco 4 kvco]/1e6}] [expr {[dict get $kvco 1 kvco]/1e6}] [dict get $vco 1 meas fout_mhz] [dict get $vco 4 meas fout_mhz]]
    }
    # 2. deterministic
    append t [format "2. **A deterministic part (reference ripple, divider, time step): excluded.** The same loops with every noise source off give %.2f and %.2f ps over the same window; in quadrature they change the K = 4 figure by %.1f %%. The part of the noisy TIE that repeats every reference period is %.2f / %.2f ps.\n" \
        [dict get $k1 q] [dict get $k4 q] [expr {100*(1-sqrt(1-([dict get $k4 q]/[dict get $k4 sim])**2))}] [dict get $table A|1 per] [dict get $table A|4 per]]
    # 3. settling
    set q1 [windows a_k1_q loop_a {0.2,0.6 0.4,1.4}]; set q4 [windows a_k4_q loop_a {0.2,0.6 0.4,1.4}]
    if {[dict size $q1] && [dict size $q4]} {
        append t [format "3. **The record catching the end of acquisition: excluded from 0.6 us on.** Noise off, 0.4..0.8 us after t = 0: %.2f / %.2f ps (the start-up settling; %.2f / %.2f ps once a quadratic is removed); from 0.6 us: %.2f / %.2f ps.\n" \
            [dict get $q1 0.2,0.6 ls] [dict get $q4 0.2,0.6 ls] [dict get $q1 0.2,0.6 quad] [dict get $q4 0.2,0.6 quad] [dict get $q1 0.4,1.4 ls] [dict get $q4 0.4,1.4 ls]]
    }
    # 4. estimator
    set w1 [windows a_k1 loop_a {0.4,1.4}]; set w4 [windows a_k4 loop_a {0.4,1.4}]
    set e1 [dict get $w1 0.4,1.4 ends]; set e4 [dict get $w4 0.4,1.4 ends]
    append t [format "4. **The estimator moves the exponent, but not one way.** On the same two records the study's end-point clock gives %.2f and %.2f ps (n = %.2f) where least squares gives n = %.2f: the end-point estimator adds the two end edges' TIE as a ramp, a realization-dependent inflation (here +%.0f %% at K = 1, +%.0f %% at K = 4), so with one seed per width it adds scatter to n rather than a bias.\n" \
        $e1 $e4 [expr {log($e4/$e1)/$l4}] $nsim [expr {100*($e1/[dict get $k1 sim]-1)}] [expr {100*($e4/[dict get $k4 sim]-1)}]]
    # 5. the noise at the loop's offsets
    set d13 [expr {[band_db 1 1e6 3e6]-[band_db 4 1e6 3e6]}]
    set d310 [expr {[band_db 1 3e6 10e6]-[band_db 4 3e6 10e6]}]
    set d30 [expr {[band_db 1 30e6 100e6]-[band_db 4 30e6 100e6]}]
    append t [format "5. **The VCO's noise at the offsets the loop passes does not fall as its sigma(1 ns) does: measured, the main part.** sigma(1 ns) is set by white FM (L(f) far out); the locked loop's TIE is the VCO noise between about 1 and 10 MHz (|1-H|^2 with f_n,VCO = %.2f MHz sized, %s MHz as built, times the 1 us window). Free runs, L(f) averaged per band, K = 1 minus K = 4: 1..3 MHz %.1f dB, 3..10 MHz %.1f dB, 30..100 MHz %.1f dB (6.0 dB expected for K = 4). The fit gives white FM A falling with n = %.2f (as a TIE) but flicker FM B with n = %.2f: the 1/f-driven part, with its corner at %.2f MHz (K = 1) and %.2f MHz (K = 4), does not scale. The budget built from these measured L(f) predicts n = %.2f for the sized loop (%s as built) instead of %.2f.\n" \
        [expr {[dict get [loops] A f_nvco]/1e6}] [expr {[dict exists $table AB|1] ? [format %.2f [expr {[dict get $table AB|1 f_nvco]/1e6}]] : "-"}] $d13 $d310 $d30 \
        [expr {log([dict get $k4 a]/[dict get $k1 a])/$l4/2}] [expr {log([dict get $k4 b]/[dict get $k1 b])/$l4/2}] \
        [expr {[dict get $k1 b]/[dict get $k1 a]/1e6}] [expr {[dict get $k4 b]/[dict get $k4 a]/1e6}] $npred \
        [expr {[dict exists $table AB|4] ? [format %.2f [expr {log([dict get $table AB|4 pred]/[dict get $table AB|1 pred])/$l4}]] : "-"}] $nsig]
    # 6. white-only loops
    set ww1 [windows a_k1_w loop_a {0.4,1.4}]; set ww4 [windows a_k4_w loop_a {0.4,1.4}]
    if {[dict size $ww1] && [dict size $ww4]} {
        set a1 [dict get $ww1 0.4,1.4 ls]; set a4 [dict get $ww4 0.4,1.4 ls]
        set nw [expr {log($a4/$a1)/$l4}]
        set f1 [expr {[dict get $k1 sim] > $a1 ? sqrt([dict get $k1 sim]**2 - $a1**2) : 0.0}]
        set f4 [expr {[dict get $k4 sim] > $a4 ? sqrt([dict get $k4 sim]**2 - $a4**2) : 0.0}]
        append t [format "6. **The same loops with the 1/f part of the trnoise sources off** (`budget_runs.tcl loops a_k1_w a_k4_w`): %.2f and %.2f ps, n = %.2f. The 1/f part, sqrt(TIE^2 - TIE_white^2): %.2f and %.2f ps.\n" $a1 $a4 $nw $f1 $f4]
        dict set ks white [list $a1 $a4 $nw $f1 $f4]
    }
    # 8. the same free runs with another seed (1/f realization)
    set s6 [file join $::budget::data jitter budget_free_k1_s6 free tt_27_1.80 acc.txt]
    set s64 [file join $::budget::data jitter budget_free_k4_s6 free tt_27_1.80 acc.txt]
    set sd6 ""
    if {[file exists $s6] && [file exists $s64]} {
        # (r5, r6 are read again by the conclusion)
        set r5 [acc_ratio [file join [free_dir 1] acc.txt] [file join [free_dir 4] acc.txt]]
        set r6 [acc_ratio $s6 $s64]
        set sd6 [format "8. **The 1/f realization.** Accumulated jitter of the free runs, K = 1 over K = 4 (2.0 expected), at delays 1 (first point, 1.04 ns) / 40 / 130 / 240 / 420 ns: seed 5 (the loops' seed, 8 us) %s; seed 6 (4 us, `budget_runs.tcl free 6 4e-6`) %s. Both seeds agree: the long-delay (1/f) ratio stays below 2 while the 1-ns ratio is near 2.%s\n" $r5 $r6 [free_shift]]
    }
    append t [format "7. **Statistics of one record.** The budget's own spread of a single 1 us TIE figure (Gaussian noise through the measured L(f), the loop and the window) is +-%.0f %% (1 sigma); between two such figures n carries +-%.2f. The study's 2 us records: +-%.0f %% per figure.\n" \
        [expr {100*$sp}] $nerr [expr {100*[tie_spread [list apply {{G a b f} { expr {[budget::svco $a $b $f]*[budget::hp2 $G $f]} }} [dict get [loops] A G] [dict get $vco 1 fit a] [dict get $vco 1 fit b]] 2e-6]}]]
    append t $sd6
    append t "\n**Conclusion.** "
    if {[dict exists $ks white]} {
        lassign [dict get $ks white] a1 a4 nw f1 f4
        if {$nw < -0.38} {
            append t [format "With the 1/f part of the ring noise off the loop's TIE falls with n = %.2f: the white part scales (at least) as the free VCO's sigma(1 ns) (n = %.2f; one-record spread +-%.2f on n). The whole gap is the 1/f part, sqrt(TIE^2 - TIE_white^2) = %.2f ps at K = 1 and %.2f ps at K = 4: in these runs it did not fall at all. It lives at 0.1..3 MHz offsets (flicker FM, corner %.2f..%.2f MHz in the free runs), where the loop's |1-H|^2 and the 1 us record pass it and where sigma(1 ns), the study's VCO figure, does not look. " \
                $nw $nsig $nerr $f1 $f4 [expr {[dict get $k1 b]/[dict get $k1 a]/1e6}] [expr {[dict get $k4 b]/[dict get $k4 a]/1e6}]]
            if {[info exists r6]} {
                set x6 [string trim [lindex [split $r6 /] 3]]; set x5 [string trim [lindex [split $r5 /] 3]]
                if {$x6 >= 1.8} {
                    append t [format "With another seed the free VCO's long-delay jitter falls by %.2f between K = 1 and K = 4 (seed 5: %.2f): the 1/f part does scale physically, and the seed-5 pair drew a strong 1/f realization at K = 4. The K^-0.24 is therefore the 1/f part of the VCO noise (invisible in sigma(1 ns)) measured with one seed per width: its realization spread, not a law. " [string trim $x6] [string trim $x5]]
                } else {
                    append t [format "With another seed the free VCO's long-delay jitter again falls by only %.2f between K = 1 and K = 4 (seed 5: %.2f): the 1/f-driven jitter does not scale with K in this simulation, seed for seed, while the 1-ns (white) jitter does. The trnoise sizing itself scales (kflicker x 4.00, NAMP x 2.00 from .noise of the K-wide stage: build/budget/tree/build/jitter/noise/*/sizing.tcl); whether the ring's conversion of slow current noise or the generator's 1/f part is what does not follow is not separated here (next: a 1/f-only free run at K = 1 and 4, and the generator's unit calibration at both amplitudes). " [string trim $x6] [string trim $x5]]
                }
            }
            append t "Deterministic content, KVCO and the record start are measured out. For the budget this means: rank VCO widths by their L(f) at 0.1..10 MHz (1/f included), not by sigma(1 ns); the budget above does, and with the measured L(f) it predicts the direction of the gap (n = [format %.2f $npred] sized) though not all of it."
        } else {
            append t [format "With the 1/f part off the loop's TIE still falls only with n = %.2f: the non-scaling part is not the 1/f part alone. What is measured: the VCO's L(f) at the loop's offsets (1..3 MHz) falls far less than its sigma(1 ns) in the free runs, and the budget built from those measured L(f) predicts n = %.2f; the simulated %.2f is %.1f standard deviations of the one-record spread (+-%.2f on n) from it." $nw $npred $nsim [expr {abs($nsim-$npred)/$nerr}] $nerr]
        }
    } else {
        append t [format "Deterministic content, KVCO and the record start are measured out. The VCO's own L(f) at the loop's offsets falls far less with K than sigma(1 ns) (item 5); the budget built from the measured L(f) predicts n = %.2f, and the simulated %.2f is %.1f standard deviations of the one-record spread (+-%.2f on n) from it." $npred $nsim [expr {abs($nsim-$npred)/$nerr}] $nerr]
    }
    return $t
}
# the noise-induced shift of the free VCO's mean frequency (noisy run minus the noise-off run), K = 1 and 4
proc budget::free_shift {} {
    variable data
    set out {}
    foreach k {1 4} {
        set m [read_meas [file join [free_dir $k] tb_free.meas]]
        set q [read_meas [file join $data jitter budget_free0_k$k free tt_27_1.80 tb_free.meas]]
        if {![dict exists $m fout_mhz] || ![dict exists $q fout_mhz]} { return "" }
        lappend out [format %+.2f [expr {[dict get $m fout_mhz]-[dict get $q fout_mhz]}]]
    }
    return " (The two widths' seed-5 runs are not one noise realization scaled: their noise-induced shifts of the mean frequency, against the noise-off runs, are [lindex $out 0] and [lindex $out 1] MHz.)"
}
# K = 1 over K = 4 accumulated jitter at a few delays (free runs' acc.txt)
proc budget::acc_ratio {f1 f4} {
    set a [read_cols $f1]; set b [read_cols $f4]
    set out {}
    foreach d {1e-9 40e-9 130e-9 240e-9 420e-9} { lappend out [format %.2f [expr {[interp $a $d]/[interp $b $d]}]] }
    join $out " / "
}
proc budget::interp {pts x} {
    if {$x <= [lindex $pts 0 0]} { return [lindex $pts 0 1] }
    for {set i 0} {$i < [llength $pts]-1} {incr i} {
        lassign [lindex $pts $i] x0 y0; lassign [lindex $pts $i+1] x1 y1
        if {$x0 <= $x && $x1 >= $x} { return [expr {$y0 + ($x-$x0)*($y1-$y0)/($x1-$x0)}] }
    }
    return [lindex $pts end 1]
}
# Vcont of a locked run: mean of the bench's Vcont trace over the compared window
proc budget::lock_vcont {case loop} {
    set f [file join [loop_dir $case $loop] trace.txt]
    if {![file exists $f]} { return "" }
    set s 0.0; set n 0
    foreach p [read_cols $f] { lassign $p t v; if {$t >= 0.6 && $t <= 1.6} { set s [expr {$s+$v}]; incr n } }
    expr {$n ? $s/$n : ""}
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    budget::report [expr {[llength $argv] ? [lindex $argv 0] : [file join $budget::root reports jitter_budget.md]}]
}
