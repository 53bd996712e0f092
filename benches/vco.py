#!/usr/bin/env python3
"""wool_vco's command benches transfer, drift and supply, the time-step study
and make drift-applied; each point is a deck of its own, from Vc just over
Vref2 with the latch set to charge, for one and a half periods."""
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = str(Path(__file__).resolve().parent)
if HERE not in sys.path:
    sys.path.insert(0, HERE)
from spice import (SPICEINIT, BenchError, logical_lines, need as spice_need,  # noqa: E402
                   netlist_text, spice_number, subckt_body)

ROOT = Path(__file__).resolve().parents[1]
CELL = "wool_vco"
F_FS, F_HALF = 200e3, 100e3          # the targets at Vin 1.0 and 0.5 V
VIN_CI = (0.1, 0.3, 0.5, 0.75, 1.0)
VIN_FULL = tuple(round(0.1 * k, 2) for k in range(1, 11))
DRIFT_TEMPS = (-40, -10, 27, 60, 90, 125)
SUPPLIES = (1.62, 1.80, 1.98)
CODES = 64
CODE0 = 32                            # the code of the init run and of the first estimate
VSTART = 0.45                         # Vc at the init run: above Vref2 (0.35 to 0.45 V)
# Vc starts this far above Vref2: with Vc on Vref2 exactly, wool_comp_p sits at
# its trip point and the operating point can fall on a false root of the
# resistor model (b at -29.6 kV in wool_comp_p at ff, -40 C)
V_ABOVE = 0.02
HELD = ("xdut.xcn.", "xdut.xcp.")      # nets that the transient decks start from init
DT_DIV, TMAX_DIV = 800, 100           # step T/800 in the windows, T/100 elsewhere
# the step sets of the study: (T / step in the windows, T / step elsewhere, cap);
# each is held against one run at a tenth of the first, the CI set, and the
# last set is that run's own check (run Y5, doc/wool_vco.md)
STUDY = ((DT_DIV, TMAX_DIV, 10e-9), (400, 50, 20e-9), (800, 50, 10e-9), (400, 100, 10e-9),
         (800, 100, 20e-9), (4000, 500, 2e-9))
# the point decks' tolerance: with ngspice's default reltol of 1e-3, f at
# 1.0 V read +0.107 % against a tenth of the step; at 3e-4 within 0.03 %
# at 1.14 times the CPU (doc/wool_vco.md, Time step)
LTE = ".option reltol=3e-4"
POST = 0.005                          # the window runs on for POST x T after an edge
DT_CAP = 10e-9                        # and at most 10 ns in the windows: the comparators'
                                      # time constants do not stretch with T
HAND_LIFT = 1.03                      # the pair's period over eq. (6) at tt: 1.032 at 1.0 V, 1.024 at 0.5 V
PAIR_MARGIN = 0.03                    # the pair's windows: 3 % of each edge's time
RAMP_US = 10                          # the power-up run before the init run
ATTEMPTS = 4                          # runs of a point before its edges must sit in their windows
TIMEOUT = 900                         # seconds an ngspice run may take
# the latch edges of one and a half periods: (vector, direction, index)
EDGES = (("q", "rise", 1), ("q", "fall", 1), ("q", "rise", 2),
         ("qb", "fall", 1), ("qb", "rise", 1), ("qb", "fall", 2),
         ("fout", "rise", 1), ("fout", "rise", 2))
TIMING = ("vcap", "vc")               # the timing plate and, across Rz, the comparators' node
PROBE = {"q": "v(xdut.q)", "qb": "v(xdut.qb)", "fout": "v(fout)", "plate": "v(xdut.vcap)",
         "vref1": "v(xdut.vref1)", "vref2": "v(xdut.vref2)"}


# ---- the netlist -----------------------------------------------------------------

