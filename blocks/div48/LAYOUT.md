# div48 layout (SKY130, Magic Tcl)

Source: `blocks/div48/layout.tcl`. It writes `build/layout/div48/div48.mag`, `div48.gds` and the
10 kit device cells beside them (build output, not committed).

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc blocks/div48/layout.tcl

The repo root is `$SENTRY_ROOT` if set. Otherwise it is found from the script location, so the
script runs from any working directory. The flow is `tclsh tcl/signoff.tcl div48 ?draw|drc|lvs|pex|area|all?`:
each step runs in its own Magic session (DRC is never run in the extraction session).

## How it is drawn
- The script reads the `.subckt div48` X lines of `blocks/div48/div48.spice`: 103 devices,
  53 nfet and 50 pfet, all L = 0.15. Each line becomes one device from the kit generator
  (`magic::gencell sky130::sky130_fd_pr__{n,p}fet_01v8 ... nf 1 guard 0`, li only). No
  standard cell or kit macro is used.
- **Rows.** The pfet row has its gate contacts at the bottom and sits in one continuous
  n-well under the vdd met1 rail. That rail has a continuous n-tap strip under it
  (nsubdiff/licon/li/mcon). The nfet row has its gate contacts at the top and sits over the
  vss rail, which has a continuous p-substrate tap strip.
- **Columns.** Each device owns three met1 stub positions in its column: source −0.40 µm,
  gate 0, drain +0.40 µm. The column pitch is 1.20 µm. A pfet and an nfet share a column when
  the channel's vertical constraints stay acyclic and short.
- **Supply connections.** vdd and vss terminals run straight to the rails.
- **Signal routing.** Every other net gets one met2 track in the channel between the rows,
  reached by met1 stubs and via1. Tracks are assigned by a constrained left-edge pass.
- **Plan selection.** The pairing look-back window and the maximum constraint chain are
  swept, and the script keeps the plan with the smallest estimated area. The chosen plan has
  56 columns, 8 tracks (channel density 7) and 19 vertical constraints. The result is
  deterministic.
- **Pins.** Five ports in this order: vdd (met1 rail), vss (met1 rail), and clk, out, outb on
  their met2 tracks (clk at the left end, out/outb at the right end).

## Measured (this machine)

| figure | value |
|---|---|
| bounding box | 67.200 × 10.430 µm = **700.9 µm²** |
| DRC, Magic `drc(full)`, whole cell | **0 errors** ("No errors found.") |
| LVS, netgen + `sky130A_setup.tcl` (MOS W/L exact, `signoff::netgen_setup`) vs `div48.spice` | `Final result: Circuits match uniquely.`, no "Property errors" line; 103 devices / 59 nets each side; pin lists equivalent |
| PEX netlist | `build/layout/div48/div48_pex.spice`, `.subckt div48 vdd vss clk out outb`; 315 R, 377 C (cthresh 0), total 245.3 fF, no negative C |

LVS notes:
- `sky130A_setup.tcl` compares W and L with a 1 % tolerance; `signoff::netgen_setup` sources
  it and sets the transistors' W and L tolerance to 1e-6 (exact: a 5 nm step on a 6 um device
  is 0.08 %, which the 1 % passed; div48 matches exactly). The kit's setup deletes as/ad/ps/pd/nf/mult
  from the comparison, so junction parameters are not compared. The extracted ad/as/pd/ps
  happen to equal the netlist's anyway (for example w=1: ad=0.29, pd=2.58), because the
  generator's diffusion length is 0.29 µm. The netlist was not changed.
- Check that sizes are really compared: with one W changed (XIO2N w=1 → 1.2) in a copy of
  the reference, netgen reports "Property errors were found."
- netgen's message "sky130_fd_pr__*fet_01v8 ... black box" refers to the kit primitives, not
  to our cells. Our generated device cells are flattened ("Flattening unmatched subcell").

PEX method:
- Magic, on a flattened copy: `extract do resistance`, `extresist tolerance 10`, `extresist all`,
  `ext2spice cthresh 0 extresist on`.
- vdd and vss are excluded from the resistance network (`extresist ignore vdd/vss`). They keep
  their capacitance. With them included, Magic wrote two negative capacitors on vdd sub-nodes
  (−0.64 fF, −0.06 fF), and ngspice stopped at t = 0.13 ps ("timestep too small") at every
  corner. The rails are 0.48 µm met1.

### Divider top-frequency bench on the extracted netlist

Command: `JOBS=2 tclsh blocks/div48/bench.tcl ci -netlist build/layout/div48/div48_pex.spice -tag div_pex`.
The schematic figures come from the same bench run on `div48.spice` (`-tag div_sch`).

| corner | case | extracted | schematic |
|---|---|---|---|
| ff/-40/1.89 | VCO top band, Vc at rail | PASS ratio 48.000, fin 1769.4 MHz, duty 0.502, Pdiv 0.561 mW | ratio 48.000, 1769.4 MHz, duty 0.501, 0.304 mW |
| ss/125/1.71 | VCO band 0, Vc 0 | PASS ratio 48.000, fin 574.4 MHz, duty 0.501, Pdiv 0.155 mW | ratio 48.000, 574.4 MHz, duty 0.500, 0.086 mW |
| tt/27/1.80 | 960 MHz pulse | PASS ratio 48.000, duty 0.502, Pdiv 0.280 mW | ratio 48.000, duty 0.500, 0.154 mW |

Wiring capacitance raises the divider power by about 80 % (0.154 → 0.280 mW at 960 MHz).
The division and the duty cycle are unchanged. The VCO in this bench is the schematic VCO.

## Not done / open
- Only the CI corners were re-simulated on the extracted netlist. The `long` set was not run.
- The clk, out and outb pins lie on internal met2 tracks (reachable from met3). They are not
  brought out to the cell edge.
- The area could be reduced further. Columns dominate the width (56 × 1.2 µm). Options are a
  two-tier fold, or placement ordered for wire length, which would also cut the power added
  by wiring.
