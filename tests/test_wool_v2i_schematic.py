import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "xschem"))
import wool_v2i  # noqa: E402

TAIL = "variable singles {}\nvariable ports {vdd vss}\n"


@pytest.fixture(scope="module")
def views():
    return wool_v2i.devices()


def chain(units):
    """The two ends of a series string and its length, checking each joint."""
    for here, there in zip(units, units[1:]):
        assert here[4] == there[3], (here[0], there[0])
    return units[0][3], units[-1][4], len(units)


def test_committed_views_match_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "xschem" / "wool_v2i.py"), str(tmp_path)], check=True)
    for ext in ("sch", "sym"):
        name = f"wool_v2i.{ext}"
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), name


def test_device_counts_by_hand(views):
    # Mirrors: fold 2+2, nbias 2+2+1+1, pbias 1+2+1, top 1+1, core
    # 4+4+1+1+2+2 and sink 1+4 make 35.  The pairs pp and pn have 2 x 4 units
    # a side, 16 in all.  Singles: the cascodes MDC1-4, MQC1-4, MFC, MGC,
    # MBN1-2, MBP1-2, MTLC, MTRC, MCL, MCR, MNC and MKC1-4 (23), the clamps MZA
    # and MZB, the bias diodes MBP, MBN and MBK, the switches and dumps MS1,
    # MS1D, MDP, MS2, MS2D and MDN, and the two inverters (4), so 38.
    # 35 + 16 + 38 = 89 MOS.  R is 8 devices and Rz 1; the MiM array is 4 x 4
    # with a ring of 20 dummies, 36.
    mos, res, cap = views
    assert len(mos) == 89 and len(res) == 9 and len(cap) == 36
    models = {}
    for m in mos:
        models[m[1]] = models.get(m[1], 0) + 1
    # nfet_01v8_lvt: fold 4, nbias 6, pn 8, MCL MCR MNC MKC1-4 MZA MZB MBN MS2
    # MS2D MDN 13
    # pfet_01v8_lvt: pbias 4, pp 8, MDC MQC 8, MBN1-2 MBP1-2 4, MFC MGC MTLC
    # MTRC MBP MS1 MS1D 7
    # pfet_01v8: top 2, core 14, MDP, MI1P, MI2P; nfet_01v8: sink 5, MBK, MI1N
    # MI2N
    assert models == {"nfet_01v8_lvt": 31, "pfet_01v8_lvt": 31, "pfet_01v8": 19, "nfet_01v8": 8}


def test_every_device_is_one_instance():
    text = (ROOT / "xschem" / "wool_v2i.sch").read_text()
    counts = re.findall(r"^(?:mult|MF)=(\d+)\}?$", text, re.M)
    assert len(counts) == 89 + 9 + 36
    assert set(counts) == {"1"}


def test_resistor_strings(views):
    _, res, _ = views
    r = [u for u in res if u[0].startswith("RR") and not u[0].startswith("RRZ")]
    rz = [u for u in res if u[0].startswith("RRZ")]
    assert chain(r) == ("vr", "vss", 8)
    assert chain(rz) == ("vr", "cz", 1)
    assert {u[1] for u in r} == {1.41} and {u[2] for u in r} == {84.1}
    assert {u[1] for u in rz} == {0.35} and {u[2] for u in rz} == {46.66}
    assert {u[5] for u in res} == {"vss"}


def test_mim_units_between_cz_and_gd(views):
    # 4 x 4 active units and a ring of 6 x 6 - 16 = 20 dummies on gd
    _, _, cap = views
    active = [c for c in cap if c[3] != c[4]]
    dummies = [c for c in cap if c[3] == c[4]]
    assert len(active) == 16 and len(dummies) == 20
    assert {(c[1], c[2], c[3], c[4]) for c in active} == {(10.0, 10.0, "cz", "gd")}
    assert {c[3] for c in dummies} == {"gd"}


def test_mirror_gates_and_bodies(views):
    mos, _, _ = views
    group = {}
    for m in mos:
        for name in ("FOLD", "NBIAS", "PBIAS", "TOP", "CORE", "SINK"):
            if re.fullmatch(f"M{name}\\d+", m[0]):
                group.setdefault(name, []).append(m)
    gates = {name: {m[4] for m in units} for name, units in group.items()}
    assert gates == {"FOLD": {"ib"}, "NBIAS": {"ib"}, "PBIAS": {"pb"}, "TOP": {"xl"},
                     "CORE": {"gd"}, "SINK": {"fn"}}
    drains = [m[3] for m in group["CORE"]]
    assert drains == ["md"] * 4 + ["mq"] * 4 + ["mf", "mg"] + ["bn"] * 2 + ["bp"] * 2
    for units in group.values():
        assert all(m[6] == m[5] for m in units)         # body on the source rail


