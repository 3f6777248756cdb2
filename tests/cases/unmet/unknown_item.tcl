# test case: an item row naming no item of spec/items.tcl (the made-up name nokit_port)
namespace eval unmet {
    variable rows {
        {item nokit_port reason "test case"}
    }
}
