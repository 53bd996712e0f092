#!/usr/bin/env python3
import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
DESIGN = HERE.parent / "sizing" / "design.json"
CELL = "wool_dac6"
sys.path.insert(0, str(HERE))
from wool_ref import box_symbol, write_views, head, place_mos, place_res  # noqa: E402

BITS = 6
GATE = (1.0, 0.5)              # lvt transmission gate, 33 kOhm at ss, -40 C, 1.62 V
PORTS = (["vdd", "vss", "iw", "vref2", "vref1"] + [f"b{i}" for i in reversed(range(BITS))]
         + [f"bb{i}" for i in reversed(range(BITS))])


class DesignError(Exception):
    pass


def read_partition(path=DESIGN):
    """(width, [(name, count, length)]) of the string from sizing/design.json."""
    try:
        design = json.loads(Path(path).read_text())
        part = design["partition"]
        width = float(part["w_um"])
        devices = {d["name"]: (int(d["count"]), float(d["l_um"])) for d in part["devices"]}
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise DesignError(f"{path}: no string partition ({e})")
    need = ["rc0"] + [f"seg{k:02d}" for k in range(1, 2 ** BITS)]
    missing = [n for n in need if n not in devices]
    if missing:
        raise DesignError(f"{path}: the partition lacks {', '.join(missing[:4])}")
    for name in need[1:]:
        if devices[name][0] != 1:
            raise DesignError(f"{path}: {name} must be one device, not {devices[name][0]}")
    return width, [(n, *devices[n]) for n in need]


def devices(partition):
    width, string = partition
    res = []

    # STRING from vref2 up to iw; tap k sits above segment k
    node = "vref2"
    count, length = string[0][1], string[0][2]
    for i in range(count):
        top = "t0" if i == count - 1 else f"r0n{i + 1}"
        res.append((f"RC0_{i + 1}", width, length, top, node, "vss"))
        node = top
    for name, _, length in string[1:]:
        k = int(name[3:])
        top = "iw" if k == 2 ** BITS - 1 else f"t{k}"
        res.append((f"RS{k}", width, length, top, node, "vss"))
        node = top

    # TREE: level j picks between pairs of the level below with bit j
    mos = []
    below = [("iw" if k == 2 ** BITS - 1 else f"t{k}") for k in range(2 ** BITS)]
    for bit in range(BITS):
        above = []
        for j in range(len(below) // 2):
            out = "vref1" if bit == BITS - 1 else f"n{bit + 1}_{j}"
            for src, on, off, side in ((below[2 * j], f"bb{bit}", f"b{bit}", "l"),
                                       (below[2 * j + 1], f"b{bit}", f"bb{bit}", "h")):
                tag = f"{bit}_{j}{side}"
                mos.append((f"MN{tag}", "nfet_01v8_lvt", GATE, out, on, src, "vss"))
                mos.append((f"MP{tag}", "pfet_01v8_lvt", GATE, out, off, src, "vdd"))
            above.append(out)
        below = above
    return mos, res


def schematic(partition=None):
    partition = partition or read_partition()
    mos, res = devices(partition)
    out = head(f"{CELL}, typed out by xschem/wool_dac6.py from sizing/design.json (do not edit by hand)",
               PORTS)
    cols = 16
    n = place_mos(out, mos, cols)
    place_res(out, res, cols, 160 * (len(mos) // cols + 2), n)
    return "".join(out)


def symbol():
    return box_symbol(["vdd", "vss", "iw", "vref2"] + [p for p in PORTS if p.startswith("b")], ["vref1"])


def main(argv):
    return write_views(argv, CELL, lambda: (schematic(), symbol()), DesignError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
