#!/usr/bin/env python3
"""The tolerance of the L(f) cross-check (tests/test_8c_xcheck_signals.tcl): how far the rms TIE
integrated from benches/jitter/jitter.py's phase-noise estimate falls from the plain rms TIE, for
white edge offsets over the synthetic record (384 edges at 960 MHz), over fixed seeds 0..N-1.
Same arithmetic as jitter.py (least-squares line removed, Welch: Hann, 96-point segments, 50 %
overlap, segment means removed; S_phi = 2 x 10^(L/10) summed over the bins above DC).
Not run by the suite (numpy only, about 2 s): run it after changing jitter.py's estimate.
Measured: ratio mean 1.0009, standard deviation 0.0167, extremes 0.930..1.059 (4000 seeds)."""
import sys
import numpy as np

f0, N = 960e6, 384
nseed = int(sys.argv[1]) if len(sys.argv) > 1 else 4000
rat = []
for seed in range(nseed):
    d = np.random.default_rng(seed).normal(0, 3e-12, N)
    k = np.arange(N)
    tie = d - np.polyval(np.polyfit(k, d, 1), k)
    phi = 2 * np.pi * f0 * tie
    nper = max(64, N // 4); w = np.hanning(nper); acc = 0; ns = 0
    for s in range(0, N - nper + 1, nper // 2):
        seg = phi[s:s + nper] - phi[s:s + nper].mean()
        acc = acc + np.abs(np.fft.rfft(seg * w)) ** 2; ns += 1
    S = 2 * acc / ns / (f0 * np.sum(w ** 2))
    L = 10 * np.log10(S[1:] / 2)
    df = f0 / nper
    sig = np.sqrt(np.sum(2 * 10 ** (L / 10)) * df) / (2 * np.pi * f0)
    rat.append(sig / np.sqrt(np.mean(tie ** 2)))
rat = np.array(rat)
print("ratio mean %.4f sd %.4f min %.3f max %.3f over %d seeds" % (rat.mean(), rat.std(), rat.min(), rat.max(), nseed))
