"""Writes the datasheet's tables of figures from a sign-off run's values.

    python3 doc/datasheet.py RUN_FOLDER "RUN NAME"

RUN_FOLDER is the spec folder of `signoff run signoff/pinclock.toml` (build/signoff/pinclock/spec,
whose values.csv holds every row's figure at each corner and sample, and the netlist it ran on);
RUN NAME says which run it was. The rows, limits and units come from signoff/pinclock.toml and the
file it includes. The tables replace what lies between the two marker lines in doc/datasheet.md.
"""

import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
BEGIN = "<!-- tables written by doc/datasheet.py: do not edit by hand -->"
END = "<!-- end of the tables written by doc/datasheet.py -->"
# rows that set the model against the transistor deck
AGAINST = {name: "model against the transistor deck, extracted core"
           for name in ("model_peak_error", "model_settling", "model_codes_agree")}
# what each bench's figures are: its own mode of benches/pll.py, or a unit bench
KIND = {"tuning": "transistors", "loop": "transistors", "spur": "transistors", "drift": "transistors",
        "noise": "noise budget (estimate)", "model": "model from transistor blocks",
        "logic": "RTL", "flow": "routed layout", "osc_core": "drawn layout"}


def rows(config):
    """Every [[spec]] of the configuration and the file it includes, in order."""
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return limits.get("spec", []) + config.get("spec", [])


def number(text):
    """A figure as the table shows it: whole numbers bare, others to five significant digits."""
    value = float(text)
    return f"{value:.0f}" if value == round(value) and abs(value) < 1e6 else f"{value:.5g}"


def limit(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"≥ {row['min']:g}{unit}"
    if "max" in row:
        return f"≤ {row['max']:g}{unit}"
    return "printed"


def holding_core(config):
    """The command benches that hold the oscillator core: they simulate its extraction."""
    return {bench["name"] for bench in config.get("bench", []) if "osc_core" in bench.get("cell", [])}


def netlist(bench, kind, nets, core):
    """What the row's figures ran on: the bench's kind, and the core's extraction where it holds it."""
    if kind.startswith("unit"):
        kind = "transistors (unit bench)"
    if "extracted" in nets or bench in core:
        return f"{kind}, extracted core"
    return kind


def tables(folder):
    values = defaultdict(dict)
    nets = defaultdict(set)
    with open(folder / "values.csv") as handle:
        for record in csv.DictReader(handle):
            values[record["row"]][record["where"]] = record["value"]
            nets[record["row"]].add(record["netlist"])
    lines = ["| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist |", "|---|---|---|---|---|---|---|"]
    sampled = []
    config = tomllib.loads((ROOT / "signoff" / "pinclock.toml").read_text())
    core = holding_core(config)
    for row in rows(config):
        name = row["name"]
        got = values.get(name, {})
        bench = row["figure"].split(".")[0]
        kind = AGAINST.get(name) or netlist(bench, KIND.get(bench, bench), nets.get(name, set()), core)
        if row.get("samples"):
            sampled.append((row, got, kind))
            continue
        judged = row.get("corners", CORNERS)
        cells = [number(got[corner]) if corner in got else "no value" if corner in judged else "—"
                 for corner in CORNERS]
        if got and not set(got) & set(CORNERS):
            # a figure of the layout, judged at no corner
            cells = ["; ".join(f"{number(v)} ({where})" for where, v in got.items()), "", "", ""]
        label = f"{name} (stretch)" if row.get("stretch") else name
        lines.append(f"| {label} | {limit(row)} | " + " | ".join(cells) + f" | {kind} |")
    for row, got, kind in sampled:
        figures = [float(v) for v in got.values()]
        span = (f"{number(min(figures))} to {number(max(figures))} over {len(figures)} samples" if figures
                else "not measured")
        lines.append(f"| {row['name']} | {limit(row)} | {span} | | | | {kind} |")
    return "\n".join(lines)


def printed(folder, bench, corner, name):
    """A figure that a bench printed at a corner (its command.log), or a dash."""
    log = folder / bench / corner / "command.log"
    found = re.findall(rf"(?m)^{name} = (\S+)$", log.read_text()) if log.is_file() else []
    return found[-1] if found else "—"


# figures that the benches print beside the rows: (bench, name printed, what it is)
PRINTED = (
    ("tuning", "kvco_lock_mhz_v", "oscillator gain at the locked point, oscillator bench, in the design's direction (MHz/V)"),
    ("loop", "kvco_cal_mhz_v", "oscillator gain at the calibrated point, deck (MHz/V)"),
    ("tuning", "headroom_osc_v", "ldo_osc across its pass device at vdd 1.695 V (V)"),
    ("tuning", "headroom_clk_v", "ldo_clk across its pass device at vdd 1.695 V (V)"),
    ("model", "pump_gain_lock_ua", "detector and pump: charge a second of error in lock (uA)"),
    ("model", "pump_e_lock_ps", "detector and pump: static phase offset in lock (ps)"),
    ("loop", "power_mw", "power from vdd, locked, 200 fF on clk_out (mW)"),
    ("loop", "peak_phase_error_ps", "peak phase error after a 0.5 ns reference step, deck (ps)"),
    ("loop", "settling_ns", "settling within 20% of the step, deck (ns)"),
    ("model", "clk_out_swing_v", "clk_out's swing in the supply bench's path deck (V)"),
    ("spur", "kvco_mhz_v", "oscillator gain at the spur bench's locked point (MHz/V)"),
    ("spur", "static_offset_ps", "static phase offset in the spur bench's lock (ps)"),
    ("spur", "ripple_pp_mv", "vtune's ripple over a reference period, drift removed (mV pp)"),
)


def others(folder):
    lines = ["| Figure | tt | ss_hot | ss_cold | ff_cold |", "|---|---|---|---|---|"]
    for bench, name, what in PRINTED:
        lines.append(f"| {what} | " + " | ".join(printed(folder, bench, c, name) for c in CORNERS) + " |")
    return "\n".join(lines)


def codes(folder):
    lines = ["| Corner | Oscillator bench: band, trimmed finger code | Model with the logic: band, finger code "
             "| Transistor deck's searches: band, finger code | Calibrated vtune on the deck (V) |",
             "|---|---|---|---|---|"]
    for corner in CORNERS:
        pair = [", ".join(printed(folder, bench, corner, key) for key in ("band_code", "finger_code"))
                for bench in ("tuning", "model", "loop")]
        lines.append(f"| {corner} | " + " | ".join(pair) + f" | {printed(folder, 'loop', corner, 'vtune_cal_v')} |")
    return "\n".join(lines)


def main():
    folder, run = Path(sys.argv[1]), sys.argv[2]
    if not (folder / "values.csv").is_file():
        sys.exit(f"datasheet.py: {folder}/values.csv is missing")
    path = ROOT / "doc" / "datasheet.md"
    text = path.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("datasheet.py: doc/datasheet.md has no marker lines")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    body = (f"Figures of {run}; a dash: the row is not judged at that corner; \"no value\": the run gave none.\n\n{tables(folder)}\n\n"
            f"The codes that the calibration picks, in the same run:\n\n{codes(folder)}\n\n"
            f"Figures that the benches print beside the rows, in the same run:\n\n{others(folder)}\n")
    path.write_text(f"{head}{BEGIN}\n{body}{END}{tail}")


if __name__ == "__main__":
    main()