def read_subckts(path):
    """{name: (ports, [(line number, words)])} of every .subckt in PATH; the
    words of x lines keep their parameters.  Raises BenchError naming PATH and
    line for a missing file, a .subckt line without a name, an unclosed or
    repeated .subckt."""
    path = Path(path)
    text = netlist_text(path, "the netlist is missing")
    cells, name = {}, None
    for no, line in logical_lines(path, text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if len(words) < 2:
                raise BenchError(f"{path}:{no}: a .subckt line without a name")
            if name is not None:
                raise BenchError(f"{path}:{no}: .subckt {words[1]} inside .subckt {name}")
            name = words[1].lower()
            if name in cells:
                raise BenchError(f"{path}:{no}: a second .subckt {words[1]}")
            cells[name] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif key.startswith(".ends"):
            if name is None:
                raise BenchError(f"{path}:{no}: .ends without .subckt")
            name = None
        elif name is not None and not key.startswith("."):
            cells[name][1].append((no, words))
    if name is not None:
        raise BenchError(f"{path}: .subckt {name} has no .ends")
    return cells


def flatten(path, top=CELL):
    """The leaf devices of TOP in PATH: a list of (kind, name, nodes, model,
    params, line) with kind 'r' or 'c' (resistor and capacitor lines and kit
    resistors and capacitors), 'x' (other kit devices) or other element
    letters.  Nodes are the top cell's names: a port keeps the top's port name,
    an inner net is 'xinst.net'."""
    cells = read_subckts(path)
    if top not in cells:
        raise BenchError(f"{path}: no .subckt {top} in the netlist")
    out = []

    def walk(cell, netmap, prefix, depth):
        if depth > 20:
            raise BenchError(f"{path}: .subckt {cell} nests more than 20 deep")
        ports, body = cells[cell]
        for no, words in body:
            name = words[0].lower()
            if name[0] == "x":
                plain = [w for w in words[1:] if "=" not in w]
                params = [w for w in words[1:] if "=" in w]
                if len(plain) < 2:
                    raise BenchError(f"{path}:{no}: an instance without nodes: '{' '.join(words)}'")
                model, nodes = plain[-1].lower(), [n.lower() for n in plain[:-1]]
                mapped = [netmap.get(n, prefix + n) for n in nodes]
                if model in cells:
                    sub_ports = cells[model][0]
                    if len(sub_ports) != len(nodes):
                        raise BenchError(f"{path}:{no}: {words[0]} gives {len(nodes)} nodes "
                                         f"to .subckt {model} of {len(sub_ports)} ports")
                    walk(model, dict(zip(sub_ports, mapped)), prefix + name + ".", depth + 1)
                    continue
                kind = "r" if "__res_" in model else "c" if "__cap_" in model else "x"
                out.append((kind, prefix + name, mapped, model, params, no))
            elif name[0] in "rc":
                if len(words) < 4:
                    raise BenchError(f"{path}:{no}: a {name[0]} line without a value: '{' '.join(words)}'")
                nodes = [netmap.get(n.lower(), prefix + n.lower()) for n in words[1:3]]
                out.append((name[0], prefix + name, nodes, None, words[3:], no))
            else:
                n_nodes = {"m": 4, "q": 3, "d": 2, "v": 2, "i": 2, "l": 2, "e": 4, "g": 4,
                           "b": 2, "f": 2, "h": 2}.get(name[0], 2)
                nodes = [netmap.get(n.lower(), prefix + n.lower()) for n in words[1:1 + n_nodes]]
                out.append((name[0], prefix + name, nodes, None, words[1 + n_nodes:], no))

    ports = cells[top][0]
    walk(top, {p: p for p in ports}, "", 0)
    return out


def device_line(leaf, rename, index):
    """A copy of LEAF for a deck of its own, its nodes renamed by RENAME."""
    kind, name, nodes, model, params, _ = leaf
    nodes = [rename(n) for n in nodes]
    if model is None:
        return f"{kind}q{index} {' '.join(nodes)} {' '.join(params)}"
    return f"xq{index} {' '.join(nodes)} {model} {' '.join(params)}"


def resistor_lines(leaves, start="vr", ground="vss"):
    """The resistor lines that reach START through resistors, as lines of a
    deck where START is node 'rtop', GROUND node 0 and every other node
    'rq.NAME' (a kit resistor's body goes to 0).  Raises BenchError when no
    resistor path joins START to GROUND."""
    res = [l for l in leaves if l[0] == "r"]
    reached, frontier, picked = {start}, [start], []
    while frontier:
        net = frontier.pop()
        for leaf in res:
            ends = leaf[2][:2]
            if net in ends and leaf not in picked:
                picked.append(leaf)
                for n in ends:
                    if n not in reached and n != ground:
                        reached.add(n)
                        frontier.append(n)
    if not any(ground in l[2][:2] for l in picked):
        raise BenchError(f"no resistor path from {start} to {ground} in {CELL}")

    def rename(n):
        return "rtop" if n == start else "0" if n == ground else "rq." + n

    lines = []
    for i, leaf in enumerate(picked):
        kind, name, nodes, model, params, no = leaf
        if model is not None and len(nodes) > 2:     # the body of a kit resistor
            leaf = (kind, name, nodes[:2] + [ground] * (len(nodes) - 2), model, params, no)
        lines.append(device_line(leaf, rename, i))
    return lines


def capacitor_lines(leaves, nets):
    """Every capacitor line with a terminal on one of NETS, as lines of a deck
    where NETS are node 'ctop' and every other node 0; a capacitor with both
    ends on NETS holds no charge and is left out."""
    nets = (nets,) if isinstance(nets, str) else tuple(nets)
    lines = []
    for i, leaf in enumerate(l for l in leaves if l[0] == "c"):
        ends = leaf[2][:2]
        if (ends[0] in nets) != (ends[1] in nets):
            lines.append(device_line(leaf, lambda n: "ctop" if n in nets else "0", i))
    if not lines:
        raise BenchError(f"no capacitor on {' or '.join(nets)} in {CELL}")
    return lines


# ---- ngspice ---------------------------------------------------------------------

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_values(text, where):
    """{name: value} of the lines 'name = number' in ngspice's output TEXT.
    A name printed twice with two values is garbled output (BenchError)."""
    values = {}
    for m in re.finditer(rf"^\s*([a-z_][a-z0-9_.]*)\s*=\s*({NUM})\s*$", text, re.M | re.I):
        name, value = m.group(1).lower(), float(m.group(2))
        if name in values and values[name] != value:
            raise BenchError(f"{where}: {name} printed twice ({values[name]:g}, {value:g})")
        values[name] = value
    return values


# As in the sign-off's own .spiceinit: the kit's pfet_01v8 of 0.42 / 20 um
# (wool_ref's leak string) has Pclm < 0 at ss and -40 C, where BSIM4's
# parameter check stops the run.
NOMODCHECK = "set ng_nomodcheck\n"

# a line of these stops the run; convergence aids' warnings (singular matrix,
# gmin stepping failed, then source stepping) do not
FATAL = re.compile(r"^\s*(error|fatal)|aborted|too small|too many|alter:|failed!|no such vector",
                   re.I)

# a resistor model's behavioural source overflowing in one Newton iteration of
# an operating point, which gmin stepping then solves (1.62 V, ss, 125 C); a
# false root that such a step could leave is caught by the rails checks
OVERFLOW = re.compile(r"^\s*Error: \S+, \S+ out of range for \^$")

# what ngspice prints when a measure finds no crossing, and for the measures
# and prints that use its result; tolerated only where a run says so
MEAS_FAIL = re.compile(r"^\s*(Error: measure\s|Error: &\w+: no such variable|Error: RHS \"\" invalid"
                       r"|meas tran .* failed!$|Warning from checkvalid: vector \w+ is not available"
                       r"|Error: no such vector \w+)", re.I)


# CPU seconds of the ngspice runs of this bench, and of its transient points
# with the microseconds they simulate
CPU = {"all": 0.0, "tran": 0.0, "us": 0.0}


def children_cpu():
    t = os.times()
    return t.children_user + t.children_system


def run(deck_path, text, names, measures_may_fail=False):
    """Write TEXT to DECK_PATH, run ngspice on it in its folder, keep its
    output in DECK.log; {name: value} of the NAMES it printed.  Fails (BenchError
    naming the deck) when ngspice is absent, runs past TIMEOUT, exits
    non-zero, prints an error line or leaves a name out.  With
    MEASURES_MAY_FAIL, a measure that finds no crossing, and what uses it, is
    no error: its name is left out of the answer, and the caller decides."""
    deck_path = Path(deck_path)
    deck_path.write_text(text)
    (deck_path.parent / ".spiceinit").write_text(SPICEINIT + NOMODCHECK)
    log = deck_path.with_suffix(".log")
    c0 = children_cpu()
    try:
        p = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                           capture_output=True, text=True, timeout=TIMEOUT,
                           stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise BenchError(f"{deck_path}: ngspice is not on the PATH")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck_path}: ngspice ran past {TIMEOUT} s")
    CPU["last"] = children_cpu() - c0
    CPU["all"] += CPU["last"]
    out = p.stdout + p.stderr
    log.write_text(out)
    if p.returncode != 0:
        raise BenchError(f"{deck_path}: ngspice failed (exit {p.returncode}); see {log}")
    for line in out.splitlines():
        if FATAL.search(line) and not OVERFLOW.search(line):
            if not (measures_may_fail and MEAS_FAIL.search(line)):
                raise BenchError(f"{deck_path}: ngspice: '{line.strip()}'; see {log}")
    values = parse_values(p.stdout, deck_path)
    missing = [n for n in names if n.lower() not in values]
    if measures_may_fail:
        return {n: values[n.lower()] for n in names if n.lower() in values}
    if missing:
        raise BenchError(f"{deck_path}: ngspice printed no value for {', '.join(missing[:5])}"
                         f"{' ...' if len(missing) > 5 else ''}; see {log}")
    return {n: values[n.lower()] for n in names}


