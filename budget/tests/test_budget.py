"""Unit tests of the noise budget's own code (python3 -m unittest discover -s budget/tests -t .).

Each case reads its inputs from tests/cases/budget_*.txt (self-written, with the known answer in
their comments): a kicked sinusoid whose ISF is known, harmonics with a known Groszkowski shift, Van
der Pol's oscillator and a tank with a tanh element integrated directly (the energy balance and the
describing function against the integrated frequency), one
source with its flicker corner below and above the offset, flat spectra with known integrals, and
truncated inputs, which must raise."""

import unittest
from pathlib import Path

import numpy as np

from budget import integrate, isf, phase_noise as pn, spectra

CASES = Path(__file__).resolve().parent.parent.parent / "tests" / "cases"


def case(name):
    values = {}
    for line in (CASES / name).read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            if len(words) != 2:
                raise ValueError(f"{name}: unparsed line {line!r}")
            values[words[0]] = float(words[1])
    return values


def kicked_sine(c, length_cycles=None):
    """Reference and kicked waveforms of the sine case: each kick at tau_k adds its phase step from
    then on (a step smoothed over the kick's width)."""
    f, n, spacing = c["frequency_hz"], int(c["kicks"]), c["spacing_cycles"]
    period = 1 / f
    kicks = np.array([c["settle_s"] + k * (spacing + 1 / n) * period for k in range(n)])
    end = kicks[-1] + (spacing + 0.5) * period if length_cycles is None else length_cycles * period
    t = np.arange(0, end, c["step_s"])
    phase_at_kick = (2 * np.pi * f * kicks) % (2 * np.pi)
    steps = c["eps_rad"] * (c["gamma_dc"] + np.cos(phase_at_kick + c["theta_rad"]))
    extra = np.zeros_like(t)
    for tau, step in zip(kicks, steps):
        extra += step * np.clip((t - tau + c["width_s"]) / (2 * c["width_s"]), 0, 1)
    return t, np.sin(2 * np.pi * f * t), np.sin(2 * np.pi * f * t + extra), kicks, phase_at_kick, steps


class KickedSine(unittest.TestCase):
    def test_isf_of_known_phase_steps(self):
        c = case("budget_kick_sine.txt")
        t, ref, kicked, kicks, phases_true, steps = kicked_sine(c)
        phases, dphis = isf.phase_steps(t, ref, t, kicked, kicks, c["width_s"])
        # phase 0 at the rising zero crossing of sin: the kick's phase is 2 pi f tau mod 2 pi
        wrapped = np.angle(np.exp(1j * (phases - phases_true)))
        self.assertLess(np.max(np.abs(wrapped)), 2 * np.pi * c["step_s"] * c["frequency_hz"] * 0.01 + 1e-3)
        np.testing.assert_allclose(dphis, steps, atol=c["tolerance"] * c["eps_rad"])
        ph, gamma = isf.isf(phases, dphis, c["dq_c"], c["q_max_c"])
        grid = 2 * np.pi * np.arange(64) / 64
        g = isf.resample(ph, gamma, grid)
        scale = c["eps_rad"] * c["q_max_c"] / c["dq_c"]
        dc, rms = isf.dc_and_rms(g)
        self.assertAlmostEqual(dc / scale, c["gamma_dc"], delta=c["tolerance"])
        self.assertAlmostEqual(rms / scale, np.sqrt(c["gamma_dc"] ** 2 + 0.5), delta=2 * c["tolerance"])

    def test_truncated_waveform_fails(self):
        c = case("budget_kick_sine.txt")
        t, ref, kicked, kicks, _, _ = kicked_sine(c)
        cut = t < kicks[-1] + 1.0 / c["frequency_hz"]        # ends a cycle after the last kick
        with self.assertRaises(isf.TruncatedInput):
            isf.phase_steps(t[cut], ref[cut], t[cut], kicked[cut], kicks, c["width_s"])

    def test_too_few_points_fail(self):
        with self.assertRaises(isf.TruncatedInput):
            isf.resample(np.linspace(0, 6, 5), np.zeros(5), [0.0, 1.0])
        with self.assertRaises(isf.TruncatedInput):
            pn.white_term(np.zeros(4), np.zeros(4))


def integrate_ode(rhs, y0, cycles, points=2000):
    """A directly integrated oscillator (scipy, DOP853), sampled `points` times a cycle of 2 pi."""
    from scipy.integrate import solve_ivp
    end = 2 * np.pi * cycles
    t = np.linspace(0, end, int(cycles * points))
    run = solve_ivp(rhs, (0, end), y0, t_eval=t, method="DOP853", rtol=1e-12, atol=1e-13)
    if not run.success:
        raise RuntimeError(run.message)
    return run.t, run.y


