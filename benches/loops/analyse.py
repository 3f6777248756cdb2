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
              Blackman-Harris window (leakage far below the -40 dBc limit); each line read in its own
              bin (with the ring's noise on, the bin holds the line plus the noise in one bin width)
  bw_mhz      closed-loop -3 dB bandwidth from the reference phase-step response
              (impulse response sampled once per reference period -> |H(e^jwT)|)
Cross-check keys (issue 21; the figures above are unchanged by them):
  lock_f_us, lock_p_us  the lock criterion's frequency and phase parts apart; lock_first_us its first
              entry; lock_env_us (--env-band) the phase-error envelope estimate
  sb_lo_k, sb_hi_k  each sideband at k fREF (dBc) of the spur FFT (the line's own bin, as spur_dbc);
              sbnear_lo_k .. the mean power of
              the bins 2 and 3 away from it (the noise beside the line); vrip_k  Vcont's amplitude at k fREF (V)
  iblk_NAME   mean supply current of each block (--iblk a:b:..: sense-source columns 5..) over the power window
  hstep_db_i  the step response's |H| at --hf's frequencies; step_end the normalised step at the record's end
--fm (VCO alone, Vcont modulated by tones, tb_fm): fm_k_i the fine path's gain (Hz/V) at each tone
--pm (reference phase-modulated by tones): pm_hdb_i, pm_deg_i  |H| and phase at each tone from the
              divider edges (least squares); pm_ref_i the reference edges read back the same way (1)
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

def coherent(t, v, t0, T, npts):
    """v resampled uniformly at npts points over T from t0, mean removed, times the 4-term Blackman-Harris
    window: its rfft and the window's sum (None if the record ends before t0 + T)"""
    tu = t0 + np.arange(npts) * (T / npts)
    if tu[-1] > t[-1]:
        return None
    w = bh4(npts)
    x = np.interp(tu, t, v)
    return np.fft.rfft((x - x.mean()) * w), w.sum()

def spur(t, v, t0, nref, fref, n, osr=256):
    """coherent spectrum of v over nref reference periods from t0; returns the worst sideband, dBc.
    osr samples per carrier period (4.07 ps at 960 MHz): the clock's harmonics osr-1 and osr+1 fold
    onto the carrier and add their sidebands (index (osr+-1) beta) to its own, in or out of phase with
    it as the carrier sits against the sampling grid; at osr = 32 (32.6 ps, about the buffered out's
    27-31 ps edges) a synthetic PM clock with 25 ps edges read -28.2 / -41.9 / -56.9 dBc for -30 / -45 /
    -60 dBc, and -32.3 / -49.1 / -64.2 with its carrier 50 ps later; at osr >= 128 within 0.01 dB
    (tests/test_8c_xcheck_signals.tcl)"""
    r = coherent(t, v, t0, nref / fref, int(nref * n * osr))
    if r is None:
        return None
    X = np.abs(r[0])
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
            # the line's own bin: the record holds whole reference periods, so a k fREF line sits on bin b
            # (the bins beside it carry the ring's noise: with noise on, their max read a 20 MHz "spur"
            # of -45.4 dBc at tt whose own bins were -53.7/-50.9 dBc, tests/test_8d_xcheck_loops.tcl)
            SIDEBANDS[(k, s)] = 20*np.log10(max(X[b], 1e-30) / c)
            worst = max(worst, SIDEBANDS[(k, s)])
            # the level of the bins 2 and 3 away from the line (noise beside it)
            SIDEBANDS[("near", k, s)] = 10*np.log10(np.mean(X[[b-3, b-2, b+2, b+3]] ** 2) / c ** 2)
    return worst

SIDEBANDS = {}  # (k, -1|+1) -> dBc of the last spur() call (the cross-check prints them per k)

def ripple(t, v, t0, nref, fref, kmax=5, osr=256):
    """peak amplitude of v's harmonics k fREF (k = 1..kmax), coherent FFT over nref reference periods
    from t0, 4-term Blackman-Harris window (a bin-centred tone of amplitude A reads A exactly)"""
    r = coherent(t, v, t0, nref / fref, int(nref * osr))
    if r is None:
        return None
    X, ws = r
    return [2 * np.abs(X[k * nref]) / ws for k in range(1, kmax + 1)]

def block_currents(t, d, names, t0, t1):
    """mean of each block's supply current (columns 5.. of the wave) over t0..t1, trapezoidal on the
    simulator's own time points (the power figure is ngspice's avg of i(vdd) over the same window)"""
    m = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[m], [t1]])
    for j, n in enumerate(names):
        i = d[:, 5 + j]
        ii = np.concatenate([[np.interp(t0, t, i)], i[m], [np.interp(t1, t, i)]])
        print("iblk_%s %.9g" % (n, np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)) / (t1 - t0)))

