"""Mode `pushing`: the oscillator's pushing split by path, at the trimmed code (benches/pushing.sp).

The calibration as the noise bench does it (model.bench_calibration on the oscillator bench) gives
the band and the trimmed finger code. This module then generates osc_core_paths from the osc_core
that $SIGNOFF_NETLIST holds (the drawn core's extraction, parallel devices merged): every device
whose terminal is on vosc is sorted by its terminals into one path, and that terminal moves to the
path's own port. The wiring capacitors to vosc stay on vosc (path wire).

    pair      the PMOS pairs' bodies
    switch    the finger switches: the pairs' sources through them, against the swing
    inverter  the finger switches' gate inverters (fb and fv)
    bias      the varactor's bias: the devices on vd or va (the diode xpb, the follower xnf)
    well      the varactor's well: the bodies of the devices whose gate is a varactor gate
    band      the band bits' inverters, which put vosc on the switches' gates (units in) and on
              their drains and sources (units out)
    tank      the tank's DC path to vosc (the resistor from tp)
    wire      vosc itself: the wiring capacitors only

On the core alone on the coil (no regulator, peak detector or tank buffer), at vtune = vmid, each
run from rest: one with every source at vosc's level, one for each path with its source STEP_VOLTS
higher, and one with all of them higher. Prints each path's pushing (MHz/V), their sum, the whole
(all sources stepped) and the varactor's bias nodes' slopes against vosc.

Then the same core with the bias's devices on vosc replaced by ideal sources: vd at its measured
level and slope, va at its measured level with a slope of VA_SLOPES against vosc_bias: the pushing
(all sources stepped) that a bias of part A with that slope would leave.

Mode `pushing_tail` (an estimate with an ideal bias): the same core with the finger switches made current
sources. The switches' gate inverters keep their PMOS on vosc_inverter, but their NMOS source, the switches'
on-state gate level, moves from vss to its own port on path gate, an ideal source at vosc - VBIAS that steps
with vosc: the switch's Vsg in the on state is VBIAS instead of vosc. For the base and for each VBIAS in
TAIL_VBIAS, at the trimmed code: the small-signal excess gain (Re(Y) at the tank's resonance with the
fingers on against all fingers off, at the operating point), the current from the switches' path at rest,
whether the core starts from rest, its tank swing and frequency, and the pushing by path, their sum and the
whole (every source stepped, the gate's too). Where the swing falls short of the base's, the lowest code
above the trimmed one that restores it (16: none), with its excess gain, shift and whole pushing."""

import re

from .model import Tank, bench_calibration
from .oscillator import VMID
from .spice import ROOT, Ngspice, SimulationFailed, environment

PATHS = ("pair", "switch", "inverter", "bias", "well", "band", "tank", "wire")
TAIL_PATHS = PATHS + ("gate",)
TAIL_VBIAS = (0.55, 0.70, 0.85, 1.00, 1.15)   # the switches' on-state Vsg, against vosc in the base
STEP_VOLTS = 0.01
VA_SLOPES = (1.0, 2.0, 3.0)
LENGTH = 31e-9          # from rest: the gate network settles by 20 ns on an ideal vosc
COUNT_FROM = 20e-9
PERIODS = 32
SETTLED = 5e-9          # the swing's last stretch: kept, not still growing or falling
AC = "ac lin 2001 1.5e9 6e9"
TIME_STEP = 5.5e-12
GATES = {"gap", "gan", "gbp", "gbn"}
BIAS_NODES = {"vd", "va"}


def classify(nodes, model):
    """The path of a device with a terminal on vosc, from its terminals."""
    if model.startswith("sky130_fd_pr__res"):
        return "tank" if {"tp", "tn"} & set(nodes) else "bias"
    if BIAS_NODES & set(nodes):
        return "bias"
    drain, gate, source, body = nodes
    if gate in GATES:
        return "well"
    if re.fullmatch(r"b[gv]\d", drain):
        return "band"
    if gate in ("tp", "tn"):
        return "pair"
    return "switch" if re.fullmatch(r"sp\d", drain) or re.fullmatch(r"sp\d", source) else "inverter"


