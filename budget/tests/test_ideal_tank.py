"""The noise bench's kick runs on an ideal tank (tests/cases/budget_ideal_tank.sp, in ngspice): a
differential LC with a tanh element, kicked at one node, whose ISF is known."""

import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from budget import isf, phase_noise as pn

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from pllbench import noise  # noqa: E402  (the bench's kick settings and its kick sources)

DECK = ROOT / "tests" / "cases" / "budget_ideal_tank.sp"
# the case's known answer: Gamma = cos(phi)/2 for charge into one node of a symmetric tank
GAMMA_RMS = 1 / (2 * np.sqrt(2))


def kick_run(step):
    """Reference and kicked runs of the ideal tank at `step`, with the bench's kicks on tp: the ISF on
    the bench's grid of phases."""
    text = DECK.read_text()
    inductance = re.findall(r"(?m)^L1 tp tn ([0-9.]+)n$", text)
    if len(inductance) != 1:
        raise ValueError(f"{DECK.name}: no single L1 in nH")
    l_tank = float(inductance[0]) * 1e-9
    capacitance = re.findall(r"(?m)^C1 tp 0 ([0-9.]+)p$", text)
    f_lc = 1 / (2 * np.pi * np.sqrt(l_tank * float(capacitance[0]) * 1e-12 / 2))
    kicks, length = noise.kick_times(f_lc)
    dq = noise.CHARGE["tp"]
    with tempfile.TemporaryDirectory() as folder:
        fields = {"REFERENCE": noise.kick_pwl(kicks, {}), "KICKED": noise.kick_pwl(kicks, {t: dq for t in kicks}),
                  "STEP": f"{step:g}", "LENGTH": f"{length:g}", "FOLDER": folder}
        for key, value in fields.items():
            text = text.replace(f"@{key}@", value)
        deck = Path(folder) / "tank.sp"
        deck.write_text(text)
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300)
        if done.returncode != 0 or not (Path(folder) / "kicked.txt").exists():
            raise RuntimeError(f"ngspice failed on {DECK.name}: {done.stdout[-2000:]} {done.stderr[-2000:]}")
        ref = np.loadtxt(Path(folder) / "reference.txt")
        kicked = np.loadtxt(Path(folder) / "kicked.txt")
    phases, dphis = isf.phase_steps(ref[:, 0], ref[:, 1], kicked[:, 0], kicked[:, 1], kicks, noise.WIDTH)
    amplitudes, f0 = pn.harmonics(ref[:, 0], ref[:, 1])
    q_max = amplitudes[0] / ((2 * np.pi * f0) ** 2 * l_tank)
    phases, gamma = isf.isf(phases, dphis, dq, q_max)
    return isf.dc_and_rms(isf.resample(phases, gamma, noise.GRID)), (phases, gamma)


class IdealTank(unittest.TestCase):
    def test_isf_at_the_kick_step(self):
        (dc, rms), (phases, gamma) = kick_run(noise.KICK_STEP)
        self.assertLess(abs(dc), 0.005, f"Gamma_dc {dc:+.4f}, exact 0")
        self.assertAlmostEqual(rms / GAMMA_RMS, 1.0, delta=0.03, msg=f"Gamma_rms {rms:.4f}, exact {GAMMA_RMS:.4f}")
        np.testing.assert_allclose(gamma, 0.5 * np.cos(phases), atol=0.02)


if __name__ == "__main__":
    unittest.main()
