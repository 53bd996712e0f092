#!/usr/bin/env python3
import argparse
import ast
import json
import math
import operator
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
GENERATED_BY = "python3 sizing/extract.py"
LIMITS = ROOT / "signoff" / "wool.limits.toml"
OUT = ROOT / "build" / "sizing" / "extract.json"
RUNS = ROOT / "build" / "sizing" / "extract"

T27 = 27
TEMPS = sorted(set(range(-40, 126, 5)) | {T27})   # 35 points, 27 C among them
IE = 1e-6            # A, design current of the 1x device and of the 8x device
N_PNP = 8
V_R = 0.01           # V across the resistor unit
F_AC = 1e6           # Hz, the capacitance is read at this frequency
UNITS = {"res_w": 1.41, "res_l": 21, "mim_w": 10, "mim_l": 10}
HEAD_CHECK_L = {"r_short": 6.0, "r_long": 45.0}   # um, a tap segment and a long device
RES = "sky130_fd_pr__res_xhigh_po_1p41"
RES_BASE = "sky130_fd_pr__res_xhigh_po"
MIM = "sky130_fd_pr__cap_mim_m3_1"
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
RS_NAME = "sw_sky130_fd_pr__res_xhigh_po_rs"
RS_NOM = 2000.0      # ohm/sq, the nominal sheet resistance of the card's expression
# Solution tolerances of the extraction, tighter than ngspice's defaults: the
# 8x device's VEB moves by up to 1.6 uV with the defaults (3e-5 of dVBE).
TOLERANCES = "reltol=1e-6 vntol=1e-9 abstol=1e-15"
NOISE = 1e-12        # a fitted term below this share of x27 over the range is 0
SIG = 7              # significant digits in the JSON
SEED = 1
TIMEOUT_S = 300      # a run's time-out
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE = ("nom", "low", "high")   # the kit's file suffixes (parameters_res_nom ...)

SPICEINIT = f"""* WOOL sizing extraction: hsa and no model check as the sign-off; one thread, fixed seed
set ngbehavior=hsa
set num_threads=1
set ng_nomodcheck
set rndseed={SEED}
"""

# Lines of an ngspice log that make its results worthless.
_ERROR = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|"
    r"timestep too small|no such command|unable to open|could not find|"
    r"undefined parameter|unknown subckt|too (few|many) parameters for subcircuit|"
    r"is not a valid .* line|no such vector|singular matrix|cannot open", re.I)
_TNOM = re.compile(r"^Doing analysis at TEMP = (\S+) and TNOM = (\S+)\s*$", re.M)


class ExtractError(Exception):
    """A failure whose message names the file (and line) at fault."""


# THE KIT

def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise ExtractError("PDK_ROOT is not set: it must name the folder that holds the kit")
    return Path(os.path.normpath(root))


def kit_files(kit):
    """The kit's files that the extraction reads, checked before any run.
    Returns {name: Path}.  A kit that is not on this machine fails here."""
    if not re.fullmatch(r"[A-Za-z0-9_.-]+", kit or "") or kit in (".", ".."):
        raise ExtractError(f"kit '{kit}': not a kit name")
    root = pdk_root()
    tech = root / kit / "libs.tech"
    files = {"combined": tech / "combined" / "sky130.lib.spice",
             "older": tech / "ngspice" / "sky130.lib.spice",
             "resistors": tech / "combined" / "continuous" / "models_resistors.spice"}
    for path in files.values():
        if not path.is_file():
            raise ExtractError(f"kit '{kit}': no {shown(path)} on this machine "
                               f"(PDK_ROOT = {root}); the kit is not installed or not a sky130 kit")
    return files


def shown(path):
    """PATH written through $PDK_ROOT when it lies below it (for decks and messages)."""
    path = Path(path)
    try:
        return "$PDK_ROOT/" + str(path.relative_to(pdk_root()))
    except (ValueError, ExtractError):
        return str(path)


# SPICE TEXT

