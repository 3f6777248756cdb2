# The three loops closed at transistor level, CI short form (issue 5): lock, spur, power at the
# CI corners, bandwidth at typical, the spur method's floor, and the planted faults.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl bench.tcl]
source [file join $root tcl faults.tcl]
source [file join $root tcl speccheck.tcl]
source [file join $root benches loops bench.tcl]

# verdicts of one results file: dict dut corner row -> {verdict measured}
proc loop_rows {tag} { speccheck::verdicts [bench::rowsfile $tag] }
# the corner of the CI set where a loop's row has the least margin in the design run
proc tightest {tag loop row} {
    set best ""; set bm 1e9
    dict for {c rows} [dict get [loop_rows $tag] $loop] {
        if {![dict exists $rows $row]} continue
        set m [lindex [dict get $rows $row] 1]
        if {[string is double -strict $m] && [spec::margin $row $m] < $bm} { set bm [spec::margin $row $m]; set best $c }
    }
    return $best
}
# a row of the design listed in spec/unmet.tcl (a fault cannot be shown caught by a row the design fails)
proc listed_unmet {row dut corner} { dict exists [speccheck::unmet_keys] "$row|$dut|$corner" }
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

test "loops: one transient per loop and CI corner: lock, spur, power and jitter recorded for loop_a, loop_b, loop_c, bandwidth at typical" {
    set ::loopsum [loops::main ci]
    set v [loop_rows loops_ci]
    # every row is recorded, with a value or with the reason it has none (a FAIL the strict check
    # of tests/test_9_check.tcl requires to be listed in spec/unmet.tcl)
    foreach l {loop_a loop_b loop_c} {
        foreach c [corners::ci] {
            foreach row {lock spur power jitter} {
                assert {[dict exists $v $l $c $row]} "no $row row for $l at $c"
                assert {[lindex [dict get $v $l $c $row] 0] in {PASS FAIL}} "$l $c $row: [dict get $v $l $c $row]"
            }
        }
        assert {[dict exists $v $l tt_27_1.80 bw]} "$l: no bw row at tt"
    }
    # power is measured whether or not the loop locks: it must carry a value everywhere
    foreach l {loop_a loop_b loop_c} { foreach c [corners::ci] { assert {[string is double -strict [lindex [dict get $v $l $c power] 1]]} "$l $c power: [dict get $v $l $c power]" } }
}
test "loops: the spur method's own floor (VCO at constant Vcont, same pipeline) is below -60 dBc" {
    source $::root/build/loops/loops_ci/summary.tcl
    assert {$floor ne "" && $floor < -60} "floor $floor"
}
# Fault (a) is judged at the CI corner where the unfaulted loop_a has the least spur margin
# (charge injection and feedthrough scale with switch width and edge speed: ff/-40/1.89 so far).
test "planted fault (a): MSSF switches widened tenfold fail loop_a's spur row where it is tightest; the unfaulted loop passes it" {
    set c [tightest loops_ci loop_a spur]
    set good [loop_rows loops_ci]
    if {$c eq "" || [lindex [dict get $good loop_a $c spur] 0] ne "PASS"} {
        # no CI corner where the design passes its spur row: the fault cannot be shown caught. Every
        # such row must be in spec/unmet.tcl (it is then the design that is unmet, not the test).
        foreach cc [corners::ci] { assert {[lindex [dict get $good loop_a $cc spur] 0] eq "PASS" || [listed_unmet spur loop_a $cc]} "design spur at $cc fails and is not listed" }
        puts -nonewline "(not shown: loop_a's spur row passes at no CI corner; listed in spec/unmet.tcl) "
    } else {
        loops::main [list ci -loops loop_a -corners $c -tag fault_mssf_sw -fault sw_x10 -floor 0 -locked 1 -override [list mssf [mssf_switch_x10]]]
        set bad [loop_rows fault_mssf_sw]
        puts -nonewline "(at $c: fault [dict get $bad loop_a+sw_x10 $c spur], design [dict get $good loop_a $c spur]) "
        assert {[lindex [dict get $bad loop_a+sw_x10 $c spur] 0] eq "FAIL"} "fault not caught at $c: [dict get $bad loop_a+sw_x10 $c spur]"
    }
}
# Fault (b): MSSF C2 = 0.1 pF must fail the jitter row, at the CI corner where loop_a's jitter is
# tightest. While the unfaulted loop_a itself fails that row (listed in spec/unmet.tcl), the fault
# cannot be shown caught: the test then asserts that the faulted loop's jitter was measured and
# prints it beside the design's (the list names why); once the design passes, it asserts the catch.
test "planted fault (b): MSSF C2 cut to 0.1 pF fails loop_a's jitter row where it is tightest; the unfaulted loop passes it" {
    set c [tightest loops_ci loop_a jitter]
    set good [loop_rows loops_ci]
    if {$c eq "" || [lindex [dict get $good loop_a $c jitter] 0] ne "PASS"} {
        # the design's jitter row passes at no CI corner: the fault cannot be shown caught (every such
        # row must be in spec/unmet.tcl); the faulted loop still runs where the design has a value
        foreach cc [corners::ci] { assert {[lindex [dict get $good loop_a $cc jitter] 0] eq "PASS" || [listed_unmet jitter loop_a $cc]} "design jitter at $cc fails and is not listed" }
        if {$c ne ""} {
            loops::main [list ci -loops loop_a -corners $c -tag fault_mssf_c2 -fault c2cut -floor 0 -locked 1 -override [list mssf [mssf_c2_cut]]]
            set b [dict get [loop_rows fault_mssf_c2] loop_a+c2cut $c jitter]
            puts -nonewline "(not shown: design [dict get $good loop_a $c jitter] at $c, listed unmet; fault $b) "
        } else { puts -nonewline "(not shown: loop_a's jitter has no value at any CI corner; listed in spec/unmet.tcl) " }
    } else {
        loops::main [list ci -loops loop_a -corners $c -tag fault_mssf_c2 -fault c2cut -floor 0 -locked 1 -override [list mssf [mssf_c2_cut]]]
        set b [dict get [loop_rows fault_mssf_c2] loop_a+c2cut $c jitter]
        puts -nonewline "(at $c: fault $b, design [dict get $good loop_a $c jitter]) "
        assert {[lindex $b 0] eq "FAIL"} "fault not caught at $c: $b"
    }
}
test "planted fault (b) wiring: the C2 = 0.1 pF MSSF variant is generated from the design (used by the jitter bench)" {
    set f [mssf_c2_cut]
    set t [fault::_read $f]
    assert {[regexp -line {^XC2 .*w=([0-9.]+) l=([0-9.]+)} $t -> w l]}
    set c [expr {2.0*$w*$l + 0.19*2*($w+$l)}]
    assert_near $c 100.0 1.0 "C2 of the fault variant (fF)"
}
# Static phase error (issue 5/12): loop_a's locked record at each CI corner against eq. 3.4
# (thesis :783-792, calc pll::kpd_mssf) with calc's tau1 = 10 ns. The measured phase lies above eq. 3.4
# (41 vs 27 deg at 0.63 V in an earlier sweep, an open finding of issue 12); what is asserted is fixed by
# eq. 3.4 itself, not fitted: eq. 3.4 rises with tau1 from its value at the sized tau1 toward
# 180 Vcont/VDD (tau1 -> inf, the plain XOR average), so a loop whose S1/C1 is at least as slow as sized
# lies in that bracket. The sweep over Vcont (bench.tcl phase long) and the capture range (capture long)
# are long forms (make loops-long, reports/loops.md).
test "loops: loop_a's static phase error at every CI corner lies between eq. 3.4 (sized tau1) and 180 Vcont/VDD" {
    if {[info commands ::pll::kpd_mssf] eq ""} { uplevel #0 [list source [file join $::root calc pll.tcl]] }
    set n 0
    foreach c [corners::ci] {
        set v [dict get $::loopsum loop_a $c values]
        if {![dict exists $v vcont_lock]} {
            # no locked record at this corner: its lock row fails and must be listed
            assert {[listed_unmet lock loop_a $c]} "loop_a has no locked record at $c and its lock row is not listed"
            puts -nonewline "($c: no locked record, lock row listed unmet) "; continue
        }
        incr n
        set vc [dict get $v vcont_lock]; set vdd [dict get [corners::parse $c] vdd]
        set m [expr {abs([dict get $v spe_deg])}]; if {$m > 180} { set m [expr {360-$m}] }
        set p [loops::dphi_eq34 $vdd $vc $loops::f1]
        set lim [expr {180.0*$vc/$vdd}]
        puts -nonewline "($c: Vcont [format %.3f $vc] V, [format %.1f $m] deg, eq. 3.4 [format %.1f $p]) "
        assert {$m >= $p && $m <= $lim} "static phase error $m deg at $c (Vcont $vc V) outside eq. 3.4's bracket [format %.1f $p]..[format %.1f $lim] deg"
    }
}
# The jitter estimator's floor: the noiseless VCO + divider of the spur floor run (no noise source,
# same time step, same edge timing and least-squares clock): what it reports is the method's, and it
# must sit far below the 5 ps row, so that the jitter figures are noise, not the method.
test "jitter method floor: TIE of the noiseless VCO + divider is below 0.5 ps (a tenth of the row)" {
    source $::root/build/loops/loops_ci/summary.tcl
    puts -nonewline "(TIE floor $tfloor ps, spur floor $floor dBc) "
    assert {[string is double -strict $tfloor]} "no jitter method floor measured"
    assert {$tfloor < $loops::tie_floor_max} "TIE with noise off $tfloor ps: the method, not the noise, would set the jitter figures"
}
