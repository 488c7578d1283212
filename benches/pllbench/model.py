"""Mode `model` (pinclock: architecture, sections Model, Benches and Changes after the first cut):
the blocks measured at the corner, the model's table written from them, the model's cold start with
the logic's RTL and the C bring-up, the open-loop gain, and codes_match. Also the model's step
for the loop bench's comparison (step_response), and the model's codes on that table, fitted to the
deck's own counts (codes_on_table), which the loop bench compares with the deck's searches.

The codes the table is measured at come from the logic's calibration run on the oscillator bench
(bench_calibration: the decisions of benches/pllbench/calibrate.py, with counts from the bench's
frequencies); the searches on the whole transistor deck run once a corner, in the loop bench.

The decks are in model/decks/; the model and its benches in model/, the bring-up in sw/. What is
measured, and how, is in the table's header that this mode writes, and in doc/notes/model.md.
"""

import fcntl
import hashlib
import math
import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .calibrate import COUNT_WINDOW, Calibration, sequence
from .charge import locked_error
from .oscillator import lowest_clearing
from .spice import (ERRORS, N_DIV, REF_PERIOD, ROOT, TARGET_HZ, Ngspice, SimulationFailed, environment,
                    read_columns, rising, side_by_side)
from .store import kept

MODEL = ROOT / "model"
DECKS = MODEL / "decks"
ICLK_LOAD = 8e-3          # the clock path's load on vclk (the regulator's notes: up to 10 mA)
IOSC_LOAD = 4e-3          # the oscillator's on vosc at its trimmed code (the oscillator's notes)


class Deck(Ngspice):
    """An ngspice process in pipe mode on a deck of model/decks/ (the fields filled as in
    benches/)."""

    def __init__(self, name, fields):
        super().__init__(name, fields, source=DECKS / f"{name}.sp")

    def measure_dc(self, *lines):
        text = self(*(f"meas dc {line}" for line in lines))
        found = dict(re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)", text))
        names = [line.split()[0] for line in lines]
        if missing := [name for name in names if name not in found]:
            raise SimulationFailed(f"{self.name}: no value for {missing}; see {self.log.name}")
        return [float(found[name]) for name in names]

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


def cpu_minutes(*running):
    """CPU minutes of the children so far: those that ended, and the running ngspice processes
    given (Ngspice objects), from /proc."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = used.ru_utime + used.ru_stime
    tick = os.sysconf("SC_CLK_TCK")
    for sim in running:
        try:
            fields = Path(f"/proc/{sim.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
            seconds += (int(fields[11]) + int(fields[12])) / tick
        except (OSError, IndexError, ValueError):
            pass
    return seconds / 60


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


def held_node(body, c1_node):
    """The node that hold ties in, vtune and C1 to: the other side of the MOS switches whose gate is
    hold and one side of which is one of those nodes."""
    found = set()
    for words in body:
        model = next((w for w in words if "sky130_fd_pr__" in w), "")
        if "fet" in model and len(words) > 5 and words[2] == "hold":
            d, s_ = words[1], words[3]
            for a, b in ((d, s_), (s_, d)):
                if a in ("in", "vtune", c1_node):
                    found.add(b)
    if len(found) != 1:
        raise SimulationFailed(f"lpf: the hold switches go to {sorted(found) or 'no node'}, not to one held node")
    return found.pop()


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
    held = held_node(body, c1_node)
    held_probe = "vmid" if held == "vmid" else f"xlpf.{held}"
    mapping = {"in": "fin", "vtune": "fvt", "vss": "0", "vdd": "vdd", "hold": "hold", "vmid": "vmid",
               "vlo": "vlo", "vhi": "vhi", "en_osc": "en", "pgood_osc": "pgood_clk"}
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
    out["i_leak"] = base
    for role, devices in roles.items():
        if role[0] == "r":
            currents = [sim.values(f"i(v{role}_{k}_a)")[0] for k in range(len(devices))]
            out[role] = 0.1 / -sum(currents) if len(devices) == 1 else float("nan")
    vmid, vlo, vhi = sim.values("v(vmid)", "v(vlo)", "v(vhi)")
    out.update(vmid=vmid, vlo=vlo, vhi=vhi)
    # hold = 1: the held level with the nodes at vmid, then the switches' conductance with the nodes
    # 20 mV above it
    sim(f"alter vhold dc = {vdd}", f"alter vfin dc = {vmid:.6f}", f"alter vfvt dc = {vmid:.6f}", "op")
    out["vmid_buffered"], = sim.values(f"v({held_probe})")
    delta = 0.02
    sim(f"alter vfin dc = {vmid + delta:.6f}", f"alter vfvt dc = {vmid + delta:.6f}", "op")
    i_in, i_vt, v_c1, vmid_held = sim.values("i(vfin)", "i(vfvt)", f"v(xlpf.{c1_node})", f"v({held_probe})")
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
    # the pump's output limits: where its sink (its source) has fallen to half, the output swept
    sim(f"alter vdn dc = {vdd}", "alter vdnb dc = 0", "dc vout 0 0.5 0.01")
    out["v_pump_lo"], = sim.measure_dc(f"vlo when i(vout)={base - out['icp_snk'] / 2:.6e}")
    sim("alter vdn dc = 0", f"alter vdnb dc = {vdd}", f"alter vup dc = {vdd}", "alter vupb dc = 0",
        f"dc vout {vdd - 0.5:.4f} {vdd:.4f} 0.01")
    out["v_pump_hi"], = sim.measure_dc(f"vhi when i(vout)={base + out['icp_src'] / 2:.6e}")
    sim.close()
    out["icp_parameter"] = icp
    return out


# the detector and pump's charge in a cycle (model/decks/model_pump.sp): the phase errors, one run
# a side, each stepped from 0 through its errors; every error held STAIR cycles and the last one
# measured whole (the pump's internal nodes carry a cycle's pulses into the next: from one error to
# the next the charge settles within 1 fC by the second cycle, where the first run from the
# detector's reset takes four; a designer's run at tt matched six cycles held at each error within 1.5 fC)
PUMP_SIDES = ((-30e-12, -100e-12, -200e-12, -300e-12, -500e-12), (30e-12, 100e-12, 200e-12, 300e-12, 500e-12))
PUMP_INSTANCES = ("xpfd", "xls_up", "xls_upb", "xls_dn", "xls_dnb", "xls_wide", "xcp")
STAIR = 2
PUMP_STEP = 5e-12        # 10 ps moves the charge by up to 8 fC against 5 ps (the reset pulse's edges)


def pump_instances():
    """The detector's, its shifters' and the pump's instance lines in blocks/pinclock_analog.spice."""
    text = (ROOT / "blocks" / "pinclock_analog.spice").read_text()
    lines = {line.split()[0]: line for line in re.findall(r"(?m)^(x\S+ .*(?:\n\+.*)*)", text)}
    if missing := [name for name in PUMP_INSTANCES if name not in lines]:
        raise SimulationFailed(f"blocks/pinclock_analog.spice has no instance {missing}")
    return "\n".join(lines[name] for name in PUMP_INSTANCES)


