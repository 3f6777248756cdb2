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
* S1 : TG Wn/L 1.68/0.15, Wp 3.36/0.15 (R_on ~ 1.5 kohm, tau1 = R_on C1 = 12 ns; reports/sizing.md, re-sized to the second VCO)
* S2 : TG Wn/L 0.71/0.15, Wp 1.41/0.15 (R_on ~ 3.6 kohm, settles C2 within T/4)
* Capacitors as identical unit cells cap_mim_m3_1 15.62 x 15.62 um (0.4998 pF each: 2 fF/um2 area
*   + 0.19 fF/um perimeter), drawn as one common-centroid array (tcl/mimarray.tcl, 3 x 6 core):
* C1 = 8.00 pF : 16 units (XC1_00..15) ; C2 = 0.500 pF : 1 unit (XC2; one instance, so that the
*   planted C2 fault of tests/test_4_loops.tcl still sets the whole C2)
* XCD_00..22 : the array's 23 dummy units (22 in the surrounding ring + 1 in the core), both
*   plates on vss (no electrical effect; listed because they are devices for LVS).
* MIM top plate (model pin c0) on the signal node, bottom plate (c1, metal 3) on vss.
.subckt mssf vdd vss vin p1 p1b p2 p2b vout
* S1: vin <-> va
XS1N va p1  vin vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
XS1P va p1b vin vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
* S2: va <-> vout
XS2N vout p2  va vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15
XS2P vout p2b va vdd sky130_fd_pr__pfet_01v8 w=1.41 l=0.15
* C1 (master)
XC1_00 va vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XC1_01 va vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XC1_02 va vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XC1_03 va vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XC1_04 va vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XC1_05 va vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XC1_06 va vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XC1_07 va vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XC1_08 va vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XC1_09 va vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XC1_10 va vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XC1_11 va vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XC1_12 va vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XC1_13 va vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XC1_14 va vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XC1_15 va vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
* C2 (slave = vcont)
XC2 vout vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
* dummies
XCD_00 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCD_01 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCD_02 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCD_03 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCD_04 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCD_05 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCD_06 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCD_07 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCD_08 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCD_09 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCD_10 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCD_11 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCD_12 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCD_13 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCD_14 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCD_15 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCD_16 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCD_17 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCD_18 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCD_19 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCD_20 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCD_21 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCD_22 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
.ends mssf
