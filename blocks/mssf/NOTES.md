# mssf — master-slave sampling filter (rival A, thesis Fig. 3.4)

Pins: `.subckt mssf vdd vss vin p1 p1b p2 p2b vout`. vin = XOR output; p1/p1b = S1 (from nonoverlap, fb low);
p2/p2b = S2 (fb high); vout = Vcont. The internal master node is va (C1).
Clocking, following the thesis: the divider output, converted to two non-overlapping phases
(docs/refs/000_60f8d9d665645b71.txt:497-499). S1 samples VX onto C1 during the fb-low half, which ends on fb's
rising edge: this is the window of eq. 3.3 (lines 738-780). S2 shares C1 onto C2 during the fb-high half.

Sizes (reports/sizing.md): S1 TG Wn 1.68 / Wp 3.36, L 0.15 (tau1 12 ns, re-sized to the second VCO; was 2.02 / 4.04, 10 ns); S2 TG Wn 0.71 / Wp 1.41, L 0.15.
C1 = 8.00 pF = 5 x cap_mim_m3_1 28.1 x 28.1 um (1.601 pF each); C2 = 0.50 pF = cap_mim_m3_1 15.62 x 15.62 um.
Kit model: C = camimc (2 fF/um2) x W x L + cpmimc (0.19 fF/um) x 2(W+L), with W and L in um. Sides are kept at or below 30 um.
Top plate (model pin c0) is on the signal, bottom plate on vss. No dummy switches: the complementary TG already
cancels most of the injection (see below).

## Measured, tt 27 C 1.8 V (scratch_benches, ana.py on the wrdata files)
Bench 1, tb_mssf_dc.sp.in: vin is an ideal DC level at VT, C1 and C2 start at VT, real nonoverlap phases. This
isolates the switch errors. Bench 2, tb_mssf_xor.sp.in: the real xor_pd is driven by ideal ref and fb, with fb
lagging by DT. DT was chosen so that Vcont settles near VT: the locked waveform.

| VT | S2-opening pedestal on vout (per cycle) | change over the hold half (S1 edges + feedthrough) | leakage droop in hold | S2-on correction | vout ripple p-p |
|---|---|---|---|---|---|
| DC 0.5 V | -0.69 mV | -0.15 mV | < 0.02 mV/us (nil) | +0.84 mV | 1.19 mV |
| DC 0.9 V | -0.14 mV | -0.15 mV | nil | +0.29 mV | 0.92 mV |
| DC 1.3 V | +0.65 mV | -0.16 mV | nil | -0.49 mV | 1.29 mV |
| XOR, DT 4.4 ns -> 0.498 V | -0.69 mV | -0.15 mV | nil | +0.84 mV | 1.20 mV |
| XOR, DT 9.7 ns -> 0.899 V | -0.15 mV | -0.15 mV | nil | +0.30 mV | 0.93 mV |
| XOR, DT 15.5 ns -> 1.335 V | +0.72 mV | -0.16 mV | nil | -0.56 mV | 1.36 mV |

- The pedestal changes sign across the range: the nfet charge dominates at 0.5 V and the pfet charge at 1.3 V.
  The TG cancels well near 0.9 V. The next S2 phase takes the error back, because C1 >> C2 and C1 holds the
  correct sample. So the net DC error is below 0.5 mV, and what remains is a ripple of about 1-1.4 mV p-p at fREF.
  Taking the fundamental as about 0.6 x p-p (~0.8 mV) gives a spur of about 20 log(175 MHz/V x 0.8 mV / 40 MHz) = -49 dBc
  (calc: -54.6 dBc). This meets -40 dBc, but with less margin than calc predicts.
- The XOR swing on va couples to vout through S2 while S2 is off. Together with the S1 gate edges, this is the
  -0.15 mV change during the hold half. It does not depend on VT.
- PD + MSSF gain (what the loop sees), from the settled Vcont vs DT (tt): DT 3.0 / 4.4 / 6.3 / 9.7 / 11.2 / 15.5 ns
  gives 0.361 / 0.498 / 0.660 / 0.899 / 0.999 / 1.335 V. The incremental KPD is 0.78, 0.68, 0.56, 0.53 and
  0.62 V/rad at about 0.43, 0.58, 0.78, 0.95 and 1.17 V.
  **Lower than calc** (0.844 V/rad at 0.9 V, range 0.526..1.163), and flatter. The effective tau1 is larger than
  10 ns: the XOR output resistance adds to R_on, R_on(S1) is highest near mid-rail, and S1 stays on 0.7 ns after
  fb's edge (nonoverlap delay). The loop calculator should take the measured KPD: the loop bandwidth drops by
  about 35 % at 0.9 V.

Not done: the MSSF benches at ss/ff corners (the deck templates take CORNER/TEMP/VDD; generate them as for tt),
leakage at 125 C, and the VCO's gate capacitance as extra load on vout.
