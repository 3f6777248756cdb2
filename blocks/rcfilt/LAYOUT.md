# rcfilt layout (SKY130, Magic Tcl)

Flow (Magic Tcl, sky130A; everything generated goes to `build/layout/rcfilt/`, never committed):

    tclsh tcl/signoff.tcl rcfilt draw|drc|area      # draw (blocks/rcfilt/layout.tcl), drc(full), bbox area
    echo 'source tcl/signoff.tcl; source tcl/layout_blocks.tcl; puts [lb::lvs rcfilt]' | tclsh
    tclsh tests/run.tcl tests/test_7_blocks_layout.tcl

`blocks/rcfilt/layout.tcl` only calls `lb::draw rcfilt` (`tcl/layout_blocks.tcl`): every device
and size is read from `blocks/rcfilt/rcfilt.spice`, so a re-sizing is a re-run (the test suite redraws
cp and rcfilt from netlists with other sizes and matches them). `lb::lvs` is `signoff::lvs` with
the schematic's `res_high_po_0p69` written as the generic `res_high_po w=0.69`, as
`signoff::extract` writes the layout's (same kit model); without it netgen sees two device classes.

## Floorplan (shared by the loop blocks, from the VCO's: tcl/layoutlib.tcl)
- Devices from the kit generators only (`magic::gencell sky130::sky130_fd_pr__{n,p}fet_01v8`,
  `res_high_po_0p69`, `cap_mim_m3_1`), all in one orientation; a MOS wider than 2.5 um is drawn
  as equal parallel units (netgen adds parallel widths). Bottom to top: resistor row (if any), the
  nfet row inside its own closed p-tap ring (vss), the pfet row inside an n-well with a closed
  n-tap ring (vdd), an outer closed p-tap ring around all; gates leave upward, drains/sources
  downward on metal1 to metal2 channel tracks, metal3 columns for nets in several channels and for
  every pin (the label sits on the column's top, above the outer ring). vss and vdd reach their
  rings through metal tracks, not only through substrate/well.

## Block
- R1 as four res_high_po_0p69 segments (l = 27.8 um, was 52.0 um) in one row with a dummy segment of
  the same length at each end (XRDa, XRDb, all terminals vss; listed in the netlist because netgen
  counts them), inside the outer p-tap ring (no transistors, so no nfet/pfet rings): 13.6 x 39.6 um
  with the ring; the MIM array to the right, bottom-aligned (for the 10-unit array, 12608 um2 was
  measured with the array above the resistors against 6904 um2 beside them).
- MIM array: unit cap_mim_m3_1 11.1 x 11.1 um (0.2549 pF), 7 x 9 = 5 x 7 core + dummy ring
  (`mim::coredims` for 33 units: 63 with the ring, the fewest; 3 x 11 and 4 x 9 cores would
  take 65 and 66), 116.6 x 96.6 um.
  C1 (nz) 32 units = 8.155 pF (was 10 units, 3 x 4 core, 2.549 pF), C2 (vout) 1 unit = 0.255 pF,
  30 dummies (28 ring + 2 core; was 19 = 18 + 1). Pattern (top row first):

      D D  D  D  D    D  D  D  D
      D D  nz nz nz   nz nz nz D
      D nz nz nz nz   nz nz nz D
      D nz nz nz vout nz nz nz D
      D nz nz nz nz   nz nz nz D
      D nz nz nz nz   nz nz D  D
      D D  D  D  D    D  D  D  D

  C2 takes the exact centre (odd x odd core); C1's 32 units are 16 mirror pairs about it, the two
  spare core positions (a mirror pair, opposite corners) are dummies: C1 and C2 centroids both at
  the array centre (0.000 um, pitch 12.96 um; with the 3 x 4 core C2 sat half a pitch off, 6.48 um).
  Row gaps 2.0 um, but 5.24 um on both sides of the centre row (two lines, nz and vout, above it;
  made symmetric below).

## MIM arrays (tcl/mimarray.tcl)
- One unit from the kit generator placed as identical instances; x pitch = the unit's metal3
  width (bottom plates abut), one metal3 plate under the whole array is the single bottom-plate
  bus (vss), tied to the outer ring's bottom-right corner.
- Assignment (`mim::pattern`): positions taken in mirror pairs about the array centre, nearest
  first, smallest capacitor first; the outer ring and any spare core position are dummies.
- Top plates: Magic does not stack via4 on the MIM contact ("MiM cap contacts are not
  stackable", kit tech file), so every active unit has a metal4 tab from its top plate into the
  gap above it and one via4 onto its capacitor's metal5 line; the lines run the whole array width
  and end on one metal4 bus per net left of the array; the net reaches the bus on a metal2 track
  stub from the transistor channel. Row gaps are as tall as their lines need (2.0 um for one
  line, 5.24 um for two) and symmetric about the centre.
- Dummies: the top plate is tied to the unit's own bottom-plate contact strip by a metal4 bridge
  (vss, not floating). They are devices for LVS, so the netlist lists them (`cap vss vss`).
- Rule (`mim::check`, KLayout on the GDS, nets traced metal2..metal5 to their labels): M1 units
  per capacitor = the schematic's, M2 centroids within one unit pitch, M3 every edge unit a
  dummy, M4 every dummy tied, M5 one unit size. Tests: passes here; fails on a unit swap
  (M2 only, the variant still DRC/LVS clean) and on an edge dummy tied into C1 (M3 + M1); a capm
  bar 0.50 um from a unit fails DRC on capm.2a only.

## Measured (this commit: C1 32 units, R1 4 x 27.8 um)
Area (signoff::area, bounding box): 136.98 x 96.58 um = 13229.5 um2 (was 98.10 x 70.38 um = 6904.3 um2
with C1 10 units, R1 4 x 52.0 um). drc(full): 0 errors.
LVS (lb::lvs): Circuits match uniquely, no property errors. MIM rule (`mim::check`): 63 units, grid
7 x 9, counts nz 32 / vout 1 / dummy 30 layout = schematic, CENTROID-SPREAD 0.000 um, PASS; the edge
dummy tied into C1 fails M3 + M1 (nz 33 in the layout, 32 in the schematic; dummies 29 vs 30); the
capm cut fails on capm.2a only. The test's re-sizing re-run (R1 l x0.8, unit w = l x0.9): 11278.0 um2
(was 5928.1), DRC 0, LVS matches. In loop_c: blocks/loop_c/LAYOUT.md.
