"""The model bench's random jitter: every source of the budget at this corner, brought to clk_out
through the model's loop at its locked point and integrated from 10 kHz to 50 MHz. An estimate, and every figure it prints is labelled so.

The loop: G(f) as the model's cold start prints it (model/cold_tb.sv; budget/loop.py gives
H = G/(1 + G) and E = 1/(1 + G)). The sources, each measured here (benches share no results):

    reference     the crystal's profile, times N^2 |H|^2
    pump          .noise of the pump's output current, held at vtune's lock point, with only its
                  sink on and with only its source on (model/decks/model_jitter_pump.sp), each
                  weighed by its turn-on time in lock (budget/pll.py, windowed): the sink (up) is on
                  for the detector's reset pulse plus the locked phase error, the source for the
                  reset pulse; times (2 pi N / icp)^2 |H|^2 / 2
    filter        .noise of the varactor's voltage (vtune less its gate) from the filter's resistors,
                  R1 and R3 as the lpf's netlist has them, with the table's capacitors and gate
                  network, through Kvco and |E|^2
    divider_detector, buffer
                  the clock path's edges (model/decks/model_jitter_edges.sp): after one transient,
                  each switching node held at its crossing and .noise of the current into it; an
                  edge a reference period for each node from the tank buffer to the pump's switches
                  (through |H|^2), an edge an output period for each node from the tank buffer to
                  clk_out (directly)
    oscillator, regulator
                  the noise budget (benches/pllbench/noise.py, budget/) at the codes and vtune the
                  model locked at: ISF from kicks and .noise spectra, the gate network and the
                  flicker path of the core's current; its supply line (vosc's noise through the pushing, design
                  review R8) is the regulator's, the rest the oscillator's; through |E|^2

Prints rj_ps and rj_SOURCE_ps, the output's phase noise at a few offsets, and writes
jitter_sources.txt (budget/spectra.py's format, kind output) in $SIGNOFF_DIR for the plot."""

import os
import re
import sys

import numpy as np

from . import noise
from .model import ICLK_LOAD, Deck, cpu_minutes, filter_elements, instance_parameter, subckt
from .spice import N_DIV, REF_PERIOD, ROOT, TARGET_HZ, SimulationFailed, environment
from .store import kept

sys.path.insert(0, str(ROOT))
from budget import integrate, loop, pll, spectra  # noqa: E402  (the project's budget package)
from budget import phase_noise as pn  # noqa: E402

F_LOW, F_HIGH = 1e4, 5e7                 # the random jitter's band
GRID = np.logspace(4, np.log10(5e7), 149)  # 40 points a decade over it
REFERENCE = ((1e3, -135.0), (1e4, -150.0), (1e5, -158.0))   # the crystal, dBc/Hz, flat past 100 kHz
REPORT_AT = (1e5, 1e6, 1e7)

# ---- the pump and the filter ----
PUMP_LOW = "dec 10 1k 100meg"             # the offsets
PUMP_LINES = 100                          # k fref, k = 1 ... 100 (to 10 GHz)

# ---- the clock path's edges ----
EDGE_STEP = 3.125e-12                     # 100 steps a cycle at 3.2 GHz: the run sets the crossings' states and slopes only (edges of 50-200 ps get 16-64 steps)
EDGE_STOP = 17e-9                         # the first divided edge comes at 11-12 ns
EDGE_SAVE = 7e-9                          # the run is written from here
EDGE_LAG = 0.1e-9                         # the reference pin's delay after the divided clock
EDGE_BEFORE = 2.5e-9                      # the edges are read from this long before the first divided
EDGE_AFTER = 3e-9                         # edge to this long after it
EDGE_NOISE = "dec 1 1e4 1e11"             # the crossings' .noise: 10 kHz to 100 GHz (the node's capacitance)
SWING_MIN = 0.2                           # V: a node that moves less does not switch
WINDOW_MAX = 1e-9                         # s: a transition slower than this is not an edge
DIVIDER_PATH = ("xtb", "xdcml", "xc2c_div", "xt1", "xt2", "xt3", "xt4", "xrx", "xpfd",
                "xls_up", "xls_upb", "xls_dn", "xls_dnb")
OUTPUT_PATH = ("xtb", "xc2c_out", "xdrv")
EDGE_CELLS = ("xtb", "xdcml", "xc2c_div", "xt1", "xt2", "xt3", "xt4", "cw_d8", "cw_div", "xc2c_out", "xdrv",
              "xrx", "xpfd", "xls_up", "xls_upb", "xls_dn", "xls_dnb", "xcp")
