"""The parser, hand formula and failure paths of benches/res_array_r.py;
none of these tests needs ngspice (a stand-in script plays a failing one)."""
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "res_array_r.py"

spec = importlib.util.spec_from_file_location("res_array_r", BENCH)
rar = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rar)


def test_tiny_netlist_parses():
    net = rar.parse_netlist(CASES / "res_array_tiny.spice")
    assert net["subckt"] == "wool_res_array"
    assert net["ports"] == ["t0", "t1", "t2", "sub"]
    assert [r["name"] for r in net["resistors"]] == ["X0", "X1", "X2", "X3", "X4"]
    x1 = net["resistors"][1]                       # continued on a '+' line
    assert (x1["n1"], x1["n2"], x1["sub"], x1["w"], x1["l"]) == ("n1", "n2", "sub", 1.41, 21)
    x4 = net["resistors"][4]
    assert x4["w"] == 0.69                         # from the model name
    assert x4["l"] == 4.0
    assert [r["name"] for r in rar.active(net)] == ["X0", "X1", "X3", "X4"]   # X2: dummy
    assert rar.taps(net) == ["t0", "t1", "t2"]
    assert rar.sub_port(net) == "sub"
    assert [r["name"] for r in rar.units_between(net, "t0", "t1")] == ["X0", "X1", "X3"]
    assert [r["name"] for r in rar.units_between(net, "t0", "t2")] == ["X0", "X1", "X3", "X4"]


@pytest.mark.parametrize("case, words", [
    ("res_array_garbled.spice", ["res_array_garbled.spice:3", "'l'", "not a number"]),
    ("res_array_nores.spice", ["res_array_nores.spice", "no resistor line"]),
    ("res_array_absent.spice", ["res_array_absent.spice", "missing", "(run: make figures)"]),
])
def test_bad_netlist_fails(case, words):
    with pytest.raises(rar.BenchError) as e:
        rar.parse_netlist(CASES / case)
    for w in words:
        assert w in str(e.value)


def test_length_not_in_microns_fails(tmp_path):
    bad = tmp_path / "metres.spice"
    bad.write_text(".subckt wool_res_array t0 t1 sub\n"
                   "X0 t0 t1 sub sky130_fd_pr__res_xhigh_po_1p41 l=21u\n.ends\n")
    with pytest.raises(rar.BenchError, match="metres.spice:2: l = 2.1e-05 is no length in microns"):
        rar.parse_netlist(bad)


def test_other_subckt_is_no_netlist():
    with pytest.raises(rar.BenchError, match="no .subckt wool_mim_array"):
        rar.parse_netlist(CASES / "res_array_tiny.spice", cell="wool_mim_array")


@pytest.mark.parametrize("case", ["res_array_nores.spice", "res_array_absent.spice",
                                  "res_array_garbled.spice"])
def test_script_exits_nonzero_naming_the_file(case):
    p = subprocess.run([sys.executable, str(BENCH), "--netlist", str(CASES / case)],
                       cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert p.returncode != 0
    assert case in p.stderr
    assert p.stdout == ""


def test_hand_formula_one_unit():
    # By hand, l = 21, w = 1.41: leff = 20.9408, weff = 1.354,
    # body 2000 x 20.9408 / 1.354 = 30 931.76, heads 2 x 188.2 / 2.764 = 136.18,
    # so 31 067.9 ohm a unit and 32 x that = 994 174 ohm for the string.
    assert rar.hand_r(1.41, 21.0) == pytest.approx(31067.9, rel=1e-3)
    assert rar.hand_r(1.41, 21.0) == pytest.approx(31067, rel=1e-3)
    assert 32 * rar.hand_r(1.41, 21.0) == pytest.approx(994174, rel=1e-3)
    # the narrow-width term of the card: w = 0.35 loses 0.0672 x 0.34 of weff
    weff = 0.35 - 0.056 - 0.0672 * 0.34
    assert rar.hand_r(0.35, 2.0) == pytest.approx(
        2000 * (2.0 - 0.0592) / weff + 2 * 188.2 / (weff + 1.41), rel=1e-9)


def test_kit_card_holds_the_constants():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    card = rar.kit_card()
    assert card["tnom"] == 25
    assert card["tc1_body"] == pytest.approx(-1.47e-3 - 5e-7 * 2000)


@pytest.mark.parametrize("script, words", [
    ("exit 3", ["ngspice failed", "exit 3"]),
    ("echo 'no figures here'", ["printed no value", "r_unit"]),
])
def test_ngspice_failure_is_reported(tmp_path, monkeypatch, script, words):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\n" + script + "\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    net = rar.parse_netlist(CASES / "res_array_tiny.spice")
    deck = rar.write_deck(net, tmp_path / "run", "/nonexistent-pdk")
    with pytest.raises(rar.BenchError) as e:
        rar.run_ngspice(deck)
    assert "res_array_r.sp" in str(e.value)
    for w in words:
        assert w in str(e.value)
