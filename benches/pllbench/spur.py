"""Mode `spur`: the reference spur from the detector, pump and filter in lock on transistors, with
the oscillator's gain measured at the corner.

1. The oscillator bench (benches/osc.sp through model.py's Tank): the logic's calibration
   (bench_calibration: band search at finger code 15, gain trim, band check at the trimmed code),
   then where the calibrated codes meet 3.2 GHz and the slope there, from static points 50 mV
   either side (kvco); vtune's own load there with the oscillator running (model.py's vtune_load:
   its capacitance and the varactor's gate network), less the two window comparators' own
   (benches/spur_cmp.sp), since the spur deck has them on transistors.
2. The spur deck (benches/spur.sp): the cells from the reference pin to vtune on transistors, the
   oscillator and divider as a phase-domain stand-in carrying that gain and load. An ideal preset
   holds vtune, the pump's output and C1 at the locked point through the detector's hold, then C1
   alone, so that the pump's output and vtune ripple as in lock while the divided clock is placed:
   PLACEMENTS times, two cycles each, by Newton's steps on the pump's charge in a cycle (read in
   its output, the second cycle of each placement), the slope from the first two. The preset is
   then released between two pump pulses and the loop runs CLOSED cycles.
3. vtune over the last WINDOW whole reference periods, its straight-line drift taken out: its
   components at k x 100 MHz (Vk), and the narrow-band FM spur
       ref_spur_dbc = 20 log10(|kvco| V1 / (2 fref)),
   the first sideband J1(beta)/J0(beta) = beta/2 of a modulation index beta = |kvco| V1 / fref. The
   harmonics' spurs (k fref from the carrier, |kvco| Vk / (2 k fref)) are printed beside it, and
   the same spur from the stand-in's own phase over the window (its 100 MHz component, times
   pi 3.2 GHz), which carries the gate network's filtering of vtune.
"""

import math
import re

import numpy as np

from .model import ICLK_LOAD, Tank, bench_calibration, cpu_minutes, subckt, vtune_load
from .spice import REF_PERIOD, ROOT, TARGET_HZ, Ngspice, SimulationFailed, environment, read_columns, rising

INSTANCES = ("xldo_clk", "xrx", "xrx_dig", "xpfd", "xls_up", "xls_upb", "xls_dn", "xls_dnb", "xls_wide", "xcp",
             "xlpf", "xvt_lo", "xvt_hi", "cw_div")
TREF = 5e-9            # the reference source's first rising edge
STEP = 10e-12          # the largest time step (the detector's edges take the step control below it)
E_START = 60e-12       # the first placement of the divided clock at the detector
LAG = 110e-12          # the reference's delay from the source's edge to the detector, less the stand-in's
GAIN_START = 1e-3      # the detector and pump's charge a second of error, for the first move
PLACEMENTS = 3         # the last within about 10 ps of the zero
CLOSED = 20            # cycles closed, from the release
WINDOW = 12            # the last whole periods, read
HARMONICS = 4
POINTS = 10000         # a period's points on the grid that vtune is read on (1 ps)
DYNAMIC = {"pfd": ("xpfd",), "comparator": ("xvt_lo", "xvt_hi")}   # dynamic logic: stand-ins for the start
SLOPE_DV = 0.05        # the static points either side of the locked point


def instances():
    """The spur deck's cells: their lines in blocks/pinclock_analog.spice, continuations joined."""
    text = (ROOT / "blocks" / "pinclock_analog.spice").read_text()
    lines = {}
    for line in re.findall(r"(?m)^([a-z]\S* .*(?:\n\+.*)*)", text):
        lines[line.split()[0]] = line.replace("\n+", " ")
    if missing := [name for name in INSTANCES if name not in lines]:
        raise SimulationFailed(f"blocks/pinclock_analog.spice has no instance {missing}")
    # the pump's output through the deck's Vcp, which reads its current
    words = lines["xcp"].split()
    ports, _ = subckt(environment()[1].read_text(), "cp")
    if words[len(ports) + 1] != "cp" or words[ports.index("out") + 1] != "cpout":
        raise SimulationFailed(f"the pump's instance does not drive cpout from its port out: {lines['xcp']}")
    words[ports.index("out") + 1] = "cp_out"
    lines["xcp"] = " ".join(words)
    return "\n".join(lines[name] for name in INSTANCES)


