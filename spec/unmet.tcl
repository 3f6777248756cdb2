# The ONE list of what is not met or not built. CI (.ci/run; tests/test_9_check.tcl, tcl/speccheck.tcl)
# prints it on every run and fails when
#   (a) a judged figure FAILS (or a required one is NOT MEASURED, or its long-form data is stale) and is not listed,
#   (b) a listed figure now PASSES (the list shrinks when the design does better),
#   (c) a listed figure names something no bench measures and nothing requires,
#   (d) a listed item's proof test passed in this run (remove the row),
#   (e) an item of spec/items.tcl that is not listed has no passing proof test in this run.
# `make release` refuses while this list holds a row of either kind.
# Two kinds of row:
#   figure: {row R dut D corners C ?except E? measured M reason Y}: C a list of corners, or ci / signoff / mcN; E corners of C that pass
#   item:   {item I measured M reason Y}: an item of spec/items.tcl (its release and proof are there)
# measured: the last or best figure, with where it came from; reason: one sentence and a pointer.
# Figures: `make test` on a clean clone of main, 2026-12-17 (build/results, reports/spec-check.md),
# and the committed long form (reports/long/).
namespace eval unmet {
    variable rows {
        {row tuning dut vco_pex corners {ss_125_1.71}
         measured "+7.60 % (RC-extracted VCO, top 1033 MHz; schematic +17.6 %)"
         reason "the extracted ring is 8-25 % slower than the schematic and the top bands miss 1056 MHz at ss/125 (issue 19, reports/layout.md)"}
        {row lock dut loop_a corners ci
         measured "no figure in the row's conditions: the CI screen lock_1us (1.0 us window) shows no lock at tt, ss125, ff-40; the long form is not run"
         reason "the type-I loop gain follows KVCO, 78..270 MHz/V (3.5:1) at the 960 MHz band over the 45 corners, under-damped at the fast end (issue 19, reports/vco.md)"}
        {row spur dut loop_a corners ci
         measured "no value: no locked record at any CI corner"
         reason "follows the lock row (issue 20)"}
        {row bw dut loop_a corners signoff
         measured "no value at tt (not locked: no quiet run); the other 44 sign-off corners need the long form"
         reason "follows the lock row; the loops' long form (every sign-off corner) is not run (issue 20, item loops_long)"}
        {row jitter dut loop_a corners ci
         measured "no figure in the row's conditions (2 us, three seeds): the CI screen jitter_0.4us has no value (not locked)"
         reason "the loops' long form is not run and the VCO's bias flicker sets the locked jitter (issues 19 and 20)"}
        {row lock dut loop_b corners ci
         measured "no figure in the row's conditions: the CI screen lock_1us (1.0 us window) shows no lock at tt, ss125, ff-40; the long form is not run"
         reason "the type-I loop gain follows KVCO, 78..270 MHz/V (3.5:1) over the 45 corners, and the single switch adds hold ripple (issue 19, reports/vco.md)"}
        {row spur dut loop_b corners ci
         measured "no value: no locked record at any CI corner"
         reason "follows the lock row; the single-switch hold ripple (calc +9.2 dBc, reports/sizing.md)"}
        {row bw dut loop_b corners signoff
         measured "no value at tt (not locked: no quiet run); the other 44 sign-off corners need the long form"
         reason "follows the lock row; the loops' long form (every sign-off corner) is not run (item loops_long)"}
        {row jitter dut loop_b corners ci
         measured "no figure in the row's conditions (2 us, three seeds): the CI screen jitter_0.4us has no value (not locked)"
         reason "the loops' long form is not run and the VCO's bias flicker sets the locked jitter (issues 19 and 20)"}
        {row lock dut loop_c corners {ss_125_1.71}
         measured "no lock within the 2.0 us window after the step: mean output 970.03 MHz over the record (tt and ff-40 lock in 1.40 us)"
         reason "the calculator's loop C has 0.78 MHz at the slow corners, where KVCO is lowest (reports/sizing.md; its KVCO inputs predate the one band rule, issue 20)"}
        {row spur dut loop_c corners {ss_125_1.71}
         measured "no value: loop C does not lock at ss/125 (tt -67.2 and ff-40 -55.8 dBc pass, the quiet run)"
         reason "follows the lock row at ss/125 (reports/loops.md)"}
        {row bw dut loop_c corners signoff except {tt_27_1.80}
         measured "2.27 MHz at tt passes (quiet run's phase step over 16 periods; reference phase modulation gives 2.37 MHz); the other 44 sign-off corners need the long form"
         reason "the loops' long form (every sign-off corner) is not run (item loops_long)"}
        {row jitter dut loop_c corners ci
         measured "no figure in the row's conditions (2 us, three seeds): the CI screen jitter_0.4us has no value (mean output 959.785 MHz at tt, 959.657 at ff-40 over the 0.4 us record: in-band phase wander, item xcheck_tie960)"
         reason "the loops' long form is not run and the VCO's bias flicker sets the locked jitter (issues 19 and 20)"}
        {row area dut loop_a corners {layout}
         measured "0.03038 mm2 (drawn VCO + detector + filter bounding box)"
         reason "the MSSF's 8 pF C1 (14778 um2) beside the 8079 um2 VCO (issue 20 item 2, reports/layout.md)"}
        {row area dut loop_c corners {layout}
         measured "0.03779 mm2 (drawn VCO + detector + filter bounding box)"
         reason "the 8.16 pF C1 (13230 um2) and the charge pump (6876 um2) beside the VCO (reports/sizing.md, reports/layout.md)"}

        {item loops_long
         measured "not run for this design (the 2 us, three-seed records and the 45-corner bandwidths)"
         reason "transistor-level loops at 45 corners cost ~2000 CPU-minutes: needs a per-corner behavioural VCO checked at the extremes (issue 20, ../shared/notes/flow-notes.md)"}
        {item fault_mssf_sw_x10
         measured "not shown: the design's spur row passes at no CI corner"
         reason "loop A locks at no CI corner, so no row is there for the fault to fail (issue 20 item 5)"}
        {item fault_mssf_c2cut
         measured "not shown: the design's jitter passes at no CI corner"
         reason "loop A has no jitter value at any CI corner (issue 20 item 5)"}
        {item spe_loop_a
         measured "not shown: loop A has no locked record at any CI corner"
         reason "follows loop A's lock row; 41 vs 27 deg against eq. 3.4 open (issue 20 item 6, reports/phase_error.md)"}
        {item xcheck_fom
         measured "FoM -154.3 dB from sigma(1 ns) against -160.5 dB from L(f) in its -20 dB/dec window (90..362 MHz): 6.1 dB apart, tolerance 1.5 dB"
         reason "sigma(1 ns) carries the bias node nb's correlated FM (73 % of sigma^2; L falls -39 dB/dec at 5..20 MHz), so the white-FM formula does not hold (tests/test_8e_xcheck_vco.tcl)"}
        {item xcheck_tie960
         measured "loop C at tt, 0.4 us CI record: 21.40 ps to the least-squares clock against 33.55 ps to an exact 960 MHz clock (36 % apart, tolerance 10 %); mean output 959.785 MHz (-224 ppm)"
         reason "the least-squares clock takes the locked loop's in-band phase wander over a 0.4 us record for a frequency error (-224 ppm with the record 1.6 us after the step, -304 ppm at 2.0 us: not settling) and removes it from the jitter (tests/test_8d_xcheck_loops.tcl)"}
        {item pex_corners
         measured "one nominal extraction (Magic style ngspice()) re-simulated at every CI corner"
         reason "the tech's hrhc/lrlc extraction styles are not yet paired with the slow/fast PVT corners (tcl/signoff.tcl, reports/layout.md)"}
        {item pex_loops
         measured "not built: the loop tops are extracted for LVS only"
         reason "the loops are not re-simulated from their RC-extracted tops (reports/layout.md)"}
        {item handover_symbol
         reason "no winner yet: no rival meets every row (reports/ranking.md)"}
        {item handover_lef
         reason "no winner yet: no rival meets every row (reports/ranking.md)"}
        {item handover_veriloga
         reason "no winner yet: no rival meets every row (reports/ranking.md)"}
        {item datasheet
         reason "no winner yet: no rival meets every row (reports/ranking.md)"}
        {item ptmon
         reason "release 4 not started (brief: a process/temperature monitor picking the VCO band)"}
        {item ptmon_band
         reason "release 4 not started (brief: a process/temperature monitor picking the VCO band)"}
        {item sg13_schematic
         reason "the SG13G2 port follows release 4 (brief)"}
        {item sg13_layout
         reason "the SG13G2 port follows release 4 (brief)"}
        {item gyrator_trap
         reason "the gyrator harmonic-trap option follows the SG13G2 port (brief)"}
    }
}
