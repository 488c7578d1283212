"""Mode `noise`: the oscillator's noise budget at this corner, every figure an estimate (the budget's
equations are in budget/phase_noise.py; pinclock oscillator noise notes).

1. The calibration as the logic does it, on the oscillator bench (benches/osc.sp through
   benches/pllbench/oscillator.py's Oscillator; the model bench's bench_calibration): band search at
   finger code 15, gain trim, band check at the trimmed code, the trim again where the band moved.
2. At the trimmed code and at code 15, at the calibrated band and vtune = vmid, on the same deck with
   kick sources added: a reference run from rest, then one run for each noise node with KICKS charge
   kicks swept over the phase of the cycle, SPACING cycles apart (budget/isf.py gives the ISF): tp, tn,
   the sources of the largest finger that is on (NMOS and PMOS side) and, at the trimmed code only,
   vosc (printed, not added: the supply enters through its pushing).
3. At BIAS_POINTS phases of the reference run's last cycle: the deck without KLU (KLU breaks .noise),
   each noise node held at its value there through a noiseless resistor, .noise of the current into
   each held node (thermal and flicker, split by ngspice's generators); and at the cycle's mean bias,
   the varactor gates' common-mode voltage noise (its gate network, Rg) and vosc's voltage noise.
4. The varactor parts' tuning gains from their gates (a run with GATE_CURRENT into each gate of one
   part, for each part; -(K_A + K_B) is the gates' share of Kvco, the diffusions' junctions on vtune
   tune too), and the supply's pushing from a run with vosc PUSH_VOLTS
   below the regulator's output (a source in series, in the kick deck's copy of benches/osc.sp): the
   gate network and the supply are slow modulating sources, which a kick read a few cycles later
   cannot show.
5. The shift against finger code from the core's large-signal describing function at the shift codes
   (the tank voltage's harmonics and the capacitance the core's current into the tank shows over the
   cycle, budget/phase_noise.py), against the frequencies the oscillator bench itself measures at
   those codes; the flicker path's slope from that whole shift.

Prints pn_1mhz_dbc, shift_error_pct, trim_gain_100k_db and the parts, and writes noise_sources.txt
(budget/spectra.py gives its format) in $SIGNOFF_DIR. Every figure is an estimate of the budget."""

import os
import re
import sys

import numpy as np

from .model import Tank, bench_calibration, cpu_minutes
from .oscillator import VMID
from .spice import ROOT, Ngspice, SimulationFailed, environment, read_columns

sys.path.insert(0, str(ROOT))
from budget import isf, phase_noise as pn, spectra  # noqa: E402  (the project's budget package)

STEP = 5.5e-12          # steady runs, as the oscillator bench's frequency runs: 50+ steps a cycle
KICK_STEP = 1.4e-12     # kick runs: 214 steps a cycle at 3.33 GHz (5.5 ps biased Gamma_dc); 1.5 ps stalled
                        # at a kick's breakpoint in five of eight runs of the model and noise benches
# a stall at one step ("Timestep too small") redoes every kick run of the code at the next, finer step;
# signoff voids the run all the same, as it prints ngspice's error
KICK_STEPS = (KICK_STEP, 1.3e-12)
SETTLE = 8e-9           # from rest: full swing by 3-5 ns (oscillator notes, Start-up); the reference run
                        # takes out the slower drift
KICKS = 20              # kicks a node, swept over the cycle
SPACING = 4             # cycles between kicks: the amplitude recovers in 2-3 (read the last 2 crossings)
WIDTH = 8e-12           # a kick's half width: a triangle of 16 ps
CHARGE = {"tp": 10e-15, "tn": 10e-15, "sn": 20e-15, "sp": 20e-15, "vosc": 200e-15}
BIAS_POINTS = 10        # phases of the cycle at which .noise runs
FREQS = "dec 5 1k 10g"  # .noise: 1 kHz to 10 GHz, 5 points a decade (the carrier included)
OFFSETS = np.array([1e3, 1e4, 1e5, 1e6, 1e7])    # the spectra's offsets in the file and the figures
GATES = ("gap", "gan", "gbp", "gbn")     # the varactor's gates: part A (p, n sides), part B
GATE_CURRENT = 30e-6    # the gate-gain runs: into each gate of one part, through its Rg (about 40 mV)
PUSH_VOLTS = 0.01       # the pushing run: vosc 10 mV above the regulator's output
SHIFT_LENGTH = 22e-9    # steady runs for the shift: the oscillator bench's frequency-run length


