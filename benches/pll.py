#!/usr/bin/env python3
"""pinclock's command benches (pinclock: architecture, section Benches).

    python3 benches/pll.py tuning   the oscillator on its regulator: trimmed code, every band swept
    python3 benches/pll.py loop     codes on transistors, then the whole deck with a reference step

Each mode includes $SIGNOFF_HEADER (models, temperature, vdd, the corner's params) and
$SIGNOFF_NETLIST (the cells) in its decks, works in $SIGNOFF_DIR, prints `name = number` lines and
its own CPU time, and exits non-zero when a simulation fails. The decks hold the circuits; this
script drives ngspice through them (one process a deck, the runs inside it changed by `alter`),
follows the logic's searches (pinclock: architecture, section Logic) and reads the numbers.
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 3.2e9      # 100 MHz times N = 32
REF_PERIOD = 10e-9
STEP = 6e-12           # the largest time step: 52 a cycle at 3.2 GHz (50 asked)
TRIM_STEP = 10e-12     # amplitude runs: 31 a cycle, enough for an envelope
KICK_FROM = 18e-9      # frequency runs: settled from rest by 18 ns, counted to 30 ns
FREQ_LENGTH = 30e-9
TRIM_SETTLE = 200e-9   # gain trim: each candidate settles 200 ns, then amp_ok 8 of 8 samples
SWEEP_SETTLE = 12e-9   # band sweep: from rest at vtune 0.4 V, settled by 12 ns (peak_det settles in 16 ns
SWEEP_RAMP = 25e-9     # from rest at its trimmed code, the amplitude before it), then 0.4 to 1.4 V in 25 ns
SYNC_EDGE = 6          # loop: the reference copies the divided clock up to its 6th rising edge,
SYNC_TRIES = 3         # after at most two corrections of the starting vtune
N_DIV = 32
LOOP_CYCLES = 40       # the run proper: 40 reference cycles from the step


class SimulationFailed(Exception):
    pass


def environment():
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationFailed(f"{missing} is not set: run this through signoff (signoff sim signoff/pinclock.toml BENCH)") from None


ERRORS = re.compile(r"^\s*(Error|ERROR|error:)|simulation\(s\) aborted|Timestep too small|iteration limit reached|"
                    r"could not find a valid modelname|^Undefined parameter|Unable to open|no such vector|failed!$|"
                    r"^Too (few|many) parameters|interrupted due to error|no circuit loaded|"
                    # a run whose operating point did not converge starts from ngspice's transient
                    # fallback, which ignores .ic: not the start the bench asked for
                    r"Transient op started")


class Ngspice:
    """One ngspice process in pipe mode on one deck: commands in, what they printed out."""

    DONE = "@@done@@"

    def __init__(self, name, fields):
        header, netlist, self.folder = environment()
        text = (ROOT / "benches" / f"{name}.sp").read_text()
        for key, value in {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, **fields}.items():
            text = text.replace(f"@{key}@", str(value))
        if left := sorted(set(re.findall(r"@[A-Z0-9_]+@", text))):
            raise SimulationFailed(f"benches/{name}.sp has fields nobody filled: {left}")
        self.name, deck = name, self.folder / f"{name}.sp"
        deck.write_text(text)
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self("set num_threads=1")

    def __call__(self, *commands):
        printed = []
        for command in commands:
            self.process.stdin.write(f"{command}\necho {self.DONE}\n")
            self.process.stdin.flush()
            while (line := self.process.stdout.readline()) and line.strip() != self.DONE:
                self.log.write(line)
                printed.append(line)
            if not line:
                raise SimulationFailed(f"{self.name}: ngspice stopped at '{command}'; see {self.log.name}")
        self.log.flush()
        if bad := [line.strip() for line in printed if ERRORS.search(line.strip())]:
            raise SimulationFailed(f"{self.name}: {bad[:3]}; see {self.log.name}")
        return "".join(printed)

    def measure(self, *lines):
        """Run `meas` lines; return their values in order."""
        text = self(*(f"meas tran {line}" for line in lines))
        found = dict(re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)", text))
        names = [line.split()[0] for line in lines]
        if missing := [name for name in names if name not in found]:
            raise SimulationFailed(f"{self.name}: no value for {missing}; see {self.log.name}")
        return [float(found[name]) for name in names]

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.process.wait()
        self.log.close()


def rising(t, v, level):
    """Times at which v rises through level, linearly interpolated."""
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


def read_columns(path, count):
    """wrdata's text: each vector as a (scale, value) pair of columns; returns the scale and the values."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise SimulationFailed(f"{path} has {data.shape[1]} columns, not {2 * count}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