def logical_lines(path):
    """(line number, text) of a SPICE file: '+' lines joined to the line before,
    '*' comment lines, ';' and '$ ' tails and blank lines dropped."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as e:
        raise ExtractError(f"{shown(path)}: can't read it ({e.strerror})")
    out = []
    for no, raw in enumerate(text.splitlines(), 1):
        s = re.split(r"\$ |;", raw, maxsplit=1)[0].strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if out:
                out[-1] = (out[-1][0], out[-1][1] + " " + s[1:].strip())
            continue
        out.append((no, s))
    return out


_PARAM = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}'=]+)")


def card_params(text):
    """{name: value text} of the NAME = VALUE pairs of a card (braces kept out)."""
    return {m.group(1).lower(): m.group(2).strip("{}'").strip()
            for m in _PARAM.finditer(text)}


_OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
        ast.Div: operator.truediv, ast.Pow: operator.pow,
        ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(expr, names=None):
    """The value of an arithmetic SPICE expression (numbers, + - * / **, the
    given NAMES); ValueError for anything else."""
    names = {k.lower(): v for k, v in (names or {}).items()}

    def ev(node):
        if isinstance(node, ast.Expression):
            return ev(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](ev(node.left), ev(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](ev(node.operand))
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return float(names[node.id.lower()])
        raise ValueError(f"can't evaluate '{expr}'")
    try:
        return ev(ast.parse(expr.strip(), mode="eval"))
    except SyntaxError:
        raise ValueError(f"can't evaluate '{expr}'")


def lib_section(path, name):
    """(line number, text) of the logical lines of section NAME of a .lib file."""
    lines = logical_lines(path)
    out, inside = None, False
    for no, s in lines:
        w = s.split()
        if w[0].lower() == ".lib" and len(w) == 2 and w[1].lower() == name.lower():
            out, inside = [], True
        elif inside and w[0].lower() == ".endl":
            return out
        elif inside:
            out.append((no, s))
    raise ExtractError(f"{shown(path)}: no section '.lib {name}' ... '.endl'")


def included(path, line):
    """The file that a '.include' or '.inc' LINE of PATH names, or None."""
    w = line.split(None, 1)
    if w[0].lower() not in (".include", ".inc") or len(w) < 2:
        return None
    return Path(os.path.normpath(Path(path).parent / w[1].strip().strip("\"'")))


# CORNERS AND MODEL SETS

def load_corners(path=LIMITS):
    """[(name, process, res, cap)] of the corners of the limits TOML; res and
    cap are the kit's suffixes: nom (none given), low or high."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path}: the specification is missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise ExtractError(f"{path}: not TOML: {e}")
    out = []
    for entry in table.get("corner", []):
        name = entry.get("name")
        process = entry.get("process")
        res, cap = entry.get("res", "nom"), entry.get("cap", "nom")
        if not name or process not in PROCESSES:
            raise ExtractError(f"{path}: corner {name!r}: process {process!r} is none of {', '.join(PROCESSES)}")
        if res not in PASSIVE or cap not in PASSIVE:
            raise ExtractError(f"{path}: corner {name}: res {res!r} / cap {cap!r}: each is low, high or absent")
        out.append((name, process, res, cap))
    if not out:
        raise ExtractError(f"{path}: no [[corner]]")
    return out


def model_set_key(process, res, cap):
    return f"{process}_{res}_{cap}"


def section_header(lib, section, swaps=(), what=""):
    """The lines of section SECTION of the .lib file LIB, as a deck header:
    its .param lines, its .include lines with their paths through $PDK_ROOT
    (after the SWAPS (old, new) of the file names).  Every file is checked to
    exist; a line of another kind fails."""
    lines = lib_section(lib, section)
    out = [f"* models: {shown(lib)}, what its section {section} loads{what}"]
    for no, s in lines:
        w = s.split()[0].lower()
        if w == ".param":
            out.append(s)
        elif w in (".include", ".inc"):
            rel = str(included(lib, s).relative_to(lib.parent))
            for old, new in swaps:
                rel = rel.replace(old, new)
            target = lib.parent / rel
            if not target.is_file():
                raise ExtractError(f"{shown(lib)}:{no}: the file {shown(target)} is missing")
            out.append(f".include {shown(target)}")
        else:
            raise ExtractError(f"{shown(lib)}:{no}: a line of section {section} that a header can't take: {s}")
    return out


