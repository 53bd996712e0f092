#!/usr/bin/env python3
"""Types out xschem/wool_ref.sch and wool_ref.sym from the device table below."""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

# UNIT SIZES (um)
PTAT_UNIT = (4.0, 8.0)         # pfet_01v8_lvt, 40 nA a unit at tt, 27 C
CTAT_UNIT = (1.0, 8.0)         # pfet_01v8_lvt, about 21 nA a unit
NBIAS_UNIT = (1.0, 8.0)        # nfet_01v8_lvt, 40 nA a unit
PAIR_UNIT = (8.0, 8.0)         # nfet_01v8_lvt, 4 units a side
LOAD_UNIT = (20.0, 8.0)        # pfet_01v8_lvt
CASC_UNIT = (4.0, 4.0)         # nfet_01v8_lvt
DIODE_UNIT = (0.42, 20.0)      # nfet_01v8_lvt
R1_L, R2_L, RV_L = 83.705, 146.165, 128.895   # res_xhigh_po_1p41 lengths; R2 3.3 % over sizing/design.json

# BRANCHES (units)
PTAT_BRANCHES = [("eb", 11), ("ea", 11), ("iw", 6), ("ib_comp_p", 1), ("ib_comp_n", 1),
                 ("ib_v2i", 4)]
CTAT_BRANCHES = [("pc", 20), ("iw", 5), ("vref2", 8)]
PTAT_PLAIN = [("nb", 4), ("h", 2), ("vn1", 1), ("vn2", 1)]
NBIAS_BRANCHES = [("nb", 4), ("t1", 10), ("t2", 10), ("vcp", 2), ("h", 1)]
R1_UNITS, R2_UNITS, RV_UNITS = 1, 7, 4
LEAK_UNITS = 20
COMP_CAP_UNITS = 10            # MiM 10 x 10 um each, on f2

PORTS = ["vdd", "vss", "iw", "vref2", "ib_comp_p", "ib_comp_n", "ib_v2i"]


def devices():
    mos, res, cap, pnp = [], [], [], []

    def fet(name, model, size, d, g, s, b):
        mos.append((name, model, size, d, g, s, b))

    # cascoded PTAT and CTAT mirrors, one inner node a unit
    for tag, unit, gate, cascode, branches in (("P", PTAT_UNIT, "pg", "vcp", PTAT_BRANCHES),
                                               ("C", CTAT_UNIT, "pc", "vcp", CTAT_BRANCHES)):
        k = 0
        for net, count in branches:
            for i in range(count):
                k += 1
                mid = f"{tag.lower()}m{k}"
                fet(f"M{tag}{k}", "pfet_01v8_lvt", unit, mid, gate, "vdd", "vdd")
                fet(f"M{tag}C{k}", "pfet_01v8_lvt", unit, net, cascode, mid, "vdd")

    k = 0
    for net, count in PTAT_PLAIN:
        for i in range(count):
            k += 1
            fet(f"MQ{k}", "pfet_01v8_lvt", PTAT_UNIT, net, "pg", "vdd", "vdd")

    k = 0
    for net, count in NBIAS_BRANCHES:
        for i in range(count):
            k += 1
            fet(f"MN{k}", "nfet_01v8_lvt", NBIAS_UNIT, net, "nb", "vss", "vss")

    # floor of the op-amp tails, so that they slew from a low-current state
    leak = ["vdd"] + [f"lk{i}" for i in range(1, LEAK_UNITS)] + ["nb"]
    for i in range(LEAK_UNITS):
        fet(f"MLK{i + 1}", "pfet_01v8", (0.42, 20.0), leak[i + 1], "vss", leak[i], "vdd")

    # cascode gate
    fet("MCP1", "pfet_01v8_lvt", (0.42, 6.0), "vcp", "vcp", "vdd", "vdd")

    # PTAT op-amp drives the mirror gate; CTAT op-amp drives a follower
    for n, ina, inb, out in ((1, "eb", "ea", "pg"), (2, "ea", "ec", "f2")):
        for i in range(1, 5):
            fet(f"MA{n}{i}", "nfet_01v8_lvt", PAIR_UNIT, f"a{n}", ina, f"t{n}", "vss")
            fet(f"MB{n}{i}", "nfet_01v8_lvt", PAIR_UNIT, f"b{n}", inb, f"t{n}", "vss")
        # pair cascodes, gate one diode above the tail so they follow the input
        fet(f"MK{n}A", "nfet_01v8_lvt", CASC_UNIT, f"x{n}", f"vn{n}", f"a{n}", "vss")
        fet(f"MK{n}B", "nfet_01v8_lvt", CASC_UNIT, out, f"vn{n}", f"b{n}", "vss")
        fet(f"MD{n}", "nfet_01v8_lvt", DIODE_UNIT, f"vn{n}", f"vn{n}", f"t{n}", "vss")
        fet(f"ML{n}A", "pfet_01v8_lvt", LOAD_UNIT, f"x{n}", f"x{n}", "vdd", "vdd")
        fet(f"ML{n}B", "pfet_01v8_lvt", LOAD_UNIT, out, f"x{n}", "vdd", "vdd")
    for i in range(COMP_CAP_UNITS):
        cap.append((f"CF{i}", 10.0, 10.0, "f2", "vss"))
    fet("MF2", "nfet_01v8_lvt", (10.0, 0.5), "pc", "f2", "ec", "vss")

    # start-up
    fet("MST", "nfet_01v8_lvt", (0.42, 20.0), "pg", "g", "vss", "vss")
    fet("MS2", "nfet_01v8_lvt", (0.42, 4.0), "vcp", "g", "vss", "vss")
    fet("MS1", "nfet_01v8_lvt", (0.42, 4.0), "h", "g", "ea", "vss")
    fet("MIP", "pfet_01v8_lvt", (0.42, 20.0), "g", "h", "vdd", "vdd")
    fet("MIN", "nfet_01v8_lvt", (4.0, 0.5), "g", "h", "vss", "vss")
    cap.append(("CH", 10.0, 10.0, "h", "vss"))

    # resistors, PNP pair
    def chain(prefix, count, length, top, bottom):
        nodes = [top] + [f"{prefix.lower()}n{i}" for i in range(1, count)] + [bottom]
        for i in range(count):
            res.append((f"{prefix}{i + 1}", length, nodes[i], nodes[i + 1]))

    chain("R1_", R1_UNITS, R1_L, "eb", "e8")
    chain("R2_", R2_UNITS, R2_L, "ec", "vss")
    chain("RV_", RV_UNITS, RV_L, "vref2", "vss")
    pnp.append(("Q1", 1, "ea"))
    pnp.append(("Q8", 8, "e8"))
    return mos, res, cap, pnp


