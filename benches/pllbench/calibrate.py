"""The calibration's transistor searches on the deck that runs (pinclock: architecture, sections Logic
and Changes after the first cut; design review F2, F3, F13).

    search(vdd) -> Calibration

runs, at the corner that signoff's header sets, the logic's calibration on transistors:

1. band search at finger code 15: successive approximation over the four band bits; each trial band is
   counted, and its count decides the bit (count <= 256: keep it); then the count's value picks the
   nearer of the band found and the band above it (the one whose count is nearer 256);
2. gain trim at that band: binary search for the lowest finger code that clears (each candidate from
   rest, amp_ok in 8 of 8 samples); the code set is that code plus one (fail_amp when 15 does not
   clear; no_margin when only 15 clears);
3. band search again at the trimmed code;
4. trim again if the band moved; band search once more if the code moved.

Frequency decisions run on the whole deck (benches/loop.sp: pinclock_analog with its regulators, the
200 fF load, the reference through 50 ohm) with hold = 1, so the detector is held in reset and the
filter sits at the buffered vmid: every band reads its own frequency. The logic counts the divide-by-8
tap over 64 reference cycles (640 ns, target 256); the deck counts the same tap (div8_out, the logic's
input) over a shorter window, after the frequency has settled, and scales it: the count is
f_div8 x 640 ns from the mean period of WINDOW_PERIODS periods timed edge to edge, which decides as a
640 ns count does, without its +-1 of start phase (that quantisation is the logic's, and its model's).
SETTLE_START and SETTLE are the settling allowed after the start and after each change of codes; both
come from a run that timed the settling of the divided period (pinclock: edge-path notes, the deck's
settling).

The gain trim runs on the oscillator bench (benches/osc.sp, the Oscillator class of the oscillator
group: the oscillator on its regulator with its peak detector, comparator and tank buffer), each
candidate from rest as the logic starts it. The amplitude there is the deck's: after the last search
the deck itself reads vpk - vth at the final codes, and the bench reads it at the same codes
(amp_deck_mv, amp_bench_mv; the difference is printed, amp_diff_mv).

The calibrated vtune is where the final codes give 3.2 GHz, on the deck: with hold released, an ideal
preset holds vtune (and the pump's output and C1) at a trial voltage while the deck is counted; two
such points and the one at vmid from the search give it by the secant (Deck.calibrated_vtune). The
preset is the loop bench's start (benches/pllbench/loop.py); search() leaves the deck paused there
when asked (keep=True).

Result (Calibration): band, finger, fail_amp, no_margin, fail_band, the search's every point
(band, finger, vtune, count, frequency), the trim's decisions (band, code, cleared, vpk - vth), the
amplitude comparison, vtune_held (vtune during hold), vtune_cal and kvco_cal (the slope there, Hz/V)
and the CPU minutes it took. The model bench calls search(vdd) for the codes and the points on the
deck; the loop bench calls it with keep=True and goes on from the preset.
"""

import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .oscillator import Oscillator
from .spice import ROOT, TARGET_HZ, Ngspice, SimulationFailed, environment

STEP = 6e-12            # the largest time step: 52 a cycle at 3.2 GHz
COUNT_WINDOW = 640e-9   # the logic's count: 64 reference cycles of the divide-by-8 tap, target 256
TARGET_COUNT = 256
WINDOW_PERIODS = 4      # divide-by-8 periods timed for one count (10 ns at 3.2 GHz); even, because the
                        # tap's rising edges alternate by about 12 ps with the next stage's state
SETTLE = 30e-9          # from rest (the oscillator started by a 5 fC kick) to the window: the amplitude and
                        # the varactor's gate network have settled (pinclock: edge-path notes)
DYNAMIC = ("pfd", "div_tspc2", "comparator")   # dynamic logic: stand-ins for the DC part's operating point


def bits(code, vdd):
    return [vdd * ((code >> k) & 1) for k in range(4)]


