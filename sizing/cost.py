#!/usr/bin/env python3
import argparse
import datetime
import json
import math
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
from loop import LoopError  # noqa: E402

ROOT = loop.ROOT
RUN_DIR = "build/sizing/cost"
OUT = "build/sizing/cost.json"
PARTITION = "sizing/design.json"
DECK = "cost.sp"
RES = loop.RES
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
NFET_LVT, PFET_LVT = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"
FETS = (NFET, PFET, NFET_LVT, PFET_LVT)

# LOOP AND TRANSIENT
VIN = 0.5                   # V
UNITS_C = 24
DV = 0.5                    # V, window
TSTOP_US = 20.0
TMAX_NS = 20.0

# WINDOW BIAS
I_DAC = 350e-9              # A, into the top tap, unless the partition file gives window.Iw_a
I_R1 = 440e-9
I_R2 = 450e-9
VREF2 = 0.4                 # V, only for the ideal Vref2 resistor of the old partition
TAPS = 64
SEGMENTS = TAPS - 1

# TRANSISTORS
VDD = 1.8
CODE = 32                   # tap selected by the gate tree
L_GATE = 0.5                # um, transmission gates
W_GATE = 1.0
INVERTERS = 130
L_INV = 0.15
W_INV_N, W_INV_P = 1.0, 2.0

# OLD PARTITION
OLD_L_VI = 21.0
OLD_UNITS_VI = 32
OLD_L_UNIT = 1.385
OLD_UNITS_C0 = 297
OLD_UNITS_TAPS = 388
OLD_UNITS_R1 = 59
OLD_UNITS_R2 = 698

# DR11 FIGURES
DR11_S = 78.8               # s of CPU, old partition, 20 us
DR11_VI_ONLY_S = 1.3        # s of CPU, V-to-I units only

CASES = {                   # name: (partition, window resistors, transistors)
    "dr11": ("old", True, False),
    "vi_only": ("old", False, False),
    "new": ("new", True, False),
    "new_mos": ("new", True, True),
    "old_mos": ("old", True, True),
}
WINDOW_NAMES = ["rvi", "r1", "r2", "rvref2", "rc0"] + [f"seg{k:02d}" for k in range(1, TAPS)]


# ---- PARTITIONS ----------------------------------------------------------------

def old_partition():
    segments = [round(OLD_UNITS_TAPS * k / SEGMENTS) - round(OLD_UNITS_TAPS * (k - 1) / SEGMENTS)
                for k in range(1, TAPS)]
    devices = [{"name": "rvi", "l_um": OLD_L_VI, "count": OLD_UNITS_VI},
               {"name": "r1", "l_um": OLD_L_UNIT, "count": OLD_UNITS_R1},
               {"name": "r2", "l_um": OLD_L_UNIT, "count": OLD_UNITS_R2},
               {"name": "rc0", "l_um": OLD_L_UNIT, "count": OLD_UNITS_C0}]
    devices += [{"name": f"seg{k:02d}", "l_um": OLD_L_UNIT, "count": n}
                for k, n in enumerate(segments, 1)]
    return {"w_um": 1.41, "devices": devices, "count": sum(d["count"] for d in devices)}


def check_partition(part, where):
    if not isinstance(part, dict):
        raise LoopError(f"{where}: the partition is not an object")
    if part.get("w_um") != 1.41:
        raise LoopError(f"{where}: w_um is {part.get('w_um')!r}, the deck uses {RES} (1.41 um)")
    devices = part.get("devices")
    if not isinstance(devices, list) or not devices:
        raise LoopError(f"{where}: no device list")
    seen = {}
    for index, device in enumerate(devices):
        at = f"{where}: devices[{index}]"
        if not isinstance(device, dict):
            raise LoopError(f"{at}: {device!r} is not an object")
        name, l_um, count = device.get("name"), device.get("l_um"), device.get("count")
        if name not in WINDOW_NAMES:
            raise LoopError(f"{at}: unknown device name {name!r}")
        if name in seen:
            raise LoopError(f"{at}: {name} appears twice")
        if isinstance(l_um, bool) or not isinstance(l_um, (int, float)) or not math.isfinite(l_um):
            raise LoopError(f"{at}: {name} has l_um {l_um!r}, not a number")
        if l_um < 0.5:
            raise LoopError(f"{at}: {name} has l_um {l_um:g}, below 0.5 um")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise LoopError(f"{at}: {name} has count {count!r}, not a whole number >= 1")
        seen[name] = device
    # the old partition has no rvref2 device, so it is the only optional name
    missing = [n for n in WINDOW_NAMES if n not in seen and n != "rvref2"]
    if missing:
        raise LoopError(f"{where}: no entry for {', '.join(missing[:5])}"
                        + (" ..." if len(missing) > 5 else ""))
    total = sum(d["count"] for d in devices)
    if part.get("count") != total:
        raise LoopError(f"{where}: count is {part.get('count')!r}, the devices add up to {total}")
    return seen


