# sentry-ring shared bench library: decks from templates, ngspice in parallel batch,
# measured values read from the file each deck writes, failures turned into FAIL rows.
#
#   bench::deck  template_file out_deck corner ?subs?      -> writes the deck
#   bench::run   jobs ?-jobs N? ?-timeout s?                -> runs decks, returns dict job -> result
#   bench::record rowsfile row dut corner value note        -> one measured figure for the spec check
#
# A job is a dict {name .. bench .. corner .. deck .. meas .. keys {..}}; its result a dict
# {status PASS|FAIL values {key val ..} cause "..."}.
# Placeholders in templates: @LIB@ @TEMP@ @VDD@ @CORNER@ @SEED@ @MEAS@ @ROOT@ @PDK_ROOT@ @MODELS@
# and any key of the subs dict, written @KEY@.
package require Tcl 8.6
namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable results [file join $root build results]
}
source [file join $bench::root spec spec.tcl]
source [file join $bench::root spec corners.tcl]

proc bench::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/sky130A]} {
        error "PDK_ROOT is not set or has no sky130A: the benches need the SKY130 kit"
    }
    return $::env(PDK_ROOT)
}
proc bench::models {} { return [file join [pdk_root] sky130A libs.tech combined sky130.lib.spice] }
# The model lines a deck starts with for a corner: process section, and for Monte Carlo
# the mismatch switch and the fixed seed (same seed, same result).
proc bench::model_lines {corner} {
    set c [corners::parse $corner]
    set l ".lib [models] [dict get $c lib]"
    if {[dict get $c lib] eq "mc"} { append l "\n.param mc_mm_switch=1\n.option seed=[dict get $c seed]" }
    return $l
}

# Write a deck from a template with corner and parameter substitution.
proc bench::deck {template out corner {subs {}}} {
    variable root
    set c [corners::parse $corner]
    set f [open $template]; set text [read $f]; close $f
    set map [list @LIB@ [dict get $c lib] @TEMP@ [dict get $c temp] @VDD@ [dict get $c vdd] \
                 @CORNER@ $corner @SEED@ [dict get $c seed] @ROOT@ $root @MODELS@ [models] \
                 @MEAS@ [file rootname $out].meas @PDK_ROOT@ [pdk_root]]
    # the caller's substitutions first, so that their text may use the standard placeholders
    set umap {}; dict for {k v} $subs { lappend umap @[string toupper $k]@ $v }
    set text [string map $umap $text]
    # The linear solver comes with the model lines: KLU (built into ngspice 45) gives the same
    # timepoints, iterations and measured values as the default Sparse 1.3, about 1.1x faster on a
    # loop deck and 1.14x on the extracted VCO's tuning deck (make ci-time, reports/ci_time.md). ngspice 45
    # refuses a noise analysis with KLU ("not (yet) supported"): such decks keep Sparse 1.3.
    set solver [expr {[regexp -nocase -line {^\s*\.?noise\s} $text] ? "" : ".option klu\n"}]
    lappend map @MODEL_LINES@ "$solver[model_lines $corner]"
    set text [string map $map $text]
    if {[regexp {@[A-Z_0-9]+@} $text left]} { error "bench::deck: $template: placeholder $left not substituted" }
    file mkdir [file dirname $out]
    # one ngspice thread per process: several processes run in parallel instead
    set f [open [file join [file dirname $out] .spiceinit] w]; puts $f "set num_threads=1"; close $f
    # an unchanged deck (same text, same included netlists) keeps the result of its last run
    if {[stamp $out $text] ne [_slurp [file rootname $out].done]} {
        file delete -force [file rootname $out].meas [file rootname $out].done [file rootname $out].rc
    }
    set f [open $out w]; puts -nonewline $f $text; close $f
    return $out
}
# a path inside the repository named relative to it (what reaches committed reports reads the same from any clone)
proc bench::rel {path} {
    variable root
    expr {[string first "$root/" $path] == 0 ? [string range $path [string length "$root/"] end] : $path}
}
proc bench::_slurp {f} { if {![file exists $f]} { return "" }; set c [open $f]; set t [read $c]; close $c; return $t }
# What a run's result depends on: the deck's text, every netlist it .includes and every analysis script it runs.
proc bench::stamp {deck {text ""}} {
    if {$text eq ""} { set text [_slurp $deck] }
    set s $text
    foreach {m inc} [regexp -all -inline -line -nocase {^\.include\s+(\S+)} $text] {
        if {[file pathtype $inc] ne "absolute"} { set inc [file join [file dirname $deck] $inc] }
        append s "\n=== $inc\n" [_slurp $inc]
    }
    # the analysis scripts a deck runs (shell python3 .../x.py): a changed script changes the result
    foreach py [lsort -unique [regexp -all -inline {/\S+\.py\M} $text]] {
        if {[file isfile $py]} { append s "\n=== $py\n" [_slurp $py] }
    }
    return $s
}
# Result cache of the test suite (tests/run.tcl): a deck whose stamp matches its .done file was
# run already with exactly these inputs: its .meas/.log are its result, it is not run again.
# In plan mode (bench::plan 1) bench::run runs nothing: it collects the jobs that are not cached
# and stops the caller with BENCH-PLAN, so the runner can start every independent simulation of
# the suite at once and let the tests read the results afterwards.
namespace eval bench {
    # (kept when this file is sourced again by a test in plan mode)
    if {![info exists ::bench::planning]} { variable planning 0; variable planned {} }
}
proc bench::cached {j} {
    set d [dict get $j deck]
    expr {[file exists [file rootname $d].done] && [stamp $d] eq [_slurp [file rootname $d].done]}
}