def pump_charge(vt):
    """The detector and pump's charge into the filter (C) in one steady reference cycle at each
    phase error e (s, the divided clock late), the pump's output held at vt: [(e, q)], e rising."""
    sim = Deck("model_pump", {"ICLK": f"{ICLK_LOAD:g}", "VT": f"{vt:.5f}", "CELLS": pump_instances()})
    found = []
    for side in PUMP_SIDES:
        errors = [0.0] * STAIR + [e for e in side for _ in range(STAIR)]
        points = [(0.0, 0.0)]
        for k, e in enumerate(errors):
            t = 3e-9 + k * REF_PERIOD + e
            points += [(t, 0.0), (t + 40e-12, 1.0), (t + 5e-9, 1.0), (t + 5.04e-9, 0.0)]
        end = 3e-9 + len(errors) * REF_PERIOD - 1.5e-9
        sim("destroy all", f"alter @vdivs[pwl] = [ {' '.join(f'{a:.6e} {b:g}' for a, b in points)} ]",
            f"tran {PUMP_STEP:g} {end:.6e} 0 {PUMP_STEP:g}")
        for j, e in enumerate([0.0, *side]):
            start = 3e-9 + (STAIR - 1 + STAIR * j) * REF_PERIOD - 1.5e-9
            q, = sim.measure(f"q_ integ i(vout) from={start:.6e} to={start + REF_PERIOD:.6e}")
            found.append((e, q))
    sim.close()
    rows = {}
    for e, q in found:
        rows.setdefault(round(e * 1e15), []).append((e, q))
    # e = 0 is measured in both runs: their mean
    return [(group[0][0], float(np.mean([q for _, q in group]))) for _, group in sorted(rows.items())]


def pump_figures(rows, i_leak):
    """Where the cycle's charge, leak included, is zero (the static offset, s) and its slope there
    over +-20 ps (A): the figures the model's e_lock and icp_loop give."""
    e = np.array([r[0] for r in rows])
    q = np.array([r[1] for r in rows]) + i_leak * REF_PERIOD
    if not (q[0] > 0 > q[-1]):
        raise SimulationFailed(f"the pump's charge does not change sign over {e[0] * 1e12:.0f} to {e[-1] * 1e12:.0f} ps")
    try:
        e0 = locked_error(zip(e, q))
    except ValueError as bad:
        raise SimulationFailed(f"the pump's charge rows: {bad}") from None
    slope = (np.interp(e0 - 20e-12, e, q) - np.interp(e0 + 20e-12, e, q)) / 40e-12
    return e0, float(slope)


EDGE_STEP = 10e-12
EDGE_CYCLES = 6          # phases a side in one run of the detector's deck


def edges(vdd, vclk):
    """The detector: its reset pulse, wide's thresholds each side (through its level shifter) and
    wide's delay after the later edge; the receiver on vdd and a comparator's clock-to-out. Kept in
    the store that every bench of the run shares (benches/pllbench/store.py)."""
    return kept("model_edges", [DECKS / "model_edges.sp", DECKS / "model_cmp.sp"], [vdd, vclk],
                lambda: edge_runs(vdd, vclk))