def mos_text(name, model, size, x, y):
    w, l = size
    return (f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\n"
            f"L={l:g}\nW={w:g}\nnf=1\nmult=1\n"
            "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
            "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
            "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
            "sa=0 sb=0 sd=0\n"
            f"model={model}\nspiceprefix=X\n}}\n")


def label(x, y, net, flip, n):
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{n} sig_type=std_logic lab={net}}}\n"


def head(title, ports):
    """The schematic's header lines, its title and one iopin a port."""
    out = ["v {xschem version=3.4.7 file_version=1.2}\n", "G {}\n", "K {}\n", "V {}\n", "S {}\n",
           "E {}\n", f"T {{{title}}} 0 -200 0 0 0.4 0.4 {{}}\n"]
    for i, port in enumerate(ports):
        out.append(f"C {{devices/iopin.sym}} -200 {i * 30} 0 1 {{name=p{i + 1} lab={port}}}\n")
    return out


def place_mos(out, mos, cols):
    """Append the MOS devices in rows of COLS with a label on each terminal;
    returns the number of labels."""
    n = 0
    for i, (name, model, size, d, g, s, b) in enumerate(mos):
        x, y = 200 * (i % cols), 160 * (i // cols)
        out.append(mos_text(name, model, size, x, y))
        dy = 30 if model.startswith("pfet") else -30
        for px, py, net, flip in ((20, dy, d, 1), (-20, 0, g, 0), (20, -dy, s, 1), (20, 0, b, 1)):
            n += 1
            out.append(label(x + px, y + py, net, flip, n))
    return n


def place_res(out, res, cols, y0, n, kind="xhigh_po"):
    """Append res_KIND units (name, w, l, p, m, sub) in rows of COLS from
    y0, a label on each terminal numbered on from N; returns the count."""
    for i, (name, w, length, p, m, sub) in enumerate(res):
        sym = f"res_{kind}_" + f"{w:.2f}".replace(".", "p")
        x, y = 200 * (i % cols), y0 + 160 * (i // cols)
        out.append(f"C {{sky130_fd_pr/{sym}.sym}} {x} {y} 0 0 {{name={name}\n"
                   f"L={length:g}\nmodel={sym}\nspiceprefix=X\nmult=1}}\n")
        for px, py, net in ((0, -30, p), (0, 30, m), (-20, 0, sub)):
            n += 1
            out.append(label(x + px, y + py, net, 0, n))
    return n


def write_views(argv, cell, views, errors=()):
    """Write CELL's .sch and .sym, the texts of VIEWS(), into the folder
    argv[1] (this folder without it); 1 with the message of ERRORS."""
    outdir = Path(argv[1]) if len(argv) > 1 else HERE
    try:
        sch, sym = views()
    except errors as e:
        print(f"{cell}.py: {e}", file=sys.stderr)
        return 1
    (outdir / f"{cell}.sch").write_text(sch)
    (outdir / f"{cell}.sym").write_text(sym)
    return 0


def box_symbol(left, right):
    """An xschem symbol: a box with the LEFT pins down its left side and the
    RIGHT pins down its right side, 30 apart."""
    half = 15 * (max(len(left), len(right)) - 1) + 30
    out = ["v {xschem version=3.4.7 file_version=1.2}\n", "G {}\n",
           "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n",
           "V {}\n", "S {}\n", "E {}\n",
           f"L 4 -80 -{half} 80 -{half} {{}}\n", f"L 4 -80 {half} 80 {half} {{}}\n",
           f"L 4 -80 -{half} -80 {half} {{}}\n", f"L 4 80 -{half} 80 {half} {{}}\n"]
    for i, p in enumerate(left):
        y = 30 * i - 15 * (len(left) - 1)
        out.append(f"L 7 -100 {y} -80 {y} {{}}\n")
        out.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={p} dir=inout}}\n")
        out.append(f"T {{{p}}} -75 {y - 5} 0 0 0.2 0.2 {{}}\n")
    for i, p in enumerate(right):
        y = 30 * i - 15 * (len(right) - 1)
        out.append(f"L 7 80 {y} 100 {y} {{}}\n")
        out.append(f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={p} dir=inout}}\n")
        out.append(f"T {{{p}}} 75 {y - 5} 0 1 0.2 0.2 {{}}\n")
    out.append(f"T {{@symname}} -75 -{half + 35} 0 0 0.2 0.2 {{}}\n")
    out.append(f"T {{@name}} -75 -{half + 18} 0 0 0.2 0.2 {{}}\n")
    return "".join(out)