SUPPLIES = {"0", "vss", "vdd", "vclk", "vbn_clk", "hold"}
NOT_PATH = SUPPLIES | {"tp", "tn", "cpout", "ref"}
TARGETS = {"divider_detector": ("cp_up", "cp_upb", "cp_dn", "cp_dnb"), "buffer": ("clk_out",)}


def report(name, value):
    print(f"{name} = {value:.4g}")


# ---- the netlist: every node of the path's instances ----

def instance_lines(names):
    """The named instance lines of blocks/pinclock_analog.spice, continuations joined."""
    text = (ROOT / "blocks" / "pinclock_analog.spice").read_text()
    lines = {line.split()[0]: line for line in re.findall(r"(?m)^([xc]\S+ .*(?:\n\+.*)*)", text)}
    if missing := [name for name in names if name not in lines]:
        raise SimulationFailed(f"blocks/pinclock_analog.spice has no instance {missing}")
    return [lines[name] for name in names]


def element_nodes(words, known):
    """The nodes of one element line: an X line's words up to its subcircuit's name, a C or R
    line's two, an M line's four."""
    kind = words[0][0].lower()
    if kind == "x":
        at = next((i for i, w in enumerate(words[1:], 1) if w in known or w.startswith("sky130_fd_pr__")), None)
        if at is None:
            raise SimulationFailed(f"no subcircuit named on the line of {words[0]}")
        return words[1:at], words[at]
    if kind in "cr":
        return words[1:3], None
    if kind == "m":
        return words[1:5], None
    raise SimulationFailed(f"an element of kind {kind} ({words[0]}) in a cell: this bench holds only X, M, C and R")


class ClockPath:
    """The path's instances flattened (through nested cells of the netlist) into their transistors
    (drain, gate, source) and two-terminal elements. Its signal nodes: every node that drives a
    transistor's gate or a nested cell's port, and the nets between instances, less supplies, bias
    and inputs; the others (a stack's inner nodes, a differential pair's tail) carry channel currents
    only, and the holds leave them to the operating point, so that the noise of a stack reaches the
    node it drives through it."""

    def __init__(self, netlist, lines):
        self.netlist = netlist
        self.known = set(re.findall(r"(?im)^\.subckt\s+(\S+)", netlist))
        self.nodes = {}            # signal node: the instances it belongs to
        self.links = {}            # node: the nodes a change of it moves
        for line in lines:
            words = [w for w in line.replace("\n+", " ").split() if "=" not in w]
            nets, cell = element_nodes(words, self.known)
            ports, _ = subckt(netlist, cell)
            for net in nets:
                if net not in NOT_PATH:
                    self.nodes.setdefault(net, set()).add(words[0])
            self.flatten(cell, words[0], dict(zip(ports, nets)), words[0])

    def signal(self, node, instance):
        if node not in NOT_PATH:
            self.nodes.setdefault(node, set()).add(instance)

    def link(self, a, b):
        if a not in SUPPLIES and b not in SUPPLIES:
            self.links.setdefault(a, set()).add(b)

    def flatten(self, cell, prefix, ports, instance):
        _, body = subckt(self.netlist, cell)
        name = lambda n: ports.get(n, n if n == "0" else f"{prefix}.{n}")
        for words in body:
            if words[0].startswith("."):
                continue
            nodes, inner = element_nodes(words, self.known)
            full = [name(n) for n in nodes]
            if inner in self.known:
                inner_ports, _ = subckt(self.netlist, inner)
                for n in full:
                    self.signal(n, instance)
                self.flatten(inner, f"{prefix}.{words[0]}", dict(zip(inner_ports, full)), instance)
            elif words[0][0].lower() == "m" or (inner or "").startswith("sky130_fd_pr__") and "fet" in inner:
                d, g, src = full[:3]
                self.signal(g, instance)
                for a, b in ((g, d), (g, src), (d, src), (src, d)):
                    self.link(a, b)
            else:
                self.link(full[0], full[1])
                self.link(full[1], full[0])

    def reaching(self, targets):
        """The nodes from which a change reaches one of the targets."""
        back = {}
        for a, bs in self.links.items():
            for b in bs:
                back.setdefault(b, set()).add(a)
        found, todo = set(targets), list(targets)
        while todo:
            for a in back.get(todo.pop(), ()):
                if a not in found:
                    found.add(a)
                    todo.append(a)
        return found


