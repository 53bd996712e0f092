#!/usr/bin/env python3
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
TABLE = HERE.parent / "cells" / "wool_v2i.tcl"
CELL = "wool_v2i"
sys.path.insert(0, str(HERE))
from wool_comp import TableError, opts, tcl_dict, tcl_list  # noqa: E402
from wool_ref import box_symbol, write_views, head, label, place_mos, place_res  # noqa: E402

MIRROR_FLAVOURS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")
SINGLE_FIELDS = 7              # name model w l drain gate source


# TABLE READING

def variable(src, name, path):
    """The body of 'variable NAME {...}' and the line its body starts on."""
    key = f"variable {name} {{"
    k = src.find(key)
    if k < 0:
        raise TableError(f"{path}: no 'variable {name}' found")
    i = k + len(key)
    line = src.count("\n", 0, k) + 1
    depth, j = 1, i
    while j < len(src) and depth:
        depth += {"{": 1, "}": -1}.get(src[j], 0)
        j += 1
    if depth:
        raise TableError(f"{path}:{line}: the braces of 'variable {name}' do not close")
    return src[i:j - 1], line


def located(text, line, path):
    """The words of a Tcl list, each with the file line it starts on."""
    out, pos = [], 0
    for word in tcl_list(text, f"{path}:{line}"):
        while text[pos].isspace():
            pos += 1
        out.append((word, line + text.count("\n", 0, pos)))
        pos += len(word) + (2 if text[pos] == "{" else 0)
    return out


def read_table(path=None):
    """Entries, singles and ports of cells/wool_v2i.tcl, each word with its line."""
    path = path or TABLE
    src = Path(path).read_text()
    table = located(*variable(src, "table", path), path)
    if len(table) % 4:
        raise TableError(f"{path}:{table[-1][1]}: the table is not kind name args map entries")
    entries = [tuple(table[i:i + 4]) for i in range(0, len(table), 4)]
    singles = located(*variable(src, "singles", path), path)
    ports_text, line = variable(src, "ports", path)
    ports = tcl_list(ports_text, f"{path}:{line}")
    if not ports or len(set(ports)) != len(ports):
        raise TableError(f"{path}:{line}: the ports are empty or repeat a name")
    return {"path": path, "entries": entries, "singles": singles, "ports": ports}


def number(text, where, what, kind=float):
    try:
        return kind(text)
    except ValueError:
        raise TableError(f"{where}: {what} is not a number: '{text}'") from None


def net(m, port, where):
    if port not in m:
        raise TableError(f"{where}: the map has no port {port}")
    return m[port]


# DEVICE EXPANSION

def mirror(name, a, m, where):
    if a.get("cascode", "0") != "0":
        raise TableError(f"{where}: mirror {name} has -cascode {a['cascode']}, whose inner nodes "
                         "the layout does not name")
    model = a.get("flavour", "pfet_01v8_lvt")
    if model not in MIRROR_FLAVOURS:
        raise TableError(f"{where}: mirror {name} has an unknown -flavour '{model}'")
    w, length = number(a.get("w", "2"), where, "-w"), number(a.get("l", "4"), where, "-l")
    ratio = [number(x, where, "-ratio", int) for x in tcl_list(a.get("ratio", "1 1 2"), where)]
    if not ratio or min(ratio) < 1:
        raise TableError(f"{where}: mirror {name} has a -ratio without units: '{a.get('ratio')}'")
    diode = a.get("diode", "1")
    if diode not in ("0", "1"):
        raise TableError(f"{where}: mirror {name} has -diode '{diode}', not 0 or 1")

    ports = ["d_in"] + [f"d_out{k}" for k in range(len(ratio) - 1)]
    branches = [net(m, p, where) for p in ports]
    source = net(m, "s", where)
    gate = net(m, "g", where) if diode == "0" else branches[0]

    # wool_block::mirror ties the ring to the source track, so a body net
    # other than the source's would short the two in the layout
    ring = a.get("b", "b")
    body = m.get(ring, ring)
    if body != source:
        raise TableError(f"{where}: mirror {name} has its body on {body} but its sources on "
                         f"{source}, and the layout ties the two")
    known = set(ports) | {"s", ring} | ({"g"} if diode == "0" else set())
    extra = sorted(set(m) - known)
    if extra:
        raise TableError(f"{where}: mirror {name} has no port {', '.join(extra)}")

    mos, k = [], 0
    for drain, count in zip(branches, ratio):
        for _ in range(count):
            k += 1
            mos.append((f"M{name.upper()}{k}", model, (w, length), drain, gate, source, body))
    return mos


def pair(name, a, m, where):
    flavour, vt = a.get("flavour", "n"), a.get("vt", "lvt")
    if flavour not in ("n", "p") or vt not in ("lvt", "std"):
        raise TableError(f"{where}: pair {name} has -flavour '{flavour}' -vt '{vt}', "
                         "not n or p and lvt or std")
    model = f"{flavour}fet_01v8" + ("_lvt" if vt == "lvt" else "")
    w, length = number(a.get("w", "4"), where, "-w"), number(a.get("l", "1"), where, "-l")
    units = number(a.get("units", "2"), where, "-units", int)
    source, body = net(m, "s", where), net(m, "b", where)
    mos = []
    for side, port_d, port_g in (("A", "da", "ga"), ("B", "db", "gb")):
        drain, gate = net(m, port_d, where), net(m, port_g, where)
        for k in range(2 * units):
            mos.append((f"M{name.upper()}{side}{k + 1}", model, (w, length), drain, gate, source, body))
    return mos