def fm_gain(a, t, vout, th):
    """VCO alone, Vcont = V0 + sum of tones (--fm f A ..: Hz, V): the fine path's gain at each tone from
    the output edges (least squares of the edge times on a constant, the period and each tone's sine and
    cosine from --tspur): frequency deviation / tone amplitude, fm_k_i in Hz/V (fm_deg_i its phase)"""
    tones = [(a.fm[i], a.fm[i + 1]) for i in range(0, len(a.fm), 2)]
    e = rising(t, vout, th)
    e = e[(e >= a.tspur) & (e < a.tend)]
    if len(e) < 100:
        print("# too few VCO edges for the FM gain", file=sys.stderr); return
    j = np.arange(len(e)) - len(e) // 2
    cols = [np.ones_like(e), j.astype(float)]
    for f, _ in tones:
        cols += [np.sin(2 * np.pi * f * e), np.cos(2 * np.pi * f * e)]
    A = np.column_stack(cols)
    c, *_ = np.linalg.lstsq(A, e, rcond=None)
    fo = 1.0 / c[1]
    # phase excursion phi = 2 pi fo x (x: edge time excursion, s); frequency deviation = phi f
    for i, (f, amp) in enumerate(tones):
        x = complex(c[2 + 2 * i], c[3 + 2 * i])
        print("fm_f_%d %.6g" % (i + 1, f))
        print("fm_k_%d %.6g" % (i + 1, 2 * np.pi * fo * abs(x) * f / amp))
        print("fm_deg_%d %.4g" % (i + 1, np.degrees(np.angle(x))))
    print("fm_fout_mhz %.8g" % (fo / 1e6))
    print("fm_resid_ps %.4g" % (1e12 * np.std(e - A @ c)))

def pm_edges_fit(a, edges, tones):
    """the edges in --pm-fit0..--tend against the unmodulated reference grid: least squares of their time
    error on a constant, a ramp and each tone's sine and cosine (phase from --pm-t0).
    Returns (number of edges, coefficients, residual) or None when fewer than 8 edges"""
    Tr = 1.0 / a.fref1
    e = edges[(edges >= a.pm_fit0) & (edges < a.tend)]
    if len(e) < 8:
        return None
    tk = np.round(e / Tr) * Tr                  # the unmodulated reference edge each edge follows
    cols = [np.ones_like(tk), (tk - tk.mean()) / Tr]
    for f, _ in tones:
        w = 2 * np.pi * f * (tk - a.pm_t0)
        cols += [np.sin(w), np.cos(w)]
    A = np.column_stack(cols)
    c, *_ = np.linalg.lstsq(A, e - tk, rcond=None)
    return len(e), c, (e - tk) - A @ c

