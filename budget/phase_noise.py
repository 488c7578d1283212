"""The budget's equations (estimates). Phases in rad, frequencies in Hz, spectra single-sided.

Hajimiri and Lee: a white noise current of density i_n^2/df into a node whose ISF has rms Gamma_rms
gives

    L(df) = Gamma_rms^2 (i_n^2/df) / (2 q_max^2 (2 pi df)^2)

and flicker (density i_f^2/df, falling as 1/f) the same with Gamma_dc in place of Gamma_rms, so that
the 1/f^3 corner lies at f_1/f (Gamma_dc/Gamma_rms)^2. The sources are cyclostationary: their density
follows the cycle, i_n^2(phi, f), and enters through the effective ISF Gamma(phi) sqrt(i_n^2(phi)):

    white:   Gamma_rms^2 i_n^2  ->  mean_phi( Gamma(phi)^2 S_th(phi) )
    flicker: Gamma_dc^2 i_f^2   ->  mean_phi( Gamma(phi) sqrt(S_fl(phi, df)) )^2

(Bonfanti et al., section III: the slow tone times the modulating function, through the ISF's mean).

A slow modulating source x (the varactor's gate network, the supply) moves the frequency by
K = df/dx; narrow-band FM gives S_phi = K^2 S_x / df^2 and L = S_phi / 2:

    L(df) = K^2 S_x(df) / (2 df^2)

Groszkowski (Bonfanti et al., section V), as the energy balance of the tank: across a linear tank
(L, C, G) a memoryless element i = g(v) takes no net reactive energy over a cycle, <g(v) dv/dt> = 0,
so that C <v'^2> = <v^2> / L and, with V_n the differential tank voltage's harmonics,

    (f / f0)^2 = sum_n V_n^2 / sum_n n^2 V_n^2 ,   (f - f0) / f0 ~ -1/2 sum_{n>=2} (n^2 - 1) (V_n / V_1)^2

(Van der Pol's -eps^2/16). The core is not memoryless: its devices' charge follows the swing. Its
current into the tank, i, enters the same balance through the capacitance it shows over the cycle,

    C_core = <i dv/dt> / <(dv/dt)^2> = sum_n n Im(I_n V_n*) / (w sum_n n^2 |V_n|^2)

(zero for a memoryless element, C for a capacitor C), so that the core's large-signal describing
function gives the frequency as

    f = sqrt(sum_n V_n^2 / sum_n n^2 V_n^2) / (2 pi sqrt(L (C_coil + C_core)))

A slow current of the core's devices moves the swing and with it both parts of this shift, as a
change of the core's current does between finger codes; with s_G = df/dI_core from that whole
shift, the core's flicker current S_fl,core gives L(df) = s_G^2 S_fl,core / (2 df^2)."""

import numpy as np

from .isf import TruncatedInput


def hajimiri(gamma2_s, q_max, df):
    """L(df), linear, for Gamma^2 i^2/df = gamma2_s (C^2/s per Hz: A^2/Hz times Gamma^2)."""
    df = np.asarray(df, float)
    return gamma2_s / (2 * q_max ** 2 * (2 * np.pi * df) ** 2)


def white_term(gamma, s_th):
    """mean over the cycle of Gamma(phi)^2 S_th(phi): Gamma_rms^2 i_n^2/df of a cyclostationary source."""
    gamma, s_th = np.asarray(gamma, float), np.asarray(s_th, float)
    if gamma.shape != s_th.shape or gamma.size < 8:
        raise TruncatedInput(f"ISF of {gamma.size} and spectrum of {s_th.size} phases")
    return float(np.mean(gamma ** 2 * s_th))


def flicker_term(gamma, s_fl):
    """(mean over the cycle of Gamma(phi) sqrt(S_fl(phi, f)))^2 for each offset: s_fl is phases x
    offsets. Gamma_dc^2 i_f^2/df of a cyclostationary source."""
    gamma, s_fl = np.asarray(gamma, float), np.asarray(s_fl, float)
    if s_fl.ndim != 2 or s_fl.shape[0] != gamma.size or gamma.size < 8:
        raise TruncatedInput(f"ISF of {gamma.size} phases against flicker spectra of shape {s_fl.shape}")
    return np.mean(gamma[:, None] * np.sqrt(np.clip(s_fl, 0, None)), axis=0) ** 2


def fm(gain, s_x, df):
    """L(df), linear, of a slow source of density s_x (unit^2/Hz) through gain (Hz per unit)."""
    df = np.asarray(df, float)
    return gain ** 2 * np.asarray(s_x, float) / (2 * df ** 2)


