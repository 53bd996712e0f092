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


def older_r(l, t, tnom=27.0):
    end, body = solve.older_parts(l)
    d = np.asarray(t, float) - tnom
    return end + body * (1 - 1.47e-3 * d + 2.7e-6 * d * d)


def small_extract(path, drop27=False, short=False, head_off=0.0, drop=None):
    # R flat in the sign-off set, C flat, VBE falling 1.85 mV/K, dVBE = Vt ln 8;
    # the older set as its model: an end without TC and a body with tc1 -1.47e-3,
    # tc2 2.7e-6 about 27 C; corners scale R and C by 1.15 / 1.136 and 0.85 / 0.873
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
    head_check = {"l_um": {"r_short": 6.0, "r_long": 45.0},
                  "r_short": list(older_r(6.0, t) * (1 + head_off)),
                  "r_long": list(older_r(45.0, t))}
    ex = {"generated_by": "tests/test_sizing_solve.py", "kit": "sky130A", "temps": T,
          "design_current_a": 1e-6,
          "units": {"res_w": 1.41, "res_l": 21, "mim_w": 10, "mim_l": 10},
          "corners": {"tt": "tt", "ss_cold": "hh", "ss_hot": "hh", "ff_cold": "ll",
                      "ff_hot": "ll", "sf_cold": "ll", "fs_hot": "hh"},
          "data": {"tt": mk(1, 1), "hh": mk(1.15, 1.136), "ll": mk(0.85, 0.873)},
          "r_unit_older_set_tt": list(older_r(21.0, t)),
          "head_check_older_set_tt": head_check,
          "older_set": {"tc1": -1.47e-3, "tc2": 2.7e-6, "tnom": 27.0},
          "card": {"body_tc1": -2.47e-3, "body_tc2": 2.7e-6, "head_tc1": -4.3e-4,
                   "head_tc2": -1.3e-5, "tnom": 25}}
    if drop:
        del ex[drop]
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


# RESISTOR PARTITION

def test_device_resistance_by_hand():
    # heads 2 x 188.2 / (1.354 + 1.41) = 136.18 ohm, body 2000 (21 - 0.0592) / 1.354 = 30931.8 ohm
    assert solve.r_of_l(21.0) == pytest.approx(136.18 + 30931.8, abs=0.2)
    # older set: end -46.62/1.41^2 + 331.73/1.41 + 20.576 = 232.40 ohm, body 2000 x 6 / 1.41
    end, body = solve.older_parts(6.0)
    assert end == pytest.approx(232.40, abs=0.01)
    assert end + body == pytest.approx(8742.9, abs=0.2)      # ngspice, older set, l = 6 um
    assert solve.l_of_r(solve.r_of_l(13.37)) == pytest.approx(13.37, abs=1e-9)


def test_head_share_is_the_older_sets():
    # 232.4 / (232.4 + 2000 l / 1.41) = 2 % at l = 8.028 um
    assert solve.head_share(8.0) == pytest.approx(0.020069, abs=2e-6)
    assert solve.head_share(8.06) < 0.02 < solve.head_share(8.0)


def test_long_resistor_fewest_devices_on_grid():
    dev = solve.long_resistor("r2", 1.463e6)
    assert dev["count"] == 7                                # 1.463 M / 221.6 k (l = 150 um) = 6.6
    assert dev["l_um"] <= solve.L_LONG_MAX
    assert round(dev["l_um"] / solve.GRID, 6) == round(dev["l_um"] / solve.GRID)
    assert solve.device_ohm(dev) == pytest.approx(1.463e6, rel=2e-4)


def test_tap_string_equal_ratio():
    q, lengths, taps = solve.tap_string(874.8e3, 2090.5e3)
    assert q - 1 == pytest.approx((2090.5 / 874.8) ** (1 / 63) - 1, rel=1e-12)
    steps = [taps[k + 1] / taps[k] - 1 for k in range(63)]
    assert max(steps) - min(steps) < 2e-5
    assert taps[-1] >= 2090.5e3
    assert len(lengths) == 63


def geometric(lo, steps):
    taps = [lo]
    for s in steps:
        taps.append(taps[-1] * (1 + s))
    return taps


def base_devices(l_seg=12.0):
    return ([{"name": "r1", "count": 2, "l_um": 41.835, "long": True}]
            + [{"name": f"seg{k:02d}", "count": 1, "l_um": l_seg} for k in range(1, 64)])


@pytest.mark.parametrize("step, ok", [(0.01399, True), (0.01401, False)])
def test_check_partition_step_limit(step, ok):
    taps = geometric(1e6, [step] * 63)
    args = (base_devices(), taps, 1e6 * 1e-6, taps[-1] * 1e-6, 1e-6)
    if ok:
        solve.check_partition(*args)
    else:
        with pytest.raises(solve.SizingError, match="code step"):
            solve.check_partition(*args)


@pytest.mark.parametrize("second, ok", [(0.013899, True), (0.013901, False)])
def test_check_partition_step_spread(second, ok):
    # 1.38 % and the second value alternate: spread 0.99e-4 passes, 1.01e-4 fails
    taps = geometric(1e6, [0.0138 if k % 2 else second for k in range(63)])
    args = (base_devices(), taps, 1.0, taps[-1] * 1e-6, 1e-6)
    if ok:
        solve.check_partition(*args)
    else:
        with pytest.raises(solve.SizingError, match="spread"):
            solve.check_partition(*args)


