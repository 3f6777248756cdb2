# test case: the list holds loop_a's jitter at the CI corners except typical, where the conforming set passes
namespace eval unmet {
    variable rows {
        {row jitter dut loop_a corners ci except {tt_27_1.80} measured "2.5 ps at tt passes (test case)" reason "test case"}
    }
}
