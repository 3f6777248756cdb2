* vco_csr3 -- 3-stage current-starved inverter ring VCO, SKY130 1.8 V, 960 MHz nominal,
* 4-bit binary coarse band code + low-gain fine tune (KVCO ~150-250 MHz/V at 960 MHz).
* Devices: sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8, sky130_fd_pr__res_high_po only (W/L in um).
* Load models in the bench: .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <tt|ss|ff|sf|fs>
*
* Pins:
*   vdd   - 1.8 V supply (1.71..1.89 V)
*   vss   - ground; also body of all nfets and of the res_high_po resistors
*   vcont - analog fine-tune input, valid range 0.5..1.3 V (higher Vcont = higher f)
*   b3    - coarse band bit, MSB (digital, 0 / vdd), adds 8 units of starving current
*   b2    - coarse band bit (0 / vdd), adds 4 units
*   b1    - coarse band bit (0 / vdd), adds 2 units
*   b0    - coarse band bit, LSB (0 / vdd), adds 1 unit
*   out   - buffered rail-to-rail ring output (2 inverters from ring node n3), drives div48 clk
*
* Bias: I(pb) = I_vcont + I_base + sum(bk * 2^k * I_lsb), all set by res_high_po (w 0.35) resistors
* and summed into the pfet diode MPD (4 x 5/0.3, the same unit as the ring pfet starvers, so the
* ring gets 1/4 of the bias current and the mirror does not depend on W binning).
*   Fine leg: MVC 16/0.15 (wide, short: lowest Vth, knee of the V-to-I as low as possible) degenerated
*     by RVC l=15 (~16 k). Weak, nearly linear above the knee: I ~ (Vc - Vgs)/RVC. Sets KVCO.
*   Base leg: RB l=14.5 (~15 k) + always-on switch MSB (gate vdd): band 0 still oscillates and its
*     bottom stays <= 816 MHz at ff/125/1.89.
*   Band legs: resistors binary weighted by length, RB0 l=30, RB1 l=15, RB2 l=7.5, RB3 l=3.75
*     (~31k/16k/8k/4k); nfet switches at the vss end (full Vgs = vdd, Ron << R), widths 1/1/2/4.
*   MPM 5/0.3 -> MND 2.5/0.3 diode gives nbias (nb) 1:1 with the ring nfet starvers 2.5/0.3.
* Ring: inverters p 1/0.22, n 0.5/0.22 (L=0.22, not 0.15: with 0.15 the ring latched at its
*   symmetric DC point at low current at hot fast corners, ff/125 band 0); starvers p 5/0.3, n 2.5/0.3
*   (wide for headroom: lower Vsg at the top bands of ss/-40/1.71).
* Buffer: first inverter 1/0.15 + 0.5/0.15 on n3, identical dummies on n1 and n2 (equal ring loading);
*   second inverter 3/0.15 + 1.5/0.15 drives out. Unchanged from the first design.
* Internal nodes: n1 n2 n3 ring; ps*/ns* starved sources; pb nb bias; svc sb s0..s3 leg nodes;
*   bm buffer middle; dm1 dm2 dummy loads.
* A symmetric ring can sit at its metastable point in SPICE: benches give .ic v(X.n1)=0.
* Junction areas ad/as/pd/ps are given (0.29 um diffusion length: ad = 0.29*W, pd = 2*(W+0.29)).
* Sizes were found by hand iteration on the tuning bench (blocks/vco_csr3/NOTES.md).
.subckt vco_csr3 vdd vss vcont b3 b2 b1 b0 out
* --- V-to-I: fine (Vcont) leg, base leg and binary band legs into the pfet diode pb
XMVC pb vcont svc vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRVC svc vss vss sky130_fd_pr__res_high_po w=0.35 l=15
XRB pb sb vss sky130_fd_pr__res_high_po w=0.35 l=14.5
XMSB sb vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB0 pb s0 vss sky130_fd_pr__res_high_po w=0.35 l=30
XMS0 s0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB1 pb s1 vss sky130_fd_pr__res_high_po w=0.35 l=15
XMS1 s1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB2 pb s2 vss sky130_fd_pr__res_high_po w=0.35 l=7.5
XMS2 s2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRB3 pb s3 vss sky130_fd_pr__res_high_po w=0.35 l=3.75
XMS3 s3 b3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- bias diode (4 x starver unit) and nbias mirror
XMPD pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4
XMPM nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMND nb nb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
* --- 3-stage current-starved ring n1->n2->n3->n1
XMPS1 ps1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPR1 n1 n3 ps1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR1 n1 n3 ns1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.22 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNS1 ns1 nb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMPS2 ps2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPR2 n2 n1 ps2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR2 n2 n1 ns2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.22 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNS2 ns2 nb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMPS3 ps3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPR3 n3 n2 ps3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR3 n3 n2 ns3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.22 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNS3 ns3 nb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
* --- output buffer from n3 (first inverter replicated on n1,n2 as dummy load)
XMBP11 dm1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN11 dm1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBP12 dm2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN12 dm2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBP13 bm n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN13 bm n3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBP2 out bm vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMBN2 out bm vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends vco_csr3
