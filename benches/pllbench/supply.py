"""The supply's tone through the loop to clk_out, for mode `model` (pinclock: specification, section
Definitions, supply jitter): 30 mV pp on vdd at 12 tones from 1 to 50 MHz, log-spaced.

The oscillator's frequency moves with vdd through its regulator (rejection times pushing) and
through the core's own vdd path (the band and finger bits, which the core levels to vosc, and the
regulator's bias); the loop's error transfer 1/(1 + G) shapes it. The edges between the tank and the detector move with their rails
and reach clk_out through the tracking transfer G/(1 + G); those between the tank and clk_out
reach it directly. Every path is added per tone with its phase.

What runs (model/decks/):
- model_supply.sp, the two-block bench: ldo_osc and the drawn core on its coil at the calibrated
  codes, vtune from the loop filter, every vdd-fed pin on the rippled vdd. A run without the tone
  and runs with the tone at 50 and 17.2 MHz; each tone's time error of the tank's edges and vosc's
  ripple, against the run without it, fitted with a sine at the tone.
- the same deck on an ideal vosc: a run without a step, one with vosc stepped, one with vdd
  stepped; the frequency's step responses, fitted with up to two time constants, give the
  pushing K_vosc(f) and the core's own vdd path K_vdd(f) at every tone.
- model_supply_ac.sp: both regulators' rejection at every tone, by AC at the operating point,
  ldo_osc loaded as the two-block runs measured the core.
- model_supply_path.sp and model_supply_pump.sp: each clock-path stage's delay against its rail,
  and the detector, shifters and pump's charge in a cycle against theirs, from static runs.
The oscillator's line at every tone is the rejection times the pushing plus the core's vdd path;
the two-block tones check it.
"""

import math
import re
import sys

import numpy as np

from .model import DECKS, ICLK_LOAD, cpu_minutes, pump_instances
from .spice import REF_PERIOD, ROOT, TARGET_HZ, Ngspice, SimulationFailed, read_columns, rising

sys.path.insert(0, str(ROOT))
from budget.loop import LoopGain  # noqa: E402  (the project's budget package)

TONES = tuple(1e6 * 50 ** (k / 11) for k in range(12))
RIPPLE_PP = 0.030
CHECK = (11, 8)                         # the two-block runs' tones, 50 and 17.2 MHz (indices in TONES)
STEP = 6.25e-12                         # 50 steps a cycle at 3.2 GHz, the same in every run compared
TONE_START = 10e-9                      # the tone's first cycle starts here, the oscillator running
FIT_FROM = 20e-9                        # the fits skip the tone's first 10 ns
FIT_LENGTH = 40e-9                      # and run 40 ns or a cycle of the tone, the longer
PUSH_STEP_AT = 25e-9
VOSC_STEP = 0.01
VDD_STEP = 0.03
PUSH_END = 70e-9                        # 45 ns after the steps: the band switches' junctions behind
                                        # 46 kohm and the filter's R1 behind vtune
DELTA_VCLK = 0.01
DELTA_VDD = 0.03
PATH_END = 46e-9                        # the dividers' fifth divided edge, the pin's fifth rising edge: the
                                        # output path's duty corrector (cml2cmos) settles within it
PUMP_STEP = 5e-12                       # as the model's pump runs (benches/pllbench/model.py)
CELLS_PATH = ("xtb", "xdcml", "xc2c_div", "xt1", "xt2", "xt3", "xt4", "cw_d8", "cw_div", "xc2c_out", "xdrv",
              "xrx", "xpfd", "xls_d8")


def deck(name, fields, run_name=None):
    return Ngspice(name, fields, run_name or name, source=DECKS / f"{name}.sp")


def instances(names):
    """Instance and capacitor lines of blocks/pinclock_analog.spice, by name (continuations kept)."""
    text = (ROOT / "blocks" / "pinclock_analog.spice").read_text()
    lines = {line.split()[0]: line for line in re.findall(r"(?m)^([xc]\S+ .*(?:\n\+.*)*)", text)}
    if missing := [name for name in names if name not in lines]:
        raise SimulationFailed(f"blocks/pinclock_analog.spice has no instance {missing}")
    return "\n".join(lines[name] for name in names)


