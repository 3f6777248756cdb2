* loop_c -- rival C: PFD + charge pump + second-order RC filter (type-II PLL), SKY130 1.8 V
* Pins as loop_a: vdd vss ref b3 b2 b1 b0 out fb vcont.
* Blocks: vco_csr3, div48, pfd, cp (40 uA, own resistor bias), rcfilt (R1 56.2 k, C1 8.16 p, C2 0.255 p: reports/sizing.md, re-sized to the second VCO).
.subckt loop_c vdd vss ref b3 b2 b1 b0 out fb vcont
Xvco vdd vss vcont b3 b2 b1 b0 out vco_csr3
Xdiv vdd vss out fb fbb div48
Xpfd vdd vss ref fb up upb dn dnb pfd
Xcp  vdd vss up upb dn dnb vcont cp
Xf   vss vcont rcfilt
.ends loop_c
