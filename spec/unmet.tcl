# The ONE list of unmet figures. A figure not yet met is a row here; nothing else may be skipped.
# CI (.ci/run, via tests/test_9_check.tcl and tcl/speccheck.tcl -unmet) prints this list on every
# run and fails when
#   (a) a measured line FAILS (or a required one is NOT MEASURED) and is not listed here,
#   (b) a listed line now PASSES (the row must leave the list: the list shrinks when the design does better),
#   (c) a listed line names something no bench measures and nothing requires.
# `make release` refuses while this list holds a row.
# Fields: row (spec row id), dut, corners (list of corner names; "ci" = the CI set; MC corners by
# name), measured (the last measured value, with the command that gave it), reason (why, which issue).
# Values below: `make test` on a clean clone of main, 2026-12-16, after the loop decks' stated start
# (divider and PFD preset) and the KLU solver (build/results; reports/spec-check.md);
# the loop runs are one transient each (benches/loops/bench.tcl ci: +5 % step 0.2 us after the start,
# locked record 0.6 us after the step, loop C 1.6 us, 0.4 us long; noise on, seed 5, reproducible).
namespace eval unmet {
    variable rows {
        {row tuning dut vco_pex corners {ss_125_1.71}
         measured "+7.60 % (RC-extracted VCO, Vcont 0.5/1.3 V, top 1033 MHz; schematic +17.6 %)"
         reason "issue 11: the extracted ring is 8-25 % slower; the top bands at ss/125 do not reach 1056 MHz. The band code needs more top margin (or a lower-capacitance ring core)"}
        {row lock dut loop_a corners ci
         measured "no lock within 0.6 us of the step and over the 0.4 us record: mean output 959.99 / 959.29 / 959.60 MHz (tt / ss125 / ff-40), Vcont drifting -34.8 / +10.5 / +5.8 mV over the record"
         reason "at tt the loop rings after the step (phase-step response 4.29 MHz, 5.3 dB peaking): a kept wave of the same deck with another noise realisation stays within 0.1 % only from ~0.8 us after the step, after the short form's 0.6 us window (the long form's 1.2 us judges the 2 us row); issues 11/12: the type-I loop gain is KPD x KVCO / N and the second VCO's KVCO at the 960 MHz band spreads 62..277 MHz/V (4.5:1) over the corners; reports/sizing.md (calc, with the measured KVCO per corner and the 10 MHz nb pole) finds no tau1 that keeps PM >= 45 deg at ff and 2 MHz at the slow corners: a type-I XOR loop tolerates about 1.7:1. Needs a VCO whose fine-tune gain tracks the band (KVCO/f constant), issue 11. At tt the phase step shows 4.29 MHz with 5.3 dB of peaking: under-damped at the centred band's full KVCO"}
        {row spur dut loop_a corners ci
         measured "no value: no locked record at any CI corner"
         reason "follows the lock row (issue 12)"}
        {row bw dut loop_a corners {tt_27_1.80}
         measured "no value (the run did not lock); the phase-step response of the same run reads 4.29 MHz, 5.3 dB peaking"
         reason "follows the lock row; issues 11/12: the type-I loop gain is KPD x KVCO / N and the second VCO's KVCO at the 960 MHz band spreads 62..277 MHz/V (4.5:1) over the corners; reports/sizing.md (calc, with the measured KVCO per corner and the 10 MHz nb pole) finds no tau1 that keeps PM >= 45 deg at ff and 2 MHz at the slow corners: a type-I XOR loop tolerates about 1.7:1. Needs a VCO whose fine-tune gain tracks the band (KVCO/f constant), issue 11"}
        {row jitter dut loop_a corners ci
         measured "no value (not locked): TIE 85.7 / 25.1 / 93.6 ps over the record (tt / ss125 / ff-40)"
         reason "the lock row (issue 12) and the VCO's FoM -153.8 dB against the -157 target (issue 11, blocks/vco_csr3/NOTES.md)"}
        {row lock dut loop_b corners ci
         measured "no lock within 0.6 us of the step and over the 0.4 us record: mean output 959.42 / 959.96 / 960.10 MHz (tt / ss125 / ff-40), Vcont drifting -35.3 / -2.6 / +24.5 mV over the record"
         reason "issues 11/12: the type-I loop gain is KPD x KVCO / N and the second VCO's KVCO at the 960 MHz band spreads 62..277 MHz/V (4.5:1) over the corners; reports/sizing.md (calc, with the measured KVCO per corner and the 10 MHz nb pole) finds no tau1 that keeps PM >= 45 deg at ff and 2 MHz at the slow corners: a type-I XOR loop tolerates about 1.7:1. Needs a VCO whose fine-tune gain tracks the band (KVCO/f constant), issue 11. At tt the phase step shows 4.60 MHz with 7.4 dB of peaking; the single switch adds the hold ripple (calc spur estimate +9.2 dBc, issue 12 item 6)"}
        {row spur dut loop_b corners ci
         measured "no value: no locked record at any CI corner"
         reason "follows the lock row; the single-switch hold ripple (calc: +9.2 dBc) is not yet designed out (issue 12 item 6)"}
        {row bw dut loop_b corners {tt_27_1.80}
         measured "no value (the run did not lock); the phase-step response of the same run reads 4.60 MHz, 7.4 dB peaking"
         reason "follows the lock row; issues 11/12: the type-I loop gain is KPD x KVCO / N and the second VCO's KVCO at the 960 MHz band spreads 62..277 MHz/V (4.5:1) over the corners; reports/sizing.md (calc, with the measured KVCO per corner and the 10 MHz nb pole) finds no tau1 that keeps PM >= 45 deg at ff and 2 MHz at the slow corners: a type-I XOR loop tolerates about 1.7:1. Needs a VCO whose fine-tune gain tracks the band (KVCO/f constant), issue 11"}
        {row jitter dut loop_b corners ci
         measured "no value (not locked): TIE 113.8 / 27.6 / 141.0 ps over the record (tt / ss125 / ff-40)"
         reason "the lock row and the hold ripple (issue 12) and the VCO's FoM (issue 11)"}
        {row lock dut loop_c corners {ss_125_1.71}
         measured "no lock within 1.6 us of the step and over the 0.4 us record: mean output 970.03 MHz, Vcont still falling 84 mV over the record (tt and ff-40 lock in 1.40 us)"
         reason "issue 12: the calculator's loop C (fixed 40 uA pump, R1 56 k, C1 8.16 pF, chosen for PM >= 45 deg at ff/125) has 0.78 MHz at the slow corners (KVCO 62..76 MHz/V): the step's slew takes longer than the short form's window; the 4.5:1 KVCO spread of the second VCO (issue 11) sets the trade"}
        {row spur dut loop_c corners {ss_125_1.71 ff_-40_1.89}
         measured "ss125: no value (not locked); ff-40: -39.97 dBc (tt: -45.40 dBc passes)"
         reason "issue 12: at ff/-40 the pump's reference-edge charge and mismatch reach Vcont at KVCO 277 MHz/V; C2 is one 0.255 pF unit. A larger C2 or a lower KVCO at the fast corner (issue 11)"}
        {row bw dut loop_c corners {tt_27_1.80}
         measured "1.919 MHz (phase-step response, no peaking)"
         reason "issue 12: the calculator sized loop C for PM >= 45 deg at the fast corner with the T/2 sampling delay: 2.74 MHz predicted at tt, 1.92 measured (the 10 MHz nb pole on part of KVCO and the model's delay); the 4.5:1 KVCO spread (issue 11) leaves no room for both ends"}
        {row jitter dut loop_c corners ci
         measured "no value: the mean output over the record is 959.79 (tt) / 970.03 (ss125) / 959.66 MHz (ff-40), not within 0.1 MHz of 960: the integral path is still settling; TIE 21.4 / 40.5 / 30.6 ps"
         reason "issue 12: loop C's slow R1 C1 tail (0.46 us) and the VCO's FoM -153.8 dB against -157 (issue 11)"}
        {row area dut loop_a corners {layout}
         measured "0.03038 mm2 (drawn VCO + detector + filter bounding box, div48 apart)"
         reason "issue 14: the MSSF's 8 pF C1 as 16 MIM units in a dummy-ringed array (mssf alone 14778 um2) beside the 8079 um2 VCO; C1 is set by the kT/C and retention of the calculator's sizing"}
        {row area dut loop_c corners {layout}
         measured "0.03779 mm2 (drawn VCO + detector + filter bounding box, div48 apart)"
         reason "issue 14: the re-sized RC filter (C1 8.16 pF = 32 MIM units in a 7 x 9 dummy-ringed array, 13230 um2) and the charge pump (6876 um2) beside the VCO; C1 follows from the fixed 40 uA pump and PM >= 45 deg at every corner (reports/sizing.md)"}
    }
}