def locked_point(tank, band, fing):
    """Where the calibrated codes meet 3.2 GHz on the oscillator bench and the slope there (Hz/V):
    a secant from vmid, then static points SLOPE_DV either side of its estimate."""
    v0 = 0.9
    f0 = tank.frequency(band, fing, v0)
    step = float(np.clip((f0 - TARGET_HZ) / 200e6, -0.4, 0.4))
    v1 = round(v0 + (step if abs(step) >= SLOPE_DV else math.copysign(SLOPE_DV, step or 1.0)), 3)
    f1 = tank.frequency(band, fing, v1)
    if not (f1 - f0) / (v1 - v0) < 0:
        raise SimulationFailed(f"the oscillator's gain between {v0} and {v1} V is not of the design's sign")
    estimate = float(np.clip(v1 + (TARGET_HZ - f1) * (v1 - v0) / (f1 - f0), 0.4 + SLOPE_DV, 1.4 - SLOPE_DV))
    lo, hi = round(estimate - SLOPE_DV, 3), round(estimate + SLOPE_DV, 3)
    f_lo, f_hi = tank.frequency(band, fing, lo), tank.frequency(band, fing, hi)
    kvco = (f_hi - f_lo) / (hi - lo)
    if not kvco < 0:
        raise SimulationFailed(f"the oscillator's gain between {lo} and {hi} V is not of the design's sign")
    vlock = lo + (TARGET_HZ - f_lo) / kvco
    if not lo - SLOPE_DV <= vlock <= hi + SLOPE_DV:
        raise SimulationFailed(f"3.2 GHz lies at {vlock:.3f} V, outside the points {lo}-{hi} V around the estimate")
    return vlock, kvco, [(v0, f0), (v1, f1), (lo, f_lo), (hi, f_hi)]


def comparators_capacitance(vlock):
    """Both window comparators' capacitance on vtune at the locked point (benches/spur_cmp.sp)."""
    sim = Ngspice("spur_cmp", {"VLOCK": f"{vlock:.5f}"})
    text = sim("ac lin 1 10meg 10meg", f"print -imag(i(vtune))/{2 * math.pi * 10e6:.8g}")
    sim.close()
    found = re.findall(r"(?m)^\S.*=\s+([-+0-9.eE]+)\s*$", text)
    if not found:
        raise SimulationFailed(f"spur_cmp: no capacitance printed; see {sim.log.name}")
    return float(found[-1])


def start(fields):
    """The deck's start (design review F1): the operating point of its DC part, the detector and the
    comparators, whose dynamic nodes float, as their behavioural stand-ins (views/behavioural); every
    other node of it as .ic, so that the deck's own operating point solves only the dynamic cells'
    inner nodes."""
    _, netlist, folder = environment()
    text = netlist.read_text()
    for cell in DYNAMIC:
        block = re.compile(rf"(?ms)^\.subckt {cell}\b.*?^\.ends\b[^\n]*\n?")
        if not block.search(text):
            raise SimulationFailed(f"the netlist has no subcircuit {cell}")
        text = block.sub(lambda _: (ROOT / "views" / "behavioural" / f"{cell}.spice").read_text() + "\n", text)
    path = folder / "cells_dc_part.spice"
    path.write_text(text)
    dc = Ngspice("spur", {**fields, "NETLIST": path, "START": ""}, "spur_dc_part")
    printed = dc("tran 1p 2p")
    dc.close()
    if "Initial Transient Solution" not in printed:
        raise SimulationFailed(f"spur_dc_part: no initial solution printed; see {dc.log.name}")
    block = printed.split("Initial Transient Solution", 1)[1]
    values = re.findall(r"(?m)^(\S+)\s+([-+]?[0-9][-+0-9.eE]*)\s*$", block)
    # the cells' nodes: inside an instance, or a net of their instance lines (a node that only a
    # source of the deck drives has no place of its own in KLU's matrix for .ic)
    skip = tuple(f"{name}." for names in DYNAMIC.values() for name in names)
    nets = {word for line in fields["CELLS"].splitlines() for word in line.split()[1:] if "=" not in word}
    held = [(name, float(value)) for name, value in values
            if "#" not in name and not name.startswith(skip) and ("." in name or name in nets)]
    if len(held) < 100:
        raise SimulationFailed(f"spur_dc_part: only {len(held)} node voltages read")
    return ".ic " + "\n+ ".join(f"v({name})={value:.6f}" for name, value in held)


class Deck:
    """The spur deck in one paused transient, started from its DC part's operating point."""

    def __init__(self, fields):
        self.sim = Ngspice("spur", {**fields, "START": start(fields)})
        self.time, self.started = 0.0, False

    def run(self, until):
        self.sim("delete all", f"stop when time > {until:.6e}")
        if self.started:
            self.sim("resume")
        else:
            self.sim(f"tran {STEP:g} 1u 0 {STEP:g}")
            self.started = True
        self.time = until

    def edges(self, node, level, start, count):
        return self.sim.measure(*(f"e{k}_ when v({node})={level:g} rise={k + 1} from={start:.6e}" for k in range(count)))

    def charge(self, start, stop):
        """The pump's charge into the filter over a window (C)."""
        return self.sim.measure(f"q_ integ i(vcp) from={start:.6e} to={stop:.6e}")[0]


