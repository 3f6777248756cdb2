# The brief's items (cells, views, benches, faults, ports) with the test that proves each built.
# Spec rows say how well; these say what exists. An item whose proof test has not passed in this
# run must be a row of spec/unmet.tcl (kind "item"); a listed item whose proof passes must leave
# the list (tcl/speccheck.tcl strict, tests/test_9_check.tcl). The harness (tests/harness.tcl)
# records every test's outcome in build/tests/outcomes.tsv; a proof test that fails while its item
# is listed is reported "listed", neither passed nor failed.
# Fields: id, release (the release whose landing needs it), kind, what, proof (exact test name).
namespace eval items {
    variable rows {
        {id calc release 1 kind view what "loop calculator and sizing report (calc/)"
         proof calc_sizing_report_is_generated}
        {id vco_bench release 2 kind bench what "vco_csr3 schematic tuning bench at the CI corners"
         proof "vco: tuning coverage row passes at every CI corner"}
        {id vco_long release 2 kind bench what "vco_csr3 long form: 45 PVT corners and the 30-run Monte Carlo, committed with the netlist checksums"
         proof "long form: vco_csr3's 45-corner tuning and 30-run Monte Carlo are committed and match the netlists"}
        {id div48_bench release 2 kind bench what "div48 divides by 48 over the VCO's range"
         proof "div48: divides by exactly 48 at the top (ff, -40 C, 1.89 V) and bottom (ss, 125 C, 1.71 V) of the VCO range"}
        {id loops_bench release 2 kind bench what "loops A, B, C closed at transistor level (lock, spur, power, jitter screen, bandwidth)"
         proof "loops: one transient per loop and CI corner: lock, spur, power and jitter recorded for loop_a, loop_b, loop_c, bandwidth at typical"}
        {id loops_long release 2 kind bench what "loops long form: 2 us locked record with three seeds at the CI corners and bandwidth at every sign-off corner, committed with checksums"
         proof "long form: the loops' 2 us jitter records and sign-off bandwidths are committed and match the netlists"}
        {id jitter_bench release 2 kind bench what "trnoise sized from .noise, calibrated, free-running VCO"
         proof "jitter: calibration - trnoise on a noiseless stand-in matches .noise of the real stage within 2 dB per decade, 1 MHz..2 GHz"}
        {id fault_vco_pfet release 2 kind fault what "VCO ring pfet at half width caught by the tuning row"
         proof "vco: planted fault (stage XS2's pfet XMPR at half width) fails the tuning row at ss/-40/1.71"}
        {id fault_mssf_sw_x10 release 2 kind fault what "MSSF switches x10 caught by loop A's spur row"
         proof "planted fault (a): MSSF switches widened tenfold fail loop_a's spur row where it is tightest; the unfaulted loop passes it"}
        {id fault_mssf_c2cut release 2 kind fault what "MSSF C2 cut to 0.1 pF caught by loop A's jitter row"
         proof "planted fault (b): MSSF C2 cut to 0.1 pF fails loop_a's jitter row where it is tightest; the unfaulted loop passes it"}
        {id spe_loop_a release 2 kind bench what "loop A's static phase error against eq. 3.4 at the CI corners"
         proof "loops: loop_a's static phase error at every CI corner lies between eq. 3.4 (sized tau1) and 180 Vcont/VDD"}
        {id xcheck_fom release 2 kind check what "the free-running VCO's FoM from sigma(1 ns) cross-checked against L(f) in its white-FM region"
         proof "xcheck: free-running VCO FoM, sigma(1 ns) against L(f) in its -20 dB/dec region"}
        {id xcheck_tie960 release 2 kind check what "the locked loop's TIE (least-squares clock) cross-checked against TIE to an exact 960 MHz clock over the same record"
         proof "xcheck loops: jitter - TIE (least-squares clock) against TIE to an exact 960 MHz clock on the locked record (loop_c, tt)"}
        {id layout_vco release 3 kind cell what "vco_csr3 layout, DRC and LVS clean"
         proof "vco_csr3 layout: LVS against blocks/vco_csr3/vco_csr3.spice matches uniquely with no property errors"}
        {id layout_loops release 3 kind cell what "the three loops laid out whole, DRC and LVS clean at the top"
         proof "loop_c layout: LVS at the top against loop_c.spice with its blocks matches uniquely, no property errors, no black box but kit primitives"}
        {id pex_vco release 3 kind view what "vco_csr3 RC-extracted and re-simulated at the CI corners, slower than the schematic"
         proof "vco_csr3 extracted (RC): tuning coverage re-simulated at every CI corner and recorded as post-layout rows (vco_pex)"}
        {id pex_corners release 3 kind view what "RC extraction at the kit's process corners, each PVT corner re-simulated with its paired extraction (today one nominal extraction serves every corner)"
         proof "pex: every PVT corner re-simulated with its paired extraction corner"}
        {id pex_loops release 3 kind view what "the three loops re-simulated from their RC-extracted tops (lock, spur, jitter, power, bandwidth)"
         proof "loops extracted (RC): every row re-simulated from the extracted loop tops at the CI corners"}
        {id ranking release 3 kind view what "area ranking of the three rivals from drawn layouts"
         proof "reports/spec-check.md and reports/ranking.md are what `make report` writes from this run's results"}
        {id handover_symbol release 3 kind view what "winner's xschem symbol, pins matching its netlist"
         proof "hand-over: the winner's xschem symbol pins match its netlist and layout"}
        {id handover_lef release 3 kind view what "winner's LEF (size, pins, obstructions) matching its GDS"
         proof "hand-over: the winner's LEF matches its GDS bounding box and pins"}
        {id handover_veriloga release 3 kind view what "winner's Verilog-A model (openvaf), checked against transistor level"
         proof "hand-over: the winner's Verilog-A model matches transistor-level lock, KVCO and power"}
        {id datasheet release 3 kind view what "winner's datasheet, every figure from a measured result"
         proof "hand-over: every figure of the winner's datasheet equals a measured result"}
        {id ptmon release 4 kind cell what "process/temperature monitor cell: schematic, layout, DRC, LVS"
         proof "ptmon: layout DRC and LVS clean, monitor output over the 45 PVT corners"}
        {id ptmon_band release 4 kind bench what "the monitor picks the VCO band that holds 960 MHz at every PVT corner"
         proof "ptmon: the band it picks holds 960 MHz at every PVT corner and in the Monte Carlo"}
        {id sg13_schematic release 5 kind port what "SG13G2 port at 1.2 V: VCO, divider and the winner loop at transistor level (sg13_lv_nmos/pmos, cap_cmim, rppd)"
         proof "sg13g2: the winner loop locks at 960 MHz at the CI corners at 1.2 V"}
        {id sg13_layout release 5 kind port what "SG13G2 port laid out: KLayout DRC and LVS clean (the kit's decks)"
         proof "sg13g2: the winner loop's layout passes the kit's KLayout DRC and LVS"}
        {id gyrator_trap release 6 kind cell what "gyrator harmonic-trap option on the LO output"
         proof "gyrator trap: notch at the chosen harmonic over the CI corners, DRC and LVS clean"}
    }
}
proc items::ids {} { variable rows; lmap r $rows {dict get $r id} }
proc items::row {id} {
    variable rows
    foreach r $rows { if {[dict get $r id] eq $id} { return $r } }
    error "items: no item '$id'"
}
# the item whose proof is this test name ("" if none)
proc items::of_proof {name} {
    variable rows
    foreach r $rows { if {[dict get $r proof] eq $name} { return [dict get $r id] } }
    return ""
}
