#!/usr/bin/env python3
"""The C bring-up's cases against the logic's RTL and the model (pinclock: architecture, section
Model, bring-up), run by `make bringup`:

    python3 sw/run_cases.py BRINGUP_BINARY [--corner-tables]

Each case is one run of the harness (sw/harness.cpp) with its table; it prints each case's line,
then `failures = N` and the name of every case that failed. A run that crashes, prints no verdict
or times out is a failure. The logic bench adds N to its own count."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def cases():
    yield "lock_tt", "lock", "model_table_tt.txt"
    for corner in ("ss_hot", "ss_cold", "ff_cold"):
        if (CASES / f"model_table_{corner}.txt").exists():
            yield f"lock_{corner}", "lock", f"model_table_{corner}.txt"
        else:
            yield f"lock_{corner}", None, f"model_table_{corner}.txt"
    yield "fail_amp", "fail_amp", "model_case_fail_amp.txt"
    yield "no_margin", "no_margin", "model_case_no_margin.txt"
    yield "fail_band", "fail_band", "model_case_fail_band.txt"
    yield "lol", "lol", "model_table_tt.txt"
    yield "reset_search", "reset_search", "model_table_tt.txt"
    yield "busy_write", "busy_write", "model_table_tt.txt"


def main():
    binary = sys.argv[1]
    failed = []
    for name, case, table in cases():
        if case is None:
            print(f"case {name}: FAIL (no table tests/cases/{table})")
            failed.append(name)
            continue
        try:
            run = subprocess.run([binary, f"+table={CASES / table}", f"+case={case}"], capture_output=True,
                                 text=True, timeout=300)
            text = run.stdout + run.stderr
        except subprocess.TimeoutExpired:
            text, run = "timed out after 300 s", None
        verdict = [line for line in text.splitlines() if line.startswith(f"case {case}: ") and
                   (line.endswith(": pass") or ": FAIL" in line)]
        for line in text.splitlines():
            if line.startswith("case ") or line.startswith("model assertion"):
                print(line.replace(f"case {case}:", f"case {name}:", 1))
        if run is None or run.returncode != 0 or not verdict or not verdict[-1].endswith(": pass"):
            if not verdict:
                print(f"case {name}: FAIL (no verdict; exit {run.returncode if run else 'none'}): {text[-300:]}")
            failed.append(name)
    print(f"failures = {len(failed)}")
    if failed:
        print("failed: " + " ".join(failed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