def fingers(code):
    return [k for k in range(4) if (code >> k) & 1]


def kick_pwl(times, charge):
    """A kick source's PWL points: a triangle of half width WIDTH at each of `times`, of the charge
    charge[t] (zero where not given), so that every source breaks at every kick and the runs share
    their time steps."""
    points = ["0 0"]
    for t in times:
        amp = charge.get(t, 0.0) / WIDTH
        points.append(f"{t - WIDTH:.6e} 0 {t:.6e} {amp:.6e} {t + WIDTH:.6e} 0")
    points.append("1 0")
    return " ".join(points)


class KickDeck:
    """The oscillator bench's deck with a kick source on every noise node (zero until altered); vtune
    held at vtune (vmid unless given)."""

    NODES = {"tp": "tp", "tn": "tn", "vosc": "vosc",
             **{f"sn{k}": f"xosc.sn{k}" for k in range(4)}, **{f"sp{k}": f"xosc.sp{k}" for k in range(4)}}

    def __init__(self, vdd, vtune=VMID):
        self.vdd, self.vtune = vdd, vtune
        lines = ["* noise budget: a kick source on each noise node, zero until altered"]
        lines += [f"Ik_{name} 0 {node} pwl(0 0 1 0)" for name, node in self.NODES.items()]
        # the regulator's output reaches vosc through a source in series (0 V but for the pushing run)
        lines.append("Vpush vosc_reg vosc dc 0")       # vosc = v(vosc_reg) - vpush
        # the coil's current at each tank node: the rest of the tank's load is the core's describing function
        lines += ["Vcoil_p tp tp_coil dc 0", "Vcoil_n tn tn_coil dc 0"]
        # a DC current into each varactor gate, zero but for the gate-gain runs
        lines += [f"Ig_{g} 0 xosc.{g} dc 0" for g in GATES]
        # the core's current is vosc's whole load through vpush (the core and the peak detector's bias): the
        # extracted core's devices have no schematic names to probe; only its differences between codes are used
        lines += [".save v(tp) v(tn) " + " ".join(f"v({n})" for n in self.NODES.values() if n not in ("tp", "tn")),
                  ".save " + " ".join(f"v(xosc.{g})" for g in GATES),
                  ".save i(vpush) i(vcoil_p) i(vcoil_n)"]
        _, _, folder = environment()
        text = (ROOT / "benches" / "osc.sp").read_text()
        for line in ("xldo_osc vdd 0 vosc ", "xcoil tp tn 0 coil\n"):
            if text.count(line) != 1:
                raise SimulationFailed(f"benches/osc.sp: its `{line.strip()}` line is not there once")
        source = folder / "noise_kick_source.sp"
        source.write_text(text.replace("xldo_osc vdd 0 vosc ", "xldo_osc vdd 0 vosc_reg ")
                          .replace("xcoil tp tn 0 coil\n", "xcoil tp_coil tn_coil 0 coil\n"))
        self.sim = Ngspice("osc", {"AMP": "\n".join(lines)}, "noise_kick", source=source)

    def run(self, band, code, length, kicks=None, push=0.0, gates=(0.0, 0.0), step=STEP):
        """From rest at (band, code), vtune held; kicks: {node name: [(centre, charge)]}. Returns the
        waveforms: time, vd, and each saved node voltage, the core's current (vosc's load) and the
        differential current into the tank's load but the coil (icell: the core, the peak detector
        and the tank buffer)."""
        kicks = kicks or {}
        times = sorted({t for pulses in kicks.values() for t, _ in pulses})
        commands = ["destroy all", "reset", f"alter vdd dc = {self.vdd}",
                    *(f"alter vb{k} dc = {self.vdd * ((band >> k) & 1)}" for k in range(4)),
                    *(f"alter vf{k} dc = {self.vdd * ((code >> k) & 1)}" for k in range(4)),
                    f"alter @vtune[pwl] = [ 0 {self.vtune} 1 {self.vtune} ]", f"alter vpush dc = {push:g}",
                    *(f"alter ig_{g} dc = {gates[0] if g.startswith('ga') else gates[1]:g}" for g in GATES)]
        for name in self.NODES:
            commands.append(f"alter @ik_{name}[pwl] = [ {kick_pwl(times, dict(kicks.get(name, [])))} ]")
        commands.append(f"tran {step:g} {length:g} 0 {step:g}")
        self.sim(*commands)
        names = ["v(vd)"] + [f"v({n})" for n in self.NODES.values()] + [f"v(xosc.{g})" for g in GATES] + \
            ["i(vpush)", "i(vcoil_p)", "i(vcoil_n)"]
        path = self.sim.folder / "noise_kick.txt"
        self.sim(f"wrdata {path.name} " + " ".join(names))
        t, columns = read_columns(path, len(names))
        waves = dict(zip(["vd", *self.NODES], columns[: 1 + len(self.NODES)]))
        for k, g in enumerate(GATES):
            waves[g] = columns[1 + len(self.NODES) + k]
        first = 1 + len(self.NODES) + len(GATES)
        waves["icore"] = columns[first]
        # i(vcoil_p) flows from tp into the coil, so the load draws its negative from tp
        waves["icell"] = 0.5 * (columns[first + 2] - columns[first + 1])
        waves["t"] = t
        return waves

    def close(self):
        self.sim.close()


