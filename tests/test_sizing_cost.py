import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "sizing" / "cost.py"

spec = importlib.util.spec_from_file_location("sizing_cost", SCRIPT)
cost = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cost)

LOG = CASES / "sizing_cost_log_good.txt"
PARTITION = CASES / "sizing_cost_partition.json"


# ---- THE LOG -------------------------------------------------------------------

def test_good_log_parses():
    usage = cost.parse_usage(LOG, mos=True)
    assert usage["trantime_s"] == 22.1005
    assert (usage["timepoints"], usage["iterations"]) == (1579, 6607)
    assert (usage["accepted"], usage["rejected"]) == (1468, 111)
    assert usage["q_fall2"] == 1.228959e-05 and usage["q_rise2"] == 1.720522e-05
    assert usage["chain_rise2"] == 1.720871e-05
    assert "chain_rise2" not in cost.parse_usage(LOG)


def test_missing_log_fails_naming_the_file(tmp_path):
    missing = tmp_path / "cost.log"
    with pytest.raises(cost.LoopError) as e:
        cost.parse_usage(missing)
    assert str(missing) in str(e.value) and "missing" in str(e.value)


@pytest.mark.parametrize("change, words", [
    (lambda t: t.replace("Transient analysis time = 22.1005\n", ""),
     "no 'Transient analysis time' line"),
    (lambda t: t.replace("Accepted timepoints = 1468\n", ""), "no 'Accepted timepoints' line"),
    (lambda t: t.replace("= 22.1005", "= 22.1O05"),
     ":25: 'Transient analysis time = 22.1O05' is not a number"),
    (lambda t: t.replace("=  1.720522e-05", "=  1.720522e-05s"),
     ":23: 'q_rise2 = 1.720522e-05s' is not a number"),
    (lambda t: t.replace("= 6607", "= 6607.5"), "is not a count"),
    (lambda t: t + "Transient analysis time = 22.1005\n",
     ":35: 'Transient analysis time' appears 2 times (first at line 25)"),
    (lambda t: t.replace("q_fall2             =  1.228959e-05",
                         "q_fall2             =  1.828959e-05"), "edges are out of order"),
    (lambda t: t.replace("chain_rise2         =  1.720871e-05",
                         "chain_rise2         =  1.720071e-05"), "does not follow q_rise2"),
])
def test_bad_log_fails_naming_the_file(tmp_path, change, words):
    bad = tmp_path / "cost.log"
    bad.write_text(change(LOG.read_text()))
    assert bad.read_text() != LOG.read_text()
    with pytest.raises(cost.LoopError) as e:
        cost.parse_usage(bad, mos=True)
    assert str(bad) in str(e.value) and words in str(e.value)


# ---- THE PARTITION -------------------------------------------------------------

def write_partition(path, change):
    data = json.loads(PARTITION.read_text())
    change(data["partition"])
    path.write_text(json.dumps(data, indent=1))
    return path


def device(part, name):
    return next(d for d in part["devices"] if d["name"] == name)


def test_fixture_partition_loads():
    part, iw = cost.load_partition(PARTITION)
    assert part["count"] == 134 and len(part["devices"]) == 68
    assert iw == 350e-9


def test_window_current_from_the_file(tmp_path):
    data = json.loads(PARTITION.read_text())
    data["window"] = {"Iw_a": 3.6e-07}
    path = tmp_path / "design.json"
    path.write_text(json.dumps(data))
    assert cost.load_partition(path)[1] == 3.6e-07
    data["window"]["Iw_a"] = "350n"
    path.write_text(json.dumps(data))
    with pytest.raises(cost.LoopError) as e:
        cost.load_partition(path)
    assert str(path) in str(e.value) and "window.Iw_a" in str(e.value)


@pytest.mark.parametrize("change, words", [
    (lambda p: p["devices"].remove(device(p, "seg17")), "no entry for seg17"),
    (lambda p: (p["devices"].remove(device(p, "rvref2")), p.update(count=126)), "no entry for rvref2"),
    (lambda p: device(p, "seg18").update(name="seg17"), "devices[22]: seg17 appears twice"),
    (lambda p: device(p, "r2").update(l_um="49.4"), "devices[2]: r2 has l_um '49.4', not a number"),
    (lambda p: device(p, "r2").update(l_um=0.3), "r2 has l_um 0.3, below 0.5 um"),
    (lambda p: device(p, "rc0").update(count=0), "rc0 has count 0"),
    (lambda p: p.update(count=133), "count is 133, the devices add up to 134"),
    (lambda p: device(p, "seg01").update(count=2), "count is 134, the devices add up to 135"),
    (lambda p: device(p, "rvi").update(name="rv1"), "unknown device name 'rv1'"),
    (lambda p: p.update(w_um=2.0), "w_um is 2.0"),
])
def test_bad_partition_fails_naming_the_file(tmp_path, change, words):
    path = write_partition(tmp_path / "design.json", change)
    with pytest.raises(cost.LoopError) as e:
        cost.load_partition(path)
    assert f"{path}: partition" in str(e.value) and words in str(e.value)


