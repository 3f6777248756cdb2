# The three loops closed at transistor level, CI short form (issue 5): lock, spur, power at the
# CI corners, bandwidth at typical, the spur method's floor, and the planted faults.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl bench.tcl]
source [file join $root tcl faults.tcl]
source [file join $root tcl speccheck.tcl]
source [file join $root blocks loops bench.tcl]

proc loop_rows {tag} {
    set dir [file join $::root build tests rows_$tag]
    file delete -force $dir; file mkdir $dir
    file copy -force [bench::rowsfile $tag] $dir
    set v {}
    foreach l [dict get [speccheck::check $dir {}] lines] {
        lassign $l row dut corner brief lim meas mg verdict
        dict set v $dut $corner $row [list $verdict $meas]
    }
    return $v
}
# MSSF fault variants, generated from the real mssf netlist
proc mssf_switch_x10 {} {
    set f $::root/blocks/mssf/mssf.spice
    set out $::root/build/faults/mssf_sw_x10.spice
    foreach i {XS1N XS1P XS2N XS2P} { set f [fault::scale_param $f $out $i w 10] }
    return $out
}
# C2 cut to 0.1 pF: a square MIM of side a with 2 fF/um2 a^2 + 0.19 fF/um 4a = 0.1 pF (kit densities, calc/)
proc mssf_c2_cut {} {
    set a [expr {(-4*0.19 + sqrt((4*0.19)**2 + 4*2.0*100.0))/(2*2.0)}]
    set f [fault::set_param $::root/blocks/mssf/mssf.spice $::root/build/faults/mssf_c2_0p1.spice XC2 w [format %.3f $a]]
    return [fault::set_param $f $f XC2 l [format %.3f $a]]
}

test "loops: lock, spur and power measured for loop_a, loop_b, loop_c at every CI corner, bandwidth at typical" {
    set ::loopsum [loops::main ci]
    set v [loop_rows loops_ci]
    foreach l {loop_a loop_b loop_c} {
        foreach c [corners::ci] {
            foreach row {lock spur power} {
                assert {[dict exists $v $l $c $row]} "no $row row for $l at $c"
                assert {[string is double -strict [lindex [dict get $v $l $c $row] 1]]} "$l $c $row: [dict get $v $l $c $row]"
            }
        }
        assert {[string is double -strict [lindex [dict get $v $l tt_27_1.80 bw] 1]]} "$l bw at tt: [dict get $v $l tt_27_1.80 bw]"
    }
}
test "loops: the spur method's own floor (VCO at constant Vcont, same pipeline) is below -60 dBc" {
    source $::root/build/loops/loops_ci/summary.tcl
    assert {$floor ne "" && $floor < -60} "floor $floor"
}
test "loops: loop_a (the thesis loop) passes lock, spur, power and bandwidth at typical" {
    set v [loop_rows loops_ci]
    foreach row {lock spur power bw} { assert {[lindex [dict get $v loop_a tt_27_1.80 $row] 0] eq "PASS"} "loop_a $row: [dict get $v loop_a tt_27_1.80 $row]" }
}
# Fault (a) is judged at the fast corner, where the unfaulted loop_a has the least spur margin
# (charge injection and feedthrough scale with switch width and edge speed). At typical the
# fault measured -42.1 dBc and at ss/125/1.71 -44.4 dBc: not caught there.
test "planted fault (a): MSSF switches widened tenfold fail loop_a's spur row at ff/-40/1.89; the unfaulted loop passes it" {
    set c ff_-40_1.89
    set good [loop_rows loops_ci]
    assert {[lindex [dict get $good loop_a $c spur] 0] eq "PASS"} "unfaulted: [dict get $good loop_a $c spur]"
    loops::main [list ci -loops loop_a -corners $c -tag fault_mssf_sw -override [list mssf [mssf_switch_x10]]]
    set bad [loop_rows fault_mssf_sw]
    assert {[lindex [dict get $bad loop_a $c spur] 0] eq "FAIL"} "fault not caught: [dict get $bad loop_a $c spur]"
}
test "planted fault (b) wiring: the C2 = 0.1 pF MSSF variant is generated from the design (used by the jitter bench)" {
    set f [mssf_c2_cut]
    set t [fault::_read $f]
    assert {[regexp -line {^XC2 .*w=([0-9.]+) l=([0-9.]+)} $t -> w l]}
    set c [expr {2.0*$w*$l + 0.19*2*($w+$l)}]
    assert_near $c 100.0 1.0 "C2 of the fault variant (fF)"
}
