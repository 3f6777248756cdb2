# The detector's sense (issue 21, item 2): a reference that leads must move Vcont the way that lowers
# the phase error, and a swapped XOR input or PFD output must fail that check. Each loop's detector and
# filter alone at transistor level, tt, ideal 20 MHz reference and divider-output sources (bench stimuli:
# benches/phase/sense.tcl, tb_sense.sp), the loop's own wiring (its netlist without VCO and divider),
# the good design and its planted fault side by side in one deck per loop.
#   The VCO's sense first: KVCO > 0 at tt (the tuning results), so "lowers the phase error" means:
#   loop C (type II): reference leading -> Vcont rises, lagging -> falls, at ICP (phase/360)/C_total;
#   loops A, B (type I): a reference leading more -> a higher settled Vcont, at the slope KPD (eq. 3.5).
# Planted faults (generated from the loop netlists into build/faults/): A, B the XOR's fb input taken
# from fbb (an inverted input; a plain swap of the XOR's two inputs is symmetric and changes nothing);
# C the PFD's UP and DN outputs swapped. Cost: three ngspice decks, 50 CPU-seconds at tt (measured: A 14.8,
# B 17.7, C 17.2 s), and the sizing's Tcl (rivals A, B, C: about 5 s).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl bench.tcl]
source [file join $root tcl faults.tcl]
source [file join $root tcl xcheck.tcl]
source [file join $root benches phase sense.tcl]
source [file join $root blocks vco_csr3 bench.tcl]

namespace eval t8f {
    variable corner tt_27_1.80
    variable settle 1e-3       ;# a type-I level is settled when its last period moved it less than 1 mV
    # Tolerances of the cross-checks (each must also catch x2, /2 and the sign: xcheck asserts it).
    # Loop C, 15 %: the sizing's ICP is 40 uA, the pump measures 40.96 uA at tt (+2.4 %, blocks/cp/NOTES.md);
    # its charge excursion per cycle (2.85 fC measured, sizing cp_q_meas) is 3 % of the 110 fC a 20 deg
    # pulse moves; the UP/DN mismatch (5 %) acts only during the ~0.35 ns reset overlap (0.6 %); the MIM
    # values are the kit's area + perimeter densities. About 6 % together; 15 % stays under the /2 (50 %).
    variable tol_c 0.15
    # Loops A, B, 30 %: eq. 3.5 takes the XOR as a rail-to-rail source and the switch as a linear
    # resistor of the sized tau; reports/phase_error.md measured what that leaves out: the XOR's high
    # level 8..16 % below VDD while it charges the capacitor (the slope scales with it) and the
    # transmission gate's discharge twice as fast as its charge. 30 % holds those; it must stay below
    # the /2 error (A: 39 % at the reported 0.70 V/rad against the slope measured here).
    variable tol_ab 0.30
}
# the bench's samples of a loop: dict variant -> {v1 .. vN}, and the job
proc t8f::run {loop} {
    variable corner
    set j [sense::job $loop $corner {good fault}]
    set res [bench::run [list $j] -quiet 1]
    set out {}
    foreach v {good fault} { dict set out $v [sense::samples $res $j $v] }
    return [list $j $out]
}
# the VCO's tuning sign at tt: +1 or -1 (KVCO of the lock band at 960 MHz, vco::operating_point)
proc t8f::kvco_sign {} {
    variable corner
    if {[catch {vco::operating_point $corner} op]} { error "no VCO tuning result at $corner ($op): run tests/test_3_vco.tcl first" }
    expr {[dict get $op kvco] > 0 ? 1 : -1}
}
# The sense check, the same for the design and its fault.
# Loop C: in each segment every period's Vcont step has the sign of phase x KVCO.
proc t8f::sense_c {samples segs ks} {
    set ok 1; set txt {}
    foreach r [sense::rates $samples $segs] {
        set want [expr {[dict get $r phi] > 0 ? $ks : -$ks}]
        set good 0; foreach st [dict get $r steps] { if {$st*$want > 0} { incr good } }
        if {$good != [llength [dict get $r steps]]} { set ok 0 }
        lappend txt [format "%+.0f deg: %+.2f mV/period (%d of %d steps %s)" [dict get $r phi] [expr {[dict get $r rate]*$sense::tref*1e3}] \
                         $good [llength [dict get $r steps]] [expr {$want > 0 ? "rising" : "falling"}]]
    }
    list $ok [join $txt "; "]
}
# Loops A, B: the settled level rises with the reference's lead when KVCO > 0 (falls when KVCO < 0).
# Returns {ok slope(V/rad) level1 level2 text}; a level not settled is an error, not a verdict.
proc t8f::sense_ab {samples segs ks} {
    variable settle
    set lv [sense::levels $samples $segs]
    foreach l $lv { if {abs([dict get $l last]) > $settle} { error "not settled: Vcont moved [format %.2f [expr {[dict get $l last]*1e3}]] mV in the last period at [dict get $l phi] deg" } }
    lassign $lv l1 l2
    set slope [expr {([dict get $l2 level]-[dict get $l1 level])/(([dict get $l2 phi]-[dict get $l1 phi])*acos(-1)/180.0)}]
    list [expr {$slope*$ks > 0}] $slope [dict get $l1 level] [dict get $l2 level] [format "Vcont %.4f V at %+.0f deg, %.4f V at %+.0f deg: %+.3f V/rad" \
        [dict get $l1 level] [dict get $l1 phi] [dict get $l2 level] [dict get $l2 phi] $slope]
}
# the sizing's figures (calc/sizing_lib.tcl, what reports/sizing.md prints), computed once per rival
proc t8f::sizing {rival} {
    variable sz
    # (a plan pass only collects the simulations: the sizing would cost it seconds for nothing)
    if {$bench::planning} { error "plan pass" }
    if {![info exists sz($rival)]} {
        if {[info commands ::sizing::inputs] eq ""} {
            uplevel #0 [list source [file join $::root calc pll.tcl]]
            uplevel #0 [list source [file join $::root calc sizing_lib.tcl]]
        }
        set sz($rival) [sizing::rival_$rival [sizing::inputs] [sizing::kit]]
    }
    return $sz($rival)
}

