#!/usr/bin/env python3
"""wool_dac6's command bench dac: Vref1 at the 64 codes, each step against
the designed tap table of sizing/design.json, both over their whole range."""
import json
import os
import sys
from pathlib import Path

HERE = str(Path(__file__).resolve().parent)
if HERE not in sys.path:
    sys.path.insert(0, HERE)
from spice import BenchError, need as spice_need, spice_number  # noqa: E402
from vco import run  # noqa: E402

CELL = "wool_dac6"
CODES = 64
DESIGN = Path(__file__).resolve().parents[1] / "sizing" / "design.json"


def design_table(path=DESIGN):
    """(Iw, Vref2, [Ohm to the tap of each code]) from sizing/design.json."""
    try:
        d = json.loads(Path(path).read_text())
        iw, vref2 = float(d["window"]["Iw_a"]), float(d["window"]["vref2_v"])
        taps = sorted(d["partition"]["taps"], key=lambda t: int(t["code"]))
        ohm = [float(t["ohm"]) for t in taps]
        codes = [int(t["code"]) for t in taps]
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise BenchError(f"{path}: no tap table ({e})")
    if codes != list(range(CODES)):
        raise BenchError(f"{path}: the tap table holds codes {codes[:3]}... not 0 to {CODES - 1}")
    return iw, vref2, ohm


def steps_lsb(volts, ohm):
    """Each code's step against the designed one, both over their whole range."""
    if len(volts) != CODES or len(ohm) != CODES:
        raise BenchError(f"steps of {len(volts)} voltages and {len(ohm)} taps, not {CODES}")
    span_v, span_r = volts[-1] - volts[0], ohm[-1] - ohm[0]
    if not (span_v > 0 and span_r > 0):
        raise BenchError(f"the string spans {span_v:g} V and {span_r:g} Ohm: no range to step through")
    out = []
    for k in range(1, CODES):
        dr = (ohm[k] - ohm[k - 1]) / span_r
        if not dr > 0:
            raise BenchError(f"the designed table does not rise at code {k}")
        out.append((volts[k] - volts[k - 1]) / span_v / dr)
    return out


def figures(volts, ohm):
    """(smallest step, largest |step - 1|) in designed LSB over the 64 codes."""
    steps = steps_lsb(volts, ohm)
    return min(steps), max(abs(x - 1) for x in steps)


def nodesets(iw, vref2, ohm):
    """The string's taps at their designed voltages, wrapped as .nodeset lines."""
    words = [f"v(xdut.t{k})={vref2 + iw * r:.4f}" for k, r in enumerate(ohm)]
    lines = [".nodeset"]
    for w in words:
        if len(lines[-1]) + len(w) > 88:
            lines.append("+")
        lines[-1] += " " + w
    return "\n".join(lines)


def deck(header, netlist, vdd, temp, iw, vref2, ohm):
    blocks = []
    for code in range(CODES):
        alters = [f"alter vb{b} dc={vdd if (code >> b) & 1 else 0}" for b in range(6)]
        alters += [f"alter vbb{b} dc={0 if (code >> b) & 1 else vdd}" for b in range(6)]
        blocks.append("\n".join(alters + ["op", f"let v{code} = v(vref1)", f"print v{code}"]))
    bits = "\n".join(f"vb{b} b{b} 0 0\nvbb{b} bb{b} 0 {vdd}" for b in range(6))
    return f"""wool_dac6 at 64 codes
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
iiw 0 iw {iw}
vr2 vref2 0 {vref2}
{bits}
xdut vdd 0 iw vref2 b5 b4 b3 b2 b1 b0 bb5 bb4 bb3 bb2 bb1 bb0 vref1 {CELL}
* The taps' nodesets and rshunt (1e13 Ohm on every node) keep each code's lone
* operating point off false roots of the resistor model (vref1 at -0.74 V or
* -0.21 V at one code at ff_hot and at ss_cold without them)
.option rshunt=1e13
{nodesets(iw, vref2, ohm)}
.control
option temp={temp}
{chr(10).join(blocks)}
.endc
.end
"""


def need(name):
    return spice_need(name, "dac.py")


def main():
    header, netlist = Path(need("SIGNOFF_HEADER")), Path(need("SIGNOFF_NETLIST"))
    d = Path(need("SIGNOFF_DIR"))
    try:
        vdd, temp = spice_number(need("SIGNOFF_VDD")), spice_number(need("SIGNOFF_TEMP"))
    except ValueError as e:
        raise BenchError(f"dac.py: SIGNOFF_VDD or SIGNOFF_TEMP: {e}")
    for p in (header, netlist):
        if not p.is_file():
            raise BenchError(f"{p}: missing")
    iw, vref2, ohm = design_table()
    d.mkdir(parents=True, exist_ok=True)
    v = run(d / "dac.sp", deck(header.resolve(), netlist.resolve(), vdd, temp, iw, vref2, ohm),
            [f"v{k}" for k in range(CODES)])
    volts = [v[f"v{k}"] for k in range(CODES)]
    min_step, dnl = figures(volts, ohm)
    print(f"window_0 = {volts[0] - vref2:.6f}")
    print(f"window_32 = {volts[32] - vref2:.6f}")
    print(f"window_63 = {volts[63] - vref2:.6f}")
    print(f"min_step_lsb = {min_step:.6f}")
    print(f"dnl_lsb = {dnl:.6f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as e:
        print(e, file=sys.stderr)
        sys.exit(1)
