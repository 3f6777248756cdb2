# nonoverlap layout (SKY130, Magic Tcl)

Flow (Magic Tcl, sky130A; everything generated goes to `build/layout/nonoverlap/`, never committed):

    tclsh tcl/signoff.tcl nonoverlap draw|drc|area      # draw (blocks/nonoverlap/layout.tcl), drc(full), bbox area
    echo 'source tcl/signoff.tcl; source tcl/layout_blocks.tcl; puts [lb::lvs nonoverlap]' | tclsh
    tclsh tests/run.tcl tests/test_7_blocks_layout.tcl

`blocks/nonoverlap/layout.tcl` only calls `lb::draw nonoverlap` (`tcl/layout_blocks.tcl`): every device
and size is read from `blocks/nonoverlap/nonoverlap.spice`, so a re-sizing is a re-run (the test suite redraws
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
36 devices (18 nfet, 18 pfet), digital (no matching: the brief): netlist order, the two phase
branches side by side in the same order, so both phases see the same wiring pattern. The slow
L = 0.65 um inverters are ordinary row devices.

## Measured (this commit)
Area (signoff::area, bounding box): 37.42 x 27.68 um = 1035.8 um2. drc(full): 0 errors. LVS (lb::lvs): Circuits match uniquely, no property errors.
Guard-ring rule (blocks/vco_csr3/guardring_check.py): PASS.
