# loop_c laid out whole (SKY130, Magic Tcl)

Rival C: vco_csr3 + div48 + pfd + cp + rcfilt (`loop_c.spice`), as one top cell
(`lp::typeII` in tcl/looplayout.tcl).

    tclsh tcl/signoff.tcl loop_c draw|drc
    echo 'source tcl/signoff.tcl; source tcl/layout_blocks.tcl; puts [lb::looplvs loop_c]; puts [lb::looparea loop_c]' | tclsh
    tclsh tests/run.tcl tests/test_8_loops_layout.tcl

Blocks, pins, supplies, guard ring and the VCO's pin escapes are built as in loop_a (see
blocks/loop_a/LAYOUT.md): every block drawn by its own script and placed as an instance of its
generated .mag, never copied; a new VCO is a re-run.

## Floorplan and why
- One row: VCO (turned so that its vcont pin faces right) | 3 um column | charge pump
  (mirrored: its out and vdd are the right-most of its top pins, the switch drives dn dnb up upb
  to their left) | 3 um column | RC filter (its vout at its top-left, next to the pump). The PFD
  sits on top of the filter (pins up), so that its up/dn tracks run just above it to the pump's pins.
- Vcont: the pump's out rises 1.4 um above the pump to a metal3 run that ends in both columns; the
  left column drops on metal4 to the VCO's vcont escape, the right one to the filter's vout. All
  three terminals of Vcont meet within the pump's width.
- up, upb, dn, dnb: one metal3 track each just above the PFD, metal4 drops onto the pump's pins.
  They cross the Vcont run (metal4 over metal3, 0.4 x 0.4 um each, no via): 4 crossings, the
  price of the pump's pin row (drives and out on one edge).
- div48 upside down above the VCO; fb leaves its right end on a metal4 riser to a metal3 run
  above the PFD tracks and the metal5 vdd strap, which takes it to the PFD's fb pin; the riser goes
  on to the top pin. With a VCO lower than the PFD's top plus its tracks (the first vco_csr3) the
  divider sits beside the PFD level and the riser goes up from its out; with a taller VCO (the
  second vco_csr3, 137.7 um) the divider is above the run and the riser comes down from its out to
  the run. The riser is drawn over the whole span of out, run and top pin, whichever way they lie
  (before, it was drawn from out upwards only: with the second VCO the run's via3 was left as a
  0.4 x 0.4 um metal4 island, 3 met4.4a edges, and the PFD's fb open, so LVS failed with one net
  more and netgen, unable to match, reported the band pins b3 b2 b0 swapped).
- The vdd metal5 strap (above the PFD's tracks, at least 4.4 um over the PFD's top) is set on the
  VCO escape maze's grid (0.35 um): the VCO's vdd escape ends on the strap within 0.1 um of its
  level, so an off-grid level has no landing. The 32-unit rcfilt (96.6 um tall) put the PFD's top
  at 129.86 um and the strap at 134.26 um, between the grid lines 134.05 and 134.40: the draw
  failed ("lp::maze2: no path ... to rect5"); the strap is now at 134.40 um and fb's run 1.6 um
  above it. The 10-unit filter's strap (108.06 um) happened to lie 0.09 um from a grid line.

## Measured, second vco_csr3 (drawn 58.7 x 137.7 um) and rcfilt re-sized (C1 32 units, R1 4 x 27.8 um: 136.98 x 96.58 um; `NOPLAN=1 tclsh tests/run.tcl tests/test_8_loops_layout.tcl`)

| figure | value |
|---|---|
| top cell bounding box (all, with ring and pins) | 282.8 x 155.4 um = 43930 um2 (10-unit rcfilt: 243.9 x 155.4 um = 37889 um2) |
| blocks' bounding box (all five placed blocks) | 274.4 x 150.2 um = 41198 um2 (10-unit rcfilt: 235.5 x 150.2 um = 35360 um2) |
| without div48 (VCO + PFD + pump + filter) | 274.4 x 137.7 um = 37788 um2 (10-unit rcfilt: 235.5 x 137.7 um = 32433 um2); the VCO sets the height, div48 above it; the filter's 38.9 um more width is all the growth |
| DRC, drc(full) at the top | 0 errors |
| LVS at the top | "Circuits match uniquely.", no property errors, no black box but kit primitives |
| guard rings | one p ring around all; uncovered gates = div48's own 53 nfet + 50 pfet |
| Vcont drawn length (all branches) | 195.0 um (10-unit rcfilt: 170.8 um; the shorter resistor row puts the filter's vout 24.2 um lower, its pin top at 39.8 um in the filter against 64.0 um, so the drop from the Vcont run is that much longer) |
| fault: Vcont opened | LVS fails: layout net XVCO.vcont alone, one net more; DRC 0 |
| fault: up shorted to Vcont | LVS fails: schematic up has no match, one net fewer; DRC 0 |

## Measured earlier (first vco_csr3 as committed in ce67cc4, drawn 232.6 x 76.3 um; the areas
follow the VCO: a new VCO is a re-run)

| figure | value |
|---|---|
| top cell bounding box (all, with ring and pins) | 417.9 x 114.9 um = 47995 um2 |
| blocks' bounding box (all five placed blocks) | 409.5 x 103.7 um = 42445 um2 |
| without div48 (VCO + PFD + pump + filter) | 409.5 x 103.7 um = 42445 um2 (div48 within the others' height) |
| before div48 was moved beside the PFD level | top cell 417.9 x 126.3 um = 52772 um2, without div48 42445 um2 |
| DRC, drc(full) at the top | 0 errors |
| LVS at the top | "Circuits match uniquely.", no property errors, no black box but kit primitives |
| guard rings | one p ring around all; uncovered gates = div48's own 53 nfet + 50 pfet |
| Vcont drawn length (all branches: VCO, pump out, filter) | 201.6 um (the pump is 94.6 um tall with its out on its top edge; the VCO's vcont is 29.8 um up, the filter's vout 65 um) |
| fault: Vcont opened (1 um cut in the VCO's riser) | LVS fails: layout net XVCO.vcont alone, one net more; DRC 0 |
| fault: up (the pump's switch drive) shorted to Vcont (one via3 at their crossing) | LVS fails: schematic up has no match, one net fewer; DRC 0 |

## Not done / limits
- Vcont is long here (second VCO, 32-unit rcfilt: 195.0 um against 46.8 um in loop_a; first VCO: 201.6 against 35.6 um): the pump's and the filter's pins are on
  their top edges. Turning the pump upside down (pins at the bottom, Vcont along the bottom
  edge) would shorten it but brings the PFD drives down the pump's side; not drawn.
- The Vcont run is crossed by the four switch drives (above).
- As loop_a: one floorplan topology; div48 without rings; no post-layout loop run here.
- Robustness probe (not the project's VCO): a VCO netlist made by command with the ring and
  MOS-cap multipliers cut to a quarter (build/loopvar/) drew loop_c LVS-unique with no DRC error
  beyond that VCO's own 48 (met2.2, in vco_csr3 alone as well).
