#!/usr/bin/env tclsh
# Jitter bench (issue 6): ring-stage noise sized from .noise (noise_size.tcl), the trnoise sources
# checked on a static stand-in against .noise (calib.tcl), then every loop locked at 960 MHz with
# those sources on its ring nodes: rms absolute jitter (TIE) and period jitter over a 2 us record,
# phase-noise estimate and FoM; the free-running VCO's accumulated jitter; the C2 = 0.1 pF fault.
#   tclsh benches/jitter/bench.tcl ci|long ?-loops L? ?-corners L? ?-tag T? ?-fault 0|1? ?-vco FILE? ?-tlock S? ?-record 0|1?
# ci: tt only, the three loops, calibration, free-running VCO, the C2 fault in loop_a.
# long: the CI corners (each with its own .noise sizing and calibration), the same set per corner.
# Rows: jitter <loop> <corner> (ps) into bench::rowsfile jitter_<mode>; the fault's row goes to
# build/jitter/<tag>/fault.rows.tsv (a planted fault is not a design result).
set jithere [file dirname [file normalize [info script]]]
source [file join $jithere .. .. tcl bench.tcl]
if {[info commands ::loops::job] eq ""} { source [file join $jithere .. loops bench.tcl] }
source [file join $jithere noise_size.tcl]
namespace eval jit {
    variable here $::jithere
    variable fref 20e6
    variable tlock 0.6e-6        ;# record starts here: Vcont preset near lock, lock ~0.3 us (loops bench)
    variable trec 2.0e-6         ;# the spec's 2 us locked record
    variable tfree0 0.2e-6       ;# free-running VCO: record start (start-up transient gone)
    variable seed 5              ;# noise seed: the same for every loop and for the fault
    variable fom_thesis -234     ;# thesis FoM (45 nm, 2.4 GHz; not like for like)
    variable flicker 1           ;# diagnostic only (-flicker 0): white part alone, 1/f part off
    variable bias 1              ;# diagnostic only (-bias 0|pb|nb): the common bias-node sources off, or one of them
    variable free_trec ""        ;# free-running record (-free-trec S; default trec): 20 us for L(f) from 100 kHz
    variable pnseg 4             ;# Welch segment = record / pnseg for the phase-noise estimate (-pnseg N)
}
source [file join $jithere calib.tcl]
proc jit::noise_lines {sz prefix c} {
    set na [dict get $sz na]; set nt [dict get $sz nt]; set al [dict get $sz mid alpha]; set namp [calib::namp $sz $c]
    if {!$jit::flicker} { set namp 0.0 }
    set t "* trnoise sources (bench elements) on the ring nodes of the VCO instance: each stage's own noise\n"
    foreach n {n1 n2 n3} { append t [format "In_%s 0 %s.%s dc 0 trnoise(%.6g %g %.3f %.6g)\n" $n $prefix $n $na $nt $al $namp] }
    # bias noise (issue 11): ONE source per bias node, common to the three stages as pb/nb are
    if {[dict exists $sz bias] && $jit::bias ne "0"} {
        append t "* bias noise: one equivalent current source per bias node (pb, nb), common to the three stages\n"
        foreach n {pb nb} {
            if {$jit::bias ne "1" && $jit::bias ne $n} continue
            set d [dict get $sz bias $n]
            set bamp [expr {$jit::flicker && [dict get $d kflicker] > 0 ? sqrt([dict get $d kflicker]/$c) : 0.0}]
            append t [format "Ib_%s 0 %s.%s dc 0 trnoise(%.6g %g %.3f %.6g)\n" $n $prefix $n [dict get $d na] $nt [dict get $d alpha] $bamp]
        }
    }
    return $t
}
proc jit::sizing_text {sz c} {
    set t [format "white NA = %.4g A rms every NT = %g s (S_i = %.3g A^2/Hz), 1/f NAMP = %.4g (alpha %.2f, corner %.3g MHz); .noise at Vin = %.3f V (output mid-rail)" \
        [dict get $sz na] [dict get $sz nt] [dict get $sz mid white] [calib::namp $sz $c] [dict get $sz mid alpha] [expr {[dict get $sz mid fcorner]/1e6}] [dict get $sz vsw]]
    if {[dict exists $sz bias]} {
        foreach n {pb nb} { append t [format "; bias %s: S_i %.3g A^2/Hz white, 1/f corner %.3g MHz (one common source)" $n [dict get $sz bias $n white] [expr {[dict get $sz bias $n fcorner]/1e6}]] }
    }
    return $t
}
proc jit::bandsrc {vnet band vdd} {
    set bits [vco::bandpins $vnet]
    return [list $bits [vco::band_sources $bits $band $vdd]]
}
proc jit::loop_job {loop corner sz c tag {override {}} {name ""}} {
    variable here; variable tlock; variable trec; variable fref; variable seed
    if {$name eq ""} { set name $loop }
    if {$nsize::vconet ne "" && ![dict exists $override vco_csr3]} { dict set override vco_csr3 $nsize::vconet }
    set inc [loops::includes $override]
    set vnet [dict get $inc vco_csr3]
    set vdd [dict get [corners::parse $corner] vdd]
    set band [dict get $sz band]; set vc [dict get $sz vc]
    lassign [bandsrc $vnet $band $vdd] bits src
    set ics "v(vcont)=$vc v(xl.xvco.n1)=0 [vco::bias_ic $vnet $corner $band $vc xl.xvco]"
    switch -- $loop { loop_a { append ics " v(xl.xf.va)=$vc" } loop_c { append ics " v(xl.xf.nz)=$vc" } }
    set incl ""; dict for {b f} $inc { append incl ".include $f\n" }
    set dir [file join $bench::root build jitter $tag $name $corner]
    set deck [file join $dir tb_jitter.sp]
    set tstop [expr {$tlock + $trec}]
    set T [expr {1.0/$fref}]
    set args [format "--vdd %s --t0 %.6e --t1 %.6e --series %s --pn %s" $vdd $tlock $tstop [file join $dir tie.txt] [file join $dir pn.txt]]
    bench::deck [file join $here tb_jitter.sp] $deck $corner [dict create includes $incl loop $loop loopnet [file join $bench::root blocks $loop $loop.spice] \
        sizing [sizing_text $sz $c] nseed $seed bandsrc $src bandpins $bits ics $ics noisesrc "[noise_lines $sz xl.xvco $c][vco::wire_lines xl.xvco [expr {$vnet eq [file join $bench::root blocks vco_csr3 vco_csr3.spice] ? "" : 0}]]" \
        tref [format %.6e $T] trefh [format %.6e [expr {$T/2-100e-12}]] trec_us [expr {$trec*1e6}] \
        tstop [format %.6e $tstop] trec0 [format %.6e $tlock] wave [file join $dir wave.txt] python [calib::py] args $args \
        rmwave [loops::rmwave [file join $dir wave.txt]]]
    return [dict create name $tag/$name/$corner bench jitter_$name corner $corner deck $deck loop $loop label $name dir $dir \
                keys {power tie_ps per_ps fout_mhz vc_drift pn5 pn10} override $override]
}
proc jit::free_job {corner sz c tag} {
    variable here; variable tfree0; variable trec; variable seed
    set vnet [expr {$nsize::vconet eq "" ? [file join $bench::root blocks vco_csr3 vco_csr3.spice] : $nsize::vconet}]
    set vdd [dict get [corners::parse $corner] vdd]
    lassign [bandsrc $vnet [dict get $sz band] $vdd] bits src
    set dir [file join $bench::root build jitter $tag free $corner]
    set deck [file join $dir tb_free.sp]
    set tr [expr {$jit::free_trec ne "" ? $jit::free_trec : $trec}]
    set tstop [expr {$tfree0 + $tr}]
    set args [format "--vdd %s --t0 %.6e --t1 %.6e --free --acc %s --pn %s --pnseg %d" $vdd $tfree0 $tstop [file join $dir acc.txt] [file join $dir pn.txt] $jit::pnseg]
    bench::deck [file join $here tb_free.sp] $deck $corner [dict create vconet $vnet sizing [sizing_text $sz $c] nseed $seed vc [dict get $sz vc] \
        bandsrc $src bandpins $bits noisesrc "[noise_lines $sz xv $c][vco::wire_lines xv [expr {$vnet eq [file join $bench::root blocks vco_csr3 vco_csr3.spice] ? "" : 0}]]" trec_us [expr {$tr*1e6}] tstop [format %.6e $tstop] \
        trec0 [format %.6e $tfree0] wave [file join $dir wave.txt] python [calib::py] args $args rmwave [loops::rmwave [file join $dir wave.txt]]]
    return [dict create name $tag/free/$corner bench jitter_free_vco corner $corner deck $deck dir $dir keys {acc_exp sig_1ns per_ps power pn10}]
}
# FoM = 10 log10((sigma / 1 s)^2 (P / 1 mW))
proc jit::fom {tie_ps p_w} { expr {10*log10(($tie_ps*1e-12)**2 * ($p_w/1e-3))} }
proc jit::c2_cut {} {
    source [file join $bench::root tcl faults.tcl]
    set a [expr {(-4*0.19 + sqrt((4*0.19)**2 + 4*2.0*100.0))/(2*2.0)}]
    set f [fault::set_param $bench::root/blocks/mssf/mssf.spice $bench::root/build/faults/mssf_c2_0p1.spice XC2 w [format %.3f $a]]
    return [fault::set_param $f $f XC2 l [format %.3f $a]]
}
proc jit::main {argv} {
    set mode [lindex $argv 0]
    set opt [dict merge [dict create -loops {loop_a loop_b loop_c} -corners "" -tag "" -fault 1 -free 1 -flicker 1 -bias 1 -vco "" -tlock "" -record 1 -free-trec "" -pnseg 4] [lrange $argv 1 end]]
    # -tlock S: time before the record (default jit::tlock), for a loop that settles slowly
    if {[dict get $opt -tlock] ne ""} { set jit::tlock [dict get $opt -tlock] }
    set jit::flicker [dict get $opt -flicker]
    set jit::bias [dict get $opt -bias]
    set jit::free_trec [dict get $opt -free-trec]; set jit::pnseg [dict get $opt -pnseg]
    # -vco FILE: another vco_csr3 netlist (a sized variant, or the extracted view) for sizing, loops and free run
    if {[dict get $opt -vco] ne ""} {
        set nsize::vconet [file normalize [dict get $opt -vco]]
        set nsize::ntag [file rootname [file tail $nsize::vconet]]
    }
    switch -- $mode { ci { set cs tt_27_1.80 } long { set cs [corners::ci] } default { error "usage: bench.tcl ci|long ?-loops L? ?-corners L?" } }
    # The loops' jitter rows come from the loop bench (benches/loops: one transient per loop and
    # corner, noise on): this bench sizes and calibrates the sources and runs the free VCO. Its own
    # locked-loop runs remain for studies (-loops L).
    if {![dict exists [lrange $argv 1 end] -loops]} { dict set opt -loops {} }
    if {[dict get $opt -corners] ne ""} { set cs [dict get $opt -corners] }
    set tag [dict get $opt -tag]; if {$tag eq ""} { set tag jitter_$mode }
    set t0 [clock seconds]
    # 1. .noise sizing and the generator's unit scales, per corner
    set szs {}; set cal {}
    foreach c $cs {
        dict set szs $c [nsize::main $c]
        set uj [calib::unit_job [dict get $szs $c] $tag/$c]
        set ur [dict get [bench::run [list $uj] -jobs 1] [dict get $uj name]]
        if {[dict get $ur status] ne "PASS"} { error "jitter: unit calibration failed: [dict get $ur cause]" }
        dict set cal $c unit [dict get $ur values]
    }
    # 2. calibration check + the locked loops + free-running VCO + fault, in one batch
    set jobs {}
    foreach c $cs {
        set sz [dict get $szs $c]; set fc [dict get $cal $c unit flick_c]
        set cj [calib::check_job $sz $fc $tag/$c]; dict set cal $c job $cj; lappend jobs $cj
        foreach l [dict get $opt -loops] { lappend jobs [loop_job $l $c $sz $fc $tag] }
        if {[dict get $opt -fault] && "loop_a" in [dict get $opt -loops]} {
            lappend jobs [loop_job loop_a $c $sz $fc $tag [dict create mssf [c2_cut]] loop_a_c2cut]
        }
        if {[dict get $opt -free]} { lappend jobs [free_job $c $sz $fc $tag] }
    }
    set res [bench::run $jobs]
    # -record 0 (design studies: variants of the design, not results) keeps rows out of build/results
    if {[dict get $opt -record]} { set rf [bench::rowsfile $tag]; bench::reset $tag } else { set rf [file join $bench::root build jitter $tag rows.tsv]; file delete -force $rf }
    set ff [file join $bench::root build jitter $tag fault.rows.tsv]; file delete -force $ff
    set summary [dict create tag $tag mode $mode corners $cs]
    foreach c $cs {
        set sz [dict get $szs $c]; set u [dict get $cal $c unit]
        dict set summary $c sizing $sz
        dict set summary $c unit $u
        dict set summary $c namp [calib::namp $sz [dict get $u flick_c]]
    }
    foreach j $jobs {
        set r [dict get $res [dict get $j name]]; set v [dict get $r values]; set c [dict get $j corner]
        set ok [expr {[dict get $r status] eq "PASS"}]
        switch -glob -- [dict get $j bench] {
            calib_check {
                dict set summary $c calib [dict create status [dict get $r status] cause [dict get $r cause] values $v \
                    rs [dict get $j rs] cs [dict get $j cs] psd [dict get $j psd] tol $calib::tol]
                if {$ok} { puts [format "  calibration %s: bands 1-10M %+.2f, 10-100M %+.2f, 100M-1G %+.2f, 1-2G %+.2f dB (worst %.2f, tol %.1f)" $c \
                                    [dict get $v band_0] [dict get $v band_1] [dict get $v band_2] [dict get $v band_3] [dict get $v worst_db] $calib::tol] }
            }
            jitter_free_vco {
                dict set summary $c free [dict create status [dict get $r status] cause [dict get $r cause] values $v dir [dict get $j dir]]
                if {$ok} {
                    # FoM from accumulated jitter (white FM: L(df) = f0^2 k^2 / df^2, k^2 = sigma(tau)^2 / tau):
                    # FoM = 10 log10(k^2 * 1 Hz) + 10 log10(P / 1 mW), at tau = 1 ns and 100 ns
                    set p [dict get $v power]
                    set fom1 [expr {10*log10(([dict get $v sig_1ns]*1e-12)**2/1e-9) + 10*log10($p/1e-3)}]
                    set fom100 [expr {10*log10(([dict get $v sig_100ns]*1e-12)**2/100e-9) + 10*log10($p/1e-3)}]
                    dict set summary $c free fom_1ns $fom1; dict set summary $c free fom_100ns $fom100
                    puts [format "  free-running VCO %s: accumulated jitter ~ delay^%.3f, %.3f ps at 1 ns, %.2f ps at 100 ns; period jitter %.3f ps; L(10 MHz) %.1f dBc/Hz; P %.3f mW; FoM %.1f dB (tau 1 ns) %.1f dB (tau 100 ns)" $c \
                                    [dict get $v acc_exp] [dict get $v sig_1ns] [dict get $v sig_100ns] [dict get $v per_ps] [dict get $v pn10] [expr {$p*1e3}] $fom1 $fom100]
                }
            }
            default {
                set l [dict get $j loop]; set lab [dict get $j label]
                set fault [expr {$lab ne $l}]
                # a planted fault is recorded under its own dut name (loop_a+c2cut), never as the design
                if {$fault} { set l $l+[string range $lab [string length $l]+1 end] }
                set file [expr {$fault ? $ff : $rf}]
                # one seed over jit::trec: the screen jitter_1seed (the row takes the worst of its seeds, spec/spec.tcl)
                set jid [spec::judged_id jitter $jit::trec 1]
                if {$ok} {
                    set fom [fom [dict get $v tie_ps] [dict get $v power]]
                    set note [format "TIE over %.1f us, seed %d; period jitter %.3f ps; f %.4f MHz; P %.3f mW; FoM %.1f dB (thesis %d dB, 45 nm 2.4 GHz: not like for like)" \
                                  [expr {$jit::trec*1e6}] $jit::seed [dict get $v per_ps] [dict get $v fout_mhz] [expr {[dict get $v power]*1e3}] $fom $jit::fom_thesis]
                    if {$fault} { append note "; PLANTED FAULT: MSSF C2 = 0.1 pF" }
                    if {abs([dict get $v fout_mhz] - 960.0) > 0.1} {
                        bench::record $file $jid $l $c "" "not locked at 960 MHz over the record (mean [dict get $v fout_mhz] MHz)"
                    } else {
                        bench::record $file $jid $l $c [dict get $v tie_ps] $note
                    }
                    puts [format "  %-13s %s: TIE %.3f ps rms (vs 960 MHz %.3f), period jitter %.3f ps, f %.4f MHz, Vc drift %.1f mV, L(5M) %.1f L(10M) %.1f dBc/Hz, P %.3f mW, FoM %.1f dB (thesis %d)" \
                              $lab $c [dict get $v tie_ps] [dict get $v tie960_ps] [dict get $v per_ps] [dict get $v fout_mhz] [dict get $v vc_drift] \
                              [dict get $v pn5] [dict get $v pn10] [expr {[dict get $v power]*1e3}] $fom $jit::fom_thesis]
                    dict set v fom $fom
                } else {
                    bench::record $file $jid $l $c "" [dict get $r cause]
                    puts "  $lab $c: [dict get $r cause]"
                }
                dict set summary $c loops $lab [dict create status [dict get $r status] cause [dict get $r cause] values $v dir [dict get $j dir]]
            }
        }
    }
    dict set summary secs [expr {[clock seconds]-$t0}]
    puts "  jitter $mode: [dict get $summary secs] s"
    set f [open [file join $bench::root build jitter $tag summary.tcl] w]; puts $f [list set jitsum $summary]; close $f
    return $summary
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} { jit::main $argv }
