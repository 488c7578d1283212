"""Mode `model` (pinclock: architecture, sections Model, Benches and Changes after the first cut):
the blocks measured at the corner, the model's table written from them, the model's cold start with
the logic's RTL and the C bring-up, the open-loop gain, and codes_match. Also the model's step
for the loop bench's comparison (step_response).

The decks are in model/decks/; the model and its benches in model/, the bring-up in sw/. What is
measured, and how, is in the table's header that this mode writes, and in doc/notes/model.md.
"""

import math
import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .spice import (ERRORS, N_DIV, REF_PERIOD, ROOT, TARGET_HZ, Ngspice, SimulationFailed, environment,
                    read_columns, rising)

MODEL = ROOT / "model"
DECKS = MODEL / "decks"
ICLK_LOAD = 8e-3          # the clock path's load on vclk (the regulator's notes: up to 10 mA)
IOSC_LOAD = 4e-3          # the oscillator's on vosc at its trimmed code (the oscillator's notes)


class Deck(Ngspice):
    """An ngspice process in pipe mode on a deck of model/decks/ (the fields filled as in
    benches/)."""

    def __init__(self, name, fields):  # pylint: disable=super-init-not-called
        header, netlist, self.folder = environment()
        text = (DECKS / f"{name}.sp").read_text()
        for key, value in {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, **fields}.items():
            text = text.replace(f"@{key}@", str(value))
        if left := sorted(set(re.findall(r"@[A-Z0-9_]+@", text))):
            raise SimulationFailed(f"model/decks/{name}.sp has fields nobody filled: {left}")
        self.name, deck = name, self.folder / f"{name}.sp"
        deck.write_text(text)
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self("set num_threads=1")

    def values(self, *names):
        """print each vector or expression; return their values in order."""
        out = []
        for name in names:
            text = self(f"print {name}")
            found = re.findall(r"(?m)^\S.*=\s+([-+0-9.eE]+)\s*$", text)
            if not found:
                raise SimulationFailed(f"{self.name}: no value for {name}; see {self.log.name}")
            out.append(float(found[-1]))
        return out


def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


# ---- the netlist ----

def subckt(text, name):
    """The ports and the device lines (continuations joined) of subcircuit NAME in a netlist."""
    lines, body, ports = [], None, None
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports = [w for w in words[2:] if "=" not in w]
            body = []
        elif body is not None and words[0].lower() == ".ends":
            return ports, body
        elif body is not None and not words[0].startswith("*"):
            body.append(words)
    raise SimulationFailed(f"no subcircuit {name} in the netlist")


def instance_parameter(text, cell, key):
    """A parameter of the one instance of CELL in a netlist (icp of the pump in pinclock_analog)."""
    found = re.findall(rf"(?im)^x\S+\s.*\s{cell}\s.*\b{key}=(\S+)", text.replace("\n+", " "))
    if len(found) != 1:
        raise SimulationFailed(f"{len(found)} instances of {cell} with {key}= in blocks/pinclock_analog.spice")
    value = found[0]
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    number = re.match(r"([-+0-9.eE]+)([a-z]*)", value.lower())
    return float(number.group(1)) * scale.get(number.group(2), 1.0), value


