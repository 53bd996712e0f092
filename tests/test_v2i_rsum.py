"""The string walk and hand R of benches/v2i_rsum.py (no ngspice)."""
import importlib.util
import sys

import pytest

from conftest import ROOT

BENCH = ROOT / "benches" / "v2i_rsum.py"
sys.path.insert(0, str(BENCH.parent))
spec = importlib.util.spec_from_file_location("v2i_rsum", BENCH)
v2i_rsum = importlib.util.module_from_spec(spec)
spec.loader.exec_module(v2i_rsum)
CASE = ROOT / "tests" / "cases" / "v2i_rsum_tiny.spice"


def test_string_skips_the_rz_branch_and_the_dummy():
    net = v2i_rsum.parse_netlist(CASE, "wool_v2i")
    r, units = v2i_rsum.string_r(net)
    assert units == 3
    # two 21 um units and one of 10.5 um: 31 064 + 31 064 + 15 563 ohm by the card
    hand = 2 * v2i_rsum.hand_r(1.41, 21) + v2i_rsum.hand_r(1.41, 10.5)
    assert r == pytest.approx(hand, rel=1e-12)
    assert 77.5e3 < r < 77.9e3


@pytest.mark.parametrize("old, new, check, match", [
    ("X4 vr cz vss", "X4 vr b vss", "string_r", "2 resistor paths from vr to vss"),
    ("X3 b vss vss", "X3 b c vss", "string_r", "0 resistor paths"),
    ("ib_comp_p vr\n", "ib_comp_p\n", "string_r", "no port vr"),
    (" ib_comp_n ib_comp_p vr\n", " vr\n", "instance_nodes", "no port ib_comp_n ib_comp_p"),
    (" vr\n", " vr trim\n", "instance_nodes", "does not know: trim"),
])
def test_an_edited_netlist_fails(tmp_path, old, new, check, match):
    bad = tmp_path / "edited.spice"
    text = CASE.read_text()
    assert old in text
    bad.write_text(text.replace(old, new, 1))
    net = v2i_rsum.parse_netlist(bad, "wool_v2i")
    with pytest.raises(v2i_rsum.BenchError, match=match):
        getattr(v2i_rsum, check)(net)


def test_missing_netlist_fails(tmp_path, capsys):
    assert v2i_rsum.main(["--netlist", str(tmp_path / "none.spice"), "--rundir", str(tmp_path)]) == 1
    err = capsys.readouterr()
    assert "none.spice" in err.err and "Ich" not in err.out


def test_deck_follows_the_port_order():
    net = v2i_rsum.parse_netlist(CASE, "wool_v2i")
    assert v2i_rsum.instance_nodes(net) == "vdd 0 vin vc s1 s2 ib ibcn ibcp vr"
    net["ports"] = ["vr"] + [p for p in net["ports"] if p != "vr"]
    assert v2i_rsum.instance_nodes(net) == "vr vdd 0 vin vc s1 s2 ib ibcn ibcp"
