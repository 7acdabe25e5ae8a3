"""The hogdband model: gain, noise and compression of the three-stage chain from its stages.

Each stage is taken from its own simulations at the corner (hogdband.model_bench runs them
through the sign-off run's header and cells):

- small signal: the stage's single-ended four-port S (ports 1 in_p, 2 in_n, 3 out_p,
  4 out_n; 50 ohm each, so 100 ohm differential) from its .sp bench. The chain is the
  product of the stages' transfer (T) matrices, four-port to four-port, so the
  differential, common-mode and mode-conversion parts all pass through it:

      [b1; a1] = T [a2; b2],   T = [[S12 - S11 S21^-1 S22,  S11 S21^-1],
                                    [-S21^-1 S22,           S21^-1    ]]

  with S11, S12, S21, S22 the 2 x 2 blocks of the four-port (input pair, output pair),
  T_chain = T_1 T_2 T_3, and back to S by the inverse of the same map.

- noise: the stage's differential two-port noise parameters (Fmin, Rn, Yopt) at 140 GHz,
  fitted to the noise factors F(Zs) of .noise runs from several source impedances Zs:

      F = Fmin + Rn / Gs |Ys - Yopt|^2,   Ys = 1 / Zs = Gs + j Bs,

  which, times Gs, is linear in (Rn |Yopt|^2, Fmin - 2 Rn Gopt, -2 Rn Bopt, Rn). The chain
  adds the stages' noise correlation matrices in chain (ABCD) form (Hillbrand and Russer):

      C_A = 4 k T0 [[Rn,                          (Fmin - 1)/2 - Rn conj(Yopt)],
                    [(Fmin - 1)/2 - Rn Yopt,      Rn |Yopt|^2                 ]]
      C_chain = C_1 + A_1 C_2 A_1^H + (A_1 A_2) C_3 (A_1 A_2)^H
      F = 1 + z^H C_chain z / (4 k T0 Re Zs),  z = [1, conj(Zs)],

  with A_k the stage's differential ABCD matrix (from its Sdd, 100 ohm) and T0 = 290 K.

- compression: each stage's gain at 140 GHz from a short transient at a few input levels
  (the fundamental of the differential output into 100 ohm against the available input
  power), fitted by Rapp's law in power,

      Pout = G Pin / (1 + (G Pin / Psat)^p)^(1/p),

  with G the stage's small-signal gain (its lowest level) and Psat, p fitted. In the chain
  each stage k drives the next with the in-chain gain g_k = G_1..k / G_1..k-1, where G_1..k
  is the transducer gain |Sdd21|^2 of the first k stages cascaded into 100 ohm, and
  compresses by its own law at the power it then delivers:

      P_k = g_k P_k-1 c_k(g_k P_k-1),   c_k(P) = (1 + (P / Psat_k)^p_k)^(-1/p_k),

  and the chain's OP1dB is its output where P_3 / (G_1..3 Pin) = -1 dB.

What it neglects:
- the stages' coupling through the shared supply rail and bias line: each stage is
  simulated with its own lna_bias and supply feed (in the amplifier one mirror feeds all
  six common-emitter bases, so its current differs by a few base currents);
- in the noise, the common mode: each stage's noise is a differential two-port, so noise
  that a stage puts out in common mode and the next converts to differential (zero for
  matched halves) is left out;
- in the compression, that a stage drives the next stage's input, not 100 ohm: its law is
  taken in 100 ohm and applied at the power it delivers in the chain; AM-PM conversion,
  harmonics, and the slow bias shift beyond the transient's few tens of cycles (the 2 kohm
  feeds against the 300 fF input blocks settle over about 0.6 ns). `make model-check`
  holds the chain's OP1dB against the whole amplifier's own transient; docs/review.md
  records how far apart they are.
"""
import numpy as np
from scipy.constants import k as K_BOLTZMANN
from scipy.optimize import brentq, least_squares

from .mixedmode import mixed_mode

T0 = 290.0
Z_DIFF = 100.0     # differential reference of the stages' ports (50 ohm a side)


def _blocks(S4):
    S4 = np.asarray(S4, complex)
    if S4.shape[-2:] != (4, 4):
        raise ValueError(f"need four-ports, got S of shape {S4.shape}")
    return S4[..., :2, :2], S4[..., :2, 2:], S4[..., 2:, :2], S4[..., 2:, 2:]


def s_to_t(S4):
    """Transfer matrix of a four-port (input pair 1, 2; output pair 3, 4): [b1; a1] = T [a2; b2]."""
    s11, s12, s21, s22 = _blocks(S4)
    inv21 = np.linalg.inv(s21)
    top = np.concatenate([s12 - s11 @ inv21 @ s22, s11 @ inv21], axis=-1)
    bottom = np.concatenate([-inv21 @ s22, inv21], axis=-1)
    return np.concatenate([top, bottom], axis=-2)


