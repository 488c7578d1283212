#!/usr/bin/env python3
"""pinclock's command benches (pinclock: architecture, section Benches).

    python3 benches/pll.py tuning   the oscillator on its regulator: trimmed code, every band swept
    python3 benches/pll.py loop     codes on transistors, then the whole deck with a reference step
    python3 benches/pll.py model    the blocks at the corner, the model's table, its cold start with the logic and the C bring-up
    python3 benches/pll.py logic    the logic: synthesis, lint, reset test, the logic bench's cases
    python3 benches/pll.py flow     the logic's flow: RTL to routed GDS, timing, DRC, LVS and antennas
    python3 benches/pll.py drift    calibrated at one temperature extreme, the vtune for 3.2 GHz at the other
    python3 benches/pll.py core     the drawn core alone, extracted, on the coil: every band at code 15
    python3 benches/pll.py noise    the oscillator's noise budget (estimates): ISF from kicks, .noise spectra, trim
    python3 benches/pll.py pushing  the oscillator's pushing by path at the trimmed code: one vosc source a path
    python3 benches/pll.py pushing_tail  the same with the finger switches as current sources on an ideal bias (an estimate)
    python3 benches/pll.py spur     the detector, pump and filter in lock with the oscillator's measured gain: the reference spur

Each mode but logic and flow (which no transistor corner bears on) includes $SIGNOFF_HEADER (models,
temperature, vdd, the corner's params) and $SIGNOFF_NETLIST (the cells) in its decks; each works in $SIGNOFF_DIR, prints `name = number` lines and
its own CPU time, and exits non-zero when a simulation fails. The decks hold the circuits; the
modes (benches/pllbench/, one module a mode) drive ngspice through them (one process a deck, the
runs inside it changed by `alter`), follow the logic's searches (pinclock: architecture, section
Logic) and read the numbers.
"""

import os
import resource
import sys

from pllbench.core import core
from pllbench.logic import logic
from pllbench.drift import drift
from pllbench.flow import flow
from pllbench.loop import loop
from pllbench.model import model
from pllbench.noise import noise
from pllbench.oscillator import tuning
from pllbench.pushing import pushing, pushing_tail
from pllbench.spur import spur
from pllbench.spice import Ngspice, SimulationFailed

MODES = {"tuning": tuning, "loop": loop, "logic": logic, "model": model, "drift": drift, "core": core, "noise": noise,
         "spur": spur, "flow": flow, "pushing": pushing,
         "pushing_tail": pushing_tail}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        MODES[sys.argv[1]](vdd)
        status = 0
    except (SimulationFailed, KeyError, ValueError, OSError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        status = 1
    finally:
        Ngspice.stop_all()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
