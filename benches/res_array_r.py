#!/usr/bin/env python3
"""The resistance of one wool_res_array unit and of its whole string, from the
extracted netlist, against the hand value from the kit's model card.

    python3 benches/res_array_r.py [--netlist build/extracted/wool_res_array.spice]

Run from the project root after
    make figures (signoff extract signoff/wool.toml wool_res_array)
It
  (a) reads the extracted netlist: its .subckt and ports, and the resistor
      devices (sky130_fd_pr__res_xhigh_po_*); a device with both ends on one
      net is a shorted dummy, the others are the string's units;
  (b) runs ngspice once (batch, one thread, fixed seed; the kit's tt corner,
      27 C, operating point): 10 mV across one unit (the first active device
      line of the netlist, as extracted, its body on 0 V) and 10 mV across the
      string, from the first tap port (t0) to the last (t8 by default), with
      the other taps open and sub at 0 V; R = V / I;
  (c) computes the hand value of the model card (models_resistors.spice,
      subckt sky130_fd_pr__res_xhigh_po) at its tnom:
          R = rs (l - 0.0592) / (w - 0.056 + 2 polycd) + 2 head,
          head = 188.2 / (weff + 1.41),  rs = 2000 ohm/sq, polycd = 0 at tt
      (the card's narrow-width term 0.0672 max(0.69 - w, 0) is kept; it is 0
      from w = 0.69 up), for one unit and for the string's count of units;
and prints a markdown table.  It exits non-zero with a message naming the
file when the netlist is missing or has no resistor line, or when ngspice
fails or prints no value.  The deck and log stay in build/benches/res_array_r/.
"""
import argparse
import os
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

HERE = str(Path(__file__).resolve().parent)
if HERE not in sys.path:            # loaded from its file (the tests): find spice.py
    sys.path.insert(0, HERE)
import spice                                                            # noqa: E402
from spice import (ROOT, SEED, SPICEINIT, BenchError, pct, rel,         # noqa: E402
                   disagreements, spice_number, subckt_body)

# The simulated R must lie within this of the card's hand value (the body's
# TC is not applied by the sign-off's set, the heads' moves R by 0.002 %
# from 25 to 27 C): tight enough to catch a wrong length, width or count.
TOL_PCT = 1.0

DEFAULT_NETLIST = "build/extracted/wool_res_array.spice"
DEFAULT_CELL = "wool_res_array"
RUN_DIR = "build/benches/res_array_r"
MODEL_RE = re.compile(r"^sky130_fd_pr__res_xhigh_po(?:_(\d+)p(\d+))?$", re.I)
VTEST = 0.01        # V across the resistor under test
TEMP = 27.0         # C
VALUES = ("r_unit", "r_string")     # what the deck prints

# The model card's constants (checked against the kit's file by kit_card()).
RS_TT = 2000.0      # ohm/sq, sw_sky130_fd_pr__res_xhigh_po_rs at tt
POLYCD_TT = 0.0     # sw_polycd at tt
DL = 0.0592         # leff = l - DL
DW = 0.056          # weff = w - DW + 2 polycd
HEAD = 188.2        # rhead = HEAD / (weff + HEAD_W)
HEAD_W = 1.41
CROWD = 0.0672      # weff - CROWD max(0.69 - w, 0) for narrow units
CROWD_W = 0.69


# ---- (a) the netlist ---------------------------------------------------------

def lengths_um(path, no, name, value):
    """A length as the kit's netlists give it: in microns (the kit's decks
    run with .option scale=1e-6, and Magic writes l=21).  A value under
    0.01 is no length in microns (e.g. 21u, which ngspice would scale to
    21e-12 m)."""
    if not value >= 0.01:
        raise BenchError(f"{path}:{no}: {name} = {value:g} is no length in microns")
    return value


