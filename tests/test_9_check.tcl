# Last: what every bench applied against the spec, the committed reports that CI's data produces,
# then the strict specification check over everything this suite measured and every item's proof
# (the outcomes of the tests before this one: build/tests/outcomes.tsv).
set root [file normalize [file join [file dirname [info script]] ..]]
# No simulation of its own: nothing to plan (it reads what the suite measured)
if {[info exists ::bench::planning] && $::bench::planning} { return }
source [file join $root tcl speccheck.tcl]
source [file join $root tcl conditions.tcl]
test "conditions: every figure of this run and of reports/long was taken at a spec corner in its corner's process, temperature and supply, and judged as a row only from the row's record and seeds" {
    set r [conditions::check [file join $root build results] [file join $root reports long]]
    set v [concat [conditions::check_corners] [dict get $r violations]]
    puts -nonewline "([dict get $r checked] figures) "
    assert {[dict get $r checked] > 0} "no figure to check"
    assert {![llength $v]} "\n[join $v \n]"
}
test "conditions: the long benches apply the rows' own record, seeds and corners (spec/spec.tcl at)" {
    if {[info commands ::loops::main] eq ""} { uplevel #0 [list source [file join $root benches loops bench.tcl]] }
    set a [spec::at jitter]
    set rec [expr {$loops::nspur_long/$loops::f1}]
    assert {$rec >= [dict get $a record]*(1-1e-6)} "loops long form: locked record $rec s, the jitter row needs [dict get $a record] s"
    assert {[llength $loops::seeds_long] >= [dict get $a seeds]} "loops long form: [llength $loops::seeds_long] seeds, the jitter row needs [dict get $a seeds]"
    assert {[spec::judged_id jitter $rec [llength $loops::seeds_long]] eq "jitter"}
    # the short form's jitter is a screen, never the row
    assert {[spec::judged_id jitter [expr {$loops::nspur/$loops::f1}] [llength $loops::seeds]] ne "jitter"}
    assert {abs($loops::f1/$loops::f0 - 1.0 - 0.05) < 1e-9} "the lock step is the lock row's 5 %: f0 [expr {$loops::f0/1e6}] MHz"
}
test "reports/spec-check.md and reports/ranking.md are what `make report` writes from this run's results" {
    set d [file join $root build reports]; file mkdir $d
    file delete -force $d/spec-check.md $d/ranking.md
    # (the plain check exits 1 when a row fails: the report is written all the same)
    catch {exec tclsh $root/tcl/speccheck.tcl -report $d/spec-check.md -quiet 1 2>@1}
    exec tclsh $root/tcl/ranking.tcl $d/ranking.md 2>@1
    foreach r {spec-check.md ranking.md} { assert {[file exists $d/$r]} "$r not written" }
    set diff {}
    foreach r {spec-check.md ranking.md} {
        if {[catch {exec diff $root/reports/$r $d/$r} out]} { lappend diff "$r differs:\n[join [lrange [split $out \n] 0 15] \n]" }
    }
    assert {![llength $diff]} "regenerate with `make report` and commit: [join $diff \n]"
}
test "strict spec check over build/results and reports/long: every FAIL or missing figure is in spec/unmet.tcl, no listed row passes, none names an unmeasured figure; every item not listed is proven by its test, no listed item is" {
    set rc [catch {exec tclsh $root/tcl/speccheck.tcl -unmet $root/spec/unmet.tcl -quiet 1 2>@1} out]
    puts ""; puts $out
    assert {$rc == 0} "strict check failed (see STRICT lines above)"
}
