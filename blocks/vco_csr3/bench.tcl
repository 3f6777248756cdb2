#!/usr/bin/env tclsh
# vco_csr3 benches: tuning curves of every coarse band over corners, coverage of
# 960 MHz +-10 % (spec row "tuning"), KVCO and power at 960 MHz, Monte Carlo of the band edges.
#   tclsh blocks/vco_csr3/bench.tcl ci|long|mc-ci|mc-long ?-netlist FILE? ?-tag NAME? ?-corners LIST? ?-dut NAME (rows' device name: vco, vco_pex)?
# Results: build/results/<tag>.rows.tsv (spec rows) and build/vco/<tag>/summary.tcl (tables).
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tcl bench.tcl]
namespace eval vco {
    variable here [file dirname [file normalize [info script]]]
    variable fc 960e6
    variable vc_lo 0.5 vc_hi 1.3          ;# valid control range of the loops (calc: sizing inputs)
    variable vconts_long {0.3 0.5 0.7 0.9 1.1 1.3 1.5}
    variable vconts_ci   {0.5 0.9 1.3}
    variable vconts_mc   {0.5 1.3}
    variable cload 5f                     ;# divider input estimate (bench load)
}
# band pins of the subcircuit (b<k> ... b0), MSB first
proc vco::bandpins {netlist} {
    set f [open $netlist]; set t [read $f]; close $f
    if {![regexp -line {^\.subckt\s+vco_csr3\s+(.*)$} $t -> pins]} { error "vco: no .subckt vco_csr3 in $netlist" }
    set b {}; foreach p $pins { if {[regexp {^b[0-9]+$} $p]} { lappend b $p } }
    return [lsort -decreasing -dictionary $b]
}
# The band code as pin levels: {pin volts ...}, MSB first, for a code 0..2^n-1 and a supply.
proc vco::band_levels {bits code vdd} {
    set nb [llength $bits]; set i 0; set l {}
    foreach b $bits { lappend l $b [expr {(($code >> ($nb-[incr i])) & 1) ? $vdd : 0}] }
    return $l
}
# Bench sources holding the band pins at a code (ideal: bench stimulus).
proc vco::band_sources {bits code vdd} {
    set t ""; foreach {b v} [band_levels $bits $code $vdd] { append t "Vb_$b $b 0 $v\n" }
    return $t
}
proc vco::sweep_text {corner bits vconts} {
    set vdd [dict get [corners::parse $corner] vdd]
    set nb [llength $bits]; set t ""
    append t "op\nlet vsup = v(vdd)\necho \"vsup\" \$&vsup >> @MEAS@\ndestroy all\n"
    for {set code 0} {$code < (1<<$nb)} {incr code} {
        foreach {b v} [band_levels $bits $code $vdd] { append t "alter vb_$b dc=$v\n" }
        foreach vc $vconts {
            append t "alter vc dc=$vc\ntran 10p 100n uic\n"
            append t "meas tran t20 trig v(out) val=[expr {$vdd/2}] rise=6 targ v(out) val=[expr {$vdd/2}] rise=26\n"
            append t "meas tran iavg avg i(vdd) from=40n to=100n\n"
            append t "let f = 20/t20\nlet p = -iavg*$vdd\n"
            append t "echo \"f $code $vc\" \$&f >> @MEAS@\necho \"p $code $vc\" \$&p >> @MEAS@\ndestroy all\n"
        }
    }
    return $t
}
proc vco::job {corner netlist tag vconts} {
    variable here; variable cload
    set bits [bandpins $netlist]
    set src ""; foreach b $bits { append src "Vb_$b $b 0 0\n" }
    set deck [file join $bench::root build vco $tag $corner tb_tuning.sp]
    set subs [dict create netlist $netlist cload $cload bandsrc $src bandpins $bits sweep [sweep_text $corner $bits $vconts]]
    bench::deck [file join $here tb_tuning.sp] $deck $corner $subs
    # required measures: every band at every Vcont inside the valid range (outside: plot only)
    set keys vsup
    for {set c 0} {$c < (1<<[llength $bits])} {incr c} {
        foreach vc $vconts { if {$vc >= $vco::vc_lo && $vc <= $vco::vc_hi} { lappend keys f_${c}_$vc p_${c}_$vc } }
    }
    return [dict create name $tag/$corner bench vco_tuning corner $corner deck $deck keys $keys nbands [expr {1<<[llength $bits]}] vconts $vconts]
}
# From measured values: per band curve, coverage (+-x % around fc), KVCO and power at fc.
proc vco::analyse {vals nbands vconts} {
    variable fc; variable vc_lo; variable vc_hi
    set curves {}; set ivals {}
    for {set c 0} {$c < $nbands} {incr c} {
        set pts {}
        foreach vc $vconts {
            if {[dict exists $vals f_${c}_$vc]} { lappend pts [list $vc [dict get $vals f_${c}_$vc] [dict get $vals p_${c}_$vc]] }
        }
        dict set curves $c $pts
        set inr {}; foreach p $pts { if {[lindex $p 0] >= $vc_lo && [lindex $p 0] <= $vc_hi} { lappend inr [lindex $p 1] } }
        if {[llength $inr]} { lappend ivals [list [tcl::mathfunc::min {*}$inr] [tcl::mathfunc::max {*}$inr]] }
    }
    # connected covered interval containing fc
    set ivals [lsort -real -index 0 $ivals]
    set lo ""; set hi ""
    set merged {}
    foreach iv $ivals {
        if {[llength $merged] && [lindex $iv 0] <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1],[lindex $iv 1])}]
        } else { lappend merged $iv }
    }
    set x ""
    foreach m $merged { lassign $m a b; if {$a <= $fc && $b >= $fc} { set x [expr {100.0*min($fc-$a,$b-$fc)/$fc}]; set lo $a; set hi $b } }
    if {$x eq ""} {
        # fc not covered: negative coverage, the distance to the nearest covered frequency
        set d 1e12; foreach m $merged { foreach e $m { set d [expr {min($d,abs($e-$fc))}] } }
        set x [expr {-100.0*$d/$fc}]
    }
    # band for fc: the one whose Vcont at fc is nearest mid-range; KVCO by linear slope there
    set best ""; set bestd 1e9
    dict for {c pts} $curves {
        for {set i 0} {$i < [llength $pts]-1} {incr i} {
            lassign [lindex $pts $i] v0 f0 p0; lassign [lindex $pts $i+1] v1 f1 p1
            if {($f0-$fc)*($f1-$fc) <= 0 && $f1 != $f0} {
                set vx [expr {$v0 + ($fc-$f0)*($v1-$v0)/($f1-$f0)}]
                if {abs($vx-0.5*($vc_lo+$vc_hi)) < $bestd} {
                    set bestd [expr {abs($vx-0.5*($vc_lo+$vc_hi))}]
                    set best [dict create band $c vcont $vx kvco [expr {($f1-$f0)/($v1-$v0)}] \
                                  power [expr {$p0 + ($vx-$v0)*($p1-$p0)/($v1-$v0)}]]
                }
            }
        }
    }
    # the whole measured span (also when fc is not reached: the extracted view)
    set fs {}; dict for {b pts} $curves { foreach p $pts { lappend fs [lindex $p 1] } }
    set fmin [expr {[llength $fs] ? [tcl::mathfunc::min {*}$fs] : ""}]
    set fmax [expr {[llength $fs] ? [tcl::mathfunc::max {*}$fs] : ""}]
    return [dict create curves $curves cover_pct $x cover_lo $lo cover_hi $hi at_fc $best fmin $fmin fmax $fmax]
}
proc vco::main {argv} {
    set mode [lindex $argv 0]
    set opt [dict merge [dict create -netlist [file join $vco::here vco_csr3.spice] -tag "" -corners "" -dut vco] [lrange $argv 1 end]]
    switch -- $mode {
        ci      { set corners [corners::ci];                     set vcs $vco::vconts_ci }
        long    { set corners [corners::signoff];                set vcs $vco::vconts_long }
        mc-ci   { set corners [corners::mc $corners::mc_seeds_ci];   set vcs $vco::vconts_mc }
        mc-long { set corners [corners::mc $corners::mc_seeds_full]; set vcs $vco::vconts_mc }
        default { error "usage: bench.tcl ci|long|mc-ci|mc-long ?-netlist F? ?-tag T? ?-corners L?" }
    }
    if {[dict get $opt -corners] ne ""} { set corners [dict get $opt -corners] }
    set tag [dict get $opt -tag]; if {$tag eq ""} { set tag vco_$mode }
    set netlist [file normalize [dict get $opt -netlist]]
    set jobs {}; foreach c $corners { lappend jobs [job $c $netlist $tag $vcs] }
    set res [bench::run $jobs]
    set rf [bench::rowsfile $tag]; bench::reset $tag
    set summary {}
    foreach j $jobs {
        set r [dict get $res [dict get $j name]]; set c [dict get $j corner]
        set a [analyse [dict get $r values] [dict get $j nbands] $vcs]
        dict set summary $c [dict merge $a [dict create status [dict get $r status] cause [dict get $r cause]]]
        if {[dict get $r status] ne "PASS"} {
            bench::record $rf tuning [dict get $opt -dut] $c "" [dict get $r cause]
            continue
        }
        bench::record $rf tuning [dict get $opt -dut] $c [dict get $a cover_pct] [expr {[dict get $a cover_lo] ne "" ? "covered [expr {[dict get $a cover_lo]/1e6}]..[expr {[dict get $a cover_hi]/1e6}] MHz" : "960 MHz not reached: span [expr {[dict get $a fmin]/1e6}]..[expr {[dict get $a fmax]/1e6}] MHz"}]
        if {![string match mc* $c]} { bench::record $rf supply [dict get $opt -dut] $c [dict get [dict get $r values] vsup] "op point" }
    }
    file mkdir [file join $bench::root build vco $tag]
    set f [open [file join $bench::root build vco $tag summary.tcl] w]; puts $f [list set summary $summary]; close $f
    foreach c $corners {
        set s [dict get $summary $c]
        set afc [dict get $s at_fc]
        puts [format "  %-14s coverage %+6.2f %%  %s" $c [dict get $s cover_pct] \
                  [expr {$afc eq "" ? "960 MHz not reached" : [format "band %d Vcont %.3f V KVCO %.0f MHz/V P %.3f mW" [dict get $afc band] [dict get $afc vcont] [expr {[dict get $afc kvco]/1e6}] [expr {[dict get $afc power]*1e3}]]}]]
    }
    return $summary
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} { vco::main $argv }
