#!/usr/bin/env python3
"""wool_vco's transfer bench at the crossings that no corner holds (outside
CI): slow and cold with low R and C, slow and hot with low R and C, fast and
hot at 1.62 V, fast and cold at 1.62 V (benches/crossings.py's table).

    python3 benches/vco_crossings.py RUN OUT

RUN is a folder of a transfer run of the sign-off (header.spice, cells.spice);
each crossing's header is RUN's with its process, R, C, temperature and supply
lines replaced, and its run folder is OUT/NAME.  Exits 1 when a run fails.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from crossings import CROSSINGS, rewrite  # noqa: E402


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: vco_crossings.py RUN OUT")
    run, out = Path(argv[1]), Path(argv[2])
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
        r = subprocess.run([sys.executable, str(HERE / "vco.py"), "transfer"], env=env,
                           capture_output=True, text=True, timeout=3600)
        (folder / "transfer.log").write_text(r.stdout + r.stderr)
        if r.returncode != 0:
            print(f"{name}: FAILED, see {folder / 'transfer.log'}")
            failed += 1
            continue
        print(f"{name} ({process}, {temp} C, {vdd} V, R and C {rc}):")
        for line in r.stdout.splitlines():
            if re.match(r"^(code|fs_khz|f05_err_pct|lin_pct_fs|twoway_pct|eq6_err_pct|idd_ua) = ", line):
                print("  " + line)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
