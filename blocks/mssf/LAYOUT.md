# mssf layout (SKY130, Magic Tcl)

Flow (Magic Tcl, sky130A; everything generated goes to `build/layout/mssf/`, never committed):

    tclsh tcl/signoff.tcl mssf draw|drc|area      # draw (blocks/mssf/layout.tcl), drc(full), bbox area
    echo 'source tcl/signoff.tcl; source tcl/layout_blocks.tcl; puts [lb::lvs mssf]' | tclsh
    tclsh tests/run.tcl tests/test_7_blocks_layout.tcl

`blocks/mssf/layout.tcl` only calls `lb::draw mssf` (`tcl/layout_blocks.tcl`): every device
and size is read from `blocks/mssf/mssf.spice`, so a re-sizing is a re-run (the test suite redraws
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
- Switches S1 (TG 1.68/3.36 um; 2.02/4.04 before the second VCO) and S2 (TG 0.71/1.41 um) in the transistor rings (left), the MIM
  array to their right, bottom-aligned: cheaper than above (19219 um2 measured with the array on
  top of the rings, 15808 with it beside them at uniform row gaps, 14778 now).
- MIM array: unit cap_mim_m3_1 15.62 x 15.62 um (0.4998 pF), 5 x 8 units = 3 x 6 core + dummy
  ring. C1 (va) 16 units, C2 (vout) 1 unit, 23 dummies (22 ring + 1 core). Pattern (bottom row
  first, D = dummy):

      D D  D  D D    D  D  D
      D va va va va  va va D
      D va va D  vout va va D
      D va va va va  va va D
      D D  D  D D    D  D  D

  C1 is point-symmetric about the array centre (centroid offset 0.000 um); C2 is one unit, so it
  sits in one of the two centre positions and the other is a dummy: C2's centroid is half a pitch
  (8.74 um, pitch 17.48 um) from the centre. Measured by the rule (`tclsh tcl/mimarray.tcl mssf`).
- C2 stays one instance (XC2) so that the planted C2 fault of tests/test_4_loops.tcl still sets
  the whole C2. Unit 0.5 pF = C2 sets the unit size.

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

## Measured (this commit)
Area (signoff::area, bounding box): 158.94 x 92.98 um = 14778.2 um2. drc(full): 0 errors. LVS (lb::lvs): Circuits match uniquely, no property errors.
Guard-ring rule (blocks/vco_csr3/guardring_check.py): PASS.
