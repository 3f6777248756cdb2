# cp layout (SKY130, Magic Tcl)

Flow (Magic Tcl, sky130A; everything generated goes to `build/layout/cp/`, never committed):

    tclsh tcl/signoff.tcl cp draw|drc|area      # draw (blocks/cp/layout.tcl), drc(full), bbox area
    echo 'source tcl/signoff.tcl; source tcl/layout_blocks.tcl; puts [lb::lvs cp]' | tclsh
    tclsh tests/run.tcl tests/test_7_blocks_layout.tcl

`blocks/cp/layout.tcl` only calls `lb::draw cp array 0 mim inside wmaxf 7.5 match {...}` (`tcl/layout_blocks.tcl`): every device
and size is read from `blocks/cp/cp.spice`, so a re-sizing is a re-run (the test suite redraws
cp and rcfilt from netlists with other sizes and matches them). `lb::lvs` is `signoff::lvs` with
the schematic's `res_high_po_0p69` written as the generic `res_high_po w=0.69`, as
`signoff::extract` writes the layout's (same kit model); without it netgen sees two device classes.

## Floorplan (shared by the loop blocks, from the VCO's: tcl/layoutlib.tcl)
- Devices from the kit generators only (`magic::gencell sky130::sky130_fd_pr__{n,p}fet_01v8`,
  `res_high_po_0p69`, `cap_mim_m3_1`), all in one orientation; a MOS wider than 7.5 um is drawn
  as equal parallel units (netgen adds parallel widths). Bottom to top: resistor row (if any), the
  nfet row inside its own closed p-tap ring (vss), the pfet row inside an n-well with a closed
  n-tap ring (vdd), an outer closed p-tap ring around all; gates leave upward, drains/sources
  downward on metal1 to metal2 channel tracks, metal3 columns for nets in several channels and for
  every pin (the label sits on the column's top, above the outer ring). vss and vdd reach their
  rings through metal tracks, not only through substrate/well.

## Block
- Matched groups, each drawn interleaved (units A B C C B A ..., a common centroid for every
  member when the unit count is even) with a contacted dummy poly stripe at both ends tied to
  the row's rail (no diffusion, so no extra device for LVS): the nfet mirror N1/N2/DN (gate nbg,
  2 units of 4 um each: A B C C B A) and its cascodes N1C/N2C/DNC; the pfet mirror P1/UP (4 units
  of 7.5 um: A B B A A B B A) and its cascodes P1C/UPC; the steering pairs SUO/SUD and SDO/SDD;
  the OTA pairs A1/A2, B1/B2 and mirror loads A3/A4, B3/B4.
- Units of 7.5 um (option `wmaxf 7.5`): measured bbox 16476 um2 at 2.5 um units, 10054 at 5,
  8347 at 7.5, 7086 at 10; 7.5 keeps an even unit count (common centroid) for the 8 um and 30 um
  mirror devices, 10 does not.
- Resistors Rb, Rc, Rcp in one row with a dummy res_high_po of the neighbour's length at each end
  (XRDa l = 39.7, XRDb l = 11.9, all terminals vss). Netgen does not drop a device whose pins are
  all on one net, so the dummies are listed in `cp.spice` (pins and values unchanged).
- The vdum reservoir (XCD, 10 x 10 um) is one lone MIM unit (option `array 0`: a reservoir, not a
  matched filter capacitor, so no dummy ring), placed in the resistor band against the outer
  ring's right side (option `mim inside`): its metal4 bus rises to the vdum track over the rings
  (metal4 is free there), its plate drops to the ring's bottom side. Measured bbox: 8291 um2 with
  the unit right of the rings, 6876 um2 inside.
- Not done: the resistor row is 40 um tall (Rb) and still leaves most of its band empty.

## Measured (this commit)
Area (signoff::area, bounding box): 72.72 x 94.56 um = 6876.4 um2. drc(full): 0 errors. LVS (lb::lvs): Circuits match uniquely, no property errors.
Guard-ring rule (blocks/vco_csr3/guardring_check.py): PASS.