def code_fields(band, fing):
    bits = {f"B{k}": (band >> k) & 1 for k in range(4)}
    bits.update({f"F{k}": (fing >> k) & 1 for k in range(4)})
    return bits


# ---- fits ----

def tone_phasor(t, y, tone, start):
    """y(t) fitted on t >= FIT_FROM with a cos + b sin of the tone's phase w (t - start) and a slow
    quadratic; the complex ratio to a sine of unit amplitude that starts at `start` (1: y follows it)."""
    keep = t >= FIT_FROM
    t, y = t[keep], y[keep]
    if len(t) < 20:
        raise SimulationFailed(f"the tone at {tone / 1e6:.1f} MHz: {len(t)} points to fit")
    theta = 2 * math.pi * tone * (t - start)
    mid = (t - t.mean()) / (t[-1] - t[0])
    basis = np.vstack([np.cos(theta), np.sin(theta), np.ones_like(t), mid, mid ** 2]).T
    (a, b, *_), *_ = np.linalg.lstsq(basis, y, rcond=None)
    return complex(b, a)


def time_error(base, other):
    """The time error of the tank's rising crossings in `other` against `base` (the same deck, the
    same start): (crossing times of base, their shift), matched crossing by crossing."""
    n = min(len(base), len(other))
    shift = other[:n] - base[:n]
    # the runs are equal up to the step or the tone, so their crossings pair by count; a lost or an
    # extra crossing would jump the shift by a period
    if np.any(abs(np.diff(shift)) > 0.25 / TARGET_HZ):
        raise SimulationFailed("the tank's crossings of two runs jump apart by more than a quarter period")
    return base[:n], shift


def step_fit(u, x, delta):
    """A step of delta (V) at u = 0 and the time error x(u) it leaves: the frequency's step response
    k(u) = k_end - sum b_i exp(-u/tau_i) (Hz/V), from x(u) = -(delta/f0) integral of k, with one or two
    time constants searched on a log grid up to u's span. Returns (k_end, [(b_i, tau_i)], rms residual / rms x)."""
    scale = -delta / TARGET_HZ
    best = None
    # time constants up to the span after the step: a slower one is not measured, and two of them can
    # cancel within the span and extrapolate to any static value
    grid = np.geomspace(0.3e-9, float(u[-1]), 40)
    pairs = [(a,) for a in grid] + [(a, b) for i, a in enumerate(grid) for b in grid[i + 4:]]
    for taus in pairs:
        basis = np.vstack([u] + [-tau * (1 - np.exp(-u / tau)) for tau in taus]).T * scale
        coef, *_ = np.linalg.lstsq(basis, x, rcond=None)
        residual = float(np.sqrt(np.mean((basis @ coef - x) ** 2)))
        # two time constants only where they fit better than one by a tenth
        if best is None or residual < best[0] * (0.9 if len(taus) > len(best[1]) else 1.0):
            best = (residual, taus, coef)
    residual, taus, coef = best
    return float(coef[0]), [(float(b), tau) for b, tau in zip(coef[1:], taus)], residual / float(np.sqrt(np.mean(x ** 2)))


def response(fit, f):
    """The fitted step response's transfer at f: k_end - sum b_i j w tau_i / (1 + j w tau_i)."""
    k_end, parts, _ = fit
    w = 2j * math.pi * f
    return k_end - sum(b * w * tau / (1 + w * tau) for b, tau in parts)


# ---- the two-block bench and the pushing runs ----