def test_file_without_partition_fails(tmp_path):
    path = tmp_path / "design.json"
    path.write_text(json.dumps({"window": {"Iw_a": 5e-07}}))
    with pytest.raises(cost.LoopError) as e:
        cost.load_partition(path)
    assert str(path) in str(e.value) and "no 'partition' key" in str(e.value)


def test_old_partition_has_the_dr11_counts():
    part = cost.old_partition()
    cost.check_partition(part, "old partition")
    counts = {d["name"]: d["count"] for d in part["devices"]}
    assert counts["rvi"] == 32 and counts["r1"] == 59 and counts["r2"] == 698
    assert counts["rc0"] + sum(counts[f"seg{k:02d}"] for k in range(1, 64)) == 685
    assert part["count"] == 1474 and "rvref2" not in counts


# ---- THE DECK ------------------------------------------------------------------

@pytest.mark.parametrize("case, res, mos", [
    ("dr11", 1474, 0), ("vi_only", 32, 0), ("new", 134, 0), ("new_mos", 134, 512), ("old_mos", 1474, 512),
])
def test_deck_counts(case, res, mos):
    part = cost.load_partition(PARTITION)[0] if cost.CASES[case][0] == "new" else cost.old_partition()
    text = cost.deck_text(case, part)
    assert cost.count_devices(text) == (res, mos)
    if case != "vi_only":
        assert res == part["count"]
    assert text.splitlines()[0].startswith("* wool resistor partition cost")


def test_ideal_vref2_resistor_only_in_the_old_partition():
    old = cost.deck_text("dr11", cost.old_partition(), 350e-9)
    rvref2 = [l for l in old.splitlines() if l.startswith("Rvref2 ")]
    assert len(rvref2) == 1 and "IDEAL" in rvref2[0] and rvref2[0].split()[3] == "1.14286e+06"
    assert "Iw 0 t63 dc 3.5e-07" in old.splitlines()
    new = cost.deck_text("new", cost.load_partition(PARTITION)[0], 3.6e-07)
    assert not any(l.startswith("Rvref2 ") for l in new.splitlines())
    assert "Iw 0 t63 dc 3.6e-07" in new.splitlines()


def test_small_deck_counts(tmp_path):
    part = {"w_um": 1.41, "devices": [dict(d, count=1) for d in cost.old_partition()["devices"]]}
    part["count"] = len(part["devices"])
    deck = cost.write_deck("dr11", part, tmp_path, 350e-9)
    assert cost.count_devices(deck.read_text()) == (part["count"], 0) == (67, 0)
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text().splitlines()


# ---- DR11 COMPARISON -----------------------------------------------------------

@pytest.mark.parametrize("factor, inside", [(2.01, False), (0.49, False), (1.99, True), (0.51, True),
                                            (2.0, True), (0.5, True)])
@pytest.mark.parametrize("case, ref", [("dr11", 78.8), ("vi_only", 1.3)])
def test_compare_dr11_factor_of_two(case, ref, factor, inside):
    rows = {case: {"tran_cpu_s": ref * factor, "process_cpu_s": ref * factor + 4.0}}
    out = cost.compare_dr11(rows)
    assert out[case]["dr11_cpu_s"] == ref
    assert out[case]["ratio"] == pytest.approx(factor, rel=1e-12)
    assert out[case]["within_factor_2"] is inside


# ---- THE SCRIPT ----------------------------------------------------------------

@pytest.mark.parametrize("args, words", [
    (["--partition", "tests/cases/sizing_cost_nothing.json"], "the partition file is missing"),
    (["--cases", "dr12"], "--cases: unknown or none: 'dr12'"),
    (["--jobs", "0"], "--jobs must be 1 or more"),
])
def test_script_refuses_and_writes_nothing(tmp_path, capsys, args, words):
    out = tmp_path / "cost.json"
    code = cost.main(args + ["--rundir", str(tmp_path / "run"), "--out", str(out)])
    assert code == 2 and words in capsys.readouterr().err
    assert not out.exists() and not (tmp_path / "run").exists()
