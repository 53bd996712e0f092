import re
import shutil
import sys

import pytest

from conftest import ROOT, bench_parts, run_ngspice

sys.path.insert(0, str(ROOT / "benches"))
from spice import SPICEINIT, spice_number  # noqa: E402

CASES = ROOT / "tests" / "cases"
pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

FIGURES = ("v2i_ratio_lin", "v2i_ratio", "v2i_ratio_diff", "v2i_ratio_supply", "v2i_match",
           "v2i_leak", "v2i_idd", "v2i_idd_peak", "v2i_q_fall", "v2i_q_rise", "v2i_r_kohm",
           "v2i_ich05_na", "v2i_bias_ratio", "v2i_ich_compliance")
VHOLDS = [0.38, 1.13]
VINS = [0.1 * k for k in range(1, 11)]
CDV = 5.264e-12 * 0.478
IDEAL = ".param vos=0"
RSHUNT = 1e13    # the deck's .option rshunt, on vc as on every node


def run(tmp_path, deck, standin, params="", vhold=0.38, vdd=1.8, root=ROOT):
    title, body = bench_parts((ROOT / "benches" / deck).read_text(), root)
    # The deck sets vhold itself, and the last .param of a name wins, so the
    # value goes after the deck body as sign-off places it.
    text = (f"{title}\n.param vdd={vdd}\n.temp 27\n.include {CASES / standin}\n"
            f"{params}\n{body}\n.param vhold={vhold}\n.end\n")
    log = run_ngspice(tmp_path, text, SPICEINIT)
    figs = {k: float(v) for k, v in re.findall(r"^(v2i_\w+) = (\S+)$", log, re.M)}
    return figs, log


def spread(ratios):
    return (max(ratios) - min(ratios)) / (sum(ratios) / len(ratios)) * 100


