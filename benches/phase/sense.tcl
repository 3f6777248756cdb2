#!/usr/bin/env tclsh
# The detector's sense (issue 21, item 2): a reference that leads must move Vcont the way that lowers
# the phase error. Each loop's detector and filter alone, open loop, at transistor level: the
# instance lines of blocks/<loop>/<loop>.spice without the VCO and the divider (so the bench runs the
# loop's own wiring), driven by an ideal 20 MHz reference and an ideal divider output fb (and fbb)
# at a fixed phase (bench stimuli). Vcont is sampled once a period, 0.5 ns before the earliest rising edge
# of any period (ref, or fb where it lags): outside every detector pulse and switch window.
#   loop_c (PFD + CP + RC, type II): the reference leads by +phi or lags by -phi: Vcont must rise / fall,
#          at ICP (phi/360) T / C_total per period.
#   loop_a, loop_b (XOR + sampling filter, type I): Vcont settles to a level; a reference that leads
#          more must give a higher level (the slope dVcont/dphi, against KPD of eq. 3.5).
# Planted faults generated from the loop netlists (build/faults/): the XOR's fb input taken from fbb
# (A, B) and the PFD's UP and DN outputs swapped (C).
#   tclsh benches/phase/sense.tcl ?-loops L? ?-variants {good fault}? ?-phases {deg ..}? ?-corner C?
source [file join [file dirname [file normalize [info script]]] .. .. tcl bench.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. tcl faults.tcl]
namespace eval sense {
    variable here [file dirname [file normalize [info script]]]
    variable tref 50e-9
    variable t0 10e-9              ;# first reference rising edge (after the operating point at t = 0)
    # time step: 50 ps. Measured at tt against 10 ps (same decks): slope A 0.5767 / 0.5753 V/rad, B 0.7590 /
    # 0.7585 V/rad, loop_c's rates +12.657 / +12.660 and -13.032 / -13.048 mV per period; 10 ps costs 2.4..3.2x the CPU
    # (A 14.8 / 35.3 s, B 17.7 / 56.6 s, C 17.2 / 42.2 s)
    variable tstep 50p
    # the phase segments of each loop's run, {phi_deg periods ..}, reference leading by phi (negative: lagging)
    #   loop_c: +20 deg then -20 deg, 6 periods each: Vcont's rate over the last 4 of each
    #   loop_a, loop_b: two phases whose settled Vcont straddles the sizing's tt Vcont (1.00 V,
    #   reports/sizing.md), so that the slope between them is KPD there; the level of each is the
    #   last sample of its segment (the first segment starts from v0, the second from the first's level;
    #   enough periods that the design and its fault move less than 0.3 mV in the last one)
    variable segments {loop_a {80 7 92 6} loop_b {88 9 98 9} loop_c {20 6 -20 6}}
    variable v0 {loop_a 0.9 loop_b 0.9 loop_c 0.9}   ;# filter start voltage, V
    # the filter's state nodes inside a variant's instance set to v0 at the start (with its Vcont)
    variable icnodes {loop_a {xf.va} loop_b {} loop_c {xf.nz}}
    # the planted fault of each loop: instance and node map (fault::rewire)
    #   A, B: the XOR's divider input taken from fbb, i.e. XNOR(ref, fb). A plain swap of the XOR's two
    #         inputs (ref <-> fb) is no fault: XOR is symmetric, the output is the same waveform.
    #   C: the PFD's UP and DN outputs (and their complements) swapped.
    variable faults {loop_a {Xpd {fb fbb}} loop_b {Xpd {fb fbb}} loop_c {Xpfd {up dn upb dnb dn up dnb upb}}}
}
proc sense::netlist {loop variant} {
    variable faults
    set good [file join $bench::root blocks $loop $loop.spice]
    if {$variant eq "good"} { return $good }
    lassign [dict get $faults $loop] inst map
    return [fault::rewire $good [file join $bench::root build faults ${loop}_sense.spice] $inst $map]
}
# the loop's instances other than the VCO and the divider, and the block netlists they need
proc sense::dut {netlist} {
    set lines {}; set blocks {}; set in 0
    foreach l [split [fault::_read $netlist] \n] {
        if {[regexp -nocase {^\.subckt\s} $l]} { set in 1; continue }
        if {[regexp -nocase {^\.ends} $l]} { set in 0; continue }
        if {!$in || ![regexp {^[Xx]} $l]} continue
        set toks [regexp -all -inline {\S+} [lindex [split $l \$] 0]]
        set sub [lindex $toks end]
        if {$sub in {vco_csr3 div48}} continue
        lappend lines [string trim $l]; lappend blocks $sub
    }
    if {![llength $lines]} { error "sense: $netlist has no detector or filter instance" }
    return [list $lines [lsort -unique $blocks]]
}
# fb's delay after the reference in period k (0..) of a segment list, s
proc sense::dt_of {segs k} {
    variable tref
    set n 0
    foreach {phi np} $segs { incr n $np; if {$k < $n} break }
    expr {$phi/360.0*$tref}
}
proc sense::nper {segs} { set n 0; foreach {phi np} $segs { incr n $np }; return $n }
# sample times, k = 1..N (after periods 0..k-1): one phase in every period, 0.5 ns before the earliest
# edge of any period (the reference's, or fb's where it lags), so that the detector's pulses and the
# filter's ripple stand in the same relation to every sample
proc sense::tsample {segs k} {
    variable t0; variable tref
    set e 0.0; foreach {phi np} $segs { set e [expr {min($e, $phi/360.0*$tref)}] }
    expr {$t0 + $k*$tref + $e - 0.5e-9}
}
proc sense::job {loop corner {variants {good fault}}} {
    variable tref; variable t0; variable v0; variable icnodes; variable segments; variable tstep
    set segs [dict get $segments $loop]
    set n [nper $segs]
    set duts ""; set inst ""; set blocks {}; set ic {}; set save {}; set ml ""; set keys {}
    set vv [dict get $v0 $loop]
    foreach v $variants {
        set nl [netlist $loop $v]
        lassign [dut $nl] lines bl
        lappend blocks {*}$bl
        append duts "* $v: [bench::rel $nl]\n.subckt sense_$v vdd vss ref fb fbb vcont\n[join $lines \n]\n.ends sense_$v\n"
        append inst "X$v vdd 0 ref fb fbb vcont_$v sense_$v\nCvc_$v vcont_$v 0 20f\n"
        lappend ic "v(vcont_$v)=$vv"; foreach nd [dict get $icnodes $loop] { lappend ic "v(x$v.$nd)=$vv" }
        lappend save "v(vcont_$v)"
        for {set k 1} {$k <= $n} {incr k} {
            append ml "meas tran s_${v}_$k find v(vcont_$v) at=[format %.4e [tsample $segs $k]]\necho \"v $v $k\" \$&s_${v}_$k >> @MEAS@\n"
            lappend keys v_${v}_$k
        }
    }
    set inc [join [lmap b [lsort -unique $blocks] {string cat ".include " [file join $bench::root blocks $b $b.spice]}] \n]
    # fb and fbb: one pulse per period, 100 ps edges, 25 ns high (as the reference)
    set fb "0 0"; set fbb "0 @VDD@"
    for {set k 0} {$k <= $n} {incr k} {
        set tr [expr {$t0 + $k*$tref + [dt_of $segs [expr {min($k, $n-1)}]]}]
        foreach {dt lv} {0 0 0.1e-9 1 25e-9 1 25.1e-9 0} {
            set t [format %.5e [expr {$tr+$dt}]]
            append fb " $t [expr {$lv ? "@VDD@" : 0}]"; append fbb " $t [expr {$lv ? 0 : "@VDD@"}]"
        }
    }
    set segtxt [join [lmap {phi np} $segs {format "the reference %s fb by %.1f deg (dt %+.4f ns) for %d periods" [expr {$phi < 0 ? "lags" : "leads"}] [expr {abs($phi)}] [expr {$phi/360.0*$tref*1e9}] $np}] ", then "]
    set deck [file join $bench::root build phase sense $corner $loop tb_sense.sp]
    bench::deck [file join $sense::here tb_sense.sp] $deck $corner [dict create loop $loop variants [join $variants {, }] \
        segments $segtxt includes $inc duts $duts instances $inst v0 $vv ic [join $ic " "] save [join $save " "] \
        tref0 [format %.4e $t0] fb_pwl $fb fbb_pwl $fbb tstep $tstep tstop [format %.4e [expr {$t0 + $n*$tref}]] meas_lines $ml]
    dict create name sense/$corner/$loop bench sense_$loop corner $corner deck $deck keys $keys loop $loop variants $variants segs $segs
}
# the samples of one variant, {v1 .. vN}; a failed run raises its cause
proc sense::samples {res j variant} {
    set r [dict get $res [dict get $j name]]
    if {[dict get $r status] ne "PASS"} { error "sense: [dict get $r cause]" }
    set v [dict get $r values]
    lmap k [lsearch -all -inline -glob [dict get $j keys] v_${variant}_*] { dict get $v $k }
}
# per segment: {phi first last} sample indices (1-based) of the samples that hold only that segment's
# periods, skipping the first period of each segment (loop C: start-up and the phase change)
proc sense::spans {segs} {
    set out {}; set k0 0
    foreach {phi np} $segs { lappend out [list $phi [expr {$k0+2}] [expr {$k0+$np}]]; incr k0 $np }
    return $out
}
# loop C: Vcont's mean rate (V/s) over each segment's span, and the per-period steps
proc sense::rates {s segs} {
    variable tref
    set out {}
    foreach sp [spans $segs] {
        lassign $sp phi a b
        set steps {}; for {set k [expr {$a+1}]} {$k <= $b} {incr k} { lappend steps [expr {[lindex $s $k-1]-[lindex $s $k-2]}] }
        lappend out [dict create phi $phi rate [expr {([lindex $s $b-1]-[lindex $s $a-1])/(($b-$a)*$tref)}] steps $steps]
    }
    return $out
}
# loops A, B: each segment's settled level (its last sample) and the change over its last period
proc sense::levels {s segs} {
    set out {}
    foreach sp [spans $segs] {
        lassign $sp phi a b
        lappend out [dict create phi $phi level [lindex $s $b-1] last [expr {[lindex $s $b-1]-[lindex $s $b-2]}]]
    }
    return $out
}
proc sense::main {argv} {
    set opt [dict merge [dict create -loops {loop_a loop_b loop_c} -variants {good fault} -corner tt_27_1.80 -tstep $sense::tstep] $argv]
    set sense::tstep [dict get $opt -tstep]
    foreach l [dict get $opt -loops] { if {[dict exists $opt -segs_$l]} { dict set sense::segments $l [dict get $opt -segs_$l] } }
    set jobs [lmap l [dict get $opt -loops] {job $l [dict get $opt -corner] [dict get $opt -variants]}]
    set res [bench::run $jobs -jobs [bench::ncores]]
    foreach j $jobs {
        foreach v [dict get $j variants] {
            set s [samples $res $j $v]
            puts [format "%-7s %-6s %s" [dict get $j loop] $v [join [lmap x $s {format %.4f $x}] " "]]
        }
    }
    return [list $jobs $res]
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} { sense::main $argv }
