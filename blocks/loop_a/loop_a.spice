* loop_a -- rival A: XOR phase detector + master-slave sampling filter (type-I PLL), SKY130 1.8 V
* 20 MHz reference, divide-by-48, 960 MHz out. After Kong/Razavi (docs/refs/000_60f8d9d665645b71.txt:470-525).
* Pins:
*   vdd, vss       - 1.8 V supply, ground (one supply: the loop power is its average current)
*   ref            - 20 MHz reference, rail to rail
*   b3 b2 b1 b0    - VCO coarse band code (chosen by calibration, release 4; set by the bench)
*   out            - 960 MHz output (VCO buffer)
*   fb             - divided output (out / 48, 50 % duty)
*   vcont          - control voltage (C2 of the MSSF), brought out for observation
* Blocks: vco_csr3, div48, xor_pd, nonoverlap (phases from fb: S1 while fb low, S2 while fb high), mssf.
.subckt loop_a vdd vss ref b3 b2 b1 b0 out fb vcont
Xvco vdd vss vcont b3 b2 b1 b0 out vco_csr3
Xdiv vdd vss out fb fbb div48
Xpd  vdd vss ref fb xo xor_pd
Xno  vdd vss fb p1 p1b p2 p2b nonoverlap
Xf   vdd vss xo p1 p1b p2 p2b vcont mssf
.ends loop_a
