# loop_b laid out whole (SKY130, Magic Tcl)

Rival B: vco_csr3 + div48 + xor_pd + nonoverlap + ssf (`loop_b.spice`), as one top cell. Same
script and floorplan as loop_a (`lp::typeI` in tcl/looplayout.tcl; reasons in
blocks/loop_a/LAYOUT.md), with the single sampling switch ssf as the filter.

    tclsh tcl/signoff.tcl loop_b draw|drc
    echo 'source tcl/signoff.tcl; source tcl/layout_blocks.tcl; puts [lb::looplvs loop_b]; puts [lb::looparea loop_b]' | tclsh
    tclsh tests/run.tcl tests/test_8_loops_layout.tcl

## Floorplan (differences from loop_a)
- ssf's pin row, left to right: vout, vin, p, p_b. Vcont (vout) is the leftmost pin, next to the
  column towards the VCO: it leaves without passing any other pin's column.
- Only p2 and p2b of nonoverlap drive the switch (p, p_b); p1 and p1b stay unconnected at the
  top, as in loop_b.spice (no dummy device was needed for LVS).
- ssf is lower than mssf (76.4 against 93.0 um), so the channel and the detector row sit lower.

## Measured (vco_csr3 second design as committed in ce67cc4, drawn 232.6 x 76.3 um; the areas
follow the VCO: a new VCO is a re-run)

| figure | value |
|---|---|
| top cell bounding box (all, with ring and pins) | 332.2 x 118.9 um = 39486 um2 |
| blocks' bounding box (all five placed blocks) | 323.8 x 113.7 um = 36804 um2 |
| without div48 (VCO + detector + phases + filter) | 323.8 x 113.7 um = 36804 um2 (div48 in the notch above the VCO) |
| DRC, drc(full) at the top | 0 errors |
| LVS at the top | "Circuits match uniquely.", no property errors, no black box but kit primitives |
| guard rings | one p ring around all; uncovered gates = div48's own 53 nfet + 50 pfet |
| Vcont drawn length (VCO pin to ssf pin) | 35.7 um |
| nearest clock drop to the Vcont riser | 7.2 um; in ssf's pin row p is 2.7 um from vout |
| fault: Vcont opened | LVS fails: layout net XVCO.vcont alone, one net more; DRC 0 |
| fault: p2 (the switch clock) shorted to Vcont | LVS fails: schematic p2 has no match, one net fewer; DRC 0 |

For scale: the first version of the script (hand-routed over the first VCO, 54.1 x 107.5 um)
measured 149.0 x 125.2 um = 18647 um2 for the whole top cell, DRC 0, LVS unique.

## Not done / limits
As loop_a (one floorplan topology; div48 without rings; no post-layout loop run here).
- Robustness probe (not the project's VCO): a VCO netlist made by command with the ring and
  MOS-cap multipliers cut to a quarter (build/loopvar/) drew loop_b LVS-unique with no DRC error
  beyond that VCO's own 48 (met2.2, in vco_csr3 alone as well).
