# The ONE list of unmet figures. A figure not yet met is a row here; nothing else may be skipped.
# CI (.ci/run, via tests/test_9_check.tcl and tcl/speccheck.tcl -unmet) prints this list on every
# run and fails when
#   (a) a measured line FAILS (or a required one is NOT MEASURED) and is not listed here,
#   (b) a listed line now PASSES (the row must leave the list: the list shrinks when the design does better),
#   (c) a listed line names something no bench measures and nothing requires.
# `make release` refuses while this list holds a row.
# Fields: row (spec row id), dut, corners (list of corner names; "ci" = the CI set; MC corners by
# name), measured (the last measured value, with the command that gave it), reason (why, which issue).
namespace eval unmet {
    variable rows {
    }
}
