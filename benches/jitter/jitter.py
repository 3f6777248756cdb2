#!/usr/bin/env python3
"""Edge-timing arithmetic for tb_jitter / tb_free (numpy only). Prints "key value" lines to --out.

Edges: rising crossings of v(out) at Vdd/2, linear interpolation between simulator points.
  tie_ps     rms absolute jitter: TIE of each edge against the ideal clock that fits all edges of
             the record best (least squares over edge time vs edge number: phase and period)
  tie_ends_ps the old estimate, ideal clock through the first and last edge: adds those two edges'
             jitter as a ramp across the record and overstates the rms (kept for comparison)
  tie960_ps  the same against an exact 960 MHz clock (a locked loop: should agree)
  per_ps     period jitter: rms of the period deviations
  fout_mhz   mean frequency over the record
  vc_drift   Vcont at the end of the record minus its start (mV): lock check
  pn5/pn10   phase noise L(f) at 5 and 10 MHz offset, dBc/Hz, Welch PSD of the TIE phase sequence
  tie_lf_ps  rms TIE integrated from that L(f) over its bins (lf_fmin_mhz .. f0/2); tie_lf1_ps the same
             estimator with one Hann segment over the whole record (cross-checks of tie_ps)
  --free: acc_exp  fitted exponent of the accumulated jitter sigma(delay) ~ delay^exp
          sig_1ns / sig_100ns  accumulated jitter at 1 ns and 100 ns delay (ps)
--series writes the TIE sequence (t_us tie_ps), --pn the phase-noise estimate, --acc sigma(delay).
"""
import argparse, builtins
import numpy as np

def rising(t, v, th):
    i = np.nonzero((v[:-1] < th) & (v[1:] >= th))[0]
    return t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])

def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("wave")
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--t0", type=float, required=True)
    ap.add_argument("--t1", type=float, required=True)
    ap.add_argument("--free", action="store_true")
    ap.add_argument("--series"); ap.add_argument("--pn"); ap.add_argument("--acc")
    ap.add_argument("--pnseg", type=int, default=4, help="Welch segment = record / PNSEG (phase noise)")
    ap.add_argument("--out", required=True)
    ap.add_argument("--col-out", type=int, default=1, help="column of v(out) in the wave file")
    ap.add_argument("--col-vc", type=int, default=2, help="column of v(vcont) (if present)")
    ap.add_argument("--prefix", default="", help="prefix of every key written (e.g. floor_)")
    a = ap.parse_args()
    def out(s):
        with open(a.out, "a") as f:
            builtins.print(a.prefix + s, file=f)
    d = np.loadtxt(a.wave, skiprows=1)
    t, vo = d[:, 0], d[:, a.col_out]
    e = rising(t, vo, a.vdd / 2)
    e = e[(e >= a.t0) & (e <= a.t1)]
    if len(e) < 100:
        return
    n = len(e) - 1
    k = np.arange(len(e))
    ends = e - e[0] - k * (e[-1] - e[0]) / n
    ends -= ends.mean()
    out("tie_ends_ps %.6g" % (1e12 * np.sqrt(np.mean(ends ** 2))))
    # least-squares ideal clock: e_k ~ t0 + k T over every edge of the record
    T, t0 = np.polyfit(k, e, 1)
    tie = e - (t0 + k * T)
    out("tie_ps %.6g" % (1e12 * np.sqrt(np.mean(tie ** 2))))
    t960 = e - k / 960e6
    t960 -= t960.mean()
    out("tie960_ps %.6g" % (1e12 * np.sqrt(np.mean(t960 ** 2))))
    per = np.diff(e)
    out("per_ps %.6g" % (1e12 * per.std()))
    out("fout_mhz %.8g" % (1e-6 / T))
    out("nedges %d" % len(e))
    if d.shape[1] > a.col_vc and a.col_vc != a.col_out:
        vc = d[:, a.col_vc]
        m0 = (t >= a.t0) & (t < a.t0 + 50e-9); m1 = (t > a.t1 - 50e-9)
        out("vc_drift %.6g" % (1e3 * (vc[m1].mean() - vc[m0].mean())))
    if a.series:
        np.savetxt(a.series, np.column_stack([(e - a.t0) * 1e6, tie * 1e12]), fmt="%.6e")
    # phase noise from the TIE sequence: phi_k = 2 pi f0 tie_k sampled once per period
    f0 = 1.0 / T
    phi = 2 * np.pi * f0 * tie
    nper = max(64, len(phi) // a.pnseg)
    w = np.hanning(nper); acc = 0; ns = 0
    for s in range(0, len(phi) - nper + 1, nper // 2):
        seg = phi[s:s + nper] - phi[s:s + nper].mean()
        acc = acc + np.abs(np.fft.rfft(seg * w)) ** 2; ns += 1
    S = 2 * acc / ns / (f0 * np.sum(w ** 2))           # one-sided S_phi, rad^2/Hz
    f = np.fft.rfftfreq(nper, 1 / f0)
    L = 10 * np.log10(S[1:] / 2)
    f = f[1:]
    for fo in (5e6, 10e6):
        i = np.argmin(np.abs(f - fo))
        out("pn%d %.5g" % (int(fo / 1e6), L[i]))
    # the rms TIE integrated from this L(f) estimate, first bin (f0/nper) .. f0/2 (Parseval: the
    # cross-check of tie_ps; what lies below the first bin is not in it), and from the same
    # estimator over one segment of the whole record (first bin 1/record)
    out("tie_lf_ps %.6g" % (1e12 * np.sqrt(np.sum(2 * 10 ** (L / 10)) * f0 / nper) / (2 * np.pi * f0)))
    out("lf_fmin_mhz %.6g" % (1e-6 * f0 / nper))
    w1 = np.hanning(len(phi))
    S1 = 2 * np.abs(np.fft.rfft((phi - phi.mean()) * w1)) ** 2 / (f0 * np.sum(w1 ** 2))
    out("tie_lf1_ps %.6g" % (1e12 * np.sqrt(np.sum(S1[1:]) * f0 / len(phi)) / (2 * np.pi * f0)))
    if a.pn:
        np.savetxt(a.pn, np.column_stack([f, L]), fmt="%.6e")
    if a.free:
        ms = np.unique(np.round(np.logspace(0, np.log10(n // 4), 40)).astype(int))
        sig = np.array([np.std(e[m:] - e[:-m] - m * T) for m in ms])
        dl = ms * T
        out("acc_exp %.5g" % np.polyfit(np.log(dl), np.log(sig), 1)[0])
        out("sig_1ns %.6g" % (1e12 * np.interp(1e-9, dl, sig)))
        out("sig_100ns %.6g" % (1e12 * np.interp(100e-9, dl, sig)))
        if a.acc:
            np.savetxt(a.acc, np.column_stack([dl, sig]), fmt="%.6e")

if __name__ == "__main__":
    main()
