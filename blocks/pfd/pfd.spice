* pfd -- phase-frequency detector (rival C): two resettable D=1 flip-flops + AND reset with delay, SKY130 1.8 V
* Pins:
*   vdd - 1.8 V supply (body of pfets)
*   vss - ground (body of nfets)
*   ref - reference clock (20 MHz, rising edges count)
*   fb  - divider output (rising edges count)
*   up  - high from a ref rising edge until reset          (to CP UP switch, nfet-polarity)
*   upb - complement of up, edge-aligned by a dummy TG     (to CP UP pfet switch gate)
*   dn  - high from an fb rising edge until reset          (to CP DN nfet switch gate)
*   dnb - complement of dn, edge-aligned by a dummy TG
* Flip-flop (one per input, D tied high, TSPC-style, own design):
*   stage 1: x precharges high through two series pfets (gates rst, clk) while clk is low and rst is
*            low; an nfet (gate rst) clears x. stage 2: y is pulled low through two series nfets (gates
*            clk, x) on the clk rising edge when x is high; a pfet (gate x) sets y high when x is low
*            (reset). q = NOT y. A weak long pfet keeper (gate q) holds y high while clk is low.
* Reset: rst = AND(q_up, q_dn) = NAND + 3 inverters; the two slow (L = 0.35 um) inverters set the
*   reset pulse (~0.25 ns at tt) so both CP branches turn fully on at zero phase error (no dead zone).
* Outputs: q -> inv -> inv -> up ; q -> inv -> TG(always on) -> upb (same for dn).
.subckt pfd vdd vss ref fb up upb dn dnb
* ---------- UP flip-flop (clk = ref)
XU1P  ux1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XU2P  ux  ref ux1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XU1N  ux  rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XU3P  uy  ux  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XU2N  uy  ref uy1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XU3N  uy1 ux  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XUKP  uy  uq  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
XU4P  uq  uy  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XU4N  uq  uy  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* ---------- DN flip-flop (clk = fb), identical
XD1P  dx1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XD2P  dx  fb  dx1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XD1N  dx  rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XD3P  dy  dx  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XD2N  dy  fb  dy1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XD3N  dy1 dx  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XDKP  dy  dq  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
XD4P  dq  dy  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XD4N  dq  dy  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* ---------- reset: NAND(uq, dq) -> 3 inverters (two slow) -> rst
XRN1P rn uq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XRN2P rn dq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XRN1N rn uq rn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XRN2N rn1 dq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XR1P  r1 rn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35
XR1N  r1 rn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
XR2P  r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35
XR2N  r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
XR3P  rst r2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XR3N  rst r2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* ---------- output drivers, UP
XUO1P uo1 uq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XUO1N uo1 uq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XUO2P up  uo1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XUO2N up  uo1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XUO3P uo3 uq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XUO3N uo3 uq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XUTN  uo3 vdd upb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XUTP  uo3 vss upb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
* ---------- output drivers, DN
XDO1P do1 dq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XDO1N do1 dq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XDO2P dn  do1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XDO2N dn  do1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XDO3P do3 dq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XDO3N do3 dq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XDTN  do3 vdd dnb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XDTP  do3 vss dnb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends pfd
