"""Parameter checks of wool_mirror: a case just past each limit, a garbled
and a missing value each stop the script with an error naming the parameter,
and write no GDS; the limits themselves, the options and the default build;
the row order is the documented one; the gate ports are met3 tracks, or met1
on a unit too short for the track's vias; the own structure check passes on
the default, on a cascoded nfet instance and on one without a diode."""
import os
import subprocess
import sys

import pytest

from conftest import ROOT

PY = os.environ.get("PYTHON_EXE", sys.executable)


def test_default_builds(built):
    rc, out, gds = built("wool_mirror")
    assert rc == 0, out
    assert gds.stat().st_size > 0
    # default: pfet_01v8_lvt, 1:1:2, order D C A B C D (branch indices)
    assert "pfet_01v8_lvt w 2 l 4, ratio 1:1:2, cascode 0" in out, out
    assert "row order D 2 0 1 2 D" in out, out


@pytest.mark.parametrize("args", [
    "-flavour nfet_01v8_lvt -w 0.42 -l 0.15",   # the generator's wmin, lmin
    "-flavour nfet_01v8 -w 0.42 -l 0.15 -ratio {1 1}",
    "-flavour pfet_01v8_lvt -w 0.42 -l 0.35",   # lvt pfet: lmin 0.35
    "-w 100 -l 0.35 -ratio {1 1}",              # the models' largest w ...
    "-w 0.42 -l 100 -ratio {1 1}",              # ... and l
    "-flavour nfet_01v8_lvt -w 0.42 -l 0.15 -ratio {32 32}",   # 64 units, the most
    "-ratio 1",                                  # one branch: a diode alone
    "-ratio {3 1 2 1} -cascode 1",
    "-flavour nfet_01v8_lvt -cascode 1",
    "-b vdd",
    "-diode 0",
    "-diode 0 -cascode 1 -ratio {3 1 2}",
    "-flavour nfet_01v8_lvt -w 0.42 -l 0.15 -cascode 1 -diode 0",   # no room for gate tracks
    "-flavour pfet_01v8 -w 0.42 -l 0.15 -diode 0 -ratio {1 1}",     # plain pfet: lmin 0.15
])
def test_limits_build(built, args):
    rc, out, gds = built("wool_mirror", args)
    assert rc == 0, out
    assert gds.stat().st_size > 0