# ---------------------------------------------------------------------------------------------
# the oscillator bench (benches/osc.sp)

class Oscillator:
    """The oscillator on its regulator, with its peak detector, comparator and tank load."""

    def __init__(self, vdd):
        self.vdd, self.sim, self.runs = vdd, Ngspice("osc", {}), 0

    def start(self, band, fing, vtune, length, step, vdd=None):
        """A run from rest: reset (XSPICE stand-ins keep their state across runs otherwise), the
        sources set, then the transient. vtune is a list of (time, volts) points."""
        self.sim("destroy all", "reset", f"alter vdd dc = {vdd or self.vdd}",
                 *(f"alter vb{k} dc = {self.vdd * ((band >> k) & 1)}" for k in range(4)),
                 *(f"alter vf{k} dc = {self.vdd * ((fing >> k) & 1)}" for k in range(4)),
                 f"alter @vtune[pwl] = [ {' '.join(f'{t:g} {v:g}' for t, v in vtune)} ]",
                 f"tran {step:g} {length:g} 0 {step:g}")
        self.runs += 1

    def frequency(self, band, fing, vtune):
        """From rest, at fixed vtune: the mean frequency over 18-30 ns."""
        self.start(band, fing, [(0, vtune), (1, vtune)], FREQ_LENGTH, STEP)
        ta, tb = self.sim.measure(f"ta when v(vd)=0 rise=1 from={KICK_FROM:g}", f"tb when v(vd)=0 rise=26 from={KICK_FROM:g}")
        return 25 / (tb - ta)

    def clears(self, band, fing):
        """From rest at this finger code: amp_ok high in 8 of 8 reference samples after 200 ns."""
        samples = [TRIM_SETTLE + 8e-9 + k * REF_PERIOD for k in range(8)]  # 3 ns after each clock edge
        self.start(band, fing, [(0, 0.9), (1, 0.9)], samples[-1] + 1e-9, TRIM_STEP)
        values = self.sim.measure(*(f"amp{k} find v(amp_ok) at={t:g}" for k, t in enumerate(samples)))
        return all(value > self.vdd / 2 for value in values)

    def band_search(self):
        """Successive approximation at finger code 15 (band code up = frequency up): the highest band
        whose frequency at vtune 0.9 V is not above 3.2 GHz, then the nearer of it and the next."""
        band = 0
        for bit in (8, 4, 2, 1):
            if self.frequency(band + bit, 15, 0.9) <= TARGET_HZ:
                band += bit
        return band

    def trim(self, band):
        """Binary search for the lowest finger code that clears; the code set is one above it.
        Returns (code, fail_amp, no_margin)."""
        fails, clears = 0, 16
        while clears - fails > 1:
            middle = (fails + clears) // 2
            if self.clears(band, middle):
                clears = middle
            else:
                fails = middle
        if clears == 16:
            return 15, 1, 0
        return min(clears + 1, 15), 0, int(clears == 15)

    def band_check(self, band, fing):
        """At the trimmed code: if the band's error is more than half the local band step, move one
        band and count again, at most two moves (design review R3). Returns (band, frequency)."""
        f = self.frequency(band, fing, 0.9)
        for _ in range(2):
            other = band - 1 if f > TARGET_HZ else band + 1
            if not 0 <= other <= 15:
                break
            f_other = self.frequency(other, fing, 0.9)
            if abs(f - TARGET_HZ) <= abs(f - f_other) / 2:
                break
            band, f = other, f_other
        return band, f

    def sweep(self, band, fing):
        """From rest at vtune 0.4 V, then vtune ramped to 1.4 V: frequency cycle by cycle."""
        end = SWEEP_SETTLE + SWEEP_RAMP
        self.start(band, fing, [(0, 0.4), (SWEEP_SETTLE, 0.4), (end, 1.4)], end, STEP)
        self.sim(f"wrdata sweep{band}.txt v(vd) v(vtune)")
        t, (vd, vt) = read_columns(self.sim.folder / f"sweep{band}.txt", 2)
        edges = rising(t, vd, 0.0)
        middle = (edges[1:] + edges[:-1]) / 2
        return np.interp(middle, t, vt), 1 / np.diff(edges), middle

