#!/usr/bin/env tclsh
# make release: refuses (exit 1, prints the list) while spec/unmet.tcl holds a row of either kind
# (a figure not met, or an item of the brief not built); otherwise tags HEAD release-<N> (N = the
# next release number after the last tag), never moving a tag.
#   tclsh tcl/release.tcl ?-list-only? ?UNMET_FILE?
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl speccheck.tcl]
set listonly [expr {[lindex $argv 0] eq "-list-only"}]
set file [lindex [lrange $argv $listonly end] 0]
set keys [speccheck::unmet_keys $file]
set uitems [speccheck::unmet_items $file]
# -list-only: print the list (CI does, on every run) and stop
if {$listonly} { puts -nonewline [speccheck::print_unmet $keys {} $uitems]; exit 0 }
set nrows [expr {[llength [lsort -unique [dict values $keys]]] + [dict size $uitems]}]
if {$nrows} {
    puts [speccheck::print_unmet $keys {} $uitems]
    puts "release: refused: the list of unmet figures holds $nrows rows ([dict size $uitems] of them items of the brief not built)"
    exit 1
}
set n 1
foreach t [split [exec git -C $root tag --list release-*] \n] { if {[regexp {release-([0-9]+)} $t -> k] && $k >= $n} { set n [expr {$k+1}] } }
exec git -C $root tag -a release-$n -m "sentry-ring release $n: spec/unmet.tcl empty"
puts "release: tagged release-$n"
