# test case: an empty list
namespace eval unmet { variable rows {} }
