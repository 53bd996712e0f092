#!/usr/bin/env python3
"""WOOL's own layout-structure check (KLayout Python, run by $PYTHON_EXE).

    $PYTHON_EXE checks/structures.py GDS:CELL:NET [GDS:CELL:NET ...]

For each cell it reads the GDS and fails, naming the cell and what is
missing, unless
  (1) the cell has a guard ring (skipped where NET is '-', for a cell drawn
      without one by design, such as the MiM array on met3/met4) that is
      - a closed tap ring (one tap polygon with a hole),
      - with licon on each of its four sides,
      - closed in li1 and in met1 over it, with mcon on each of the four sides,
      - labelled NET on met1, the label lying on the ring's met1,
      and every device layer (diff, poly, MiM) of the cell lies inside it;
  (2) in Magic's extraction of the GDS (flattened), the devices stand in rows
      (one row: one y of the device's reference point) and the first and the
      last device of every row is a dummy: a device whose terminals are all
      on one net (a resistor's body node aside).  A cell with no device (the
      guard ring alone) has no row to judge, and says so.

Exit 0 when every cell passes, 1 when any fails, 2 when an input can't be
read (a missing or garbled GDS, an unknown cell, a bad argument): a check
that can't run never passes.
"""
import os
import re
import shlex
import subprocess
import sys
import tempfile
from pathlib import Path

try:
    import klayout.db as db
except ImportError:  # pragma: no cover - the tool set's Python has it
    print("structures.py: the klayout module is missing: run with $PYTHON_EXE",
          file=sys.stderr)
    sys.exit(2)

# sky130 GDS layers (layer, datatype).
TAP = (65, 44)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_TEXT = [(68, 5), (68, 16), (68, 20)]
DEVICE_LAYERS = {"diff": (65, 20), "poly": (66, 20), "mim": (89, 44),
                 "mim2": (97, 44)}


class InputError(Exception):
    """An input that can't be read: the check can't run."""


def region(layout, cell, ld):
    idx = layout.find_layer(*ld)
    if idx is None:
        return db.Region()
    r = db.Region(cell.begin_shapes_rec(idx))
    r.merge()
    return r


def texts(layout, cell, lds):
    out = []
    for ld in lds:
        idx = layout.find_layer(*ld)
        if idx is None:
            continue
        it = cell.begin_shapes_rec(idx)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                t = sh.text.transformed(it.trans())
                out.append((t.string, t.x, t.y))
            it.next()
    return out


def side_strips(box, band):
    """Four strips of width BAND along the inside of BOX's edges."""
    l, b, r, t = box.left, box.bottom, box.right, box.top
    return {
        "west": db.Region(db.Box(l, b, l + band, t)),
        "east": db.Region(db.Box(r - band, b, r, t)),
        "south": db.Region(db.Box(l, b, r, b + band)),
        "north": db.Region(db.Box(l, t - band, r, t)),
    }


def encircles(reg, inner):
    """True when some polygon of REG has a hole and its hull holds INNER."""
    for p in reg.each():
        if p.holes() == 0:
            continue
        hull = db.Region(db.Polygon(list(p.each_point_hull())))
        if (inner - hull).is_empty():
            return True
    return False


