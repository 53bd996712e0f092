import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "vco.py"
TINY = CASES / "vco_tiny.spice"

spec = importlib.util.spec_from_file_location("vco_bench", BENCH)
vco = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vco)

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None,
                                   reason="ngspice is not installed")


# ---- linearity ---------------------------------------------------------------

def test_linearity_of_a_line_is_zero():
    vins = [0.1, 0.3, 0.5, 0.75, 1.0]
    assert vco.linearity_pct_fs(vins, [200e3 * v + 1e3 for v in vins]) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("bump, over", [(2.97e3, False), (3.03e3, True)])
def test_linearity_by_hand_either_side_of_the_limit(bump, over):
    # points 0, 0.5, 1.0 V with f(0.5) lifted by d: the line is 200k Vin + d/3,
    # the largest residual 2d/3 at 0.5 V, over f(1.0) = 200 kHz
    got = vco.linearity_pct_fs([0.0, 0.5, 1.0], [0.0, 100e3 + bump, 200e3])
    assert got == pytest.approx(2 * bump / 3 / 200e3 * 100, rel=1e-9)
    assert (got > 1.0) is over


def test_linearity_scales_by_f_at_the_largest_vin_in_any_order():
    a = vco.linearity_pct_fs([0.0, 0.5, 1.0], [0.0, 103e3, 200e3])
    b = vco.linearity_pct_fs([1.0, 0.0, 0.5], [200e3, 0.0, 103e3])
    assert a == pytest.approx(b, rel=1e-12) == pytest.approx(1.0, rel=1e-9)


def test_linearity_needs_three_points():
    with pytest.raises(vco.BenchError):
        vco.linearity_pct_fs([0.5, 1.0], [100e3, 200e3])
    with pytest.raises(vco.BenchError):
        vco.linearity_pct_fs([0.5, 0.5, 0.5], [1.0, 2.0, 3.0])


# ---- two ways -------------------------------------------------------------------

def test_two_ways_picks_the_largest_in_both_orders():
    p1, p2 = {"f": 100.0, "f2": 100.4}, {"f": 200.0, "f2": 199.0}
    want = (200.0 / 199.0 - 1) * 100               # 0.5025 %, just past 0.5
    assert vco.twoway_pct([p1, p2]) == pytest.approx(want)
    assert vco.twoway_pct([p2, p1]) == pytest.approx(want)
    assert want > 0.5
    assert vco.twoway_pct([{"f": 200.0, "f2": 199.01}]) < 0.5


def test_two_ways_of_nothing_fails():
    with pytest.raises(vco.BenchError):
        vco.twoway_pct([])


def measures(tag="p", t0=1e-6, tdis=2e-6, tchg=3e-6, lag=1e-9):
    """The measures of one point with q high for TDIS and low for TCHG."""
    r1, f1 = t0, t0 + tdis
    r2 = f1 + tchg
    return {f"{tag}_q_r1": r1, f"{tag}_q_f1": f1, f"{tag}_q_r2": r2,
            f"{tag}_qb_f1": r1 + lag, f"{tag}_qb_r1": f1 + lag, f"{tag}_qb_f2": r2 + lag,
            f"{tag}_fout_r1": r1 + 2 * lag, f"{tag}_fout_r2": r2 + 2 * lag,
            f"{tag}_vpk": 0.9, f"{tag}_vvl": 0.4, f"{tag}_vr1": 0.89, f"{tag}_vr2": 0.41,
            f"{tag}_ivdd": -12e-6}


def test_point_figures_by_hand():
    fig = vco.point_figures(measures(), "p")
    assert fig["f"] == pytest.approx(1 / 5e-6, rel=1e-12)
    assert fig["f2"] == pytest.approx(1 / 5e-6, rel=1e-12)
    assert fig["idd"] == pytest.approx(12e-6)        # the source's current is negative
    assert fig["edges"] == [1e-6, 3e-6, 6e-6]
    assert (fig["vr1"], fig["vr2"]) == (0.89, 0.41)


