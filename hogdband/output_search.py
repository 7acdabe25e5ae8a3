"""The output search (design review R33): what a network after the output pins can do for
the output match over the band at the corner points.

    python3 -m hogdband.output_search RUN [--md FILE] [--doc FILE ...]     (`make output-search`)
    python3 -m hogdband.output_search RUN --network "T:45p:60,pC:20f" [--ideal-c] [--line-q Q]

RUN is the sparam run of `make output-bound` (spec/sparam/POINT/hogdband.s4p and its deck
run.sp, one folder for each point). The points must be those of the rows s22_140, s21_140
and s21_band (the locked corners at their `at` supplies and temperatures, 12 points), and
the rows' limits are read from the locked limits, not typed here.

1. The lossless bound at 140 GHz (hogdband.output_bound: the least, over the centres a of
   the unit disk, of the largest pseudo-hyperbolic distance |G - a| / |1 - conj(a) G| from
   a to the points' Sdd22 G), and its least cost: a lossless network after the amplifier
   maps G to G' with |G'| that distance, and changes the transducer gain by

       (1 - |G'|^2) / (1 - |G|^2)

   (the power into a lossless network is all delivered; the source side is the matched
   100 ohm port, so G is the amplifier's own output reflection whatever its Sdd12). The
   cheapest centre is the a, among those that bring every point's |G'| within the
   s22_140 limit, that loses least at the point where Sdd21 at 140 GHz is least (slow,
   2.375 V, 85 C on this design). It prints that cost beside the point's s21_140 margin.

2. A search of ladder networks of one to four elements inserted between the amplifier's
   differential output and the 100 ohm differential load, evaluated at every point's
   Touchstone over 132 to 148 GHz (every GHz, as the row s21_band takes it). The network
   is the same in each half of the pair, its shunts to ground, so in differential mode it
   is its own half circuit with 50 ohm ports (a series Z in each half is 2Z across the
   pair, a shunt Y to ground Y/2; the amplifier's mode conversion is nil at these points),
   and it is cascaded onto the amplifier's Sdd as two two-ports in ABCD (the amplifier's
   Sdd12 kept). Elements, each at the point's corner:

       sL, pL   series or shunt inductor: the project's lumped line without its capacitance
                (cells/lines.spice, lseries): Z = jwl + R140 sqrt(f / 140 GHz)
                (1 + 3.9e-3 (T - 27 C)), R140 = 2 pi 140 GHz l / q, q the corner's qline
       sC, pC   series or shunt MIM: its typical value scaled by the corner's MIM
                (cap_carea of the kit's corner library that the point's deck loads), a
                series resistance that gives Q 30 at 140 GHz
       sR, pR   series or shunt resistor (rppd): its typical value scaled by the corner's
                sheet resistance (rsh_rppd, the same way)
       T        a line section of inductance l and impedance z0 (40 to 90 ohm), the
                project's tline: l / z0^2 split at its two ends, an sL between

   Every sequence of one to four elements is enumerated, less those that another one
   repeats (adjacent series elements commute, as do adjacent shunts; two of one kind side
   by side are one). Each ladder is evaluated on a fixed grid of drawable values (GRID),
   then its three best grid points are refined by Nelder-Mead within drawable bounds
   (BOUNDS), in fixed order, no random draw. The figure of merit is the least margin over
   the three rows at every point (dB; a negative margin misses the row). It prints the
   best ladders with each row's worst figure and its point, the row that binds and where,
   and the best least margin; then the ten best ladders refined again with the added
   lines and inductors at the largest qline of the corners at every point (a sensitivity,
   the line model's upper end).

With --network it evaluates one ladder (elements amplifier side first, comma-separated:
KIND:VALUE, T:L:Z0; values in SI with f, p, n, k) and prints its figures at each point.
--ideal-c makes the capacitors ideal (no corner scale, no loss), --line-q sets every added
line's and inductor's Q. With --md it writes its table into FILE; with --doc it rewrites the
block between `<!-- output-search: begin` and `<!-- output-search: end -->` in each FILE.
It stops with an error, having written nothing, on a folder without the rows' points, a
point without its Touchstone or deck, or a deck whose corner library cannot be read.
"""
import argparse
import itertools
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from .corners import locked_corners
from .datasheet import configuration, where
from .figures import BAND_GHZ, _at, db
from .files import write_atomic
from .mixedmode import mixed_mode
from .output_bound import bound, distance
from .touchstone import read_touchstone

