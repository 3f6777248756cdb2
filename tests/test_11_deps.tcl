# tools/deps.sh (make deps, issue 18): with DEPS_CHECK_ONLY=1 it installs nothing and names, in one
# line, each program the tests call that is missing, an ngspice older than 45, a python without
# numpy and a kit not under $PDK_ROOT. Each case runs it in a made-up environment (env -i): PATH is a
# folder of symlinks to exactly the programs deps.sh and the tools' wrappers need, less the one removed.
# Output: build/tests/deps/<case>/. Cost: about 1 s a case (klayout -v dominates).
set root [file normalize [file join [file dirname [info script]] ..]]
# No simulation: nothing to plan
if {[info exists ::bench::planning] && $::bench::planning} { return }

namespace eval deps {
    variable dir [file join $::root build tests deps]
    # the programs the tests call (those deps.sh checks) and the helpers that deps.sh
    # (mkdir, touch) and the tools' wrapper scripts (magic: env bash uname cut; klayout: sh) call
    variable tools {tclsh ngspice magic netgen klayout unshare gnuplot python3 sha256sum git}
    variable helpers {bash sh env uname cut mkdir touch}
}
file delete -force $deps::dir

# the real interpreter (the pyenv shim or a wrapper would need more of PATH than the folder holds)
proc deps::python {} {
    set py [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    return [exec $py -c {import sys; print(sys.executable)}]
}
# a fresh case folder {bin home work}: bin holds a symlink to every needed program but those in `drop`
proc deps::case {name {drop {}}} {
    variable dir; variable tools; variable helpers
    set d [file join $dir $name]
    foreach s {bin home work} { file mkdir [file join $d $s] }
    foreach t [concat $tools $helpers] {
        if {$t in $drop} continue
        set p [expr {$t eq "python3" ? [python] : [lindex [auto_execok $t] 0]}]
        if {$p eq ""} { error "$t not found on this PATH: cannot build the case folder" }
        file link -symbolic [file join $d bin $t] $p
    }
    return $d
}
# an executable shell script in the case's bin
proc deps::script {d name text} {
    set f [file join $d bin $name]
    file delete -force $f
    set ch [open $f w]; puts $ch "#!/bin/sh\n$text"; close $ch
    file attributes $f -permissions 0755
}
# run tools/deps.sh with DEPS_CHECK_ONLY=1 in the case's work folder and nothing of this
# environment but the given PATH, an empty HOME, PDK_ROOT and `extra` (VAR=value ...): {exit output}
proc deps::run {d path {extra {}}} {
    set env [list PATH=$path HOME=[file join $d home] PDK_ROOT=$::env(PDK_ROOT) DEPS_CHECK_ONLY=1]
    if {[info exists ::env(PDK)]} { lappend env PDK=$::env(PDK) }
    set here [pwd]; cd [file join $d work]
    try {
        set rc [catch {exec env -i {*}$env {*}$extra [file join $::root tools deps.sh] 2>@1} out opts]
    } finally { cd $here }
    set code [expr {$rc ? ([lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : -1) : 0}]
    # (exec's own note on a non-zero exit is not deps.sh's output)
    regsub {\n?child process exited abnormally$} $out {} out
    return [list $code [string trim $out]]
}
# exit 1 and exactly one line, starting "deps: ", that matches every pattern in `res` (regexps)
proc deps::assert_fails {code out res} {
    assert {$code == 1} "exit $code, expected 1: $out"
    assert {[llength [split $out \n]] == 1} "one line expected: $out"
    assert {[string match "deps: *" $out]} $out
    foreach re $res { assert {[regexp -- $re $out]} "/$re/ not in: $out" }
}

test "deps.sh DEPS_CHECK_ONLY=1 with the real PATH passes: exit 0, last line deps: ok (versions)" {
    set d [deps::case real]
    set deps_pyenv [expr {[info exists ::env(PYTHON)] ? [list PYTHON=$::env(PYTHON)] : {}}]
    lassign [deps::run $d $::env(PATH) $deps_pyenv] code out
    assert {$code == 0} "exit $code: $out"
    set last [lindex [split $out \n] end]
    assert {[string match "deps: ok (*ngspice-*numpy *)" $last]} $out
    assert {[file exists [file join $d work build .deps]]} "build/.deps not written"
}
test "deps.sh passes with PATH = the case folder of symlinks (the control of the cases below)" {
    set d [deps::case all]
    lassign [deps::run $d [file join $d bin]] code out
    assert {$code == 0} "exit $code: $out"
    assert {[string match "deps: ok (*)" [lindex [split $out \n] end]]} $out
}
foreach prog {magic netgen klayout unshare ngspice gnuplot} {
    test "deps.sh without $prog on PATH: exit 1, one line naming $prog (and nothing else)" [string map [list @P@ $prog] {
        set d [deps::case no_@P@ @P@]
        lassign [deps::run $d [file join $d bin]] code out
        deps::assert_fails $code $out {{^deps: @P@ not on PATH \([^;]*\)$}}
        foreach o $deps::tools { if {$o ne "@P@"} { assert {![regexp "\\m$o\\M" $out]} "names $o too: $out" } }
    }]
}
test "deps.sh with an ngspice reporting version 44: exit 1 naming ngspice-44 and the >= 45 requirement" {
    set d [deps::case ngspice44]
    deps::script $d ngspice {echo "******"
echo "** ngspice-44 : Circuit level simulation program"
echo "******"}
    lassign [deps::run $d [file join $d bin]] code out
    deps::assert_fails $code $out {{ngspice-44 found} {>= 45}}
}
test "deps.sh with a python3 that cannot import numpy: exit 1 naming numpy" {
    set d [deps::case nonumpy]
    # numpy shadowed by a package that fails to import (first on the module path)
    file mkdir [file join $d shadow numpy]
    set ch [open [file join $d shadow numpy __init__.py] w]
    puts $ch {raise ImportError("numpy hidden by tests/test_11_deps.tcl")}; close $ch
    deps::script $d python3 "PYTHONPATH=[file join $d shadow] exec [deps::python] \"\$@\""
    lassign [deps::run $d [file join $d bin]] code out
    deps::assert_fails $code $out {{\mnumpy not importable}}
}
test "deps.sh with PDK=nokit (no such kit under PDK_ROOT): exit 1 naming nokit and PDK_ROOT" {
    set d [deps::case nokit]
    lassign [deps::run $d [file join $d bin] {PDK=nokit}] code out
    deps::assert_fails $code $out [list {\mnokit\M} [string map {. \\.} "PDK_ROOT=$::env(PDK_ROOT)"]]
}