def test_point_figures_two_ways_differ_when_qb_lags_on_one_edge():
    m = measures()
    m["p_qb_f2"] += 50e-9                              # qb falls 50 ns late
    fig = vco.point_figures(m, "p")
    assert fig["f2"] == pytest.approx(1 / 5.05e-6, rel=1e-12)
    assert fig["f"] == pytest.approx(1 / 5e-6, rel=1e-12)


def test_point_figures_out_of_order_fails():
    m = measures()
    m["p_fout_r2"], m["p_fout_r1"] = m["p_fout_r1"], m["p_fout_r2"]
    with pytest.raises(vco.BenchError):
        vco.point_figures(m, "p")


def test_point_figures_missing_measure_fails():
    m = measures()
    del m["p_qb_f2"]
    with pytest.raises(KeyError):
        vco.point_figures(m, "p")


# ---- eq. (6) --------------------------------------------------------------------

def test_eq6_hand_calculation():
    # 1 V / (2 x 1 MOhm x 5 pF x 0.5 V) = 200 kHz
    assert vco.eq6_freq(1.0, 1e6, 5e-12, 0.9, 0.4) == pytest.approx(200e3, rel=1e-12)
    # a halved capacitor doubles it
    assert vco.eq6_freq(1.0, 1e6, 2.5e-12, 0.9, 0.4) == pytest.approx(400e3, rel=1e-12)


def test_eq6_against_the_tt_schematic_run():
    # signoff sim transfer --corner tt --schematic of 2026-12-25: R 0.9939 MOhm,
    # C 4.9451 pF, Vc 0.90074 / 0.39403 V at Vin 1.0 V; by hand
    # 1 / (2 x 0.9939e6 x 4.9451e-12 x 0.50671) = 200.77 kHz
    assert vco.eq6_freq(1.0, 0.9939e6, 4.9451e-12, 0.90074, 0.39403) / 1e3 == \
        pytest.approx(200.77, abs=0.02)


def test_overshoot_by_hand_and_its_sense():
    # Vc turns 10 mV over Vref1 and 6 mV under Vref2: 8 mV on average
    point = {"vpk": 0.91, "vr1": 0.90, "vr2": 0.40, "vvl": 0.394}
    assert vco.overshoot_mv(point) == pytest.approx(8.0, abs=1e-9)
    # turning before the thresholds reads negative
    point = {"vpk": 0.89, "vr1": 0.90, "vr2": 0.40, "vvl": 0.406}
    assert vco.overshoot_mv(point) == pytest.approx(-8.0, abs=1e-9)


def test_eq6_swapped_thresholds_fail():
    with pytest.raises(vco.BenchError):
        vco.eq6_freq(1.0, 1e6, 5e-12, 0.4, 0.9)
    with pytest.raises(vco.BenchError):
        vco.eq6_freq(1.0, 0.0, 5e-12, 0.9, 0.4)


@pytest.mark.parametrize("vals, want", [([-3.01, 1.5], -3.01), ([1.5, -3.01], -3.01),
                                         ([2.0, -1.0, 2.9], 2.9), ([-2.0, 2.0], -2.0)])
def test_signed_largest_both_orders(vals, want):
    assert vco.signed_largest(vals) == want


def test_signed_largest_of_nothing_fails():
    with pytest.raises(vco.BenchError):
        vco.signed_largest([])


# ---- the trim search ------------------------------------------------------------

TAPS = [0.70 + 0.0065 * k for k in range(64)]      # tap 32 is 0.908 V


def test_pair_model_by_hand():
    a, td = vco.pair_model(10.2e-6, 5.2e-6)          # A 5 us, td 0.2 us
    assert a == pytest.approx(5e-6) and td == pytest.approx(0.2e-6)


def test_pair_model_rising_period_fails():
    with pytest.raises(vco.BenchError):
        vco.pair_model(5e-6, 5.2e-6)


