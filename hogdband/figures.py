"""Printed figures of the S-parameter benches, from the single-ended four-port.

Port order 1 in_p, 2 in_n, 3 out_p, 4 out_n; f in Hz, S4 [nf, 4, 4].
Frequencies named by a figure (1 GHz, 140 GHz, every GHz from 132 to 148) must
be in the sweep (found within 1 ppm, the print rounding); a missing one raises
ValueError, never an interpolation.
"""
import numpy as np

from .mixedmode import mixed_mode
from .stability import mag_db, msg_db, mu

# The band of the row s21_band: its least Sdd21 is taken at every GHz from 132 to 148.
BAND_GHZ = range(132, 149)


def db(x):
    """20 log10 |x|."""
    return 20 * np.log10(np.abs(x))


def _at(f, f0):
    """Index of the sweep point at f0 [Hz]."""
    k = int(np.argmin(np.abs(f - f0)))
    if abs(f[k] - f0) > 1e-6 * f0:
        raise ValueError(f"{f0 / 1e9:g} GHz is not in the sweep "
                         f"(nearest {f[k] / 1e9:g} GHz)")
    return k


def _check(f, S4):
    f, S4 = np.asarray(f, float), np.asarray(S4)
    if S4.ndim != 3 or S4.shape[1:] != (4, 4) or len(f) != len(S4):
        raise ValueError(f"need f [nf] and S4 [nf, 4, 4], got {f.shape}, {S4.shape}")
    if not np.all(np.isfinite(S4)) or np.any(np.diff(f) <= 0):
        raise ValueError("S4 must be finite and f increasing")
    return f, S4


def sparam_figures(f, S4):
    """Figures of the sparam and stage benches, as {name: float}.

    s21_140_db        dB|Sdd21| at 140 GHz
    s21_band_min_db   least dB|Sdd21| over 132..148 GHz (every GHz must be there)
    s11_140_db        dB|Sdd11| at 140 GHz
    s22_140_db        dB|Sdd22| at 140 GHz
    mu_dd_min         least mu of the Sdd two-port over every frequency of the sweep
    mu_cc_min         the same for Scc
    mu_dd_1g          mu of Sdd at 1 GHz
    mu_cc_1g          mu of Scc at 1 GHz
    mu_dd_hf_min      least mu of Sdd from 100 to 300 GHz, where the feedback acts and the
                      port shunts (which set the least mu near 1 GHz) do not (review R3)
    mu_cc_hf_min      the same for Scc
    gmax_dd_140_db    MAG of Sdd at 140 GHz where the two-port is stable there, else its
                      MSG (design review R4: a stage's MAG against its core's)
    peak_ghz          frequency [GHz] of the largest dB|Sdd21| over 100..200 GHz
    s_dd_mag11_max    largest |Sdd11| over every frequency (design review, finding 1)
    s_dd_mag22_max    largest |Sdd22| over every frequency
    """
    f, S4 = _check(f, S4)
    mm = mixed_mode(S4)
    dd, cc = mm["dd"], mm["cc"]
    g21 = db(dd[:, 1, 0])
    k140, k1 = _at(f, 140e9), _at(f, 1e9)
    band = [_at(f, ghz * 1e9) for ghz in BAND_GHZ]
    win = np.flatnonzero((f >= 100e9) & (f <= 200e9))
    if len(win) == 0:
        raise ValueError("no frequency in 100..200 GHz for the gain peak")
    hf = np.flatnonzero((f >= 100e9) & (f <= 300e9))
    mu_dd, mu_cc = mu(dd), mu(cc)
    return {
        "s21_140_db": float(g21[k140]),
        "s21_band_min_db": float(g21[band].min()),
        "s11_140_db": float(db(dd[k140, 0, 0])),
        "s22_140_db": float(db(dd[k140, 1, 1])),
        "mu_dd_min": float(mu_dd.min()),
        "mu_cc_min": float(mu_cc.min()),
        "mu_dd_1g": float(mu_dd[k1]),
        "mu_cc_1g": float(mu_cc[k1]),
        "mu_dd_hf_min": float(mu_dd[hf].min()),
        "mu_cc_hf_min": float(mu_cc[hf].min()),
        "gmax_dd_140_db": gmax_db(dd, k140)[0],
        "peak_ghz": float(f[win[np.argmax(g21[win])]] / 1e9),
        "s_dd_mag11_max": float(np.abs(dd[:, 0, 0]).max()),
        "s_dd_mag22_max": float(np.abs(dd[:, 1, 1]).max()),
    }


