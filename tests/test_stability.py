"""K, mu and gains against published worked examples and closed forms."""
import numpy as np
import pytest

from hogdband.stability import delta, mag_db, msg_db, mu, mu_prime, rollet_k


def s2(s11, s12, s21, s22):
    """2x2 S from (magnitude, angle in degrees) pairs."""
    p = [m * np.exp(1j * np.deg2rad(a)) for m, a in (s11, s12, s21, s22)]
    return np.array([[p[0], p[1]], [p[2], p[3]]])


# Published: D. M. Pozar, "Microwave Engineering", 4th ed., Wiley 2012, chapter 12
# "Microwave Amplifier Design", section 12.2 "Stability". Angles in degrees.
# Values as printed there, taken from a public digest of the book's examples
# (found by search; the book itself was not at hand). Every result below is
# reproduced from the given S, which also checks the transcription.

def test_pozar_example_12_2():
    # Example 12.2 (transistor at 1.9 GHz, K-Delta and mu tests):
    # |Delta| = 0.336, K = 0.383, mu = 0.678: potentially unstable.
    S = s2((0.869, -159), (0.031, -9), (4.250, 61), (0.507, -117))
    assert abs(delta(S)) == pytest.approx(0.336, abs=6e-4)
    assert rollet_k(S) == pytest.approx(0.383, abs=6e-4)
    assert mu(S) == pytest.approx(0.678, abs=6e-4)
    assert mu_prime(S) < 1                       # mu' > 1 exactly when mu > 1


@pytest.mark.parametrize("S, k, d", [
    # Example 12.3 (section 12.3, conjugately matched amplifier, GaAs MESFET),
    # the same S at 3, 4 and 5 GHz: K = 0.77, 1.19, 1.53; |Delta| = 0.592, 0.487, 0.418
    (s2((0.80, -89), (0.03, 56), (2.86, 99), (0.76, -41)), 0.77, 0.592),
    (s2((0.72, -116), (0.03, 57), (2.60, 76), (0.73, -54)), 1.19, 0.487),
    (s2((0.66, -142), (0.03, 62), (2.39, 54), (0.72, -68)), 1.53, 0.418),
    # Example 12.5 (low-noise amplifier, GaAs MESFET at 4 GHz): K = 2.78, |Delta| = 0.37
    (s2((0.6, -60), (0.05, 26), (1.9, 81), (0.5, -60)), 2.78, 0.37),
])
def test_pozar_k_and_delta(S, k, d):
    # Tolerance: K to 0.01 and |Delta| to 0.001 (0.005 where printed to two
    # figures). The book prints S12 = 0.03, so its results, computed from fuller
    # data, can sit a little more than half a unit from ours: K = 1.537 here
    # against 1.53 printed, |Delta| = 0.4875 against 0.487.
    assert rollet_k(S) == pytest.approx(k, abs=0.01)
    assert abs(delta(S)) == pytest.approx(d, abs=0.001 if d > 0.4 else 0.005)
    assert (mu(S) > 1) == (k > 1)                # the two tests agree


def test_pozar_example_12_3_gain():
    # Example 12.3 at 4 GHz: GTmax = 16.7 dB (K > 1, so MAG); MSG = |S21/S12|
    S = s2((0.72, -116), (0.03, 57), (2.60, 76), (0.73, -54))
    assert mag_db(S) == pytest.approx(16.7, abs=0.05)
    assert msg_db(S) == pytest.approx(10 * np.log10(2.60 / 0.03))
    # at 3 GHz K < 1: no MAG
    assert np.isnan(mag_db(s2((0.80, -89), (0.03, 56), (2.86, 99), (0.76, -41))))


# Derived here by hand (not published): closed forms for simple two-ports.

@pytest.mark.parametrize("loss_db", [0.5, 3.0, 20.0])
def test_matched_attenuator(loss_db):
    # S11 = S22 = 0, S21 = S12 = a: Delta = -a^2, K = (1 + a^4) / (2 a^2),
    # mu = 1 / a^2 (> 1: a passive attenuator is unconditionally stable)
    a = 10 ** (-loss_db / 20)
    S = np.array([[0, a], [a, 0]])
    assert rollet_k(S) == pytest.approx((1 + a**4) / (2 * a**2))
    assert mu(S) == pytest.approx(1 / a**2)
    assert mu_prime(S) == pytest.approx(1 / a**2)


def test_unilateral_amplifier():
    # S12 = 0: Delta = S11 S22, mu = (1 - |S11|^2) / (|S22| (1 - |S11|^2)) = 1/|S22|,
    # mu' = 1/|S11|; K is infinite
    S = np.array([[0.5 * np.exp(0.3j), 0], [10 * np.exp(2j), 0.8 * np.exp(-1j)]])
    assert mu(S) == pytest.approx(1 / 0.8)
    assert mu_prime(S) == pytest.approx(1 / 0.5)
    assert np.isinf(rollet_k(S))


def random_passive(rng, n):
    """n random passive two-ports: S = U diag(sv) V^H, singular values below 1."""
    A = rng.normal(size=(n, 2, 2)) + 1j * rng.normal(size=(n, 2, 2))
    U, _, Vh = np.linalg.svd(A)
    sv = rng.uniform(0, 0.999, size=(n, 2))
    return U @ (sv[..., :, None] * Vh)


def test_mu_bound_on_random_passive_two_ports():
    rng = np.random.default_rng(1992)
    S = random_passive(rng, 2000)
    assert np.all(np.linalg.norm(S, 2, axis=(1, 2)) < 1)          # passive
    m = mu(S)
    assert m.shape == (2000,)                                      # vectorised
    assert np.all(m <= 1 / abs(S[:, 1, 1]) * (1 + 1e-12))          # mu <= 1/|S22|
    assert np.all(m > 1) and np.all(mu_prime(S) > 1)               # passive: stable
    assert np.all(rollet_k(S) > 1) and np.all(abs(delta(S)) < 1)
