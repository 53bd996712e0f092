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


def test_two_paths_fail(tmp_path):
    bad = tmp_path / "loop.spice"
    bad.write_text(CASE.read_text().replace("X4 vr cz vss", "X4 vr b vss"))
    net = v2i_rsum.parse_netlist(bad, "wool_v2i")
    with pytest.raises(v2i_rsum.BenchError, match="2 resistor paths from vr to vss"):
        v2i_rsum.string_r(net)


def test_no_path_fails(tmp_path):
    bad = tmp_path / "open.spice"
    bad.write_text(CASE.read_text().replace("X3 b vss vss", "X3 b c vss"))
    net = v2i_rsum.parse_netlist(bad, "wool_v2i")
    with pytest.raises(v2i_rsum.BenchError, match="0 resistor paths"):
        v2i_rsum.string_r(net)


def test_missing_port_fails(tmp_path):
    bad = tmp_path / "noport.spice"
    bad.write_text(CASE.read_text().replace("ib_comp_p vr\n", "ib_comp_p\n"))
    net = v2i_rsum.parse_netlist(bad, "wool_v2i")
    with pytest.raises(v2i_rsum.BenchError, match="no port vr"):
        v2i_rsum.string_r(net)


def test_missing_netlist_fails(tmp_path, capsys):
    assert v2i_rsum.main(["--netlist", str(tmp_path / "none.spice"), "--rundir", str(tmp_path)]) == 1
    err = capsys.readouterr()
    assert "none.spice" in err.err and "Ich" not in err.out


def test_deck_follows_the_port_order():
    net = v2i_rsum.parse_netlist(CASE, "wool_v2i")
    assert v2i_rsum.instance_nodes(net) == "vdd 0 vin vc s1 s2 ib ibcn ibcp vr"
    net["ports"] = ["vr"] + [p for p in net["ports"] if p != "vr"]
    assert v2i_rsum.instance_nodes(net) == "vr vdd 0 vin vc s1 s2 ib ibcn ibcp"


def test_a_missing_bias_copy_fails(tmp_path):
    bad = tmp_path / "eight.spice"
    bad.write_text(CASE.read_text().replace(" ib_comp_n ib_comp_p vr\n", " vr\n"))
    net = v2i_rsum.parse_netlist(bad, "wool_v2i")
    with pytest.raises(v2i_rsum.BenchError, match="no port ib_comp_n ib_comp_p"):
        v2i_rsum.instance_nodes(net)


def test_an_unknown_port_fails(tmp_path):
    bad = tmp_path / "extra.spice"
    bad.write_text(CASE.read_text().replace(" vr\n", " vr trim\n", 1))
    net = v2i_rsum.parse_netlist(bad, "wool_v2i")
    with pytest.raises(v2i_rsum.BenchError, match="does not know: trim"):
        v2i_rsum.instance_nodes(net)