class NoiseDeck:
    """The oscillator bench's deck for .noise (its KLU option taken out: KLU breaks .noise), each
    noise node held through a noiseless 1 mohm resistor (released by setting it to 1 Tohm), an output
    for the current into each held node (or group of nodes) and for the slow sources' voltages; vtune
    held at vtune (vmid unless given)."""

    HELD = KickDeck.NODES
    OUTPUTS = {"tp": "i(vh_tp)", "tn": "i(vh_tn)", "vosc": "i(vh_vosc)",
               "sn": "+".join(f"i(vh_sn{k})" for k in range(4)), "sp": "+".join(f"i(vh_sp{k})" for k in range(4)),
               "gate_a": "0.5*(v(xosc.gap)+v(xosc.gan))", "gate_b": "0.5*(v(xosc.gbp)+v(xosc.gbn))",
               "gate_sum": "0.5*(v(xosc.gap)+v(xosc.gan)+v(xosc.gbp)+v(xosc.gbn))",
               "supply": "v(vosc)"}

    def __init__(self, vdd, vtune=VMID):
        self.vdd, self.vtune = vdd, vtune
        _, _, folder = environment()
        text = (ROOT / "benches" / "osc.sp").read_text()
        if text.count(".option method=trap klu") != 1:
            raise SimulationFailed("benches/osc.sp: its `.option method=trap klu` line is not there once")
        source = folder / "noise_deck_source.sp"
        text = text.replace(".option method=trap klu", "* .noise on the default solver (KLU breaks it)\n.option method=trap")
        # the bench's .save list would leave .noise with nothing to keep
        source.write_text(re.sub(r"(?m)^\.save ", "* (.save left out for .noise) ", text))
        lines = ["* noise budget: holds, outputs and the noise input (a dummy source)",
                 "Vnz nz 0 dc 0 ac 1", "Rnz nz 0 1k noisy=0"]
        for name, node in self.HELD.items():
            lines += [f"Vh_{name} h_{name} 0 dc 0", f"Rh_{name} h_{name} {node} 1e12 noisy=0"]
        lines += [f"Bo_{name} o_{name} 0 V = {expr}" for name, expr in self.OUTPUTS.items()]
        self.sim = Ngspice("osc", {"AMP": "\n".join(lines)}, "noise_ac", source=source)
        self.flicker_names = None

    def set_codes(self, band, code):
        self.sim(f"alter vdd dc = {self.vdd}",
                 *(f"alter vb{k} dc = {self.vdd * ((band >> k) & 1)}" for k in range(4)),
                 *(f"alter vf{k} dc = {self.vdd * ((code >> k) & 1)}" for k in range(4)),
                 f"alter @vtune[pwl] = [ 0 {self.vtune} 1 {self.vtune} ]")

    def hold(self, values):
        """values: {held node name: volts}; the others released."""
        commands = []
        for name in self.HELD:
            if name in values:
                commands += [f"alter vh_{name} dc = {values[name]:.6f}", f"alter rh_{name} resistance = 1e-3"]
            else:
                commands.append(f"alter rh_{name} resistance = 1e12")
        self.sim(*commands)

    def spectrum(self, output):
        """.noise of one output: frequencies, total density^2 and flicker density^2 (the sum of the
        generators ngspice names 1overf), per Hz."""
        self.sim("destroy all", f"noise v(o_{output}) vnz {FREQS} 1", "setplot noise1")
        if self.flicker_names is None:
            listed = self.sim("display")
            self.flicker_names = re.findall(r"(?m)^\s+(onoise\S*1overf)\s*:", listed)
            if not self.flicker_names:
                raise SimulationFailed(f"{self.sim.name}: .noise named no flicker generator; see {self.sim.log.name}")
        path = self.sim.folder / "noise_ac.txt"
        names = ["onoise_spectrum"] + self.flicker_names
        self.sim(f"wrdata {path.name} " + " ".join(names))
        f, columns = read_columns(path, len(names))
        total = columns[0] ** 2
        flicker = sum(c ** 2 for c in columns[1:])
        return f, total, flicker

    def close(self):
        self.sim.close()