ROOT = Path(__file__).resolve().parent.parent
ROWS = ("s22_140", "s21_140", "s21_band")
F140 = 140e9
TWOPI = 2 * np.pi
TC_LINE = 3.9e-3        # the lines' metal, per K from 27 C (cells/lines.spice, tc1)
Q_MIM = 30.0            # a MIM's Q at 140 GHz (design review R33)
Z_HALF = 50.0           # each half's port: 100 ohm differential
WORDS = {1: "one", 2: "two", 3: "three", 4: "four"}
TIE_DB = 0.01           # rows whose margins are this close to the least bind together
POINT = re.compile(r"(\w+?)_temp_([-\d.]+)_vdd_([\d.]+)")

# Drawable values: (low, high, log) for each parameter of each kind, and the fixed grid.
BOUNDS = {"L": (5e-12, 150e-12, True), "C": (4e-15, 2e-12, True), "R": (5.0, 5e3, True),
          "Tl": (10e-12, 150e-12, True), "Tz": (40.0, 90.0, False)}
GRID = {"L": (10e-12, 20e-12, 40e-12, 80e-12, 150e-12),
        "C": (5e-15, 12e-15, 30e-15, 75e-15, 200e-15, 1e-12),
        "R": (10.0, 30.0, 100.0, 300.0, 1e3, 3e3),
        "Tl": (15e-12, 30e-12, 60e-12, 120e-12), "Tz": (40.0, 65.0, 90.0)}
KINDS = ("sL", "pL", "sC", "pC", "sR", "pR", "T")
PARAMS = {"sL": ("L",), "pL": ("L",), "sC": ("C",), "pC": ("C",), "sR": ("R",), "pR": ("R",), "T": ("Tl", "Tz")}
NAMES = {"sL": "series L", "pL": "shunt L", "sC": "series C", "pC": "shunt C", "sR": "series R",
         "pR": "shunt R", "T": "line"}


# ---- the points -----------------------------------------------------------------------

def rows_and_points():
    """(limits {row: (sense, limit)}, the rows' points {(corner, vdd, temp)}) from the
    locked limits that signoff/hogdband.toml includes: the rows at the lock's corners only
    (`make output-bound` runs tt, slow and fast), not the project's crossings."""
    rows, corners = configuration()
    lock = [c for c in corners if corners[c]["locked"]]
    limits, points = {}, None
    for name in ROWS:
        r = rows[name]
        limits[name] = ("max", float(r["max"])) if "max" in r else ("min", float(r["min"]))
        at = r.get("at", {})
        names = r.get("corners", lock)
        pts = {(c, float(v), float(t)) for c in names
               for v in at.get("vdd", [corners[c]["vdd"]]) for t in at.get("temp", [corners[c]["temp"]])}
        if points is not None and pts != points:
            raise ValueError(f"rows {ROWS} are not judged at the same points")
        points = pts
    return limits, points


def kit_factor(deck, lib, section, param):
    """The corner's value of param over its typical value, in the kit's corner library lib
    (cornerCAP.lib, cornerRES.lib) that the deck loads with `.lib PATH SECTION_X`: read from
    the library's `.LIB SECTION_X` and `.LIB SECTION_typ` blocks."""
    text = Path(deck).read_text()
    m = re.search(rf"^\.lib\s+(\S*{re.escape(lib)})\s+({section}_\w+)\s*$", text, re.M | re.I)
    if not m:
        raise ValueError(f"{deck}: no `.lib ...{lib} {section}_...` line")
    path, corner = Path(m[1]), m[2]
    if not path.is_file():
        raise FileNotFoundError(f"{deck}: the kit's {path} is missing")
    lib_text = path.read_text()

    def value(block):
        b = re.search(rf"^\.LIB\s+{block}\s*$(.*?)^\.ENDL", lib_text, re.M | re.S | re.I)
        v = b and re.search(rf"^\s*\.param\s+{param}\s*=\s*([-+0-9.eE*]+)\s*$", b[1], re.M)
        if not v:
            raise ValueError(f"{path}: no {param} in .LIB {block}")
        return float(np.prod([float(x) for x in v[1].split("*")]))
    return value(corner) / value(f"{section}_typ")


