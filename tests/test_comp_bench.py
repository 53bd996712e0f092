"""The comp decks on ideal stand-ins whose figures are known by hand."""
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run(tmp_path, deck, standin, params=""):
    title, body = (ROOT / "benches" / deck).read_text().split("\n", 1)
    text = (f"{title}\n.param vdd=1.8\n.temp 27\n.include {CASES / standin}\n"
            f"{params}\n{body}")
    (tmp_path / "run.sp").write_text(text)
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=300)
    figs = {k: float(v) for k, v in re.findall(r"^(comp_\w+) = (\S+)$", p.stdout, re.M)}
    return figs, p.stdout + p.stderr


@pytest.mark.parametrize("cell, vos", [("n", 1.0), ("p", -1.0)])
def test_figures_by_hand(tmp_path, cell, vos):
    f, log = run(tmp_path, f"comp_{cell}.sp", "comp_standin.spice")
    td = f["comp_td_fs"]
    assert abs(td - 20.0) < 0.5, log                              # the 20 ns line
    assert abs(f["comp_td_half"] - 20.0) < 0.5
    assert abs(f["comp_share_fs"] - 4 * td * 1e-9 * 200e3 * 100) < 1e-3
    assert abs(f["comp_share_fs"] - 1.6) < 0.04                   # 4 x 20 ns x 200 kHz
    assert abs(f["comp_share_diff"] - 0.8) < 0.04                 # half of it at 100 kHz
    assert f["comp_share_supply"] < 0.01 and f["comp_share_temp"] < 0.01
    assert abs(f["comp_vth_supply"] - 0.036) < 0.002              # 0.1 mV/V x 0.36 V
    assert abs(f["comp_vos"] - vos) < 0.01
    assert abs(f["comp_cin"] - 15.0) < 0.1
    assert abs(f["comp_idd_on"] - 2.8) < 0.01                     # 1.8 uA + 1 uA
    assert abs(f["comp_idd"] - (1.8 + 1.0 * 2 * td * 1e-9 / 5e-6)) < 1e-3


@pytest.mark.parametrize("cell", ["n", "p"])
@pytest.mark.parametrize("m", [".param mup=0.3 mdown=0", ".param mup=0 mdown=0.3"])
def test_cin_takes_the_larger_way(tmp_path, cell, m):
    # one way draws 15 fF x 0.45/0.75 = 9 fF a volt, the other 15 fF
    f, log = run(tmp_path, f"comp_{cell}.sp", "comp_standin.spice", m)
    assert abs(f["comp_cin"] - 15.0) < 0.1, log


@pytest.mark.parametrize("cell", ["n", "p"])
def test_slower_comparator_moves_the_shares(tmp_path, cell):
    # 25.1 ns: just past the 2 % of comp_share_fs
    f, log = run(tmp_path, f"comp_{cell}.sp", "comp_standin.spice", ".param td0=25.1n")
    assert f["comp_share_fs"] > 2.0, log
    assert abs(f["comp_td_fs"] - 25.1) < 0.5


@pytest.mark.parametrize("cell", ["n", "p"])
def test_offset_deck(tmp_path, cell):
    f, log = run(tmp_path, f"comp_{cell}_vos.sp", "comp_standin.spice")
    assert abs(f["comp_vos"] - (1.0 if cell == "n" else -1.0)) < 0.01, log


@pytest.mark.parametrize("deck", ["comp_n.sp", "comp_p.sp", "comp_n_vos.sp", "comp_p_vos.sp"])
def test_stuck_comparator_prints_no_figures(tmp_path, deck):
    f, log = run(tmp_path, deck, "comp_stuck.spice")
    assert "Error" in log or "error" in log
    for name in ("comp_share_fs", "comp_share_diff", "comp_vos", "comp_vth_supply"):
        if name in f:
            # a figure printed anyway must not be a plausible number
            pytest.fail(f"{deck}: {name} = {f[name]} printed although out never switched")


@pytest.mark.parametrize("cell", ["n", "p"])
def test_threshold_that_moves_inside_the_supply_passes_window(tmp_path, cell):
    # 40 mV/V: 7.2 mV from 1.80 to 1.62 V and to 1.98 V, inside the +-10 mV
    f, log = run(tmp_path, f"comp_{cell}.sp", "comp_standin.spice", ".param kv=40m")
    assert abs(f["comp_vth_supply"] - 14.4) < 0.01, log


@pytest.mark.parametrize("cell", ["n", "p"])
def test_threshold_that_leaves_the_supply_passes_window_prints_nothing(tmp_path, cell):
    # 60 mV/V: 10.8 mV, just past the +-10 mV that those passes sweep
    f, log = run(tmp_path, f"comp_{cell}.sp", "comp_standin.spice", ".param kv=60m")
    assert "comp_vth_supply" not in f and "comp_share_fs" not in f, log
