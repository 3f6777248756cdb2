* mssf -- master-slave sampling filter (rival A; thesis Fig. 3.4, docs/refs/000_60f8d9d665645b71.txt:495-520), SKY130
* Pins:
*   vdd  - 1.8 V supply (body of the switch pfets)
*   vss  - ground (body of the switch nfets; bottom plates of C1, C2)
*   vin  - XOR output VX
*   p1   - S1 nfet gate (high = S1 on) ; from nonoverlap: fb low
*   p1b  - S1 pfet gate (complement of p1)
*   p2   - S2 nfet gate (high = S2 on) ; from nonoverlap: fb high
*   p2b  - S2 pfet gate (complement of p2)
*   vout - Vcont (C2 node, to the VCO's capacitive control input)
* Internal node va = master capacitor C1 (VA in the thesis).
* S1 : TG Wn/L 2.02/0.15, Wp 4.04/0.15 (R_on ~ 1.25 kohm, tau1 = R_on C1 = 10 ns; reports/sizing.md)
* S2 : TG Wn/L 0.71/0.15, Wp 1.41/0.15 (R_on ~ 3.6 kohm, settles C2 within T/4)
* C1 = 8.00 pF : 5 x cap_mim_m3_1 28.1 x 28.1 um (1.601 pF each: 2 fF/um2 area + 0.19 fF/um perimeter)
* C2 = 0.50 pF : 1 x cap_mim_m3_1 15.62 x 15.62 um (0.500 pF)
* MIM top plate (model pin c0) on the signal node, bottom plate (c1, metal 3) on vss.
.subckt mssf vdd vss vin p1 p1b p2 p2b vout
* S1: vin <-> va
XS1N va p1  vin vss sky130_fd_pr__nfet_01v8 w=2.02 l=0.15
XS1P va p1b vin vdd sky130_fd_pr__pfet_01v8 w=4.04 l=0.15
* S2: va <-> vout
XS2N vout p2  va vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15
XS2P vout p2b va vdd sky130_fd_pr__pfet_01v8 w=1.41 l=0.15
* C1 (master)
XC1a va vss sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1
XC1b va vss sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1
XC1c va vss sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1
XC1d va vss sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1
XC1e va vss sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1
* C2 (slave = vcont)
XC2 vout vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
.ends mssf
