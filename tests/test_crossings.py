import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import crossings  # noqa: E402

DECK = """title
.include /k/continuous/parameters_fet_ss.spice
.include /k/continuous/parameters_res_high.spice
.include /k/continuous/parameters_cap_high.spice
.include /k/corners/ss.spice
.include /k/corners/ss/specialized_cells.spice
.include /k/rescap/res_high__cap_high.spice
.include /k/rescap/res_high__cap_high__lin.spice
.temp -40
.param vdd=1.62
.end
"""


def test_rewrite_sets_every_line():
    out = crossings.rewrite(DECK, "deck", "ff", 125, 1.62, "low")
    for part in ("parameters_fet_ff.spice", "parameters_res_low.spice", "parameters_cap_low.spice",
                 "corners/ff.spice", "corners/ff/specialized_cells.spice",
                 "rescap/res_low__cap_low.spice", "rescap/res_low__cap_low__lin.spice",
                 ".temp 125\n", ".param vdd=1.62\n"):
        assert part in out
    assert "_ss" not in out and "high" not in out


def test_rewrite_missing_line_fails():
    with pytest.raises(ValueError, match="temp"):
        crossings.rewrite(DECK.replace(".temp -40\n", ""), "deck", "ff", 125, 1.62, "low")


def test_missing_run_folder_fails(tmp_path):
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "crossings.py"), str(tmp_path / "none"),
                        "--init", str(tmp_path), "--out", str(tmp_path / "out")],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "no such file" in r.stderr
    assert not (tmp_path / "out").exists()


def test_rewrite_lin_line_first():
    lines = DECK.splitlines(keepends=True)
    a = next(i for i, l in enumerate(lines) if l.endswith("cap_high.spice\n"))
    lines[a], lines[a + 1] = lines[a + 1], lines[a]
    out = crossings.rewrite("".join(lines), "deck", "ss", -40, 1.62, "low")
    assert "rescap/res_low__cap_low__lin.spice" in out and "rescap/res_low__cap_low.spice" in out


def test_each_crossing_folder_gets_the_spiceinit(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.sp").write_text(DECK)
    (run / "cells.spice").write_text("* none\n")
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set ngbehavior=hsa\n")
    out = tmp_path / "out"
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "crossings.py"), str(run),
                        "--init", str(init), "--out", str(out)], capture_output=True, text=True)
    # the kit paths of DECK do not exist, so every run fails, but each folder
    # holds the sign-off's .spiceinit
    assert r.returncode != 0
    folders = [f for f in out.iterdir() if f.is_dir()]
    assert len(folders) == len(crossings.CROSSINGS)
    for f in folders:
        assert (f / ".spiceinit").read_text() == "set ngbehavior=hsa\n"