def two_block(vdd, band, fing, vt):
    """The regulator and the oscillator on the rippled vdd: the run without the tone gives vosc, the
    core's current and the tank's swing; each check tone gives vosc/vdd and the frequency's Hz/V."""
    supply = "xldo_osc vdd 0 vreg vbn_osc en pgood_osc ldo\nVsense vreg vosc 0"
    sim = deck("model_supply", {"SUPPLY": supply, "VT": f"{vt:.5f}", **code_fields(band, fing)}, "supply_two")
    tones = [TONES[k] for k in CHECK]
    stops = {tone: FIT_FROM + max(FIT_LENGTH, 1 / tone) for tone in tones}
    end = max(stops.values())
    runs = {}
    for tone in (None, *tones):
        amp = RIPPLE_PP / 2 if tone else 0.0
        stop = stops.get(tone, end)
        name = "two_base" if tone is None else f"two_{tone / 1e6:.1f}"
        sim("destroy all", f"alter @vtone[sin] = [ 0 {amp:g} {tone or 1e6:.6g} {TONE_START:g} ]",
            f"tran {STEP:g} {stop:.6e} 0 {STEP:g}", f"wrdata {name}.txt v(tp) v(tn) v(vosc) i(vsense)")
        t, (tp, tn, vosc, isense) = read_columns(sim.folder / f"{name}.txt", 4)
        runs[tone] = (t, rising(t, tp - tn, 0.0), vosc, tp, tn, isense)
    sim.close()
    t, edges, vosc, tp, tn, isense = runs[None]
    late = t > end - 10e-9
    out = {"vosc": float(vosc[late].mean()), "i_core": float(isense[late].mean()),
           "tank_amp": float((tp - tn)[late].max() - (tp - tn)[late].min()) / 4,
           "tank_cm": float(((tp + tn) / 2)[late].mean())}
    if not 0.1 < out["tank_amp"] < 2:
        raise SimulationFailed(f"model_supply: the tank swings {out['tank_amp']:.3f} V a side in the run without the tone")
    checks = {}
    for tone in tones:
        tt, e, v, *_ = runs[tone]
        at, shift = time_error(edges, e)
        x = tone_phasor(at, shift, tone, TONE_START) / (RIPPLE_PP / 2)
        h = tone_phasor(tt, v - np.interp(tt, t, vosc), tone, TONE_START) / (RIPPLE_PP / 2)
        checks[tone] = {"x": x, "f": -2j * math.pi * tone * TARGET_HZ * x, "h_osc": h}
    out["checks"] = checks
    return out


def pushing(vdd, band, fing, vt, vosc0):
    """The oscillator on an ideal vosc at the two-block level: its frequency's step response to
    vosc and to vdd (every vdd-fed pin), and the core's current against vosc."""
    supply = ("xldo_osc vdd 0 vreg vbn_osc en pgood_osc ldo\nVsense vset vosc 0\n"
              f"Vosc vset 0 pwl(0 {vosc0:.6f} {{tstep}} {vosc0:.6f} {{tstep + 50p}} {{{vosc0:.6f} + ostep}})")
    sim = deck("model_supply", {"SUPPLY": supply, "VT": f"{vt:.5f}", **code_fields(band, fing)}, "supply_push")
    runs = {}
    for name, ostep, dstep in (("push_base", 0, 0), ("push_vosc", VOSC_STEP, 0), ("push_vdd", 0, VDD_STEP)):
        sim("destroy all", f"alterparam ostep = {ostep}", f"alterparam dstep = {dstep}",
            f"alterparam tstep = {PUSH_STEP_AT:g}", "reset", f"tran {STEP:g} {PUSH_END:.6e} 0 {STEP:g}",
            f"wrdata {name}.txt v(tp) v(tn) i(vsense)")
        t, (tp, tn, isense) = read_columns(sim.folder / f"{name}.txt", 3)
        runs[name] = (t, rising(t, tp - tn, 0.0), isense)
    sim.close()
    t0, base, i0 = runs["push_base"]
    fits = {}
    for name, delta in (("push_vosc", VOSC_STEP), ("push_vdd", VDD_STEP)):
        t, edges, isense = runs[name]
        at, shift = time_error(base, edges)
        after = at > PUSH_STEP_AT + 0.1e-9
        fits[name] = step_fit(at[after] - PUSH_STEP_AT, shift[after], delta)
        if fits[name][2] > 0.05:
            raise SimulationFailed(f"model_supply: the {name} step response fits within {fits[name][2] * 100:.1f}% only")
    t, _, isense = runs["push_vosc"]
    late = t > PUSH_END - 10e-9
    g_core = float(isense[late].mean() - np.interp(t[late], t0, i0).mean()) / VOSC_STEP
    return {"k_vosc": fits["push_vosc"], "k_vdd": fits["push_vdd"], "g_core": g_core}


