"""Gain mask on an ideal differential amplifier, and the swapped ports it must catch.
Also the mixed-mode transform against scikit-rf, and the printed figures."""
import numpy as np
import pytest
import skrf

from hogdband.figures import imbalance_db, print_figures, sparam_figures
from hogdband.masks import AMPLIFIER_MASK, mask_violations
from hogdband.mixedmode import mixed_mode, single_ended
from hogdband.touchstone import read_touchstone, write_touchstone

F = np.arange(1, 301) * 1e9            # 1 to 300 GHz, 1 GHz steps


def ideal_amplifier(f):
    """Four-port (in_p, in_n, out_p, out_n) of an ideal differential amplifier:
    Sdd21 = 20 dB flat, Sdd11 = Sdd22 = -20 dB, Sdd12 = -40 dB; common mode
    -20 dB through, -10 dB match; no mode conversion."""
    n = len(f)
    dd = np.tile([[0.1, 0.01], [-10.0, 0.1]], (n, 1, 1)).astype(complex)
    cc = np.tile([[0.3, 0.001], [0.1, 0.3]], (n, 1, 1)).astype(complex)
    return single_ended(dd, cc)


def mask_misses(tmp_path, S4):
    path = tmp_path / "amp.s4p"
    write_touchstone(path, F, S4)
    f, S, z0 = read_touchstone(path)
    assert z0 == 50
    sdd21_db = 20 * np.log10(abs(mixed_mode(S)["dd"][:, 1, 0]))
    return mask_violations(f, sdd21_db, AMPLIFIER_MASK)


def swap(S4, a, b):
    """The same data with ports a and b (0-based) exchanged."""
    order = list(range(4))
    order[a], order[b] = b, a
    return S4[:, order][:, :, order]


def test_ideal_amplifier_passes(tmp_path):
    assert mask_misses(tmp_path, ideal_amplifier(F)) == []


def test_in_n_swapped_with_out_p_is_caught(tmp_path):
    # Sdd21 then reads about 7.7 dB: half the output pair and half the input
    # pair land on each mixed-mode port.
    misses = mask_misses(tmp_path, swap(ideal_amplifier(F), 1, 2))
    assert {m[0] for m in misses} == set(np.arange(132, 149) * 1e9)


def test_input_and_output_pairs_swapped_is_caught(tmp_path):
    S4 = ideal_amplifier(F)[:, [2, 3, 0, 1]][:, :, [2, 3, 0, 1]]
    misses = mask_misses(tmp_path, S4)
    assert len(misses) == 18                       # 140 GHz twice, 132..148 GHz
    assert all(value < -30 for _, value, _ in misses)   # reads the reverse gain


def test_out_p_swapped_with_out_n_is_harmless(tmp_path):
    # Exchanging out_p with out_n only flips the sign of Sdd21: a magnitude mask
    # cannot see it, and for the amplifier it is harmless (the output pair is
    # merely labelled the other way round).
    S4 = swap(ideal_amplifier(F), 2, 3)
    assert mask_misses(tmp_path, S4) == []
    assert np.allclose(mixed_mode(S4)["dd"][:, 1, 0], 10.0)


def test_mask_bounds_and_missing_band():
    f = np.array([139e9, 140e9, 141e9])
    misses = mask_violations(f, [20, 15, 30], [(140e9, 140e9, 16, None),
                                               (139e9, 141e9, 0, 25)])
    assert misses == [(140e9, 15, 16), (141e9, 30, 25)]
    with pytest.raises(ValueError, match="cannot be checked"):
        mask_violations(f, [20, 20, 20], AMPLIFIER_MASK)   # 132, 148 GHz absent
    with pytest.raises(ValueError):
        mask_violations(F, np.full(len(F), np.nan), AMPLIFIER_MASK)


def test_mixed_mode_formulas():
    rng = np.random.default_rng(4)
    S = rng.normal(size=(5, 4, 4)) + 1j * rng.normal(size=(5, 4, 4))
    mm = mixed_mode(S)
    s = lambda i, j: S[:, i - 1, j - 1]          # 1-based, as written on paper
    assert np.allclose(mm["dd"][:, 1, 0], (s(3, 1) - s(3, 2) - s(4, 1) + s(4, 2)) / 2)
    assert np.allclose(mm["cc"][:, 1, 0], (s(3, 1) + s(3, 2) + s(4, 1) + s(4, 2)) / 2)
    assert np.allclose(mm["dd"][:, 0, 0], (s(1, 1) - s(1, 2) - s(2, 1) + s(2, 2)) / 2)
    assert np.allclose(mm["dd"][:, 0, 1], (s(1, 3) - s(1, 4) - s(2, 3) + s(2, 4)) / 2)
    assert np.allclose(mm["dc"][:, 1, 0], (s(3, 1) + s(3, 2) - s(4, 1) - s(4, 2)) / 2)
    assert np.allclose(single_ended(mm["dd"], mm["cc"], mm["dc"], mm["cd"]), S)


def test_mixed_mode_matches_scikit_rf():
    """scikit-rf 2.3's se2gmm(p=2) pairs ports (0, 1) and (2, 3) and orders the
    result d1, d2, c1, c2: our port order needs no renumbering. A file numbered
    in_p, out_p, in_n, out_n needs renumber([0, 1, 2, 3], [0, 2, 1, 3]) first."""
    rng = np.random.default_rng(5)
    S = rng.normal(size=(3, 4, 4)) + 1j * rng.normal(size=(3, 4, 4))
    freq = skrf.Frequency.from_f([1, 2, 3], unit="GHz")
    mm = mixed_mode(S)

    ntwk = skrf.Network(frequency=freq, s=S, z0=50)
    ntwk.se2gmm(p=2)
    assert np.allclose(ntwk.z0[0], [100, 100, 25, 25])
    assert np.allclose(ntwk.s[:, :2, :2], mm["dd"])
    assert np.allclose(ntwk.s[:, 2:, 2:], mm["cc"])
    assert np.allclose(ntwk.s[:, :2, 2:], mm["dc"])

    other = S[:, [0, 2, 1, 3]][:, :, [0, 2, 1, 3]]   # in_p, out_p, in_n, out_n
    ntwk = skrf.Network(frequency=freq, s=other, z0=50)
    ntwk.renumber([0, 1, 2, 3], [0, 2, 1, 3])
    ntwk.se2gmm(p=2)
    assert np.allclose(ntwk.s[:, :2, :2], mm["dd"])


def test_figures_of_the_ideal_amplifier(capsys):
    S4 = ideal_amplifier(F)
    d = sparam_figures(F, S4)
    assert d["s21_140_db"] == pytest.approx(20)
    assert d["s21_band_min_db"] == pytest.approx(20)
    assert d["s11_140_db"] == pytest.approx(-20)
    assert d["s22_140_db"] == pytest.approx(-20)
    assert d["s_dd_mag11_max"] == pytest.approx(0.1)
    assert d["peak_ghz"] == 100                       # flat: the first of equals
    assert d["mu_dd_min"] == pytest.approx(d["mu_dd_1g"])
    assert imbalance_db(F, S4) == pytest.approx(0)
    print_figures({"s21_140_db": 20.0, "mu_dd_min": 1.2345678})
    assert capsys.readouterr().out == "s21_140_db = 20\nmu_dd_min = 1.23457\n"


def test_figures_refuse_missing_frequencies():
    S4 = ideal_amplifier(F)
    for gone in (1e9, 140e9, 137e9):
        keep = F != gone
        with pytest.raises(ValueError, match="not in the sweep"):
            sparam_figures(F[keep], S4[keep])
