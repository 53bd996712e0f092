"""Parameter checks of wool_guard_ring: a case just past each limit, a
garbled and a missing value each stop the script with an error naming the
parameter, and write no GDS; the limit itself and the default build."""
import pytest


def test_default_builds(built):
    rc, out, gds = built("wool_guard_ring")
    assert rc == 0, out
    assert gds.stat().st_size > 0


def test_width_at_limit_builds(build):
    rc, out, gds = build("wool_guard_ring", "-width 0.41")
    assert rc == 0, out


def test_n_ring_builds(built):
    rc, out, gds = built("wool_guard_ring", "-kind n")
    assert rc == 0, out


@pytest.mark.parametrize("args, words", [
    ("-width 0.405", ["'width'", "below"]),          # just past the kit minimum
    ("-width 0.4x", ["'width'", "not a number"]),    # garbled
    ("-width", ["'-width'", "no value"]),            # missing value
    ("-width {}", ["'width'", "empty"]),             # empty value
    ("-width 0.473", ["'width'", "grid"]),           # off the 0.005 um grid
    ("-inner {0 0 20}", ["'inner'"]),                # three numbers
    ("-inner {0 0 0.595 20}", ["'inner'", "0.6"]),   # just under 0.6 um
    ("-inner {0 0 a 20}", ["inner.x1", "not a number"]),
    ("-kind q", ["'kind'"]),
    ("-net 9x", ["'net'"]),
    ("-colour red", ["'-colour'", "unknown"]),
])
def test_bad_parameter_fails(build, args, words):
    rc, out, gds = build("wool_guard_ring", args)
    assert rc != 0
    for w in words:
        assert w in out
    assert not gds.exists()
