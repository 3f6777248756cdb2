#!/usr/bin/env tclsh
# Where the loop benches' time goes (issue 13): one loop_a deck of the CI short form (tt, noise on),
# cut to its first 600 ns, run in several variants SIDE BY SIDE in one batch (same machine load),
# CPU seconds per variant and the ratio to trap10 (trapezoidal, 10 ps maximum step), and
# the figures a 600 ns run gives (mean Vcont over the last 200 ns, output edges) to show that the
# faster setting measures the same thing.
#   tclsh benches/loops/steptime.tcl ?out.md?        (make ci-time -> reports/ci_time.md, ~3 min, 9 processes)
set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
set out [expr {[llength $argv] ? [lindex $argv 0] : [file join $bench::root reports ci_time.md]}]
set tstop 600n
# variants: name, integration option line, tran line, saves, what. The loop decks start from the
# operating point with their .ic held (no uic): so do these; only the tran line's step and the option change.
set variants {
    trap10   ""                      "tran 10p @T@ 0 10p"      full  "trapezoidal, print and maximum step 10 ps, ngspice's Sparse 1.3 solver"
    trap10k  ".option klu"           "tran 10p @T@ 0 10p"      full  "as trap10, KLU sparse solver (the benches' setting)"
    trap10s  ""                      "tran 10p @T@ 0 10p"      one   "as trap10, two saved vectors (vcont, out)"
    trap10q  ""                      "tran 10p @T@ 0 10p"      quiet "as trap10, trnoise sources off (what the noise breakpoints cost; not a bench setting)"
    trap15   ""                      "tran 15p @T@ 0 15p"      full  "trapezoidal, 15 ps"
    trap15k  ".option klu"           "tran 15p @T@ 0 15p"      full  "trapezoidal, 15 ps, KLU"
    gear20   ".option method=gear"   "tran 20p @T@ 0 20p"      full  "gear-2, 20 ps"
}
# the design deck: loops bench job for loop_a at tt (needs the VCO tuning summary, as the loops do)
set j [loops::job loop_a tt_27_1.80 transistor steptime]
set deck [bench::_slurp [dict get $j deck]]
set dir [file join $bench::root build steptime]; file delete -force $dir; file mkdir $dir
# a deck with the bench's own solver/integration option lines out and a variant's in (before .temp)
proc with_option {t opt} {
    regsub -all -line {^\.option (method=gear|klu)$} $t "" t
    if {$opt ne ""} { regsub -line {^(\.temp .*)$} $t "$opt\n\\1" t }
    return $t
}
set jobs {}
foreach {name opt tran saves what} $variants {
    set t [with_option $deck $opt]
    regsub -line {^tran .*$} $t [string map [list @T@ $tstop] $tran] t
    # after the run: mean Vcont over the last 200 ns (ngspice prints its analysis time itself)
    # (an & in a regsub replacement stands for the match: ngspice's $&vcm is written \\&)
    regsub -line {^meas tran iavg .*$} $t "meas tran vcm avg v(vcont) from=400n to=$tstop\necho \"vcm \$\\&vcm\" > @MEAS@\nrusage all" t
    regsub -all -line {^(let p |echo "power"|set wr_|option numdgt|wrdata |shell ).*$} $t "* (steptime: analysis removed)" t
    if {$saves eq "one"} { regsub -line {^\.save .*$} $t ".save v(vcont) v(out)" t }
    if {$saves eq "quiet"} { regsub -all -line {^(I[nb]_\S+ .*trnoise.*)$} $t "* (steptime: noise source off) \\1" t }
    set d [file join $dir $name tb.sp]
    file mkdir [file dirname $d]
    set f [open [file join $dir $name tb.tpl] w]; puts -nonewline $f [string map [list [file rootname [dict get $j deck]].meas @MEAS@] $t]; close $f
    bench::deck [file join $dir $name tb.tpl] $d tt_27_1.80
    lappend jobs [dict create name $name bench steptime corner tt_27_1.80 deck $d keys vcm what $what]
}
# the same settings on the spur/jitter method floor (VCO + divider at constant Vcont, no noise)
set fj [loops::floor_job tt_27_1.80 steptime]
set fdeck [bench::_slurp [dict get $fj deck]]
foreach {name opt tran saves what} $variants {
    if {$saves ne "full" || $name eq "trap15k"} continue
    # the floor deck as the bench writes it (uic start, bias preset, its own record length):
    # only the step and the option line change
    set st [lindex $tran 1]
    set t [with_option $fdeck $opt]
    if {![regsub -line {^tran \S+ (\S+) 0 \S+ uic$} $t "tran $st \\1 0 $st uic" t]} { error "steptime: the floor deck's tran line changed" }
    set d [file join $dir floor_$name tb.sp]; file mkdir [file dirname $d]
    # the measure file first: string map takes the first key that matches at a position
    set t [string map [list [file rootname [dict get $fj deck]].meas @MEAS@ [file dirname [dict get $fj deck]] [file dirname $d]] $t]
    regsub -line {^(\.endc)$} $t "rusage all\n\\1" t
    set f [open [file join $dir floor_$name tb.tpl] w]; puts -nonewline $f $t; close $f
    bench::deck [file join $dir floor_$name tb.tpl] $d tt_27_1.80
    lappend jobs [dict create name floor_$name bench steptime_floor corner tt_27_1.80 deck $d keys {floor_dbc fout_mhz tfloor_tie_ps} what $what]
}
set t0 [clock seconds]
set res [bench::run $jobs -jobs [llength $jobs]]
# ngspice's own accounting (rusage all): analysis time, timepoints, rejected points, iterations,
# and the share of the transient spent loading the devices (model evaluation) and factoring
proc acct {log} {
    set t [bench::_slurp $log]; set a {}
    foreach {k pat} {secs {Total analysis time} points {Transient timepoints} rejected {Rejected timepoints}
                     iters {Transient iterations} tran {Transient analysis time} load {Transient load time}
                     factor {Transient factor time}} {
        if {[regexp "${pat}(?: \\(\[a-z\]+\\))? = (\[0-9.eE+-\]+)" $t -> v]} { dict set a $k $v }
    }
    return $a
}
proc share {a k} { expr {[dict exists $a $k] && [dict exists $a tran] && [dict get $a tran] > 0 ? [format "%.0f %%" [expr {100.0*[dict get $a $k]/[dict get $a tran]}]] : "-"} }
proc field {a k} { expr {[dict exists $a $k] ? [dict get $a $k] : "-"} }
proc cpu {log} { set s [field [acct $log] secs]; expr {$s eq "-" ? "" : $s} }
set base [cpu [file join $dir trap10 tb.log]]
set o [open $out w]
puts $o "# Where the loop benches' time goes\n"
puts $o "Generated by `tclsh benches/loops/steptime.tcl` (make ci-time): loop_a at tt, CI short-form deck"
puts $o "(noise on), first $tstop only, every variant in one batch side by side ([llength $jobs] ngspice processes"
puts $o "at once, one thread each), so the ratios hold for the same machine load. Analysis time is ngspice's own"
puts $o "\"Total analysis time\". Mean Vcont over 400..600 ns shows what the setting does to the figure.\n"
puts $o "| variant | setting | analysis time (s) | ratio to trap10 | timepoints | rejected | iterations | device load | factor | mean Vcont 400..600 ns (V) | status |"
puts $o "|---|---|---|---|---|---|---|---|---|---|---|"
foreach jb $jobs {
    set n [dict get $jb name]; set r [dict get $res $n]
    if {[string match floor_* $n]} continue
    set a [acct [file join $dir $n tb.log]]; set c [field $a secs]
    set vcm [expr {[dict exists $r values vcm] ? [format %.4f [dict get $r values vcm]] : "-"}]
    set ratio [expr {$c ne "-" && $base ne "" ? [format %.2f [expr {$base/$c}]] : "-"}]
    puts $o "| $n | [dict get $jb what] | $c | $ratio | [field $a points] | [field $a rejected] | [field $a iters] | [share $a load] | [share $a factor] | $vcm | [expr {[dict get $r status] eq "PASS" ? "ran" : [dict get $r cause]}] |"
}
set fbase [cpu [file join $dir floor_trap10 tb.log]]
puts $o "\nThe same settings on the method floors (the bench's floor deck: VCO + divider at the locked point's constant"
puts $o "Vcont, no noise): the spur pipeline's leakage and the TIE of the noiseless record, against the bounds the loop"
puts $o "tests set for them (spur floor below $loops::floor_max dBc, TIE floor below $loops::tie_floor_max ps). A setting is taken only if both hold.\n"
puts $o "| variant | analysis time (s) | ratio | spur floor (dBc) | f out (MHz) | TIE floor (ps) | floors within bounds |"
puts $o "|---|---|---|---|---|---|---|"
foreach jb $jobs {
    set n [dict get $jb name]; if {![string match floor_* $n]} continue
    set r [dict get $res $n]; set v [dict get $r values]; set c [cpu [file join $dir $n tb.log]]
    set g {}; foreach k {floor_dbc fout_mhz tfloor_tie_ps} { lappend g [expr {[dict exists $v $k] ? [format %.4g [dict get $v $k]] : "-"}] }
    set ok [expr {[dict exists $v floor_dbc] && [dict exists $v tfloor_tie_ps] && [dict get $v floor_dbc] < $loops::floor_max && [dict get $v tfloor_tie_ps] < $loops::tie_floor_max ? "yes" : "no"}]
    if {[dict get $r status] ne "PASS"} { set ok "no: [dict get $r cause]" }
    puts $o "| [string range $n 6 end] | [expr {$c eq "" ? "-" : $c}] | [expr {$c ne "" && $fbase ne "" ? [format %.2f [expr {$fbase/$c}]] : "-"}] | [join $g { | }] | $ok |"
}
puts $o "\nThe benches use trap10k: KLU (set by bench::deck on every deck without a noise analysis, which ngspice 45"
puts $o "refuses with KLU) changes the linear solver only, with the same timepoints and iterations as trap10. A larger step"
puts $o "is not taken even where the floors allow it: the VCO tuning curves the loops' bands come from and the long forms"
puts $o "integrate at 10 ps, and a CI figure must be the same measurement. The trnoise sources' breakpoints (trap10q"
puts $o "against trap10) are the noise the jitter row measures and stay."
close $o
puts "steptime: wrote $out ([expr {[clock seconds]-$t0}] s)"
