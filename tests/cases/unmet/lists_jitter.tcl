# test case: the list holds loop_a's jitter at typical (the missing case of tests/cases/speccheck)
namespace eval unmet {
    variable rows {
        {row jitter dut loop_a corners {tt_27_1.80} measured "NOT MEASURED (test case)" reason "test case"}
    }
}