def test_trim_search_by_hand():
    # f at code 32 is 208 kHz and 104 kHz with no delay: the window must grow
    # by 1.04, from 0.508 V to 0.52832 V, tap 0.92832 V: code 35.13, so 35
    code, e05, e10 = vco.trim_search(TAPS, 0.40, 1 / 104e3, 1 / 208e3)
    assert code == 35
    w = (TAPS[35] - 0.40) / (TAPS[32] - 0.40)
    assert e10 == pytest.approx((1.04 / w - 1) * 100, rel=1e-9)
    assert e05 == pytest.approx(e10, rel=1e-9)


def test_trim_search_minimax_with_delay():
    # T = A w / Vin + td with td 0.1 us: f(1.0) loses twice the share f(0.5)
    # does, so the best code leaves the two errors of opposite sign
    a, td = 4.7e-6, 0.1e-6
    code, e05, e10 = vco.trim_search(TAPS, 0.40, 2 * a + td, a + td)
    costs = []
    for c in range(64):
        w = (TAPS[c] - 0.40) / (TAPS[32] - 0.40)
        costs.append(max(abs(1 / (a * w / 0.5 + td) / 100e3 - 1), abs(1 / (a * w + td) / 200e3 - 1)))
    assert code == min(range(64), key=lambda c: costs[c])
    assert max(abs(e05), abs(e10)) == pytest.approx(costs[code] * 100, rel=1e-9)


def test_trim_search_clamps_at_both_ends():
    assert vco.trim_search(TAPS, 0.40, 1 / 50e3, 1 / 100e3)[0] == 0      # far too slow
    assert vco.trim_search(TAPS, 0.40, 1 / 300e3, 1 / 600e3)[0] == 63    # far too fast


def test_trim_search_picks_the_better_code_in_both_orders():
    # two near taps among far ones: 0.926 V (f(1.0) 208 / (0.526 / 0.508) =
    # 200.88 kHz, +0.44 %) and 0.918 V (203.98 kHz, +1.99 %), set at codes 10
    # and 50 and then swapped
    far = [0.60] * 64
    far[32] = 0.908
    for good, worse in ((10, 50), (50, 10)):
        taps = list(far)
        taps[good], taps[worse] = 0.926, 0.918
        assert vco.trim_search(taps, 0.40, 1 / 104e3, 1 / 208e3)[0] == good


def test_trim_search_wrong_table_fails():
    with pytest.raises(vco.BenchError):
        vco.trim_search(TAPS[:63], 0.40, 1 / 104e3, 1 / 208e3)
    with pytest.raises(vco.BenchError):
        vco.trim_search(TAPS, 0.95, 1 / 104e3, 1 / 208e3)     # Vref2 above tap 32


# ---- drift and supply -----------------------------------------------------------

@pytest.mark.parametrize("cold, hot", [(99.0e3, 101.6e3), (101.6e3, 99.0e3)])
def test_drift_by_hand_both_orders(cold, hot):
    err, abs_err = vco.drift_figures({-40: cold, 27: 100e3, 125: hot})
    assert err == pytest.approx(1.6, rel=1e-9)           # just past 1.5
    assert abs_err == pytest.approx(1.6, rel=1e-9)


def test_drift_against_27_c_not_the_target():
    err, abs_err = vco.drift_figures({-40: 100.5e3, 27: 100.5e3, 125: 100.5e3})
    assert err == pytest.approx(0, abs=1e-12)
    assert abs_err == pytest.approx(0.5, rel=1e-9)


def test_drift_without_27_c_fails():
    with pytest.raises(vco.BenchError):
        vco.drift_figures({-40: 1.0, 125: 1.0})


@pytest.mark.parametrize("lo, hi", [(100e3, 100.6e3), (100.6e3, 100e3)])
def test_supply_by_hand_both_orders(lo, hi):
    got = vco.supply_figure({1.62: lo, 1.80: 100.1e3, 1.98: hi})
    assert got == pytest.approx(0.6 / 100.1 * 100, rel=1e-9)     # 0.599 %, past 0.5


