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
  Tried: MPM/MND at one unit with an RC low-pass (res_high_po 50 k + 5 pF MOS cap, ~0.6 MHz)
  between the diode and the nb bus: it made nb a high-impedance node that integrates what the
  ring couples onto it; with the bias sources off the free run gave 0.668 ps at 1 ns and 49 ps
  at 100 ns (tags vco_free4/jx1 in build/jitter, not kept), against 0.342 / 3.66 ps with nb on the
  diode. Kept: **MPM/MND at one unit (twice the nb current) and the 5 pF nfet MOS capacitor MCN
  (6 x 10/10) straight on nb** (pole gm(MND)/C ~10 MHz, no series R). pb keeps a 0.8 pF MIM to
  vdd and no R: the fine tune goes through pb and a pole there would sit inside the loops'
  bandwidth (2-6 MHz). The nb pole at ~10 MHz does carry the n side of KVCO: the loop benches
  have not been re-run with this VCO (see Open).
- **Fine leg**: MVC 16/0.15 + RVC l=62. **Base leg**: RB l=220 + always-on switch MSB 2/0.15.
  **Band legs**: RB0..RB3 l = 124 / 62 / 31 / 15.5 with nfet switches at the vss end.
- **Buffer**: first inverter 2/0.15 + 1/0.15 on n3, identical dummies on n1/n2; second
  inverter 4/0.15 + 2/0.15 drives out (the divider's clk).
- Benches that start with `uic` (loops, divider, locked jitter) preset pb and nb from one
  operating point of the VCO alone (`vco::bias_ic`), so the decoupled bias nodes start settled.
- The wiring estimate (10 fF per ring node) is in the tuning bench, the free-running and locked
  jitter decks and the loop decks (`vco::wire_lines`): they take band and Vcont from the tuning
  summary, so they run the VCO at the same point. Measured what it is worth: band 3, Vcont
  0.986 V, tt: 1170 MHz without it (build/v2/drift, ad hoc) and 960 MHz with it, i.e. 10 fF is
  ~21 % of the ring node's device C (C ~ 47 fF if f ~ 1/C). The design is centred for the
  extracted figure: the schematic alone runs ~20 % fast.

## Band code: need plus a stated margin
Target: +-10 % (spec row) plus a margin for the layout's wiring, checked with the wiring
estimate in the bench (10 fF per ring node, bench-only capacitors `Cw_n*` in tb_tuning;
`-cwire 0` for an extracted netlist). Stated margin at the corner where the row is tightest
at the top (ss/-40/1.71): **+13.0 %, i.e. 3.0 points over the row**; at the bottom
(ff/125/1.89) +14.35 %. Not the 33-44 % spare of the first design.

## Measured (schematic + 10 fF wiring estimate per ring node; Cload 5 fF; f over 8 periods)
Commands: `JOBS=2 tclsh blocks/vco_csr3/bench.tcl ci` (Vc 0.5/0.9/1.3),
`JOBS=3 tclsh blocks/vco_csr3/bench.tcl ci -corners "ss_-40_1.71 ff_125_1.89 sf_-40_1.71" -tag vco_tight`
(printed lines; curves in build/vco/<tag>/summary.tcl).

| corner | coverage | band @960 | Vc | KVCO MHz/V | P mW | bias branches |
|---|---|---|---|---|---|---|
| tt/27/1.80 | +47.75 % | 3 | 1.00 | 191 | 0.716 | **12.5 %** |
| ss/125/1.71 | +17.63 % | 5 | 0.78 | **76** | 0.721 | 15.4 % |
| ff/-40/1.89 | +52.84 % | 2 | 1.11 | **277** | 0.726 | 10.9 % |
| ss/-40/1.71 (tightest, top) | +13.04 % | 10 | 0.73 | **70** | 0.700 | 17.8 % |
| ff/125/1.89 (bottom) | +14.35 % | 1 | 0.72 | 242 | 0.797 | 7.6 % |
| sf/-40/1.71 | +16.85 % | 9 | 0.93 | **62** | 0.669 | 16.8 % |

(The bias-branch limit is a tt figure; the other corners are printed for the record.)
**One band rule**: `vco::op_rule` (bench.tcl) owns the 960 MHz operating point and everything calls it
(summary at_fc, loops, noise sizing, budget): of the bands holding both ends of the lock row's +5 % step
(914.3 and 960 MHz), Vcont at 960 MHz nearest mid-window. The table predates it: at ss/125/1.71 it gives
band 4 (Vcont 1.26 V, KVCO 95 MHz/V), not 5.
Band 0 at ff/125/1.89 is not monotonic in Vcont (843 / 822 / 935 MHz at 0.5 / 0.9 / 1.3 V): the
low-current small-swing regime is not fully gone at L = 0.3; the loops use band 1 there.
KVCO spreads 62..277 MHz/V over these corners: below the 130..250 window at the slow corners
(the top bands compress) and above it at ff/-40.

The long form (`make vco-long`, committed as reports/long/vco_long.tsv and vco_mc-long.tsv with the
netlist's sha256; reports/vco.md) covers 960 MHz +-10 % at all 45 PVT corners (worst ss/-40/1.71,
+13.04 %) and in all 30 Monte Carlo runs at tt (worst +42.19 %).

## Planted fault: XMPR of stage XS2 at half width
The stage is one subcircuit, so `vco::fault_netlist` (blocks/vco_csr3/bench.tcl) gives XS2 its
own copy `vco_stage_S2` (devices renamed `_S2`) and halves `XMPR_S2` with tcl/faults.tcl's
`fault::scale_param`. Command: `tclsh blocks/vco_csr3/bench.tcl fault -corners ss_-40_1.71`
(`fault` alone: the tightest corner and the CI corners). Rows go under dut `vco+pfet_half`.
- ss/-40/1.71: good +13.04 %, fault **+6.56 %**: the row FAILS, the fault is caught (shift
  6.48 points against a 3.04-point margin). `tclsh tests/run.tcl tests/test_3_vco.tcl` asserts it
  and prints: "(good +13.04 %, margin 3.04 % over the 10 % row; fault +6.56 %, shift 6.48 %)".

## Noise (tt/27/1.80, band 3 at 960 MHz)
Method (benches/jitter/noise_size.tcl): the stage's own noise by .noise of stage XS1 with pb
and nb held by ideal sources at the VCO's operating-point values, one trnoise source per ring
node; the bias noise by .noise of pb and nb on the bias network loaded by the three stages
(inputs and outputs held), turned into ONE equivalent current source per bias node, common to
the three stages (nb's own part: minus what pb's noise puts on nb through the mirror).
`JOBS=1 tclsh benches/jitter/noise_size.tcl`:
- stage (switching point, 79 uA): S_i white 1.98e-23 A^2/Hz, **1/f corner 19.4 MHz**
- pb: S_i white 4.93e-24 A^2/Hz, 1/f corner 0.46 MHz; nb: S_i white 1.47e-23 A^2/Hz, 1/f corner 20.9 MHz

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
| case | sigma(1 ns) ps | sigma(100 ns) ps | L(10 MHz) dBc/Hz | P mW | FoM from sigma(1 ns) | FoM from sigma(100 ns) | FoM from L(10 MHz) |
|---|---|---|---|---|---|---|---|
| design, all sources (tag vco_free) | 0.766 | 47.6 | -103.2 | 0.714 | **-153.8** | -137.9 | -144.3 |
| stage sources only, `-bias 0` (tag vco_free_nobias) | 0.367 | 3.60 | -117.1 | 0.715 | -160.2 | -160.3 | -158.2 |

FoM from sigma(tau): 10 log10(sigma^2/tau * 1 Hz) + 10 log10(P/1 mW) (white FM; flow-notes);
from L: L - 20 log10(f0/df) + 10 log10(P/1 mW). The stage alone meets -157 dB at every reading;
the common bias sources (one per node, pb and nb) cost 6.4 dB at 1 ns and 22 dB at 100 ns:
the accumulated jitter grows as delay^0.87 instead of ^0.5, i.e. low-frequency (1/f) FM
common to the three stages. The bias 1/f corners are 0.46 MHz (pb) and 20.9 MHz (nb: S_i(1 MHz) 2.15e-22 A^2/Hz against pb 7.7e-24: MND and MPM 1/f) (nb), but a
common source acts on 48 starver units at once, unaveraged. **FoM <= -157 dB is not met.**
Phase-noise view: `JOBS=1 tclsh blocks/vco_csr3/pn.tcl run` (10 us record, same sources) and
`tclsh blocks/vco_csr3/report.tcl reports/vco.md` (calls `pn.tcl plot` -> reports/vco_pn.png):
P 0.715 mW, sigma(1 ns) 0.832 ps, L(1 MHz) -84.3, L(10 MHz) -105.4 dBc/Hz; FoM -145.4 (1 MHz),
-146.5 (10 MHz), -153.0 (sigma 1 ns), -136.3 dB (sigma 100 ns). L(f) follows the -157 dB line
only above ~40 MHz; below, the 1/f^3 region of the common bias flicker.

## Open
- **FoM**: -153.8 dB (sigma 1 ns), -144.3 dB from L(10 MHz), against <= -157. Mechanism: the
  flicker (and white) noise of the mirror diodes MPD (pb) and MND/MPM (nb), common to the three
  stages, unaveraged over the 48 starver units they drive. Next steps: larger-area mirror
  devices with the same W/L in diode and starvers (L 0.3 -> 0.6 and W x2: 1/f PSD /4), or a
  coarse bias (band code) heavily filtered and a separate, smaller fine-tune path for Vcont.
- **KVCO spread** 62..277 MHz/V (window 130..250): the slow corners compress at the top bands.
- **Loops not re-run** with this VCO: the nb pole (~10 MHz) and the lower KVCO at slow corners
  change their dynamics; `make loops` is the next check (bands/Vcont come from vco_ci).
- **Long form not run** (45 corners, 30-run MC): only the six corners above are measured.
- Band 0 at ff/125/1.89 non-monotonic (above).
- **div48 bottom case fails** in `tests/test_3_vco.tcl`: VCO at band 0, Vcont 0 V (below the
  valid window), ss/125/1.71, started with `uic`: ratio 48.21, duty 0.60, f_in 560 MHz. The same
  deck started from the operating point (uic removed, ad hoc copy in /tmp) gives ratio 47.9994,
  duty 0.500, f_in 642 MHz, and the VCO alone there runs a regular 642 MHz (period 1557 ps).
  Mechanism: at its lowest current the ring has a second, irregular mode that a uic start
  (all other nodes at 0 V) falls into. A start-up hazard of the VCO at the bottom code, not of
  the divider; not fixed here (the bench was left unchanged so the test shows it).
- The Makefile target `vco-fault` still names XMPR2 on the flat netlist; the fault is now
  `tclsh blocks/vco_csr3/bench.tcl fault` (Makefile is outside this helper's paths).
- Schematic without the wiring estimate runs ~20 % fast: its coverage at ff/125 (bottom) is not
  the design point; the extracted view is (layout helper's PEX, `-cwire 0`).

## Start-up hazard below the control window (found by the div48 bottom case)
At ss/125/1.71, band 0, Vcont = 0 V (below the 0.5..1.3 V window the loops use), the ring started
from `uic` falls into an irregular low-current mode: the divider bench's edge count gives 48.21
instead of 48, while the same deck started from its operating point gives 47.9994. Inside the
window the divider bench (bottom case now at Vcont 0.5 V) divides by exactly 48. A power-up
sequence that holds Vcont in the window (or a start-up kick) is needed; open on issue 11.

## Cross-checks (issue 21, tests/test_8e_xcheck_vco.tcl)
- KVCO: the one band rule's chord (0.9..1.3 V) against a +-10 mV Vcont step at the operating point,
  100-period counts: tt 191.2 vs 198.8 MHz/V (3.8 %, tolerance 13.1 % = the slope's spread over the
  segment, measured); ff/-40/1.89 277.0 vs 280.0 MHz/V (1.1 %, tolerance 9.1 %).
- Coverage at ss/125/1.71: direct runs at the reported band edges (band 0 at 0.5 V, band 15 at 1.3 V)
  give +17.64 % against the reported +17.63 %.
- FoM: -154.3 dB from sigma(1 ns) against -160.5 dB from L(f) in its -20 dB/dec window (90..362 MHz):
  listed (spec/unmet.tcl, xcheck_fom). The bias node nb's single noise source (common to the 48 nfet
  starvers, low-passed by nb's decoupling) gives FM noise correlated over many periods: sigma(2T)/sigma(T)
  = 1.86 (white FM 1.41), L falls -39 dB/dec at 5..20 MHz; with the bias sources off the two agree
  (-160.4 / -160.8 dB). The sigma(1 ns) figure is not a white-FM FoM.
- The tuning deck's 6-period window reads before the bias nodes settle: at tt, band 3, 0.996 V it reads
  960.76 MHz, settled (after ~50 periods) 956.52 MHz (-0.44 %; ss/125 band 0 +0.5 %); nb sits ~0.8 mV
  above its settled value in that window. The 960 MHz Vcont of the one band rule is ~20 mV low; the
  KVCO cross-check carries the window term (0.87 %) in its tolerance.
