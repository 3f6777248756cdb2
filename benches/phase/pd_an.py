#!/usr/bin/env python3
"""Detector-alone analysis (tb_pd.sp), numpy only. Last full reference period of the record:
  vcont    Vcont (C2), mean over the last period (V)
  v1       VA when S1 opens (end of its window) (V)
  dphi     fb rising edge after ref rising edge at VDD/2 (deg)
  win_ns   S1 window: p1 above VDD/2 (ns); tail_ns: S1 still on after the XOR falls (ns)
  xo_hi / xo_lo  XOR output level, mean over the middle of its high / low intervals in the window (V)
  tau_up_ns / tau_dn_ns  equivalent linear time constants of VA in the window: the XOR-high part
           (charge toward the XOR's high level) and the XOR-low part (discharge toward its low level),
           each from the segment's end points: t / ln((Vtarget - Vstart)/(Vtarget - Vend))
  tau_upv_ns / tau_dn0_ns  the same toward the rails eq. 3.3 assumes (VDD and 0): the tau eq. 3.3 would need
  r_up     tau_upv / C1 (C1 = --c1); xo_peak: the XOR output's highest level while it charges C1
  i_vc_na  mean current into Vcont's load other than C2 (not measured here: 0)
"""
import argparse
import numpy as np
ap = argparse.ArgumentParser()
ap.add_argument("wave"); ap.add_argument("--vdd", type=float, default=1.8)
ap.add_argument("--tref", type=float, default=50e-9); ap.add_argument("--c1", type=float, default=8e-12)
ap.add_argument("--out", required=True)
a = ap.parse_args()
d = np.loadtxt(a.wave, skiprows=1)
t, ref, fb, xo, va, vc, p1 = (d[:, i] for i in range(7))
h = a.vdd / 2
def cross(v, rising=True):
    if rising: i = np.nonzero((v[:-1] < h) & (v[1:] >= h))[0]
    else: i = np.nonzero((v[:-1] >= h) & (v[1:] < h))[0]
    return t[i] + (h - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
T = a.tref
t1 = t[-1] - 0.2e-9
t0 = t1 - T
r = cross(ref); f = cross(fb)
fr = f[(f > t0 - T) & (f < t1)][-1]          # last fb rise in the record
rr = r[r <= fr][-1]                           # reference rise before it
dphi = 360.0 * (fr - rr) / T
m = (t >= t0) & (t <= t1)
res = {"vcont": vc[m].mean(), "dphi": dphi}
# S1 window ending near fr
p1r = cross(p1); p1f = cross(p1, False)
we = p1f[p1f > fr - 5e-9][0]; ws = p1r[p1r < we][-1]
xf = cross(xo, False); xr = cross(xo)
xfall = xf[(xf > ws) & (xf < we + 5e-9)]
xrise = xr[(xr > ws - 1e-9) & (xr < we)]
res["win_ns"] = 1e9 * (we - ws)
res["tail_ns"] = 1e9 * (we - xfall[0]) if len(xfall) else float("nan")
iend = np.searchsorted(t, we); res["v1"] = va[iend]
def at(tt): return np.interp(tt, t, va)
if len(xrise) and len(xfall):
    tr, tf = xrise[-1], xfall[0]
    hi = (t > tr + 0.3 * (tf - tr)) & (t < tr + 0.7 * (tf - tr))
    lo = (t > ws + 0.2 * (tr - ws)) & (t < ws + 0.8 * (tr - ws))
    res["xo_hi"] = xo[hi].mean(); res["xo_lo"] = xo[lo].mean()
    # charge: from the XOR's rise to its fall, toward xo_hi; discharge: window start to XOR rise, toward xo_lo
    vs, ve = at(tr), at(tf)
    res["tau_up_ns"] = 1e9 * (tf - tr) / np.log((res["xo_hi"] - vs) / (res["xo_hi"] - ve))
    vs2, ve2 = at(ws), at(tr)
    res["tau_dn_ns"] = (1e9 * (tr - ws) / np.log((vs2 - res["xo_lo"]) / (ve2 - res["xo_lo"]))) if ve2 > res["xo_lo"] else 0.0
    # XOR output's mean level while it charges C1, and the peak
    res["xo_peak"] = xo[(t > tr) & (t < tf)].max()
    # the same against the rails eq. 3.3 assumes (charge toward VDD, discharge toward 0)
    res["tau_upv_ns"] = 1e9 * (tf - tr) / np.log((a.vdd - vs) / (a.vdd - ve))
    res["tau_dn0_ns"] = 1e9 * (tr - ws) / np.log(vs2 / max(ve2, 1e-6))
    res["r_up"] = res["tau_upv_ns"] * 1e-9 / a.c1
    res["va_start"] = vs2; res["va_xrise"] = vs
with open(a.out, "w") as o:
    for k, v in res.items():
        print(k, "%.6g" % v, file=o)