def combined_header(kit, process, res, cap):
    """The lines that load the combined set's models for PROCESS with the
    passive corner RES, CAP, as the sign-off composes them: what `.lib PROCESS`
    of sky130.lib.spice does, with the res and cap parameter files (and the
    legacy rescap files) of the passive corner in place of the nominal ones."""
    lib = kit_files(kit)["combined"]
    rescap = {"nom": "typical", "low": "low", "high": "high"}
    swaps = [("parameters_res_nom", f"parameters_res_{res}"),
             ("parameters_cap_nom", f"parameters_cap_{cap}"),
             ("res_typical__cap_typical", f"res_{rescap[res]}__cap_{rescap[cap]}")]
    text = "\n".join(s for _, s in lib_section(lib, process))
    for old, _ in swaps[:2]:
        if old not in text:
            raise ExtractError(f"{shown(lib)}: section {process} names no {old} to swap")
    return section_header(lib, process, swaps, f", with res {res} and cap {cap}")


def older_header(kit):
    """The lines that load the older set (libs.tech/ngspice) at tt: what its
    `.lib tt` does (the same models; ngspice reads them in a sixth of the
    time of the .lib call, which scans the whole library)."""
    return section_header(kit_files(kit)["older"], "tt")


# THE DECKS

def deck(title, header, ie, temps, full=True):
    """An ngspice deck that writes op.dat (temp, r_unit, and with FULL vbe1,
    vbe8, dvbe) and, with FULL, ac.dat (temp, c_unit), one row a temperature,
    each row's first column the plot's scale (not read)."""
    body = [f"* {title}", "* written by sizing/extract.py; run: ngspice -b extract.sp", *header,
            f".option seed={SEED} {TOLERANCES}",
            *([f".param ie={ie:.6g}"] if full else []),
            "* the resistor unit, 10 mV across, sub at 0",
            f"xr r 0 0 {RES} l={UNITS['res_l']} mult=1",
            f"vr r 0 dc {V_R}"]
    if full:
        body += ["* the MiM unit, AC 1 V across",
                 f"xc c 0 {MIM} w={UNITS['mim_w']} l={UNITS['mim_l']} mult=1",
                 "vc c 0 dc 0 ac 1",
                 "* one pnp as a diode (c, b at 0) fed ie, and eight in parallel fed the same ie",
                 f"xq1 0 0 e1 {PNP} mult=1",
                 "ie1 0 e1 dc {ie}"]
        body += [f"xq8_{k} 0 0 e8 {PNP} mult=1" for k in range(1, N_PNP + 1)]
        body += ["ie8 0 e8 dc {ie}"]
    ops = ["  op", "  let tk = $t", f"  let r_unit = {V_R}/(-i(vr))"]
    if full:
        ops += ["  let vbe1 = v(e1)", "  let vbe8 = v(e8)", "  let dvbe = vbe1 - vbe8",
                "  wrdata op.dat tk r_unit vbe1 vbe8 dvbe",
                f"  ac lin 1 {F_AC:g} {F_AC:g}", "  let tk = $t",
                f"  let c_unit = imag(-i(vc))/(2*pi*{F_AC:g})",
                "  wrdata ac.dat tk c_unit"]
    else:
        body += ["* a short and a long device of the same width, for the head-share check"]
        for name, l in HEAD_CHECK_L.items():
            node = name[2]
            body += [f"x{node} {node} 0 0 {RES} l={l:g} mult=1", f"v{node} {node} 0 dc {V_R}"]
            ops += [f"  let {name} = {V_R}/(-i(v{node}))"]
        ops += ["  wrdata op.dat tk r_unit " + " ".join(HEAD_CHECK_L)]
    body += [".control", "set wr_singlescale", "set appendwrite",
             "foreach t " + " ".join(str(t) for t in temps),
             "  option temp=$t", *ops, "end", ".endc", ".end"]
    return "\n".join(body) + "\n"


OP_FULL = ("temp", "r_unit", "vbe1", "vbe8", "dvbe")
OP_R = ("temp", "r_unit", *HEAD_CHECK_L)
AC = ("temp", "c_unit")


# NGSPICE AND ITS OUTPUT

