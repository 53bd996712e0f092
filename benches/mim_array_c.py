#!/usr/bin/env python3
"""The capacitance of wool_mim_array between its top and bot ports, from the
extracted netlist, against the hand value.

    python3 benches/mim_array_c.py [--netlist build/extracted/wool_mim_array.spice]

Run from the project root after
    make figures (signoff extract signoff/wool.toml wool_mim_array)
It
  (a) reads the extracted netlist: its .subckt, the MiM unit devices
      (sky130_fd_pr__cap_mim_m3_1) with their w, l and m, and the wiring
      capacitors;
  (b) runs ngspice once (batch, one thread, fixed seed; the kit's tt corner,
      27 C): an AC source of 1 V at 1 MHz on top, bot held at 0 V by its own
      0 V source, so that C(top, bot) = |I(bot)| / (2 pi f V); the substrate
      node of the netlist is ground, so its share goes to ground and not into
      bot.  The same run measures the netlist with its wiring capacitors taken
      out (the units alone), and C(top, ground);
  (c) computes the hand value C = ca (w + dw) (l + dw) x units, with ca and dw
      read from the kit's parameters_cap_nom.spice (checked against the
      formula in models_capacitors.spice);
and prints a markdown table.  It exits non-zero, naming the file, when the
netlist is missing or has no capacitor device line, or when ngspice fails or
prints no value.  The deck and log are kept in build/benches/mim_array_c/.
"""
import argparse
import os
import re
import sys
from pathlib import Path

HERE = str(Path(__file__).resolve().parent)
if HERE not in sys.path:            # loaded from its file (the tests): find spice.py
    sys.path.insert(0, HERE)
from spice import (ROOT, SEED, SPICEINIT, BenchError, pct, rel,         # noqa: E402
                   disagreements, run_ngspice, spice_number, subckt_body)

# The units' C must lie within TOL_UNITS_PCT of the hand value, the
# extracted C with its wiring within TOL_WIRED_PCT (the wiring adds about
# 6.4 %): tight enough to catch a wrong unit size or count.
TOL_UNITS_PCT = 1.0
TOL_WIRED_PCT = 10.0

DEFAULT_NETLIST = "build/extracted/wool_mim_array.spice"
RUN_DIR = "build/benches/mim_array_c"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
FREQ = 1e6          # Hz
VAC = 1.0           # V
VALUES = ("c_tb", "c_top", "c_units")   # what the deck prints


# ---- (a) the netlist ---------------------------------------------------------

def parse_netlist(path, cell=None):
    """Read an extracted netlist.  Returns a dict with subckt, ports, units
    (a list of dicts name, n1, n2, w, l, m), wiring (a list of name, n1, n2,
    farads).  Raises BenchError naming PATH when the file is missing, has no
    .subckt, no capacitor device line, or a garbled device line."""
    path = Path(path)
    subckt, ports, body = subckt_body(path, cell)
    units = []
    wiring = []
    for no, line, words in body:
        key = words[0].lower()
        if key[0] == "x" and any(w.lower() == MIM_MODEL for w in words[1:]):
            k = [w.lower() for w in words].index(MIM_MODEL)
            nodes = words[1:k]
            if len(nodes) != 2:
                raise BenchError(f"{path}:{no}: a {MIM_MODEL} line needs two "
                                 f"terminals, got {len(nodes)}: {line}")
            params = {}
            for p in words[k + 1:]:
                if "=" not in p:
                    raise BenchError(f"{path}:{no}: garbled parameter '{p}' in: {line}")
                name, value = p.split("=", 1)
                try:    # letters that are no scale factor (e.g. 'ohm') are a unit name
                    params[name.lower()] = spice_number(value, strict=False)
                except ValueError as e:
                    raise BenchError(f"{path}:{no}: parameter '{name}' is {e}: {line}")
            for need in ("w", "l"):
                if need not in params:
                    raise BenchError(f"{path}:{no}: the {MIM_MODEL} line has no {need}: {line}")
            mult = params.get("m", 1.0) * params.get("mult", 1.0)
            units.append(dict(name=words[0], n1=nodes[0], n2=nodes[1],
                              w=params["w"], l=params["l"], m=mult))
        elif key[0] == "c":
            if len(words) < 4:
                raise BenchError(f"{path}:{no}: garbled capacitor line: {line}")
            try:
                value = spice_number(words[3].split("=")[-1], strict=False)
            except ValueError as e:
                raise BenchError(f"{path}:{no}: capacitor value {e}: {line}")
            wiring.append((words[0], words[1], words[2], value))
    if len(ports) < 2:
        raise BenchError(f"{path}: .subckt {subckt} has {len(ports)} ports; two are needed (top bot)")
    if not units:
        raise BenchError(f"{path}: no capacitor device line ({MIM_MODEL}) in .subckt {subckt}")
    return dict(path=str(path), subckt=subckt, ports=ports, units=units, wiring=wiring)


