# pfd — phase-frequency detector (rival C)

Pins: `.subckt pfd vdd vss ref fb up upb dn dnb`. up is set by a ref rising edge and dn by an fb rising edge;
both are cleared by the reset. upb and dnb are the complements, edge-aligned.
Circuit (own design):
- Two identical resettable D=1 flip-flops, TSPC-style. Stage 1: node x is precharged through pfets (gates rst, clk)
  W 1 and cleared by an nfet (gate rst) W 0.5. Stage 2: node y is discharged on the clk rising edge through nfets
  (gates clk, x) W 1 and set by a pfet (gate x) W 1. q = NOT y (inverter 0.5/1).
  A weak keeper pfet (W 0.42 / L 1, gate q) holds y high while clk is low.
- Reset: NAND(q_up, q_dn) (W 1), then two slow inverters (Wn 0.42 / Wp 0.84, L 0.35), then an inverter (1/2) to rst.
  Together with the flip-flop's clear path, this sets the minimum UP/DN pulse.
- Outputs: q -> inv -> inv -> up (1/2); q -> inv -> always-on TG (1/2) -> upb (the same for dn).
Dynamic nodes: x while clk is high, and y while low after an edge until reset (< 1 cycle).

## Measured (scratch_benches/tb_pfd.sp.in -> tb_pfd_{tt,ss,ff}.sp, 10 fF loads, ideal 20 MHz ref/fb, fb delayed by DT)

| corner | reset (min) pulse width, up and dn at DT = 0 | net (t_up - t_dn) at DT = -2 / -0.5 / -0.1 / 0 / +0.1 / +0.5 / +2 ns | up -> upb skew |
|---|---|---|---|
| tt 27 C 1.80 V | 0.373 / 0.372 ns | -2.000 / -0.500 / -0.100 / +0.001 / +0.105 / +0.506 / +2.006 ns | 18 ps |
| ss 125 C 1.71 V | 0.499 / 0.498 ns | -1.999 / -0.499 / -0.100 / +0.002 / +0.106 / +0.507 / +2.007 ns | 18 ps |
| ff -40 C 1.89 V | 0.290 / 0.289 ns | -2.001 / -0.501 / -0.101 / +0.001 / +0.104 / +0.505 / +2.005 ns | 16 ps |

- No dead zone: the net UP-DN time equals the phase error down to 0.1 ns. At 0 it is within 2 ps.
  Both outputs always pulse for at least 0.29-0.50 ns. The widths are measured on the 50 % crossings of
  up and dn averaged over a 100 ns window.
- upb falls about 17 ps before up rises.
- calc assumed a reset (on-time) pulse of 200 ps for the mismatch spur. The measured pulse is 290-500 ps. With the CP's
  UP/DN mismatch of 1 % instead of the assumed 5 %, the mismatch term of the spur is still below the calc figure.

Not done: a transient of the PFD driving the real cp. This would check that the CP's rail-side switches turn the
cascoded sources fully on within the 0.29 ns minimum pulse at ff, and would give the net locked charge per cycle.
