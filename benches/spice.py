"""What the figure scripts of benches/ share: the ngspice set-up (.spiceinit,
seed), the reading of SPICE numbers, of a netlist's logical lines and of the
body of its .subckt, one batch run of ngspice, and the table's small helpers.

The scripts run as `python3 benches/X.py` (their folder is then on sys.path)
and are loaded by the tests from their file; each puts its own folder on
sys.path before `import spice`, so both ways find this module.
"""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SEED = 1

SPICEINIT = f"""* one thread, fixed seed (WOOL's rule for every ngspice run)
set ngbehavior=hsa
set num_threads=1
set rndseed={SEED}
"""


class BenchError(Exception):
    """A failure with a message that names the file at fault."""


def need(name, script):
    """The environment variable NAME that signoff run sets for a command bench;
    BenchError naming SCRIPT when it is not set or empty."""
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{script}: {name} is not set (a command bench of signoff run)")
    return value


# ---- netlist text ------------------------------------------------------------

# ngspice's scale factors, longest first where one begins another (meg, mil: m)
SCALE = [("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3),
         ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15),
         ("a", 1e-18)]


def spice_number(text, strict=True):
    """A SPICE number (21, 2.1e1, 21u, 1.5k, 3meg); ValueError if garbled.
    Letters after the number must begin with a scale factor: with strict,
    others (such as 2x) are garbled; without it they are a unit name (1.5ohm)
    and the number is read as it stands."""
    t = text.strip().lower()
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", t)
    if not m:
        raise ValueError(f"not a number: '{text}'")
    value, unit = float(m.group(1)), m.group(2)
    if not unit:
        return value
    for s, f in SCALE:
        if unit.startswith(s):
            return value * f
    if strict:
        raise ValueError(f"not a number: '{text}'")
    return value


def logical_lines(path, text):
    """(line number, text) of a SPICE file: '+' continuations joined to the
    line before, comments ('*' lines, '$ ' tails) and blank lines dropped;
    the number is that of the first physical line."""
    out = []
    for no, raw in enumerate(text.splitlines(), 1):
        s = raw.split("$ ", 1)[0].strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise BenchError(f"{path}:{no}: a continuation line with nothing before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:].strip())
        else:
            out.append((no, s))
    return out


def netlist_text(path, missing):
    """The text of the netlist PATH; BenchError naming it, with MISSING when
    there is no such file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: {missing}")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise BenchError(f"{path}: cannot read the netlist: {e}")


def subckt_body(path, cell, how="make figures"):
    """Read the extracted netlist PATH and find its .subckt CELL (with CELL
    None, the one .subckt it holds).  Returns (name, ports, body): ports are
    the words of the .subckt line after the name without an '=' (parameters
    left out), body the (line number, line, words) of the logical lines
    between it and its .ends.  Raises BenchError naming PATH when the file is
    missing (with the hint "(run: HOW)"), unreadable, has a .subckt line
    without a name, a second .subckt CELL, or no .subckt CELL."""
    path = Path(path)
    text = netlist_text(path, f"the extracted netlist is missing (run: {how})")
    name, ports, body, inside = None, [], [], False
    for no, line in logical_lines(path, text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if len(words) < 2:
                raise BenchError(f"{path}:{no}: a .subckt line without a name")
            if cell is None or words[1] == cell:
                if name is not None:
                    raise BenchError(f"{path}:{no}: a second .subckt {words[1]}")
                name = words[1]
                ports = [w for w in words[2:] if "=" not in w]
                inside = True
            continue
        if key.startswith(".ends"):
            inside = False
            continue
        if inside:
            body.append((no, line, words))
    if name is None:
        raise BenchError(f"{path}: no .subckt{' ' + cell if cell else ''} in the netlist")
    return name, ports, body


# ---- ngspice -----------------------------------------------------------------

def run_ngspice(deck, names):
    """Run `ngspice -b DECK` in the deck's folder (its .spiceinit is read
    there) and keep the output in DECK.log.  Returns ({name: value} for the
    NAMES the deck prints, ngspice's version).  Raises BenchError naming the
    deck when ngspice is absent, exits non-zero, prints an error line, or
    prints no value for one of NAMES."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    try:
        p = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                           capture_output=True, text=True, timeout=600,
                           stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise BenchError(f"{deck}: ngspice is not on the PATH")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck}: ngspice ran past 600 s")
    out = p.stdout + p.stderr
    log.write_text(out)
    if p.returncode != 0:
        raise BenchError(f"{deck}: ngspice failed (exit {p.returncode}); see {log}")
    if re.search(r"^\s*error", out, re.M | re.I):
        raise BenchError(f"{deck}: ngspice reported an error; see {log}")
    alt = "|".join(re.escape(n) for n in names)
    values = {}
    for m in re.finditer(rf"^\s*({alt})\s*=\s*([-+0-9.eE]+)\s*$", p.stdout, re.M):
        values[m.group(1)] = float(m.group(2))
    missing = [n for n in names if n not in values]
    if missing:
        raise BenchError(f"{deck}: ngspice printed no value for {', '.join(missing)}; see {log}")
    version = re.search(r"ngspice-(\S+)", out)
    return values, (version.group(1) if version else "?")


# ---- the table ---------------------------------------------------------------

def rel(path):
    """PATH from the project root when it lies below it, else absolute."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def pct(sim, hand):
    return 100.0 * (sim - hand) / hand


def disagreements(rows):
    """Rows (figure, simulated, hand, tolerance %): a message for each whose
    simulated value lies more than its tolerance from the hand value (rows
    with no hand value or no tolerance are not judged)."""
    out = []
    for name, sim, hand, tol in rows:
        if hand is None or tol is None:
            continue
        d = pct(sim, hand)
        if not abs(d) <= tol:          # a nan is a disagreement too
            out.append(f"{name}: simulated {sim:.6g} against hand {hand:.6g} "
                       f"({d:+.3f} %, more than {tol:g} %)")
    return out
