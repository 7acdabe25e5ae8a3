"""Gain masks: segments (f_lo_hz, f_hi_hz, min_db, max_db or None), ends included."""
import numpy as np

# The whole amplifier, |Sdd21| in dB (specification): >= 16 dB at 140 GHz,
# >= 13 dB from 132 to 148 GHz.
AMPLIFIER_MASK = [
    (140e9, 140e9, 16.0, None),
    (132e9, 148e9, 13.0, None),
]

RTOL = 1e-6   # a sweep point within 1 ppm of a segment end is on it (print rounding)


def mask_violations(f, s21_db, mask):
    """[(f [Hz], value [dB], bound [dB])] for every point of f that misses the mask.

    Both ends of every segment must be points of f (within RTOL); a missing end
    or a non-finite gain inside a segment raises ValueError: a mask that cannot
    be checked is not passed.
    """
    f = np.asarray(f, float)
    g = np.asarray(s21_db, float)
    misses = []
    for lo, hi, min_db, max_db in mask:
        for end in (lo, hi):
            if not np.any(abs(f - end) <= RTOL * end):
                raise ValueError(f"{end / 1e9:g} GHz is not in the sweep: segment "
                                 f"{lo / 1e9:g}..{hi / 1e9:g} GHz cannot be checked")
        inside = (f >= lo * (1 - RTOL)) & (f <= hi * (1 + RTOL))
        for fk, gk in zip(f[inside], g[inside]):
            if not np.isfinite(gk):
                raise ValueError(f"gain at {fk / 1e9:g} GHz is {gk}")
            if gk < min_db:
                misses.append((fk, gk, min_db))
            if max_db is not None and gk > max_db:
                misses.append((fk, gk, max_db))
    return misses
