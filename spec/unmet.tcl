# The ONE list of unmet figures. A figure not yet met is a row here; nothing else may be skipped.
# CI (.ci/run, via tests/test_9_check.tcl and tcl/speccheck.tcl -unmet) prints this list on every
# run and fails when
#   (a) a measured line FAILS (or a required one is NOT MEASURED) and is not listed here,
#   (b) a listed line now PASSES (the row must leave the list: the list shrinks when the design does better),
#   (c) a listed line names something no bench measures and nothing requires.
# `make release` refuses while this list holds a row.
# Fields: row (spec row id), dut, corners (list of corner names; "ci" = the CI set; MC corners by
# name), measured (the last measured value, with the command that gave it), reason (why, which issue).
# Values below: `make test` on a clean clone of main, 2026-12-16 (build/results; reports/spec-check.md).
namespace eval unmet {
    variable rows {
        {row tuning dut vco_pex corners {ss_125_1.71}
         measured "+7.60 % (RC-extracted VCO, Vcont 0.5/1.3 V, top 1033 MHz; schematic +17.6 %)"
         reason "issue 11: the extracted ring is 8-25 % slower; the top bands at ss/125 do not reach 1056 MHz. The band code needs more top margin (or a lower-capacitance ring core)"}
        {row lock dut loop_a corners ci
         measured "no value: not locked within 1.0 us + the 0.5 us record after the -5 % step (tt: 959.94 MHz mean, Vcont still drifting 56 mV)"
         reason "issue 12 item 1: the loops are still sized for the first VCO; the second VCO (lower KVCO at ss, ~10 MHz pole on nb) changes the loop dynamics. Re-size with calc first"}
        {row lock dut loop_b corners {ss_125_1.71 ff_-40_1.89}
         measured "no value: not locked within the CI record (ff: 959.80 MHz mean)"
         reason "issue 12 item 1: loops not re-sized to the second VCO"}
        {row lock dut loop_c corners ci
         measured "no value: not locked within the CI record (ss: 969.97 MHz mean)"
         reason "issue 12 item 1: loops not re-sized to the second VCO"}
        {row spur dut loop_a corners ci
         measured "no value: no locked record"
         reason "issue 12 item 1: follows the lock row (the loops are not re-sized to the second VCO)"}
        {row spur dut loop_b corners ci
         measured "tt: -17.7 dBc (method floor -97.1 dBc); ss/ff: no value (not locked)"
         reason "issue 12 items 1 and 6: single-switch ripple (+5 dBc with the first VCO) and loops not re-sized"}
        {row spur dut loop_c corners ci
         measured "no value: no locked record"
         reason "issue 12 item 1: loops not re-sized to the second VCO"}
        {row bw dut loop_a corners {tt_27_1.80}
         measured "no value: no locked record before the phase step"
         reason "issue 12 item 1: loops not re-sized to the second VCO"}
        {row bw dut loop_b corners {tt_27_1.80}
         measured "1.589 MHz"
         reason "issue 12 item 1: the second VCO's KVCO and nb pole lower the loop gain; re-size for bandwidth"}
        {row bw dut loop_c corners {tt_27_1.80}
         measured "no value: no locked record before the phase step"
         reason "issue 12 item 1: loops not re-sized to the second VCO"}
        {row jitter dut loop_a corners ci
         measured "no value: not locked over the record (tt: TIE 25.6 ps at 959.94 MHz mean)"
         reason "issues 11/12: VCO FoM -153.8 dB (target -157: shared bias 1/f noise, blocks/vco_csr3/NOTES.md) and loops not re-sized"}
        {row jitter dut loop_b corners ci
         measured "tt: 36.99 ps (0.5 us record, seed 5); ss/ff: no value (not locked)"
         reason "issues 11/12: single-switch ripple and VCO noise; loops not re-sized"}
        {row jitter dut loop_c corners ci
         measured "no value: not locked over the record (ss: TIE 4.8 ps at 969.97 MHz)"
         reason "issues 11/12: VCO noise; loops not re-sized"}
        {row area dut loop_a corners {layout}
         measured "0.03038 mm2 (drawn VCO + detector + filter bounding box, div48 apart)"
         reason "issue 14: the MSSF's 8 pF C1 as 16 MIM units in a dummy-ringed array (mssf alone 14778 um2) plus the 8079 um2 VCO; re-size C1 with the loop (issue 12) and tighten the floorplan"}
        {row area dut loop_c corners {layout}
         measured "0.03243 mm2 (drawn, div48 apart)"
         reason "issue 14: charge pump 6876 um2 and RC filter 6904 um2 beside the VCO; loop_c's floorplan (Vcont 201 um) not compacted"}
    }
}
