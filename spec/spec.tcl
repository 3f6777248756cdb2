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
#   review    the milestone-1 review against the hand analysis (calc/, reports/sizing.md)
#   release   the release whose landing makes the row required (see spec/measured.tcl)
#   cond      the conditions it is checked at
#
# Milestone 1 (release 1) is the only point at which a limit may change. It has passed
# (2026-12-16): every row was reviewed against the hand analysis and confirmed, none revised
# (field "review"). The table is now FROZEN: spec/freeze.tcl records the frozen part of every
# row's id, op, brief, limit and reason, and tests/test_spec.tcl fails if any changes or a
# row disappears. New rows (e.g. the SG13G2 supply) may be appended.
namespace eval spec {
    variable rows {
        {id supply quantity "supply voltage (SKY130)" unit V op in
         brief {1.71 1.89} limit {1.71 1.89} reason "" review "confirmed: all sizing assumes 1.8 V; +-5 % is the supply corner set of spec/corners.tcl"
         release 2 cond "1.8 V nominal +-5 %, as applied by every bench (SG13G2 port: 1.2 V, own row at that release)"}
        {id tuning quantity "tuning coverage around 960 MHz (largest symmetric +-x % continuously reachable)" unit % op >=
         brief 10 limit 10 reason "" review "confirmed: +-10 % is what the sampling-loop capture range (2/3..2 x N fREF, calc pll::capture) must not be relied on to give; with KVCO 175 MHz/V over 0.5..1.3 V each band spans ~140 MHz, so coverage comes from the coarse code (reports/sizing.md, bands)"
         release 2 cond "every PVT corner; union of coarse bands, Vcont inside the loop's valid range"}
        {id bw quantity "closed-loop -3 dB bandwidth" unit MHz op >=
         brief 2 limit 2 reason "" review "confirmed: sizing reaches it at the slow corner for A, B and C with small margin (reports/sizing.md, worst f_bw); tightening would force KVCO up and PM below 45 deg for the type-I loops"
         release 2 cond "locked at 960 MHz, every sign-off corner"}
        {id spur quantity "reference spur (largest k x 20 MHz sideband)" unit dBc op <=
         brief -40 limit -40 reason "" review "confirmed: A and C estimate well below it; B estimates above it, a property of the single switch (Vcont tracks the XOR for half a period), not of the limit"
         release 2 cond "locked, coherent FFT over whole reference periods"}
        {id lock quantity "lock time after a 5 % frequency step" unit us op <=
         brief 2 limit 2 reason "" review "confirmed: linear-model lock estimates are well below 2 us, but cycle slips after a 5 % step are not modelled, so no tightening"
         release 2 cond "reference stepped 5 %; lock = divided frequency within 0.1 % of reference and staying, phase settled"}
        {id jitter quantity "rms absolute jitter (TIE) over a 2 us locked record" unit ps op <=
         brief 5 limit 5 reason "" review "confirmed: the budget is dominated by the assumed ring phase noise (-95 dBc/Hz at 1 MHz); the estimates sit near the limit, so it stays the discriminating row"
         release 2 cond "locked at 960 MHz, trnoise on ring stages, fixed seeds"}
        {id power quantity "loop power (VCO + detector + filter + divider)" unit mW op <=
         brief 3 limit 3 reason "" review "confirmed: estimates ~1.3-1.4 mW leave room for the transistor divider and bias, not known until release 2"
         release 2 cond "locked at 960 MHz, average supply power"}
        {id area quantity "VCO + detector + filter area" unit mm2 op <=
         brief 0.025 limit 0.025 reason "" review "confirmed: estimates are well under 0.025 mm2, but routing, guard rings and MIM spacing are not in the estimate (overhead factor only); the layout decides"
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
