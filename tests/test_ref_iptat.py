"""The netlist walk and the comparison of benches/ref_iptat.py."""
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("ref_iptat", ROOT / "benches" / "ref_iptat.py")
ri = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ri)


def test_r1_path_found():
    subckt, r1 = ri.r1_devices(CASES / "ref_tiny.spice")
    assert subckt == "wool_ref"
    assert sorted(a + "-" + b for _, a, b in r1) == ["e8-r1_n1", "r1_n1-eb"]


@pytest.mark.parametrize("case, words", [
    ("ref_nopath.spice", ["ref_nopath.spice", "no res_xhigh_po path joins eb and e8"]),
    ("ref_garbled.spice", ["ref_garbled.spice:3", "two terminals"]),
    ("no_such_ref.spice", ["no_such_ref.spice"]),
])
def test_bad_netlist_fails(case, words):
    with pytest.raises(ri.BenchError) as e:
        ri.r1_devices(CASES / case)
    for w in words:
        assert w in str(e.value)


# By hand: dVBE 54.42 mV over R1 123.64 kOhm is 440.15 nA; 2 % of it is 8.80 nA.
@pytest.mark.parametrize("vr1_mv, bad", [
    (54.42, False),
    (54.42 * 1.0199, False), (54.42 * 1.0201, True),
    (54.42 * 0.9801, False), (54.42 * 0.9799, True),
])
def test_limit_both_sides(vr1_mv, bad):
    rows = ri.compare({"r1": 123.64e3, "vr1": vr1_mv * 1e-3, "dvbe": 54.42e-3})
    assert rows[0][2] * 1e9 == pytest.approx(440.15, abs=0.01)
    assert bool(ri.disagreements(rows)) == bad