def flicker_corner(f_corner_device, gamma):
    """The 1/f^3 corner of a source: its own 1/f corner times (Gamma_dc/Gamma_rms)^2."""
    gamma = np.asarray(gamma, float)
    return f_corner_device * (np.mean(gamma) ** 2 / np.mean(gamma ** 2))


def _cycles(t, v, cycles, points):
    """A uniform grid over the last `cycles` whole cycles of v (between rising zero crossings)."""
    from .isf import crossings
    rise = crossings(t, v, True)
    if len(rise) < cycles + 1:
        raise TruncatedInput(f"{len(rise)} rising crossings, {cycles + 1} needed")
    t0, t1 = rise[-cycles - 1], rise[-1]
    return np.linspace(t0, t1, cycles * points, endpoint=False), cycles / (t1 - t0)


def phasors(t, v, cycles=8, points=256, other=None):
    """Complex harmonics V_1, V_2, ... of v over its last `cycles` whole cycles (and of `other` on
    the same grid, when given), and the frequency: v = Re sum V_n exp(j n w t)."""
    grid, f = _cycles(t, v, cycles, points)
    take = lambda w: (np.fft.rfft(np.interp(grid, t, w)) * 2 / grid.size)[cycles::cycles][: points // 2 - 1]
    return take(v), (None if other is None else take(other)), f


def harmonics(t, v, cycles=8, points=256):
    """Amplitudes V_1, V_2, ... of v over the last `cycles` whole cycles (between rising zero
    crossings), resampled uniformly: the fundamental first."""
    v_n, _, f = phasors(t, v, cycles, points)
    return np.abs(v_n), f


def groszkowski(amplitudes):
    """(f - f0)/f0 from the harmonics' amplitudes V_1, V_2, ...: the energy balance of a memoryless
    element across the tank, sqrt(sum V_n^2 / sum n^2 V_n^2) - 1."""
    v = np.asarray(amplitudes, float)
    if v.size < 2 or v[0] <= 0:
        raise TruncatedInput(f"{v.size} harmonics")
    n = np.arange(1, v.size + 1)
    return float(np.sqrt(np.sum(v ** 2) / np.sum(n ** 2 * v ** 2)) - 1)


def core_capacitance(v_n, i_n):
    """w C_core = sum n Im(I_n V_n*) / sum n^2 |V_n|^2 (siemens): w times the capacitance
    <i dv/dt> / <(dv/dt)^2> that a current i into an element (harmonics i_n) shows over the cycle
    across its voltage v (harmonics v_n), the fundamental first."""
    v_n, i_n = np.asarray(v_n, complex), np.asarray(i_n, complex)
    if v_n.size < 2 or v_n.size != i_n.size:
        raise TruncatedInput(f"{v_n.size} voltage and {i_n.size} current harmonics")
    n = np.arange(1, v_n.size + 1)
    return float(np.sum(n * np.imag(i_n * np.conj(v_n))) / np.sum(n ** 2 * np.abs(v_n) ** 2))


def describing_frequency(v_n, i_n, f_run, l_coil, c_coil, r_coil=0.0):
    """The frequency the core's large-signal describing function gives across the coil (L, its
    series loss R, its own capacitance C), and C_core: sqrt(sum V_n^2 / sum n^2 V_n^2) /
    (2 pi sqrt(L_eff (C + C_core))), L_eff = L (1 + (R / w L)^2), the series loss seen as a parallel
    element at w."""
    w = 2 * np.pi * f_run
    c_core = core_capacitance(v_n, i_n) / w
    l_eff = l_coil * (1 + (r_coil / (w * l_coil)) ** 2)
    ratio = 1 + groszkowski(np.abs(v_n))
    return float(ratio / (2 * np.pi * np.sqrt(l_eff * (c_coil + c_core)))), c_core


def db(linear):
    """10 log10 of a linear L(df), dBc/Hz."""
    return 10 * np.log10(np.asarray(linear, float))


def interp_log(f, s, at):
    """A spectrum s(f) at frequencies `at`, interpolated on log-log axes (s > 0)."""
    f, s = np.asarray(f, float), np.asarray(s, float)
    if f.size < 2 or f.size != s.shape[-1]:
        raise TruncatedInput(f"a spectrum of {f.size} frequencies and {s.shape[-1]} values")
    at = np.asarray(at, float)
    if np.any(at < f[0] * 0.999) or np.any(at > f[-1] * 1.001):
        raise TruncatedInput(f"offsets {at.min():.3g}-{at.max():.3g} Hz outside the spectrum's {f[0]:.3g}-{f[-1]:.3g} Hz")
    return np.exp(np.interp(np.log(at), np.log(f), np.log(np.clip(s, 1e-300, None))))