def test_pairs_and_singles(views):
    mos, _, _ = views
    by_name = {m[0]: m for m in mos}
    assert by_name["MPPA1"][1:] == ("pfet_01v8_lvt", (8.0, 8.0), "dl", "vr", "t", "vdd")
    assert by_name["MPPB4"][3:] == ("dr", "vin", "t", "vdd")
    assert by_name["MPNA1"][1:] == ("nfet_01v8_lvt", (8.0, 8.0), "ul", "vr", "tn", "vss")
    assert by_name["MPNB4"][3:] == ("ur", "vin", "tn", "vss")
    assert by_name["MTRC"][3:] == ("gd", "vbp", "ur", "vdd")
    assert by_name["MI2N"][1:] == ("nfet_01v8", (0.42, 0.15), "s2b", "s2", "vss", "vss")


@pytest.mark.parametrize("text, words, line", [
    ("namespace eval x {}\n", ["no 'variable table'"], None),
    ("variable table {\n mirror a {\n", ["braces of 'variable table' do not close"], 1),
    ("variable table {\n mirror a {-w 2} {s vss d_in x}\n pair b\n}\n" + TAIL,
     ["not kind name args map"], 3),
    ("variable table {\n mirror a {-w 2 -ratio {1 1} -b vss} {s vss d_in x d_out0 y}\n"
     " widget w {-w 1} {a b}\n}\n" + TAIL, ["unknown kind 'widget'"], 3),
    ("variable table {\n mirror a {-flavour} {s vss d_in x}\n}\n" + TAIL, ["not an -option"], 2),
    ("variable table {\n\n mirror a {-cascode 1 -ratio {1 1}} {s vss d_in x d_out0 y vc c}\n}\n" + TAIL,
     ["-cascode 1"], 3),
    ("variable table {\n mirror a {-flavour nfet_01v8 -ratio {1 1} -b vss} {s vdd d_in x d_out0 y}\n}\n"
     + TAIL, ["body on vss", "sources on vdd"], 2),
    ("variable table {\n mirror a {-ratio {1 1}} {s vdd d_in x}\n}\n" + TAIL, ["no port d_out0"], 2),
    ("variable table {\n mim c {-rows 2 -cols 2 -dummy 2} {top a bot b}\n}\n" + TAIL, ["-dummy must be 0 or 1"], 2),
    ("variable table {}\nvariable singles {\n M1 nfet_01v8 1 1 a b\n M2 nfet_01v8 1 1 a b c\n}\n"
     "variable ports {a b}\n", ["not name model w l drain gate source"], 3),
    ("variable table {}\nvariable singles {\n M1 nfet_01v8 1 x a b c\n}\nvariable ports {a}\n",
     ["l is not a number"], 3),
])
def test_garbled_table_fails(tmp_path, text, words, line):
    bad = tmp_path / "wool_v2i.tcl"
    bad.write_text(text)
    with pytest.raises(wool_v2i.TableError) as e:
        wool_v2i.devices(wool_v2i.read_table(bad))
    for w in words:
        assert w in str(e.value)
    assert str(bad) in str(e.value)
    if line is not None:
        assert f"{bad}:{line}:" in str(e.value)


def test_missing_table_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError) as e:
        wool_v2i.read_table(tmp_path / "none.tcl")
    assert "none.tcl" in str(e.value)


@pytest.mark.parametrize("text", [
    "variable table {\n mirror a {\n",
    "variable table {\n gadget g {} {}\n}\n" + TAIL,
    None,
])
def test_main_writes_nothing_on_a_bad_table(tmp_path, monkeypatch, text):
    bad = tmp_path / "wool_v2i.tcl"
    if text is not None:
        bad.write_text(text)
    monkeypatch.setattr(wool_v2i, "TABLE", bad)
    out = tmp_path / "out"
    out.mkdir()
    assert wool_v2i.main(["wool_v2i.py", str(out)]) == 1
    assert list(out.iterdir()) == []