def hand(vhold, vdd=1.8, vos=1e-3, rstr=1e6, gain=1.0, ach=0.0, bch=0.0, adis=0.0, bdis=0.0,
         cdis=0.0, rleak=1e11, cinj=10e-15, ion2=0.0, kvc=0.0, kbn=1.0, kbp=1.0):
    """The stand-in's figures, worked from its elements.

    I = (Vin + vos) / rstr, Ich = gain kch I and Idis = gain kdis I.  rleak
    draws L = vhold / rleak from vc, so the bench's source reads Ich - L
    while charging and Idis + L while discharging, and L alone with both
    switches off.  The 0.5 uA forced into vr reads rstr exactly.
    """
    leak = vhold / rleak + vhold / RSHUNT

    def drive(vin):
        return (vin + vos) / rstr

    def charge(vin, supply=vdd):
        return gain * (1 + ach * vin + bch * (supply - 1.8)) * drive(vin)

    def discharge(vin, supply=vdd):
        return gain * (1 + cdis + adis * vin + bdis * (supply - 1.8)) * drive(vin)

    # ratios as I R / Vin
    rch = [(charge(v) - leak) * rstr / v for v in VINS]
    rdis = [(discharge(v) + leak) * rstr / v for v in VINS]
    mean_ch, mean_dis = sum(rch) / 10, sum(rdis) / 10
    f = {
        "lin_ch": spread(rch),
        "lin_dis": spread(rdis),
        "diff_ch": abs(rch[9] - rch[4]) / mean_ch * 100,
        "diff_dis": abs(rdis[9] - rdis[4]) / mean_dis * 100,
        "supply_ch": abs(charge(0.5, 1.98) - charge(0.5, 1.62)) / (charge(0.5) - leak) * 100,
        "supply_dis": (abs(discharge(0.5, 1.98) - discharge(0.5, 1.62))
                       / (discharge(0.5) + leak) * 100),
    }
    f["v2i_ratio_lin"] = max(f["lin_ch"], f["lin_dis"])
    f["v2i_ratio"] = abs((mean_ch + mean_dis) / 2 - 1) * 100
    f["v2i_ratio_diff"] = max(f["diff_ch"], f["diff_dis"])
    f["v2i_ratio_supply"] = max(f["supply_ch"], f["supply_dis"])
    f["v2i_match"] = (abs((charge(0.5) - leak) - (discharge(0.5) + leak))
                      / (charge(0.5) - leak) * 100)
    f["v2i_leak"] = leak / (charge(0.1) - leak) * 100

    # Supply at Vin = 1.0 V is 1 MOhm, the driver and both copies, the idle one
    # dumped.  ib is not in it because the bench feeds ib from ground.
    # the two bias copies, each kb x half the driver's current, come from vdd too
    copies = (kbn + kbp) * 0.5 * drive(1.0)
    f["idd_ch"] = (vdd / 1e6 + drive(1.0) + charge(1.0) + discharge(1.0) + copies) * 1e6
    f["idd_dis"] = (vdd / 1e6 + drive(1.0) + charge(1.0) + ion2 + copies) * 1e6
    f["v2i_idd"] = (f["idd_ch"] + f["idd_dis"]) / 2
    f["v2i_idd_peak"] = max(f["idd_ch"], f["idd_dis"])

    # Each edge moves cinj VDD into vc, and the switches cross 1 ns after the
    # deck's edge time, which adds (Ich + Idis) x 1 ns to either edge's charge.
    edge = cinj * vdd + (charge(0.5) + discharge(0.5)) * 1e-9
    f["v2i_q_fall"] = edge / CDV * 100
    f["v2i_q_rise"] = -edge / CDV * 100

    f["v2i_r_kohm"] = rstr / 1e3
    f["v2i_ich05_na"] = (charge(0.5) - leak) * 1e9

    # bias copies k (Vin + vos) / (2 rstr) against Vin / (2 R), worst at 0.1 V
    # less what rshunt draws from each copy's 0.6 V node
    def bias(k, v):
        return abs((k * 0.5 * drive(v) - 0.6 / RSHUNT) * rstr / (0.5 * v) - 1)

    f["bias_n"] = max(bias(kbn, v) for v in VINS) * 100
    f["bias_p"] = max(bias(kbp, v) for v in VINS) * 100
    f["v2i_bias_ratio"] = max(f["bias_n"], f["bias_p"])

    # Ich at 1.62 V and Vin = 1.0 V, Vc at 0.75 V and at 1.30 V, rleak's share
    # read with it; the stand-in has no temperature
    low = charge(1.0, 1.62) - 0.75 / rleak - 0.75 / RSHUNT
    high = charge(1.0, 1.62) * (1 - kvc * 0.55) - 1.30 / rleak - 1.30 / RSHUNT
    f["v2i_ich_compliance"] = abs(high / low - 1) * 100
    return f


def knobs(params):
    out = {}
    for word in params.split()[1:]:
        name, value = word.split("=")
        out[name] = spice_number(value)
    return out


def check(figs, want, log):
    for name in FIGURES:
        assert name in figs, f"{name} not printed\n{log}"
        if name.startswith("v2i_q_"):
            assert figs[name] == pytest.approx(want[name], rel=1e-3), (name, log)
        else:
            assert figs[name] == pytest.approx(want[name], rel=1e-4, abs=1e-6), (name, log)


# FIGURES BY HAND

@pytest.mark.parametrize("vhold", VHOLDS)
def test_figures_by_hand(tmp_path, vhold):
    f, log = run(tmp_path, "v2i.sp", "v2i_standin.spice", vhold=vhold)
    check(f, hand(vhold), log)

    # vos / Vin: 1 mV x (1/0.1 + 1/0.2 + ... + 1/1.0) / 10 = 2.928968 mV/V; L cancels
    # rshunt across the string reads R 1e-7 low, so each ratio is 1e-7 lower
    assert f["v2i_ratio"] == pytest.approx(0.2928968 - 1e-5, rel=1e-5)
    # 1.8 + 1.001 x 4 uA charging, 1.8 + 1.001 x 3 uA discharging, the bias
    # copies' 1.001 uA in both
    assert f["v2i_idd_peak"] == pytest.approx(5.804, rel=1e-5)
    assert f["v2i_idd"] == pytest.approx(5.3035, rel=1e-5)
    # 2 x vhold / (100 GOhm and rshunt) on 501 nA
    assert f["v2i_match"] == pytest.approx(2 * vhold * (1 / 1e11 + 1 / RSHUNT) / 501e-9 * 100, rel=1e-3)
    # (10 fF x 1.8 V + 1.002 uA x 1 ns) / (5.264 pF x 0.478 V)
    assert f["v2i_q_fall"] == pytest.approx(0.7552, rel=0.01)
    assert f["v2i_q_rise"] == pytest.approx(-0.7552, rel=0.01)
    assert f["v2i_r_kohm"] == pytest.approx(1000.0, rel=1e-6)