def read_raw_point(path, keep, rails=None):
    """{node: voltage} at the first point of the ascii raw file PATH, for the
    vectors whose names are in KEEP (a set of lower-case node names).  With
    RAILS = (lo, hi), a node outside them 0.2 V or more fails (a false root)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: the init run wrote no raw file")
    lines = path.read_text().splitlines()
    try:
        nvars = int(next(l for l in lines if l.lower().startswith("no. variables:")).split(":")[1])
        i = next(k for k, l in enumerate(lines) if l.lower().startswith("variables:"))
        names = [lines[i + 1 + k].split()[1].lower() for k in range(nvars)]
        j = next(k for k, l in enumerate(lines) if l.lower().startswith("values:"))
        vals = []
        k = j + 1
        while len(vals) < nvars:
            w = lines[k].split()
            vals.append(float(w[-1]))
            k += 1
    except (StopIteration, IndexError, ValueError) as e:
        raise BenchError(f"{path}: a garbled raw file ({e})")
    out = {}
    for name, v in zip(names, vals):
        n = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if n in keep:
            out[n] = v
    if rails:
        wild = [(n, v) for n, v in out.items() if not rails[0] - 0.2 < v < rails[1] + 0.2]
        if wild:
            raise BenchError(f"{path}: {len(wild)} nodes outside the rails, such as "
                             f"{wild[0][0]} at {wild[0][1]:.4g} V: a false root")
    return out


BLOCKS = ("wool_ref", "wool_comp_n", "wool_comp_p", "wool_v2i", "wool_mim_array")


def with_blocks(netlist, folder, out):
    """Write OUT: NETLIST with the .subckt of each of BLOCKS taken from
    FOLDER/CELL.spice (an extraction), which must have the same ports in the
    same order."""
    netlist, folder = Path(netlist), Path(folder)
    cells = read_subckts(netlist)
    bodies = []
    for cell in BLOCKS:
        if cell not in cells:
            raise BenchError(f"{netlist}: no .subckt {cell} to take the extraction's place")
        path = folder / f"{cell}.spice"
        name, ports, body = subckt_body(path, cell, how="make figures")
        if [w.lower() for w in ports] != cells[cell][0]:
            raise BenchError(f"{path}: .subckt {cell} has ports {' '.join(ports)}, "
                             f"{netlist} {' '.join(cells[cell][0])}")
        bodies += [f".subckt {name} {' '.join(ports)}"] + [line for _, line, _ in body] + [f".ends {name}"]
    kept, skip = [], False
    for line in netlist_text(netlist, "the netlist is missing").splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in BLOCKS:
            skip = True
        if not skip:
            kept.append(line)
        if skip and words and words[0].lower().startswith(".ends"):
            skip = False
    Path(out).write_text("\n".join(kept + bodies) + "\n")
    return Path(out)


# ---- the decks -------------------------------------------------------------------

def trim_sources(code, vdd):
    return "\n".join(f"vt{b} t{b} 0 {vdd if (code >> b) & 1 else 0}" for b in range(6))


def circuit(env, vin, code, vdd):
    return f""".include {env['header']}
.include {env['netlist']}
vdd vdd 0 {vdd}
vin vin_source 0 {vin}
rvin vin_source vin 10k
cvin vin 0 1p
{trim_sources(code, vdd)}
xdut vdd 0 vin t5 t4 t3 t2 t1 t0 fout {CELL}
cfout fout 0 20f
"""


def tap_net(k):
    """The string's tap of code K: t0 to t62 inside wool_dac6, and the top of
    the string, where Iw comes in, for 63."""
    return f"xdut.xdac.t{k}" if k < CODES - 1 else "xdut.iw"


def ramp_deck(env, vdd, temp):
    """VDD (and the trim bits that are high) from 0 V in 1 us and RAMP_US of
    running: every node on a path that the circuit can take, for the nodesets
    of the init run (an operating point solved from nothing can land on a
    false root of the resistor model, such as -29.6 kV inside wool_comp_p at
    ff, -40 C).  Only the last points are kept."""
    t_end = RAMP_US * 1e-6
    ramped = re.sub(rf"^(v\w+ \w+ 0) {vdd}$", rf"\1 pwl(0 0 1u {vdd})",
                    circuit(env, 1.0, CODE0, vdd), flags=re.M)
    return f"""wool_vco power-up for the nodesets
{ramped}
* Gear integration and 1e13 Ohm on every node, as in benches/ref_start.sp:
* the trapezoidal rule stalls on wool_ref's leak string in the older model set
.option method=gear rshunt=1e13
.control
set filetype=ascii
option temp={temp}
tran 10n {t_end:.6e} {t_end - 20e-9:.6e} 100n
write ramp.raw all
.endc
.end
"""


def init_deck(env, vdd, temp, nodes):
    taps = "\n".join(f"let tap{k} = v({tap_net(k)})[0]\nprint tap{k}" for k in range(CODES))
    nodeset = "\n".join(f".nodeset v({n})={v:.6g}" for n, v in sorted(nodes.items())
                        if n not in ("xdut.vc", "xdut.q", "vdd"))
    return f"""wool_vco init: nodesets, DAC taps and references
{circuit(env, 1.0, CODE0, vdd)}.ic v(xdut.vc)={VSTART} v(xdut.q)=0
{nodeset}
.control
set filetype=ascii
option temp={temp}
tran 1n 2n
write init.raw all
let vref1 = v(xdut.vref1)[0]
let vref2 = v(xdut.vref2)[0]
print vref1
print vref2
{taps}
.endc
.end
"""


def rc_deck(env, rlines, clines, vins, temp):
    sweep = "\n".join(
        f"alter vrq dc={v}\nop\nlet r{k} = {v} / abs(i(vrq))\nprint r{k}" for k, v in enumerate(vins))
    return f"""wool_vco R on vr and C on the plate, copied out of the netlist
