"""Mode `logic`: the logic's own checks, with no transistor corner (pinclock: architecture, section
Benches). Each part adds to one figure, `failures`, and prints what failed by name:

  synth     Yosys synthesises pinclock_logic (read_slang; synth -top pinclock_logic): no latch, no
            warning, no error from the reader
  lint      Verilator lints the RTL with -Wall: no warning
  reset     the reset test in Icarus (4-state, rtl/tb/tb_reset.sv): no unknown output
  cases     the self-checking logic bench (rtl/tb/tb_logic.sv) in Verilator, one run a case: the
            cases of tests/cases/logic_cases.txt against the analog deck's test stand-in, and the
            band search placed at every band's centre and every midpoint (design review R2) on each
            of its tables; with the model merged, the same around the model on each corner's table
  model     the model's assertion failures and the C bring-up's failures, from the model group's
            target; while it is absent it counts as one failure, never as a pass

A run that prints no verdict (a crash, a time-out) is a failure. Runs one simulation at a time.
"""

import os
import re
import shlex
import subprocess
from pathlib import Path

from .spice import ROOT, SimulationFailed

RTL_LIST = ROOT / "rtl" / "pinclock_logic.f"
CASES = ROOT / "tests" / "cases" / "logic_cases.txt"
TB = ROOT / "rtl" / "tb"
MODEL = ROOT / "model" / "pinclock_model.sv"
CASE_SECONDS = 60


def sources():
    lines = [line.strip() for line in RTL_LIST.read_text().splitlines()]
    files = [ROOT / line for line in lines if line and not line.startswith("//")]
    if missing := [str(f) for f in files if not f.exists()]:
        raise SimulationFailed(f"{RTL_LIST.name} names files that do not exist: {missing}")
    return files


