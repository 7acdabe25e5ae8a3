"""Two-port stability and gain figures, vectorised over frequency.

S2 is [nf, 2, 2] or [2, 2]; results have shape [nf] or are scalars.
Delta = S11 S22 - S12 S21.
"""
import numpy as np


def _s(S2):
    S2 = np.asarray(S2)
    if S2.shape[-2:] != (2, 2):
        raise ValueError(f"need a two-port, got S of shape {S2.shape}")
    return S2[..., 0, 0], S2[..., 0, 1], S2[..., 1, 0], S2[..., 1, 1]


def delta(S2):
    """Determinant S11 S22 - S12 S21 (complex)."""
    s11, s12, s21, s22 = _s(S2)
    return s11 * s22 - s12 * s21


def rollet_k(S2):
    """Rollet K = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|).

    Unconditionally stable if K > 1 and |Delta| < 1. Infinite for S12 S21 = 0.
    """
    s11, s12, s21, s22 = _s(S2)
    with np.errstate(divide="ignore"):
        return ((1 - abs(s11)**2 - abs(s22)**2 + abs(delta(S2))**2)
                / (2 * abs(s12 * s21)))


def mu(S2):
    """Edwards-Sinsky mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|).

    Distance from the centre of the Smith chart to the nearest unstable load
    (the load plane, the output stability circle). mu > 1 alone is necessary
    and sufficient for unconditional stability; for any two-port with
    |S11| < 1, mu <= 1/|S22|.
    """
    s11, s12, s21, s22 = _s(S2)
    return (1 - abs(s11)**2) / (abs(s22 - delta(S2) * np.conj(s11)) + abs(s12 * s21))


def mu_prime(S2):
    """Edwards-Sinsky mu' = (1 - |S22|^2) / (|S11 - Delta conj(S22)| + |S12 S21|).

    The same distance in the source plane (input stability circle); mu' > 1
    exactly when mu > 1.
    """
    s11, s12, s21, s22 = _s(S2)
    return (1 - abs(s22)**2) / (abs(s11 - delta(S2) * np.conj(s22)) + abs(s12 * s21))


def msg_db(S2):
    """Maximum stable gain 10 log10(|S21| / |S12|) [dB]."""
    s11, s12, s21, s22 = _s(S2)
    return 10 * np.log10(abs(s21) / abs(s12))


def mag_db(S2):
    """Maximum available gain 10 log10(|S21/S12| (K - sqrt(K^2 - 1))) [dB].

    Defined only where the two-port is unconditionally stable (K >= 1 and
    |Delta| < 1); NaN elsewhere, where msg_db is the figure to quote.
    """
    s11, s12, s21, s22 = _s(S2)
    k = rollet_k(S2)
    stable = (k >= 1) & (abs(delta(S2)) < 1)
    g = abs(s21) / abs(s12) * (k - np.sqrt(np.where(stable, k**2 - 1, 0)))
    return np.where(stable, 10 * np.log10(g), np.nan)