.include {env['header']}
vrq rtop 0 1.0
vcq ctop 0 dc 0 ac 1
{chr(10).join(rlines)}
{chr(10).join(clines)}
.control
option temp={temp}
{sweep}
ac lin 1 100k 100k
let cvc = abs(imag(i(vcq))) / (2 * pi * 100k)
print cvc
.endc
.end
"""


def windows(edges, period, margin, dt_div=DT_DIV, dt_cap=DT_CAP):
    """Breakpoint times around each edge time e of EDGES: from MARGIN x e +
    0.01 T + 50 ns before to MARGIN x e + 0.005 T + 20 ns after (the error
    of a predicted edge grows with its time), every T / DT_DIV or DT_CAP,
    whichever is shorter; merged and sorted."""
    dt = min(period / dt_div, dt_cap)
    pts = set()
    for e in edges:
        a = max(0.0, e - margin * e - 0.01 * period - 50e-9)
        b = e + margin * e + POST * period + 20e-9
        n = int(math.ceil((b - a) / dt))
        for k in range(n + 1):
            pts.add(round(a + k * dt, 13))
    return sorted(pts)


def inside(found, edges, period, margin):
    """True when every found edge lies in the window of its predicted one."""
    return all(abs(f - e) <= margin * e + POST * period + 20e-9 for f, e in zip(found, edges))


def a_period(found, period):
    """True when the found q edges FOUND (rise, fall, rise) lie about one
    PERIOD apart; a latch edge taken back within a step (run DA2, ff, 90 C)
    puts two of them a nanosecond apart."""
    return 0.6 * period < found[2] - found[0] < 1.6 * period


def next_windows(found, edges, period, margin):
    """(period, edges, margin) of the run after one whose edges FOUND were
    not taken: the windows go onto the found edges, unless those are not a
    period apart, when the predicted edges are kept with windows twice as
    wide (at least 15 %), so that the next run steps on another grid."""
    if not a_period(found, period):
        return period, edges, max(2 * margin, 0.15)
    miss = max(abs(f - e) / e for f, e in zip(found, edges))
    return found[2] - found[0], found, max(0.002, 1.5 * miss)


def pwl_lines(points):
    """The breakpoint source's PWL list, four pairs to a continuation line
    (an alter of a long list stops at 'too many args', so each point has its
    own deck)."""
    times = [0.0] + [t for t in points if t > 0]
    pairs = [f"{t:.6e} {1e-3 if k % 2 else 0}" for k, t in enumerate(times)]
    return "\n".join("+ " + " ".join(pairs[k:k + 4]) for k in range(0, len(pairs), 4))


def point_deck(env, init, code, tag, vin, vdd, temp, period, edges, margin, dt_div=DT_DIV,
               tmax_div=TMAX_DIV, dt_cap=DT_CAP):
    """The deck of one transient point at CODE: breakpoints every step in a
    window round each predicted edge, Vc from V_ABOVE over Vref2 with the
    latch set to charge, one and a half periods; it measures the latch edges,
    the plate's peak and valley, Vref1 and Vref2 averaged over the period and
    the mean VDD current over the whole period, and prints each as TAG_NAME.
    Returns (text, names, tstop)."""
    pts = windows(edges, period, margin, dt_div, dt_cap)
    dt = min(period / dt_div, dt_cap)
    tstop = max(pts[-1], 1.5 * period * (1 + 2 * margin)) + 0.01 * period
    vh = vdd / 2
    # the comparators' nets start where the init run left them (held by .ic,
    # they settle within ns after t = 0): solved afresh, their load resistors
    # fell on a false root at ff, -40 C; every other net gets a nodeset
    held = {n: v for n, v in init["nodes"].items() if n.startswith(HELD)}
    nodeset = "\n".join(f".nodeset v({n})={v:.6g}" for n, v in sorted(init["nodes"].items())
                        if n not in ("xdut.vc", "xdut.q") and n not in held)
    ic = "\n".join(f".ic v({n})={v:.6g}" for n, v in sorted(held.items()))
    lines = [f"option temp={temp}",
             f"tran {dt:.4e} {tstop:.6e} 0 {period / tmax_div:.4e}"]
    # every resistor's terminals at t = 0, to catch a false root elsewhere
    lines += [f"meas tran {tag}_r0_{k} find v({n}) at=0" for k, n in enumerate(init["rnodes"])]
    names = []
    for vec, d, k in EDGES:
        n = f"{tag}_{vec}_{d[0]}{k}"
        lines.append(f"meas tran {n} when {PROBE[vec]}={vh} {d}={k}")
        names.append(n)
    q_r1, q_r2 = f"{tag}_q_r1", f"{tag}_q_r2"
    f_r1, f_r2 = f"{tag}_fout_r1", f"{tag}_fout_r2"
    lines += [f"meas tran {tag}_vpk max {PROBE['plate']} from=0 to={tstop:.6e}",
              f"meas tran {tag}_vvl min {PROBE['plate']} from=0 to={tstop:.6e}",
              f"meas tran {tag}_vr1 avg {PROBE['vref1']} from=$&{f_r1} to=$&{f_r2}",
              f"meas tran {tag}_vr2 avg {PROBE['vref2']} from=$&{f_r1} to=$&{f_r2}",
              f"meas tran {tag}_ivdd avg i(vdd) from=$&{q_r1} to=$&{q_r2}"]
    names += [f"{tag}_vpk", f"{tag}_vvl", f"{tag}_vr1", f"{tag}_vr2", f"{tag}_ivdd"]
    lines += [f"print {n}" for n in names]
    text = f"""wool_vco transient point {tag}: code {code}, Vin {vin} V, VDD {vdd} V, {temp} C
{circuit(env, vin, code, vdd)}vbp bp 0 pwl(
{pwl_lines(pts)}
+ )
rbp bp 0 1k
.ic v(xdut.vc)={init['vref2'] + V_ABOVE:.6f} v(xdut.q)=0
{ic}
{nodeset}
{LTE}
.control
{chr(10).join(lines)}
.endc
.end
"""
    return text, names, tstop


# ---- figures (pure functions, tested in tests/test_vco_bench.py) -------------------

def point_figures(m, tag):
    """The figures of one transient point from its measures M: the period from
    fout's rising edges (edge count), the one from switch edges (q high plus
    qb high), the q edges, the plate's peak and valley, the averaged
    thresholds and the mean VDD current."""
    g = lambda n: m[f"{tag}_{n}"]
    t_count = g("fout_r2") - g("fout_r1")
    t_dis = g("q_f1") - g("q_r1")
    t_chg = g("qb_f2") - g("qb_r1")
    if not (t_count > 0 and t_dis > 0 and t_chg > 0):
        raise BenchError(f"point {tag}: edges out of order (fout {g('fout_r1'):g}, "
                         f"{g('fout_r2'):g}; q {g('q_r1'):g}, {g('q_f1'):g}; qb {g('qb_r1'):g}, {g('qb_f2'):g})")
    return {"f": 1.0 / t_count, "f2": 1.0 / (t_dis + t_chg),
            "edges": [g("q_r1"), g("q_f1"), g("q_r2")],
            "vpk": g("vpk"), "vvl": g("vvl"), "vr1": g("vr1"), "vr2": g("vr2"),
            "idd": -g("ivdd")}


def twoway_pct(points):
    """Largest |f_count / f_switch - 1| x 100 over POINTS (dicts with f, f2)."""
    if not points:
        raise BenchError("two-way figure of an empty sweep")
    return max(abs(p["f"] / p["f2"] - 1.0) * 100.0 for p in points)


def linearity_pct_fs(vins, freqs):
    """Largest |f - (a + b Vin)| of the least-squares line over the sweep, as
    a share of f at the largest Vin, x 100."""
    n = len(vins)
    if n < 3 or len(freqs) != n:
        raise BenchError(f"linearity needs three or more points, got {n} and {len(freqs)}")
    mx, my = sum(vins) / n, sum(freqs) / n
    sxx = sum((x - mx) ** 2 for x in vins)
    if sxx <= 0:
        raise BenchError("linearity over a sweep of one Vin")
    b = sum((x - mx) * (y - my) for x, y in zip(vins, freqs)) / sxx
    a = my - b * mx
    fs = freqs[max(range(n), key=lambda k: vins[k])]
    return max(abs(y - (a + b * x)) for x, y in zip(vins, freqs)) / fs * 100.0


def eq6_freq(vin, r, c, vpk, vvl):
    """Equation 6: f = Vin / (2 R C (Vpeak - Vvalley))."""
    if not (r > 0 and c > 0 and vpk > vvl):
        raise BenchError(f"eq. (6) with R {r:g}, C {c:g}, thresholds {vpk:g} / {vvl:g}")
    return vin / (2.0 * r * c * (vpk - vvl))


def overshoot_mv(point):
    """The timing plate's mean run past the two thresholds of one point, in
    mV: (peak - Vref1 + Vref2 - valley) / 2, the thresholds averaged over the
    period.  vc itself carries the switches' kicks, up to about 15 mV."""
    return (point["vpk"] - point["vr1"] + point["vr2"] - point["vvl"]) / 2 * 1e3