def test_supply_missing_point_fails():
    with pytest.raises(vco.BenchError):
        vco.supply_figure({1.62: 1.0, 1.80: 1.0})


# ---- the netlist: R on vr, C on vc -----------------------------------------------

def test_flatten_names_nets_from_the_top():
    leaves = vco.flatten(TINY)
    names = {l[1]: l[2] for l in leaves}
    assert names["xvi.r1"] == ["vr", "xvi.rn1"]
    assert names["xcap.c1"] == ["vc", "vss"]
    assert names["cw"] == ["vc", "fout"]


def test_resistor_lines_follow_vr_to_vss():
    lines = vco.resistor_lines(vco.flatten(TINY))
    assert len(lines) == 3                            # r1, r2 and the dead end rz
    assert any(l.split()[1:3] == ["rq.xvi.rn1", "0"] for l in lines)
    assert not any("cx" in l for l in lines)


def test_capacitor_lines_on_vc():
    lines = vco.capacitor_lines(vco.flatten(TINY), "vc")
    values = sorted(l.split()[3] for l in lines)
    assert values == ["0.5p", "2p"]                   # c2 has both ends on vc


def test_capacitor_lines_on_both_sides_of_rz(tmp_path):
    # a line across the two nets holds no charge; with one net it counts
    path = variant(tmp_path, "cx vr vss 3p", "cx vr vss 3p\ncq vc vr 1p")
    both = vco.capacitor_lines(vco.flatten(path), ("vc", "vr"))
    assert sorted(l.split()[3] for l in both) == ["0.5p", "2p", "3p"]
    one = vco.capacitor_lines(vco.flatten(path), "vc")
    assert sorted(l.split()[3] for l in one) == ["0.5p", "1p", "2p"]


def variant(tmp_path, old, new):
    text = TINY.read_text()
    assert old in text
    path = tmp_path / "vco.spice"
    path.write_text(text.replace(old, new, 1))
    return path


def test_no_path_to_vss_fails(tmp_path):
    path = variant(tmp_path, "r2 rn1 vss 600k", "r2 rn1 vdd 600k")
    with pytest.raises(vco.BenchError, match="no resistor path"):
        vco.resistor_lines(vco.flatten(path))


def test_no_capacitor_on_vc_fails(tmp_path):
    path = variant(tmp_path, "xcap vc vss tiny_cap", "xcap vr vss tiny_cap")
    path.write_text(path.read_text().replace("cw vc fout", "cw vr fout"))
    with pytest.raises(vco.BenchError, match="no capacitor"):
        vco.capacitor_lines(vco.flatten(path), "vc")


@pytest.mark.parametrize("old, new, what", [
    (".ends tiny_cap", "", "inside"),
    ("xcap vc vss tiny_cap", "xcap vc tiny_cap", "ports"),
    ("c1 top bot 2p", "c1 top bot", "without a value"),
])
def test_garbled_netlist_fails_naming_the_line(tmp_path, old, new, what):
    path = variant(tmp_path, old, new)
    with pytest.raises(vco.BenchError, match=what) as e:
        vco.flatten(path)
    assert str(path) in str(e.value)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(vco.BenchError, match="missing"):
        vco.flatten(tmp_path / "none.spice")


@needs_ngspice
def test_rc_deck_by_hand(tmp_path):
    # R = r1 + r2 = 1 MOhm at every Vin; C = c1 + cw = 2.5 pF
    leaves = vco.flatten(TINY)
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    env = {"header": header, "netlist": TINY, "dir": tmp_path}
    deck = vco.rc_deck(env, vco.resistor_lines(leaves), vco.capacitor_lines(leaves, "vc"), (0.5, 1.0), 27)
    got = vco.run(tmp_path / "rc.sp", deck, ["r0", "r1", "cvc"])
    assert got["r0"] == pytest.approx(1e6, rel=1e-6)
    assert got["r1"] == pytest.approx(1e6, rel=1e-6)
    assert got["cvc"] == pytest.approx(2.5e-12, rel=1e-6)