def read_points(folder):
    """[{name, corner, vdd, temp, qline, kcap, kres, f, dd}] of every point of a sparam run,
    in the order of the rows' points; dd is the Touchstone's Sdd [nf, 2, 2]."""
    folder = Path(folder)
    limits, want = rows_and_points()
    params = {c["name"]: c.get("params", {}) for c in locked_corners()}
    found = {}
    for d in sorted((folder / "spec" / "sparam").glob("*")) if (folder / "spec" / "sparam").is_dir() else []:
        m = POINT.fullmatch(d.name)
        if not m:
            raise ValueError(f"{d}: not a point's run folder (CORNER_temp_T_vdd_V)")
        key = (m[1], float(m[3]), float(m[2]))
        if key[0] not in params or "qline" not in params[key[0]]:
            raise ValueError(f"{d}: corner {key[0]!r} is not a locked corner with a qline")
        s4p, deck = d / "hogdband.s4p", d / "run.sp"
        for p in (s4p, deck):
            if not p.is_file():
                raise FileNotFoundError(f"{p} is missing: run `make output-bound`")
        f, S, _ = read_touchstone(s4p)
        mm = mixed_mode(S)
        conv = max(np.abs(mm["dc"]).max(), np.abs(mm["cd"]).max())
        if conv > 1e-6:
            raise ValueError(f"{s4p}: mode conversion {conv:.2g}: the differential mode is not a half circuit")
        found[key] = {"name": d.name, "corner": key[0], "vdd": key[1], "temp": key[2],
                      "qline": float(params[key[0]]["qline"]),
                      "kcap": kit_factor(deck, "cornerCAP.lib", "cap", "cap_carea"),
                      "kres": kit_factor(deck, "cornerRES.lib", "res", "rsh_rppd"),
                      "f": f, "dd": mm["dd"]}
    if set(found) != want:
        missing, extra = sorted(want - set(found)), sorted(set(found) - want)
        raise ValueError(f"{folder}: the run's points are not the rows' {len(want)} points"
                         f" (missing {missing}, not asked {extra}): run `make output-bound`")
    return [found[k] for k in sorted(want)], limits


class Context:
    """The points' amplifier two-ports at the search frequencies (140 GHz and every GHz of
    the band) and the points' element parameters, as arrays [P, F]."""

    def __init__(self, points, line_q=None, ideal_c=False):
        self.points = points
        self.ghz = np.array(sorted({140, *BAND_GHZ}), float)
        self.f = self.ghz * 1e9
        self.k140 = int(np.flatnonzero(self.ghz == 140)[0])
        self.band = np.array([int(np.flatnonzero(self.ghz == g)[0]) for g in BAND_GHZ])
        self.dd = np.stack([p["dd"][[_at(p["f"], x) for x in self.f]] for p in points])  # [P, F, 2, 2]
        col = lambda key: np.array([p[key] for p in points], float)[:, None]
        self.q = col("qline") if line_q is None else np.full((len(points), 1), float(line_q))
        self.temp = col("temp")
        self.kcap = np.ones((len(points), 1)) if ideal_c else col("kcap")
        self.q_mim = None if ideal_c else Q_MIM
        self.kres = col("kres")
        self.amp = s_to_abcd(self.dd)


# ---- two-ports --------------------------------------------------------------------------

def s_to_abcd(S, z0=Z_HALF):
    """ABCD [..., 2, 2] of the two-port S [..., 2, 2] with ports of z0."""
    s11, s12, s21, s22 = S[..., 0, 0], S[..., 0, 1], S[..., 1, 0], S[..., 1, 1]
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * z0)
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return np.stack([np.stack([a, b], -1), np.stack([c, d], -1)], -2)


def abcd_to_s(T, z0=Z_HALF):
    """S [..., 2, 2] of the two-port ABCD [..., 2, 2] with ports of z0."""
    a, b, c, d = T[..., 0, 0], T[..., 0, 1], T[..., 1, 0], T[..., 1, 1]
    den = a + b / z0 + c * z0 + d
    s11 = (a + b / z0 - c * z0 - d) / den
    s12 = 2 * (a * d - b * c) / den
    s21 = 2 / den
    s22 = (-a + b / z0 - c * z0 + d) / den
    return np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)


def z_line(f, l, q, temp):
    """The lumped line's series impedance (cells/lines.spice, lseries), q None lossless."""
    z = 1j * TWOPI * f * l
    if q is None:
        return z
    return z + TWOPI * F140 * l / q * np.sqrt(f / F140) * (1 + TC_LINE * (temp - 27.0))


