* ssf -- single-switch sampling filter (rival B; thesis Fig. 3.3, docs/refs/000_60f8d9d665645b71.txt:470-493), SKY130
* Pins:
*   vdd  - 1.8 V supply (body of the switch pfet)
*   vss  - ground (body of the switch nfet; bottom plate of C)
*   vin  - XOR output VX
*   p    - S0 nfet gate, high = S0 on: VF of Fig. 3.3 = the divider output fb (S0 on while fb high,
*          T_REF/2), e.g. nonoverlap p2
*   p_b  - S0 pfet gate (complement of p), e.g. nonoverlap p2b
*   vout - Vcont (C node, to the VCO's capacitive control input)
* S0 : TG Wn/L 0.50/0.15, Wp 1.0/0.15 (R_on ~ 5 kohm, tau = R_on C = 20 ns; reports/sizing.md)
* C  = 4.01 pF : 16 identical unit cells cap_mim_m3_1 11.0 x 11.0 um (0.2504 pF each), top plate (c0)
*   on vout, drawn as one common-centroid array (tcl/mimarray.tcl, 4 x 4 core)
* XCD_00..19 : the array's 20 dummy units (the surrounding ring), both plates on vss (no
*   electrical effect; listed because they are devices for LVS).
.subckt ssf vdd vss vin p p_b vout
XS0N vout p   vin vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XS0P vout p_b vin vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XC_00 vout vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XC_01 vout vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XC_02 vout vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XC_03 vout vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XC_04 vout vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XC_05 vout vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XC_06 vout vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XC_07 vout vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XC_08 vout vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XC_09 vout vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XC_10 vout vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XC_11 vout vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XC_12 vout vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XC_13 vout vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XC_14 vout vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XC_15 vout vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XCD_00 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XCD_01 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XCD_02 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XCD_03 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XCD_04 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XCD_05 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XCD_06 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XCD_07 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XCD_08 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XCD_09 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XCD_10 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XCD_11 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XCD_12 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XCD_13 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XCD_14 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XCD_15 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XCD_16 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XCD_17 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XCD_18 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XCD_19 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
.ends ssf
