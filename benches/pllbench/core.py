"""Mode `core`: the drawn oscillator core alone (benches/core.sp) on its extracted netlist, with the
coil and an ideal 1.40 V vosc, at finger code 15; each point a run from rest (the oscillator
bench's runs, Oscillator.frequency). Prints coverage_margin_mhz: the smaller of 3120 MHz minus
band 0's lowest frequency and band 15's highest frequency minus 3280 MHz (row core_coverage of the
core's configuration).

Points: every band, 0 to 15, at both ends of vtune, 0.4 and 1.4 V: 32 runs. Band 0's lowest
frequency is the lower of its two ends and band 15's highest the higher of its two; the bench also
prints the lowest and highest over every band (f_min_ghz, f_max_ghz) and how many band ends do not
lie above the same end of the band below (band_order_misses): 0 when the band code moves the
frequency up over the whole range, as the logic's search assumes.

Netlist: $SIGNOFF_NETLIST holds Magic's extraction as signoff writes it, every finger of a
multi-finger MOS and every MIM unit its own device (772 transistors); a run from rest on it costs
about 17 CPU-seconds against 1 on the schematic. The bench first merges the parallel devices
(layout/merge_parallel.py, the same step `make extract` applies for the whole PLL's benches) into
$SIGNOFF_DIR/cells_merged.spice and runs that: the same circuit, as the layout-versus-schematic
match groups it, at about the schematic's cost, so the 32 points fit in the bench's 2 CPU-minutes."""

import subprocess
import sys

from .oscillator import Oscillator
from .spice import ROOT, Ngspice, SimulationFailed, environment

BANDS = range(16)
VTUNE = (0.4, 1.4)
FINGERS = 15
BAND_LOW_MHZ = 3120.0      # the band plan's span: 3.2 GHz less and plus 2.5%
BAND_HIGH_MHZ = 3280.0


def merged_netlist():
    """$SIGNOFF_NETLIST with its parallel devices merged, written into $SIGNOFF_DIR."""
    _, netlist, folder = environment()
    merged = folder / "cells_merged.spice"
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_parallel.py"), str(netlist), str(merged)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not merged.is_file():
        raise SimulationFailed(f"layout/merge_parallel.py on {netlist}: {(done.stderr or done.stdout).strip()}")
    return merged


class Core(Oscillator):
    """The oscillator bench's runs from rest (Oscillator.start and .frequency) on the core's own
    deck: one ngspice process, no comparator."""

    def __init__(self, vdd, netlist):
        self.vdd, self.runs, self.freqs, self.biases = vdd, 0, {}, {}
        self.fsim = Ngspice("core", {"NETLIST": netlist}, source=ROOT / "benches" / "core.sp")
        self.sim = self.fsim
        self.state = {id(self.fsim): (None, None)}      # as Oscillator: the process's last (temp, coil Q)
        self.store = None                                 # its runs serve no other bench

    def close(self):
        self.fsim.close()


def core(vdd):
    osc = Core(vdd, merged_netlist())
    f = {(band, vtune): osc.frequency(band, FINGERS, vtune) for band in BANDS for vtune in VTUNE}
    osc.close()
    for (band, vtune), hz in f.items():
        print(f"band{band}_{vtune:.1f}v_ghz = {hz / 1e9:.4f}")
    misses = sum(f[(band, vtune)] <= f[(band - 1, vtune)] for band in BANDS if band for vtune in VTUNE)
    lowest = min(f[(0, vtune)] for vtune in VTUNE)
    highest = max(f[(15, vtune)] for vtune in VTUNE)
    print(f"f_min_ghz = {min(f.values()) / 1e9:.4f}")
    print(f"f_max_ghz = {max(f.values()) / 1e9:.4f}")
    print(f"band_order_misses = {misses}")
    low_margin = BAND_LOW_MHZ - lowest / 1e6
    high_margin = highest / 1e6 - BAND_HIGH_MHZ
    print(f"low_margin_mhz = {low_margin:.2f}")
    print(f"high_margin_mhz = {high_margin:.2f}")
    print(f"coverage_margin_mhz = {min(low_margin, high_margin):.2f}")
    print(f"core_runs = {osc.runs}")
