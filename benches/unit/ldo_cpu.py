"""Print the CPU time of the ngspice run that calls this script (ngspice: shell python3 .../ldo_cpu.py).

The regulator's unit decks call it last, so that each bench prints its own CPU time as
cpu_min = minutes (user plus system time of the ngspice process, from /proc).
"""
import os
import sys

pid = os.getppid()
# the shell that ngspice's `shell` command starts sits between ngspice and this script
for _ in range(8):
    with open(f"/proc/{pid}/comm") as f:
        if f.read().strip() == "ngspice":
            break
    with open(f"/proc/{pid}/stat") as f:
        pid = int(f.read().rsplit(")", 1)[1].split()[1])
else:
    sys.exit("ldo_cpu.py: no ngspice process above this one")
with open(f"/proc/{pid}/stat") as f:
    fields = f.read().rsplit(")", 1)[1].split()
ticks = int(fields[11]) + int(fields[12])
print(f"cpu_min = {ticks / os.sysconf('SC_CLK_TCK') / 60:.3f}")
