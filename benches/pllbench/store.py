"""Runs kept by what they depend on, so that the benches of one sign-off run take a run that another
bench has made instead of making it again.

A run's key is a digest of ngspice's version, the bench's code (benches/pllbench/, budget/), the deck's text
with its fields filled, the header (models, corner, temperature, seed) by content, every subcircuit
of the netlist that the deck reaches (and the netlist's lines outside subcircuits), and the run's own
arguments. A run from rest gives the same printed numbers in any process, so a bench prints the same
figures whether it made a run or took it. One lock a key: a bench that asks for a run that another
is making waits for it. The store lives in build/runs/ and is never read across different keys.
"""

import fcntl
import functools
import hashlib
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

from .spice import ROOT, SimulationFailed, environment

STORE = ROOT / "build" / "runs"


def _logical_lines(text):
    """SPICE lines with their + continuations joined, comments dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.split(";", 1)[0].strip().lower() for line in lines]


def _instance_cell(line):
    """The subcircuit an x-line instantiates: its last word that is not a parameter."""
    words = [w for w in re.split(r"\s+", re.sub(r"\s*=\s*", "=", line)) if w]
    names = [w for w in words[1:] if "=" not in w]
    return names[-1] if names else ""


def reached(netlist_text, deck_text):
    """The netlist's text that a deck depends on: its lines outside subcircuits, and every subcircuit
    that the deck's instances reach, each once, in name order."""
    subckts, outside, current = {}, [], None
    for line in _logical_lines(netlist_text):
        if line.startswith(".subckt"):
            current = line.split()[1]
            subckts[current] = [line]
        elif line.startswith(".ends"):
            if current is not None:
                subckts[current].append(".ends")
            current = None
        elif current is not None:
            subckts[current].append(line)
        else:
            outside.append(line)
    wanted, todo = set(), [_instance_cell(l) for l in _logical_lines(deck_text) if l.startswith("x")]
    while todo:
        name = todo.pop()
        if name in subckts and name not in wanted:
            wanted.add(name)
            todo += [_instance_cell(l) for l in subckts[name][1:] if l.startswith("x")]
    return "\n".join(outside + [line for name in sorted(wanted) for line in subckts[name]])


@functools.cache
def _ngspice_version():
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    version = (done.stdout + done.stderr).strip()
    if not version:
        raise SimulationFailed("ngspice -v printed nothing: ngspice is not on this machine")
    return version


@functools.cache
def _code():
    """The benches' code and the budget package's, which the noise runs' readers use (read once a
    process: the code that the process runs)."""
    digest = hashlib.sha256()
    for path in sorted([*(ROOT / "benches" / "pllbench").glob("*.py"), *(ROOT / "budget").glob("*.py")]):
        digest.update(str(path.relative_to(ROOT)).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


class Store:
    """The kept runs of one deck (its filled texts, one a process): get(args, make) returns the value
    kept under args, or makes it with make() under the key's lock and keeps it. make returns a value
    that JSON holds, and may write files into files(args), a folder kept with it."""

    def __init__(self, name, deck_texts):
        header, netlist, _ = environment()
        digest = hashlib.sha256()
        for part in (_ngspice_version(), _code(), header.read_text(), reached(netlist.read_text(), "\n".join(deck_texts)),
                     *deck_texts):
            digest.update(part.encode() + b"\0")
        self.folder = STORE / f"{name}-{digest.hexdigest()[:24]}"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.taken = 0

    def _path(self, args):
        return self.folder / hashlib.sha256(json.dumps(args).encode()).hexdigest()[:24]

    def files(self, args):
        return self._path(args).with_suffix(".files")

    def get(self, args, make):
        path = self._path(args)
        kept = path.with_suffix(".json")
        with open(path.with_suffix(".lock"), "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            files = self.files(args)
            if kept.exists():
                entry = json.loads(kept.read_text())
                if entry["args"] != args:
                    raise SimulationFailed(f"{kept} holds the run {entry['args']}, not {args}")
                # a copy of the project that left out a large file makes the run again
                if all((files / name).is_file() for name in entry["files"]):
                    self.taken += 1
                    return entry["value"]
            shutil.rmtree(files, ignore_errors=True)
            value = make()
            written = sorted(entry.name for entry in files.iterdir()) if files.is_dir() else []
            part = kept.with_suffix(f".{os.getpid()}")
            part.write_text(json.dumps({"args": args, "value": value, "files": written}))
            part.rename(kept)
            return value


def kept(name, decks, args, make, files=()):
    """make() once for every bench of the run: a function of these decks (their templates, whose fields
    come from args), of the files it reads besides, and of args alone."""
    return Store(name, [Path(f).read_text() for f in (*decks, *files)]).get(args, make)
