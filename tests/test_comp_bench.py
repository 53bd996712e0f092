"""The comp decks on ideal stand-ins whose figures are known by hand."""
import math
import re
import shutil
import sys

import pytest

from conftest import ROOT, bench_parts, run_ngspice

sys.path.insert(0, str(ROOT / "benches"))
from spice import SPICEINIT  # noqa: E402

CASES = ROOT / "tests" / "cases"
pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run(tmp_path, deck, standin, params="", root=ROOT, temp=27, text=None):
    title, body = bench_parts(text or (ROOT / "benches" / deck).read_text(), root)
    # The last .param of a name wins, so the test's own go after the deck body.
    run_deck = (f"{title}\n.param vdd=1.8\n.temp {temp}\n.include {CASES / standin}\n"
                f"{body}\n{params}\n.end\n")
    log = run_ngspice(tmp_path, run_deck, SPICEINIT)
    figs = {k: float(v) for k, v in re.findall(r"^(comp_\w+) = (\S+)$", log, re.M)}
    return figs, log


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


@pytest.mark.parametrize("cell", ["n", "p"])
@pytest.mark.parametrize("shift, found", [(0.19, True), (0.21, False)])
def test_offset_deck_reaches_200_mv(tmp_path, cell, shift, found):
    # a sample's offset of 190 mV (1 mV + vib I(ib)) is measured; 210 mV lies
    # past the first sweep, so nothing is printed
    vib = (shift - 1e-3) / (0.5 / R_FS + 40e-9)
    f, log = run(tmp_path, f"comp_{cell}_vos.sp", "comp_standin.spice", f".param vib={vib:g}")
    if found:
        assert f["comp_vos"] == pytest.approx((1 if cell == "n" else -1) * shift * 1e3, abs=0.02), log
    else:
        assert "comp_vos" not in f, log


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


# BIAS OF EACH RAMP

R_FS = 994.17e3
LAW = {"ratio": 0.5, "floor": 40e-9, "ptat": True}
VIB = 10e3                      # threshold shift per ampere of ib
LAG_CHARGE = 10e-15             # the stand-in's lag, crossing VDD/2 after ln 2 x 10 fC / I(ib)
TEMPS = [-40, -10, 27, 60, 90, 125]
BIAS_STANDIN = f".param lag=1 vib={VIB:g}"


def bias(vin, temp, ratio, floor, ptat):
    return ratio * vin / R_FS + floor * ((temp + 273.15) / 300.15 if ptat else 1.0)


def by_hand(cell, temp=27, **law):
    """td, shares and offset of the lag stand-in under the bias law LAW."""
    law = LAW | law
    sign = 1 if cell == "n" else -1

    def td(vin, t):
        return 20e-9 + math.log(2) * LAG_CHARGE / bias(vin, t, **law)

    half = [4 * td(0.5, t) * 100e3 * 100 for t in TEMPS]
    share_fs = 4 * td(1.0, temp) * 200e3 * 100
    return {
        "comp_td_fs": td(1.0, temp) * 1e9,
        "comp_td_half": td(0.5, temp) * 1e9,
        "comp_share_fs": share_fs,
        "comp_share_diff": abs(share_fs - 4 * td(0.5, temp) * 100e3 * 100),
        "comp_share_temp": max(half) - min(half),
        "comp_vos": sign * (1e-3 + VIB * bias(1.0, temp, **law)) * 1e3,
        "comp_ib_fs": bias(1.0, temp, **law) * 1e6,
        "comp_ib_half": bias(0.5, temp, **law) * 1e6,
    }


# The lag's exponential is sampled at 0.5 ns steps, and the deck's own td
# reads within about 0.15 ns of the line's 20 ns.
TOLERANCE = {"comp_td_fs": 0.3, "comp_td_half": 0.3, "comp_share_fs": 0.03,
             "comp_share_diff": 0.03, "comp_share_temp": 0.005, "comp_vos": 0.01,
             "comp_ib_fs": 1e-5, "comp_ib_half": 1e-5}


def check_bias(figs, want, log):
    for name, tolerance in TOLERANCE.items():
        assert name in figs, f"{name} not printed\n{log}"
        assert figs[name] == pytest.approx(want[name], abs=tolerance), (name, want[name], log)


