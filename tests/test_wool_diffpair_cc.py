"""Parameter checks of wool_diffpair_cc: a case just past each limit, a
garbled and a missing value each stop the script with an error naming the
parameter, and write no GDS; the limits themselves and the default build,
and both flavours pass WOOL's own structure check (closed ring, dummies at
the row ends)."""
import os
import subprocess
import sys

import pytest

from conftest import ROOT

PY = os.environ.get("PYTHON_EXE", sys.executable)
CHECK = str(ROOT / "checks" / "structures.py")


def test_default_builds(built):
    rc, out, gds = built("wool_diffpair_cc")
    assert rc == 0, out
    assert gds.stat().st_size > 0


@pytest.mark.parametrize("args", [
    "-w 0.42 -l 0.15",                  # nfet_01v8_lvt: the generator's wmin, lmin
    "-flavour p -w 0.42 -l 0.35",       # pfet_01v8_lvt: wmin, lmin
    "-units 2",                         # the least units (ABBA / BAAB)
    "-units 4",                         # ABBAABBA / BAABBAAB
    "-flavour p -units 4 -w 2 -l 0.5",
    "-w 10 -l 4 -units 6",
    "-b vss",
    "-vt std -w 0.42 -l 0.15",          # nfet_01v8: wmin, lmin
    "-flavour p -vt std -w 0.42 -l 0.15",  # pfet_01v8: wmin, lmin
    "-vt std -w 2 -l 1",                # wool_comp_n's input pair
    "-flavour p -vt std -w 2 -l 1",     # wool_comp_p's input pair
])
def test_limits_build(built, args):
    rc, out, gds = built("wool_diffpair_cc", args)
    assert rc == 0, out
    assert gds.stat().st_size > 0


@pytest.mark.parametrize("args, words", [
    ("-flavour x", ["'flavour'", "n or p"]),                # neither n nor p
    ("-flavour N", ["'flavour'", "n or p"]),
    ("-flavour", ["'-flavour'", "no value"]),               # missing value
    ("-vt hvt", ["'vt'", "lvt or std"]),                    # neither lvt nor std
    ("-vt", ["'-vt'", "no value"]),                         # missing value
    ("-vt std -l 0.145", ["'l'", "below", "lmin"]),         # nfet_01v8: under 0.15
    ("-flavour p -vt std -l 0.145", ["'l'", "below", "lmin"]),  # pfet_01v8: under 0.15
    ("-w 0.415", ["'w'", "below", "wmin"]),                 # just under 0.42
    ("-flavour p -w 0.415", ["'w'", "below", "wmin"]),
    ("-w 4x", ["'w'", "not a number"]),                     # garbled
    ("-w", ["'-w'", "no value"]),                           # missing value
    ("-w {}", ["'w'", "empty"]),
    ("-w 4.003", ["'w'", "grid"]),                          # off the grid
    ("-l 0.145", ["'l'", "below", "lmin"]),                 # nfet: under 0.15
    ("-flavour p -l 0.345", ["'l'", "below", "lmin"]),      # pfet: under 0.35
    ("-flavour p -l 0.15", ["'l'", "below", "0.35"]),       # the nfet's lmin
    ("-l 1y", ["'l'", "not a number"]),                     # garbled
    ("-l", ["'-l'", "no value"]),                           # missing value
    ("-l 1.0025", ["'l'", "grid"]),
    ("-units 0", ["'units'", "below"]),                     # zero units
    ("-units 1", ["'units'", "below"]),
    ("-units 3", ["'units'", "odd"]),                       # the order needs even
    ("-units 5", ["'units'", "odd"]),
    ("-units 2.5", ["'units'", "not a whole number"]),      # garbled
    ("-units two", ["'units'", "not a whole number"]),
    ("-units", ["'-units'", "no value"]),                   # missing value
    ("-b 9x", ["'b'", "not a port name"]),
    ("-b s", ["'b'", "clashes"]),
    ("-b", ["'-b'", "no value"]),
    ("-colour red", ["'-colour'", "unknown"]),
])
def test_bad_parameter_fails(build, args, words):
    rc, out, gds = build("wool_diffpair_cc", args)
    assert rc != 0
    for w in words:
        assert w in out, out
    assert not gds.exists()


@pytest.mark.parametrize("args", ["", "-flavour p", "-units 4", "-vt std", "-flavour p -vt std"])
def test_structure_check_passes(built, args):
    rc, out, gds = built("wool_diffpair_cc", args)
    assert rc == 0, out
    p = subprocess.run([PY, CHECK, f"{gds}:wool_diffpair_cc:b"],
                       capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "PASS wool_diffpair_cc" in p.stdout
