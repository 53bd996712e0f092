"""xschem/wool_comp.py against its committed output, hand counts and bad tables."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "xschem"))
import wool_comp  # noqa: E402

TABLE = ROOT / "cells" / "wool_comp.tcl"


def test_committed_views_match_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "xschem" / "wool_comp.py"), str(tmp_path)], check=True)
    for fl in ("n", "p"):
        for ext in ("sch", "sym"):
            name = f"wool_comp_{fl}.{ext}"
            assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), name


def test_device_counts_by_hand():
    # N: bias 1 + 2 + 2, pair 2 x 4, second pair 2, its load 2 and M5, MS,
    # two inverters, preamplifier loads 2 x (2 + 1)
    mos, res = wool_comp.devices("n")
    assert len(mos) == 5 + 8 + 2 + 3 + 1 + 4 + 6 and res == []
    # P: NMOS bias 2 + 1, PMOS bias 1 + 4 + 4, the same core with two MS
    # units and three inverters
    mos, res = wool_comp.devices("p")
    assert len(mos) == 3 + 9 + 8 + 2 + 3 + 2 + 6 + 6 and res == []


def test_loads_are_two_diodes_against_one_cross_unit():
    for fl in ("n", "p"):
        mos, _ = wool_comp.devices(fl)
        for node, other in (("a", "b"), ("b", "a")):
            diodes = [m for m in mos if m[3] == node and m[4] == node]
            cross = [m for m in mos if m[3] == node and m[4] == other]
            assert len(diodes) == 2 and len(cross) == 1, (fl, node)
            assert cross[0][2][0] <= diodes[0][2][0], (fl, node)     # weaker than the diodes


def test_pair_gates_and_drains():
    mos, _ = wool_comp.devices("n")
    first = {m[0]: m for m in mos}
    assert first["MPAIRA1"][3:6] == ("a", "vc", "s1")
    assert first["MPAIRB1"][3:6] == ("b", "ref", "s1")
    assert first["MPAIRA1"][1] == "nfet_01v8"        # -vt std
    assert first["M2A"][1] == "nfet_01v8_lvt"
    mos, _ = wool_comp.devices("p")
    first = {m[0]: m for m in mos}
    assert first["MPAIRA1"][1] == "pfet_01v8" and first["MPAIRA1"][6] == "vdd"


def test_m5_copies_the_mirror_diode():
    # o1 trips at x's level only while M5 is the diode's own size and kind
    for fl in ("n", "p"):
        mos, _ = wool_comp.devices(fl)
        first = {m[0]: m for m in mos}
        assert first["M5"][1:3] == first["MX"][1:3] == first["MY"][1:3], fl
        assert first["MX"][3:5] == ("x", "x") and first["M5"][3:5] == ("o2", "o1"), fl


@pytest.mark.parametrize("text, words", [
    ("namespace eval x {}\n", ["no 'variable table'"]),
    ("variable table {\n n {main {\n", ["braces do not close"]),
    ("variable table {n {rows {a b} pair}}\n", ["odd number"]),
    ("variable table {n {pair {{-flavour} {}} rows {pair}}}\n", ["not an -option"]),
    ("variable table {n {pair {} rows {{nfet_01v8 1 1}}}}\n", ["not 'model w l devices'"]),
    ("variable table {n {pair {} rows {{nfet_01v8 1 1 {M1 a b}}}}}\n", ["name drain gate source"]),
    ("variable table {n {pair {} rows {{xfet 1 1 {M1 a b c}}}}}\n", ["unknown model"]),
    ("variable table {n {pair {} rows {{nfet_01v8 1 1 {M1 a b c M1 a b c}}}}}\n", ["used twice"]),
])
def test_garbled_table_fails(tmp_path, text, words):
    bad = tmp_path / "wool_comp.tcl"
    bad.write_text(text)
    with pytest.raises(wool_comp.TableError) as e:
        table = wool_comp.read_table(bad)
        wool_comp.devices("n", table)
    for w in words:
        assert w in str(e.value)
    assert "wool_comp.tcl" in str(e.value)


def test_missing_table_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        wool_comp.read_table(tmp_path / "none.tcl")


def test_main_writes_nothing_on_a_bad_table(tmp_path, monkeypatch):
    bad = tmp_path / "wool_comp.tcl"
    bad.write_text("variable table {n {rows {\n")
    monkeypatch.setattr(wool_comp, "TABLE", bad)
    out = tmp_path / "out"
    out.mkdir()
    assert wool_comp.main(["wool_comp.py", str(out)]) == 1
    assert list(out.iterdir()) == []
