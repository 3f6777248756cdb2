#!/usr/bin/env tclsh
# make release: refuses (exit 1, prints the list) while spec/unmet.tcl holds a row; otherwise
# tags HEAD release-<N> (N = the next release number after the last tag), never moving a tag.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl speccheck.tcl]
set listonly [expr {[lindex $argv 0] eq "-list-only"}]
set keys [speccheck::unmet_keys [expr {[llength $argv] && !$listonly ? [lindex $argv 0] : ""}]]
# -list-only: print the list (CI does, on every run) and stop
if {$listonly} { puts -nonewline [speccheck::print_unmet $keys]; exit 0 }
if {[dict size $keys]} {
    puts [speccheck::print_unmet $keys]
    puts "release: refused: the list of unmet figures holds [llength [lsort -unique [dict values $keys]]] rows"
    exit 1
}
set n 1
foreach t [split [exec git -C $root tag --list release-*] \n] { if {[regexp {release-([0-9]+)} $t -> k] && $k >= $n} { set n [expr {$k+1}] } }
exec git -C $root tag -a release-$n -m "sentry-ring release $n: spec/unmet.tcl empty"
puts "release: tagged release-$n"