class Session(Ngspice):
    """Ngspice on benches/DECK.sp, written and logged under its own label (two sessions of one deck)."""

    def __init__(self, deck, label, fields):
        header, netlist, self.folder = environment()
        text = (ROOT / "benches" / f"{deck}.sp").read_text()
        for key, value in {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, **fields}.items():
            text = text.replace(f"@{key}@", str(value))
        if left := sorted(set(re.findall(r"@[A-Z0-9_]+@", text))):
            raise SimulationFailed(f"benches/{deck}.sp has fields nobody filled: {left}")
        self.name, path = label, self.folder / f"{label}.sp"
        path.write_text(text)
        self.log = open(self.folder / f"{label}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(path)], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self("set num_threads=1")

    def cpu_min(self):
        """CPU minutes of the running ngspice so far (a running child is not in getrusage yet)."""
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK") / 60


def dc_netlist(folder):
    """The cells with the dynamic ones replaced by their behavioural stand-ins (views/behavioural)."""
    _, netlist, _ = environment()
    text = netlist.read_text()
    for cell in DYNAMIC:
        block = re.compile(rf"(?ms)^\.subckt {cell}\b.*?^\.ends\b[^\n]*\n?")
        if not block.search(text):
            raise SimulationFailed(f"the netlist has no subcircuit {cell}")
        text = block.sub(lambda _: (ROOT / "views" / "behavioural" / f"{cell}.spice").read_text() + "\n", text)
    path = folder / "cells_dc_part.spice"
    path.write_text(text)
    return path


def dynamic_instances():
    """Prefixes of the dynamic cells' instances inside pinclock_analog (their inner nodes are not held)."""
    text = (ROOT / "blocks" / "pinclock_analog.spice").read_text()
    names = re.findall(rf"(?m)^(x\S+)\s.*\s({'|'.join(DYNAMIC)})\s*$", text)
    if not names:
        raise SimulationFailed("pinclock_analog has no instance of the dynamic cells")
    return tuple(f"xdut.{name}." for name, _ in names)


@dataclass
class Calibration:
    band: int = 0
    finger: int = 15
    fail_amp: int = 0
    no_margin: int = 0
    fail_band: int = 0
    points: list = field(default_factory=list)      # (band, finger, vtune, count, frequency Hz)
    trims: list = field(default_factory=list)       # (band, code, cleared, vpk - vth V at the end)
    sequence: list = field(default_factory=list)    # what each step chose
    vtune_held: float = 0.0
    vtune_cal: float = float("nan")
    kvco_cal: float = float("nan")
    amp_deck_mv: float = float("nan")
    amp_bench_mv: float = float("nan")
    cpu_min: float = 0.0
    vdd: float = 1.8
    vmid: float = float("nan")


class Deck:
    """The whole deck (benches/loop.sp) in one paused transient: started from its DC part's operating
    point, then run to each decision (stop, alter, resume)."""

    def __init__(self, vdd, band, finger, hold, vpre=0.9, label="loop"):
        self.vdd, self.band, self.finger, self.hold = vdd, band, finger, hold
        _, _, folder = environment()
        fields = {"HOLD": vdd * hold, "PH": 3e-9, "VPRE": f"{vpre:.5f}",
                  **{f"B{k}": v for k, v in enumerate(bits(band, vdd))},
                  **{f"F{k}": v for k, v in enumerate(bits(finger, vdd))}}
        # the DC part's operating point: the transient's initial solution with the stand-ins in place
        dc = Session("loop", f"{label}_dc_part", {**fields, "NETLIST": dc_netlist(folder), "START": "", "SOLVER": ""})
        text = dc("tran 1p 2p")
        dc.close()
        if "Initial Transient Solution" not in text:
            raise SimulationFailed(f"{label}_dc_part: no initial solution printed; see {dc.log.name}")
        block = text.split("Initial Transient Solution", 1)[1]
        values = re.findall(r"(?m)^(\S+)\s+([-+]?[0-9][-+0-9.eE]*)\s*$", block)
        skip = dynamic_instances()
        held = [(name, float(value)) for name, value in values
                if name.startswith("xdut.") and "#" not in name and not name.startswith(skip)
                and not name.startswith("xdut.xosc.")]
        if len(held) < 100:
            raise SimulationFailed(f"{label}_dc_part: only {len(held)} node voltages read")
        self.held = dict(held)
        start = ".ic " + "\n+ ".join(f"v({name})={value:.6f}" for name, value in held)
        self.sim = Session("loop", label, {**fields, "START": start, "SOLVER": "klu"})
        self.time, self.started = 0.0, False

    def start(self, band, finger, hold, preset=0, vpre=0.9, ph=3e-9):
        """A new transient from rest at these codes: the deck's operating point again, with the DC part's
        nodes held but for the oscillator core's own, which the new codes set (its bank and fingers).
        Runs from rest need no settling of the bank's 46 kohm switch biases (about 100 ns for bit 3)."""
        self.sim("destroy all", "reset")
        self.started, self.time = False, 0.0
        self.set(band=band, finger=finger, hold=hold, preset=preset, vpre=vpre, ph=ph)

    def run(self, until):
        """Advance the transient to `until` (s) and pause there."""
        self.sim("delete all", f"stop when time > {until:.6e}")
        if self.started:
            self.sim("resume")
        else:
            self.sim(f"tran {STEP:g} 10u 0 {STEP:g}")
            self.started = True
        self.time = until

    def set(self, band=None, finger=None, hold=None, preset=None, vpre=None, ph=None):
        """Change sources while paused."""
        commands = []
        if band is not None:
            self.band = band
            commands += [f"alter vb{k} dc = {v}" for k, v in enumerate(bits(band, self.vdd))]
        if finger is not None:
            self.finger = finger
            commands += [f"alter vf{k} dc = {v}" for k, v in enumerate(bits(finger, self.vdd))]
        if hold is not None:
            self.hold = hold
            commands.append(f"alter vhold dc = {self.vdd * hold}")
        if vpre is not None:
            commands.append(f"alter vpre dc = {vpre:.6f}")
        if preset is not None:
            commands.append(f"alter vpc dc = {int(preset)}")
        if ph is not None:
            commands.append(f"alter vph dc = {ph:.6e}")
        self.sim(*commands)

    def edges(self, node, level, start, count):
        """Times of `count` rising edges of node through level after start."""
        return self.sim.measure(*(f"e{k}_ when v({node})={level:g} rise={k + 1} from={start:.6e}" for k in range(count)))

    def count(self, settle):
        """Let the deck settle for `settle`, then time WINDOW_PERIODS periods of div8_out: the count that
        64 reference cycles would give, and the oscillator's frequency. The window is kept for average()."""
        start = self.time + settle
        self.run(start + (WINDOW_PERIODS + 1.5) * 8 / 2.8e9)
        first, last = self.sim.measure(f"ta_ when v(div8_out)={self.vdd / 2:g} rise=1 from={start:.6e}",
                                       f"tb_ when v(div8_out)={self.vdd / 2:g} rise={WINDOW_PERIODS + 1} from={start:.6e}")
        self.window = (first, last)
        f_div8 = WINDOW_PERIODS / (last - first)
        return f_div8 * COUNT_WINDOW, 8 * f_div8

    def average(self, expression, window=None):
        """The mean of an expression of saved vectors over a window (by default the last count's)."""
        start, stop = window or self.window
        self.sim(f"let avgx_ = {expression}")
        return self.sim.measure(f"avg_ avg avgx_ from={start:.6e} to={stop:.6e}")[0]

    def close(self):
        self.sim.close()


def band_search(deck, cal, finger):
    """Successive approximation over the band bits at this finger code; then the nearer of the band
    found and the one above it. Returns the band."""
    counts = {}

    def counted(band):
        if band not in counts:
            deck.start(band, finger, hold=1)
            n, f = deck.count(SETTLE)
            vt, amp = deck.average("v(xdut.vtune)"), deck.average("v(xdut.vpk)-v(xdut.vth)")
            counts[band] = n
            cal.points.append((band, finger, vt, n, f, amp))
        return counts[band]

    band = 0
    for bit in (8, 4, 2, 1):
        if counted(band + bit) <= TARGET_COUNT:
            band += bit
    if band == 0 and counted(0) > TARGET_COUNT:
        # the target lies below band 0 by more than half its step
        cal.fail_band = int(counted(0) - TARGET_COUNT > abs(counted(1) - counted(0)) / 2)
        return 0
    if band == 15:
        cal.fail_band = int(TARGET_COUNT - counted(15) > abs(counted(15) - counted(14)) / 2)
        return 15
    # the count's value: the nearer of band and band + 1
    if abs(counted(band + 1) - TARGET_COUNT) < abs(counted(band) - TARGET_COUNT):
        band += 1
    return band


def end_time(sim):
    """The last time point of the session's last transient."""
    text = sim("let tend_ = time[length(time)-1]", "print tend_")
    found = re.search(r"(?m)^tend_ = ([-+0-9.eE]+)", text)
    if not found:
        raise SimulationFailed(f"{sim.name}: the end of the last run was not printed")
    return float(found.group(1))


def amplitude(osc, band, code):
    """From rest on the oscillator bench: whether the code clears (8 of 8 samples), and vpk - vth over
    the last 8 ns of the run."""
    ok = osc.clears(band, code)
    end = end_time(osc.sim)
    vpk, vth = osc.sim.measure(f"vpk_ avg v(vpk) from={end - 9e-9:.6e} to={end - 1e-9:.6e}",
                               f"vth_ avg v(vth) from={end - 9e-9:.6e} to={end - 1e-9:.6e}")
    return ok, vpk - vth


def trim(osc, cal, band):
    """Binary search for the lowest finger code that clears, each candidate from rest on the oscillator
    bench; returns the code set (lowest + 1), fail_amp, no_margin."""
    fails, clears = 0, 16
    while clears - fails > 1:
        middle = (fails + clears) // 2
        ok, margin = amplitude(osc, band, middle)
        cal.trims.append((band, middle, int(ok), margin))
        if ok:
            clears = middle
        else:
            fails = middle
    if clears == 16:
        return 15, 1, 0
    return min(clears + 1, 15), 0, int(clears == 15)


def calibrated_vtune(deck, cal):
    """The vtune at which the final codes give 3.2 GHz on the deck: from rest, with hold released and the
    preset holding vtune at a trial voltage; the secant from the search's count at the held vtune, then
    from the last two points (two trials). Leaves the deck at its last trial."""
    held = [p for p in cal.points if (p[0], p[1]) == (cal.band, cal.finger)][-1]
    points = [(held[2], held[4])]
    # the first trial: the plan's gain, about -150 MHz/V, from the held point (at least 50 mV away)
    step = (held[4] - TARGET_HZ) / 150e6
    trial = held[2] + (step if abs(step) > 0.05 else 0.05)
    for _ in range(2):
        trial = float(np.clip(trial, 0.4, 1.4))
        deck.start(cal.band, cal.finger, hold=0, preset=1, vpre=trial)
        _, f = deck.count(SETTLE)
        points.append((trial, f))
        (v1, f1), (v2, f2) = sorted(points[-2:])
        slope = (f2 - f1) / (v2 - v1)
        if not slope < 0:
            raise SimulationFailed(f"the deck's gain between {v1:.3f} and {v2:.3f} V is {slope / 1e6:.1f} MHz/V, "
                                   "not of the design's sign")
        trial = points[-1][0] + (TARGET_HZ - points[-1][1]) / slope
    cal.kvco_cal = slope
    cal.vtune_cal = float(trial)
    cal.preset_points = points
    return cal.vtune_cal


def search(vdd, keep=False):
    """The calibration at this corner on transistors (see the module's text). With keep=True the deck
    stays open (Calibration.deck), paused at the calibrated vtune's last point with the preset on and
    hold released, for the loop bench."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    cal = Calibration(vdd=vdd)
    deck = Deck(vdd, 8, 15, 1)
    cal.vmid = deck.held["xdut.vmid"]
    osc = Oscillator(vdd)
    band = band_search(deck, cal, 15)
    cal.sequence.append(("search", band, 15))
    code, cal.fail_amp, cal.no_margin = trim(osc, cal, band)
    cal.sequence.append(("trim", band, code))
    band2 = band_search(deck, cal, code)
    cal.sequence.append(("search", band2, code))
    if band2 != band:
        code2, cal.fail_amp, cal.no_margin = trim(osc, cal, band2)
        cal.sequence.append(("trim", band2, code2))
        if code2 != code:
            code = code2
            band2 = band_search(deck, cal, code)
            cal.sequence.append(("search", band2, code))
    cal.band, cal.finger = band2, code
    final = [p for p in cal.points if (p[0], p[1]) == (cal.band, cal.finger)][-1]
    cal.vtune_held, cal.amp_deck_mv = final[2], final[5] * 1e3
    cal.amp_bench_mv = amplitude(osc, cal.band, cal.finger)[1] * 1e3
    osc.sim.close()
    calibrated_vtune(deck, cal)
    cal.deck = deck
    if not keep:
        deck.close()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cal.cpu_min = (used.ru_utime + used.ru_stime - before.ru_utime - before.ru_stime) / 60 + \
        (deck.sim.cpu_min() if keep else 0.0)
    return cal


def report(cal):
    """The calibration's figures as `name = number` lines."""
    print(f"band_code = {cal.band}")
    print(f"finger_code = {cal.finger}")
    print(f"fail_amp = {cal.fail_amp}")
    print(f"no_margin = {cal.no_margin}")
    print(f"fail_band = {cal.fail_band}")
    for k, (band, finger, vt, n, f, amp) in enumerate(cal.points):
        print(f"cal_point{k}: band {band} finger {finger} vtune {vt:.4f} V count {n:.3f} f {f / 1e9:.5f} GHz "
              f"vpk-vth {amp * 1e3:.1f} mV")
    for band, code, ok, margin in cal.trims:
        print(f"cal_trim: band {band} code {code} cleared {ok} vpk-vth {margin * 1e3:.1f} mV")
    print("cal_sequence: " + ", ".join(f"{step} band {b} finger {c}" for step, b, c in cal.sequence))
    print(f"cal_searches = {len(cal.points)}")
    print(f"vtune_held_v = {cal.vtune_held:.4f}")
    print(f"vtune_cal_v = {cal.vtune_cal:.4f}")
    print(f"vmid_v = {cal.vmid:.4f}")
    print(f"vtune_cal_from_vmid_v = {cal.vtune_cal - cal.vmid:.4f}")
    print(f"kvco_cal_mhz_v = {cal.kvco_cal / 1e6:.2f}")
    print(f"amp_deck_mv = {cal.amp_deck_mv:.1f}")
    print(f"amp_bench_mv = {cal.amp_bench_mv:.1f}")
    print(f"amp_diff_mv = {cal.amp_deck_mv - cal.amp_bench_mv:.1f}")