def signed_largest(values):
    """The value of largest size, with its sign; the first of equal sizes."""
    if not values:
        raise BenchError("no values to pick the largest from")
    best = values[0]
    for v in values[1:]:
        if abs(v) > abs(best):
            best = v
    return best


def pair_model(t05, t10):
    """A and td of T(Vin) = A / Vin + td from the periods at 0.5 and 1.0 V."""
    a = t05 - t10
    td = t10 - a
    if not a > 0:
        raise BenchError(f"the pair's periods {t05:g} s at 0.5 V and {t10:g} s at 1.0 V do not "
                         "fall with Vin")
    return a, td


def trim_search(taps, vref2, t05, t10, code0=CODE0):
    """The code of 0..63 that minimises the larger of |f(0.5)/100k - 1| and
    |f(1.0)/200k - 1|, with T = A w(code) / w(code0) / Vin + td, w the window
    tap - Vref2; the first of equal codes.  Returns (code, err05 %, err10 %)."""
    if len(taps) != CODES:
        raise BenchError(f"the trim search needs {CODES} taps, got {len(taps)}")
    a, td = pair_model(t05, t10)
    w0 = taps[code0] - vref2
    if not w0 > 0:
        raise BenchError(f"tap {code0} ({taps[code0]:g} V) not above Vref2 ({vref2:g} V)")
    best = None
    for code, tap in enumerate(taps):
        w = (tap - vref2) / w0
        e05 = (1.0 / (a * w / 0.5 + td) / F_HALF - 1.0) * 100.0
        e10 = (1.0 / (a * w / 1.0 + td) / F_FS - 1.0) * 100.0
        cost = max(abs(e05), abs(e10))
        if best is None or cost < best[0]:
            best = (cost, code, e05, e10)
    return best[1], best[2], best[3]


def predict_period(a, td, w_ratio, vin):
    return a * w_ratio / vin + td


# ---- the steps ---------------------------------------------------------------------

def need(name):
    return spice_need(name, "vco.py")


def environment(blocks=None):
    env = {"header": Path(need("SIGNOFF_HEADER")).resolve(),
           "netlist": Path(need("SIGNOFF_NETLIST")).resolve(),
           "dir": Path(need("SIGNOFF_DIR")).resolve()}
    try:
        env["vdd"] = spice_number(need("SIGNOFF_VDD"))
        env["temp"] = spice_number(need("SIGNOFF_TEMP"))
    except ValueError as e:
        raise BenchError(f"vco.py: SIGNOFF_VDD or SIGNOFF_TEMP: {e}")
    if not env["header"].is_file():
        raise BenchError(f"{env['header']}: the model header is missing")
    env["dir"].mkdir(parents=True, exist_ok=True)
    if blocks is not None:
        env["netlist"] = with_blocks(env["netlist"], blocks, env["dir"] / "blocks.spice")
    return env


