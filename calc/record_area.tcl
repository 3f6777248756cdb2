#!/usr/bin/env tclsh
# Release 1: the hand-estimated area of each rival (calc/sizing_lib.tcl, from the kit's own
# densities) as measured rows "area <loop> est" for the spec check and the ranking.
# Replaced by drawn-layout areas (corner "layout") in release 3.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root calc sizing_lib.tcl]
source [file join $root tcl bench.tcl]
set all [sizing::all [sizing::inputs]]
set rf [bench::rowsfile calc]
bench::reset calc
foreach {rival dut} {A loop_a B loop_b C loop_c} {
    set a [dict get $all $rival area_mm2]
    bench::record $rf area $dut est $a "hand estimate, calc/sizing_lib.tcl"
    puts [format "  area estimate %-7s %.4f mm2" $dut $a]
}
