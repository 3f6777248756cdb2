# trnoise calibration on a static case (issue 6). Sourced by benches/jitter/bench.tcl.
#  1. unit run: the generator's own scales. White: ngspice draws NA-rms samples every NT and
#     interpolates, so the one-sided density should be 2 NA^2 NT (white_ratio ~ 1). 1/f: the
#     generator's density is c NAMP^2 / f^alpha with c measured here (a simulator property).
#  2. check run: the stage's stand-in (noiseless R = |Z(0)| of the real node, C from Z at 1 GHz)
#     driven by the trnoise source sized from .noise (white NA, 1/f NAMP from c); its PSD by FFT
#     (Welch) must match the .noise output density of the real stage per decade band,
#     1 MHz .. 2 GHz, within calib::tol dB.
namespace eval calib {
    variable tol 2.0
    variable tunit 10e-6
    variable tcheck 20e-6
    variable seed_unit 7
    variable seed_check 11
}
proc calib::py {} { expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"} }
proc calib::unit_job {sz tag} {
    variable tunit; variable seed_unit
    set dir [file join $bench::root build jitter $tag calib_unit]
    set nt [dict get $sz nt]; set alpha [dict get $sz mid alpha]
    set nodes "* white-only and 1/f-only unit sources (1 A rms scale) into 1 ohm noiseless resistors\n"
    append nodes "Rw w 0 1 noisy=0\nIw 0 w dc 0 trnoise(1 $nt 0 0)\n"
    append nodes "Rf u 0 1 noisy=0\nIf 0 u dc 0 trnoise(0 $nt $alpha 1)\n"
    set deck [file join $dir tb_calib.sp]
    bench::deck [file join $jit::here tb_calib.sp] $deck tt_27_1.80 [dict create what "unit run: generator scales" seed $seed_unit \
        nodes $nodes step 10p tstop $tunit wave [file join $dir wave.txt] vecs "v(w) v(u)" python [py] \
        args "--mode unit --na 1 --nt $nt --namp 1 --alpha $alpha" rmwave [loops::rmwave [file join $dir wave.txt]]]
    return [dict create name $tag/calib_unit bench calib_unit corner tt_27_1.80 deck $deck keys {white_ratio flick_c}]
}
# NAMP for the 1/f part: K / f^alpha = c NAMP^2 / f^alpha
proc calib::namp {sz c} { expr {[dict get $sz flicker_matters] ? sqrt([dict get $sz mid kflicker]/$c) : 0.0} }
proc calib::standin {sz} {
    set dir [file join $bench::root build jitter noise {*}$nsize::ntag [dict get $sz corner]]
    set z [nsize::readdat [file join $dir z_mid.txt]]
    foreach r $z { lassign $r f re im; if {$f >= 1e9} break }
    set ym [expr {$re*$re+$im*$im}]
    set cs [expr {(-$im/$ym)/(2*acos(-1)*$f)}]
    return [list [dict get $sz mid z0] $cs [file join $dir noise_mid.txt]]
}
proc calib::check_job {sz c tag} {
    variable tcheck; variable seed_check
    set dir [file join $bench::root build jitter $tag calib_check]
    set nt [dict get $sz nt]; set alpha [dict get $sz mid alpha]
    set na [dict get $sz na]; set namp [namp $sz $c]
    lassign [standin $sz] rs cs nfile
    set nodes "* stand-in of ring node n1 at the switching point: noiseless R = |Z(0)|, C from Z(1 GHz)\n"
    append nodes [format "Rs x 0 %.6g noisy=0\nCs x 0 %.6g\n" $rs $cs]
    append nodes [format "* the source the jitter bench puts on each ring node (white NA, 1/f NAMP)\nIn 0 x dc 0 trnoise(%.6g %g %.3f %.6g)\n" $na $nt $alpha $namp]
    set deck [file join $dir tb_calib.sp]
    bench::deck [file join $jit::here tb_calib.sp] $deck tt_27_1.80 [dict create what "check run: sized source on the stand-in vs .noise of the real stage" \
        seed $seed_check nodes $nodes step 10p tstop $tcheck wave [file join $dir wave.txt] vecs "v(x)" python [py] \
        args "--mode check --noise $nfile --psdout [file join $dir psd.txt]" rmwave [loops::rmwave [file join $dir wave.txt]]]
    return [dict create name $tag/calib_check bench calib_check corner tt_27_1.80 deck $deck keys {band_0 band_1 band_2 band_3 worst_db} \
                rs $rs cs $cs na $na namp $namp psd [file join $dir psd.txt]]
}
