# div48: transistor-level divide-by-48 (SKY130, 1.8 V)

Pins: `div48 vdd vss clk out outb`, documented in the netlist header. `out` is clk/48 at
50 % duty and `outb` is its complement. The internal phases q1 (/3), t1 (/6), t2 (/12) and
t3 (/24) are also available.

## Design (why)
- The input is buffered by 2 inverters (0.5/1, then 1/2).
- **/3 at the VCO rate**: two TSPC D flip-flops (n 1, p 1.5) in a synchronous 2-bit counter,
  with Q1+ = NOT(Q1 OR Q2) and Q2+ = Q1. The logic is merged into the first TSPC stage of F1
  as NAND(q1b, q2b), so there are no extra gates in the loop. States go 00 → 10 → 01. The
  unused state 11 goes to 01 and then back into the cycle, so the counter self-starts.
- **Four ripple /2 stages** make the final output toggle on the rising edges of a periodic
  signal. The output is therefore 50 % duty (measured 50.0-50.1 %), which is what the XOR PD
  needs.
  - T1 (clocked at f/3, up to 700 MHz) is a TSPC toggle for speed.
  - T2..T4 are **static** master-slave toggles: transmission gates plus clocked-inverter
    keepers. A first all-TSPC version failed at ff/125/1.89 with a 500 MHz input (ratio
    37.7/10.3, 72 % duty): leakage discharged the dynamic nodes of the slow stages, whose
    half-periods are tens of ns. The static stages fixed it.
- No kit standard cells are used; only nfet/pfet_01v8 at L = 0.15. The sizes are in the
  netlist header line.

## Measured (pre-layout, .tran 10p)
Deck: `scratch_benches/run_div.sh`. The clock is an ideal pulse source (a bench stimulus)
with 60 ps edges, or 0.15·T edges above 2.5 GHz, and the load is an inverter 1/0.5. The
ratio is checked as three consecutive output periods divided by Tin.
`run_vd.sh` runs the real vco_csr3 driving div48. Outputs are in `build/scratch/div/`.

- **Divider power at 960 MHz, tt/27/1.8**: 153 µW (i(VDD) average, output load included).
  Examples at other points: 342 µW at 2 GHz ff/-40/1.89, 55-57 µW at 400 MHz.
- **Maximum input frequency that still divides by 48** (pulse source):
  - ff/-40/1.89: 5.0 GHz passes. 5.25 GHz fails: the /3 slips to /4, giving ratio 64.
  - ss/125/1.71: 3.0 GHz passes. 3.125 GHz fails (ratio 56).
  - Both are at least 2.4× the highest VCO frequency at the same corner.
- **Hard check with the real VCO driving the divider** (run_vd.sh, ratio = two output
  periods over the measured VCO period):

| corner | VCO setting | fvco | ratio |
|---|---|---|---|
| ff/-40/1.89 | b=3, Vc=1.8 | 1859.5 MHz | 48.000 / 48.000 |
| ff/125/1.89 (fastest corner found) | b=3, Vc=1.8 | 2097 MHz | 48.000 / 48.000 |
| ss/125/1.71 | b=0, Vc=0 | 602.7 MHz | 48.000 / 48.000 |
| ss/-40/1.71 (slowest corner found) | b=0, Vc=0 | 433.2 MHz | 48.000 / 48.000 |

- **45-corner sweep** (all 5 process × 3 T × 3 VDD):
  - At 2.0 GHz all 45 corners pass, ratio 48/48/48.
  - At 400 MHz, 21 corners pass, including all 15 at 125 C (the leakage case).
  - The 400 MHz run was skipped at the other -40/27 C corners to save time. Leakage is
    lowest there.
  - Decks: `dworker.sh` with `djobs3.txt`.

Not checked: mismatch MC, start-up from arbitrary states beyond what the transient gives,
and post-layout behaviour.
