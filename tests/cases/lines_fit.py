"""Fit of the metal-loss ladder in cells/lines.spice (subckt lseries).

Z = jw L0 + Ra + sum_k (Rk || jw Lk), Lk = Rk / (2 pi fk): Re(Z) is fitted to
R140 sqrt(f / 140 GHz) from 1 to 300 GHz (least worst relative error), with
Re(Z) = R140 exactly at 140 GHz so that the stated Q holds there.
Prints Ra and Rk as fractions of R140, fk in Hz, and the worst error.
Run: .venv/bin/python tests/cases/lines_fit.py
"""
import numpy as np
from scipy.optimize import least_squares, minimize

F0 = 140e9
F = np.logspace(9, np.log10(300e9), 600)  # 1 to 300 GHz
NB = 3  # two branches reach only 8 % (10 % when exact at 140 GHz)


def branches(r, fk, f):
    x = (np.asarray(f)[..., None] / fk) ** 2
    return (r * x / (1 + x)).sum(-1)


def re_z(p, f):
    r, fk = np.asarray(p[:NB]), 10.0 ** np.asarray(p[NB:])
    ra = 1 - branches(r, fk, F0)  # pin: Re(Z) = R140 at 140 GHz
    return ra + branches(r, fk, f), ra


def err(p):
    return re_z(p, F)[0] / np.sqrt(F / F0) - 1


p = least_squares(err, [0.15, 0.35, 1.2, 9.5, 10.4, 11.3]).x
for _ in range(4):  # refine from least squares to least worst error
    p = minimize(lambda q: np.abs(err(q)).max(), p, method="Nelder-Mead",
                 options=dict(maxiter=40000, xatol=1e-10, fatol=1e-13)).x
r = np.array([float(f"{v:.4g}") for v in p[:NB]])  # 4 digits, as in lines.spice
fk = np.array([float(f"{10 ** v:.4g}") for v in p[NB:]])
ra = float(f"{1 - branches(r, fk, F0):.4g}")


def rel_err(f):
    return (ra + branches(r, fk, f)) / np.sqrt(f / F0) - 1


print("ra =", ra)
for k in range(NB):
    print(f"r{k + 1} = {r[k]}  f{k + 1} = {fk[k]:.4g}")
e = rel_err(F)
print(f"worst |error| 1..300 GHz = {np.abs(e).max():.4f} at {F[np.abs(e).argmax()] / 1e9:.3g} GHz")
for fq in (1e9, 14e9, 140e9, 280e9, 300e9):
    print(f"  {fq / 1e9:g} GHz: {rel_err(fq):+.4f}")
# inductance the branches add at 140 GHz, as a multiple of l/q (L0 = l (1 - kl/q))
kl = (r * (F0 / fk) / (1 + (F0 / fk) ** 2)).sum()
print(f"kl = {kl:.4f}  (L0 > 0 needs q > {kl:.3f})")
