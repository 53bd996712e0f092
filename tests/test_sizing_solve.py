"""Tests of sizing/solve.py: the equations against hand calculation, the
worst pick in both orders, the minimax window on a case with a known answer,
bad inputs that must fail naming the file, and a deterministic write.  The
extraction here is made in the test (no ngspice)."""
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
import solve  # noqa: E402

LIMITS = ROOT / "signoff" / "wool.limits.toml"


def small_extract(path, drop27=False, short=False):
    """An extraction of plausible shape: R flat (sign-off set), C flat, VBE
    falling 1.85 mV/K, dVBE = Vt ln 8; the older set's R with tc1 -1.47e-3,
    tc2 2.7e-6 about 25 C; corners scale R and C by 1.15 / 1.136 (high)
    and 0.85 / 0.873 (low)."""
    T = sorted(list(range(-40, 130, 5)) + ([] if drop27 else [27]))
    t = np.array(T, float)
    vt = 1.380649e-23 * (t + 273.15) / 1.602176634e-19

    def mk(rs, cs):
        vbe = 0.66 - 1.85e-3 * (t - 27) - 1.2e-6 * (t - 27) ** 2
        d = {"r_unit": list(31068 * rs * np.ones_like(t)),
             "c_unit": list(206.045e-15 * cs * np.ones_like(t)),
             "vbe1": list(vbe), "vbe8": list(vbe - vt * math.log(8)),
             "dvbe": list(vt * math.log(8))}
        if short:
            d["vbe1"] = d["vbe1"][:-1]
        return d
    old = 30019 * (1 - 1.47e-3 * (t - 25) + 2.7e-6 * (t - 25) ** 2)
    ex = {"generated_by": "tests/test_sizing_solve.py", "kit": "sky130A", "temps": T,
          "design_current_a": 1e-6,
          "units": {"res_w": 1.41, "res_l": 21, "mim_w": 10, "mim_l": 10},
          "corners": {"tt": "tt", "ss_cold": "hh", "ss_hot": "hh", "ff_cold": "ll",
                      "ff_hot": "ll", "sf_cold": "ll", "fs_hot": "hh"},
          "data": {"tt": mk(1, 1), "hh": mk(1.15, 1.136), "ll": mk(0.85, 0.873)},
          "r_unit_older_set_tt": list(old),
          "card": {"body_tc1": -2.47e-3, "body_tc2": 2.7e-6, "head_tc1": -4.3e-4,
                   "head_tc2": -1.3e-5, "tnom": 25}}
    Path(path).write_text(json.dumps(ex))
    return path


def test_slope_solution_by_hand():
    # x p' + (1 - x) v' = -(TC_R + TC_C)  ->  x = (-TC_R - TC_C - v') / (p' - v')
    # p' = 1/300.15 = 3.3317e-3, v' = -2.8e-3, TC_R = -1.47e-3, TC_C = 0:
    # x = (1.47e-3 + 2.8e-3) / (3.3317e-3 + 2.8e-3) = 4.27e-3 / 6.1317e-3 = 0.69638
    e = solve.equations()
    S = e["symbols"]
    x = float(e["x"].subs({S["pp"]: 1 / 300.15, S["vp"]: -2.8e-3, S["tcr"]: -1.47e-3, S["tcc"]: 0}))
    assert x == pytest.approx(0.69638, abs=2e-5)


def test_eq6_by_hand():
    # f = Vin / (2 R C dV) = 0.5 / (2 x 994.2e3 x 5.2636e-12 x 0.4777) = 100.0 kHz
    e = solve.equations()
    sym = {s.name: s for s in e["eq6"].rhs.free_symbols}
    f = e["eq6"].rhs.subs({sym["V_in"]: 0.5, sym["R"]: 994.2e3, sym["C"]: 5.2636e-12,
                           sym["dV"]: 0.4777})
    assert float(f) == pytest.approx(0.5 / (2 * 994.2e3 * 5.2636e-12 * 0.4777), rel=1e-12)
    assert float(f) == pytest.approx(1.0e5, rel=2e-3)


def test_tc_fit_recovers_known_values():
    t = np.arange(-40, 126, 5.0)
    y = 3e4 * (1 - 1.47e-3 * (t - 27) + 2.7e-6 * (t - 27) ** 2)
    x0, tc1, tc2 = solve.fit_tc(t, y)
    assert x0 == pytest.approx(3e4, rel=1e-9)
    assert tc1 == pytest.approx(-1.47e-3, abs=1e-9)
    assert tc2 == pytest.approx(2.7e-6, abs=1e-10)


@pytest.mark.parametrize("values, expect", [
    ([1.0, -3.0, 2.0], -3.0),
    ([-3.0, 1.0, 2.0], -3.0),
    ([2.0, 1.0, -3.0], -3.0),
    ([0.4, -0.2], 0.4),
    ([-0.2, 0.4], 0.4),
])
def test_worst_picks_the_largest_size_in_any_order(values, expect):
    assert solve.worst(values) == expect


