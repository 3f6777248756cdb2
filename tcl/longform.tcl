# Committed long-form data (`make benches-long`): the rows a long bench measured, copied from
# build/results/<tag>.rows.tsv to reports/long/<tag>.tsv with the date, the command and the
# sha256 of every netlist and deck template the bench used. The spec check reads these beside
# the CI short form; a line whose files changed since is stale (no value: the row must be listed
# in spec/unmet.tcl until the long form is re-run).
#   tclsh tcl/longform.tcl commit TAG "COMMAND" FILE...   (FILE relative to the repository)
namespace eval longform {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable dir [file join $root reports long]
}
proc longform::sha {file} { lindex [exec sha256sum $file] 0 }
proc longform::rel {file} {
    variable root
    set f [file normalize $file]
    if {[string first $root/ $f] == 0} { return [string range $f [string length $root/] end] }
    return $f
}
# copy a results file into reports/long with its header
proc longform::commit {tag cmd files {out ""}} {
    variable root; variable dir
    set src [file join $root build results $tag.rows.tsv]
    if {![file exists $src]} { error "longform: no results $src (run the long bench first)" }
    if {$out eq ""} { set out [file join $dir $tag.tsv] }
    file mkdir [file dirname $out]
    set c [open $src]; set body [read $c]; close $c
    set f [open $out w]
    puts $f "# long-form data $tag: written by tcl/longform.tcl from build/results/$tag.rows.tsv"
    puts $f "# date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
    puts $f "# command $cmd"
    foreach fl $files {
        set rf [rel $fl]
        puts $f "# file $rf sha256 [sha [file join $root $rf]]"
    }
    puts -nonewline $f $body
    close $f
    return $out
}
# header and lines of one committed file: dict date cmd files {rel sha ..} lines {tab-split ...}
proc longform::read_file {file} {
    set c [open $file]; set t [read $c]; close $c
    set d [dict create date "" cmd "" files {} lines {}]
    foreach line [split $t \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^# date (\S+)} $line -> x]} { dict set d date $x; continue }
        if {[regexp {^# command (.*)$} $line -> x]} { dict set d cmd $x; continue }
        if {[regexp {^# file (\S+) sha256 (\S+)} $line -> fl s]} { dict lappend d files $fl $s; continue }
        if {[string index $line 0] eq "#"} continue
        dict lappend d lines [split $line \t]
    }
    return $d
}
# the files of a header that changed (or vanished) since it was written
proc longform::changed {d} {
    variable root
    set ch {}
    foreach {fl s} [dict get $d files] {
        set p [file join $root $fl]
        if {![file exists $p] || [sha $p] ne $s} { lappend ch $fl }
    }
    return $ch
}
# A committed long form held against what it must hold: "" when reports/long/<tag>.tsv exists, its
# files are unchanged, and it has a line for every key row|dut|corner; else why not.
proc longform::verify {tag keys} {
    variable dir
    set f [file join $dir $tag.tsv]
    if {![file exists $f]} { return "no committed long form [rel $f] (make benches-long)" }
    set d [read_file $f]
    set ch [changed $d]
    if {[llength $ch]} { return "$tag stale: [join $ch {, }] changed since [dict get $d date]" }
    set got {}; foreach l [dict get $d lines] { dict set got [join [lrange $l 0 2] |] 1 }
    set miss {}; foreach k $keys { if {![dict exists $got $k]} { lappend miss [string map {| " "} $k] } }
    if {[llength $miss]} { return "$tag: [llength $miss] figures missing: [join [lrange $miss 0 5] {, }][expr {[llength $miss] > 6 ? ", ..." : ""}]" }
    return ""
}
# every committed line as a measurement dict (the spec check's format); stale ones carry no value
proc longform::load {{dir ""}} {
    variable root
    if {$dir eq ""} { set dir $longform::dir }
    set meas {}
    foreach f [lsort [glob -nocomplain -directory $dir *.tsv]] {
        set d [read_file $f]
        set ch [changed $d]
        set short [string range [lindex [dict get $d files] 1] 0 7]
        set src "long form [rel $f] ([dict get $d date], sha256 of [expr {[llength [dict get $d files]]/2}] files, first $short)"
        foreach fl [dict get $d lines] {
            lassign $fl row dut corner value note conds
            if {[llength $ch]} {
                set note "stale: [join $ch {, }] changed since the long form of [dict get $d date] (last value $value): re-run make benches-long"
                set value ""
            }
            lappend meas [dict create row $row dut $dut corner $corner value $value note $note conds $conds src $src]
        }
    }
    return $meas
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv mode tag cmd
    if {$mode ne "commit" || [llength $argv] < 4} { puts stderr "usage: tclsh tcl/longform.tcl commit TAG COMMAND FILE..."; exit 1 }
    puts "longform: wrote [longform::rel [longform::commit $tag $cmd [lrange $argv 3 end]]]"
}
