"""wool_block::cmos on an inverter: the strap check of its one-channel mode."""
import shutil

import pytest

from conftest import ROOT, run_magic

pytestmark = pytest.mark.skipif(shutil.which("magic") is None, reason="magic is not installed")


def draw(tmp_path, order, shift):
    lower = "{{MN nfet_01v8 0.42 1 y x vss}}"
    upper = "{{MP pfet_01v8 0.84 0.15 y x vdd}}"
    p = run_magic(tmp_path,
                  f"source {ROOT / 'lib' / 'wool.tcl'}\n"
                  f"foreach f [glob {ROOT / 'lib'}/wool_*.tcl] {{ source $f }}\n"
                  "wool::newcell inv\n"
                  f"if {{[catch {{wool_block::cmos inv_core {lower} {upper} {{{order}}} {{x y}} {shift}}} msg]}} {{\n"
                  "    puts \"CASE ERROR: $msg\"\n"
                  "} else {\n"
                  "    puts \"CASE BUILT\"\n"
                  "}\n"
                  "quit -noprompt\n")
    return p.stdout + p.stderr


@pytest.mark.parametrize("order", ["x y", "y x"])
def test_inverter_builds_where_no_straps_meet(tmp_path, order):
    log = draw(tmp_path, order, 0.6)
    assert "CASE BUILT" in log, log


@pytest.mark.parametrize("order, built", [("y x", True), ("x y", False)])
def test_strap_clash_depends_on_the_track_order(tmp_path, order, built):
    # At a shift of 1.3 um the PMOS gate strap (x) stands over the NMOS drain
    # strap (y): clear only while y's track lies below x's.
    log = draw(tmp_path, order, 1.3)
    if built:
        assert "CASE BUILT" in log, log
    else:
        assert "CASE ERROR" in log and "meet" in log, log


def test_net_missing_from_the_order_fails(tmp_path):
    log = draw(tmp_path, "x", 0.6)
    assert "CASE ERROR" in log and "not in the channel's order" in log, log