def z_mim(f, c, q):
    """A MIM: c with the series resistance that gives Q q at 140 GHz; q None lossless."""
    z = 1 / (1j * TWOPI * f * c)
    return z if q is None else z + 1 / (TWOPI * F140 * c * q)


def element(kind, values, ctx):
    """One element for a batch of values [B, n] (its parameters), as [(op, x)] in order:
    op 's' a series impedance x, 'p' a shunt admittance x to ground, each [B, P, F]."""
    v = [values[:, i][:, None, None] for i in range(values.shape[1])]
    f, q, temp = ctx.f[None, None, :], ctx.q[None], ctx.temp[None]
    if kind in ("sL", "pL"):
        z = z_line(f, v[0], q, temp)
    elif kind in ("sC", "pC"):
        z = z_mim(f, v[0] * ctx.kcap[None], ctx.q_mim)
    elif kind in ("sR", "pR"):
        z = v[0] * ctx.kres[None] + 0j * f
    elif kind == "T":
        l, z0 = v
        y = 1j * TWOPI * f * l / z0 ** 2 / 2
        return [("p", y), ("s", z_line(f, l, q, temp)), ("p", y)]
    else:
        raise ValueError(f"unknown element kind {kind!r} (one of {', '.join(KINDS)})")
    return [("s", z)] if kind[0] == "s" else [("p", 1 / z)]


def chain(ladder, values, ctx):
    """The ABCD (A, B, C, D), each [B, P, F], of the amplifier followed by ladder (kinds,
    amplifier side first) at the batch of values [B, n]. The product is written out:
    [A B; C D] [1 z; 0 1] = [A, A z + B; C, C z + D] for a series z and
    [A B; C D] [1 0; y 1] = [A + B y, B; C + D y, D] for a shunt y."""
    shape = (len(values), *ctx.amp.shape[:2])
    A, B, C, D = (np.broadcast_to(ctx.amp[..., i, j], shape) for i, j in ((0, 0), (0, 1), (1, 0), (1, 1)))
    i = 0
    for kind in ladder:
        n = len(PARAMS[kind])
        for op, x in element(kind, values[:, i:i + n], ctx):
            if op == "s":
                B, D = A * x + B, C * x + D
            else:
                A, C = A + B * x, C + D * x
        i += n
    return A, B, C, D


def cascade(ladder, values, ctx):
    """The figures of the amplifier followed by ladder at the batch of values [B, n]:
    {s22, s21, band, s11} [B, P] in dB, from chain's ABCD with 50 ohm half ports."""
    A, B, C, D = chain(ladder, values, ctx)
    den = A + B / Z_HALF + C * Z_HALF + D
    k = ctx.k140
    s21 = np.abs(2 / den)
    s22 = (-A[..., k] + B[..., k] / Z_HALF - C[..., k] * Z_HALF + D[..., k]) / den[..., k]
    s11 = (A[..., k] + B[..., k] / Z_HALF - C[..., k] * Z_HALF - D[..., k]) / den[..., k]
    return {"s22": db(s22), "s21": db(s21[..., k]), "band": db(s21[..., ctx.band].min(axis=-1)), "s11": db(s11)}


ROW_KEY = {"s22_140": "s22", "s21_140": "s21", "s21_band": "band"}


def margins(figs, limits):
    """{row: margin [B, P]} in dB, positive where the row is met."""
    out = {}
    for row, key in ROW_KEY.items():
        sense, lim = limits[row]
        out[row] = lim - figs[key] if sense == "max" else figs[key] - lim
    return out


def least(figs, limits):
    """The least margin [B] over the rows and the points."""
    return np.min([m.min(axis=1) for m in margins(figs, limits).values()], axis=0)


# ---- the ladders --------------------------------------------------------------------

def ladders(most=4):
    """Every sequence of one to most kinds that no other one repeats: within a run of
    adjacent series (or shunt) elements, which commute, the kinds in KINDS order and none
    twice (two of a kind side by side are one element); T (a section) breaks a run."""
    out = []
    for n in range(1, most + 1):
        for seq in itertools.product(KINDS, repeat=n):
            ok = True
            for a, b in zip(seq, seq[1:]):
                if a != "T" and b != "T" and a[0] == b[0] and KINDS.index(a) >= KINDS.index(b):
                    ok = False
            if ok:
                out.append(seq)
    return out


