#!/usr/bin/env python3
import os
import sys
from pathlib import Path

HERE = str(Path(__file__).resolve().parent)
if HERE not in sys.path:
    sys.path.insert(0, HERE)
from spice import (SPICEINIT, BenchError, need as spice_need, run_ngspice, spice_number,  # noqa: E402
                   subckt_body)

CELL = "wool_v2i"
FREQ = 1e5               # the converter's rate; near 1 MHz the V-to-I loop lifts the reading
# Through an on switch these nets follow vc, so their coupling to vc is no load
FOLLOWERS = ("pc", "nc")

DECK = """wool_v2i capacitance at vc
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
vin vin 0 0.5
vcs vc 0 dc {vhold} ac 1
vs1 s1 0 0
vs2 s2 0 {vdd}
iib 0 ib {ib}
vbcn ibcn 0 0.6
vbcp ibcp 0 0.6
xdut vdd 0 vin vc s1 s2 ib ibcn ibcp vr {cell}
.control
ac lin 1 {freq} {freq}
let cvc_dis = abs(imag(i(vcs))) / (2 * pi * {freq})
print cvc_dis
alter vs1 dc = {vdd}
alter vs2 dc = 0
ac lin 1 {freq} {freq}
let cvc_ch = abs(imag(i(vcs))) / (2 * pi * {freq})
print cvc_ch
.endc
.end
"""


def wiring(path):
    """Sum of the capacitor lines on vc in the .subckt, those to the
    FOLLOWERS left out; (farads, count)."""
    _, ports, body = subckt_body(path, CELL, how="signoff extract")
    if "vc" not in ports:
        raise BenchError(f"{path}: .subckt {CELL} has no port vc")
    total, count = 0.0, 0
    for no, line, words in body:
        if words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise BenchError(f"{path}:{no}: a capacitor line without a value: '{line}'")
        try:
            value = spice_number(words[3])
        except ValueError:
            raise BenchError(f"{path}:{no}: a garbled capacitor value '{words[3]}'")
        a, b = words[1], words[2]
        if "vc" in (a, b) and a != b and not {a, b} & set(FOLLOWERS):
            total += value
            count += 1
    return total, count


def need(name):
    return spice_need(name, "v2i_cvc.py")


def main():
    header, netlist = Path(need("SIGNOFF_HEADER")), Path(need("SIGNOFF_NETLIST"))
    run = Path(need("SIGNOFF_DIR"))
    vdd = spice_number(need("SIGNOFF_VDD"))
    temp = spice_number(need("SIGNOFF_TEMP"))
    vhold = spice_number(need("SIGNOFF_VHOLD"))
    if not header.is_file():
        raise BenchError(f"{header}: the model header is missing")
    cwire, count = wiring(netlist)

    # ib PTAT as wool_ref's port: 160 nA at 27 C
    ib = 160e-9 * (temp + 273.15) / 300.15
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    deck = run / "v2i_cvc.sp"
    deck.write_text(DECK.format(header=header.resolve(), netlist=netlist.resolve(), vdd=vdd,
                                vhold=vhold, ib=ib, cell=CELL, freq=FREQ))
    values, _ = run_ngspice(deck, ("cvc_ch", "cvc_dis"))
    total = max(values["cvc_ch"], values["cvc_dis"])
    print(f"v2i_cvc_total = {total * 1e15:.4g}")
    print(f"v2i_cvc_wiring = {cwire * 1e15:.4g}")
    print(f"v2i_cvc_lines = {count}")
    print(f"v2i_cvc = {(total - cwire) * 1e15:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as e:
        print(e, file=sys.stderr)
        sys.exit(1)
