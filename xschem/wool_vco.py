#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
CELL = "wool_vco"
sys.path.insert(0, str(HERE))
from wool_ref import box_symbol, write_views, head, label, place_res  # noqa: E402
from wool_dac6 import BITS  # noqa: E402

TRIM = [f"trim{i}" for i in reversed(range(BITS))]
PORTS = ["vdd", "vss", "vin"] + TRIM + ["fout"]
CELL_SUPPLY = "VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__"

# INSTANCES: name, symbol, {pin: net}
BLOCKS = [
    ("xref", "wool_ref.sym", {"vdd": "vdd", "vss": "vss", "iw": "iw", "vref2": "vref2",
                              "ib_comp_p": "ibp", "ib_comp_n": "ibn", "ib_v2i": "ibv"}),
    ("xdac", "wool_dac6.sym", {"vdd": "vdd", "vss": "vss", "iw": "iw", "vref2": "vref2",
                               "vref1": "vref1",
                               **{f"b{i}": f"trim{i}" for i in range(BITS)},
                               **{f"bb{i}": f"trimb{i}" for i in range(BITS)}}),
    ("xcn", "wool_comp_n.sym", {"vdd": "vdd", "vss": "vss", "vc": "vc", "ref": "vref1",
                                "ib": "ibn", "out": "cn_out"}),
    ("xcp", "wool_comp_p.sym", {"vdd": "vdd", "vss": "vss", "vc": "vc", "ref": "vref2",
                                "ib": "ibp", "out": "cp_out"}),
    ("xvi", "wool_v2i.sym", {"vdd": "vdd", "vss": "vss", "vin": "vin", "vc": "vc", "s1": "qb",
                             "s2": "q", "ib": "ibv", "vr": "vr", "ib_comp_n": "ibn", "ib_comp_p": "ibp"}),
    ("xcap", "wool_mim_array.sym", {"top": "vcap", "bot": "vss"}),
]

# Rz between the comparators' node and the timing plate: vc runs I Rz ahead of
# the plate, so each comparator trips early by about Rz C.  Sized so that
# f(1.0 V) stays twice f(0.5 V), which the trim needs.  res_high_po, not
# res_xhigh_po: the latter's body resistance turns negative at large voltage
# across it, and the power-up transient at sf_cold fell onto that branch
# (vcap at -25 kV) even with the widest unit.
RZ_L = 8.3
RZ = [("RZ", 1.41, RZ_L, "vc", "vcap", "vss")]

# Set (Vc at Vref1) turns the discharge on, reset (Vc at Vref2) the charge
LOGIC = [
    ("xnq", "nor2_1", {"A": "cp_out", "B": "qb", "Y": "q"}),
    ("xnqb", "nor2_1", {"A": "cn_out", "B": "q", "Y": "qb"}),
    ("xbuf", "buf_2", {"A": "q", "X": "fout"}),
] + [(f"xinv{i}", "inv_1", {"A": f"trim{i}", "Y": f"trimb{i}"}) for i in range(BITS)]


class SymbolError(Exception):
    pass


def kit_symbols():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SymbolError("PDK_ROOT is not set")
    return Path(root) / "sky130A" / "libs.tech" / "xschem" / "sky130_stdcells"


def pins(path):
    """{pin: (x, y)} of the pin boxes of an xschem symbol."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise SymbolError(f"{path}: {e}")
    out = {}
    for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{[^}]*?name=([^\s}]+)", text, re.M):
        x1, y1, x2, y2 = (float(v) for v in m.group(1, 2, 3, 4))
        out[m.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if not out:
        raise SymbolError(f"{path}: no pins")
    return out


def place(out, symbol, path, x, y, attrs, nets, n):
    where = pins(path)
    if set(where) != set(nets):
        raise SymbolError(f"{path}: pins {sorted(where)} against {sorted(nets)}")
    out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attrs}}}\n")
    for pin, net in nets.items():
        px, py = where[pin]
        n += 1
        out.append(label(x + px, y + py, net, 0 if px < 0 else 1, n))
    return n


def schematic():
    out = head(f"{CELL}, typed out by xschem/wool_vco.py (do not edit by hand)", PORTS)
    n = 0
    for i, (name, symbol, nets) in enumerate(BLOCKS):
        n = place(out, symbol, HERE / symbol, 400 * i, 0, f"name={name}", nets, n)
    stdcells = kit_symbols()
    for i, (name, cell, nets) in enumerate(LOGIC):
        n = place(out, f"sky130_stdcells/{cell}.sym", stdcells / f"{cell}.sym", 200 * i, 600,
                  f"name={name} {CELL_SUPPLY}", nets, n)
    place_res(out, RZ, 1, 1000, n, kind="high_po")
    return "".join(out)


def symbol():
    return box_symbol([p for p in PORTS if p != "fout"], ["fout"])


def main(argv):
    return write_views(argv, CELL, lambda: (schematic(), symbol()), SymbolError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
