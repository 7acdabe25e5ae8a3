"""The bound of a lossless output network (hogdband/output_bound.py, design review R18)."""
import numpy as np
import pytest

from hogdband.output_bound import bound, distance, main


def test_one_point_is_matched():
    b, a = bound([0.5 - 0.3j])
    assert b == pytest.approx(0, abs=1e-6)
    assert a == pytest.approx(0.5 - 0.3j, abs=1e-6)


def test_two_opposite_points_keep_their_magnitude():
    # g and -g: the disk's centre is the hyperbolic midpoint, so no network helps.
    b, a = bound([0.6j, -0.6j])
    assert b == pytest.approx(0.6, abs=1e-6)
    assert abs(a) == pytest.approx(0, abs=1e-5)


def test_a_lossless_network_does_not_move_the_bound():
    # Points seen through any disk automorphism have the same bound: it is the network's
    # own invariant, so the best network after the amplifier reaches it whatever came before.
    rng = np.random.default_rng(3)
    g = 0.8 * rng.random(6) * np.exp(2j * np.pi * rng.random(6))
    c = 0.4 + 0.2j
    mapped = np.exp(0.7j) * (g - c) / (1 - np.conj(c) * g)
    assert bound(mapped)[0] == pytest.approx(bound(g)[0], abs=1e-5)
    b, a = bound(g)
    assert distance(g, a).max() == pytest.approx(b, abs=1e-9)


@pytest.mark.parametrize("bad", [[], [1.0], [0.2, np.nan]])
def test_points_outside_the_disk_are_refused(bad):
    with pytest.raises(ValueError):
        bound(bad)


def test_a_folder_without_touchstone_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        main([str(tmp_path)])
