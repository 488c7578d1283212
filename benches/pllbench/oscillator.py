"""The oscillator bench (benches/osc.sp): the oscillator on its regulator with its peak detector,
comparator and tank load; the searches of the logic on it, and mode `tuning`.

Every run starts from rest: the operating point at its codes, vtune and temperature, then a 15 fC
kick. Run lengths come from the measured start-up (pinclock oscillator notes, section Start-up):
from rest the tank is at full amplitude within 3-5 ns, but the varactor gates' common mode (stepped
by the tank's own common-mode shift as it starts) and the regulator (its output dips 6-17 mV as the
core's current changes) settle with 5-10 ns time constants; 22 ns leaves the counted frequency
within 1 MHz of its value at 60 ns at tt and within 4 MHz at ss_cold, the slowest corner."""

import re
import shutil

import numpy as np

from .spice import REF_PERIOD, ROOT, TARGET_HZ, Ngspice, SimulationFailed, environment
from .store import Store

STEP = 5.5e-12         # frequency runs: 50 steps a cycle up to 3.64 GHz (the highest band at ss_cold)
STEPS_A_CYCLE = 50.5   # a band's curve runs at 50 steps a cycle of its highest frequency (at vtune 0.4 V)
FREQ_LENGTH = 22e-9    # from rest: settled (module docstring), then 8 periods counted at the end
COUNT_FROM = 18.5e-9
TRIM_STEP = 10e-12     # amplitude runs: 31 a cycle, enough for an envelope
TRIM_SETTLE = 100e-9   # gain trim: from rest vpk settles by 25 ns and a comparator decision near its
                       # offset takes up to 6 reference edges; then amp_ok 8 of 8 samples (R10)
VMID = 0.9
CURVE = [round(0.4 + 0.1 * k, 2) for k in range(11)]   # static points, 0.1 V apart (F14)
COMPARATOR = "xamp vdd 0 vpk vth clk amp_ok comparator\n.save v(amp_ok)"


def lowest_clearing(clears):
    """The gain trim's binary search (rtl/pinclock_gain_trim.sv) for the lowest finger code that
    clears, clears(code) -> bool; the code set is one above it. Returns (code, fail_amp, no_margin):
    fail_amp when 15 does not clear, no_margin when only 15 does."""
    fails, cleared = 0, 16
    while cleared - fails > 1:
        middle = (fails + cleared) // 2
        if clears(middle):
            cleared = middle
        else:
            fails = middle
    if cleared == 16:
        return 15, 1, 0
    return min(cleared + 1, 15), 0, int(cleared == 15)


