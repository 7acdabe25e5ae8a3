"""The bound of any lossless output network on Sdd22 over the corner points (design review R18).

    python3 -m hogdband.output_bound RUN_FOLDER [--ghz 140]      (`make output-bound`)

A lossless two-port after the amplifier's output maps every output reflection coefficient
G by one disk automorphism of the unit disk, G -> e^{j t} (G - a) / (1 - conj(a) G), the
same at every corner point (the network does not change with the corner). |G'| is then the
pseudo-hyperbolic distance between G and a. The best any such network can do at once over
the points is

    bound = min over |a| < 1 of max over the points of |G_i - a| / |1 - conj(a) G_i|,

the centre a of the smallest pseudo-hyperbolic disk that holds every G_i. RUN_FOLDER is a
sparam run of `signoff sim` (its spec/sparam/*/hogdband.s4p, one for each point); Sdd22
comes from their mixed-mode form at the frequency given. It prints each point's |Sdd22|
now and behind the best network, the centre a and the bound (dB), and fails on a folder
with no Touchstone. The bound says nothing of the gain: the network that reaches it moves
stage 3's load, and with it the gain (a design run, not a row).
"""
import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from .figures import _at, db
from .mixedmode import mixed_mode
from .touchstone import read_touchstone


def distance(g, a):
    """Pseudo-hyperbolic distance |g - a| / |1 - conj(a) g| in the unit disk."""
    g = np.asarray(g, complex)
    return np.abs(g - a) / np.abs(1 - np.conj(a) * g)


def bound(gammas):
    """(bound, a): the least, over the centres a of the unit disk, of the largest distance
    from a to the points gammas (each |g| < 1); a is where it is reached."""
    g = np.asarray(gammas, complex)
    if g.size == 0 or np.any(np.abs(g) >= 1) or not np.all(np.isfinite(g)):
        raise ValueError("need one or more reflection coefficients inside the unit disk")
    # a = tanh(r) e^{j phi} keeps every trial inside the disk.
    to_a = lambda x: np.tanh(np.hypot(x[0], x[1])) * np.exp(1j * np.arctan2(x[1], x[0]))
    worst = lambda x: float(distance(g, to_a(x)).max())
    best = None
    for start in [g.mean(), *g]:
        r = np.arctanh(min(abs(start), 0.999))
        x0 = [r * np.cos(np.angle(start)), r * np.sin(np.angle(start))]
        res = minimize(worst, x0, method="Nelder-Mead", options={"xatol": 1e-9, "fatol": 1e-12, "maxiter": 20000})
        if best is None or res.fun < best.fun:
            best = res
    return best.fun, to_a(best.x)


def points(folder, ghz):
    """{point name: Sdd22 at ghz} from every sparam Touchstone of a signoff run folder."""
    files = sorted(Path(folder).glob("spec/sparam/*/hogdband.s4p"))
    if not files:
        raise FileNotFoundError(f"{folder}: no spec/sparam/*/hogdband.s4p")
    found = {}
    for path in files:
        f, S, _ = read_touchstone(path)
        found[path.parent.name] = complex(mixed_mode(S)["dd"][_at(f, ghz * 1e9), 1, 1])
    return found


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("folder")
    ap.add_argument("--ghz", type=float, default=140.0)
    a = ap.parse_args(argv)
    pts = points(a.folder, a.ghz)
    b, centre = bound(list(pts.values()))
    print(f"# Sdd22 at {a.ghz:g} GHz at {len(pts)} points ({a.folder}), now and behind the best lossless "
          f"output network (centre a = {centre.real:.4f}{centre.imag:+.4f}j)")
    print(f"# {'point':<32} {'now dB':>8} {'behind dB':>10}")
    for name, g in pts.items():
        print(f"# {name:<32} {db(g):8.2f} {db(distance(g, centre)):10.2f}")
    print(f"s22_now_worst_db = {max(db(g) for g in pts.values()):.6g}")
    print(f"s22_bound_db = {db(b):.6g}")


if __name__ == "__main__":
    sys.exit(main())