def pm_fit(a, t, vref, vfb, th):
    """reference phase modulated by tones (--pm f A ...: frequency Hz, amplitude s of the reference edge
    time, from --pm-t0 with the envelope ramped in over --pm-ramp): least squares of the divider edge
    time error on a constant, a ramp and each tone's sine and cosine over --pm-fit0..--tend;
    |H| at each tone = divider edge amplitude / reference edge amplitude (pm_hdb_i, dB; pm_deg_i its phase)"""
    tones = [(a.pm[i], a.pm[i + 1]) for i in range(0, len(a.pm), 2)]
    fit = pm_edges_fit(a, rising(t, vfb, th), tones)
    if fit is None:
        print("# too few divider edges in the PM window", file=sys.stderr); return
    n, c, r = fit
    for i, (f, amp) in enumerate(tones):
        s, co = c[2 + 2 * i], c[3 + 2 * i]
        # reference: amp sin(w); divider: s sin(w) + co cos(w) = Re((s - j co)... ) -> H = (s + j co)/amp
        h = complex(s, co) / amp
        print("pm_f_%d %.6g" % (i + 1, f))
        print("pm_hdb_%d %.5g" % (i + 1, 20 * np.log10(abs(h))))
        print("pm_deg_%d %.4g" % (i + 1, np.degrees(np.angle(h))))
    print("pm_resid_ps %.4g" % (1e12 * np.sqrt(np.mean(r ** 2))))
    print("pm_ramp_ppm %.4g" % (1e6 * c[1]))
    print("pm_nedges %d" % n)
    # the reference's own edges through the same fit: the stimulus read back (amplitude 1, 0 deg)
    fit = pm_edges_fit(a, rising(t, vref, th), tones)
    if fit is None:
        print("# too few reference edges in the PM window", file=sys.stderr); return
    cc = fit[1]
    for i, (f, amp) in enumerate(tones):
        print("pm_ref_%d %.5g" % (i + 1, abs(complex(cc[2 + 2 * i], cc[3 + 2 * i])) / amp))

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
    ap.add_argument("--iblk", default="", help="names (':' separated) of the block supply currents in columns 5.. (sense sources)")
    ap.add_argument("--hf", default="", help="frequencies (Hz, ':' separated) at which to print the step response's |H|")
    ap.add_argument("--env-band", type=float, default=0.0,
                    help="lock: phase-error envelope band, fraction of T_ref (0: no envelope estimate)")
    ap.add_argument("--fm", type=float, nargs="*", default=None, help="VCO FM gain run: f1 A1 f2 A2 .. (Hz, V)")
    ap.add_argument("--pm", type=float, nargs="*", default=None, help="reference PM run: f1 A1 f2 A2 .. (Hz, s)")
    ap.add_argument("--pm-t0", type=float, default=0.0, help="PM: time the tones' phase counts from")
    ap.add_argument("--pm-fit0", type=float, default=0.0, help="PM: start of the least-squares window")
    a = ap.parse_args()
    global OUT, SPEC
    OUT, SPEC = a.out, a.spec
    d = np.loadtxt(a.wave, skiprows=1)
    if a.fm:
        fm_gain(a, d[:, 0], d[:, 1], a.vdd / 2)
        return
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
    if a.pm:
        pm_fit(a, t, vref, vfb, th)
        return
    if a.trace:
        tg = np.linspace(t[0], t[-1], 3000)
        np.savetxt(a.trace, np.column_stack([tg * 1e6, np.interp(tg, t, vc)]), fmt="%.5g")
    tr, tf = rising(t, vref, th), rising(t, vfb, th)
    Tr = 1.0 / a.fref1
    # --- lock after the frequency step (window: tstep .. end of the locked record)
    tsettle_end = a.tspur + a.nspur * Tr
    if a.iblk:   # the power figure's window, locked or not
        block_currents(t, d, a.iblk.split(":"), a.tspur, tsettle_end)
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
        # the two parts of the criterion apart (cross-check): the last edge failing each
        for key, b in (("lock_f_us", fbad), ("lock_p_us", pbad)):
            nb = np.nonzero(b)[0]
            print("%s %.6g" % (key, ((fbp[nb[-1] + 1] if len(nb) else fbp[0]) - a.tstep) * 1e6))
        # the criterion's first entry (what a first-for-last error would report)
        print("lock_first_us %.6g" % ((fbp[np.nonzero(~bad)[0][0]] - a.tstep) * 1e6))
    # phase-error envelope: the upper envelope of |divider - reference edge time - its final value|,
    # taken as the running maximum from each edge to the end of the window; the estimate is the time
    # after the step from which it stays inside +-env_band T_ref
    if a.env_band > 0 and len(ph) > 10:
        err = np.abs(ph - final)
        env = np.maximum.accumulate(err[::-1])[::-1]
        inside = np.nonzero(env <= a.env_band)[0]
        if len(inside):
            print("lock_env_us %.6g" % ((fbp[inside[0]] - a.tstep) * 1e6))
        if a.trace:
            np.savetxt(a.trace + ".perr", np.column_stack([(fbp - a.tstep) * 1e6, (ph - final) * Tr * 1e12,
                                                           ferr[ok] * 1e6]), fmt="%.6g")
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
            # per sideband (cross-check: the FM prediction from the Vcont ripple, per k and side)
            for key, v in SIDEBANDS.items():
                if len(key) == 2:
                    print("sb_%s_%d %.6g" % ("lo" if key[1] < 0 else "hi", key[0], v))
                else:
                    print("sb%s_%s_%d %.6g" % (key[0], "lo" if key[2] < 0 else "hi", key[1], v))
            vk = ripple(t, vc, t0, a.nspur, a.fref1)
            if vk is not None:
                for k, v in enumerate(vk, 1):
                    print("vrip_%d %.6g" % (k, v))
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
            # |H| at named frequencies, the same sum and normalisation (the PM run's tones)
            h0 = np.abs(np.sum(h * np.exp(-2j*np.pi*f[0]*Tr*np.arange(len(h)))))
            for i, fi in enumerate([float(x) for x in a.hf.split(":") if x]):
                hv = np.abs(np.sum(h * np.exp(-2j*np.pi*fi*Tr*np.arange(len(h))))) / h0
                print("hstep_db_%d %.5g" % (i + 1, 20*np.log10(hv)))
            print("step_end %.5g" % post[-1])     # normalised step response at the record's end (1: settled)
            print("step_n %d" % len(h))

if __name__ == "__main__":
    main()
