# sentry-ring specification table: the ONE place limits live.
#
# One row per item of the brief. Fields:
#   id        short stable name (never reused, never removed)
#   quantity  what is measured
#   unit      unit of brief/limit/measured
#   op        >= or <= (limit is a bound) ; "in" for a {lo hi} window
#   brief     the brief's figure, kept for ever and printed beside the limit
#   limit     the limit in force (may differ from brief only by the one milestone-1 revision)
#   reason    engineering reason for a revision ("" = limit is the brief's figure)
#   release   the release whose landing makes the row required (see spec/measured.tcl)
#   cond      the conditions it is checked at
#
# Milestone 1 (release 1) is the only point at which a limit may change; after it the
# table is frozen by the checksum in spec/freeze.tcl (tests/test_spec.tcl holds it).
namespace eval spec {
    variable rows {
        {id supply quantity "supply voltage (SKY130)" unit V op in
         brief {1.71 1.89} limit {1.71 1.89} reason ""
         release 2 cond "1.8 V nominal +-5 %, as applied by every bench (SG13G2 port: 1.2 V, own row at that release)"}
        {id tuning quantity "tuning coverage around 960 MHz (largest symmetric +-x % continuously reachable)" unit % op >=
         brief 10 limit 10 reason ""
         release 2 cond "every PVT corner; union of coarse bands, Vcont inside the loop's valid range"}
        {id bw quantity "closed-loop -3 dB bandwidth" unit MHz op >=
         brief 2 limit 2 reason ""
         release 2 cond "locked at 960 MHz, every sign-off corner"}
        {id spur quantity "reference spur (largest k x 20 MHz sideband)" unit dBc op <=
         brief -40 limit -40 reason ""
         release 2 cond "locked, coherent FFT over whole reference periods"}
        {id lock quantity "lock time after a 5 % frequency step" unit us op <=
         brief 2 limit 2 reason ""
         release 2 cond "reference stepped 5 %; lock = divided frequency within 0.1 % of reference and staying, phase settled"}
        {id jitter quantity "rms absolute jitter (TIE) over a 2 us locked record" unit ps op <=
         brief 5 limit 5 reason ""
         release 2 cond "locked at 960 MHz, trnoise on ring stages, fixed seeds"}
        {id power quantity "loop power (VCO + detector + filter + divider)" unit mW op <=
         brief 3 limit 3 reason ""
         release 2 cond "locked at 960 MHz, average supply power"}
        {id area quantity "VCO + detector + filter area" unit mm2 op <=
         brief 0.025 limit 0.025 reason ""
         release 1 cond "release 1: hand estimate from kit densities; release 3: drawn layout bounding boxes"}
    }
}

proc spec::ids {} { variable rows; set l {}; foreach r $rows { lappend l [dict get $r id] }; return $l }
proc spec::row {id} {
    variable rows
    foreach r $rows { if {[dict get $r id] eq $id} { return $r } }
    error "spec: no row '$id'"
}
# Margin of a measured value against a row's limit: positive = passes.
proc spec::margin {id value} {
    set r [row $id]; set lim [dict get $r limit]
    switch -- [dict get $r op] {
        >= { return [expr {$value - $lim}] }
        <= { return [expr {$lim - $value}] }
        in { lassign $lim lo hi; return [expr {min($value-$lo, $hi-$value)}] }
        default { error "spec: bad op in row $id" }
    }
}
proc spec::fmt_limit {r key} {
    set v [dict get $r $key]
    switch -- [dict get $r op] { in { return "[lindex $v 0]..[lindex $v 1]" } default { return "[dict get $r op] $v" } }
}