proc bench::ncores {} {
    if {[info exists ::env(JOBS)]} { return $::env(JOBS) }
    if {![catch {exec nproc} n]} { return $n }
    return 2
}

# Causes found in an ngspice log that make a run a failure even if it exited 0. ("Dynamic gmin
# stepping failed" is not one: ngspice goes on to true gmin and then source stepping, and only
# the last one failing leaves the operating point unsolved.)
proc bench::log_cause {log} {
    foreach {pat cause} {
        {[Tt]imestep too small}          "did not converge (timestep too small)"
        {[Nn]o convergence}              "did not converge"
        {source stepping failed}         "operating point did not converge"
        {simulation\(s\) aborted}        "simulation aborted"
        {[Cc]ould not find include file} "missing include file"
        {[Uu]nknown subckt}              "unknown subcircuit"
        {[Uu]nable to find definition}   "unknown model or subcircuit"
        {[Ee]rror on line}               "netlist error"
    } { if {[regexp -line -- $pat $log m]} { return "$cause: [string trim [lindex [regexp -inline -line -- "^.*$pat.*$" $log] 0]]" } }
    return ""
}

# Parse the measure file "key value" lines; empty/non-numeric values are reported.
proc bench::read_meas {file keys} {
    set vals {}; set missing {}
    if {[file exists $file]} {
        set f [open $file]
        foreach line [split [read $f] \n] {
            set line [string trim $line]; if {$line eq ""} continue
            # "a b c VALUE": the last token is the value, the others joined by _ the key
            # (ngspice's echo cannot glue loop variables together, so decks write them spaced)
            if {[llength $line] < 2} continue
            set k [join [lrange $line 0 end-1] _]; set v [lindex $line end]
            if {[string is double -strict $v]} { dict set vals $k $v }
        }
        close $f
    }
    foreach k $keys { if {![dict exists $vals $k]} { lappend missing $k } }
    return [list $vals $missing]
}

