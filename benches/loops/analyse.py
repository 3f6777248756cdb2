#!/usr/bin/env python3
"""Edge-timing and FFT arithmetic for tb_loop (numpy only). Prints "key value" lines.

Input: ngspice wrdata file (single time scale): time v(ref) v(fb) v(vcont) v(out).
  lock_us     time from the frequency step until the divided frequency (averaged over --navg
              reference periods) stays within --ftol of the reference AND the phase error
              stays within --ptol of its final value (edge by edge, to the end of the settle window)
  spe_deg     static phase error (fb rising edge after ref rising edge, degrees of fREF)
  vcont_lock  mean Vcont over the locked record
  spur_dbc    largest sideband at k*fREF (k=1..5) around the carrier, coherent FFT of v(out)
              over a whole number of reference periods, uniformly resampled, 4-term
              Blackman-Harris window (leakage far below the -40 dBc limit)
  bw_mhz      closed-loop -3 dB bandwidth from the reference phase-step response
              (impulse response sampled once per reference period -> |H(e^jwT)|)
--capture (tb_lock from a preset start, constant reference):
  locked        1 if, over the last --nlast reference periods, every divider period is within
                --ftol of the reference and the phase stays within --ptol of its mean; else 0
  lock_us       (locked only) time from t = 0 after which every divider edge meets that test
  fstart_mhz    VCO frequency at the start: mean of the v(out) periods from 5 to 25 ns
  fdiv_end_mhz  mean divided frequency over the last --nlast reference periods
  vcont_end     mean Vcont over the same window
A quantity that cannot be computed is not printed: the bench then reports the measure as
missing (a FAIL), never a pass.
"""
import sys, argparse, builtins
import numpy as np

OUT = None  # file the figures are appended to (--out); ngspice's shell cannot redirect

def print(*args, **kw):  # noqa: A001 - figures go to --out, comments (file=stderr) to the log
    if kw.get("file") is None and OUT is not None:
        with open(OUT, "a") as f:
            builtins.print(*args, file=f)
    else:
        builtins.print(*args, **kw)

def rising(t, v, th):
    i = np.nonzero((v[:-1] < th) & (v[1:] >= th))[0]
    return t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])

def bh4(n):
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    k = np.arange(n) / n
    return a[0] - a[1]*np.cos(2*np.pi*k) + a[2]*np.cos(4*np.pi*k) - a[3]*np.cos(6*np.pi*k)

SPEC = None  # optional file for the spectrum around the carrier (--spec)

def spur(t, v, t0, nref, fref, n, osr=256):
    """coherent spectrum of v over nref reference periods from t0; returns the worst sideband, dBc.
    osr samples per carrier period (4.07 ps at 960 MHz): the clock's harmonics osr-1 and osr+1 fold
    onto the carrier and add their sidebands (index (osr+-1) beta) to its own, in or out of phase with
    it as the carrier sits against the sampling grid; at osr = 32 (32.6 ps, about the buffered out's
    27-31 ps edges) a synthetic PM clock with 25 ps edges read -28.2 / -41.9 / -56.9 dBc for -30 / -45 /
    -60 dBc, and -32.3 / -49.1 / -64.2 with its carrier 50 ps later; at osr >= 128 within 0.01 dB
    (tests/test_8c_xcheck_signals.tcl)"""
    T = nref / fref
    npts = int(nref * n * osr)
    tu = t0 + np.arange(npts) * (T / npts)
    if tu[-1] > t[-1]:
        return None
    x = np.interp(tu, t, v)
    x = x - x.mean()
    X = np.abs(np.fft.rfft(x * bh4(npts)))
    kc = nref * n                    # carrier bin: N fREF with bin width fREF/nref
    c = X[kc-2:kc+3].max()
    if SPEC:
        with open(SPEC, "w") as f:
            for b in range(max(0, kc - 6 * nref), kc + 6 * nref + 1):
                f.write("%.6g %.4f\n" % ((b - kc) * fref / nref / 1e6, 20*np.log10(max(X[b], 1e-30) / c)))
    worst = -300.0
    for k in range(1, 6):
        for s in (-1, 1):
            b = kc + s * k * nref
            worst = max(worst, 20*np.log10(max(X[b-1:b+2].max(), 1e-30) / c))
    return worst

def falling(t, v, th):
    i = np.nonzero((v[:-1] >= th) & (v[1:] < th))[0]
    return t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])

def s1_window(t, vxo, vp1, fbe, th):
    """loop A, locked record: S1 (gate p1, at VDD/2) on-time per period (s1_win_ns) and how long it
    stays on after the XOR output falls at the divider's rising edge (s1_tail_ns; negative: S1
    opens before the XOR falls)"""
    xf, pr, pf = falling(t, vxo, th), rising(t, vp1, th), falling(t, vp1, th)
    tails, wins = [], []
    for e in fbe:
        x = xf[(xf > e - 2e-9) & (xf < e + 10e-9)]
        f = pf[(pf > e - 5e-9) & (pf < e + 10e-9)]
        if len(x) and len(f):
            tails.append(f[0] - x[0])
            r = pr[pr < f[0]]
            if len(r):
                wins.append(f[0] - r[-1])
    if len(tails) >= 3 and len(wins) >= 3:
        print("s1_tail_ns %.6g" % (1e9 * np.mean(tails)))
        print("s1_win_ns %.6g" % (1e9 * np.mean(wins)))
    else:
        print("# S1 window not found around the divider edges", file=sys.stderr)

