* cp -- charge pump for rival C, ICP = 40 uA (tt), current steering, own resistor bias, SKY130 1.8 V
* Pins:
*   vdd - 1.8 V supply (body of pfets)
*   vss - ground (body of nfets, body of the bias resistors, bottom plate of the MIM)
*   up  - from pfd, high while UP is on  -> skewed inverter -> gsuo (UP output-side steering pfet gate)
*   upb - from pfd, complement of up     -> skewed inverter -> gsud (UP dummy-side steering pfet gate)
*   dn  - from pfd, high while DN is on  -> skewed inverter -> gsdd (DN dummy-side steering nfet gate)
*   dnb - from pfd, complement of dn     -> skewed inverter -> gsdo (DN output-side steering nfet gate)
*   out - to the loop filter (rcfilt vout) and the VCO vcont
* Topology: current steering. The cascoded sources (pfet UP, nfet DN) are ALWAYS on; a
*   differential switch pair at each cascode drain steers the current either to out or to a
*   dummy node vdum. vdum is held at V(out) by a unity-gain follower (two 5-transistor OTAs in
*   parallel, nfet-input and pfet-input, so the follower covers the 0.5..1.3 V range), so the
*   cascode drain nodes pc / nc stay at the same voltage whichever way the current goes: no
*   charge sharing, no source start-up transient. The switch channel charge and gate feedthrough
*   reverse at the end of each pulse, and the UP (pfet, gsuo falling) and DN (nfet, gsdo rising)
*   feedthroughs have opposite signs at the same edge.
*   Both sources steer into vdum between comparisons, so vdum carries only the UP/DN mismatch.
* Bias: Iref from vdd through Rb (res_high_po_0p69, l = 39.7 um, ~19.9 kohm) into a low-voltage
*   cascode diode whose cascode gate sits Rc (l = 11.9 um, ~6.2 kohm) above the mirror gate
*   (nbc = nbg + Iref Rc); an nfet copy of Iref feeds the pfet diode the same way (Rcp).
* Layout dummies: XRDa (l of Rb) and XRDb (l of Rcp), res_high_po at both ends of the resistor
*   row, all terminals on vss: no electrical effect, listed because they are devices for LVS.
.subckt cp vdd vss up upb dn dnb out
* ---- nfet reference branch: vdd - Rb - nbc - Rc - nbg - cascode - mirror - vss
XRb  vdd nbc vss sky130_fd_pr__res_high_po_0p69 l=39.7
XRc  nbc nbg vss sky130_fd_pr__res_high_po_0p69 l=11.9
XN1C nbg nbc nx1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XN1  nx1 nbg vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
* ---- nfet copy feeding the pfet reference diode
XN2C pbc nbc nx2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XN2  nx2 nbg vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XRcp pbg pbc vss sky130_fd_pr__res_high_po_0p69 l=11.9
XRDa vss vss vss sky130_fd_pr__res_high_po_0p69 l=39.7
XRDb vss vss vss sky130_fd_pr__res_high_po_0p69 l=11.9
XP1C pbg pbc px1 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5
XP1  px1 pbg vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5
* ---- UP source (always on): vdd - source - cascode - pc ; steering pair pc -> out / vdum
XUP  pu2 pbg vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5
XUPC pc  pbc pu2 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5
XSUO out  gsuo pc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XSUD vdum gsud pc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
* ---- DN source (always on): nc - cascode - source - vss ; steering pair out / vdum -> nc
XSDO out  gsdo nc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XSDD vdum gsdd nc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XDNC nc  nbc nd2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XDN  nd2 nbg vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
* ---- local switch drivers, skewed for make-before-break steering:
*  pfet pair gates: fast fall (strong nfet), slow rise (weak pfet) -> the pair crosses low, both on
*  nfet pair gates: fast rise (strong pfet), slow fall (weak nfet) -> the pair crosses high, both on
*  the current changes path on the fast edges: UP on = up rising, UP off = upb rising,
*  DN on = dnb falling, DN off = dn falling. Each PFD output drives one inverter (equal loads).
XIUOP gsuo up  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XIUON gsuo up  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XIUDP gsud upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XIUDN gsud upb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XIDOP gsdo dnb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XIDON gsdo dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIDDP gsdd dn  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XIDDN gsdd dn  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* ---- unity-gain follower vdum = V(out): nfet-input OTA || pfet-input OTA (outputs tied)
*  nfet-input: tail 10 uA (nbg, w=2), pair w=4 l=0.5, pfet mirror load; inverting input = vdum
XAT  at  nbg vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XA1  ad  out at  vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
XA2  vdum vdum at vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
XA3  ad  ad  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XA4  vdum ad vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
*  pfet-input: tail 10 uA (pbg, w=7.5), pair w=8 l=0.5, nfet mirror load
XBT  bt  pbg vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5
XB1  bd  out bt  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XB2  vdum vdum bt vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XB3  bd  bd  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XB4  vdum bd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
*  reservoir on vdum
XCD  vdum vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends cp