def schematic():
    mos, res, cap, pnp = devices()
    out = head("wool_ref, typed out by xschem/wool_ref.py (do not edit by hand)", PORTS)
    cols = 20
    n = place_mos(out, mos, cols)
    y0 = 160 * (len(mos) // cols + 2)
    for i, (name, length, p, m) in enumerate(res):
        x, y = 200 * (i % cols), y0 + 160 * (i // cols)
        out.append(f"C {{sky130_fd_pr/res_xhigh_po_1p41.sym}} {x} {y} 0 0 {{name={name}\n"
                   f"L={length:g}\nmodel=res_xhigh_po_1p41\nspiceprefix=X\nmult=1}}\n")
        for px, py, net in ((0, -30, p), (0, 30, m), (-20, 0, "vss")):
            n += 1
            out.append(label(x + px, y + py, net, 0, n))
    y0 += 160 * (len(res) // cols + 2)
    for i, (name, w, l, top, bot) in enumerate(cap):
        x, y = 200 * (i % cols), y0 + 160 * (i // cols)
        out.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name}\n"
                   f"model=cap_mim_m3_1\nW={w:g}\nL={l:g}\nMF=1\nspiceprefix=X}}\n")
        for px, py, net in ((0, -30, top), (0, 30, bot)):
            n += 1
            out.append(label(x + px, y + py, net, 0, n))
    y0 += 160 * (len(cap) // cols + 2)
    for i, (name, m, e) in enumerate(pnp):
        x, y = 200 * i, y0
        out.append(f"C {{sky130_fd_pr/pnp_05v5.sym}} {x} {y} 0 0 {{name={name}\n"
                   f"model=pnp_05v5_W3p40L3p40\nm={m}\nspiceprefix=X\n}}\n")
        for px, py, net, flip in ((20, -30, e, 1), (-20, 0, "vss", 0), (20, 30, "vss", 1)):
            n += 1
            out.append(label(x + px, y + py, net, flip, n))
    return "".join(out)


def symbol():
    out = ["v {xschem version=3.4.7 file_version=1.2}\n", "G {}\n",
           "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n",
           "V {}\n", "S {}\n", "E {}\n",
           "L 4 -80 -120 80 -120 {}\n", "L 4 -80 120 80 120 {}\n",
           "L 4 -80 -120 -80 120 {}\n", "L 4 80 -120 80 120 {}\n"]
    left = ["vdd", "vss"]
    right = [p for p in PORTS if p not in left]
    for i, p in enumerate(left):
        y = -90 + 60 * i
        out.append(f"L 7 -100 {y} -80 {y} {{}}\n")
        out.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={p} dir=inout}}\n")
        out.append(f"T {{{p}}} -75 {y - 5} 0 0 0.2 0.2 {{}}\n")
    for i, p in enumerate(right):
        y = -90 + 36 * i
        out.append(f"L 7 80 {y} 100 {y} {{}}\n")
        out.append(f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={p} dir=inout}}\n")
        out.append(f"T {{{p}}} 75 {y - 5} 0 1 0.2 0.2 {{}}\n")
    out.append("T {@symname} -75 -155 0 0 0.2 0.2 {}\n")
    out.append("T {@name} -75 -138 0 0 0.2 0.2 {}\n")
    return "".join(out)


if __name__ == "__main__":
    sys.exit(write_views(sys.argv, "wool_ref", lambda: (schematic(), symbol())))