def capture(a, t, vref, vfb, vc, vout, th):
    """acquisition from a preset start: did the loop lock by the end of the record?"""
    if a.trace:
        tg = np.linspace(t[0], t[-1], 2000)
        np.savetxt(a.trace, np.column_stack([tg * 1e6, np.interp(tg, t, vc)]), fmt="%.5g")
    eo = rising(t, vout, th)
    e0 = eo[(eo >= 5e-9) & (eo <= 25e-9)]
    if len(e0) >= 3:
        print("fstart_mhz %.6g" % (1e-6 / np.mean(np.diff(e0))))
    else:
        print("# VCO not oscillating in the first 25 ns", file=sys.stderr)
        print("fstart_mhz 0")
    Tr = 1.0 / a.fref1
    tr, tf = rising(t, vref, th), rising(t, vfb, th)
    t0 = a.tend - a.nlast * Tr
    m = t >= t0
    print("vcont_end %.6g" % np.mean(vc[m]))
    last = tf[tf >= t0]
    if len(last) < 2:
        print("# no divider edges in the last window: not locked", file=sys.stderr)
        print("fdiv_end_mhz 0")
        print("locked 0")
        return
    print("fdiv_end_mhz %.6g" % (1e-6 / np.mean(np.diff(last))))
    fb = tf[tf > 2 * Tr]
    per = np.diff(fb)
    fbad = np.abs(per - Tr) / Tr > a.ftol
    idx = np.searchsorted(tr, fb[1:]) - 1
    ok = idx >= 0
    ph = np.full(len(per), np.nan)
    ph[ok] = (fb[1:][ok] - tr[idx[ok]]) / Tr
    fin = (np.angle(np.nanmean(np.exp(2j*np.pi*ph[-a.nlast:]))) / (2*np.pi)) % 1.0
    dev = np.abs((ph - fin + 0.5) % 1.0 - 0.5)
    bad = fbad | ~(dev <= a.ptol)
    inwin = fb[1:] >= t0
    if inwin.sum() < a.nlast - 1 or bad[inwin].any():
        print("locked 0")
        return
    nb = np.nonzero(bad)[0]
    tl = fb[1:][nb[-1] + 1] if len(nb) else fb[1]
    print("locked 1")
    print("lock_us %.6g" % (tl * 1e6))

