# Layout sign-off (issue 7): every block in layout_blocks is drawn from its Magic Tcl script,
# DRC-clean on the kit's full deck and LVS-matched (unique match, no property errors) against
# the SPICE the benches simulate. For the VCO: the guard-ring rule (and its two ring faults),
# the Vcont-open LVS fault, the spacing-cut DRC fault, and the tuning coverage re-simulated on
# the RC-extracted netlist at the CI corners. All layout output goes to build/layout/<blk>/.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl bench.tcl]
source [file join $root tcl speccheck.tcl]
source [file join $root tcl signoff.tcl]
source [file join $root blocks vco_csr3 guardring_check.tcl]
source [file join $root tcl pexcheck.tcl]
source [file join $root blocks vco_csr3 bench.tcl]

set layout_blocks {vco_csr3}
if {[file exists [file join $root blocks div48 layout.tcl]]} { lappend layout_blocks div48 }

# Planning (tests/run.tcl): only the extracted re-simulations start simulations; they reuse the
# drawing and extraction of an earlier plan pass (the real pass draws and extracts again).
set ::planning [expr {[info exists ::bench::planning] && $::bench::planning}]
if {$::planning} {
    set ::plan_only "*extracted*"
    rename signoff::pex signoff::pex_now
    proc signoff::pex {blk {want RC}} {
        set f [file join [signoff::dir $blk] ${blk}_[dict get {RC pex C pexc RCraw pexraw} $want].spice]
        if {[file exists $f]} { return [dict create file $f mode $want] }
        signoff::pex_now $blk $want
    }
}
proc layout_drawn {blk} {
    if {$::planning && [file exists [file join [signoff::dir $blk] $blk.mag]]} { set ::layout_drawn($blk) 1 }
    if {![info exists ::layout_drawn($blk)]} { signoff::draw $blk; set ::layout_drawn($blk) 1 }
    return [file join [signoff::dir $blk] $blk.mag]
}
proc layout_report {r} { set f [open [dict get $r report]]; set t [read $f]; close $f; return $t }

foreach blk $layout_blocks {
    test "$blk layout: drawn from blocks/$blk/layout.tcl into build/layout/$blk (mag + gds)" [string map [list @B@ $blk] {
        set m [signoff::draw @B@]; set ::layout_drawn(@B@) 1
        assert {[file exists $m] && [file exists [file rootname $m].gds]}
        set a [signoff::area @B@]
        puts -nonewline "(area [format %.1f [dict get $a um2]] um2) "
        assert {[dict get $a um2] > 0}
    }]
    test "$blk layout: zero DRC errors on the kit's drc(full) deck" [string map [list @B@ $blk] {
        layout_drawn @B@
        set r [signoff::drc @B@]
        assert {[dict get $r count] == 0} "DRC: [dict get $r count] errors: [dict get $r rules]"
    }]
    test "$blk layout: LVS against blocks/$blk/$blk.spice matches uniquely with no property errors" [string map [list @B@ $blk] {
        layout_drawn @B@
        set r [signoff::lvs @B@]
        assert {[dict get $r unique]} "LVS: [dict get $r lines]"
        assert {![dict get $r property_errors]} "LVS property errors: see [dict get $r report]"
        assert {![regexp {black box} [regsub -all {cell sky130_fd_pr__\S+ (and Circuit 2 cell sky130_fd_pr__\S+ )?(are|is a placeholder, treated as a) black box(es)?} [layout_report $r] {}]]} "a black box other than a kit primitive"
    }]
}

