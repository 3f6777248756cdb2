#!/usr/bin/env tclsh
# `make spec`: print the specification table with the brief's figure beside the limit.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root spec spec.tcl]
set fmt "%-7s %-6s %-14s %-14s %s"
puts [format $fmt id unit brief limit "quantity / conditions / revision reason"]
foreach r $spec::rows {
    puts [format $fmt [dict get $r id] [dict get $r unit] [spec::fmt_limit [dict replace $r limit [dict get $r brief]] limit] \
              [spec::fmt_limit $r limit] [dict get $r quantity]]
    puts [format "%-44s checked at: %s" "" [dict get $r cond]]
    if {[dict get $r reason] ne ""} { puts [format "%-44s REVISED: %s" "" [dict get $r reason]] }
    if {[dict exists $r review]} { puts [format "%-44s milestone 1: %s" "" [dict get $r review]] }
}
puts "[llength $spec::rows] rows"