def load_partition(path):
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: the partition file is missing")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise LoopError(f"{path}: cannot read it as JSON: {e}")
    if not isinstance(data, dict) or "partition" not in data:
        raise LoopError(f"{path}: no 'partition' key (the new resistor partition)")
    part = data["partition"]
    check_partition(part, f"{path}: partition")
    if "rvref2" not in {d["name"] for d in part["devices"]}:
        raise LoopError(f"{path}: partition: no entry for rvref2")

    # window current of the same design point, when the file holds one
    window = data.get("window", {})
    iw = window.get("Iw_a", I_DAC) if isinstance(window, dict) else None
    if isinstance(iw, bool) or not isinstance(iw, (int, float)) or not 50e-9 <= iw <= 5e-6:
        raise LoopError(f"{path}: window.Iw_a is {iw!r}, not a current from 50 nA to 5 uA")
    return part, float(iw)


# ---- THE DECK ------------------------------------------------------------------

def loop_netlist(units, l_um):
    text = loop.deck_text(vin=VIN, units_r=units, l=l_um, units_c=UNITS_C, dv=DV)
    if ".subckt wool_loop_rstring" not in text or "\n.control\n" not in text:
        raise LoopError(f"{loop.__file__}: the loop deck no longer has the expected shape")
    body = text[text.index(".subckt wool_loop_rstring"):text.index("\n.control\n")]
    # the second capacitor array only serves loop.py's AC measurement of C
    keep = [line for line in body.splitlines()
            if not line.startswith(("* C by AC", "Vct ", "xcm "))]
    return "\n".join(keep).rstrip() + "\n"


def string_lines(name, top, bottom, l_um, count):
    nodes = [top] + [f"{name}_{k}" for k in range(1, count)] + [bottom]
    return [f"x{name}_{k + 1} {nodes[k]} {nodes[k + 1]} 0 {RES} l={l_um:g} mult=1"
            for k in range(count)]


def window_lines(devices, iw):
    lines = ["* DAC string over the Vref2 resistor",
             f"Iw 0 t{SEGMENTS:02d} dc {iw:g}"]
    for k in range(SEGMENTS, 0, -1):
        seg = devices[f"seg{k:02d}"]
        lines += string_lines(f"seg{k:02d}", f"t{k:02d}", f"t{k - 1:02d}", seg["l_um"], seg["count"])
    rc0 = devices["rc0"]
    lines += string_lines("rc0", "t00", "vr2", rc0["l_um"], rc0["count"])
    if "rvref2" in devices:
        rv = devices["rvref2"]
        lines += string_lines("rvref2", "vr2", "0", rv["l_um"], rv["count"])
    else:
        lines.append(f"Rvref2 vr2 0 {VREF2 / iw:g}    $ IDEAL, the old partition has no kit device here")
    lines += ["", "* R1 and R2", f"Ir1 0 r1top dc {I_R1:g}"]
    lines += string_lines("r1", "r1top", "0", devices["r1"]["l_um"], devices["r1"]["count"])
    lines.append(f"Ir2 0 r2top dc {I_R2:g}")
    lines += string_lines("r2", "r2top", "0", devices["r2"]["l_um"], devices["r2"]["count"])
    return lines


def gate(name, a, b, on):
    n_gate, p_gate = ("vdd", "0") if on else ("0", "vdd")
    return [f"x{name}n {a} {n_gate} {b} 0 {NFET_LVT} w={W_GATE:g} l={L_GATE:g}",
            f"x{name}p {a} {p_gate} {b} vdd {PFET_LVT} w={W_GATE:g} l={L_GATE:g}"]