@pytest.mark.parametrize("vdd", [1.62, 1.98])
def test_figures_at_a_corner_supply(tmp_path, vdd):
    params = ".param rstr=2meg gain=1.003 ach=0.001 bch=0.002 adis=-0.002 bdis=0.003 cdis=0.004"
    f, log = run(tmp_path, "v2i.sp", "v2i_standin.spice", params, vhold=1.13, vdd=vdd)
    check(f, hand(1.13, vdd=vdd, **knobs(params)), log)
    assert f["v2i_r_kohm"] == pytest.approx(2000.0, rel=1e-6)


def test_switch_charge_within_one_percent(tmp_path):
    f, log = run(tmp_path, "v2i.sp", "v2i_standin.spice")
    want = hand(0.38)
    for name in ("v2i_q_fall", "v2i_q_rise"):
        assert f[name] == pytest.approx(want[name], rel=0.01), (name, log)


# JUST PAST EACH LIMIT

LIMITS = [
    ("v2i_ratio_lin", 0.3, "ach=0.0034"),     # 0.9 a / (1 + 0.55 a)
    ("v2i_ratio", 1.0, "gain=1.0102"),        # gain - 1
    ("v2i_ratio_diff", 0.1, "ach=0.0021"),    # 0.5 a / (1 + 0.55 a)
    ("v2i_ratio_supply", 0.1, "bch=0.0028"),  # 0.36 V x b
    ("v2i_match", 1.0, "cdis=0.0102"),
    ("v2i_bias_ratio", 2.0, "kbn=1.0205"),
    ("v2i_ich_compliance", 0.05, "kvc=0.00095"),  # 0.55 V x kvc
]


@pytest.mark.parametrize("vhold", VHOLDS)
@pytest.mark.parametrize("name, limit, knob", LIMITS)
def test_just_past_the_limit(tmp_path, vhold, name, limit, knob):
    params = f"{IDEAL} {knob}"
    want = hand(vhold, **knobs(params))[name]
    assert limit < want < 1.1 * limit
    f, log = run(tmp_path, "v2i.sp", "v2i_standin.spice", params, vhold=vhold)
    assert f[name] == pytest.approx(want, rel=1e-4), log
    assert f[name] > limit


@pytest.mark.parametrize("vhold", VHOLDS)
def test_leak_just_past_the_limit(tmp_path, vhold):
    # L = 102 pA on 100 nA at Vin = 0.1 V, rshunt's share included
    rleak = vhold / (102e-12 - vhold / RSHUNT)
    params = f"{IDEAL} rleak={rleak:.6e}"
    want = hand(vhold, vos=0, rleak=rleak)["v2i_leak"]
    assert want == pytest.approx(0.102 / (1 - 0.00102), rel=1e-6)
    f, log = run(tmp_path, "v2i.sp", "v2i_standin.spice", params, vhold=vhold)
    assert f["v2i_leak"] == pytest.approx(want, rel=1e-4), log
    assert f["v2i_leak"] > 0.1


# THE LARGER OF TWO

