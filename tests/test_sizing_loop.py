"""sizing/loop.py: the parser of the loop's ngspice output, the frequency
functions, the worst pick, the deck text, and one real run of the loop
(ngspice and the kit; without them that test fails, it is never skipped)."""
import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "sizing" / "loop.py"

spec = importlib.util.spec_from_file_location("sizing_loop", SCRIPT)
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

GOOD = CASES / "sizing_loop_good.txt"


# ---- the parser --------------------------------------------------------------

def test_good_output_parses():
    res = loop.parse_results(GOOD, periods=2)
    v = res["values"]
    assert v["r_string"] == 1e6 and v["c_array"] == 5e-12 and v["vref1"] == 0.9
    assert res["rise"] == pytest.approx([7.5e-6, 17.5e-6, 27.5e-6, 37.52e-6])
    assert res["fall"] == pytest.approx([2.5e-6, 12.5e-6, 22.5e-6, 32.5e-6])


def test_good_output_figures():
    fig = loop.figures(loop.parse_results(GOOD, periods=2))
    # measured rises: 17.5, 27.5, 37.52 us -> f = 2 / 20.02 us = 99900.0999 Hz
    assert fig["f_loop"] == pytest.approx(99900.0999, rel=1e-9)
    # eq. (6): 0.5 / (2 * 1e6 * 5e-12 * 0.5) = 0.5 / 5e-6 = 100000 Hz
    assert fig["f_eq6"] == pytest.approx(1e5, rel=1e-12)
    # err = (20 / 20.02 - 1) * 100 = -0.0999001 %
    assert fig["err_pct"] == pytest.approx(-0.0999001, rel=1e-5)
    # last period: tr = 32.5 - 27.5 = 5.0 us, tf = 37.52 - 32.5 = 5.02 us -> 1 / 10.02 us
    assert fig["f_trtf"] == pytest.approx(99800.3992, rel=1e-9)
    # two ways: (20.02 / 20.04 - 1) * 100 = -0.0998004 %
    assert fig["twoway_pct"] == pytest.approx(-0.0998004, rel=1e-5)
    # periods 10.00 and 10.02 us against 99900.0999 Hz: +0.1 % and -0.0998 %; worst +0.1 %
    assert fig["period_dev_pct"] == pytest.approx(0.1, rel=1e-6)
    # mean transient current 5.0001e-7 against 5e-7: (5.0001 / 5 - 1) * 100 = +0.002 %
    assert fig["i_tran_pct"] == pytest.approx(0.002, rel=1e-6)
    assert fig["periods"] == 2


def test_missing_output_fails_naming_the_file(tmp_path):
    missing = tmp_path / "loop.txt"
    with pytest.raises(loop.LoopError) as e:
        loop.parse_results(missing)
    assert str(missing) in str(e.value) and "missing" in str(e.value)


def test_garbled_output_fails_naming_the_file():
    case = CASES / "sizing_loop_garbled.txt"
    with pytest.raises(loop.LoopError) as e:
        loop.parse_results(case)
    assert f"{case}:6" in str(e.value)
    assert "not a 'name = number' line" in str(e.value)


@pytest.mark.parametrize("change, words", [
    (lambda t: t.replace("loop_end = 1.000000000000e+00\n", ""), ["no value for loop_end"]),
    (lambda t: t.replace("rise_3 = 2.750000000000e-05", "rise_3 = -1.00000000000e+00"),
     ["not fall_1 < rise_1"]),                                 # a failed meas prints -1
    (lambda t: t.replace("fall_4 = 3.250000000000e-05\n", ""), ["4 rising and 3 falling"]),
    (lambda t: t + "rise_2 = 1.750000000000e-05\n", ["rise_2 appears twice"]),
    (lambda t: t + "Error: measure tq failed!\n", ["not a 'name = number' line"]),
    (lambda t: t.replace("c_array = 5.000000000000e-12", "c_array = 0"), ["c_array = 0"]),
    (lambda t: t + "f_bogus = 1\n", ["unknown figure f_bogus"]),
])
def test_bad_output_fails_naming_the_file(tmp_path, change, words):
    bad = tmp_path / "loop.txt"
    bad.write_text(change(GOOD.read_text()))
    with pytest.raises(loop.LoopError) as e:
        loop.parse_results(bad, periods=2)
    assert str(bad) in str(e.value)
    for w in words:
        assert w in str(e.value)


def test_wrong_edge_count_fails():
    with pytest.raises(loop.LoopError) as e:
        loop.parse_results(GOOD, periods=6)
    assert str(GOOD) in str(e.value) and "8 expected" in str(e.value)


# ---- the frequency functions and the worst pick ------------------------------

def test_edge_count_frequency():
    # 4 rising edges at 1, 3, 5.5, 7 s: (4 - 1) / (7 - 1) = 0.5 Hz
    assert loop.f_edge_count([1.0, 3.0, 5.5, 7.0]) == pytest.approx(0.5, rel=1e-15)
    # 2 edges 0.25 s apart: 4 Hz
    assert loop.f_edge_count([2.0, 2.25]) == pytest.approx(4.0)