# ngspice 45 seeds its trnoise generator (the Wallace pool) from its process id at start-up only:
# `.option seed`, `setseed` and `set rndseed` (in .spiceinit, with -D, or before `source`) leave
# the noise of two runs of one deck different (measured: the first transient step of a loop deck
# differed in every run). So a deck runs in a PID namespace of its own, with as many short
# processes before ngspice as its `.option seed=N` says: ngspice's pid, hence its noise, is a
# function of the deck's seed and nothing else. Where unshare is not permitted the deck runs as
# before and bench::seeded says so once (the noise is then not reproducible).
proc bench::seeded {text} {
    variable pidns
    if {![info exists pidns]} {
        set pidns [expr {![catch {exec unshare --pid --fork true}]}]
        if {!$pidns} { puts "bench: unshare --pid is not permitted here: trnoise decks will not be reproducible (ngspice seeds them from its pid)" }
    }
    if {!$pidns} { return "" }
    set n 0; regexp -nocase -line {^\.options?\s+.*\mseed\s*=\s*([0-9]+)} $text -> n
    return "unshare --pid --fork sh -c 'i=0; while \[ \$i -lt $n \]; do /bin/true; i=\$((i+1)); done; exec \"\$@\"' seeded"
}
# Run jobs, at most N ngspice processes at once. Returns dict name -> result.
# -timeout: a wall-clock BACKSTOP only (a hung process), never a verdict: a run that hits it stops the
# bench with an error naming the deck (a harness failure, not a FAIL row of the design). What decides
# a verdict is counted: simulated time, periods, Newton iterations (ngspice's own limits).
proc bench::run {jobs args} {
    set opt [dict merge [dict create -jobs [ncores] -timeout 3600 -quiet 0] $args]
    variable state; array unset state
    set queue {}; set running 0; set results {}
    foreach j $jobs {
        if {[cached $j]} {
            set r [_judge $j [_slurp [file rootname [dict get $j deck]].rc] 0]; dict set r cached 1
            dict set results [dict get $j name] $r
            if {![dict get $opt -quiet]} {
                puts [format "  %-34s %-14s %s %s" [dict get $j bench] [dict get $j corner] [dict get $r status] \
                          [expr {[dict get $r status] eq "PASS" ? "(cached: this deck and its netlists ran already)" : [dict get $r cause]}]]
            }
        } else { lappend queue $j }
    }
    variable planning
    if {$planning && [llength $queue]} {
        variable planned; lappend planned {*}$queue
        error "BENCH-PLAN: [llength $queue] jobs planned"
    }
    set ::bench::done 0
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < [dict get $opt -jobs]} {
            set j [lindex $queue 0]; set queue [lrange $queue 1 end]
            set name [dict get $j name]
            set deck [dict get $j deck]
            set log [file rootname $deck].log
            set dir [file dirname $deck]
            set cmd [list | sh -c "cd [list $dir] && [seeded [_slurp $deck]] timeout [dict get $opt -timeout] ngspice -b [list [file tail $deck]] > [list $log] 2>&1; echo rc=\$?"]
            set ch [open $cmd r]; fconfigure $ch -blocking 0
            set state($ch) [list $j [clock milliseconds] ""]
            fileevent $ch readable [list bench::_collect $ch]
            incr running
        }
        vwait ::bench::done
        foreach ch [array names state] {
            lassign $state($ch) j t0 out
            if {$out eq "" || ![string match *EOF* $out]} continue
            unset state($ch); incr running -1
            set r [_judge $j [string map {EOF ""} $out] [expr {([clock milliseconds]-$t0)/1000.0}]]
            dict set results [dict get $j name] $r
            # a finished run (not a timeout: that depends on the machine) is the result of this deck
            if {![string match "*wall-clock backstop*" [dict get $r cause]]} {
                set f [open [file rootname [dict get $j deck]].done w]; puts -nonewline $f [stamp [dict get $j deck]]; close $f
                set rcl rc=1; regexp {rc=[0-9]+} $out rcl; set f [open [file rootname [dict get $j deck]].rc w]; puts $f $rcl; close $f
            }
            if {![dict get $opt -quiet]} {
                puts [format "  %-34s %-14s %s %s" [dict get $j bench] [dict get $j corner] [dict get $r status] \
                          [expr {[dict get $r status] eq "PASS" ? "([dict get $r secs] s)" : [dict get $r cause]}]]
            }
        }
    }
    set hung {}
    dict for {n r} $results { if {[string match "*wall-clock backstop*" [dict get $r cause]]} { lappend hung [dict get $r cause] } }
    if {[llength $hung]} { error "bench: [llength $hung] run(s) stopped by the wall-clock backstop ([dict get $opt -timeout] s; a machine or solver hang, not a design verdict): [join $hung {; }]" }
    return $results
}
# One job run (or read from its cache): its values; a FAIL is an error naming the cause.
proc bench::values {job args} {
    set r [dict get [run [list $job] {*}$args] [dict get $job name]]
    if {[dict get $r status] ne "PASS"} { error [dict get $r cause] }
    return [dict get $r values]
}
proc bench::_collect {ch} {
    variable state
    lassign $state($ch) j t0 out
    append out [read $ch]
    if {[eof $ch]} { catch {close $ch}; append out EOF }
    set state($ch) [list $j $t0 $out]
    incr ::bench::done
}
proc bench::_judge {j out secs} {
    set deck [dict get $j deck]; set log [file rootname $deck].log
    set rc 1; regexp {rc=([0-9]+)} $out -> rc
    set text ""; if {[file exists $log]} { set f [open $log]; set text [read $f]; close $f }
    set where "[dict get $j bench] @ [dict get $j corner]"
    set keys [expr {[dict exists $j keys] ? [dict get $j keys] : {}}]
    lassign [read_meas [file rootname $deck].meas $keys] vals missing
    set cause [log_cause $text]
    if {$rc == 124} { set cause "hit the wall-clock backstop (not a verdict)" } elseif {$rc != 0 && $cause eq ""} { set cause "ngspice exited $rc" }
    if {$cause eq "" && [llength $missing]} { set cause "measure returned nothing: [join $missing {, }]" }
    if {$cause ne ""} {
        # the log named relative to the repository: the cause reaches the committed reports, which
        # must read the same from any clone
        set rlog [rel $log]
        return [dict create status FAIL values $vals cause "$where: $cause (log $rlog)" secs $secs]
    }
    return [dict create status PASS values $vals cause "" secs $secs]
}

