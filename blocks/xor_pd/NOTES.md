# xor_pd — static CMOS XOR phase detector (rivals A and B)

Pins: `.subckt xor_pd vdd vss a b y`. a = ref, b = fb, y = a XOR b.

Circuit (hand-drawn, not a kit cell): one inverter per input (Wn 1 / Wp 2), complementary XNOR core
where every series pair is drawn twice with the stack order swapped (nfets W 1, pfets W 2, L 0.15),
output inverter Wn 6 / Wp 12 (y = NOT xnor). Reasons:
- balance: a and b see the same gate load, stack positions and depth. Swapping the two inputs in the
  bench gives identical delays to 1 fs.
- strong output: y drives S1 (R_on ~ 1.25 kohm) into C1 = 8 pF; the XOR's own output resistance
  (~0.2 kohm) adds to tau1, so it is kept small.

Measured (scratch_benches/tb_xor.sp.in -> tb_xor_{tt,ss,ff}.sp, 30 fF load, ideal pulse stimulus):

| corner | leading input rises -> y rises | lagging input rises -> y falls | leading falls -> y rises | lagging falls -> y falls |
|---|---|---|---|---|
| tt 27 C 1.80 V | 105 ps | 172 ps | 148 ps | 140 ps |
| ss 125 C 1.71 V | 144 ps | 208 ps | 197 ps | 167 ps |
| ff -40 C 1.89 V | 79 ps | 138 ps | 115 ps | 112 ps |

Output average vs phase (bare XOR, KPD = VDD/pi = 0.573 V/rad at tt): at tt, 0.182 / 0.362 / 0.722 / 1.082 / 1.442 V
for fb lagging ref by 2.5 / 5 / 10 / 15 / 20 ns; ideal 0.180 / 0.360 / 0.720 / 1.080 / 1.440 V. The offset is +2 mV,
constant with phase: the rise/fall delays differ by about 30 ps per pulse. Slope 1.8 V per pi rad, so linear from 0 to 180 deg.
ss (1.71 V): 0.172 ... 1.369 V (slope VDD/pi); ff (1.89 V): 0.191 ... 1.514 V.
The combined XOR + MSSF gain (what the loop sees) is in ../mssf/NOTES.md.
