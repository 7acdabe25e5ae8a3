"""The table of an attempt's sweep: each setting's worst figures over the corner points.

    python3 -m hogdband.attempts VALUES_CSV [--rows s22_140,s21_140,s21_band] [--md FILE]

VALUES_CSV is the spec/values.csv of `signoff sim signoff/hogdband.toml sparam --corner
tt,slow,fast --at vdd=... --at temp=... --at NAME=...` on a copy of the repository with an
attempt's patch applied (docs/attempts/). A setting is one combination of the swept
parameters other than the corner, vdd and temp; for each setting and row it gives the
row's worst value over the points (hogdband.corners.worst, the row's sense from the
locked limits) and its point, and how many points miss. It stops with an error, having
written nothing, where a setting lacks one of the rows' points or a row is not in the run.
"""
import argparse
from pathlib import Path

from .corners import worst
from .datasheet import configuration, values, where
from .files import write_atomic

AXES = {"corner", "vdd", "temp", "sample", "where", "unit", "value"}


def settings(path, rows):
    """[(setting {name: value}, {row: (worst record, misses, points)})] in setting order."""
    spec, corners = configuration()
    vals = values(path, corners)
    out = {}
    for row in rows:
        if row not in vals:
            raise ValueError(f"{path}: no row {row}")
        sense = "max" if "max" in spec[row] else "min"
        limit = float(spec[row][sense])
        groups = {}
        for rec in vals[row]:
            key = tuple(sorted((k, v) for k, v in rec.items() if k not in AXES))
            groups.setdefault(key, []).append(rec)
        for key, recs in groups.items():
            miss = sum(r["value"] > limit if sense == "max" else r["value"] < limit for r in recs)
            out.setdefault(key, {})[row] = (worst(recs, "value", sense), miss, len(recs))
    npts = {n for per in out.values() for (_, _, n) in per.values()}
    for key, per in out.items():
        if set(per) != set(rows) or len(npts) != 1:
            raise ValueError(f"{path}: setting {dict(key)} lacks a row or a point (rows {sorted(per)}, "
                             f"points {sorted(npts)})")
    return [(dict(k), out[k]) for k in sorted(out)]


def table(found, rows):
    names = sorted({n for s, _ in found for n in s})
    head = "| " + " | ".join(names + [f"{r}, worst (misses)" for r in rows]) + " |"
    out = [head, "|" + "---|" * (len(names) + len(rows))]
    for setting, per in found:
        cells = [f"{setting[n]:g}" for n in names]
        for r in rows:
            rec, miss, n = per[r]
            unit = f" {rec['unit']}" if rec["unit"] else ""
            cells.append(f"{rec['value']:.2f}{unit} at {where(rec)} ({miss} of {n})")
        out.append("| " + " | ".join(cells) + " |")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("values")
    ap.add_argument("--rows", default="s22_140,s21_140,s21_band")
    ap.add_argument("--md", help="also write the table into this file")
    a = ap.parse_args(argv)
    rows = [r for r in a.rows.split(",") if r]
    text = table(settings(a.values, rows), rows)
    print(text)
    if a.md:
        write_atomic(Path(a.md), f"<!-- Written by hogdband/attempts.py from {a.values}. -->\n\n{text}\n")


if __name__ == "__main__":
    main()
