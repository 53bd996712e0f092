import re
import shutil
import sys

import pytest

from conftest import ROOT, bench_parts, run_ngspice

sys.path.insert(0, str(ROOT / "benches"))
from spice import SPICEINIT  # noqa: E402

CASES = ROOT / "tests" / "cases"
pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run(tmp_path, params="", vdd=1.8):
    title, body = bench_parts((ROOT / "benches" / "ref.sp").read_text())
    text = (f"{title}\n.param vdd={vdd}\n.temp 27\n.include {CASES / 'ref_standin.spice'}\n"
            f"{params}\n{body}\n.end\n")
    log = run_ngspice(tmp_path, text, SPICEINIT)
    return {k: float(v) for k, v in re.findall(r"^(ref_\w+) = (\S+)$", log, re.M)}, log


def loss(kout, kt=0.0, temp=125.0):
    """Iw = i0 (1 - k V) with V = 0.4 + lift + Iw rstr, so
    Iw = i0 (1 - k (0.4 + lift)) / (1 + k i0 rstr); lifting by 50 mV takes
    k 0.05 / (1 - 0.4 k) of it."""
    k = kout * (1 + kt * (temp - 27))
    return k * 0.05 / (1 - 0.4 * k) * 100


def test_ideal_source_loses_nothing(tmp_path):
    f, log = run(tmp_path)
    # all it loses is the deck's rshunt (1e13 Ohm) at iw: 50 mV / 1e13 of 350 nA
    assert f["ref_iw_compliance"] == pytest.approx(0.05 / 1e13 / 350e-9 * 100, rel=1e-2), log
    # 350 nA x 2.09 MOhm
    assert f["ref_window"] == pytest.approx(0.7315, rel=1e-5), log


@pytest.mark.parametrize("kout, inside", [(0.0105, False), (0.0095, True)])
def test_compliance_either_side_of_the_limit(tmp_path, kout, inside):
    want = loss(kout)
    assert (want < 0.05) == inside and 0.9 * 0.05 < want < 1.1 * 0.05
    f, log = run(tmp_path, f".param kout={kout}")
    assert f["ref_iw_compliance"] == pytest.approx(want, rel=1e-3), log


@pytest.mark.parametrize("kt, temp", [(0.004, 125.0), (-0.004, -40.0)])
def test_compliance_takes_the_worse_temperature(tmp_path, kt, temp):
    other = -40.0 if temp == 125.0 else 125.0
    assert loss(0.01, kt, temp) > 1.2 * loss(0.01, kt, other)
    f, log = run(tmp_path, f".param kout=0.01 kt={kt}")
    assert f["ref_iw_compliance"] == pytest.approx(loss(0.01, kt, temp), rel=1e-3), log


def test_window_off_range_prints_no_compliance(tmp_path):
    # 350 nA x 3.2 MOhm = 1.12 V, past the 1 V the deck accepts
    f, log = run(tmp_path, ".param rstr=3.2meg")
    assert "ref_iw_compliance" not in f, log
    assert "not printed" in log


def test_a_point_off_at_the_low_end_voids_what_uses_it(tmp_path):
    # Iw 1.5 x below 1.7 V: the window at 1.62 V is 1.10 V in every sweep, up or
    # down, so the corner's figures and the compliance (both read at 1.62 V)
    # are not printed, while the temperature row, read at 1.8 V, is; the deck
    # before this test read a downward sweep's first point as 1.62 V
    f, log = run(tmp_path, ".param kbad=0.5")
    assert "ref_window" not in f and "ref_iw_compliance" not in f, log
    # the stand-in's window is flat in T, so the row reads the older set's r(T)
    # at 125 C: 1 - 1.45862e-3 x 98 + 2.67911e-6 x 98^2
    flat = abs(-1.45862e-3 * 98 + 2.67911e-6 * 98 ** 2) * 100
    assert f["ref_window_tc"] == pytest.approx(flat, rel=1e-4), log


def test_a_wild_node_voids_a_good_window(tmp_path):
    # eb at 3 V, as on a false root, with the window itself in range
    f, log = run(tmp_path, ".param veb=3")
    assert f == {}, log
    assert "missed a good point" in log


def test_a_node_the_netlist_lacks_prints_nothing(tmp_path):
    # no node ea in the stand-in: every line that reads v(xref.ea) fails, and
    # no figure may come out of the flags' first values
    title, body = bench_parts((ROOT / "benches" / "ref.sp").read_text())
    standin = (CASES / "ref_standin.spice").read_text().replace("rea ea vss 1meg\n", "")
    assert "rea ea" not in standin
    text = f"{title}\n.param vdd=1.8\n.temp 27\n{standin}\n{body}\n.end\n"
    log = run_ngspice(tmp_path, text, SPICEINIT)
    assert not re.findall(r"^ref_\w+ = ", log, re.M), log
