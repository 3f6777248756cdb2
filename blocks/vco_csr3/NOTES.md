# vco_csr3: 3-stage current-starved ring VCO, 4-bit coarse band (SKY130, 1.8 V, 960 MHz)

Second design (issue 11). Pins unchanged: `vco_csr3 vdd vss vcont b3 b2 b1 b0 out` (b3 = MSB,
digital 0 / vdd); every pin is described in the netlist header. The loop tops, the divider bench
and the benches that take the band pins from the netlist (`vco::bandpins`) need no pin change.

## Structure (the layout relies on it)
- `vco_stage vdd vss in out pb nb`: exactly four devices, XMPS (starver p, source vdd, gate pb),
  XMPR (inverter p), XMNR (inverter n), XMNS (starver n, source vss, gate nb). Sizes as w/l/m.
- `vco_csr3` instantiates it as XS1 (n3 -> n1), XS2 (n1 -> n2), XS3 (n2 -> n3). The ring nodes
  are vco_csr3 nets, so benches keep `.ic v(X.n1)=0`, and hierarchical names like `xl.xvco.n1`.
- Bias network, filters and buffer stay in vco_csr3 (outside the ring core).

## Why the redesign
The first design spent 72 % of its supply current in the bias branches (MPD m=4 against one
starver unit per stage), its ring devices (1/0.22, 0.5/0.22) were smaller than the wiring any
layout adds (8-9 fF per node against ~4 fF device C), and its FoM was about -151 dB.

## Design (sizes in um; res_high_po w = 0.35, ~1 kOhm per um of length)
- **Ring stage**: starvers p 16 x 5/0.3, n 16 x 2.5/0.3; inverters p 12 x 1/0.3, n 12 x 0.5/0.3.
  Device C per ring node is about 60 fF (E = P/f = 0.75 pJ per cycle at 960 MHz, tt, so
  C ~ E/(3 Vdd^2) ~ 75 fF with the short-circuit charge included): 25 % wiring (15 fF) is not
  larger than the margins below, and the benches check coverage with 10 fF per node added.
- **Inverter L = 0.3, not 0.15 or 0.22**: with L = 0.22 (and 0.25) the ring fell, at ff/125/1.89
  and low current (band 0), into a small-swing crowbar regime whose frequency *rose* as the
  current fell (1633 MHz at Vc 0.5 against 1485 at 1.3, n1 swinging 0.6..1.1 V; explored with
  ad-hoc decks under build/v2, not kept), so the bottom of the range at ff/125 could not reach
  864 MHz. L = 0.3 keeps a clean full-swing mode down to ~810 MHz there. The cost: the pfet
  inverter's |Vth| at L = 0.3 (~1 V at Vds 1.8 V, tt) compresses the top bands at the slow,
  cold, low-Vdd corners (ss/-40/1.71 tops out at ~1090 MHz).
- **Mirror ratio 16**: MPD is ONE starver unit (5/0.3); each stage's p starver is 16 units.
  MPM (one unit) -> MND (one nfet starver unit, diode) gives nb at the same current density.
  Bias branches at 960 MHz, tt: **12.4 %** of I(vdd) (limit 15 %).
