#!/usr/bin/env python3
"""TIE of a locked record over sub-windows, with three ideal clocks (numpy only).
Input: the loop bench's TIE series (jitter.py --series: t_us tie_ps per output edge, already taken
against the least-squares clock of the whole record). For each window t0..t1 (us, relative to the
record start) prints, one line per window:
  ls    rms TIE against the least-squares clock of the window (phase and period fitted: the bench's estimator)
  ends  rms TIE against the clock through the window's first and last edge, mean removed (the study's estimator)
  quad  rms residual after a quadratic fit (what is left once a slow settling curvature is removed too)
  slope the fitted frequency offset of the window (ppm) -- a record still settling shows a slope change
  per   the part of the ls TIE that repeats every reference period (--n edges: the mean TIE of each of the
        N edge positions within a reference period; reference ripple, divider pattern) and
  aper  the rest (rms), ls^2 = per^2 + aper^2
Output: key=value pairs per window to stdout (and --out file, appended)."""
import argparse
import numpy as np
ap = argparse.ArgumentParser()
ap.add_argument("series"); ap.add_argument("--win", action="append", required=True, help="t0,t1 in us")
ap.add_argument("--f0", type=float, default=960e6); ap.add_argument("--n", type=int, default=48); ap.add_argument("--out"); ap.add_argument("--label", default="")
a = ap.parse_args()
d = np.loadtxt(a.series)
t, x = d[:, 0], d[:, 1]
lines = []
for w in a.win:
    t0, t1 = (float(v) for v in w.split(","))
    m = (t >= t0) & (t <= t1)
    tt, xx = t[m], x[m]
    k = np.arange(len(xx))
    p = np.polyfit(k, xx, 1); ls = xx - np.polyval(p, k)
    ends = xx - xx[0] - k * (xx[-1] - xx[0]) / (len(xx) - 1); ends -= ends.mean()
    q = xx - np.polyval(np.polyfit(k, xx, 2), k)
    m0 = (len(ls) // a.n) * a.n
    prof = ls[:m0].reshape(-1, a.n).mean(axis=0)
    per = np.sqrt(np.mean(prof ** 2)); aper = np.sqrt(max(0.0, np.mean(ls ** 2) - per ** 2))
    s = "%s win=%s,%s n=%d ls=%.4g ends=%.4g quad=%.4g slope_ppm=%.4g per=%.4g aper=%.4g" % (a.label, t0, t1, len(xx),
        np.sqrt(np.mean(ls ** 2)), np.sqrt(np.mean(ends ** 2)), np.sqrt(np.mean(q ** 2)), 1e-12 * p[0] * a.f0 * 1e6, per, aper)
    lines.append(s); print(s)
if a.out:
    with open(a.out, "a") as f:
        f.write("\n".join(lines) + "\n")