def read_raw(path):
    """ngspice's binary raw file (one real plot): {vector name: values}."""
    data = path.read_bytes()
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise SimulationFailed(f"{path.name}: no binary section")
    text = head.decode()
    count = int(re.search(r"No\. Variables:\s*(\d+)", text).group(1))
    points = int(re.search(r"No\. Points:\s*(\d+)", text).group(1))
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", text.split("\nVariables:", 1)[1])
    if len(names) != count or len(body) != 8 * count * points:
        raise SimulationFailed(f"{path.name}: {len(names)} of {count} names, {len(body)} bytes for {points} points")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name.lower(): values[:, k] for k, name in enumerate(names)}


def crossing(t, v, level, rising, start, stop):
    """The first time in [start, stop] at which v crosses level in the given direction, and the slope there."""
    a, b = v[:-1] - level, v[1:] - level
    hit = np.nonzero(((a < 0) & (b >= 0)) if rising else ((a > 0) & (b <= 0)))[0]
    hit = hit[(t[hit] >= start) & (t[hit + 1] <= stop)]
    if not len(hit):
        return None
    i = hit[0]
    tc = t[i] - a[i] / (b[i] - a[i]) * (t[i + 1] - t[i])
    # the slope over the neighbouring points
    lo, hi = max(i - 2, 0), min(i + 3, len(t) - 1)
    return tc, float((v[hi] - v[lo]) / (t[hi] - t[lo]))


class EdgeDeck:
    """The clock path's transient (model/decks/model_jitter_edges.sp)."""

    def __init__(self, vdd, vt, vcm, vamp, vclk):
        self.vdd = vdd
        header, netlist_path, folder = environment()
        netlist = netlist_path.read_text()
        self.path = ClockPath(netlist, instance_lines(sorted(set(DIVIDER_PATH) | set(OUTPUT_PATH))))
        self.nodes = self.path.nodes
        # held: the path's nodes, the pin, and the supply and bias the regulator gives
        self.names = sorted(self.nodes) + ["ref"]
        self.sim = Deck("model_jitter_edges", {
            "CELLS": "\n".join(instance_lines(EDGE_CELLS)), "VT": f"{vt:.5f}", "VCM": f"{vcm:.5f}",
            "VAMP": f"{vamp:.5f}", "F0": f"{TARGET_HZ:g}", "DELAY": f"{EDGE_LAG:g}",
            "GAIN": f"{{2*vdd/{vclk:.5f}}}"})

    def transient(self):
        """The run from the operating point, written from EDGE_SAVE: {vector: values}, time included."""
        sim = self.sim
        sim("op")
        level, = sim.values("v(refs)")
        sim(f"alter @vstart[pwl] = [ 0 {self.vdd / 2 - level:.5f} {EDGE_STEP:g} 0 ]", "destroy all")
        sim("save time v(vclk) v(vbn_clk) " + " ".join(f"v({n})" for n in self.names),
            f"tran {EDGE_STEP:g} {EDGE_STOP:g} {EDGE_SAVE:g} {EDGE_STEP:g}",
            "set filetype=binary", "write model_jitter_edges.raw", "delete all")
        waves = read_raw(sim.folder / "model_jitter_edges.raw")
        sim.close()
        return waves