def parse_netlist(path, cell=DEFAULT_CELL):
    """Read an extracted netlist.  Returns a dict: path, subckt, ports,
    resistors (dicts name, n1, n2, sub, model, w, l, m, params, line).
    Raises BenchError naming PATH when the file is missing or unreadable,
    has no .subckt CELL, no resistor line, or a garbled resistor line."""
    path = Path(path)
    subckt, ports, body = subckt_body(path, cell)
    res = []
    for no, line, words in body:
        if words[0][0].lower() != "x":
            continue
        k = next((i for i, w in enumerate(words[1:], 1) if MODEL_RE.match(w)), None)
        if k is None:
            continue
        model = words[k]
        nodes = words[1:k]
        if len(nodes) != 3:
            raise BenchError(f"{path}:{no}: a {model} line needs three terminals "
                             f"(r0 r1 sub), got {len(nodes)}: {line}")
        params = {}
        for p in words[k + 1:]:
            if "=" not in p:
                raise BenchError(f"{path}:{no}: garbled parameter '{p}' in: {line}")
            name, value = p.split("=", 1)
            try:        # strict: a letter that is no scale factor is garbled (Magic writes none)
                params[name.lower()] = spice_number(value, strict=True)
            except ValueError as e:
                raise BenchError(f"{path}:{no}: parameter '{name}' is {e}: {line}")
        if "l" not in params:
            raise BenchError(f"{path}:{no}: the {model} line has no l: {line}")
        mw = MODEL_RE.match(model)
        if mw.group(1) is not None:
            w = float(f"{mw.group(1)}.{mw.group(2)}")
        elif "w" in params:
            w = lengths_um(path, no, "w", params["w"])
        else:
            raise BenchError(f"{path}:{no}: the {model} line has no w: {line}")
        res.append(dict(name=words[0], n1=nodes[0], n2=nodes[1], sub=nodes[2],
                        model=model, w=w, l=lengths_um(path, no, "l", params["l"]),
                        m=params.get("m", 1.0) * params.get("mult", 1.0),
                        params=words[k + 1:], line=no))
    if not res:
        raise BenchError(f"{path}: no resistor line (sky130_fd_pr__res_xhigh_po_*) "
                         f"in .subckt {cell}")
    return dict(path=str(path), subckt=subckt, ports=ports, resistors=res)


def active(net):
    """The string's units: resistors whose two ends are on different nets."""
    return [r for r in net["resistors"] if r["n1"] != r["n2"]]


def taps(net):
    """The tap ports t0, t1, ... in order; at least two are needed."""
    t = sorted((p for p in net["ports"] if re.fullmatch(r"t\d+", p)),
               key=lambda p: int(p[1:]))
    if len(t) < 2:
        raise BenchError(f"{net['path']}: .subckt {net['subckt']} has fewer than "
                         f"two tap ports t0, t1, ...: {' '.join(net['ports'])}")
    return t


def sub_port(net):
    rest = [p for p in net["ports"] if not re.fullmatch(r"t\d+", p)]
    if len(rest) != 1:
        raise BenchError(f"{net['path']}: .subckt {net['subckt']} should have one "
                         f"port besides the taps (the ring), has: {' '.join(rest)}")
    return rest[0]


def units_between(net, a, b):
    """Units in series from port a to port b: the active devices met on the
    one path from a to b (the string is a chain, so a walk along it)."""
    adj = {}
    for r in active(net):
        adj.setdefault(r["n1"], []).append((r["n2"], r))
        adj.setdefault(r["n2"], []).append((r["n1"], r))
    prev, node, seen = None, a, []
    while node != b:
        nxt = [(n, r) for n, r in adj.get(node, []) if r is not prev]
        if len(nxt) != 1:
            raise BenchError(f"{net['path']}: the string is no simple chain at net "
                             f"{node} ({len(nxt)} ways on from it)")
        node, prev = nxt[0]
        seen.append(prev)
        if len(seen) > len(net["resistors"]):
            raise BenchError(f"{net['path']}: the string from {a} never reaches {b}")
    return seen


# ---- (c) the hand value ------------------------------------------------------

def hand_r(w, l, rs=RS_TT, polycd=POLYCD_TT):
    """R = rs leff / weff' + 2 head (ohm), w and l in um, at the card's tnom."""
    leff = l - DL
    weff = w - DW + 2 * polycd
    wbody = weff - CROWD * max(CROWD_W - w, 0.0)
    head = HEAD / (wbody + HEAD_W)
    return rs * leff / wbody + 2 * head


