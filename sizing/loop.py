#!/usr/bin/env python3
"""Second simulation of the sizing study (issue 3, cross-check 2): a
behavioural relaxation loop built around the kit's own R and C, against
eq. (6) of "A Design of CMOS VCO Using Bandgap Voltage Reference" (Choi, 2003;
title translated), section II:   f = Vin / (2 R C (Vref1 - Vref2)).

    python3 sizing/loop.py --vin 0.5 --units-r 32 --l 21 --units-c 24 --dv 0.5 \
        [--vref2 0.4] [--periods 6] [--steps 1000] [--rundir build/sizing/loop]

It writes one ngspice deck (RUNDIR/loop.sp, with its .spiceinit: hsa, one
thread, fixed seed) at the kit's tt corner, 27 C, combined model set:

  R  N = --units-r series sky130_fd_pr__res_xhigh_po_1p41 units of length --l
     (sub at 0), Vin across the string into a 0 V ammeter source;
  C  M = --units-c parallel sky130_fd_pr__cap_mim_m3_1 units, 10 x 10 um;
  and IDEAL elements, allowed in this cross-check only (the deck says so):
     a unity CCCS (F) copying the string current, B-sources steering that
     current into or out of C, and a hysteretic comparator (an ideal gain E
     into a voltage-controlled switch S with vt, vh) between Vref2 and
     Vref1 = Vref2 + dV.

The same deck measures R = Vin / I by .op of the loop's own string (the loop
idle) and C by AC on a second instance of the same capacitor array, runs the
transient, and writes RUNDIR/loop.txt: `name = number` lines only (the
switch edges: rise_k, fall_k of the charge-enable signal q).  This script
parses that file and prints

    f_loop = ...      edge count: (rising edges - 1) / (last - first), the
                      first full period skipped
    f_trtf = ...      1 / (tr + tf) of the last full period (switch edges)
    f_eq6 = ...       eq. (6) with the simulated R and C and the given dV
    err_pct = ...     f_loop against f_eq6
    ... and the figures behind them, with runtime_s (ngspice, one thread).

It exits 1 when |err_pct| exceeds --limit-pct (1 %), and 2 with a message
naming the file when ngspice is missing, fails, times out, reports an error,
or when loop.txt is missing, garbled or incomplete.

Why a gain before the switch: ngspice limits the time step of a switch as
its control voltage nears the threshold (step <= time to cover 0.75 x the
distance + 50 mV of control).  With the control 1e6 x (Vc - Vmid) the 50 mV
is 50 nV of Vc, so the loop switches within ~1e-7 of dV of the threshold at
any max step.  Without it the switch overshoots by up to one max step and
the loop is 0.05 to 0.15 % slow at max step = period / 2000.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN_DIR = "build/sizing/loop"
SEED = 1
SPICEINIT = f"""* one thread, fixed seed (WOOL's rule for every ngspice run)
set ngbehavior=hsa
set num_threads=1
set rndseed={SEED}
"""
LIB = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"   # ngspice expands $PDK_ROOT
RES = "sky130_fd_pr__res_xhigh_po_1p41"
CAP = "sky130_fd_pr__cap_mim_m3_1"
CAP_W = CAP_L = 10.0          # um
TEMP = 27
GAIN = 1e6                    # comparator input gain (see the docstring)
F_AC = 1e6                    # Hz, the AC measurement of C
R_BLEED = 1e12                # ohm, Vc to the window middle: a DC path for the .op only
RESULTS = "loop.txt"
DECK = "loop.sp"


class LoopError(Exception):
    """A failure with a message that names the file at fault."""


# ---- estimates for the run length only (never used in the comparison) --------

def r_unit_estimate(l):
    """R of one res_xhigh_po_1p41 unit (ohm) by the kit's tt formula:
    2000 ohm/sq * (l - 0.0592) / (1.41 - 0.056) + 2 heads of 188.2 / (1.354 + 1.41)."""
    return 2000.0 * (l - 0.0592) / 1.354 + 2 * 188.2 / 2.764


def c_unit_estimate():
    """C of one 10 x 10 um MiM unit (F): 2 fF/um2 * (10 + 0.15)^2."""
    return 2e-15 * (CAP_W + 0.15) * (CAP_L + 0.15)


def period_estimate(vin, units_r, l, units_c, dv):
    return 2 * units_r * r_unit_estimate(l) * units_c * c_unit_estimate() * dv / vin


# ---- the deck ----------------------------------------------------------------

def _check_args(vin, units_r, l, units_c, dv, vref2, periods, steps, gain):
    if not (vin > 0):
        raise LoopError(f"--vin must be > 0 V, got {vin}")
    if int(units_r) != units_r or units_r < 1:
        raise LoopError(f"--units-r must be a whole number >= 1, got {units_r}")
    if not (l >= 0.5):
        raise LoopError(f"--l must be >= 0.5 um (res_xhigh_po), got {l}")
    if int(units_c) != units_c or units_c < 1:
        raise LoopError(f"--units-c must be a whole number >= 1, got {units_c}")
    if not (dv > 0):
        raise LoopError(f"--dv must be > 0 V, got {dv}")
    if not (vref2 >= 0):
        raise LoopError(f"--vref2 must be >= 0 V, got {vref2}")
    if int(periods) != periods or periods < 2:
        raise LoopError(f"--periods must be a whole number >= 2, got {periods}")
    if not (steps >= 100):
        raise LoopError(f"--steps must be >= 100 per period, got {steps}")
    if not (gain >= 1):
        raise LoopError(f"--gain must be >= 1, got {gain}")


def deck_text(vin, units_r, l, units_c, dv, vref2=0.4, periods=6, steps=1000, gain=GAIN):
    """The ngspice deck.  Edges: fall_1 (first Vref1 crossing), rise_1 (first
    Vref2 crossing), ...; periods rise_2 .. rise_{periods+2} are measured, the
    start-up and the first full period are skipped."""
    _check_args(vin, units_r, l, units_c, dv, vref2, periods, steps, gain)
    units_r, units_c, periods = int(units_r), int(units_c), int(periods)
    vref1 = vref2 + dv
    vmid = vref2 + dv / 2
    t_est = period_estimate(vin, units_r, l, units_c, dv)
    tmax = t_est / steps
    tstop = (periods + 2) * t_est * 1.1          # rise_{P+2} is due at (P + 1.75) T
    nedge = periods + 2
    nodes = ["a"] + [f"n{k}" for k in range(1, units_r)] + ["b"]
    rlines = "\n".join(f"xr{k + 1} {nodes[k]} {nodes[k + 1]} sub {RES} l={l:g} mult=1"
                       for k in range(units_r))
    clines = "\n".join(f"xc{k + 1} top bot {CAP} w={CAP_W:g} l={CAP_L:g} mult=1"
                       for k in range(units_c))
    return f"""* wool sizing loop: IDEAL behavioural relaxation loop around kit R and C (cross-check only, not a circuit)
* Written by sizing/loop.py (generated; do not edit).  Kit tt corner, {TEMP} C, combined models.
* Real kit devices: R = {units_r} series {RES} units (l = {l:g} um, sub at 0),
*                   C = {units_c} parallel {CAP} units ({CAP_W:g} x {CAP_L:g} um).
* IDEAL elements (allowed in this cross-check only, never in a WOOL cell or bench):
*   Fmir  unity CCCS copying the string current (an ideal mirror)
*   Bch, Bdis  B-sources steering that current into or out of C (ideal switches)
*   Ecmp, Sq   ideal gain {gain:g} into a hysteretic voltage-controlled switch: the
*              comparator between Vref2 = {vref2:g} V and Vref1 = {vref1:g} V
*   Ven   loop enable: 0 at the operating point (the loop idle, R measured), 1 after 1 ns
*   Rbleed  {R_BLEED:g} ohm from Vc to the window middle: a DC path for the .op
* Eq. (6) of "A Design of CMOS VCO Using Bandgap Voltage Reference" (section II):
*   f = Vin / (2 R C (Vref1 - Vref2)), R by .op of the string, C by AC of a second array.
.lib {LIB} tt
.temp {TEMP}

.subckt wool_loop_rstring a b sub
{rlines}
.ends wool_loop_rstring

.subckt wool_loop_carray top bot
{clines}
.ends wool_loop_carray

* V-to-I: Vin across the string into a 0 V ammeter source
Vin vin 0 dc {vin:g}
xr vin nam 0 wool_loop_rstring
Vam nam 0 dc 0
* IDEAL unity mirror: the string current into a 0 V sense source
Fmir 0 nmir Vam 1
Vmir nmir 0 dc 0
* IDEAL steering: charge while q is high, discharge while q is low
Ven en 0 pwl(0 0 1n 1)
Bch 0 vc I = i(Vmir) * v(en) * (v(q) > 0.5 ? 1 : 0)
Bdis vc 0 I = i(Vmir) * v(en) * (v(q) > 0.5 ? 0 : 1)
xc vc 0 wool_loop_carray
Vmid vmid 0 dc {vmid:g}
Rbleed vc vmid {R_BLEED:g}
* IDEAL hysteretic comparator: switch on (q low) above Vref1, off (q high) below Vref2
Ecmp vcs 0 vc vmid {gain:g}
Vone one 0 dc 1
Rq one q 1meg
Sq q 0 vcs 0 wool_loop_cmp
.model wool_loop_cmp sw vt=0 vh={gain * dv / 2:.12g} ron=1 roff=1e12
* C by AC: a second instance of the same array, biased at the window middle
Vct ct 0 dc {vmid:g} ac 1
xcm ct 0 wool_loop_carray

.control
set numdgt=12
op
let vin = v(vin)
let vref2 = {vref2:.12g}
let vref1 = {vref1:.12g}
let i_op = i(Vam)
let r_string = v(vin) / i(Vam)
print vin vref2 vref1 i_op r_string > {RESULTS}
ac lin 1 {F_AC:g} {F_AC:g}
let c_array = abs(i(Vct)) / (2 * pi * {F_AC:g})
print c_array >> {RESULTS}
tran {tmax:.6e} {tstop:.6e} 0 {tmax:.6e}
let k = 1
while k <= {nedge}
  let tq = -1
  meas tran tq when v(q)=0.5 rise=$&k
  let rise_$&k = tq
  print rise_$&k >> {RESULTS}
  let tq = -1
  meas tran tq when v(q)=0.5 fall=$&k
  let fall_$&k = tq
  print fall_$&k >> {RESULTS}
  let k = k + 1
end
meas tran i_tran avg i(Vam) from=rise_2 to=rise_{nedge}
meas tran vc_max max v(vc) from=rise_2 to=rise_{nedge}
meas tran vc_min min v(vc) from=rise_2 to=rise_{nedge}
let loop_end = 1
print i_tran vc_max vc_min loop_end >> {RESULTS}
quit
.endc
.end
"""


def write_deck(rundir, **params):
    text = deck_text(**params)          # refuses bad parameters before any file is written
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(SPICEINIT)
    deck = rundir / DECK
    deck.write_text(text)
    stale = rundir / RESULTS
    if stale.exists():
        stale.unlink()
    return deck


# ---- ngspice -----------------------------------------------------------------

def run_ngspice(deck, timeout=600):
    """Run `ngspice -b` on DECK in its folder; the log goes to loop.log.
    Returns (results path, wall seconds).  Raises LoopError naming the deck
    or the log."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    if shutil.which("ngspice") is None:
        raise LoopError(f"{deck}: ngspice is not on the PATH")
    if not os.environ.get("PDK_ROOT"):
        raise LoopError(f"{deck}: PDK_ROOT is not set (the deck includes {LIB})")
    t0 = time.monotonic()
    try:
        p = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                           capture_output=True, text=True, timeout=timeout,
                           stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise LoopError(f"{deck}: ngspice ran past {timeout} s")
    wall = time.monotonic() - t0
    out = p.stdout + p.stderr
    log.write_text(out)
    if p.returncode != 0:
        raise LoopError(f"{deck}: ngspice failed (exit {p.returncode}); see {log}")
    bad = re.search(r"^.*(?:\berror\b|failed!).*$", out, re.M | re.I)
    if bad:
        raise LoopError(f"{deck}: ngspice reported '{bad.group(0).strip()}'; see {log}")
    return deck.parent / RESULTS, wall


# ---- the output --------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALARS = ("vin", "vref2", "vref1", "i_op", "r_string", "c_array",
           "i_tran", "vc_max", "vc_min", "loop_end")


