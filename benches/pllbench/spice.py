"""The machinery every bench mode shares: the signoff environment, one ngspice process in pipe
mode on one deck, and the readers of what it writes. No physics lives here."""

import io
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
TARGET_HZ = 3.2e9      # 100 MHz times N = 32
REF_PERIOD = 10e-9
N_DIV = 32


class SimulationFailed(Exception):
    pass


def environment():
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationFailed(f"{missing} is not set: run this through signoff (signoff sim signoff/pinclock.toml BENCH)") from None


ERRORS = re.compile(r"^\s*(Error|ERROR|error:)|simulation\(s\) aborted|Timestep too small|iteration limit reached|"
                    r"could not find a valid modelname|^Undefined parameter|Unable to open|no such vector|failed!$|"
                    r"^Too (few|many) parameters|interrupted due to error|no circuit loaded|"
                    # a run whose operating point did not converge starts from ngspice's transient
                    # fallback, which ignores .ic: not the start the bench asked for
                    r"Transient op started")


class Ngspice:
    """One ngspice process in pipe mode on one deck: commands in, what they printed out."""

    DONE = "@@done@@"
    running = []           # every process not yet closed

    def __init__(self, name, fields, run_name=None, source=None):
        """benches/NAME.sp (or the deck at `source`) with its @FIELD@s filled, run as RUN_NAME.sp with
        its log RUN_NAME.log (default NAME), so that two processes of one deck can share a run folder."""
        header, netlist, self.folder = environment()
        source = Path(source) if source else ROOT / "benches" / f"{name}.sp"
        text = source.read_text()
        for key, value in {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, **fields}.items():
            text = text.replace(f"@{key}@", str(value))
        if left := sorted(set(re.findall(r"@[A-Z0-9_]+@", text))):
            raise SimulationFailed(f"{source.relative_to(ROOT)} has fields nobody filled: {left}")
        self.name = run_name or name
        deck = self.folder / f"{self.name}.sp"
        deck.write_text(text)
        self.log = open(self.folder / f"{self.name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        Ngspice.running.append(self)
        self("set num_threads=1")

    def __call__(self, *commands):
        printed = []
        for command in commands:
            self.process.stdin.write(f"{command}\necho {self.DONE}\n")
            self.process.stdin.flush()
            while (line := self.process.stdout.readline()) and line.strip() != self.DONE:
                self.log.write(line)
                printed.append(line)
            if not line:
                raise SimulationFailed(f"{self.name}: ngspice stopped at '{command}'; see {self.log.name}")
        self.log.flush()
        if bad := [line.strip() for line in printed if ERRORS.search(line.strip())]:
            raise SimulationFailed(f"{self.name}: {bad[:3]}; see {self.log.name}")
        return "".join(printed)

    def measure(self, *lines):
        """Run `meas` lines; return their values in order."""
        text = self(*(f"meas tran {line}" for line in lines))
        found = dict(re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)", text))
        names = [line.split()[0] for line in lines]
        if missing := [name for name in names if name not in found]:
            raise SimulationFailed(f"{self.name}: no value for {missing}; see {self.log.name}")
        return [float(found[name]) for name in names]

    def close(self):
        if self not in Ngspice.running:       # closed already
            return
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.process.wait()
        self.log.close()
        Ngspice.running.remove(self)

    @classmethod
    def stop_all(cls):
        """Ends every process still running (a mode that stopped on a failure), and waits for each,
        so that its CPU time counts in the bench's cpu_min."""
        for sim in list(cls.running):
            sim.process.kill()
            sim.process.wait()
            sim.log.close()
            cls.running.remove(sim)


def rising(t, v, level):
    """Times at which v rises through level, linearly interpolated."""
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


def read_columns(path, count):
    """wrdata's text: each vector as a (scale, value) pair of columns; returns the scale and the values."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise SimulationFailed(f"{path} has {data.shape[1]} columns, not {2 * count}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


class _ThreadOut:
    """sys.stdout while tasks run side by side: each task's thread writes into its own buffer."""

    def __init__(self, out):
        self.out, self.buffers = out, {}

    def write(self, text):
        return self.buffers.get(threading.get_ident(), self.out).write(text)

    def flush(self):
        self.out.flush()


def side_by_side(*tasks):
    """Run independent tasks (functions of no arguments, each with its own ngspice processes and files)
    at once, then print what each printed, in their order, as if they had run one after the other.
    Returns their results; the first task that failed raises, once all have ended."""
    real = sys.stdout
    proxy = _ThreadOut(real)
    buffers = [io.StringIO() for _ in tasks]

    def run(k):
        proxy.buffers[threading.get_ident()] = buffers[k]
        return tasks[k]()

    sys.stdout = proxy
    try:
        with ThreadPoolExecutor(len(tasks)) as pool:
            futures = [pool.submit(run, k) for k in range(len(tasks))]
    finally:
        sys.stdout = real
    for buffer in buffers:
        real.write(buffer.getvalue())
    return [future.result() for future in futures]