def hand_parts(w, l, rs=RS_TT, polycd=POLYCD_TT):
    """(body, both heads) in ohm, for the temperature note."""
    weff = w - DW + 2 * polycd
    wbody = weff - CROWD * max(CROWD_W - w, 0.0)
    return rs * (l - DL) / wbody, 2 * HEAD / (wbody + HEAD_W)


def kit_card():
    """Check that the kit's model card still holds the constants above, and
    read the temperature coefficients.  Returns {tc1_body, tc2_body,
    tc1_head, tc2_head, tnom}."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set: the kit's models_resistors.spice cannot be found")
    cont = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "continuous"
    mod = cont / "models_resistors.spice"
    par = cont / "parameters_res_nom.spice"
    for f in (mod, par):
        if not f.is_file():
            raise BenchError(f"{f}: missing")
    text = mod.read_text()
    block = re.search(r"\.subckt\s+sky130_fd_pr__res_xhigh_po\s(.*?)\.ends", text, re.S | re.I)
    if not block:
        raise BenchError(f"{mod}: no .subckt sky130_fd_pr__res_xhigh_po")
    b = block.group(1).replace(" ", "")
    for need in (f"leff={{l-{DL}}}", f"weff={{w-{DW}+2*sw_polycd}}",
                 f"rhead0={{{HEAD}/(weff-{CROWD}*max({CROWD_W}-w,0)+{HEAD_W})}}",
                 f"rbody0={{sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-{CROWD}*max({CROWD_W}-w,0))}}"):
        if need not in b:
            raise BenchError(f"{mod}: the sky130_fd_pr__res_xhigh_po card no longer holds '{need}'")
    ptext = par.read_text()
    m = re.search(r"sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{\s*([0-9.]+)\s*\+\s*corner_factor\s*\*\s*([-0-9.]+)\s*\}", ptext)
    if not m or abs(float(m.group(1)) + float(m.group(2)) - RS_TT) > 1e-9:
        raise BenchError(f"{par}: sw_sky130_fd_pr__res_xhigh_po_rs is not {RS_TT:g} at tt")
    num = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)"
    tb = re.search(r"\.model\s+resbody\s+r\s+tc1\s*=\s*\{\s*" + num + r"\s*-\s*" + num
                   + r"\s*\*\s*sw_sky130_fd_pr__res_xhigh_po_rs\s*\}\s*tc2\s*=\s*" + num
                   + r"\s*tnom\s*=\s*" + num, block.group(1), re.I)
    th = re.search(r"\.model\s+reshead\s+r\s+tc1\s*=\s*" + num + r"\s*tc2\s*=\s*" + num,
                   block.group(1), re.I)
    if not tb or not th:
        raise BenchError(f"{mod}: cannot read the tc1/tc2 of resbody and reshead")
    return dict(tc1_body=float(tb.group(1)) - float(tb.group(2)) * RS_TT,
                tc2_body=float(tb.group(3)), tnom=float(tb.group(4)),
                tc1_head=float(th.group(1)), tc2_head=float(th.group(2)))


# ---- (b) ngspice -------------------------------------------------------------

def write_deck(net, rundir, pdk_root):
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(SPICEINIT)
    t = taps(net)
    sub = sub_port(net)
    unit = active(net)[0]
    lib = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    conn = " ".join({t[0]: "a", t[-1]: "b", sub: "0"}.get(p, f"open_{p}") for p in net["ports"])
    deck = rundir / "res_array_r.sp"
    deck.write_text(f"""* wool_res_array: R of one unit and of the string {t[0]}-{t[-1]}, kit tt corner, {TEMP:g} C
