"""Reading and writing S-parameters: ngspice `wrdata` output and Touchstone files.

Every reader refuses garbled input with TouchstoneError rather than returning
partial or shifted data: a check that cannot run must fail.

A Touchstone 1.x two-port may end in a noise block (Touchstone 1.1, "Noise Parameter
Data"): after the S data, a line whose frequency falls below the last S frequency
starts it, and each of its lines holds five numbers,

    frequency  NFmin [dB]  |Gamma_opt|  angle of Gamma_opt [deg]  Rn / R

Gamma_opt is referred to the option line's R, and Rn is normalised to it. scikit-rf
(2.3) starts the block only on a frequency strictly below the last S frequency; the
writer keeps to that, and the reader refuses an equal one.
"""
import re
import warnings
from pathlib import Path
from typing import NamedTuple

import numpy as np
import skrf

from .files import write_atomic


class TouchstoneError(ValueError):
    """S-parameter or ngspice data file that cannot be trusted."""


class NoiseBlock(NamedTuple):
    """Two-port noise parameters of a Touchstone noise block, one entry a frequency:
    f [Hz], nfmin_db [dB], gamma_opt (complex, referred to the file's R), rn [ohm]."""
    f: np.ndarray
    nfmin_db: np.ndarray
    gamma_opt: np.ndarray
    rn: np.ndarray


UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}


