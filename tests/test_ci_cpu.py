import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("ci_cpu", ROOT / ".ci" / "cpu.py")
cpu = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu)

TICK = cpu.TICK


def stat_line(cutime, cstime, comm="bash"):
    fields = ["S", "1", "2", "2", "0", "-1", "4194560", "100", "200", "0", "0", "5", "6",
              str(cutime), str(cstime), "20", "0", "1", "0", "123456", "8000000"]
    return f"4242 ({comm}) " + " ".join(fields) + "\n"


# ---- the total ---------------------------------------------------------------

def test_children_seconds_adds_user_and_system():
    assert cpu.children_seconds(stat_line(300 * TICK, 45 * TICK), "x") == pytest.approx(345)


def test_children_seconds_reads_a_name_with_spaces_and_brackets():
    line = stat_line(7 * TICK, 3 * TICK, comm="a (b) c")
    assert cpu.children_seconds(line, "x") == pytest.approx(10)


@pytest.mark.parametrize("text", ["", "4242 (bash) S 1 2\n", "garbage without brackets\n",
                                  stat_line("12x", 3)])
def test_children_seconds_fails_on_a_garbled_or_missing_line(text):
    with pytest.raises(cpu.CpuError):
        cpu.children_seconds(text, "stat")


PENDING = "wool:spec:drift  tool: something\nbrief:ci:cpu_s   open: 9000 CPU s\n"


def test_budget_just_past_the_limit_needs_the_row():
    line, ok = cpu.budget_verdict(cpu.BUDGET + 1, "wool:spec:drift  tool: x\n", "pending")
    assert not ok and "brief:ci:cpu_s" in line
    assert cpu.budget_verdict(cpu.BUDGET + 1, PENDING, "pending")[1]


def test_budget_just_inside_the_limit_passes_with_or_without_the_row():
    line, ok = cpu.budget_verdict(cpu.BUDGET - 1, "", "pending")
    assert ok and "within" in line
    line, ok = cpu.budget_verdict(cpu.BUDGET - 1, PENDING, "pending")
    assert ok and "can leave" in line


def test_budget_row_must_be_a_key_not_a_mention():
    text = "wool:spec:x   open: see brief:ci:cpu_s\n"
    assert not cpu.budget_verdict(cpu.BUDGET + 1, text, "pending")[1]


def test_total_fails_on_a_missing_pending_file(tmp_path):
    p = subprocess.run([sys.executable, str(ROOT / ".ci" / "cpu.py"), "total", "1",
                        "--pending", str(tmp_path / "nothing")], capture_output=True, text=True)
    assert p.returncode == 1 and "nothing" in p.stderr