def run(command, folder, log, seconds=600):
    """One tool; its output into log. Returns (exit status, output); a time-out is status -1."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=seconds)
        output, status = done.stdout + done.stderr, done.returncode
    except subprocess.TimeoutExpired as expired:
        output, status = f"{expired.stdout or ''}{expired.stderr or ''}\ntime-out after {seconds} s", -1
    except FileNotFoundError as missing:
        output, status = f"{missing}", -2
    (folder / log).write_text(output)
    return status, output


def synth(folder, files):
    """Yosys: no latch, no warning, no reader error or warning."""
    misses = []
    script = f"read_slang {' '.join(str(f) for f in files)}; synth -top pinclock_logic; check; stat"
    status, output = run(["yosys", "-p", script], folder, "synth.log")
    if status != 0:
        return [f"synth: yosys exited {status} (synth.log)"]
    reader = re.search(r"Build succeeded: (\d+) errors?, (\d+) warnings?", output)
    if not reader:
        misses.append("synth: the reader's summary line is missing (synth.log)")
    elif reader.group(1) != "0" or reader.group(2) != "0":
        misses.append(f"synth: read_slang gave {reader.group(1)} errors, {reader.group(2)} warnings")
    # Yosys's own warnings; ABC's remark on a combinational network is not Yosys's
    warnings = [line for line in output.splitlines() if re.match(r"^\s*Warning:", line)]
    misses += [f"synth: {line.strip()}" for line in warnings]
    stat = output[output.rfind("=== pinclock_logic ==="):]
    if "=== pinclock_logic ===" not in output:
        misses.append("synth: no statistics for pinclock_logic (synth.log)")
    latches = re.findall(r"(\d+)\s+\$_?DLATCH\w*", stat, flags=re.IGNORECASE)
    if latches:
        misses.append(f"synth: {sum(int(n) for n in latches)} latches")
    problems = re.findall(r"Found and reported (\d+) problems", output)
    if not problems:
        misses.append("synth: check's report is missing (synth.log)")
    elif any(n != "0" for n in problems):
        misses.append(f"synth: check reported problems {problems}")
    cells = re.search(r"(\d+)\s+cells", stat)
    flops = sum(int(n) for n in re.findall(r"(\d+)\s+\$_DFF\w*", stat))
    print(f"synth_cells = {cells.group(1) if cells else -1}")
    print(f"synth_flops = {flops}")
    return misses


def lint(folder, files):
    status, output = run(["verilator", "--lint-only", "-Wall", "--top-module", "pinclock_logic",
                          *map(str, files)], folder, "lint.log")
    warnings = [line for line in output.splitlines() if line.startswith(("%Warning", "%Error"))]
    misses = [f"lint: {line}" for line in warnings]
    if status != 0 and not misses:
        misses.append(f"lint: verilator exited {status} (lint.log)")
    return misses


def reset_test(folder, files):
    vvp = folder / "tb_reset.vvp"
    status, _ = run(["iverilog", "-g2012", "-o", str(vvp), "-s", "tb_reset", *map(str, files),
                     str(TB / "tb_reset.sv")], folder, "reset_build.log")
    if status != 0:
        return [f"reset: iverilog exited {status} (reset_build.log)"]
    status, output = run(["vvp", "-n", str(vvp)], folder, "reset.log", seconds=120)
    found = re.search(r"^reset_test failures = (\d+)$", output, flags=re.MULTILINE)
    if status != 0 or not found:
        return [f"reset: the reset test printed no count (exit {status}, reset.log)"]
    print(f"reset_test_failures = {found.group(1)}")
    lines = [line for line in output.splitlines() if line.startswith("reset_test:")]
    return [f"reset: {line}" for line in lines] or (["reset: failures without a line"] if found.group(1) != "0" else [])


def build_bench(folder, files, with_model):
    """One Verilator binary for every case: the stand-in always, the model when it is merged."""
    extra = []
    if with_model:
        extra = ["-DPINCLOCK_MODEL", str(MODEL)]
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "tb_logic", "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0",
               "-o", "tb_logic", *map(str, files), *extra, str(TB / "logic_standin.sv"),
               str(TB / "tb_logic.sv")]
    status, _ = run(command, folder, "bench_build.log", seconds=900)
    binary = folder / "obj_dir" / "tb_logic"
    if status != 0 or not binary.exists():
        raise SimulationFailed(f"the logic bench did not build (exit {status}); see {folder / 'bench_build.log'}")
    return binary


def read_cases():
    """The case file: tables, then cases whose @NAME stands for a table's plusargs."""
    tables, cases = {}, []
    for number, line in enumerate(CASES.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        kind, name, *args = line.split()
        if kind == "table":
            tables[name] = args
        elif kind == "case":
            # the case's own plusargs first: a plusarg's first value is the one read
            own, named = [a for a in args if not a.startswith("@")], [a[1:] for a in args if a.startswith("@")]
            if unknown := [t for t in named if t not in tables]:
                raise SimulationFailed(f"{CASES.name}:{number}: no table {unknown}")
            cases.append((name, own + [a for t in named for a in tables[t]]))
        else:
            raise SimulationFailed(f"{CASES.name}:{number}: a line must start with table or case")
    # design review R2: 3.2 GHz at every band's centre and every midpoint, on every table
    for table, args in tables.items():
        for band in range(16):
            cases.append((f"r2_{table}_centre_{band}", [f"+place={band}", "+until=cal", "+expect_band=-2", *args]))
        for band in range(15):
            cases.append((f"r2_{table}_midpoint_{band}_{band + 1}",
                          [f"+place_mid={band}", "+until=cal", "+expect_band=-2", *args]))
    return cases


def run_case(binary, folder, name, args):
    """One case; returns the reasons it failed (none when it passed)."""
    status, output = run([str(binary), f"+case={name}", *args], folder, f"case_{name}.log", seconds=CASE_SECONDS)
    verdicts = re.findall(rf"^case {re.escape(name)}: (pass|FAIL: .*)$", output, flags=re.MULTILINE)
    if figures := re.search(rf"^figures {re.escape(name)}: (.*)$", output, flags=re.MULTILINE):
        with open(folder / "figures.txt", "a") as out:
            out.write(f"{name}: {figures.group(1)}\n")
    fails = [v[len("FAIL: "):] for v in verdicts if v != "pass"]
    if status != 0:
        fails.append(f"exit {status}")
    if not verdicts:
        fails.append("no verdict printed")
    return fails


def model_checks():
    """The model's assertions and the C bring-up, from the model group's target."""
    return ["model: the model's assertions and the C bring-up's cases are not merged yet (no target prints them)"]


def logic(vdd):
    del vdd   # no corner bears on the logic
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "figures.txt").write_text("")
    files = sources()
    misses = synth(folder, files) + lint(folder, files) + reset_test(folder, files)
    with_model = MODEL.exists()
    binary = build_bench(folder, files, with_model)
    cases = read_cases()
    failed_cases = 0
    for name, args in cases:
        if fails := run_case(binary, folder, name, args):
            failed_cases += 1
            misses += [f"case {name}: {why}" for why in fails]
    print(f"cases = {len(cases)}")
    print(f"cases_failed = {failed_cases}")
    misses += model_checks()
    for miss in misses:
        print(f"failed: {miss}")
    print(f"failures = {len(misses)}")