def rejection(vdd, vosc0, i_core, g_core):
    """vosc/vdd and vclk/vdd at every tone, at the corner's vdd and at the tone's trough."""
    sim = deck("model_supply_ac", {"I0": f"{i_core:.6e}", "G0": f"{g_core:.6e}", "V0": f"{vosc0:.6f}",
                                   "RCLK": f"{1.40 / ICLK_LOAD:.2f}"})
    out = {}
    for level in (vdd, vdd - RIPPLE_PP / 2):
        sim("destroy all", f"alterparam vd = {level:.4f}", "reset", "op")
        rows = []
        for tone in TONES:
            sim(f"ac lin 1 {tone:.6e} {tone:.6e}")
            parts = []
            for node in ("vosc", "vclk"):
                text = sim(f"print real(v({node})) imag(v({node}))")
                found = re.findall(r"(?m)^(?:real|imag)\S*\s*=\s*([-+0-9.eE]+)", text)
                if len(found) != 2:
                    raise SimulationFailed(f"model_supply_ac: no value for v({node}) at {tone:g} Hz")
                parts.append(complex(float(found[0]), float(found[1])))
            rows.append(parts)
            sim("destroy all")
        out[level] = rows
    sim.close()
    # at each tone the level whose rejection is the worse
    h_osc, h_clk = [], []
    for k in range(len(TONES)):
        a, b = out[vdd][k], out[vdd - RIPPLE_PP / 2][k]
        h_osc.append(a[0] if abs(a[0]) >= abs(b[0]) else b[0])
        h_clk.append(a[1] if abs(a[1]) >= abs(b[1]) else b[1])
    return {"h_osc": h_osc, "h_clk": h_clk, "h_osc_mean": [r[0] for r in out[vdd]]}


# ---- the clock path's stages against their rails ----

def pin(vdd, end):
    """The reference pin (the corner's level, an outside oscillator): at its mean until 2 ns, so that
    the receivers' coupling starts settled, then low, rising at 4.9 ns and every 10 ns (100 ps edges)."""
    points = [(0.0, vdd / 2), (2e-9, vdd / 2), (2.1e-9, 0.0)]
    t = 4.9e-9
    while t < end:
        points += [(t, 0.0), (t + 0.1e-9, vdd), (t + 5e-9, vdd), (t + 5.1e-9, 0.0)]
        t += REF_PERIOD
    return " ".join(f"{a:.5e} {b:.5f}" for a, b in points)


def crossings(t, v, level, rise=True):
    w = v if rise else -v
    return rising(t, w, level if rise else -level)


def either(t, v, level):
    return np.sort(np.concatenate([crossings(t, v, level, True), crossings(t, v, level, False)]))


def before(times, moment, least=0.0):
    """The latest of times at least `least` before moment."""
    earlier = times[times < moment - least]
    if not len(earlier):
        raise SimulationFailed(f"model_supply_path: no edge before {moment * 1e9:.3f} ns")
    return float(earlier[-1])


