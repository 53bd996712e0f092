#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# name: process, temperature (C), supply (V), R and C
CROSSINGS = {
    "ss_cold_lowrc": ("ss", -40, 1.62, "low"),
    "ss_hot_lowrc": ("ss", 125, 1.62, "low"),
    "ff_hot_1v62": ("ff", 125, 1.62, "low"),
    "ff_cold_1v62": ("ff", -40, 1.62, "low"),
}

PATTERNS = {
    "fet": (r"parameters_fet_(\w+)\.spice", "parameters_fet_{p}.spice"),
    "res": (r"parameters_res_(\w+)\.spice", "parameters_res_{rc}.spice"),
    "cap": (r"parameters_cap_(\w+)\.spice", "parameters_cap_{rc}.spice"),
    "corner": (r"corners/(\w+)\.spice", "corners/{p}.spice"),
    "cells": (r"corners/(\w+)/specialized_cells\.spice", "corners/{p}/specialized_cells.spice"),
    "rescap": (r"rescap/res_([a-z]+)__cap_([a-z]+)\.spice", "rescap/res_{rc}__cap_{rc}.spice"),
    "rescap_lin": (r"rescap/res_([a-z]+)__cap_([a-z]+)__lin\.spice", "rescap/res_{rc}__cap_{rc}__lin.spice"),
    "temp": (r"^\.temp\s+\S+$", ".temp {t}"),
    "vdd": (r"^\.param vdd=\S+$", ".param vdd={v}"),
}


def rewrite(text, name, process, temp, vdd, rc):
    """The deck with its process, R, C, temperature and supply lines replaced."""
    out = text
    for key, (pattern, repl) in PATTERNS.items():
        new = repl.format(p=process, rc=rc, t=temp, v=vdd)
        out, n = re.subn(pattern, new, out, count=1, flags=re.M)
        if n != 1:
            raise ValueError(f"{name}: no line for '{key}' ({pattern})")
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("run", type=Path, help="a run folder of the sign-off (run.sp, cells.spice)")
    ap.add_argument("--init", type=Path, required=True, help="folder of the sign-off's .spiceinit")
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--print", default="^(ref_\\w+|ramp|supply|T) ", help="lines to show")
    a = ap.parse_args()
    deck = a.run / "run.sp"
    for f in (deck, a.run / "cells.spice", a.init / ".spiceinit"):
        if not f.is_file():
            sys.exit(f"crossings: {f}: no such file")
    text = deck.read_text()
    env = dict(os.environ, PDK="sky130A")
    failed = 0
    for name, (process, temp, vdd, rc) in CROSSINGS.items():
        try:
            body = rewrite(text, str(deck), process, temp, vdd, rc)
        except ValueError as e:
            sys.exit(f"crossings: {e}")
        folder = a.out / name
        folder.mkdir(parents=True, exist_ok=True)
        body = body.replace(".include cells.spice", f".include {(a.run / 'cells.spice').resolve()}")
        (folder / "run.sp").write_text(body)
        # ngspice-45 reads .spiceinit from the working folder; without the
        # sign-off's (ng_nomodcheck, hsa) the kit's pfet_01v8 of l 20 um stops
        # on a model check at ss, -40 C
        shutil.copy(a.init / ".spiceinit", folder / ".spiceinit")
        r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                           capture_output=True, text=True, timeout=3600)
        (folder / "run.log").write_text(r.stdout + r.stderr)
        lines = [l for l in r.stdout.splitlines() if re.match(a.print, l)]
        if r.returncode != 0 or not lines or re.search(r"^Error", r.stdout + r.stderr, re.M):
            print(f"{name}: FAILED, see {folder / 'run.log'}")
            failed += 1
            continue
        print(f"{name} ({process}, {temp} C, {vdd} V, R and C {rc}):")
        for l in lines:
            print("  " + l)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
