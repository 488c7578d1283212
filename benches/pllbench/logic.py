"""Mode `logic`: the logic's own checks, with no transistor corner (pinclock: architecture, section
Benches). Each part adds to one figure, `failures`, and prints what failed by name:

  synth     Yosys synthesises pinclock_logic (read_slang; synth -top pinclock_logic): no latch, no
            warning, no error from the reader
  lint      Verilator lints the RTL with -Wall: no warning
  reset     the reset test in Icarus (4-state, rtl/tb/tb_reset.sv): no unknown output
  cases     the self-checking logic bench (rtl/tb/tb_logic.sv), one run a case, with the cases of
            tests/cases/logic_cases.txt: against the analog deck's test stand-in in Icarus, and
            around the real-number model in Verilator (with the model's own assertions) on tt's
            table or on every corner's table (tests/cases/model_table_CORNER.txt); the band search
            placed at every band's centre and every midpoint (design review R2) on each stand-in
            table and on each corner's model table (read by the stand-in; three placements around
            the model itself)
  bringup   the C bring-up's failures, from the bring-up's own target (make -C sw cases); while
            it is absent it counts as one failure, never as a pass (the model's own assertions
            are counted in each case around the model)

A run that prints no verdict (a crash, a time-out) is a failure. Runs one simulation at a time.
With LOGIC_PART=standin only the cases against the stand-in run (the logic fault's own test,
`make logic-standin`); the figure then counts those alone.
"""

import os
import re
import resource
import subprocess
from pathlib import Path

from .charge import locked_error
from .spice import REF_PERIOD, ROOT, SimulationFailed

RTL_LIST = ROOT / "rtl" / "pinclock_logic.f"
CASES = ROOT / "tests" / "cases" / "logic_cases.txt"
TB = ROOT / "rtl" / "tb"
MODEL_FILES = [ROOT / "model" / name for name in ("pinclock_loop_pkg.sv", "pinclock_model.sv", "pinclock_checks.sv")]
MODEL_TABLES = ROOT / "tests" / "cases"
CASE_SECONDS = 120


def sources():
    lines = [line.strip() for line in RTL_LIST.read_text().splitlines()]
    files = [ROOT / line for line in lines if line and not line.startswith("//")]
    if missing := [str(f) for f in files if not f.exists()]:
        raise SimulationFailed(f"{RTL_LIST.name} names files that do not exist: {missing}")
    return files


def cpu_s():
    """CPU seconds of every child process so far."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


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
    """The bench in Verilator: with the stand-in alone, or with the model as well (+model picks it
    at run time; a model idle in a stand-in run still costs its 25 ps tick, hence two binaries).
    Loops are not unrolled: the model's matrix exponential unrolled makes 15 MB of C++ and a 75 s
    build, against 30 s and twice the run time without."""
    folder = folder / ("bench_model" if with_model else "bench_standin")
    folder.mkdir(exist_ok=True)
    command = ["verilator", "--binary", "--timing", "--assert", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--unroll-count", "1", "--unroll-stmts", "1", "--top-module", "tb_logic",
               # the stand-in's runs take seconds in all: its build goes unoptimised
               "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0" + ("" if with_model else " OPT_GLOBAL=-O0"),
               "-o", "tb_logic", *map(str, files),
               *([ "-DPINCLOCK_MODEL", *map(str, MODEL_FILES)] if with_model else []),
               str(TB / "logic_standin.sv"), str(TB / "tb_logic.sv")]
    status, _ = run(command, folder, "bench_build.log", seconds=900)
    binary = folder / "obj_dir" / "tb_logic"
    if status != 0 or not binary.exists():
        raise SimulationFailed(f"the logic bench did not build (exit {status}); see {folder / 'bench_build.log'}")
    return str(binary)


def placements(name, args):
    """Design review R2: 3.2 GHz at every band's centre and every midpoint between bands."""
    cases = [(f"r2_{name}_centre_{band}", [f"+place={band}", "+until=cal", "+expect_band=-2", *args])
             for band in range(16)]
    cases += [(f"r2_{name}_midpoint_{band}_{band + 1}", [f"+place_mid={band}", "+until=cal", "+expect_band=-2", *args])
              for band in range(15)]
    return cases


