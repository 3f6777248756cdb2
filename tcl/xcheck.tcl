# Independent cross-checks of the reported figures (issue 21).
# A cross-check sets a figure as the project reports it beside the same quantity found another way
# (another simulation, a synthetic input of known value, another tool), within a stated tolerance,
# and shows that the tolerance would catch the errors a check exists for: the figure x2 and /2,
# its sign swapped, and any named alternative the caller gives (min reported for max, a swapped
# edge, the other sideband). One line per check in build/xcheck/<id>.tsv; the spec check's report
# prints them (tcl/speccheck.tcl, section "Cross-checks").
#   xcheck::check id figure reported independent kind tol ?-unit U? ?-method M? ?-alts {label value ..}? ?-note N?
#     kind rel : |reported/independent - 1| <= tol          (tol a fraction)
#          abs : |reported - independent| <= tol             (tol in the figure's unit)
#          db  : |reported - independent| <= tol             (both in dB; x2 means +-6.02 dB, a factor 2
#                in amplitude; -alts may add +-3.01 dB where the figure is a power ratio)
#   returns dict {pass dev caught missed line}; xcheck::assert_ok raises an error unless it passed and
#   every error it must catch falls outside the tolerance.
namespace eval xcheck {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable dir [file join $root build xcheck]
}
proc xcheck::dev {kind a b} {
    switch -- $kind {
        rel { if {$b == 0} { error "xcheck: relative comparison against 0" }; return [expr {abs($a/double($b) - 1.0)}] }
        abs - db { return [expr {abs($a - double($b))}] }
        default { error "xcheck: kind must be rel, abs or db, not '$kind'" }
    }
}
# the errors a tolerance must catch, as {label value ..}: the caller's alternatives after the defaults
proc xcheck::errors {kind reported alts} {
    switch -- $kind {
        db { set e [list "x2 (+6.02 dB)" [expr {$reported + 20*log10(2)}] "/2 (-6.02 dB)" [expr {$reported - 20*log10(2)}]] }
        default {
            set e [list x2 [expr {2.0*$reported}] /2 [expr {$reported/2.0}]]
            if {$reported != 0} { lappend e "sign" [expr {-1.0*$reported}] }
        }
    }
    return [concat $e $alts]
}
proc xcheck::fmt {v} { expr {[string is double -strict $v] ? [format %.4g $v] : $v} }
proc xcheck::check {id figure reported independent kind tol args} {
    variable dir
    set o [dict merge [dict create -unit "" -method "" -alts {} -note ""] $args]
    foreach {k v} [list reported $reported independent $independent tol $tol] {
        if {![string is double -strict $v]} { error "xcheck $id: $k is not a number: '$v'" }
    }
    set d [dev $kind $reported $independent]
    if {$d < 1e-9} { set d 0.0 }
    set pass [expr {$d <= $tol}]
    set caught {}; set missed {}
    foreach {lab v} [errors $kind $reported [dict get $o -alts]] {
        if {[dev $kind $v $independent] > $tol} { lappend caught $lab } else { lappend missed "$lab ([fmt $v])" }
    }
    set u [dict get $o -unit]
    set tols [expr {$kind eq "rel" ? "[format %.3g [expr {100.0*$tol}]] %" : "[fmt $tol] [expr {$kind eq "db" ? "dB" : $u}]"}]
    set devs [expr {$kind eq "rel" ? "[format %.3g [expr {100.0*$d}]] %" : "[fmt $d] [expr {$kind eq "db" ? "dB" : $u}]"}]
    set line [list $id $figure "[fmt $reported] $u" [dict get $o -method] "[fmt $independent] $u" $devs $tols \
                  [join $caught ", "] [expr {$pass && ![llength $missed] ? "agrees" : ($pass ? "agrees, tolerance too wide" : "DISAGREES")}] [dict get $o -note]]
    file mkdir $dir
    set f [open [file join $dir $id.tsv] w]
    puts $f [join [lmap x $line {string map {\t " " \n " "} $x}] \t]
    close $f
    return [dict create pass $pass dev $d caught $caught missed $missed line $line]
}
# The test's assertion: agreement within the tolerance, and every error outside it. Prints the figures.
proc xcheck::assert_ok {r} {
    lassign [dict get $r line] id figure rep method ind devs tols caught
    puts -nonewline "($figure: $rep vs $ind by $method, off by $devs, tolerance $tols; catches $caught) "
    if {![dict get $r pass]} { error "xcheck $id: $figure reported $rep, $method gives $ind: off by $devs, tolerance $tols" }
    if {[llength [dict get $r missed]]} { error "xcheck $id: the tolerance $tols would pass [join [dict get $r missed] {, }] against $ind" }
}
# The lines recorded (build/xcheck/*.tsv), sorted by id: for the report.
proc xcheck::lines {{d ""}} {
    variable dir
    if {$d eq ""} { set d $dir }
    set out {}
    foreach f [lsort [glob -nocomplain -directory $d *.tsv]] {
        set ch [open $f]; set t [string trim [read $ch]]; close $ch
        if {$t ne ""} { lappend out [split $t \t] }
    }
    return $out
}
proc xcheck::table {{d ""}} {
    set out "| check | figure | reported | independent method | independent | off by | tolerance | would catch | verdict |\n|---|---|---|---|---|---|---|---|---|\n"
    foreach l [lines $d] {
        lassign $l id figure rep method ind devs tols caught verdict note
        append out "| $id | $figure | $rep | $method | $ind | $devs | $tols | $caught | $verdict[expr {$note eq "" ? "" : " ($note)"}] |\n"
    }
    return $out
}
