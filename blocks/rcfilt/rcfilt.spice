* rcfilt -- second-order passive loop filter of rival C (PFD + CP, type II), SKY130
* Pins:
*   vss  - ground (bottom plate of C1, C2; substrate/body of the resistors)
*   vout - filter node = CP output = VCO vcont
* Network: vout -- R1 -- nz -- C1 -- vss ; C2 from vout to vss.
*   R1 = 103.76 kohm: four res_high_po_0p69 segments in series, each l = 52.0 um
*        (R = rcon 389.9 + 491.36 ohm/um x 52.0 = 25.94 kohm per segment, kit typical).
*   C1 = 2.55 pF : 2 x cap_mim_m3_1 25.06 x 25.06 um (2 fF/um2 x area + 0.19 fF/um x perimeter = 1.275 pF each)
*   C2 = 0.25 pF : 1 x cap_mim_m3_1 11.0 x 11.0 um (0.250 pF)
* MIM bottom plate (c1 pin... model pin c1) on vss side; top plate (c0) on the signal.
.subckt rcfilt vss vout
XR1a vout  nr1 vss sky130_fd_pr__res_high_po_0p69 l=52.0
XR1b nr1   nr2 vss sky130_fd_pr__res_high_po_0p69 l=52.0
XR1c nr2   nr3 vss sky130_fd_pr__res_high_po_0p69 l=52.0
XR1d nr3   nz  vss sky130_fd_pr__res_high_po_0p69 l=52.0
XC1a nz   vss sky130_fd_pr__cap_mim_m3_1 w=25.06 l=25.06
XC1b nz   vss sky130_fd_pr__cap_mim_m3_1 w=25.06 l=25.06
XC2  vout vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
.ends rcfilt
