# The jitter bench, CI short form: trnoise sources sized from .noise and checked against .noise on a
# static stand-in, and the free-running VCO. The loops' jitter rows come from the loop bench's one
# transient per loop and corner (tests/test_4_loops.tcl), with these sources on.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl bench.tcl]
source [file join $root tcl speccheck.tcl]
source [file join $root benches jitter bench.tcl]

test "jitter: noise sizing, calibration and the free-running VCO run at tt" {
    set ::jitsum [jit::main ci]
    assert {[dict exists $::jitsum tt_27_1.80 calib]} "no calibration result"
    assert {[dict exists $::jitsum tt_27_1.80 free]} "no free-running result"
}
test "jitter: calibration - trnoise on a noiseless stand-in matches .noise of the real stage within 2 dB per decade, 1 MHz..2 GHz" {
    set cal [dict get $::jitsum tt_27_1.80 calib]
    assert {[dict get $cal status] eq "PASS"} [dict get $cal cause]
    foreach k {band_0 band_1 band_2 band_3} {
        assert {abs([dict get $cal values $k]) <= $calib::tol} "$k: [dict get $cal values $k] dB"
    }
    # and the white scale of the generator itself (W = 2 NA^2 NT) within 10 %
    assert_near [dict get $::jitsum tt_27_1.80 unit white_ratio] 1.0 0.1 "white scale"
}
test "jitter: the free-running VCO's accumulated jitter grows with delay (exponent between 0.4 and 1)" {
    set f [dict get $::jitsum tt_27_1.80 free]
    assert {[dict get $f status] eq "PASS"} [dict get $f cause]
    set e [dict get $f values acc_exp]
    puts -nonewline "(exponent [format %.3f $e], [format %.3f [dict get $f values sig_1ns]] ps at 1 ns) "
    assert {$e > 0.4 && $e < 1.0} "exponent $e"
}
