"""Tests of checks/structures.py: the clean cell passes; a copy of the guard
ring cut open by a deliberate test bug fails; a device outside the ring, a
wrong label, a missing GDS, a garbled GDS, an unknown cell and a bad argument
each fail (exit 1 for a failed structure, 2 for input that can't be read)."""
import os
import subprocess
import sys

import pytest

from conftest import ROOT, build_cell, patched_copy

PY = os.environ.get("PYTHON_EXE", sys.executable)
CHECK = str(ROOT / "checks" / "structures.py")


def run(*args):
    p = subprocess.run([PY, CHECK, *args], capture_output=True, text=True, timeout=120)
    return p.returncode, p.stdout + p.stderr


@pytest.fixture(scope="module")
def ring_gds(built):
    rc, out, gds = built("wool_guard_ring")
    assert rc == 0, out
    return gds


def test_clean_ring_passes(ring_gds):
    rc, out = run(f"{ring_gds}:wool_guard_ring:ring")
    assert rc == 0, out
    assert "PASS wool_guard_ring" in out


def test_n_ring_passes(built):
    rc, out, gds = built("wool_guard_ring", "-kind n")
    assert rc == 0, out
    rc, out = run(f"{gds}:wool_guard_ring:ring")
    assert rc == 0, out


def test_open_ring_fails(tmp_path):
    copy = patched_copy("guard_ring_open.patch", tmp_path / "copy")
    rc, out, gds = build_cell("wool_guard_ring", "", tmp_path / "out", root=copy)
    assert rc == 0, out
    rc, out = run(f"{gds}:wool_guard_ring:ring")
    assert rc == 1
    assert "FAIL wool_guard_ring: no closed tap ring" in out


def test_device_outside_ring_fails(tmp_path, ring_gds):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(ring_gds))
    top = ly.cell("wool_guard_ring")
    # a poly shape 5 um right of the ring's outer edge
    top.shapes(ly.layer(66, 20)).insert(db.Box(26000, 1000, 27000, 3000))
    out_gds = tmp_path / "outside.gds"
    ly.write(str(out_gds))
    rc, out = run(f"{out_gds}:wool_guard_ring:ring")
    assert rc == 1
    assert "poly outside the guard ring" in out


def test_wrong_label_fails(ring_gds):
    rc, out = run(f"{ring_gds}:wool_guard_ring:sub")
    assert rc == 1
    assert "no met1 label 'sub'" in out


def test_missing_gds_fails(tmp_path):
    rc, out = run(f"{tmp_path}/none.gds:wool_guard_ring:ring")
    assert rc == 2
    assert "no such GDS file" in out


def test_garbled_gds_fails(tmp_path):
    g = tmp_path / "garbled.gds"
    g.write_bytes(b"\x00\x06\x00\x02\x00\x07garbage not a stream")
    rc, out = run(f"{g}:wool_guard_ring:ring")
    assert rc == 2
    assert "garbled.gds" in out


def test_unknown_cell_fails(ring_gds):
    rc, out = run(f"{ring_gds}:wool_nocell:ring")
    assert rc == 2
    assert "no cell named wool_nocell" in out


@pytest.mark.parametrize("arg", ["onlyone", "a::b", ""])
def test_bad_argument_fails(arg):
    rc, out = run(arg)
    assert rc == 2


def test_no_argument_fails():
    rc, out = run()
    assert rc == 2


