#!/usr/bin/env python3
"""The PTAT voltage of wool_pnp_cc8, VBE(e1) - VBE(e8) at equal emitter
currents, from the extracted netlist, against the hand value Vt ln N.

    python3 benches/pnp_dvbe.py [--netlist build/extracted/wool_pnp_cc8.spice]

Run from the project root after
    make figures (signoff extract signoff/wool.toml wool_pnp_cc8)
which writes build/extracted/wool_pnp_cc8.spice.  It
  (a) reads the extracted netlist: its .subckt and ports (e1 e8 b c), and its
      PNP unit devices (sky130_fd_pr__pnp_05v5_*, terminals c b e) with their
      m; the ratio N is the number of units whose emitter is on e8 over the
      number on e1 (shorted dummies, all terminals on one net, left out);
  (b) runs ngspice once (batch, one thread, fixed seed; the kit's combined
      set sky130.lib.spice, corner tt, 27 C): 1 uA into e1 and 1 uA into e8,
      b and c (and any other port) at 0 V, an operating point; the same deck
      holds the kit's devices alone (one unit and N units by m=N, no wiring)
      under the same currents;
  (c) computes the hand value dVBE = (k T / q) ln N at T = 300.15 K,
and prints a markdown table.  It exits non-zero, naming the file, when the
netlist is missing, has no .subckt or no PNP device line, or when ngspice
fails or prints no value.  The deck and log are kept in build/benches/pnp_dvbe/.
"""
import argparse
import math
import os
import sys
from pathlib import Path

HERE = str(Path(__file__).resolve().parent)
if HERE not in sys.path:            # loaded from its file (the tests): find spice.py
    sys.path.insert(0, HERE)
from spice import (ROOT, SEED, SPICEINIT, BenchError, pct, rel,         # noqa: E402
                   disagreements, run_ngspice, spice_number, subckt_body)

# The simulated VBE difference must lie within this of Vt ln N (the kit's
# model puts it 1.2 % above): a wrong ratio moves it by far more (ln 4 is
# 33 % below ln 8, ln 9 5.7 % above).
TOL_PCT = 3.0

DEFAULT_NETLIST = "build/extracted/wool_pnp_cc8.spice"
RUN_DIR = "build/benches/pnp_dvbe"
PNP_PREFIX = "sky130_fd_pr__pnp_05v5_"
KIT_UNIT = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
IE = 1e-6           # A, into each emitter
TEMP_C = 27.0
K_B = 1.380649e-23      # J/K (exact, SI 2019)
Q_E = 1.602176634e-19   # C (exact, SI 2019)
VALUES = ("dvbe", "vbe1", "vbe8", "dvbe_kit")   # what the deck prints


# ---- (a) the netlist ---------------------------------------------------------

def parse_netlist(path, cell=None):
    """Read an extracted netlist.  Returns a dict with subckt, ports, units
    (a list of dicts name, model, c, b, e, m).  Raises BenchError naming PATH
    when the file is missing, has no .subckt, no PNP device line, or a
    garbled one."""
    path = Path(path)
    subckt, ports, body = subckt_body(path, cell)
    units = []
    for no, line, words in body:
        if words[0][0].lower() != "x":
            continue
        k = next((i for i, w in enumerate(words[1:], 1)
                  if w.lower().startswith(PNP_PREFIX)), None)
        if k is None:
            continue
        nodes = words[1:k]
        if len(nodes) != 3:
            raise BenchError(f"{path}:{no}: a PNP line needs three terminals (c b e), "
                             f"got {len(nodes)}: {line}")
        params = {}
        for p in words[k + 1:]:
            if "=" not in p:
                raise BenchError(f"{path}:{no}: garbled parameter '{p}' in: {line}")
            name, value = p.split("=", 1)
            try:
                params[name.lower()] = spice_number(value)
            except ValueError as e:
                raise BenchError(f"{path}:{no}: parameter '{name}' is {e}: {line}")
        m = params.get("m", 1.0)
        if m <= 0:
            raise BenchError(f"{path}:{no}: m = {m:g} is not a positive count: {line}")
        units.append(dict(name=words[0], model=words[k], c=nodes[0], b=nodes[1],
                          e=nodes[2], m=m))
    if not units:
        raise BenchError(f"{path}: no pnp device line ({PNP_PREFIX}*) in .subckt {subckt}")
    return dict(path=str(path), subckt=subckt, ports=ports, units=units)


def emitter_units(net, port):
    """Unit count (sum of m) of the active devices whose emitter is PORT."""
    return sum(u["m"] for u in net["units"]
               if u["e"] == port and len({u["c"], u["b"], u["e"]}) > 1)


def dummies(net):
    return sum(u["m"] for u in net["units"] if len({u["c"], u["b"], u["e"]}) == 1)


def check_ports(net):
    """The ports e1, e8 and b must be there, with active units on e1 and e8
    and one model throughout; returns the ratio N = units(e8) / units(e1)."""
    path = net["path"]
    for p in ("e1", "e8", "b"):
        if p not in net["ports"]:
            raise BenchError(f"{path}: .subckt {net['subckt']} has no port {p} "
                             f"(ports: {' '.join(net['ports'])})")
    n1, n8 = emitter_units(net, "e1"), emitter_units(net, "e8")
    if n1 == 0 or n8 == 0:
        raise BenchError(f"{path}: no active pnp unit on {'e1' if n1 == 0 else 'e8'}")
    models = {u["model"].lower() for u in net["units"]}
    if len(models) != 1:
        raise BenchError(f"{path}: more than one pnp model: {', '.join(sorted(models))}")
    return n8 / n1