def parse_results(path, periods=None):
    """Read loop.txt: every non-blank line is `name = number`.  Returns
    {'values': {name: float}, 'rise': [...], 'fall': [...]} with the edges in
    order.  Raises LoopError naming PATH (and the line) when the file is
    missing, a line is garbled, a name repeats, a figure is missing, or the
    edges are not fall_1 < rise_1 < fall_2 < rise_2 < ... (with PERIODS, that
    periods + 2 of each are there)."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: the loop's output is missing (ngspice wrote no results)")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise LoopError(f"{path}: cannot read: {e}")
    values = {}
    for no, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        m = re.fullmatch(rf"\s*([a-z][a-z0-9_]*)\s*=\s*({NUMBER})\s*", line)
        if not m:
            raise LoopError(f"{path}:{no}: not a 'name = number' line: {line.strip()!r}")
        name = m.group(1)
        if name in values:
            raise LoopError(f"{path}:{no}: {name} appears twice")
        values[name] = float(m.group(2))
    missing = [s for s in SCALARS if s not in values]
    if missing:
        raise LoopError(f"{path}: no value for {', '.join(missing)} (incomplete run)")
    for name in values:
        if name not in SCALARS and not re.fullmatch(r"(rise|fall)_[1-9][0-9]*", name):
            raise LoopError(f"{path}: unknown figure {name}")
    edges = {}
    for kind in ("rise", "fall"):
        ks = sorted(int(n.split("_")[1]) for n in values if n.startswith(kind + "_"))
        if ks != list(range(1, len(ks) + 1)):
            raise LoopError(f"{path}: {kind}_k are not numbered 1..n: {ks}")
        edges[kind] = [values[f"{kind}_{k}"] for k in ks]
    rise, fall = edges["rise"], edges["fall"]
    if len(rise) != len(fall):
        raise LoopError(f"{path}: {len(rise)} rising and {len(fall)} falling edges")
    if periods is not None and len(rise) != periods + 2:
        raise LoopError(f"{path}: {len(rise)} rising edges, {periods + 2} expected")
    if len(rise) < 3:
        raise LoopError(f"{path}: {len(rise)} rising edges; at least 3 are needed")
    order = [t for pair in zip(fall, rise) for t in pair]
    if order[0] <= 0 or any(b <= a for a, b in zip(order, order[1:])):
        raise LoopError(f"{path}: the edges are not fall_1 < rise_1 < fall_2 < ... "
                        f"(a failed measurement prints -1)")
    if values["loop_end"] != 1:
        raise LoopError(f"{path}: loop_end is {values['loop_end']:g}, not 1")
    for name in ("vin", "i_op", "r_string", "c_array", "i_tran"):
        if not values[name] > 0:
            raise LoopError(f"{path}: {name} = {values[name]:g} is not positive")
    if not values["vref1"] > values["vref2"]:
        raise LoopError(f"{path}: vref1 = {values['vref1']:g} is not above vref2")
    return {"path": str(path), "values": values, "rise": rise, "fall": fall}


# ---- the figures -------------------------------------------------------------

def f_edge_count(edges):
    """(number of edges - 1) / (last - first) for rising-edge times EDGES."""
    edges = list(edges)
    if len(edges) < 2:
        raise ValueError(f"{len(edges)} edges: at least 2 are needed")
    if any(b <= a for a, b in zip(edges, edges[1:])):
        raise ValueError("the edge times are not strictly increasing")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def f_tr_tf(rise_start, fall, rise_end):
    """1 / (tr + tf) of one period: charge from RISE_START to FALL, discharge
    from FALL to RISE_END (switch edges)."""
    tr, tf = fall - rise_start, rise_end - fall
    if tr <= 0 or tf <= 0:
        raise ValueError(f"tr = {tr:g} s, tf = {tf:g} s: not one period")
    return 1.0 / (tr + tf)


def worst(values):
    """The value of largest magnitude, sign kept.  Equal magnitudes of
    opposite sign give the negative one, whatever the order."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=lambda v: (abs(v), -v))