class Oscillator:
    """The oscillator on its regulator, with its peak detector, comparator and tank load.

    self.sim is the whole deck (comparator included) for amplitude runs; frequency runs use a
    second process of the same deck without the comparator (self.fsim). Frequencies are kept by
    (band, code, vtune, temperature, coil Q): a run from rest gives the same number every time. The
    runs' results are also kept in the store that every bench of the run shares (benches/pllbench/store.py);
    runs counts the runs asked for, made or taken."""

    def __init__(self, vdd, label=""):
        """label: a suffix for the processes' decks and logs, where two benches' instances share a folder."""
        self.vdd, self.runs, self.freqs, self.biases = vdd, 0, {}, {}
        self.sim = Ngspice("osc", {"AMP": COMPARATOR}, f"osc{label}")
        self.fsim = Ngspice("osc", {"AMP": "* comparator left out: frequency runs"}, f"osc_freq{label}")
        self.store = Store("osc", [deck_text(s) for s in (self.sim, self.fsim)])
        # the amplitude runs whose waveforms were written (calibrate.amplitude): (band, code) ->
        # (time, [vpk, vth, amp_ok]), for the model's table on the same process (model.Tank)
        self.waves = {}
        # each process's (temperature, coil Q) as its last run left them; a new process has the corner's
        self.state = {id(self.sim): (None, None), id(self.fsim): (None, None)}

    def start(self, band, fing, vtune, length, step, vdd=None, temp=None, coil_q=None, sim=None, pause=None):
        """A run from rest: the sources set, then the transient, whose operating point is taken anew.
        vtune is a list of (time, volts) points. temp (degrees C) and coil_q, when given, hold for this
        run only. The deck has no XSPICE parts, so a run keeps nothing of the one before; reset (which
        re-creates the circuit, 0.08 s a run) comes only where the temperature or coil Q differ from
        the process's last run or that run ended in a pause: it returns both to the corner's, and
        alterparam takes effect there.
        The frequencies are the same to the last digit with and without it (doc/failures.md, the
        loop, item 20). pause: the run stops at the first time point past it (resume goes on)."""
        sim = sim or self.sim
        if self.state.get(id(sim)) != (temp, coil_q):
            sim("destroy all", *([f"alterparam coil_q = {coil_q:g}"] if coil_q else []), "reset",
                *([f"option temp = {temp:g}"] if temp is not None else []))
            self.state[id(sim)] = (temp, coil_q)
        sim("destroy all",
            f"alter vdd dc = {vdd or self.vdd}",
            *(f"alter vb{k} dc = {self.vdd * ((band >> k) & 1)}" for k in range(4)),
            *(f"alter vf{k} dc = {self.vdd * ((fing >> k) & 1)}" for k in range(4)),
            f"alter @vtune[pwl] = [ {' '.join(f'{t:g} {v:g}' for t, v in vtune)} ]",
            *([f"stop when time > {pause:.6e}"] if pause else []),
            f"tran {step:g} {length:g} 0 {step:g}")
        self.runs += 1

    def kept(self, args, make):
        """make() once for every bench of the run (the store), counted in runs when taken; without a
        store (the core bench's own deck), make() every time."""
        if self.store is None:
            return make()
        taken = self.store.taken
        value = self.store.get([self.vdd, *args], make)
        self.runs += self.store.taken - taken
        return value

    def left_paused(self, sim):
        """The process's last run ended in a pause: the next run resets first (a transient started
        after a paused one without reset took 15% more CPU on the whole deck; doc/failures.md, the
        loop, item 20)."""
        self.state[id(sim)] = "paused"

    def frequency(self, band, fing, vtune, temp=None, coil_q=None, step=STEP):
        """From rest, at fixed vtune: the mean frequency of 8 periods from 18.5 ns."""
        key = (band, fing, round(vtune, 4), temp, coil_q)
        if key not in self.freqs:
            def make():
                self.start(band, fing, [(0, vtune), (1, vtune)], FREQ_LENGTH, step, temp=temp, coil_q=coil_q, sim=self.fsim)
                ta, tb = self.fsim.measure(f"ta when v(vd)=0 rise=1 from={COUNT_FROM:g}",
                                           f"tb when v(vd)=0 rise=9 from={COUNT_FROM:g}")
                if not 0 < tb - ta < 8 / 2e9:
                    raise SimulationFailed(f"band {band}, code {fing}, vtune {vtune}: no oscillation ({tb - ta:g} s for 8 periods)")
                return [8 / (tb - ta), *self.fsim.measure(f"vdb avg v(xosc.vd) from={COUNT_FROM:g}",
                                                          f"vab avg v(xosc.va) from={COUNT_FROM:g}")]
            f, vdb, vab = self.kept(["frequency", *key, step], make)
            self.freqs[key], self.biases[key] = f, (vdb, vab)
        return self.freqs[key]

    def bias(self, band, fing, vtune, temp=None, coil_q=None):
        """The varactor's bias nodes (vd, va) in volts, over the counted periods of that run."""
        self.frequency(band, fing, vtune, temp, coil_q)
        return self.biases[(band, fing, round(vtune, 4), temp, coil_q)]

    def clears(self, band, fing, temp=None, coil_q=None, early=False):
        """run_clears, kept in the store."""
        return self.kept(["clears", band, fing, temp, coil_q, early],
                         lambda: self.run_clears(band, fing, temp, coil_q, early))

    def run_clears(self, band, fing, temp=None, coil_q=None, early=False):
        """From rest at this finger code: amp_ok high in 8 of 8 reference samples after the settle.
        early: the run pauses at the first sample and ends there when amp_ok is low, which already
        decides the logic's 8 of 8 (the run's end is then not the full run's); otherwise it goes on
        to the last sample. The pause moves what follows it by a few microvolts of vpk (it restarts
        the time step), so the runs whose end is read (calibrate.amplitude) run whole."""
        samples = [TRIM_SETTLE + 8e-9 + k * REF_PERIOD for k in range(8)]  # 3 ns after each clock edge
        self.start(band, fing, [(0, VMID), (1, VMID)], samples[-1] + 1e-9, TRIM_STEP, temp=temp, coil_q=coil_q,
                   pause=samples[0] if early else None)
        if early:
            first = self.sim.measure(f"amp0 find v(amp_ok) at={samples[0]:g}")[0]
            self.sim("delete all")
            if not first > self.vdd / 2:
                self.left_paused(self.sim)
                return False
            self.sim("resume")
        values = self.sim.measure(*(f"amp{k} find v(amp_ok) at={t:g}" for k, t in enumerate(samples)))
        return all(value > self.vdd / 2 for value in values)

    def whole_run(self, band, fing):
        """From rest at vmid, the whole trim run: whether the code clears (8 of 8 samples), vpk - vth over
        the run's last 8 ns, and the path of its waveforms (vpk, vth, amp_ok), kept in the store."""
        args = ["whole_run", band, fing]
        wave = self.store.files([self.vdd, *args]) / "amp.txt"

        def make():
            ok = self.run_clears(band, fing)
            text = self.sim("let tend_ = time[length(time)-1]", "print tend_")
            found = re.search(r"(?m)^tend_ = ([-+0-9.eE]+)", text)
            if not found:
                raise SimulationFailed(f"{self.sim.name}: the end of the last run was not printed")
            end = float(found.group(1))
            vpk, vth = self.sim.measure(f"vpk_ avg v(vpk) from={end - 9e-9:.6e} to={end - 1e-9:.6e}",
                                        f"vth_ avg v(vth) from={end - 9e-9:.6e} to={end - 1e-9:.6e}")
            self.sim(f"wrdata {self.sim.name}_whole.txt v(vpk) v(vth) v(amp_ok)")
            wave.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(self.sim.folder / f"{self.sim.name}_whole.txt", wave)
            return [ok, vpk - vth]
        ok, margin = self.kept(args, make)
        return ok, margin, wave

    def margin(self, band, fing, temp=None, coil_q=None):
        """From rest at this finger code: vpk - vth over the 8 samples' span (volts)."""
        samples = [TRIM_SETTLE + 8e-9 + k * REF_PERIOD for k in range(8)]

        def make():
            self.start(band, fing, [(0, VMID), (1, VMID)], samples[-1] + 1e-9, TRIM_STEP, temp=temp, coil_q=coil_q)
            vpk, vth = self.sim.measure(f"mpk avg v(vpk) from={samples[0]:g} to={samples[-1]:g}",
                                        f"mth avg v(vth) from={samples[0]:g} to={samples[-1]:g}")
            return vpk - vth
        return self.kept(["margin", band, fing, temp, coil_q], make)

    def band_search(self, fing=15, temp=None, coil_q=None):
        """Successive approximation at vtune = vmid (band code up = frequency up): the highest band
        not above 3.2 GHz, then the nearer of it and the next (pinclock: architecture, section Logic)."""
        f = lambda b: self.frequency(b, fing, VMID, temp, coil_q)
        band = 0
        for bit in (8, 4, 2, 1):
            if f(band + bit) <= TARGET_HZ:
                band += bit
        if band < 15 and abs(f(band + 1) - TARGET_HZ) < abs(f(band) - TARGET_HZ):
            band += 1
        return band

    def trim(self, band, temp=None, coil_q=None):
        """The gain trim at this band (lowest_clearing). Returns (code, fail_amp, no_margin)."""
        return lowest_clearing(lambda code: self.clears(band, code, temp, coil_q, early=True))

    def band_check(self, band, fing):
        """The first cut's check at the trimmed code (design review R3): if the band's error is more
        than half the local band step, move one band and count again, at most two moves. The
        calibration now searches again instead (calibrate); kept for the benches that use it.
        Returns (band, frequency)."""
        f = self.frequency(band, fing, VMID)
        for _ in range(2):
            other = band - 1 if f > TARGET_HZ else band + 1
            if not 0 <= other <= 15:
                break
            f_other = self.frequency(other, fing, VMID)
            if abs(f - TARGET_HZ) <= abs(f - f_other) / 2:
                break
            band, f = other, f_other
        return band, f

    def calibrate(self, temp=None, coil_q=None):
        """The calibration (pinclock: architecture, section Changes after the first cut): band search
        at finger code 15, gain trim, band search again at the trimmed code. Returns (band, code,
        fail_amp, no_margin, the first search's band). The architecture's further step (the trim again
        where the band moved) is left to the logic: a second trim at another band can move the code,
        and one code step moves the frequency by about one band step (the oscillator notes)."""
        first = self.band_search(15, temp, coil_q)
        fing, fail_amp, no_margin = self.trim(first, temp, coil_q)
        band = self.band_search(fing, temp, coil_q)
        return band, fing, fail_amp, no_margin, first

    def curve(self, band, fing, temp=None, coil_q=None):
        """Static tuning curve: a run from rest at each vtune of CURVE; the band's runs use 50 steps a
        cycle of its highest frequency (its first point). Returns the frequencies (Hz)."""
        f = [self.frequency(band, fing, CURVE[0], temp, coil_q)]
        step = min(max(1 / (STEPS_A_CYCLE * f[0]), STEP), 6.9e-12)
        return f + [self.frequency(band, fing, v, temp, coil_q, step) for v in CURVE[1:]]

    def close(self):
        self.sim.close()
        self.fsim.close()