test "vco_csr3 guard rings: rule script passes the layout, fails it with the nfet ring removed and with the ring cut open" {
    set m [layout_drawn vco_csr3]
    set r [grc::check [file rootname $m].gds]
    assert {[dict get $r pass]} "good layout: [dict get $r fails]"
    # the rule proves each ring closed and contacted and every transistor inside one
    assert {[llength [lsearch -all [dict get $r lines] {RING * closed and contacted*}]] >= 3} "rings found: [dict get $r lines]"
    set v [signoff::ring_removed vco_csr3 pring_n]
    set r [grc::check [file rootname $v].gds]
    assert {![dict get $r pass]} "ring removed but the check passes"
    assert {[lsearch -glob [dict get $r fails] {G1: * nfet gate(s) not inside*}] >= 0} "ring removed: [dict get $r fails]"
    set v [signoff::ring_broken vco_csr3 pring_n]
    set r [grc::check [file rootname $v].gds]
    assert {![dict get $r pass]} "ring broken but the check passes"
    assert {[lsearch -glob [dict get $r fails] {ring: open p tap structure*}] >= 0} "ring broken: [dict get $r fails]"
    assert {[lsearch -glob [dict get $r fails] {G1: *}] >= 0} "ring broken: [dict get $r fails]"
}

test "vco_csr3 fault: Vcont net opened in the layout -> LVS fails on the vcont pin (good layout passes)" {
    layout_drawn vco_csr3
    assert {[dict get [signoff::lvs vco_csr3] pass]} "good layout does not pass LVS"
    set v [signoff::pin_open vco_csr3 vcont]
    set r [signoff::lvs vco_csr3 $v]
    assert {![dict get $r pass]} "Vcont open not caught by LVS"
    set t [layout_report $r]
    assert {[regexp {disconnected node: vcont} $t]} "no 'disconnected node: vcont' in [dict get $r report]"
    assert {[regexp -line {^vcont\s+\|\(no matching pin\)} $t] || [regexp -line {\|vcont\s*$} $t]} "vcont pin not reported unmatched"
    assert {[regexp {failed pin matching|do not match} $t]} "LVS verdict: [dict get $r lines]"
}

test "vco_csr3 fault: metal2 spacing cut to 0.10 um -> DRC fails on met2.2 only (good layout has zero)" {
    layout_drawn vco_csr3
    assert {[dict get [signoff::drc vco_csr3] count] == 0}
    lassign [signoff::spacing_cut vco_csr3] v desc
    set r [signoff::drc vco_csr3 $v]
    assert {[dict get $r count] > 0} "spacing cut ($desc) not caught"
    assert {[dict get $r rules] eq {{Metal2 spacing < 0.14um (met2.2)}}} "rules: [dict get $r rules]"
}

# RC extraction trusted only where it agrees with C-only extraction: total C per node (grounded
# + coupling, sub-nodes summed back) within 5 % for every node; and the check is shown to catch
# the known fault, the RC netlist without signoff::fixcap (coupling C counted twice). ~25 s.
foreach blk $layout_blocks {
    test "$blk RC extraction: total C per node within 5 % of the C-only extraction, every node; the uncorrected RC netlist fails" [string map [list @B@ $blk] {
        layout_drawn @B@
        set rc [dict get [signoff::pex @B@ RC] file]; set c [dict get [signoff::pex @B@ C] file]
        set raw [dict get [signoff::pex @B@ RCraw] file]
        set f [open $rc]; set t [read $f]; close $f
        assert {[regexp -all -line {^R\S* } $t] > 20} "RC netlist has no resistance network"
        assert {![regexp -line {^C\S* \S+ \S+ -} $t]} "negative capacitor in the RC netlist"
        set r [pexcheck::compare $rc $c 5.0]
        set n [llength [lsearch -all -index 4 [dict get $r rows] ok]]
        puts -nonewline [format "(%d nodes, worst %.2f %%) " $n [dict get $r worst]]
        assert {[dict get $r pass]} "\n[pexcheck::table $r]"
        assert {$n >= 10} "too few nodes compared"
        set r2 [pexcheck::compare $raw $c 5.0]
        assert {![dict get $r2 pass]} "the check does not catch the double-counted RC netlist"
        puts -nonewline [format "(uncorrected: worst %.0f %%) " [dict get $r2 worst]]
    }]
}