test "detector sense: the VCO's tuning slope at tt is positive (frequency rises with Vcont), the sense the detector checks assume" {
    set op [vco::operating_point $t8f::corner]
    set pts [dict get $op curve]
    puts -nonewline "(band [dict get $op band], KVCO [format %.0f [expr {[dict get $op kvco]/1e6}]] MHz/V at Vcont [format %.3f [dict get $op vcont]] V; curve [join [lmap p $pts {format "%.1f V %.0f MHz" [lindex $p 0] [expr {[lindex $p 1]/1e6}]}] {, }]) "
    assert {[dict get $op kvco] > 0} "KVCO [dict get $op kvco] Hz/V at tt"
    for {set i 1} {$i < [llength $pts]} {incr i} {
        assert {[lindex $pts $i 1] > [lindex $pts $i-1 1]} "the lock band's frequency falls between [lindex $pts $i-1 0] and [lindex $pts $i 0] V"
    }
}
test "detector sense, loop_c (PFD + CP + RC): a reference leading by 20 deg raises Vcont and one lagging lowers it, at ICP (phase/360)/C_total (cross-check, 15 %)" {
    lassign [t8f::run loop_c] j s
    set ks [t8f::kvco_sign]
    lassign [t8f::sense_c [dict get $s good] [dict get $j segs] $ks] ok txt
    puts -nonewline "($txt) "
    assert {$ok} "the design fails the sense check: $txt"
    set C [t8f::sizing C]
    set ct [expr {[dict get $C c1] + [dict get $C c2]}]
    set r [sense::rates [dict get $s good] [dict get $j segs]]
    foreach x $r id {sense_c_lead sense_c_lag} {
        set phi [dict get $x phi]
        set rep [expr {[dict get $C icp]*$phi/360.0/$ct}]
        xcheck::assert_ok [xcheck::check $id "loop_c: dVcont/dt, reference [expr {$phi > 0 ? "leading" : "lagging"}] by [expr {abs($phi)}] deg (tt)" \
            [expr {$rep*1e-6}] [expr {[dict get $x rate]*1e-6}] rel $t8f::tol_c -unit V/us \
            -method "PFD + CP + rcfilt alone at transistor level, ideal 20 MHz ref and fb (benches/phase/sense.tcl): Vcont over 4 periods" \
            -note "reported: ICP [format %.0f [expr {[dict get $C icp]*1e6}]] uA x phase/360 / (C1 + C2 = [format %.3f [expr {$ct*1e12}]] pF), reports/sizing.md"]
    }
    # the detector gain and the pump's offset: half the difference and half the sum of the two rates
    lassign [lmap x $r {dict get $x rate}] a b
    puts -nonewline [format "(gain %.2f mV/period at 20 deg, offset %+.3f mV/period = %+.2f fC/period) " [expr {($a-$b)/2*$sense::tref*1e3}] \
                         [expr {($a+$b)/2*$sense::tref*1e3}] [expr {($a+$b)/2*$sense::tref*$ct*1e15}]]
}
test "detector sense, loop_c planted fault: the PFD's UP and DN outputs swapped fail the sense check (Vcont falls on a leading reference)" {
    lassign [t8f::run loop_c] j s
    lassign [t8f::sense_c [dict get $s fault] [dict get $j segs] [t8f::kvco_sign]] ok txt
    puts -nonewline "(fault: $txt) "
    assert {!$ok} "the fault passes the sense check: $txt"
}
foreach {loop L name} {loop_a A "XOR + MSSF" loop_b B "XOR + SSF"} {
    test "detector sense, $loop ($name): a reference leading more settles Vcont higher, at KPD of eq. 3.5 (cross-check, 30 %)" [string map [list @LOOP@ $loop @L@ $L] {
        lassign [t8f::run @LOOP@] j s
        set ks [t8f::kvco_sign]
        lassign [t8f::sense_ab [dict get $s good] [dict get $j segs] $ks] ok slope v1 v2 txt
        set vdd [dict get [corners::parse $t8f::corner] vdd]
        puts -nonewline [format "(%s; plain XOR average VDD/pi %.3f V/rad) " $txt [expr {$vdd/acos(-1)}]]
        assert {$ok} "the design fails the sense check: $txt"
        set per [dict get [t8f::sizing @L@] corners per $t8f::corner]
        # the two phases must hold the reported KPD's Vcont between their levels (benches/phase/sense.tcl segments)
        assert {($v1-[dict get $per vcont])*($v2-[dict get $per vcont]) < 0} "the levels [format %.3f $v1] and [format %.3f $v2] V do not straddle the reported Vcont [dict get $per vcont] V: move the phases of sense::segments"
        xcheck::assert_ok [xcheck::check sense_[string tolower @L@]_kpd "@LOOP@: KPD, dVcont/dphase at Vcont [dict get $per vcont] V (tt)" \
            [dict get $per kpd] $slope rel $t8f::tol_ab -unit V/rad \
            -method "XOR + filter alone at transistor level, ideal 20 MHz ref and fb (benches/phase/sense.tcl): settled Vcont at two phases" \
            -note "reported: eq. 3.5 with the sized tau (reports/sizing.md); it leaves out the XOR's droop and the switch's asymmetric conduction (reports/phase_error.md)"]
    }]
    test "detector sense, $loop planted fault: the XOR's fb input inverted (taken from fbb) fails the sense check (Vcont falls as the lead grows)" [string map [list @LOOP@ $loop] {
        lassign [t8f::run @LOOP@] j s
        lassign [t8f::sense_ab [dict get $s fault] [dict get $j segs] [t8f::kvco_sign]] ok slope v1 v2 txt
        puts -nonewline "(fault: $txt) "
        assert {!$ok} "the fault passes the sense check: $txt"
    }]
}