def transistor_lines():
    lines = ["* binary gate tree from the taps, code fixed", f"Vdd vdd 0 dc {VDD:g}"]
    inputs = [f"t{k:02d}" for k in range(TAPS)]
    level = 1
    while len(inputs) > 1:
        bit = (CODE >> (level - 1)) & 1
        outputs = []
        for j in range(len(inputs) // 2):
            out = "dacout" if len(inputs) == 2 else f"m{level}_{j}"
            lines += gate(f"g{level}_{j}a", inputs[2 * j], out, on=not bit)
            lines += gate(f"g{level}_{j}b", inputs[2 * j + 1], out, on=bool(bit))
            outputs.append(out)
        inputs = outputs
        level += 1
    lines += ["", "* inverter chain on the charge enable (IDEAL level shift from 0..1 V)",
              f"Eqd c0 0 q 0 {VDD:g}"]
    for k in range(1, INVERTERS + 1):
        a, y = f"c{k - 1}", f"c{k}"
        lines += [f"xi{k}n {y} {a} 0 0 {NFET} w={W_INV_N:g} l={L_INV:g}",
                  f"xi{k}p {y} {a} vdd vdd {PFET} w={W_INV_P:g} l={L_INV:g}"]
    return lines


def deck_text(case, partition, iw=I_DAC):
    _, window, mos = CASES[case]
    devices = check_partition(partition, f"partition of case {case}")
    rvi = devices["rvi"]
    body = [f"* wool resistor partition cost, case {case}: IDEAL loop and bias around kit devices (cross-check only)",
            f".lib {loop.LIB} tt",
            f".temp {loop.TEMP}",
            "",
            "* LOOP",
            loop_netlist(rvi["count"], rvi["l_um"])]
    if window:
        body += ["* WINDOW RESISTORS"] + window_lines(devices, iw) + [""]
    if mos:
        body += ["* TRANSISTORS"] + transistor_lines() + [""]
    body += [".control",
             f"tran {TMAX_NS:g}n {TSTOP_US:g}u 0 {TMAX_NS:g}n",
             "meas tran q_fall2 when v(q)=0.5 fall=2",
             "meas tran q_rise2 when v(q)=0.5 rise=2"]
    if mos:
        body.append(f"meas tran chain_rise2 when v(c{INVERTERS})={VDD / 2:g} rise=2")
    body += ["rusage trantime tranpoints traniter accept rejected",
             "quit",
             ".endc",
             ".end",
             ""]
    return "\n".join(body)


def count_devices(text):
    """Resistor and transistor instances by their lines; every subcircuit is placed once."""
    res = mos = 0
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        if len(words) >= 5 and words[4] == RES:
            res += 1
        elif len(words) >= 6 and words[5] in FETS:
            mos += 1
    return res, mos


def write_deck(case, partition, rundir, iw=I_DAC):
    text = deck_text(case, partition, iw)
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(loop.SPICEINIT)
    deck = rundir / DECK
    deck.write_text(text)
    log = deck.with_suffix(".log")
    if log.exists():
        log.unlink()
    return deck


# ---- THE OUTPUT ----------------------------------------------------------------

USAGE = {"trantime_s": "Transient analysis time",
         "timepoints": "Transient timepoints",
         "iterations": "Transient iterations",
         "accepted": "Accepted timepoints",
         "rejected": "Rejected timepoints"}
EDGES = ("q_fall2", "q_rise2")


def parse_usage(path, mos=False):
    """Figures of the ngspice log: the rusage lines and the edge times, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: the ngspice log is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise LoopError(f"{path}: cannot read: {e}")
    labels = dict(USAGE, **{e: e for e in EDGES + (("chain_rise2",) if mos else ())})
    values = {}
    for key, label in labels.items():
        found = list(re.finditer(rf"^\s*{re.escape(label)}\s*=(.*)$", text, re.M))
        lines = [text.count("\n", 0, m.start()) + 1 for m in found]
        if not found:
            raise LoopError(f"{path}: no '{label}' line (the run did not finish)")
        if len(found) > 1:
            raise LoopError(f"{path}:{lines[1]}: '{label}' appears {len(found)} times "
                            f"(first at line {lines[0]})")
        raw = found[0].group(1).strip()
        if not re.fullmatch(loop.NUMBER, raw):
            raise LoopError(f"{path}:{lines[0]}: '{label} = {raw}' is not a number")
        values[key] = float(raw)

    if not values["trantime_s"] > 0:
        raise LoopError(f"{path}: transient time {values['trantime_s']:g} s is not positive")
    for key in USAGE:
        if key != "trantime_s":
            if values[key] != int(values[key]) or values[key] < 0:
                raise LoopError(f"{path}: {USAGE[key]} = {values[key]:g} is not a count")
            values[key] = int(values[key])
    if values["accepted"] < 1:
        raise LoopError(f"{path}: no accepted timepoints")
    if not 0 < values["q_fall2"] < values["q_rise2"]:
        raise LoopError(f"{path}: the loop edges are out of order (q_fall2 {values['q_fall2']:g} s, "
                        f"q_rise2 {values['q_rise2']:g} s)")
    if mos and not values["q_rise2"] < values["chain_rise2"] < values["q_rise2"] + 1e-6:
        raise LoopError(f"{path}: chain_rise2 {values['chain_rise2']:g} s does not follow q_rise2")
    return values


# ---- RUNS ----------------------------------------------------------------------

def run_case(case, partition, iw, rundir, timeout):
    with_mos = CASES[case][2]
    deck = write_deck(case, partition, rundir, iw)
    res, mos = count_devices(deck.read_text())

    # ngspice's own figure is user CPU of the transient alone; the child's
    # rusage adds the library load, which is the same for every case
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    _, wall = loop.run_ngspice(deck, timeout)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    process_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    usage = parse_usage(deck.with_suffix(".log"), with_mos)
    return {"case": case, "partition": CASES[case][0], "deck": str(deck),
            "iw_a": iw if CASES[case][1] else None, "res_devices": res, "transistors": mos,
            "tran_cpu_s": usage["trantime_s"],
            "cpu_s_per_us": usage["trantime_s"] / TSTOP_US,
            "process_cpu_s": process_s, "wall_s": wall,
            "timepoints": usage["timepoints"], "accepted": usage["accepted"],
            "rejected": usage["rejected"], "iterations": usage["iterations"],
            "q_fall2_s": usage["q_fall2"], "q_rise2_s": usage["q_rise2"],
            "chain_delay_s": usage["chain_rise2"] - usage["q_rise2"] if with_mos else None}


def compare_dr11(rows):
    out = {}
    for case, ref in (("dr11", DR11_S), ("vi_only", DR11_VI_ONLY_S)):
        if case in rows:
            ratio = rows[case]["tran_cpu_s"] / ref
            out[case] = {"dr11_cpu_s": ref, "ratio": ratio, "within_factor_2": 0.5 <= ratio <= 2.0,
                          "ratio_process": rows[case]["process_cpu_s"] / ref}
    return out


def table(rows):
    lines = ["| case | R devices | transistors | tran CPU (s) | CPU s per us | process CPU (s) "
             "| accepted timepoints | rejected | iterations |",
             "|---|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for r in rows.values():
        lines.append(f"| {r['case']} | {r['res_devices']} | {r['transistors']} | {r['tran_cpu_s']:.2f} "
                     f"| {r['cpu_s_per_us']:.3f} | {r['process_cpu_s']:.2f} | {r['accepted']} "
                     f"| {r['rejected']} | {r['iterations']} |")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description="CPU cost of the resistor partitions in ngspice")
    ap.add_argument("--cases", default=",".join(CASES),
                    help=f"comma-separated, of {', '.join(CASES)} (default all)")
    ap.add_argument("--partition", default=PARTITION,
                    help=f"JSON file with the new partition under 'partition' (default {PARTITION})")
    ap.add_argument("--rundir", default=RUN_DIR, help=f"one folder per case under it (default {RUN_DIR})")
    ap.add_argument("--out", default=OUT, help=f"(default {OUT})")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each (default 2)")
    ap.add_argument("--timeout", type=float, default=1800, help="s per case (default 1800)")
    a = ap.parse_args(argv)

    cases = [c.strip() for c in a.cases.split(",") if c.strip()]
    try:
        unknown = [c for c in cases if c not in CASES]
        if unknown or not cases:
            raise LoopError(f"--cases: unknown or none: {', '.join(unknown) or a.cases!r}")
        if a.jobs < 1:
            raise LoopError(f"--jobs must be 1 or more, got {a.jobs}")
        parts = {"old": (old_partition(), I_DAC)}
        if any(CASES[c][0] == "new" for c in cases):
            parts["new"] = load_partition(ROOT / a.partition)
        rundir = ROOT / a.rundir
        start = datetime.datetime.now(datetime.timezone.utc)

        with ProcessPoolExecutor(max_workers=min(a.jobs, len(cases))) as pool:
            futures = {c: pool.submit(run_case, c, *parts[CASES[c][0]], rundir / c, a.timeout)
                       for c in cases}
            rows, errors = {}, []
            for c, f in futures.items():
                try:
                    rows[c] = f.result()
                except LoopError as e:
                    errors.append(f"case {c}: {e}")
        if errors:
            raise LoopError("\n".join(errors))
    except LoopError as e:
        print(f"sizing/cost.py: {e}", file=sys.stderr)
        return 2

    result = {"date_utc": start.strftime("%Y-%m-%d %H:%M"),
              "command": " ".join(["sizing/cost.py"] + (sys.argv[1:] if argv is None else list(argv))),
              "jobs": a.jobs, "threads_per_run": 1,
              "tstop_us": TSTOP_US, "tmax_ns": TMAX_NS,
              "cpu_measure": "ngspice 'Transient analysis time' (user CPU of the process during tran, "
                             "getrusage); process_cpu_s is the whole ngspice run, user + system",
              "partition_file": a.partition if "new" in parts else None,
              "cases": rows, "dr11": compare_dr11(rows)}
    out = ROOT / a.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")

    print(table(rows))
    for case, c in result["dr11"].items():
        print(f"\n{case}: {rows[case]['tran_cpu_s']:.2f} s against DR11's {c['dr11_cpu_s']:g} s, "
              f"ratio {c['ratio']:.2f}, {'within' if c['within_factor_2'] else 'NOT within'} a factor of two "
              f"(whole process {rows[case]['process_cpu_s']:.2f} s, ratio {c['ratio_process']:.2f})")
    print(f"\nwrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
