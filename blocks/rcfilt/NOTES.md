# rcfilt — second-order RC loop filter (rival C)

Pins: `.subckt rcfilt vss vout`. vout -- R1 -- C1 -- vss, C2 vout -- vss.
- R1 = 103.76 kohm: 4 x res_high_po_0p69 in series, l = 52.0 um each. The kit model is
  rcon 389.9 ohm + 491.36 ohm/um x l = 25.94 kohm per segment, 103.76 kohm in total, 208 um of body.
  The body terminal is on vss.
- C1 = 2.55 pF: 2 x cap_mim_m3_1 25.06 x 25.06 um (1.275 pF each). C2 = 0.25 pF: cap_mim_m3_1 11.0 x 11.0 um.
  Top plate (model pin c0) is on the signal side.
Measured (scratch_benches/tb_ac.sp, tt, AC current into vout): C1 + C2 seen at 10 kHz = 2.806 pF
(target 2.80 pF); |Z| = 574 k / 106 k / 51.7 kohm at 0.1 / 1 / 10 MHz. These match the ideal R1, C1, C2 network:
at 10 MHz, (R1 + 1/jwC1) || 1/jwC2 gives about 54 kohm, and the kit's
voltage and temperature coefficients (tc1 0.514e-3/K) come with the model.