# The ring drawn for the ring (issue 11 item 2): wiring capacitance on each ring node (total
# extracted C on the node, C-only extraction) against the device capacitance there (gate cgg,
# junction and overlap of the extracted devices at the DC operating point, pexcheck::devcap),
# target <= 25 %; and the bounding-box utilisation with no empty quadrant. ~15 s.
test "vco_csr3 ring nodes: extracted wiring C <= 25 % of the device C on n1, n2, n3 (both printed)" {
    layout_drawn vco_csr3
    set c [dict get [signoff::pex vco_csr3 C] file]
    set r [pexcheck::devcap $c vco_csr3 {n1 n2 n3} [file join [signoff::dir vco_csr3] devcap]]
    set msg {}; set bad {}
    dict for {n v} $r {
        lassign $v dev wire
        assert {$dev > 1e-15} "no device capacitance found on $n"
        set pct [expr {100.0*$wire/$dev}]
        lappend msg [format "%s: wiring %.2f fF / device %.2f fF = %.1f %%" $n [expr {$wire*1e15}] [expr {$dev*1e15}] $pct]
        if {$pct > 25.0} { lappend bad $n }
    }
    puts -nonewline "([join $msg {; }]) "
    assert {$bad eq ""} "over 25 %: $bad"
}
test "vco_csr3 floorplan: bounding-box utilisation stated, no empty quadrant" {
    layout_drawn vco_csr3
    signoff::area vco_csr3
    set u [signoff::utilisation vco_csr3]
    puts -nonewline [format "(utilisation %.0f %%; quadrants %s) " [expr {100*[dict get $u util]}] [join [lmap {k v} [dict get $u quadrants] {format "%s %.0f%%" $k [expr {100*$v}]}] ", "]]
    assert {[dict get $u empty] eq ""} "empty quadrant(s): [dict get $u empty]"
}