def dims(ladder):
    return [p for kind in ladder for p in PARAMS[kind]]


def to_values(ladder, u):
    """Values [B, n] from unit coordinates u [B, n] (clipped into the drawable bounds)."""
    u = np.clip(u, 0.0, 1.0)
    out = np.empty_like(u)
    for i, p in enumerate(dims(ladder)):
        lo, hi, log = BOUNDS[p]
        out[:, i] = lo * (hi / lo) ** u[:, i] if log else lo + (hi - lo) * u[:, i]
    return out


def to_unit(ladder, values):
    u = np.empty_like(values, dtype=float)
    for i, p in enumerate(dims(ladder)):
        lo, hi, log = BOUNDS[p]
        u[:, i] = np.log(values[:, i] / lo) / np.log(hi / lo) if log else (values[:, i] - lo) / (hi - lo)
    return u


def grid(ladder):
    """The fixed grid of values [B, n] of a ladder: every combination of GRID."""
    axes = [GRID[p] for p in dims(ladder)]
    return np.array(list(itertools.product(*axes)), float)


def simplex(x0, step=0.1):
    """Nelder-Mead's first simplex in unit coordinates: x0 and a step along each axis,
    towards the middle of the bounds."""
    x0 = np.asarray(x0, float)
    out = [x0]
    for i in range(len(x0)):
        x = x0.copy()
        x[i] += step if x0[i] <= 0.5 else -step
        out.append(x)
    return np.array(out)


def search_one(ladder, ctx, limits, starts=3, chunk=512, fev=150):
    """(best least margin, its values [n]) of a ladder: its grid, then Nelder-Mead from
    its `starts` best grid points."""
    g = grid(ladder)
    score = np.concatenate([least(cascade(ladder, g[i:i + chunk], ctx), limits) for i in range(0, len(g), chunk)])
    best_m, best_v = -np.inf, None
    for k in np.argsort(-score, kind="stable")[:starts]:
        x0 = to_unit(ladder, g[k:k + 1])[0]
        fun = lambda u: -float(least(cascade(ladder, to_values(ladder, u[None]), ctx), limits)[0])
        res = minimize(fun, x0, method="Nelder-Mead",
                       options={"maxfev": fev * len(x0), "xatol": 1e-4, "fatol": 1e-5, "initial_simplex": simplex(x0)})
        m, v = -res.fun, to_values(ladder, res.x[None])[0]
        if score[k] > m:
            m, v = score[k], g[k]
        if m > best_m:
            best_m, best_v = m, v
    return best_m, best_v


def refine(ladder, values, ctx, limits, fev=150):
    """Nelder-Mead from values [n] (for the sensitivity pass)."""
    x0 = to_unit(ladder, values[None])[0]
    fun = lambda u: -float(least(cascade(ladder, to_values(ladder, u[None]), ctx), limits)[0])
    res = minimize(fun, x0, method="Nelder-Mead",
                   options={"maxfev": fev * len(x0), "xatol": 1e-4, "fatol": 1e-5, "initial_simplex": simplex(x0)})
    start = float(least(cascade(ladder, values[None], ctx), limits)[0])
    return (-res.fun, to_values(ladder, res.x[None])[0]) if -res.fun > start else (start, values)


# ---- words ----------------------------------------------------------------------------

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "k": 1e3}


def si(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnuk]?)", text.strip())
    if not m:
        raise ValueError(f"{text!r} is not a value (a number with f, p, n, u or k)")
    return float(m[1]) * SI.get(m[2], 1.0)


def parse_network(text):
    """(ladder, values [n]) of 'KIND:VALUE,T:L:Z0,...'."""
    ladder, values = [], []
    for part in filter(None, (p.strip() for p in text.split(","))):
        kind, *vals = part.split(":")
        if kind not in KINDS:
            raise ValueError(f"{part!r}: element kind {kind!r} is not one of {', '.join(KINDS)}")
        if len(vals) != len(PARAMS[kind]):
            raise ValueError(f"{part!r}: {kind} takes {len(PARAMS[kind])} value(s)")
        ladder.append(kind)
        values += [si(v) for v in vals]
    if not ladder:
        raise ValueError(f"network {text!r} has no element")
    return tuple(ladder), np.array(values)