# One measured figure for the spec check. Value "" means the bench failed: note says why.
# Format (tab separated): row dut corner value note conds. conds (bench::conds) states what the
# deck applied (process section, temperature, supply, the deck) and what the bench adds (record
# length, seeds): tcl/conditions.tcl holds it against spec/spec.tcl and spec/corners.tcl.
proc bench::record {rowsfile row dut corner value {note ""} {conds ""}} {
    file mkdir [file dirname $rowsfile]
    set f [open $rowsfile a]
    puts $f [join [list $row $dut $corner $value [string map {\t " " \n " "} $note] [string map {\t " " \n " "} $conds]] \t]
    close $f
}
# What a deck applies, read from its text: dict lib temp vdd (the first .lib section, .temp, the
# value of the source named Vdd on node vdd).
proc bench::applied {deck} {
    set t [_slurp $deck]
    set d [dict create lib "" temp "" vdd ""]
    if {[regexp -line -nocase {^\.lib\s+\S+\s+(\S+)\s*$} $t -> x]} { dict set d lib $x }
    if {[regexp -line -nocase {^\.temp\s+(\S+)} $t -> x]} { dict set d temp $x }
    if {[regexp -line -nocase {^Vdd\s+vdd\s+0\s+(?:dc\s+)?(\S+)} $t -> x]} { dict set d vdd $x }
    return $d
}
# The conditions field of a figure from a deck: "lib=tt temp=27 vdd=1.80 deck=build/... k=v ..."
proc bench::conds {deck {extra {}}} {
    set l {}
    dict for {k v} [applied $deck] { lappend l $k=$v }
    lappend l deck=[rel $deck]
    dict for {k v} $extra { lappend l $k=$v }
    return [join $l " "]
}
# Rows of a planted-fault variant (tag containing "fault") are kept out of build/results: the
# spec check and the ranking judge the design, the fault tests read their own file.
proc bench::rowsfile {name} {
    variable results; variable root
    if {[string match *fault* $name]} { return [file join $root build faults results $name.rows.tsv] }
    return [file join $results $name.rows.tsv]
}
proc bench::reset {name} { file delete -force [rowsfile $name] }
