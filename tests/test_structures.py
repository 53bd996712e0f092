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
def ring_gds(tmp_path_factory):
    d = tmp_path_factory.mktemp("ring")
    rc, out, gds = build_cell("wool_guard_ring", "", d)
    assert rc == 0, out
    return gds


def test_clean_ring_passes(ring_gds):
    rc, out = run(f"{ring_gds}:wool_guard_ring:ring")
    assert rc == 0, out
    assert "PASS wool_guard_ring" in out


def test_n_ring_passes(tmp_path):
    rc, out, gds = build_cell("wool_guard_ring", "-kind n", tmp_path)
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
