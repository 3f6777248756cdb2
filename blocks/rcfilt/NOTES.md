# rcfilt — second-order RC loop filter (rival C)

Pins: `.subckt rcfilt vss vout`. vout -- R1 -- C1 -- vss, C2 vout -- vss.
Sizing: calc/sizing.tcl (reports/sizing.md, rival C, re-sized to the second VCO: ICP 40 uA,
R1 56.2 k, C1 32 units, C2 1 unit; zero 0.347 MHz, third pole 11.5 MHz).
- R1 = 56.20 kohm: 4 x res_high_po_0p69 in series, l = 27.8 um each (was 52.0 um, 103.76 kohm). The kit
  model is rcon 389.9 ohm + 491.36 ohm/um x l = 14.05 kohm per segment, 56.20 kohm in total, 111.2 um of
  body. The body terminal is on vss. Two dummy segments XRDa/XRDb of the same l (all terminals vss).
- C1 = 8.155 pF: 32 units cap_mim_m3_1 11.1 x 11.1 um (2 fF/um2 x area + 0.19 fF/um x perimeter =
  0.2549 pF each; was 10 units, 2.549 pF). C2 = 0.255 pF: 1 unit (unchanged). Top plate (model pin c0)
  is on the signal side. 30 dummy units XCD_00..29 (vss vss), as many as the array draws
  (`mim::pattern {nz 32 vout 1}`: 5 x 7 core, 28 ring + 2 core dummies; LAYOUT.md).
Measured (AC deck build/rcfilt_ac/tb_ac.sp, generated, not committed: `.lib sky130.lib.spice tt`, 27 C,
the block netlist, 1 A AC into vout, vout held at 0.9 V DC through 1 Tohm), 32-unit C1:
C1 + C2 from Im(Z) at 1 and 10 kHz = 8.362 pF (ideal 8.410 pF from the 2 fF/um2 + 0.19 fF/um
figures: the simulation model also has m3_dw = -0.025 um, i.e. 11.075 um sides, 8.373 pF);
|Z| = 1.904 M / 197.5 k / 55.9 k / 40.3 kohm at 0.01 / 0.1 / 1 / 10 MHz, against 1.893 M / 196.9 k /
57.5 k / 41.1 kohm for the ideal (R1 + 1/jwC1) || 1/jwC2 with R1 56.20 k, C1 8.155 p, C2 0.255 p
(the kit's voltage and temperature coefficients, tc1 0.514e-3/K, come with the model).
Earlier (2 x 25.06 um C1, 11.0 um C2, R1 4 x 52.0 um; scratch_benches/tb_ac.sp, tt): C1 + C2 at 10 kHz
= 2.806 pF (target 2.80 pF); |Z| = 574 k / 106 k / 51.7 kohm at 0.1 / 1 / 10 MHz.