def edge_time(k):
    """The reference source's k-th rising edge."""
    return TREF + k * REF_PERIOD


def spur(vdd):
    ripple(oscillator(vdd))


def oscillator(vdd):
    """Step 1: the calibrated codes, the locked point, the gain and vtune's load; printed, and returned."""
    tank = Tank(vdd)
    try:
        cal = bench_calibration(tank)
        if cal.fail_amp or cal.fail_band:
            raise SimulationFailed(f"the calibration on the oscillator bench failed (fail_amp {cal.fail_amp}, "
                                   f"fail_band {cal.fail_band})")
        band, fing = cal.band, cal.finger
        cpu_calibration = cpu_minutes(tank.osc.sim, tank.osc.fsim)
        vlock, kvco, points = locked_point(tank, band, fing)
        runs, taken = tank.osc.runs, tank.osc.store.taken
    finally:
        tank.close()
    cpu_points = cpu_minutes()
    load = vtune_load(vdd, band, fing, vlock)
    c_cmp = comparators_capacitance(vlock)
    print(f"band_code = {band}")
    print(f"finger_code = {fing}")
    print("# calibration on the oscillator bench: " + ", ".join(f"{s} band {b} code {c}" for s, b, c in cal.sequence))
    print("# static points at the calibrated codes: " + ", ".join(f"{v:.3f} V {f / 1e9:.5f} GHz" for v, f in points))
    print(f"osc_runs = {runs}")
    print(f"# oscillator bench runs taken from the store: {taken}")
    print(f"vtune_lock_v = {vlock:.4f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"c_vtune_osc_pf = {load['c3_osc'] * 1e12:.4f}")
    print(f"c_vtune_fast_pf = {load['c3_fast'] * 1e12:.4f}")
    print(f"gate_share = {load['gate_k']:.4f}")
    print(f"gate_tau_ns = {load['gate_tau'] * 1e9:.3f}")
    print(f"c_comparators_pf = {c_cmp * 1e12:.4f}")
    print(f"cpu_calibration_min = {cpu_calibration:.2f}")
    print(f"cpu_locked_point_min = {cpu_points - cpu_calibration:.2f}")
    print(f"cpu_vtune_load_min = {cpu_minutes() - cpu_points:.2f}")
    return {"kvco": kvco, "vlock": vlock, "c_other": load["c3_osc"] - load["cv"] - c_cmp,
            "cv": load["cv"], "cc": load["cc"], "rg": load["rg"]}


def ripple(osc):
    """Steps 2 and 3: the deck in lock with the oscillator's figures osc, and the spur."""
    cpu_start = cpu_minutes()
    kvco, vlock, c_other = osc["kvco"], osc["vlock"], osc["c_other"]
    if not c_other > 0:
        raise SimulationFailed(f"vtune's load less the gate network and the comparators is {c_other:g} F")
    # ---- 2. the deck: the preset, the placements, the release ----
    dl = E_START + LAG
    deck = Deck({"CELLS": instances(), "ICLK": f"{ICLK_LOAD:g}", "TREF": f"{TREF:g}",
                 "COTHER": f"{c_other:.6e}", "CV": f"{osc['cv']:.6e}", "CC": f"{osc['cc']:.6e}",
                 "RG": f"{osc['rg']:.6e}", "KVCO": f"{kvco:.6e}", "VLOCK": f"{vlock:.6f}",
                 "DL": f"{dl * 1e12:.3f}", "VPRE": f"{vlock:.6f}"})
    sim = deck.sim
    # the pump's output and vtune released after the detector's hold, before the first edge
    deck.run(2.5e-9)
    sim("alter vpf dc = 0")
    k, vclk, trials, slope = 0, None, [], GAIN_START
    for n in range(PLACEMENTS):
        # two cycles at each placement, the second read: the pump's charge follows a move within a
        # cycle, and then wanders by several fC over the next few (its bias and dummy nodes recover
        # slowly), so the placement stops near the zero and the closed loop does the rest
        k += 2
        window = (edge_time(k - 1) - 2.5e-9, edge_time(k) - 2.5e-9)
        deck.run(window[1])
        if vclk is None:
            vclk = sim.measure(f"vclk_ avg v(vclk) from={window[0]:.6e} to={window[1]:.6e}")[0]
        refc, div = (deck.edges(node, vclk / 2, window[0], 1)[0] for node in ("refc", "div"))
        q = deck.charge(*window)
        trials.append((div - refc, q))
        print(f"preset_trial: divided clock {(div - refc) * 1e12:.2f} ps late at the detector, the pump's charge "
              f"{q * 1e15:.3f} fC")
        if n == 1:
            (ea, qa), (eb, qb) = sorted(trials)
            slope = (qa - qb) / (eb - ea)
            if not slope > 0:
                raise SimulationFailed(f"the pump's charge rises with the phase error ({slope * 1e6:.1f} uA)")
        if n + 1 < PLACEMENTS:
            # Newton's step, on the nominal gain and then on the slope of the first two placements
            dl += float(np.clip(q / slope, -200e-12, 200e-12))
            sim(f"alter vdl dc = {dl * 1e12:.3f}")
    print(f"pump_gain_lock_ua = {slope * 1e6:.1f}")
    print(f"preset_placed_ps = {trials[-1][0] * 1e12:.2f}")
    print(f"preset_residual_fc = {trials[-1][1] * 1e15:.2f}")
    # C1 released 5 ns after the reference edge, between two pump pulses
    deck.run(edge_time(k) + 5e-9)
    sim("alter vpc dc = 0")
    release = deck.time
    stop = edge_time(k + CLOSED) - 2.5e-9
    deck.run(stop)
    sim("wrdata spur.txt v(vtune) v(th) v(refc) v(div) v(g) v(cpout)")
    deck.sim.close()
    cpu_deck = cpu_minutes() - cpu_start
    t, (vtune, th, refc_v, div_v, g, cpout) = read_columns(sim.folder / "spur.txt", 6)

    # ---- 3. the ripple and the spur over the last WINDOW periods ----
    start = stop - WINDOW * REF_PERIOD
    refc = rising(t, refc_v, vclk / 2)
    div = rising(t, div_v, vclk / 2)
    refc = refc[(refc > release) & (refc < stop)]
    errors = np.array([div[np.argmin(abs(div - r))] - r for r in refc])
    if len(errors) < CLOSED - 1 or not np.all(abs(errors) < 1e-9):
        raise SimulationFailed(f"the loop did not hold lock after the release: errors {np.round(errors * 1e12, 1)} ps")
    read = refc > start
    grid = start + np.arange(WINDOW * POINTS) * REF_PERIOD / POINTS
    v = np.interp(grid, t, vtune)
    drift = np.polyfit(grid - start, v, 1)
    v = v - np.polyval(drift, grid - start)
    phase = np.interp(grid, t, th) * 1e-12
    phase = phase - np.polyval(np.polyfit(grid - start, phase, 1), grid - start)

    def component(x, k, part=slice(None)):
        """Amplitude of x's component at k fref over whole periods of the grid."""
        return 2 * abs(np.mean(x[part] * np.exp(-2j * math.pi * k * grid[part] / REF_PERIOD)))

    amplitude = [component(v, k) for k in range(1, HARMONICS + 1)]
    spurs = [20 * math.log10(abs(kvco) * a / (2 * k * 100e6)) for k, a in enumerate(amplitude, 1)]
    half = WINDOW // 2 * POINTS
    halves = [component(v, 1, slice(None, half)), component(v, 1, slice(half, 2 * half))]
    beta = 2 * math.pi * TARGET_HZ * component(phase, 1)
    print(f"release_ns = {release * 1e9:.2f}")
    print(f"window_ns = {start * 1e9:.2f} {stop * 1e9:.2f}")
    print("phase_errors_ps: " + " ".join(f"{x * 1e12:.1f}" for x in errors))
    print(f"static_offset_ps = {errors[read].mean() * 1e12:.2f}")
    print(f"static_offset_move_ps = {(errors[read][-1] - errors[read][0]) * 1e12:.2f}")
    print(f"vtune_mean_v = {np.mean(np.interp(grid, t, vtune)):.5f}")
    print(f"vtune_drift_mv_us = {drift[0] * 1e-3:.3f}")
    print(f"ripple_pp_mv = {np.ptp(v) * 1e3:.4f}")
    print(f"cpout_ripple_pp_mv = {np.ptp(np.interp(grid, t, cpout)) * 1e3:.4f}")
    for k, (a, s) in enumerate(zip(amplitude, spurs), 1):
        print(f"v{k}00_uv = {a * 1e6:.3f}")
        if k > 1:
            print(f"spur_{k}00_dbc = {s:.2f}")
    print(f"v100_halves_uv = {halves[0] * 1e6:.3f} {halves[1] * 1e6:.3f}")
    print(f"ref_spur_phase_dbc = {20 * math.log10(beta / 2):.2f}")
    print(f"ref_spur_dbc = {spurs[0]:.2f}")
    print(f"cpu_deck_min = {cpu_deck:.2f}")
