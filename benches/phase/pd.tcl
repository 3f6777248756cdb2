#!/usr/bin/env tclsh
# Loop A's detector alone, open loop (issue 12, item 8): XOR + nonoverlap + MSSF driven by an ideal
# reference and an ideal fb delayed by dt; the settled Vcont against the phase error, beside eq. 3.3/3.4
# (calc pll::kpd_mssf, tau1 = 10 ns as sized), and the parts swapped one at a time for ideal ones:
#   tg       the design's xor_pd + nonoverlap + mssf
#   swlin    the design's XOR and phases, the MSSF with linear switches (S1 1250 ohm, S2 3571 ohm): eq. 3.3's circuit
#   xorid    an ideal XOR (B source, rail to rail, no resistance) into the design's MSSF
#   ideal    ideal XOR and linear switches
# Each point: one ngspice run of 2 us (seconds). Results: build/phase/pd/results.tcl; printed table.
#   tclsh benches/phase/pd.tcl ?-variants L? ?-dt {ns ..}? ?-corner C?
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tcl bench.tcl]
source [file join $here .. .. calc pll.tcl]
namespace eval pd {
    variable tau1 10e-9
    variable tref 50e-9
}
proc pd::job {variant dt corner v0} {
    variable tau1
    set root $bench::root
    set mssf [expr {$variant in {swlin ideal} ? [file join $::here mssf_ideal.spice] : [file join $root blocks mssf mssf.spice]}]
    set vdd [dict get [corners::parse $corner] vdd]
    set xor [expr {$variant in {xorid ideal}
        ? "Bxo xo 0 V = ((v(ref)-[expr {$vdd/2}])*(v(fb)-[expr {$vdd/2}]) < 0) ? $vdd : 0"
        : "Xpd vdd 0 ref fb xo xor_pd"}]
    set dir [file join $root build phase pd $corner $variant [format dt%.2f [expr {$dt*1e9}]]]
    set deck [file join $dir tb_pd.sp]
    set py [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    set text [file join $::here tb_pd.sp]
    bench::deck $text $deck $corner [dict create dt [format %.4e $dt] variant $variant mssf $mssf xor $xor v0 $v0 \
        tstop 1.2e-6 wave [file join $dir wave.txt]]
    # the analysis runs after ngspice (appended to the deck's .control as a shell line)
    set f [open $deck]; set t [read $f]; close $f
    set t [string map [list ".endc" "shell $py [file join $::here pd_an.py] [file join $dir wave.txt] --vdd $vdd --out [file join $dir tb_pd.meas]\nshell rm -f [file join $dir wave.txt]\n.endc"] $t]
    set f [open $deck w]; puts -nonewline $f $t; close $f
    dict create name pd/$corner/$variant/$dt bench pd_$variant corner $corner deck $deck variant $variant dt $dt \
        keys {vcont dphi v1 win_ns tail_ns xo_hi xo_lo xo_peak tau_up_ns tau_dn_ns tau_upv_ns tau_dn0_ns r_up va_start va_xrise}
}
# eq. 3.3 with separate charge/discharge constants (tau_dn on the XOR-low part of the window, tau_up on
# the high part): V1 (1 - e^{-(W-dt)/tau_dn} e^{-dt/tau_up}) = VH (1 - e^{-dt/tau_up}) + VL ...; VL = 0 here.
proc pd::v1_two {vdd tu td win dt} {
    set eu [expr {exp(-$dt/$tu)}]; set ed [expr {exp(-($win-$dt)/$td)}]
    expr {$vdd*(1-$eu)/(1-$ed*$eu)}
}
proc pd::main {argv} {
    variable tau1; variable tref
    set opt [dict merge [dict create -variants {tg swlin xorid ideal} -dt {2 3 4 5 6 7 8 10} -corner tt_27_1.80] $argv]
    set c [dict get $opt -corner]; set vdd [dict get [corners::parse $c] vdd]
    set jobs {}
    foreach v [dict get $opt -variants] { foreach dt [dict get $opt -dt] {
        # start near the eq. 3.3 value for tau = 10 ns
        set e [expr {1-exp(-$tref/(2*$tau1))}]
        set v0 [format %.3f [expr {min(1.7, $vdd*(1-exp(-$dt*1e-9/$tau1))/$e)}]]
        lappend jobs [job $v [expr {$dt*1e-9}] $c $v0]
    } }
    set res [bench::run $jobs -jobs [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : 1}] -quiet 1]
    set rows {}
    puts [format "%-6s %6s %7s %7s %8s %8s %7s %7s %6s %6s %7s %7s %8s" variant dphi/deg Vcont/V V1/V eq3.4 tau_imp tauVDD tau0 xo_pk xo_lo win/ns tail/ns V1(taus)]
    foreach j $jobs {
        set r [dict get $res [dict get $j name]]
        if {[dict get $r status] ne "PASS"} { puts "[dict get $j variant] [dict get $j dt]: FAIL [dict get $r cause]"; continue }
        set v [dict get $r values]
        set vc [dict get $v vcont]; set dm [dict get $v dphi]
        set pred [expr {[catch {dict get [pll::kpd_mssf $vdd $tau1 $tref $vc] dphi_deg} p] ? "" : $p}]
        set timp [pll::tau_from_dphi $vdd $tref $vc $dm]
        set v2 [v1_two $vdd [expr {[dict get $v tau_upv_ns]*1e-9}] [expr {max(1e-11, [dict get $v tau_dn0_ns]*1e-9)}] [expr {[dict get $v win_ns]*1e-9}] [expr {$dm/360.0*$tref}]]
        puts [format "%-6s %6.1f %7.3f %7.3f %8s %8s %7.2f %7.2f %6.3f %6.3f %7.2f %7.2f %8.3f" [dict get $j variant] $dm $vc [dict get $v v1] \
                  [expr {$pred eq "" ? "-" : [format %.1f $pred]}] [expr {$timp eq "" ? "-" : [format %.1f [expr {$timp*1e9}]]}] \
                  [dict get $v tau_upv_ns] [dict get $v tau_dn0_ns] [dict get $v xo_peak] [dict get $v xo_lo] [dict get $v win_ns] [dict get $v tail_ns] $v2]
        lappend rows [dict merge $v [dict create variant [dict get $j variant] dt [dict get $j dt] eq34 $pred tau_imp $timp v1_two $v2]]
    }
    # merge with earlier runs (a point run again replaces its old row)
    file mkdir [file join $bench::root build phase pd]
    set rf [file join $bench::root build phase pd results_$c.tcl]
    set all {}
    if {[file exists $rf]} {
        set pd {}; source $rf
        foreach o $pd {
            set same 0
            foreach r $rows { if {[dict get $r variant] eq [dict get $o variant] && abs([dict get $r dt]-[dict get $o dt]) < 1e-12} { set same 1 } }
            if {!$same} { lappend all $o }
        }
    }
    set f [open $rf w]; puts $f [list set pd [concat $all $rows]]; close $f
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} { pd::main $argv }
