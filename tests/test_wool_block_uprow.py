"""wool_block::uprow: a chain joined between neighbours and a row of separate
devices, each read back from Magic's extraction."""
import re
import shutil

import pytest

from conftest import ROOT, run_magic

pytestmark = pytest.mark.skipif(shutil.which("magic") is None, reason="magic is not installed")


def extract(tmp_path, model, body, devices):
    """Draw DEVICES ({name bottom gate top ...}) upright, label the tracks,
    and return {instance: (d, g, s, b)} from ext2spice."""
    p = run_magic(tmp_path,
                  f"source {ROOT / 'lib' / 'wool.tcl'}\n"
                  "wool::newcell row\n"
                  f"lassign [wool_block::uprow {model} 0.42 20 {body} {{{devices}}}] box pins\n"
                  "foreach p $pins { lassign $p net x0 y0 x1 y1; wool::pin $net metal3 $x0 $y0 $x1 $y1 }\n"
                  "select top cell\n"
                  "extract all\n"
                  "ext2spice lvs\n"
                  "ext2spice\n"
                  "quit -noprompt\n")
    deck = (tmp_path / "row.spice").read_text()
    ports = None
    for line in deck.splitlines():
        if line.startswith(".subckt sky130_fd_pr__"):
            ports = line.split()[2:]
            break
    assert ports, p.stdout + p.stderr
    # the generator's cell names its body w_* (an n-well) or VSUBS
    body = next(i for i, n in enumerate(ports) if n.startswith("w_") or n == "VSUBS")
    found = {}
    for line in deck.splitlines():
        m = re.match(r"X(\S+) (.*) sky130_fd_pr__", line)
        if m and not line.startswith("X0 "):
            nets = m.group(2).split()
            found[m.group(1)] = (nets, body)
    return found


def test_chain_joins_neighbours(tmp_path):
    devices = "M1 vdd vss n1 M2 n2 vss n1 M3 n2 vss n3 M4 nb vss n3"
    found = extract(tmp_path, "pfet_01v8", "vdd", devices)
    assert len(found) == 6                    # four units and two dummies
    channels = []
    for name, (nets, body) in sorted(found.items()):
        assert nets[body] == "vdd"
        rest = [n for i, n in enumerate(nets) if i != body]
        if name in ("U_0", "D_5"):
            assert set(rest) == {"vdd"}, (name, nets)
            continue
        assert "vss" in rest, (name, nets)   # the gates
        channels.append(sorted(n for n in rest if n != "vss"))
    # every inner node joins exactly two units, and the ends are vdd and nb
    ends = [n for pair in channels for n in pair]
    assert ends.count("vdd") == 1 and ends.count("nb") == 1
    inner = [n for n in ends if n not in ("vdd", "nb")]
    assert len(inner) == 6 and all(inner.count(n) == 2 for n in inner)


def test_separate_devices_keep_their_nets(tmp_path):
    devices = "MST pg g vss MD1 vn1 vn1 t1 MD2 vn2 vn2 t2"
    found = extract(tmp_path, "nfet_01v8_lvt", "vss", devices)
    assert len(found) == 5
    sets = sorted(sorted(n for i, n in enumerate(nets) if i != body)
                  for nets, body in found.values())
    assert sets.count(["vss", "vss", "vss"]) == 2           # the dummies
    assert ["g", "pg", "vss"] in sets
    assert ["t1", "vn1", "vn1"] in sets
    assert ["t2", "vn2", "vn2"] in sets