def resistor(name, a, m, where):
    w, length = number(a.get("w", "1.41"), where, "-w"), number(a.get("l", "21"), where, "-l")
    units = number(a.get("units", "32"), where, "-units", int)
    taps = [number(x, where, "-taps", int) for x in tcl_list(a.get("taps", ""), where)]
    if not taps or len(set(taps)) != len(taps) or not all(0 <= t <= units for t in taps):
        raise TableError(f"{where}: res {name} needs -taps of distinct boundaries from 0 to {units}")
    nodes = [net(m, f"t{taps.index(u)}", where) if u in taps else f"{name}n{u}"
             for u in range(units + 1)]
    sub = net(m, "sub", where)
    return [(f"R{name.upper()}{u + 1}", w, length, nodes[u], nodes[u + 1], sub) for u in range(units)]


def mim(name, a, m, where):
    dummy = a.get("dummy", "1")
    if dummy not in ("0", "1"):
        raise TableError(f"{where}: mim {name}: -dummy must be 0 or 1, got '{dummy}'")
    w, length = number(a.get("w", "10"), where, "-w"), number(a.get("l", "10"), where, "-l")
    rows = number(a.get("rows", "4"), where, "-rows", int)
    cols = number(a.get("cols", "6"), where, "-cols", int)
    top, bot = net(m, "top", where), net(m, "bot", where)
    caps = [(f"C{name.upper()}{k + 1}", w, length, top, bot) for k in range(rows * cols)]
    # the dummy ring: both plates on bot
    if dummy == "1":
        ring = (rows + 2) * (cols + 2) - rows * cols
        caps += [(f"C{name.upper()}D{k + 1}", w, length, bot, bot) for k in range(ring)]
    return caps


def single_rows(words, path):
    mos = []
    for i in range(0, len(words), SINGLE_FIELDS):
        row = words[i:i + SINGLE_FIELDS]
        where = f"{path}:{row[0][1]}"
        if len(row) < SINGLE_FIELDS or row[-1][1] != row[0][1]:
            raise TableError(f"{where}: singles row '{' '.join(w for w, _ in row)}' is not "
                             "name model w l drain gate source on one line")
        name, model, w, length, drain, gate, source = (w for w, _ in row)
        if not model.startswith(("nfet", "pfet")):
            raise TableError(f"{where}: single {name} has model '{model}', not an nfet or pfet")
        body = "vss" if model.startswith("nfet") else "vdd"
        size = (number(w, where, "w"), number(length, where, "l"))
        mos.append((name, model, size, drain, gate, source, body))
    return mos


def devices(table=None):
    """(mos, res, cap): mos (name, model, (w, l), d, g, s, b), res (name, w,
    l, p, m, sub), cap (name, w, l, top, bot)."""
    table = table or read_table()
    path = table["path"]
    mos, res, cap = [], [], []
    for (kind, line), (name, _), (args, _), (mapping, _) in table["entries"]:
        where = f"{path}:{line}"
        a, m = opts(args, where), tcl_dict(mapping, where)
        if kind == "mirror":
            mos += mirror(name, a, m, where)
        elif kind == "pair":
            mos += pair(name, a, m, where)
        elif kind == "res":
            res += resistor(name, a, m, where)
        elif kind == "mim":
            cap += mim(name, a, m, where)
        else:
            raise TableError(f"{where}: entry {name} is of unknown kind '{kind}'")
    mos += single_rows(table["singles"], path)

    names = [d[0] for group in (mos, res, cap) for d in group]
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise TableError(f"{path}: device names used twice: {', '.join(twice)}")
    return mos, res, cap


# VIEWS

def schematic(table=None):
    table = table or read_table()
    mos, res, cap = devices(table)
    out = head(f"{CELL}, typed out by xschem/wool_v2i.py from cells/wool_v2i.tcl (do not edit by hand)",
               table["ports"])
    cols = 16
    n = place_mos(out, mos, cols)

    y0 = 160 * (len(mos) // cols + 2)
    n = place_res(out, res, cols, y0, n)

    y0 += 160 * (len(res) // cols + 2)
    for i, (name, w, length, top, bot) in enumerate(cap):
        x, y = 200 * (i % cols), y0 + 160 * (i // cols)
        out.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name}\n"
                   f"model=cap_mim_m3_1\nW={w:g}\nL={length:g}\nMF=1\nspiceprefix=X}}\n")
        for px, py, node in ((0, -30, top), (0, 30, bot)):
            n += 1
            out.append(label(x + px, y + py, node, 0, n))
    return "".join(out)


def symbol(ports):
    return box_symbol([p for p in ports if p != "vr"], [p for p in ports if p == "vr"])


def main(argv):
    def views():
        table = read_table()
        return schematic(table), symbol(table["ports"])
    return write_views(argv, CELL, views, (TableError, ValueError, OSError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