def filter_elements(ports, body):
    """The lpf's R1, C1, C2, R3 and its own capacitors on vtune, found by where they connect:
    R1 from in to a node that only a capacitor to vss (C1) leaves; C2 from in to vss; R3 from in to
    vtune. Returns {role: [device words with their nodes]} and the name of C1's node."""
    kind = {}
    for words in body:
        model = next((w for w in words if "sky130_fd_pr__" in w), "")
        if words[0][0].lower() == "r" or "__res" in model:
            kind[words[0]] = "r"
        elif words[0][0].lower() == "c" or "__cap" in model:
            kind[words[0]] = "c"
    def nodes(words):
        return words[1:3]
    roles = {"r1": [], "c1": [], "c2": [], "r3": [], "c3": []}
    caps = [w for w in body if kind.get(w[0]) == "c"]
    res = [w for w in body if kind.get(w[0]) == "r"]
    c1_node = None
    for w in res:
        a, b = nodes(w)
        if {a, b} == {"in", "vtune"}:
            roles["r3"].append(w)
        elif "in" in (a, b):
            other = b if a == "in" else a
            if other not in ports and any(set(nodes(c)) == {other, "vss"} for c in caps):
                roles["r1"].append(w)
                c1_node = other
    for c in caps:
        a, b = nodes(c)
        if set((a, b)) == {c1_node, "vss"}:
            roles["c1"].append(c)
        elif set((a, b)) == {"in", "vss"}:
            roles["c2"].append(c)
        elif set((a, b)) == {"vtune", "vss"}:
            roles["c3"].append(c)
    for role in ("r1", "c1", "c2", "r3"):
        if len(roles[role]) != 1:
            raise SimulationFailed(f"lpf: found {len(roles[role])} elements for {role.upper()} in the netlist")
    return roles, c1_node


def element_lines(roles, vt):
    """Each filter element alone between test nodes driven by sources: a resistor with 0.1 V across
    it about vt, a capacitor from vt with an AC volt."""
    lines = []
    for role, devices in roles.items():
        for k, words in enumerate(devices):
            model_at = next((i for i, w in enumerate(words) if "sky130_fd_pr__" in w), None)
            end = model_at if model_at is not None else 3
            name = f"{words[0][0]}e_{role}_{k}"
            a, b = f"{role}_{k}_a", f"{role}_{k}_b" if role[0] == "r" else "0"
            nodes = [a, b] + ["0"] * (end - 3)
            lines.append(" ".join([name] + nodes + words[end:]))
            if role[0] == "r":
                lines.append(f"V{role}_{k}_a {a} 0 {vt + 0.05:.6f}")
                lines.append(f"V{role}_{k}_b {b} 0 {vt - 0.05:.6f}")
            else:
                lines.append(f"V{role}_{k}_a {a} 0 dc {vt:.6f} ac 1")
    return "\n".join(lines)


def blocks(vdd, vt):
    """The pump's currents and output capacitance at vtune = vt, the filter's elements and levels,
    and its hold switches (design review F11)."""
    header, netlist, folder = environment()
    netlist_text = Path(netlist).read_text()
    icp, icp_text = instance_parameter((ROOT / "blocks" / "pinclock_analog.spice").read_text(), "cp", "icp")
    ports, body = subckt(netlist_text, "lpf")
    roles, c1_node = filter_elements(ports, body)
    mapping = {"in": "fin", "vtune": "fvt", "vss": "0", "vdd": "vdd", "hold": "hold", "vmid": "vmid",
               "vlo": "vlo", "vhi": "vhi"}
    if unknown := [p for p in ports if p not in mapping]:
        raise SimulationFailed(f"lpf has ports this bench does not know: {unknown}")
    lpf = "xlpf " + " ".join(mapping[p] for p in ports) + " lpf"
    sim = Deck("model_blocks", {"ICLK": f"{ICLK_LOAD:g}", "VT": f"{vt:.5f}", "ICP": icp_text, "LPF": lpf,
                                "ELEMENTS": element_lines(roles, vt)})
    out = {}
    sim("op")
    base, = sim.values("i(vout)")
    sim("alter vup dc = 0", "alter vupb dc = 0", f"alter vup dc = {vdd}", "op")
    src, = sim.values("i(vout)")
    sim("alter vup dc = 0", f"alter vupb dc = {vdd}", f"alter vdn dc = {vdd}", "alter vdnb dc = 0", "op")
    snk, = sim.values("i(vout)")
    sim("alter vdn dc = 0", f"alter vdnb dc = {vdd}", "op")
    # the source sinks what the pump sources: i(vout) rises by icp_src with up on
    out["icp_src"], out["icp_snk"] = src - base, base - snk
    for role, devices in roles.items():
        if role[0] == "r":
            currents = [sim.values(f"i(v{role}_{k}_a)")[0] for k in range(len(devices))]
            out[role] = 0.1 / -sum(currents) if len(devices) == 1 else float("nan")
    vmid, vlo, vhi = sim.values("v(vmid)", "v(vlo)", "v(vhi)")
    out.update(vmid=vmid, vlo=vlo, vhi=vhi)
    delta = 0.02
    sim(f"alter vhold dc = {vdd}", f"alter vfin dc = {vmid + delta:.6f}", f"alter vfvt dc = {vmid + delta:.6f}", "op")
    i_in, i_vt, v_c1, vmid_held = sim.values("i(vfin)", "i(vfvt)", f"v(xlpf.{c1_node})", "v(vmid)")
    i_r1 = (vmid + delta - v_c1) / out["r1"]
    out["g_in"] = (-i_in - i_r1) / (vmid + delta - vmid_held)
    out["g_vt"] = -i_vt / (vmid + delta - vmid_held)
    out["g_c1"] = i_r1 / (v_c1 - vmid_held) if abs(v_c1 - vmid_held) > 1e-6 and abs(i_r1) > 1e-12 else 0.0
    out["vmid_held"] = vmid_held
    sim(f"alter vhold dc = 0", f"alter vfin dc = {vt:.6f}", f"alter vfvt dc = {vt:.6f}", "ac lin 1 10meg 10meg")
    omega = 2 * math.pi * 10e6
    out["c_pump"] = sim.values(f"-imag(i(vout))/{omega:.8g}")[0]
    for role in ("c1", "c2", "c3"):
        out[role] = sum(sim.values(f"-imag(i(v{role}_{k}_a))/{omega:.8g}")[0] for k in range(len(roles[role])))
    sim.close()
    out["icp_parameter"] = icp
    return out


