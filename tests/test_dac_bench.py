import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "dac.py"

spec = importlib.util.spec_from_file_location("dac_bench", BENCH)
dac = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dac)

# a designed table of equal ratio steps, and a string that follows it exactly
OHM = [1e5 * 1.014 ** k for k in range(64)]
VOLTS = [0.4 + 3.5e-6 * r for r in OHM]


def test_a_string_on_its_table_is_one_lsb_everywhere():
    min_step, dnl = dac.figures(VOLTS, OHM)
    assert min_step == pytest.approx(1.0, rel=1e-9)
    assert dnl == pytest.approx(0.0, abs=1e-9)


def test_steps_by_hand():
    # three codes of a 64-code table: a step twice its designed size reads 2
    # LSB once both are taken over the whole range
    ohm = list(range(64))
    volts = [float(k) for k in range(64)]
    volts[10:] = [v + 1 for v in volts[10:]]          # code 10's step is 2 V of 64
    steps = dac.steps_lsb(volts, ohm)
    assert steps[9] == pytest.approx(2 * 63 / 64, rel=1e-12)
    assert steps[0] == pytest.approx(63 / 64, rel=1e-12)


@pytest.mark.parametrize("fraction, met", [(0.0097, False), (0.0101, True)])
def test_min_step_either_side_of_the_limit(fraction, met):
    # one step cut to FRACTION of its designed size; the shorter span lifts it by 0.3 %
    volts = list(VOLTS)
    k = 20
    shrink = (volts[k] - volts[k - 1]) * (1 - fraction)
    volts[k:] = [v - shrink for v in volts[k:]]
    min_step, _ = dac.figures(volts, OHM)
    span = (VOLTS[-1] - VOLTS[0]) / (volts[-1] - volts[0])
    assert min_step == pytest.approx(fraction * span, rel=1e-9)
    assert (min_step >= 0.01) is met


@pytest.mark.parametrize("k", [5, 50])
def test_a_falling_step_is_the_smallest_wherever_it_is(k):
    volts = list(VOLTS)
    volts[k] = volts[k - 1] - 1e-4
    min_step, dnl = dac.figures(volts, OHM)
    assert min_step < 0 and dnl > 1


def test_garbled_table_or_string_fails(tmp_path):
    with pytest.raises(dac.BenchError):
        dac.steps_lsb(VOLTS[:63], OHM)
    with pytest.raises(dac.BenchError):
        dac.steps_lsb(list(reversed(VOLTS)), OHM)        # no range to step through
    flat = list(OHM)
    flat[7] = flat[6]
    with pytest.raises(dac.BenchError, match="does not rise at code 7"):
        dac.steps_lsb(VOLTS, flat)
    bad = tmp_path / "design.json"
    bad.write_text("{")
    with pytest.raises(dac.BenchError, match=str(bad)):
        dac.design_table(bad)
    d = json.loads((ROOT / "sizing" / "design.json").read_text())
    d["partition"]["taps"] = d["partition"]["taps"][:-1]
    bad.write_text(json.dumps(d))
    with pytest.raises(dac.BenchError, match="not 0 to 63"):
        dac.design_table(bad)


def test_window_against_the_design_table_by_hand():
    # Iw x (R to the tap) is the design's window: 350 nA x 874.8 kOhm = 0.3062 V
    # at code 0 and 0.7317 V at 63; signoff sim dac --schematic at tt
    # (2026-12-25, run A1) read 0.3061 and 0.73137 V
    iw, vref2, ohm = dac.design_table()
    assert iw * ohm[0] == pytest.approx(0.3061, rel=2e-3)
    assert iw * ohm[63] == pytest.approx(0.73137, rel=2e-3)


def test_bench_without_its_environment_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    p = subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=env, capture_output=True,
                       text=True, timeout=60, stdin=subprocess.DEVNULL)
    assert p.returncode == 1 and "SIGNOFF_HEADER is not set" in p.stderr


def test_nodesets_put_each_tap_at_its_design_voltage():
    ohm = [1e6 + 1e4 * k for k in range(64)]
    text = dac.nodesets(350e-9, 0.4, ohm)
    values = dict(re.findall(r"v\(xdut\.t(\d+)\)=(\S+)", text))
    assert len(values) == 64
    # 0.4 V + 350 nA x 1.0 MOhm and x 1.63 MOhm
    assert float(values["0"]) == pytest.approx(0.75, abs=1e-4)
    assert float(values["63"]) == pytest.approx(0.9705, abs=1e-4)
    lines = text.splitlines()
    assert lines[0].startswith(".nodeset ") and all(line.startswith("+ ") for line in lines[1:])