def split_core(cells, held=None, tail=False):
    """osc_core_paths: osc_core's text from `cells` with each vosc terminal on its path's port.
    held = (vd, vd's slope, va, va's slope): the bias's devices on vosc left out, vd and va ideal
    sources at those levels moving with vosc_bias at those slopes. tail: the switches' gate inverters'
    NMOS sources on port vosc_gate (left unconnected inside otherwise)."""
    text = cells.read_text()
    found = re.search(r"(?ms)^\.subckt osc_core (.*?)$(.*?)^\.ends", text)
    if not found:
        raise SimulationFailed(f"no osc_core in {cells}")
    ports, body = found.group(1).split(), found.group(2)
    lines, moved = [], {path: 0 for path in PATHS}
    gated = 0
    for line in body.splitlines():
        words = line.split()
        if tail and len(words) > 4 and words[0][0] in "xX" and re.fullmatch(r"fb\d", words[1]) \
                and words[3] == "vss" and "nfet" in line:
            words[3] = "vosc_gate"
            gated += 1
            line = " ".join(words)
        if words and words[0][0] in "xX" and "vosc" in words:
            model = next(w for w in words[1:] if w.startswith("sky130_fd_pr__"))
            count = words.index(model) - 1
            nodes = words[1:1 + count]
            path = classify(nodes, model)
            words = [words[0]] + [f"vosc_{path}" if n == "vosc" else n for n in nodes] + words[1 + count:]
            moved[path] += 1
            line = " ".join(words)
            if held and path == "bias":
                continue
        lines.append(line)
    if held:
        vd, vd_slope, va, va_slope = held
        lines += [f"Bvd vd vss V = {vd:.5f} + {vd_slope:.4f} * (v(vosc_bias) - {{vosc_v}})",
                  f"Bva va vss V = {va:.5f} + {va_slope:.4f} * (v(vosc_bias) - {{vosc_v}})"]
    if not all(moved[path] for path in PATHS if path != "wire"):
        raise SimulationFailed(f"a path has no device: {moved}")
    if tail and gated != 4:
        raise SimulationFailed(f"{gated} switch gate inverters' NMOS found, not 4")
    moved["gate"] = gated
    at = ports.index("vosc") + 1
    ports[at:at] = [f"vosc_{path}" for path in TAIL_PATHS if path != "wire"]
    out = environment()[2] / ("osc_core_held.spice" if held else "osc_core_tail.spice" if tail else "osc_core_paths.spice")
    out.write_text("* generated by benches/pllbench/pushing.py from the extracted osc_core: vosc split by path\n"
                   f".subckt osc_core_paths {' '.join(ports)}\n" + "\n".join(lines) + "\n.ends osc_core_paths\n")
    return out, moved


def setup(sim, steps, band, code, vdd, vbias=0.0):
    """The sources `steps` ({path: volts}) above vosc's level, the gate's source VBIAS under it, the codes."""
    sim("destroy all",
        *(f"alterparam d{path} = {steps.get(path, 0.0):g}" for path in TAIL_PATHS), f"alterparam vbias = {vbias:g}",
        "reset",
        *(f"alter vb{k} dc = {vdd * ((band >> k) & 1)}" for k in range(4)),
        *(f"alter vf{k} dc = {vdd * ((code >> k) & 1)}" for k in range(4)),
        f"alter vtune dc = {VMID}")


def frequency(sim, steps, band, code, vdd, vbias=0.0):
    """From rest with the sources `steps` ({path: volts}) above vosc's level: the mean frequency of PERIODS
    periods from COUNT_FROM, and the bias nodes vd, va over them."""
    setup(sim, steps, band, code, vdd, vbias)
    sim(f"tran {TIME_STEP:g} {LENGTH:g} 0 {TIME_STEP:g}")
    ta, tb, vd, va = sim.measure(f"ta when v(vd)=0 rise=1 from={COUNT_FROM:g}",
                                 f"tb when v(vd)=0 rise={PERIODS + 1} from={COUNT_FROM:g}",
                                 f"vdm avg v(xosc.vd) from={COUNT_FROM:g}", f"vam avg v(xosc.va) from={COUNT_FROM:g}")
    if not 0 < tb - ta < PERIODS / 2e9:
        raise SimulationFailed(f"band {band}, code {code}: no oscillation ({tb - ta:g} s for {PERIODS} periods)")
    return PERIODS / (tb - ta), vd, va