EDGE_STEP = 10e-12
EDGE_CYCLES = 6          # phases a side in one run of the detector's deck


def edges(vdd, vclk):
    """The detector: its reset pulse, wide's thresholds each side (through its level shifter) and
    wide's delay after the later edge; the receiver on vdd and a comparator's clock-to-out."""
    sim = Deck("model_edges", {"VCLK": f"{vclk:.4f}"})
    half = vdd / 2
    runs = 0

    def run(phases):
        """cycle 0 at phase 0, then each phase after a cycle at phase 0 (wide = 0 before each);
        returns wide_out's value after each phase"""
        nonlocal runs
        runs += 1
        ref, div = [(0, 0)], [(0, 0)]
        cycles = [0.0] + [x for ph in phases for x in (0.0, ph)]
        for k, ph in enumerate(cycles):
            t = 2e-9 + 10e-9 * k
            ref += [(t - 20e-12, 0), (t + 20e-12, 1), (t + 2.5e-9, 1), (t + 2.54e-9, 0)]
            div += [(t + ph - 20e-12, 0), (t + ph + 20e-12, 1), (t + ph + 2.5e-9, 1), (t + ph + 2.54e-9, 0)]
        stop = 2e-9 + 10e-9 * (len(cycles) - 1) + 8e-9
        pwl = lambda points: " ".join(f"{t:.5e} {v:g}" for t, v in points)
        sim("destroy all", "reset", f"alter @vrefs[pwl] = [ {pwl(ref)} ]", f"alter @vdivs[pwl] = [ {pwl(div)} ]",
            f"tran {EDGE_STEP:g} {stop:g} 0 {EDGE_STEP:g}")
        values = sim.measure(*(f"w{k} find v(wide_out) at={2e-9 + 10e-9 * k + 7.5e-9:.5e}" for k in range(2, len(cycles), 2)))
        return [v > half for v in values]

    out = {}
    # both sides at once: the bracket of each side shrinks by EDGE_CYCLES + 1 a run
    brackets = {"wide_up": [0.5e-9, 1.8e-9], "wide_dn": [0.5e-9, 1.8e-9]}
    for rnd in range(3):
        phases, where = [], []
        for side, sign in (("wide_up", 1), ("wide_dn", -1)):
            lo, hi = brackets[side]
            points = [lo + (hi - lo) * k / (EDGE_CYCLES - 1) for k in range(EDGE_CYCLES)]
            phases += [sign * p for p in points]
            where.append((side, points))
        decided = run(phases)
        if rnd == 0:
            uon, uoff, don, doff = sim.measure(
                f"uon when v(up)={vclk / 2:g} rise=1", f"uoff when v(up)={vclk / 2:g} fall=1",
                f"don when v(dn)={vclk / 2:g} rise=1", f"doff when v(dn)={vclk / 2:g} fall=1")
            out["t_reset"] = min(uoff - uon, doff - don)
        for n, (side, points) in enumerate(where):
            wide = decided[n * EDGE_CYCLES:(n + 1) * EDGE_CYCLES]
            if wide[0] or not wide[-1] or any(a and not b for a, b in zip(wide, wide[1:])):
                raise SimulationFailed(f"model_edges: {side} is not one step from 0 to 1 over "
                                       f"{points[0] * 1e9:.3f}-{points[-1] * 1e9:.3f} ns: {wide}")
            k = wide.index(True)
            brackets[side] = [points[k - 1], points[k]]
    for side, (lo, hi) in brackets.items():
        out[side] = (lo + hi) / 2
    # wide's delay after the later edge: cycles at 0, 0, 1.5 ns (wide rises after the divided edge)
    run([1.5e-9])
    rise, = sim.measure(f"wr when v(wide_out)={half:g} rise=1 from=21n")
    out["t_wide"] = rise - 23.5e-9
    sim.close()
    sim = Deck("model_cmp", {})
    sim(f"tran {EDGE_STEP:g} 60n 0 {EDGE_STEP:g}")
    rd, cr = sim.measure(f"rd when v(ref_dig)={half:g} rise=6", f"co when v(cmp_out)={half:g} rise=1")
    clocks = sim.measure(*(f"rd{k} when v(ref_dig)={half:g} rise={k}" for k in range(1, 6)))
    # the pin's sixth edge crosses vdd/2 at 52.05 ns
    out["t_rx_dig"] = rd - 52.05e-9
    out["t_cmp"] = cr - max(c for c in clocks if c < cr)
    sim.close()
    out["edge_runs"] = runs + 1
    return out