def test_total_prints_the_cpu_line_last(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(PENDING)
    p = subprocess.run(["bash", "-c", f"sleep 0; {sys.executable} {ROOT / '.ci' / 'cpu.py'} "
                        f"total $$ --pending {pending}"], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert p.stdout.splitlines()[-1].startswith("ci: cpu ")


# ---- the table ----------------------------------------------------------------

def sample(pid, ppid, cpu_s, cwd, sdir="", pwd="", cmd="x", comm="x"):
    return "\t".join([str(pid), "1", str(ppid), f"{cpu_s}", comm, cwd, sdir, pwd, cmd])


def test_labels_of_runs_faults_copies_and_steps(tmp_path):
    runs = tmp_path / "signoff"
    cmd = runs / "wool" / "faults" / "pnp_ratio_4_drift" / "run.log.cmd"
    cmd.parent.mkdir(parents=True)
    cmd.write_text("cd /scratch/signoff-abc12_xy/wool && bash -c 'make drift-applied-tt'\n")
    clean = runs / "wool" / "faults" / "clean-1234.log.cmd"
    clean.write_text("cd /scratch/signoff-def34_zw/wool && bash -c 'make drift-applied-tt'\n")
    w = "/r/build/signoff/wool"
    lines = [sample(10, 1, 1, "/r", cmd="bash .ci/run"),
             sample(11, 10, 2, "/r", cmd="python3 -m pytest -q tests"),
             sample(12, 11, 30, "/scratch/x", cmd="magic -dnull"),
             sample(13, 10, 4, "/r", cmd="signoff run signoff/wool.toml"),
             sample(14, 13, 50, f"{w}/spec/ref/tt", cmd="ngspice -b ref.sp"),
             sample(15, 13, 3, "/r", sdir=f"{w}/spec/transfer/tt", cmd="python3 benches/vco.py"),
             sample(16, 15, 100, f"{w}/spec/transfer/tt/p", cmd="ngspice -b p.sp"),
             sample(17, 13, 200, f"{w}/faults/clean-spec/run/spec/transfer/tt", cmd="ngspice"),
             sample(18, 13, 70, f"{w}/faults/timing_array_half/run/spec/transfer/tt", cmd="ngspice"),
             sample(19, 13, 60, "/scratch/signoff-abc12_xy/wool/build/drift_applied/tt", cmd="ngspice"),
             sample(20, 13, 55, "/scratch/signoff-def34_zw/wool/build/drift_applied/tt", cmd="ngspice"),
             sample(21, 13, 5, "/scratch/signoff-zzzzzzzz/wool", cmd="magic"),
             sample(22, 13, 9, f"{w}/pex/wool_ref", cmd="magic")]
    path = tmp_path / "samples.tsv"
    path.write_text("\n".join(lines) + "\n")
    sums = cpu.table(cpu.read_samples(path), cpu.copy_names(runs))
    assert sums == {"other": 1, "pytest": 32, "signoff run: drc, lvs, pex and the rest": 4,
                    "bench ref": 50, "bench transfer": 103, "faults, clean runs: transfer": 200,
                    "fault timing_array_half": 70, "fault pnp_ratio_4_drift": 60,
                    "faults, clean runs: command": 55, "faults: copies' builds": 5,
                    "signoff pex": 9}


def test_read_samples_fails_on_a_garbled_line(tmp_path):
    path = tmp_path / "samples.tsv"
    path.write_text(sample(1, 0, 2, "/r") + "\n" + "1\t2\tthree\n")
    with pytest.raises(cpu.CpuError, match="samples.tsv:2"):
        cpu.read_samples(path)


def test_read_samples_fails_on_a_figure_that_is_not_a_number(tmp_path):
    path = tmp_path / "samples.tsv"
    path.write_text(sample(1, 0, "1.5s", "/r") + "\n")
    with pytest.raises(cpu.CpuError, match="samples.tsv:1"):
        cpu.read_samples(path)


def test_sampler_sees_a_busy_child_and_stops_with_it(tmp_path):
    busy = subprocess.Popen([sys.executable, "-c", "import time\nt = time.time()\n"
                             "while time.time() - t < 2.5: pass"], cwd=tmp_path)
    out = tmp_path / "samples.tsv"
    cpu.sample(out, busy.pid, 0.2)
    busy.wait()
    rows = cpu.read_samples(out)
    mine = next(r for k, r in rows.items() if k[0] == busy.pid)
    assert mine["cwd"] == str(tmp_path)
    assert 1.5 < mine["cpu"] <= 2.6


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_pid_that_comes_back_gives_each_child_its_own_parent(tmp_path, order):
    first = "\t".join(["50", "100", "1", "1", "x", "/r", "", "", "python3 -m pytest"])
    second = "\t".join(["50", "900", "1", "1", "x", "/r", "", "", "xschem -n"])
    early = "\t".join(["60", "200", "50", "7", "x", "/r", "", "", "magic"])
    late = "\t".join(["61", "950", "50", "3", "x", "/r", "", "", "magic"])
    parents = [first, second]
    path = tmp_path / "samples.tsv"
    path.write_text("\n".join([parents[order[0]], parents[order[1]], early, late]) + "\n")
    sums = cpu.table(cpu.read_samples(path), {})
    assert sums == {"pytest": 8, "make: netlists and schematics": 4}
