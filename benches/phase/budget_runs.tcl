#!/usr/bin/env tclsh
# Jitter-budget runs (issue 12, item 3): the free-running VCO and the locked loops at two VCO widths,
# on a FROZEN copy of the design (commit $budget::commit, the VCO the K^-0.24 study was made on),
# because blocks/vco_csr3 is being redesigned in the working tree. The copy lives in
# build/budget/tree (git archive of that commit); its own build/ holds every run.
#   tclsh benches/phase/budget_runs.tcl setup        copy + VCO tuning at tt + the K-wide ring
#   tclsh benches/phase/budget_runs.tcl free ?seed? ?trec?   free-running VCO, K = 1 and K = 4 (seed 5, 8 us record)
#   tclsh benches/phase/budget_runs.tcl free0        the same with every noise source off, 4 us record
#   tclsh benches/phase/budget_runs.tcl kvco         KVCO of the lock band at K = 1 and K = 4
#   tclsh benches/phase/budget_runs.tcl loops ?names? locked loops (names of budget::cases, default all)
# Loop runs use the loop bench's own job (benches/loops/bench.tcl loops::job, trnoise sizing from
# .noise, gear-2 20 ps), with a schedule of our own: the reference at 20 MHz throughout (no step,
# no phase step), Vcont and the filter preset at the 960 MHz point, and the TIE series written
# from 0.2 us to 1.6 us, so that benches/phase/tie_windows.py can take any window of it (the
# study's end-point estimator against the least-squares one; early and late windows).
# Two ngspice processes at once (JOBS, default 2), one thread each.
set budget_here [file dirname [file normalize [info script]]]
namespace eval budget {
    variable commit 1bb17b0
    variable nsize_commit 5bcf595
    variable repo [file normalize [file join $::budget_here .. ..]]
    variable tree [file join $repo build budget tree]
    variable corner tt_27_1.80
    # name -> loop, K, noise on, flicker on (_q: every noise source off; _w: the 1/f part off, white only)
    variable cases {
        a_k1    {loop_a 1 1 1}
        a_k4    {loop_a 4 1 1}
        a_k1_q  {loop_a 1 0 1}
        c_k1    {loop_c 1 1 1}
        b_k1    {loop_b 1 1 1}
        a_k4_q  {loop_a 4 0 1}
        a_k1_w  {loop_a 1 1 0}
        a_k4_w  {loop_a 4 1 0}
    }
}
proc budget::setup {} {
    variable tree; variable repo; variable commit; variable corner; variable nsize_commit
    if {![file exists [file join $tree Makefile]]} {
        file mkdir $tree
        exec sh -c "cd [list $repo] && git archive $commit | tar -x -C [list $tree]"
        # that commit's noise_size.tcl already expects the redesigned VCO (a .subckt vco_stage, bias
        # sources) and cannot size the VCO of the same commit: take the sizing of the study's time
        # (commit $nsize_commit: ring-node stage noise, white + 1/f, from .noise of one stage)
        exec sh -c "cd [list $repo] && git show $nsize_commit:benches/jitter/noise_size.tcl > [list [file join $tree benches jitter noise_size.tcl]]"
    }
    if {![file exists [file join $tree build vco vco_ci summary.tcl]]} {
        exec env JOBS=1 tclsh [file join $tree blocks vco_csr3 bench.tcl] ci -corners $corner -tag vco_ci >@stdout 2>@stderr
    }
    source [file join $tree blocks vco_csr3 scale.tcl]
    vco_scale 4 [file join $tree blocks vco_csr3 vco_csr3.spice] [vconet 4]
}
proc budget::vconet {k} {
    variable tree
    expr {$k == 1 ? [file join $tree blocks vco_csr3 vco_csr3.spice] : [file join $tree build budget vco_m$k.spice]}
}
proc budget::load {} {
    variable tree
    uplevel #0 [list source [file join $tree benches jitter bench.tcl]]
    # the frozen copy's nsize::main reads vconet without declaring it (fixed later on main): declare it
    set b [info body ::nsize::main]
    if {![string match "*variable vconet*" $b]} { proc ::nsize::main {{corner tt_27_1.80}} "variable vconet\n$b" }
}
proc budget::sizing {k} {
    variable corner
    set nsize::vconet [expr {$k == 1 ? "" : [vconet $k]}]
    set nsize::ntag [expr {$k == 1 ? "" : "m$k"}]
    set sz [nsize::main $corner]
    set uj [calib::unit_job $sz budget_unit_k$k/$corner]
    set ur [dict get [bench::run [list $uj] -jobs 1] [dict get $uj name]]
    if {[dict get $ur status] ne "PASS"} { error "budget: unit calibration failed: [dict get $ur cause]" }
    return [list $sz [dict get $ur values flick_c]]
}
proc budget::free {{seed 5} {trec 8.0e-6}} {
    variable corner; variable tree
    set jobs {}
    set jit::seed $seed
    foreach k {1 4} {
        lassign [sizing $k] sz fc
        set jit::trec $trec
        lappend jobs [jit::free_job $corner $sz $fc budget_free_k$k[expr {$seed == 5 ? "" : "_s$seed"}]]
    }
    set res [bench::run $jobs -jobs [jobs]]
    set out {}
    foreach j $jobs k {1 4} {
        set r [dict get $res [dict get $j name]]
        puts "free K=$k: [dict get $r status] [dict get $r values] [dict get $r cause]"
        dict set out $k [dict create values [dict get $r values] dir [dict get $j dir]]
    }
    set f [open [file join $tree build budget free_s$seed.tcl] w]; puts $f [list set free $out]; close $f
}
# the same free-running VCO with every noise source off (trnoise amplitudes 0): what the L(f) and
# sigma(tau) hold that is not noise (start-up settling, the integration's own error)
proc budget::free0 {} {
    variable corner; variable tree
    set jobs {}
    foreach k {1 4} {
        lassign [sizing $k] sz fc
        dict set sz na 0.0; set jit::flicker 0
        set jit::trec 4.0e-6
        lappend jobs [jit::free_job $corner $sz $fc budget_free0_k$k]
    }
    set res [bench::run $jobs -jobs [jobs]]
    foreach j $jobs k {1 4} {
        set r [dict get $res [dict get $j name]]
        puts "free, noise off, K=$k: [dict get $r status] [dict get $r values] [dict get $r cause]"
    }
}
# The lock band of the budget's loop runs by the one band rule, vco::op_rule of the working tree's
# blocks/vco_csr3/bench.tcl (in a child interpreter: this process runs the frozen copy's vco procs),
# on the frozen copy's tuning summary, with the start at 960 MHz (the loop runs have no step).
# Returns op_rule's dict {band vcont vstart kvco power ..}.
proc budget::lock_op {} {
    variable repo; variable tree; variable corner
    set i [::interp create]
    $i eval [list source [file join $repo blocks vco_csr3 bench.tcl]]
    $i eval [list set bench::root $tree]
    set op [$i eval [list vco::operating_point $corner vco_ci 960e6]]
    ::interp delete $i
    return [dict remove $op tag curve]
}
# KVCO of the 960 MHz band at K = 1 and K = 4 (the VCO alone, 100 ns per point, tb_tuning): the lock
# band of the loop runs (budget::lock_op), around its Vcont at 960 MHz
proc budget::kvco {} {
    variable corner; variable tree
    set op [lock_op]; set band [dict get $op band]; set vc0 [dict get $op vcont]
    set vcs [list [format %.3f [expr {$vc0-0.1}]] [format %.3f $vc0] [format %.3f [expr {$vc0+0.1}]]]
    set out {}
    foreach k {1 4} {
        set j [loops::tune_job $corner [list $band] $vcs budget_kvco_k$k [expr {$k == 1 ? "" : [vconet $k]}]]
        set r [dict get [bench::run [list $j] -jobs 1] [dict get $j name]]
        set f [open [file rootname [dict get $j deck]].meas]; set fk {}
        foreach l [split [read $f] \n] { if {[llength $l] == 4} { dict set fk [lindex $l 2] [lindex $l 3] } }
        close $f
        set kv [expr {([dict get $fk [lindex $vcs 2]]-[dict get $fk [lindex $vcs 0]])/0.2}]
        puts [format "K=%d band %d: f(%s) %s  KVCO %.1f MHz/V" $k $band $vcs [dict values $fk] [expr {$kv/1e6}]]
        dict set out $k [dict create band $band f $fk kvco $kv]
    }
    set f [open [file join $tree build budget kvco.tcl] w]; puts $f [list set kvco $out]; close $f
}
proc budget::jobs {} { expr {[info exists ::env(JOBS)] ? $::env(JOBS) : 2} }
proc budget::loops {names} {
    variable cases; variable corner; variable tree
    if {$names eq ""} { set names [dict keys $cases] }
    set loops::f0 20e6; set loops::f1 20e6
    # the frozen loops::job takes its band from the frozen loops::band_for: it must be the one rule's
    set op [lock_op]
    set fb [lindex [loops::band_for $corner] 0]
    if {$fb ne [dict get $op band]} { error "budget: the frozen loops::band_for picks band $fb, vco::op_rule band [dict get $op band]" }
    set loops::tstep 0.0; set loops::tsettle 0.2e-6; set loops::nspur 28
    set ::env(KEEP_WAVES) 1     ;# read when the deck is written: the waveform stays for re-analysis
    set jobs {}
    foreach n $names {
        lassign [dict get $cases $n] loop k noise flick
        set loops::noise $noise; set jit::flicker $flick
        set nsize::ntag [expr {$k == 1 ? "" : "m$k"}]
        set j [loops::job $loop $corner transistor budget_$n [expr {$k == 1 ? "" : [vconet $k]}] 0 {} 5]
        dict set j keys {tie_ps fout_mhz}; dict set j case $n
        lappend jobs $j
    }
    set res [bench::run $jobs -jobs [jobs] -timeout 7200]
    foreach j $jobs {
        set r [dict get $res [dict get $j name]]
        puts "[dict get $j case]: [dict get $r status] [dict get $r values] [dict get $r cause] deck [dict get $j deck]"
    }
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [lindex $argv 0]
    switch -- $mode {
        setup { budget::setup }
        free  { budget::load; budget::free {*}[lrange $argv 1 end] }
        free0 { budget::load; budget::free0 }
        kvco  { budget::load; budget::kvco }
        loops { budget::load; budget::loops [lrange $argv 1 end] }
        default { puts stderr "usage: budget_runs.tcl setup|free|free0|kvco|loops ?names?"; exit 2 }
    }
}