def regulators(vdd):
    """The regulators' start: pgood after power-up with en high from the start (the references'
    own start), and after en with the references settled; their output levels."""
    sim = Deck("model_ldo", {"ROSC": f"{1.40 / IOSC_LOAD:.1f}", "RCLK": f"{1.40 / ICLK_LOAD:.1f}"})
    out = {}
    sim("alterparam up = 0", "reset", "tran 2n 2.5u 0 2n")
    half = 0.7
    to, tc = sim.measure(f"to when v(pgood_osc)={half} rise=1 from=0.2u", f"tc when v(pgood_clk)={half} rise=1 from=0.2u")
    out["t_pgood_osc"], out["t_pgood_clk"] = to - 0.2e-6, tc - 0.2e-6
    out["vosc"], out["vclk"] = sim.measure("vo find v(vosc) at=2.5u", "vc find v(vclk) at=2.5u")
    # power-up: vdd from 0 in 1 us at t = 0; pgood of both, the later
    sim("destroy all", "alterparam up = 1", "reset", "tran 10n 80u 0 10n")
    text = sim("meas tran to when v(pgood_osc)=0.7 rise=1", "meas tran tc when v(pgood_clk)=0.7 rise=1")
    found = dict(re.findall(r"(?m)^(to|tc)\s+=\s+([-+0-9.eE]+)", text))
    if len(found) != 2:
        raise SimulationFailed("model_ldo: a regulator gives no pgood within 80 us of power-up")
    out["t_ref_ready"] = max(float(found["to"]), float(found["tc"]))
    sim.close()
    return out


# ---- the oscillator: searches, frequencies, amplitude ----

