# Frozen at milestone 1 (release 1, 2026-12-16). The frozen part of each row: id op brief limit reason.
# Regenerate NEVER; a change of a limit after milestone 1 is a defect (DEVELOPERS.md).
namespace eval spec {
    variable frozen {
        {supply in {1.71 1.89} {1.71 1.89} {}}
        {tuning >= 10 10 {}}
        {bw >= 2 2 {}}
        {spur <= -40 -40 {}}
        {lock <= 2 2 {}}
        {jitter <= 5 5 {}}
        {power <= 3 3 {}}
        {area <= 0.025 0.025 {}}
    }
}
proc spec::frozen_part {r} { list [dict get $r id] [dict get $r op] [dict get $r brief] [dict get $r limit] [dict get $r reason] }
