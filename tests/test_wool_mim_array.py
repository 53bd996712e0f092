"""Parameter checks of wool_mim_array: a case just past each limit, a
garbled and a missing value each stop the script with an error naming the
parameter, and write no GDS; the limits themselves and the default build."""
import pytest


def test_default_builds(built):
    rc, out, gds = built("wool_mim_array")
    assert rc == 0, out
    assert gds.stat().st_size > 0
    assert "24 active and 24 dummy units of 10 x 10 um" in out


def test_smallest_unit_builds(build):
    rc, out, gds = build("wool_mim_array", "-w 2 -l 2 -rows 1 -cols 1")
    assert rc == 0, out
    assert gds.stat().st_size > 0
    assert "1 active and 8 dummy units of 2 x 2 um" in out


def test_largest_unit_builds(build):
    rc, out, gds = build("wool_mim_array", "-w 30 -l 30 -rows 1 -cols 1")
    assert rc == 0, out
    assert gds.stat().st_size > 0


def test_no_dummy_builds(build):
    rc, out, gds = build("wool_mim_array", "-rows 2 -cols 3 -dummy 0 -top ctop -bot cbot")
    assert rc == 0, out
    assert "6 active and 0 dummy units" in out


@pytest.mark.parametrize("args, words", [
    ("-w 1.995", ["'w'", "below", "2.0"]),            # just under the kit minimum
    ("-l 30.005", ["'l'", "above", "30.0"]),          # just over the kit maximum
    ("-w 30.005", ["'w'", "above"]),
    ("-l 1.995", ["'l'", "below"]),
    ("-rows 0", ["'rows'", "below"]),                 # no rows
    ("-cols 0", ["'cols'", "below"]),                 # no columns
    ("-w 1x", ["'w'", "not a number"]),               # garbled
    ("-rows 2.5", ["'rows'", "not a whole number"]),
    ("-w", ["'-w'", "no value"]),                     # missing value
    ("-l {}", ["'l'", "empty"]),                      # empty value
    ("-w 10.002", ["'w'", "grid"]),                   # off the 0.005 um grid
    ("-dummy 2", ["'dummy'"]),
    ("-top 1x", ["'top'", "port name"]),
    ("-top bot", ["'top'", "'bot'", "same net"]),
    ("-size 10", ["'-size'", "unknown"]),
])
def test_bad_parameter_fails(build, args, words):
    rc, out, gds = build("wool_mim_array", args)
    assert rc != 0
    for w in words:
        assert w in out
    assert not gds.exists()
