#!/usr/bin/env python3
"""Types out the wool_comp_n and wool_comp_p schematics and symbols from the
device table of cells/wool_comp.tcl; the layout's end dummies are left out."""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
TABLE = HERE.parent / "cells" / "wool_comp.tcl"
PORTS = ["vdd", "vss", "vc", "ref", "ib", "out"]
sys.path.insert(0, str(HERE))
from wool_ref import head, place_mos, place_res  # noqa: E402


class TableError(Exception):
    pass


def tcl_list(text, where):
    """Split a Tcl list into its words (braces group, no substitution)."""
    words, i, n = [], 0, len(text)
    while i < n:
        if text[i].isspace():
            i += 1
            continue
        if text[i] == "{":
            depth, j = 1, i + 1
            while j < n and depth:
                depth += {"{": 1, "}": -1}.get(text[j], 0)
                j += 1
            if depth:
                raise TableError(f"{where}: unbalanced brace in '{text[i:i + 40]}'")
            words.append(text[i + 1:j - 1])
            i = j
        else:
            j = i
            while j < n and not text[j].isspace():
                if text[j] in "{}":
                    raise TableError(f"{where}: brace inside a word near '{text[i:j + 10]}'")
                j += 1
            words.append(text[i:j])
            i = j
    return words


def tcl_dict(text, where):
    w = tcl_list(text, where)
    if len(w) % 2:
        raise TableError(f"{where}: odd number of words in a key-value list")
    return dict(zip(w[::2], w[1::2]))


def read_table(path=None):
    """The table of cells/wool_comp.tcl as {flavour: {key: text}}."""
    path = path or TABLE
    src = Path(path).read_text()
    key = "variable table {"
    k = src.find(key)
    if k < 0:
        raise TableError(f"{path}: no 'variable table' found")
    i = k + len(key)
    depth, j = 1, i
    while j < len(src) and depth:
        depth += {"{": 1, "}": -1}.get(src[j], 0)
        j += 1
    if depth:
        raise TableError(f"{path}: the table's braces do not close")
    line = src.count("\n", 0, k) + 1
    where = f"{path}:{line}"
    return {fl: tcl_dict(body, f"{where} ({fl})") for fl, body in tcl_dict(src[i:j - 1], where).items()}


def opts(text, where):
    w = tcl_list(text, where)
    if len(w) % 2 or not all(x.startswith("-") for x in w[::2]):
        raise TableError(f"{where}: not an -option value list: '{text}'")
    return {a[1:]: b for a, b in zip(w[::2], w[1::2])}


def devices(flavour, table=None):
    """(mos, res) of one flavour: mos (name, model, (w, l), d, g, s, b),
    res (name, w, l, p, m)."""
    t = (table or read_table())[flavour]
    where = f"{TABLE} ({flavour})"
    mos, res = [], []
    main = tcl_list(t["main"], where)
    if len(main) % 3:
        raise TableError(f"{where}: main is not name args map triples")
    for i in range(0, len(main), 3):
        name, a, m = main[i], opts(main[i + 1], where), tcl_dict(main[i + 2], where)
        model, w, l = a["flavour"], float(a["w"]), float(a["l"])
        ratio = [int(x) for x in tcl_list(a["ratio"], where)]
        body = a.get("b", "b")
        src, gate = m["s"], m["d_in"]
        branches = [m["d_in"]] + [m[f"d_out{k}"] for k in range(len(ratio) - 1)]
        k = 0
        for net, count in zip(branches, ratio):
            for _ in range(count):
                k += 1
                mos.append((f"M{name.upper()}{k}", model, (w, l), net, gate, src, body))
    for name in ("pair1", "pair2"):
        a_text, m_text = tcl_list(t[name], where)
        a, m = opts(a_text, where), tcl_dict(m_text, where)
        fl, vt = a.get("flavour", "n"), a.get("vt", "lvt")
        model = f"{fl}fet_01v8" + ("_lvt" if vt == "lvt" else "")
        w, l, units = float(a["w"]), float(a["l"]), int(a.get("units", 2))
        for side, d, g in (("A", m["da"], m["ga"]), ("B", m["db"], m["gb"])):
            for k in range(2 * units):
                mos.append((f"M{name.upper()}{side}{k + 1}", model, (w, l), d, g, m["s"], m["b"]))
    a_text, m_text = tcl_list(t["res"], where)
    a, m = opts(a_text, where), tcl_dict(m_text, where)
    w, l, units = float(a["w"]), float(a["l"]), int(a["units"])
    taps = [int(x) for x in tcl_list(a["taps"], where)]
    nodes = []
    for u in range(units + 1):
        nodes.append(m[f"t{taps.index(u)}"] if u in taps else f"rn{u}")
    for u in range(units):
        res.append((f"R{u + 1}", w, l, nodes[u], nodes[u + 1], m["sub"]))
    s = tcl_list(t["singles"], where)
    if len(s) % 7:
        raise TableError(f"{where}: singles are not name model w l d g s rows")
    for i in range(0, len(s), 7):
        name, model, w, l, d, g, src = s[i:i + 7]
        body = "vss" if model.startswith("nfet") else "vdd"
        mos.append((name, model, (float(w), float(l)), d, g, src, body))
    return mos, res


def schematic(cell, flavour, table=None):
    mos, res = devices(flavour, table)
    out = head(f"{cell}, typed out by xschem/wool_comp.py from cells/wool_comp.tcl (do not edit by hand)",
               PORTS)
    cols = 16
    n = place_mos(out, mos, cols)
    place_res(out, res, cols, 160 * (len(mos) // cols + 2), n)
    return "".join(out)


def symbol():
    out = ["v {xschem version=3.4.7 file_version=1.2}\n", "G {}\n",
           "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n",
           "V {}\n", "S {}\n", "E {}\n",
           "L 4 -80 -80 80 -80 {}\n", "L 4 -80 80 80 80 {}\n",
           "L 4 -80 -80 -80 80 {}\n", "L 4 80 -80 80 80 {}\n"]
    left = ["vdd", "vss", "vc", "ref", "ib"]
    for i, p in enumerate(left):
        y = -60 + 30 * i
        out.append(f"L 7 -100 {y} -80 {y} {{}}\n")
        out.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={p} dir=inout}}\n")
        out.append(f"T {{{p}}} -75 {y - 5} 0 0 0.2 0.2 {{}}\n")
    out.append("L 7 80 0 100 0 {}\n")
    out.append("B 5 97.5 -2.5 102.5 2.5 {name=out dir=inout}\n")
    out.append("T {out} 75 -5 0 1 0.2 0.2 {}\n")
    out.append("T {@symname} -75 -115 0 0 0.2 0.2 {}\n")
    out.append("T {@name} -75 -98 0 0 0.2 0.2 {}\n")
    return "".join(out)


def main(argv):
    outdir = Path(argv[1]) if len(argv) > 1 else HERE
    try:
        table = read_table()
        texts = {f"wool_comp_{fl}": schematic(f"wool_comp_{fl}", fl, table) for fl in ("n", "p")}
    except (TableError, KeyError, ValueError, OSError) as e:
        print(f"wool_comp.py: {e}", file=sys.stderr)
        return 1
    for cell, text in texts.items():
        (outdir / f"{cell}.sch").write_text(text)
        (outdir / f"{cell}.sym").write_text(symbol())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
