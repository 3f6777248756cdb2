#!/usr/bin/env python3
"""PSD by FFT (numpy only: Welch average, Hann window, 50 % overlap) of the columns of an ngspice
wrdata file (single time scale), for the trnoise calibration (tb_calib). Prints "key value" lines.

  --mode unit   columns: white-only node, 1/f-only node (both into a 1 ohm noiseless resistor).
                white_ratio = measured / (2 NA^2 NT) over 10 MHz..2 GHz;
                flick_c     = <PSD(f) f^alpha> / NAMP^2 over 1..100 MHz (the generator's scale)
  --mode check  column: stand-in node. Ratio of measured PSD to the .noise output density
                (--noise file: f, onoise in V/rtHz) per decade band; prints band_<k> dB and the
                worst |dB|; --psdout writes f, measured, .noise for the report.
"""
import argparse, builtins
import numpy as np

def welch(x, fs, nper):
    w = np.hanning(nper)
    step = nper // 2
    segs = range(0, len(x) - nper + 1, step)
    acc = np.zeros(nper // 2 + 1)
    for s in segs:
        seg = x[s:s + nper]
        seg = seg - seg.mean()
        acc += np.abs(np.fft.rfft(seg * w)) ** 2
    acc /= len(segs)
    psd = acc / (fs * np.sum(w ** 2))
    psd[1:-1] *= 2.0            # one-sided
    return np.fft.rfftfreq(nper, 1.0 / fs), psd, len(segs)

def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("wave"); ap.add_argument("--mode", required=True)
    ap.add_argument("--dt", type=float, default=10e-12)
    ap.add_argument("--tskip", type=float, default=50e-9)
    ap.add_argument("--nper", type=int, default=1 << 18)
    ap.add_argument("--na", type=float); ap.add_argument("--nt", type=float)
    ap.add_argument("--namp", type=float); ap.add_argument("--alpha", type=float)
    ap.add_argument("--noise"); ap.add_argument("--psdout")
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    def out(*s):
        with open(a.out, "a") as f:
            builtins.print(*s, file=f)
    d = np.loadtxt(a.wave, skiprows=1)
    t = d[:, 0]
    tu = np.arange(t[0] + a.tskip, t[-1], a.dt)
    cols = [np.interp(tu, t, d[:, k]) for k in range(1, d.shape[1])]
    fs = 1.0 / a.dt
    if a.mode == "unit":
        f, pw, n = welch(cols[0], fs, a.nper)
        m = (f >= 10e6) & (f <= 2e9)
        out("white_ratio %.6g" % (pw[m].mean() / (2 * a.na ** 2 * a.nt)))
        f, pf, n = welch(cols[1], fs, a.nper)
        m = (f >= 1e6) & (f <= 100e6)
        out("flick_c %.6g" % (np.mean(pf[m] * f[m] ** a.alpha) / a.namp ** 2))
        out("segments %d" % n)
        return
    f, p, n = welch(cols[0], fs, a.nper)
    nz = np.loadtxt(a.noise)
    ref = np.exp(np.interp(np.log(f[1:]), np.log(nz[:, 0]), np.log(nz[:, 1] ** 2)))
    f, p = f[1:], p[1:]
    worst = 0.0
    bands = [(1e6, 10e6), (10e6, 100e6), (100e6, 1e9), (1e9, 2e9)]
    for k, (f1, f2) in enumerate(bands):
        m = (f >= f1) & (f < f2)
        db = 10 * np.log10(np.mean(p[m] / ref[m]))
        out("band %d %.4f" % (k, db))
        worst = max(worst, abs(db))
    out("worst_db %.4f" % worst)
    out("segments %d" % n)
    if a.psdout:
        # 1/12-decade averages for the picture
        edges = 10 ** np.arange(6, 9.31, 1 / 12)
        with open(a.psdout, "w") as g:
            for e1, e2 in zip(edges[:-1], edges[1:]):
                m = (f >= e1) & (f < e2)
                if m.any():
                    g.write("%.6e %.6e %.6e\n" % (np.sqrt(e1 * e2), p[m].mean(), ref[m].mean()))

if __name__ == "__main__":
    main()
