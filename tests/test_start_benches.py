"""benches/ref_start.sp and vco_start.sp on ideal stand-ins: a supply cut
that leaves the output off by a known fraction."""
import re
import shutil
import sys

import pytest

from conftest import ROOT, bench_parts, run_ngspice

sys.path.insert(0, str(ROOT / "benches"))
from spice import SPICEINIT  # noqa: E402

STANDIN = ROOT / "tests" / "cases" / "start_standin.spice"
pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run(tmp_path, deck, params=""):
    title, body = bench_parts((ROOT / "benches" / deck).read_text())
    text = f"{title}\n.param vdd=1.8\n.temp 27\n.include {STANDIN}\n{params}\n{body}\n.end\n"
    log = run_ngspice(tmp_path, text, SPICEINIT)
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)\s*$", log, re.M)}, log


@pytest.mark.parametrize("deck, start, again", [("ref_start.sp", "ref_start", "ref_restart"),
                                                ("vco_start.sp", "vco_start", "vco_restart")])
class TestCut:
    def test_clean(self, tmp_path, deck, start, again):
        f, log = run(tmp_path, deck)
        assert f[start] == 1 and f[again] == 1, log

    @pytest.mark.parametrize("kcut, good", [(0.011, 0), (0.009, 1), (-0.011, 0), (-0.009, 1)])
    def test_either_side_of_one_percent(self, tmp_path, deck, start, again, kcut, good):
        f, log = run(tmp_path, deck, f".param kcut={kcut}")
        assert f[start] == 1 and f[again] == good, log

    def test_dead_after_the_cut(self, tmp_path, deck, start, again):
        f, log = run(tmp_path, deck, ".param kcut=-1")
        assert f[start] == 1 and f[again] == 0, log

    def test_dead_from_the_start(self, tmp_path, deck, start, again):
        p = ".param i0=0" if deck == "ref_start.sp" else ".param f0=0"
        f, log = run(tmp_path, deck, p)
        assert f[start] == 0 and f[again] == 0, log


# The ref deck reads the window from 100 us after the return, each point; the
# converter's f over eight periods from 80 us, 40 us at 200 kHz, so a 5 % step
# that ends half-way through them moves the mean by 2.5 %.
@pytest.mark.parametrize("deck, again, late, good", [
    ("ref_start.sp", "ref_restart", 105, 0), ("ref_start.sp", "ref_restart", 95, 1),
    ("vco_start.sp", "vco_restart", 100, 0), ("vco_start.sp", "vco_restart", 75, 1)])
def test_late_settling(tmp_path, deck, again, late, good):
    f, log = run(tmp_path, deck, f".param klate=0.05 tlate={late}u")
    assert f[again] == good, log


# The converter deck's second span holds 65 us, a period to its first edge and
# eight more: 145 kHz fits (62 us), 130 kHz does not (69 us), and the edges
# after the cut must not stand in for the missing ones.
@pytest.mark.parametrize("f0, good", [("145k", 1), ("130k", 0)])
def test_slow_converter_and_the_span(tmp_path, f0, good):
    f, log = run(tmp_path, "vco_start.sp", f".param f0={f0}")
    assert f["vco_start"] == good and f["vco_restart"] == good, log