def init_step(env, vdd, temp, vins, tag):
    """Nodesets, taps, references, R(Vin) and C of one supply and temperature."""
    leaves = flatten(env["netlist"])
    nets = {n for l in leaves for n in l[2]}
    rlines, clines = resistor_lines(leaves), capacitor_lines(leaves, TIMING)
    d = env["dir"]
    names = ["vref1", "vref2"] + [f"tap{k}" for k in range(CODES)]
    keep = {f"xdut.{n}" for n in nets} | {"vdd", "vin", "fout"}
    for raw in ("init.raw", "ramp.raw"):
        (d / raw).unlink(missing_ok=True)
    try:
        v = run(d / f"{tag}_init0.sp", init_deck(env, vdd, temp, {}), names)
        nodes = read_raw_point(d / "init.raw", keep, rails=(0.0, vdd))
    except BenchError as e:
        # solved from nothing the operating point can fail, or fall on a false
        # root: then the power-up run gives the nodesets.  It is still
        # settling, so a node outside the rails there (wool_ref's b2 at 2.29 V
        # at ff, -40 C, 10 us) is clipped to them.
        print(f"{tag}: init from the power-up run ({e})", file=sys.stderr)
        (d / "init.raw").unlink(missing_ok=True)
        run(d / f"{tag}_ramp.sp", ramp_deck(env, vdd, temp), [])
        ramp = {n: min(max(v, 0.0), vdd) for n, v in read_raw_point(d / "ramp.raw", keep).items()}
        v = run(d / f"{tag}_init.sp", init_deck(env, vdd, temp, ramp), names)
        nodes = read_raw_point(d / "init.raw", keep, rails=(0.0, vdd))
    if len(nodes) < 10:
        raise BenchError(f"{d / 'init.raw'}: {len(nodes)} nodes of the netlist found")
    taps = [v[f"tap{k}"] for k in range(CODES)]
    if abs(v["vref1"] - taps[CODE0]) > 1e-3:
        raise BenchError(f"{d}/{tag}_init.log: Vref1 {v['vref1']:.4f} V at code {CODE0} is not "
                         f"tap {CODE0} ({taps[CODE0]:.4f} V)")
    rc = run(d / f"{tag}_rc.sp", rc_deck(env, rlines, clines, vins, temp),
             [f"r{k}" for k in range(len(vins))] + ["cvc"])
    return {"nodes": nodes, "taps": taps, "vref1": v["vref1"], "vref2": v["vref2"],
            "r": {vin: rc[f"r{k}"] for k, vin in enumerate(vins)}, "c": rc["cvc"],
            "rlines": rlines, "clines": clines,
            "rnodes": sorted({f"xdut.{n}" for l in leaves if l[0] == "r" for n in l[2][:2]}
                             & set(nodes))}


def hand_period(init, vin, w_tap):
    """Equation 6 with the DC thresholds, lifted by HAND_LIFT for the
    comparators' delay and the capacitance of the switches and comparator
    inputs on vc: the first guess of the pair's periods."""
    return HAND_LIFT * 2 * init["r"][vin] * init["c"] * (w_tap - init["vref2"]) / vin


def transient(env, init, code, specs, tag, steps=(DT_DIV, TMAX_DIV, DT_CAP)):
    """Run the points SPECS = [(name, vin, vdd, temp, period guess, margin)] at
    CODE, each in a deck of its own.  A point whose edge falls outside its
    window is run again with the windows on the edges it found; one whose edges were not all
    found, with windows three times as wide.  {name: point figures}; fails
    after ATTEMPTS runs."""
    todo = []
    # the first charge starts V_ABOVE over Vref2, so it is short by V_ABOVE / w
    short = V_ABOVE / (init["taps"][code] - init["vref2"])
    for name, vin, vdd, temp, period, margin in specs:
        edges = [0.5 * period * (k - short) for k in (1, 2, 3)]
        todo.append((name, (f"{tag}{len(todo)}", vin, vdd, temp, period, edges, margin) + steps))
    out = {}
    for attempt in range(ATTEMPTS):
        again = []
        for name, p in todo:
            text, names, tstop = point_deck(env, init, code, *p)
            deck = env["dir"] / f"{p[0]}_{attempt}.sp"
            m = run(deck, text, names + [f"{p[0]}_r0_{k}" for k in range(len(init["rnodes"]))],
                    measures_may_fail=True)
            CPU["tran"] += CPU["last"]
            CPU["us"] += tstop * 1e6
            ptag, vin, vdd, temp, period, edges, margin = p[:7]
            r0 = [m.get(f"{ptag}_r0_{k}") for k in range(len(init["rnodes"]))]
            wild = [(n, v) for n, v in zip(init["rnodes"], r0)
                    if v is None or not -0.2 < v < vdd + 0.2]
            if wild:
                raise BenchError(f"{deck}: {len(wild)} resistor nets outside the rails at t = 0, "
                                 f"such as {wild[0][0]} at {wild[0][1]} V: a false root; see "
                                 f"{deck.with_suffix('.log')}")
            if not all(n in m for n in names if n.startswith(ptag + "_")):
                wide = max(3 * margin, 0.15)
                again.append((name, (ptag, vin, vdd, temp, period, edges, wide) + steps))
                continue
            fig = point_figures(m, ptag)
            found = fig["edges"]
            if inside(found, edges, period, margin) and a_period(found, period):
                out[name] = fig
            else:
                again.append((name, (ptag, vin, vdd, temp)
                              + next_windows(found, edges, period, margin) + steps))
        if not again:
            return out
        todo = again
    raise BenchError(f"{deck}: edges still outside their windows after {ATTEMPTS} runs "
                     f"({', '.join(p[0] for _, p in todo)}); see {deck.with_suffix('.log')}")


def trim(env, init, vdd, temp, tag):
    """The trim: a first code from the DC taps and eq. (6), the pair f(0.5 V),
    f(1.0 V) there, and the trim search from it.  Returns (code, model, the
    search's predicted errors, the pair's figures, the pair's code)."""
    hand = {vin: hand_period(init, vin, init["taps"][CODE0]) for vin in (0.5, 1.0)}
    first = trim_search(init["taps"], init["vref2"], hand[0.5], hand[1.0])[0]
    guess = {vin: hand_period(init, vin, init["taps"][first]) for vin in (0.5, 1.0)}
    figs = transient(env, init, first,
                     [("p05", 0.5, vdd, temp, guess[0.5], PAIR_MARGIN),
                      ("p10", 1.0, vdd, temp, guess[1.0], PAIR_MARGIN)], tag + "pair")
    t05, t10 = 1 / figs["p05"]["f"], 1 / figs["p10"]["f"]
    code, e05, e10 = trim_search(init["taps"], init["vref2"], t05, t10, code0=first)
    a, td = pair_model(t05, t10)
    return code, (a, td, first), (e05, e10), figs, first


def period_at(init, model, code, vin):
    a, td, ref = model
    w = (init["taps"][code] - init["vref2"]) / (init["taps"][ref] - init["vref2"])
    return predict_period(a, td, w, vin)


