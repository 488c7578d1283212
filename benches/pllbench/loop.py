"""The whole loop (benches/loop.sp): codes on transistors, then the whole deck with a reference step;
mode `loop`."""

import resource

import numpy as np

from .oscillator import STEP, Oscillator
from .spice import N_DIV, REF_PERIOD, TARGET_HZ, Ngspice, SimulationFailed, read_columns, rising

SYNC_EDGE = 6          # loop: the reference copies the divided clock up to its 6th rising edge,
SYNC_TRIES = 3         # after at most two corrections of the starting vtune
LOOP_CYCLES = 40       # the run proper: 40 reference cycles from the step


def codes_for_loop(vdd):
    """The codes the logic would pick, on transistors: band search, trim, band check; then the
    vtune at which those codes give 3.2 GHz, from two points either side of 0.9 V."""
    osc = Oscillator(vdd)
    band = osc.band_search()
    fing, fail_amp, no_margin = osc.trim(band)
    band, f_mid = osc.band_check(band, fing)
    f_lo, f_hi = osc.frequency(band, fing, 0.7), osc.frequency(band, fing, 1.1)
    kvco = (f_hi - f_lo) / 0.4
    vt0 = float(np.clip(0.9 + (TARGET_HZ - f_mid) / kvco, 0.4, 1.4))
    osc.sim.close()
    return band, fing, fail_amp, no_margin, vt0, kvco, osc.runs


def loop(vdd):
    band, fing, fail_amp, no_margin, vt0, kvco, runs = codes_for_loop(vdd)
    print(f"band_code = {band}")
    print(f"finger_code = {fing}")
    print(f"fail_amp = {fail_amp}")
    print(f"no_margin = {no_margin}")
    print(f"vtune_osc_bench_v = {vt0:.4f}")
    print(f"kvco_at_start_mhz_v = {kvco / 1e6:.2f}")
    print(f"osc_runs = {runs}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_codes_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    fields = {"VT0": f"{vt0:.5f}", **{f"B{k}": vdd * ((band >> k) & 1) for k in range(4)},
              **{f"F{k}": vdd * ((fing >> k) & 1) for k in range(4)}}
    sim = Ngspice("loop", fields)
    # run 1: the reference copies the divided clock, so the loop sees no error, to the SYNC_EDGE-th
    # divided edge. As the tank starts, its varactors take charge from vtune (a dip that C1 refills
    # through R1 in about 20 ns a time constant), and the whole deck does not
    # run at exactly the oscillator bench's frequency at vt0: each repeat of run 1 moves vt0 by the
    # last divided period's error over the measured gain, until the start is within 200 ppm of
    # 3.2 GHz (at most SYNC_TRIES runs in all).
    vt = vt0
    for attempt in range(SYNC_TRIES):
        sim("destroy all", f"alterparam vt0 = {vt:.5f}", "reset", f"tran {STEP:g} {(SYNC_EDGE + 0.6) * REF_PERIOD:g} 0 {STEP:g}")
        before, sync = sim.measure(f"tbefore when v(xdut.div)=0.7 rise={SYNC_EDGE - 1}", f"tsync when v(xdut.div)=0.7 rise={SYNC_EDGE}")
        error = N_DIV / (sync - before) - TARGET_HZ
        if abs(error) < 2e-4 * TARGET_HZ or attempt == SYNC_TRIES - 1:
            break
        vt = float(np.clip(vt + error / abs(kvco), 0.4, 1.4))
    print(f"vtune_start_v = {vt:.4f}")
    print(f"start_error_ppm = {error / TARGET_HZ * 1e6:.0f}")
    print(f"sync_runs = {attempt + 1}")
    # run 2: the same start; from the next edge on, the reference is late by the step
    step = 0.5e-9
    first = sync + REF_PERIOD + step
    stop = first + (LOOP_CYCLES - 1) * REF_PERIOD + 2e-9
    sim("destroy all", "reset", f"alter vtsw dc = {sync + 3e-9:g}",
        f"alter @vrefp[pulse] = [ 0 {vdd} {first - 50e-12:g} 100p 100p 4.9n 10n ]",
        f"tran {STEP:g} {stop:g} 0 {STEP:g}",
        "wrdata loop.txt v(ref) v(xdut.div) v(xdut.vtune) i(vdd) v(xdut.vosc) v(xdut.vclk)")
    sim.close()
    t, (ref, div, vtune, idd, vosc, vclk) = read_columns(sim.folder / "loop.txt", 6)
    judge_loop(t, ref, div, vtune, idd, vdd, first, stop, step)


def judge_loop(t, ref, div, vtune, idd, vdd, first, stop, step):
    """Lock as the specification defines it on transistors: over the last half of the run (the 40
    cycles from the step) every divided edge within 1 ns of its reference edge, and the divided
    clock's mean frequency within 0.1% of 100 MHz; then the peak phase error and the settling."""
    ref_edges = rising(t, ref, vdd / 2)
    div_edges = rising(t, div, 0.7)
    ref_edges = ref_edges[ref_edges >= first - 1e-9]
    if len(ref_edges) < LOOP_CYCLES // 2:
        raise SimulationFailed(f"only {len(ref_edges)} reference edges after the step")
    # pair each reference edge with the nearest divided edge
    pairs = np.array([div_edges[np.argmin(abs(div_edges - r))] - r for r in ref_edges])
    middle = first + LOOP_CYCLES / 2 * REF_PERIOD - 1e-9
    half = ref_edges >= middle  # the last half of the run
    last = div_edges[div_edges >= middle]
    mean_f = (len(last) - 1) / (last[-1] - last[0]) if len(last) > 2 else 0.0
    locked = int(np.all(abs(pairs[half]) <= 1e-9) and abs(mean_f / 100e6 - 1) <= 1e-3)
    final = pairs[-5:].mean()
    error = pairs - final
    peak = abs(error).max()
    outside = np.nonzero(abs(error) > 0.2 * step)[0]
    settle = (ref_edges[outside[-1] + 1] - first) if len(outside) and outside[-1] + 1 < len(ref_edges) else \
        (0.0 if not len(outside) else float("nan"))
    window = (t >= middle)
    power = -vdd * np.trapezoid(idd[window], t[window]) / (t[window][-1] - t[window][0])
    print(f"locked = {locked}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"div_frequency_mhz = {mean_f / 1e6:.5f}")
    print(f"phase_error_end_ps = {final * 1e12:.1f}")
    print(f"peak_phase_error_ps = {peak * 1e12:.1f}")
    print(f"settling_ns = {settle * 1e9:.1f}")
    print(f"worst_edge_last_half_ps = {abs(pairs[half]).max() * 1e12:.1f}")
    print(f"vtune_end_v = {vtune[-1]:.4f}")