def describe(ladder, values):
    out, i = [], 0
    for kind in ladder:
        if kind == "T":
            out.append(f"line {values[i] * 1e12:.1f} pH {values[i + 1]:.0f} ohm")
        elif kind[1] == "L":
            out.append(f"{NAMES[kind]} {values[i] * 1e12:.1f} pH")
        elif kind[1] == "C":
            c = values[i]
            out.append(f"{NAMES[kind]} {c * 1e12:.2f} pF" if c >= 1e-12 else f"{NAMES[kind]} {c * 1e15:.1f} fF")
        else:
            out.append(f"{NAMES[kind]} {values[i]:.0f} ohm")
        i += len(PARAMS[kind])
    return ", ".join(out) or "none (the amplifier alone)"


def point_words(p):
    return where(p)


def row_report(ladder, values, ctx, limits):
    """({row: (worst figure, margin, point words)}, the binding rows, the least margin): the
    binding rows are those within TIE_DB of the least margin, least first (a refined ladder
    often balances two rows against each other)."""
    figs = cascade(ladder, values[None], ctx)
    ms = margins(figs, limits)
    out = {}
    for row, key in ROW_KEY.items():
        k = int(np.argmin(ms[row][0]))
        out[row] = (float(figs[key][0, k]), float(ms[row][0, k]), point_words(ctx.points[k]))
    least_m = min(v[1] for v in out.values())
    bind = sorted((r for r in out if out[r][1] <= least_m + TIE_DB), key=lambda r: out[r][1])
    return out, bind, least_m


def binding(rep, bind):
    """The binding rows in words: 's21_band at slow, 2.375 V, 85 C and s22_140 at ...'."""
    return " and ".join(f"{r} at {rep[r][2]}" for r in bind)


# ---- the bound ------------------------------------------------------------------------

def cheapest_centre(gammas, radius, at):
    """The centre a with every distance(gammas, a) <= radius that moves gammas[at] least
    (its distance to a least), or None where no centre reaches radius (the bound above
    it). Returns (a, bound, centre of the bound)."""
    g = np.asarray(gammas, complex)
    b, a0 = bound(g)
    if b > radius:
        return None, b, a0
    to_a = lambda x: np.tanh(np.hypot(x[0], x[1])) * np.exp(1j * np.arctan2(x[1], x[0]))
    r0 = np.arctanh(abs(a0))
    x0 = [r0 * np.cos(np.angle(a0)), r0 * np.sin(np.angle(a0))]
    cons = [{"type": "ineq", "fun": lambda x: radius - distance(g, to_a(x))}]
    res = minimize(lambda x: float(distance(g[at], to_a(x))), x0, method="SLSQP", constraints=cons,
                   options={"ftol": 1e-12, "maxiter": 500})
    a = to_a(res.x)
    if not res.success or distance(g, a).max() > radius + 1e-9:
        raise RuntimeError(f"the cheapest centre was not found ({res.message})")
    return a, b, a0


def bound_section(ctx, limits):
    """Lines of words on the bound and its least cost, and its figures."""
    g = ctx.dd[:, ctx.k140, 1, 1]
    s21 = db(ctx.dd[:, ctx.k140, 1, 0])
    band = db(ctx.dd[:, ctx.band, 1, 0]).min(axis=1)
    at = int(np.argmin(s21))
    radius = 10 ** (limits["s22_140"][1] / 20)
    a, b, a0 = cheapest_centre(g, radius, at)
    p = ctx.points[at]
    lines = [f"The lossless bound on Sdd22 at 140 GHz over the {len(g)} points: {db(b):.2f} dB "
             f"(centre a = {a0.real:.4f}{a0.imag:+.4f}j, `make output-bound`)."]
    figs = {"bound_db": float(db(b))}
    if a is None:
        lines.append(f"No lossless network brings every point within {limits['s22_140'][1]:g} dB: "
                     f"the bound is above it, and no cost is defined.")
        return lines, figs, None
    gp = distance(g, a)
    ratio_db = 10 * np.log10((1 - gp ** 2) / (1 - np.abs(g) ** 2))
    cost = -float(ratio_db[at])
    m21 = float(s21[at] - limits["s21_140"][1])
    figs.update({"cost_db": cost, "s21_margin_db": m21, "band_margin_db": float(band[at] - limits["s21_band"][1])})
    lines.append(
        f"The cheapest centre that brings every point within {limits['s22_140'][1]:g} dB, a = "
        f"{a.real:.4f}{a.imag:+.4f}j, costs {cost:.3f} dB of Sdd21 at 140 GHz at {point_words(p)} (the "
        f"lossless gain ratio (1 - |G'|^2) / (1 - |G|^2); Sdd22 there {db(g[at]):.2f} to {db(gp[at]):.2f} dB), "
        f"against a margin of {m21:.3f} dB on s21_140 there ({s21[at]:.2f} dB); the band's margin there is "
        f"{band[at] - limits['s21_band'][1]:.3f} dB ({band[at]:.2f} dB), which a one-frequency bound does not hold.")
    table = ["| point | Sdd22 now | behind the cheapest centre | Sdd21 change at 140 GHz |", "|---|---|---|---|"]
    for k, q in enumerate(ctx.points):
        table.append(f"| {point_words(q)} | {db(g[k]):.2f} dB | {db(gp[k]):.2f} dB | {ratio_db[k]:+.3f} dB |")
    return lines, figs, "\n".join(table)