def bench_transfer(env, full):
    vdd, temp = env["vdd"], env["temp"]
    vins = VIN_FULL if full else VIN_CI
    init = init_step(env, vdd, temp, vins, "transfer")
    code, model, pred, pair, first = trim(env, init, vdd, temp, "t")
    # the pair's runs confirm the trim when it kept their code
    done = {"v0.5": pair["p05"], "v1.0": pair["p10"]} if code == first else {}
    order = [0.5, 1.0] + [v for v in vins if v not in (0.5, 1.0)]
    specs = [(f"v{v}", v, vdd, temp, period_at(init, model, code, v), 0.01) for v in order
             if f"v{v}" not in done]
    figs = dict(done, **transient(env, init, code, specs, "s"))
    pts = [dict(figs[f"v{v}"], vin=v) for v in vins]
    f05, f10 = figs["v0.5"]["f"], figs["v1.0"]["f"]
    eq6 = [(p["f"] / eq6_freq(p["vin"], init["r"][p["vin"]], init["c"], p["vr1"], p["vr2"]) - 1) * 100
           for p in pts]
    print(f"code = {code}")
    print(f"pair_code = {first}")
    print(f"code_pred_f05_err_pct = {pred[0]:.4f}")
    print(f"code_pred_fs_err_pct = {pred[1]:.4f}")
    print(f"vref1 = {init['taps'][code]:.6f}")
    print(f"vref2 = {init['vref2']:.6f}")
    print(f"r_vr_mohm = {init['r'][1.0] / 1e6:.6f}")
    print(f"c_plate_pf = {init['c'] * 1e12:.6f}")
    for p in pts:
        t = f"{p['vin']:g}".replace(".", "p")
        print(f"f_khz_{t} = {p['f'] / 1e3:.6f}")
    print(f"fs_khz = {f10 / 1e3:.6f}")
    print(f"f05_err_pct = {(f05 / F_HALF - 1) * 100:.6f}")
    print(f"lin_pct_fs = {linearity_pct_fs([p['vin'] for p in pts], [p['f'] for p in pts]):.6f}")
    print(f"twoway_pct = {twoway_pct(pts):.6f}")
    print(f"eq6_err_pct = {signed_largest(eq6):.6f}")
    print(f"plate_peak = {figs['v1.0']['vpk']:.6f}")
    print(f"plate_valley = {figs['v1.0']['vvl']:.6f}")
    print(f"vref1_avg = {figs['v1.0']['vr1']:.6f}")
    print(f"vref2_avg = {figs['v1.0']['vr2']:.6f}")
    print(f"overshoot_mv = {overshoot_mv(figs['v1.0']):.4f}")
    print(f"idd_ua = {figs['v1.0']['idd'] * 1e6:.6f}")
    return 0


def drift_figures(freqs):
    """{temp: f}: (largest |f(27) - f(T)| / f(27) x 100, largest
    |f(T) / 100 kHz - 1| x 100)."""
    if 27 not in freqs:
        raise BenchError("drift without the 27 C point")
    f27 = freqs[27]
    err = max(abs(f27 - f) / f27 * 100 for f in freqs.values())
    abs_err = max(abs(f / F_HALF - 1) * 100 for f in freqs.values())
    return err, abs_err


def study_drift(corner, model_set, path=ROOT / "sizing" / "design.json"):
    """{temp: (f(27) - f(T)) / f(27) x 100} of the sizing study at CORNER in
    MODEL_SET ('sim', the sign-off's set, or 'older'); a first guess only."""
    try:
        errs = json.loads(Path(path).read_text())["drift"][corner][model_set]["spec_errs_pct"]
        out = dict(zip(DRIFT_TEMPS, (float(e) for e in errs)))
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise BenchError(f"{path}: no drift study at {corner}, {model_set} ({e})")
    if len(out) != len(DRIFT_TEMPS) or out[27] != 0:
        raise BenchError(f"{path}: the drift study at {corner} is not {len(DRIFT_TEMPS)} "
                         "temperatures with 0 at 27 C")
    return out


def bench_drift(env, prefix="", model_set="sim"):
    vdd, temp = 1.80, 27
    corner = env.get("corner") or need("SIGNOFF_CORNER")
    init = init_step(env, vdd, temp, (0.5, 1.0), "drift")
    code, model, _, pair, first = trim(env, init, vdd, temp, "d")
    t = period_at(init, model, code, 0.5)
    # f moves by about 12 % from 27 C to either end in the sign-off's model
    # set: each point's period is predicted from the sizing study's drift
    # at the corner, and the windows are 3 % wide
    errs = study_drift(corner, model_set)
    done = {"T27": pair["p05"]} if code == first else {}
    specs = [(f"T{tc}", 0.5, vdd, tc, t / (1 - errs[tc] / 100), 0.01 if tc == 27 else 0.03)
             for tc in DRIFT_TEMPS if f"T{tc}" not in done]
    figs = dict(done, **transient(env, init, code, specs, "dt"))
    freqs = {tc: figs[f"T{tc}"]["f"] for tc in DRIFT_TEMPS}
    err, abs_err = drift_figures(freqs)
    print(f"{prefix}code = {code}")
    for tc in DRIFT_TEMPS:
        print(f"{prefix}f05_khz_{'m' if tc < 0 else ''}{abs(tc)}c = {freqs[tc] / 1e3:.6f}")
    print(f"{prefix}err_pct = {err:.6f}")
    print(f"{prefix}abs_err_pct = {abs_err:.6f}")
    return err


RC_FILES = {"typ": "typical", "high": "high", "low": "low"}


def older_header(pdk_root, process, res, cap, temp):
    """A model header of the kit's older set (libs.tech/ngspice), which applies
    the resistors' tc1 and tc2, at PROCESS with R and C at RES and CAP, composed
    as the set's own .lib sections are."""
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise BenchError(f"older model set: no process '{process}'")
    if res not in RC_FILES or cap not in RC_FILES:
        raise BenchError(f"older model set: no R and C corner '{res}', '{cap}'")
    base = Path(pdk_root) / "sky130A" / "libs.tech" / "ngspice"
    rc = f"res_{RC_FILES[res]}__cap_{RC_FILES[cap]}"
    files = [base / "corners" / f"{process}.spice", base / "r+c" / f"{rc}.spice",
             base / "r+c" / f"{rc}__lin.spice", base / "corners" / process / "specialized_cells.spice"]
    for f in files:
        if not f.is_file():
            raise BenchError(f"{f}: missing from the kit's older model set")
    return ("* the kit's older model set (libs.tech/ngspice), written by benches/vco.py\n"
            ".param mc_mm_switch=0\n.param mc_pr_switch=0\n"
            + "".join(f".include {f}\n" for f in files) + f".temp {temp}\n")


def corner_table(path):
    """{name: (process, vdd, temp, res, cap)} of the [[corner]] entries of PATH."""
    import tomllib
    try:
        data = tomllib.loads(Path(path).read_text())
        return {c["name"]: (c["process"], float(c["vdd"]), float(c["temp"]), c.get("res", "typ"),
                            c.get("cap", "typ")) for c in data["corner"]}
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise BenchError(f"{path}: no corner table ({e})")


