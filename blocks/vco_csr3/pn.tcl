#!/usr/bin/env tclsh
# Phase-noise view of the free-running vco_csr3 (issue 11): the jitter bench's free-running deck
# (benches/jitter/tb_free.sp: trnoise sources sized from .noise, one per ring node for each stage's
# own noise and ONE per bias node pb/nb, common to the three stages) over a long record, L(f) from
# the edge-timing phase sequence (benches/jitter/jitter.py, numpy FFT), plotted with gnuplot.
#   tclsh blocks/vco_csr3/pn.tcl run ?-trec S? ?-vco FILE? ?-tag T?   -> build/jitter/<tag>/ (default vco_pn)
#   tclsh blocks/vco_csr3/pn.tcl plot ?out.png? ?-tag T?               -> reports/vco_pn.png
# FoM = L(df) - 20 log10(f0/df) + 10 log10(P/1 mW), printed at 1 and 10 MHz from L(f) and from the
# accumulated jitter (white FM: FoM = 10 log10(sigma(tau)^2/tau * 1 Hz) + 10 log10(P/1 mW)).
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. benches jitter bench.tcl]
namespace eval pn { variable tag vco_pn; variable trec 10e-6 }
proc pn::load {tag} {
    set f [file join $bench::root build jitter $tag summary.tcl]
    if {![file exists $f]} { error "pn: no results in $f (run: tclsh blocks/vco_csr3/pn.tcl run)" }
    source $f; return $jitsum
}
# L(f) rows {f L} from the free run's pn.txt; the value at an offset is the mean of L over
# the bins within +-10 % of it (a single long segment: average neighbouring bins instead)
proc pn::lat {rows fo} {
    set s 0; set n 0
    foreach r $rows { lassign $r f l; if {$f >= 0.9*$fo && $f <= 1.1*$fo} { set s [expr {$s + 10**($l/10.0)}]; incr n } }
    expr {$n ? 10*log10($s/$n) : ""}
}
proc pn::figures {tag} {
    set s [load $tag]; set c tt_27_1.80
    set fr [dict get $s $c free]
    set v [dict get $fr values]; set dir [dict get $fr dir]
    set rows {}; set fo [open [file join $dir pn.txt]]
    foreach l [split [read $fo] \n] { if {[llength $l] == 2} { lappend rows $l } }; close $fo
    set f0 [expr {960e6}]; set p [dict get $v power]
    set r [dict create power $p sig_1ns [dict get $v sig_1ns] sig_100ns [dict get $v sig_100ns] rows $rows dir $dir \
               fom_1ns [dict get $fr fom_1ns] fom_100ns [dict get $fr fom_100ns]]
    foreach df {1e6 10e6} {
        set L [lat $rows $df]
        dict set r L_[expr {int($df/1e6)}]M $L
        dict set r fomL_[expr {int($df/1e6)}]M [expr {$L - 20*log10($f0/$df) + 10*log10($p/1e-3)}]
    }
    return $r
}
proc pn::main {argv} {
    set mode [lindex $argv 0]; set rest [lrange $argv 1 end]
    set out ""
    if {$mode eq "plot" && [llength $rest] % 2 == 1} { set out [lindex $rest 0]; set rest [lrange $rest 1 end] }
    set opt [dict merge [dict create -trec $pn::trec -vco "" -tag $pn::tag] $rest]
    switch -- $mode {
        run {
            set a [list ci -loops "" -fault 0 -record 0 -free-trec [dict get $opt -trec] -pnseg 1 -tag [dict get $opt -tag]]
            if {[dict get $opt -vco] ne ""} { lappend a -vco [dict get $opt -vco] }
            jit::main $a
        }
        plot {
            if {$out eq ""} { set out [file join $bench::root reports vco_pn.png] }
            set r [figures [dict get $opt -tag]]
            set dat [file join [dict get $r dir] pn_plot.dat]
            set f [open $dat w]
            # log-spaced bins (20 per decade) of the single-segment estimate, 100 kHz .. 100 MHz
            set edges {}; for {set k 0} {$k <= 60} {incr k} { lappend edges [expr {1e5*10**($k/20.0)}] }
            for {set k 0} {$k < 60} {incr k} {
                set a [lindex $edges $k]; set b [lindex $edges $k+1]; set s 0; set n 0
                foreach row [dict get $r rows] { lassign $row fx l; if {$fx >= $a && $fx < $b} { set s [expr {$s+10**($l/10.0)}]; incr n } }
                if {$n} { puts $f "[expr {sqrt($a*$b)}] [expr {10*log10($s/$n)}]" }
            }
            close $f
            set k2 [expr {([dict get $r sig_1ns]*1e-12)**2/1e-9}]
            set gp [file join [dict get $r dir] pn.gp]
            set g [open $gp w]
            puts $g "set terminal pngcairo size 760,480 font 'sans,10' noenhanced\nset output '$out'"
            puts $g "set logscale x\nset xrange \[1e5:1e8\]\nset grid\nset xlabel 'offset (Hz)'\nset ylabel 'L(f) (dBc/Hz)'\nset format x '%.0e'"
            puts $g [format {set title "vco_csr3 free running, tt/27/1.80, 960 MHz, P %.3f mW\nFoM %.1f dB at 1 MHz, %.1f dB at 10 MHz (from L(f)); %.1f dB from sigma(1 ns)"} \
                         [expr {[dict get $r power]*1e3}] [dict get $r fomL_1M] [dict get $r fomL_10M] [dict get $r fom_1ns]]
            puts $g [format "plot '%s' using 1:2 with linespoints pt 7 ps 0.5 title 'L(f), edge-timing phase, 20 bins/decade', 10*log10((960e6)**2*%.6g/x**2) with lines dt 2 title 'white FM from sigma(1 ns)', 10*log10((960e6)**2*10**(-15.7)/(%.6g/1e-3)/x**2) with lines lc rgb 'red' title 'FoM -157 dB line'" \
                         $dat $k2 [dict get $r power]]
            close $g
            exec gnuplot $gp
            puts [format "pn: %s: P %.3f mW, L(1 MHz) %.1f, L(10 MHz) %.1f dBc/Hz; FoM %.1f (1 MHz) %.1f (10 MHz) %.1f (sigma 1 ns) %.1f (sigma 100 ns) dB" $out \
                      [expr {[dict get $r power]*1e3}] [dict get $r L_1M] [dict get $r L_10M] [dict get $r fomL_1M] [dict get $r fomL_10M] [dict get $r fom_1ns] [dict get $r fom_100ns]]
        }
        default { error "usage: pn.tcl run|plot ..." }
    }
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} { pn::main $argv }
