* loop_b -- rival B: XOR phase detector + single sampling switch (type-I PLL), SKY130 1.8 V
* The ZOH sampling filter of docs/refs/000_60f8d9d665645b71.txt:470-493 (Fig. 3.3) without the slave stage.
* Pins as loop_a: vdd vss ref b3 b2 b1 b0 out fb vcont.
* Blocks: vco_csr3, div48, xor_pd, nonoverlap (only p2: switch on while fb high), ssf.
.subckt loop_b vdd vss ref b3 b2 b1 b0 out fb vcont
Xvco vdd vss vcont b3 b2 b1 b0 out vco_csr3
Xdiv vdd vss out fb fbb div48
Xpd  vdd vss ref fb xo xor_pd
Xno  vdd vss fb p1 p1b p2 p2b nonoverlap
Xf   vdd vss xo p2 p2b vcont ssf
.ends loop_b