def headroom():
    """Design review R7: both regulators at vdd = 1.695 V with their full loads (benches/ldo_headroom.sp)."""
    sim = Ngspice("ldo_headroom", {})
    text = sim("op", "print v(vosc) v(vclk)")
    sim.close()
    found = dict(re.findall(r"(?m)^v\((vosc|vclk)\)\s+=\s+([-+0-9.eE]+)", text))
    if len(found) != 2:
        raise SimulationFailed(f"ldo_headroom printed no v(vosc) and v(vclk); see {sim.log.name}")
    return float(found["vosc"]), float(found["vclk"])


def tuning(vdd):
    osc = Oscillator(vdd)
    band = osc.band_search()
    fing, fail_amp, no_margin = osc.trim(band)
    print(f"search_band = {band}")
    print(f"finger_code = {fing}")
    print(f"fail_amp = {fail_amp}")
    print(f"no_margin = {no_margin}")
    lows, highs, slopes, locks = [], [], [], []
    for b in range(16):
        v, f, t = osc.sweep(b, fing)
        inside = (t > SWEEP_SETTLE) & (v >= 0.4) & (v <= 1.4)
        if inside.sum() < 50:
            raise SimulationFailed(f"band {b}: only {inside.sum()} cycles with vtune inside 0.4-1.4 V")
        v, f = v[inside], f[inside]
        if f.min() <= TARGET_HZ <= f.max():
            # where this band meets 3.2 GHz, and the gain there (fitted over +-0.05 V)
            at = float(np.interp(TARGET_HZ, f[::-1], v[::-1]))
            near = abs(v - at) <= 0.05
            locks.append((abs(at - 0.9), b, at, np.polyfit(v[near], f[near], 1)[0] / 1e6))
        # the slope in the design's direction (Kvco < 0), fitted over windows of 0.1 V
        windows = [(v >= lo) & (v <= lo + 0.1) for lo in np.arange(0.4, 1.35, 0.1)]
        slopes.append(min(-np.polyfit(v[w], f[w], 1)[0] / 1e6 for w in windows))
        lows.append(f.min())
        highs.append(f.max())
        print(f"band{b}_low_ghz = {lows[-1] / 1e9:.4f}")
        print(f"band{b}_high_ghz = {highs[-1] / 1e9:.4f}")
        print(f"band{b}_kvco_min_mhz_v = {slopes[-1]:.1f}")
    print(f"f_min_ghz = {lows[0] / 1e9:.4f}")
    print(f"f_max_ghz = {highs[15] / 1e9:.4f}")
    print(f"overlap_min_mhz = {min(highs[b] - lows[b + 1] for b in range(15)) / 1e6:.2f}")
    print(f"kvco_min_mhz_v = {min(slopes):.2f}")
    if locks:
        # the band nearest the centre at 3.2 GHz: the locked point that the loop is derived at (R1)
        _, b, at, gain = min(locks)
        print(f"lock_band = {b}")
        print(f"vtune_lock_v = {at:.4f}")
        print(f"kvco_lock_mhz_v = {gain:.2f}")
    vosc, vclk = headroom()
    print(f"vosc_at_1v695 = {vosc:.4f}")
    print(f"vclk_at_1v695 = {vclk:.4f}")
    print(f"headroom_osc_v = {1.695 - vosc:.4f}")
    print(f"headroom_clk_v = {1.695 - vclk:.4f}")
    print(f"osc_runs = {osc.runs}")
    osc.sim.close()


# ---------------------------------------------------------------------------------------------
# the whole loop (benches/loop.sp)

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


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("tuning", "loop"):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        (tuning if sys.argv[1] == "tuning" else loop)(vdd)
        status = 0
    except (SimulationFailed, KeyError, ValueError, OSError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        status = 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
