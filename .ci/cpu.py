#!/usr/bin/env python3
"""CPU seconds of a CI run: the total from the kernel's account of the CI
shell's children, and a table by bench, fault and step from samples of /proc."""
import argparse
import os
import re
import signal
import sys
import time
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")
BUDGET = 6000                          # CPU s of the whole run
PENDING_ROW = "brief:ci:cpu_s"


class CpuError(Exception):
    pass


# ---- the total ---------------------------------------------------------------

def stat_fields(text, where):
    """The fields of a /proc/PID/stat line after the command name; the name
    may hold spaces and brackets, so the line is cut at its last ')'."""
    head, sep, tail = text.rpartition(")")
    fields = tail.split()
    if not sep or "(" not in head or len(fields) < 20:
        raise CpuError(f"{where}: not a /proc stat line: {text.strip()[:80]!r}")
    return head.split("(", 1)[1], fields


def children_seconds(text, where):
    """cutime + cstime of a stat line: the CPU of every waited-for
    descendant of that process."""
    _, f = stat_fields(text, where)
    try:
        cutime, cstime = int(f[13]), int(f[14])
    except ValueError:
        raise CpuError(f"{where}: cutime or cstime is not a number")
    return (cutime + cstime) / TICK


def budget_verdict(cpu_s, pending_text, where):
    """A line on the budget, and whether the run holds to it: above BUDGET
    the pending list must carry PENDING_ROW."""
    listed = any(line.split()[:1] == [PENDING_ROW] for line in pending_text.splitlines())
    if cpu_s > BUDGET and not listed:
        return f"ci: cpu {cpu_s:.0f} s is above the {BUDGET} s budget and {where} has no {PENDING_ROW} row", False
    if cpu_s > BUDGET:
        return f"ci: cpu {cpu_s:.0f} s is above the {BUDGET} s budget ({PENDING_ROW} is listed)", True
    if listed:
        return f"ci: cpu {cpu_s:.0f} s is within the {BUDGET} s budget, so {PENDING_ROW} can leave {where}", True
    return f"ci: cpu {cpu_s:.0f} s is within the {BUDGET} s budget", True


# ---- samples ------------------------------------------------------------------

def read_process(pid):
    """(start, comm, ppid, cpu s, cwd, SIGNOFF_DIR, PWD, cmdline) of PID, or
    None when it has gone."""
    try:
        comm, f = stat_fields(Path(f"/proc/{pid}/stat").read_text(), f"/proc/{pid}/stat")
        env = Path(f"/proc/{pid}/environ").read_bytes().split(b"\0")
        cmd = Path(f"/proc/{pid}/cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace")
        cwd = os.readlink(f"/proc/{pid}/cwd")
    except (OSError, CpuError):
        return None
    values = dict(e.decode(errors="replace").split("=", 1) for e in env if b"=" in e)
    return (f[19], comm, int(f[1]), (int(f[11]) + int(f[12])) / TICK, cwd,
            values.get("SIGNOFF_DIR", ""), values.get("PWD", ""), cmd.strip()[:200])


def alive(pid):
    """False once PID has exited, as a zombie too."""
    try:
        return stat_fields(Path(f"/proc/{pid}/stat").read_text(), pid)[1][0] != "Z"
    except (OSError, CpuError):
        return False


def descends(now, pid, root):
    """True when PID is ROOT or lies under it in NOW, {pid: record}."""
    hops = 0
    while pid in now and hops < 100:
        if pid == root:
            return True
        pid, hops = str(now[pid][2]), hops + 1
    return pid == root


def sample(out, watch, period):
    """Sample WATCH and every process under it each PERIOD seconds until
    WATCH exits or a SIGTERM comes; write a line a process with its last
    CPU figure."""
    seen = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *a: stop.append(1))
    while not stop and alive(watch):
        now = {}
        for entry in os.scandir("/proc"):
            if entry.name.isdigit():
                p = read_process(entry.name)
                if p:
                    now[entry.name] = p
        for pid, p in now.items():
            if descends(now, pid, str(watch)):
                seen[(pid, p[0])] = p
        time.sleep(period)
    tmp = Path(str(out) + ".tmp")
    with open(tmp, "w") as f:
        for (pid, _), (start, comm, ppid, cpu, cwd, sdir, pwd, cmd) in sorted(seen.items()):
            words = [pid, start, str(ppid), f"{cpu:.2f}", comm, cwd, sdir, pwd, cmd]
            f.write("\t".join(re.sub(r"\s", " ", w) for w in words) + "\n")
    tmp.replace(out)


def read_samples(path):
    """{(pid, start): record} of a samples file; a garbled line fails,
    naming it."""
    rows = {}
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        parts = line.split("\t")
        try:
            if len(parts) != 9:
                raise ValueError
            pid, start, ppid, cpu, comm, cwd, sdir, pwd, cmd = parts
            rows[(int(pid), int(start))] = {"ppid": int(ppid), "cpu": float(cpu), "comm": comm,
                                            "cwd": cwd, "sdir": sdir, "pwd": pwd, "cmd": cmd}
        except ValueError:
            raise CpuError(f"{path}:{n}: not a sample line")
    return rows


