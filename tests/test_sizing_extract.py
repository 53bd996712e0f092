"""Tests of sizing/extract.py: the TC fit, the reading of ngspice's output
and log, the failures that must come before or instead of a run, and the
readers of the kit's model cards.  None needs ngspice except the last, which
says so; the card, header and older-set tests need $PDK_ROOT and fail (not
skip) without it."""
import os
import shutil
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "sizing"))
import extract  # noqa: E402

T3 = [-40, 27, 125]


def test_fit_recovers_known_tcs():
    t = np.array(extract.TEMPS, float)
    y = 31068.0 * (1 - 1.47e-3 * (t - 27) + 2.7e-6 * (t - 27) ** 2)
    f = extract.fit_tc(t, y)
    assert f["x27"] == pytest.approx(31068.0, rel=1e-9)
    assert f["tc1"] == pytest.approx(-1.47e-3, abs=1e-6)
    assert f["tc2"] == pytest.approx(2.7e-6, abs=1e-6)
    assert abs(f["tc1"] + 1.47e-3) < 1e-12 and abs(f["tc2"] - 2.7e-6) < 1e-14
    # a VBE-like line: slope in V/K and curvature in V/K^2
    v = 0.68 - 1.9e-3 * (t - 27) - 7.8e-7 * (t - 27) ** 2
    g = extract.fit_tc(t, v)
    assert g["slope"] == pytest.approx(-1.9e-3, rel=1e-9)
    assert g["curv"] == pytest.approx(-7.8e-7, rel=1e-9)
    # a flat quantity (the MiM) has no TC, not rounding noise
    h = extract.fit_tc(t, np.full_like(t, 2.06045e-13))
    assert (h["tc1"], h["tc2"], h["slope"], h["curv"]) == (0.0, 0.0, 0.0, 0.0)


def test_output_table_parses():
    d = extract.read_table(CASES / "sizing_extract_op_good.dat", extract.OP_FULL, T3)
    assert d["temp"] == T3
    assert d["r_unit"][1] == pytest.approx(31067.8122)
    assert d["dvbe"][1] == pytest.approx(0.0544239)


def test_missing_output_fails_naming_it(tmp_path):
    absent = tmp_path / "op.dat"
    with pytest.raises(extract.ExtractError, match="missing") as e:
        extract.read_table(absent, extract.OP_FULL, T3)
    assert str(absent) in str(e.value)


def test_garbled_output_fails_naming_file_and_line():
    with pytest.raises(extract.ExtractError, match="garbled") as e:
        extract.read_table(CASES / "sizing_extract_op_garbled.dat", extract.OP_FULL, T3)
    assert "sizing_extract_op_garbled.dat:2" in str(e.value)


@pytest.mark.parametrize("names, temps, words", [
    (extract.OP_R, T3, ["columns"]),                       # other columns than due
    (extract.OP_FULL, [-40, 25, 125], [":2", "temperature 27"]),
    (extract.OP_FULL, [-40, 27, 125, 130], ["3 rows"]),
])
def test_output_of_another_shape_fails(names, temps, words):
    with pytest.raises(extract.ExtractError) as e:
        extract.read_table(CASES / "sizing_extract_op_good.dat", names, temps)
    for w in ["sizing_extract_op_good.dat", *words]:
        assert w in str(e.value)


def test_error_in_the_log_fails_naming_its_line():
    log = CASES / "sizing_extract_error.txt"
    with pytest.raises(extract.ExtractError, match="unknown subckt") as e:
        extract.check_log(log, log.read_text())
    assert "sizing_extract_error.txt:7" in str(e.value)


