"""The core-k run's k = 1 crossing: the largest swept value with k >= 1, interpolated."""
from hogdband.post import _tag, crossing


def test_interpolated_between_the_points_around_it():
    # k falls through 1 between 10 and 12: 1.2 -> 0.8, so the crossing is at 11
    assert crossing([0, 10, 12, 14], [2.0, 1.2, 0.8, 0.5]) == 11.0


def test_largest_crossing_when_k_comes_back():
    assert crossing([0, 2, 4, 6, 8], [1.5, 0.9, 1.1, 1.0, 0.5]) == 6.0


def test_none_below_and_last_point_above():
    assert crossing([0, 2, 4], [0.98, 0.9, 0.8]) is None
    assert crossing([0, 2, 4], [3.0, 2.0, 1.5]) == 4.0


def test_tags():
    assert _tag(10.0) == "10" and _tag(2.5) == "2p5" and _tag(90.0) == "90"