def deck_text(sim):
    """A session's deck as the store keys it: the header, the netlist and the tree by name, not by path."""
    header, netlist, _ = environment()
    text = (sim.folder / f"{sim.name}.sp").read_text()
    return text.replace(str(header), "@HEADER@").replace(str(netlist), "@NETLIST@").replace(str(ROOT), "@ROOT@")


def slopes(f):
    """Slope between adjacent static points in the design's direction (Kvco < 0), MHz/V."""
    return [-(f[k + 1] - f[k]) / (CURVE[k + 1] - CURVE[k]) / 1e6 for k in range(len(f) - 1)]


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
    """Calibration as the logic does it, then every band's static curve at the trimmed code."""
    osc = Oscillator(vdd)
    search = osc.band_search(15)
    fing, fail_amp, no_margin = osc.trim(search)
    margin15 = osc.margin(search, 15)
    print(f"search_band = {search}")
    print(f"finger_code = {fing}")
    print(f"fail_amp = {fail_amp}")
    print(f"no_margin = {no_margin}")
    print(f"margin_code15_mv = {margin15 * 1e3:.1f}")
    curves = [osc.curve(b, fing) for b in range(16)]
    # band search again at the trimmed code: its runs are the curves' points at vmid
    band = osc.band_search(fing)
    print(f"band_code = {band}")
    lows, highs, mins, maxs = [], [], [], []
    for b, f in enumerate(curves):
        s = slopes(f)
        lows.append(min(f))
        highs.append(max(f))
        mins.append(min(s))
        maxs.append(max(s))
        print(f"band{b}_low_ghz = {lows[-1] / 1e9:.4f}")
        print(f"band{b}_high_ghz = {highs[-1] / 1e9:.4f}")
        print(f"band{b}_kvco_min_mhz_v = {mins[-1]:.1f}")
        print(f"band{b}_kvco_max_mhz_v = {maxs[-1]:.1f}")
        print(f"band{b}_points_ghz = " + " ".join(f"{x / 1e9:.4f}" for x in f))
    print(f"f_min_ghz = {min(lows) / 1e9:.4f}")
    print(f"f_max_ghz = {max(highs) / 1e9:.4f}")
    print(f"overlap_min_mhz = {min(highs[b] - lows[b + 1] for b in range(15)) / 1e6:.2f}")
    print(f"kvco_min_mhz_v = {min(mins):.2f}")
    print(f"kvco_max_mhz_v = {max(maxs):.2f}")
    # F4: the spread of the gain over 0.4-1.4 V, worst band
    print(f"kvco_ratio_max = {max(mx / mn if mn > 0 else float('inf') for mn, mx in zip(mins, maxs)):.2f}")
    # the calibrated band: where it meets 3.2 GHz, the gain there and the local band step
    f = curves[band]
    print(f"f_vmid_ghz = {f[CURVE.index(VMID)] / 1e9:.4f}")
    if min(f) <= TARGET_HZ <= max(f):
        at = float(np.interp(-TARGET_HZ, [-x for x in f], CURVE))
        k = int(min(max(np.searchsorted(CURVE, at) - 1, 0), len(CURVE) - 2))
        print(f"vtune_lock_v = {at:.4f}")
        print(f"kvco_lock_mhz_v = {slopes(f)[k]:.1f}")
    else:
        print("# the calibrated band does not reach 3.2 GHz inside 0.4-1.4 V: no vtune_lock_v")
    i = CURVE.index(VMID)
    kmid = (curves[band][i - 1] - curves[band][i + 1]) / 0.2 / 1e6
    steps = [curves[b + 1][i] - curves[b][i] for b in range(max(band - 1, 0), min(band + 1, 15))]
    print(f"kvco_vmid_mhz_v = {kmid:.1f}")
    print(f"band_step_mhz = {max(steps) / 1e6:.2f}")
    # F3: half a band step at 3.2 GHz over the gain at vmid, at most 0.1 V
    print(f"half_step_v = {max(steps) / 2e6 / kmid:.4f}")
    vosc, vclk = headroom()
    print(f"vosc_at_1v695 = {vosc:.4f}")
    print(f"vclk_at_1v695 = {vclk:.4f}")
    print(f"headroom_osc_v = {1.695 - vosc:.4f}")
    print(f"headroom_clk_v = {1.695 - vclk:.4f}")
    print(f"osc_runs = {osc.runs}")
    print(f"# oscillator bench runs taken from the store: {osc.store.taken}")
    osc.close()
    with open(osc.fsim.folder / "curves.txt", "w") as out:
        out.write(f"# static tuning curves at finger code {fing}: vtune then GHz of bands 0-15 (benches/pllbench/oscillator.py)\n")
        for k, v in enumerate(CURVE):
            out.write(f"{v:.2f} " + " ".join(f"{curves[b][k] / 1e9:.5f}" for b in range(16)) + "\n")
