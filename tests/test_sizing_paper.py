"""sizing/paper.py: the reference paper's Table 1 values in its eqs. (11),
(18), (19) and (20), each figure against a hand calculation written out here.
Tolerances are 1e-4 relative or tighter: a factor of 2, a swapped R2/R3 or a
wrong temperature (27 C instead of 25 C moves Vt by 0.67 %) each fail."""
import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "sizing" / "paper.py"

spec = importlib.util.spec_from_file_location("sizing_paper", SCRIPT)
paper = importlib.util.module_from_spec(spec)
spec.loader.exec_module(paper)

REL = 1e-4


@pytest.fixture(scope="module")
def r():
    return paper.check()


def test_thermal_voltage_at_25c(r):
    # Vt = k T / q = 1.380649e-23 * 298.15 / 1.602176634e-19
    #    = 8.617333e-5 V/K * 298.15 K = 25.6926 mV   (at 27 C it would be 25.8649 mV)
    assert r["vt"] == pytest.approx(25.6926e-3, rel=REL)


def test_ratios_from_table1(r):
    # n = MP1/MP2 = 5.0/0.5 = 10; a1 = MN7/MN3 = 1.3/0.5 = 2.6; a2 = MN11/MN3 = 1.3/0.5 = 2.6
    assert (r["n"], r["a1"], r["a2"]) == (10.0, 2.6, 2.6)


def test_eq11_current(r):
    # I1 = Vt ln n / R1 = 25.6926e-3 * 2.302585 / 1e6 = 59.159e-9 A
    assert r["i1"] == pytest.approx(59.159e-9, rel=REL)
    # stated 140 nA against it: 140 / 59.159 = 2.3665
    assert r["i1_ratio"] == pytest.approx(2.3665, rel=REL)


def test_ptat_terms(r):
    # (18): (R2/R1) Vt a1 ln n = 9.6 * 2.6 * (25.6926e-3 * 2.302585) = 9.6 * 2.6 * 59.159e-3
    #       = 24.96 * 59.159e-3 = 1.47662 V
    assert r["ptat18"] == pytest.approx(1.47662, rel=REL)
    # (19): (R3/R1) Vt a2 ln n = 5.0 * 2.6 * 59.159e-3 = 13 * 59.159e-3 = 0.769071 V
    assert r["ptat19"] == pytest.approx(0.769071, rel=REL)
    # R2 and R3 swapped would give 0.769 V for (18): far outside the tolerance
    assert abs(r["ptat18"] - 0.769071) > 0.5


def test_vthp_each_statement_needs(r):
    # (18): |Vthp| = (3.6 - 1.47662) / 2 = 2.12338 / 2 = 1.06169 V
    assert r["vthp18"] == pytest.approx(1.06169, rel=REL)
    # (19): |Vthp| = 1.9 - 0.769071 = 1.130929 V
    assert r["vthp19"] == pytest.approx(1.130929, rel=REL)
    # (18) - (19): Vref1 - Vref2 = |Vthp| + (9.6 - 5.0) * 2.6 * 59.159e-3
    #            = |Vthp| + 0.707545 V = 1.7 V  ->  |Vthp| = 0.992455 V
    assert r["vthp_diff"] == pytest.approx(0.992455, rel=REL)
    # spread: 1.130929 - 0.992455 = 0.138474 V
    assert r["vthp_spread"] == pytest.approx(0.138474, rel=1e-3)


def test_stated_current_in_eq18_and_eq19(r):
    # R2 a1 I1 = 9.6e6 * 2.6 * 140e-9 = 3.4944 V; R3 a2 I1 = 5e6 * 2.6 * 140e-9 = 1.82 V
    assert r["ptat18_at_i1"] == pytest.approx(3.4944, rel=REL)
    assert r["ptat19_at_i1"] == pytest.approx(1.82, rel=REL)
    # |Vthp| left: (3.6 - 3.4944) / 2 = 0.0528 V; 1.9 - 1.82 = 0.08 V
    assert r["vthp18_at_i1"] == pytest.approx(0.0528, rel=1e-3)
    assert r["vthp19_at_i1"] == pytest.approx(0.08, rel=1e-3)
    # (11) with I1 = 140 nA: n = exp(140e-9 * 1e6 / 25.6926e-3) = exp(5.44904) = 232.54;
    # R1 = 59.159e-3 V / 140e-9 A = 422.57 kOhm
    assert r["n_for_i1"] == pytest.approx(232.54, rel=1e-3)
    assert r["r1_for_i1"] == pytest.approx(422.57e3, rel=REL)


def test_eq20_against_fig6(r):
    f20 = r["f20"]
    # f = Vin / (2 R5 C1 dV) = 1.5 / (2 * 100e3 * 155e-12 * 1.7) = 1.5 / 52.7e-6 = 28463.0 Hz
    assert f20[1.5]["f_eq"] == pytest.approx(28463.0, rel=REL)
    # 19.8e3 / 28463.0 = 0.69564
    assert f20[1.5]["ratio"] == pytest.approx(0.69564, rel=REL)
    # 3.0 / 52.7e-6 = 56926.0 Hz; 37.5e3 / 56926.0 = 0.65875
    assert f20[3.0]["f_eq"] == pytest.approx(56926.0, rel=REL)
    assert f20[3.0]["ratio"] == pytest.approx(0.65875, rel=REL)
    # window the stated f needs: 1.5 / (2 * 100e3 * 155e-12 * 19.8e3) = 1.5 / 0.6138 = 2.44379 V
    assert f20[1.5]["dv_implied"] == pytest.approx(2.44379, rel=REL)
    # the paper's f(3.0)/f(1.5) = 37.5 / 19.8 = 1.89394 (eq. (20) says 2)
    assert r["f_paper_ratio_3v_1v5"] == pytest.approx(1.89394, rel=REL)


def test_equations_are_the_papers():
    # the sympy forms themselves, against the written equations with other numbers:
    # n = e (ln n = 1), R1 = 1, Vt = 1 (k T = q): I1 = 1; Vref1 = 2*0.5 + R2*a1 = 1 + 3*2 = 7
    s = {paper.k: 1, paper.T: 1, paper.q: 1, paper.n: math.e, paper.R1: 1,
         paper.R2: 3, paper.R3: 5, paper.a1: 2, paper.a2: 7, paper.Vthp: 0.5}
    assert float(paper.EQ11.subs(s)) == pytest.approx(1.0)
    assert float(paper.EQ18.subs(s)) == pytest.approx(7.0)        # 2*0.5 + 3*2
    assert float(paper.EQ19.subs(s)) == pytest.approx(35.5)       # 0.5 + 5*7


def test_script_prints_the_section():
    p = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True,
                       text=True, timeout=120)
    assert p.returncode == 0, p.stderr
    out = p.stdout
    assert out.startswith("## ")
    assert "| I1, eq. (11) = Vt ln n / R1 | 59.16 nA | 140 nA | stated / eq. = 2.366 |" in out
    assert "1.0617 V" in out and "1.1309 V" in out and "0.9924 V" in out
    assert "28.46 kHz" in out and "56.93 kHz" in out
    assert "A Design of CMOS VCO Using Bandgap Voltage Reference" in out
    assert ".ko.txt" not in out