def coil():
    """The coil cell's inductance, series loss at this corner's coil Q, and differential capacitance
    (its two capacitors to vss in series), read from blocks/coil.spice."""
    text = (ROOT / "blocks" / "coil.spice").read_text()
    values = {}
    for name in ("L1", "C1", "C2"):
        found = re.findall(rf"(?m)^{name} \S+ \S+ ([0-9.]+)([nf])\s*$", text)
        if len(found) != 1:
            raise SimulationFailed(f"blocks/coil.spice: no single {name} of a plain value")
        values[name] = float(found[0][0]) * {"n": 1e-9, "f": 1e-15}[found[0][1]]
    found = re.findall(r"(?m)^R1 \S+ \S+ \{2\*3\.14159265\*([0-9.e]+)\*([0-9.e-]+)/coil_q\}\s*$", text)
    if len(found) != 1 or not np.isclose(float(found[0][1]), values["L1"], rtol=1e-9):
        raise SimulationFailed("blocks/coil.spice: its R1 is not omega L / coil_q at the L1 it holds")
    if "SIGNOFF_COIL_Q" not in os.environ:
        raise SimulationFailed("SIGNOFF_COIL_Q is not set: the coil's loss is the corner's")
    r = 2 * np.pi * float(found[0][0]) * values["L1"] / float(os.environ["SIGNOFF_COIL_Q"])
    return values["L1"], r, values["C1"] * values["C2"] / (values["C1"] + values["C2"])


def tank_capacitance(f0):
    """The tank's differential capacitance at f0 against the coil's inductance."""
    return 1 / ((2 * np.pi * f0) ** 2 * coil()[0])

GRID = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
FILE_OFFSETS = np.logspace(3, 8, 26)


def kick_times(f0):
    period = 1 / f0
    kicks = [SETTLE + k * (SPACING + 1 / KICKS) * period for k in range(KICKS)]
    return kicks, kicks[-1] + (SPACING + 0.5) * period


def steady(waves, cycles=8):
    """The last `cycles` cycles of a run: harmonics of vd, its frequency, the core's mean current."""
    amplitudes, f = pn.harmonics(waves["t"], waves["vd"], cycles)
    rise = isf.crossings(waves["t"], waves["vd"])
    window = waves["t"] >= rise[-cycles - 1]
    return amplitudes, f, float(np.mean(waves["icore"][window]))


def shift(waves, cycles=8):
    """The describing function of a steady run's last `cycles` cycles: the frequency it gives across
    the coil, its Groszkowski part (relative), the load's capacitance over the cycle, the run's own
    frequency and the core's mean current."""
    v_n, i_n, f_run = pn.phasors(waves["t"], waves["vd"], cycles, other=waves["icell"])
    l_coil, r_coil, c_coil = coil()
    f_df, c_core = pn.describing_frequency(v_n[:15], i_n[:15], f_run, l_coil, c_coil, r_coil)
    icore = steady(waves, cycles)[2]
    return {"f": f_df, "groszkowski": pn.groszkowski(np.abs(v_n[:15])), "c_core": c_core, "f_run": f_run,
            "icore": icore}