@pytest.mark.parametrize("args, words", [
    ("-flavour pfet_01v8", ["pfet_01v8", "-diode 0 only", "lvt only"]),  # no plain PMOS diode
    ("-flavour pfet_01v8 -diode 1 -cascode 1", ["-diode 0 only"]),
    ("-flavour nfet_01v8_hvt", ["'flavour'", "not one of"]),
    ("-flavour", ["'-flavour'", "no value"]),                # missing value
    ("-w 0.415", ["'w'", "below", "0.42"]),                   # just under wmin
    ("-flavour nfet_01v8 -w 0.415 -l 0.15", ["'w'", "below"]),
    ("-w 100.005", ["'w'", "above"]),
    ("-w 2x", ["'w'", "not a number"]),                       # garbled
    ("-w", ["'-w'", "no value"]),
    ("-w {}", ["'w'", "empty"]),
    ("-w 2.003", ["'w'", "grid"]),
    ("-l 0.345", ["'l'", "below", "0.35"]),                   # pfet lvt under 0.35
    ("-flavour nfet_01v8_lvt -l 0.145", ["'l'", "below", "0.15"]),
    ("-flavour nfet_01v8 -l 0.145", ["'l'", "below", "0.15"]),
    ("-l 100.005", ["'l'", "above"]),
    ("-l 4y", ["'l'", "not a number"]),
    ("-l", ["'-l'", "no value"]),
    ("-ratio {}", ["'ratio'", "empty"]),
    ("-ratio { }", ["'ratio'", "empty"]),
    ("-ratio {1 0 2}", ["'ratio'", "below"]),                 # an entry of 0
    ("-ratio {1 -1}", ["'ratio'", "below"]),
    ("-ratio {1 1.5}", ["'ratio'", "not a whole number"]),
    ("-ratio {1 2x}", ["'ratio'", "not a whole number"]),     # garbled
    ("-ratio {1 \"2}", ["'ratio'"]),                          # not a list
    ("-ratio {33 32}", ["'ratio'", "above", "64"]),           # 65 units
    ("-ratio", ["'-ratio'", "no value"]),
    ("-cascode 2", ["'cascode'", "0 or 1"]),
    ("-cascode yes", ["'cascode'", "0 or 1"]),
    ("-cascode", ["'-cascode'", "no value"]),
    ("-b 9x", ["'b'", "not a port name"]),
    ("-b s", ["'b'", "clashes"]),
    ("-b d_out0", ["'b'", "clashes"]),
    ("-b g", ["'b'", "clashes"]),
    ("-diode 2", ["'diode'", "0 or 1"]),
    ("-diode no", ["'diode'", "0 or 1"]),
    ("-diode", ["'-diode'", "no value"]),
    ("-b", ["'-b'", "no value"]),
    ("-size 3", ["'-size'", "unknown"]),
    ("-rows 0", ["'rows'", "below"]),
    ("-rows 5", ["'rows'", "above", "4"]),               # {1 1 2}: 4 units
    ("-rows 2x", ["'rows'", "not a whole number"]),
    ("-flavour nfet_01v8_lvt -w 0.42 -l 0.15 -rows 2", ["'rows'", "gate tracks"]),
    ("-margin 0.55", ["'margin'", "below", "0.6"]),
    ("-join 2", ["'join'", "0 or 1"]),
    ("-fold 2", ["'fold'", "0 or 1"]),
    ("-w 1 -l 8 -rows 3 -fold 1 -ratio {2 2 2}", ["'fold'", "even"]),
    ("-w 1 -l 1 -rows 2 -fold 1 -ratio {2 2}", ["'fold'", "room"]),
    ("-margin 0.603", ["'margin'", "grid"]),
])
def test_bad_parameter_fails(build, args, words):
    rc, out, gds = build("wool_mirror", args)
    assert rc != 0
    for w in words:
        assert w in out, out
    assert not gds.exists()


@pytest.mark.parametrize("ratio, order", [
    ("{1 1 2}", "2 0 1 2"),
    ("{2 2 4}", "2 0 1 2 2 1 0 2"),
    ("{1 4}", "1 1 0 1 1"),
    ("{3 1 2 1}", "0 2 0 1 3 2 0"),
])
def test_row_order(build, ratio, order):
    rc, out, gds = build("wool_mirror", f"-ratio {ratio} -flavour nfet_01v8 -w 0.42 -l 0.15")
    assert rc == 0, out
    assert f"row order D {order} D" in out, out


