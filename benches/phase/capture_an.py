#!/usr/bin/env python3
"""Band-0 capture run of capture0.tcl (tb_lock wave: v(ref) v(fb) v(vcont) v(out) ...), numpy only.
Prints, per block of --blk us: mean Vcont, mean divided frequency error against fREF (%), the divider
phase after the reference (deg, rising edges) and its drift (deg per reference period)."""
import argparse
import numpy as np
ap = argparse.ArgumentParser()
ap.add_argument("wave"); ap.add_argument("--vdd", type=float, default=1.8); ap.add_argument("--fref", type=float, required=True)
ap.add_argument("--blk", type=float, default=0.1)
a = ap.parse_args()
d = np.loadtxt(a.wave, skiprows=1)
t, ref, fb, vc = d[:, 0], d[:, 1], d[:, 2], d[:, 3]
h = a.vdd / 2
def rising(v):
    i = np.nonzero((v[:-1] < h) & (v[1:] >= h))[0]
    return t[i] + (h - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
tr, tf = rising(ref), rising(fb)
T = 1 / a.fref
idx = np.searchsorted(tr, tf) - 1
ok = idx >= 0
ph = np.full(len(tf), np.nan); ph[ok] = 360 * (tf[ok] - tr[idx[ok]]) / T
for s in np.arange(0, t[-1] - 1e-9, a.blk * 1e-6):
    m = (tf >= s) & (tf < s + a.blk * 1e-6)
    mv = (t >= s) & (t < s + a.blk * 1e-6)
    if m.sum() < 2: 
        print("%.2f-%.2f us  Vcont %.3f  (fewer than 2 divider edges)" % (s * 1e6, (s + a.blk * 1e-6) * 1e6, vc[mv].mean())); continue
    per = np.diff(tf[m]).mean()
    p = np.unwrap(np.radians(ph[m])) * 180 / np.pi
    print("%.2f-%.2f us  Vcont %.4f (min %.3f max %.3f)  f_div err %+.4f %%  phase %6.1f deg  drift %+.3f deg/period" % (
        s * 1e6, (s + a.blk * 1e-6) * 1e6, vc[mv].mean(), vc[mv].min(), vc[mv].max(), 100 * (T / per - 1), p.mean() % 360,
        (p[-1] - p[0]) / max(1, m.sum() - 1)))
