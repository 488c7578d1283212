#!/usr/bin/env python3
"""pinclock's loop filter and pump current from the measured oscillator gain (design review R1, F12).

    python3 design/loop_filter.py KVCO_MHZ_V C_VTUNE_PF C_PUMP_PF

KVCO is the oscillator gain measured at tt at the calibrated point on the deck that runs (its size;
the sign is the pump's wiring), C_VTUNE the vtune node's own capacitance there (varactors with the
oscillator running, window comparators, wiring), C_PUMP the pump output's own. It prints the values
that blocks/lpf.spice and blocks/pinclock_analog.spice carry, with the crossover, the phase margin
and their spread.

The open-loop gain is G(s) = Icp/(2 pi) * Z(s) * 2 pi Kvco H(s) / (N s) * exp(-s Td), with Z(s) the
exact transimpedance from the pump's current to vtune:

    Z(s) = Zin(s) / (1 + s R3 C3),   1/Zin = s C2 + 1/(R1 + 1/(s C1)) + 1/(R3 + 1/(s C3))

Td half a reference period (the detector samples once a cycle) plus the reset pulse, and H(s) the
varactor's gate network (design review F12; pinclock: oscillator notes, section Gate network): each
varactor part sees vtune through its coupling capacitor Cc and its gate resistor, one pole-zero pair
H_i(s) = (1 + s tau_z) / (1 + s tau_p) with H_i(inf) = tau_z / tau_p = h_i (the part's high-frequency
level) and the geometric centre 1 / (2 pi sqrt(tau_z tau_p)) = fc_i; H = the parts' sum weighted by
their share of the gain at the locked point.
The plan's rules (pinclock: architecture, section Loop) are kept: C1/C2 >= 20 and C3 <= C2/5, with
C3 the whole capacitance at vtune, no capacitor added: C2 = 5 C3 (the pump's output included),
C1 = (alpha^2 - 1) C2 puts the zero at fc/alpha and the second pole near fc*alpha, R1 follows from
the zero, R3 puts the third pole ten times above the second, and Icp sets the crossover.
Icp is the detector and pump's gain in lock, the slope of their charge in a cycle against the phase
error (the model's qcp rows), not the pump's DC current: that slope is 0.66-0.83 of it over the
corners, so the pump's parameter in blocks/pinclock_analog.spice is set above the Icp printed here.
"""

import sys

import numpy as np

N = 32
TD = 5e-9 + 150e-12          # half of the 10 ns reference period, plus the reset pulse
FC = 1.95e6                  # centre of 1.3-2.7 MHz for a loop gain within +-30%
ALPHA = 4.8                  # C1/C2 = alpha^2 - 1 = 22
POLE3 = 10                   # third pole over the second
# the varactor's gate network at tt (pinclock: oscillator notes, section Gate network, unit run
# osc_core_gate): (share of the gain, high-frequency level, centre in Hz) for part A and part B
GATE = ((0.6, 0.881, 34.1e6), (0.4, 0.964, 32.0e6))


def gate(f):
    s = 2j * np.pi * f
    total = 0
    for share, level, centre in GATE:
        tau_p = 1 / (2 * np.pi * centre * np.sqrt(level))
        total = total + share * (1 + s * level * tau_p) / (1 + s * tau_p)
    return total


def transimpedance(f, r1, c1, c2, r3, c3):
    s = 2j * np.pi * f
    zin = 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3)))
    return zin / (1 + s * r3 * c3)


def open_loop(f, icp, kvco, values):
    s = 2j * np.pi * f
    return icp / (2 * np.pi) * transimpedance(f, *values) * 2 * np.pi * kvco * gate(f) / (N * s) * np.exp(-s * TD)


def crossover(icp, kvco, values):
    """Unity-gain frequency and phase margin, on a fine logarithmic grid."""
    f = np.logspace(4, 9, 20001)
    g = open_loop(f, icp, kvco, values)
    k = np.nonzero(abs(g) < 1)[0][0]
    fc = np.interp(0, [-np.log(abs(g[k - 1])), -np.log(abs(g[k]))], [f[k - 1], f[k]])
    return fc, 180 + np.degrees(np.angle(open_loop(fc, icp, kvco, values)))


def design(kvco, c_vtune, c_pump):
    c3 = c_vtune
    c2 = 5 * c3
    c1 = (ALPHA ** 2 - 1) * c2
    r1 = ALPHA / (2 * np.pi * FC * c1)
    r3 = 1 / (2 * np.pi * POLE3 * ALPHA * FC * c3)
    values = (r1, c1, c2, r3, c3)
    # the pump current that puts the crossover at FC, by bisection on the exact gain
    low, high = 1e-6, 5e-3
    for _ in range(60):
        icp = (low * high) ** 0.5
        low, high = (icp, high) if crossover(icp, kvco, values)[0] < FC else (low, icp)
    return icp, values


def main():
    kvco, c_vtune, c_pump = abs(float(sys.argv[1])) * 1e6, float(sys.argv[2]) * 1e-12, float(sys.argv[3]) * 1e-12
    icp, (r1, c1, c2, r3, c3) = design(kvco, c_vtune, c_pump)
    fc, pm = crossover(icp, kvco, (r1, c1, c2, r3, c3))
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"icp_ua = {icp * 1e6:.1f}")
    print(f"r1_kohm = {r1 / 1e3:.3f}")
    print(f"c1_pf = {c1 * 1e12:.3f}")
    print(f"c2_total_pf = {c2 * 1e12:.4f}")
    print(f"c2_mim_pf = {(c2 - c_pump) * 1e12:.4f}")
    print(f"r3_kohm = {r3 / 1e3:.3f}")
    print(f"c3_total_pf = {c3 * 1e12:.4f}")
    print(f"c3_mim_pf = {(c3 - c_vtune) * 1e12:.4f}")
    print(f"c1_over_c2 = {c1 / c2:.2f}")
    print(f"c3_over_c2 = {c3 / c2:.3f}")
    print(f"gate_phase_at_fc_deg = {np.degrees(np.angle(gate(fc))):.2f}")
    print(f"crossover_mhz = {fc / 1e6:.3f}")
    print(f"phase_margin_deg = {pm:.1f}")
    for scale in (0.7, 1.3):
        fcs, pms = crossover(icp * scale, kvco, (r1, c1, c2, r3, c3))
        print(f"gain_x{scale:g}: crossover_mhz = {fcs / 1e6:.3f}, phase_margin_deg = {pms:.1f}")
    # the capacitors together at their corners (MIM +-11.5%), the loop gain +-30% with them
    for cap in (0.885, 1.115):
        for scale in (0.7, 1.3):
            fcs, pms = crossover(icp * scale, kvco, (r1, c1 * cap, c2 * cap, r3, c3))
            print(f"caps_x{cap:g}_gain_x{scale:g}: crossover_mhz = {fcs / 1e6:.3f}, phase_margin_deg = {pms:.1f}")


if __name__ == "__main__":
    main()