def mode_figures(f, S4):
    """The common mode and the mode conversion at 140 GHz (design review R36), as
    {name: float}, from the mixed-mode blocks of hogdband.mixedmode:

    scc21_140_db   dB|Scc21|: common-mode gain, common mode in, common mode out
    cmrr_140_db    dB|Sdd21| - dB|Scc21|: the differential gain over the common-mode gain
    scd21_140_db   dB|Scd21|: common mode out from a differential drive
    sdc21_140_db   dB|Sdc21|: differential out from a common-mode drive
    """
    f, S4 = _check(f, S4)
    mm = mixed_mode(S4[_at(f, 140e9)])
    scc21 = float(db(mm["cc"][1, 0]))
    return {"scc21_140_db": scc21,
            "cmrr_140_db": float(db(mm["dd"][1, 0])) - scc21,
            "scd21_140_db": float(db(mm["cd"][1, 0])),
            "sdc21_140_db": float(db(mm["dc"][1, 0]))}


def response_figures(f, S4, lo=100e9, hi=200e9, step=0.5e9):
    """The gain's response over lo..hi (design review R20), from a sweep that holds every
    point of lo..hi at step (the sparam bench's 0.5 GHz sweep):

    peak_db          the largest dB|Sdd21| over lo..hi (a grid point)
    peak_ghz         its frequency [GHz]
    bw3_lo_ghz       where dB|Sdd21| last rises through peak - 3 dB below the peak [GHz]
    bw3_hi_ghz       where it first falls through peak - 3 dB above the peak [GHz]
    bw3_ghz          bw3_hi_ghz - bw3_lo_ghz

    Each edge is interpolated linearly in dB between the two grid points around it. A peak
    at either end of lo..hi, or a gain that does not fall 3 dB on a side within lo..hi,
    raises ValueError: the response is not resolved by the sweep."""
    f, S4 = _check(f, S4)
    grid = [_at(f, x) for x in np.arange(lo, hi + step / 2, step)]
    fg = f[grid]
    g = db(mixed_mode(S4[grid])["dd"][:, 1, 0])
    k = int(np.argmax(g))
    if k in (0, len(g) - 1):
        raise ValueError(f"the gain peaks at {fg[k] / 1e9:g} GHz, the end of the sweep")
    level = g[k] - 3.0
    below = np.flatnonzero(g < level)
    left, right = below[below < k], below[below > k]
    if len(left) == 0 or len(right) == 0:
        raise ValueError(f"the gain does not fall 3 dB under its peak ({g[k]:.2f} dB at "
                         f"{fg[k] / 1e9:g} GHz) on both sides within {lo / 1e9:g} to {hi / 1e9:g} GHz")

    def edge(a, b):
        """Frequency where g crosses level between grid points a and b."""
        return fg[a] + (level - g[a]) / (g[b] - g[a]) * (fg[b] - fg[a])
    f_lo, f_hi = edge(left[-1], left[-1] + 1), edge(right[0] - 1, right[0])
    return {"peak_db": float(g[k]), "peak_ghz": float(fg[k] / 1e9), "bw3_lo_ghz": float(f_lo / 1e9),
            "bw3_hi_ghz": float(f_hi / 1e9), "bw3_ghz": float((f_hi - f_lo) / 1e9)}


def gmax_db(S2, k):
    """(Gmax, is_mag) of the two-port S2 at index k: its MAG where that exists (stable
    there), else its MSG."""
    with np.errstate(invalid="ignore"):
        mag = float(mag_db(S2[k:k + 1])[0])
    if np.isfinite(mag):
        return mag, True
    return float(msg_db(S2[k:k + 1])[0]), False


def imbalance_signed_db(f, S4):
    """dB|S31| - dB|S42| at 140 GHz: gain of the p half against the n half, signed."""
    f, S4 = _check(f, S4)
    k = _at(f, 140e9)
    return float(db(S4[k, 2, 0]) - db(S4[k, 3, 1]))


def imbalance_db(f, S4):
    """|dB|S31| - dB|S42|| at 140 GHz, the imbalance row's figure."""
    return abs(imbalance_signed_db(f, S4))


def print_figures(d, file=None):
    """Print each figure as a `name = value` line, the format signoff reads (to file, an
    open text file, or standard output)."""
    for name, value in d.items():
        print(f"{name} = {value:.6g}", file=file)
