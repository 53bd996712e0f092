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
    # N: bias mirror 1+6+6, load 1+1, two pairs of 2 x 4 units, M5, its 3
    # bias units and two inverters: 13 + 2 + 8 + 8 + 8 = 39 MOS; 18 resistor
    # units, 9 a side
    mos, res = wool_comp.devices("n")
    assert len(mos) == 39 and len(res) == 18
    # P: NMOS copy 1+1, PMOS bias 1+5+5, load 2+2, pairs 8 + 8, M5, its 2
    # bias units and one inverter: 2 + 11 + 4 + 16 + 5 = 38
    mos, res = wool_comp.devices("p")
    assert len(mos) == 38 and len(res) == 18


def test_resistor_string_runs_a_to_rail_to_b():
    for fl, rail in (("n", "vdd"), ("p", "vss")):
        _, res = wool_comp.devices(fl)
        ends = [n for r in res for n in (r[3], r[4])]
        assert ends[0] == "a" and ends[-1] == "b"
        assert ends.count(rail) == 2          # the middle tap, t1


def test_pair_gates_and_drains():
    mos, _ = wool_comp.devices("n")
    first = {m[0]: m for m in mos}
    assert first["MPAIR1A1"][3:6] == ("a", "vc", "s1")
    assert first["MPAIR1B1"][3:6] == ("b", "ref", "s1")
    assert first["MPAIR1A1"][1] == "nfet_01v8"        # -vt std
    assert first["MPAIR2A1"][1] == "nfet_01v8_lvt"


@pytest.mark.parametrize("text, words", [
    ("namespace eval x {}\n", ["no 'variable table'"]),
    ("variable table {\n n {main {\n", ["braces do not close"]),
    ("variable table {n {main {a b} pair1}}\n", ["odd number"]),
    ("variable table {n {main {bias {-flavour} {}} pair1 x pair2 x res x singles {}}}\n", ["not an -option"]),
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
    bad.write_text("variable table {n {main {\n")
    monkeypatch.setattr(wool_comp, "TABLE", bad)
    out = tmp_path / "out"
    out.mkdir()
    assert wool_comp.main(["wool_comp.py", str(out)]) == 1
    assert list(out.iterdir()) == []
