"""The calibration's transistor searches on the deck that runs (pinclock: architecture, sections Logic
and Changes after the first cut; design review F2, F3, F13).

    search(vdd, keep=False) -> Calibration

runs, at the corner that signoff's header sets, the logic's calibration on transistors, with the
decisions of its RTL (rtl/pinclock_band_search.sv, rtl/pinclock_gain_trim.sv, the sequencer's order):

1. band search at finger code 15: successive approximation over the four band bits, a trial kept when
   its count is not above 256; then the band found and the next one up (the last trial turned down),
   the one whose count is nearer 256 (the count's value, not only its sign); band 0 counted too when
   no trial is kept;
2. gain trim at that band: binary search for the lowest finger code that clears (each candidate from
   rest, amp_ok in 8 of 8 samples); the code set is that code plus one (fail_amp when 15 does not
   clear, no_margin when only 15 clears);
3. band check at the trimmed code: from the band found, move one band toward 256 while the
   neighbour's count is nearer and on the same side, and keep the nearer where the count crosses
   256 (fail_band past FAIL_COUNTS);
4. where the band moved, the trim again there; where that moved the code, the band checked once more.

Frequency decisions run on the whole deck (benches/loop.sp: pinclock_analog with its regulators, the
200 fF load, the reference through 50 ohm) with hold = 1, so the detector is held in reset and C1, the
pump's output and vtune sit at the buffered vmid: every band reads its own frequency. Each count runs
from rest at its codes (Deck.start: the deck's operating point at those codes, a 5 fC kick into the
tank), because the bank's switch biases take about 100 ns to settle after a change of band (the
edge-path notes). The logic counts the divide-by-8 tap over 64 reference cycles (640 ns, target 256);
the deck times WINDOW_PERIODS periods of the same tap (div8_out, the logic's input) edge to edge from
SETTLE after the start, and scales the mean period to 640 ns: the same decision as a 640 ns count of a
settled frequency, without that count's +-1 of start phase (the logic's own quantisation, which its
model carries).

The gain trim runs on the oscillator bench (benches/osc.sp through benches/pllbench/oscillator.py's Oscillator
class: the oscillator on its regulator with its peak detector, comparator and tank buffer), each
candidate from rest as the logic starts it. The amplitude there is the deck's: at the final codes the
deck reads vpk - vth in its last count and the bench reads it at the end of a trim run at the same
codes (amp_deck_mv, amp_bench_mv, amp_diff_mv are printed).

The calibrated vtune is where the final codes give 3.2 GHz on the deck: from rest, with hold released
and an ideal preset holding vtune, the pump's output and C1 at a trial voltage (the preset takes the
pump's charge), counted as above: two trials, the second from the secant through the first and
the count at vmid, and vtune_cal from the secant through the two trials (calibrated_vtune). The
preset is also the loop bench's start (benches/pllbench/loop.py), which goes on with the same deck
(keep=True).

Calibration holds: band, finger, fail_amp, no_margin, fail_band; points, every count as (band, finger,
vtune, count, frequency in Hz, vpk - vth in V); trims, every trim run as (band, code, cleared,
vpk - vth); sequence, what each step chose; vmid, vtune_held (vtune during hold), vtune_cal and kvco_cal
(the deck's slope there, Hz/V, negative); amp_deck_mv, amp_bench_mv; preset_points, (vtune, Hz) at
the final codes: the search's count with hold first, then the two preset trials; cpu_min; with
keep=True also deck and osc (the oscillator bench, whose amplitude runs' waveforms it keeps).
report(cal) prints them. The model bench may call search(vdd) for the codes and the deck's points.
"""

import os
import re
import resource
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .oscillator import Oscillator, lowest_clearing
from .spice import ROOT, TARGET_HZ, Ngspice, SimulationFailed, environment, read_columns

STEP = 6e-12            # the largest time step: 52 a cycle at 3.2 GHz
COUNT_WINDOW = 640e-9   # the logic's count: 64 reference cycles of the divide-by-8 tap, target 256
TARGET_COUNT = 256
FAIL_COUNTS = 2.0       # fail_band past 2 counts (25 MHz): the logic's 3 counts less one of quantisation
WINDOW_PERIODS = 4      # divide-by-8 periods timed for one count (10 ns at 3.2 GHz); even, because the
                        # tap's rising edges alternate by about 12 ps with the next stage's state
SETTLE = 30e-9          # from rest (the oscillator started by a 5 fC kick) to the window: the amplitude and
                        # the varactor's gate network have settled (pinclock: edge-path notes)
DYNAMIC = ("pfd", "div_tspc2", "comparator")   # dynamic logic: stand-ins for the DC part's operating point


def bits(code, vdd):
    return [vdd * ((code >> k) & 1) for k in range(4)]