def read_cases():
    """The case file. Returns the stand-in's cases and the model's (name, plusargs) lists."""
    tables, standin, model = {}, [], []
    corners = sorted(p.stem[len("model_table_"):] for p in MODEL_TABLES.glob("model_table_*.txt"))
    for number, line in enumerate(CASES.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        kind, name, *args = line.split()
        # the case's own plusargs first: a plusarg's first value is the one read
        own, named = [a for a in args if not a.startswith("@")], [a[1:] for a in args if a.startswith("@")]
        if unknown := [t for t in named if t not in tables]:
            raise SimulationFailed(f"{CASES.name}:{number}: no table {unknown}")
        args = own + [a for t in named for a in tables[t]]
        if kind == "table":
            tables[name] = args
            standin += placements(f"standin_{name}", args)
        elif kind == "case":
            standin.append((name, args))
        elif kind == "model":
            model.append((f"model_{name}", [*args, "+model", f"+table={MODEL_TABLES / 'model_table_tt.txt'}"]))
        elif kind == "model_all":
            model += [(f"model_{name}_{corner}", [*args, "+model", f"+table={MODEL_TABLES / f'model_table_{corner}.txt'}"])
                      for corner in corners]
        else:
            raise SimulationFailed(f"{CASES.name}:{number}: a line starts with table, case, model or model_all")
    # on each corner's model table the placements run against the stand-in reading that table (under
    # hold the calibration counts only the table's frequency at vmid); three of them run around the
    # model itself at tt, as a check that both agree
    for corner in corners:
        standin += placements(f"table_{corner}", [f"+standin_table={MODEL_TABLES / f'model_table_{corner}.txt'}"])
    if "tt" in corners:
        model += [case for case in placements("model_tt", ["+model", f"+table={MODEL_TABLES / 'model_table_tt.txt'}"])
                  if case[0] in ("r2_model_tt_centre_8", "r2_model_tt_midpoint_7_8", "r2_model_tt_centre_15")]
    return standin, model, corners


def edit_tables(folder, name, args):
    """Conditions set through the model's table, in a copy of it in the run folder:
    +m_edit=KEY*FACTOR scales that scalar line; +m_phase_ns=X holds the divided edge X ns late
    (X > 0) or early at the detector: the detector and pump's charge in a cycle (the qcp rows) moved
    along the phase error so that its zero, where the locked loop sits, falls at X (the model
    takes each cycle's charge from those rows, so a mismatch of icp_src and icp_snk alone would
    not move it)."""
    edits = [a[len("+m_edit="):] for a in args if a.startswith("+m_edit=")]
    phase = [float(a[len("+m_phase_ns="):]) for a in args if a.startswith("+m_phase_ns=")]
    args = [a for a in args if not a.startswith(("+m_edit=", "+m_phase_ns="))]
    if not edits and not phase:
        return args
    source = Path(next(a[len("+table="):] for a in args if a.startswith("+table=")))
    lines = source.read_text().splitlines()

    def row(key):
        rows = [i for i, line in enumerate(lines) if line.split()[:1] == [key]]
        if len(rows) != 1:
            raise SimulationFailed(f"{name}: {source.name} has {len(rows)} lines for '{key}'")
        return rows[0], float(lines[rows[0]].split()[1])

    for edit in edits:
        key, factor = edit.split("*")
        i, value = row(key)
        lines[i] = f"{key} {value * float(factor):.6g}    # {edit}: the case's condition"
    for x in phase:
        _, leak = row("i_leak")
        rows = [i for i, line in enumerate(lines) if line.split()[:1] == ["qcp"]]
        points = [(float(lines[i].split()[1]), float(lines[i].split()[2]) + leak * REF_PERIOD) for i in rows]
        try:
            shift = x * 1e-9 - locked_error(points)
        except ValueError as bad:
            raise SimulationFailed(f"{name}: {source.name}'s qcp rows: {bad}") from None
        for i in rows:
            _, e, q = lines[i].split()[:3]
            lines[i] = f"qcp {float(e) + shift:.6g} {q}    # moved {shift * 1e9:+.4f} ns: holds a {x} ns phase error, the case's condition"
    edited = folder / f"table_{name}.txt"
    edited.write_text("\n".join(lines) + "\n")
    return [a for a in args if not a.startswith("+table=")] + [f"+table={edited}"]


def run_case(command, folder, name, args):
    """One case; returns the reasons it failed (none when it passed)."""
    args = edit_tables(folder, name, args)
    status, output = run([*command, f"+case={name}", *args], folder, f"case_{name}.log", seconds=CASE_SECONDS)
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


def bringup(folder):
    """The C bring-up's cases against the RTL and the model (the bring-up's own target, `make -C sw
    cases`, which prints `failures = N` and the cases that failed); a missing target, a build that
    fails or a run without its count is a failure, never a pass."""
    if not (ROOT / "sw" / "Makefile").exists():
        return ["bringup: the C bring-up's target (sw/Makefile) is not merged"]
    status, output = run(["make", "-s", "-C", str(ROOT / "sw"), "cases", f"BUILD={folder / 'bringup'}"],
                         folder, "bringup.log", seconds=1800)
    found = re.search(r"^failures = (\d+)$", output, flags=re.MULTILINE)
    if status != 0 or not found:
        return [f"bringup: no count printed (exit {status}; bringup.log)"]
    print(f"bringup_failures = {found.group(1)}")
    named = re.search(r"^failed: (.*)$", output, flags=re.MULTILINE)
    names = named.group(1).split() if named else []
    if len(names) != int(found.group(1)):
        return [f"bringup: {found.group(1)} failures, but {len(names)} named (bringup.log)"]
    return [f"bringup: case {name} (bringup.log)" for name in names]


def logic(vdd):
    del vdd   # no corner bears on the logic
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "figures.txt").write_text("")
    files = sources()
    standin, model, corners = read_cases()
    start = cpu_s()
    if os.environ.get("LOGIC_PART") == "standin":
        misses, runs = [], [("standin", [build_bench(folder, files, False)], standin)]
        print(f"cpu_build_standin_s = {cpu_s() - start:.1f}")
    else:
        misses = synth(folder, files) + lint(folder, files) + reset_test(folder, files)
        print(f"cpu_synth_lint_reset_s = {cpu_s() - start:.1f}")
        start = cpu_s()
        runs = [("standin", [build_bench(folder, files, False)], standin)]
        print(f"cpu_build_standin_s = {cpu_s() - start:.1f}")
        start = cpu_s()
        if all(f.exists() for f in MODEL_FILES):
            runs.append(("model", [build_bench(folder, files, True)], model))
            if "tt" not in corners:
                misses.append("model: tests/cases/model_table_tt.txt is missing, so the model's cases at tt cannot run")
        else:
            missing = ", ".join(f.name for f in MODEL_FILES if not f.exists())
            misses.append(f"model: not merged ({missing} missing): no case around it ran")
        print(f"cpu_build_model_s = {cpu_s() - start:.1f}")
        start = cpu_s()
        misses += bringup(folder)
        print(f"cpu_bringup_s = {cpu_s() - start:.1f}")
    print(f"model_tables = {len(corners)}")
    total = failed = 0
    for part, command, cases in runs:
        start = cpu_s()
        for name, args in cases:
            total += 1
            if fails := run_case(command, folder, name, args):
                failed += 1
                misses += [f"case {name}: {why}" for why in fails]
        print(f"cpu_cases_{part}_s = {cpu_s() - start:.1f}")
    print(f"cases = {total}")
    print(f"cases_failed = {failed}")
    for miss in misses:
        print(f"failed: {miss}")
    print(f"failures = {len(misses)}")
