# Loop A: static phase error against eq. 3.4, and the band-0 capture failure (issue 12, item 8)

Every figure below was measured at tt_27_1.80 by the commands named with it (benches/phase/; the loop
runs use the frozen copy of commit 1bb17b0 that `tclsh benches/phase/budget_runs.tcl setup` makes in
build/budget/tree, the design the issue's figures were measured on).

## 1. Static phase error: 43 deg measured where eq. 3.4 gives 28 deg

**Finding.** The excess is made inside the detector itself (XOR + nonoverlap + MSSF), and it has two
device causes of about equal size: (a) the XOR's output is not a stiff rail while it charges C1 =
8 pF through S1: it peaks at 1.52..1.66 V, not 1.8 V, so C1 charges toward the rail as if tau were
12.2..13.1 ns, not 10 ns; (b) S1, a transmission gate, is not a linear 1250 ohm: while the XOR is
low it empties C1 with an equivalent tau of 4.8..5.1 ns (the nfet at full gate drive with VA near
0 V), twice as fast as eq. 3.3 assumes, so C1 forgets last period's V1 before the XOR goes high.
A third, small part is S1's timing: it stays on 0.54 ns after the XOR falls, and its window is
24.43 ns, not T/2. The VCO's control input draws no DC current (Vcont drives only the gate of XMVC,
`blocks/vco_csr3/vco_csr3.spice`), and C1 and C2 share no charge at lock (VA when S1 opens equals
Vcont within 0.6 mV at every point). The fitted "tau1 = 20..27 ns" is not a physical time constant: it is what
eq. 3.4 needs to absorb (a) and (b).

**Measurement.** `tclsh benches/phase/pd.tcl -variants tg -dt "3 4 5 6 7 8 10"` (and `-dt "12 15 18 21 23"`,
`-variants "swlin xorid ideal" -dt "4 6 8"`): the detector alone, open loop, ideal 20 MHz reference,
ideal divider edge delayed by dt, 1.2 us, the settled Vcont and VA's charge/discharge segments in the
last S1 window (benches/phase/pd_an.py). At dt = 6 ns (43.2 deg) the design's detector settles at
Vcont = 0.637 V, which is the loop's 41 deg at 0.63 V: the loop adds nothing.

| dphi deg | Vcont V | eq. 3.4 at that Vcont (tau 10 ns) | tau that eq. 3.4 needs | charge tau to VDD ns | discharge tau to 0 ns | XOR peak V |
|---|---|---|---|---|---|---|
| 21.6 | 0.361 | 14.7 | 18.7 | 12.2 | 4.97 | 1.53 |
| 28.8 | 0.461 | 19.3 | 19.6 | 12.4 | 4.83 | 1.57 |
| 36.0 | 0.553 | 23.9 | 20.5 | 12.7 | 4.80 | 1.60 |
| 43.2 | 0.637 | 28.3 | 21.6 | 12.9 | 4.84 | 1.62 |
| 50.4 | 0.714 | 32.6 | 22.8 | 13.1 | 4.93 | 1.65 |
| 57.6 | 0.786 | 36.9 | 24.3 | 13.4 | 5.07 | 1.66 |
| 72.0 | 0.920 | 45.6 | 27.4 | 13.7 | 5.50 | 1.69 |
| 86.4 | 1.056 | 55.7 | 28.9 | 13.9 | 6.22 | 1.70 |
| 108.0 | 1.293 | 77.6 | 23.9 | 13.5 | 8.22 | 1.73 |

The parts swapped one at a time, same phase (43.2 deg):

| detector | Vcont V | eq. 3.4 at that Vcont | note |
|---|---|---|---|
| ideal XOR (B source, rail to rail) + linear switches (S1 1250 ohm, S2 3571 ohm: eq. 3.3's circuit) | 0.831 | 39.7 deg | eq. 3.3 with the measured window 24.43 ns and tail 0.68 ns (`pll::dphi_window`) gives 43.2 deg: exact |
| design's XOR + linear switches | 0.743 | 34.3 deg | (a) alone: XOR peak 1.62 V, charge tau to VDD 12.6 ns |
| ideal XOR + design's S1/S2 (TG) | 0.760 | 35.3 deg | (b) alone: discharge tau 3.65 ns, charge tau 9.70 ns |
| design (both) | 0.637 | 28.3 deg | (a) + (b): 0.194 V below the linear circuit |

So at 43.2 deg the linear circuit eq. 3.3 describes would sit at 0.831 V; the XOR's droop costs 0.088 V,
S1's asymmetric conduction 0.071 V, together 0.194 V. Read the other way (the loop's view): to hold
0.637 V the design needs 43.2 deg; the linear circuit would need about 30.7 deg (interpolated between
its 28.8 and 43.2 deg points), and eq. 3.4 (tau = 10 ns, window exactly T/2, no tail) says 28.3 deg.