class Session(Ngspice):
    """Ngspice on benches/DECK.sp, written and logged under its own label (two processes of one deck)."""

    def __init__(self, deck, label, fields):
        super().__init__(deck, fields, run_name=label)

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
        Runs from rest need no settling of the bank's 46 kohm switch biases (about 100 ns for bit 3).
        reset re-creates the circuit: without it the counts are the same to the last digit, but the
        transients after a paused one took 15% more CPU (doc/failures.md, the loop, item 20)."""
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


class Counter:
    """The deck's counts at one finger code, each from rest at its band with hold = 1, kept by band."""

    def __init__(self, deck, cal, finger):
        self.deck, self.cal, self.finger, self.counts = deck, cal, finger, {}

    def __call__(self, band):
        if band not in self.counts:
            self.deck.start(band, self.finger, hold=1)
            n, f = self.deck.count(SETTLE)
            vt, amp = self.deck.average("v(xdut.vtune)"), self.deck.average("v(xdut.vpk)-v(xdut.vth)")
            self.counts[band] = n
            self.cal.points.append((band, self.finger, vt, n, f, amp))
        return self.counts[band]


def band_search(count):
    """Successive approximation over the band bits (rtl/pinclock_band_search.sv): a trial is kept when
    its count is not above 256; then the band found and the next one up (the last trial turned down),
    the nearer. When no trial is kept, band 0 is counted too. fail_band is not judged here (the trim
    moves the frequency)."""
    kept, c_kept, c_rejected = 0, None, None
    for bit in (8, 4, 2, 1):
        c = count(kept | bit)
        if c <= TARGET_COUNT:
            kept, c_kept = kept | bit, c
        else:
            c_rejected = c
    if c_kept is None:
        return 1 if abs(c_rejected - TARGET_COUNT) < abs(count(0) - TARGET_COUNT) else 0
    if c_rejected is not None and kept < 15 and abs(count(kept + 1) - TARGET_COUNT) < abs(c_kept - TARGET_COUNT):
        return kept + 1
    return kept


def band_check(count, band):
    """From the band found (rtl/pinclock_band_search.sv): move one band toward 256 while the neighbour's
    count is nearer 256 and on the same side; where the count crosses 256, the nearer of the two.
    Returns (band, fail_band): fail_band when the chosen band's count is off by more than FAIL_COUNTS."""
    current = count(band)
    up = current < TARGET_COUNT
    if current == TARGET_COUNT or (up and band == 15) or (not up and band == 0):
        return band, int(abs(current - TARGET_COUNT) > FAIL_COUNTS)
    trial = band + 1 if up else band - 1
    while True:
        c = count(trial)
        same_side = c < TARGET_COUNT if up else c > TARGET_COUNT
        nearer = abs(c - TARGET_COUNT) < abs(current - TARGET_COUNT)
        if same_side and nearer and trial != (15 if up else 0):
            band, current = trial, c
            trial = trial + 1 if up else trial - 1
        elif nearer:
            return trial, int(abs(c - TARGET_COUNT) > FAIL_COUNTS)
        else:
            return band, int(abs(current - TARGET_COUNT) > FAIL_COUNTS)


def amplitude(osc, band, code):
    """From rest on the oscillator bench: whether the code clears (8 of 8 samples), and vpk - vth over
    the last 8 ns of the run (Oscillator.whole_run)."""
    ok, margin, wave = osc.whole_run(band, code)
    # the waveform, so that the model's table on the same process takes this run (model.Tank)
    osc.waves[(band, code)] = read_columns(wave, 3)
    return ok, margin


def trim(osc, cal, band):
    """The gain trim (lowest_clearing), each candidate from rest on the oscillator bench, every run kept
    in cal.trims; returns the code set (lowest + 1), fail_amp, no_margin."""
    def clears(code):
        ok, margin = amplitude(osc, band, code)
        cal.trims.append((band, code, int(ok), margin))
        return ok
    return lowest_clearing(clears)


def sequence(cal, counter, trim_at):
    """The logic's order (see the module's text, steps 1 to 4): band search at finger code 15, the trim,
    the band check at the trimmed code, and where the band moved the trim again there and, where that
    moved the code, the check once more. counter(code) gives the counts at a finger code (band -> count),
    trim_at(band) the trim (code, fail_amp, no_margin). Sets cal's band, finger, fail_amp, no_margin,
    fail_band and sequence."""
    band = band_search(counter(15))
    cal.sequence.append(("search", band, 15))
    finger, cal.fail_amp, cal.no_margin = trim_at(band)
    cal.sequence.append(("trim", band, finger))
    if not cal.fail_amp:
        moved, cal.fail_band = band_check(counter(finger), band)
        cal.sequence.append(("check", moved, finger))
        if not cal.fail_band and moved != band:
            before_code, band = finger, moved
            finger, cal.fail_amp, cal.no_margin = trim_at(band)
            cal.sequence.append(("trim", band, finger))
            if not cal.fail_amp and finger != before_code:
                band, cal.fail_band = band_check(counter(finger), band)
                cal.sequence.append(("check", band, finger))
    cal.band, cal.finger = band, finger