# ---- ngspice's output ---------------------------------------------------------------

def fake_ngspice(tmp_path, text, code=0):
    """A stand-in ngspice on the PATH that prints TEXT and exits with CODE."""
    bindir = tmp_path / "bin"
    bindir.mkdir(exist_ok=True)
    out = tmp_path / "out.txt"
    out.write_text(text)
    script = bindir / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{out}'\nexit {code}\n")
    script.chmod(0o755)
    return bindir


@pytest.fixture
def with_fake(tmp_path, monkeypatch):
    def _fake(text, code=0):
        bindir = fake_ngspice(tmp_path, text, code)
        monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    return _fake


def test_run_reads_printed_values(tmp_path, with_fake):
    with_fake("a = 1.5e-06\nb = -2\n")
    assert vco.run(tmp_path / "d.sp", "t\n.end\n", ["a", "b"]) == {"a": 1.5e-6, "b": -2.0}


@pytest.mark.parametrize("text, code", [
    ("a = 1.5e-06\n", 0),                                   # b missing
    ("a = 1.5e-06\nb = 2\n", 1),                            # non-zero exit
    ("a = 1.5e-06\nb = 2\nError: singular matrix\n", 0),    # an error line
    ("a = 1.5e-06\nb = 2\na = 1.6e-06\n", 0),               # a twice, two values
    ("a = 1.5e-O6\nb = 2\n", 0),                            # a garbled number
    ("", 0),                                                # nothing at all
])
def test_run_fails_on_missing_or_garbled_output(tmp_path, with_fake, text, code):
    with_fake(text, code)
    with pytest.raises(vco.BenchError):
        vco.run(tmp_path / "d.sp", "t\n.end\n", ["a", "b"])


def test_failed_measure_is_tolerated_only_where_asked(tmp_path, with_fake):
    text = ("a = 1e-6\nError: measure  b  when(WHEN) : out of interval\n"
            " meas tran b when v(a)=0.5 rise=2 failed!\n")
    with_fake(text)
    assert vco.run(tmp_path / "d.sp", "t\n.end\n", ["a", "b"], measures_may_fail=True) == {"a": 1e-6}
    with pytest.raises(vco.BenchError):
        vco.run(tmp_path / "d.sp", "t\n.end\n", ["a", "b"])


def test_other_errors_fail_even_where_measures_may(tmp_path, with_fake):
    with_fake("a = 1e-6\nb = 2\nError: Timestep too small; trouble with node\n")
    with pytest.raises(vco.BenchError, match="Timestep"):
        vco.run(tmp_path / "d.sp", "t\n.end\n", ["a", "b"], measures_may_fail=True)


def test_garbled_raw_file_fails(tmp_path):
    raw = tmp_path / "init.raw"
    raw.write_text("Title: x\nNo. Variables: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n")
    with pytest.raises(vco.BenchError, match="garbled"):
        vco.read_raw_point(raw, {"a"})
    with pytest.raises(vco.BenchError, match="no raw file"):
        vco.read_raw_point(tmp_path / "none.raw", {"a"})


def test_raw_file_first_point(tmp_path):
    raw = tmp_path / "init.raw"
    raw.write_text("Title: x\nNo. Variables: 3\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n"
                   "\t1\txdut.a\tvoltage\n\t2\tvdd#branch\tcurrent\nValues:\n 0\t0.0\n\t0.75\n"
                   "\t-1e-6\n 1\t1e-9\n\t0.76\n\t-1e-6\n")
    assert vco.read_raw_point(raw, {"xdut.a"}) == {"xdut.a": 0.75}


# ---- the windows of the time step ---------------------------------------------------