def read_wrdata_vectors(path):
    """Vectors of an ngspice `wrdata` file, as {name: array}, scale first.

    Layout written by ngspice 45 with `set wr_singlescale` and `set wr_vecnames`
    (checked on ngspice output, see tests/cases/sp_4port.cir): one header line of
    names, then one row a point. The first column is the scale (`frequency`,
    written once); then each vector in the order given to wrdata, a real vector
    in one column (e.g. inoise_spectrum) and a complex one in two, real then
    imaginary, both headed with its name (e.g. `s_1_1 s_1_1`). Complex vectors
    come back complex, real ones float.

    Without wr_singlescale ngspice repeats the scale before every vector; without
    wr_vecnames there is no header. Both are refused, as is any row with the wrong
    number of columns, a non-numeric or non-finite value, a blank line inside the
    data, or a scale that does not increase.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise TouchstoneError(f"{path}: cannot read ({e})") from e
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise TouchstoneError(f"{path}: empty file")

    names = lines[0].split()
    if not names or _is_number(names[0]):
        raise TouchstoneError(f"{path}, line 1: no header of vector names "
                              "(write with `set wr_vecnames`)")
    # Group columns into vectors: a name twice in a row is one complex vector.
    vectors = []  # (name, first column, is_complex)
    col = 0
    while col < len(names):
        name = names[col]
        if any(name == v[0] for v in vectors):
            raise TouchstoneError(f"{path}, line 1: vector '{name}' appears twice "
                                  "(written without `set wr_singlescale`?)")
        pair = col + 1 < len(names) and names[col + 1] == name
        vectors.append((name, col, pair))
        col += 2 if pair else 1

    rows = []
    for lineno, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if not tokens:
            raise TouchstoneError(f"{path}, line {lineno}: blank line inside the data "
                                  "(more than one data set?)")
        if len(tokens) != len(names):
            raise TouchstoneError(f"{path}, line {lineno}: {len(tokens)} columns, "
                                  f"the header names {len(names)}")
        row = []
        for tok in tokens:
            try:
                x = float(tok)
            except ValueError:
                raise TouchstoneError(f"{path}, line {lineno}: "
                                      f"non-numeric value '{tok}'") from None
            if not np.isfinite(x):
                raise TouchstoneError(f"{path}, line {lineno}: non-finite value '{tok}'")
            row.append(x)
        if rows and row[0] <= rows[-1][0]:
            raise TouchstoneError(f"{path}, line {lineno}: {names[0]} {row[0]:g} "
                                  f"does not increase (previous {rows[-1][0]:g})")
        rows.append(row)
    if not rows:
        raise TouchstoneError(f"{path}: header but no data rows")

    data = np.array(rows)
    return {name: data[:, c] + 1j * data[:, c + 1] if pair else data[:, c]
            for name, c, pair in vectors}


def read_wrdata(path, nports):
    """f [Hz] and S [nf, N, N] complex from ngspice `wrdata` after an `sp` analysis.

    The file is written with `set wr_singlescale`, `set wr_vecnames` and
    `wrdata FILE s_1_1 s_1_2 ... s_N_N`; vectors are found by name, so their
    order in the file does not matter, but all N*N must be there, complex,
    and no other s_i_j. S[:, i-1, j-1] is ngspice's s_i_j.
    """
    path = Path(path)
    vec = read_wrdata_vectors(path)
    scale = next(iter(vec))
    if scale != "frequency":
        raise TouchstoneError(f"{path}, line 1: first column is '{scale}', "
                              "not frequency (not an sp analysis?)")
    want = {f"s_{i}_{j}" for i in range(1, nports + 1) for j in range(1, nports + 1)}
    have = {name for name in vec if name.startswith("s_")}
    if have != want:
        missing, extra = sorted(want - have), sorted(have - want)
        raise TouchstoneError(f"{path}, line 1: for {nports} ports, missing vectors "
                              f"{missing}, unexpected {extra}")
    f = np.real(vec["frequency"])
    S = np.empty((len(f), nports, nports), complex)
    for i in range(nports):
        for j in range(nports):
            s = vec[f"s_{i + 1}_{j + 1}"]
            if not np.iscomplexobj(s):
                raise TouchstoneError(f"{path}, line 1: s_{i + 1}_{j + 1} has one "
                                      "column, a complex vector needs two")
            S[:, i, j] = s
    return f, S


def write_touchstone(path, f, S, z0=50.0, unit="Hz", noise=None):
    """Write f [Hz] and S [nf, N, N] as a Touchstone 1.x file (# UNIT S RI R z0).

    The extension should be .sNp. Two-ports are written S11 S21 S12 S22 (the
    Touchstone rule); N >= 3 row by row, four pairs a line, frequency on the
    first line of each point. unit is the option line's frequency unit (Hz, kHz,
    MHz, GHz). noise (a NoiseBlock, two-ports only) appends the noise block: its
    frequencies rising, the first below the last S frequency, Gamma_opt inside the
    unit circle, Rn >= 0. The file is written beside path and renamed into place,
    so a failed write leaves no partial file.
    """
    f = np.asarray(f, float)
    S = np.asarray(S, complex)
    nports = S.shape[1]
    if unit.lower() not in UNITS:
        raise ValueError(f"unknown frequency unit {unit!r} (one of Hz, kHz, MHz, GHz)")
    mult = UNITS[unit.lower()]
    lines = ["! generated by hogdband.touchstone.write_touchstone",
             f"# {unit} S RI R {z0:g}"]
    for fk, Sk in zip(f, S):
        if nports == 2:
            rows = [[Sk[0, 0], Sk[1, 0], Sk[0, 1], Sk[1, 1]]]
        else:
            rows = [Sk[i, c:c + 4] for i in range(nports) for c in range(0, nports, 4)]
        for n, row in enumerate(rows):
            head = f"{fk / mult:.12e}" if n == 0 else " " * 18
            lines.append(head + "".join(f" {s.real: .12e} {s.imag: .12e}" for s in row))
    if noise is not None:
        lines += _noise_lines(noise, f, nports, z0, mult)
    write_atomic(path, "\n".join(lines) + "\n")


def _noise_lines(noise, f_s, nports, z0, mult):
    """The noise block's lines (comment first) of NoiseBlock noise, checked."""
    if nports != 2:
        raise ValueError(f"a noise block belongs to a two-port, not a {nports}-port")
    fn, nf, g, rn = (np.atleast_1d(np.asarray(x)) for x in noise)
    if not len(fn) or not (len(fn) == len(nf) == len(g) == len(rn)):
        raise ValueError("noise block: f, nfmin_db, gamma_opt and rn need one entry a frequency")
    if not all(np.all(np.isfinite(x)) for x in (fn, nf, g, rn)):
        raise ValueError("noise block: values must be finite")
    if np.any(np.diff(fn) <= 0):
        raise ValueError("noise block: frequencies must rise")
    if not fn[0] < f_s[-1]:
        raise ValueError(f"noise block: its first frequency ({fn[0]:g} Hz) must lie below the "
                         f"last S frequency ({f_s[-1]:g} Hz), which is what starts the block")
    if np.any(np.abs(g) >= 1) or np.any(rn < 0):
        raise ValueError("noise block: |Gamma_opt| must be under 1 and Rn >= 0")
    lines = ["! noise: frequency, NFmin [dB], |Gamma_opt|, angle of Gamma_opt [deg], Rn / "
             f"{z0:g} ohm (Gamma_opt referred to {z0:g} ohm)"]
    for fk, nk, gk, rk in zip(fn, nf, g, rn):
        lines.append(f"{fk / mult:.12e} {nk: .12e} {abs(gk): .12e} "
                     f"{np.degrees(np.angle(gk)): .12e} {rk / z0: .12e}")
    return lines