def active_units(net):
    """The unit devices between the first port (top) and the second (bot);
    shorted dummies (both terminals on one net) are left out."""
    top, bot = net["ports"][:2]
    return [u for u in net["units"] if {u["n1"], u["n2"]} == {top, bot}]


def wiring_between(net, a, b):
    return sum(v for _, n1, n2, v in net["wiring"] if {n1, n2} == {a, b})


# ---- (c) the hand value ------------------------------------------------------

def hand_c(w, l, units=1, ca=2e-15, dw=0.15):
    """C = ca (w + dw) (l + dw) x units, in farads; w, l, dw in um, ca in F/um2."""
    return ca * (w + dw) * (l + dw) * units


def _kit_param(path, text, name):
    m = re.search(r"^\s*\.param\s+" + name + r"\s*=\s*(.+)$", text, re.M | re.I)
    if not m:
        raise BenchError(f"{path}: no .param {name}")
    rhs = m.group(1)
    # {A+corner_factor*B} + mismatch terms that are zero at tt; corner_factor is 1 there.
    m2 = re.match(r"\{\s*([^{}+]+?)\s*\+\s*corner_factor\s*\*\s*([^{}]+?)\s*\}", rhs)
    try:
        if m2:
            return float(m2.group(1)) + float(m2.group(2))
        return float(rhs.strip("{} \t").split()[0])
    except ValueError:
        raise BenchError(f"{path}: cannot read .param {name} = {rhs}")


def kit_ca_dw():
    """ca (F/um2) and dw (um) of the MiM cap at tt, from the kit's files."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set: the kit's parameters_cap_nom.spice cannot be found")
    cont = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "continuous"
    par = cont / "parameters_cap_nom.spice"
    mod = cont / "models_capacitors.spice"
    for f in (par, mod):
        if not f.is_file():
            raise BenchError(f"{f}: missing")
    ptext = par.read_text()
    ca = _kit_param(par, ptext, "sw_cap_mim_ca")        # F/um2
    dw_m = _kit_param(par, ptext, "sw_cap_mim_dw")      # m
    mtext = mod.read_text()
    block = re.search(r"\.subckt\s+" + MIM_MODEL + r"\b(.*?)\.ends", mtext, re.S | re.I)
    if not block or "w+sw_cap_mim_dw*1e6" not in block.group(1).replace(" ", "") \
            or "sw_cap_mim_ca*wc*lc" not in block.group(1).replace(" ", ""):
        raise BenchError(f"{mod}: the {MIM_MODEL} model is not C = ca (w + dw)(l + dw) any more")
    return ca, dw_m * 1e6


# ---- (b) ngspice -------------------------------------------------------------

def write_deck(net, rundir, pdk_root):
    """One deck: the extracted cell as it is (dut), and a copy without its
    wiring capacitors (units).  Returns the deck's path."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(SPICEINIT)
    text = Path(net["path"]).read_text()
    units_only = []
    inside = False
    dropping = False
    for raw in text.splitlines():
        s = raw.strip()
        low = s.lower()
        if low.startswith("+") and dropping:
            continue
        dropping = False
        if low.startswith(".subckt") and s.split()[1] == net["subckt"]:
            inside = True
            raw = raw.replace(net["subckt"], net["subckt"] + "_units", 1)
        elif low.startswith(".ends"):
            if inside:
                raw = ".ends " + net["subckt"] + "_units"
            inside = False
        elif inside and low[:1] == "c":
            dropping = True
            continue
        units_only.append(raw)
    (rundir / "units_only.spice").write_text("\n".join(units_only) + "\n")
    nports = len(net["ports"])
    extra = " ".join(f"nc{i}" for i in range(2, nports))
    lib = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = rundir / "mim_array_c.sp"
    deck.write_text(f"""* wool_mim_array: C(top, bot) at {FREQ:g} Hz, kit tt corner, 27 C
.lib {lib} tt
.include {Path(net['path']).resolve()}
.include units_only.spice
.temp 27
.option seed={SEED}
* extracted cell: top driven, bot held at 0 V through its own source
vt1 t1 0 dc 0 ac {VAC}
vb1 b1 0 dc 0
xdut t1 b1 {extra} {net['subckt']}
* the same without its wiring capacitors
vt2 t2 0 dc 0 ac {VAC}
vb2 b2 0 dc 0
xunits t2 b2 {extra} {net['subckt']}_units
.control
ac lin 1 {FREQ:g} {FREQ:g}
let c_tb = abs(i(vb1)) / (2 * pi * {FREQ:g} * {VAC})
let c_top = abs(i(vt1)) / (2 * pi * {FREQ:g} * {VAC})
let c_units = abs(i(vb2)) / (2 * pi * {FREQ:g} * {VAC})
print c_tb c_top c_units
quit
.endc
.end
""")
    return deck