@pytest.mark.parametrize("l_seg, ok", [(8.06, True), (8.0, False)])
def test_check_partition_head_share_limit(l_seg, ok):
    taps = geometric(1e6, [0.0139] * 63)
    args = (base_devices(l_seg), taps, 1.0, taps[-1] * 1e-6, 1e-6)
    if ok:
        solve.check_partition(*args)
    else:
        with pytest.raises(solve.SizingError, match="head share"):
            solve.check_partition(*args)


@pytest.mark.parametrize("lo, hi, match", [
    (1.0, None, None), (0.9999, None, "lowest"), (1.0, 1.0001, "highest")])
def test_check_partition_range(lo, hi, match):
    taps = geometric(1e6, [0.0139] * 63)
    hi = taps[-1] * 1e-6 * (hi or 1.0)
    args = (base_devices(), taps, lo, hi, 1e-6)
    if match is None:
        solve.check_partition(*args)
    else:
        with pytest.raises(solve.SizingError, match=match):
            solve.check_partition(*args)


@pytest.mark.parametrize("extra, ok", [(185, True), (186, False)])
def test_check_partition_count_limit(extra, ok):
    # 2 + 63 + extra devices: 250 passes, 251 fails
    devices = base_devices() + [{"name": "rvi", "count": extra, "l_um": 21.0}]
    taps = geometric(1e6, [0.0139] * 63)
    args = (devices, taps, 1.0, taps[-1] * 1e-6, 1e-6)
    if ok:
        solve.check_partition(*args)
    else:
        with pytest.raises(solve.SizingError, match="251 resistor devices"):
            solve.check_partition(*args)


@pytest.mark.parametrize("l_long, ok", [(10.0, True), (9.995, False)])
def test_check_partition_body_limit(l_long, ok):
    devices = base_devices()
    devices[0]["l_um"] = l_long
    taps = geometric(1e6, [0.0139] * 63)
    args = (devices, taps, 1.0, taps[-1] * 1e-6, 1e-6)
    if ok:
        solve.check_partition(*args)
    else:
        with pytest.raises(solve.SizingError, match="under 10 um"):
            solve.check_partition(*args)


def test_window_current_by_hand():
    # q = (0.7317 / 0.3062)^(1/63) = 1.013925; lowest segment 0.3062 / Iw x 0.013925:
    # 400 nA gives 10.66 kohm, l = 7.35 um, head share 2.18 %; 350 nA gives 12.18 kohm, 1.95 %
    assert solve.window_iw(0.3062, 0.7317) == pytest.approx(350e-9)


def test_head_share_error_by_hand():
    t = np.array([-40.0, 27.0, 125.0])
    p = np.array([0.8, 1.0, 1.3])
    v = np.array([1.2, 1.0, 0.7])
    ones = np.ones(3)
    err = solve.head_share_error(t, 0.7, p, v, ones * 1.01, ones * 1.01, ones * 1.01)
    assert np.allclose(err, 0.0)
    # only the PTAT resistor 1 % high at every T: window falls by x (1 - 1/1.01) where p = v = 1
    err = solve.head_share_error(t, 0.7, ones, ones, ones * 1.01, ones, ones)
    assert err == pytest.approx(-0.7 * (1 - 1 / 1.01) * ones)
    # the string alone 0.1 % high
    err = solve.head_share_error(t, 0.7, p, v, ones, ones, ones * 1.001)
    assert err == pytest.approx(0.001 * ones)


def test_solve_partition_of_small_extract(tmp_path):
    ex = solve.load_extract(small_extract(tmp_path / "e.json"))
    design, *_ = solve.solve(ex, solve.load_limits(LIMITS))
    pa, tr = design["partition"], design["trim"]
    assert pa["count"] <= solve.COUNT_MAX
    assert len(pa["taps"]) == 64
    assert tr["worst_step"] - tr["least_step"] <= solve.STEP_SPREAD_MAX
    assert all(dev["head_share"] <= solve.HEAD_SHARE_MAX for dev in pa["devices"])
    assert tr["lowest_v"] <= tr["dv_low_v"] and tr["highest_v"] >= tr["dv_high_v"]
    assert set(design["head_share_tc_error_pct"]["older"]) == {"0", "32", "63"}


def test_head_model_off_the_ngspice_run_fails(tmp_path):
    ex = solve.load_extract(small_extract(tmp_path / "e.json", head_off=1e-3))
    with pytest.raises(solve.SizingError, match="head model: r_short"):
        solve.solve(ex, solve.load_limits(LIMITS))


@pytest.mark.parametrize("key", ["head_check_older_set_tt", "older_set"])
def test_extract_without_the_older_set_fails(tmp_path, key):
    p = small_extract(tmp_path / "e.json", drop=key)
    with pytest.raises(solve.SizingError) as e:
        solve.load_extract(p)
    assert key in str(e.value) and "e.json" in str(e.value)