class HoldDeck:
    """The clock path's cells with a hold on every node (model/decks/model_jitter_holds.sp)."""

    def __init__(self, names, vcm, vamp):
        self.names, self.vcm, self.vamp = names, vcm, vamp
        holds = []
        for k, node in enumerate(names):
            holds += [f"Vh{k} h{k} 0 dc 0 ac 1", f"Rh{k} h{k} {node} 1e-3 noisy=0", f"Ho{k} o{k} 0 vh{k} 1"]
        self.sim = Deck("model_jitter_holds", {
            "CELLS": "\n".join(instance_lines(sorted(set(DIVIDER_PATH) | set(OUTPUT_PATH)))),
            "HOLDS": "\n".join(holds)})
        self.flicker_names = None

    def noise_at(self, state, node):
        """Every source at `state` ({node or source: V}), then .noise of the current into `node` with its
        own hold as the input: frequencies, the current's total and flicker density (A^2/Hz) and the
        node's admittance's magnitude (S)."""
        k = self.names.index(node)
        commands = [f"alter vh{j} dc = {state[n]:.6f}" for j, n in enumerate(self.names)]
        commands += [f"alter {src} dc = {state[key]:.6f}" for src, key in
                     (("vclk", "vclk"), ("vbn", "vbn_clk"), ("vtp", "tp"), ("vtn", "tn"))]
        self.sim("\n".join(commands))
        self.sim("destroy all", f"noise v(o{k}) vh{k} {EDGE_NOISE} 1", "setplot noise1")
        if self.flicker_names is None:
            listed = self.sim("display")
            self.flicker_names = re.findall(r"(?m)^\s+(onoise\S*1overf)\s*:", listed)
            if not self.flicker_names:
                raise SimulationFailed("model_jitter_holds: .noise named no flicker generator")
        path = self.sim.folder / "model_jitter_holds.txt"
        names = ["onoise_spectrum", "inoise_spectrum"] + self.flicker_names
        self.sim(f"wrdata {path.name} " + " ".join(names))
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 2 * len(names):
            raise SimulationFailed(f"{path.name}: {data.shape[1]} columns for {len(names)} vectors")
        f = data[:, 0]
        total = data[:, 1] ** 2
        admittance = data[:, 1] / data[:, 3]
        flicker = sum(data[:, 2 * j + 1] ** 2 for j in range(2, len(names)))
        return f, total, flicker, admittance

    def close(self):
        self.sim.close()


def edge_spectra(waves, rates, path, holds):
    """Each path's time-error spectrum S_t at GRID (s^2/Hz) from its switching nodes' crossings.
    rates: {path name: (its instances, edges a second)}; path: the ClockPath. A path's nodes are
    the signal nodes of its instances from which a change reaches its targets (TARGETS: the pump's
    switches, clk_out): the detector's wide flag, for one, moves nothing the pump sees. The read
    window: from EDGE_BEFORE before the first divided edge to EDGE_AFTER after it; in it a node
    switches when it moves by SWING_MIN or more, and its first rising crossing of its own mid level
    (its first falling one where it does not rise there) is its edge, unless that edge's window is
    longer than WINDOW_MAX. A chain's nodes alternate, so rising crossings sample both kinds of
    edge along it. Each node counts once a period of its path (the tank buffer's nodes count in
    both paths). Returns the spectra and, for each path, [(node, sigma (s), t_w, C, G)]."""
    t = waves["time"]
    div = waves["v(div)"]
    level = 0.5 * (div.max() + div.min())
    first = np.nonzero((div[:-1] < level) & (div[1:] >= level))[0]
    if not len(first):
        raise SimulationFailed("model_jitter_edges: the divided clock has no rising edge in the run")
    t_div = t[first[0]]
    start, stop = t_div - EDGE_BEFORE, t_div + EDGE_AFTER
    if start < t[0] or stop > t[-1]:
        raise SimulationFailed(f"model_jitter_edges: the first divided edge at {t_div * 1e9:.2f} ns leaves no "
                               f"{EDGE_BEFORE * 1e9:g} ns before it or {EDGE_AFTER * 1e9:g} ns after it in the run")
    inside = (t >= start) & (t <= stop)
    sources = {"vclk": "v(vclk)", "vbn_clk": "v(vbn_clk)", **{n: f"v({n})" for n in holds.names}}
    nodes = path.nodes
    relevant = {name: {n for n in path.reaching(TARGETS[name]) if nodes.get(n, set()) & set(instances)}
                for name, (instances, rate) in rates.items()}
    per_node = {}
    for node in sorted(set().union(*relevant.values())):
        v = waves[f"v({node})"]
        lo, hi = v[inside].min(), v[inside].max()
        if hi - lo < SWING_MIN:
            continue
        mid = 0.5 * (lo + hi)
        found = crossing(t, v, mid, True, start, stop) or crossing(t, v, mid, False, start, stop)
        if found is None:
            continue
        tc, slope = found
        t_w = (hi - lo) / abs(slope)
        if t_w > WINDOW_MAX:
            continue
        state = {n: float(np.interp(tc, t, waves[vector])) for n, vector in sources.items()}
        phase = 2 * np.pi * TARGET_HZ * tc
        state["tp"] = holds.vcm + holds.vamp * np.sin(phase)
        state["tn"] = holds.vcm - holds.vamp * np.sin(phase)
        f, total, flicker, admittance = holds.noise_at(state, node)
        white = float(np.interp(np.log(1e8), np.log(f), total - flicker))
        conductance = float(admittance[0])
        capacitance = float(admittance[-1] / (2 * np.pi * f[-1]))
        slow = pn.interp_log(f, np.clip(flicker, 1e-300, None), GRID)
        # sigma at the edge itself: the white part's
        sigma2 = white / (4 * capacitance * (conductance + capacitance / (2 * t_w))) / slope ** 2
        per_node[node] = (sigma2, white, slow, t_w, capacitance, conductance, slope)
    spectra_t, listing = {}, {}
    for name, (instances, rate) in rates.items():
        total = np.zeros(GRID.size)
        listing[name] = []
        for node, (sigma2, white, slow, t_w, capacitance, conductance, slope) in per_node.items():
            if node in relevant[name]:
                total += pll.edge_time_spectrum(white, slow, t_w, capacitance, conductance, slope, rate)
                listing[name].append((node, np.sqrt(sigma2), t_w, capacitance, conductance))
        if not listing[name]:
            raise SimulationFailed(f"model_jitter_edges: no node of the {name} path switches")
        spectra_t[name] = total
    return spectra_t, listing