# ---- the table ---------------------------------------------------------------

def table(net, values, ca, dw, version, deck):
    act = active_units(net)
    units = sum(u["m"] for u in act)
    dummies = sum(u["m"] for u in net["units"]) - units
    sizes = sorted({(u["w"], u["l"]) for u in act})
    hand = sum(hand_c(u["w"], u["l"], u["m"], ca, dw) for u in act)
    top, bot = net["ports"][:2]
    cw_tb = wiring_between(net, top, bot)
    size = ", ".join(f"{w:g} x {l:g} um" for w, l in sizes)
    rows = [
        ("C(top, bot), extracted (units + wiring)", values["c_tb"], hand, TOL_WIRED_PCT),
        ("C(top, bot), units alone (wiring C taken out)", values["c_units"], hand, TOL_UNITS_PCT),
        ("C(top, ground), bot and substrate grounded", values["c_top"], None, None),
    ]
    out = [
        f"Generated by `python3 benches/mim_array_c.py`: run of ngspice-{version}, "
        f"deck {rel(deck)}, on {net['path']} "
        f"(kit tt corner, 27 C, AC {FREQ / 1e6:g} MHz, {VAC:g} V).",
        "",
        f"{units:g} active units of {size} ({dummies:g} shorted dummies); "
        f"hand C = ca (w + dw)(l + dw) x units, ca = {ca * 1e15:g} fF/um2, dw = {dw:g} um "
        f"(kit parameters_cap_nom.spice); wiring C(top, bot) in the netlist {cw_tb * 1e15:.1f} fF.",
        "",
        "| figure | simulated (fF) | hand (fF) | difference % |",
        "|---|---:|---:|---:|",
    ]
    for name, sim, h, _ in rows:
        if h is None:
            out.append(f"| {name} | {sim * 1e15:.1f} | - | - |")
        else:
            out.append(f"| {name} | {sim * 1e15:.1f} | {h * 1e15:.1f} | {pct(sim, h):+.2f} |")
    return "\n".join(out), rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--netlist", default=DEFAULT_NETLIST,
                    help=f"the extracted netlist (default {DEFAULT_NETLIST})")
    ap.add_argument("--cell", default="wool_mim_array", help="the .subckt to measure")
    ap.add_argument("--rundir", default=RUN_DIR, help=f"deck and log folder (default {RUN_DIR})")
    a = ap.parse_args(argv)
    try:
        net = parse_netlist(a.netlist, a.cell)
        if not active_units(net):
            raise BenchError(f"{a.netlist}: no capacitor device between ports "
                             f"{net['ports'][0]} and {net['ports'][1]}")
        ca, dw = kit_ca_dw()
        deck = write_deck(net, ROOT / a.rundir if not Path(a.rundir).is_absolute() else Path(a.rundir),
                          os.environ["PDK_ROOT"])
        values, version = run_ngspice(deck, VALUES)
        text, rows = table(net, values, ca, dw, version, deck)
        print(text)
        bad = disagreements(rows)
        if bad:
            raise BenchError(f"{rel(deck)}: the figures disagree with the hand values: "
                             + "; ".join(bad))
    except BenchError as e:
        print(f"mim_array_c: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
