* nonoverlap -- two-phase non-overlapping clock generator for the MSSF / SSF switches, SKY130 1.8 V
* Pins:
*   vdd - 1.8 V supply (body of pfets)
*   vss - ground (body of nfets)
*   clk - divider output fb (50 % duty, rail to rail)
*   p1  - phase 1, high while clk is LOW  (minus the gap): drives S1 nfet  (master, samples the XOR onto C1)
*   p1b - complement of p1                                   : drives S1 pfet
*   p2  - phase 2, high while clk is HIGH (minus the gap): drives S2 nfet  (slave, shares C1 onto C2 = vcont)
*   p2b - complement of p2                                   : drives S2 pfet
* Choice of clock/half (thesis 3.1.3, eq. 3.3, docs/refs/000_60f8d9d665645b71.txt:783-804): S1 is on for the
*   half period of fb in which the XOR output is low first and high for the last dphi*T/2pi, i.e. the
*   half that ends on the fb rising edge when fb lags ref (= fb low). S2 then transfers during fb high.
*   (By the symmetry of the XOR waveform, at 2 fREF, the other assignment works equally.)
* Structure: input inverters (ck, ckb); cross-coupled NOR pair n1 = NOR(ck, p2), n2 = NOR(ckb, p1),
*   each followed by two slow (L = 0.65 um) inverters that set the gap, then an output pair:
*   p = 4 inversions after the NOR, pb = 3 inversions + an always-on transmission gate that
*   matches one inverter delay, so that p and pb cross near the same instant.
*   The feedback is taken from the final p node, so the gap includes the output drivers.
.subckt nonoverlap vdd vss clk p1 p1b p2 p2b
* input buffer
XI0P ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XI0N ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XI1P ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XI1N ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* ---- phase 1 branch: n1 = NOR(ck, p2)
XA1P  xa ck  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XA2P  n1 p2  xa  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XA1N  n1 ck  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XA2N  n1 p2  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XA3P  a1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.65
XA3N  a1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65
XA4P  a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.65
XA4N  a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65
XA5P  a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XA5N  a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XA6P  p1 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XA6N  p1 a3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XA7P  a4 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XA7N  a4 a2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XA8N  a4 vdd p1b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XA8P  a4 vss p1b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
* ---- phase 2 branch: n2 = NOR(ckb, p1)
XB1P  xb ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XB2P  n2 p1  xb  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XB1N  n2 ckb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XB2N  n2 p1  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XB3P  b1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.65
XB3N  b1 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65
XB4P  b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.65
XB4N  b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65
XB5P  b3 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XB5N  b3 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XB6P  p2 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XB6N  p2 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XB7P  b4 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XB7N  b4 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XB8N  b4 vdd p2b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XB8P  b4 vss p2b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends nonoverlap
