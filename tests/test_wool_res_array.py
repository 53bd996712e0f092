"""Parameter checks of wool_res_array: a case just past each limit, a
garbled and a missing value each stop the script with an error naming the
parameter, and write no GDS; the limits themselves and the default build."""
import pytest


def test_default_builds(built):
    rc, out, gds = built("wool_res_array")
    assert rc == 0, out
    assert gds.stat().st_size > 0


@pytest.mark.parametrize("args", [
    "-l 0.505 -units 1",          # the least length that Magic's DRC passes
    "-w 0.35 -l 0.51 -units 1",   # the narrowest kit width
    "-w 5.73 -l 3 -units 6 -per_row 4 -taps {6 0 3}",
    "-units 13 -per_row 5 -taps {0 1 5 7 10 13}",   # odd rows, a short last row
    "-units 3 -per_row 1 -taps {0 1 2 3}",
    "-units 10 -per_row 4",       # the default taps follow -units: 0 4 8 10
    "-units 1 -taps 0",           # tap at the limit 0 ...
    "-units 1 -taps 1",           # ... and at the limit units
    "-sub vss",
])
def test_limits_build(build, args):
    rc, out, gds = build("wool_res_array", args)
    assert rc == 0, out
    assert gds.stat().st_size > 0


@pytest.mark.parametrize("args, words", [
    ("-w 1.40", ["'w'", "not a kit res_xhigh_po width"]),   # no kit width
    ("-w 1.42", ["'w'", "not a kit res_xhigh_po width"]),
    ("-w 1.4x", ["'w'", "not a number"]),                   # garbled
    ("-w", ["'-w'", "no value"]),                           # missing value
    ("-l 0.5", ["'l'", "below", "poly.1a"]),                # just under 0.505:
    # the kit's least length 0.50 draws a body that fails Magic's DRC
    ("-l 0.495", ["'l'", "below"]),                         # under the kit's 0.50
    ("-l 2x", ["'l'", "not a number"]),                     # garbled
    ("-l", ["'-l'", "no value"]),                           # missing value
    ("-l {}", ["'l'", "empty"]),                            # empty value
    ("-l 21.003", ["'l'", "grid"]),                         # off the grid
    ("-units 0", ["'units'", "below"]),                     # zero units
    ("-units 2.5", ["'units'", "not a whole number"]),
    ("-units", ["'-units'", "no value"]),
    ("-per_row 0", ["'per_row'", "below"]),
    ("-per_row x", ["'per_row'", "not a whole number"]),
    ("-taps {0 33}", ["'taps'", "above"]),                  # a tap at units + 1
    ("-units 8 -taps {0 9}", ["'taps'", "above"]),
    ("-taps {-1 32}", ["'taps'", "below"]),
    ("-taps {0 4x}", ["'taps'", "not a whole number"]),     # garbled
    ("-taps {0 4 4}", ["'taps'", "twice"]),
    ("-taps {0 \"4}", ["'taps'"]),                          # not a list
    ("-sub 9x", ["'sub'", "not a port name"]),
    ("-sub t3", ["'sub'", "clashes"]),
    ("-colour red", ["'-colour'", "unknown"]),
])
def test_bad_parameter_fails(build, args, words):
    rc, out, gds = build("wool_res_array", args)
    assert rc != 0
    for w in words:
        assert w in out, out
    assert not gds.exists()
