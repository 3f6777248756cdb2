# loop_a laid out whole (SKY130, Magic Tcl)

Rival A: vco_csr3 + div48 + xor_pd + nonoverlap + mssf (`loop_a.spice`), as one top cell.

    tclsh tcl/signoff.tcl loop_a draw       # blocks/loop_a/layout.tcl -> build/layout/loop_a/loop_a.{mag,gds}
    tclsh tcl/signoff.tcl loop_a drc        # drc(full) at the top (own Magic session)
    echo 'source tcl/signoff.tcl; source tcl/layout_blocks.tcl; puts [lb::looplvs loop_a]; puts [lb::looparea loop_a]' | tclsh
    tclsh tests/run.tcl tests/test_8_loops_layout.tcl

(`tclsh tcl/signoff.tcl loop_a lvs` compares against `loop_a.spice` alone and cannot match: the
loop's schematic needs its blocks' subcircuits and the res_high_po_0p69 mapping; `lb::looplvs` does both.)

## How it is built (tcl/looplayout.tcl, `lp::typeI`)
- **No block is copied.** Each block is drawn by its own script (`signoff::draw`: vco_csr3 and
  div48 by their layout.tcl, the others by `lb::draw`) into `build/layout/loop_a/sub/`, together
  with a copy of the netlist the script read; the loop places each as an instance of its generated
  .mag. Where a block's pins are is read from its port labels, so the top routing follows the block.
  A new VCO (or any re-sized block) is a re-run: `signoff::draw loop_a`. The LVS schematic is
  `loop_a.spice` plus those netlist copies (`lb::loopsch`).
- **The VCO's pins sit inside it** (labels on its channel tracks, metal4 cap straps across it), so
  they are left by a maze route (`lp::escape`/`lp::maze2`: 0.35 um grid, metal4 0.4 um wire and
  0.3 um clear, metal5 1.6/1.6, via4 between) clear of every metal4/metal5-level shape of the VCO
  and of the routes drawn before; a label under another net's metal3 column lands along its own
  metal2 where a via2 fits (`lp::landing`). Order: vcont (lifted to metal5 at its pin so that it
  crosses the band-code fan-out), vdd (onto the metal5 strap), out (to div48's clk, metal4 only),
  b3..b0 (down to the bottom edge, metal4 only).

## Floorplan and why
- VCO at the left, turned (N or mirrored) so that its vcont pin is on the side of the filter.
- mssf right of it behind a 3 um column. mssf's pins sit at its lower-left corner (its transistor
  corner), next to that column: Vcont leaves its column 0.8 um up on metal3, goes left into the
  column and meets the VCO's vcont escape on metal4. Vcont never shares the column with a clock.
- The sampling clocks p1 p1b p2 p2b and the detector output come DOWN mssf's empty left column
  (above its transistor corner, beside the MIM array) on metal4 from a channel of metal3 tracks,
  one track per net, ordered like mssf's pins; xor_pd and nonoverlap sit upside down above that
  channel (pins facing it). The channel and the detector row go where the top is lower: above
  the filter, or, when the VCO is lower than the filter and wide enough to take the detector row
  beside div48, in the notch above the VCO (the present VCO: 122.8 um against 137.5 um of cell
  height). The only place a clock comes near Vcont is mssf's own pin row (vout's column 1.15 um
  from p1's, the block's pin order).
- div48 upside down in the notch above the VCO (its vdd rail down, its vss rail up to the ring):
  the VCO's out reaches its clk on metal4; fb leaves at its right end, drops to the channel (xor b,
  nonoverlap clk) and rises to the fb pin. It lies inside the bounding box of the other blocks.
- vdd: a metal5 strap along the channel (VCO, div48, xor_pd, nonoverlap, mssf's n-ring through a
  metal2 stub under its outer ring); vss: an outer p-tap ring (contacted, metal1) 1.6 um outside
  all, every block's outer ring strapped to it on metal1.
- Pins (ports): ref, fb, vcont, vdd, vss, out (on div48's clk), b3..b0 (bottom edge).

## Measured (this machine; vco_csr3 second design as committed in ce67cc4, drawn 232.6 x 76.3 um;
the areas follow the VCO: a new VCO is a re-run)

| figure | value |
|---|---|
| top cell bounding box (all, with ring and pins) | 403.0 x 122.8 um = 49486 um2 |
| blocks' bounding box (all five placed blocks) | 394.6 x 117.6 um = 46403 um2 |
| without div48 (VCO + detector + phases + filter) | 394.6 x 117.6 um = 46403 um2 (div48 at the left edge, in the notch above the VCO) |
| with the detector row above the filter instead | top cell 403.0 x 137.5 um = 55394 um2, without div48 52187 um2 |
| DRC, drc(full) at the top | 0 errors |
| LVS at the top (netgen, vs loop_a.spice + blocks) | "Circuits match uniquely.", no property errors, no black box but kit primitives |
| guard rings (the VCO's rule on the loop GDS) | one p ring around all; uncovered gates = div48's own 53 nfet + 50 pfet (div48 has tap rails, no rings) |
| Vcont drawn length (VCO pin to mssf pin) | 35.6 um |
| nearest clock drop to the Vcont riser | 9.9 um |
| fault: Vcont opened (1 um cut in the riser) | LVS fails: layout net XVCO.vcont alone ("no matching net"), one net more; DRC 0 |
| fault: p1 shorted to Vcont (metal3 bar + via3) | LVS fails: schematic p1 has no match, one net fewer; DRC 0 |
| cost (test_8, all three loops, 18 tests) | 143 s CPU (user), 159 s wall; per loop: draw 25-27 s (blocks and the maze over the VCO), DRC 3-3.5 s, LVS 1 s, guard rings 9 s, each fault 6-7 s |

For scale: the first version of this script (hand-routed over the first VCO, 54.1 x 107.5 um,
before its redesign) measured 219.8 x 137.5 um = 30225 um2 for the whole top cell, DRC 0, LVS
unique; that VCO's netlist is no longer in the tree, so the present script was not re-measured with it.

## Not done / limits
- The floorplan keeps one topology (VCO | column | filter, the detector row above the filter or
  above the VCO); a topology with the filter above a wide VCO is not written.
- Robustness probe (not the project's VCO): a VCO netlist made by command with the ring and
  MOS-cap multipliers cut to a quarter (build/loopvar/) drew loop_a and loop_b LVS-unique and
  with no DRC error beyond that VCO's own 48 (met2.2, in vco_csr3 alone as well).
- div48 has no guard rings (its own design): the loop's rule check accepts exactly its gates.
- Post-layout simulation of the loop (item 4) is not part of this.