@pytest.mark.parametrize("edges", [[1.0], [], [1.0, 1.0], [1.0, 3.0, 2.0]])
def test_edge_count_refuses_bad_lists(edges):
    with pytest.raises(ValueError):
        loop.f_edge_count(edges)


def test_tr_tf_frequency():
    # tr = 4 - 0 = 4 s, tf = 10 - 4 = 6 s: 1 / 10 = 0.1 Hz
    assert loop.f_tr_tf(0.0, 4.0, 10.0) == pytest.approx(0.1)
    with pytest.raises(ValueError):
        loop.f_tr_tf(0.0, 12.0, 10.0)


@pytest.mark.parametrize("values, expected", [
    ([0.1, -0.3], -0.3), ([-0.3, 0.1], -0.3),        # negative worst, both orders
    ([0.2, -0.1], 0.2), ([-0.1, 0.2], 0.2),          # positive worst, both orders
    ([0.3, -0.3], -0.3), ([-0.3, 0.3], -0.3),        # equal size: the negative, both orders
    ([0.05, -0.2, 0.15], -0.2), ([0.15, -0.2, 0.05], -0.2),
])
def test_worst_pick_both_orders(values, expected):
    assert loop.worst(values) == expected


def test_eq6():
    # 1.0 / (2 * 1e6 * 5e-12 * 0.5) = 1 / 5e-6 = 200 kHz
    assert loop.f_eq6(1.0, 1e6, 5e-12, 0.5) == pytest.approx(2e5)


# ---- the deck ----------------------------------------------------------------

def test_deck_text():
    text = loop.deck_text(vin=0.5, units_r=32, l=21, units_c=24, dv=0.5)
    lines = text.splitlines()
    assert lines[0].startswith("*") and "IDEAL" in lines[0] and "cross-check only" in lines[0]
    assert ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt" in lines
    pdk = os.environ.get("PDK_ROOT")
    if pdk:
        assert pdk not in text                       # the kit by $PDK_ROOT, never its value
    assert ".temp 27" in lines
    assert sum(l.startswith("xr") and "sky130_fd_pr__res_xhigh_po_1p41 l=21 " in l
               for l in lines) == 32
    assert sum(l.startswith("xc") and "sky130_fd_pr__cap_mim_m3_1 w=10 l=10 " in l
               for l in lines) == 24
    assert "let vref1 = 0.9" in lines and "let vref2 = 0.4" in lines
    assert "while k <= 8" in lines                   # 6 periods + start-up + skipped period


@pytest.mark.parametrize("bad", [dict(units_r=0), dict(vin=0.0), dict(dv=-0.1),
                                 dict(periods=1), dict(steps=10), dict(l=0.1)])
def test_deck_refuses_bad_parameters(bad):
    params = dict(vin=0.5, units_r=32, l=21, units_c=24, dv=0.5)
    params.update(bad)
    with pytest.raises(loop.LoopError):
        loop.deck_text(**params)


# ---- ngspice -----------------------------------------------------------------

def test_missing_ngspice_fails_naming_the_deck(tmp_path, monkeypatch):
    deck = tmp_path / "loop.sp"
    deck.write_text("* empty\n.end\n")
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(loop.LoopError) as e:
        loop.run_ngspice(deck)
    assert str(deck) in str(e.value) and "ngspice is not on the PATH" in str(e.value)


def test_ngspice_error_fails_naming_the_deck(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    deck = tmp_path / "loop.sp"
    deck.write_text("* a deck ngspice refuses\nB1 a 0 v = bogus(\n.control\nop\n.endc\n.end\n")
    with pytest.raises(loop.LoopError) as e:
        loop.run_ngspice(deck, timeout=60)
    assert str(deck) in str(e.value)


def test_script_exits_nonzero_on_bad_parameters():
    p = subprocess.run([sys.executable, str(SCRIPT), "--vin", "0.5", "--units-r", "0",
                        "--l", "21", "--units-c", "24", "--dv", "0.5",
                        "--rundir", "build/sizing/loop_pytest_bad"],
                       cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert p.returncode == 2 and "--units-r" in p.stderr and p.stdout == ""


def test_real_loop_agrees_with_eq6():
    """The loop at Vin 0.5 V, 32 x l 21 um, 24 MiM units, dV 0.5 V, 4 periods
    (about 15 s on one thread).  Fails, never skips, without ngspice or the kit."""
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    worker = os.environ.get("PYTEST_XDIST_WORKER", "main")
    fig = loop.run(vin=0.5, units_r=32, l=21, units_c=24, dv=0.5, periods=4,
                   rundir=ROOT / "build" / "sizing" / f"loop_pytest_{worker}", timeout=300)
    assert fig["periods"] == 4
    assert abs(fig["err_pct"]) < 1.0
    assert abs(fig["twoway_pct"]) < 0.5
    # R and C where the kit puts them: 32 x ~31.07 kOhm, 24 x 206.045 fF
    assert fig["r_string"] == pytest.approx(32 * 31.07e3, rel=0.01)
    assert fig["c_array"] == pytest.approx(24 * 206.045e-15, rel=0.01)