def swing(sim):
    """The last run's differential tank swing, half its peak to peak, over the counted periods and over
    their last SETTLED seconds."""
    whole, last = sim.measure(f"ppall pp v(vd) from={COUNT_FROM:g}", f"pplast pp v(vd) from={LENGTH - SETTLED:g}")
    return whole / 2, last / 2


def excess_gain(sim, band, code, vdd, vbias=0.0):
    """At the operating point with the sources at vosc's level: Re(Y) of the tank's port at its resonance
    (Im(Y) = 0) with the fingers at `code`, against Re(Y) there with every finger off (the tank's own loss):
    (G0 - Gcode) / G0; and the current from the switches' path at rest."""
    def port(code, at=None):
        setup(sim, {}, band, code, vdd, vbias)
        find = ["meas ac fr when bi=0", "meas ac gr find gt at=fr"] if at is None else [f"meas ac gr find gt at={at:g}"]
        text = sim("op", "let irest = -i(vswitch)", "print irest", AC, "let y = 0.5 / v(vd)",
                   "let bi = imag(y)", "let gt = real(y)", *find)
        found = dict(re.findall(r"(?m)^\s*(irest|fr|gr)\s+=\s+([-+0-9.eE]+)", text))
        if len(found) != (3 if at is None else 2):
            raise SimulationFailed(f"excess gain, code {code}, vbias {vbias:g}: no resonance; see {sim.log.name}")
        return float(found.get("fr", at or 0)), float(found["gr"]), float(found["irest"])
    fr, g_code, rest = port(code)
    _, g_off, _ = port(0, fr)
    return (g_off - g_code) / g_off, fr, rest


def trimmed_deck(vdd):
    """The codes of the oscillator bench's calibration, the core's netlist and its deck split by path."""
    tank = Tank(vdd)
    cal = bench_calibration(tank)
    tank.close()
    if cal.fail_amp:
        raise SimulationFailed("the gain trim found no code that clears (fail_amp): no trimmed code to judge")
    print(f"band_code = {cal.band}")
    print(f"finger_code = {cal.finger}")
    _, netlist, _ = environment()
    paths, moved = split_core(netlist)
    sim = Ngspice("pushing", {"PATHS": paths}, source=ROOT / "benches" / "pushing.sp")
    return cal.band, cal.finger, netlist, moved, sim


def pushing(vdd):
    band, code, netlist, moved, sim = trimmed_deck(vdd)
    print("devices_by_path: " + ", ".join(f"{path} {count}" for path, count in moved.items()))
    f0, vd0, va0 = frequency(sim, {}, band, code, vdd)
    print(f"f0_ghz = {f0 / 1e9:.5f}")
    print(f"vd_v = {vd0:.4f}")
    print(f"va_v = {va0:.4f}")
    total = 0.0
    for path in PATHS:
        f, vd, va = frequency(sim, {path: STEP_VOLTS}, band, code, vdd)
        k = (f - f0) / STEP_VOLTS
        total += k
        print(f"pushing_{path}_mhz_v = {k / 1e6:.1f}")
        if path == "bias":
            vd_slope = (vd - vd0) / STEP_VOLTS
            print(f"vd_slope = {vd_slope:.3f}")
            print(f"va_slope = {(va - va0) / STEP_VOLTS:.3f}")
    f, _, _ = frequency(sim, {path: STEP_VOLTS for path in PATHS}, band, code, vdd)
    sim.close()
    print(f"pushing_sum_mhz_v = {total / 1e6:.1f}")
    print(f"pushing_all_mhz_v = {(f - f0) / STEP_VOLTS / 1e6:.1f}")
    # part A's gates on an ideal source with a steeper slope
    for slope in VA_SLOPES:
        held, _ = split_core(netlist, (vd0, vd_slope, va0, slope))
        sim = Ngspice("pushing_held", {"PATHS": held}, source=ROOT / "benches" / "pushing.sp")
        f_base, _, _ = frequency(sim, {}, band, code, vdd)
        f, _, _ = frequency(sim, {path: STEP_VOLTS for path in PATHS}, band, code, vdd)
        sim.close()
        print(f"pushing_va_slope{slope:g}_mhz_v = {(f - f_base) / STEP_VOLTS / 1e6:.1f}")


