# sentry-ring specification table: the ONE place limits live.
#
# One row per item of the brief. Fields:
#   id        short stable name (never reused, never removed)
#   quantity  what is measured
#   unit      unit of brief/limit/measured
#   res       the resolution the figure is reported and judged to (unit of the row): the gate's
#             just-past cases sit one step beyond the limit (tests/test_1b_spec_edges.tcl)
#   op        >= or <= (limit is a bound) ; "in" for a {lo hi} window
#   brief     the brief's figure, kept for ever and printed beside the limit
#   limit     the limit in force (may differ from brief only by the one milestone-1 revision)
#   reason    engineering reason for a revision ("" = limit is the brief's figure)
#   review    the milestone-1 review against the hand analysis (calc/, reports/sizing.md)
#   release   the release whose landing makes the row required (see spec/measured.tcl)
#   cond      the conditions it is checked at
#   at        the same conditions as data (what tcl/conditions.tcl holds every bench to):
#               kind     measured (default) | condition (applied by every bench, not measured)
#               corners  the corner set the row is judged over: signoff (every PVT corner of
#                        spec/corners.tcl), ci (the CI set), layout, est; mc N adds N Monte Carlo runs
#               record   the shortest record the figure may come from (s): the jitter row's locked
#                        record, the lock row's window after the step
#               seeds    noise seeds per corner (the row takes the worst)
#             A figure taken in shorter conditions is a screen, recorded as <row>_<record> (e.g.
#             jitter_0.4us, spec::screen_id), printed beside the row but never judged as it.
#
# Milestone 1 (release 1) is the only point at which a limit may change. It has passed
# (2026-12-16): every row was reviewed against the hand analysis and confirmed, none revised
# (field "review"). The table is now FROZEN: spec/freeze.tcl records the frozen part of every
# row's id, op, brief, limit and reason, and tests/test_spec.tcl fails if any changes or a
# row disappears. New rows (e.g. the SG13G2 supply) may be appended.
namespace eval spec {
    variable rows {
        {id supply quantity "supply voltage (SKY130)" unit V res 0.01 op in
         brief {1.71 1.89} limit {1.71 1.89} reason "" review "confirmed: all sizing assumes 1.8 V; +-5 % is the supply corner set of spec/corners.tcl"
         release 2 cond "1.8 V nominal +-5 %, a condition: every bench applies the corner's supply (spec/corners.tcl), tcl/conditions.tcl checks each deck; not a measurement (an ideal bench source read back cannot fail). SG13G2 port: 1.2 V, own row at that release"
         at {kind condition}}
        {id tuning quantity "tuning coverage around 960 MHz (largest symmetric +-x % continuously reachable)" unit % res 0.01 op >=
         brief 10 limit 10 reason "" review "confirmed: +-10 % is what the sampling-loop capture range (2/3..2 x N fREF, calc pll::capture) must not be relied on to give; with KVCO 175 MHz/V over 0.5..1.3 V each band spans ~140 MHz, so coverage comes from the coarse code (reports/sizing.md, bands)"
         release 2 cond "every PVT corner; union of coarse bands, Vcont inside the loop's valid range"
         at {corners signoff mc 30}}
        {id bw quantity "closed-loop -3 dB bandwidth" unit MHz res 0.01 op >=
         brief 2 limit 2 reason "" review "confirmed: sizing reaches it at the slow corner for A, B and C with small margin (reports/sizing.md, worst f_bw); tightening would force KVCO up and PM below 45 deg for the type-I loops"
         release 2 cond "locked at 960 MHz, every sign-off corner"
         at {corners signoff}}
        {id spur quantity "reference spur (largest k x 20 MHz sideband)" unit dBc res 0.1 op <=
         brief -40 limit -40 reason "" review "confirmed: A and C estimate well below it; B estimates above it, a property of the single switch (Vcont tracks the XOR for half a period), not of the limit"
         release 2 cond "locked, coherent FFT over whole reference periods"
         at {corners ci}}
        {id lock quantity "lock time after a 5 % frequency step" unit us res 0.01 op <=
         brief 2 limit 2 reason "" review "confirmed: linear-model lock estimates are well below 2 us, but cycle slips after a 5 % step are not modelled, so no tightening"
         release 2 cond "reference stepped 5 %; lock = divided frequency within 0.1 % of reference and staying, phase settled"
         at {corners ci record 2e-6}}
        {id jitter quantity "rms absolute jitter (TIE) over a 2 us locked record" unit ps res 0.01 op <=
         brief 5 limit 5 reason "" review "confirmed: the budget is dominated by the assumed ring phase noise (-95 dBc/Hz at 1 MHz); the estimates sit near the limit, so it stays the discriminating row"
         release 2 cond "locked at 960 MHz, trnoise on ring stages, fixed seeds"
         at {corners ci record 2e-6 seeds 3}}
        {id power quantity "loop power (VCO + detector + filter + divider)" unit mW res 0.001 op <=
         brief 3 limit 3 reason "" review "confirmed: estimates ~1.3-1.4 mW leave room for the transistor divider and bias, not known until release 2"
         release 2 cond "locked at 960 MHz, average supply power"
         at {corners ci}}
        {id area quantity "VCO + detector + filter area" unit mm2 res 0.0001 op <=
         brief 0.025 limit 0.025 reason "" review "confirmed: estimates are well under 0.025 mm2, but routing, guard rings and MIM spacing are not in the estimate (overhead factor only); the layout decides"
         release 1 cond "release 1: hand estimate from kit densities; release 3: drawn layout bounding boxes"
         at {corners layout}}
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
# The conditions a row is judged in, as data (field `at`; defaults filled in).
proc spec::at {id} {
    set a [dict merge {kind measured corners ci record 0 seeds 1 mc 0} [dict get [row $id] at]]
    return $a
}
proc spec::is_condition {id} { expr {[dict get [at $id] kind] eq "condition"} }
# A figure taken in shorter conditions than its row states is a screen: <row>_<record in us>us
# (jitter_0.4us), or <row>_<n>seed when only the seed count falls short. Returns the row id itself
# when the conditions meet the row's (record >= the row's record, seeds >= the row's seeds).
proc spec::judged_id {id record {seeds 1}} {
    set a [at $id]
    set short_rec [expr {[dict get $a record] > 0 && $record < [dict get $a record]*(1-1e-6)}]
    if {$short_rec} { return ${id}_[format %g [expr {round($record*1e9)/1e3}]]us }
    if {$seeds < [dict get $a seeds]} { return ${id}_${seeds}seed }
    return $id
}
# The row a screen belongs to ("" when the name is neither a screen nor a row).
proc spec::screen_of {name} {
    if {[regexp {^([a-z]+)_([0-9.]+us|[0-9]+seed)$} $name -> id] && $id in [ids]} { return $id }
    return ""
}
