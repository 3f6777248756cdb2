* mssf_ideal: bench stand-in for blocks/mssf with LINEAR switches (voltage-controlled, R_on as sized:
* S1 1250 ohm, S2 3571 ohm, off 1 Tohm) and ideal capacitors C1 = 8 pF, C2 = 0.5 pF: the circuit
* eq. 3.3-3.4 assume (docs/refs/000_60f8d9d665645b71.txt:733-804). Same pins as mssf.
.subckt mssf vdd vss vin p1 p1b p2 p2b vout
S1 vin va p1 vss s1mod
S2 va vout p2 vss s2mod
C1 va vss 8p
C2 vout vss 0.5p
.model s1mod sw vt=0.9 vh=0.05 ron=1250 roff=1e12
.model s2mod sw vt=0.9 vh=0.05 ron=3571 roff=1e12
.ends mssf
