#!/usr/bin/env python3
"""Draws pinclock's plots from a bench's run folder (this script is their generator).

    python3 doc/plots/plot.py tuning RUN_FOLDER doc/plots/tuning_tt.png "RUN"
    python3 doc/plots/plot.py lock RUN_FOLDER doc/plots/lock_tt.png "RUN"
    python3 doc/plots/plot.py tail RUN_FOLDER,RUN_FOLDER doc/plots/pushing_tail.png "RUN"

RUN_FOLDER is where a run of the bench left its files at tt (for `signoff sim signoff/pinclock.toml
BENCH --corner tt`, build/signoff/pinclock.sim.BENCH/spec/BENCH/tt); RUN names that run, and each
plot's title carries it. The tail plot takes the folders of bench pushing_tail at several corners,
with commas between them.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def rising(t, v, level):
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


def printed(folder):
    values = {}
    for line in (folder / "command.log").read_text().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name.strip()] = value.strip()
    return values


def tuning(folder, out, run):
    """The static tuning curves the tuning bench wrote (curves.txt: vtune, then each band's GHz)."""
    values = printed(folder)
    data = np.loadtxt(folder / "curves.txt")
    vt, bands = data[:, 0], data[:, 1:]
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for band in range(bands.shape[1]):
        ax.plot(vt, bands[:, band], "o-", ms=2, lw=1)
    ax.axhspan(3.12, 3.28, color="0.9", zorder=0, label="3.12-3.28 GHz, every corner")
    ax.set_xlabel("vtune (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(f"pinclock oscillator, 16 bands at finger code {values.get('finger_code', '?')}, tt, "
                 f"static points from rest\n{run}", fontsize=9)
    ax.legend(fontsize=8, loc="lower left")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def lock(folder, out, run):
    values = printed(folder)
    # loop.txt (benches/pllbench/loop.py): v(ref) v(xdut.refc) v(xdut.div) v(xdut.vtune) i(vdd) v(xdut.vosc)
    # v(xdut.vclk), each with its time column
    data = np.loadtxt(folder / "loop.txt")
    t, ref, refc, div, vtune, vclk = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 13]
    vdd, half = float(ref.max()), float(np.median(vclk)) / 2
    ref_edges, refc_edges, div_edges = rising(t, ref, vdd / 2), rising(t, refc, half), rising(t, div, half)
    start = float(values.get("loop_closed_ns", "0")) * 1e-9
    ref_edges = ref_edges[ref_edges > start]
    near = [div_edges[np.argmin(abs(div_edges - r))] for r in ref_edges]
    at_pin = [d - r for d, r in zip(near, ref_edges)]
    at_det = [d - refc_edges[np.argmin(abs(refc_edges - r))] for d, r in zip(near, ref_edges)]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    # vtune carries the varactors' ripple at twice the tank frequency: show its mean over each 1 ns
    grid = np.arange(start, t[-1], 1e-9)
    area = np.concatenate([[0], np.cumsum(np.diff(t) * (vtune[1:] + vtune[:-1]) / 2)])
    top.plot(grid[:-1] * 1e9, np.diff(np.interp(grid, t, area)) / 1e-9, lw=1)
    top.set_ylabel("vtune, 1 ns mean (V)")
    top.grid(alpha=0.3)
    bottom.plot(ref_edges * 1e9, np.array(at_pin) * 1e12, "o-", ms=3, lw=1, label="at the pins")
    bottom.plot(ref_edges * 1e9, np.array(at_det) * 1e12, "s-", ms=3, lw=1, label="at the detector")
    if "step_at_ns" in values:
        for ax in (top, bottom):
            ax.axvline(float(values["step_at_ns"]), color="0.5", lw=0.8, ls="--")
    bottom.axhspan(-1000, 1000, color="0.93", zorder=0)
    bottom.set_ylim(-1100, 1100)
    bottom.set_ylabel("divided - reference edge (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=8, loc="lower right")
    bottom.grid(alpha=0.3)
    top.set_title(f"pinclock whole loop on transistors, tt: band {values.get('band_code', '?')}, "
                  f"finger {values.get('finger_code', '?')}, 0.5 ns step, locked = {values.get('locked', '?')}\n"
                  f"{run}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


def tail(folders, out, run):
    """Pushing against swing at the trimmed code, for the switches' on-state Vsg of bench pushing_tail."""
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    for folder, colour in zip(str(folders).split(","), ("tab:blue", "tab:red")):
        folder = Path(folder)
        values = printed(folder)
        tags = sorted({k.split("_")[0] for k in values if k.startswith("tail") and k.endswith("_starts")},
                      key=lambda tag: int(tag[4:]))
        started = [tag for tag in tags if values[f"{tag}_starts"] == "1"]
        x = [float(values[f"{tag}_swing_last_v"]) for tag in started]
        y = [float(values[f"{tag}_pushing_all_mhz_v"]) for tag in started]
        ax.plot(x, y, "o-", color=colour, label=f"{folder.name}, switch Vsg from ideal bias")
        for tag, xi, yi in zip(started, x, y):
            ax.annotate(f"{int(tag[4:]) / 1000:.2f} V", (xi, yi), textcoords="offset points", xytext=(4, 4),
                        fontsize=7, color=colour)
        ax.plot(float(values["base_swing_last_v"]), float(values["base_pushing_all_mhz_v"]), "*", ms=12,
                color=colour, label=f"{folder.name}, base (Vsg = vosc)")
        ax.axvline(float(values["base_swing_code_below_v"]), color=colour, ls=":", lw=1)
    ax.axhspan(-80, 80, color="0.9", zorder=0, label="within 80 MHz/V")
    ax.set_xlabel("differential peak swing at the trimmed code (V); dotted: base one code below")
    ax.set_ylabel("pushing, all paths stepped (MHz/V)")
    ax.set_title(f"Finger switches as current sources (estimate)\n{run}", fontsize=8)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    {"tuning": tuning, "lock": lock, "tail": tail}[sys.argv[1]](Path(sys.argv[2]), Path(sys.argv[3]), sys.argv[4])