def run_ngspice(folder, timeout=TIMEOUT_S):
    """Run `ngspice -b extract.sp` in FOLDER (its .spiceinit is read there),
    keep the output in extract.log and return its text.  Raises ExtractError
    naming the deck or the log when ngspice is absent, runs past TIMEOUT,
    exits non-zero or prints an error line."""
    folder = Path(folder)
    deck_path, log = folder / "extract.sp", folder / "extract.log"
    exe = shutil.which("ngspice")
    if not exe:
        raise ExtractError(f"{deck_path}: ngspice is not on the PATH")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        p = subprocess.run([exe, "-b", deck_path.name], cwd=folder, env=env,
                           capture_output=True, text=True, timeout=timeout,
                           stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"{deck_path}: ngspice ran past {timeout} s")
    out = p.stdout + p.stderr
    log.write_text(out)
    check_log(log, out, p.returncode)
    return out


def check_log(log, text, returncode=0):
    for no, line in enumerate(text.splitlines(), 1):
        if _ERROR.search(line):
            raise ExtractError(f"{log}:{no}: ngspice reported an error: {line.strip()[:160]}")
    if returncode != 0:
        raise ExtractError(f"{log}: ngspice failed (exit {returncode})")


def read_table(path, names, temps):
    """{name: [values]} of a data file that ngspice's wrdata wrote: one row a
    temperature, the plot's scale first, then NAMES (the first of them 'temp').
    Raises ExtractError naming the file (and line) when it is missing, empty,
    garbled, or holds other temperatures than TEMPS."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path}: missing: ngspice wrote no output file")
    rows = []
    for no, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names) + 1:
            raise ExtractError(f"{path}:{no}: garbled: {len(words)} columns, not {len(names) + 1} "
                               f"(scale, {', '.join(names)}): '{line.strip()[:80]}'")
        try:
            values = [float(w) for w in words[1:]]
        except ValueError:
            raise ExtractError(f"{path}:{no}: garbled: not a number in '{line.strip()[:80]}'")
        if not all(math.isfinite(v) for v in values):
            raise ExtractError(f"{path}:{no}: garbled: a value that is no finite number in '{line.strip()[:80]}'")
        rows.append((no, values))
    if not rows:
        raise ExtractError(f"{path}: empty: ngspice wrote no data")
    got = [v[0] for _, v in rows]
    if len(got) != len(temps):
        raise ExtractError(f"{path}: {len(got)} rows, not one for each of the {len(temps)} temperatures")
    for (no, v), t in zip(rows, temps):
        if abs(v[0] - t) > 1e-6:
            raise ExtractError(f"{path}:{no}: temperature {v[0]:g} where {t:g} was due")
    return {n: [v[i] for _, v in rows] for i, n in enumerate(names)}


def log_tnom(log, text):
    """The TNOM that ngspice reports in a run's log (one value, or an error)."""
    found = {float(m.group(2)) for m in _TNOM.finditer(text)}
    if len(found) != 1:
        raise ExtractError(f"{log}: {'no' if not found else 'more than one'} TNOM in the log")
    return found.pop()


# THE MODEL CARDS

def subckt_body(lines, name, path):
    """(line number of .subckt, [(no, text)] of its body) of subckt NAME in LINES."""
    body, start = None, None
    for no, s in lines:
        w = s.split()
        if w[0].lower() == ".subckt" and len(w) > 1 and w[1].lower() == name.lower():
            body, start = [], no
        elif body is not None and w[0].lower() == ".ends":
            return start, body
        elif body is not None:
            body.append((no, s))
    raise ExtractError(f"{shown(path)}: no .subckt {name} ... .ends")


