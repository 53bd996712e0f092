"""benches/vco_settle.sp on an ideal stand-in whose settling is known by hand."""
import math
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run(tmp_path, params="", standin="vco_settle_standin.spice"):
    title, body = (ROOT / "benches" / "vco_settle.sp").read_text().split("\n", 1)
    (tmp_path / "run.sp").write_text(f"{title}\n.param vdd=1.8\n.temp 27\n"
                                     f".include {CASES / standin}\n{params}\n{body}")
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=300)
    figs = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)\s*$", p.stdout, re.M)}
    return figs, p.stdout + p.stderr


def hand_settle(tau, ramp):
    """Microseconds after the ramp at which 1 - exp(-t / tau) comes within 0.1 %."""
    return tau * math.log(1000) - ramp


def test_settling_by_hand(tmp_path):
    f, log = run(tmp_path)
    assert f["vco_settle"] == 1, log
    # one period is 4.69 us, and the figure is the centre of an averaged period
    assert abs(f["settle_iw_1u"] - hand_settle(5, 1)) < 1.0
    assert abs(f["settle_iw_20u"] - hand_settle(5, 20)) < 1.0
    assert f["settle_vref2_1u"] == 0 and f["settle_window_20u"] == 0
    assert abs(f["f40_1u"] - 213.0) < 0.5
    assert abs(f["first_edge_1u"] - (1e6 / 213e3 - 1)) < 0.05


def test_slow_settling_that_still_holds(tmp_path):
    f, log = run(tmp_path, ".param tau=10u")
    assert f["vco_settle"] == 1, log
    assert abs(f["settle_iw_1u"] - hand_settle(10, 1)) < 1.0


def test_settling_just_too_slow_fails(tmp_path):
    # tau 11.5 us: Iw still moves 0.011 % over the last 10 us, past the 0.005 %
    f, log = run(tmp_path, ".param tau=11.5u")
    assert f["vco_settle"] == 0, log
    assert f["drift_iw_1u"] > 0.005


def test_false_root_fails(tmp_path):
    f, log = run(tmp_path, ".param false=300")
    assert f["vco_settle"] == 0, log
    assert abs(f["false_root_1u"] - 59.0) < 0.1
    # the averages end before the false root, so Iw's figure still holds
    assert abs(f["settle_iw_1u"] - hand_settle(5, 1)) < 1.0


def test_oscillator_that_stops_fails(tmp_path):
    f, log = run(tmp_path, ".param tstop=50u")
    assert f["vco_settle"] == 0, log
    assert f["f40_1u"] == 0


def test_missing_cell_prints_no_figure(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no wool_vco here\n")
    f, log = run(tmp_path, standin=empty)
    assert "vco_settle" not in f, log
