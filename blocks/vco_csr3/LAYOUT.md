# vco_csr3 layout, second design (issue 11: drawn for the ring)

Source: `blocks/vco_csr3/layout.tcl` (Magic Tcl) with `tcl/layoutlib.tcl` (`ll::stage`,
`ll::loadslot`, `ll::mosf`, the row/channel router). Kit generators only
(`sky130::sky130_fd_pr__{n,p}fet_01v8`, `res_high_po_0p35`, `cap_mim_m3_1`); every other shape
is drawn by the scripts. Output in `build/layout/vco_csr3/` (never committed).

    tclsh tcl/signoff.tcl vco_csr3            # draw, drc, lvs, pex (RC), area
    tclsh blocks/vco_csr3/guardring_check.tcl # guard-ring rule on build/layout/vco_csr3/vco_csr3.gds
    tclsh tests/run.tcl tests/test_5_layout.tcl
    make layout-report                        # reports/layout.md

**Every size comes from the netlist.** The script reads `.subckt vco_stage` (XMPS, XMPR, XMNR,
XMNS with w/l/nf/m) and the top-level devices of `.subckt vco_csr3` from
`blocks/vco_csr3/vco_csr3.spice` (or `$SIGNOFF_NETLIST_vco_csr3`, which `tcl/signoff.tcl` also
uses for LVS): a re-sizing is a re-run. The drawn finger count follows the total width w*m
(netgen compares the parallel sum); resistors are folded into equal series segments (netgen adds
series lengths; each extra segment adds two contact heads, which the extracted netlist carries).
The script stops with a message if the netlist leaves the shape it draws (stage connectivity,
XS1 n3->n1, XS2 n1->n2, XS3 n2->n3, one pfet and one nfet load per ring node, MIM bottom plate on
vdd or vss, bodies on the rails).

## Floorplan

- **Stage tile** `vco_stage` (`ll::stage`), the same cell three times: from the bottom, p-tap ring
  side, MNS (starver n, gate nb), MNR (inverter n), p-tap ring side, the gap, n-tap ring side, MPR
  (inverter p), MPS (starver p, gate pb), n-tap ring side; n-well over the p half. Every device row
  has a dummy poly stripe at both ends (0.075 um from the diffusion, the devices' length), tied by
  its own poly contact and local interconnect to the nearest tap-ring side. Inverter fingers up to
  4 um; the starvers' fingers (up to 10 um) are chosen so that their rows are about as wide as the
  inverters' rows: narrow tiles make short ring-node runs. Gate contacts on one end only where the
  finger pitch allows (L >= 0.25 um); diffusion strips on local interconnect only, with one
  mcon/via stack where a metal2 bar crosses them (less drain-source coupling). Wiring inside the
  tile: metal2 source/drain bars, metal2 straps ps, ns, out (right of the inverters) and in (left
  of the inverters, on the gate-head metal1 bars) across the gap; pb/nb metal1 buses and vdd/vss
  metal2 bars over the full tile width, shared by abutted tiles.
- **Ring core**: `[L3][XS1][L1][XS3 mirrored][XS2][L2]`, abutted, closed by the ring ends
  (`ll::tapring_around`). The fold puts every ring node on a run of one tile pitch on metal3 in the
  gap: n1 from XS1 out to XS2 in, n2 from XS2 out to XS3 in, n3 from XS3 out back to XS1 in (the
  return is as short as the others). L1/L2/L3 (`ll::loadslot`) hold each node's loads (the buffer's
  first inverter on n3, the dummy inverters on n1/n2) beside that node's straps, on the tile's y
  grid; only the buffer output bm leaves the core (metal3 column down).
- **Block** below the core: resistors (folded), nfets and, in rows of their own inside the same
  p-tap ring, MOS capacitors (drain = source = body, long gate), pfets (n-well, n-tap ring),
  the channel router of `tcl/layoutlib.tcl`; pb, nb, vdd and bm reach the core on metal3 columns in
  its left margin (pb/nb/vdd) and below L3 (bm). Dummy poly at both ends of the nfet and pfet rows.
- **MIM capacitors** right of the block and the core: those on vss at the bottom (their bottom
  plate drops to the outer ring), those on vdd at the top, a single group centred; top plates
  reach the pb/nb columns on metal4 (nothing else uses metal4).
- Supplies outside the core: vdd/vss enter the core only through its rings and bars; one outer
  p-tap ring (vss) around everything.

## Extraction (tcl/signoff.tcl)

`signoff::pex vco_csr3` (RC): flatten, name back, `extract do unique`, extract with coupling C,
extresist on the flat cell, then `signoff::fixcap` removes Magic's double count of coupling
capacitance on split nets (extresist folds every coupling capacitor into the net's grounded
capacitance, ext2spice keeps the coupling capacitors too; magic issue 550) and reconnects the
coupling capacitors of unlabeled nets that extresist killed. `tcl/pexcheck.tcl` proves every node's
total C within 5 % of the C-only extraction (measured: 0.00 %; the uncorrected netlist: up to
100 %). vdd/vss carry their capacitance but no resistance network (negative sub-node capacitors
on the rails, magic issue 537, stopped ngspice; the rails' IR drop belongs to a power-grid check).

## Measured (13:30 UTC, netlist of commit 5713413, this machine)

| figure | value |
|---|---|
| area | 58.66 x 137.73 um = 8079 um2; utilisation 38 % (quadrants 59/61/15/18 %) |
| DRC drc(full) / LVS | 0 errors / "Circuits match uniquely", no property errors |
| guard-ring rule, faults | PASS; ring removed / cut, Vcont open, met2 spacing cut all caught |
| RC vs C, every node | worst 0.02 % (vco_csr3, 46 nodes), 0.01 % (div48, 59 nodes); uncorrected 100 % / 275 % |
| ring nodes wiring / device C | n1 9.04/38.19 fF = 23.7 %, n2 8.11/38.19 = 21.2 %, n3 8.60/38.19 = 22.5 % |
| RC-extracted coverage | tt +24.1 %, ss_125_1.71 +7.6 % (FAIL, top 1033 MHz), ff_-40_1.89 +45.7 % |
| div48 RC at the extracted VCO's 1399.1 / 404.7 MHz | 48.000 / 48.000 |

CI cost (JOBS=2, machine shared, load 7-15): the Magic/netgen/KLayout/devcap tests 1.9 CPU-min; the
RC-extracted tuning re-simulation 848-1007 s per CI corner (about 47 CPU-min for three; 640-720 s
per corner at lower load); div48 pulse cases 4.5 CPU-min, div48 bench cases 7.5 CPU-min.

`reports/layout.md` (`make layout-report`) carries the full tables.
