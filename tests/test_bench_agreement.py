"""Tests of benches/spice.py's disagreements(): the figure scripts fail when
a simulated figure lies further from its hand value than its tolerance.
Cases just inside and just past the limit, above and below, a nan, and rows
that are not judged."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spice  # noqa: E402


@pytest.mark.parametrize("sim, ok", [
    (100.99, True), (101.01, False),     # above: just inside, just past 1 %
    (99.01, True), (98.99, False),       # below
    (200.0, False), (50.0, False),       # a factor of 2 either way
])
def test_tolerance_both_ways(sim, ok):
    bad = spice.disagreements([("R", sim, 100.0, 1.0)])
    assert (bad == []) is ok


def test_nan_disagrees():
    assert spice.disagreements([("C", math.nan, 1.0, 10.0)])


def test_unjudged_rows_and_the_message():
    rows = [("a", 5.0, None, None), ("b", 5.0, 1.0, None), ("c", 1.2, 1.0, 10.0)]
    bad = spice.disagreements(rows)
    assert len(bad) == 1
    assert bad[0].startswith("c: simulated 1.2 against hand 1") and "+20.000 %" in bad[0]