# ---- the pump and the filter ----

def spectrum(sim, output, sweep):
    """.noise of one output: frequencies and density (per Hz)."""
    sim("destroy all", f"noise {output} vnz {sweep} 1", "setplot noise1")
    path = sim.folder / "model_jitter_pump.txt"
    sim(f"wrdata {path.name} onoise_spectrum")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or not len(data):
        raise SimulationFailed(f"{path.name}: {data.shape} for one vector")
    return data[:, 0], data[:, 1] ** 2


def pump_and_filter(vdd, vt, values, duty_sink, duty_source):
    """The pump's noise current into the filter in lock, each side weighed by its window (A^2/Hz at
    GRID), each side's density at 1 MHz on its own, and the filter resistors' noise on the varactor
    (V^2/Hz at GRID)."""
    header, netlist_path, folder = environment()
    icp, icp_text = instance_parameter((ROOT / "blocks" / "pinclock_analog.spice").read_text(), "cp", "icp")
    ports, body = subckt(netlist_path.read_text(), "lpf")
    roles, c1_node = filter_elements(ports, body)
    mapping = {"in": "fin", c1_node: "fc1", "vtune": "fvt", "vss": "0"}
    res = []
    for role in ("r1", "r3"):
        words = roles[role][0]
        at = next(i for i, w in enumerate(words) if w.startswith("sky130_fd_pr__"))
        if unknown := [w for w in words[1:at] if w not in mapping]:
            raise SimulationFailed(f"lpf: {role.upper()} connects to {unknown}, which this bench does not know")
        res.append(" ".join([f"{words[0]}_{role}"] + [mapping[w] for w in words[1:at]] + words[at:]))
    sim = Deck("model_jitter_pump", {
        "ICLK": f"{ICLK_LOAD:g}", "VT": f"{vt:.5f}", "ICP": icp_text, "RES": "\n".join(res),
        "C1": f"{values['c1']:.6e}", "C2": f"{values['c2']:.6e}", "C3O": f"{values['c3'] - values['cv']:.6e}",
        "CV": f"{values['cv']:.6e}", "CC": f"{values['cc']:.6e}", "RG": f"{values['rg']:.6e}"})
    f, s_v = spectrum(sim, "v(fvt,fg)", PUMP_LOW)
    filter_v = pn.interp_log(f, s_v, GRID)
    lines_sweep = f"lin {PUMP_LINES} {1 / REF_PERIOD:g} {PUMP_LINES / REF_PERIOD:g}"
    total = np.zeros(GRID.size)
    at_1mhz = {}
    # the pump's up port turns its source on, its dn port its sink
    for side, duty, states in (("source", duty_source, ("vup", vdd, "vupb", 0, "vdn", 0, "vdnb", vdd)),
                               ("sink", duty_sink, ("vup", 0, "vupb", vdd, "vdn", vdd, "vdnb", 0))):
        sim(*(f"alter {states[k]} dc = {states[k + 1]}" for k in range(0, 8, 2)))
        f, s_low = spectrum(sim, "v(o_cp)", PUMP_LOW)
        f_lines, s_lines = spectrum(sim, "v(o_cp)", lines_sweep)
        if len(s_lines) != PUMP_LINES or abs(f_lines[0] * REF_PERIOD - 1) > 1e-6:
            raise SimulationFailed(f"model_jitter_pump: {len(s_lines)} lines from {f_lines[0]:.4g} Hz, not {PUMP_LINES} from fref")
        total += pll.windowed(pn.interp_log(f, s_low, GRID), s_lines, duty)
        at_1mhz[side] = float(pn.interp_log(f, s_low, [1e6])[0])
    sim.close()
    return total, at_1mhz, filter_v, icp