def f_eq6(vin, r, c, dv):
    """Eq. (6): f = Vin / (2 R C dV)."""
    return vin / (2.0 * r * c * dv)


def pct(a, b):
    return 100.0 * (a - b) / b


def figures(res):
    """Every figure from parsed results (see parse_results)."""
    v = res["values"]
    rise, fall = res["rise"], res["fall"]
    used = rise[1:]                         # start-up and the first full period skipped
    f_loop = f_edge_count(used)
    # charge starts at rise_k and ends at fall_{k+1}; the last full period:
    f_trtf = f_tr_tf(rise[-2], fall[-1], rise[-1])
    per_period = [1.0 / (b - a) for a, b in zip(used, used[1:])]
    dv = v["vref1"] - v["vref2"]
    f6 = f_eq6(v["vin"], v["r_string"], v["c_array"], dv)
    f6_pk = f_eq6(v["vin"], v["r_string"], v["c_array"], v["vc_max"] - v["vc_min"])
    return {
        "f_loop": f_loop, "f_trtf": f_trtf, "f_eq6": f6,
        "err_pct": pct(f_loop, f6),
        "twoway_pct": pct(f_trtf, f_loop),
        "period_dev_pct": worst(pct(f, f_loop) for f in per_period),
        "periods": len(used) - 1,
        "r_string": v["r_string"], "c_array": v["c_array"], "dv": dv,
        "i_op": v["i_op"], "i_tran_pct": pct(v["i_tran"], v["i_op"]),
        "vc_max": v["vc_max"], "vc_min": v["vc_min"],
        "f_eq6_pk": f6_pk, "err_pk_pct": pct(f_loop, f6_pk),
    }