.lib {lib} tt
.include {Path(net['path']).resolve()}
.temp {TEMP:g}
.option seed={SEED}
* the string: {VTEST:g} V on {t[0]}, {t[-1]} held at 0 V by vb, sub at 0 V
va a 0 dc {VTEST:g}
vb b 0 dc 0
xdut {conn} {net['subckt']}
* one unit as extracted ({unit['name']}, line {unit['line']}), body at 0 V
vu u 0 dc {VTEST:g}
xunit u 0 0 {unit['model']} {' '.join(unit['params'])}
.control
op
let r_unit = {VTEST:g} / (-i(vu))
let r_string = {VTEST:g} / i(vb)
print r_unit r_string
quit
.endc
.end
""")
    return deck


def run_ngspice(deck):
    """spice.run_ngspice for VALUES; each must be a resistance (> 0)."""
    values, version = spice.run_ngspice(deck, VALUES)
    for k, v in values.items():
        if not v > 0:
            log = Path(deck).with_suffix(".log")
            raise BenchError(f"{deck}: {k} = {v:g} is no resistance; see {log}")
    return values, version


# ---- the table ---------------------------------------------------------------

def ohms(v):
    return f"{v:,.0f}".replace(",", " ")


def table(net, values, card, version, deck):
    t = taps(net)
    unit = active(net)[0]
    chain = units_between(net, t[0], t[-1])
    n = sum(r["m"] for r in chain)
    dummies = len(net["resistors"]) - len(active(net))
    hu = hand_r(unit["w"], unit["l"])
    hs = sum(hand_r(r["w"], r["l"]) * r["m"] for r in chain)
    body, heads = hand_parts(unit["w"], unit["l"])
    dt = TEMP - card["tnom"]
    hu_t = (body * (1 + card["tc1_body"] * dt + card["tc2_body"] * dt * dt)
            + heads * (1 + card["tc1_head"] * dt + card["tc2_head"] * dt * dt))
    when = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    rows = [
        (f"one unit ({unit['name']}: {unit['model']}, w {unit['w']:g} um, l {unit['l']:g} um)",
         values["r_unit"], hu, TOL_PCT),
        (f"string {t[0]}-{t[-1]} ({n:g} units in series)", values["r_string"], hs, TOL_PCT),
    ]
    out = [
        f"Generated by `python3 benches/res_array_r.py`: run of {when}, ngspice-{version}, "
        f"deck {rel(deck)}, on {net['path']} (kit tt corner, {TEMP:g} C, "
        f"{VTEST * 1e3:g} mV, 1 thread, seed {SEED}).",
        "",
        "| figure | simulated (ohm) | hand (ohm) | difference % |",
        "|---|---:|---:|---:|",
    ]
    for name, sim, h, _ in rows:
        out.append(f"| {name} | {ohms(sim)} | {ohms(h)} | {pct(sim, h):+.3f} |")
    out += [
        "",
        f"Hand: R = rs (l - {DL}) / (w - {DW} + 2 polycd) + 2 x {HEAD} / (weff + {HEAD_W}), "
        f"rs = {RS_TT:g} ohm/sq, polycd = {POLYCD_TT:g} (kit card at its tnom {card['tnom']:g} C); "
        f"{dummies} shorted {'dummy is' if dummies == 1 else 'dummies are'} not counted.",
        f"The hand value is the card's at its tnom; ngspice with libs.tech/combined does not "
        f"apply the body's tc (its body is a voltage-dependent resistor; doc/design_review.rst, "
        f"case 1), only the heads'. With the card's tc1 {card['tc1_body']:.3g}/K (body) and "
        f"{card['tc1_head']:.3g}/K (heads) applied, a unit would be {ohms(hu_t)} ohm at {TEMP:g} C "
        f"(the simulated unit lies {pct(values['r_unit'], hu_t):+.2f} % from that).",
    ]
    return "\n".join(out), rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--netlist", default=DEFAULT_NETLIST,
                    help=f"the extracted netlist (default {DEFAULT_NETLIST})")
    ap.add_argument("--cell", default=DEFAULT_CELL, help="the .subckt to measure")
    ap.add_argument("--rundir", default=RUN_DIR, help=f"deck and log folder (default {RUN_DIR})")
    a = ap.parse_args(argv)
    try:
        net = parse_netlist(a.netlist, a.cell)
        if not active(net):
            raise BenchError(f"{a.netlist}: every resistor line is a shorted dummy")
        card = kit_card()
        rundir = Path(a.rundir) if Path(a.rundir).is_absolute() else ROOT / a.rundir
        deck = write_deck(net, rundir, os.environ["PDK_ROOT"])
        values, version = run_ngspice(deck)
        text, rows = table(net, values, card, version, deck)
        print(text)
        bad = disagreements(rows)
        if bad:
            raise BenchError(f"{rel(deck)}: the figures disagree with the hand values: "
                             + "; ".join(bad))
    except BenchError as e:
        print(f"res_array_r: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