def _two_rings(path, small_first, small_left):
    """A copy-free case: two closed tap rings with met1 and li1 rings and
    contacts drawn as plain boxes, a poly device inside the large ring only,
    the label on the large ring.  The check must take the large ring, in
    whichever order and place the two are."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("two_rings")

    def ring(x0, y0, x1, y1, w):
        outer = db.Region(db.Box(x0 - w, y0 - w, x1 + w, y1 + w))
        return outer - db.Region(db.Box(x0, y0, x1, y1))

    def draw(x0, y0, x1, y1):
        top.shapes(ly.layer(65, 44)).insert(ring(x0, y0, x1, y1, 470))
        top.shapes(ly.layer(67, 20)).insert(ring(x0 - 70, y0 - 70, x1 + 70, y1 + 70, 330))
        top.shapes(ly.layer(68, 20)).insert(ring(x0 - 60, y0 - 60, x1 + 60, y1 + 60, 350))
        for (a, b) in [((x0 + x1) // 2, y0 - 235), ((x0 + x1) // 2, y1 + 235),
                       (x0 - 235, (y0 + y1) // 2), (x1 + 235, (y0 + y1) // 2)]:
            top.shapes(ly.layer(66, 44)).insert(db.Box(a - 85, b - 85, a + 85, b + 85))
            top.shapes(ly.layer(67, 44)).insert(db.Box(a - 85, b - 85, a + 85, b + 85))

    big = (0, 0, 20000, 20000)
    small = (2000, 2000, 5000, 5000) if small_left else (15000, 15000, 18000, 18000)
    for b in ([small, big] if small_first else [big, small]):
        draw(*b)
    top.shapes(ly.layer(66, 20)).insert(db.Box(8000, 8000, 9000, 12000))
    top.shapes(ly.layer(68, 5)).insert(db.Text("sub", db.Trans(db.Point(-235, 10000))))
    ly.write(str(path))


@pytest.mark.parametrize("small_first", [True, False])
@pytest.mark.parametrize("small_left", [True, False])
def test_largest_ring_is_taken(tmp_path, small_first, small_left):
    # the ring part alone (its plain poly box is no device for Magic)
    g = tmp_path / "two_rings.gds"
    _two_rings(g, small_first, small_left)
    assert structures.check_cell(g, "two_rings", "sub") == []


# ---- dummies at the row ends (Magic's extraction) ------------------------------

sys.path.insert(0, str(ROOT / "checks"))
import structures  # noqa: E402


@pytest.fixture(scope="module")
def res_gds(built):
    rc, out, gds = built("wool_res_array")
    assert rc == 0, out
    return gds


def test_clean_res_array_passes(res_gds):
    rc, out = run(f"{res_gds}:wool_res_array:sub")
    assert rc == 0, out
    assert "dummies at both ends of every row of its 40 devices" in out


def test_mim_array_without_ring_by_design_passes(built):
    rc, out, gds = built("wool_mim_array")
    assert rc == 0, out
    rc, out = run(f"{gds}:wool_mim_array:-")
    assert rc == 0, out
    assert "no guard ring by design" in out


def test_res_array_with_a_dummy_left_out_fails(tmp_path):
    copy = patched_copy("res_array_dummy_missing.patch", tmp_path / "copy")
    rc, out, gds = build_cell("wool_res_array", "", tmp_path / "out", root=copy)
    assert rc == 0, out
    rc, out = run(f"{gds}:wool_res_array:sub")
    assert rc == 1
    assert "row 1 (of 4, from the bottom) has no dummy at its first end" in out


def test_res_array_without_its_ring_fails(tmp_path):
    copy = patched_copy("res_array_ring_missing.patch", tmp_path / "copy")
    rc, out, gds = build_cell("wool_res_array", "", tmp_path / "out", root=copy)
    assert rc == 0, out
    rc, out = run(f"{gds}:wool_res_array:sub")
    assert rc == 1
    assert "no closed tap ring" in out


def test_unknown_cell_fails_without_a_ring_check_too(res_gds):
    rc, out = run(f"{res_gds}:wool_nocell:-")
    assert rc == 2
    assert "no cell named wool_nocell" in out


def test_extraction_without_the_kit_fails(res_gds):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    p = subprocess.run([PY, CHECK, f"{res_gds}:wool_res_array:sub"], env=env,
                       capture_output=True, text=True, timeout=120)
    assert p.returncode == 2
    assert "PDK_ROOT is not set" in p.stdout + p.stderr


EXT = '''device rsubckt sky130_fd_pr__res_xhigh_po_1p41 10 5 11 6 l=4168 "sub" "body1" 0 0 "sub" 1 1 "sub" 0 0
device rsubckt sky130_fd_pr__res_xhigh_po_1p41 20 5 21 6 l=4168 "sub" "body2" 0 0 "a" 1 1 "b" 0 0
device rsubckt sky130_fd_pr__res_xhigh_po_1p41 30 5 31 6 l=4168 "sub" "body3" 0 0 "c" 1 1 "d" 0 0
equiv "c" "sub"
equiv "d" "c"
'''


def test_parse_ext_drops_the_body_and_merges_equivs():
    devs = structures.parse_ext(EXT)
    assert [d["dummy"] for d in devs] == [True, False, True]


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_row_ends_are_the_least_and_greatest_x_in_any_order(order):
    devs = structures.parse_ext(EXT)
    assert structures.row_end_faults("c", [devs[i] for i in order]) == []
    # move the active device to the right end: the last end fails, whatever the order
    devs[1]["x"] = 40
    faults = structures.row_end_faults("c", [devs[i] for i in order])
    assert len(faults) == 1 and "last end" in faults[0]


@pytest.mark.parametrize("line", [
    'device rsubckt model ten 5 11 6 "sub" "b" 0 0 "sub" 0 0 "sub" 0 0',   # a garbled x
    'device rsubckt model 10 5 11 6',                                       # no nodes
    'device msubckt model 10 5 11 6 "sub" "g" 0 0',                          # one terminal
    'device rsubckt model 10 5 11 6 "sub" "b 0 0',                          # an open quote
])
def test_garbled_ext_fails(line):
    with pytest.raises(structures.InputError):
        structures.parse_ext(line + "\n")


def test_device_layers_without_an_extracted_device_fail(tmp_path, ring_gds):
    # a poly shape inside the ring is no device in Magic's extraction
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(ring_gds))
    top = ly.cell("wool_guard_ring")
    top.shapes(ly.layer(66, 20)).insert(db.Box(8000, 8000, 9000, 12000))
    g = tmp_path / "polyonly.gds"
    ly.write(str(g))
    rc, out = run(f"{g}:wool_guard_ring:ring")
    assert rc == 1
    assert "draws poly but Magic's extraction holds no device" in out