# ---- the run --------------------------------------------------------------------------

def search(ctx, limits, most=4, log=None):
    """[(least margin, ladder, values)] of every ladder, best first."""
    found = []
    all_ladders = ladders(most)
    for i, lad in enumerate(all_ladders):
        m, v = search_one(lad, ctx, limits)
        found.append((m, lad, v))
        if log and (i + 1) % 200 == 0:
            log(f"# {i + 1} of {len(all_ladders)} ladders")
    found.sort(key=lambda t: (-t[0], len(t[1]), t[1]))
    return found


def network_table(rows, limits):
    """Markdown table of [(label, report)] where report is row_report's."""
    head = (f"| network (amplifier side first; each half, shunts to ground) | least margin | "
            f"Sdd22 at 140 GHz, worst (limit {limits['s22_140'][1]:g} dB) | "
            f"Sdd21 at 140 GHz, least ({limits['s21_140'][1]:g} dB) | band's least Sdd21 "
            f"({limits['s21_band'][1]:g} dB) | binding rows, where |")
    out = [head, "|---|---|---|---|---|---|"]
    for label, (rep, bind, m) in rows:
        cells = [f"{rep[r][0]:.2f} dB ({rep[r][2]})" for r in ROWS]
        out.append(f"| {label} | {m:+.2f} dB | {' | '.join(cells)} | {binding(rep, bind)} |")
    return "\n".join(out)


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        # docs/ is left out: the search writes there, and no figure comes from it.
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!docs"],
                               cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "not a git checkout"
    return f"commit {head}" + (" with uncommitted changes outside docs/" if dirty else "")


BEGIN, END = "<!-- output-search: begin", "<!-- output-search: end -->"