def calibrated_vtune(deck, cal):
    """The vtune at which the final codes give 3.2 GHz on the deck: from rest, with hold released and the
    preset holding vtune at a trial voltage. The first trial comes from the search's count at the held
    vtune and the plan's gain (about -150 MHz/V, at least 50 mV away), the second from the secant
    through those two; vtune_cal and kvco_cal come from the secant through the two trials alone, both
    taken with hold released. Leaves the deck at the second trial."""
    held = [p for p in cal.points if (p[0], p[1]) == (cal.band, cal.finger)][-1]
    step = (held[4] - TARGET_HZ) / 150e6
    trial = held[2] + (step if abs(step) > 0.05 else 0.05)
    points = [(held[2], held[4])]
    for _ in range(2):
        trial = float(np.clip(trial, 0.4, 1.4))
        deck.start(cal.band, cal.finger, hold=0, preset=1, vpre=trial)
        _, f = deck.count(SETTLE)
        points.append((trial, f))
        (v1, f1), (v2, f2) = points[-2:]
        if abs(v2 - v1) < 1e-4:
            raise SimulationFailed(f"the two trials of the calibrated vtune coincide at {v1:.4f} V")
        slope = (f2 - f1) / (v2 - v1)
        if not slope < 0:
            raise SimulationFailed(f"the deck's gain between {v1:.3f} and {v2:.3f} V is {slope / 1e6:.1f} MHz/V, "
                                   "not of the design's sign")
        trial = v2 + (TARGET_HZ - f2) / slope
        # the second trial at least 20 mV from the first, so that the secant is a slope
        if len(points) == 2 and abs(trial - v2) < 0.02:
            trial = v2 + (0.02 if trial >= v2 else -0.02)
    cal.kvco_cal = slope
    cal.vtune_cal = float(trial)
    cal.preset_points = points
    return cal.vtune_cal


class Ahead:
    """The gain trims made ahead, beside the deck's counts: the oscillator bench's own calibration
    (the model bench's, from the store) names the bands that the deck's searches will most likely
    trim at, and each band's binary search runs in a process of its own. The deck's trims then take
    those runs from the store, or wait for the one being made; a band the deck does not pick costs
    CPU only. Nothing here decides anything: the deck's trims are made by trim() as before."""

    def __init__(self, vdd):
        self.vdd, self.stopped = vdd, False
        self.pool = ThreadPoolExecutor(3)
        self.pool.submit(self.run)

    def run(self):
        from .model import Tank, bench_calibration
        try:
            tank = Tank(self.vdd, osc=Oscillator(self.vdd, "_ahead"))
            try:
                cal = bench_calibration(tank)
            finally:
                tank.close()
            bands = list(dict.fromkeys(band for step, band, _ in cal.sequence if step == "trim"))
            for k, band in enumerate(bands[:2]):
                if not self.stopped:
                    self.pool.submit(self.trim, band, f"_ahead{k}")
        except (SimulationFailed, RuntimeError):
            pass

    def trim(self, band, label):
        osc = Oscillator(self.vdd, label)
        try:
            lowest_clearing(lambda code: not self.stopped and osc.whole_run(band, code)[0])
        except SimulationFailed:
            pass
        finally:
            osc.close()

    def stop(self):
        """No new run ahead; the one being made ends by itself."""
        self.stopped = True
        self.pool.shutdown(wait=False)


def search(vdd, keep=False):
    """The calibration at this corner on transistors (see the module's text). With keep=True the deck
    stays open (Calibration.deck) for the loop bench."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    cal = Calibration(vdd=vdd)
    deck = Deck(vdd, 8, 15, 1)
    cal.vmid = deck.held["xdut.vmid"]
    osc = Oscillator(vdd)
    ahead = Ahead(vdd) if keep else None
    sequence(cal, lambda code: Counter(deck, cal, code), lambda band: trim(osc, cal, band))
    if ahead:
        ahead.stop()
    band, finger = cal.band, cal.finger
    final = [p for p in cal.points if (p[0], p[1]) == (band, finger)]
    if not final:
        Counter(deck, cal, finger)(band)
        final = [p for p in cal.points if (p[0], p[1]) == (band, finger)]
    cal.vtune_held, cal.amp_deck_mv = final[-1][2], final[-1][5] * 1e3
    cal.amp_bench_mv = amplitude(osc, band, finger)[1] * 1e3
    calibrated_vtune(deck, cal)
    cal.deck = deck
    if keep:
        cal.osc = osc          # the loop bench's model table takes its runs (model.step_response)
    else:
        osc.close()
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
