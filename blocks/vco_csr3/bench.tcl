#!/usr/bin/env tclsh
# vco_csr3 benches: tuning curves of every coarse band over corners, coverage of
# 960 MHz +-10 % (spec row "tuning"), KVCO and power at 960 MHz, Monte Carlo of the band edges.
#   tclsh blocks/vco_csr3/bench.tcl ci|long|mc-ci|mc-long ?-netlist FILE? ?-tag NAME? ?-corners LIST? ?-dut NAME (rows' device name: vco, vco_pex)?
# Results: build/results/<tag>.rows.tsv (spec rows) and build/vco/<tag>/summary.tcl (tables).
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tcl bench.tcl]
namespace eval vco {
    variable here [file dirname [file normalize [info script]]]
    variable fc 960e6
    variable vc_lo 0.5 vc_hi 1.3          ;# valid control range of the loops (calc: sizing inputs)
    variable vconts_long {0.3 0.5 0.7 0.9 1.1 1.3 1.5}
    variable vconts_ci   {0.5 0.9 1.3}
    variable vconts_mc   {0.5 1.3}
    variable cload 5f                     ;# divider input estimate (bench load)
    # wiring estimate per ring node (bench-only capacitor, issue 11): the schematic is checked with
    # the wiring a compact layout adds (~17 % of the ~60 fF device C of a ring node); -cwire 0 for
    # an extracted netlist, which carries its own wiring
    variable cwire 10f
    variable tightest ss_-40_1.71         ;# corner where the tuning row is tightest (long run)
    # the lock row's reference step (spec/spec.tcl, row "lock": "reference stepped 5 %"): the loops
    # start at fc/(1+step) and lock at fc (benches/loops/bench.tcl: f0 = f1/(1+step)); the band rule
    # (vco::op_rule) requires both ends inside the band's measured curve
    variable step 0.05
}
# band pins of the subcircuit (b<k> ... b0), MSB first
proc vco::bandpins {netlist} {
    set f [open $netlist]; set t [read $f]; close $f
    if {![regexp -line {^\.subckt\s+vco_csr3\s+(.*)$} $t -> pins]} { error "vco: no .subckt vco_csr3 in $netlist" }
    set b {}; foreach p $pins { if {[regexp {^b[0-9]+$} $p]} { lappend b $p } }
    return [lsort -decreasing -dictionary $b]
}
# The band code as pin levels: {pin volts ...}, MSB first, for a code 0..2^n-1 and a supply.
proc vco::band_levels {bits code vdd} {
    set nb [llength $bits]; set i 0; set l {}
    foreach b $bits { lappend l $b [expr {(($code >> ($nb-[incr i])) & 1) ? $vdd : 0}] }
    return $l
}
# Bench sources holding the band pins at a code (ideal: bench stimulus).
proc vco::band_sources {bits code vdd} {
    set t ""; foreach {b v} [band_levels $bits $code $vdd] { append t "Vb_$b $b 0 $v\n" }
    return $t
}
proc vco::sweep_text {corner bits vconts {ibias 0}} {
    set vdd [dict get [corners::parse $corner] vdd]
    set nb [llength $bits]; set t ""
    append t "op\nlet vsup = v(vdd)\necho \"vsup\" \$&vsup >> @MEAS@\ndestroy all\n"
    # bias branches (issue 11): the currents of the pfet diode MPD and the nb mirror MPM, the only
    # paths from vdd that are not the ring or the buffer (schematic netlist only: device names)
    set pd @m.xdut.xmpd.msky130_fd_pr__pfet_01v8\[id\]; set pm @m.xdut.xmpm.msky130_fd_pr__pfet_01v8\[id\]
    if {$ibias} { append t "save v(out) i(vdd) $pd $pm\n" }
    for {set code 0} {$code < (1<<$nb)} {incr code} {
        foreach {b v} [band_levels $bits $code $vdd] { append t "alter vb_$b dc=$v\n" }
        foreach vc $vconts {
            # no uic: the operating point (with the bench's .ic on n1) starts the run, so the
            # decoupled bias nodes start settled
            # 60 ns: 6 periods from the 2nd rising edge (the run starts from the operating point with
            # the bias settled, so the first edges are already regular), supply current over 15..60 ns.
            # The slowest band (204 MHz at ss/-40/1.71, band 0, Vcont 0.5) has its 8th edge by ~45 ns.
            append t "alter vc dc=$vc\ntran 10p 60n\n"
            append t "meas tran t6 trig v(out) val=[expr {$vdd/2}] rise=2 targ v(out) val=[expr {$vdd/2}] rise=8\n"
            append t "meas tran iavg avg i(vdd) from=15n to=60n\n"
            append t "let f = 6/t6\nlet p = -iavg*$vdd\n"
            append t "echo \"f $code $vc\" \$&f >> @MEAS@\necho \"p $code $vc\" \$&p >> @MEAS@\n"
            if {$ibias} {
                append t "meas tran ipd avg $pd from=15n to=60n\nmeas tran ipm avg $pm from=15n to=60n\n"
                append t "let ib = abs(ipd)+abs(ipm)\necho \"ib $code $vc\" \$&ib >> @MEAS@\n"
            }
            append t "destroy all\n"
        }
    }
    return $t
}
# The tuning deck's substitutions but the sweep: netlist, divider load, wiring estimate, band sources.
proc vco::tb_subs {netlist cwire} {
    variable cload
    if {$cwire eq ""} { set cwire $vco::cwire }
    set bits [bandpins $netlist]
    set src ""; foreach b $bits { append src "Vb_$b $b 0 0\n" }
    set cw "* wiring estimate per ring node: none (-cwire 0)"
    if {$cwire ne "0"} {
        set cw "* wiring estimate per ring node (bench-only capacitors, not part of the block)"
        foreach n {n1 n2 n3} { append cw "\nCw_$n xdut.$n 0 $cwire" }
    }
    return [dict create netlist $netlist cload $cload cwire $cw bandsrc $src bandpins $bits]
}
proc vco::job {corner netlist tag vconts {cwire ""}} {
    variable here
    if {$cwire eq ""} { set cwire $vco::cwire }
    set bits [bandpins $netlist]
    set f [open $netlist]; set ibias [regexp -nocase -line {^XMPD\s} [read $f]]; close $f
    set deck [file join $bench::root build vco $tag $corner tb_tuning.sp]
    set subs [dict merge [tb_subs $netlist $cwire] [dict create sweep [sweep_text $corner $bits $vconts $ibias]]]
    bench::deck [file join $here tb_tuning.sp] $deck $corner $subs
    # required measures: every band at every Vcont inside the valid range (outside: plot only)
    set keys vsup
    for {set c 0} {$c < (1<<[llength $bits])} {incr c} {
        foreach vc $vconts { if {$vc >= $vco::vc_lo && $vc <= $vco::vc_hi} { lappend keys f_${c}_$vc p_${c}_$vc } }
    }
    return [dict create name $tag/$corner bench vco_tuning corner $corner deck $deck keys $keys nbands [expr {1<<[llength $bits]}] vconts $vconts cwire $cwire]
}
# The tuning deck at chosen points, frequency by counting periods (the cross-checks, tests/test_8e_xcheck_vco.tcl):
# points {{label band vcont fest} ..}; each point one transient from the operating point (as the
# tuning sweep), f_<label> = nper / (time of nper periods from the 2nd rising edge), fa_/fb_ the
# same over the first and the second half of those periods (drift check), f6_ over the tuning sweep's
# window (6 periods from the 2nd rising edge).
#   vco::point_job corner netlist tag name points nper ?cwire? -> job (keys f_ fa_ fb_ f6_ per label)
proc vco::point_job {corner netlist tag name points nper {cwire ""}} {
    variable here
    if {$nper % 2} { error "vco::point_job: nper must be even ($nper)" }
    set vdd [dict get [corners::parse $corner] vdd]; set th [expr {$vdd/2}]
    set bits [bandpins $netlist]
    set t ""; set keys {}; set h [expr {$nper/2}]
    foreach p $points {
        lassign $p lab band vc fest
        foreach {b v} [band_levels $bits $band $vdd] { append t "alter vb_$b dc=$v\n" }
        # stop: nper+2 periods at the expected frequency, 10 % and 5 ns more; too few edges leave a
        # measure empty (a FAIL), never a shorter count
        set tstop [expr {(($nper+2)/double($fest))*1.1 + 5e-9}]
        append t "alter vc dc=$vc\ntran 10p [format %.4g $tstop]\n"
        append t "meas tran tn trig v(out) val=$th rise=2 targ v(out) val=$th rise=[expr {2+$nper}]\n"
        append t "meas tran ta trig v(out) val=$th rise=2 targ v(out) val=$th rise=[expr {2+$h}]\n"
        append t "meas tran tb trig v(out) val=$th rise=[expr {2+$h}] targ v(out) val=$th rise=[expr {2+$nper}]\n"
        # the tuning sweep's own window (6 periods from the 2nd rising edge), for comparison
        append t "meas tran t6 trig v(out) val=$th rise=2 targ v(out) val=$th rise=8\n"
        append t "let f = $nper/tn\nlet fa = $h/ta\nlet fb = $h/tb\nlet f6 = 6/t6\n"
        foreach k {f fa fb f6} { append t "echo \"$k $lab\" \$&$k >> @MEAS@\n"; lappend keys ${k}_$lab }
        append t "destroy all\n"
    }
    set deck [file join $bench::root build vco $tag $name $corner tb_tuning.sp]
    bench::deck [file join $here tb_tuning.sp] $deck $corner [dict merge [tb_subs $netlist $cwire] [dict create sweep $t]]
    return [dict create name $tag/$name/$corner bench vco_points corner $corner deck $deck keys $keys]
}
# From measured values: per band curve, coverage (+-x % around fc), KVCO and power at fc.
proc vco::analyse {vals nbands vconts} {
    variable fc; variable vc_lo; variable vc_hi
    set curves {}; set ivals {}
    for {set c 0} {$c < $nbands} {incr c} {
        set pts {}
        foreach vc $vconts {
            if {[dict exists $vals f_${c}_$vc]} { lappend pts [list $vc [dict get $vals f_${c}_$vc] [dict get $vals p_${c}_$vc]] }
        }
        dict set curves $c $pts
        set inr {}; foreach p $pts { if {[lindex $p 0] >= $vc_lo && [lindex $p 0] <= $vc_hi} { lappend inr [lindex $p 1] } }
        if {[llength $inr]} { lappend ivals [list [tcl::mathfunc::min {*}$inr] [tcl::mathfunc::max {*}$inr]] }
    }
    # connected covered interval containing fc
    set ivals [lsort -real -index 0 $ivals]
    set lo ""; set hi ""
    set merged {}
    foreach iv $ivals {
        if {[llength $merged] && [lindex $iv 0] <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1],[lindex $iv 1])}]
        } else { lappend merged $iv }
    }
    set x ""
    foreach m $merged { lassign $m a b; if {$a <= $fc && $b >= $fc} { set x [expr {100.0*min($fc-$a,$b-$fc)/$fc}]; set lo $a; set hi $b } }
    if {$x eq ""} {
        # fc not covered: negative coverage, the distance to the nearest covered frequency
        set d 1e12; foreach m $merged { foreach e $m { set d [expr {min($d,abs($e-$fc))}] } }
        set x [expr {-100.0*$d/$fc}]
    }
    # the operating point at fc: the one band rule (the loops' band)
    set best [op_rule $curves $vals]
    # the whole measured span (also when fc is not reached: the extracted view)
    set fs {}; dict for {b pts} $curves { foreach p $pts { lappend fs [lindex $p 1] } }
    set fmin [expr {[llength $fs] ? [tcl::mathfunc::min {*}$fs] : ""}]
    set fmax [expr {[llength $fs] ? [tcl::mathfunc::max {*}$fs] : ""}]
    return [dict create curves $curves cover_pct $x cover_lo $lo cover_hi $hi at_fc $best fmin $fmin fmax $fmax]
}
# THE band rule: the VCO's operating point at fc for a corner. Every user calls it (this bench's
# summary at_fc, loops::band_for and band_curve, nsize::bias, budget::asbuilt_A, budget_runs.tcl).
# Among the bands whose measured curve holds both ends of the lock row's step (fstart = fc/(1+step)
# and fc), the one whose Vcont at fc is nearest the middle of the valid window (the loops judge
# spur, jitter and bandwidth there, at the band's full KVCO).
#   vco::op_rule curves ?vals? ?fstart? -> {band B vcont V vstart V0 kvco K power P ?ibias I bias_pct X?}, "" if no band
# curves: band -> {{vcont f p} ..} in Vcont order (a summary's curves); vals: the tuning deck's
# measured values (ib_<band>_<vcont> and vsup: the bias branches' share of the supply current);
# fstart: the step's start frequency (default fc/(1+step); the loop bench passes its own 48 f0,
# which is fc in its runs without a step). On a curve the first segment holding a frequency gives
# its Vcont (linear); kvco is that segment's slope at fc, power and ibias are interpolated on it.
proc vco::op_rule {curves {vals {}} {fstart ""}} {
    variable fc; variable vc_lo; variable vc_hi; variable step
    if {$fstart eq ""} { set fstart [expr {$fc/(1+$step)}] }
    set vmid [expr {($vc_lo + $vc_hi)/2.0}]
    # index of the first segment holding f and the Vcont there, or ""
    set at {{pts f} {
        for {set i 0} {$i < [llength $pts]-1} {incr i} {
            lassign [lindex $pts $i] v0 f0; lassign [lindex $pts $i+1] v1 f1
            if {($f0-$f)*($f1-$f) <= 0 && $f1 != $f0} { return [list $i [expr {$v0 + ($f-$f0)*($v1-$v0)/($f1-$f0)}]] }
        }
        return ""
    }}
    set best ""; set bd 1e9
    dict for {b pts} $curves {
        set lk [apply $at $pts $fc]; set st [apply $at $pts $fstart]
        if {$lk eq "" || $st eq ""} continue
        lassign $lk i vx
        if {abs($vx-$vmid) < $bd} { set bd [expr {abs($vx-$vmid)}]; set best [list $b $i $vx [lindex $st 1]] }
    }
    if {$best eq ""} { return "" }
    lassign $best b i vx vs
    lassign [lindex [dict get $curves $b] $i] v0 f0 p0; lassign [lindex [dict get $curves $b] $i+1] v1 f1 p1
    set op [dict create band $b vcont $vx vstart $vs kvco [expr {($f1-$f0)/($v1-$v0)}]]
    if {$p0 eq "" || $p1 eq ""} { return $op }
    dict set op power [expr {$p0 + ($vx-$v0)*($p1-$p0)/($v1-$v0)}]
    # bias branches as a fraction of the supply current at fc (where measured)
    if {[dict exists $vals ib_${b}_$v0] && [dict exists $vals ib_${b}_$v1]} {
        set i0 [dict get $vals ib_${b}_$v0]; set i1 [dict get $vals ib_${b}_$v1]
        set ib [expr {$i0 + ($vx-$v0)*($i1-$i0)/($v1-$v0)}]
        set vdd [expr {[dict exists $vals vsup] ? [dict get $vals vsup] : 1.8}]
        dict set op ibias $ib
        dict set op bias_pct [expr {100.0*$ib*$vdd/[dict get $op power]}]
    }
    return $op
}
# The operating point at a corner from the tuning summaries build/vco/<tag>/summary.tcl, the first
# of tags that has the corner and a band by op_rule: op_rule's dict (no bias figures: the summary
# keeps curves only) plus tag (that summary) and curve (the band's measured points).
#   vco::operating_point corner ?tags? ?fstart? ; error when no summary has a band
proc vco::operating_point {corner {tags {vco_ci vco_long}} {fstart ""}} {
    variable fc; variable step
    foreach tag $tags {
        set f [file join $bench::root build vco $tag summary.tcl]
        if {![file exists $f]} continue
        set summary {}; source $f
        if {![dict exists $summary $corner]} continue
        set curves [dict get $summary $corner curves]
        set op [op_rule $curves {} $fstart]
        if {$op ne ""} { return [dict merge $op [dict create tag $tag curve [dict get $curves [dict get $op band]]]] }
    }
    if {$fstart eq ""} { set fstart [expr {$fc/(1+$step)}] }
    error "loops: no VCO band at $corner holds both [format %.0f [expr {$fstart/1e6}]] and [format %.0f [expr {$fc/1e6}]] MHz inside its measured curve (run the vco bench first: make vco)"
}
# The wiring estimate as bench lines on a VCO instance's ring nodes (bench-only capacitors): the
# tuning summary that loops and jitter benches take their band and Vcont from is measured with it,
# so every bench that runs the schematic VCO at that band adds the same estimate.
proc vco::wire_lines {prefix {cwire ""}} {
    if {$cwire eq ""} { set cwire $vco::cwire }
    if {$cwire eq "0"} { return "* no wiring estimate on the VCO ring nodes\n" }
    set t "* wiring estimate on the VCO ring nodes (bench-only capacitors, as in the VCO tuning bench)\n"
    foreach n {n1 n2 n3} { append t "Cw_$n $prefix.$n 0 $cwire\n" }
    return $t
}
# Initial conditions for the VCO's bias nodes in a bench that starts with uic (loops, divider,
# locked jitter): the second design filters nb (RC ~250 ns) and decouples pb, so a uic start at
# 0 V would spend the first microsecond settling them. One operating point of the VCO alone at the
# same corner, band and Vcont gives the values (cached per netlist/corner/band/Vcont).
#   vco::bias_ic netlist corner band vcont prefix ?supply? -> "v(supply)=VDD v(prefix.pb)=.. v(prefix.nb)=.. v(prefix.nbd)=.."
# The supply node is preset too (argument supply, the bench's net on the VCO's vdd pin): with uic
# every node without an .ic starts at 0 V, so the MIM XCPB (pb to vdd) would take its initial
# voltage against vdd = 0 and, once the source sets vdd, throw pb ~0.9 V above the supply: the
# ring stops for ~150 ns and the bias settles over ~0.5 us (measured: div48 bottom case at
# ss/125/1.71, pb 2.08 V for the first 50 ns, ratio 48.156 over the settling window; 48.0014
# with vdd preset).
proc vco::bias_ic {netlist corner band vc prefix {supply vdd}} {
    set netlist [file normalize $netlist]
    set f [open $netlist]; set t [read $f]; close $f
    set nodes {}; foreach n {pb nb nbd} { if {[regexp -line "^X\\S+\\s.*\\s$n\\s" $t]} { lappend nodes $n } }
    if {![llength $nodes]} { return "" }
    set vdd [dict get [corners::parse $corner] vdd]
    set bits [bandpins $netlist]
    set key [string range [::md5_hex "$netlist|[file mtime $netlist]|$corner|$band|$vc"] 0 11]
    set dir [file join $bench::root build vco ic $key]
    set meas [file join $dir ic.meas]
    if {![file exists $meas]} {
        file mkdir $dir
        set d "* bias operating point of vco_csr3 for a bench's .ic (bench-only sources)\n[bench::model_lines $corner]\n.include $netlist\n.temp [dict get [corners::parse $corner] temp]\n"
        append d "Vdd vdd 0 $vdd\nVc vcont 0 $vc\n[band_sources $bits $band $vdd]Xdut vdd 0 vcont $bits out vco_csr3\n.control\nop\n"
        foreach n $nodes { append d "let x_$n = v(xdut.$n)\necho \"$n\" \$&x_$n >> $meas\n" }
        append d ".endc\n.end\n"
        set c [open [file join $dir ic.sp] w]; puts $c $d; close $c
        set c [open [file join $dir .spiceinit] w]; puts $c "set num_threads=1"; close $c
        exec sh -c "cd [list $dir] && ngspice -b ic.sp > ic.log 2>&1"
    }
    set ic "v($supply)=$vdd"
    set c [open $meas]; foreach l [split [read $c] \n] { if {[llength $l] == 2} { append ic " v($prefix.[lindex $l 0])=[lindex $l 1]" } }; close $c
    return [string trim $ic]
}
# a small content hash for cache keys (Tcl only)
proc ::md5_hex {s} { set h 5381; foreach ch [split $s ""] { set h [expr {(($h * 33) ^ [scan $ch %c]) & 0xFFFFFFFFFFFF}] }; format %012x $h }
# The planted fault of issue 11 on the stage-subcircuit design: the ring stage is one subcircuit
# shared by XS1..XS3, so "one ring pfet at half width" needs stage 2 to have its own copy. The
# copy (vco_stage_s2, device names suffixed _S2) is made by text from the design, XS2 points to
# it, and tcl/faults.tcl's fault::scale_param halves XMPR_S2 by name as for any instance line.
proc vco::split_stage {in out inst} {
    set f [open $in]; set t [read $f]; close $f
    set sfx [string toupper [string range $inst 1 end]]
    # the lines from ".subckt vco_stage" to its ".ends", copied with new names
    set copy ""; set in_stage 0; set found 0
    foreach l [split $t \n] {
        if {[regexp -nocase {^\.subckt\s+vco_stage(\s.*)$} $l -> rest]} { set in_stage 1; incr found; append copy ".subckt vco_stage_$sfx$rest\n"; continue }
        if {!$in_stage} continue
        if {[regexp -nocase {^\.ends} $l]} { append copy ".ends vco_stage_$sfx\n"; set in_stage 0; continue }
        if {[regexp {^(X\S+)(\s.*)$} $l -> n rest]} { append copy "${n}_$sfx$rest\n"; continue }
        append copy "$l\n"
    }
    if {$found != 1} { error "vco: .subckt vco_stage found $found times in $in" }
    set n [regsub -line -nocase "^($inst\\s.*\\s)vco_stage\\s*$" $t "\\1vco_stage_$sfx" t]
    if {$n != 1} { error "vco: instance $inst of vco_stage found $n times in $in" }
    set t "* stage $inst given its own copy vco_stage_$sfx (blocks/vco_csr3/bench.tcl vco::split_stage)\n$copy$t"
    file mkdir [file dirname $out]; set f [open $out w]; puts -nonewline $f $t; close $f
    return $out
}
proc vco::fault_netlist {in} {
    source [file join $bench::root tcl faults.tcl]
    set s [split_stage $in [file join $bench::root build faults vco_split_xs2.spice] XS2]
    return [fault::scale_param $s [file join $bench::root build faults vco_pfet_half.spice] XMPR_S2 w 0.5]
}
proc vco::main {argv} {
    set mode [lindex $argv 0]
    set opt [dict merge [dict create -netlist [file join $vco::here vco_csr3.spice] -tag "" -corners "" -dut vco -cwire "" -vconts ""] [lrange $argv 1 end]]
    switch -- $mode {
        fault   {
            # the planted fault (issue 11): ring pfet XMPR of stage XS2 at half width, at the
            # corner where the row is tightest and at the CI corners
            set corners [concat $vco::tightest [corners::ci]]; set vcs $vco::vconts_ci
            if {[dict get $opt -tag] eq ""} { dict set opt -tag vco_fault_pfet }
            # a planted-fault run is recorded under its own dut (design+fault), never as the design
            if {[dict get $opt -dut] eq "vco"} { dict set opt -dut vco+pfet_half }
            dict set opt -netlist [fault_netlist [dict get $opt -netlist]]
        }
        ci      { set corners [corners::ci];                     set vcs $vco::vconts_ci }
        long    { set corners [corners::signoff];                set vcs $vco::vconts_long }
        mc-ci   { set corners [corners::mc $corners::mc_seeds_ci];   set vcs $vco::vconts_mc }
        mc-long { set corners [corners::mc $corners::mc_seeds_full]; set vcs $vco::vconts_mc }
        default { error "usage: bench.tcl ci|long|mc-ci|mc-long|fault ?-netlist F? ?-tag T? ?-corners L? ?-cwire C|0?" }
    }
    if {[dict get $opt -corners] ne ""} { set corners [dict get $opt -corners] }
    # -vconts L: the Vcont points (e.g. the CI set for a cheaper long run: coverage uses 0.5..1.3 only)
    if {[dict get $opt -vconts] ne ""} { set vcs [dict get $opt -vconts] }
    set tag [dict get $opt -tag]; if {$tag eq ""} { set tag vco_$mode }
    set netlist [file normalize [dict get $opt -netlist]]
    set jobs {}; foreach c $corners { lappend jobs [job $c $netlist $tag $vcs [dict get $opt -cwire]] }
    set res [bench::run $jobs]
    set rf [bench::rowsfile $tag]; bench::reset $tag
    set summary {}
    foreach j $jobs {
        set r [dict get $res [dict get $j name]]; set c [dict get $j corner]
        set a [analyse [dict get $r values] [dict get $j nbands] $vcs]
        dict set summary $c [dict merge $a [dict create status [dict get $r status] cause [dict get $r cause]]]
        set cd [bench::conds [dict get $j deck] [dict create vconts [join $vcs ,] cwire [dict get $j cwire]]]
        if {[dict get $r status] ne "PASS"} {
            bench::record $rf tuning [dict get $opt -dut] $c "" [dict get $r cause] $cd
            continue
        }
        bench::record $rf tuning [dict get $opt -dut] $c [dict get $a cover_pct] [expr {[dict get $a cover_lo] ne "" ? "covered [expr {[dict get $a cover_lo]/1e6}]..[expr {[dict get $a cover_hi]/1e6}] MHz" : "960 MHz not reached: span [expr {[dict get $a fmin]/1e6}]..[expr {[dict get $a fmax]/1e6}] MHz"}] $cd
        # (the supply is a condition of every row, not a measurement: spec/spec.tcl row supply, tcl/conditions.tcl)
    }
    file mkdir [file join $bench::root build vco $tag]
    set f [open [file join $bench::root build vco $tag summary.tcl] w]; puts $f [list set summary $summary]; close $f
    foreach c $corners {
        set s [dict get $summary $c]
        set afc [dict get $s at_fc]
        set bp [expr {$afc ne "" && [dict exists $afc bias_pct] ? [format " bias branches %.1f %% of I(vdd)" [dict get $afc bias_pct]] : ""}]
        puts [format "  %-14s coverage %+6.2f %%  %s%s" $c [dict get $s cover_pct] \
                  [expr {$afc eq "" ? "960 MHz not reached" : [format "band %d Vcont %.3f V KVCO %.0f MHz/V P %.3f mW" [dict get $afc band] [dict get $afc vcont] [expr {[dict get $afc kvco]/1e6}] [expr {[dict get $afc power]*1e3}]]}] $bp]
    }
    return $summary
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} { vco::main $argv }
