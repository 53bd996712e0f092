#!/usr/bin/env python3
# R1 is every res_xhigh_po device on the resistor path from eb to e8, valued by
# ngspice with the devices alone, so the hand value needs no extraction of R1.
import argparse
import os
import sys
from pathlib import Path

HERE = str(Path(__file__).resolve().parent)
if HERE not in sys.path:
    sys.path.insert(0, HERE)
from spice import (ROOT, SEED, SPICEINIT, BenchError, pct, rel,          # noqa: E402
                   disagreements, run_ngspice, subckt_body)
import pnp_dvbe                                                          # noqa: E402

TOL_PCT = 2.0
RES_PREFIX = "sky130_fd_pr__res_xhigh_po"
DEFAULT_NETLIST = "build/extracted/wool_ref.spice"
DEFAULT_PNP = "build/extracted/wool_pnp_cc8.spice"
DEFAULT_LOAD = "build/netlist/wool_res_array.spice"
RUN_DIR = "build/benches/ref_iptat"
PORTS = ("vdd", "vss", "iw", "vref2", "ib_comp_p", "ib_comp_n", "ib_v2i")


# NETLIST

def r1_devices(path):
    """The resistor lines of the path from eb to e8: a list of (line, a, b)."""
    subckt, ports, body = subckt_body(Path(path), "wool_ref")
    missing = [p for p in PORTS if p not in ports]
    if missing:
        raise BenchError(f"{path}: .subckt wool_ref has no port {', '.join(missing)}")
    edges = []
    for no, line, words in body:
        k = next((i for i, w in enumerate(words[1:], 1) if w.lower().startswith(RES_PREFIX)), None)
        if k is None:
            continue
        if k < 3:
            raise BenchError(f"{path}:{no}: a resistor line needs two terminals: {line}")
        edges.append((line, words[1], words[2]))

    # walk from eb along resistors that avoid vss
    reached, queue, used = {"eb"}, ["eb"], []
    while queue:
        net = queue.pop()
        for edge in edges:
            line, a, b = edge
            if net not in (a, b) or edge in used:
                continue
            other = b if net == a else a
            if other in ("vss", "0"):
                continue
            used.append(edge)
            if other not in reached:
                reached.add(other)
                queue.append(other)
    if "e8" not in reached:
        raise BenchError(f"{path}: no res_xhigh_po path joins eb and e8")
    return subckt, used


# DECK

def write_deck(netlist, pnp_net, load, r1, rundir, pdk_root):
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(SPICEINIT)
    lib = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    chain = []
    for i, (line, a, b) in enumerate(r1):
        words = line.split()
        words[0] = f"xr1_{i}"
        words[1], words[2] = a.replace("eb", "reb").replace("e8", "re8"), \
            b.replace("eb", "reb").replace("e8", "re8")
        words[1] = words[1] if words[1] in ("reb", "re8") else "r_" + words[1]
        words[2] = words[2] if words[2] in ("reb", "re8") else "r_" + words[2]
        words[3] = "0"
        chain.append(" ".join(words))
    chain = "\n".join(chain)
    deck = rundir / "ref_iptat.sp"
    deck.write_text(f"""* wool_ref: V(eb) - V(e8) over R1 against dVBE over R1, tt, 27 C
.lib {lib} tt
.include {Path(netlist).resolve()}
.include {Path(pnp_net).resolve()}
.include {Path(load).resolve()}
.temp 27
.option seed={SEED}
vdd vdd 0 1.8
xref vdd 0 iw vref2 ibp ibn ibv wool_ref
xload iw t1 t2 t3 t4 t5 t6 t7 vref2 0 wool_res_array
vbp ibp 0 0.6
vbn ibn 0 0.6
vbv ibv 0 0.6
.nodeset v(xref.h)=1.8 v(xref.g)=0 v(xref.pg)=1.35 v(xref.pc)=1.35
* R1's devices alone
vr reb 0 1
{chain}
vr8 re8 0 0
* wool_pnp_cc8 at 1 uA into each emitter
xp ne1 ne8 0 0 wool_pnp_cc8
ie1 0 ne1 1u
ie8 0 ne8 1u
.control
op
let r1 = 1 / i(vr8)
let vr1 = v(xref.eb) - v(xref.e8)
let dvbe = v(ne1) - v(ne8)
print r1 vr1 dvbe
quit
.endc
.end
""")
    return deck


def compare(values):
    """Rows of (name, simulated, hand, tolerance) for disagreements()."""
    i_sim = values["vr1"] / values["r1"]
    i_hand = values["dvbe"] / values["r1"]
    return [("Iptat = (V(eb) - V(e8)) / R1 against dVBE / R1", i_sim, i_hand, TOL_PCT)]


def main(argv=None):
    ap = argparse.ArgumentParser(description="Iptat of wool_ref against dVBE over R1")
    ap.add_argument("--netlist", default=DEFAULT_NETLIST)
    ap.add_argument("--pnp", default=DEFAULT_PNP)
    ap.add_argument("--load", default=DEFAULT_LOAD)
    ap.add_argument("--rundir", default=RUN_DIR)
    a = ap.parse_args(argv)
    try:
        subckt, r1 = r1_devices(a.netlist)
        pnp_dvbe.check_ports(pnp_dvbe.parse_netlist(a.pnp))
        subckt_body(Path(a.load), "wool_res_array")
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise BenchError("PDK_ROOT is not set: the kit's sky130.lib.spice cannot be found")
        rundir = Path(a.rundir) if Path(a.rundir).is_absolute() else ROOT / a.rundir
        deck = write_deck(a.netlist, a.pnp, a.load, r1, rundir, pdk)
        values, version = run_ngspice(deck, ("r1", "vr1", "dvbe"))
        rows = compare(values)
        name, sim, hand, _ = rows[0]
        print(f"Generated by `python3 benches/ref_iptat.py`: ngspice-{version}, deck {rel(deck)}, "
              f"on {a.netlist} and {a.pnp} (tt, 27 C, VDD 1.8 V).\n")
        print("| figure | simulated (nA) | hand (nA) | difference % |")
        print("|---|---:|---:|---:|")
        print(f"| {name} | {sim * 1e9:.2f} | {hand * 1e9:.2f} | {pct(sim, hand):+.2f} |")
        print(f"\nR1 = {values['r1'] / 1e3:.2f} kOhm from {len(r1)} devices, "
              f"dVBE = {values['dvbe'] * 1e3:.2f} mV at 1 uA each, "
              f"V(eb) - V(e8) = {values['vr1'] * 1e3:.2f} mV.")
        bad = disagreements(rows)
        if bad:
            raise BenchError(f"{rel(deck)}: the figures disagree with the hand values: " + "; ".join(bad))
    except BenchError as e:
        print(f"ref_iptat: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