def t_to_s(T):
    """The four-port S of a transfer matrix (inverse of s_to_t)."""
    T = np.asarray(T, complex)
    t11, t12, t21, t22 = T[..., :2, :2], T[..., :2, 2:], T[..., 2:, :2], T[..., 2:, 2:]
    s21 = np.linalg.inv(t22)
    s11 = t12 @ s21
    s22 = -s21 @ t21
    s12 = t11 - t12 @ s21 @ t21
    top = np.concatenate([s11, s12], axis=-1)
    bottom = np.concatenate([s21, s22], axis=-1)
    return np.concatenate([top, bottom], axis=-2)


def cascade(*stages):
    """Four-port S of stages in chain (each [nf, 4, 4] on the same frequencies)."""
    T = s_to_t(stages[0])
    for S4 in stages[1:]:
        T = T @ s_to_t(S4)
    return t_to_s(T)


def transducer_gain(S4):
    """|Sdd21|^2 of a four-port: the differential transducer gain between 100 ohm ports."""
    return np.abs(mixed_mode(S4)["dd"][..., 1, 0]) ** 2


def abcd(S2, z0=Z_DIFF):
    """Chain (ABCD) matrix of a two-port S referred to z0 (real)."""
    S2 = np.asarray(S2, complex)
    s11, s12, s21, s22 = S2[..., 0, 0], S2[..., 0, 1], S2[..., 1, 0], S2[..., 1, 1]
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21) / z0
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return np.stack([np.stack([a, b], -1), np.stack([c, d], -1)], -2)


class NoiseParams:
    """Two-port noise parameters: fmin (factor, not dB), rn [ohm], yopt [S]."""

    def __init__(self, fmin, rn, yopt):
        self.fmin, self.rn, self.yopt = float(fmin), float(rn), complex(yopt)

    def factor(self, zs):
        """Noise factor F from a source of impedance zs."""
        ys = 1 / np.asarray(zs, complex)
        return self.fmin + self.rn / ys.real * np.abs(ys - self.yopt) ** 2

    def correlation(self):
        """Noise correlation matrix in chain form, C_A [V^2/Hz, V A/Hz; A V/Hz, A^2/Hz]."""
        rn, fmin, yo = self.rn, self.fmin, self.yopt
        return 4 * K_BOLTZMANN * T0 * np.array([[rn, (fmin - 1) / 2 - rn * np.conj(yo)],
                                                [(fmin - 1) / 2 - rn * yo, rn * abs(yo) ** 2]])

    @classmethod
    def from_correlation(cls, C):
        """Noise parameters of a chain-form correlation matrix C_A."""
        C = np.asarray(C, complex) / (4 * K_BOLTZMANN * T0)
        rn = C[0, 0].real
        gopt = np.sqrt(C[1, 1].real / rn - (C[0, 1].imag / rn) ** 2)
        yopt = gopt + 1j * C[0, 1].imag / rn
        fmin = 1 + 2 * (C[0, 1].real + rn * gopt)
        return cls(fmin, rn, yopt)


def fit_noise(zs, f):
    """Noise parameters fitted by least squares to noise factors f at source impedances zs
    (at least four, with both real and reactive parts varied). Returns (params, largest
    misfit of F in dB over the points)."""
    zs, f = np.asarray(zs, complex), np.asarray(f, float)
    if len(zs) < 4 or len(zs) != len(f):
        raise ValueError("need at least four source impedances, one F each")
    ys = 1 / zs
    gs, bs = ys.real, ys.imag
    # F Gs = Rn |Yopt|^2 + (Fmin - 2 Rn Gopt) Gs - 2 Rn Bopt Bs + Rn (Gs^2 + Bs^2)
    m = np.stack([np.ones_like(gs), gs, bs, gs ** 2 + bs ** 2], axis=1)
    (a, b, c, rn), *_ = np.linalg.lstsq(m, f * gs, rcond=None)
    if rn <= 0:
        raise ValueError(f"fitted Rn = {rn:g} ohm is not positive")
    bopt = -c / (2 * rn)
    g2 = a / rn - bopt ** 2
    if g2 <= 0:
        raise ValueError("fitted Gopt^2 is not positive: the points do not fit a noisy two-port")
    gopt = np.sqrt(g2)
    params = NoiseParams(b + 2 * rn * gopt, rn, gopt + 1j * bopt)
    misfit = np.max(np.abs(10 * np.log10(params.factor(zs) / f)))
    return params, float(misfit)


