"""The impulse sensitivity function of a noise node, from charge kicks in one transient.

A run with kicks of charge dq into the node at times tau_k (swept over the phase of the cycle, a few
cycles apart) is compared with a reference run that has the same sources at zero amplitude (the same
breakpoints, so the same time steps until the first kick). The difference of their zero crossings,
dt_i = t_kick_i - t_ref_i, steps at each kick and stays: the kick's phase step is

    dphi_k = -2 pi (dt_after_k - dt_before_k) / T

(crossings earlier: phase advanced), read over the last crossings before the next kick, after the
amplitude has recovered. Its phase is where the kick fell in the reference cycle, phi_k = 2 pi (tau_k -
t_rise) / T, phi = 0 at a rising zero crossing of the differential tank voltage. Then

    Gamma(phi_k) = q_max dphi_k / dq

with q_max the charge swing the phase is normalised to (Hajimiri and Lee); Gamma / q_max = dphi / dq
does not depend on that choice, and neither does the phase noise."""

import numpy as np


class TruncatedInput(ValueError):
    """A waveform, kick list or spectrum that ends before what it must hold."""


def crossings(t, v, rising=True, level=0.0):
    """Times at which v crosses level (rising or falling), linearly interpolated."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if len(t) != len(v) or len(t) < 3:
        raise TruncatedInput(f"a waveform of {len(t)} times and {len(v)} values")
    a, b = (v[:-1] - level, v[1:] - level)
    i = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    return t[i] - a[i] / (b[i] - a[i]) * (t[i + 1] - t[i])


def phase_steps(t_ref, v_ref, t_kick, v_kick, kicks, width, read=2):
    """Phase (rad, 0..2 pi) and phase step (rad) of each kick. kicks: the kick centres (s), in order;
    width: the kick's half width (s); read: how many crossings of each direction, the last before the
    next kick (or the run's end), give dt_after. Raises TruncatedInput when a run ends before a kick's
    reading or the two runs' crossings cannot be paired."""
    kicks = np.asarray(kicks, float)
    if len(kicks) < 2:
        raise TruncatedInput(f"{len(kicks)} kicks")
    steps = []
    for rising in (True, False):
        r, k = crossings(t_ref, v_ref, rising), crossings(t_kick, v_kick, rising)
        n = min(len(r), len(k))
        if n < 4 or abs(len(r) - len(k)) > 1:
            raise TruncatedInput(f"{len(r)} reference and {len(k)} kicked crossings")
        r, k = r[:n], k[:n]
        if np.max(np.abs(k - r)) > 0.25 * np.median(np.diff(r)):
            raise ValueError("a kick moved the oscillation by more than a quarter period: not small")
        steps.append((r, k - r))
    (r, dt_r), (f, dt_f) = steps
    period = float(np.median(np.diff(r)))
    ends = list(kicks[1:] - width) + [min(r[-1], f[-1]) + period / 2]
    phases, dphis = [], []
    for tau, end in zip(kicks, ends):
        before = np.nonzero(r < tau - width)[0]
        if len(before) < 1 or end <= tau + width:
            raise TruncatedInput(f"the kick at {tau:.4e} s has no crossing before it or no room after it")
        i = before[-1]
        after_r = np.nonzero((r > tau + width) & (r < end))[0][-read:]
        after_f = np.nonzero((f > tau + width) & (f < end))[0][-read:]
        before_f = np.nonzero(f < tau - width)[0]
        if len(after_r) < read or len(after_f) < read or len(before_f) < 1:
            raise TruncatedInput(f"the kick at {tau:.4e} s: the run ends before its phase step can be read")
        dt_before = 0.5 * (dt_r[i] + dt_f[before_f[-1]])
        dt_after = 0.5 * (np.mean(dt_r[after_r]) + np.mean(dt_f[after_f]))
        local = r[i + 1] - r[i] if i + 1 < len(r) else period
        phases.append(2 * np.pi * ((tau - r[i]) / local % 1.0))
        dphis.append(-2 * np.pi * (dt_after - dt_before) / local)
    return np.array(phases), np.array(dphis)


def isf(phases, dphis, dq, q_max):
    """Gamma at the kicks' phases, sorted by phase: q_max dphi / dq."""
    order = np.argsort(phases)
    return np.asarray(phases)[order], np.asarray(dphis)[order] * q_max / dq


def resample(phases, gamma, grid):
    """Gamma on a grid of phases (rad), periodic linear interpolation."""
    if len(phases) < 8:
        raise TruncatedInput(f"an ISF of {len(phases)} points")
    return np.interp(np.asarray(grid) % (2 * np.pi), phases, gamma, period=2 * np.pi)


def dc_and_rms(gamma):
    """Gamma_dc (its mean) and Gamma_rms over a uniform grid of phases."""
    gamma = np.asarray(gamma, float)
    return float(np.mean(gamma)), float(np.sqrt(np.mean(gamma ** 2)))
