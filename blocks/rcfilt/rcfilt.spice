* rcfilt -- second-order passive loop filter of rival C (PFD + CP, type II), SKY130
* Pins:
*   vss  - ground (bottom plate of C1, C2; substrate/body of the resistors)
*   vout - filter node = CP output = VCO vcont
* Network: vout -- R1 -- nz -- C1 -- vss ; C2 from vout to vss.
* Sizing: calc/sizing.tcl, reports/sizing.md (rival C: ICP 40 uA, R1 56.2 k, C1 32 units, C2 1 unit).
*   R1 = 56.20 kohm: four res_high_po_0p69 segments in series, each l = 27.8 um
*        (R = rcon 389.9 + 491.36 ohm/um x 27.8 = 14.05 kohm per segment, kit typical; was 4 x 52.0 um).
*   Capacitors as identical unit cells cap_mim_m3_1 11.1 x 11.1 um (2 fF/um2 x area + 0.19 fF/um x
*   perimeter = 0.2549 pF each), one common-centroid array (tcl/mimarray.tcl, 5 x 7 core):
*   C1 = 8.155 pF : 32 units (XC1_0..31) ; C2 = 0.255 pF : 1 unit (XC2)
*   XCD_00..29 : the array's 30 dummy units (28 in the ring + 2 in the core), both plates on vss.
*   XRDa, XRDb : dummy res_high_po segments (same l) at both ends of the resistor row, all
*   terminals on vss. The dummies have no electrical effect; they are listed because they are
*   devices for LVS.
* MIM bottom plate (c1 pin... model pin c1) on vss side; top plate (c0) on the signal.
.subckt rcfilt vss vout
XR1a vout  nr1 vss sky130_fd_pr__res_high_po_0p69 l=27.8
XR1b nr1   nr2 vss sky130_fd_pr__res_high_po_0p69 l=27.8
XR1c nr2   nr3 vss sky130_fd_pr__res_high_po_0p69 l=27.8
XR1d nr3   nz  vss sky130_fd_pr__res_high_po_0p69 l=27.8
XRDa vss vss vss sky130_fd_pr__res_high_po_0p69 l=27.8
XRDb vss vss vss sky130_fd_pr__res_high_po_0p69 l=27.8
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
XC1_10 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_11 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_12 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_13 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_14 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_15 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_16 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_17 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_18 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_19 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_20 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_21 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_22 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_23 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_24 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_25 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_26 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_27 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_28 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_29 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_30 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1_31 nz vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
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
XCD_19 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCD_20 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCD_21 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCD_22 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCD_23 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCD_24 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCD_25 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCD_26 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCD_27 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCD_28 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCD_29 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
.ends rcfilt
