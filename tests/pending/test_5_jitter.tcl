# The jitter bench, CI short form (issue 6): trnoise sources sized from .noise and checked against
# .noise on a static stand-in, the three loops locked at 960 MHz at tt, the C2 = 0.1 pF MSSF fault.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl bench.tcl]
source [file join $root tcl speccheck.tcl]
source [file join $root benches jitter bench.tcl]

# verdicts of the spec check over one rows file: dict dut corner row -> {verdict measured}
proc jitter_rows {rowsfile} {
    set dir [file join $::root build tests rows_[file rootname [file tail $rowsfile]]]
    file delete -force $dir; file mkdir $dir
    file copy -force $rowsfile [file join $dir [file tail $rowsfile]]
    set v {}
    foreach l [dict get [speccheck::check $dir {}] lines] {
        lassign $l row dut corner brief lim meas mg verdict
        if {$row eq "jitter"} { dict set v $dut $corner [list $verdict $meas] }
    }
    return $v
}

test "jitter: the jitter row is measured for loop_a, loop_b and loop_c at tt (locked, 2 us record)" {
    set ::jitsum [jit::main ci]
    set v [jitter_rows [bench::rowsfile jitter_ci]]
    foreach l {loop_a loop_b loop_c} {
        assert {[dict exists $v $l tt_27_1.80]} "no jitter row for $l"
        assert {[string is double -strict [lindex [dict get $v $l tt_27_1.80] 1]]} "$l: [dict get $v $l tt_27_1.80]"
    }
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
    assert {$e > 0.4 && $e < 1.0} "exponent $e"
}
test "planted fault (b): MSSF C2 cut to 0.1 pF fails loop_a's jitter row; the unfaulted loop_a passes it (same corner, seed)" {
    set good [jitter_rows [bench::rowsfile jitter_ci]]
    assert {[lindex [dict get $good loop_a tt_27_1.80] 0] eq "PASS"} "unfaulted loop_a: [dict get $good loop_a tt_27_1.80]"
    set bad [jitter_rows [file join $::root build jitter jitter_ci fault.rows.tsv]]
    assert {[dict exists $bad loop_a tt_27_1.80]} "no fault row"
    assert {[lindex [dict get $bad loop_a tt_27_1.80] 0] eq "FAIL"} "fault not caught: [dict get $bad loop_a tt_27_1.80]"
}
