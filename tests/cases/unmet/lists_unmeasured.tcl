# test case: the list names a figure that no bench measures and nothing requires (loop_b power at ss)
namespace eval unmet {
    variable rows {
        {row power dut loop_b corners {ss_125_1.71} measured "-" reason "test case"}
    }
}
