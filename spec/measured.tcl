# What the spec check must find measured: one entry per {row dut corner-set}.
# corner-set: "ci" (spec/corners.tcl CI set), "est" (hand estimate, release 1), or a list.
# A required entry with no measurement is NOT MEASURED = FAIL. This list only grows:
# each release appends what it measures (tests/test_spec.tcl checks the entries below stay).
namespace eval spec {
    variable required {
        {area loop_a est}
        {area loop_b est}
        {area loop_c est}
        {tuning vco ci}
        {supply vco ci}
        {lock loop_a ci}   {spur loop_a ci}   {power loop_a ci}   {bw loop_a tt_27_1.80}
        {lock loop_b ci}   {spur loop_b ci}   {power loop_b ci}   {bw loop_b tt_27_1.80}
        {lock loop_c ci}   {spur loop_c ci}   {power loop_c ci}   {bw loop_c tt_27_1.80}
        {jitter loop_a ci} {jitter loop_b ci} {jitter loop_c ci}
        {area loop_a layout} {area loop_b layout} {area loop_c layout}
    }
}