Consequences for the loop model: KPD as built is the slope of the measured curve, 0.534 V/rad at the
lock point 0.88 V, against 0.844 V/rad in the sizing (reports/sizing.md at 0.9 V). And the retention pole
of the sizing (tau_eq = 4.47 ns, from C1 keeping exp(-T/2tau) of V1) is mostly absent: C1 falls to
5..34 mV each window up to 58 deg (74 mV at 72 deg), so V1 is rebuilt from nearly zero every period. A fix belongs to the re-sizing (item 1):
an XOR output stage sized for the C1 load (or a buffer), or eq. 3.3 re-derived with the two measured
time constants (pd.tcl's V1(taus) column does this and lands 4..9 % above the measured V1; the rest is the tail,
which that column leaves out).

## 2. Band-0 capture "failure": a 1.2 us record judged before a lock that comes at 0.84 us

**Finding.** Loop A does capture from the bench's widest start. The start (band 0, Vcont = 0 V) runs at
540 MHz against N fREF = 760 MHz (fREF = 15.839 MHz, band 0's frequency at 1.35 V): f/N fREF = 0.710,
6.5 % inside eq. 3.8's 2/3 edge, so frequency acquisition is slow (the XOR's beat average is weak near
the edge of the capture range), and it ends in a lightly damped ring: at Vcont 1.355 V band 0's KVCO is
213..263 MHz/V (1.5x the lock band's 155 MHz/V) with a 21 % lower fREF, so f_UGB/fREF is about twice
that of the 960 MHz lock point. The long form's capture record is 1.2 us and judges lock over the
last 8 reference periods, which at 15.84 MHz is 0.505 us (the bench's comment assumes 0.4 us at 20 MHz):
the window starts at 0.695 us, where the ring still has a -0.11 % frequency error, and lock (by the
bench's own criterion) comes at 0.839 us. Nothing is wrong with the loop at band 0; the record is too
short for this start.

**Measurement.** `tclsh benches/phase/capture0.tcl 2.5` (the same start as `bench.tcl capture long`,
2.5 us, waveform kept): band 0 alone at tt: 720.8, 760.3, 792.2, 800.9, 802.5 MHz at Vcont 1.2, 1.35,
1.5, 1.65, 1.8 V. Loop: fstart 539.95 MHz, locked 1 at 0.839 us, Vcont 1.3552 V, static phase
104.4 deg. Re-judging the same waveform cut at 1.2 us with the bench's analysis
(`awk 'NR==1 || $1<=1.2e-6' wave.txt > cut.txt; python3 benches/loops/analyse.py cut.txt --vdd 1.80 --fref1 15839062.5 --tend 1.2e-6 --capture --nlast 8 --out /dev/stdout`)
gives locked 0 and fdiv_end 15.8352 MHz, i.e. -0.025 %: the issue's figure, from the same run. Cut at
1.6 us: locked 1 at 0.839 us. The trajectory (`python3 benches/phase/capture_an.py wave.txt --fref 15.8390625e6 --blk 0.2`):

| time us | Vcont V | f_div error % | phase deg |
|---|---|---|---|
| 0.0-0.2 | 0.820 (0.005..1.656) | -17.13 | (slipping) |
| 0.2-0.4 | 1.534 | +3.73 | (slipping) |
| 0.4-0.6 | 1.332 | -0.511 | 104.9 |
| 0.6-0.8 | 1.359 | +0.027 | 104.1 |
| 0.8-1.0 | 1.355 | +0.015 | 104.5 |
| 1.0-1.2 | 1.355 | -0.0062 | 104.4 |
| 1.2-1.4 | 1.355 | +0.0018 | 104.4 |

(0.1 us blocks show the ring's sign changes: +0.093 % at 0.5-0.6 us, -0.106 % at 0.7-0.8 us, +0.033 % at
0.9-1.0 us, -0.0067 % at 1.0-1.1 us.) The calculator shows the same trend: `pll::sampled_loop` with the
measured slopes (KPD 0.534 V/rad, KVCO 155 MHz/V, fREF 20 MHz at the lock point; KPD about 0.62 V/rad
from the detector curve near 1.3..1.5 V, KVCO 238 MHz/V, fREF 15.84 MHz at the band-0 point) gives
f_UGB/fREF 0.085 -> 0.18 and PM 70 -> 50 deg. Remedy for the bench (not edited here: another person
owns benches/loops/bench.tcl): judge over a fixed time rather than 8 periods, or lengthen the long-form
capture record to at least 1.6 us for the band-0 start.
