* xor_pd -- static CMOS XOR phase detector (rivals A and B), SKY130 1.8 V
* Pins:
*   vdd - 1.8 V supply (body of pfets)
*   vss - ground (body of nfets)
*   a   - reference input (rail-to-rail, 20 MHz)
*   b   - divider feedback fb (rail-to-rail, 50 % duty)
*   y   - a XOR b, rail-to-rail, strong output (drives S1 of the MSSF into C1 = 8 pF:
*         its on-resistance adds to R_on(S1) = 1250 ohm, so it is kept to ~0.2 kohm)
* Structure: each input has its own identical inverter (a->ab, b->bb); a complementary
*   XNOR core; output inverter y = NOT xnor.  Balanced for a and b: every core branch is
*   split into two parallel halves with the stack order swapped (a-b / b-a, ab-bb / bb-ab),
*   so a and b see the same gate load, the same stack position and the same path depth.
* Devices: nfet_01v8 / pfet_01v8, L = 0.15 um. W in um.
.subckt xor_pd vdd vss a b y
* input inverters (identical)
XIAP ab a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XIAN ab a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XIBP bb b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XIBN bb b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* XNOR core: xn low when a != b, high when a == b
* pull-down (a != b): a.bb + ab.b ; each branch as two half-branches with swapped order
XN1 xn a  n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XN2 n1 bb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XN3 xn bb n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XN4 n2 a  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XN5 xn ab n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XN6 n3 b  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XN7 xn b  n4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XN8 n4 ab vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* pull-up (a == b): a.b + ab.bb through pfets gated by the complements: (ab + bb)... series
* pfet pairs: (ab,bb) conduct when a=b=1 ; (a,b) conduct when a=b=0
XP1 xn ab p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XP2 p1 bb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XP3 xn bb p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XP4 p2 ab vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XP5 xn a  p3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XP6 p3 b  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XP7 xn b  p4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XP8 p4 a  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
* output inverter: y = a XOR b
XOP y xn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15
XON y xn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
.ends xor_pd