class Tank:
    """The oscillator bench (benches/osc.sp, through the oscillator group's Oscillator class): every
    frequency and amplitude point it gives, kept by (band, code, vtune) and (band, code)."""

    def __init__(self, vdd):
        from .oscillator import Oscillator
        self.osc = Oscillator(vdd)
        self.vdd = vdd
        self.freq = {}
        self.amp = {}

    def frequency(self, band, code, vtune):
        key = (band, code, round(vtune, 4))
        if key not in self.freq:
            self.freq[key] = self.osc.frequency(band, code, vtune)
        return self.freq[key]

    def amplitude(self, band, code):
        """From rest at this code, vtune at vmid: amp_ok in 8 of 8 reference samples after 200 ns
        (the logic's rule), vpk - vth at the samples' mean, and the time at which vpk - vth first
        leaves its zero-amplitude level by 10 mV."""
        from .oscillator import TRIM_SETTLE, TRIM_STEP
        key = (band, code)
        if key in self.amp:
            return self.amp[key]
        samples = [TRIM_SETTLE + 8e-9 + k * REF_PERIOD for k in range(8)]
        self.osc.start(band, code, [(0, 0.9), (1, 0.9)], samples[-1] + 1e-9, TRIM_STEP)
        sim = self.osc.sim
        sim(f"wrdata amp.txt v(vpk) v(vth) v(amp_ok)")
        t, (vpk, vth, ok) = read_columns(sim.folder / "amp.txt", 3)
        margin = vpk - vth
        clears = all(np.interp(s, t, ok) > self.vdd / 2 for s in samples)
        zero = float(np.interp(1e-9, t, margin))
        level = float(np.mean([np.interp(s, t, margin) for s in samples]))
        moved = np.nonzero(margin > zero + 0.01)[0]
        start = float(t[moved[0]]) if len(moved) else float("nan")
        # the detector's settling: 10% to 90% of the way from zero to the level, over 2.2
        if level > zero + 0.02:
            rise = [float(t[np.nonzero(margin >= zero + p * (level - zero))[0][0]]) for p in (0.1, 0.9)]
            tau = (rise[1] - rise[0]) / 2.2
        else:
            tau = float("nan")
        self.amp[key] = (clears, level, start, zero, tau)
        return self.amp[key]

    def band_search(self, code):
        """Successive approximation (band code up = frequency up) at vmid: the highest band not
        above 3.2 GHz, then the nearer of it and the next (pinclock: architecture, section Logic)."""
        band = 0
        for bit in (8, 4, 2, 1):
            if self.frequency(band + bit, code, 0.9) <= TARGET_HZ:
                band += bit
        if band < 15 and abs(self.frequency(band + 1, code, 0.9) - TARGET_HZ) < abs(self.frequency(band, code, 0.9) - TARGET_HZ):
            band += 1
        return band

    def trim(self, band):
        """Binary search for the lowest code that clears; the code set is one above it."""
        fails, clears = 0, 16
        while clears - fails > 1:
            middle = (fails + clears) // 2
            if self.amplitude(band, middle)[0]:
                clears = middle
            else:
                fails = middle
        if clears == 16:
            return 15, 1, 0
        return min(clears + 1, 15), 0, int(clears == 15)

    def close(self):
        self.osc.sim.close()


def transistor_codes(tank):
    """The calibration on transistors (pinclock: architecture, section Changes after the first cut):
    band search at code 15, gain trim, band search again at the trimmed code, and the trim again if
    the band moved."""
    band = tank.band_search(15)
    fing, fail_amp, no_margin = tank.trim(band)
    again = tank.band_search(fing)
    if again != band:
        band = again
        fing, fail_amp, no_margin = tank.trim(band)
    return {"band": band, "fing": fing, "fail_amp": fail_amp, "no_margin": no_margin}


VT_STEP = 6e-12            # the vtune runs: 52 steps a cycle at 3.2 GHz
VT_SETTLE = 20e-9          # from rest to the step
VT_AFTER = 60e-9           # after the step
VT_DV = 0.05


