"""Mode `core`: the drawn oscillator core alone (benches/core.sp) on its extracted netlist, with the
coil and an ideal 1.40 V vosc, at finger code 15; each point a run from rest (the oscillator
bench's runs, Oscillator.frequency). Prints coverage_margin_mhz: the smaller of 3120 MHz minus
band 0's lowest frequency and band 15's highest frequency minus 3280 MHz (row core_coverage of the
core's configuration).

Points: bands 0 and 15 at both ends of vtune, 0.4 and 1.4 V, four runs. The capacitance rises with
vtune and falls with the band code over the whole range (the oscillator notes, section Tuning), so
band 0's lowest frequency is its point at 1.4 V and band 15's highest its point at 0.4 V; the other
end of each shows that the direction holds on the drawn core. Bands 1 to 14 are not run here: a run
on the extracted netlist (772 transistors, one a finger) costs about 17 CPU-seconds against 1 on the
schematic, so the 32 ends of all sixteen bands would take about 9 CPU-minutes a corner against the
bench's 2; the tuning bench sweeps every band on the extracted core in the whole PLL's configuration."""

from .oscillator import Oscillator
from .spice import ROOT, Ngspice

POINTS = [(0, 0.4), (0, 1.4), (15, 0.4), (15, 1.4)]     # (band, vtune)
FINGERS = 15
BAND_LOW_MHZ = 3120.0      # the band plan's span: 3.2 GHz less and plus 2.5%
BAND_HIGH_MHZ = 3280.0


class Core(Oscillator):
    """The oscillator bench's runs from rest (Oscillator.start and .frequency) on the core's own
    deck: one ngspice process, no comparator."""

    def __init__(self, vdd):
        self.vdd, self.runs, self.freqs, self.biases = vdd, 0, {}, {}
        self.fsim = Ngspice("core", {}, source=ROOT / "benches" / "core.sp")
        self.sim = self.fsim
        self.state = {id(self.fsim): (None, None)}      # as Oscillator: the process's last (temp, coil Q)

    def close(self):
        self.fsim.close()


def core(vdd):
    osc = Core(vdd)
    f = {point: osc.frequency(point[0], FINGERS, point[1]) for point in POINTS}
    osc.close()
    for (band, vtune), hz in f.items():
        print(f"band{band}_{vtune:.1f}v_ghz = {hz / 1e9:.4f}")
    lowest = min(f[(0, 0.4)], f[(0, 1.4)])
    highest = max(f[(15, 0.4)], f[(15, 1.4)])
    print(f"f_min_ghz = {lowest / 1e9:.4f}")
    print(f"f_max_ghz = {highest / 1e9:.4f}")
    low_margin = BAND_LOW_MHZ - lowest / 1e6
    high_margin = highest / 1e6 - BAND_HIGH_MHZ
    print(f"low_margin_mhz = {low_margin:.2f}")
    print(f"high_margin_mhz = {high_margin:.2f}")
    print(f"coverage_margin_mhz = {min(low_margin, high_margin):.2f}")
    print(f"core_runs = {osc.runs}")
