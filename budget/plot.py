"""Phase noise by source from a noise run's noise_sources.txt (budget/spectra.py's format), an
estimate: python3 budget/plot.py RUN_FOLDER OUT.png "the command that made the run"."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from budget import spectra  # noqa: E402


def main(folder, out, command):
    corner, carrier, offsets, sources = spectra.read(Path(folder) / "noise_sources.txt")
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=80)
    for name, (kind, values) in sources.items():
        if kind == "total":
            ax.semilogx(offsets, values, "k", linewidth=2.2, label="total")
        elif values.max() > -180:
            ax.semilogx(offsets, values, linewidth=1.0, linestyle="-" if kind != "flicker" else "--", label=name)
    ax.axhline(-110, color="grey", linewidth=0.8, linestyle=":")
    ax.annotate("-110 dBc/Hz: row phase_noise_1mhz at 1 MHz", (1.2e3, -117), fontsize=7, color="grey")
    ax.set_xlabel("offset, Hz")
    ax.set_ylabel("L(df), dBc/Hz (estimate)")
    ax.set_ylim(-180, -20)
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=6, ncol=2)
    ax.set_title(f"oscillator phase noise by source at {corner}, {carrier / 1e9:.4f} GHz: an estimate", fontsize=9)
    fig.text(0.01, 0.005, f"drawn by budget/plot.py from {command}", fontsize=6)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
