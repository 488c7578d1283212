#!/usr/bin/env python3
"""A bench's failed cases against the project's list of known misses:

    python3 tests/listed_misses.py BENCH_LOG MISSES_FILE

BENCH_LOG holds the logic bench's printout (`failures = N` and a `failed: case NAME: why` line for
each failed check); MISSES_FILE names a case a line, with its reason after it (comments after #).
A listed case that fails is printed as a listed miss and does not fail this check. It fails (exit 1)
when a case fails that is not listed, when a listed case no longer fails (the list must then lose
it), when a failure is not a case's, or when the log has no `failures = N` line or fewer failed lines
than N says; so a check that could not read its bench never passes."""

import re
import sys


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    log = open(sys.argv[1]).read().splitlines()
    listed = {}
    for line in open(sys.argv[2]).read().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            name, _, reason = line.partition(" ")
            listed[name] = reason.strip()
    counts = [int(m.group(1)) for l in log if (m := re.fullmatch(r"failures = (\d+)", l.strip()))]
    if len(counts) != 1:
        print(f"listed_misses: {sys.argv[1]} has {len(counts)} 'failures = N' lines, not one")
        return 1
    failed_lines = [l for l in log if l.startswith("failed:")]
    if len(failed_lines) < counts[0]:
        print(f"listed_misses: failures = {counts[0]} but {len(failed_lines)} 'failed:' lines")
        return 1
    status, failed = 0, set()
    for line in failed_lines:
        m = re.match(r"failed: case (\S+?):", line)
        if not m:
            print(f"listed_misses: a failure that is not a case's: {line}")
            status = 1
            continue
        failed.add(m.group(1))
    for name in sorted(failed):
        if name in listed:
            print(f"listed miss: case {name} ({listed[name]})")
        else:
            print(f"unlisted failure: case {name}")
            status = 1
    for name in sorted(set(listed) - failed):
        print(f"listed miss that no longer fails: case {name}; take it off {sys.argv[2]}")
        status = 1
    print(f"listed_misses: {len(failed)} cases failed, {len(failed & set(listed))} of them listed misses")
    return status


if __name__ == "__main__":
    sys.exit(main())