def edge_runs(vdd, vclk):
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
    own start), and after en with the references settled; their output levels. Kept in the store
    that every bench of the run shares (benches/pllbench/store.py)."""
    return kept("model_ldo", [DECKS / "model_ldo.sp"], [vdd], lambda: regulator_runs(vdd))


def regulator_runs(vdd):
    sim = Deck("model_ldo", {"ROSC": f"{1.40 / IOSC_LOAD:.1f}", "RCLK": f"{1.40 / ICLK_LOAD:.1f}"})
    out = {}
    sim("alterparam up = 0", "reset", "tran 2n 2.5u 0 2n")
    half = 0.7
    to, tc = sim.measure(f"to when v(pgood_osc)={half} rise=1 from=0.2u", f"tc when v(pgood_clk)={half} rise=1 from=0.2u")
    out["t_pgood_osc"], out["t_pgood_clk"] = to - 0.2e-6, tc - 0.2e-6
    out["vosc"], out["vclk"] = sim.measure("vo find v(vosc) at=2.5u", "vc find v(vclk) at=2.5u")
    # power-up: vdd from 0 in 1 us at t = 0; pgood of both, the later. The run ends at the first time
    # point with both pgood high (a stop that only watches: what came before is the whole run's), or
    # at 80 us
    sim("destroy all", "alterparam up = 1", "reset", "stop when v(pgood_osc) > 0.7 when v(pgood_clk) > 0.7",
        "tran 10n 80u 0 10n")
    text = sim("meas tran to when v(pgood_osc)=0.7 rise=1", "meas tran tc when v(pgood_clk)=0.7 rise=1")
    found = dict(re.findall(r"(?m)^(to|tc)\s+=\s+([-+0-9.eE]+)", text))
    if len(found) != 2:
        raise SimulationFailed("model_ldo: a regulator gives no pgood within 80 us of power-up")
    out["t_ref_ready"] = max(float(found["to"]), float(found["tc"]))
    sim.close()
    return out


# ---- the oscillator: searches, frequencies, amplitude ----

class Tank:
    """The oscillator bench (benches/osc.sp, through benches/pllbench/oscillator.py's Oscillator class): every
    frequency and amplitude point it gives, kept by (band, code, vtune) and (band, code). osc: an
    Oscillator already open (the loop bench's calibration), whose amplitude runs (Oscillator.waves)
    are taken as they are."""

    def __init__(self, vdd, osc=None):
        from .oscillator import Oscillator
        self.osc = osc or Oscillator(vdd)
        self.vdd = vdd
        self.freq = {}
        self.amp = {}
        self.partial = set()      # amplitude runs that ended at the first sample (early)

    def frequency(self, band, code, vtune):
        key = (band, code, round(vtune, 4))
        if key not in self.freq:
            self.freq[key] = self.osc.frequency(band, code, vtune)
        return self.freq[key]

    def amplitude(self, band, code, early=False):
        """From rest at this code, vtune at vmid: amp_ok in 8 of 8 reference samples after 200 ns
        (the logic's rule), vpk - vth at the samples' mean, and the time at which vpk - vth first
        leaves its zero-amplitude level by 10 mV. early (the trim's decisions): the run pauses at the
        first sample and ends there when amp_ok is low, which decides the logic's rule; the entry
        then has its decision and its zero-amplitude level (at 1 ns, before the pause, as the whole
        run's) and no level (complete() runs it whole where the table needs it). The runs are kept in
        the store that every bench of the run shares (benches/pllbench/store.py)."""
        key = (band, code)
        if key in self.amp and not (key in self.partial and not early):
            return self.amp[key]
        if key in self.osc.waves and not early:
            entry, partial = self.levels(*self.osc.waves[key]), False
        elif not early:
            entry, partial = self.levels(*read_columns(self.osc.whole_run(band, code)[2], 3)), False
        else:
            entry, partial = self.osc.kept(["tank_amplitude", band, code, early], lambda: self.early_run(band, code))
        self.amp[key] = tuple(entry)
        if partial:
            self.partial.add(key)
        else:
            self.partial.discard(key)
        return self.amp[key]

    def early_run(self, band, code):
        """The trim's run: paused at the first sample, ended there when amp_ok is low (the entry, and
        whether it ended there)."""
        from .oscillator import TRIM_SETTLE, TRIM_STEP
        samples = [TRIM_SETTLE + 8e-9 + k * REF_PERIOD for k in range(8)]
        sim = self.osc.sim
        self.osc.start(band, code, [(0, 0.9), (1, 0.9)], samples[-1] + 1e-9, TRIM_STEP, pause=samples[0])
        sim(f"wrdata {sim.name}_amp.txt v(vpk) v(vth) v(amp_ok)", "delete all")
        t, (vpk, vth, ok) = read_columns(sim.folder / f"{sim.name}_amp.txt", 3)
        if not np.interp(samples[0], t, ok) > self.vdd / 2:
            zero = float(np.interp(1e-9, t, vpk - vth))
            self.osc.left_paused(sim)
            return [False, float("nan"), float("nan"), zero, float("nan")], True
        sim("resume")
        sim(f"wrdata {sim.name}_amp.txt v(vpk) v(vth) v(amp_ok)")
        return list(self.levels(*read_columns(sim.folder / f"{sim.name}_amp.txt", 3))), False

    def levels(self, t, waves):
        """A whole run's entry from its waveforms: cleared, level, start, zero-amplitude level, tau."""
        from .oscillator import TRIM_SETTLE
        samples = [TRIM_SETTLE + 8e-9 + k * REF_PERIOD for k in range(8)]
        vpk, vth, ok = waves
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
        return (bool(clears), level, start, zero, tau)

    def complete(self, band):
        """Every amplitude run at this band that ended early, run again whole (its entry keeps its place)."""
        for b, c in [key for key in self.amp if key in self.partial and key[0] == band]:
            self.amplitude(b, c)

    def close(self):
        self.osc.close()


def bench_calibration(tank):
    """The logic's calibration (rtl/: band search at finger code 15, gain trim, band check at the
    trimmed code, the trim again where the band moved, the check once more where the code moved)
    with the decisions of benches/pllbench/calibrate.py, on the oscillator bench: a band's count is
    its frequency at vmid over the logic's 640 ns window of the divide-by-8 tap (256 at 3.2 GHz),
    unquantised as the deck's; each trim candidate from rest (Tank.amplitude, the logic's rule).
    Returns a Calibration with band, finger, fail_amp, no_margin, fail_band and sequence."""
    cal = Calibration(vdd=tank.vdd)
    sequence(cal, lambda code: (lambda band: tank.frequency(band, code, 0.9) * COUNT_WINDOW / 8),
             lambda band: lowest_clearing(lambda code: tank.amplitude(band, code, early=True)[0]))
    return cal


VT_STEP = 6e-12            # the vtune runs: 52 steps a cycle at 3.2 GHz
VT_SETTLE = 20e-9          # from rest to the step
VT_AFTER = 60e-9           # after the step
VT_DV = 0.05


def vtune_load(vdd, band, fing, v0):
    """vtune's own capacitance and the varactor's gate network, the oscillator running at the
    calibrated codes: two runs from rest at v0, one with vtune stepped by VT_DV at VT_SETTLE. Their
    difference, cycle by cycle: the charge from the source, q(t) = dv (c_lo - (c_lo - c_hi) e^(-t/tau)),
    and the frequency, f(t) = f_end - (f_end - f_0)(1 - (1 - k) ...): the share of the step that
    the varactor sees at once is 1 - k, the rest comes with tau = rg (cc + cv). Kept in the store
    that every bench of the run shares (benches/pllbench/store.py)."""
    return kept("model_vtune", [DECKS / "model_vtune.sp"], [vdd, band, fing, v0],
                lambda: vtune_runs(vdd, band, fing, v0))


def vtune_runs(vdd, band, fing, v0):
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
    fit_error, tau, (qa, qb), (fa, fb) = best
    c_lo, c_hi = qa / VT_DV, (qa - qb) / VT_DV
    k = fb / fa                      # the share of the step that the gate follows at first
    if 0.005 < k < 0.9 and c_hi < c_lo:
        cv = (c_lo - c_hi) / k
        cc = cv * (1 - k) / k
        rg = tau / (cc + cv)
        seen = 1
    else:
        # no slow part that the varactor sees: the frequency follows the step at once. The table
        # then carries a gate network too small to matter (cv a thousandth of vtune's capacitance,
        # cc a thousand times cv: Hgate within 0.1% of 1), and c3 is the mean capacitance after
        # the step
        c_lo = c_hi = float(np.mean(dq)) / VT_DV
        cv = c_lo * 1e-3
        cc = cv * 1e3
        rg = 1e3
        k, tau, fit_error = 0.0, 0.0, float("nan")
        seen = 0
    return {"gate_seen": seen, "c3_osc": c_lo, "c3_fast": c_hi, "gate_k": k, "gate_tau": tau, "cv": cv, "cc": cc, "rg": rg,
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
            start = measured[c][2]
            if start != start:
                timed = [m for m in codes if measured[m][2] == measured[m][2]]
                start = measured[min(timed, key=lambda m: abs(m - c))][2] if timed else 50e-9
            rows[c] = (measured[c][1], start, "measured")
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
        timed = [m for m in codes if measured[m][2] == measured[m][2]] or codes
        near = min(timed, key=lambda m: abs(m - c))
        start = measured[near][2]
        how = "filled: linear in the code" if below and above or len(above) >= 2 else "filled: the nearest measured code's"
        rows[c] = (level, start if start == start else 50e-9, how)
    return rows


def write_table(path, corner, source, values, freq_rows, amp_rows, notes, grid):
    lines = [f"# pinclock_model table, corner {corner}: generated by {source}",
             "# from the transistor blocks at this corner (pinclock: architecture, section Model); the",
             "# keys are those of model/pinclock_model.sv's header."]
    lines += [f"# {note}" for note in notes]
    lines.append(f"corner {corner}")
    for key in ("icp_src", "icp_snk", "v_pump_lo", "v_pump_hi", "i_leak", "r1", "c1", "c2", "r3", "c3", "rg", "cc", "cv",
                "g_c1", "g_in", "g_vt",
                "vmid", "vlo", "vhi", "t_reset", "t_wide", "wide_up", "wide_dn", "t_rx_dig", "t_cmp",
                "t_ref_ready", "t_pgood_osc", "t_pgood_clk", "amp_zero", "amp_tau"):
        lines.append(f"{key} {values[key]:.6g}")
    for e, q in values["qcp"]:
        lines.append(f"qcp {e:.4g} {q:.6g}")
    for c in range(1, 16):
        level, start, how = amp_rows[c]
        lines.append(f"amp {c} {level:.5f} {start:.4g}    # {how}")
    lines.append("vgrid " + " ".join(f"{v:g}" for v in grid))
    for (code, band), (row, how) in sorted(freq_rows.items()):
        lines.append(f"freq {band} {code} " + " ".join(f"{f:.7e}" for f in row) + f"    # {how}")
    Path(path).write_text("\n".join(lines) + "\n")


# ---- the model in Verilator ----

VFLAGS = ["--timing", "--assert", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--build-jobs", "1"]


def rtl_sources():
    listing = ROOT / "rtl" / "pinclock_logic.f"
    if not listing.exists():
        raise SimulationFailed("rtl/pinclock_logic.f is missing: the logic's RTL is not in this tree")
    return [str(ROOT / line.strip()) for line in listing.read_text().splitlines()
            if line.strip() and not line.startswith("//")]


def model_sources():
    return [str(MODEL / f) for f in ("pinclock_loop_pkg.sv", "pinclock_model.sv", "pinclock_checks.sv")]


VERILATED = ROOT / "build" / "verilated"


def build_key(top, sources, extra):
    """What a build depends on: Verilator's version, the flags, the top and every source's content
    (and every file of sw/, whose headers the bring-up's harness includes), by path inside the tree."""
    version = subprocess.run(["verilator", "--version"], capture_output=True, text=True).stdout.strip()
    if not version:
        raise SimulationFailed("verilator --version printed nothing: Verilator is not on this machine")
    digest = hashlib.sha256("\0".join([version, *VFLAGS, top, *extra]).encode())
    files = {Path(s).resolve() for s in sources} | {f.resolve() for f in (ROOT / "sw").iterdir() if f.is_file()}
    for path in sorted(files):
        digest.update(b"\0" + str(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path).encode() + b"\0")
        digest.update(path.read_bytes())
    return digest.hexdigest()[:20]


def verilate(folder, name, top, sources, extra=()):
    """Build a Verilator binary; return its path. One build serves every bench and corner that asks for
    the same build (build_key): the first one builds it in build/verilated/NAME-KEY/ under a lock, while
    the others wait, and it is renamed into place only whole. The run folder's verilator_NAME.log is the
    build's own log or says which build was taken."""
    key = build_key(top, sources, extra)
    home = VERILATED / f"{name}-{key}"
    binary = home / name
    log = folder / f"verilator_{name}.log"
    VERILATED.mkdir(parents=True, exist_ok=True)
    with open(VERILATED / f"{name}-{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if binary.exists():
            log.write_text(f"the build {home} of the same sources, flags and Verilator was taken; "
                           f"its log: {home}/verilator.log\n")
            return binary
        work = VERILATED / f"{name}-{key}.{os.getpid()}"
        shutil.rmtree(work, ignore_errors=True)
        command = ["verilator", *VFLAGS, "--top-module", top, *extra, *sources, "-o", name, "--Mdir", str(work)]
        with open(log, "w") as out:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=ROOT)
        if done.returncode != 0 or not (work / name).exists():
            raise SimulationFailed(f"Verilator could not build {name}; see {log}")
        shutil.copy(log, work / "verilator.log")
        work.rename(home)
    return binary


def run_binary(binary, args, folder, name, timeout=900):
    log = folder / f"{name}.log"
    try:
        done = subprocess.run([str(binary), *args], capture_output=True, text=True, timeout=timeout, cwd=folder)
    except subprocess.TimeoutExpired:
        raise SimulationFailed(f"{name} ran past {timeout} s") from None
    log.write_text(done.stdout + done.stderr)
    return done.returncode, done.stdout


def figures(text):
    return {k: float(v) for k, v in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", text)}


def cold_start(folder, table):
    binary = verilate(folder, "cold", "cold_tb", rtl_sources() + model_sources() +
                      [str(MODEL / "tests" / "r1_unit_tb.sv"), str(MODEL / "cold_tb.sv")], ["--binary"])
    code, text = run_binary(binary, [f"+table={table}", "+stop_us=200"], folder, "cold")
    found = figures(text)
    if found.get("r1_unit_failures", 1) != 0:
        raise SimulationFailed(f"the loop equations' unit test (design review R1) failed; see {folder / 'cold.log'}")
    if code != 0 or "locked" not in found:
        raise SimulationFailed(f"the model's cold start stopped (exit {code}); see {folder / 'cold.log'}")
    return found, text


def bringup(folder, table):
    """The C bring-up's lock case against this corner's table: its codes and its verdict."""
    sources = rtl_sources() + model_sources() + [str(ROOT / "sw" / "bringup_top.sv"),
                                                  str(ROOT / "sw" / "harness.cpp"), str(ROOT / "sw" / "pinclock_bringup.c")]
    binary = verilate(folder, "bringup", "bringup_top", sources,
                      ["--cc", "--exe", "--build", "-CFLAGS", f"-I{ROOT / 'sw'}"])
    code, text = run_binary(binary, [f"+table={table}", "+case=lock"], folder, "bringup")
    match = re.search(r"case lock: outcome (-?\d+), band (\d+), finger (\d+), status 0x([0-9a-f]+)", text)
    if not match:
        raise SimulationFailed(f"the bring-up printed no outcome (exit {code}); see {folder / 'bringup.log'}")
    passed = bool(re.search(r"(?m)^case lock: pass$", text))
    return {"outcome": int(match.group(1)), "band": int(match.group(2)), "fing": int(match.group(3)),
            "status": int(match.group(4), 16), "passed": passed}


# ---- the measurement, the table, the mode ----

def lock_point(row, grid):
    """vtune at which a row (f over grid, falling with vtune) meets 3.2 GHz; None outside it."""
    f = np.array(row)
    if not f.min() <= TARGET_HZ <= f.max():
        return None
    return float(np.interp(TARGET_HZ, f[::-1], np.array(grid)[::-1]))


def measure(vdd, tank, band, fing, amplitude=True, deck=None):
    """Every block figure of the table at this corner, at the calibrated band and finger code.
    deck: what the transistor searches on the deck that runs gave (benches/pllbench/calibrate.py):
    {"points": [(band, code, vtune, Hz)] with hold, "row": [(vtune, Hz)] at the calibrated codes,
    "trims": [(band, code, cleared, vpk - vth)], "vheld": vtune under hold}; without it the
    oscillator bench gives every point. Returns the table's values, its frequency and amplitude
    rows, notes for its header, and what supports them."""
    notes, extra = [], {}
    reg = regulators(vdd)
    # the calibrated row: the oscillator bench's on VGRID and 50 mV either side of where it meets
    # 3.2 GHz; with the deck, scaled to pass through the deck's count at the held vtune (the deck's
    # other points, the preset trials, show how well the scaling holds: deck_osc_spread_pct; the
    # deck's counts of 10 ns are too short a window for a slope between points 20 mV apart)
    if deck:
        row = {round(v, 4): f for v, f in deck["row"]}
        vref = round(deck["vheld"], 4)
        ratio = row[vref] / tank.frequency(band, fing, vref)
        ratios = [f / tank.frequency(band, fing, v) for v, f in row.items()]
        extra["deck_osc_ratio"] = ratio
        extra["deck_osc_spread_pct"] = (max(ratios) - min(ratios)) / ratio * 100
        grid = sorted({vref} | {g for g in VGRID if abs(g - vref) > 0.02})
        vt_lock = lock_point([tank.frequency(band, fing, v) * ratio for v in grid], grid)
        if vt_lock is not None:
            for v in (vt_lock - 0.05, vt_lock + 0.05):
                if 0.4 <= v <= 1.4 and all(abs(v - g) > 0.02 for g in grid):
                    grid.append(round(v, 4))
            grid.sort()
        cal = [tank.frequency(band, fing, v) * ratio for v in grid]
        notes.append(f"calibrated row: benches/osc.sp at each vtune point times {ratio:.5f}, the deck's count at "
                     f"{vref:g} V over the bench's (benches/pllbench/calibrate.py); at the deck's other points "
                     f"{sorted(row)} V the ratio spreads by {extra['deck_osc_spread_pct']:.3f}%")
        points = {}
        for b, c, v, f in deck["points"]:
            points.setdefault(c, {})[b] = f
        points.setdefault(fing, {})[band] = row[vref]
    else:
        grid = list(VGRID)
        vt_lock = lock_point([tank.frequency(band, fing, v) for v in grid], grid)
        if vt_lock is not None:
            for v in (vt_lock - 0.05, vt_lock + 0.05):
                if 0.4 <= v <= 1.4 and all(abs(v - g) > 0.02 for g in grid):
                    grid.append(round(v, 4))
            grid.sort()
        cal = [tank.frequency(band, fing, v) for v in grid]
        vref = 0.9
        points = {}
        for (b, c, v), f in tank.freq.items():
            if abs(v - vref) < 1e-9:
                points.setdefault(c, {})[b] = f
    vt_lock = lock_point(cal, grid)
    extra["vtune_cal_v"] = vt_lock if vt_lock is not None else float("nan")
    vt_at = vt_lock if vt_lock is not None else 0.9
    blk = blocks(vdd, vt_at)
    qcp = pump_charge(vt_at)
    edg = edges(vdd, reg["vclk"])
    load = vtune_load(vdd, band, fing, vt_at)
    values = {key: blk[key] for key in ("icp_src", "icp_snk", "v_pump_lo", "v_pump_hi", "i_leak", "r1", "c1", "r3", "g_c1",
                                        "g_in", "g_vt", "vlo", "vhi")}
    values["vmid"] = blk["vmid_buffered"]          # what hold ties the filter to
    values["qcp"] = qcp
    e_lock, icp_lock = pump_figures(qcp, blk["i_leak"])
    extra.update(pump_e_lock_ps=e_lock * 1e12, pump_gain_lock_ua=icp_lock * 1e6,
                 pump_gain_dc_ua=(blk["icp_src"] + blk["icp_snk"]) / 2 * 1e6)
    values["c2"] = blk["c2"] + blk["c_pump"]
    values["c3"] = load["c3_osc"] + blk["c3"]
    values.update({key: load[key] for key in ("rg", "cc", "cv")})
    values.update({key: edg[key] for key in ("t_reset", "t_wide", "wide_up", "wide_dn", "t_rx_dig", "t_cmp")})
    values.update({key: reg[key] for key in ("t_ref_ready", "t_pgood_osc", "t_pgood_clk")})
    extra.update(icp_parameter_ua=blk["icp_parameter"] * 1e6, c_pump_pf=blk["c_pump"] * 1e12,
                 c3_fast_pf=load["c3_fast"] * 1e12, gate_k=load["gate_k"], gate_tau_ns=load["gate_tau"] * 1e9,
                 gate_fit_error=load["gate_fit_error"], gate_seen=load["gate_seen"], vmid_ladder_v=blk["vmid"],
                 vmid_held_v=blk["vmid_buffered"], vclk_v=reg["vclk"], vosc_v=reg["vosc"])
    notes.append(f"pump, filter, hold switches: model/decks/model_blocks.sp at vtune {vt_at:.3f} V; "
                 f"c2 = the filter's {blk['c2'] * 1e12:.3f} pF + the pump's own {blk['c_pump'] * 1e12:.3f} pF")
    if load["gate_seen"]:
        notes.append(f"c3, rg, cc, cv: model/decks/model_vtune.sp, band {band}, code {fing}, a {VT_DV * 1e3:.0f} mV "
                     f"step at {vt_at:.3f} V; fast {load['c3_fast'] * 1e12:.3f} pF, share {load['gate_k']:.4f}, "
                     f"tau {load['gate_tau'] * 1e9:.2f} ns, fit residual {load['gate_fit_error']:.3f}")
    else:
        notes.append(f"c3: model/decks/model_vtune.sp, band {band}, code {fing}, a {VT_DV * 1e3:.0f} mV step at "
                     f"{vt_at:.3f} V; the frequency follows the step at once (no slow part), so rg, cc, cv are "
                     "a negligible gate network (Hgate within 0.1% of 1)")
    notes.append(f"qcp: model/decks/model_pump.sp at vtune {vt_at:.3f} V, each error held {STAIR} cycles, the last "
                 f"measured; zero at {e_lock * 1e12:.1f} ps, slope there {icp_lock * 1e6:.1f} uA against the DC "
                 f"currents' {(blk['icp_src'] + blk['icp_snk']) / 2 * 1e6:.1f} uA")
    notes.append("detector: model/decks/model_edges.sp (wide's thresholds from wide = 0); receiver on vdd and "
                 "comparator: model/decks/model_cmp.sp; regulators: model/decks/model_ldo.sp")
    # frequency rows: every code with a band at the held vtune; vtune's shape from the calibrated row
    shape = [f / cal[grid.index(vref)] for f in cal]
    fits = {code: band_rows(bands, code, shape) for code, bands in points.items() if len(bands) >= 2}
    if not fits:
        raise SimulationFailed("no finger code has two bands measured at the held vtune")
    freq_rows = {}
    for code, bands in sorted(points.items()):
        if code in fits:
            rows, worst = fits[code]
        else:
            # one band at this code: the bank's steps from the nearest fitted code
            other = min(fits, key=lambda c: abs(c - code))
            (b0, f0), = bands.items()
            ref_rows = fits[other][0]
            rows = {b: [ref_rows[b][k] / ref_rows[b0][grid.index(vref)] * f0 for k in range(len(grid))]
                    for b in range(16)}
            worst = 0.0
        for b in range(16):
            if b == band and code == fing:
                freq_rows[(code, b)] = (cal, "the calibrated row")
            elif b in bands:
                freq_rows[(code, b)] = (rows[b], f"measured at {vref:g} V; vtune's shape from the calibrated row")
            else:
                freq_rows[(code, b)] = (rows[b], "filled: 1/f^2 linear in the band code")
        notes.append(f"code {code}: bands measured at {vref:g} V {sorted(bands)}; the tank law's worst error at them "
                     f"{worst * 100:.3f}%")
        extra[f"fill_error_code{code}_pct"] = worst * 100
    # amplitude: the codes measured at the calibrated band (the deck's trims, and the oscillator
    # bench's runs at the code set and the two below it)
    if amplitude:
        tank.complete(band)
        for c in (fing, fing - 1, fing - 2):
            if c >= 1 and not (deck and any(t[0] == band and t[1] == c for t in deck["trims"])):
                tank.amplitude(band, c)
        tank.amplitude(band, fing)
        measured = {c: a for (b, c), a in tank.amp.items() if b == band}
        if deck:
            for b, c, ok, margin in deck["trims"]:
                if b == band and c not in measured:
                    measured[c] = (bool(ok), margin, float("nan"), float("nan"), float("nan"))
        amp_rows = amplitude_rows(measured)
        values["amp_zero"] = float(np.nanmean([a[3] for a in tank.amp.values()]))
        tau = tank.amp[(band, fing)][4]
        values["amp_tau"] = tau if tau == tau else 5e-9
        notes.append(f"amplitude: benches/osc.sp from rest at band {band}, codes {sorted(measured)} measured, "
                     "the others filled linearly in the code")
    else:
        amp_rows = {c: (0.1, 5e-9, "not measured: the step bench does not use it") for c in range(1, 16)}
        values["amp_zero"], values["amp_tau"] = -0.2, 5e-9
    extra["grid"] = grid
    return values, freq_rows, amp_rows, notes, extra


def deck_of(cal):
    """What measure() takes from a calibration on the deck (benches/pllbench/calibrate.py)."""
    return {"points": [(b, c, vt, f) for b, c, vt, n, f, amp in cal.points], "row": list(cal.preset_points),
            "trims": list(cal.trims), "vheld": cal.vtune_held}


def step_response(vdd, band, fing, vt0, step, cal=None, cycles=40, locked=6):
    """The model's phase step for the loop bench's comparison (pinclock: specification, section
    Definitions, phase step): the blocks measured at this corner, the given codes and starting
    vtune, the reference late by step (s) from lock as the detector sees it. cal: the caller's
    calibration on the deck (benches/pllbench/calibrate.py), whose frequency points the table takes;
    without it the oscillator bench gives them. Returns the peak phase error and the settling time
    (s), both against the settled error, the settled error and each edge's error, and the table
    (key table: its path), whose amplitude rows are measured too, so that the model's cold start
    can run on it (codes_on_table)."""
    header, netlist, folder = environment()
    # the calibration's oscillator bench when it is still open (the loop bench): its processes and its
    # amplitude runs serve the table too
    tank = Tank(vdd, osc=getattr(cal, "osc", None))
    try:
        if cal is None:
            for b in {band, max(band - 1, 0), min(band + 1, 15)}:
                tank.frequency(b, fing, 0.9)
        values, freq_rows, amp_rows, notes, extra = measure(vdd, tank, band, fing,
                                                            deck=deck_of(cal) if cal is not None else None)
    finally:
        tank.close()
    table = folder / "model_step_table.txt"
    grid = extra.pop("grid")
    write_table(table, os.environ.get("SIGNOFF_CORNER", "unknown"), "benches/pllbench/model.py (step_response)",
                values, freq_rows, amp_rows, notes, grid)
    binary = verilate(folder, "step", "step_tb", model_sources() + [str(MODEL / "step_tb.sv")], ["--binary"])
    code, text = run_binary(binary, [f"+table={table}", f"+band={band}", f"+fing={fing}", f"+vt0={vt0:.5f}",
                                     f"+step_ps={step * 1e12:.3f}", f"+locked={locked}", f"+cycles={cycles}"],
                            folder, "step")
    edges_ps = [float(v) for k, v in re.findall(r"(?m)^edge (\d+) = ([-+0-9.eE]+)$", text)]
    if code != 0 or len(edges_ps) != cycles:
        raise SimulationFailed(f"the model's step printed {len(edges_ps)} of {cycles} edges; see {folder / 'step.log'}")
    pairs = np.array(edges_ps) * 1e-12
    final = pairs[-5:].mean()
    error = pairs - final
    peak = float(abs(error).max())
    outside = np.nonzero(abs(error) > 0.2 * step)[0]
    if not len(outside):
        settle = 0.0
    elif outside[-1] + 1 < len(pairs):
        settle = float((outside[-1] + 1) * REF_PERIOD)
    else:
        settle = float("nan")
    return {"peak": peak, "settling": settle, "final": float(final), "edges": pairs.tolist(), "table": table, **extra}


def codes_on_table(table):
    """The codes that the model's cold start with the logic's RTL picks on a table: (band, finger)."""
    cold, _ = cold_start(environment()[2], table)
    return int(cold.get("band_code", -1)), int(cold.get("finger_code", -1))


def model(vdd):
    """Mode `model`: the blocks at this corner, the table, the model's cold start with the logic,
    the C bring-up, the loop's figures and codes_match (pinclock: specification, section Rows)."""
    tank = Tank(vdd)
    try:
        run_model(vdd, tank)
    finally:
        tank.close()


def run_model(vdd, tank):
    header, netlist, folder = environment()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    # the logic's calibration on the oscillator bench: the codes the table is measured at
    cal = bench_calibration(tank)
    band, fing = cal.band, cal.finger
    print(f"osc_bench_band = {band}")
    print(f"osc_bench_finger = {fing}")
    print(f"osc_bench_fail_amp = {cal.fail_amp}")
    print(f"osc_bench_no_margin = {cal.no_margin}")
    print(f"osc_bench_fail_band = {cal.fail_band}")
    print(f"# calibration on the oscillator bench: {', '.join(f'{step} band {b} code {c}' for step, b, c in cal.sequence)}")
    print(f"cpu_calibration_min = {cpu_minutes(tank.osc.sim, tank.osc.fsim):.2f}")
    values, freq_rows, amp_rows, notes, extra = measure(vdd, tank, band, fing)
    table = folder / "model_table.txt"
    grid = extra.pop("grid")
    write_table(table, corner, "benches/pllbench/model.py (mode model)", values, freq_rows, amp_rows, notes, grid)
    for key in ("icp_src", "icp_snk", "r1", "c1", "c2", "r3", "c3", "rg", "cc", "cv", "t_reset", "wide_up",
                "wide_dn", "t_ref_ready", "t_pgood_osc", "t_pgood_clk", "v_pump_lo", "v_pump_hi"):
        print(f"table_{key} = {values[key]:.5g}")
    for key, value in extra.items():
        if math.isfinite(value):
            print(f"{key} = {value:.5g}")
    print(f"cpu_blocks_min = {cpu_minutes(tank.osc.sim, tank.osc.fsim):.2f}")
    # the model's cold start with the logic's RTL, then the C bring-up
    cold, text = cold_start(folder, table)
    for line in text.splitlines():
        if line.startswith("step "):
            print(f"# cold start: {line}")
    for key in ("r1_unit_failures", "locked", "lock_time_us", "start_retries", "loop_bw_mhz", "phase_margin_deg",
                "closed_loop_3db_mhz", "closed_loop_3db_pm_mhz", "kvco_mhz_v", "icp_ua", "vtune_lock_v",
                "model_assertions"):
        if key in cold:
            print(f"{key} = {cold[key]:.5g}")
    if "closed_loop_3db_mhz" in cold and "closed_loop_3db_pm_mhz" in cold:
        print(f"closed_loop_agreement_pct = "
              f"{(cold['closed_loop_3db_pm_mhz'] / cold['closed_loop_3db_mhz'] - 1) * 100:.2f}")
    model_band, model_fing = int(cold.get("band_code", -1)), int(cold.get("finger_code", -1))
    print(f"band_code = {model_band}")
    print(f"finger_code = {model_fing}")
    print(f"cpu_cold_start_min = {cpu_minutes(tank.osc.sim, tank.osc.fsim):.2f}")
    c = bringup(folder, table)
    print(f"bringup_band = {c['band']}")
    print(f"bringup_finger = {c['fing']}")
    print(f"bringup_passed = {int(c['passed'])}")
    # codes_match (pinclock: specification, section Definitions)
    part_a = int(c["band"] == model_band and c["fing"] == model_fing and c["passed"] and cold["locked"] == 1)
    part_b = part_c = 0
    if 0 <= model_band <= 15 and 1 <= model_fing <= 15:
        # (b): the oscillator bench at both ends of the tuning range, at the model's codes
        lo, hi = tank.frequency(model_band, model_fing, 0.4), tank.frequency(model_band, model_fing, 1.4)
        part_b = int(min(lo, hi) <= TARGET_HZ <= max(lo, hi))
        print(f"transistor_f_0v4_ghz = {lo / 1e9:.4f}")
        print(f"transistor_f_1v4_ghz = {hi / 1e9:.4f}")
        # (c): the oscillator bench's peak detector and comparator at the model's band, each code from rest
        clears = {k: tank.amplitude(model_band, k, early=True)[0] for k in (model_fing, model_fing - 1, model_fing - 2) if k >= 1}
        part_c = int(clears[model_fing] and clears.get(model_fing - 1, True) and not clears.get(model_fing - 2, False))
        for k, ok in sorted(clears.items()):
            print(f"transistor_clears_code{k} = {int(ok)}")
    print(f"codes_match_a = {part_a}")
    print(f"codes_match_b = {part_b}")
    print(f"codes_match_c = {part_c}")
    print(f"codes_match = {int(part_a and part_b and part_c)}")
    print(f"osc_runs = {tank.osc.runs}")
    print(f"# oscillator bench runs taken from the store: {tank.osc.store.taken}")
    # the random jitter (benches/pllbench/jitter.py) and the supply's tone (benches/pllbench/supply.py)
    # through the model's loop, estimates; neither uses the other's runs, so they run side by side
    from .jitter import random_jitter
    from .supply import supply_jitter
    vt_lock = extra["vtune_cal_v"] if math.isfinite(extra["vtune_cal_v"]) else 0.9
    print("# the random jitter and the supply's tone ran side by side: each of their cpu_jitter_* and "
          "cpu_supply_* figures counts the runs of both that ended in its span")
    side_by_side(lambda: random_jitter(vdd, text, cold, values, extra["vclk_v"]),
                 lambda: supply_jitter(vdd, band, fing, vt_lock, extra["vclk_v"], extra["pump_e_lock_ps"] * 1e-12,
                                       extra["pump_gain_lock_ua"] * 1e-6, text))