def vtune_load(vdd, band, fing, v0):
    """vtune's own capacitance and the varactor's gate network, the oscillator running at the
    calibrated codes: two runs from rest at v0, one with vtune stepped by VT_DV at VT_SETTLE. Their
    difference, cycle by cycle: the charge from the source, q(t) = dv (c_lo - (c_lo - c_hi) e^(-t/tau)),
    and the frequency, f(t) = f_end - (f_end - f_0)(1 - (1 - k) ...): the share of the step that
    the varactor sees at once is 1 - k, the rest comes with tau = rg (cc + cv)."""
    bits = {f"B{k}": vdd * ((band >> k) & 1) for k in range(4)}
    bits.update({f"F{k}": vdd * ((fing >> k) & 1) for k in range(4)})
    sim = Deck("model_vtune", {"V0": f"{v0:.5f}", "T1": f"{VT_SETTLE:g}", **bits})
    stop = VT_SETTLE + VT_AFTER
    runs = []
    for dv in (0.0, VT_DV):
        sim("destroy all", f"alterparam dv = {dv}", "reset", f"tran {VT_STEP:g} {stop:g} 0 {VT_STEP:g}",
            f"wrdata vt{len(runs)}.txt v(vd) i(vtune)")
        t, (vd, i) = read_columns(sim.folder / f"vt{len(runs)}.txt", 2)
        # charge into vtune (the source's current is out of vtune) and the cycle-by-cycle frequency
        q = np.concatenate([[0.0], np.cumsum(-(i[1:] + i[:-1]) / 2 * np.diff(t))])
        edges = rising(t, vd, 0.0)
        runs.append((t, q, edges))
    sim.close()
    # both on the first run's cycle boundaries, in bins of 8 cycles from 2 ns after the step (the
    # tank's own response to the step is over by then)
    t0, q0, e0 = runs[0]
    t1, q1, e1 = runs[1]
    n = min(len(e0), len(e1))
    e0, e1 = e0[:n], e1[:n]
    first = int(np.searchsorted(e0, VT_SETTLE + 2e-9))
    tb, dq, df = [], [], []
    for k in range(first, n - 8, 8):
        tb.append((e0[k] + e0[k + 8]) / 2 - VT_SETTLE)
        df.append(8 / (e1[k + 8] - e1[k]) - 8 / (e0[k + 8] - e0[k]))
        dq.append(np.mean(np.interp(e1[k:k + 9], t1, q1) - np.interp(e0[k:k + 9], t0, q0)))
    tb, dq, df = np.array(tb), np.array(dq), np.array(df)
    if len(tb) < 10:
        raise SimulationFailed(f"model_vtune: only {len(tb)} bins of 8 cycles after the step")
    # fit dq = a - b exp(-t/tau) and df = c - d exp(-t/tau) with one tau, searched on a log grid
    best = None
    for tau in np.geomspace(0.3e-9, 1e-6, 600):
        basis = np.vstack([np.ones_like(tb), -np.exp(-tb / tau)]).T
        cq, rq, *_ = np.linalg.lstsq(basis, dq, rcond=None)
        cf, rf, *_ = np.linalg.lstsq(basis, df, rcond=None)
        err = rq[0] / np.sum((dq - dq.mean()) ** 2) + rf[0] / np.sum((df - df.mean()) ** 2)
        if best is None or err < best[0]:
            best = (err, tau, cq, cf)
    _, tau, (qa, qb), (fa, fb) = best
    c_lo, c_hi = qa / VT_DV, (qa - qb) / VT_DV
    k = fb / fa                      # the share of the step that the gate follows at first
    if not 0.002 < k < 0.9 or c_hi >= c_lo:
        raise SimulationFailed(f"model_vtune: no gate network in the step (share {k:.4f}, "
                               f"{c_hi * 1e12:.3f} to {c_lo * 1e12:.3f} pF)")
    cv = (c_lo - c_hi) / k
    cc = cv * (1 - k) / k
    rg = tau / (cc + cv)
    fit_error = best[0]
    return {"c3_osc": c_lo, "c3_fast": c_hi, "gate_k": k, "gate_tau": tau, "cv": cv, "cc": cc, "rg": rg,
            "kvco_step": fa / VT_DV, "gate_fit_error": fit_error, "vt_runs": 2}