def replace_block(path, text):
    """path's text with the block between BEGIN and END replaced by text."""
    old = Path(path).read_text()
    i = old.find(BEGIN)
    j = old.find(END, i)
    if i < 0 or j < 0:
        raise ValueError(f"{path}: no block `{BEGIN} ...` to `{END}` to write into")
    eol = old.index("\n", i) + 1
    return old[:eol] + text.rstrip("\n") + "\n" + old[j:]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("run")
    ap.add_argument("--network", help="evaluate one ladder: KIND:VALUE,T:L:Z0,... (amplifier side first)")
    ap.add_argument("--ideal-c", action="store_true", help="capacitors ideal (with --network)")
    ap.add_argument("--line-q", type=float, help="every added line's and inductor's Q (with --network)")
    ap.add_argument("--top", type=int, default=12, help="ladders in the table")
    ap.add_argument("--most", type=int, default=4, help="elements in a ladder, at most")
    ap.add_argument("--md", help="write the markdown block into this file")
    ap.add_argument("--doc", action="append", default=[], help="rewrite the output-search block of this file")
    a = ap.parse_args(argv)
    points, limits = read_points(a.run)
    if a.network:
        ladder, values = parse_network(a.network)
        ctx = Context(points, line_q=a.line_q, ideal_c=a.ideal_c)
        figs = cascade(ladder, values[None], ctx)
        print(f"# {describe(ladder, values)} after the output pins of {a.run}"
              f"{', capacitors ideal' if a.ideal_c else ''}{f', added lines at Q {a.line_q:g}' if a.line_q else ''}")
        print(f"# {'point':<24} {'Sdd22 140':>10} {'Sdd21 140':>10} {'band min':>9} {'Sdd11 140':>10}")
        for k, p in enumerate(points):
            print(f"# {point_words(p):<24} {figs['s22'][0, k]:10.2f} {figs['s21'][0, k]:10.2f} "
                  f"{figs['band'][0, k]:9.2f} {figs['s11'][0, k]:10.2f}")
        rep, bind, m = row_report(ladder, values, ctx, limits)
        for r in ROWS:
            print(f"{r}: {rep[r][0]:.2f} dB at {rep[r][2]}, margin {rep[r][1]:+.2f} dB")
        print(f"least_margin_db = {m:.6g} (binding: {binding(rep, bind)})")
        return 0
    if a.most not in range(1, 5):
        raise SystemExit("--most: 1 to 4 elements")
    ctx = Context(points)
    bound_lines, bfigs, btable = bound_section(ctx, limits)
    for line in bound_lines:
        print("# " + line)
    found = search(ctx, limits, a.most, log=lambda s: print(s, file=sys.stderr))
    met = [t for t in found if t[0] >= 0]
    bare = row_report((), np.zeros(0), ctx, limits)
    rows = [("none (the amplifier alone)", bare)]
    seen = 0
    for m, lad, v in found[:a.top]:
        seen += 1
        rows.append((f"{seen}. {describe(lad, v)}", row_report(lad, v, ctx, limits)))
    best_m, best_lad, best_v = found[0]
    best_rep, best_bind, _ = row_report(best_lad, best_v, ctx, limits)
    # The sensitivity: the ten best ladders with the added lines and inductors at the
    # largest qline of the corners, at every point.
    q_hi = max(float(c["params"]["qline"]) for c in locked_corners())
    ctx_hi = Context(points, line_q=q_hi)
    hi = sorted((refine(lad, v, ctx_hi, limits) + (lad,) for _, lad, v in found[:10]), key=lambda t: -t[0])
    hi_m, hi_v, hi_lad = hi[0]
    hi_rep, hi_bind, _ = row_report(hi_lad, hi_v, ctx_hi, limits)
    n_grid = sum(len(grid(lad)) for lad in ladders(a.most))
    verdict = (f"**{len(met)} of {len(found)} ladders meet all three rows at all {len(points)} points.**" if met else
               f"No ladder meets all three rows at all {len(points)} points.")
    words = [
        f"From `make output-search` (hogdband/output_search.py) on {a.run} (the sparam bench at the "
        f"{len(points)} points, extraction; {commit()}).", "",
        *bound_lines, "", btable or "", "",
        f"Ladders of one to {WORDS[a.most]} element{'s' if a.most > 1 else ''} after the output pins: {len(found)} ladders, each on its grid "
        f"({n_grid} networks in all) and refined by Nelder-Mead from its three best grid points; lines and "
        f"inductors at the corner's qline, MIMs at Q {Q_MIM:g} and the corner's MIM, resistors at the "
        f"corner's sheet resistance. {verdict} The best least margin is {best_m:+.2f} dB ({describe(best_lad, best_v)}): "
        f"binding {binding(best_rep, best_bind)}; "
        + "; ".join(f"{r} {best_rep[r][0]:.2f} dB at {best_rep[r][2]}" for r in ROWS) + ".", "",
        network_table(rows, limits), "",
        f"With the added lines and inductors at Q {q_hi:g} at every point (the largest qline of the corners; "
        f"the ten best ladders refined again): best least margin {hi_m:+.2f} dB ({describe(hi_lad, hi_v)}; "
        f"binding {binding(hi_rep, hi_bind)}).",
    ]
    text = "\n".join(words)
    print(text)
    print(f"s22_bound_db = {bfigs['bound_db']:.6g}")
    if "cost_db" in bfigs:
        print(f"bound_cost_db = {bfigs['cost_db']:.6g}")
    print(f"ladders = {len(found)}")
    print(f"ladders_met = {len(met)}")
    print(f"best_least_margin_db = {best_m:.6g}")
    print(f"best_least_margin_qhi_db = {hi_m:.6g}")
    outputs = {}
    if a.md:
        outputs[Path(a.md)] = f"<!-- Written by `make output-search` (hogdband/output_search.py); a design run. -->\n\n{text}\n"
    for doc in a.doc:
        outputs[Path(doc)] = replace_block(doc, text)
    for path, body in outputs.items():
        write_atomic(path, body)
    return 0


if __name__ == "__main__":
    sys.exit(main())
