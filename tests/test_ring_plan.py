import math

import pytest

from edeclk.ring_plan import plan


def test_reach_and_overlap_known_answer():
    # band 0 reaches -20% and +30%, band 1 spans 1.0 to 2.0 GHz and overlaps band 0 from 2.0 down to 1.6
    rows = [(1.6, 2.0, 2.6), (1.0, 1.5, 2.0)]
    reach, overlap = plan(rows)
    assert reach[0] == pytest.approx(20.0)
    assert reach[1] == pytest.approx(100 / 3)
    assert overlap == [pytest.approx(40.0)]


def test_gap_is_negative():
    reach, overlap = plan([(2.2, 2.5, 3.0), (1.5, 1.8, 2.0)])
    assert overlap[0] == pytest.approx(-40.0)


@pytest.mark.parametrize("order", [0, 1])
def test_least_overlap_found_in_either_order(order):
    wide = [(3.0, 4.0, 5.0), (2.5, 3.2, 4.0), (1.0, 1.5, 2.6)]
    narrow = [(3.0, 4.0, 5.0), (2.0, 2.5, 3.2), (1.5, 2.0, 2.2)]
    rows = wide if order == 0 else narrow
    _, overlap = plan(rows)
    expected = [50.0, 80.0] if order == 0 else [20.0, 100.0]
    assert overlap == [pytest.approx(v) for v in expected]


@pytest.mark.parametrize("rows", [
    [],
    [(1.0, 1.5, 2.0)],
    [(1.0, 1.5, 2.0), (0.5, float("nan"), 1.0)],
    [(2.0, 1.5, 1.0), (1.0, 0.8, 0.5)],
    [(1.0, 1.5, 2.0), (1.5, 2.0, 2.5)],
])
def test_garbled_table_fails(rows):
    with pytest.raises(ValueError):
        plan(rows)
