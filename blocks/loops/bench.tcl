#!/usr/bin/env tclsh
# Closed-loop benches for loop_a, loop_b, loop_c: lock after a -5 % reference step
# (21 -> 20 MHz), locked record (reference spur by coherent FFT, static phase error, power),
# and a reference phase step (closed-loop bandwidth). One transient per loop and corner.
#   tclsh blocks/loops/bench.tcl ci|long ?-loops {loop_a ..}? ?-corners L? ?-tag T?
# ci: all three loops at the three CI corners. The transistor divider everywhere: an XSPICE
# divider bench model was tried for the extremes and stopped ngspice ("timestep too small"
# near 0.49 us, every loop), so the short form pays for the real divider.
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tcl bench.tcl]
source [file join $here .. vco_csr3 bench.tcl]
namespace eval loops {
    variable here [file dirname [file normalize [info script]]]
    variable f1 20e6                   ;# reference after the step: the 960 MHz operating point
    variable f0 [expr {20e6/0.95}]     ;# before the step: exactly -5 % from f0 to f1 (21.05 MHz)
    variable tstep 0.3e-6              ;# step time (aligned to a reference edge)
    variable tsettle 1.2e-6            ;# locked record starts here after the step; lock is judged to its end (2.2 us)
    variable nspur 10                  ;# locked record: 10 reference periods (0.5 us, 2 MHz bins; spurs 10 bins out)
    variable dphi_frac 0.05            ;# reference phase step: 5 % of a period (18 deg)
    variable nphase 16                 ;# periods observed after the phase step
    variable trise 100e-12
    variable floor_max -60.0           ;# the spur pipeline must show leakage 20 dB below the -40 dBc limit
    variable loops {loop_a loop_b loop_c}
}
# PWL of the reference: f0 until tstep, then f1; after tphase every edge later by dphi.
proc loops::schedule {{phase 1}} {
    variable f0; variable f1; variable tstep; variable tsettle; variable nspur; variable dphi_frac; variable nphase; variable trise
    set T0 [expr {1.0/$f0}]; set T1 [expr {1.0/$f1}]
    set n0 [expr {int(ceil($tstep/$T0))}]; set ts [expr {$n0*$T0}]
    set tspur [expr {$ts + $tsettle}]
    set n1 [expr {int(ceil($tsettle/$T1))}]; set tspur [expr {$ts + $n1*$T1}]
    set tphase [expr {$tspur + $nspur*$T1}]
    set tend [expr {$phase ? $tphase + $nphase*$T1 : $tphase}]
    set dphi [expr {$phase ? $dphi_frac*$T1 : 0.0}]
    # rising edges
    set edges {}
    for {set i 0} {$i < $n0} {incr i} { lappend edges [list [expr {$i*$T0}] $T0] }
    for {set t $ts} {$t < $tend + $T1} {set t [expr {$t + $T1}]} {
        lappend edges [list [expr {$t >= $tphase - 1e-12 ? $t + $dphi : $t}] $T1]
    }
    set pwl ""; set k 0
    foreach e $edges {
        if {[incr k] % 4 == 0} { append pwl "\n+" }
        lassign $e t T
        set h [expr {$T/2}]
        append pwl [format " %.6e 0 %.6e @VDD@ %.6e @VDD@ %.6e 0" $t [expr {$t+$trise}] [expr {$t+$h}] [expr {$t+$h+$trise}]]
    }
    return [dict create pwl $pwl tstep $ts tspur $tspur tphase $tphase tend $tend dphi $dphi \
                text [format "%.2f MHz until %.3f us, then %.0f MHz (step %.1f %%); locked record %.3f..%.3f us; reference edges delayed %.3f ns from %.3f us; end %.3f us" \
                          [expr {$f0/1e6}] [expr {$ts*1e6}] [expr {$f1/1e6}] [expr {100.0*($f1-$f0)/$f0}] [expr {$tspur*1e6}] [expr {$tphase*1e6}] [expr {$dphi*1e9}] [expr {$tphase*1e6}] [expr {$tend*1e6}]]]
}
# Band for this corner from the VCO tuning summary: the band whose Vcont at the mid frequency
# of the step is nearest mid-range; initial Vcont = its Vcont at the starting frequency.
proc loops::band_for {corner} {
    variable f0; variable f1
    foreach tag {vco_ci vco_long} {
        set f [file join $bench::root build vco $tag summary.tcl]
        if {![file exists $f]} continue
        source $f
        if {![dict exists $summary $corner]} continue
        set curves [dict get $summary $corner curves]
        set fmid [expr {48*($f0+$f1)/2}]; set fst [expr {48*$f0}]
        set best ""; set bd 1e9
        dict for {b pts} $curves {
            set vm [vinterp $pts $fmid]; set vs [vinterp $pts $fst]
            if {$vm eq "" || $vs eq ""} continue
            if {abs($vm-0.9) < $bd} { set bd [expr {abs($vm-0.9)}]; set best [list $b $vs] }
        }
        if {$best ne ""} { return $best }
    }
    error "loops: no VCO tuning result covers 960..1008 MHz at $corner (run the vco bench first: make vco)"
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
proc loops::job {loop corner div tag {vnet ""} {phase 1} {override {}}} {
    variable here; variable nspur
    if {$vnet ne ""} { dict set override vco_csr3 $vnet }
    set inc [includes $override]
    set vnet [dict get $inc vco_csr3]
    set s [schedule $phase]
    set vdd [dict get [corners::parse $corner] vdd]
    set bits [vco::bandpins $vnet]
    lassign [band_for $corner] band vc0
    set src [vco::band_sources $bits $band $vdd]
    set ics "v(vcont)=$vc0 v(xl.xvco.n1)=0"
    switch -- $loop { loop_a { append ics " v(xl.xf.va)=$vc0" } loop_c { append ics " v(xl.xf.nz)=$vc0" } }
    set divnote "transistor-level div48"
    set incl ""; dict for {b f} $inc { append incl ".include $f\n" }
    set dir [file join $bench::root build loops $tag $loop $corner]
    set deck [file join $dir tb_loop.sp]
    set py [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    set args [format "--vdd %s --fref1 %s --tstep %.6e --tspur %.6e --nspur %d --tphase %.6e --dphi %.6e --tend %.6e" \
                  $vdd $loops::f1 [dict get $s tstep] [dict get $s tspur] $nspur [dict get $s tphase] [dict get $s dphi] [dict get $s tend]]
    bench::deck [file join $here tb_loop.sp] $deck $corner [dict create includes $incl loop $loop loopnet [file join $bench::root blocks $loop $loop.spice] \
        divnote $divnote schedule [dict get $s text] refpwl [dict get $s pwl] bandsrc $src bandpins $bits ics $ics \
        tstop [format %.6e [expr {[dict get $s tend] + 5e-9}]] tp0 [format %.6e [dict get $s tspur]] tp1 [format %.6e [dict get $s tphase]] \
        wave [file join $dir wave.txt] python $py args "$args --trace [file join $dir trace.txt] --spec [file join $dir spectrum.txt]" rmwave [rmwave [file join $dir wave.txt]]]
    return [dict create name $tag/$loop/$corner bench $loop corner $corner deck $deck \
                keys [concat {power lock_us spur_dbc spe_deg vcont_lock} [expr {$phase ? "bw_mhz" : ""}]] loop $loop band $band vc0 $vc0 div $div \
                phase $phase override $override]
}
# The spur method's floor: the same pipeline on the VCO at constant Vcont (no loop).
proc loops::floor_job {corner tag {vnet ""}} {
    variable here
    if {$vnet eq ""} { set vnet [file join $bench::root blocks vco_csr3 vco_csr3.spice] }
    set vnet [file normalize $vnet]
    set vdd [dict get [corners::parse $corner] vdd]
    set bits [vco::bandpins $vnet]
    lassign [band_for $corner] band vc0
    set src [vco::band_sources $bits $band $vdd]
    set dir [file join $bench::root build loops $tag floor $corner]
    set deck [file join $dir tb_floor.sp]
    set py [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    bench::deck [file join $here tb_floor.sp] $deck $corner [dict create vconet $vnet vc0 $vc0 bandsrc $src bandpins $bits \
        tstop 1.25e-6 wave [file join $dir wave.txt] python $py rmwave [rmwave [file join $dir wave.txt]]]
    return [dict create name $tag/floor/$corner bench spur_floor corner $corner deck $deck keys {floor_dbc fout_mhz}]
}
proc loops::main {argv} {
    set mode [lindex $argv 0]
    set opt [dict merge [dict create -loops $loops::loops -corners "" -tag "" -vco "" -override {}] [lrange $argv 1 end]]
    set plan {}
    switch -- $mode {
        ci {
            foreach l [dict get $opt -loops] {
                # bandwidth (phase step) at typical only in the short form
                foreach c [corners::ci] { lappend plan $l $c [expr {$c eq "tt_27_1.80"}] }
            }
        }
        long {
            # typical plus, for every process, the slow-hot-low and fast-cold-high supply points
            set cs {tt_27_1.80}
            foreach p $corners::process { foreach {t v} {125 1.71 -40 1.89} { lappend cs ${p}_${t}_$v } }
            foreach l [dict get $opt -loops] { foreach c $cs { lappend plan $l $c 1 } }
        }
        default { error "usage: bench.tcl ci|long ?-loops L? ?-corners L?" }
    }
    if {[dict get $opt -corners] ne ""} {
        set p2 {}; foreach {l c d} $plan { if {$c in [dict get $opt -corners]} { lappend p2 $l $c $d } }; set plan $p2
    }
    set tag [dict get $opt -tag]; if {$tag eq ""} { set tag loops_$mode }
    set jobs {}; foreach {l c ph} $plan { lappend jobs [job $l $c transistor $tag [dict get $opt -vco] $ph [dict get $opt -override]] }
    set fj [floor_job tt_27_1.80 $tag [dict get $opt -vco]]
    set res [bench::run [concat [list $fj] $jobs]]
    set fr [dict get $res [dict get $fj name]]
    if {[dict get $fr status] eq "PASS"} {
        set floor [dict get $fr values floor_dbc]
        puts [format "  spur method floor (VCO at constant Vcont, tt): %.1f dBc" $floor]
    } else { set floor ""; puts "  spur method floor: FAIL [dict get $fr cause]" }
    set rf [bench::rowsfile $tag]; bench::reset $tag
    set summary {}
    foreach j $jobs {
        set r [dict get $res [dict get $j name]]; set v [dict get $r values]
        set l [dict get $j loop]; set c [dict get $j corner]
        set note "band [dict get $j band], divider [dict get $j div]"
        if {[dict get $r status] ne "PASS"} {
            foreach row [concat {lock spur power} [expr {[dict get $j phase] ? "bw" : ""}]] { bench::record $rf $row $l $c "" [dict get $r cause] }
        } else {
            bench::record $rf lock $l $c [dict get $v lock_us] $note
            if {$floor ne "" && $floor < $loops::floor_max} {
                bench::record $rf spur $l $c [dict get $v spur_dbc] "$note; method floor [format %.1f $floor] dBc"
            } else {
                bench::record $rf spur $l $c "" "spur method floor [expr {$floor eq "" ? "not measured" : [format "%.1f dBc" $floor]}] not below $loops::floor_max dBc: spur figure meaningless"
            }
            bench::record $rf power $l $c [expr {[dict get $v power]*1e3}] $note
            if {[dict get $j phase]} { bench::record $rf bw $l $c [dict get $v bw_mhz] $note }
        }
        dict set summary $l $c [dict merge [dict remove $j keys] [dict create status [dict get $r status] cause [dict get $r cause] values $v]]
        puts [format "  %-7s %-13s %-10s %s" $l $c [dict get $j div] [expr {[dict get $r status] eq "PASS" ? [format "lock %.3f us spur %.1f dBc bw %s MHz P %.3f mW spe %.1f deg Vc %.3f V" [dict get $v lock_us] [dict get $v spur_dbc] [expr {[dict exists $v bw_mhz] ? [format %.2f [dict get $v bw_mhz]] : "-"}] [expr {[dict get $v power]*1e3}] [dict get $v spe_deg] [dict get $v vcont_lock]] : [dict get $r cause]}]]
    }
    file mkdir [file join $bench::root build loops $tag]
    set f [open [file join $bench::root build loops $tag summary.tcl] w]; puts $f [list set loopsum $summary]; puts $f [list set floor $floor]; close $f
    return $summary
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} { loops::main $argv }