# ---- the oscillator: the noise budget at the locked codes and vtune ----

def oscillator(vdd, band, code, vtune):
    """The free-running oscillator's phase noise at FILE_OFFSETS (linear), without the supply and the
    supply's line alone, and what the clock path's deck takes from it (the tank's swing). Kept in the
    store that every bench of the run shares (benches/pllbench/store.py)."""
    own, supply, osc = kept("jitter_oscillator", [ROOT / "benches" / "osc.sp"], [vdd, band, code, vtune],
                            lambda: [list(map(float, part)) if isinstance(part, np.ndarray) else part
                                     for part in oscillator_runs(vdd, band, code, vtune)],
                            files=[ROOT / "blocks" / "coil.spice"])
    return np.array(own), np.array(supply), osc


def oscillator_runs(vdd, band, code, vtune):
    kd, nd = noise.KickDeck(vdd, vtune), noise.NoiseDeck(vdd, vtune)
    try:
        budget = noise.Budget(kd, nd, band, code, TARGET_HZ, supply_kick=False)
        base = budget.base
        push, _ = noise.pushing(kd, band, code, base)
        k_a, k_b, _ = noise.gate_gains(kd, band, code, base)
        slow = noise.slow_sources(nd, budget)
        # the flicker path's slope: the describing function's whole shift against the core's current, to
        # the next code down (up from 1)
        other = code - 1 if code > 1 else code + 1
        steadies = {code: noise.shift(base), other: noise.shift(kd.run(band, other, noise.SHIFT_LENGTH))}
    finally:
        kd.close()
        nd.close()
    s_g = (steadies[code]["f"] - steadies[other]["f"]) / (steadies[code]["icore"] - steadies[other]["icore"])
    cross = 0.5 * (slow["gate_sum"] - slow["gate_a"] - slow["gate_b"])
    gate_density = k_a ** 2 * slow["gate_a"] + k_b ** 2 * slow["gate_b"] + 2 * k_a * k_b * cross
    if np.any(gate_density <= 0):
        raise SimulationFailed("the gate network's weighted density is not positive: its spectra disagree")
    own = sum(v for _, _, v in budget.node_sources())
    own = own + pn.fm(s_g, budget.core_flicker(), noise.FILE_OFFSETS) + pn.fm(1.0, gate_density, noise.FILE_OFFSETS)
    supply = pn.fm(push, slow["supply"], noise.FILE_OFFSETS)
    tp, tn = budget.ref["tp"], budget.ref["tn"]
    window = budget.ref["t"] >= budget.ref["t"][-1] - 3e-9
    swing = {"vcm": float(np.mean(0.5 * (tp + tn)[window])), "vamp": budget.v1 / 2}
    return own, supply, {"f0": budget.f0, "pushing": push, "kvco_gates": -(k_a + k_b), **swing}


# ---- the whole ----

def at_grid(offsets, l_linear):
    return pn.interp_log(offsets, l_linear, GRID)