def parent(rows, starts, key):
    """The key of KEY's parent: its pid, started last before it (a pid can
    come back in a long run), or None.  STARTS: {pid: [start, ...]}."""
    pid = rows[key]["ppid"]
    found = [t for t in starts.get(pid, ()) if t <= key[1]]
    return (pid, max(found)) if found else None


# ---- the table ----------------------------------------------------------------

RUN_PATH = re.compile(r"/build/signoff/[^/]+/(?:(faults)/([^/]+)/run/)?(spec|[a-z]+)/?([^/]*)")
COPY = re.compile(r"/(signoff-[A-Za-z0-9_]{8})/")   # a fault's copy, as tempfile names it
STEPS = (("pytest", "pytest"), ("sizing/", "make sizing-check"), ("signoff extract", "make figures"),
         ("benches/res_array_r.py", "make figures"), ("benches/mim_array_c.py", "make figures"),
         ("benches/pnp_dvbe.py", "make figures"), ("benches/ref_iptat.py", "make figures"),
         ("benches/v2i_rsum.py", "make figures"), ("checks/structures.py", "structure check"),
         ("signoff run", "signoff run: drc, lvs, pex and the rest"), ("lib/build.tcl", "make: GDS"),
         ("xschem", "make: netlists and schematics"), ("pip", "install"), ("apt-get", "install"),
         (".ci/cpu.py", "CPU samples"))


def run_label(path):
    """The label of a sign-off run folder, or None."""
    m = RUN_PATH.search(path + "/")
    if not m:
        return None
    faults, fault, group, bench = m.groups()
    if faults and fault == "clean-spec":
        return f"faults, clean runs: {bench}"
    if faults:
        return f"fault {fault}"
    if group == "spec":
        return f"bench {bench}"
    if group == "faults":
        return None
    return f"signoff {group}"


def label(rows, starts, key, copies):
    """The label of process KEY: the sign-off run folder it works in, else
    the fault copy it works in, else the first step that it or one of its
    ancestors names."""
    chain, p = [], key
    while p is not None and p not in chain:
        chain.append(p)
        p = parent(rows, starts, p)
    for p in chain:
        r = rows[p]
        for path in (r["sdir"], r["cwd"]):
            found = run_label(path) if path else None
            if found:
                return found
        m = COPY.search(r["cwd"] + "/") or COPY.search(r["pwd"] + "/")
        if m:
            return copies.get(m.group(1), "faults: copies' builds")
    for p in chain:
        for key, name in STEPS:
            if key in rows[p]["cmd"]:
                return name
    return "other"


def copy_names(runs):
    """{copy folder: label} from the sign-off's fault logs, whose .cmd files
    start with 'cd TMPDIR/signoff-XXXXXXXX/REPO': faults/clean-*.log.cmd for a
    command fault's clean run, faults/FAULT/*.log.cmd for a fault's own."""
    out = {}
    for cmd in sorted(Path(runs).glob("*/faults/**/*.log.cmd")):
        m = COPY.search(cmd.read_text())
        if m:
            out[m.group(1)] = ("faults, clean runs: command" if cmd.parent.name == "faults"
                               else f"fault {cmd.parent.name}")
    return out


def table(rows, copies):
    """{label: CPU s} of the sampled processes."""
    starts = {}
    for pid, start in rows:
        starts.setdefault(pid, []).append(start)
    sums = {}
    for key, r in rows.items():
        name = label(rows, starts, key, copies)
        sums[name] = sums.get(name, 0.0) + r["cpu"]
    return sums


def main(argv):
    ap = argparse.ArgumentParser(prog="cpu.py")
    sub = ap.add_subparsers(dest="what", required=True)
    t = sub.add_parser("total")
    t.add_argument("pid")
    t.add_argument("--pending", required=True)
    s = sub.add_parser("sample")
    s.add_argument("out")
    s.add_argument("--watch", required=True)
    s.add_argument("--period", type=float, default=1.0)
    r = sub.add_parser("table")
    r.add_argument("samples")
    r.add_argument("--runs", default="build/signoff")
    r.add_argument("--total", type=float, required=True)
    a = ap.parse_args(argv[1:])

    if a.what == "total":
        stat = Path(f"/proc/{a.pid}/stat")
        cpu = children_seconds(stat.read_text(), stat)
        pending = Path(a.pending)
        if not pending.is_file():
            raise CpuError(f"{pending}: no such file")
        line, ok = budget_verdict(cpu, pending.read_text(), pending)
        print(line)
        print(f"ci: cpu {cpu:.0f} s")
        return 0 if ok else 1
    if a.what == "sample":
        sample(a.out, a.watch, a.period)
        return 0
    rows = read_samples(a.samples)
    sums = table(rows, copy_names(a.runs))
    print(f"{'CPU s':>8}  part of the run (sampled each second)")
    for name, cpu in sorted(sums.items(), key=lambda kv: -kv[1]):
        print(f"{cpu:8.0f}  {name}")
    print(f"{a.total - sum(sums.values()):8.0f}  not sampled (processes under a second, and the last second of each)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (CpuError, OSError) as e:
        print(f"cpu.py: {e}", file=sys.stderr)
        sys.exit(1)
