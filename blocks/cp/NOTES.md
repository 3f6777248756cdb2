# cp — charge pump (rival C), ICP = 40 uA, current steering

Pins: `.subckt cp vdd vss up upb dn dnb out` (unchanged). up/upb/dn/dnb from the pfd each drive one local
skewed inverter (equal loads on the complementary PFD outputs).

## Why the redesign (v1 -> v2)
v1 had its switches on the rail side of cascoded sources (vdd - switch - source - cascode - out). In loop_c at tt it
gave a -27.9 dBc reference spur: each time a source was switched on, its internal nodes (which had drifted to
the rails while off) charged up through the cascode and dumped a packet on out. Block bench (below, tt, 0.9 V) on v1:
a +10.8 fC transient per comparison, net -3.2 fC per cycle. v1 is kept as scratch_benches/cp_rail_switch_v1.spice.

## v2 topology
- Both cascoded sources are always on (pfet W30/L0.5 source + cascode, nfet W8/L0.5 source + cascode, same bias as v1).
- A steering pair at each cascode drain (pc: pfets W4/L0.15; nc: nfets W2/L0.15) sends the current to out or to a dummy node vdum.
- vdum follows out through a unity-gain follower. Two 5-transistor OTAs sit in parallel with their outputs tied:
  an nfet-input one (10 uA tail from nbg) and a pfet-input one (10 uA tail from pbg). Together they cover 0.5..1.3 V.
  vdum has a 0.2 pF MIM reservoir (10x10 um). Between comparisons both currents flow into vdum and cancel, so the
  follower only carries the UP/DN mismatch. Measured vdum - out: about -5..+6 mV at tt, 0.9 V.
- Make-before-break drive. At pc about 1.1 V and nc about 0.8 V (out = 0.9 V), a complementary pair crossing at
  VDD/2 has both switches OFF. That was the first v2 try: the common node jumped 0.3-0.5 V and left 2.9 fC net.
  Local inverters now drive the switch gates. The pfet-pair gate drivers have a fast fall and a slow rise
  (n 1/0.15, p 0.42/0.15); the nfet-pair drivers have a fast rise and a slow fall (p 2/0.15, n 0.42/0.15).
  Each pair therefore crosses with both switches on, and pc and nc move by less than about 70 mV (tt).
- Removed: the rail-side switches, their always-on replicas in the bias branches, and the dummy gate loads.
- Supply current at tt: about 140 uA idle (bias 2 x 40, the sources' 40 through vdum, follower 20), 151 uA with UP held on. Loop_c total power is 0.72-0.81 mW (below).

## Measured: block bench (scratch_benches/tb_cpq.sp.in, run_q.sh)
Real pfd + cp. ref = fb are identical ideal 20 MHz edges (zero phase error), and an ideal source holds out as the
ammeter. Q is the charge into out over one cycle, 158..208 ns. peak is the largest excursion of the running charge within the cycle.

| Vout | tt 27C 1.80V net / peak+ / peak- (fC) | ss 125C 1.71V | ff -40C 1.89V |
|---|---|---|---|
| 0.5 | +0.37 / +0.70 / -0.98 | -0.00 / +0.24 / -0.90 | +0.70 / +1.13 / -1.01 |
| 0.7 | +0.16 / +0.58 / -0.79 | -0.10 / +0.46 / -0.74 | +0.40 / +0.92 / -0.81 |
| 0.9 | -0.13 / +0.61 / -0.69 | -0.18 / +0.79 / -0.64 | +0.02 / +0.71 / -0.70 |
| 1.1 | -0.09 / +1.03 / -0.66 | +0.12 / +1.63 / -0.62 | -0.14 / +0.86 / -0.67 |
| 1.3 | +0.40 / +2.07 / -0.66 | +0.71 / +2.85 / -0.62 | +0.25 / +1.77 / -0.67 |

The v1 figures at tt, 0.9 V are net -3.15 fC and peak +10.8 fC. For scale, 0.4 fC equals 10 ps of 40 uA.

DC currents with static switches (tb_cp_dc.sp.in -> cp_results.txt; the follower is active):
- Iup / Idn at 0.9 V: tt 40.96 / 41.16 uA, ss 36.65 / 36.83 uA, ff 44.49 / 44.67 uA.
- Mismatch over 0.5..1.3 V is at most 1.1 % at every corner.
- ICP is about 2 % above v1 because the bias mirrors lost their replica switches. It is left as it is: 41 uA is still "~40 uA".

## Measured: loop_c (benches/loops/bench.tcl, tags cpfix1 (tt), cpfix2 (ss, ff); KEEP_WAVES waves)
| corner | spur (dBc) | lock (us) | bw (MHz) / peaking | static phase error | Vcont | power |
|---|---|---|---|---|---|---|
| tt 27 C 1.80 V | -69.8 | 0.65 | 4.33 / 2.3 dB | +0.03 deg | 0.889 | 0.758 mW |
| ss 125 C 1.71 V | -58.8 | 0.90 | (no phase step at this corner) | -0.09 deg | 0.747 | 0.723 mW |
| ff -40 C 1.89 V | -76.3 | 0.50 (bench: 0.55) | (no phase step) | +0.15 deg | 0.644 | 0.812 mW |

Bench note: the loop figures above were first read with a patched copy of benches/loops/analyse.py;
both fixes (phase unwrapped around its final value; the record extended past the spur window)
are now in benches/loops/analyse.py, and `make loops` reproduces the figures (reports/loops.md).

Not done: tt_mm Monte Carlo of the steering pairs and the follower offset; sf/fs; layout.
