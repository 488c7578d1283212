"""Mode `core`: the drawn oscillator core alone (benches/core.sp) on its extracted netlist, with the
coil and an ideal 1.40 V vosc: finger code 15, every band at vtune 0.4, 0.9 and 1.4 V, each point a
run from rest (the oscillator bench's runs: Oscillator.frequency). Prints the frequencies and
coverage_margin_mhz: the smaller of 3120 MHz minus band 0's lowest frequency and band 15's highest
frequency minus 3280 MHz (row core_coverage of the core's configuration).

Three points a band, not the tuning bench's eleven: the capacitance rises with vtune at every
point of every band (the oscillator notes, section Tuning: the slope keeps its sign over 0.4-1.4 V
at every corner), so a band's lowest and highest frequencies lie at its ends; the middle point
shows the curve's shape and the gap between bands, and 48 runs keep the bench near its CPU
allocation of 2 minutes a corner."""

from .oscillator import Oscillator
from .spice import ROOT, Ngspice

VTUNE = [0.4, 0.9, 1.4]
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

    def close(self):
        self.fsim.close()


def core(vdd):
    osc = Core(vdd)
    curves = [[osc.frequency(band, FINGERS, v) for v in VTUNE] for band in range(16)]
    osc.close()
    for band, f in enumerate(curves):
        print(f"band{band}_points_ghz = " + " ".join(f"{x / 1e9:.4f}" for x in f))
    lows = [min(f) for f in curves]
    highs = [max(f) for f in curves]
    print(f"f_min_ghz = {lows[0] / 1e9:.4f}")
    print(f"f_max_ghz = {highs[15] / 1e9:.4f}")
    # gaps: band b's top against band b+1's bottom (positive: the bands overlap)
    print(f"overlap_min_mhz = {min(highs[b] - lows[b + 1] for b in range(15)) / 1e6:.2f}")
    low_margin = BAND_LOW_MHZ - lows[0] / 1e6
    high_margin = highs[15] / 1e6 - BAND_HIGH_MHZ
    print(f"low_margin_mhz = {low_margin:.2f}")
    print(f"high_margin_mhz = {high_margin:.2f}")
    print(f"coverage_margin_mhz = {min(low_margin, high_margin):.2f}")
    print(f"core_runs = {osc.runs}")