def gate_labels(gds, cell):
    """{text: GDS layer number} of the labels that name a gate port."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    found = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            if shape.text.string in ("g", "vc"):
                found[shape.text.string] = layout.get_info(index).layer
    return found


@pytest.mark.parametrize("args, labels", [
    ("", {}),                                            # diode: no gate port
    ("-diode 0", {"g": 70}),                             # met3
    ("-cascode 1", {"vc": 70}),
    ("-cascode 1 -diode 0", {"g": 70, "vc": 70}),
    ("-flavour nfet_01v8_lvt -w 0.42 -l 0.15 -cascode 1 -diode 0", {"g": 68, "vc": 68}),  # met1
])
def test_gate_ports(built, args, labels):
    rc, out, gds = built("wool_mirror", args)
    assert rc == 0, out
    assert f"diode {0 if '-diode 0' in args else 1}," in out, out
    assert gate_labels(gds, "wool_mirror") == labels


@pytest.mark.parametrize("args", ["", "-flavour nfet_01v8_lvt -cascode 1 -b vss",
                                  "-cascode 1 -diode 0 -b vdd"])
def test_structures_pass(built, args):
    rc, out, gds = built("wool_mirror", args)
    assert rc == 0, out
    net = "vss" if "vss" in args else "vdd" if "vdd" in args else "b"
    p = subprocess.run([PY, str(ROOT / "checks" / "structures.py"), f"{gds}:wool_mirror:{net}"],
                       capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "PASS wool_mirror" in p.stdout


@pytest.mark.parametrize("args, bands", [
    ("-w 4 -l 8 -ratio {11 11 6 4 4 4} -cascode 1 -diode 0 -rows 4 -b vdd",
     "0 1 2 3 4 5 0 1 0 1 | 2 0 1 3 4 5 2 0 1 0 | 1 1 0 2 5 4 3 1 0 2 | 1 0 1 0 5 4 3 2 1 0"),
    ("-w 1 -l 8 -ratio {20 5 8} -cascode 1 -rows 3 -b vdd",
     "0 2 0 0 1 0 2 0 0 2 0 | 0 1 0 2 0 1 0 2 0 1 0 | 0 2 0 0 2 0 1 0 0 2 0"),
    ("-flavour nfet_01v8_lvt -w 1 -l 8 -ratio {4 10 9 2} -rows 2 -b vss -margin 0.6",
     "1 2 0 1 2 1 3 2 1 0 2 1 2 | 1 2 0 1 2 3 1 2 1 0 2 1"),
])
def test_rows(built, args, bands):
    # bands k and N-1-k are mirror images, a short last band ends in dummies
    rc, out, gds = built("wool_mirror", args)
    assert rc == 0, out
    assert f"bands of" in out and bands in out, out
    cut = [b.split() for b in bands.split("|")]
    assert cut[0] == cut[-1][::-1] or len(cut[-1]) < len(cut[0])
    net = "vss" if "vss" in args else "vdd"
    p = subprocess.run([PY, str(ROOT / "checks" / "structures.py"), f"{gds}:wool_mirror:{net}"],
                       capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stdout + p.stderr


def cell_box(built, args):
    """(box of the built cell's top, its GDS path); the build must pass."""
    import klayout.db as db
    rc, out, gds = built("wool_mirror", args)
    assert rc == 0, out
    layout = db.Layout()
    layout.read(str(gds))
    return layout.top_cell().dbbox(), gds


def test_rows_unjoined(built):
    # -join 0: no met2 columns on the right, every band's tracks end on the left
    args = "-w 1 -l 8 -ratio {20 5 8} -cascode 1 -rows 3 -b vdd"
    boxes = {join: cell_box(built, f"{args} -join {join}")[0] for join in ("1", "0")}
    assert boxes["0"].width() < boxes["1"].width() - 5.0
    assert boxes["0"].left == boxes["1"].left


@pytest.mark.parametrize("args", [
    "-w 4 -l 8 -ratio {11 11 6 1 1 4} -cascode 1 -diode 0 -rows 2 -b vdd -margin 0.6",
    "-w 1 -l 8 -ratio {20 5 8} -cascode 1 -rows 4 -b vdd",
    "-flavour nfet_01v8_lvt -w 1 -l 8 -ratio {4 10 10 2} -rows 2 -b vss -margin 0.6 -join 0",
])
def test_rows_folded(built, args):
    # a folded pair of bands shares its channel, so the cell is lower
    heights = {}
    for fold in ("0", "1"):
        box, gds = cell_box(built, f"{args} -fold {fold}")
        heights[fold] = box.height()
        net = "vss" if "vss" in args else "vdd"
        p = subprocess.run([PY, str(ROOT / "checks" / "structures.py"), f"{gds}:wool_mirror:{net}"],
                           capture_output=True, text=True, timeout=300)
        assert p.returncode == 0, p.stdout + p.stderr
    assert heights["1"] < heights["0"] - 2.0
