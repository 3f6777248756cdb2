# vco_csr3: 3-stage current-starved ring VCO, 4-bit coarse band (SKY130, 1.8 V, 960 MHz)

Pins: `vco_csr3 vdd vss vcont b3 b2 b1 b0 out` (b3 = MSB, digital 0 / vdd). Every pin is
described in the netlist header. `out` is rail-to-rail and buffered, same buffer and dummy
loads as the first design, so the load seen by div48 is unchanged.

## Why the redesign
The first design (2-bit code, RVC ~26 k, 4/0.3 Vcont device) had KVCO ~810 MHz/V at 960 MHz
(tt) and a convex curve. reports/sizing.md ("VCO bands") needs ~175 MHz/V per band
(130..250 accepted) for the type-I XOR loops at N = 48, so ~140 MHz per band. That means 11+
bands to cover 960 MHz ±10 % over PVT, so this design has a 4-bit binary code (16 bands).

## Design (sizes in um, res_high_po w = 0.35, about 1.03 kOhm per um of length)
- **Bias summing node pb**: pfet diode MPD = 4 × (5/0.3), the same unit as the ring pfet
  starvers. The ring therefore gets 1/4 of the bias current. Using the same unit avoids the
  W-bin Vth difference: a 10/0.3 diode against 2.45/0.3 starvers gave a ratio of 0.175
  instead of 0.245. MPM 5/0.3 feeds MND 2.5/0.3, which gives nb 1:1 to the nfet starvers 2.5/0.3.
- **Fine (Vcont) leg**: MVC 16/0.15 plus RVC l=15 (~15.5 k). Wide and short gives the lowest
  Vth, so the knee of the V-to-I sits as low as possible. Above the knee, I ≈ (Vc−Vgs)/RVC.
  A 4/1 device had Vgs ≈ 0.7 V and a knee inside the window. A 16/0.15 device conducts from
  ~0.5 V at tt (knee ~0.5-0.7 V at cold corners).
- **Base leg**: RB l=14.5 (~15 k) plus an always-on switch 4/0.15. Band 0 still oscillates.
  This leg sets the bottom of band 0 at the fast hot corners (ff/125/1.89: 751 MHz at Vc 0.5).
- **Band legs, binary**: RB0..RB3 l = 30 / 15 / 7.5 / 3.75, each with an nfet switch at the
  vss end (gate = bit, full Vgs, widths 1/1/2/4). The switches moved from the top to the
  bottom of the leg. On top, the switch source sat at ~1 V and its Vth corner leaked into
  the current.
- **Ring**: inverters p 1/0.22, n 0.5/0.22, starvers p 5/0.3, n 2.5/0.3.
  - L = 0.22, not 0.15: with L = 0.15 and wide starvers, the ring latched at its symmetric
    DC point at low current at ff/125/1.89 (band 0: all ring nodes at ~0.9 V, starvers in
    triode, loop gain < 2). L = 0.20 still latched in one variant; 0.22 oscillates at band 0
    down to Vc = 0 (650 MHz).
  - Wide starvers keep Vsg low. The top bands at ss/-40/1.71 are headroom-limited: each leg
    carries (Vdd − Vsg,p)/R. With 2.45/1.22 starvers the top band saturated at ~1000 MHz there.
  - Starvers much wider than 5 (tried 4.9 with L=0.15) pushed the ring into a small-swing
    mode at low current.
- Buffer: unchanged (1/0.15 + 0.5/0.15 on n3, dummies on n1/n2, then 3/0.15 + 1.5/0.15).
- ad/as/pd/ps are on every transistor (0.29 um diffusion). MPD uses m=4.

## Measured (pre-layout, project bench; Cload 5 fF; f over 20 periods; P = Vdd·I(vdd))
Commands: `JOBS=4 tclsh blocks/vco_csr3/bench.tcl ci` (Vc 0.5/0.9/1.3) and
`JOBS=6 tclsh blocks/vco_csr3/bench.tcl long -tag full` (all 45 corners, Vc 0.3..1.5 step 0.2,
~34 min with 6 jobs). Curves: build/vco/vco_ci/summary.tcl, build/vco/full/summary.tcl.

ci run (KVCO = slope of the 0.4 V segment around 960 MHz in the band whose Vc is nearest 0.9 V):

