"""Worst-corner pick: independent of input order, ties settled, NaN refused."""
import math
import random

import pytest

from hogdband.corners import worst

RECORDS = [
    {"corner": "tt", "vdd": 2.5, "temp": 27, "s21_140_db": 27.1, "nf_140_db": 6.5},
    {"corner": "slow", "vdd": 2.375, "temp": 85, "s21_140_db": 18.9, "nf_140_db": 8.3},
    {"corner": "slow", "vdd": 2.625, "temp": 85, "s21_140_db": 19.4, "nf_140_db": 8.4},
    {"corner": "fast", "vdd": 2.625, "temp": -20, "s21_140_db": 30.2, "nf_140_db": 5.9},
    {"corner": "fast", "vdd": 2.375, "temp": -20, "s21_140_db": 29.8, "nf_140_db": 6.0},
]


def test_worst_min_and_max():
    assert worst(RECORDS, "s21_140_db", "min") is RECORDS[1]
    assert worst(RECORDS, "nf_140_db", "max") is RECORDS[2]


def test_same_pick_in_both_orders_and_shuffled():
    rng = random.Random(2024)
    shuffled = [rng.sample(RECORDS, len(RECORDS)) for _ in range(20)]
    orders = [RECORDS, RECORDS[::-1]] + shuffled
    for key, sense in (("s21_140_db", "min"), ("nf_140_db", "max")):
        picks = [worst(r, key, sense) for r in orders]
        assert all(p is picks[0] for p in picks)


def test_ties_go_to_the_stable_key():
    # three points with the same figure: the pick is by (corner, vdd, temp)
    tied = [
        {"corner": "slow", "vdd": 2.625, "temp": 85, "mu_dd_min": 1.08},
        {"corner": "fast", "vdd": 2.625, "temp": -20, "mu_dd_min": 1.08},
        {"corner": "fast", "vdd": 2.375, "temp": -20, "mu_dd_min": 1.08},
        {"corner": "tt", "vdd": 2.5, "temp": 27, "mu_dd_min": 1.20},
    ]
    for r in (tied, tied[::-1], tied[1:] + tied[:1]):
        assert worst(r, "mu_dd_min", "min") == tied[2]
    # same corner point, e.g. two mismatch samples: the rest of the record decides
    samples = [{"corner": "tt", "vdd": 2.5, "temp": 27, "seed": s, "imbalance_db": 0.4}
               for s in (7, 3)]
    assert worst(samples, "imbalance_db", "max")["seed"] == 3
    assert worst(samples[::-1], "imbalance_db", "max")["seed"] == 3


@pytest.mark.parametrize("bad", [math.nan, None, "17.2"])
def test_bad_figure_refused(bad):
    records = RECORDS + [{"corner": "slow", "vdd": 2.5, "temp": 27, "s21_140_db": bad}]
    with pytest.raises(ValueError, match="s21_140_db"):
        worst(records, "s21_140_db", "min")


def test_missing_figure_or_point_refused():
    with pytest.raises(ValueError, match="s21_140_db"):
        worst(RECORDS + [{"corner": "tt", "vdd": 2.5, "temp": 27}], "s21_140_db", "min")
    with pytest.raises(ValueError, match="temp"):
        worst([{"corner": "tt", "vdd": 2.5, "s21_140_db": 27.0}], "s21_140_db", "min")
    with pytest.raises(ValueError):
        worst([], "s21_140_db", "min")
    with pytest.raises(ValueError):
        worst(RECORDS, "s21_140_db", "lowest")
