* rcfilt -- second-order passive loop filter of rival C (PFD + CP, type II), SKY130
* Pins:
*   vss  - ground (bottom plate of C1, C2; substrate/body of the resistors)
*   vout - filter node = CP output = VCO vcont
* Network: vout -- R1 -- nz -- C1 -- vss ; C2 from vout to vss.
*   R1 = 103.76 kohm: four res_high_po_0p69 segments in series, each l = 52.0 um
*        (R = rcon 389.9 + 491.36 ohm/um x 52.0 = 25.94 kohm per segment, kit typical).
*   Capacitors as identical unit cells cap_mim_m3_1 11.1 x 11.1 um (2 fF/um2 x area + 0.19 fF/um x
*   perimeter = 0.2549 pF each), one common-centroid array (tcl/mimarray.tcl, 3 x 4 core):
*   C1 = 2.549 pF : 10 units (XC1_0..9) ; C2 = 0.255 pF : 1 unit (XC2)
*   XCD_00..18 : the array's 19 dummy units (18 in the ring + 1 in the core), both plates on vss.
*   XRDa, XRDb : dummy res_high_po segments (same l) at both ends of the resistor row, all
*   terminals on vss. The dummies have no electrical effect; they are listed because they are
*   devices for LVS.
* MIM bottom plate (c1 pin... model pin c1) on vss side; top plate (c0) on the signal.
.subckt rcfilt vss vout
XR1a vout  nr1 vss sky130_fd_pr__res_high_po_0p69 l=52.0
XR1b nr1   nr2 vss sky130_fd_pr__res_high_po_0p69 l=52.0
XR1c nr2   nr3 vss sky130_fd_pr__res_high_po_0p69 l=52.0
XR1d nr3   nz  vss sky130_fd_pr__res_high_po_0p69 l=52.0
XRDa vss vss vss sky130_fd_pr__res_high_po_0p69 l=52.0
XRDb vss vss vss sky130_fd_pr__res_high_po_0p69 l=52.0
XC1_0 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_1 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_2 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_3 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_4 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_5 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_6 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_7 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_8 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_9 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC2 vout vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCD_00 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCD_01 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCD_02 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCD_03 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCD_04 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCD_05 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCD_06 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCD_07 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCD_08 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCD_09 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCD_10 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCD_11 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCD_12 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCD_13 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCD_14 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCD_15 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCD_16 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCD_17 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCD_18 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
.ends rcfilt
