import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "xschem"))
import wool_dac6  # noqa: E402
import wool_vco  # noqa: E402


@pytest.mark.parametrize("cell", ["wool_dac6", "wool_vco"])
def test_committed_views_match_generator(tmp_path, cell):
    subprocess.run([sys.executable, str(ROOT / "xschem" / f"{cell}.py"), str(tmp_path)], check=True)
    for ext in ("sch", "sym"):
        name = f"{cell}.{ext}"
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), name


@pytest.fixture(scope="module")
def dac():
    return wool_dac6.devices(wool_dac6.read_partition())


def test_dac_string_runs_from_vref2_to_iw(dac):
    _, res = dac
    # a series string: each device's top is the next one's bottom
    for here, there in zip(res, res[1:]):
        assert here[3] == there[4], (here[0], there[0])
    assert res[0][4] == "vref2" and res[-1][3] == "iw"
    segments = [r for r in res if r[0].startswith("RS")]
    assert [r[0] for r in segments] == [f"RS{k}" for k in range(1, 64)]
    # tap k sits on top of segment k; code 0's tap is the top of the RC0 part
    assert segments[0][4] == "t0" and segments[31][3] == "t32"


def test_dac_tree_by_hand(dac):
    # 32 + 16 + 8 + 4 + 2 + 1 = 63 nodes of two gates each, each gate two devices
    mos, _ = dac
    assert len(mos) == 63 * 2 * 2
    assert {m[1] for m in mos} == {"nfet_01v8_lvt", "pfet_01v8_lvt"}
    assert {m[2] for m in mos} == {(1.0, 0.5)}


def reached(mos, code):
    """The tap that vref1 reaches through the devices that CODE turns on."""
    level = {f"b{b}": (code >> b) & 1 for b in range(6)}
    level.update({f"bb{b}": 1 - ((code >> b) & 1) for b in range(6)})
    on = [m for m in mos if m[1].startswith("nfet") and level[m[4]] == 1]
    node = "vref1"
    for _ in range(6):
        nxt = [m[5] for m in on if m[3] == node]
        assert len(nxt) == 1, (code, node, nxt)
        node = nxt[0]
    return node


@pytest.mark.parametrize("code, tap", [(0, "t0"), (1, "t1"), (2, "t2"), (32, "t32"),
                                       (33, "t33"), (62, "t62"), (63, "iw")])
def test_dac_code_reaches_its_tap(dac, code, tap):
    mos, _ = dac
    assert reached(mos, code) == tap


def test_dac_garbled_design_table_fails(tmp_path):
    bad = tmp_path / "design.json"
    d = json.loads((ROOT / "sizing" / "design.json").read_text())
    d["partition"]["devices"] = [x for x in d["partition"]["devices"] if x["name"] != "seg17"]
    bad.write_text(json.dumps(d))
    with pytest.raises(wool_dac6.DesignError, match="seg17"):
        wool_dac6.read_partition(bad)
    bad.write_text("{")
    with pytest.raises(wool_dac6.DesignError, match=str(bad)):
        wool_dac6.read_partition(bad)


def test_vco_holds_every_block_and_no_ideal_element():
    text = (ROOT / "xschem" / "wool_vco.sch").read_text()
    symbols = re.findall(r"^C \{([^}]+)\}", text, re.M)
    for block in ("wool_ref", "wool_dac6", "wool_comp_n", "wool_comp_p", "wool_v2i",
                  "wool_mim_array"):
        assert f"{block}.sym" in symbols
    assert sum(s.startswith("sky130_stdcells/") for s in symbols) == 9
    assert not [s for s in symbols if s.startswith("devices/") and "pin" not in s and "lab" not in s]
    labels = set(re.findall(r"lab=(\w+)", text))
    assert {"vc", "vcap", "vr", "vref1", "vref2", "q", "qb", "fout"} <= labels


def test_vco_rz_joins_vc_to_the_timing_plate():
    blocks = {name: nets for name, _, nets in wool_vco.BLOCKS}
    assert blocks["xcap"]["top"] == "vcap"
    assert blocks["xcn"]["vc"] == blocks["xcp"]["vc"] == blocks["xvi"]["vc"] == "vc"
    (name, w, length, p, m, body), = wool_vco.RZ
    assert {p, m} == {"vc", "vcap"} and body == "vss" and w == 1.41
    text = (ROOT / "xschem" / "wool_vco.sch").read_text()
    assert "sky130_fd_pr/res_high_po_1p41.sym" in text and f"L={length:g}" in text


def test_vco_latch_sets_discharge_at_vref1():
    # q = NOR(cp_out, qb) drives the discharge switch s2; qb = NOR(cn_out, q)
    # the charge switch s1; the N comparator (vc against vref1) resets qb
    logic = {name: nets for name, _, nets in wool_vco.LOGIC}
    blocks = {name: nets for name, _, nets in wool_vco.BLOCKS}
    assert blocks["xvi"]["s1"] == "qb" and blocks["xvi"]["s2"] == "q"
    assert blocks["xcn"]["ref"] == "vref1" and logic["xnqb"]["A"] == blocks["xcn"]["out"]
    assert blocks["xcp"]["ref"] == "vref2" and logic["xnq"]["A"] == blocks["xcp"]["out"]
