"""Integrals of a phase-noise spectrum, for the loop's jitter (an estimate like the budget).

Between two offsets the spectrum is taken as a power law (a straight line on log-log axes), whose
integral is exact: for L(f) = L_a (f/f_a)^k from f_a to f_b,

    int L df = L_a f_a ((f_b/f_a)^(k+1) - 1)/(k+1)    (k != -1),   L_a f_a ln(f_b/f_a)   (k = -1)

The rms phase over [f1, f2] is sqrt(2 int L df) rad (L single sideband), the rms jitter that over
2 pi f0."""

import numpy as np

from .isf import TruncatedInput


def integral(offsets, l_linear, f1, f2):
    """int_{f1}^{f2} L(f) df of a spectrum given at offsets (rising), L linear (1/Hz)."""
    f, l = np.asarray(offsets, float), np.asarray(l_linear, float)
    if f.size < 2 or f.size != l.size or np.any(np.diff(f) <= 0) or np.any(l <= 0):
        raise TruncatedInput(f"a spectrum of {f.size} offsets and {l.size} values, rising and positive needed")
    if f1 < f[0] * (1 - 1e-9) or f2 > f[-1] * (1 + 1e-9) or f2 <= f1:
        raise TruncatedInput(f"{f1:.3g}-{f2:.3g} Hz outside the spectrum's {f[0]:.3g}-{f[-1]:.3g} Hz")
    edges = np.unique(np.clip(np.concatenate(([f1, f2], f)), f1, f2))
    logl = np.interp(np.log(edges), np.log(f), np.log(l))
    total = 0.0
    for a, b, la, lb in zip(edges[:-1], edges[1:], logl[:-1], logl[1:]):
        k = (lb - la) / np.log(b / a)
        if abs(k + 1) < 1e-9:
            total += np.exp(la) * a * np.log(b / a)
        else:
            total += np.exp(la) * a * ((b / a) ** (k + 1) - 1) / (k + 1)
    return float(total)


def rms_jitter(offsets, l_linear, f1, f2, f0):
    """rms jitter (s) over [f1, f2] of a carrier f0."""
    return float(np.sqrt(2 * integral(offsets, l_linear, f1, f2)) / (2 * np.pi * f0))