| corner | coverage | band @960 | Vc | KVCO MHz/V | P mW |
|---|---|---|---|---|---|
| tt/27/1.80 | ±43.1 % | 3 | 0.89 | 155 | 0.368 |
| ss/125/1.71 | ±33.5 % | 4 | 0.73 | **108** | 0.371 |
| ff/-40/1.89 | ±43.9 % | 2 | 1.15 | 245 | 0.375 |

Long run, all 45 corners: **every corner covers 960 MHz ±17.7 % or more**, continuously, with
Vc restricted to 0.5..1.3.
- Worst: ss/-40/1.71 +17.7 % (top of band 15: 1131 MHz) and sf/-40/1.71 +17.8 %.
- Bottom worst: ff/125/1.89 +21.9 % (band 0 starts at 751 MHz).
- Every band is monotonic in Vc at every corner.
- Adjacent codes overlap at every corner, but thinly at the two ends. Worst fractional case:
  fs/125/1.89 band 0→1, overlap 14 MHz of a 192 MHz band. Worst absolute case: fs/125/1.89
  band 14→15, 8.7 MHz, where the top bands are compressed to ~30 MHz width.
- Span over all corners, Vc 0.3..1.5: 339 MHz (sf/-40/1.71, b0, 0.3 V) to 1922 MHz
  (ff/125/1.89, b15, 1.5 V).

KVCO from the long run (0.2 V segments) ranges from 108 to 248 MHz/V over the 45 corners:
- tt/27/1.80: 179
- ss/125/1.71: 121
- ff/-40/1.89: 244
- Lowest: fs/27/1.80 at 108 (band 3 at Vc 0.66, near the knee) and ss/-40/1.71 at 111.

Tuning law: the curves are S-shaped, low slope near 0.5 V (MVC knee) and slight flattening
near 1.3 V. In mid-window (0.7..1.1 V) the slope is about:
- 150-170 MHz/V at tt
- 115-125 MHz/V at ss/125/1.71
- 220-245 MHz/V at ff/-40/1.89

Power (VCO + buffer + 5 fF load) at 960 MHz: **0.368 mW at tt**, 0.33..0.42 mW over all 45
corners. It is higher than the first design (0.17 mW) because the bias branch carries 4× the
ring current and the L = 0.22 ring needs more current per MHz.

div48 (`tclsh blocks/div48/bench.tcl ci`), all PASS:
- ff/-40/1.89, band 15, Vc = vdd: ratio 48.000 at 1769 MHz
- ss/125/1.71, band 0, Vc = 0: ratio 48.000 at 574 MHz
- tt, 960 MHz pulse: ratio 48.000

## Open issues
- **KVCO spread across corners is ~2:1** (ss/125/1.71 ~110-125 vs ff/-40/1.89 ~245 MHz/V).
  The 130..250 window allows 1.9:1, so ss/125/1.71 falls **below 130** while ff/-40/1.89
  sits at 245.
  - Scaling RVC only moves both ends. RVC l = 14 gave 146 / 163 / 260 (ss125 / tt / ff-40),
    depending also on which band lands at 960.
  - The cause: at slow, hot, low-Vdd corners the ring needs more current for 960 MHz, so
    df/dI is lower, while the fine leg's dI/dVc is nearly corner-independent.
  - Fix to try: a fine leg whose gain tracks the band current, e.g. a fine-leg
    transconductance referenced to the same (Vdd − Vsg,p) headroom, or a small fraction of
    the band current steered by Vcont.
- Code 8 ≈ code 7 (MSB leg ≈ 7 LSB, not 8; headroom and the short 3.75 um resistor). This
  wastes one band but does not open a gap. RB3 l ≈ 3.3 would restore the weighting.
- Overlap at band 0→1 and 14→15 at fs/ff/125/1.89 is thin (9-14 MHz). Mismatch MC was not
  run: `bench.tcl mc-ci` is the next check.
- Coverage margin for extraction: the ±15 % target is met (worst +17.7 %). A uniform 20 %
  slowdown would still bring the top of band 15 at ss/-40/1.71 to ~905 MHz, below 1056 MHz
  (+10 %). That corner needs more top current, or a re-centre, after extraction. The bottom
  has room: ff/125/1.89 starts at 751 MHz.
- Not checked: phase noise and jitter, supply pushing beyond the 3 Vdd points, and div48 at
  ff/125/1.89 top (~1.95 GHz; only ff/-40 top was run).
