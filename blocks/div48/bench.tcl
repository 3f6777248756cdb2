#!/usr/bin/env tclsh
# div48 benches: exact division by 48 driven by the real VCO at the top of its range (top band,
# Vcont at the rail) and at the bottom (band 0, Vcont at the bottom of the valid window), and divider power at 960 MHz.
# A divider that fails at the top of the range makes a loop run away: this is a hard check.
#   tclsh blocks/div48/bench.tcl ci|long ?-netlist F? ?-vco F?
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tcl bench.tcl]
source [file join $here .. vco_csr3 bench.tcl]
namespace eval div {
    variable here [file dirname [file normalize [info script]]]
    variable ratio_tol 0.05        ;# |ratio - 48|: a miscount is >= 1 (2 %), jitter is << 0.05
}
proc div::drive_vco {corner bits code vc} {
    set vdd [dict get [corners::parse $corner] vdd]
    set t "Vc vcont 0 $vc\n[vco::band_sources $bits $code $vdd]"
    append t "Xvco vdd 0 vcont $bits ck vco_csr3\n.ic v(xvco.n1)=0 [vco::bias_ic [file join $bench::root blocks vco_csr3 vco_csr3.spice] $corner $code $vc xvco]"
    return $t
}
proc div::job {corner netlist case tag} {
    variable here
    set vnet [file join $bench::root blocks vco_csr3 vco_csr3.spice]
    set bits [vco::bandpins $vnet]; set nb [llength $bits]
    set vdd [dict get [corners::parse $corner] vdd]
    switch -- $case {
        top    { set drive [drive_vco $corner $bits [expr {(1<<$nb)-1}] $vdd]; set name "the VCO, top band, Vcont at the rail"; set tstop 300n }
        bottom {
            # the bottom of the range the loops use: band 0 at the low end of the valid Vcont window.
            # (At Vcont 0 V, outside the window, the second VCO started from uic falls into an
            # irregular low-current mode whose small cycles the divider and the edge count see
            # differently: ratio 48.21; from its operating point the same deck gives 47.9994.
            # A start-up hazard of the VCO below its window, reported in blocks/vco_csr3/NOTES.md.)
            set drive [drive_vco $corner $bits 0 $vco::vc_lo]; set name "the VCO, band 0, Vcont $vco::vc_lo V (bottom of the valid window)"; set tstop 700n
        }
        f960   { set drive "Vck ck 0 pulse(0 $vdd 0 60p 60p 460.83p 1.04167n)"; set name "a 960 MHz pulse source, 60 ps edges"; set tstop 200n }
    }
    set deck [file join $bench::root build div $tag $corner $case.sp]
    bench::deck [file join $here tb_div.sp] $deck $corner [dict create netlist $netlist drive $drive drive_name $name \
        tstop $tstop vmid [expr {$vdd/2.0}]]
    return [dict create name $tag/$corner/$case bench div48_$case corner $corner deck $deck keys {ratio fin pdiv duty} case $case]
}
proc div::main {argv} {
    set mode [lindex $argv 0]
    set opt [dict merge [dict create -netlist [file join $div::here div48.spice] -tag ""] [lrange $argv 1 end]]
    set tag [dict get $opt -tag]; if {$tag eq ""} { set tag div_$mode }
    set netlist [file normalize [dict get $opt -netlist]]
    switch -- $mode {
        ci   { set cases [list ff_-40_1.89 top ss_125_1.71 bottom tt_27_1.80 f960] }
        long {
            # top of the range at every PVT corner; bottom at the slow-supply corners (hot and cold)
            set cases {}
            foreach c [corners::signoff] {
                lappend cases $c top
                if {[string match *_1.71 $c] && ![string match *_27_* $c]} { lappend cases $c bottom }
            }
            lappend cases tt_27_1.80 f960
        }
        default { error "usage: bench.tcl ci|long" }
    }
    set jobs {}; foreach {c k} $cases { lappend jobs [job $c $netlist $k $tag] }
    set res [bench::run $jobs]
    set out {}; set bad 0
    foreach j $jobs {
        set r [dict get $res [dict get $j name]]; set v [dict get $r values]
        set ok [expr {[dict get $r status] eq "PASS" && abs([dict get $v ratio]-48) <= $div::ratio_tol}]
        if {!$ok} { incr bad }
        set line [list [dict get $j corner] [dict get $j case] [expr {$ok ? "PASS" : "FAIL"}] $v [dict get $r cause]]
        lappend out $line
        puts [format "  %-14s %-7s %s %s %s" {*}[lrange $line 0 2] [expr {[dict exists $v ratio] ? [format "ratio %.3f fin %.1f MHz duty %.3f Pdiv %.3f mW" [dict get $v ratio] [expr {[dict get $v fin]/1e6}] [dict get $v duty] [expr {[dict get $v pdiv]*1e3}]] : ""}] [dict get $r cause]]
    }
    file mkdir [file join $bench::root build div]
    set f [open [file join $bench::root build div $tag.summary.tcl] w]; puts $f [list set divsum $out]; close $f
    if {$bad} { puts "div48: $bad case(s) FAIL" }
    return [list $out $bad]
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign [div::main $argv] out bad
    exit [expr {$bad ? 1 : 0}]
}