def test_hand_figures_tell_the_laws_apart():
    right = by_hand("n")
    assert by_hand("n", ratio=1.0)["comp_td_half"] < right["comp_td_half"] - 5
    assert by_hand("n", floor=80e-9)["comp_td_fs"] < right["comp_td_fs"] - 0.6
    assert right["comp_share_temp"] > 0.06
    assert by_hand("n", ptat=False)["comp_share_temp"] == 0


@pytest.mark.parametrize("cell", ["n", "p"])
def test_each_ramp_has_the_bias_of_its_vin(tmp_path, cell):
    # 543 nA and 291 nA at 27 C: td 32.77 and 43.78 ns, a threshold 5.43 and
    # 2.91 mV off, so a ramp timed from the other bias's threshold is 26 ns out
    f, log = run(tmp_path, f"comp_{cell}.sp", "comp_standin.spice", BIAS_STANDIN)
    want = by_hand(cell)
    assert want["comp_ib_fs"] == pytest.approx(0.542932, abs=1e-6)
    assert want["comp_ib_half"] == pytest.approx(0.291466, abs=1e-6)
    check_bias(f, want, log)
    assert f["comp_vth_supply"] == pytest.approx(0.036, abs=0.002)


@pytest.mark.parametrize("cell", ["n", "p"])
def test_bias_at_a_hot_corner(tmp_path, cell):
    f, log = run(tmp_path, f"comp_{cell}.sp", "comp_standin.spice", BIAS_STANDIN, temp=125)
    check_bias(f, by_hand(cell, temp=125), log)


@pytest.mark.parametrize("cell", ["n", "p"])
@pytest.mark.parametrize("temp", [27, 125])
def test_offset_deck_at_the_full_scale_bias(tmp_path, cell, temp):
    f, log = run(tmp_path, f"comp_{cell}_vos.sp", "comp_standin.spice", BIAS_STANDIN, temp=temp)
    assert f["comp_vos"] == pytest.approx(by_hand(cell, temp=temp)["comp_vos"], abs=0.01), log


PTAT = "const.ib_floor * (const.ts + 273.15) / const.ib_tnom"
WRONG = [
    ("ratio doubled", ".param ib_ratio=1", "", {"ratio": 1.0}),
    ("floor doubled", ".param ib_floor=80n", "", {"floor": 80e-9}),
    ("floor not PTAT", "", "const.ib_floor", {"ptat": False}),
]


@pytest.mark.parametrize("cell", ["n", "p"])
@pytest.mark.parametrize("case, params, floor, law", WRONG, ids=[w[0] for w in WRONG])
def test_wrong_bias_is_caught(tmp_path, cell, case, params, floor, law):
    text = (ROOT / "benches" / f"comp_{cell}.sp").read_text()
    if floor:
        assert text.count(PTAT) == 1
        text = text.replace(PTAT, floor)
    f, log = run(tmp_path, f"comp_{cell}.sp", "comp_standin.spice", f"{BIAS_STANDIN}\n{params}",
                 text=text)
    check_bias(f, by_hand(cell, **law), log)
    with pytest.raises(AssertionError):
        check_bias(f, by_hand(cell), log)


# CONDITIONS FILE

def conditions_root(tmp_path, edit=None):
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    if edit:
        text = (ROOT / "benches" / "conditions.inc").read_text()
        (root / "benches" / "conditions.inc").write_text(edit(text))
    return root


@pytest.mark.parametrize("deck", ["comp_n.sp", "comp_p.sp", "comp_n_vos.sp", "comp_p_vos.sp"])
def test_conditions_missing_prints_no_figures(tmp_path, deck):
    f, log = run(tmp_path, deck, "comp_standin.spice", root=conditions_root(tmp_path))
    assert not f, log
    assert "conditions.inc" in log


def drop_floor(text):
    assert ".param ib_floor = 40n\n" in text
    return text.replace(".param ib_floor = 40n\n", "")


def garble_r(text):
    assert "ib_r = 994.17k" in text
    return text.replace("ib_r = 994.17k", "ib_r = kohm")


@pytest.mark.parametrize("deck", ["comp_n.sp", "comp_n_vos.sp"])
@pytest.mark.parametrize("edit", [drop_floor, garble_r])
def test_conditions_garbled_prints_no_figures(tmp_path, deck, edit):
    f, log = run(tmp_path, deck, "comp_standin.spice", root=conditions_root(tmp_path, edit))
    assert not f, log
