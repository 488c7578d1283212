"""The oscillator bench (benches/osc.sp): the oscillator on its regulator with its peak detector,
comparator and tank load; the searches of the logic on it, and mode `tuning`."""

import re

import numpy as np

from .spice import REF_PERIOD, TARGET_HZ, Ngspice, SimulationFailed, read_columns, rising

STEP = 6e-12           # the largest time step: 52 a cycle at 3.2 GHz (50 asked)
TRIM_STEP = 10e-12     # amplitude runs: 31 a cycle, enough for an envelope
KICK_FROM = 18e-9      # frequency runs: settled from rest by 18 ns, counted to 30 ns
FREQ_LENGTH = 30e-9
TRIM_SETTLE = 200e-9   # gain trim: each candidate settles 200 ns, then amp_ok 8 of 8 samples
SWEEP_SETTLE = 12e-9   # band sweep: from rest at vtune 0.4 V, settled by 12 ns (peak_det settles in 16 ns
SWEEP_RAMP = 25e-9     # from rest at its trimmed code, the amplitude before it), then 0.4 to 1.4 V in 25 ns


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


