"""Shared helpers of WOOL's tests: build a primitive in Magic with given
parameters into a private folder, or once for the whole session, and read
what it said."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def magicrc():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    return str(Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc")


def build_cell(cell, args, outdir, top=None, root=ROOT):
    """Run ROOT/lib/build.tcl for CELL with the Tcl list ARGS; the GDS goes
    to OUTDIR. Returns (returncode, stdout + stderr, gds path)."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    gds = outdir / f"{top or cell}.gds"
    env = dict(os.environ, WOOL_CELL=cell, WOOL_ARGS=args, WOOL_GDS=str(gds),
               WOOL_TOP=top or cell)
    p = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", magicrc(),
         str(Path(root) / "lib" / "build.tcl")],
        cwd=outdir, env=env, stdin=subprocess.DEVNULL,
        capture_output=True, text=True, timeout=300)
    return p.returncode, p.stdout + p.stderr, gds


@pytest.fixture
def build(tmp_path):
    def _build(cell, args="", top=None):
        return build_cell(cell, args, tmp_path, top)
    return _build


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Like build, but each cell and parameter list is built once a session
    and the result handed to every test that asks for it. Only for tests
    that read the GDS and never change it."""
    results = {}

    def _built(cell, args="", top=None):
        key = (cell, args, top)
        if key not in results:
            results[key] = build_cell(cell, args, tmp_path_factory.mktemp(cell), top)
        return results[key]
    return _built


def patched_copy(patch, dest):
    """A copy of lib/ under DEST with the deliberate test bug PATCH applied
    (patch -p1). Returns DEST."""
    dest = Path(dest)
    shutil.copytree(ROOT / "lib", dest / "lib")
    p = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i",
                        str(ROOT / "tests" / "faults" / patch)],
                       cwd=dest, capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"{patch} does not apply: {p.stdout}{p.stderr}")
    return dest


def bench_parts(text, root=ROOT):
    """A bench deck's title line and body, $ROOT replaced and the closing
    .end taken off."""
    title, body = text.split("\n", 1)
    body, end = body.rstrip().rsplit("\n", 1)
    assert end.strip().lower() == ".end"
    return title, re.sub(r"\$ROOT\b|\$\{ROOT\}", lambda m: str(root), body)


def run_ngspice(folder, text, spiceinit):
    """Run TEXT as run.sp in FOLDER with one thread; stdout and stderr."""
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "run.sp").write_text(text)
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                       timeout=300, stdin=subprocess.DEVNULL)
    return p.stdout + p.stderr


def run_magic(folder, text):
    """Run TEXT as case.tcl in Magic in FOLDER; the finished process."""
    script = folder / "case.tcl"
    script.write_text(text)
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc(), str(script)],
                          cwd=folder, capture_output=True, text=True, timeout=120,
                          stdin=subprocess.DEVNULL)
