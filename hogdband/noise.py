"""Noise figure from ngspice's input-referred noise."""
import numpy as np
from scipy.constants import k as K_BOLTZMANN


def nf_db(vn_in, r_source=100.0, t0=290.0):
    """Noise figure [dB]: F = 1 + vn_in^2 / (4 k t0 r_source).

    vn_in is ngspice's input-referred noise density inoise_spectrum in
    V/sqrt(Hz) (a voltage density, so it is squared here: design review,
    finding 13), referred to the ideal source voltage behind r_source [ohm],
    with the bench's source and load resistors noisy=0 and the circuit at
    t0 [K] (ngspice `.temp 16.85` for 290 K). Scalar or array.
    """
    vn = np.asarray(vn_in, float)
    if not np.all(np.isfinite(vn)) or np.any(vn < 0):
        raise ValueError(f"input-referred noise must be finite and >= 0, got {vn_in}")
    return 10 * np.log10(1 + vn**2 / (4 * K_BOLTZMANN * t0 * r_source))
