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
* C  = 4.00 pF : 4 x cap_mim_m3_1 22.17 x 22.17 um (1.000 pF each), top plate (c0) on vout.
.subckt ssf vdd vss vin p p_b vout
XS0N vout p   vin vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XS0P vout p_b vin vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XCa vout vss sky130_fd_pr__cap_mim_m3_1 w=22.17 l=22.17
XCb vout vss sky130_fd_pr__cap_mim_m3_1 w=22.17 l=22.17
XCc vout vss sky130_fd_pr__cap_mim_m3_1 w=22.17 l=22.17
XCd vout vss sky130_fd_pr__cap_mim_m3_1 w=22.17 l=22.17
.ends ssf
