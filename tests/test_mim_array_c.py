"""The parser and hand formula of benches/mim_array_c.py (no ngspice)."""
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "mim_array_c.py"

spec = importlib.util.spec_from_file_location("mim_array_c", BENCH)
mac = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mac)


def test_tiny_netlist_parses():
    net = mac.parse_netlist(CASES / "mim_array_tiny.spice")
    assert net["subckt"] == "wool_mim_array"
    assert net["ports"] == ["top", "bot"]
    assert len(net["units"]) == 4
    x1 = net["units"][1]
    assert (x1["n1"], x1["n2"], x1["w"], x1["l"], x1["m"]) == ("top", "bot", 10, 10, 2)
    act = mac.active_units(net)
    assert [u["name"] for u in act] == ["X0", "X1", "X3"]    # X2 is a shorted dummy
    assert act[2]["w"] == pytest.approx(5e-6)                # a suffix is read as SPICE reads it
    assert mac.wiring_between(net, "top", "bot") == pytest.approx(15e-15)
    assert len(net["wiring"]) == 2


def test_hand_formula_one_unit():
    # By hand: 2 fF/um2 x (10 + 0.15) um x (10 + 0.15) um = 2 x 103.0225 = 206.045 fF.
    assert mac.hand_c(10, 10) * 1e15 == pytest.approx(206.045, abs=1e-9)
    assert mac.hand_c(10, 10, units=24) * 1e15 == pytest.approx(24 * 206.045)


def test_hand_formula_reads_the_kit():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    ca, dw = mac.kit_ca_dw()
    assert ca == pytest.approx(2e-15)
    assert dw == pytest.approx(0.15)


@pytest.mark.parametrize("case, words", [
    ("no_such_netlist.spice", ["no_such_netlist.spice", "missing", "(run: make figures)"]),
    ("mim_array_nocap.spice", ["mim_array_nocap.spice", "no capacitor device line"]),
    ("mim_array_garbled.spice", ["mim_array_garbled.spice:3", "'w'", "not a number"]),
])
def test_bad_netlist_fails(case, words):
    with pytest.raises(mac.BenchError) as e:
        mac.parse_netlist(CASES / case)
    for w in words:
        assert w in str(e.value)


@pytest.mark.parametrize("case", ["no_such_netlist.spice", "mim_array_nocap.spice"])
def test_script_exits_nonzero_naming_the_file(case, tmp_path):
    p = subprocess.run([sys.executable, str(BENCH), "--netlist", str(CASES / case),
                        "--rundir", str(tmp_path)],
                       cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert p.returncode != 0
    assert case in p.stderr
    assert p.stdout == ""


def test_ngspice_failure_names_the_deck(tmp_path):
    """A netlist that parses but that ngspice refuses: the script fails and
    names its deck.  Needs ngspice and the kit: without them it fails."""
    import shutil
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    bad = tmp_path / "wool_mim_array.spice"
    text = (CASES / "mim_array_tiny.spice").read_text()
    bad.write_text(text.replace("Rsubstrate", "B1 top 0 v=bogus(\nRsubstrate"))
    p = subprocess.run([sys.executable, str(BENCH), "--netlist", str(bad),
                        "--rundir", str(tmp_path / "run")],
                       cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert p.returncode != 0
    assert "mim_array_c.sp" in p.stderr and "ngspice failed" in p.stderr
