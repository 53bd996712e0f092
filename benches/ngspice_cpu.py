#!/usr/bin/env python3
"""Prints cpu_s, the CPU seconds so far of the ngspice run above this
process; a deck calls it with `shell`, since ngspice's own rusage reads the
wall clock in this build."""
import os
import sys

pid = os.getppid()
while pid > 1:
    with open(f"/proc/{pid}/stat") as f:
        stat = f.read()
    name = stat[stat.index("(") + 1:stat.rindex(")")]
    fields = stat[stat.rindex(")") + 1:].split()
    if name == "ngspice":
        print(f"\ncpu_s = {(int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK'):.1f}", flush=True)
        sys.exit(0)
    pid = int(fields[1])
sys.exit("ngspice_cpu.py: no ngspice process above this one")