LARGER = [
    ("v2i_ratio_lin", "lin_ch", "lin_dis", "ach=0.004 adis=0.002"),
    ("v2i_ratio_lin", "lin_ch", "lin_dis", "ach=0.002 adis=0.004"),
    ("v2i_ratio_diff", "diff_ch", "diff_dis", "ach=0.004 adis=0.002"),
    ("v2i_ratio_diff", "diff_ch", "diff_dis", "ach=0.002 adis=0.004"),
    ("v2i_ratio_supply", "supply_ch", "supply_dis", "bch=0.002 bdis=0.001"),
    ("v2i_ratio_supply", "supply_ch", "supply_dis", "bch=0.001 bdis=0.002"),
    ("v2i_bias_ratio", "bias_n", "bias_p", "kbn=1.01 kbp=0.985"),
    ("v2i_bias_ratio", "bias_n", "bias_p", "kbn=0.995 kbp=1.012"),
    ("v2i_idd_peak", "idd_ch", "idd_dis", "ion2=0"),
    ("v2i_idd_peak", "idd_ch", "idd_dis", "ion2=2u"),
]


@pytest.mark.parametrize("name, one, other, knob", LARGER)
def test_larger_of_two(tmp_path, name, one, other, knob):
    params = f"{IDEAL} {knob}"
    want = hand(0.38, **knobs(params))
    assert abs(want[one] - want[other]) > 0.1 * max(want[one], want[other])
    f, log = run(tmp_path, "v2i.sp", "v2i_standin.spice", params)
    assert f[name] == pytest.approx(max(want[one], want[other]), rel=1e-4), log


# SENTINELS

@pytest.mark.parametrize("standin, params", [
    ("v2i_stuck.spice", ""),
    ("v2i_standin.spice", ".param vos=6m"),      # every point 6 mV off
    ("v2i_standin.spice", ".param vos=-6m"),
    ("v2i_standin.spice", ".param vosdis=6m"),   # discharging only
    ("v2i_standin.spice", ".param vtop=0.99"),   # Vin = 1.0 V only
    ("v2i_standin.spice", ".param rstr=500"),    # the string under 1 kOhm
])
def test_failed_solution_prints_no_figures(tmp_path, standin, params):
    f, log = run(tmp_path, "v2i.sp", standin, params)
    assert not f, f"figures printed for a failed solution: {f}\n{log}"
    assert "no figure is printed" in log


@pytest.mark.parametrize("params", [".param vddmin=1.7", ".param vddmin=1.7 vddmax=1.9"])
def test_failed_solution_at_a_supply_end_prints_no_figures(tmp_path, params):
    f, log = run(tmp_path, "v2i.sp", "v2i_standin.spice", params)
    assert not f, f"figures printed for a failed solution: {f}\n{log}"


def test_offset_inside_the_sentinel_prints_figures(tmp_path):
    f, log = run(tmp_path, "v2i.sp", "v2i_standin.spice", ".param vos=4m")
    check(f, hand(0.38, vos=4e-3), log)


# OFFSET DECK

@pytest.mark.parametrize("vhold", VHOLDS)
@pytest.mark.parametrize("params, vos", [("", 1.0), (".param vos=-0.7m", -0.7),
                                         (".param vos=49m", 49.0)])
def test_offset_deck(tmp_path, vhold, params, vos):
    f, log = run(tmp_path, "v2i_vos.sp", "v2i_standin.spice", params, vhold=vhold)
    assert f["v2i_vos"] == pytest.approx(vos, abs=1e-4), log


@pytest.mark.parametrize("standin, params", [("v2i_stuck.spice", ""),
                                             ("v2i_standin.spice", ".param vos=51m")])
def test_offset_deck_failed_solution(tmp_path, standin, params):
    f, log = run(tmp_path, "v2i_vos.sp", standin, params)
    assert "v2i_vos" not in f, log
    assert "no figure is printed" in log


@pytest.mark.parametrize("deck", ["v2i.sp", "v2i_vos.sp"])
def test_conditions_missing_prints_no_figures(tmp_path, deck):
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    f, log = run(tmp_path, deck, "v2i_standin.spice", root=root)
    assert not f, log
    assert "conditions.inc" in log
