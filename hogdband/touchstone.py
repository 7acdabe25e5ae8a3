"""Reading and writing S-parameters: ngspice `wrdata` output and Touchstone files.

Every reader refuses garbled input with TouchstoneError rather than returning
partial or shifted data: a check that cannot run must fail.
"""
import re
import warnings
from pathlib import Path

import numpy as np
import skrf


class TouchstoneError(ValueError):
    """S-parameter or ngspice data file that cannot be trusted."""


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


def write_touchstone(path, f, S, z0=50.0):
    """Write f [Hz] and S [nf, N, N] as a Touchstone 1.x file (# Hz S RI R z0).

    The extension should be .sNp. Two-ports are written S11 S21 S12 S22 (the
    Touchstone rule); N >= 3 row by row, four pairs a line, frequency on the
    first line of each point.
    """
    f = np.asarray(f, float)
    S = np.asarray(S, complex)
    nports = S.shape[1]
    lines = ["! generated by hogdband.touchstone.write_touchstone",
             f"# Hz S RI R {z0:g}"]
    for fk, Sk in zip(f, S):
        if nports == 2:
            rows = [[Sk[0, 0], Sk[1, 0], Sk[0, 1], Sk[1, 1]]]
        else:
            rows = [Sk[i, c:c + 4] for i in range(nports) for c in range(0, nports, 4)]
        for n, row in enumerate(rows):
            head = f"{fk:.12e}" if n == 0 else " " * 18
            lines.append(head + "".join(f" {s.real: .12e} {s.imag: .12e}" for s in row))
    Path(path).write_text("\n".join(lines) + "\n")


def read_touchstone(path):
    """f [Hz], S [nf, N, N] complex and z0 [ohm] of a Touchstone 1.x file.

    The data lines are first checked against the Touchstone 1.x layout for the
    N of the .sNp extension (two-ports: 9 numbers a line; N >= 3: each matrix
    row on its own lines, at most four pairs a line, frequency first), every
    token a number; then the file is read by scikit-rf, any failure of its reader
    becoming TouchstoneError. Also refused: NaN/inf in S, frequencies that do
    not increase, and points that scikit-rf did not read as S-parameters (for a
    two-port a falling frequency starts a noise-parameter block, which skrf
    takes silently; noise data is not accepted here).
    """
    path = Path(path)
    m = re.fullmatch(r"\.s(\d+)p", path.suffix.lower())
    if not m:
        raise TouchstoneError(f"{path}: extension is not .sNp")
    nports = int(m.group(1))
    npoints = _check_layout(path, nports)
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
    return f, S, float(z0.flat[0].real)


def _is_number(tok):
    try:
        float(tok)
    except ValueError:
        return False
    return True


def _check_layout(path, nports):
    """Number of frequency points in a Touchstone 1.x file, after checking that
    every data line holds numbers only, as many as the layout for nports wants."""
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
    for lineno, line in enumerate(text.splitlines(), start=1):
        line = line.split("!", 1)[0].strip()
        if not line or line[0] in "#[":
            continue
        tokens = line.split()
        bad = [t for t in tokens if not _is_number(t)]
        if bad:
            raise TouchstoneError(f"{path}, line {lineno}: non-numeric value '{bad[0]}'")
        want = per_line[n % len(per_line)]
        if len(tokens) != want:
            raise TouchstoneError(f"{path}, line {lineno}: {len(tokens)} numbers, the "
                                  f"{nports}-port layout wants {want} here")
        n += 1
    if n == 0:
        raise TouchstoneError(f"{path}: no data")
    if n % len(per_line):
        raise TouchstoneError(f"{path}: ends inside a frequency point "
                              f"({n % len(per_line)} of its {len(per_line)} lines)")
    return n // len(per_line)