class Budget:
    """The budget at one code: ISF of each kicked node, spectra at the cycle's bias points."""

    def __init__(self, kd, nd, band, code, f_bench, supply_kick=True):
        self.band, self.code = band, code
        # a steady run as long as the other codes', at their step: the base of the pushing and gate runs
        self.base = kd.run(band, code, SHIFT_LENGTH)
        top = max(fingers(code))
        kicked = {"tp": "tp", "tn": "tn", "sn": f"sn{top}", "sp": f"sp{top}", **({"vosc": "vosc"} if supply_kick else {})}
        for step in KICK_STEPS:
            try:
                self.kick_runs(kd, f_bench, kicked, step)
                break
            except SimulationFailed as failed:
                if "Timestep too small" not in str(failed) or step == KICK_STEPS[-1]:
                    raise
                print(f"kick_runs_code{code}: stalled at {step * 1e12:g} ps, redone finer ({failed})")
        self.kick_step = step
        self.bias_points(nd)
    def kick_runs(self, kd, f_bench, kicked, step):
        """The reference run and one kick run a kicked node, all at one step: the ISF of each node."""
        band, code = self.band, self.code
        kicks, length = kick_times(f_bench)
        self.ref = kd.run(band, code, length, {"tp": [(t, 0.0) for t in kicks]}, step=step)
        self.amplitudes, self.f0, self.icore = steady(self.ref)
        self.v1 = float(self.amplitudes[0])
        self.q_max = tank_capacitance(self.f0) * self.v1     # differential charge swing (normalisation only)
        self.gamma, self.gamma_points = {}, {}
        for group, node in kicked.items():
            dq = CHARGE[group]
            run = kd.run(band, code, length, {node: [(t, dq) for t in kicks]}, step=step)
            phases, dphis = isf.phase_steps(self.ref["t"], self.ref["vd"], run["t"], run["vd"], kicks, WIDTH)
            phases, gamma = isf.isf(phases, dphis, dq, self.q_max)
            self.gamma_points[group] = (phases, gamma)
            self.gamma[group] = isf.resample(phases, gamma, GRID)

    def bias_points(self, nd):
        """.noise at the reference run's last whole cycle, at the phases of GRID."""
        band, code = self.band, self.code
        # the bias points: the reference run's last whole cycle at the phases of GRID
        rise = isf.crossings(self.ref["t"], self.ref["vd"])
        times = rise[-2] + (rise[-1] - rise[-2]) * GRID / (2 * np.pi)
        self.bias = [{name: float(np.interp(t, self.ref["t"], self.ref[name])) for name in KickDeck.NODES}
                     for t in times]
        nd.set_codes(band, code)
        self.s_th, self.s_fl = {}, {}
        for group in ("tp", "tn", "sn", "sp"):
            th, fl = [], []
            for point in self.bias:
                nd.hold(point)
                f, total, flicker = nd.spectrum(group)
                th.append(pn.interp_log(f, total - flicker, [self.f0])[0])
                fl.append(pn.interp_log(f, flicker, FILE_OFFSETS))
            self.s_th[group], self.s_fl[group] = np.array(th), np.array(fl)
        self.freqs = f

    def node_sources(self):
        """[(name, kind, L linear at FILE_OFFSETS)] of the kicked nodes but vosc (see the notes)."""
        out = []
        for group in ("tp", "tn", "sn", "sp"):
            g = self.gamma[group]
            out.append((f"{group}_thermal", "thermal",
                        pn.hajimiri(pn.white_term(g, self.s_th[group]), self.q_max, FILE_OFFSETS)))
            out.append((f"{group}_flicker", "flicker",
                        pn.hajimiri(pn.flicker_term(g, self.s_fl[group]), self.q_max, FILE_OFFSETS)))
        return out

    def core_flicker(self):
        """The core's flicker current density at FILE_OFFSETS: the cycle's mean at the finger sources."""
        return np.mean(self.s_fl["sn"], axis=0) + np.mean(self.s_fl["sp"], axis=0)


