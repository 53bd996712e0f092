import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_cpu_of_a_busy_run_agrees_with_the_kernel_account():
    p = subprocess.Popen(["ngspice", "-b", "ngspice_cpu_busy.sp"], cwd=ROOT / "tests" / "cases",
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                         stdin=subprocess.DEVNULL)
    out = p.stdout.read()
    _, status, usage = os.wait4(p.pid, 0)
    p.returncode = os.waitstatus_to_exitcode(status)
    assert p.returncode == 0, out
    lines = [line for line in out.splitlines() if line.startswith("cpu_s = ")]
    assert len(lines) == 1, out
    printed = float(lines[0].split("=")[1])
    kernel = usage.ru_utime + usage.ru_stime
    assert kernel > 1.0
    assert abs(printed - kernel) < 0.1 * kernel + 0.2, (printed, kernel)


def test_fails_outside_ngspice():
    p = subprocess.run([sys.executable, str(ROOT / "benches" / "ngspice_cpu.py")],
                       capture_output=True, text=True)
    assert p.returncode != 0
    assert "no ngspice process" in p.stderr
    assert "cpu_s" not in p.stdout


def test_fails_under_a_process_named_otherwise(tmp_path):
    fake = tmp_path / "ngspicex"
    shutil.copy(shutil.which("bash"), fake)
    p = subprocess.run([str(fake), "-c", f"{sys.executable} {ROOT / 'benches' / 'ngspice_cpu.py'}; true"],
                       capture_output=True, text=True)
    assert "cpu_s" not in p.stdout
    assert "no ngspice process" in p.stderr
