# test case: the list holds the planted fault (a) as not shown
namespace eval unmet {
    variable rows {
        {item fault_mssf_sw_x10 reason "test case: not shown, the design fails the row"}
    }
}
