import pytest

from edeclk.ring_plan import least, plan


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


def test_least_overlap_between_two_pairs():
    # band 0 to 1 overlaps by 2/3 of band 1's span, band 1 to 2 by a fifteenth
    _, overlap = plan([(3.0, 4.0, 5.0), (2.5, 3.2, 4.0), (1.0, 1.5, 2.6)])
    assert overlap == [pytest.approx(200 / 3), pytest.approx(20 / 3)]
    assert least(overlap) == (1, pytest.approx(20 / 3))


@pytest.mark.parametrize("values, expected", [([50.0, 20.0], (1, 20.0)), ([20.0, 50.0], (0, 20.0))])
def test_least_in_either_order(values, expected):
    assert least(values) == expected


@pytest.mark.parametrize("values", [[], [30.0, float("nan")]])
def test_least_of_nothing_fails(values):
    with pytest.raises(ValueError):
        least(values)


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