def test_nokit_fails_before_any_run(tmp_path, monkeypatch, capsys):
    def no_run(*a, **k):
        raise AssertionError("ngspice was started")
    monkeypatch.setattr(extract, "run_ngspice", no_run)
    monkeypatch.setattr(extract.subprocess, "run", no_run)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    out = tmp_path / "extract.json"
    out.write_text("kept\n")
    rc = extract.main(["--kit", "nokit", "--out", str(out), "--runs", str(tmp_path / "runs")])
    err = capsys.readouterr()
    assert rc == 1 and err.out == ""
    assert "kit 'nokit'" in err.err and "not installed" in err.err
    assert out.read_text() == "kept\n"                     # bad input overwrites nothing
    assert not (tmp_path / "runs").exists()


def test_missing_ngspice_and_time_out_fail_naming_the_deck(tmp_path, monkeypatch):
    sleep = shutil.which("sleep")
    extract.prepare(tmp_path, "* a deck\n.end\n")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(extract.ExtractError, match="ngspice is not on the PATH") as e:
        extract.run_ngspice(tmp_path)
    assert str(tmp_path / "extract.sp") in str(e.value)
    fake = tmp_path / "bin" / "ngspice"                    # a stand-in that hangs
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\nexec {sleep} 10\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    with pytest.raises(extract.ExtractError, match="ran past 1 s") as e:
        extract.run_ngspice(tmp_path, timeout=1)
    assert str(tmp_path / "extract.sp") in str(e.value)


def test_card_reader_body_tc1_at_2000_ohm_sq():
    card = extract.read_card("sky130A")                    # needs $PDK_ROOT
    assert card["body_tc1"] == pytest.approx(-2.47e-3, abs=1e-12)
    assert card["body_tc2"] == pytest.approx(2.7e-6, abs=1e-15)
    assert (card["head_tc1"], card["head_tc2"], card["tnom"]) == (-4.3e-4, -1.3e-5, 25.0)
    assert card["file"].startswith("$PDK_ROOT/sky130A/libs.tech/combined/")
    assert extract.read_card("sky130A", rs=2300)["body_tc1"] == pytest.approx(-2.62e-3, abs=1e-12)


def test_older_set_reader_finds_the_instance_tc():
    old = extract.read_older_set("sky130A")                # needs $PDK_ROOT
    assert (old["tc1"], old["tc2"]) == (-1.47e-3, 2.7e-6)
    assert old["instance"] == "sky130_fd_pr__res_xhigh_po__base.rbody"
    assert old["file"].endswith("sky130_fd_pr__res_xhigh_po__base.model.spice")


def test_corner_header_swaps_the_passive_corner():
    h = "\n".join(extract.combined_header("sky130A", "ss", "high", "high"))   # needs $PDK_ROOT
    for part in ("parameters_fet_ss", "parameters_res_high", "parameters_cap_high",
                 "rescap/res_high__cap_high.spice", "rescap/res_high__cap_high__lin.spice"):
        assert part in h
    assert "_nom" not in h and "typical" not in h
    assert os.environ["PDK_ROOT"] not in h and ".include $PDK_ROOT/sky130A/" in h
    sets = {extract.model_set_key(*c[1:]) for c in extract.load_corners()}
    assert sets == {"tt_nom_nom", "ss_high_high", "ff_low_low", "sf_low_low", "fs_high_high"}


def test_tt_run_by_ngspice(tmp_path):
    """Needs ngspice and $PDK_ROOT: one run of the tt deck, about a second."""
    extract.prepare(tmp_path, extract.deck("test", extract.combined_header("sky130A", "tt", "nom", "nom"),
                                           1e-6, T3))
    extract.run_ngspice(tmp_path)
    d = extract.read_table(tmp_path / "op.dat", extract.OP_FULL, T3)
    c = extract.read_table(tmp_path / "ac.dat", extract.AC, T3)
    assert d["r_unit"] == pytest.approx([31064, 31068, 31044], abs=1.0)
    assert c["c_unit"][1] == pytest.approx(206.045e-15, rel=1e-4)
    assert d["dvbe"][1] == pytest.approx(0.0544, abs=5e-4)