- **Bias noise and the nb filter** (measured, see Noise): pb and nb are common to all 48
  starver units of a polarity, so their noise reaches the three stages coherently; a mirror
  of ratio 16 gives every stage the diode's relative noise without any averaging. The
  unfiltered variant (nb straight from the MND diode, 0.8 pF MIM on nb) measured FoM
  -152.0 dB (sigma 1 ns) and L(10 MHz) -98.8 dBc/Hz; with the nb source alone (white) it
  gave 0.644 ps at 1 ns and 27.7 ps at 100 ns against 0.382 / 9.28 ps with the pb source
  alone: nb was the culprit (MND/MPM at half a unit, 15 uA, into 48 nfet starvers).
  Now: MPM/MND at one unit (twice the current) and an RC low-pass RNF (l=50, ~50 k) + MCN
  (nfet MOS capacitor 6 x 10/10, ~5 pF) between the diode and the nb bus: pole ~0.6 MHz.
  No DC current flows in RNF (gates only). pb keeps a 0.8 pF MIM to vdd (no R: the fine
  tune goes through pb and a pole there would sit inside the loops' bandwidth).
  **Consequence for the loops (not yet measured with the loop benches)**: Vcont reaches the nfet
  starvers only through the 0.6 MHz pole, so above ~1 MHz the loops see the p-side share of
  KVCO, and below it the full KVCO (a pole-zero doublet near 0.6 MHz).
- **Fine leg**: MVC 16/0.15 + RVC l=62. **Base leg**: RB l=220 + always-on switch MSB 2/0.15.
  **Band legs**: RB0..RB3 l = 124 / 62 / 31 / 15.5 with nfet switches at the vss end.
- **Buffer**: first inverter 2/0.15 + 1/0.15 on n3, identical dummies on n1/n2; second
  inverter 4/0.15 + 2/0.15 drives out (the divider's clk).
- Benches that start with `uic` (loops, divider, locked jitter) preset pb/nb/nbd from one
  operating point of the VCO alone (`vco::bias_ic`), or the 250 ns nb filter would spend the
  first microsecond settling.

## Band code: need plus a stated margin
Target: +-10 % (spec row) plus a margin for the layout's wiring, checked with the wiring
estimate in the bench (10 fF per ring node, bench-only capacitors `Cw_n*` in tb_tuning;
`-cwire 0` for an extracted netlist). Stated margin at the corner where the row is tightest
at the top (ss/-40/1.71): **+13.1 %, i.e. 3.1 points over the row**; at the bottom
(ff/125/1.89) +14.2 %. Not the 33-44 % spare of the first design.

## Measured (schematic + 10 fF wiring estimate per ring node; Cload 5 fF; f over 8 periods)
Commands: `JOBS=2 tclsh blocks/vco_csr3/bench.tcl ci` (Vc 0.5/0.9/1.3),
`JOBS=3 tclsh blocks/vco_csr3/bench.tcl ci -corners "ss_-40_1.71 ff_125_1.89 sf_-40_1.71" -tag vco_tight`
(printed lines; curves in build/vco/<tag>/summary.tcl).

| corner | coverage | band @960 | Vc | KVCO MHz/V | P mW | bias branches |
|---|---|---|---|---|---|---|
| tt/27/1.80 | +47.8 % | 3 | 0.99 | 191 | 0.717 | 12.4 % |
| ss/125/1.71 | +17.7 % | 5 | 0.76 | **76** | 0.720 | 15.3 % |
| ff/-40/1.89 | +52.4 % | 2 | 1.10 | **277** | 0.728 | 10.8 % |
| ss/-40/1.71 (tightest, top) | +13.1 % | 10 | 0.71 | **70** | 0.700 | 17.7 % |
| ff/125/1.89 (bottom) | +14.2 % | 1 | 0.72 | 242 | 0.800 | 7.5 % |
| sf/-40/1.71 | +17.0 % | 9 | 0.90 | **62** | 0.670 | 16.7 % |

The 45-corner long form and the 30-run Monte Carlo were NOT run for this design (time): the
table above is every corner measured.

## Planted fault: XMPR of stage XS2 at half width
The stage is one subcircuit, so `vco::fault_netlist` (blocks/vco_csr3/bench.tcl) gives XS2 its
own copy `vco_stage_S2` (devices renamed `_S2`) and halves `XMPR_S2` with tcl/faults.tcl's
`fault::scale_param`. Command: `tclsh blocks/vco_csr3/bench.tcl fault -corners ss_-40_1.71`
(`fault` alone: the tightest corner and the CI corners). Rows go under dut `vco+pfet_half`.
- ss/-40/1.71: good +13.12 %, fault **+6.63 %**: the row FAILS, the fault is caught
  (shift 6.5 points against a 3.1-point margin). tests/test_3_vco.tcl asserts it.

## Noise (tt/27/1.80, band 3 at 960 MHz)
Method (benches/jitter/noise_size.tcl): the stage's own noise by .noise of stage XS1 with pb
and nb held by ideal sources at the VCO's operating-point values, one trnoise source per ring
node; the bias noise by .noise of pb and nb on the bias network loaded by the three stages
(inputs and outputs held), turned into ONE equivalent current source per bias node, common to
the three stages (nb's own part: minus what pb's noise puts on nb through the mirror).
`JOBS=1 tclsh benches/jitter/noise_size.tcl`:
- stage (switching point, 79 uA): S_i white 1.98e-23 A^2/Hz, **1/f corner 19.4 MHz**
- pb: S_i white 4.87e-24 A^2/Hz, 1/f corner 0.48 MHz; nb (filtered): 4.13e-25 A^2/Hz, 1.76 MHz

**What sets the 1/f corner** (`tclsh benches/jitter/noise_size.tcl parts`): at the switching
point the inverter nfet XMNR gives 96.5 % of the stage's output noise at 1 MHz (its 1/f) and
65 % at 1 GHz (channel noise); XMPR 23 %, the starvers 6.5 % and 4.3 % at 1 GHz. At the
switching point the n starver (40/0.3 at nb ~0.8 V) is in triode and does not degenerate
XMNR, which carries the full 79 uA in 6/0.3 um (1.8 um^2). The first design's 32 MHz was
measured with the bias network's noise inside the same .noise (not like for like). What the
sizing does: L 0.22 -> 0.3 and a 12x wider inverter lower the corner to 19.4 MHz (flicker PSD
of XMNR ~ 1/(W L) at a given current); a longer XMNR (0.5) or an n starver that saturates at
the switching point would lower it further, at the cost of ring speed at ss/-40 (the top).

Free-running VCO, trnoise sized as above, 2 us record, seed 5 (`JOBS=1 tclsh benches/jitter/bench.tcl
ci -loops "" -fault 0 -record 0 -tag vco_free`):
@FREE@

## Open
@OPEN@