def chain_noise(stages):
    """Noise parameters of stages in chain; stages is [(NoiseParams, ABCD 2x2)] in order."""
    C = np.zeros((2, 2), complex)
    A = np.eye(2, dtype=complex)
    for params, a in stages:
        C = C + A @ params.correlation() @ A.conj().T
        A = A @ a
    return NoiseParams.from_correlation(C)


class Compression:
    """A stage's AM-AM law: small-signal gain g (linear), Psat [W] and Rapp's p."""

    def __init__(self, g, psat, p):
        self.g, self.psat, self.p = float(g), float(psat), float(p)

    def factor(self, pout_linear):
        """c(P) = (1 + (P / Psat)^p)^(-1/p): the gain's fall (linear) at the output P the
        stage would give were it linear."""
        return (1 + (np.asarray(pout_linear, float) / self.psat) ** self.p) ** (-1 / self.p)

    def op1db_w(self):
        """Output power [W] at 1 dB compression: (1 + x^p)^(1/p) = 10^0.1, x = G Pin / Psat."""
        x = (10 ** (0.1 * self.p) - 1) ** (1 / self.p)
        return x * self.psat / 10 ** 0.1


def rapp(pin, g, psat, p):
    """Output power of Rapp's law in power: G Pin / (1 + (G Pin / Psat)^p)^(1/p) [W]."""
    x = g * np.asarray(pin, float)
    return x * Compression(g, psat, p).factor(x)


def fit_compression(pin_w, pout_w, min_db=1.0):
    """Rapp's law fitted to a stage's power sweep (pin_w rising). G is the gain of the lowest
    level; Psat and p fit the compression in dB. The sweep must reach min_db of compression:
    a law that the points do not reach is not fitted. Returns (Compression, largest misfit
    in dB)."""
    pin, pout = np.asarray(pin_w, float), np.asarray(pout_w, float)
    if len(pin) < 4 or np.any(np.diff(pin) <= 0):
        raise ValueError("need at least four rising input levels")
    g = pout[0] / pin[0]
    comp_db = 10 * np.log10(pout / (g * pin))
    if comp_db.min() > -min_db:
        raise ValueError(f"the sweep compresses by {-comp_db.min():.2f} dB at most, "
                         f"less than {min_db} dB: raise its top level")

    def misfit(x):
        return 10 * np.log10(rapp(pin, g, 10 ** x[0], 10 ** x[1]) / (g * pin)) - comp_db

    # Start where the sweep is 1 dB down, with p = 2.
    k = int(np.argmax(comp_db < -1.0)) if np.any(comp_db < -1.0) else len(pin) - 1
    sol = least_squares(misfit, [np.log10(g * pin[k]), np.log10(2.0)],
                        bounds=([-9, np.log10(0.2)], [3, np.log10(20.0)]))
    law = Compression(g, 10 ** sol.x[0], 10 ** sol.x[1])
    return law, float(np.max(np.abs(misfit(sol.x))))


def chain_output(pin_w, laws, gains):
    """Output power [W] of the chain for input pin_w: P_k = g_k P_k-1 c_k(g_k P_k-1), with
    laws the stages' Compression and gains their in-chain gains g_k (linear)."""
    p = np.asarray(pin_w, float)
    for law, g in zip(laws, gains):
        p = g * p * law.factor(g * p)
    return p


def chain_op1db_w(laws, gains):
    """(input, output) power [W] of the chain at 1 dB compression."""
    g_total = float(np.prod(gains))

    def drop(log_pin):
        pin = 10 ** log_pin
        return 10 * np.log10(chain_output(pin, laws, gains) / (g_total * pin)) + 1.0

    lo, hi = -15.0, 1.0          # 1 fW .. 10 W of input: the root lies between
    if drop(lo) <= 0 or drop(hi) >= 0:
        raise ValueError("the chain's 1 dB compression point is outside 1 fW .. 10 W of input")
    log_pin = brentq(drop, lo, hi, xtol=1e-6)
    pin = 10 ** log_pin
    return pin, float(chain_output(pin, laws, gains))


def in_chain_gains(stages):
    """The in-chain gains g_k = G_1..k / G_1..k-1 at one frequency: stages are four-port S
    [4, 4]; G_1..k is the transducer gain of the first k cascaded into 100 ohm."""
    gains, before = [], 1.0
    for k in range(1, len(stages) + 1):
        g = float(transducer_gain(cascade(*[s[None] for s in stages[:k]]))[0])
        gains.append(g / before)
        before = g
    return gains


def dbm(p_w):
    return 10 * np.log10(np.asarray(p_w, float) / 1e-3)