def run(vin, units_r, l, units_c, dv, vref2=0.4, periods=6, steps=1000,
        rundir=None, timeout=600, gain=GAIN):
    """Write the deck, run it, parse it.  Returns the figures with runtime_s."""
    rundir = Path(rundir) if rundir else ROOT / RUN_DIR
    if not rundir.is_absolute():
        rundir = ROOT / rundir
    deck = write_deck(rundir, vin=vin, units_r=units_r, l=l, units_c=units_c, dv=dv,
                      vref2=vref2, periods=periods, steps=steps, gain=gain)
    results, wall = run_ngspice(deck, timeout)
    fig = figures(parse_results(results, periods))
    fig["runtime_s"] = wall
    fig["deck"] = str(deck)
    return fig


ORDER = [("f_loop", "Hz, edge count over the measured periods"),
         ("f_trtf", "Hz, 1/(tr + tf) of the last period"),
         ("f_eq6", "Hz, eq. (6) with the simulated R, C and the given dV"),
         ("err_pct", "%, f_loop against f_eq6"),
         ("twoway_pct", "%, f_trtf against f_loop"),
         ("period_dev_pct", "%, worst single period against f_loop"),
         ("r_string", "ohm, Vin / I by .op"),
         ("c_array", "F, by AC at 1 MHz"),
         ("i_tran_pct", "%, mean string current in the transient against the .op"),
         ("vc_max", "V, highest Vc"),
         ("vc_min", "V, lowest Vc"),
         ("err_pk_pct", "%, f_loop against eq. (6) with dV = vc_max - vc_min"),
         ("runtime_s", "s, ngspice wall time, one thread")]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--vin", type=float, required=True, help="V")
    ap.add_argument("--units-r", type=int, required=True, help="series resistor units")
    ap.add_argument("--l", type=float, required=True, help="um, resistor unit length")
    ap.add_argument("--units-c", type=int, required=True, help="parallel 10 x 10 um MiM units")
    ap.add_argument("--dv", type=float, required=True, help="V, Vref1 - Vref2")
    ap.add_argument("--vref2", type=float, default=0.4, help="V (default 0.4)")
    ap.add_argument("--periods", type=int, default=6,
                    help="periods measured after the skipped first one (default 6)")
    ap.add_argument("--steps", type=float, default=1000,
                    help="max time step = period / STEPS (default 1000)")
    ap.add_argument("--gain", type=float, default=GAIN,
                    help=f"comparator input gain (default {GAIN:g}; 1 shows the overshoot)")
    ap.add_argument("--rundir", default=RUN_DIR, help=f"run folder (default {RUN_DIR})")
    ap.add_argument("--timeout", type=float, default=600, help="s (default 600)")
    ap.add_argument("--json", default=None,
                    help="also write the figures and the inputs to this JSON file (for sizing/solve.py)")
    ap.add_argument("--limit-pct", type=float, default=1.0,
                    help="exit 1 when |err_pct| is larger (default 1)")
    a = ap.parse_args(argv)
    try:
        fig = run(a.vin, a.units_r, a.l, a.units_c, a.dv, a.vref2, a.periods, a.steps,
                  a.rundir, a.timeout, a.gain)
    except (LoopError, ValueError) as e:
        print(f"sizing/loop.py: {e}", file=sys.stderr)
        return 2
    print(f"* {fig['periods']} periods, deck {fig['deck']}")
    for name, unit in ORDER:
        print(f"{name} = {fig[name]:.8g}    * {unit}")
    if a.json:
        out = {"inputs": {"vin_v": a.vin, "units_r": a.units_r, "l_um": a.l,
                          "units_c": a.units_c, "dv_v": a.dv, "vref2_v": a.vref2,
                          "periods": fig["periods"]},
               "figures": {name: float(f"{fig[name]:.7g}") for name, _ in ORDER
                           if name != "runtime_s"}}
        Path(a.json).parent.mkdir(parents=True, exist_ok=True)
        Path(a.json).write_text(json.dumps(out, indent=1) + "\n")
    if abs(fig["err_pct"]) > a.limit_pct:
        print(f"sizing/loop.py: f_loop differs from eq. (6) by {fig['err_pct']:+.3f} % "
              f"(limit {a.limit_pct:g} %); deck {fig['deck']}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
