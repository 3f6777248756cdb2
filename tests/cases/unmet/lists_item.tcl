# test case: the list holds one item of the brief (the gyrator trap option) as not built
namespace eval unmet {
    variable rows {
        {item gyrator_trap reason "test case"}
    }
}
