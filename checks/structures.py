#!/usr/bin/env python3
"""WOOL's own layout-structure check (KLayout Python, run by $PYTHON_EXE).

    $PYTHON_EXE checks/structures.py GDS:CELL:NET [GDS:CELL:NET ...]

For each cell it reads the GDS and fails, naming the cell and what is
missing, unless the cell has a guard ring that is
  - a closed tap ring (one tap polygon with a hole),
  - with licon on each of its four sides,
  - closed in li1 and in met1 over it, with mcon on each of the four sides,
  - labelled NET on met1, the label lying on the ring's met1,
and every device layer (diff, poly, MiM) of the cell lies inside the ring.

Exit 0 when every cell passes, 1 when any fails, 2 when an input can't be
read (a missing or garbled GDS, an unknown cell, a bad argument): a check
that can't run never passes.
"""
import sys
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
            faults = check_cell(gds, cellname, net)
        except InputError as e:
            print(f"ERROR {cellname}: {e}")
            return 2
        if faults:
            failed += 1
            for f in faults:
                print(f"FAIL {f}")
        else:
            print(f"PASS {cellname}: closed guard ring '{net}' around all devices")
    print(f"structures: {len(specs)} cells checked, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Exception as e:  # a crash is never a pass
        print(f"structures.py: crashed: {type(e).__name__}: {e}", file=sys.stderr)
        sys.exit(2)
