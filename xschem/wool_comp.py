#!/usr/bin/env python3
"""Types out the wool_comp_n and wool_comp_p schematics and symbols from the
device table of cells/wool_comp.tcl; the layout's end dummies are left out."""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
TABLE = HERE.parent / "cells" / "wool_comp.tcl"
PORTS = ["vdd", "vss", "vc", "ref", "ib", "out"]
sys.path.insert(0, str(HERE))
from wool_ref import head, place_mos  # noqa: E402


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


def group_devices(group, where):
    """The devices of one {model w l {name drain gate source ...}} group."""
    words = tcl_list(group, where)
    if len(words) != 4:
        raise TableError(f"{where}: a row is not 'model w l devices': '{group}'")
    model, w, l, body = words
    if not model.startswith(("nfet_01v8", "pfet_01v8")):
        raise TableError(f"{where}: unknown model '{model}'")
    items = tcl_list(body, where)
    if not items or len(items) % 4:
        raise TableError(f"{where}: devices are not name drain gate source groups: '{body}'")
    bulk = "vss" if model.startswith("nfet") else "vdd"
    return [(items[k], model, (float(w), float(l)), items[k + 1], items[k + 2], items[k + 3], bulk)
            for k in range(0, len(items), 4)]


def devices(flavour, table=None):
    """(mos, res) of one flavour: mos (name, model, (w, l), d, g, s, b),
    res (name, w, l, p, m), empty since the loads are MOS."""
    t = (table or read_table())[flavour]
    where = f"{TABLE} ({flavour})"
    mos = []
    for row in tcl_list(t["rows"], where):
        if row == "pair":
            a_text, m_text = tcl_list(t["pair"], where)
            a, m = opts(a_text, where), tcl_dict(m_text, where)
            fl, vt = a.get("flavour", "n"), a.get("vt", "lvt")
            model = f"{fl}fet_01v8" + ("_lvt" if vt == "lvt" else "")
            w, l, units = float(a["w"]), float(a["l"]), int(a.get("units", 2))
            for side, d, g in (("A", m["da"], m["ga"]), ("B", m["db"], m["gb"])):
                for k in range(2 * units):
                    mos.append((f"MPAIR{side}{k + 1}", model, (w, l), d, g, m["s"], m["b"]))
            continue
        words = tcl_list(row, where)
        if words and words[0] == "cmos":
            if len(words) != 3:
                raise TableError(f"{where}: a cmos row is not 'cmos lower upper': '{row}'")
            for side in words[1:]:
                for group in tcl_list(side, where):
                    mos.extend(group_devices(group, where))
            continue
        if len(words) != 4:
            raise TableError(f"{where}: a row is not 'model w l devices': '{row}'")
        mos.extend(group_devices(row, where))
    names = [x[0] for x in mos]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise TableError(f"{where}: device names used twice: {', '.join(dup)}")
    return mos, []


def schematic(cell, flavour, table=None):
    mos, res = devices(flavour, table)
    out = head(f"{cell}, typed out by xschem/wool_comp.py from cells/wool_comp.tcl (do not edit by hand)",
               PORTS)
    cols = 16
    place_mos(out, mos, cols)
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