def path_run(sim, vclk, name, pin_level):
    sim("destroy all", f"alterparam vc = {vclk:.5f}", "reset", f"tran {STEP:g} {PATH_END:g} 0 {STEP:g}")
    nodes = ("bp", "bn", "dcp", "dcn", "d2", "d4", "d8", "d16", "div", "cko", "clk_out", "ref", "refc")
    sim(f"wrdata {name}.txt " + " ".join(f"v({n})" for n in nodes))
    t, cols = read_columns(sim.folder / f"{name}.txt", len(nodes))
    v = dict(zip(nodes, cols))
    half = vclk / 2
    tank = np.arange(1, int(PATH_END * 2 * TARGET_HZ) + 1) / (2 * TARGET_HZ)    # the ideal tank's crossings
    edges = {}
    # divided clock: div, d16, d8, d4, d2 rising at vclk/2, then div_cml2 and tank_buf
    edges["div"] = crossings(t, v["div"], half)[-1]
    for node, later in (("d16", "div"), ("d8", "d16"), ("d4", "d8"), ("d2", "d4")):
        edges[node] = before(crossings(t, v[node], half), edges[later], 50e-12)
    edges["dcp"] = before(crossings(t, v["dcp"] - v["dcn"], 0.0), edges["d2"], 50e-12)
    edges["bp_div"] = before(either(t, v["bp"] - v["bn"], 0.0), edges["dcp"])
    edges["tank_div"] = before(tank, edges["bp_div"])
    # output path: clk_out rising and falling, each to cko and the tank, where clk_out swings
    late = t > PATH_END - 2e-9
    swing = float(v["clk_out"][late].max() - v["clk_out"][late].min())
    senses = (("rise", True), ("fall", False)) if swing > 0.8 * vclk else ()
    duty = float("nan")
    out_edges = {}
    if senses:
        out_edges = {rise: crossings(t, v["clk_out"], half, rise) for _, rise in senses}
        # clk_out's duty over its last two periods: high time over period at vclk/2
        ups, downs = out_edges[True], out_edges[False]
        period = (ups[-1] - ups[-3]) / 2
        duty = float(np.mean([downs[downs > r][0] - r for r in ups[-3:-1]])) / period * 100
    for sense, rise in senses:
        edges[f"out_{sense}"] = out_edges[rise][-1]
        # clk_driver's six stages take about a tank period, cml2cmos about half of one
        edges[f"cko_{sense}"] = before(crossings(t, v["cko"], half, rise), edges[f"out_{sense}"], 100e-12)
        edges[f"bp_{sense}"] = before(crossings(t, v["bp"] - v["bn"], 0.0, rise), edges[f"cko_{sense}"], 50e-12)
        edges[f"tank_{sense}"] = before(tank, edges[f"bp_{sense}"])
    # the detector's receiver from the pin's rising edge at its middle
    edges["refc"] = crossings(t, v["refc"], half)[-1]
    edges["pin_refc"] = before(crossings(t, v["ref"], pin_level / 2), edges["refc"])
    out = {"tank_buf": edges["bp_div"] - edges["tank_div"], "div_cml2": edges["dcp"] - edges["bp_div"],
           "cml2cmos_div": edges["d2"] - edges["dcp"], "div_tspc2": edges["div"] - edges["d2"],
           "feedback": edges["div"] - edges["tank_div"], "ref_rx": edges["refc"] - edges["pin_refc"]}
    for sense, _ in senses:
        out.update({f"out_{sense}": edges[f"out_{sense}"] - edges[f"tank_{sense}"],
                    f"cml2cmos_out_{sense}": edges[f"cko_{sense}"] - edges[f"bp_{sense}"],
                    f"clk_driver_{sense}": edges[f"out_{sense}"] - edges[f"cko_{sense}"]})
    return out, swing, duty


def path_delays(vdd, vclk, tank_amp, tank_cm):
    """Each stage's delay on the tank's and the pin's edges (s), and its change with vclk (s/V); the
    output path's only where clk_out swings (more than 0.8 vclk over the run's last 2 ns), whose swing
    and duty (%) come back too."""
    sim = deck("model_supply_path", {"RCLK": f"{1.40 / ICLK_LOAD:.2f}", "VCM": f"{tank_cm:.5f}", "VA": f"{tank_amp:.5f}",
                                     "PIN": pin(vdd, PATH_END), "CELLS": instances(CELLS_PATH),
                                     "SAVE": "v(bp) v(bn) v(dcp) v(dcn) v(d2) v(d4) v(d8) v(d16) v(div) v(cko) "
                                             "v(clk_out) v(ref) v(refc)"})
    base, swing, duty = path_run(sim, vclk, "path_base", vdd)
    on_vclk, _, _ = path_run(sim, vclk + DELTA_VCLK, "path_vclk", vdd)
    sim.close()
    return {key: (base[key], (on_vclk[key] - base[key]) / DELTA_VCLK) for key in base if key in on_vclk}, swing, duty


