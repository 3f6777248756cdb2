* vco_csr3 (second design, issue 11) -- 3-stage current-starved inverter ring VCO, SKY130 1.8 V,
* 960 MHz nominal, 4-bit binary coarse band code + fine tune by vcont.
* Devices: sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8, sky130_fd_pr__res_high_po,
* sky130_fd_pr__cap_mim_m3_1 only (W/L in um). No ideal element.
* Load models in the bench: .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <tt|ss|ff|sf|fs>
*
* Pins of vco_csr3 (unchanged from the first design):
*   vdd   - 1.8 V supply (1.71..1.89 V)
*   vss   - ground; body of all nfets and of the res_high_po resistors
*   vcont - analog fine-tune input, valid range 0.5..1.3 V (higher Vcont = higher f)
*   b3..b0 - coarse band bits, MSB first (digital 0 / vdd); bk adds 2^k units of bias current
*   out   - buffered rail-to-rail output (2 inverters from ring node n3), drives div48 clk
*
* Structure (the layout relies on it): the ring stage is its own subcircuit vco_stage with
* exactly four devices, starver p XMPS (source vdd, gate pb), inverter p XMPR, inverter n XMNR,
* starver n XMNS (source vss, gate nb). vco_csr3 instantiates it three times, XS1 n3->n1,
* XS2 n1->n2, XS3 n2->n3; the ring nodes n1 n2 n3 are vco_csr3-level nets (benches: .ic v(X.n1)=0).
*
* Bias: I(pb) = I_vcont + I_base + sum(bk * 2^k * I_unit), all set by res_high_po (w 0.35)
* resistors into the pfet diode MPD (5/0.3, ONE unit of the starver: each stage's p starver is 16
* units, so the ring gets 16x the reference current per stage and the bias branches stay small).
*   Fine leg MVC 16/0.15 + RVC l=62; base leg RB l=220 + always-on switch MSB; band legs
*   RB0..RB3 l = 124/62/31/15.5 with nfet switches at the vss end.
*   nb: MPM (one pfet unit) -> MND (one nfet starver unit, diode) on nb, decoupled by the nfet
*   MOS capacitor MCN (6 x 10/10, ~5 pF): nb's noise (MND, MPM) is common to the 48 nfet starver
*   units of the three stages; the capacitor shunts it above ~10 MHz (pole gm(MND)/C) and holds
*   nb against the ring's Cgd kicks. (An RC variant with 50 k in series measured worse: NOTES.md.)
*   MIM XCPB (20x20 um, ~0.8 pF) decouples pb to vdd against the ring's Cgd kicks.
* Ring: starvers p 16 x 5/0.3, n 16 x 2.5/0.3; inverters p 12 x 1/0.3, n 12 x 0.5/0.3.
*   Inverter L=0.3 (not 0.22): shorter inverters fell into a small-swing crowbar regime at low
*   current at ff/125 (frequency rising as the current fell). Sizes: blocks/vco_csr3/NOTES.md.
* Buffer: first inverter 2/0.15 + 1/0.15 on n3, identical dummies on n1 and n2 (equal ring
*   loading); second inverter 4/0.15 + 2/0.15 drives out.
* Junction areas ad/as/pd/ps per finger (0.29 um diffusion length).
.subckt vco_stage vdd vss in out pb nb
XMPS ps pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16
XMPR out in ps vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12
XMNR out in ns vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=12
XMNS ns nb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=16
.ends vco_stage
.subckt vco_csr3 vdd vss vcont b3 b2 b1 b0 out
XMVC pb vcont svc vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRVC svc vss vss sky130_fd_pr__res_high_po w=0.35 l=62
XRB pb sb vss sky130_fd_pr__res_high_po w=0.35 l=220
XMSB sb vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRB0 pb s0 vss sky130_fd_pr__res_high_po w=0.35 l=124
XMS0 s0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB1 pb s1 vss sky130_fd_pr__res_high_po w=0.35 l=62
XMS1 s1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB2 pb s2 vss sky130_fd_pr__res_high_po w=0.35 l=31
XMS2 s2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRB3 pb s3 vss sky130_fd_pr__res_high_po w=0.35 l=15.5
XMS3 s3 b3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPM nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMND nb nb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
XCPB pb vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMCN vss nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6
XS1 vdd vss n3 n1 pb nb vco_stage
XS2 vdd vss n1 n2 pb nb vco_stage
XS3 vdd vss n2 n3 pb nb vco_stage
XMBP11 dm1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN11 dm1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP12 dm2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN12 dm2 n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP13 bm n3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN13 bm n3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP2 out bm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBN2 out bm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vco_csr3