def tail_figures(sim, tag, band, code, vdd, vbias, paths):
    """One core's figures at the trimmed code, printed under `tag`: excess gain, current at rest, start,
    swing, frequency, and the pushing by path, their sum and the whole. Returns the frequency and the swing
    (None when it does not start)."""
    gain, f_start, rest = excess_gain(sim, band, code, vdd, vbias)
    print(f"{tag}_excess_gain = {gain:.3f}")
    print(f"{tag}_f_start_ghz = {f_start / 1e9:.4f}")
    print(f"{tag}_i_rest_ma = {rest * 1e3:.3f}")
    try:
        f0, _, _ = frequency(sim, {}, band, code, vdd, vbias)
    except SimulationFailed:
        print(f"{tag}_starts = 0")
        return None, None
    whole, last = swing(sim)
    print(f"{tag}_starts = 1")
    print(f"{tag}_f0_ghz = {f0 / 1e9:.5f}")
    print(f"{tag}_swing_v = {whole:.4f}")
    print(f"{tag}_swing_last_v = {last:.4f}")
    total = 0.0
    for path in paths:
        f, _, _ = frequency(sim, {path: STEP_VOLTS}, band, code, vdd, vbias)
        k = (f - f0) / STEP_VOLTS
        total += k
        print(f"{tag}_pushing_{path}_mhz_v = {k / 1e6:.1f}")
    f, _, _ = frequency(sim, {path: STEP_VOLTS for path in paths}, band, code, vdd, vbias)
    print(f"{tag}_pushing_sum_mhz_v = {total / 1e6:.1f}")
    print(f"{tag}_pushing_all_mhz_v = {(f - f0) / STEP_VOLTS / 1e6:.1f}")
    return f0, last


def code_kept(sim, tag, band, code, vdd, vbias, target, f_base):
    """Above the trimmed code, the lowest code whose swing reaches `target` (the base's at the trimmed code),
    with its excess gain, frequency shift against the base and whole pushing."""
    for up in range(code + 1, 16):
        try:
            f0, _, _ = frequency(sim, {}, band, up, vdd, vbias)
        except SimulationFailed:
            continue
        if swing(sim)[1] >= target:
            break
    else:
        print(f"{tag}_code_kept = 16")
        return
    f, _, _ = frequency(sim, {path: STEP_VOLTS for path in TAIL_PATHS}, band, up, vdd, vbias)
    print(f"{tag}_code_kept = {up}")
    print(f"{tag}_code_kept_excess_gain = {excess_gain(sim, band, up, vdd, vbias)[0]:.3f}")
    print(f"{tag}_code_kept_shift_mhz = {(f0 - f_base) / 1e6:.1f}")
    print(f"{tag}_code_kept_pushing_all_mhz_v = {(f - f0) / STEP_VOLTS / 1e6:.1f}")


def pushing_tail(vdd):
    band, code, netlist, _, sim = trimmed_deck(vdd)
    # the base: the switches' gates at vss in the on state; and its swing one code below, the lowest that
    # cleared the trim's threshold
    f_base, swing_base = tail_figures(sim, "base", band, code, vdd, 0.0, PATHS)
    if f_base is None:
        raise SimulationFailed(f"band {band}, code {code}: the base core does not start")
    frequency(sim, {}, band, code - 1, vdd)
    print(f"base_swing_code_below_v = {swing(sim)[1]:.4f}")
    sim.close()
    # the switches as current sources: their on-state gate at vosc - vbias
    paths, moved = split_core(netlist, tail=True)
    print("devices_by_path: " + ", ".join(f"{path} {count}" for path, count in moved.items()))
    sim = Ngspice("pushing_tail", {"PATHS": paths}, source=ROOT / "benches" / "pushing.sp")
    for vbias in TAIL_VBIAS:
        tag = f"tail{round(vbias * 1000)}"
        f, last = tail_figures(sim, tag, band, code, vdd, vbias, TAIL_PATHS)
        if f is not None:
            print(f"{tag}_shift_mhz = {(f - f_base) / 1e6:.1f}")
        if f is None or last < swing_base:
            code_kept(sim, tag, band, code, vdd, vbias, swing_base, f_base)
    sim.close()
