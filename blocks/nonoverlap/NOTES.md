# nonoverlap — two non-overlapping phases for the MSSF (and the SSF)

Pins: `.subckt nonoverlap vdd vss clk p1 p1b p2 p2b`; clk = divider output fb.
- p1/p1b: S1 (master) on while fb is LOW; p2/p2b: S2 (slave) on while fb is HIGH.
- Which clock and which half: thesis 3.1.1 says the divider output makes the two phases
  (docs/refs/000_60f8d9d665645b71.txt:497-499). The derivation of eq. 3.3 (lines 738-780) has VA decaying
  while the XOR is low and charging while it is high, then stopping at t2 = the fb edge. With fb lagging ref
  by dphi, that is the half period in which fb is low (it ends on fb's rising edge). So S1 = fb low, S2 = fb high.
  The XOR runs at 2 fREF, so the opposite assignment would give the same result.
- For rival B (Fig. 3.3, S0 on while VF = fb is high), use p2/p2b as p/p_b.

Circuit: input inverters; cross-coupled NOR pair n1 = NOR(ck, p2), n2 = NOR(ckb, p1); each NOR is followed by
two slow inverters (Wn 0.42 / Wp 0.84, L 0.65 um) that set the gap, then the drivers: p is 4 inversions
after the NOR (Wn 1 / Wp 2); pb is 3 inversions plus an always-on TG (Wn 1 / Wp 2) that matches one inverter
delay. The feedback is taken from the final p node, so the gap includes the drivers. Load in the bench is
the real S1/S2 TGs.

Measured (scratch_benches/tb_nov.sp.in -> tb_nov_{tt,ss,ff}.sp). Gap = from the later of (p falls,
pb rises) of the phase that opens to the earlier of (p rises, pb falls) of the phase that closes, at VDD/2:

| corner | gap S1 off -> S2 on | gap S2 off -> S1 on | p1/p1b skew | p2/p2b skew | fb edge -> S1 off |
|---|---|---|---|---|---|
| tt 27 C 1.80 V | 0.554 ns | 0.563 ns | 28 ps | 37 ps | 0.68 ns |
| ss 125 C 1.71 V | 0.741 ns | 0.752 ns | 38 ps | 46 ps | 0.90 ns |
| ff -40 C 1.89 V | 0.413 ns | 0.421 ns | 25 ps | 28 ps | 0.52 ns |

Note for the loop: S1 stays on 0.5-0.9 ns after the fb edge that ends its window, while the XOR has already
switched (its delay is 0.1-0.2 ns). So C1 discharges a little more, and the locked phase at a given Vcont shifts by about that much.
The PD gain is measured with this included (../mssf/NOTES.md).