def tanh_tank(c, vs, offset, c_n):
    """The tanh case's tank: C v' = -i_L - v/q + (a/q) vs tanh((v - offset)/vs) - c_n v^2 v', L i_L' = v.
    Returns time, v and the load's current (the loss, the element and c_n) into it."""
    q, a = c["q"], c["a"]
    element = lambda v: (a / q) * vs * np.tanh((v - offset) / vs)
    rhs = lambda t, y: [(-y[1] - y[0] / q + element(y[0])) / (1 + c_n * y[0] ** 2), y[0]]
    t, (v, i_l) = integrate_ode(rhs, [0.1, 0.0], c["cycles"])
    dv = (-i_l - v / q + element(v)) / (1 + c_n * v ** 2)
    return t, v, v / q - element(v) + c_n * v ** 2 * dv


class Groszkowski(unittest.TestCase):
    """The energy balance of a memoryless element across an LC tank, and the describing function."""

    def test_known_harmonics(self):
        c = case("budget_groszkowski.txt")
        f = c["frequency_hz"]
        t = np.arange(0, 20 / f, 1 / f / 1000)
        w = 2 * np.pi * f
        for v3, v5, expected in ((c["v3"], c["v5"], c["expected"]), (c["v3_b"], c["v5_b"], c["expected_b"])):
            v = c["v1"] * np.sin(w * t) + v3 * np.cos(3 * w * t + c["p3"]) + v5 * np.cos(5 * w * t)
            amplitudes, f_read = pn.harmonics(t, v, cycles=8)
            self.assertAlmostEqual(f_read / f, 1.0, places=4)
            np.testing.assert_allclose(amplitudes[[0, 2, 4]], [c["v1"], v3, v5], rtol=2e-3, atol=2e-4)
            self.assertAlmostEqual(pn.groszkowski(amplitudes[:15]), expected, delta=5e-5)

    def test_van_der_pol(self):
        c = case("budget_van_der_pol.txt")
        for eps in (c["eps_small"], c["eps_large"]):
            t, (x, _) = integrate_ode(lambda t, y: [y[1], -y[0] + eps * (1 - y[0] ** 2) * y[1]], [2.0, 0.0], c["cycles"])
            amplitudes, f = pn.harmonics(t, x, cycles=8, points=1024)
            shift = 2 * np.pi * f - 1
            self.assertAlmostEqual(shift, -eps ** 2 / 16, delta=c["closed_form_tolerance"])
            self.assertAlmostEqual(pn.groszkowski(amplitudes[:100]), shift, delta=c["energy_tolerance"])
            self.assertAlmostEqual(amplitudes[2] / amplitudes[0], eps / 8, delta=eps ** 3 / 8)

    def test_tanh_tank(self):
        c = case("budget_tanh_tank.txt")
        for vs, offset, order in ((c["vs"], 0.0, (2, 4)), (c["vs_offset"], c["offset"], (1, 2))):
            t, v, _ = tanh_tank(c, vs, offset, 0.0)
            amplitudes, f = pn.harmonics(t, v, cycles=8, points=1024)
            # the case's order of harmonics: the third over the fifth, or the second over the third
            self.assertGreater(amplitudes[order[0]], 2 * amplitudes[order[1]])
            shift = 2 * np.pi * f - 1
            self.assertLess(shift, -0.01)
            self.assertAlmostEqual(pn.groszkowski(amplitudes[:100]) / shift, 1.0, delta=c["tolerance"] / abs(shift) * 10)
            self.assertAlmostEqual(pn.groszkowski(amplitudes[:100]), shift, delta=c["tolerance"])

    def test_describing_function(self):
        c = case("budget_tanh_tank.txt")
        for c_n in (0.0, c["c_n"]):
            t, v, i = tanh_tank(c, c["vs"], 0.0, c_n)
            v_n, i_n, f = pn.phasors(t, v, cycles=8, points=1024, other=i)
            f_df, c_core = pn.describing_frequency(v_n[:100], i_n[:100], f, 1.0, 1.0)
            self.assertAlmostEqual(f_df / f, 1.0, delta=c["tolerance"])
            if c_n == 0:
                self.assertAlmostEqual(c_core, 0.0, delta=c["tolerance"])   # a memoryless element
            else:
                # c_n v^2 over the cycle, weighted by (dv/dt)^2: between 0 and c_n V^2
                self.assertGreater(c_core, 0.02)
                self.assertLess(c_core, c_n * np.max(v) ** 2)
                # the harmonics alone miss it
                self.assertGreater(abs((1 + pn.groszkowski(np.abs(v_n[:100]))) / (2 * np.pi * f) - 1), 0.01)

    def test_linear_capacitor(self):
        t = np.linspace(0, 40 * np.pi, 40000)
        v = np.cos(t) + 0.1 * np.cos(3 * t + 0.4)
        i = -2e-3 * (np.sin(t) + 0.3 * np.sin(3 * t + 0.4)) + 1e-3 * np.tanh(v)   # 2 mF and an element
        v_n, i_n, f = pn.phasors(t, v, cycles=8, points=1024, other=i)
        self.assertAlmostEqual(pn.core_capacitance(v_n[:100], i_n[:100]) / (2 * np.pi * f) / 2e-3, 1.0, places=4)

    def test_short_waveform_fails(self):
        t = np.linspace(0, 1e-9, 50)
        with self.assertRaises(isf.TruncatedInput):
            pn.harmonics(t, np.sin(2 * np.pi * 3.2e9 * t), cycles=8)
        with self.assertRaises(isf.TruncatedInput):
            pn.core_capacitance(np.ones(4), np.ones(3))