def test_windows_cover_each_edge_at_the_step():
    t = 5e-6
    pts = vco.windows([2.5e-6, 5e-6], t, 0.01)
    assert pts == sorted(set(pts))
    for e in (2.5e-6, 5e-6):
        near = [p for p in pts if e - 0.01 * t - 0.01 * t - 50e-9 <= p <= e + 0.01 * t + 0.005 * t + 20e-9]
        steps = [b - a for a, b in zip(near, near[1:])]
        assert max(steps) <= t / vco.DT_DIV * 1.0001
        assert near[0] < e < near[-1]


# ---- the command ----------------------------------------------------------------------

def test_bench_without_its_environment_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    p = subprocess.run([sys.executable, str(BENCH), "transfer"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
    assert p.returncode == 1
    assert "SIGNOFF_HEADER is not set" in p.stderr


def test_bench_unknown_kind_fails():
    p = subprocess.run([sys.executable, str(BENCH), "noise"], cwd=ROOT, capture_output=True,
                       text=True, timeout=60, stdin=subprocess.DEVNULL)
    assert p.returncode == 1 and "usage" in p.stderr


def test_inside_just_past_the_window():
    t, m = 10e-6, 0.01
    e = 5e-6
    edge_room = m * e + vco.POST * t + 20e-9
    assert vco.inside([e + edge_room * 0.999], [e], t, m)
    assert not vco.inside([e + edge_room * 1.001], [e], t, m)
    assert not vco.inside([e - edge_room * 1.001], [e], t, m)


def test_next_windows_follow_edges_about_a_period_apart():
    t, edges = 10e-6, [5e-6, 10e-6, 15e-6]
    found = [5.1e-6, 10.2e-6, 15.3e-6]
    period, new, margin = vco.next_windows(found, edges, t, 0.01)
    assert period == pytest.approx(10.2e-6) and new == found
    assert margin == pytest.approx(1.5 * 0.02)


@pytest.mark.parametrize("found", [
    [4.829e-6, 4.830e-6, 4.832e-6],     # a latch edge taken back within a step (DA2, ff, 90 C)
    [5e-6, 10e-6, 10.001e-6],           # the same at the second edge
    [5e-6, 14e-6, 21.1e-6],             # just past 1.6 periods
])
def test_next_windows_keep_the_prediction_when_the_edges_are_no_period(found):
    t, edges = 10e-6, [5e-6, 10e-6, 15e-6]
    assert not vco.a_period(found, t)
    assert vco.next_windows(found, edges, t, 0.01) == (t, edges, 0.15)
    assert vco.next_windows(found, edges, t, 0.15) == (t, edges, 0.3)


def test_a_period_both_sides():
    t = 10e-6
    assert vco.a_period([5e-6, 10e-6, 5e-6 + 0.601 * t], t)
    assert not vco.a_period([5e-6, 10e-6, 5e-6 + 0.599 * t], t)
    assert vco.a_period([5e-6, 10e-6, 5e-6 + 1.599 * t], t)
    assert not vco.a_period([5e-6, 10e-6, 5e-6 + 1.601 * t], t)


def test_next_windows_just_inside_the_span():
    t, edges = 10e-6, [5e-6, 10e-6, 15e-6]
    assert vco.next_windows([5e-6, 10e-6, 5e-6 + 0.601 * t], edges, t, 0.01)[0] == \
        pytest.approx(0.601 * t)
    assert vco.next_windows([5e-6, 10e-6, 5e-6 + 1.599 * t], edges, t, 0.01)[0] == \
        pytest.approx(1.599 * t)


# ---- the older model set of make drift-applied -------------------------------------

def test_older_header_composes_the_sets_sections(tmp_path):
    base = tmp_path / "sky130A" / "libs.tech" / "ngspice"
    for f in ("corners/ss.spice", "corners/ss/specialized_cells.spice",
              "r+c/res_high__cap_high.spice", "r+c/res_high__cap_high__lin.spice"):
        (base / f).parent.mkdir(parents=True, exist_ok=True)
        (base / f).write_text("* stand-in\n")
    text = vco.older_header(tmp_path, "ss", "high", "high", 27)
    includes = [l.split()[1] for l in text.splitlines() if l.startswith(".include")]
    assert [Path(i).relative_to(base).as_posix() for i in includes] == [
        "corners/ss.spice", "r+c/res_high__cap_high.spice",
        "r+c/res_high__cap_high__lin.spice", "corners/ss/specialized_cells.spice"]
    assert ".temp 27" in text


def test_older_header_missing_file_or_corner_fails(tmp_path):
    with pytest.raises(vco.BenchError, match="missing"):
        vco.older_header(tmp_path, "tt", "typ", "typ", 27)
    with pytest.raises(vco.BenchError, match="no process"):
        vco.older_header(tmp_path, "nokit", "typ", "typ", 27)
    with pytest.raises(vco.BenchError, match="R and C"):
        vco.older_header(tmp_path, "tt", "mid", "typ", 27)


def test_corner_table_and_drift_limit_of_the_specification():
    limits = ROOT / "signoff" / "wool.limits.toml"
    table = vco.corner_table(limits)
    assert table["ss_cold"] == ("ss", 1.62, -40.0, "high", "high")
    assert table["tt"][3:] == ("typ", "typ")
    assert vco.drift_limit(limits) == 1.5


def test_garbled_limits_file_fails(tmp_path):
    bad = tmp_path / "limits.toml"
    bad.write_text("[[corner]]\nname = 'tt'\n")
    with pytest.raises(vco.BenchError, match="no corner table"):
        vco.corner_table(bad)
    with pytest.raises(vco.BenchError, match="no drift row"):
        vco.drift_limit(bad)


def test_convergence_aid_warnings_are_no_failure(tmp_path, with_fake):
    with_fake("Warning: singular matrix:  check node xdut.xcp.rn13\n"
              "Warning: Dynamic gmin stepping failed\na = 1\nb = 2\n")
    assert vco.run(tmp_path / "d.sp", "t\n.end\n", ["a", "b"]) == {"a": 1.0, "b": 2.0}


@pytest.mark.parametrize("line", ["Fatal: Pclm = -0.00102272 is not positive.",
                                  "tran simulation(s) aborted",
                                  "alter: too many args."])
def test_stopped_runs_fail(tmp_path, with_fake, line):
    with_fake(f"a = 1\nb = 2\n{line}\n")
    with pytest.raises(vco.BenchError):
        vco.run(tmp_path / "d.sp", "t\n.end\n", ["a", "b"], measures_may_fail=True)


def test_raw_node_outside_the_rails_fails(tmp_path):
    raw = tmp_path / "init.raw"
    raw.write_text("Title: x\nNo. Variables: 3\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n"
                   "\t1\txdut.a\tvoltage\n\t2\txdut.b\tvoltage\nValues:\n 0\t0.0\n\t0.75\n\t-29602\n")
    with pytest.raises(vco.BenchError, match="false root"):
        vco.read_raw_point(raw, {"xdut.a", "xdut.b"}, rails=(0.0, 1.8))
    assert vco.read_raw_point(raw, {"xdut.a"}, rails=(0.0, 1.8)) == {"xdut.a": 0.75}


def test_study_drift_reads_the_corner_and_set():
    errs = vco.study_drift("tt", "sim")
    assert list(errs) == list(vco.DRIFT_TEMPS) and errs[27] == 0
    assert errs[-40] < 0 < errs[125]              # f above f(27 C) when cold in the sign-off's set


def test_study_drift_missing_corner_or_garbled_table_fails(tmp_path):
    with pytest.raises(vco.BenchError, match="no drift study"):
        vco.study_drift("nokit_corner", "sim")
    bad = tmp_path / "design.json"
    bad.write_text('{"drift": {"tt": {"sim": {"spec_errs_pct": [1, 2, 3]}}}}')
    with pytest.raises(vco.BenchError, match="not 6 temperatures"):
        vco.study_drift("tt", "sim", bad)


def test_a_newton_overflow_is_no_failure(tmp_path, with_fake):
    with_fake("Error: 6.54633e+212, 2 out of range for ^\n    in line b.xdut.xref.xr1_2.x0.brbody\n"
              "Note: Dynamic gmin stepping completed\na = 1\nb = 2\n")
    assert vco.run(tmp_path / "d.sp", "t\n.end\n", ["a", "b"]) == {"a": 1.0, "b": 2.0}


def test_pwl_times_rise_and_start_once_at_zero():
    text = vco.pwl_lines([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    times = [float(w) for line in text.splitlines() for w in line[1:].split()[0::2]]
    assert times[0] == 0 and times.count(0.0) == 1
    assert all(b > a for a, b in zip(times, times[1:]))


# ---- the blocks' extractions in the schematic top ---------------------------------

TOP = """* top
.subckt wool_ref vdd vss iw vref2 ib_comp_p ib_comp_n ib_v2i
rs vdd iw 1k
.ends
.subckt wool_dac6 vdd vss iw vref1
rd iw vref1 1k
.ends
.subckt wool_comp_n vdd vss vc ref ib out
rs vc out 1k
.ends
.subckt wool_comp_p vdd vss vc ref ib out
rs vc out 1k
.ends
.subckt wool_v2i vdd vss vin vc s1 s2 ib ib_comp_n ib_comp_p vr
+ extra
rs vin vr 1k
.ends
.subckt wool_mim_array top bot
cs top bot 1p
.ends
.subckt wool_vco vdd vss vin fout
xcap vc vss wool_mim_array
.ends
"""


def blocks(tmp_path, skip=(), edit=None):
    folder = tmp_path / "extracted"
    folder.mkdir()
    for cell, ports in re.findall(r"^\.subckt (wool_(?:ref|comp_n|comp_p|v2i|mim_array)) (.*)$", TOP, re.M):
        if cell in skip:
            continue
        if cell == "wool_v2i":
            ports += " extra"
        text = f"* {cell}, extracted\n.subckt {cell} {ports}\nrx{cell[5:]} vdd vss 7k\n.ends {cell}\n"
        if edit and cell == edit[0]:
            text = text.replace(edit[1], edit[2])
        (folder / f"{cell}.spice").write_text(text)
    top = tmp_path / "top.spice"
    top.write_text(TOP)
    return top, folder


def test_blocks_take_the_extractions_place(tmp_path):
    top, folder = blocks(tmp_path)
    out = vco.with_blocks(top, folder, tmp_path / "out.spice")
    cells = vco.read_subckts(out)
    for cell in vco.BLOCKS:
        assert [w[0] for _, w in cells[cell][1]] == [f"rx{cell[5:]}"]
    assert [w[0] for _, w in cells["wool_dac6"][1]] == ["rd"]
    assert cells["wool_v2i"][0][-1] == "extra"          # the continuation line's port
    assert "wool_vco" in cells


@pytest.mark.parametrize("skip, edit, what", [
    (("wool_comp_p",), None, "missing"),
    ((), ("wool_comp_n", " ib out", " out ib"), "ports"),
    ((), ("wool_ref", ".subckt wool_ref", ".subckt wool_ref2"), "no .subckt wool_ref"),
])
def test_blocks_missing_or_garbled_extraction_fails(tmp_path, skip, edit, what):
    top, folder = blocks(tmp_path, skip, edit)
    with pytest.raises(vco.BenchError, match=what):
        vco.with_blocks(top, folder, tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


def test_blocks_missing_in_the_top_fails(tmp_path):
    top, folder = blocks(tmp_path)
    top.write_text(TOP.replace("wool_mim_array top bot", "wool_mim top bot"))
    with pytest.raises(vco.BenchError, match="no .subckt wool_mim_array"):
        vco.with_blocks(top, folder, tmp_path / "out.spice")