# ---- the table ----

VGRID = (0.4, 0.65, 0.9, 1.15, 1.4)


def band_rows(points, code, shape):
    """Frequency rows for all 16 bands at one finger code. points: {band: f at vmid} measured at
    this code; the bands not measured follow the tank's law, 1/f^2 linear in the band code (a
    binary MIM bank: each code step switches the same capacitance), fitted to the measured ones.
    shape: the calibrated row's f(v)/f(vmid). Returns rows, the fit's worst relative error at the
    measured bands, and which bands were measured."""
    bands = sorted(points)
    if len(bands) >= 2:
        slope, offset = np.polyfit(bands, [1 / points[b] ** 2 for b in bands], 1)
        worst = max(abs(1 / math.sqrt(offset + slope * b) / points[b] - 1) for b in bands)
    else:
        raise SimulationFailed(f"code {code}: {len(bands)} measured bands, too few to fill the others")
    rows = {}
    for b in range(16):
        centre = points[b] if b in points else 1 / math.sqrt(offset + slope * b)
        rows[b] = [centre * s for s in shape]
    return rows, worst


def amplitude_rows(measured):
    """vpk - vth and the start time at every code 1-15 from the codes measured: linear in the
    code between measured codes, the nearest measured start time; below the lowest measured
    code, extended along the two lowest; above the highest, the highest's."""
    codes = sorted(measured)
    rows = {}
    for c in range(1, 16):
        if c in measured:
            rows[c] = (measured[c][1], measured[c][2], "measured")
            continue
        below = [m for m in codes if m < c]
        above = [m for m in codes if m > c]
        if below and above:
            lo, hi = below[-1], above[0]
            level = measured[lo][1] + (measured[hi][1] - measured[lo][1]) * (c - lo) / (hi - lo)
        elif above and len(above) >= 2:
            lo, hi = above[0], above[1]
            level = measured[lo][1] + (measured[hi][1] - measured[lo][1]) * (c - lo) / (hi - lo)
        else:
            level = measured[(below or above)[-1 if below else 0]][1]
        near = min(codes, key=lambda m: abs(m - c))
        start = measured[near][2]
        rows[c] = (level, start if start == start else 50e-9, "filled")
    return rows


def write_table(path, corner, source, values, freq_rows, amp_rows, notes):
    lines = [f"# pinclock_model table, corner {corner}: generated by {source}",
             "# from the transistor blocks at this corner (pinclock: architecture, section Model); the",
             "# keys are those of model/pinclock_model.sv's header."]
    lines += [f"# {note}" for note in notes]
    lines.append(f"corner {corner}")
    for key in ("icp_src", "icp_snk", "r1", "c1", "c2", "r3", "c3", "rg", "cc", "cv", "g_c1", "g_in", "g_vt",
                "vmid", "vlo", "vhi", "t_reset", "t_wide", "wide_up", "wide_dn", "t_rx_dig", "t_cmp",
                "t_ref_ready", "t_pgood_osc", "t_pgood_clk", "amp_zero", "amp_tau"):
        lines.append(f"{key} {values[key]:.6g}")
    for c in range(1, 16):
        level, start, how = amp_rows[c]
        lines.append(f"amp {c} {level:.5f} {start:.4g}    # {how}")
    lines.append("vgrid " + " ".join(f"{v:g}" for v in VGRID))
    for (code, band), (row, how) in sorted(freq_rows.items()):
        lines.append(f"freq {band} {code} " + " ".join(f"{f:.7e}" for f in row) + f"    # {how}")
    Path(path).write_text("\n".join(lines) + "\n")