def main():
    ap = argparse.ArgumentParser()
    for a in ("wave",):
        ap.add_argument(a)
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--n", type=int, default=48)
    ap.add_argument("--fref1", type=float, required=True, help="reference after the step")
    ap.add_argument("--tstep", type=float, default=0.0)
    ap.add_argument("--tspur", type=float, default=0.0, help="start of locked record (ref edge)")
    ap.add_argument("--nspur", type=int, default=20)
    ap.add_argument("--tphase", type=float, default=0.0)
    ap.add_argument("--dphi", type=float, default=0.0, help="reference phase step, seconds")
    ap.add_argument("--tend", type=float, required=True)
    ap.add_argument("--ftol", type=float, default=1e-3)
    ap.add_argument("--navg", type=int, default=4, help="lock: divided frequency averaged over this many reference periods")
    ap.add_argument("--ptol", type=float, default=0.01, help="phase settle, fraction of T_ref")
    ap.add_argument("--floor", action="store_true",
                    help="method floor: free-running VCO at constant Vcont; the pipeline is made coherent "
                         "on the VCO's own frequency (fREF := f_out/N) and the same sidebands are read")
    ap.add_argument("--out", help="append the figures to this file (the bench's measure file)")
    ap.add_argument("--trace", help="write a decimated Vcont(t) trace here (for the report's picture)")
    ap.add_argument("--spec", help="write the spectrum around the carrier here (offset MHz, dBc)")
    ap.add_argument("--s1", action="store_true",
                    help="columns 6, 7 are the XOR output and S1's gate p1 (loop A): time S1's window")
    ap.add_argument("--capture", action="store_true", help="acquisition from a preset start (tb_lock)")
    ap.add_argument("--nlast", type=int, default=10, help="capture: reference periods judged at the end")
    a = ap.parse_args()
    global OUT, SPEC
    OUT, SPEC = a.out, a.spec
    d = np.loadtxt(a.wave, skiprows=1)
    if a.floor:
        t, vout = d[:, 0], d[:, 4]
        eo = rising(t, vout, a.vdd / 2)
        eo = eo[eo >= a.tspur]
        if len(eo) < a.nspur * a.n + 2:
            print("# record too short for the floor measurement", file=sys.stderr); return
        fo = (a.nspur * a.n) / (eo[a.nspur * a.n] - eo[0])
        s = spur(t, vout, eo[0], a.nspur, fo / a.n, a.n)
        if s is not None:
            print("floor_dbc %.6g" % s)
            print("fout_mhz %.6g" % (fo / 1e6))
        return
    t, vref, vfb, vc, vout = d[:, 0], d[:, 1], d[:, 2], d[:, 3], d[:, 4]
    th = a.vdd / 2
    if a.capture:
        capture(a, t, vref, vfb, vc, vout, th)
        return
    if a.trace:
        tg = np.linspace(t[0], t[-1], 3000)
        np.savetxt(a.trace, np.column_stack([tg * 1e6, np.interp(tg, t, vc)]), fmt="%.5g")
    tr, tf = rising(t, vref, th), rising(t, vfb, th)
    Tr = 1.0 / a.fref1
    # --- lock after the frequency step (window: tstep .. end of the locked record)
    tsettle_end = a.tspur + a.nspur * Tr
    fb = tf[(tf > a.tstep) & (tf <= tsettle_end)]
    if len(fb) < 10:
        print("# too few divider edges after the step: loop not running", file=sys.stderr); return
    # divided frequency averaged over --navg reference periods ending at each edge: with trnoise on
    # throughout, a single divider period carries the period jitter (30-80 ps, 0.06-0.16 % of
    # 50 ns, measured on a locked loop_a at ff/-40/1.89) and never stays within 0.1 %
    i = np.arange(len(fb)); j = np.maximum(i - a.navg, 0)
    pavg = (fb - fb[j]) / np.maximum(i - j, 1)
    ferr = np.abs(pavg - Tr) / Tr
    ferr[0] = np.inf
    # phase of each fb edge against the most recent reference edge
    idx = np.searchsorted(tr, fb) - 1
    ok = idx >= 0
    ph = (fb[ok] - tr[idx[ok]]) / Tr          # fraction of a period, 0..1
    fbp = fb[ok]
    # unwrap around the final phase (a static phase error near 0 straddles 0/1 otherwise)
    final = (np.angle(np.mean(np.exp(2j*np.pi*ph[-10:]))) / (2*np.pi)) % 1.0
    ph = final + ((ph - final + 0.5) % 1.0 - 0.5)
    pbad = np.abs(ph - final) > a.ptol
    fbad = (ferr > a.ftol)[ok]
    bad = pbad | fbad
    tl = None
    if bad[-10:].any():
        print("# not locked at the end of the settle window", file=sys.stderr)
    else:
        last_bad = np.nonzero(bad)[0]
        tl = fbp[last_bad[-1] + 1] if len(last_bad) else fbp[0]
        print("lock_us %.6g" % ((tl - a.tstep) * 1e6))
    # --- locked record: static phase error, Vcont, spur (only if locked before it starts)
    rec = (fbp >= a.tspur) & (fbp < tsettle_end)
    if tl is None or tl > a.tspur:
        print("# the locked record starts before lock: no spur/phase figures", file=sys.stderr)
    elif rec.sum() >= a.nspur // 2:
        print("spe_deg %.6g" % ((360.0 * np.mean(ph[rec]) + 180.0) % 360.0 - 180.0))
        m = (t >= a.tspur) & (t < tsettle_end)
        print("vcont_lock %.6g" % np.mean(vc[m]))
        t0 = tr[np.searchsorted(tr, a.tspur)]
        s = spur(t, vout, t0, a.nspur, a.fref1, a.n)
        if s is not None:
            print("spur_dbc %.6g" % s)
        print("fout_mhz %.6g" % (a.n / np.mean(np.diff(fbp[rec])) / 1e6))
        if a.s1 and d.shape[1] >= 7:
            s1_window(t, d[:, 5], d[:, 6], fbp[rec], th)
    # --- bandwidth from the reference phase step
    if a.dphi > 0:
        e = tf[tf > a.tphase - 5 * Tr]
        e = e[e < a.tend]
        # ideal grid of the reference before the step, continued
        k = np.round((e - e[0]) / Tr)
        base = e[0] + k * Tr
        y = e - base
        pre = y[(e < a.tphase)]
        if len(pre) >= 3 and len(y) >= 12:
            y = (y - pre.mean()) / a.dphi       # normalised step response, 0 -> 1
            post = y[e >= a.tphase]
            h = np.diff(np.concatenate([[0.0], post]))
            f = np.linspace(1e4, 0.5 / Tr, 2000)
            H = np.abs(np.array([np.sum(h * np.exp(-2j*np.pi*fi*Tr*np.arange(len(h)))) for fi in f]))
            H = H / H[0]
            below = np.nonzero(H < 1 / np.sqrt(2))[0]
            if len(below):
                print("bw_mhz %.6g" % (f[below[0]] / 1e6))
            else:
                print("# |H| stays above -3 dB up to fREF/2", file=sys.stderr)
                print("bw_mhz %.6g" % (0.5 / Tr / 1e6))
            print("peak_db %.4g" % (20*np.log10(H.max())))

if __name__ == "__main__":
    main()