# Post-layout rows from the RC extraction (issue 11 item 3: trusted only after the RC-vs-C test
# above). The figures are design results: the rows go to the spec check (dut vco_pex) and the
# ranking, PASS or FAIL. The test asserts that they were measured, at every CI corner, on the
# extracted netlist (no bench wiring estimate: -cwire 0), and that extraction slowed the ring
# (a pex netlist as fast as the schematic would mean the parasitics were lost).
source [file join $root blocks div48 bench.tcl]
test "vco_csr3 extracted (RC): tuning coverage re-simulated at every CI corner and recorded as post-layout rows (vco_pex)" {
    layout_drawn vco_csr3
    set p [signoff::pex vco_csr3 RC]
    assert {[dict get $p mode] eq "RC"}
    # CI cost: the RC netlist runs ~5x slower than the schematic (about 16 CPU-min per corner with
    # three Vcont points). Each band's interval in the window is its frequency at the window's ends
    # (the bands are monotonic in Vcont at the CI corners), so the short form sweeps Vcont 0.5 and
    # 1.3 V only: the same covered interval for 2/3 of the cost.
    set s [vco::main [list ci -netlist [dict get $p file] -tag vco_pex -dut vco_pex -cwire 0 -vconts {0.5 1.3}]]
    set sch [file join $::root build vco vco_ci summary.tcl]
    assert {[file exists $sch]} "no schematic tuning results to compare with (run the vco tests first)"
    source $sch; set ssum $summary
    set v [row_verdicts vco_pex tuning]
    set msg {}; set slow {}
    foreach c [corners::ci] {
        assert {[dict exists $s $c]} "no extracted result at $c"
        assert {[dict exists $v $c] && [lindex [dict get $v $c] 0] in {PASS FAIL}} "tuning row at $c not measured: [expr {[dict exists $v $c] ? [dict get $v $c] : {none}}]"
        set hi_pex [dict get $s $c fmax]; set hi_sch [dict get $ssum $c fmax]
        lappend msg [format "%s %+.1f %% (%s, highest %.0f MHz vs schematic %.0f: %.1f %% slower)" $c [dict get $s $c cover_pct] [lindex [dict get $v $c] 0] [expr {$hi_pex/1e6}] [expr {$hi_sch/1e6}] [expr {100.0*(1-$hi_pex/$hi_sch)}]]
        lappend slow $c $hi_pex $hi_sch
    }
    puts -nonewline "(extracted: [join $msg {; }]) "
    # asserted, not printed: the extracted ring is slower than the schematic (with its 10 fF wiring
    # estimate) at every CI corner; as fast or faster would mean the parasitics were lost
    foreach {c hp hs} $slow { assert {$hp < $hs} "extracted ring at $c not slower than the schematic: highest [expr {$hp/1e6}] vs [expr {$hs/1e6}] MHz" }
}
# div48 over the extracted VCO's whole range: the RC-extracted divider driven at the highest
# frequency of the RC-extracted VCO (its fastest corner) and at its lowest (slowest corner), by a
# pulse source of that frequency (60 ps edges; the bench's own VCO-driven cases use the schematic VCO).
proc div_pulse_job {corner netlist f tag case} {
    set vdd [dict get [corners::parse $corner] vdd]
    set per [expr {1.0/$f}]
    set drive [format "Vck ck 0 pulse(0 %s 0 60p 60p %.4gp %.5gp)" $vdd [expr {$per*0.5e12-60}] [expr {$per*1e12}]]
    set tstop [format %.0fn [expr {ceil(48*$per*5*1e9 + 20)}]]
    set deck [file join $bench::root build div $tag $corner $case.sp]
    bench::deck [file join $bench::root blocks div48 tb_div.sp] $deck $corner [dict create netlist $netlist drive $drive \
        drive_name "a pulse source at [format %.1f [expr {$f/1e6}]] MHz (extracted VCO $case)" tstop $tstop vmid [expr {$vdd/2.0}]]
    return [dict create name $tag/$corner/$case bench div48_$case corner $corner deck $deck keys {ratio fin pdiv duty} case $case]
}
test "div48 extracted (RC): divides by exactly 48 at the extracted VCO's highest and lowest frequency over the CI corners" {
    layout_drawn div48
    set p [signoff::pex div48]
    assert {[dict get $p mode] eq "RC"}
    set f [file join $::root build vco vco_pex summary.tcl]
    assert {[file exists $f]} "no RC-extracted VCO results (the vco_csr3 extracted test runs first)"
    source $f
    set hi 0; set lo 1e12; set chi ""; set clo ""
    dict for {c v} $summary { if {[dict get $v fmax] > $hi} { set hi [dict get $v fmax]; set chi $c }; if {[dict get $v fmin] < $lo} { set lo [dict get $v fmin]; set clo $c } }
    set jobs [list [div_pulse_job $chi [dict get $p file] $hi div_pexrange top] [div_pulse_job $clo [dict get $p file] $lo div_pexrange bottom]]
    set res [bench::run $jobs]
    set msg {}
    foreach j $jobs {
        set r [dict get $res [dict get $j name]]; set v [dict get $r values]
        assert {[dict get $r status] eq "PASS"} "[dict get $j name]: [dict get $r cause]"
        lappend msg [format "%s %s %.1f MHz: ratio %.3f" [dict get $j corner] [dict get $j case] [expr {[dict get $v fin]/1e6}] [dict get $v ratio]]
        assert {abs([dict get $v ratio]-48) <= $div::ratio_tol} "[dict get $j name]: ratio [dict get $v ratio]"
    }
    file mkdir [file join $::root build div]
    set fo [open [file join $::root build div div_pexrange.summary.tcl] w]; puts $fo [list set divrange $msg]; close $fo
    puts -nonewline "([join $msg {; }]) "
}
test "div48 extracted (RC): divides by exactly 48 at the top (ff, -40 C, 1.89 V) and bottom (ss, 125 C, 1.71 V) of the VCO range" {
    layout_drawn div48
    set p [signoff::pex div48]
    assert {[dict get $p mode] eq "RC"} "RC extraction failed, fell back to [dict get $p mode]"
    lassign [div::main [list ci -netlist [dict get $p file] -tag div_pex]] out bad
    assert {$bad == 0} "extracted divider cases failing: $out"
    foreach l $out { lassign $l c k st v; if {$k eq "top"} { assert {[dict get $v fin] > 1.2e9} "top case not at the top of the range: [dict get $v fin]" } }
}
# planning: the next test file runs all its tests again
unset -nocomplain ::plan_only