def pump_side(vdd, vclk, vt, e_lock, icp_lock):
    """The detector, its shifters and the pump at the locked error: the charge in a cycle and its change
    with vclk and vdd, as the divided clock's equivalent lateness (s/V), and their edges; the receiver on
    vdd (ref_dig) from the pin."""
    end, cycle = 61.5e-9, 51.5e-9       # the sixth cycle (the deck's header)
    sim = deck("model_supply_pump", {"RCLK": f"{1.40 / ICLK_LOAD:.2f}", "VT": f"{vt:.5f}", "ELOCK": f"{e_lock:.4e}",
                                     "PIN": pin(vdd, end), "CELLS": pump_instances() + "\n" + instances(["xrx_dig"])})
    out = {}
    edge = cycle + 1.5e-9                  # the reference's edge in that cycle
    for name, vc, vd in (("base", vclk, vdd), ("vclk", vclk + DELTA_VCLK, vdd), ("vdd", vclk, vdd + DELTA_VDD)):
        sim("destroy all", f"alterparam vc = {vc:.5f}", f"alterparam vd = {vd:.5f}", "reset",
            f"tran {PUMP_STEP:g} {end:g} 0 {PUMP_STEP:g}")
        q, ur, dr, cdr, cur, rd, pr = sim.measure(
            f"q_ integ i(vout) from={cycle:g} to={end:g}", f"ur when v(up)={vc / 2:g} rise=1 from={cycle:g}",
            f"dr when v(dn)={vc / 2:g} rise=1 from={cycle:g}", f"cdr when v(cp_dn)={vd / 2:g} cross=1 from={cycle:g}",
            f"cur when v(cp_up)={vd / 2:g} cross=1 from={cycle:g}",
            f"rd when v(ref_dig)={vd / 2:g} rise=1 from={cycle + 3.4e-9:g}", f"pr when v(ref)={vdd / 2:g} rise=1 from={cycle + 3.4e-9:g}")
        out[name] = {"q": q, "pfd_ref": ur - edge, "pfd_div": dr - edge - e_lock, "shift_up": cdr - ur,
                     "shift_dn": cur - dr, "ref_dig": rd - pr}
    sim.close()
    # at the locked error the cycle's charge is about zero; more than 20 fC (16 ps of error at 1.2 mA)
    # is a run that has not settled or a detector out of step, whose differences mean nothing
    if abs(out["base"]["q"]) > 20e-15:
        raise SimulationFailed(f"model_supply_pump: {out['base']['q'] * 1e15:.1f} fC in the measured cycle at the "
                               "locked error, not about 0")
    late = {key: -(out[key]["q"] - out["base"]["q"]) / icp_lock for key in ("vclk", "vdd")}
    edges = {key: (out["base"][key], (out["vclk"][key] - out["base"][key]) / DELTA_VCLK,
                   (out["vdd"][key] - out["base"][key]) / DELTA_VDD)
             for key in ("pfd_ref", "pfd_div", "shift_up", "shift_dn", "ref_dig")}
    return {"late_vclk": late["vclk"] / DELTA_VCLK, "late_vdd": late["vdd"] / DELTA_VDD, "q_base": out["base"]["q"],
            "edges": edges}


# ---- the figure ----