def read_touchstone(path, noise=False):
    """f [Hz], S [nf, N, N] complex and z0 [ohm] of a Touchstone 1.x file; with
    noise=True, also its noise block (a NoiseBlock, or None when it has none).

    The data lines are first checked against the Touchstone 1.x layout for the
    N of the .sNp extension (two-ports: 9 numbers a line; N >= 3: each matrix
    row on its own lines, at most four pairs a line, frequency first), every
    token a number; a two-port's noise block (five numbers a line, its first
    frequency below the last S frequency, its frequencies rising, values finite,
    |Gamma_opt| and Rn not negative) likewise. Then the file is read by
    scikit-rf, any failure of its reader becoming TouchstoneError. Also refused:
    NaN/inf in S, frequencies that do not increase, points that scikit-rf did not
    read as S-parameters, a noise block that scikit-rf did not read as the same
    frequencies, and a noise block when noise is False (the caller would drop it).
    """
    path = Path(path)
    m = re.fullmatch(r"\.s(\d+)p", path.suffix.lower())
    if not m:
        raise TouchstoneError(f"{path}: extension is not .sNp")
    nports = int(m.group(1))
    npoints, noise_rows, mult = _check_layout(path, nports)
    if noise_rows and not noise:
        raise TouchstoneError(f"{path}, line {noise_rows[0][0]}: a noise block starts here; "
                              "read the file with noise=True")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")   # our own checks below say it plainly
            ntwk = skrf.Network(str(path))
    except Exception as e:
        raise TouchstoneError(f"{path}: not a readable {nports}-port Touchstone file "
                              f"({type(e).__name__}: {e})") from e
    f, S = ntwk.f, ntwk.s
    if S.shape != (npoints, nports, nports):
        raise TouchstoneError(f"{path}: {npoints} frequency points in the file, but "
                              f"scikit-rf read S of shape {S.shape} (a falling "
                              "frequency is taken as noise data)")
    if not np.all(np.isfinite(S)):
        k = np.argwhere(~np.isfinite(S))[0]
        raise TouchstoneError(f"{path}: S{k[1] + 1}{k[2] + 1} is not finite "
                              f"at {f[k[0]]:g} Hz")
    if np.any(np.diff(f) <= 0):
        k = int(np.argmax(np.diff(f) <= 0))
        raise TouchstoneError(f"{path}: frequency {f[k + 1]:g} Hz does not increase "
                              f"(previous {f[k]:g} Hz)")
    z0 = ntwk.z0
    if not np.all(z0 == z0.flat[0]):
        raise TouchstoneError(f"{path}: reference impedance differs between ports")
    z0 = float(z0.flat[0].real)
    if not noise:
        return f, S, z0
    if not noise_rows:
        return f, S, z0, None
    rows = np.array([values for _, values in noise_rows])
    block = NoiseBlock(f=rows[:, 0] * mult, nfmin_db=rows[:, 1],
                       gamma_opt=rows[:, 2] * np.exp(1j * np.radians(rows[:, 3])),
                       rn=rows[:, 4] * z0)
    if not ntwk.noisy or ntwk.noise_freq.f.shape != block.f.shape \
            or not np.allclose(ntwk.noise_freq.f, block.f, rtol=1e-9):
        raise TouchstoneError(f"{path}: scikit-rf did not read the noise block's "
                              f"{len(block.f)} frequencies")
    return f, S, z0, block