def random_jitter(vdd, cold_text, cold, values, vclk):
    """Every source at the output through the loop at the model's locked point, and rj_ps (see the
    module's text). cold: the cold start's figures (its codes, vtune, icp, Kvco, e_lock), cold_text
    its printed text (G), values: the table's, vclk: the clock regulator's level (V)."""
    header, netlist, folder = environment()
    before = cpu_minutes()
    gain = loop.LoopGain.read(cold_text)
    tracking, error = gain.tracking(GRID), gain.error(GRID)
    band, code, vt = int(cold["band_code"]), int(cold["finger_code"]), float(cold["vtune_lock_v"])
    icp, kvco = cold["icp_ua"] * 1e-6, cold["kvco_mhz_v"] * 1e6
    e_lock, t_reset = cold["e_lock_ps"] * 1e-12, values["t_reset"]
    out = {}
    # reference
    out["reference"] = N_DIV ** 2 * pll.reference_profile(GRID, REFERENCE) * np.abs(tracking) ** 2
    # pump and filter: the detector's up (the pump's sink) stays on for the reset pulse and the
    # locked error, its dn (the source) for the reset pulse (e_lock < 0: the other way round)
    duty_sink = (t_reset + max(e_lock, 0.0)) / REF_PERIOD
    duty_source = (t_reset + max(-e_lock, 0.0)) / REF_PERIOD
    s_pump, pump_1mhz, s_filter, _ = pump_and_filter(vdd, vt, values, duty_sink, duty_source)
    out["pump"] = pll.pump_at_output(s_pump, icp, N_DIV, tracking)
    out["filter"] = pll.fm_at_output(kvco, s_filter, GRID, error)
    cpu_pump = cpu_minutes() - before
    # oscillator and regulator
    own, supply, osc = oscillator(vdd, band, code, vt)
    out["oscillator"] = at_grid(noise.FILE_OFFSETS, own) * np.abs(error) ** 2
    out["regulator"] = at_grid(noise.FILE_OFFSETS, supply) * np.abs(error) ** 2
    cpu_osc = cpu_minutes() - before - cpu_pump
    # the clock path's edges
    deck = EdgeDeck(vdd, vt, osc["vcm"], osc["vamp"], vclk)
    waves = deck.transient()
    holds = HoldDeck(deck.names, osc["vcm"], osc["vamp"])
    try:
        s_t, listing = edge_spectra(waves, {"divider_detector": (DIVIDER_PATH, 1 / REF_PERIOD),
                                            "buffer": (OUTPUT_PATH, TARGET_HZ)}, deck.path, holds)
    finally:
        holds.close()
    out["divider_detector"] = pll.edges_at_output(s_t["divider_detector"], TARGET_HZ, tracking)
    out["buffer"] = pll.edges_at_output(s_t["buffer"], TARGET_HZ)
    cpu_edges = cpu_minutes() - before - cpu_pump - cpu_osc
    # the figures
    total = sum(out.values())
    print("# random jitter: estimates through the model's loop at its locked point, 10 kHz to 50 MHz")
    report("rj_ps", integrate.rms_jitter(GRID, total, F_LOW, F_HIGH, TARGET_HZ) * 1e12)
    for name, l in out.items():
        report(f"rj_{name}_ps", integrate.rms_jitter(GRID, l, F_LOW, F_HIGH, TARGET_HZ) * 1e12)
    for f in REPORT_AT:
        report(f"pll_pn_{f / 1e6:g}mhz_dbc".replace(".", "p"), float(pn.db(np.interp(np.log(f), np.log(GRID), total))))
    report("jitter_pump_duty_sink", duty_sink)
    report("jitter_pump_duty_source", duty_source)
    for side, s in pump_1mhz.items():
        report(f"jitter_pump_{side}_1mhz_pa_rthz", np.sqrt(s) * 1e12)
    report("jitter_filter_1mhz_nv_rthz", float(np.sqrt(np.interp(np.log(1e6), np.log(GRID), s_filter))) * 1e9)
    report("jitter_osc_f0_ghz", osc["f0"] / 1e9)
    report("jitter_osc_pushing_mhz_v", osc["pushing"] / 1e6)
    report("jitter_osc_kvco_gates_mhz_v", osc["kvco_gates"] / 1e6)
    for name, rows in listing.items():
        sigma = np.sqrt(sum(r[1] ** 2 for r in rows))
        report(f"jitter_{name}_nodes", len(rows))
        report(f"jitter_{name}_edge_fs", sigma * 1e15)
        worst = sorted(rows, key=lambda r: -r[1])[:3]
        print(f"# {name}: largest edges " + ", ".join(f"{n} {s * 1e15:.0f} fs" for n, s, *_ in worst))
    report("cpu_jitter_pump_min", cpu_pump)
    report("cpu_jitter_osc_min", cpu_osc)
    report("cpu_jitter_edges_min", cpu_edges)
    spectra.write(folder / "jitter_sources.txt", os.environ.get("SIGNOFF_CORNER", "unknown"), TARGET_HZ, GRID,
                  [(name, "output", pn.db(l)) for name, l in out.items()] + [("total", "total", pn.db(total))],
                  ["pinclock PLL output phase noise by source: estimates through the model's loop "
                   "(benches/pllbench/jitter.py, format in budget/spectra.py)",
                   f"band {band}, finger code {code}, vtune {vt:.4f} V; L(df) in dBc/Hz, single sideband, at clk_out"])
    print("note: rj_ps and its parts are estimates of the noise budget through the model's loop")