def check_cell(gds, cellname, net):
    """Returns a list of faults (empty: the cell passes). Raises InputError."""
    path = Path(gds)
    if not path.is_file():
        raise InputError(f"{gds}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as e:  # KLayout raises RuntimeError on a bad stream
        raise InputError(f"{gds}: not a readable GDS ({str(e).splitlines()[0]})")
    cell = layout.cell(cellname)
    if cell is None:
        raise InputError(f"{gds}: no cell named {cellname}")
    faults = []
    tap = region(layout, cell, TAP)
    rings = [p for p in tap.each() if p.holes() > 0]
    if not rings:
        return [f"{cellname}: no closed tap ring (no tap polygon encloses an area)"]
    ring = max(rings, key=lambda p: p.area())
    ring_r = db.Region(ring)
    hull = db.Region(db.Polygon(list(ring.each_point_hull())))
    inner = hull - ring_r
    bbox = ring.bbox()
    # Narrowest band width of the ring: distance from hull to inner box.
    ib = inner.bbox()
    band = min(ib.left - bbox.left, bbox.right - ib.right,
               ib.bottom - bbox.bottom, bbox.top - ib.top)
    if band <= 0:
        return [f"{cellname}: the tap ring has no width"]
    licon = region(layout, cell, LICON) & ring_r
    for side, strip in side_strips(bbox, band).items():
        if (licon & strip).is_empty():
            faults.append(f"{cellname}: no licon on the {side} side of the tap ring")
    for name, ld in (("li1", LI1), ("met1", MET1)):
        if not encircles(region(layout, cell, ld), inner):
            faults.append(f"{cellname}: the ring is not closed in {name}")
    met1 = region(layout, cell, MET1)
    mcon = region(layout, cell, MCON)
    grown = db.Region(bbox).sized(band)
    for side, strip in side_strips(bbox, band).items():
        if (mcon & strip & grown).is_empty():
            faults.append(f"{cellname}: no mcon on the {side} side of the ring")
    ring_met1 = met1 & db.Region(bbox)
    ring_met1 = ring_met1 - inner.sized(-band)
    labels = [(s, x, y) for (s, x, y) in texts(layout, cell, MET1_TEXT) if s == net]
    if not labels:
        faults.append(f"{cellname}: no met1 label '{net}'")
    elif not any(ring_met1.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count()
                 for (_, x, y) in labels):
        faults.append(f"{cellname}: the label '{net}' is not on the ring's met1")
    for name, ld in DEVICE_LAYERS.items():
        dev = region(layout, cell, ld)
        outside = dev - inner
        if not outside.is_empty():
            b = outside.bbox()
            u = layout.dbu
            faults.append(f"{cellname}: {name} outside the guard ring near "
                          f"({b.left * u:.2f}, {b.bottom * u:.2f}) um")
    return faults


# ---- (2) dummies at the row ends, from Magic's extraction ---------------------

MAGIC_TIMEOUT = 600  # s


def magic_extract(gds, cellname, workdir):
    """Flatten CELL of GDS in Magic and extract it; returns the .ext text."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise InputError("PDK_ROOT is not set: Magic's extraction needs the kit")
    rc = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise InputError(f"{rc}: no Magic rc file of the kit")
    flat = f"{cellname}_wool_flat"
    script = Path(workdir) / "extract.tcl"
    script.write_text(
        "if {[catch {\n"
        f"  gds read {{{Path(gds).resolve()}}}\n"
        f"  if {{[lsearch [cellname list allcells] {{{cellname}}}] < 0}} {{ error \"no cell {cellname}\" }}\n"
        f"  load {{{cellname}}}\n"
        f"  flatten -nolabels {{{flat}}}\n"
        f"  load {{{flat}}}\n"
        "  extract no all\n"
        "  extract all\n"
        "} msg]} { puts stderr \"EXTRACT-ERROR: $msg\"; exit 1 }\n"
        "quit -noprompt\n")
    try:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                           cwd=workdir, capture_output=True, text=True,
                           timeout=MAGIC_TIMEOUT, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise InputError("magic is not on PATH")
    except subprocess.TimeoutExpired:
        raise InputError(f"{gds}: Magic's extraction ran past {MAGIC_TIMEOUT} s")
    ext = Path(workdir) / f"{flat}.ext"
    if p.returncode != 0 or not ext.is_file():
        msg = [l for l in (p.stdout + p.stderr).splitlines() if "EXTRACT-ERROR" in l]
        raise InputError(f"{gds}: Magic's extraction of {cellname} failed"
                         + (f" ({msg[0].split(':', 1)[1].strip()})" if msg else f" (exit {p.returncode})"))
    return ext.read_text()


def parse_ext(text, source="ext"):
    """Devices of a flat .ext file: a list of dicts (cls, model, x, y, nets),
    nets being the terminal nodes after 'equiv' merging (the substrate
    node first unless it is None; a resistor's body node dropped)."""
    parent = {}

    def find(n):
        while parent.get(n, n) != n:
            n = parent[n]
        return n

    devices = []
    for no, line in enumerate(text.splitlines(), 1):
        if line.startswith("equiv "):
            try:
                a, b = shlex.split(line)[1:3]
            except ValueError:
                raise InputError(f"{source}:{no}: garbled equiv line")
            parent[find(a)] = find(b)
        elif line.startswith("device "):
            try:
                words = shlex.split(line)
                cls, model = words[1], words[2]
                x, y = int(words[3]), int(words[4])
            except (ValueError, IndexError):
                raise InputError(f"{source}:{no}: garbled device line")
            quoted = re.findall(r'"([^"]*)"', line)
            if not quoted:
                raise InputError(f"{source}:{no}: a device line without nodes")
            subs, terms = quoted[0], quoted[1:]
            if cls == "rsubckt" and terms:
                terms = terms[1:]          # the resistor's body node
            if len(terms) < 2:
                raise InputError(f"{source}:{no}: a device line with fewer than two terminals")
            nets = ([] if subs == "None" else [subs]) + terms
            devices.append({"cls": cls, "model": model, "x": x, "y": y, "nets": nets, "line": no})
    for d in devices:
        d["nets"] = [find(n) for n in d["nets"]]
        d["dummy"] = len(set(d["nets"])) == 1
    return devices


def row_end_faults(cellname, devices):
    """Faults of the rows: every row's first and last device (least and
    greatest x) must be a dummy."""
    rows = {}
    for d in devices:
        rows.setdefault(d["y"], []).append(d)
    faults = []
    for i, y in enumerate(sorted(rows)):
        row = sorted(rows[y], key=lambda d: d["x"])
        for end, d in (("first", row[0]), ("last", row[-1])):
            if not d["dummy"]:
                faults.append(f"{cellname}: row {i + 1} (of {len(rows)}, from the bottom) has no "
                              f"dummy at its {end} end ({d['model']} there has terminals on "
                              f"{len(set(d['nets']))} nets)")
            if len(row) == 1:
                break
    return faults


def device_layers(gds, cellname):
    """Names of the device layers (diff, poly, MiM) that CELL of GDS draws."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except Exception as e:
        raise InputError(f"{gds}: not a readable GDS ({str(e).splitlines()[0]})")
    cell = layout.cell(cellname)
    if cell is None:
        raise InputError(f"{gds}: no cell named {cellname}")
    return [n for n, ld in DEVICE_LAYERS.items() if not region(layout, cell, ld).is_empty()]


def check_dummies(gds, cellname):
    """Returns (faults, number of devices).  A cell that draws device layers
    but whose extraction holds no device fails: no device is no pass."""
    if not Path(gds).is_file():
        raise InputError(f"{gds}: no such GDS file")
    drawn = device_layers(gds, cellname)
    with tempfile.TemporaryDirectory(prefix="wool-structures-") as tmp:
        text = magic_extract(gds, cellname, tmp)
    devices = parse_ext(text, f"{cellname} (Magic extraction)")
    if drawn and not devices:
        return [f"{cellname}: draws {', '.join(drawn)} but Magic's extraction holds no device"], 0
    return row_end_faults(cellname, devices), len(devices)


def main(argv):
    if not argv or any(a in ("-h", "--help") for a in argv):
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    specs = []
    for a in argv:
        parts = a.split(":")
        if len(parts) != 3 or not all(parts):
            print(f"structures.py: argument '{a}' is not GDS:CELL:NET", file=sys.stderr)
            return 2
        specs.append(parts)
    failed = 0
    for gds, cellname, net in specs:
        try:
            faults = [] if net == "-" else check_cell(gds, cellname, net)
            dfaults, ndev = check_dummies(gds, cellname)
        except InputError as e:
            print(f"ERROR {cellname}: {e}")
            return 2
        faults += dfaults
        if faults:
            failed += 1
            for f in faults:
                print(f"FAIL {f}")
        else:
            ring = "no guard ring by design" if net == "-" else f"closed guard ring '{net}' around all devices"
            rows = f"dummies at both ends of every row of its {ndev} devices" if ndev else "no device, so no row to judge"
            print(f"PASS {cellname}: {ring}; {rows}")
    print(f"structures: {len(specs)} cells checked, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Exception as e:  # a crash is never a pass
        print(f"structures.py: crashed: {type(e).__name__}: {e}", file=sys.stderr)
        sys.exit(2)
