"""The committed wool_ref schematic and symbol are what xschem/wool_ref.py types out."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_committed_views_match_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "xschem" / "wool_ref.py"), str(tmp_path)], check=True)
    for name in ("wool_ref.sch", "wool_ref.sym"):
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), name


def test_no_own_subcircuit_instances():
    # only kit devices, so no m= can sit on an own subcircuit
    text = (ROOT / "xschem" / "wool_ref.sch").read_text()
    assert "wool_" not in "".join(l for l in text.splitlines() if l.startswith("C {") and "sky130_fd_pr" not in l and "devices/" not in l)
