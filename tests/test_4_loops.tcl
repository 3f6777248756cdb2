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
                # the row itself, or its screen when the short form's record is shorter than the row's (lock_1us, jitter_0.4us)
                set k ""; foreach x [dict keys [dict get $v $l $c]] { if {$x eq $row || [spec::screen_of $x] eq $row} { set k $x } }
                assert {$k ne ""} "no $row row for $l at $c"
                assert {[lindex [dict get $v $l $c $k] 0] in {PASS FAIL {screen PASS} {screen FAIL}}} "$l $c $k: [dict get $v $l $c $k]"
            }
            # the jitter row needs a 2 us record and three seeds: the short form's figure is a screen
            assert {![dict exists $v $l $c jitter] && [dict exists $v $l $c jitter_0.4us]} "$l $c: the short form's jitter must be the screen jitter_0.4us"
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
# Planted faults (spec/items.tcl fault_mssf_sw_x10, fault_mssf_c2cut): each test SHOWS its fault
# caught (the named row FAILs on the fault and PASSes on the design, at the CI corner where the design's
# row is tightest) or fails with "not shown"; while the design fails the row the fault's item is a row
# of spec/unmet.tcl and the harness reports the test as listed (neither passed nor failed).
# Fault (a) is judged at the CI corner where the unfaulted loop_a has the least spur margin
# (charge injection and feedthrough scale with switch width and edge speed).
test "planted fault (a): MSSF switches widened tenfold fail loop_a's spur row where it is tightest; the unfaulted loop passes it" {
    set good [loop_rows loops_ci]
    set c [tightest loops_ci loop_a spur]
    if {$c eq "" || [lindex [dict get $good loop_a $c spur] 0] ne "PASS"} {
        error "not shown: the design's spur row passes at no CI corner ([join [lmap cc [corners::ci] {format "%s %s" $cc [lindex [dict get $good loop_a $cc spur] 1]}] {; }])"
    }
    loops::main [list ci -loops loop_a -corners $c -tag fault_mssf_sw -fault sw_x10 -floor 0 -locked 1 -override [list mssf [mssf_switch_x10]]]
    set bad [loop_rows fault_mssf_sw]
    puts -nonewline "(at $c: fault [dict get $bad loop_a+sw_x10 $c spur], design [dict get $good loop_a $c spur]) "
    assert {[lindex [dict get $bad loop_a+sw_x10 $c spur] 0] eq "FAIL"} "fault not caught at $c: [dict get $bad loop_a+sw_x10 $c spur]"
}
# Fault (b): MSSF C2 = 0.1 pF must fail the jitter row, at the CI corner where loop_a's jitter is
# tightest. In CI the jitter figure is the screen of the locked record (jitter_0.4us, one seed): the
# fault is judged by that screen against the design's screen in the same conditions.
proc jitter_key {rows} { foreach k [dict keys $rows] { if {$k eq "jitter" || [spec::screen_of $k] eq "jitter"} { return $k } }; return "" }
test "planted fault (b): MSSF C2 cut to 0.1 pF fails loop_a's jitter row where it is tightest; the unfaulted loop passes it" {
    set good [loop_rows loops_ci]
    set c ""; set best 1e9
    foreach cc [corners::ci] {
        set k [jitter_key [dict get $good loop_a $cc]]
        if {$k eq ""} continue
        lassign [dict get $good loop_a $cc $k] vd m
        if {[string match *PASS $vd] && [spec::margin jitter $m] < $best} { set best [spec::margin jitter $m]; set c $cc; set key $k }
    }
    if {$c eq ""} {
        error "not shown: the design's jitter passes at no CI corner ([join [lmap cc [corners::ci] {set k [jitter_key [dict get $good loop_a $cc]]; format "%s %s" $cc [expr {$k eq "" ? "none" : [lindex [dict get $good loop_a $cc $k] 1]}]}] {; }])"
    }
    loops::main [list ci -loops loop_a -corners $c -tag fault_mssf_c2 -fault c2cut -floor 0 -locked 1 -override [list mssf [mssf_c2_cut]]]
    set fr [dict get [loop_rows fault_mssf_c2] loop_a+c2cut $c]
    set b [dict get $fr [jitter_key $fr]]
    puts -nonewline "(at $c: fault $b, design [dict get $good loop_a $c $key]) "
    assert {[string match *FAIL [lindex $b 0]]} "fault not caught at $c: $b"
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
    set n 0; set none {}
    foreach c [corners::ci] {
        set v [dict get $::loopsum loop_a $c values]
        if {![dict exists $v vcont_lock]} { lappend none $c; continue }
        incr n
        set vc [dict get $v vcont_lock]; set vdd [dict get [corners::parse $c] vdd]
        set m [expr {abs([dict get $v spe_deg])}]; if {$m > 180} { set m [expr {360-$m}] }
        set p [loops::dphi_eq34 $vdd $vc $loops::f1]
        set lim [expr {180.0*$vc/$vdd}]
        puts -nonewline "($c: Vcont [format %.3f $vc] V, [format %.1f $m] deg, eq. 3.4 [format %.1f $p]) "
        assert {$m >= $p && $m <= $lim} "static phase error $m deg at $c (Vcont $vc V) outside eq. 3.4's bracket [format %.1f $p]..[format %.1f $lim] deg"
    }
    # asserted over every CI corner, or not shown: a corner without a locked record is not a pass
    assert {![llength $none]} "not shown: loop_a has no locked record at [join $none {, }] ($n of [llength [corners::ci]] CI corners asserted)"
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
# The loops' long form (make benches-long): the jitter row from a 2 us locked record with three seeds at
# the CI corners, the bandwidth row at every sign-off corner, committed with the netlists' checksums.
test "long form: the loops' 2 us jitter records and sign-off bandwidths are committed and match the netlists" {
    source [file join $::root tcl longform.tcl]
    set keys {}
    foreach l {loop_a loop_b loop_c} {
        foreach c [corners::ci] { lappend keys jitter|$l|$c }
        foreach c [corners::signoff] { lappend keys bw|$l|$c }
    }
    set e [longform::verify loops_long $keys]
    assert {$e eq ""} $e
}