def read_card(kit, rs=RS_NOM):
    """tc1, tc2 and tnom of the .model cards resbody and reshead of subckt
    sky130_fd_pr__res_xhigh_po in the combined set's models_resistors.spice,
    the expressions evaluated with the sheet resistance RS (ohm/sq)."""
    path = kit_files(kit)["resistors"]
    start, body = subckt_body(logical_lines(path), RES_BASE, path)
    cards = {}
    for no, s in body:
        w = s.split()
        if w[0].lower() == ".model" and len(w) > 2 and w[1].lower() in ("resbody", "reshead"):
            if w[2].lower() != "r":
                raise ExtractError(f"{shown(path)}:{no}: .model {w[1]} is of type {w[2]}, not r")
            p = card_params(" ".join(w[3:]))
            try:
                cards[w[1].lower()] = (no, {k: evaluate(p[k], {RS_NAME: rs}) for k in ("tc1", "tc2", "tnom")})
            except KeyError as e:
                raise ExtractError(f"{shown(path)}:{no}: .model {w[1]} has no {e.args[0]}")
            except ValueError as e:
                raise ExtractError(f"{shown(path)}:{no}: .model {w[1]}: {e}")
    for m in ("resbody", "reshead"):
        if m not in cards:
            raise ExtractError(f"{shown(path)}:{start}: subckt {RES_BASE} holds no .model {m}")
    body_no, b = cards["resbody"]
    head_no, h = cards["reshead"]
    if b["tnom"] != h["tnom"]:
        raise ExtractError(f"{shown(path)}:{head_no}: tnom of reshead ({h['tnom']:g}) is not that of resbody ({b['tnom']:g})")
    return {"body_tc1": b["tc1"], "body_tc2": b["tc2"], "head_tc1": h["tc1"], "head_tc2": h["tc2"],
            "tnom": b["tnom"], "rs": rs, "file": shown(path), "line": body_no}


def section_files(path, section):
    """Every file that `.lib PATH SECTION` reads, in order, with includes and
    further .lib calls followed."""
    seen, order = set(), []

    def walk_lines(owner, lines):
        for no, s in lines:
            w = s.split()
            key = w[0].lower()
            if key in (".include", ".inc"):
                walk_file(included(owner, s))
            elif key == ".lib" and len(w) >= 3:
                target = Path(os.path.normpath(Path(owner).parent / w[1].strip("\"'")))
                walk_lines(target, lib_section(target, w[2]))

    def walk_file(f):
        if f in seen:
            return
        if not f.is_file():
            raise ExtractError(f"{shown(f)}: included from the older set but missing")
        seen.add(f)
        order.append(f)
        walk_lines(f, logical_lines(f))

    walk_lines(path, lib_section(path, section))
    return order


def find_subckt(files, name):
    """(file, logical lines) of the one file of FILES that defines subckt NAME."""
    pat = re.compile(rf"^\s*\.subckt\s+{re.escape(name)}\s", re.I | re.M)
    hits = [f for f in files if pat.search(f.read_text(errors="replace"))]
    if len(hits) != 1:
        raise ExtractError(f"the older set defines .subckt {name} in {len(hits)} files, not one"
                           + (f": {', '.join(shown(f) for f in hits)}" if hits else ""))
    return hits[0], logical_lines(hits[0])


def read_older_set(kit):
    """tc1 and tc2 that the older set (libs.tech/ngspice, section tt) writes on
    the body resistor instance of the unit: follows the 1p41 subckt to the one
    it instances and takes the R instance there that carries tc1 and tc2."""
    lib = kit_files(kit)["older"]
    files = section_files(lib, "tt")
    f, lines = find_subckt(files, RES)
    start, body = subckt_body(lines, RES, f)
    xs = [(no, s) for no, s in body if s[0].lower() == "x"]
    if len(xs) != 1:
        raise ExtractError(f"{shown(f)}:{start}: subckt {RES} holds {len(xs)} instances, not one")
    no, s = xs[0]
    plain = re.sub(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|\S+)", "", s).split()
    child = plain[-1]
    f2, lines2 = find_subckt(files, child)
    start2, body2 = subckt_body(lines2, child, f2)
    rs = []
    for no2, s2 in body2:
        if s2[0].lower() == "r":
            p = card_params(s2)
            if "tc1" in p or "tc2" in p:
                rs.append((no2, s2.split()[0], p))
    if len(rs) != 1:
        raise ExtractError(f"{shown(f2)}:{start2}: subckt {child} holds {len(rs)} resistors with tc1/tc2, not one")
    no2, rname, p = rs[0]
    try:
        tc = {k: evaluate(p.get(k, "0")) for k in ("tc1", "tc2")}
    except ValueError as e:
        raise ExtractError(f"{shown(f2)}:{no2}: {rname}: {e}")
    return {"tc1": tc["tc1"], "tc2": tc["tc2"], "instance": f"{child}.{rname}",
            "file": shown(f2), "line": no2}