def drift_limit(path):
    import tomllib
    try:
        data = tomllib.loads(Path(path).read_text())
        return float(next(r["max"] for r in data["spec"] if r["name"] == "drift"))
    except (OSError, ValueError, KeyError, TypeError, StopIteration) as e:
        raise BenchError(f"{path}: no drift row ({e})")


def bench_drift_applied(corner):
    """make drift-applied: the drift bench at CORNER's process, R and C with
    the older model set on the schematic netlist build/netlist/wool_vco.spice
    (with the kit's standard-cell netlists); exits 1 when the figure is above
    the drift row's limit.  The own check under the drift row's tool: row."""
    limits = ROOT / "signoff" / "wool.limits.toml"
    corners = corner_table(limits)
    if corner not in corners:
        raise BenchError(f"{limits}: no corner '{corner}'")
    process, _, _, res, cap = corners[corner]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("vco.py: PDK_ROOT is not set")
    source = ROOT / "build" / "netlist" / "wool_vco.spice"
    if not source.is_file():
        raise BenchError(f"{source}: missing (run: make netlists)")
    run_dir = ROOT / "build" / "drift_applied" / corner
    run_dir.mkdir(parents=True, exist_ok=True)
    header = run_dir / "header.spice"
    header.write_text(older_header(pdk, process, res, cap, 27))
    netlist = run_dir / "cells.spice"
    cells = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    netlist.write_text(source.read_text() + f"\n.include {cells}\n")
    env = {"header": header, "netlist": netlist, "dir": run_dir, "vdd": 1.80, "temp": 27,
           "corner": corner}
    err = bench_drift(env, prefix=f"{corner}_", model_set="older")
    limit = drift_limit(limits)
    print(f"{corner}_cpu_s = {CPU['all']:.1f}")
    if not err <= limit:
        print(f"drift-applied: {corner}: err_pct {err:.3f} above the drift row's {limit:g} %")
        return 1
    return 0


def supply_figure(freqs):
    """{vdd: f}: |f(1.98) - f(1.62)| / f(1.80) x 100."""
    for v in SUPPLIES:
        if v not in freqs:
            raise BenchError(f"supply without the {v} V point")
    return abs(freqs[1.98] - freqs[1.62]) / freqs[1.80] * 100


def bench_supply(env):
    temp = env["temp"]
    init = init_step(env, 1.80, temp, (0.5, 1.0), "supply")
    code, model, _, pair, first = trim(env, init, 1.80, temp, "u")
    t = period_at(init, model, code, 0.5)
    done = {"V1.8": pair["p05"]} if code == first else {}
    specs = [(f"V{v}", 0.5, v, temp, t, 0.01) for v in SUPPLIES if f"V{v}" not in done]
    figs = dict(done, **transient(env, init, code, specs, "sv"))
    freqs = {v: figs[f"V{v}"]["f"] for v in SUPPLIES}
    print(f"code = {code}")
    for v in SUPPLIES:
        print(f"f05_khz_{f'{v:.2f}'.replace('.', 'p')} = {freqs[v] / 1e3:.6f}")
    print(f"sens_pct = {supply_figure(freqs):.6f}")
    return 0


def bench_study(env):
    """The time-step study (outside CI): f at Vin 1.0, 0.5 and 0.1 V at each
    step set of STUDY, against one reference run a Vin at a tenth of the first
    set.  Sets whose step and maximum step come out the same at a Vin share
    one run there."""
    vdd, temp = env["vdd"], env["temp"]
    init = init_step(env, vdd, temp, (0.1, 0.5, 1.0), "study")
    code, model, _, _, _ = trim(env, init, vdd, temp, "y")
    print(f"code = {code}")
    dt_div, tmax_div, cap = STUDY[0]
    reference = (dt_div * 10, tmax_div * 10, cap / 10)

    def point(runs, vin, t, steps, name):
        key = (round(min(t / steps[0], steps[2]) * 1e15), round(t / steps[1] * 1e15))
        if key not in runs:
            c0 = children_cpu()
            fig = transient(env, init, code, [("p", vin, vdd, temp, t, 0.01)],
                            f"y{round(vin * 10)}_{name}", steps=steps)["p"]
            runs[key] = (fig["f"], children_cpu() - c0, name)
        return runs[key]

    for vin in (1.0, 0.5, 0.1):
        t = period_at(init, model, code, vin)
        volts = str(vin).replace(".", "p")
        runs = {}
        f_ref, cpu, _ = point(runs, vin, t, reference, "ref")
        print(f"study_f_{volts}_ref = {f_ref:.3f}")
        print(f"study_cpu_s_{volts}_ref = {cpu:.1f}")
        for k, steps in enumerate(STUDY):
            f, cpu, first = point(runs, vin, t, steps, k)
            print(f"study_f_{volts}_{k} = {f:.3f}")
            print(f"study_cpu_s_{volts}_{k} = {cpu:.1f}")
            if first != k:
                print(f"study_run_of_{volts}_{k} = {first}")
            print(f"study_dev_pct_{volts}_{k} = {(f / f_ref - 1) * 100:.5f}")
    return 0


def print_cpu():
    """The bench's CPU seconds of ngspice in all, and those of its transient
    points per simulated microsecond (the issue's cost figure)."""
    print(f"cpu_s = {CPU['all']:.1f}")
    if CPU["us"] > 0:
        print(f"tran_cpu_s_per_us = {CPU['tran'] / CPU['us']:.4f}")


def main(argv):
    if len(argv) == 3 and argv[1] == "drift-applied":
        return bench_drift_applied(argv[2])
    usage = "usage: vco.py transfer [--full] [--blocks FOLDER] | drift | supply | study | drift-applied CORNER"
    if len(argv) < 2 or argv[1] not in ("transfer", "drift", "supply", "study"):
        raise BenchError(usage)
    blocks = None
    if "--blocks" in argv[2:]:
        k = argv.index("--blocks")
        if argv[1] != "transfer" or k + 1 >= len(argv):
            raise BenchError(usage)
        blocks = argv[k + 1]
    env = environment(blocks)
    if argv[1] == "study":
        return bench_study(env)
    if argv[1] == "transfer":
        bench_transfer(env, "--full" in argv[2:])
    elif argv[1] == "drift":
        bench_drift(env)
    else:
        bench_supply(env)
    print_cpu()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except BenchError as e:
        print(e, file=sys.stderr)
        sys.exit(1)