# ---- (c) the hand value ------------------------------------------------------

def thermal_voltage(temp_c=TEMP_C):
    """k T / q in volts at TEMP_C degrees Celsius."""
    return K_B * (temp_c + 273.15) / Q_E


def hand_dvbe(ratio, temp_c=TEMP_C):
    """dVBE = (k T / q) ln N, in volts, for two equal emitter currents into
    one unit and N units."""
    return thermal_voltage(temp_c) * math.log(ratio)


# ---- (b) ngspice -------------------------------------------------------------

def write_deck(net, ratio, rundir, pdk_root):
    """One deck: the extracted cell under 1 uA into each emitter, and the
    kit's devices alone (1 unit, N units by m) under the same currents."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(SPICEINIT)
    model = net["units"][0]["model"]
    nodes = {"e1": "ne1", "e8": "ne8"}
    conn = " ".join(nodes.get(p, "0") for p in net["ports"])
    lib = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = rundir / "pnp_dvbe.sp"
    deck.write_text(f"""* wool_pnp_cc8: VBE(e1) - VBE(e8) at {IE * 1e6:g} uA each, kit tt corner, {TEMP_C:g} C
.lib {lib} tt
.include {Path(net['path']).resolve()}
.temp {TEMP_C:g}
.option seed={SEED}
* extracted cell: ports {' '.join(net['ports'])}; b, c and any other port at 0 V
xdut {conn} {net['subckt']}
ie1 0 ne1 dc {IE:g}
ie8 0 ne8 dc {IE:g}
* the kit's devices alone: one unit and {ratio:g} units (m), same currents
xk1 0 0 nk1 {model} m=1
xk8 0 0 nk8 {model} m={ratio:g}
ik1 0 nk1 dc {IE:g}
ik8 0 nk8 dc {IE:g}
.control
op
let dvbe = v(ne1) - v(ne8)
let vbe1 = v(ne1)
let vbe8 = v(ne8)
let dvbe_kit = v(nk1) - v(nk8)
print dvbe vbe1 vbe8 dvbe_kit
quit
.endc
.end
""")
    return deck


# ---- the table ---------------------------------------------------------------

def table(net, ratio, values, version, deck):
    hand = hand_dvbe(ratio)
    vt = thermal_voltage()
    n1, n8 = emitter_units(net, "e1"), emitter_units(net, "e8")
    rows = [
        ("VBE(e1) - VBE(e8), extracted cell", values["dvbe"], hand, TOL_PCT),
        (f"the same, kit devices alone (1 unit and m={ratio:g})", values["dvbe_kit"], hand, TOL_PCT),
    ]
    out = [
        f"Generated by `python3 benches/pnp_dvbe.py`: run of ngspice-{version}, "
        f"deck {rel(deck)}, on {net['path']} "
        f"(kit combined set sky130.lib.spice, tt, {TEMP_C:g} C, {IE * 1e6:g} uA into each emitter, "
        f"b and c at 0 V).",
        "",
        f"{n1:g} unit on e1, {n8:g} units on e8 (N = {ratio:g}), {dummies(net):g} shorted dummies; "
        f"VBE(e1) = {values['vbe1'] * 1e3:.2f} mV, VBE(e8) = {values['vbe8'] * 1e3:.2f} mV; "
        f"hand value Vt ln {ratio:g} with Vt = k T / q = {vt * 1e3:.3f} mV at {TEMP_C + 273.15:.2f} K.",
        "",
        "| figure | simulated (mV) | hand Vt ln N (mV) | difference % |",
        "|---|---:|---:|---:|",
    ]
    for name, sim, h, _ in rows:
        out.append(f"| {name} | {sim * 1e3:.2f} | {h * 1e3:.2f} | {pct(sim, h):+.2f} |")
    return "\n".join(out), rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--netlist", default=DEFAULT_NETLIST,
                    help=f"the extracted netlist (default {DEFAULT_NETLIST})")
    ap.add_argument("--cell", default="wool_pnp_cc8", help="the .subckt to measure")
    ap.add_argument("--rundir", default=RUN_DIR, help=f"deck and log folder (default {RUN_DIR})")
    a = ap.parse_args(argv)
    try:
        net = parse_netlist(a.netlist, a.cell)
        ratio = check_ports(net)
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise BenchError("PDK_ROOT is not set: the kit's sky130.lib.spice cannot be found")
        rundir = Path(a.rundir) if Path(a.rundir).is_absolute() else ROOT / a.rundir
        deck = write_deck(net, ratio, rundir, pdk)
        values, version = run_ngspice(deck, VALUES)
        text, rows = table(net, ratio, values, version, deck)
        print(text)
        bad = disagreements(rows)
        if bad:
            raise BenchError(f"{rel(deck)}: the figures disagree with the hand values: "
                             + "; ".join(bad))
    except BenchError as e:
        print(f"pnp_dvbe: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
