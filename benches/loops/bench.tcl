#!/usr/bin/env tclsh
# Closed-loop benches for loop_a, loop_b, loop_c: lock after a +5 % reference step
# (19.05 -> 20 MHz), locked record (reference spur by coherent FFT, rms jitter (TIE) with the ring
# stages' noise on, static phase error, power), and a reference phase step (closed-loop
# bandwidth). ONE transient per loop and corner serves lock, spur, jitter, power and bandwidth:
# the trnoise sources (sized from .noise, benches/jitter) run throughout; the coherent FFT still
# finds the spur lines above the noise floor.
#   tclsh benches/loops/bench.tcl ci|long ?-loops {loop_a ..}? ?-corners L? ?-tag T?
#   tclsh benches/loops/bench.tcl phase|capture ci|long ?-loops L? ?-corners L? ?-tag T?
#     static phase error against Vcont / capture range (see the section near the end of this file)
# ci: all three loops at the three CI corners. The transistor divider everywhere: an XSPICE
# divider bench model was tried for the extremes and stopped ngspice ("timestep too small"
# near 0.49 us, every loop), so the short form pays for the real divider.
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tcl bench.tcl]
source [file join $here .. .. blocks vco_csr3 bench.tcl]
namespace eval loops {
    variable here [file dirname [file normalize [info script]]]
    variable f1 20e6                   ;# reference after the step: the 960 MHz operating point
    # The step goes UP by 5 % (19.05 -> 20 MHz, 914 -> 960 MHz): the band that holds the 960 MHz
    # operating point near the middle of the Vcont window must also hold the step's other end, and
    # the second VCO's bands are narrower at the top of its range (ss/125/1.71: 60 MHz per band
    # above 940 MHz, 77 MHz below), so a step down from 1010 MHz forced a band whose floor lies above
    # 960 MHz (band 6 at ss/125: locked nowhere, Vcont at 0 V and 971 MHz) or left 960 MHz at the
    # bottom knee of the window (tt: band 4, Vcont 0.52 V, KVCO and loop gain low).
    variable f0 [expr {$f1/(1+$vco::step)}] ;# before the step: +5 % from f0 to f1 (19.05 MHz; vco::step, the spec's lock row)
    variable tstep 0.2e-6              ;# step time (aligned to a reference edge); the loop starts locked at f0 from its operating point
    variable tsettle 0.6e-6            ;# locked record starts here after the step; lock is judged to the record's end. The
                                       ;# short form thus requires lock within 0.6 us (the row allows 2 us): a loop that needs
                                       ;# longer shows as not locked here and is judged by the long form (1.2 us)
    # loop C (type II) settles its last 0.1 % with the filter zero's time constant R1 C1 (0.27 us with
    # the first filter, 0.46 us with the re-sized one): measured on loop_c at tt, the divider phase still
    # ramped 0.22 ns per 200 ns (0.11 %) 0.6 us after the step and settled by 0.9 us; with the re-sized
    # filter it was still 0.08 % off (960.79 MHz over the record) 1.0 us after the step, the calculator's
    # linear model says 1.42 us. Its record starts at least this long after the step (the type-I loops
    # have no integrator tail).
    variable settle_min {loop_c 1.6e-6}
    # the quiet run (loops::quiet_job: noise off, from the locked point) records its spur this long after
    # its start; loop C's integrator tail (R1 C1 0.46 us) needs longer: from 0.4 us its tt record still
    # drifted (+327 ppm) with a 3.6 mV ripple at 20 MHz (-43.7 dBc) and at ff it had not locked
    variable quiet_settle {loop_c 1.2e-6 default 0.4e-6}
    variable nspur 8                   ;# locked record: 8 reference periods (0.4 us, 2.5 MHz bins; spurs 8 bins out) in the short
                                       ;# form, for spur and jitter; long form nspur_long (2 us, the jitter row's record)
    variable nspur_long 40
    variable seeds {5}                 ;# noise seeds (long form: seeds_long); the jitter row takes the worst seed
    variable seeds_long {5 6 7}        ;# as many as the jitter row's at (spec/spec.tcl; tcl/conditions.tcl checks)
    # Integration: trapezoidal, 10 ps maximum step (the setting of the VCO tuning curves the bands come
    # from, and of every earlier loop run); the KLU solver comes with the model lines (bench::deck).
    # Device evaluation is ~70 % of a loop deck's time (make ci-time, reports/ci_time.md): of the
    # settings compared there, gear-2 at 20 ps stops with "timestep too small" (loop_a, tt) and
    # trapezoidal at 15 ps keeps both method floors inside their bounds but integrates differently
    # from the tuning bench and the long forms, so it is not taken. The trnoise sources' breakpoints
    # (one every NT = 50 ps, each restarting the integration with a short step) cost about 1.4x: they
    # are the noise the jitter row measures and stay.
    variable noise 1                   ;# 0: every noise source off (method checks only)
    variable tranopt "* integration: trapezoidal (ngspice default), maximum step 10 ps"
    variable tran_step 10p
    variable tran_max 10p
    variable dphi_frac 0.05            ;# reference phase step: 5 % of a period (18 deg)
    variable nphase 16                 ;# periods observed after the phase step (0.8 us): over 8 periods loop_c's step response
                                       ;# still stood at 1.20 (peaking, zero tail) and the figure read 1.92 MHz where reference
                                       ;# phase modulation at two tones gave 2.37 MHz (tests/test_8d_xcheck_loops.tcl)
    variable trise 100e-12
    variable floor_max -60.0           ;# the spur pipeline must show leakage 20 dB below the -40 dBc limit
    variable tie_floor_max 0.5         ;# ps: the jitter method's floor (noiseless record) a tenth of the 5 ps row
    variable loops {loop_a loop_b loop_c}
    # lock cross-check: the phase-error envelope's band, fraction of T_ref. The frequency criterion's
    # 0.1 % (ftol) as a phase excursion at the spec's 2 MHz bandwidth: a phase error moving at the loop's
    # own rate (2 pi bw) holds the frequency within ftol while it stays inside ftol / (2 pi bw) = 80 ps
    variable env_band [expr {1e-3*$f1/(2*acos(-1)*2e6)}]
}
# PWL of the reference: f0 until tstep, then f1; after tphase every edge later by dphi.
# loop: the loop it is for (its settle_min, if any, lengthens the settle after a step).
# lag: the fraction of a period by which the divider's edge lags the reference's at lock. The run
# starts as if locked: the divider preset just after its output rose at t = 0 (loops::state_ic), the
# reference's last rising edge lag x T0 earlier (the level at t = 0 follows from it), its next one
# T0 after that.
proc loops::schedule {{phase 1} {loop ""} {lag 0.0}} {
    variable f0; variable f1; variable tstep; variable tsettle; variable nspur; variable dphi_frac; variable nphase; variable trise
    variable settle_min
    set settle $tsettle
    if {[dict exists $settle_min $loop] && $tstep > 0} { set settle [expr {max($tsettle, [dict get $settle_min $loop])}] }
    set T0 [expr {1.0/$f0}]; set T1 [expr {1.0/$f1}]
    set toff [expr {0.0 - $lag*$T0}]
    set n0 [expr {max(1, int(ceil($tstep/$T0)))}]; set ts [expr {$toff + $n0*$T0}]
    set n1 [expr {int(ceil($settle/$T1))}]; set tspur [expr {$ts + $n1*$T1}]
    set tphase [expr {$tspur + $nspur*$T1}]
    set tend [expr {$phase ? $tphase + $nphase*$T1 : $tphase}]
    set dphi [expr {$phase ? $dphi_frac*$T1 : 0.0}]
    # rising edges
    set edges {}
    for {set i 0} {$i < $n0} {incr i} { lappend edges [list [expr {$toff + $i*$T0}] $T0] }
    for {set t $ts} {$t < $tend + $T1} {set t [expr {$t + $T1}]} {
        lappend edges [list [expr {$t >= $tphase - 1e-12 ? $t + $dphi : $t}] $T1]
    }
    set pwl [pwl $edges]
    return [dict create pwl $pwl tstep $ts tspur $tspur tphase $tphase tend $tend dphi $dphi \
                text [format "%.2f MHz (last edge before the start at %.3f ns) until %.3f us, then %.0f MHz (step %.1f %%); locked record %.3f..%.3f us; reference edges delayed %.3f ns from %.3f us; end %.3f us" \
                          [expr {$f0/1e6}] [expr {$toff*1e9}] [expr {$ts*1e6}] [expr {$f1/1e6}] [expr {100.0*($f1-$f0)/$f0}] [expr {$tspur*1e6}] [expr {$tphase*1e6}] [expr {$dphi*1e9}] [expr {$tphase*1e6}] [expr {$tend*1e6}]]]
}
# the reference PWL from its rising edges {{t T} ..}: high for T/2 after each edge
proc loops::pwl {edges} {
    variable trise
    set pwl ""; set k 0
    foreach e $edges {
        if {[incr k] % 4 == 0} { append pwl "\n+" }
        lassign $e t T
        set h [expr {$T/2}]
        if {$t <= 0} {
            # the edge at or before t = 0: the reference is high from the start until its falling edge
            append pwl [format " 0 @VDD@ %.6e @VDD@ %.6e 0" [expr {$t+$h}] [expr {$t+$h+$trise}]]
            continue
        }
        append pwl [format " %.6e 0 %.6e @VDD@ %.6e @VDD@ %.6e 0" $t [expr {$t+$trise}] [expr {$t+$h}] [expr {$t+$h+$trise}]]
    }
    return $pwl
}
# Band for this corner: vco::operating_point (blocks/vco_csr3/bench.tcl), the one band rule: among the
# bands whose measured curve holds both ends of the step (48 f0 and 48 f1 = fc = 960 MHz), the one whose
# Vcont at the locked point is nearest the middle of the valid window (the locked record's spur,
# jitter and bandwidth are judged there, at the band's full KVCO), with this bench's own start 48 f0
# (48 f1 in a -locked run). Initial Vcont = its Vcont at the starting frequency.
# Returns {band vcont_at_48f0 vcont_at_48f1}.
proc loops::band_for {corner} {
    variable f0
    # the band of the lock row's step (vco::op_rule), in every mode: a -locked run (no step, f0 = f1)
    # runs the design's band too, started at its Vcont for 48 f0
    set op [vco::operating_point $corner]
    set vs [vinterp [dict get $op curve] [expr {48*$f0}]]
    if {$vs eq ""} { error "loops: band [dict get $op band] at $corner does not hold [expr {48e-6*$f0}] MHz" }
    return [list [dict get $op band] $vs [dict get $op vcont]]
}
proc loops::rmwave {w} { expr {[info exists ::env(KEEP_WAVES)] ? "* wave kept (KEEP_WAVES)" : "shell rm -f $w"} }
proc loops::vinterp {pts f} {
    for {set i 0} {$i < [llength $pts]-1} {incr i} {
        lassign [lindex $pts $i] v0 f0; lassign [lindex $pts $i+1] v1 f1
        if {($f0-$f)*($f1-$f) <= 0 && $f1 != $f0} { return [expr {$v0 + ($f-$f0)*($v1-$v0)/($f1-$f0)}] }
    }
    return ""
}
# The blocks a loop deck includes; a fault or an extracted view replaces one by name (-override).
proc loops::includes {override} {
    set d [dict create]
    foreach b {vco_csr3 div48 xor_pd nonoverlap mssf ssf pfd cp rcfilt} { dict set d $b [file join $bench::root blocks $b $b.spice] }
    dict for {b f} $override { if {![dict exists $d $b]} { error "loops: no block $b to override" }; dict set d $b [file normalize $f] }
    return $d
}
# The ring-stage noise of a corner: .noise sizing and the generator's unit scale (benches/jitter).
proc loops::noise_for {corner vnet} {
    if {[info commands ::jit::noise_lines] eq ""} { uplevel #0 [list source [file join $loops::here .. jitter bench.tcl]] }
    set nsize::vconet [expr {$vnet eq [file join $bench::root blocks vco_csr3 vco_csr3.spice] ? "" : $vnet}]
    set sz [nsize::main $corner]
    set uj [calib::unit_job $sz noise_unit/$corner]
    set ur [dict get [bench::run [list $uj] -jobs 1] [dict get $uj name]]
    if {[dict get $ur status] ne "PASS"} { error "loops: noise unit calibration failed at $corner: [dict get $ur cause]" }
    return [list $sz [dict get $ur values flick_c]]
}
# The state a loop deck starts in (bench .ic, held during the operating point): the divider just
# after its output rose, and loop C's PFD reset. The latches of div48 and the PFD have more than one
# DC solution, so without it the operating point picks one by the solver's path: measured, Sparse 1.3
# and KLU started loop_b at ss/125 with fb high and low (t3, t4 and the XOR output differing) and the
# two runs acquired along different paths (mean output 961.08 / 959.99 MHz over the record).
# div48 after a rising edge of out: every ripple stage has just toggled high (q1, t1..t4 rise
# together); each static master-slave stage Tk (clock t(k-1), master open while the clock is low)
# then holds master = 1, slave = 0, tk = 1, tkb = 0, Tk_cb = 0; the TSPC toggle T1 (clock q1, in
# evaluation) holds s1 = 0, s2 = 1, t1b = 0; the /3 pair has gone 00 -> 10 (F1: s1 = 0, s2 = 1,
# q1b_n = 0; F2: s1 = 0, s2 = 0, q2b = 1). The input buffer and the stacks' inner nodes are left to
# the operating point. PFD reset: x = 0, y = 1 (q = 0) in both flip-flops.
proc loops::state_ic {loop vdd} {
    set div {F1_s1 0 F1_s2 1 q1b_n 0 q1 1 q1b 0 F2_s1 0 F2_s2 0 q2b 1 T1_s1 0 T1_s2 1 t1b 0 t1 1}
    foreach k {2 3 4} { lappend div T${k}_cb 0 T${k}_m 1 T${k}_mb 0 T${k}_s 0 t$k 1 t${k}b 0 }
    lappend div out 1 outb 0
    set blocks [list div48 xl.xdiv $div]
    if {$loop eq "loop_c"} { lappend blocks pfd xl.xpfd {ux 0 uy 1 uq 0 dx 0 dy 1 dq 0} }
    set ic ""
    foreach {b inst nodes} $blocks {
        set net [bench::_slurp [file join $bench::root blocks $b $b.spice]]
        dict for {n v} $nodes {
            # a renamed node would leave the state open again: refuse rather than preset nothing
            if {![regexp "\\s$n\\s" $net]} { error "loops::state_ic: no node $n in blocks/$b/$b.spice" }
            append ic " v($inst.$n)=[expr {$v ? $vdd : 0}]"
        }
    }
    return $ic
}
# The divider's lag behind the reference at lock, as a fraction of a period: the XOR loops hold
# Vcont near the XOR's average, VDD x phase / pi (the start estimate; the loop settles the rest
# before the step); the PFD loop locks at zero phase.
proc loops::lag_for {loop vc vdd} { expr {$loop eq "loop_c" ? 0.0 : 0.5*$vc/$vdd} }
# A bench-only copy of a loop netlist with a 0 V sense source in each block's supply pin (the same
# subcircuit, the same devices): one run gives each block's mean supply current beside i(vdd), for the
# power cross-check. The signed-off netlist blocks/<loop>/<loop>.spice is not changed.
# Returns {copy {instance ..}} (the blocks with a vdd pin, in netlist order).
proc loops::sense_net {loopnet} {
    set out "* BENCH-ONLY copy of [bench::rel $loopnet] (benches/loops/bench.tcl loops::sense_net): a 0 V sense\n"
    append out "* source Vs<inst> between vdd and each block's supply pin, for the blocks' supply currents.\n"
    set names {}; set srcs ""
    foreach line [split [string trimright [bench::_slurp $loopnet] \n] \n] {
        if {[regexp -nocase {^\.ends} $line]} { append out $srcs }
        if {[regexp {^(X\S+)\s+(.*)$} $line -> inst rest]} {
            set toks [regexp -all -inline {\S+} $rest]
            set pins [lrange $toks 0 end-1]
            set i [lsearch -exact $pins vdd]
            if {$i >= 0} {
                set n [string tolower $inst]
                lappend names $n
                append srcs "Vs$n vdd vdd_$n 0\n"
                set line "$inst [join [lreplace $pins $i $i vdd_$n] { }] [lindex $toks end]"
            }
        }
        append out $line\n
    }
    set f [file join $bench::root build loops sense [file tail $loopnet]]
    file mkdir [file dirname $f]
    if {[bench::_slurp $f] ne $out} { set ch [open $f w]; puts -nonewline $ch $out; close $ch }
    return [list $f $names]
}
# Reference phase modulation (the bandwidth cross-check): tones {f A ..} (Hz, s of edge time) on
# the reference edges from t = 0, their amplitude ramped in (raised cosine) over pm_ramp; the loop
# started locked at 48 f1; the fit window pm_fit0..pm_tend. Tones at whole cycles of the window.
namespace eval loops {
    variable pm_ramp 0.25e-6
    variable pm_fit0 0.5e-6
    variable pm_tend 1.7e-6
    # 1.2 us window: 0.833 MHz (1 cycle, in the peaking region, bw/2.3) and 1.667 MHz (2 cycles, near the
    # 1.9 MHz bw); each 2 % of a reference period (1 ns), together inside the phase step's 5 % (the same
    # linear range). Measured on a 2.05 us run (tones 0.667 and 2 MHz): the fitted |H| moved by 0.05 dB or
    # less between windows starting 0.5 and 0.6 us (residual 6 ps), by 0.17 dB from 0.4 us (the start's
    # settling: residual 17 ps)
    variable pm_tones [list [expr {1/($pm_tend-$pm_fit0)}] 1e-9 [expr {2/($pm_tend-$pm_fit0)}] 1e-9]
}
proc loops::pm_edges {tend} {
    variable f1; variable pm_ramp; variable pm_tones
    set T [expr {1.0/$f1}]; set edges {}
    for {set k 0} {$k*$T < $tend + $T} {incr k} {
        set t [expr {$k*$T}]; set d 0.0
        set env [expr {$t >= $pm_ramp ? 1.0 : 0.5 - 0.5*cos(acos(-1)*$t/$pm_ramp)}]
        foreach {f a} $pm_tones { set d [expr {$d + $env*$a*sin(2*acos(-1)*$f*$t)}] }
        lappend edges [list [expr {$t + $d}] $T]
    }
    return $edges
}
proc loops::job {loop corner div tag {vnet ""} {phase 1} {override {}} {seed 5} {pm 0}} {
    variable here; variable nspur
    if {$vnet ne ""} { dict set override vco_csr3 $vnet }
    set inc [includes $override]
    set vnet [dict get $inc vco_csr3]
    set vdd [dict get [corners::parse $corner] vdd]
    set bits [vco::bandpins $vnet]
    lassign [band_for $corner] band vc0 vc1
    if {$pm} {
        # the PM run starts locked at 48 f1 (no step), the reference modulated from t = 0
        set vc0 $vc1
        set pwl [pwl [pm_edges $loops::pm_tend]]
        set s [dict create pwl $pwl tstep 0.0 tspur $loops::pm_fit0 tphase $loops::pm_tend tend $loops::pm_tend dphi 0.0 \
                   text [format "%.0f MHz from t = 0, edges phase-modulated by tones {f (Hz) amplitude (s)} {%s} (raised-cosine ramp over %.2f us); fit window %.2f..%.2f us" \
                             [expr {$loops::f1/1e6}] $loops::pm_tones [expr {$loops::pm_ramp*1e6}] [expr {$loops::pm_fit0*1e6}] [expr {$loops::pm_tend*1e6}]]]
    } else {
        set s [schedule $phase $loop [lag_for $loop $vc0 $vdd]]
    }
    set src [vco::band_sources $bits $band $vdd]
    # the supply preset on the VCO's own supply net: the sense copy leaves vdd with voltage sources only,
    # where KLU cannot hold an .ic
    set ics "v(vcont)=$vc0 v(xl.xvco.n1)=0 [vco::bias_ic $vnet $corner $band $vc0 xl.xvco xl.vdd_xvco][state_ic $loop $vdd]"
    switch -- $loop { loop_a { append ics " v(xl.xf.va)=$vc0" } loop_c { append ics " v(xl.xf.nz)=$vc0" } }
    set divnote "transistor-level div48"
    set incl ""; dict for {b f} $inc { append incl ".include $f\n" }
    set dir [file join $bench::root build loops $tag $loop $corner [expr {$pm ? "pm" : ($seed == 5 ? "" : "s$seed")}]]
    set deck [file join $dir tb_loop.sp]
    set py [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    # the loop through its bench-only sense copy: each block's supply current in columns 5.. of the wave
    lassign [sense_net [file join $bench::root blocks $loop $loop.spice]] loopnet blks
    set isense [join [lmap b $blks {format "v.xl.vs%s#branch" $b}] " "]
    if {$pm} {
        set args [format "--vdd %s --fref1 %s --tend %.6e --pm %s --pm-t0 0 --pm-fit0 %.6e" $vdd $loops::f1 [dict get $s tend] $loops::pm_tones [dict get $s tspur]]
    } else {
        set args [format "--vdd %s --fref1 %s --tstep %.6e --tspur %.6e --nspur %d --tphase %.6e --dphi %.6e --tend %.6e" \
                      $vdd $loops::f1 [dict get $s tstep] [dict get $s tspur] $nspur [dict get $s tphase] [dict get $s dphi] [dict get $s tend]]
        # cross-check keys: the step response's |H| at the PM run's tones, the phase-error envelope
        append args [format " --hf %s --env-band %s" [join [lmap {f a} $loops::pm_tones {set f}] :] $loops::env_band]
    }
    # (':' separates a list: ngspice's shell command splits its line at commas)
    append args " --iblk [join $blks :]"
    # jitter over the locked record (the spur's record): least-squares ideal clock, columns out / vcont
    set jargs [format "--vdd %s --t0 %.6e --t1 %.6e --col-out 4 --col-vc 3 --series %s --pn %s" $vdd [dict get $s tspur] [dict get $s tphase] \
                   [file join $dir tie.txt] [file join $dir pn.txt]]
    lassign [noise_for $corner $vnet] sz fc
    set noise [expr {$loops::noise && !$pm ? [jit::noise_lines $sz xl.xvco $fc] : "* noise sources off (-noise 0 or the PM run: a method check, not a design result)"}]
    # the VCO tuning summary (band, Vcont) includes the wiring estimate on the ring nodes: so does the loop
    if {$vnet eq [file join $bench::root blocks vco_csr3 vco_csr3.spice]} { append noise "\n[vco::wire_lines xl.xvco]" }
    bench::deck [file join $here tb_loop.sp] $deck $corner [dict create includes $incl loop $loop loopnet $loopnet \
        sensenote "Power: the loop through a bench-only copy of its netlist with a 0 V source in each block's supply ([join $blks {, }]); the signed-off netlist is unchanged" \
        sensesave " $isense" sensewr " $isense" \
        divnote $divnote schedule [dict get $s text] refpwl [dict get $s pwl] bandsrc $src bandpins $bits ics $ics \
        noise $noise sizing [jit::sizing_text $sz $fc] nseed $seed tranopt $loops::tranopt tstep $loops::tran_step tmax $loops::tran_max jargs $jargs \
        tstop [format %.6e [expr {[dict get $s tend] + 5e-9}]] tp0 [format %.6e [dict get $s tspur]] tp1 [format %.6e [dict get $s tphase]] \
        wave [file join $dir wave.txt] python $py args "$args --trace [file join $dir trace.txt] --spec [file join $dir spectrum.txt]" rmwave [rmwave [file join $dir wave.txt]]]
    set keys [expr {$pm ? {pm_hdb_1 pm_hdb_2 power} : [concat {power lock_us spur_dbc spe_deg vcont_lock tie_ps fout_mhz} [expr {$phase ? "bw_mhz" : ""}]]}]
    return [dict create name $tag/$loop/$corner/[expr {$pm ? "pm" : "s$seed"}] bench [expr {$pm ? "$loop/pm" : $loop}] corner $corner deck $deck seed $seed \
                tstep [dict get $s tstep] tspur [dict get $s tspur] tphase [dict get $s tphase] \
                keys $keys loop $loop band $band vc0 $vc0 div $div blocks $blks \
                phase $phase override $override]
}
# The spur method's floor: the same pipeline on the VCO at constant Vcont (no loop).
proc loops::floor_job {corner tag {vnet ""}} {
    variable here
    if {$vnet eq ""} { set vnet [file join $bench::root blocks vco_csr3 vco_csr3.spice] }
    set vnet [file normalize $vnet]
    set vdd [dict get [corners::parse $corner] vdd]
    set bits [vco::bandpins $vnet]
    # at the locked point (960 MHz: the loops' record) with the wiring estimate the loops carry
    # (without it, at the Vcont of the tuning curves' 914 MHz point, the floor's ring ran at 1118 MHz
    # at tt; with it, at the 960 MHz point, 956 MHz: reports/ci_time.md)
    lassign [band_for $corner] band - vc0
    set src [vco::band_sources $bits $band $vdd]
    set wire [expr {$vnet eq [file normalize [file join $bench::root blocks vco_csr3 vco_csr3.spice]] ? [vco::wire_lines xvco] : "* extracted VCO: its own wiring"}]
    set dir [file join $bench::root build loops $tag floor $corner]
    set deck [file join $dir tb_floor.sp]
    set py [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    # the VCO's filtered bias nodes preset at their operating point (they settle over microseconds from 0)
    set bic [vco::bias_ic $vnet $corner $band $vc0 xvco]
    bench::deck [file join $here tb_floor.sp] $deck $corner [dict create vconet $vnet vc0 $vc0 bandsrc $src bandpins $bits biasic $bic wire $wire \
        tranopt $loops::tranopt tstep $loops::tran_step tmax $loops::tran_max \
        tstop [format %.6e [expr {0.1e-6 + ($loops::nspur + 1)/$loops::f1}]] nspur $loops::nspur \
        wave [file join $dir wave.txt] python $py rmwave [rmwave [file join $dir wave.txt]]]
    return [dict create name $tag/floor/$corner bench spur_floor corner $corner deck $deck keys {floor_dbc fout_mhz tfloor_tie_ps}]
}
# The VCO's fine-path gain at the reference harmonics (the spur cross-check): the VCO (tuning bench load)
# at the 960 MHz point of the lock band, Vcont modulated by fm_amp at fm_low (below the bias poles: the tuning
# curve's slope read the same way) and at k fREF, k = 1..5; 0.5 us record after 0.1 us, no noise.
namespace eval loops { variable fm_amp 1e-3; variable fm_low 2e6; variable fm_rec 0.5e-6 }
proc loops::fm_job {corner tag {vnet ""}} {
    variable here; variable fm_amp; variable fm_low; variable fm_rec; variable f1
    if {$vnet eq ""} { set vnet [file join $bench::root blocks vco_csr3 vco_csr3.spice] }
    set vnet [file normalize $vnet]
    set vdd [dict get [corners::parse $corner] vdd]
    set bits [vco::bandpins $vnet]
    lassign [band_for $corner] band - vc0
    set tones [list $fm_low $fm_amp]
    foreach k {1 2 3 4 5} { lappend tones [expr {$k*$f1}] $fm_amp }
    set src ""; set n vcont; set i 0
    foreach {f a} $tones { append src [format "Vfm%d %s fm%d sin(0 %g %g)\n" $i $n $i $a $f]; set n fm$i; incr i }
    append src "Vc $n 0 $vc0"
    set wire [expr {$vnet eq [file normalize [file join $bench::root blocks vco_csr3 vco_csr3.spice]] ? [vco::wire_lines xvco] : "* extracted VCO: its own wiring"}]
    set dir [file join $bench::root build loops $tag fm $corner]
    set deck [file join $dir tb_fm.sp]
    set py [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    bench::deck [file join $here tb_fm.sp] $deck $corner [dict create vconet $vnet vcsrc $src bandsrc [vco::band_sources $bits $band $vdd] bandpins $bits \
        biasic [vco::bias_ic $vnet $corner $band $vc0 xvco] wire $wire cload $vco::cload tones "Vcont $vc0 V, band $band, tones {f (Hz) amplitude (V)} {$tones}" \
        tranopt $loops::tranopt tstep $loops::tran_step tmax $loops::tran_max tstop [format %.6e [expr {0.1e-6 + $fm_rec}]] fm $tones \
        wave [file join $dir wave.txt] python $py rmwave [rmwave [file join $dir wave.txt]]]
    return [dict create name $tag/fm/$corner bench vco_fm corner $corner deck $deck band $band vc0 $vc0 tones $tones \
                keys [concat [lmap i {1 2 3 4 5 6} {set _ fm_k_$i}] fm_fout_mhz]]
}
# The quiet run: the loop started at its locked point (reference at 20 MHz from t = 0, Vcont and the filter
# preset to the 960 MHz value, as -locked), every noise source off; the spur over a locked record
# quiet_settle later, then (phase 1) the reference phase step and its 16 periods (bandwidth). With the ring's
# noise on, the bins around each k fREF line held -41 dBc at tt over the 0.4 us record (2.5 MHz bins), 18 dB
# above the line narrow-band FM predicts from the Vcont ripple, and the phase-step figure of loop C read
# 1.92 MHz over 8 periods, 2.02 over 16, 2.34 over 16 from 0.4 us later, where reference phase modulation gave
# 2.37 MHz (tests/test_8d_xcheck_loops.tcl): spur and bandwidth are read without the noise.
proc loops::quiet_job {loop corner tag vnet override phase} {
    set qs $::loops::quiet_settle
    set keep [list $::loops::f0 $::loops::tstep $::loops::tsettle $::loops::noise]
    set ::loops::f0 $::loops::f1; set ::loops::tstep 0.0; set ::loops::noise 0
    set ::loops::tsettle [expr {[dict exists $qs $loop] ? [dict get $qs $loop] : [dict get $qs default]}]
    try {
        set j [job $loop $corner transistor ${tag}_quiet $vnet $phase $override 5]
    } finally { lassign $keep ::loops::f0 ::loops::tstep ::loops::tsettle ::loops::noise }
    return $j
}
# the schedule as loaded: every loops::main starts from it (a -locked or long run changes it)
namespace eval loops { variable sched0 [list f0 $f0 tstep $tstep tsettle $tsettle nspur $nspur nphase $nphase] }
proc loops::main {argv} {
    dict for {k v} $loops::sched0 { set loops::$k $v }
    set mode [lindex $argv 0]
    # -fault NAME: a planted-fault run; its rows are recorded under dut <loop>+NAME (never the design)
    set opt [dict merge [dict create -loops $loops::loops -corners "" -tag "" -vco "" -override {} -fault "" -seeds "" -floor 1] [lrange $argv 1 end]]
    set plan {}
    switch -- $mode {
        ci {
            # every CI corner; bandwidth (phase step) at typical only in the short form; 1 us record
            foreach l [dict get $opt -loops] { foreach c [corners::ci] { lappend plan $l $c [expr {$c eq "tt_27_1.80"}] } }
            set seeds $loops::seeds
        }
        long {
            # the rows' own conditions (spec/spec.tcl at): every sign-off corner for the bandwidth (a phase
            # step in every run), the 2 us record with three seeds at the CI corners for the jitter row
            set loops::nspur $loops::nspur_long; set loops::tsettle 1.2e-6; set loops::nphase 16
            set cs [corners::signoff]
            foreach l [dict get $opt -loops] { foreach c $cs { lappend plan $l $c 1 } }
            set seeds $loops::seeds_long
        }
        default { error "usage: bench.tcl ci|long ?-loops L? ?-corners L?" }
    }
    if {[dict get $opt -seeds] ne ""} { set seeds [dict get $opt -seeds] }
    # -locked 1 (the planted-fault runs): no frequency step; the reference at 20 MHz from the start,
    # Vcont preset at the 960 MHz value, the locked record after 0.4 us (spur, jitter, power only)
    if {[dict exists $opt -locked] && [dict get $opt -locked]} {
        set loops::f0 $loops::f1; set loops::tstep 0.0; set loops::tsettle 0.4e-6
        set plan [lmap {l c d} $plan {list $l $c 0}]; set plan [concat {*}$plan]
    }
    # -noise 0: every noise source off, rows kept out of build/results (a method check, not the design)
    if {[dict exists $opt -noise]} { set loops::noise [dict get $opt -noise] }
    # -tranopt/-tmax: the integration settings, for the step-size comparison (reports/ci_time.md)
    foreach {k v} {-tranopt tranopt -tmax tran_max} { if {[dict exists $opt $k]} { set loops::$v [dict get $opt $k] } }
    if {[dict get $opt -corners] ne ""} {
        set p2 {}; foreach {l c d} $plan { if {$c in [dict get $opt -corners]} { lappend p2 $l $c $d } }; set plan $p2
    }
    set tag [dict get $opt -tag]; if {$tag eq ""} { set tag loops_$mode }
    # in the suite's plan mode, the noise sizing of every corner is planned at once (each corner's
    # chain .noise -> bias .noise -> unit calibration would otherwise take one plan pass per step)
    if {$bench::planning} {
        set n0 [llength $bench::planned]
        set ov [dict get $opt -override]; if {[dict get $opt -vco] ne ""} { dict set ov vco_csr3 [dict get $opt -vco] }
        set vnet [dict get [includes $ov] vco_csr3]
        foreach c [lsort -unique [lmap {l c d} $plan {set c}]] { catch {noise_for $c $vnet} }
        if {[llength $bench::planned] > $n0} { error "BENCH-PLAN: noise sizing planned" }
    }
    set jobs {}
    foreach {l c ph} $plan {
        # extra seeds only where the jitter row is judged (the CI corners)
        set sds [expr {$c in [corners::ci] ? $seeds : [lindex $seeds 0]}]
        foreach sd $sds {
            # with the noise on, the phase step (bandwidth) runs in the quiet run, not in this one
            set phm [expr {$loops::noise ? 0 : $ph}]
            lappend jobs [dict merge [job $l $c transistor $tag [dict get $opt -vco] $phm [dict get $opt -override] $sd] [dict create nseeds [llength $sds] wantbw $ph]]
        }
    }
    set all $jobs
    if {[dict get $opt -floor]} { set fj [floor_job tt_27_1.80 $tag [dict get $opt -vco]]; set all [concat [list $fj] $jobs] }
    set res [bench::run $all]
    set floor ""; set tfloor ""
    if {[dict get $opt -floor]} {
        set fr [dict get $res [dict get $fj name]]
        if {[dict get $fr status] eq "PASS"} {
            set floor [dict get $fr values floor_dbc]
            set tfloor [dict get $fr values tfloor_tie_ps]
            puts [format "  spur method floor (VCO + divider at constant Vcont, no noise, tt): %.1f dBc; jitter method floor (TIE) %.3f ps" $floor $tfloor]
        } else { puts "  spur method floor: FAIL [dict get $fr cause]" }
    } else {
        # a fault run judges its spur with the design run's floor
        set sf [file join $bench::root build loops loops_$mode summary.tcl]
        if {[file exists $sf]} { source $sf }
    }
    # spur and bandwidth rows: a quiet run from the locked point for each loop and corner whose noisy run locked
    set quietres {}
    if {$loops::noise} {
        set sj {}
        foreach j $jobs {
            if {[dict get $j seed] != [lindex $seeds 0] || [dict get $res [dict get $j name] status] ne "PASS"} continue
            lappend sj [quiet_job [dict get $j loop] [dict get $j corner] $tag [dict get $opt -vco] [dict get $opt -override] [dict get $j wantbw]]
        }
        if {[llength $sj]} {
            set sres [bench::run $sj]
            foreach x $sj { dict set quietres [dict get $x loop]|[dict get $x corner] [dict merge $x [dict get $sres [dict get $x name]]] }
        }
    }
    set rf [bench::rowsfile $tag]; bench::reset $tag
    if {!$loops::noise || [dict exists $opt -tmax]} { set rf [file join $bench::root build loops $tag rows.tsv]; file delete -force $rf }
    set summary {}
    set jit {}; set jcd {}
    foreach j $jobs {
        set r [dict get $res [dict get $j name]]; set v [dict get $r values]
        set l [dict get $j loop]; set c [dict get $j corner]; set sd [dict get $j seed]
        set note "band [dict get $j band], divider [dict get $j div]"
        if {[dict get $opt -fault] ne ""} { set l $l+[dict get $opt -fault]; append note "; PLANTED FAULT [dict get $opt -fault]" }
        set first [expr {$sd == [lindex $seeds 0]}]
        # what the run applied (tcl/conditions.tcl holds it against the spec): the lock row is judged
        # over the window from the step to the record's end, the locked record for spur and jitter
        set win [expr {[dict get $j tphase] - [dict get $j tstep]}]
        set rec [expr {[dict get $j tphase] - [dict get $j tspur]}]
        set cd0 [bench::conds [dict get $j deck]]
        set cd [format "%s record=%.4g seeds=%d" $cd0 $rec [dict get $j nseeds]]
        # a lock window shorter than the lock row's is a screen (lock_1us), never the row (spec::judged_id);
        # its record is that window
        set lockid [spec::judged_id lock $win]
        set cdl [format "%s record=%.4g seeds=%d" $cd0 $win [dict get $j nseeds]]
        if {[dict get $r status] ne "PASS"} {
            # a run whose analysis found no lock still measured what does not need one (power); every
            # other row records the cause
            if {$first} {
                foreach {row key scale} [concat [list $lockid lock_us 1] {spur spur_dbc 1 power power 1e3} [expr {[dict get $j wantbw] ? "bw bw_mhz 1" : ""}]] {
                    set cdx [expr {$row eq $lockid ? $cdl : $cd}]
                    if {$row eq "power" && [dict exists $v $key]} {
                        bench::record $rf $row $l $c [expr {[dict get $v $key]*$scale}] "$note; [dict get $r cause]" $cdx
                    } else { bench::record $rf $row $l $c "" [dict get $r cause] $cdx }
                }
            }
            set why [dict get $r cause]
            if {[dict exists $v fout_mhz]} { append why " (mean output [format %.3f [dict get $v fout_mhz]] MHz over the record, TIE [format %.1f [dict get $v tie_ps]] ps)" }
            dict lappend jit $l|$c [list $sd "" $why]
        } else {
            if {$first} {
                bench::record $rf $lockid $l $c [dict get $v lock_us] $note $cdl
                # spur and bandwidth: from the quiet run (noise on: loops::quiet_job, one per locked loop and
                # corner); a noise-off run (-noise 0) carries them itself
                set sr [expr {$loops::noise ? [dict get $quietres [dict get $j loop]|$c] : [dict merge $j $r]}]
                set cds [format "%s record=%.4g seeds=1" [bench::conds [dict get $sr deck]] [expr {[dict get $sr tphase] - [dict get $sr tspur]}]]
                set qn [format "quiet run (noise off) from the locked point, record %.2f..%.2f us" [expr {[dict get $sr tspur]*1e6}] [expr {[dict get $sr tphase]*1e6}]]
                if {[dict get $sr status] ne "PASS"} {
                    bench::record $rf spur $l $c "" "$qn: [dict get $sr cause]" $cds
                } elseif {$floor ne "" && $floor < $loops::floor_max} {
                    bench::record $rf spur $l $c [dict get $sr values spur_dbc] "$note; $qn; method floor [format %.1f $floor] dBc" $cds
                } else {
                    bench::record $rf spur $l $c "" "spur method floor [expr {$floor eq "" ? "not measured" : [format "%.1f dBc" $floor]}] not below $loops::floor_max dBc: spur figure meaningless" $cds
                }
                bench::record $rf power $l $c [expr {[dict get $v power]*1e3}] $note $cd
                if {[dict get $j wantbw]} {
                    set qn [format "quiet run (noise off): phase step at %.2f us, %d periods" [expr {[dict get $sr tphase]*1e6}] $loops::nphase]
                    if {[dict get $sr status] eq "PASS" && [dict exists $sr values bw_mhz]} {
                        bench::record $rf bw $l $c [dict get $sr values bw_mhz] "$note; $qn" $cds
                    } else { bench::record $rf bw $l $c "" "$qn: [dict get $sr cause]" $cds }
                }
            }
            # jitter only from a locked record: the mean output frequency at 960 MHz
            if {abs([dict get $v fout_mhz] - 960.0) > 0.1} {
                dict lappend jit $l|$c [list $sd "" "not locked over the jitter record (mean [dict get $v fout_mhz] MHz)"]
            } else { dict lappend jit $l|$c [list $sd [dict get $v tie_ps] ""] }
        }
        dict set jcd $l|$c $cd
        dict set summary $l $c s$sd [dict merge [dict remove $j keys] [dict create status [dict get $r status] cause [dict get $r cause] values $v]]
        if {$first} { dict set summary $l $c [dict merge [dict get $summary $l $c] [dict remove $j keys] [dict create status [dict get $r status] cause [dict get $r cause] values $v]] }
        if {$first && [dict exists $quietres [dict get $j loop]|$c]} {
            set sr [dict get $quietres [dict get $j loop]|$c]
            dict set summary $l $c quiet [dict create status [dict get $sr status] cause [dict get $sr cause] values [dict get $sr values] deck [dict get $sr deck]]
            set qv [dict get $sr values]
            puts [format "  %-7s %-13s     quiet run (noise off, from the locked point): %s" $l $c [expr {[dict get $sr status] eq "PASS" ? [format "spur %.1f dBc bw %s MHz (f %.4f MHz, Vc %.3f V)" [dict get $qv spur_dbc] [expr {[dict exists $qv bw_mhz] ? [format %.2f [dict get $qv bw_mhz]] : "-"}] [dict get $qv fout_mhz] [dict get $qv vcont_lock]] : [dict get $sr cause]}]]
        }
        puts [format "  %-7s %-13s s%-2d %s" $l $c $sd [expr {[dict get $r status] eq "PASS" ? [format "lock %.3f us spur %.1f dBc bw %s MHz P %.3f mW spe %.1f deg Vc %.3f V TIE %.2f ps f %.4f MHz" [dict get $v lock_us] [dict get $v spur_dbc] [expr {[dict exists $v bw_mhz] ? [format %.2f [dict get $v bw_mhz]] : "-"}] [expr {[dict get $v power]*1e3}] [dict get $v spe_deg] [dict get $v vcont_lock] [dict get $v tie_ps] [dict get $v fout_mhz]] : [dict get $r cause]}]]
    }
    # the jitter row: the worst seed (a seed with no value makes the row "no value")
    dict for {k lst} $jit {
        lassign [split $k |] l c
        set worst ""; set why ""
        foreach x $lst { lassign $x sd val cause; if {$val eq ""} { set why "seed $sd: $cause"; break }; if {$worst eq "" || $val > $worst} { set worst $val } }
        set rec [format "%.2f us locked record, seeds %s, worst of [llength $lst]" [expr {$loops::nspur/20.0}] [join [lmap x $lst {lindex $x 0}] ,]]
        # the jitter row needs the spec's record and seeds (spec/spec.tcl at): a shorter record or fewer
        # seeds is the screen jitter_0.4us / jitter_1seed (spec::judged_id), never the row
        set jid [spec::judged_id jitter [expr {$loops::nspur/$loops::f1}] [llength $lst]]
        set cd [dict get $jcd $k]
        if {$why ne ""} { bench::record $rf $jid $l $c "" "$why ($rec)" $cd } else { bench::record $rf $jid $l $c $worst "TIE rms, least-squares ideal clock; $rec" $cd }
    }
    file mkdir [file join $bench::root build loops $tag]
    set f [open [file join $bench::root build loops $tag summary.tcl] w]; puts $f [list set loopsum $summary]; puts $f [list set floor $floor]; puts $f [list set tfloor $tfloor]; close $f
    return $summary
}

# ============================================================ static phase error and capture range
# Both modes lock a loop from a preset start with the reference at one constant frequency
# (tb_lock.sp), transistor-level divider throughout.
#   phase   : the 960 MHz band of the corner, the reference stepped so that the locked Vcont lands
#             at each of $phase_vc; mean phase of the divider edge after the reference edge over a
#             locked record, against eq. 3.4 (calc pll::kpd_mssf, tau1 from calc's sizing) for loop A.
#   capture : the VCO started at a range of frequencies (preset Vcont and filter capacitors, and a
#             band-code offset, band 0, with the reference moved into that band) and whether it locks
#             by the end of the record; loop A against eq. 3.7/3.8 (calc pll::capture).
namespace eval loops {
    variable phase_vc {0.6 0.8 1.0 1.3}        ;# target locked Vcont, long form (0.5 V: the tuning knee, see ci below)
    variable phase_settle 0.8e-6               ;# record starts on the first reference edge after this (start-up kick + reacquisition ~0.6 us)
    variable phase_nrec 8                      ;# locked record, reference periods
    variable cap_tend 1.2e-6                   ;# capture record length
    variable cap_nlast 8                       ;# lock judged over the last 8 reference periods (0.4 us)
    variable cap_vinit {0.0 0.6 1.2 1.8}
}
proc loops::refpwl {f tend} {
    variable trise
    set T [expr {1.0/$f}]; set h [expr {$T/2}]; set pwl ""; set k 0
    for {set i 0} {$i*$T < $tend + $T} {incr i} {
        set t [expr {$i*$T}]
        if {[incr k] % 4 == 0} { append pwl "\n+" }
        append pwl [format " %.6e 0 %.6e @VDD@ %.6e @VDD@ %.6e 0" $t [expr {$t+$trise}] [expr {$t+$h}] [expr {$t+$h+$trise}]]
    }
    return $pwl
}
# VCO alone (tb_tuning of vco_csr3, Cload for the divider's input) at some bands over Vcont 0..VDD:
# capture uses it for the reference of the widest starts.
proc loops::tune_job {corner bands vconts tag {vnet ""}} {
    if {$vnet eq ""} { set vnet [file join $bench::root blocks vco_csr3 vco_csr3.spice] }
    set vnet [file normalize $vnet]
    set vdd [dict get [corners::parse $corner] vdd]
    set bits [vco::bandpins $vnet]
    set src ""; foreach b $bits { append src "Vb_$b $b 0 0\n" }
    set t ""; set keys {}
    foreach code $bands {
        foreach {b v} [vco::band_levels $bits $code $vdd] { append t "alter vb_$b dc=$v\n" }
        foreach vc $vconts {
            append t "alter vc dc=$vc\ntran 10p 100n uic\n"
            append t "meas tran t20 trig v(out) val=[expr {$vdd/2}] rise=6 targ v(out) val=[expr {$vdd/2}] rise=26\n"
            append t "let f = 20/t20\necho \"f $code $vc\" \$&f >> @MEAS@\ndestroy all\n"
        }
    }
    set deck [file join $bench::root build loops $tag tune $corner tb_tuning.sp]
    bench::deck [file join $bench::root blocks vco_csr3 tb_tuning.sp] $deck $corner \
        [dict create netlist $vnet cload $vco::cload bandsrc $src bandpins $bits sweep $t]
    return [dict create name $tag/tune/$corner bench vco_tune corner $corner deck $deck keys {} bands $bands vconts $vconts]
}
proc loops::finterp {pts vc} {
    for {set i 0} {$i < [llength $pts]-1} {incr i} {
        lassign [lindex $pts $i] v0 f0; lassign [lindex $pts $i+1] v1 f1
        if {($v0-$vc)*($v1-$vc) <= 0 && $v1 != $v0} { return [expr {$f0 + ($vc-$v0)*($f1-$f0)/($v1-$v0)}] }
    }
    return ""
}
# one tb_lock run: loop at a band, constant reference fref, start Vcont vinit, record to tend
proc loops::lock_job {loop corner band fref vinit tend tag name purpose analyse keys {override {}} {vnet ""} {jwin ""}} {
    variable here
    if {$vnet ne ""} { dict set override vco_csr3 $vnet }
    set inc [includes $override]
    set vdd [dict get [corners::parse $corner] vdd]
    set bits [vco::bandpins [dict get $inc vco_csr3]]
    set src [vco::band_sources $bits $band $vdd]
    set ics "v(vcont)=$vinit v(xl.xvco.n1)=0 [vco::bias_ic [dict get $inc vco_csr3] $corner $band $vinit xl.xvco][state_ic $loop $vdd]"
    switch -- $loop { loop_a { append ics " v(xl.xf.va)=$vinit" } loop_c { append ics " v(xl.xf.nz)=$vinit" } }
    # loop A: the XOR output and S1's gate too (the phase analysis times S1's window against the XOR)
    set saves ""; set s1arg ""
    if {$loop eq "loop_a"} { set saves " v(xl.xo) v(xl.p1)"; set s1arg " --s1" }
    set incl ""; dict for {b f} $inc { append incl ".include $f\n" }
    set dir [file join $bench::root build loops $tag $loop $corner $name]
    set deck [file join $dir tb_lock.sp]
    if {$loops::rejudge} {
        # re-analyse: judge the results already on disk, write no deck (it would clear them)
        return [dict create name $tag/$loop/$corner/$name bench $loop/$name corner $corner deck $deck keys $keys \
                    loop $loop band $band fref $fref vinit $vinit]
    }
    set py [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    bench::deck [file join $here tb_lock.sp] $deck $corner [dict create includes $incl loop $loop \
        loopnet [file join $bench::root blocks $loop $loop.spice] purpose $purpose band $band vinit $vinit \
        divnote "transistor-level div48" \
        schedule [format "%.6g MHz from t = 0 (period %.4f ns), record to %.3f us" [expr {$fref/1e6}] [expr {1e9/$fref}] [expr {$tend*1e6}]] \
        refpwl [refpwl $fref $tend] bandsrc $src bandpins $bits ics $ics saves $saves tstop [format %.6e [expr {$tend + 5e-9}]] \
        tranopt $loops::tranopt tstep $loops::tran_step tmax $loops::tran_max \
        jshell [expr {$jwin eq "" ? "* (no jitter analysis)" : [format "shell %s %s/benches/jitter/jitter.py %s --vdd %s --t0 %.6e --t1 %.6e --col-out 4 --col-vc 3 --prefix floor_ --out %s" $py $bench::root [file join $dir wave.txt] $vdd {*}$jwin [file join $dir tb_lock.meas]]}] \
        wave [file join $dir wave.txt] python $py \
        args "--vdd $vdd --fref1 $fref --tend [format %.6e $tend] $analyse$s1arg --trace [file join $dir trace.txt]" \
        rmwave [rmwave [file join $dir wave.txt]]]
    return [dict create name $tag/$loop/$corner/$name bench $loop/$name corner $corner deck $deck keys $keys \
                loop $loop band $band fref $fref vinit $vinit]
}
# tau1 = R_on(S1) C1 of loop A, as calc's sizing chose it (reports/sizing.md)
proc loops::tau1 {} {
    if {![info exists ::loops::_tau1]} {
        uplevel #0 [list source [file join $bench::root calc sizing_lib.tcl]]
        set ::loops::_tau1 [dict get [sizing::rival_A [sizing::inputs] [sizing::kit]] tau]
    }
    return $::loops::_tau1
}
# eq. 3.4: static phase error (deg) of the XOR + S1/C1 detector at a locked Vcont
proc loops::dphi_eq34 {vdd vc fref} {
    dict get [pll::kpd_mssf $vdd [tau1] [expr {1.0/$fref}] $vc] dphi_deg
}
namespace eval loops { variable rejudge 0 }
proc loops::phase_main {opt} {
    variable phase_vc; variable phase_settle; variable phase_nrec
    set tag [dict get $opt -tag]
    set jobs {}
    foreach c [dict get $opt -corners] {
        lassign [band_for $c] band
        set curve [band_curve $c $band]
        foreach l [dict get $opt -loops] {
            foreach vc [dict get $opt -vc] {
                set fo [finterp $curve $vc]
                if {$fo eq ""} { error "loops phase: band $band at $c has no tuning point around Vcont $vc" }
                set fref [expr {$fo/48.0}]; set T [expr {1.0/$fref}]
                set tspur [expr {ceil($phase_settle/$T)*$T}]; set tend [expr {$tspur + $phase_nrec*$T}]
                set an [format "--tstep 0 --tspur %.6e --nspur %d" $tspur $phase_nrec]
                set j [lock_job $l $c $band $fref $vc $tend $tag vc$vc \
                           "static phase error: reference set for a locked Vcont near $vc V; locked record of $phase_nrec periods from [format %.3f [expr {$tspur*1e6}]] us" \
                           $an {lock_us spe_deg vcont_lock fout_mhz} [dict get $opt -override] [dict get $opt -vco] [list $tspur $tend]]
                dict set j vc_target $vc
                lappend jobs $j
            }
        }
    }
    if {$loops::rejudge} {
        set res {}; foreach j $jobs { dict set res [dict get $j name] [bench::_judge $j "rc=0" 0] }
    } else {
        set res [bench::run $jobs]
    }
    set rows {}
    puts [format "  %-7s %-12s %4s %8s %9s %8s %9s %9s %9s %8s %8s" loop corner band fREF/MHz Vcont/V lock/us meas/deg eq3.4/deg window/deg tail/ns tauimp/ns]
    foreach j $jobs {
        set r [dict get $res [dict get $j name]]; set v [dict get $r values]
        set row [dict create loop [dict get $j loop] corner [dict get $j corner] band [dict get $j band] \
                     fref [dict get $j fref] vc_target [dict get $j vc_target] status [dict get $r status] cause [dict get $r cause]]
        if {[dict get $r status] eq "PASS"} {
            set spe [dict get $v spe_deg]; set vc [dict get $v vcont_lock]
            set vdd [dict get [corners::parse [dict get $j corner]] vdd]
            # the XOR sees |phase| folded into 0..180 deg (eq. 3.4's dphi)
            set dm [expr {abs($spe)}]; if {$dm > 180} { set dm [expr {360-$dm}] }
            set pred [expr {[catch {dphi_eq34 $vdd $vc [dict get $j fref]} p] ? "" : $p}]
            # eq. 3.3 with S1's measured window: on for win, still on for tail after the XOR
            # falls at the divider edge (calc pll::dphi_window; tail = 0, win = T/2 is eq. 3.4)
            set pwin ""; set win ""; set tail ""
            if {[dict exists $v s1_win_ns] && [dict exists $v s1_tail_ns]} {
                set win [dict get $v s1_win_ns]; set tail [dict get $v s1_tail_ns]
                if {![catch {pll::dphi_window $vdd [tau1] [expr {1.0/[dict get $j fref]}] $vc [expr {$win*1e-9}] [expr {$tail*1e-9}]} p]} { set pwin $p }
            }
            set timp [pll::tau_from_dphi $vdd [expr {1.0/[dict get $j fref]}] $vc $dm]
            dict set row dphi_window $pwin; dict set row s1_win_ns $win; dict set row s1_tail_ns $tail; dict set row tau_implied $timp
            dict set row spe_deg $spe; dict set row dphi_meas $dm; dict set row vcont $vc; dict set row dphi_eq34 $pred
            dict set row lock_us [dict get $v lock_us]; dict set row fout_mhz [dict get $v fout_mhz]
            # the jitter method's floor: TIE of the same loop with every noise source off
            dict set row tie_floor_ps [expr {[dict exists $v floor_tie_ps] ? [dict get $v floor_tie_ps] : ""}]
            dict set row spur_dbc [expr {[dict exists $v spur_dbc] ? [dict get $v spur_dbc] : ""}]
            puts [format "  %-7s %-12s %4d %8.4f %9.3f %8.3f %9.1f %9s %9s %8s %8s" [dict get $j loop] [dict get $j corner] [dict get $j band] \
                      [expr {[dict get $j fref]/1e6}] $vc [dict get $v lock_us] $dm [expr {$pred eq "" ? "-" : [format %.1f $pred]}] \
                      [expr {$pwin eq "" ? "-" : [format %.1f $pwin]}] [expr {$tail eq "" ? "-" : [format %.2f $tail]}] [expr {$timp eq "" ? "-" : [format %.1f [expr {$timp*1e9}]]}]]
        } else {
            puts [format "  %-7s %-12s %4d %8.4f FAIL %s" [dict get $j loop] [dict get $j corner] [dict get $j band] [expr {[dict get $j fref]/1e6}] [dict get $r cause]]
        }
        lappend rows $row
    }
    # merge with the points of earlier runs under the same tag (a later run of a point replaces it)
    set pf [file join $bench::root build loops $tag phase.tcl]
    set all {}
    if {[file exists $pf]} {
        set phase {}; source $pf
        foreach o $phase {
            set same 0
            foreach r $rows {
                if {[dict get $r loop] eq [dict get $o loop] && [dict get $r corner] eq [dict get $o corner] && [dict get $r vc_target] == [dict get $o vc_target]} { set same 1 }
            }
            if {!$same} { lappend all $o }
        }
    }
    set all [concat $all $rows]
    file mkdir [file dirname $pf]
    set f [open $pf w]; puts $f [list set phase $all]; puts $f [list set tau1 [tau1]]; close $f
    return $rows
}
# the lock band's tuning curve {{vcont f} ..} at a corner: the band vco::operating_point picks (as
# band_for), from the summary it picked it in; band (the caller's, from band_for) must be that band
proc loops::band_curve {corner band} {
    set op [vco::operating_point $corner]
    if {[dict get $op band] ne $band} { error "loops: band $band is not the lock band at $corner (band [dict get $op band], vco::operating_point)" }
    return [lmap p [dict get $op curve] {lrange $p 0 1}]
}
# Capture: for each loop, starts in the 960 MHz band with the reference at 20 MHz (Vcont and the
# filter preset over 0..VDD), plus starts as far below N fREF as this VCO allows: in one band the
# frequency spans only about 1.5 x from Vcont = 0 to VDD (it is flat below ~0.45 V and above
# ~1.5 V at tt), so a start below 2/3 N fREF from which the band can still reach N fREF does not
# exist. The widest start: band 0 from Vcont = 0, the reference moved so that N fREF is band 0's
# frequency at Vcont = -vt-wide (read from a VCO-alone run at that point).
# The start frequency of each run is measured in the run itself (v(out), 5..25 ns).
proc loops::capture_main {opt} {
    variable cap_tend; variable cap_nlast
    set tag [dict get $opt -tag]
    set corners [dict get $opt -corners]
    set vt [dict get $opt -vt-wide]
    set targets {}
    if {[dict get $opt -wide]} {
        set tj {}; foreach c $corners { lappend tj [tune_job $c {0} [list $vt] $tag [dict get $opt -vco]] }
        set tr [bench::run $tj]
        foreach j $tj {
            set c [dict get $j corner]; set r [dict get $tr [dict get $j name]]
            set v [dict get $r values]
            if {[dict get $r status] ne "PASS" || ![dict exists $v f_0_$vt]} { error "loops capture: VCO band 0 at Vcont $vt, $c: no frequency ([dict get $r cause])" }
            dict set targets $c [dict get $v f_0_$vt]
        }
    }
    set jobs {}
    foreach c $corners {
        lassign [band_for $c] band
        set starts {}
        foreach vi [dict get $opt -vinit] { lappend starts [list $band 20e6 $vi] }
        if {[dict exists $targets $c]} {
            foreach vi [dict get $opt -vinit-wide] { lappend starts [list 0 [expr {[dict get $targets $c]/48.0}] $vi] }
        }
        foreach l [dict get $opt -loops] {
            foreach s $starts {
                lassign $s b fref vi
                set name [format "b%d_f%.3f_v%s" $b [expr {$fref/1e6}] $vi]
                set an [format "--capture --nlast %d" $cap_nlast]
                set j [lock_job $l $c $b $fref $vi $cap_tend $tag $name \
                           "capture range: VCO started at band $b with Vcont and the filter preset to $vi V; lock judged over the last $cap_nlast reference periods" \
                           $an {locked fstart_mhz fdiv_end_mhz vcont_end} [dict get $opt -override] [dict get $opt -vco]]
                lappend jobs $j
            }
        }
    }
    set res [bench::run $jobs]
    set rows {}
    set cap [pll::capture 48 1.0]
    puts [format "  %-7s %-12s %4s %8s %6s %10s %10s %7s %6s %s" loop corner band fREF/MHz Vinit fstart/MHz f/NfREF pred locked lock/us]
    foreach j $jobs {
        set r [dict get $res [dict get $j name]]; set v [dict get $r values]
        set row [dict create loop [dict get $j loop] corner [dict get $j corner] band [dict get $j band] fref [dict get $j fref] \
                     vinit [dict get $j vinit] status [dict get $r status] cause [dict get $r cause]]
        set n0 [expr {48*[dict get $j fref]/1e6}]
        set fs ""
        if {[dict exists $v fstart_mhz] && [dict get $v fstart_mhz] > 0} { set fs [dict get $v fstart_mhz] }
        set ratio [expr {$fs eq "" ? "" : $fs/$n0}]
        set pred [expr {$ratio eq "" ? "" : ($ratio > 2.0/3.0 && $ratio < 2.0 ? "lock" : "no lock")}]
        dict set row ratio $ratio; dict set row pred $pred; dict set row fstart $fs
        if {[dict get $r status] eq "PASS"} {
            foreach k {locked fstart_mhz fdiv_end_mhz vcont_end lock_us} { if {[dict exists $v $k]} { dict set row $k [dict get $v $k] } }
            puts [format "  %-7s %-12s %4d %8.4f %6s %10s %10s %7s %6s %s" [dict get $j loop] [dict get $j corner] [dict get $j band] \
                      [expr {[dict get $j fref]/1e6}] [dict get $j vinit] [expr {$fs eq "" ? "-" : [format %.1f $fs]}] [expr {$ratio eq "" ? "-" : [format %.3f $ratio]}] $pred [expr {[dict get $v locked] ? "yes" : "no"}] \
                      [expr {[dict exists $v lock_us] ? [format %.3f [dict get $v lock_us]] : "-"}]]
        } else {
            puts [format "  %-7s %-12s %4d %8.4f %6s FAIL %s" [dict get $j loop] [dict get $j corner] [dict get $j band] [expr {[dict get $j fref]/1e6}] [dict get $j vinit] [dict get $r cause]]
        }
        lappend rows $row
    }
    file mkdir [file join $bench::root build loops $tag]
    set f [open [file join $bench::root build loops $tag capture.tcl] w]
    puts $f [list set capture $rows]; puts $f [list set targets $targets]; close $f
    return $rows
}
# tclsh bench.tcl phase|capture ci|long ?-loops L? ?-corners L? ?-tag T? ...
proc loops::mode2 {mode argv} {
    set form [lindex $argv 0]
    if {$form ni {ci long}} { error "usage: bench.tcl $mode ci|long ?-loops L? ?-corners L? ?-tag T?" }
    set d [dict create -tag loops_${mode}_$form -vco "" -override {} -corners {tt_27_1.80} \
               -vc $loops::phase_vc -vinit $loops::cap_vinit -wide 1 -vinit-wide {0.0} -vt-wide 1.35]
    if {$form eq "ci"} {
        # CI short form: loop A only; phase at two Vcont points (0.6, 1.3 V: 0.5 V sits on
        # the tuning curve's knee at tt, where the loop crawls and had not locked by 0.45 us);
        # capture from the two ends of the 960 MHz band (Vcont preset to 0 and to VDD)
        # (two phase points in the short form: the ends of the valid window; the long form sweeps four)
        dict set d -loops {loop_a}
        dict set d -vc {0.6 1.3}
        dict set d -vinit {0.0 1.8}
        dict set d -wide 0
        # capture lock measured 0.41..0.51 us, judged over the last 0.4 us: a 1.0 us record suffices
        set loops::cap_tend 1.0e-6
    } else {
        dict set d -loops $loops::loops
    }
    set opt [dict merge $d [lrange $argv 1 end]]
    # -rejudge 1: analyse the lock runs already in build/ again (phase: the device tau1 run is redone)
    if {[dict exists $opt -rejudge]} { set loops::rejudge [dict get $opt -rejudge] }
    if {[info commands ::pll::kpd_mssf] eq ""} { uplevel #0 [list source [file join $bench::root calc pll.tcl]] }
    expr {$mode eq "phase" ? [phase_main $opt] : [capture_main $opt]}
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] { phase - capture { loops::mode2 [lindex $argv 0] [lrange $argv 1 end] } default { loops::main $argv } }
}
