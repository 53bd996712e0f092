#!/usr/bin/env python3
"""wool_vco's transfer bench, or wool_dac6's dac bench, at the crossings of
benches/crossings.py, from a sign-off run's header and netlist."""
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from crossings import CROSSINGS, rewrite  # noqa: E402


def main(argv):
    if not (len(argv) == 3 or (len(argv) == 4 and argv[3] == "dac")
            or (len(argv) == 5 and argv[3] == "blocks")):
        sys.exit("usage: vco_crossings.py RUN OUT [dac | blocks FOLDER]")
    run, out = Path(argv[1]), Path(argv[2])
    dac = len(argv) == 4
    command = [sys.executable, str(HERE / ("dac.py" if dac else "vco.py"))] + ([] if dac else ["transfer"])
    if len(argv) == 5:
        command += ["--blocks", str(Path(argv[4]).resolve())]
    shown = r"^(min_step_lsb|dnl_lsb|window_\d+) = " if dac else \
        r"^(code|fs_khz|f05_err_pct|lin_pct_fs|twoway_pct|eq6_err_pct|idd_ua) = "
    header, cells = run / "header.spice", run / "cells.spice"
    for f in (header, cells):
        if not f.is_file():
            sys.exit(f"vco_crossings: {f}: no such file")
    failed = 0
    for name, (process, temp, vdd, rc) in CROSSINGS.items():
        folder = out / name
        folder.mkdir(parents=True, exist_ok=True)
        try:
            text = rewrite(header.read_text(), str(header), process, temp, vdd, rc)
        except ValueError as e:
            sys.exit(f"vco_crossings: {e}")
        (folder / "header.spice").write_text(text)
        env = dict(os.environ, SIGNOFF_HEADER=str((folder / "header.spice").resolve()),
                   SIGNOFF_NETLIST=str(cells.resolve()), SIGNOFF_DIR=str(folder.resolve()),
                   SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp))
        r = subprocess.run(command, env=env, capture_output=True, text=True, timeout=3600)
        (folder / "bench.log").write_text(r.stdout + r.stderr)
        if r.returncode != 0:
            print(f"{name}: FAILED, see {folder / 'bench.log'}")
            failed += 1
            continue
        print(f"{name} ({process}, {temp} C, {vdd} V, R and C {rc}):")
        for line in r.stdout.splitlines():
            if re.match(shown, line):
                print("  " + line)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
