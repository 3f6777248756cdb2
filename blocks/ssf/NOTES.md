# ssf — single sampling switch (rival B, thesis Fig. 3.3)

Pins: `.subckt ssf vdd vss vin p p_b vout`. p/p_b = S0 nfet/pfet gates, high = on. Fig. 3.3 has S0 on
while VF = fb is high, so use nonoverlap p2/p2b. vout = Vcont = C.
Sizes (reports/sizing.md): S0 TG Wn 0.50/0.15, Wp 1.0/0.15 (R_on ~ 5 kohm, tau 20 ns);
C = 4.00 pF = 4 x cap_mim_m3_1 22.17 x 22.17 um (kit: 2 fF/um2 x area + 0.19 fF/um x perimeter = 1.000 pF each;
each side kept below 30 um).

Measured (scratch_benches/tb_ssf_dc.sp.in, tt, DC input at VT, real nonoverlap phases): pedestal when S0 opens
= -0.059 / -0.011 / +0.061 mV at VT = 0.5 / 0.9 / 1.3 V. It is small because C is large and the TG is small.
The spur of rival B is set by the tracking transient while S0 is on, which is inherent to the architecture
(calc: 1.4 dBc). It is not set by injection. I did not simulate rival B's ripple with the XOR at transistor level.
