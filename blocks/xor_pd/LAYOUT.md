# xor_pd layout (SKY130, Magic Tcl)

Flow (Magic Tcl, sky130A; everything generated goes to `build/layout/xor_pd/`, never committed):

    tclsh tcl/signoff.tcl xor_pd draw|drc|area      # draw (blocks/xor_pd/layout.tcl), drc(full), bbox area
    echo 'source tcl/signoff.tcl; source tcl/layout_blocks.tcl; puts [lb::lvs xor_pd]' | tclsh
    tclsh tests/run.tcl tests/test_7_blocks_layout.tcl

`blocks/xor_pd/layout.tcl` only calls `lb::draw xor_pd` (`tcl/layout_blocks.tcl`): every device
and size is read from `blocks/xor_pd/xor_pd.spice`, so a re-sizing is a re-run (the test suite redraws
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
22 devices (11 nfet, 11 pfet; the output inverter: XOP 12 um as 5 units, XON 6 um as 3).
Digital: netlist order, no interleaving; the schematic's a/b balance (each core branch split in
two halves with the stack order swapped) is kept by drawing every half as its own device.

## Measured (this commit)
Area (signoff::area, bounding box): 30.35 x 28.48 um = 864.4 um2. drc(full): 0 errors. LVS (lb::lvs): Circuits match uniquely, no property errors.
Guard-ring rule (blocks/vco_csr3/guardring_check.py): PASS.
