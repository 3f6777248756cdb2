# What the spec check must find measured: one entry per {row dut corner-set}. The corner set of a
# row comes from its own `at` (spec/spec.tcl: signoff = every PVT corner, ci, layout; mcN = the
# first N fixed Monte Carlo seeds at tt/27/1.80), so the requirement is the row's stated conditions,
# not what a short form happens to run. A required entry with no measurement is NOT MEASURED = FAIL.
# A row of kind "condition" (supply) is applied by every bench and checked by tcl/conditions.tcl,
# not measured. The hand estimate of release 1 (area ... est) stays required beside the layout.
namespace eval spec {
    # the block each row is judged on
    variable judged_on {
        tuning {vco}
        bw     {loop_a loop_b loop_c}
        spur   {loop_a loop_b loop_c}
        lock   {loop_a loop_b loop_c}
        jitter {loop_a loop_b loop_c}
        power  {loop_a loop_b loop_c}
        area   {loop_a loop_b loop_c}
    }
    variable required_extra { {area loop_a est} {area loop_b est} {area loop_c est} }
}
proc spec::required_list {} {
    variable judged_on; variable required_extra
    set l $required_extra
    foreach id [ids] {
        if {[is_condition $id]} continue
        set a [at $id]
        foreach dut [dict get $judged_on $id] {
            lappend l [list $id $dut [dict get $a corners]]
            if {[dict get $a mc] > 0} { lappend l [list $id $dut mc[dict get $a mc]] }
        }
    }
    return $l
}
namespace eval spec { variable required [required_list] }
