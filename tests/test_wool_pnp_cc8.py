"""Parameter checks of wool_pnp_cc8: a case just past each limit, a garbled
and a missing value each stop the script with an error naming the
parameter, and write no GDS; the limits themselves and the default build."""
import pytest


def test_default_builds(build):
    rc, out, gds = build("wool_pnp_cc8")
    assert rc == 0, out
    assert gds.stat().st_size > 0
    assert "ratio 1:8, 9 active and 16 dummy units" in out


@pytest.mark.parametrize("args, words", [
    ("-ratio 8", "ratio 1:8, 9 active and 16 dummy units"),
    ("-ratio 4", "ratio 1:4, 5 active and 20 dummy units"),   # the other limit
    ("-dummy 1", "ratio 1:8, 9 active and 16 dummy units"),
    ("-c vss", "ratio 1:8"),
    ("-ratio 4 -dummy 1 -c sub", "ratio 1:4"),
])
def test_limits_build(build, args, words):
    rc, out, gds = build("wool_pnp_cc8", args)
    assert rc == 0, out
    assert gds.stat().st_size > 0
    assert words in out


@pytest.mark.parametrize("args, words", [
    ("-ratio 9", ["'ratio'", "8 or 4"]),              # just past 8
    ("-ratio 3", ["'ratio'", "8 or 4"]),              # just under 4
    ("-ratio 5", ["'ratio'", "8 or 4"]),              # between the two
    ("-ratio 8.0", ["'ratio'", "8 or 4"]),            # garbled (not a whole number)
    ("-ratio eight", ["'ratio'", "8 or 4"]),
    ("-ratio", ["'-ratio'", "no value"]),             # missing value
    ("-ratio {}", ["'ratio'", "empty"]),
    ("-dummy 0", ["'dummy'", "row"]),                 # refused: rows would end in active units
    ("-dummy 2", ["'dummy'", "must be 1"]),
    ("-dummy x", ["'dummy'", "must be 1"]),
    ("-dummy", ["'-dummy'", "no value"]),
    ("-c 1x", ["'c'", "port name"]),                  # garbled
    ("-c e8", ["'c'", "another port"]),               # the name of another port
    ("-c", ["'-c'", "no value"]),
    ("-size 3", ["'-size'", "unknown"]),
])
def test_bad_parameter_fails(build, args, words):
    rc, out, gds = build("wool_pnp_cc8", args)
    assert rc != 0
    for w in words:
        assert w in out
    assert not gds.exists()
