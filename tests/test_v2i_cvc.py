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
BENCH = ROOT / "benches" / "v2i_cvc.py"
TINY = CASES / "v2i_cvc_tiny.spice"

spec = importlib.util.spec_from_file_location("v2i_cvc", BENCH)
cvc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cvc)

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None,
                                   reason="ngspice is not installed")


def variant(tmp_path, old, new, name="wool_v2i.spice"):
    text = TINY.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def run(tmp_path, netlist=TINY, vhold="0.38", header=None, drop=()):
    if header is None:
        header = tmp_path / "header.spice"
        header.touch()
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27",
               SIGNOFF_VHOLD=vhold)
    for name in drop:
        env.pop(name)
    p = subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=env, capture_output=True,
                       text=True, timeout=300, stdin=subprocess.DEVNULL)
    figs = {k: float(v) for k, v in re.findall(r"^(v2i_cvc\w*) = (\S+)$", p.stdout, re.M)}
    return p, figs


def states(tmp_path):
    log = (tmp_path / "run" / "v2i_cvc.log").read_text()
    return {k: float(v) * 1e15 for k, v in re.findall(r"^(cvc_\w+) = (\S+)$", log, re.M)}


# WIRING SUM

def test_wiring_by_hand():
    # C0, C1, C5 (continued) and c6: 4.1e-15 + 3f + 1.5f + 0.4f; C2, C3 go to
    # the followers and C4 misses vc
    total, count = cvc.wiring(TINY)
    assert total * 1e15 == pytest.approx(9.0, abs=1e-9)
    assert count == 4


def test_wiring_leaves_out_followers_only(tmp_path):
    path = variant(tmp_path, "C2 vc pc 7f", "C2 vc pcx 7f")
    total, count = cvc.wiring(path)
    assert total * 1e15 == pytest.approx(16.0, abs=1e-9)
    assert count == 5


@pytest.mark.parametrize("old, new, words", [
    ("C0 vc vss 4.1e-15", "C0 vc vss 4.1q", [":11:", "garbled", "'4.1q'"]),
    ("+ 1.5f", "+ 1.5f5", [":16:", "garbled", "'1.5f5'"]),
    ("C1 vdd vc 3f", "C1 vdd vc", [":12:", "without a value", "C1 vdd vc"]),
])
def test_bad_capacitor_line(tmp_path, old, new, words):
    path = variant(tmp_path, old, new)
    with pytest.raises(cvc.BenchError) as e:
        cvc.wiring(path)
    assert str(path) in str(e.value)
    for w in words:
        assert w in str(e.value)

    p, figs = run(tmp_path, path)
    assert p.returncode != 0
    assert f"{path}:" in p.stderr
    assert p.stdout == ""


# FIGURES BY HAND

@needs_ngspice
@pytest.mark.parametrize("vhold", ["0.38", "1.13"])
@pytest.mark.parametrize("switch, larger", [("s2", "cvc_dis"), ("s1", "cvc_ch")])
def test_figures_by_hand(tmp_path, vhold, switch, larger):
    # device 10 fF, 30 fF with its switch on; wiring 9 fF; pc and nc follow vc
    netlist = variant(tmp_path, "X0 vc vss s2 v2i_device", f"X0 vc vss {switch} v2i_device")
    p, f = run(tmp_path, netlist, vhold)
    assert p.returncode == 0, p.stderr
    smaller = ({"cvc_ch", "cvc_dis"} - {larger}).pop()
    c = states(tmp_path)
    assert c[larger] == pytest.approx(39.0, abs=0.01)
    assert c[smaller] == pytest.approx(19.0, abs=0.01)

    assert f["v2i_cvc_total"] == pytest.approx(39.0, abs=0.01)
    assert f["v2i_cvc_wiring"] == pytest.approx(9.0, abs=0.01)
    assert f["v2i_cvc_lines"] == 4
    assert f["v2i_cvc"] == pytest.approx(30.0, abs=0.01)
    assert (tmp_path / "run" / ".spiceinit").read_text() == cvc.SPICEINIT


# FAILURES

@pytest.mark.parametrize("case, words", [
    ("netlist", ["no_such_netlist.spice", "missing"]),
    ("header", ["no_such_header.spice", "header is missing"]),
    ("vhold", ["SIGNOFF_VHOLD is not set"]),
])
def test_missing_input_fails(tmp_path, case, words):
    if case == "netlist":
        p, _ = run(tmp_path, tmp_path / "no_such_netlist.spice")
    elif case == "header":
        p, _ = run(tmp_path, header=tmp_path / "no_such_header.spice")
    else:
        p, _ = run(tmp_path, drop=("SIGNOFF_VHOLD",))
    assert p.returncode != 0
    for w in words:
        assert w in p.stderr
    assert p.stdout == ""


@needs_ngspice
def test_ngspice_failure_names_the_deck(tmp_path):
    netlist = variant(tmp_path, "Rvr vr vss 1meg", "Rvr vr vss 1meg\nB1 vr 0 v=bogus(")
    p, _ = run(tmp_path, netlist)
    assert p.returncode != 0
    assert "v2i_cvc.sp" in p.stderr and "ngspice" in p.stderr
    assert p.stdout == ""