def supply_jitter(vdd, band, fing, vt, vclk, e_lock, icp_lock, cold_text):
    """The supply jitter at clk_out (ps pp for 30 mV pp on vdd) at every tone, every path with its
    phase, from the runs above and the loop's transfers (budget/loop.py, from the open-loop gain that
    the model's cold start printed in cold_text); prints it."""
    start = cpu_minutes()
    loop = LoopGain.read(cold_text)
    two = two_block(vdd, band, fing, vt)
    cpu = {"two_block": cpu_minutes()}
    push = pushing(vdd, band, fing, vt, two["vosc"])
    cpu["pushing"] = cpu_minutes()
    reg = rejection(vdd, two["vosc"], two["i_core"], push["g_core"])
    cpu["rejection"] = cpu_minutes()
    path, out_swing, out_duty = path_delays(vdd, vclk, two["tank_amp"], two["tank_cm"])
    cpu["path"] = cpu_minutes()
    pump = pump_side(vdd, vclk, vt, e_lock, icp_lock)
    cpu["pump"] = cpu_minutes()
    f = np.array(TONES)
    err, track = loop.error(f), loop.tracking(f)
    jw = 2j * math.pi * f
    h_osc, h_clk = np.array(reg["h_osc"]), np.array(reg["h_clk"])
    k_vosc = np.array([response(push["k_vosc"], x) for x in f])
    k_vdd = np.array([response(push["k_vdd"], x) for x in f])
    # time error at clk_out per volt of vdd at the tone (s/V), each path
    paths = {
        "oscillator_regulator": -h_osc * k_vosc / (jw * TARGET_HZ) * err,
        "oscillator_core_vdd": -k_vdd / (jw * TARGET_HZ) * err,
        "divider_vclk": -path["feedback"][1] * h_clk * track,
        "ref_rx_vclk": path["ref_rx"][1] * h_clk * track,
        "detector_vclk": -pump["late_vclk"] * h_clk * track,
        "shifters_pump_vdd": -pump["late_vdd"] * track,
    }
    # the tank's edges (every path but the output path's), then clk_out's edges where it swings
    totals = {"tank": (sum(paths.values()), paths)}
    for sense in ("rise", "fall"):
        if f"out_{sense}" in path:
            paths_here = dict(paths, output_vclk=path[f"out_{sense}"][1] * h_clk)
            totals[sense] = (sum(paths_here.values()), paths_here)
    # the two-block check tones against the decomposition
    for k in CHECK:
        tone, check = TONES[k], two["checks"][TONES[k]]
        predicted = reg["h_osc_mean"][k]
        line = predicted * k_vosc[k] + k_vdd[k]
        name = f"{tone / 1e6:.1f}".replace(".", "p")
        print(f"check_{name}mhz_vosc_db = {20 * math.log10(abs(check['h_osc'])):.2f}")
        print(f"check_{name}mhz_vosc_ac_db = {20 * math.log10(abs(predicted)):.2f}")
        print(f"check_{name}mhz_fm_khz_v = {abs(check['f']) / 1e3:.1f}")
        print(f"check_{name}mhz_fm_parts_khz_v = {abs(line) / 1e3:.1f}")
        print(f"check_{name}mhz_fm_phase_apart_deg = {math.degrees(np.angle(check['f'] / line)):.1f}")
    # the block figures
    k_end, parts, res = push["k_vosc"]
    print(f"supply_vosc_v = {two['vosc']:.4f}")
    print(f"supply_core_ma = {two['i_core'] * 1e3:.3f}")
    print(f"supply_core_ms = {push['g_core'] * 1e3:.3f}")
    print(f"pushing_static_mhz_v = {k_end / 1e6:.1f}")
    print(f"pushing_fast_mhz_v = {(k_end - sum(b for b, _ in parts)) / 1e6:.1f}")
    print("# pushing step response: " + ", ".join(f"{b / 1e6:.1f} MHz/V with {tau * 1e9:.2f} ns" for b, tau in parts)
          + f"; fit residual {res * 100:.2f}%")
    k_end, parts, res = push["k_vdd"]
    print(f"core_vdd_static_mhz_v = {k_end / 1e6:.2f}")
    print(f"core_vdd_fast_mhz_v = {(k_end - sum(b for b, _ in parts)) / 1e6:.2f}")
    print("# core's vdd path step response: " + ", ".join(f"{b / 1e6:.2f} MHz/V with {tau * 1e9:.2f} ns" for b, tau in parts)
          + f"; fit residual {res * 100:.2f}%")
    print(f"ldo_osc_psrr_worst_db = {20 * math.log10(max(abs(h_osc))):.2f}")
    print(f"ldo_osc_psrr_1_5mhz_worst_db = {20 * math.log10(max(abs(h_osc[f <= 5.01e6]))):.2f}")
    print(f"ldo_clk_psrr_worst_db = {20 * math.log10(max(abs(h_clk))):.2f}")
    print(f"pushing_x_psrr_1_5mhz_mhz_v = {max(abs(h_osc * k_vosc)[f <= 5.01e6]) / 1e6:.3f}")
    for key, (delay, s_clk) in path.items():
        print(f"delay_{key}_ps = {delay * 1e12:.2f}")
        print(f"delay_{key}_vclk_ps_v = {s_clk * 1e12:.1f}")
    for key, (delay, s_clk, s_dd) in pump["edges"].items():
        print(f"delay_{key}_ps = {delay * 1e12:.2f}")
        if key.startswith("shift") or key == "ref_dig":
            print(f"delay_{key}_vdd_ps_v = {s_dd * 1e12:.1f}")
        else:
            print(f"delay_{key}_vclk_ps_v = {s_clk * 1e12:.1f}")
    print(f"pump_charge_fc = {pump['q_base'] * 1e15:.2f}")
    print(f"pump_late_vclk_ps_v = {pump['late_vclk'] * 1e12:.1f}")
    print(f"pump_late_vdd_ps_v = {pump['late_vdd'] * 1e12:.1f}")
    # per tone, and the figure: the worst of clk_out's two edges over the tones
    print(f"clk_out_swing_v = {out_swing:.3f}")
    print(f"clk_out_swing_frac = {out_swing / vclk:.3f}")
    if not math.isnan(out_duty):
        print(f"clk_out_duty_pct = {out_duty:.2f}")
    worst = {}
    for k, tone in enumerate(f):
        name = f"{tone / 1e6:.2f}".replace(".", "p")
        for sense, (total, _) in totals.items():
            pp = abs(total[k]) * RIPPLE_PP * 1e12
            print(f"supply_jitter_{sense}_{name}mhz_ps = {pp:.3f}")
            group = "tank" if sense == "tank" else "out"
            if group not in worst or pp > worst[group][0]:
                worst[group] = (pp, k, sense)
        print(f"ldo_osc_psrr_{name}mhz_db = {20 * math.log10(abs(h_osc[k])):.2f}")
    pp, k, sense = worst.get("out", worst["tank"])
    total, parts = totals[sense][0][k], totals[sense][1]
    edge = {"rise": "clk_out's rising edge", "fall": "clk_out's falling edge", "tank": "the tank's edges"}[sense]
    print(f"# worst tone {f[k] / 1e6:.2f} MHz, {edge}; error transfer |1/(1+G)| {abs(err[k]):.3f}, "
          f"tracking |G/(1+G)| {abs(track[k]):.3f}")
    for key, value in parts.items():
        print(f"supply_path_{key}_ps = {abs(value[k]) * RIPPLE_PP * 1e12:.3f}")
        print(f"supply_path_{key}_phase_deg = {math.degrees(np.angle(value[k] / total)):.1f}")
    print(f"supply_jitter_worst_tone_mhz = {f[k] / 1e6:.2f}")
    print(f"supply_jitter_tank_ps = {worst['tank'][0]:.3f}")
    if "out" in worst:
        print(f"supply_jitter_ps = {pp:.3f}")
    else:
        # no clk_out edge to time: the row's figure is not printed, so signoff finds it missing
        print(f"# clk_out does not swing on the tank's edges (clk_out_swing_v): supply_jitter_ps is not measured")
    last = start
    for part, at in cpu.items():
        print(f"cpu_supply_{part}_min = {at - last:.2f}")
        last = at
    print(f"cpu_supply_min = {cpu_minutes() - start:.2f}")