# FITS

def fit_tc(temps, values, t0=T27):
    """Least-squares x(T) = x27 (1 + tc1 dT + tc2 dT^2), dT = T - t0.
    Returns {x27, tc1, tc2, slope = x27 tc1, curv = x27 tc2}."""
    t = np.asarray(temps, float) - t0
    y = np.asarray(values, float)
    if t.shape != y.shape or len(t) < 3:
        raise ValueError(f"a fit needs at least 3 points of one temperature each ({len(t)}, {len(y)})")
    a = np.vstack([np.ones_like(t), t, t * t]).T
    c0, c1, c2 = (float(c) for c in np.linalg.lstsq(a, y, rcond=None)[0])
    if c0 == 0 or not all(math.isfinite(c) for c in (c0, c1, c2)):
        raise ValueError("a fit with no value at 27 C")
    # A term whose whole effect over the range is below 1e-12 of x27 is the
    # solve's rounding noise (a flat C gives 1e-18/K): it is written as 0.
    span = float(np.max(np.abs(t))) or 1.0
    if abs(c1) * span < NOISE * abs(c0):
        c1 = 0.0
    if abs(c2) * span * span < NOISE * abs(c0):
        c2 = 0.0
    return {"x27": c0, "tc1": c1 / c0 if c1 else 0.0, "tc2": c2 / c0 if c2 else 0.0,
            "slope": c1, "curv": c2}