class Corners(unittest.TestCase):
    """One source, flicker corner below and above the offset (both orders)."""

    def check(self, corner):
        c = case("budget_corners.txt")
        phi = 2 * np.pi * np.arange(256) / 256
        gamma = c["gamma_dc"] + np.cos(phi)
        df = c["offset_hz"]
        s_th = np.full(phi.size, c["s_th"])
        s_fl = np.full((phi.size, 1), c["s_th"] * corner / df)
        got = pn.hajimiri(pn.white_term(gamma, s_th) + pn.flicker_term(gamma, s_fl)[0], c["q_max_c"], df)
        rms2 = c["gamma_dc"] ** 2 + 0.5
        want = (rms2 * c["s_th"] + c["gamma_dc"] ** 2 * c["s_th"] * corner / df) / \
            (2 * c["q_max_c"] ** 2 * (2 * np.pi * df) ** 2)
        self.assertAlmostEqual(got / want, 1.0, places=9)
        f3 = pn.flicker_corner(corner, gamma)
        self.assertAlmostEqual(f3 / (corner * c["gamma_dc"] ** 2 / rms2), 1.0, places=9)
        # at the 1/f^3 corner flicker equals white: 3 dB above white alone
        at = pn.hajimiri(pn.white_term(gamma, s_th) + pn.flicker_term(gamma, np.full((phi.size, 1), c["s_th"] * corner / f3))[0],
                         c["q_max_c"], f3)
        white = pn.hajimiri(pn.white_term(gamma, s_th), c["q_max_c"], f3)
        self.assertAlmostEqual(float(pn.db(at) - pn.db(white)), 10 * np.log10(2), places=6)
        return got, want, f3

    def test_corner_below_offset(self):
        c = case("budget_corners.txt")
        _, _, f3 = self.check(c["corner_below_hz"])
        self.assertLess(f3, c["offset_hz"])

    def test_corner_above_offset(self):
        c = case("budget_corners.txt")
        _, _, f3 = self.check(c["corner_above_hz"])
        self.assertGreater(c["corner_above_hz"], c["offset_hz"])


class Flat(unittest.TestCase):
    def test_flat_phase_noise_integral(self):
        c = case("budget_flat.txt")
        f = np.logspace(3, 8, 26)
        level = 10 ** (c["level_dbc"] / 10)
        got = integrate.integral(f, np.full(f.size, level), c["f1_hz"], c["f2_hz"])
        self.assertAlmostEqual(got / (level * (c["f2_hz"] - c["f1_hz"])), 1.0, places=9)

    def test_white_fm_integral(self):
        c = case("budget_flat.txt")
        f = np.logspace(3, 8, 11)
        l = pn.fm(1.0, np.full(f.size, c["s_f"]), f)
        got = integrate.integral(f, l, c["f1_hz"], c["f2_hz"])
        want = c["s_f"] / 2 * (1 / c["f1_hz"] - 1 / c["f2_hz"])
        self.assertAlmostEqual(got / want, 1.0, places=9)

    def test_outside_the_spectrum_fails(self):
        f = np.logspace(3, 8, 11)
        with self.assertRaises(isf.TruncatedInput):
            integrate.integral(f, np.ones(f.size), 1e2, 1e6)
        with self.assertRaises(isf.TruncatedInput):
            integrate.integral(f, np.ones(f.size - 1), 1e4, 1e6)


class SourceFile(unittest.TestCase):
    def test_whole_file(self):
        corner, carrier, offsets, sources = spectra.read(CASES / "budget_sources_ok.txt")
        self.assertEqual(corner, "tt")
        self.assertEqual(len(offsets), 3)
        self.assertEqual(sources["total"][0], "total")

    def test_truncated_file_fails(self):
        with self.assertRaises(isf.TruncatedInput):
            spectra.read(CASES / "budget_sources_truncated.txt")

    def test_short_line_fails(self):
        with self.assertRaises(isf.TruncatedInput):
            spectra.read(CASES / "budget_sources_short_line.txt")

    def test_round_trip(self):
        import tempfile
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "sources.txt"
            spectra.write(path, "ss_hot", 3.2e9, [1e5, 1e6], [("a", "thermal", [-100.0, -120.0])], ["a test"])
            _, _, offsets, sources = spectra.read(path)
            np.testing.assert_allclose(sources["a"][1], [-100.0, -120.0])


if __name__ == "__main__":
    unittest.main()
