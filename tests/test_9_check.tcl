# Last: the strict specification check over everything this suite measured (issue 13), and the
# committed reports that CI's data produces must be what `make report` writes from that data.
set root [file normalize [file join [file dirname [info script]] ..]]
# No simulation of its own: nothing to plan (it reads what the suite measured)
if {[info exists ::bench::planning] && $::bench::planning} { return }
source [file join $root tcl speccheck.tcl]
test "strict spec check over build/results: every FAIL or missing figure is in spec/unmet.tcl, no listed row passes, none names an unmeasured figure" {
    set rc [catch {exec tclsh $root/tcl/speccheck.tcl -unmet $root/spec/unmet.tcl -quiet 1 2>@1} out]
    puts ""; puts $out
    assert {$rc == 0} "strict check failed (see STRICT lines above)"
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