def slow_sources(nd, budget):
    """Density (V^2/Hz at FILE_OFFSETS) of the varactor gates' common mode (gate network, vosc held)
    and of vosc (the supply), at the cycle's mean bias: tank nodes at their common mode."""
    mean = {name: float(np.mean([p[name] for p in budget.bias])) for name in KickDeck.NODES}
    cm = 0.5 * (mean["tp"] + mean["tn"])
    nd.set_codes(budget.band, budget.code)
    out = {}
    for name, held in (("gate_a", {"tp": cm, "tn": cm, "vosc": mean["vosc"]}),
                       ("gate_b", {"tp": cm, "tn": cm, "vosc": mean["vosc"]}),
                       ("gate_sum", {"tp": cm, "tn": cm, "vosc": mean["vosc"]}),
                       ("supply", {"tp": cm, "tn": cm})):
        nd.hold(held)
        f, total, _ = nd.spectrum(name)
        out[name] = pn.interp_log(f, total, FILE_OFFSETS)
    return out


def pushing(kd, band, code, base):
    """df/dvosc (Hz/V): a run with vosc PUSH_VOLTS below the regulator's output against `base` (the
    same deck and length without it), each over its last 8 cycles, over vosc's mean shift over the
    last 3 ns (V, also returned)."""
    run = kd.run(band, code, SHIFT_LENGTH, push=PUSH_VOLTS)
    _, f_push, _ = steady(run)
    _, f_base, _ = steady(base)
    window = lambda w: w["t"] >= w["t"][-1] - 3e-9
    dv = float(np.mean(run["vosc"][window(run)]) - np.mean(base["vosc"][window(base)]))
    if not 0.5 * PUSH_VOLTS < -dv < 1.5 * PUSH_VOLTS:     # vosc = the regulator's output - PUSH_VOLTS
        raise SimulationFailed(f"the pushing run moved vosc by {dv * 1e3:.2f} mV, not about {-PUSH_VOLTS * 1e3:g}")
    return (f_push - f_base) / dv, dv


def cycle_mean(waves, name, cycles=8):
    """The mean of a saved node over the run's last `cycles` whole cycles."""
    rise = isf.crossings(waves["t"], waves["vd"])
    if len(rise) < cycles + 1:
        raise isf.TruncatedInput(f"{len(rise)} rising crossings, {cycles + 1} needed")
    window = (waves["t"] >= rise[-cycles - 1]) & (waves["t"] < rise[-1])
    return float(np.mean(waves[name][window]))


def gate_gains(kd, band, code, base):
    """Each varactor part's tuning gain from its gates' common mode, K_A and K_B (Hz/V): a run with
    GATE_CURRENT into each gate of part A, one with it into part B's, against `base`; each moves both
    parts' gates a little (vd feeds va), so df = K_A dv_A + K_B dv_B is solved from the two runs.
    A part's channel capacitance follows its gate minus vtune, so -(K_A + K_B) is the gates' share of
    Kvco (the diffusions' junctions on vtune make the rest)."""
    cm = lambda w, part: 0.5 * (cycle_mean(w, f"g{part}p") + cycle_mean(w, f"g{part}n"))
    _, f_base, _ = steady(base)
    rows, df = [], []
    for currents in ((GATE_CURRENT, 0.0), (0.0, GATE_CURRENT)):
        run = kd.run(band, code, SHIFT_LENGTH, gates=currents)
        rows.append([cm(run, "a") - cm(base, "a"), cm(run, "b") - cm(base, "b")])
        df.append(steady(run)[1] - f_base)
    rows = np.array(rows)
    if abs(np.linalg.det(rows)) < 1e-6 or min(abs(rows[0, 0]), abs(rows[1, 1])) < 5e-3:
        raise SimulationFailed(f"the gate-gain runs moved the gates' common mode by {rows.tolist()} V: no gains")
    k_a, k_b = np.linalg.solve(rows, df)
    return float(k_a), float(k_b), rows


def device_corner(flicker, thermal):
    """The offset (Hz) at which a source's cycle-mean flicker density (at FILE_OFFSETS) falls to its
    thermal density; the ends of FILE_OFFSETS when it never crosses inside them."""
    above = flicker > thermal
    if above.all():
        return float(FILE_OFFSETS[-1])
    if not above.any():
        return float(FILE_OFFSETS[0])
    k = int(np.nonzero(~above)[0][0])
    if k == 0:
        return float(FILE_OFFSETS[0])
    x = np.log(FILE_OFFSETS[k - 1:k + 1])
    y = np.log(flicker[k - 1:k + 1] / thermal)
    return float(np.exp(x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0])))