def rounded(x, sig=SIG):
    """X with every float rounded to SIG significant digits."""
    if isinstance(x, dict):
        return {k: rounded(v, sig) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [rounded(v, sig) for v in x]
    if isinstance(x, float):
        return float(f"{x:.{sig - 1}e}")
    return x


# THE WHOLE EXTRACTION

def prepare(folder, text):
    """A run folder of its own: .spiceinit and the deck; old outputs removed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("extract.log", "op.dat", "ac.dat"):
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "extract.sp").write_text(text)


def extract(kit="sky130A", ie=IE, limits=LIMITS, runs=RUNS, jobs=1, temps=TEMPS, log=print):
    """Everything of the JSON file, as a dict (not yet rounded)."""
    if not (ie > 0 and math.isfinite(ie)):
        raise ExtractError(f"design current {ie!r}: not a positive current")
    kit_files(kit)                      # a kit that is not here fails before any run
    corners = load_corners(limits)
    card = read_card(kit)
    older = read_older_set(kit)
    sets, corner_set = {}, {}
    for name, process, res, cap in corners:
        key = model_set_key(process, res, cap)
        sets[key] = {"process": process, "res": res, "cap": cap}
        corner_set[name] = key
    runs = Path(runs)
    work = []
    for key, m in sets.items():
        header = combined_header(kit, m["process"], m["res"], m["cap"])
        work.append((key, runs / key, deck(f"WOOL sizing extraction, combined set, {key}", header, ie, temps)))
    work.append(("older_set_tt", runs / "older_set_tt",
                 deck("WOOL sizing extraction, older set (libs.tech/ngspice), tt", older_header(kit), ie, temps, full=False)))
    if not shutil.which("ngspice"):
        raise ExtractError(f"{runs / work[0][0] / 'extract.sp'}: ngspice is not on the PATH")
    for _, folder, text in work:
        prepare(folder, text)

    def one(item):
        key, folder, _ = item
        t = time.monotonic()
        out = run_ngspice(folder)
        log(f"extract: {key}: ngspice {time.monotonic() - t:.1f} s")
        return out

    with ThreadPoolExecutor(max_workers=max(1, int(jobs))) as pool:
        logs = dict(zip((k for k, _, _ in work), pool.map(one, work)))

    data, fits = {}, {}
    for key, folder, _ in work:
        if key == "older_set_tt":
            continue
        d = read_table(folder / "op.dat", OP_FULL, temps)
        d.update(read_table(folder / "ac.dat", AC, temps))
        data[key] = {q: d[q] for q in ("r_unit", "c_unit", "vbe1", "vbe8", "dvbe")}
        fits[key] = {"r": fit_tc(temps, d["r_unit"]), "c": fit_tc(temps, d["c_unit"]),
                     "vbe1": fit_tc(temps, d["vbe1"]), "vbe8": fit_tc(temps, d["vbe8"]),
                     "dvbe": fit_tc(temps, d["dvbe"])}
    folder = runs / "older_set_tt"
    old_table = read_table(folder / "op.dat", OP_R, temps)
    r_old = old_table["r_unit"]
    head_check = {"l_um": dict(HEAD_CHECK_L), **{k: old_table[k] for k in HEAD_CHECK_L}}
    fits["older_set_tt"] = {"r": fit_tc(temps, r_old)}
    older["tnom"] = log_tnom(folder / "extract.log", logs["older_set_tt"])
    version = re.search(r"ngspice-(\S+)", subprocess.run(
        ["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL).stdout)
    return {"generated_by": GENERATED_BY, "kit": kit, "temps": list(temps),
            "design_current_a": ie, "units": dict(UNITS),
            "models": sets, "corners": corner_set, "data": data,
            "r_unit_older_set_tt": r_old, "head_check_older_set_tt": head_check, "card": card, "older_set": older, "fits": fits,
            "ngspice": version.group(1) if version else "?"}


def write_json(result, out):
    """Write RESULT (rounded, sorted keys) to OUT through a temporary file."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(json.dumps(rounded(result), indent=1, sort_keys=True) + "\n")
    os.replace(tmp, out)


def summary(r):
    """A short table of the figures, for the console."""
    tt = r["corners"]["tt"]
    f = r["fits"]
    lines = [f"{'model set':<16} {'R27 ohm':>10} {'R tc1':>10} {'R tc2':>10} {'C27 fF':>8} {'C tc1':>9}"
             f" {'VBE1 mV/K':>9} {'dVBE27 mV':>9} {'dVBE uV/K':>9}"]
    for key in r["data"]:
        x = f[key]
        lines.append(f"{key:<16} {x['r']['x27']:>10.1f} {x['r']['tc1']:>10.3e} {x['r']['tc2']:>10.3e}"
                     f" {x['c']['x27'] * 1e15:>8.3f} {x['c']['tc1']:>9.2e} {x['vbe1']['slope'] * 1e3:>9.4f}"
                     f" {x['dvbe']['x27'] * 1e3:>9.4f} {x['dvbe']['slope'] * 1e6:>9.3f}")
    o = f["older_set_tt"]["r"]
    lines.append(f"{'older_set_tt':<16} {o['x27']:>10.1f} {o['tc1']:>10.3e} {o['tc2']:>10.3e}")
    c = r["card"]
    lines.append(f"card (rs {c['rs']:g}): body tc1 {c['body_tc1']:.4g} tc2 {c['body_tc2']:.4g}, "
                 f"head tc1 {c['head_tc1']:.4g} tc2 {c['head_tc2']:.4g}, tnom {c['tnom']:g}")
    o = r["older_set"]
    lines.append(f"older set instance {o['instance']}: tc1 {o['tc1']:.4g} tc2 {o['tc2']:.4g}, "
                 f"tnom {o['tnom']:g} ({o['file']}:{o['line']})")
    lines.append(f"tt is {tt}")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description="temperature behaviour of the kit's R, C and PNP for the sizing study")
    ap.add_argument("--kit", default="sky130A", help="the kit's folder under $PDK_ROOT (default sky130A)")
    ap.add_argument("--out", default=str(OUT), help="the JSON file (default build/sizing/extract.json)")
    ap.add_argument("--ie", type=float, default=IE, help="design current of the pnp, A (default 1e-6)")
    ap.add_argument("--limits", default=str(LIMITS), help="the corners' TOML (default signoff/wool.limits.toml)")
    ap.add_argument("--runs", default=str(RUNS), help="the run folders' parent (default build/sizing/extract)")
    ap.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each (default 1)")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    try:
        result = extract(a.kit, a.ie, a.limits, a.runs, a.jobs)
        write_json(result, a.out)
    except ExtractError as e:
        print(f"extract: {e}", file=sys.stderr)
        return 1
    print(summary(result))
    print(f"extract: wrote {a.out} ({time.monotonic() - t0:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