def test_worst_of_nothing_fails():
    with pytest.raises(solve.SizingError):
        solve.worst([])


def test_drift_eq21_sign():
    # f(T) 2 % above f(27): eq. (21) gives (f27 - fT)/f27 = -2 %
    temps = [-40, 27, 125]
    worst, errs = solve.drift_pct(temps, [1.0, 1.0, 1.02])
    assert worst == pytest.approx(-2.0)
    assert errs == pytest.approx([0.0, 0.0, -2.0])
    worst, _ = solve.drift_pct(temps, [0.99, 1.0, 1.005])
    assert worst == pytest.approx(1.0)


def test_minimax_finds_the_flat_window():
    # p = 1 + a dT, v = 1 - b dT: x = b / (a + b) makes the window flat
    t = np.arange(-40, 126, 5.0) - 27
    a, b = 3.33e-3, 2.8e-3
    x = solve.minimax_x(t + 27, np.ones_like(t), np.ones_like(t), 1 + a * t, 1 - b * t)
    assert x == pytest.approx(b / (a + b), abs=1e-6)


def test_window_taps_ratio():
    c0, s, u = solve.window_taps(0.355, 0.70, 4)
    dv = [u * (c0 + k) for k in s]
    assert dv[0] <= 0.355 + 1e-12 and dv[-1] >= 0.70 * 0.99
    steps = [dv[i + 1] / dv[i] - 1 for i in range(63)]
    assert min(steps) > 0          # monotonic
    assert max(steps) < 0.013      # the plan's step budget holds for this range


def test_missing_extract_fails(tmp_path):
    with pytest.raises(solve.SizingError) as e:
        solve.load_extract(tmp_path / "none.json")
    assert "none.json" in str(e.value)


def test_garbled_extract_fails(tmp_path):
    p = tmp_path / "bad.json"
    p.write_text('{"temps": [1, 2,\n  oops}')
    with pytest.raises(solve.SizingError) as e:
        solve.load_extract(p)
    assert "bad.json:2" in str(e.value)


def test_extract_without_27c_fails(tmp_path):
    p = small_extract(tmp_path / "e.json", drop27=True)
    with pytest.raises(solve.SizingError) as e:
        solve.load_extract(p)
    assert "27 C" in str(e.value)


def test_extract_with_a_short_list_fails(tmp_path):
    p = small_extract(tmp_path / "e.json", short=True)
    with pytest.raises(solve.SizingError) as e:
        solve.load_extract(p)
    assert "vbe1" in str(e.value)


def test_solve_is_deterministic_and_says_it_is_generated(tmp_path):
    ex = small_extract(tmp_path / "e.json")
    outs = []
    for k in range(2):
        d = tmp_path / f"run{k}"
        rc = solve.main(["--extract", str(ex), "--limits", str(LIMITS),
                         "--design", str(d / "design.json"), "--report", str(d / "sizing.md")])
        assert rc == 0
        outs.append([(d / n).read_bytes() for n in ("design.json", "sizing.md", "sizing_drift.png")])
    assert outs[0] == outs[1]
    design = json.loads(outs[0][0])
    assert list(design)[0] == "generated_by"
    assert "make sizing" in design["generated_by"]


def test_bad_input_overwrites_nothing(tmp_path):
    out = tmp_path / "design.json"
    out.write_text("keep")
    rc = solve.main(["--extract", str(tmp_path / "none.json"), "--limits", str(LIMITS),
                     "--design", str(out), "--report", str(tmp_path / "r.md")])
    assert rc == 1
    assert out.read_text() == "keep"
    assert not (tmp_path / "r.md").exists()


@pytest.mark.parametrize("off_pct, ok", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False),
                                         (100.0, False), (-50.0, False)])
def test_loop_check_within_one_percent_both_ways(off_pct, ok):
    R, C = 994e3, 4.945e-12
    f_study = 0.5 / (2 * R * C * 0.5)
    loop = {"inputs": {"vin_v": 0.5, "dv_v": 0.5, "units_r": solve.R_UNITS, "units_c": solve.C_UNITS},
            "figures": {"f_loop": f_study * (1 + off_pct / 100), "err_pct": 0, "twoway_pct": 0}}
    if ok:
        assert solve.loop_check(loop, R, C)["loop_vs_study_pct"] == pytest.approx(off_pct)
    else:
        with pytest.raises(solve.SizingError):
            solve.loop_check(loop, R, C)


def test_loop_check_with_a_missing_figure_fails():
    with pytest.raises(solve.SizingError):
        solve.loop_check({"inputs": {"vin_v": 0.5}, "figures": {}}, 1e6, 5e-12)