def _is_number(tok):
    try:
        float(tok)
    except ValueError:
        return False
    return True


def _check_layout(path, nports):
    """(number of frequency points, noise rows [(line number, five numbers)],
    frequency multiplier of the option line) of a Touchstone 1.x file, after
    checking that every data line holds numbers only, as many as the layout for
    nports wants, and that a two-port's noise block is well formed."""
    if nports <= 2:
        per_line = [1 + 2 * nports * nports]
    else:
        per_line = [2 * min(4, nports - c) for i in range(nports)
                    for c in range(0, nports, 4)]
        per_line[0] += 1
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise TouchstoneError(f"{path}: cannot read ({e})") from e
    n = 0
    mult = UNITS["ghz"]          # Touchstone's default unit
    last_f = None                # the last S frequency (two-ports)
    noise_rows = []
    for lineno, line in enumerate(text.splitlines(), start=1):
        line = line.split("!", 1)[0].strip()
        if line.startswith("#"):
            units = [UNITS[t] for t in line[1:].lower().split() if t in UNITS]
            mult = units[0] if units else mult
        if not line or line[0] in "#[":
            continue
        tokens = line.split()
        bad = [t for t in tokens if not _is_number(t)]
        if bad:
            raise TouchstoneError(f"{path}, line {lineno}: non-numeric value '{bad[0]}'")
        values = [float(t) for t in tokens]
        if nports == 2 and (noise_rows or (last_f is not None and len(values) == 5
                                           and values[0] <= last_f)):
            noise_rows.append((lineno, _check_noise_row(path, lineno, values, noise_rows, last_f)))
            continue
        want = per_line[n % len(per_line)]
        if len(tokens) != want:
            raise TouchstoneError(f"{path}, line {lineno}: {len(tokens)} numbers, the "
                                  f"{nports}-port layout wants {want} here")
        if nports == 2:
            last_f = values[0]
        n += 1
    if n == 0:
        raise TouchstoneError(f"{path}: no data")
    if n % len(per_line):
        raise TouchstoneError(f"{path}: ends inside a frequency point "
                              f"({n % len(per_line)} of its {len(per_line)} lines)")
    return n // len(per_line), noise_rows, mult


def _check_noise_row(path, lineno, values, rows, last_f):
    """values of one noise line, checked against the block's rules."""
    where = f"{path}, line {lineno}: noise block"
    if len(values) != 5:
        raise TouchstoneError(f"{where}: {len(values)} numbers, a noise line wants 5 "
                              "(frequency, NFmin dB, |Gamma_opt|, angle, Rn)")
    if not all(np.isfinite(values)):
        raise TouchstoneError(f"{where}: a value is not finite")
    if not rows and values[0] == last_f:
        raise TouchstoneError(f"{where}: its first frequency equals the last S frequency "
                              f"({last_f:g}); it must lie below it (scikit-rf reads it as S data)")
    if rows and values[0] <= rows[-1][1][0]:
        raise TouchstoneError(f"{where}: frequency {values[0]:g} does not increase "
                              f"(previous {rows[-1][1][0]:g})")
    if values[2] < 0 or values[4] < 0:
        raise TouchstoneError(f"{where}: |Gamma_opt| and Rn must not be negative")
    return values
