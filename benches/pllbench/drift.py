"""Second review of the plan, case 1: drift after calibration; mode `drift`.

At the corner's process and supply, the calibration of the architecture (band search at finger
code 15, gain trim, band search again at the trimmed code; pinclock: architecture, section Changes
after the first cut) runs at one temperature extreme; with those codes kept, the bench finds the
vtune that gives 3.2 GHz at the other extreme, and then the same the other way round. The coil's
Q follows the temperature as the corners give it (pinclock: specification, section Definitions):
11.5 at -40 C, 8.5 at 125 C. Temperature and Q change inside one ngspice run (`option temp` after
`reset`; benches/pllbench/oscillator.py); the varactor bias node vd, printed at both ends, shows
that the temperature moved.

The figure is the vtune, in 0.4-1.4 V when the codes still reach 3.2 GHz. Where they do not, the
figure is the line through the last two points carried past the end it ran into (below 0.4 or above
1.4 V), so it fails its row; it is never a value inside the window."""

from .oscillator import VMID, Oscillator
from .spice import TARGET_HZ

COLD = (-40.0, 11.5)       # temperature (C) and coil Q
HOT = (125.0, 8.5)
LOW, HIGH = 0.4, 1.4
TOLERANCE = 1e6            # the search stops within 1 MHz of 3.2 GHz


def vtune_for(osc, band, fing, temp, coil_q):
    """vtune at which these codes give 3.2 GHz (frequency falls with vtune): secant steps from vmid,
    kept inside 0.4-1.4 V; past an end that does not reach 3.2 GHz, the line through that end and
    the point before it, carried past the end."""
    f = lambda v: osc.frequency(band, fing, v, temp, coil_q)
    pts = [(VMID, f(VMID))]
    v = VMID + (0.25 if pts[0][1] > TARGET_HZ else -0.25)
    pts.append((v, f(v)))
    for _ in range(6):
        (v0, f0), (v1, f1) = pts[-2], pts[-1]
        if abs(f1 - TARGET_HZ) < TOLERANCE:
            return v1
        slope = (f1 - f0) / (v1 - v0) if f1 != f0 else -1e8
        v = v1 + (TARGET_HZ - f1) / slope if slope < 0 else (v1 + (0.1 if f1 > TARGET_HZ else -0.1))
        if v <= LOW or v >= HIGH:
            end = LOW if v <= LOW else HIGH
            fe = f(end)
            if (end == LOW and fe >= TARGET_HZ) or (end == HIGH and fe <= TARGET_HZ):
                v = end + (0.02 if end == LOW else -0.02)  # reachable: the secant continues inside
            else:
                inner = round(end + (0.1 if end == LOW else -0.1), 4)
                fi = f(inner)
                past = end + (TARGET_HZ - fe) * (end - inner) / (fe - fi) if fe != fi else end
                # never inside the window
                return min(past, LOW - 0.001) if end == LOW else max(past, HIGH + 0.001)
        pts.append((v, f(v)))
    (v0, f0), (v1, f1) = pts[-2], pts[-1]
    return v1 + (TARGET_HZ - f1) * (v1 - v0) / (f1 - f0)


def drift(vdd):
    osc = Oscillator(vdd)
    for name, cal, run in (("hot_from_cold", COLD, HOT), ("cold_from_hot", HOT, COLD)):
        band, fing, fail_amp, no_margin, first = osc.calibrate(*cal)
        f_cal = osc.frequency(band, fing, VMID, *cal)
        f_run = osc.frequency(band, fing, VMID, *run)
        v = vtune_for(osc, band, fing, *run)
        print(f"{name}_first_band = {first}")
        print(f"{name}_band = {band}")
        print(f"{name}_finger_code = {fing}")
        print(f"{name}_fail_amp = {fail_amp}")
        print(f"{name}_f_vmid_cal_ghz = {f_cal / 1e9:.4f}")
        print(f"{name}_f_vmid_run_ghz = {f_run / 1e9:.4f}")
        print(f"{name}_drift_mhz = {(f_run - f_cal) / 1e6:.1f}")
        print(f"{name}_vd_cal_v = {osc.bias(band, fing, VMID, *cal)[0]:.4f}")
        print(f"{name}_vd_run_v = {osc.bias(band, fing, VMID, *run)[0]:.4f}")
        print(f"vtune_{name}_v = {v:.4f}")
    print(f"osc_runs = {osc.runs}")
    print(f"# oscillator bench runs taken from the store: {osc.store.taken}")
    osc.close()