def shift_codes(code):
    """The finger codes of the shift comparison: the lowest that clears (one below the trimmed code),
    the trimmed code, one halfway to 15, and 15."""
    return sorted({max(code - 1, 1), code, (code + 15) // 2, 15})


def noise(vdd):
    """The noise budget at this corner (see the module's text); every figure an estimate."""
    _, _, folder = environment()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    tank = Tank(vdd)
    cal = bench_calibration(tank)
    cpu_cal = cpu_minutes(*Ngspice.running)
    band, code = cal.band, cal.finger
    print(f"band_code = {band}")
    print(f"finger_code = {code}")
    print(f"fail_amp = {cal.fail_amp}")
    print(f"fail_band = {cal.fail_band}")
    print("cal_sequence: " + ", ".join(f"{step} band {b} finger {c}" for step, b, c in cal.sequence))
    if cal.fail_amp:
        raise SimulationFailed("the gain trim found no code that clears (fail_amp): no trimmed code to judge")
    # the oscillator bench's own frequencies at the shift codes, and its Kvco at the trimmed code
    codes = shift_codes(code)
    measured = {c: tank.frequency(band, c, VMID) for c in codes}
    tank.close()

    kd, nd = KickDeck(vdd), NoiseDeck(vdd)
    # vosc's kick is printed, not added (see the noise notes), so it runs at the trimmed code only
    budgets = {c: Budget(kd, nd, band, c, measured[c], supply_kick=(c == code)) for c in (code, 15)}
    steadies = {c: shift(budgets[c].base if c in budgets else kd.run(band, c, SHIFT_LENGTH)) for c in codes}
    # the supply's pushing at both codes (the supply is the same; the core's response is not)
    bases = {c: budgets[c].base for c in (code, 15)}
    push = {c: pushing(kd, band, c, bases[c]) for c in (code, 15)}
    k_a, k_b, gate_moves = gate_gains(kd, band, code, bases[code])
    kvco = -(k_a + k_b)
    slow = slow_sources(nd, budgets[code])
    kd.close()
    nd.close()

    # the describing function's shift against finger code, against the bench's frequencies
    ref = 15
    span = max(measured.values()) - min(measured.values())
    move = lambda c, key="f": steadies[c][key] - steadies[ref][key]
    errors = [abs(move(c) - (measured[c] - measured[ref])) for c in codes]
    for c in codes:
        s = steadies[c]
        print(f"shift_code{c}: bench {(measured[c] - measured[ref]) / 1e6:+.2f} MHz, budget "
              f"{move(c) / 1e6:+.2f} MHz (Groszkowski {(s['groszkowski'] - steadies[ref]['groszkowski']) * s['f'] / 1e6:+.2f}), "
              f"describing function {s['f'] / 1e9:.4f} GHz against the run's {s['f_run'] / 1e9:.4f}, "
              f"groszkowski {s['groszkowski'] * s['f'] / 1e6:+.2f} MHz, load capacitance {s['c_core'] * 1e15:.1f} fF, "
              f"core current {s['icore'] * 1e3:.2f} mA")
    print(f"shift_span_mhz = {span / 1e6:.2f}")
    shift_error = 100 * max(errors) / span if span > 0 else float("inf")
    # the flicker path of the core's current: d(the whole shift)/d(core current), local slopes
    def slope(a, b):
        return (steadies[b]["f"] - steadies[a]["f"]) / (steadies[b]["icore"] - steadies[a]["icore"])
    s_g = {code: slope(codes[0], codes[1]) if len(codes) > 1 else 0.0, 15: slope(codes[-2], codes[-1])}

    # the gate network's frequency density: both parts through their gains, with their cross-spectrum
    # (vd feeds part B and, through the follower, va and part A)
    cross = 0.5 * (slow["gate_sum"] - slow["gate_a"] - slow["gate_b"])
    gate_density = k_a ** 2 * slow["gate_a"] + k_b ** 2 * slow["gate_b"] + 2 * k_a * k_b * cross
    if np.any(gate_density <= 0):
        raise SimulationFailed("the gate network's weighted density is not positive: its spectra disagree")
    results = {}
    for c, b in budgets.items():
        sources = [(n, k, v) for n, k, v in b.node_sources()]
        sources.append(("core_groszkowski", "groszkowski", pn.fm(s_g[c], b.core_flicker(), FILE_OFFSETS)))
        sources.append(("gate_network", "gate_network", pn.fm(1.0, gate_density, FILE_OFFSETS)))
        sources.append(("supply_vosc", "supply", pn.fm(push[c][0], slow["supply"], FILE_OFFSETS)))
        total = sum(v for _, _, v in sources)
        sources.append(("total", "total", total))
        results[c] = (b, sources, total)

    b, sources, total = results[code]
    at = lambda values, f: float(pn.db(np.interp(np.log(f), np.log(FILE_OFFSETS), values)))
    print(f"f0_ghz = {b.f0 / 1e9:.4f}")
    print(f"v1_diff_v = {b.v1:.3f}")
    print(f"q_max_pc = {b.q_max * 1e12:.3f}")
    print(f"gate_gain_a_mhz_v = {k_a / 1e6:.1f}")
    print(f"gate_gain_b_mhz_v = {k_b / 1e6:.1f}")
    print(f"kvco_gates_mhz_v = {kvco / 1e6:.1f}")
    print("gate_runs: " + "; ".join(f"part {p} driven: gates A {m[0] * 1e3:+.1f} mV, B {m[1] * 1e3:+.1f} mV"
                                     for p, m in zip("AB", gate_moves)))
    for c, (k, dv) in push.items():
        print(f"pushing_code{c}_mhz_v = {k / 1e6:.1f}")
        print(f"pushing_code{c}_dv_mv = {dv * 1e3:.3f}")
    for c, (bc, sc, tc) in results.items():
        for group, g in bc.gamma.items():
            dc, rms = isf.dc_and_rms(g)
            print(f"isf_code{c}_{group}: gamma_dc {dc:+.4f} gamma_rms {rms:.4f}")
        print(f"shift_slope_code{c}_mhz_ma = {s_g[c] / 1e9:.3f}")
        for name, kind, values in sc:
            print(f"pn_code{c}_{name}: " + " ".join(f"{at(values, f):.1f}" for f in OFFSETS) +
                  " dBc/Hz at " + " ".join(f"{f:.0e}" for f in OFFSETS))
    for c, (bc, sc, tc) in results.items():
        for group in ("tp", "tn", "sn", "sp"):
            flicker = np.mean(bc.s_fl[group], axis=0)
            thermal = float(np.mean(bc.s_th[group]))
            corner_hz = device_corner(flicker, thermal)
            print(f"corner_code{c}_{group}: device 1/f corner {corner_hz / 1e6:.2f} MHz, 1/f^3 corner "
                  f"{pn.flicker_corner(corner_hz, bc.gamma[group]) / 1e3:.1f} kHz (Gamma_dc^2/Gamma_rms^2 "
                  f"{pn.flicker_corner(1.0, bc.gamma[group]):.4f})")
        kinds = {}
        for name, kind, values in sc:
            if kind != "total":
                kinds[kind] = kinds.get(kind, 0.0) + values
        print(f"pn_code{c}_1mhz_by_kind: " + ", ".join(f"{k} {at(v, 1e6):.1f}" for k, v in kinds.items()) + " dBc/Hz")
        print(f"pn_code{c}_1mhz_without_supply_dbc = {at(tc - kinds['supply'], 1e6):.2f}")
    print(f"pn_1mhz_dbc = {at(total, 1e6):.2f}")
    print(f"pn_100k_trimmed_dbc = {at(total, 1e5):.2f}")
    print(f"pn_100k_code15_dbc = {at(results[15][2], 1e5):.2f}")
    print(f"trim_gain_100k_db = {at(results[15][2], 1e5) - at(total, 1e5):.2f}")
    print(f"shift_error_pct = {shift_error:.1f}")
    spectra.write(folder / "noise_sources.txt", corner, b.f0, FILE_OFFSETS,
                  [(n, k, pn.db(v)) for n, k, v in sources],
                  [f"pinclock oscillator noise sources at {corner}: an estimate of the noise budget "
                   f"(benches/pllbench/noise.py, format in budget/spectra.py)",
                   f"band {band}, trimmed finger code {code}, vtune {VMID} V; L(df) in dBc/Hz, single sideband"])
    print(f"cpu_calibration_min = {cpu_cal:.2f}")
    print(f"cpu_budget_min = {cpu_minutes() - cpu_cal:.2f}")
    print("note: every figure above is an estimate of the noise budget")
