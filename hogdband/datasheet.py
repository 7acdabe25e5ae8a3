"""The datasheet, docs/datasheet.md and its plots, from the runs that `make datasheet` names.

    python3 -m hogdband.datasheet [--out docs]

Reads, and fails on any that is missing or garbled:
- the last sign-off run, `signoff run signoff/hogdband.toml` (build/signoff/hogdband/): its
  spec/values.csv (every row's value at every point), report.json (the verdict), each
  point's Touchstone of the whole amplifier (spec/sparam/POINT/hogdband.s4p) and the
  figures its post step printed (post.log: the peak, its frequency, the 3 dB edges; Sdd11,
  Sdd22, the common mode and the mode conversion at 140 GHz), the imbalance bench's
  samples' post.log (the signed imbalance, the mode conversion under mismatch), the
  model bench's run at every corner (spec/model/CORNER/: model.json, the Touchstone of
  the whole amplifier, of each stage and of the model's cascade, and the runs' folders),
  the standby and powerup benches' post logs and the bias_steps bench's log;
- the design runs of `make nofb`, `make power-corners` (each point's run.log: the supply
  power, the vcc pin's current and iref), `make iref-sens`, `make
  iref-steps`, `make supply-sweep`, `make model-check`, `make wake-sens` and `make
  wake-tone` (build/signoff/...);
- the rows' limits and words from signoff/hogdband.toml and the locked limits it includes,
  and signoff/pending.

The sign-off run's points are each corner of the configuration (the lock's tt, slow and
fast, then the project's crossings of process and passives) at the supplies and
temperatures of the rows that hold at every corner (run_points: 20); a table of the run's
point folders fails where it finds another count. The design runs made at the lock's
corners only (`make power-corners`, `make iref-steps`, `make model-check`, `make
noise-view`) keep their 12 points or three corners. The worst point of every row is picked
by hogdband.corners.worst, and where it is at a crossing the results table also gives the
row's worst at the lock's corners; the gain mask
(hogdband.masks.AMPLIFIER_MASK) is applied to every point's Touchstone. Every figure names
its source (extraction or model) and its run.
"""
import argparse
import csv
import json
import re
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .biassteps import PARTS, STEPS, tag  # noqa: E402
from .corners import worst  # noqa: E402
from .figures import db, sparam_figures  # noqa: E402
from .inductance import read_spice_params  # noqa: E402
from .irefsteps import _folders as iref_step_folders, offer_words, read_corners, table as iref_steps_table  # noqa: E402
from .masks import AMPLIFIER_MASK, mask_violations  # noqa: E402
from .mixedmode import mixed_mode  # noqa: E402
from .post import headroom_figures  # noqa: E402
from .stability import mu  # noqa: E402
from .touchstone import read_touchstone, read_wrdata_vectors  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "signoff"
SIGNOFF = BUILD / "hogdband"
CORNERS = ("tt", "slow", "fast")
RUN_SIGNOFF = "`signoff run signoff/hogdband.toml`"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)


def need(path):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run the target that makes it (see `make datasheet`)")
    return path


def one_run(folder, pattern, what):
    """The one run folder of a design run that matches pattern in folder (what names the
    run in the error)."""
    found = list(need(folder).glob(pattern))
    if len(found) != 1:
        raise ValueError(f"{what}: expected one run {pattern} in {folder}, found {len(found)}")
    return found[0]


def printed(path):
    """{name: value} of the `name = value` lines a bench printed into path."""
    found = {m[1]: float(m[2]) for m in FIGURE.finditer(need(path).read_text())}
    if not found:
        raise ValueError(f"{path}: no figure printed")
    return found


def configuration():
    """(rows {name: spec}, corners {name: corner}) of signoff/hogdband.toml and its include.
    Both hold the locked limits' first, then the project's own (its [[corner]] entries, the
    crossings of process and passives), each marked locked True or False. The lock's corners
    must be CORNERS, in that order (the datasheet's design runs are made there)."""
    conf = tomllib.loads(need(ROOT / "signoff/hogdband.toml").read_text())
    limits = tomllib.loads(need(ROOT / conf["include"]).read_text())
    rows = {r["name"]: dict(r, locked=True) for r in limits["spec"]}
    rows.update({r["name"]: dict(r, locked=False) for r in conf.get("spec", [])})
    corners = {c["name"]: dict(c, locked=True) for c in limits["corner"]}
    if tuple(corners) != CORNERS:
        raise ValueError(f"{conf['include']}: the lock's corners are {', '.join(corners)}, not {', '.join(CORNERS)}")
    for c in conf.get("corner", []):
        if c["name"] in corners:
            raise ValueError(f"signoff/hogdband.toml: corner {c['name']!r} is already a corner")
        corners[c["name"]] = dict(c, locked=False)
    return rows, corners


def sweep(rows):
    """{'vdd': [...], 'temp': [...]}: the supplies and temperatures at which every corner
    runs the rows that hold at every corner (an 'at' and no corners of their own). Those
    rows must agree."""
    found = {(tuple(float(v) for v in r["at"]["vdd"]), tuple(float(t) for t in r["at"]["temp"]))
             for r in rows.values() if "at" in r and "corners" not in r}
    if len(found) != 1:
        raise ValueError("the rows that hold at every corner do not share one set of supplies and "
                         f"temperatures: {sorted(found)}")
    vdd, temp = found.pop()
    return {"vdd": list(vdd), "temp": list(temp)}


def run_points(corners, at=None):
    """[(corner, vdd, temp)]: the points of a run at corners (in their order) at the
    supplies and temperatures at (default: the configuration's sweep), each corner's at
    temp, then vdd, ascending. At the configuration's five corners, 20; at the lock's
    three (a design run's --corner tt,slow,fast), 12."""
    at = at or sweep(configuration()[0])
    return [(c, v, t) for c in corners for t in sorted(at["temp"]) for v in sorted(at["vdd"])]


def and_list(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def points_text(corners, at=None):
    """The run's points in words: 'the 20 points (tt, slow and fast, the lock's corners, and
    the crossings slow_rcbcs and fast_rcwcs, each at 2.375 and 2.625 V and -20 and 85 C)'."""
    at = at or sweep(configuration()[0])
    lock = [c for c in corners if c in CORNERS]
    cross = [c for c in corners if c not in CORNERS]
    names = f"{and_list(lock)}, the lock's corners" + (f", and the crossing{'s' if len(cross) > 1 else ''} "
                                                       f"{and_list(cross)}" if cross else "")
    vdd = and_list(f"{v:g}" for v in sorted(at["vdd"]))
    temp = and_list(f"{t:g}" for t in sorted(at["temp"]))
    return f"the {len(run_points(corners, at))} points ({names}, each at {vdd} V and {temp} C)"


def crossings_text(corners):
    """The crossing corners (those not in the lock) in words, from their kit corners:
    'slow_rcbcs (ss transistors, hbt wcs, res and cap bcs; 2.375 V, 85 C) and ...'."""
    out = []
    for name, c in corners.items():
        if name in CORNERS:
            continue
        kit = [f"{c.get('process', 'tt')} transistors", f"hbt {c.get('hbt', c.get('process', 'tt'))}"]
        res, cap = c.get("res", "typ"), c.get("cap", "typ")
        kit.append(f"res and cap {res}" if res == cap else f"res {res}, cap {cap}")
        out.append(f"{name} ({', '.join(kit)}; {float(c['vdd']):g} V, {float(c['temp']):g} C)")
    return and_list(out) if out else ""


def values(path, corners):
    """{row: [record]} from a run's values.csv; a record holds corner, vdd, temp (the
    point's, or the corner's own where the point names neither), sample, the other
    swept parameters, and value."""
    out = {}
    with open(need(path), newline="") as fh:
        for r in csv.DictReader(fh):
            words = r["where"].split()
            if not words or words[0] not in corners:
                raise ValueError(f"{path}: unreadable point {r['where']!r}")
            c = corners[words[0]]
            rec = {"corner": words[0], "vdd": float(c["vdd"]), "temp": float(c["temp"]), "sample": 0,
                   "where": r["where"], "unit": r["unit"]}
            rest = iter(words[1:])
            for w in rest:
                if w == "sample":
                    rec["sample"] = int(next(rest, "none"))
                    continue
                name, _, value = w.partition("=")
                rec[name] = float(value)
            try:
                rec["value"] = float(r["value"])
            except ValueError:
                raise ValueError(f"{path}: row {r['row']} at {r['where']}: value {r['value']!r}") from None
            out.setdefault(r["row"], []).append(rec)
    if not out:
        raise ValueError(f"{path}: no values")
    return out


def where(rec):
    """A point in words: 'slow, 2.375 V, 85 C' or 'tt, sample 4'."""
    if rec.get("sample"):
        return f"{rec['corner']}, sample {rec['sample']}"
    return f"{rec['corner']}, {rec['vdd']:g} V, {rec['temp']:g} C"


def folder_point(folder, corners):
    """A run folder's point (corner, vdd, temp): slow_rcbcs_temp_-20_vdd_2.375 ->
    ('slow_rcbcs', 2.375, -20.0)."""
    m = re.fullmatch(r"(\w+?)_temp_([-\d.]+)_vdd_([\d.]+)", folder)
    if not m or m[1] not in corners:
        raise ValueError(f"unreadable run folder {folder!r}")
    return m[1], float(m[3]), float(m[2])


def point_words(folder, corners):
    """A run folder's point in words: fast_temp_-20_vdd_2.375 -> 'fast, 2.375 V, -20 C'."""
    corner, vdd, temp = folder_point(folder, corners)
    return where({"corner": corner, "vdd": vdd, "temp": temp})


def point_folders(base, corners, what, at=None):
    """The point folders (CORNER_temp_T_vdd_V) in a bench's run folder base, one for each
    point of run_points(corners, at), in that order. It fails where their count is not the
    points' or where they are not those points."""
    want = run_points(corners, at)
    folders = sorted(need(base).glob("*_temp_*"))
    if len(folders) != len(want):
        raise ValueError(f"expected {what} at {len(want)} points in {base}, found {len(folders)}")
    found = {folder_point(f.name, corners): f for f in folders}
    if set(found) != set(want):
        raise ValueError(f"{base}: the folders are not the points of {', '.join(corners)} at {len(want)} points "
                         f"(missing {sorted(set(want) - set(found))}, not asked {sorted(set(found) - set(want))})")
    return [found[p] for p in want]


def fmt(x, unit=""):
    digits = 3 if abs(x) < 10 else 2
    text = f"{x:.{digits}f}" if abs(x) >= 0.01 or x == 0 else f"{x:.2g}"
    return f"{text} {unit}".strip()


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts) + (f" {spec['unit']}" if spec.get("unit") else "")


def meets(spec, x):
    return ("min" not in spec or x >= spec["min"]) and ("max" not in spec or x <= spec["max"])


def model_run(corner, run=None):
    """The model bench's run folder at corner in the sign-off run (run: the run folder,
    default the sign-off run's), with its record."""
    folder = need(Path(run or SIGNOFF) / "spec" / "model" / corner)
    return folder, json.loads(need(folder / "model.json").read_text())


def check_run(corner):
    """The record of `make model-check` at corner (the model with the whole amplifier's
    own power sweep)."""
    folder = need(BUILD / "model_check" / "spec" / "model_check" / corner)
    return json.loads(need(folder / "model.json").read_text())


def typical_figures():
    """Figures of the whole amplifier and each stage at typical (tt, 2.5 V, 27 C), from the
    runs that the model bench made at tt in the sign-off run (extracted transistors)."""
    folder, rec = model_run("tt")
    fig = {}
    for name, key in (("hogdband.s4p", "sparam"), ("stage_input.s4p", "stage_input"),
                      ("stage_gain.s4p", "stage_gain")):
        f, S, _ = read_touchstone(need(folder / name))
        fig.update({f"{key}.{k}": v for k, v in sparam_figures(f, S).items()})
    op = headroom_figures(read_wrdata_vectors(need(folder / "sparam" / "op.txt")))
    fig.update({f"sparam.{k}": value for k, value in op.items()})
    fig["noise.nf_140_db"] = rec["figures"]["nf_amp_db"]
    return fig


def sample_figures(bench, n, run=None):
    """[{name: value}] that each of the n mismatch samples of the sign-off run's bench
    printed (run: the run folder, default the sign-off run's)."""
    base = Path(run or SIGNOFF) / "spec" / bench
    logs = sorted(base.glob("*sample_*/post.log"))
    if len(logs) != n:
        raise ValueError(f"{base}: {len(logs)} sample runs, the row has {n}")
    return [(log, printed(log)) for log in logs]


def signed_values(bench, fig, n):
    """The signed figure FIG without its _db and with _signed_db (imbalance_db ->
    imbalance_signed_db) that each of the n mismatch samples of the sign-off run printed:
    the row judges the absolute value, whose spread is not the imbalance's (design review
    R29)."""
    name = fig.replace("_db", "_signed_db")
    values = []
    for log, found in sample_figures(bench, n):
        if name not in found:
            raise ValueError(f"{log}: no {name}")
        values.append(found[name])
    return values


def pending_keys():
    keys = set()
    for line in need(ROOT / "signoff/pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


LOCK_COLUMN = "worst at the lock's corners (where)"


def lock_worst(spec, recs, pick):
    """The cell of LOCK_COLUMN: 'the same' where the row's worst point (pick) is at one of
    the lock's corners (CORNERS); else the worst of the row's points at the lock's corners,
    its point and whether the row is met there: '16.70 dB (slow, 2.375 V, 85 C): met'."""
    if pick["corner"] in CORNERS:
        return "the same"
    at_lock = [r for r in recs if r["corner"] in CORNERS]
    if not at_lock:
        return "not run there"
    sense = "min" if "min" in spec else "max"
    low = worst(at_lock, "value", sense)
    return (f"{fmt(low['value'], spec.get('unit', ''))} ({where(low)}): "
            f"{'met' if meets(spec, low['value']) else 'missed'}")


def worst_words(corners, at=None):
    """What the results table's worst and LOCK_COLUMN are (a clause, no final full stop):
    the run's points (points_text), the crossing corners (crossings_text), and the lock's
    column."""
    crossings = crossings_text(corners)
    lock_points = len(run_points([c for c in corners if c in CORNERS], at))
    return (f"a row that holds at every corner runs at {points_text(corners, at)}"
            + (f". The crossings are the project's own corners (signoff/hogdband.toml), each a transistor "
               f"corner of the lock with the passives at their other end: {crossings}" if crossings else "")
            + f". {LOCK_COLUMN[0].upper() + LOCK_COLUMN[1:]}: where the worst point is at a crossing, the "
            f"worst of the row's points at the lock's corners alone ({and_list(CORNERS)}: the lock's "
            f"{lock_points} points, or the row's own points there) and whether the row is met there; \"the "
            f"same\" where the worst point is at one of the lock's corners. Status: from the worst of all "
            f"the row's points")


def row_table(rows, vals, typical, pending, compact=False):
    """The table of every row: limit, typical, worst and where, the worst at the lock's
    corners where the worst is at a crossing (lock_worst), source, run, status (compact: no
    source and run columns, for the README). The status is the worst's, over all points."""
    if compact:
        out = [f"| row | limit | typical | worst | where | {LOCK_COLUMN} | status |", "|---|---|---|---|---|---|---|"]
    else:
        out = [f"| row | limit | typical | worst | where | {LOCK_COLUMN} | source | run | status |",
               "|---|---|---|---|---|---|---|---|---|"]
    for name, spec in rows.items():
        bench, fig = spec["figure"].split(".")
        unit = spec.get("unit", "")
        recs = vals.get(name)
        if not recs:
            raise ValueError(f"row {name} has no value in the sign-off run")
        sense = "min" if "min" in spec else "max"
        pick = worst(recs, "value", sense)
        if spec.get("samples"):
            signed = signed_values(bench, fig, len(recs))
            typ = (f"signed RMS {fmt(float(np.sqrt(np.mean(np.square(signed)))), unit)}, "
                   f"mean {fmt(float(np.mean(signed)), unit)}")
            typ_run = f"{len(recs)} samples, the signed figure of each"
        elif spec["figure"] in typical:
            typ = fmt(typical[spec["figure"]], unit)
            typ_run = "model bench's run at tt"
        else:
            at_tt = [r for r in recs if r["corner"] == "tt" and r["vdd"] == 2.5 and r["temp"] == 27]
            typ = fmt(at_tt[0]["value"], unit) if at_tt else "not run at typical"
            typ_run = ""
        source = "model" if bench == "model" and fig != "s21_error_db" else (
            "model against extraction" if bench == "model" else "extraction")
        status = "met" if meets(spec, pick["value"]) else "missed"
        if spec.get("stretch"):
            status += " (stretch)"
        if f"hogdband:spec:{name}" in pending:
            status += ", on signoff/pending"
        npts = len(recs)
        run = f"{bench} bench, {RUN_SIGNOFF}, {npts} point{'s' if npts > 1 else ''}"
        if typ_run:
            run += f"; typical: {typ_run}"
        cols = [spec["about"], limit_text(spec), typ, fmt(pick["value"], unit), where(pick),
                lock_worst(spec, recs, pick)]
        cols += [status] if compact else [source, run, status]
        out.append("| " + " | ".join(cols) + " |")
    return "\n".join(out)


README_BEGIN = "<!-- results: generated by `make datasheet` (hogdband/datasheet.py) from the sign-off run; edit the generator -->"
README_END = "<!-- results: end -->"


def readme_results(path, table, verdict, words=""):
    """Write the results table into the README between its two markers, which must be
    there once each, with words (what the points are) after its first line; the rest of
    the README is left as it is."""
    text = need(path).read_text()
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1:
        raise ValueError(f"{path}: the results markers are not there once each")
    head, rest = text.split(README_BEGIN)
    _, tail = rest.split(README_END)
    body = (f"\nFrom {RUN_SIGNOFF}, whose last line was **SIGNOFF {verdict}**; extraction, "
            "except the model's rows." + (f" {words}" if words else "") + "\n\n" + table + "\n")
    path.write_text(head + README_BEGIN + body + README_END + tail)


def mask_table(corners, run=None, at=None):
    """The gain mask on every point's Touchstone of the sign-off run's sparam bench (each of
    corners at the supplies and temperatures at, point_folders) and on the model bench's
    whole amplifier at tt, 2.5 V, 27 C (run: the run folder, default the sign-off run's)."""
    folders = point_folders(Path(run or SIGNOFF) / "spec" / "sparam", corners, "the sparam bench's Touchstone", at)
    files = [need(folder / "hogdband.s4p") for folder in folders]
    files.append(model_run("tt", run)[0] / "hogdband.s4p")
    out = ["| point | least Sdd21, 132 to 148 GHz | mask misses (GHz: dB) |", "|---|---|---|"]
    for path in files:
        f, S, _ = read_touchstone(path)
        misses = mask_violations(f, db(mixed_mode(S)["dd"][:, 1, 0]), AMPLIFIER_MASK)
        band_min = sparam_figures(f, S)["s21_band_min_db"]
        point = point_words(path.parent.name, corners) if path.parent.name != "tt" else "tt, 2.5 V, 27 C (typical)"
        text = ", ".join(f"{fk / 1e9:g}: {gk:.2f}" for fk, gk, _ in misses) or "none"
        out.append(f"| {point} | {band_min:.2f} dB | {text} |")
    return "\n".join(out)


def power_table(corners, run=None):
    """(table, span) of `make power-corners` at the 12 points (points_table on each point's
    run.log): the supply power, the vcc pin's current (iref not counted) and iref. The
    design run is made at the lock's corners only (--corner tt,slow,fast), so of corners
    only those count."""
    cols = (("pdc_mw", "supply power, vdd x (vcc pin + iref)", "mW"),
            ("ivcc_ma", "vcc pin current, iref not counted", "mA"), ("iref_ma", "iref", "mA"))
    lock = {c: v for c, v in corners.items() if c in CORNERS}
    return points_table(lock, "power", "run.log", cols, run=run or BUILD / "power_corners")


# Mode conversion under this level in dB is the simulator's floor, not the circuit's: the
# two halves are one netlist twice, so a symmetric circuit's Scd21 and Sdc21 are rounding.
FLOOR_DB = -150


def modes_table(corners, run=None):
    """(table, span) of the match, the common mode and the mode conversion at 140 GHz at the
    run's points (each of corners at the configuration's sweep): the sparam bench's figures
    (hogdband.figures.sparam_figures and mode_figures) in the sign-off run, from each
    point's post.log (points_table)."""
    cols = (("s11_140_db", "Sdd11", "dB"), ("s22_140_db", "Sdd22", "dB"),
            ("s21_140_db", "Sdd21", "dB"), ("scc21_140_db", "Scc21 (common-mode gain)", "dB"),
            ("cmrr_140_db", "CMRR, Sdd21 over Scc21", "dB"),
            ("scd21_140_db", "Scd21 (differential in, common mode out)", "dB"),
            ("sdc21_140_db", "Sdc21 (common mode in, differential out)", "dB"))
    return points_table(corners, "sparam", "post.log", cols, cell=lambda x: f"{x:.2f}", run=run)


def modes_words(span, samples, points="the points"):
    """Sentences on the modes' table (its span, over points: the points in words,
    points_text) and on the mode conversion under mismatch (samples: [(log, figures)] of
    the imbalance bench's samples)."""
    words = (f"Over {points}, Scc21 is {span['scc21_140_db'][0]:.2f} to {span['scc21_140_db'][1]:.2f} dB "
             f"and the CMRR {span['cmrr_140_db'][0]:.2f} to {span['cmrr_140_db'][1]:.2f} dB. ")
    conv = max(span["scd21_140_db"][1], span["sdc21_140_db"][1])
    if conv < FLOOR_DB:
        words += (f"Scd21 and Sdc21 are {conv:.0f} dB or less there: the two halves are the same netlist "
                  "(no mismatch at these points), so these are the simulator's floor, not figures of the circuit. ")
    else:
        words += f"Scd21 and Sdc21 reach {conv:.2f} dB. "
    names = ("scd21_140_db", "sdc21_140_db", "scc21_140_db", "cmrr_140_db")
    for log, fig in samples:
        missing = [n for n in names if n not in fig or not np.isfinite(fig[n])]
        if missing:
            raise ValueError(f"{log}: no {', '.join(missing)}")
    worst_of = lambda name, pick: pick(fig[name] for _, fig in samples)
    words += (f"With the untrimmed mismatch of HBTs, resistors and MIM capacitors (the imbalance bench's "
              f"{len(samples)} samples at tt, 2.5 V, 27 C in the same run, extraction), the mode conversion at "
              f"140 GHz is at most {worst_of('scd21_140_db', max):.2f} dB (Scd21) and "
              f"{worst_of('sdc21_140_db', max):.2f} dB (Sdc21), and the CMRR at least "
              f"{worst_of('cmrr_140_db', min):.2f} dB.")
    return words


def points_table(corners, bench, log, cols, cell=fmt, run=None, at=None):
    """(table, {figure: (least, largest)} over the points) of the figures cols (name,
    words, unit) that a run's bench printed into each point's log (run: the run folder,
    default the sign-off run's). The points are each of corners at the supplies and
    temperatures at (default the configuration's sweep), in that order (point_folders):
    20 in the sign-off run, 12 in a design run at the lock's corners. A point folder
    missing or too many, a missing figure, or one that is not a finite number, stops it."""
    base = Path(run or SIGNOFF) / "spec" / bench
    folders = point_folders(base, corners, f"the {bench} bench", at)
    out = ["| point | " + " | ".join(f"{what}, {unit}" if unit else what for _, what, unit in cols) + " |",
           "|---|" + "---|" * len(cols)]
    every = {}
    for folder in folders:
        fig = printed(folder / log)
        missing = [name for name, _, _ in cols if name not in fig]
        if missing:
            raise ValueError(f"{folder / log}: no {', '.join(missing)}")
        bad = [name for name, _, _ in cols if not np.isfinite(fig[name])]
        if bad:
            raise ValueError(f"{folder / log}: {', '.join(f'{n} = {fig[n]}' for n in bad)} is not a number")
        out.append(f"| {point_words(folder.name, corners)} | " + " | ".join(cell(fig[name]) for name, _, _ in cols) + " |")
        for name, _, _ in cols:
            every.setdefault(name, []).append(fig[name])
    return "\n".join(out), {name: (min(v), max(v)) for name, v in every.items()}


def standby_table(corners, run=None):
    """The enable pin's tables in the sign-off run (points_table; run: the run folder,
    default the sign-off run's), from each point's
    post.log (hogdband/standby.py): power-up and standby (the powerup bench), the states
    and edges (the standby bench), and the pin's other states' supply currents."""
    power = (("standby_tmax10n_ua", "standby (en 0 V, iref 0), tmax 10 ns", "uA"),
             ("standby_tmax4n_ua", "tmax 4 ns", "uA"), ("standby_ua", "the larger", "uA"),
             ("standby_step_spread_pct", "their spread", "%"), ("powerup_us", "power-up after the 10 us ramp", "us"),
             ("vce_max_v", "largest VCE, power-up", "V"), ("soa_warnings", "SOA warnings", "count"))
    cols = (("en_l1_ua", "en 0 V, iref on", "uA"), ("wake_ns", "wake-up", "ns"),
            ("drift_peak_pct", "drift's peak after it", "%"), ("drift_peak_ns", "at", "ns"),
            ("vce_max_v", "largest VCE, any state or edge", "V"), ("soa_warnings", "SOA warnings", "count"))
    states = (("on_ma", "en VCC, iref on", "mA"), ("en_mid_on_ma", "en VCC/2, iref on", "mA"),
              ("en_h0_ma", "en VCC, iref 0", "mA"), ("en_m0_ma", "en VCC/2, iref 0", "mA"),
              ("park_ratio", "park, vcb / VCC", ""))
    table0, span0 = points_table(corners, "powerup", "post.log", power, run=run)
    table, span = points_table(corners, "standby", "post.log", cols, run=run)
    table2, span2 = points_table(corners, "standby", "post.log", states, run=run)
    span0 = {f"powerup_{k}" if k in ("vce_max_v", "soa_warnings") else k: v for k, v in span0.items()}
    return table0, table, table2, dict(span0, **span, **span2)


def standby_ramp():
    """{run folder: figures} of `make standby-ramp` (the powerup bench with the supply
    rising in 1 us and 20 ns, at slow and fast, 2.625 V, -20 and 85 C)."""
    runs = sorted(need(BUILD / "standby_ramp/spec/powerup").glob("*_tramp_*"))
    if len(runs) != 8:
        raise ValueError(f"expected 8 runs of make standby-ramp, found {len(runs)}")
    return {run.name: printed(run / "post.log") for run in runs}


def wake_design_runs():
    """The figures of the wake-up's design runs at tt, 2.5 V, 27 C: `make wake-sens` (its
    table, wake_sens.md, is in docs/review.md) and `make wake-tone` (tone.NAME)."""
    log = one_run(BUILD / "wake_sens/spec/wake_sens", "tt_*", "wake-sens") / "command.log"
    fig = printed(log)
    for name in ("wake_ns_nominal", "wake_ns_no_self_heating", "drift_peak_pct_nominal",
                 "drift_peak_pct_no_self_heating"):
        if name not in fig:
            raise ValueError(f"{log}: no {name}")
    tone = one_run(BUILD / "wake_tone/spec/wake_tone", "tt_*", "wake-tone")
    fig.update({f"tone.{k}": v for k, v in printed(tone / "post.log").items()})
    return fig


def nofb_runs():
    """{(part, strip): (figures, folder)} of `make nofb` (tt, 2.5 V, 27 C)."""
    runs = {}
    for part in (0, 1):
        for strip in (0, 1):
            folder = need(BUILD / f"nofb/spec/nofb/tt_part_{part}.0_strip_{strip}.0_temp_27.0_vdd_2.5")
            runs[part, strip] = (printed(folder / "post.log"), folder)
    return runs


def iref_table(corners):
    """(table, sentence) of `make iref-sens`: Sdd21 at 140 GHz with iref 10% low, nominal and
    10% high, at tt and at slow, 85 C."""
    out = ["| point | iref 10% low | iref nominal | iref 10% high |", "|---|---|---|---|"]
    low = {}
    for tag, text in (("tt", "tt, 2.5 V, 27 C"), ("slow", "slow, 2.375 V, 85 C")):
        recs = values(BUILD / f"iref_sens.{tag}/spec/values.csv", corners)["s21_140"]
        by = {r["ireffac"]: r["value"] for r in recs}
        if sorted(by) != [0.9, 1.0, 1.1]:
            raise ValueError(f"iref-sens at {tag}: expected ireffac 0.9, 1, 1.1, found {sorted(by)}")
        out.append(f"| {text} | {fmt(by[0.9], 'dB')} | {fmt(by[1.0], 'dB')} | {fmt(by[1.1], 'dB')} |")
        low[text] = by[0.9]
    under = [t for t, g in low.items() if g < 16]
    if under:
        sentence = (f"At {' and '.join(under)} a reference 10% low takes Sdd21 under the 16 dB row: "
                    "hold the law within a few percent there.")
    else:
        sentence = "A reference 10% low keeps Sdd21 at 16 dB or more at both points."
    return "\n".join(out), sentence


def tap_words(floor, run=None):
    """The sentence on the work detector at the reduced steps of `make iref-steps`: each
    corner's CB tap (hogdband.post's cb_tap_min, the least vcb over its stage's supply, in
    the sparam bench's post log) at each step; a tap under floor (the cb_tap row's) is the
    mid state."""
    base = Path(run or BUILD)
    taps = {}
    for c in CORNERS:
        folders = iref_step_folders(base / f"iref_steps.{c}" / "spec" / "sparam", c)
        for step in STEPS:
            if float(step) not in folders:
                raise ValueError(f"{base}/iref_steps.{c}: no sparam run at ireffac {step:g}")
            fig = printed(folders[float(step)] / "post.log")
            if "cb_tap_min" not in fig:
                raise ValueError(f"{folders[float(step)] / 'post.log'}: no cb_tap_min")
            taps[c, step] = fig["cb_tap_min"]
    mid = [(c, s) for (c, s), v in taps.items() if v < floor]
    steps_mid = sorted({s for _, s in mid})
    words = []
    for s in steps_mid:
        at = [c for c in CORNERS if (c, s) in mid]
        rest = [c for c in CORNERS if (c, s) not in mid]
        words.append(f"at {s:g} x iref the enable logic's work detector (lna_bias's xmdw, which holds the CB bases "
                     f"at the mid level, 0.745 VCC, until the bias line reaches a working VBE) does not see the bias "
                     f"line as working at {and_list(at)}: the dividers stay in their mid state there (the CB tap "
                     + ", ".join(f"{taps[c, s]:.3f}" for c in at) + " of the stage's supply)"
                     + (f"; at {and_list(rest)} the bases are at the working tap (" + ", ".join(f"{taps[c, s]:.3f}" for c in rest) + ")"
                        if rest else ""))
    above = [s for s in STEPS if all(taps[c, s] >= floor for c in CORNERS)]
    lo = min(v for (c, s), v in taps.items() if s in above)
    hi = max(v for (c, s), v in taps.items() if s in above)
    text = "; ".join(words)
    text = (text[0].upper() + text[1:] + ". " if text else "")
    return text + (f"From {min(above):g} x iref up the bases are at the working tap at the three corners "
                   f"({lo:.3f} to {hi:.3f} of the stage's supply; `make iref-steps`, extraction).")


def iref_steps():
    """(table, the sentence of the steps offered, {corner: recs}) of `make iref-steps` at tt,
    slow and fast (hogdband.irefsteps): the whole amplifier's Sdd21 at 140 GHz, the band's
    least, the peak, Sdd11, NF and the supply power at each step of hogdband.biassteps.STEPS."""
    by_corner = read_corners(BUILD / "iref_steps", list(STEPS), CORNERS)
    return iref_steps_table(by_corner), offer_words(by_corner), by_corner


def bias_mu_table(rows):
    """The sign-off run's bias_steps bench at its points (the rows bias_mu_fast_cold and
    bias_mu_slow_hot): the least mu, dd and cc, of the chain and each stage at each step,
    from each point's command.log. Returns (table, least over all)."""
    folders = sorted(need(SIGNOFF / "spec" / "bias_steps").glob("*_temp_*"))
    names = [r for r in rows if rows[r]["figure"] == "bias_steps.mu_min"]
    if len(folders) != len(names):
        raise ValueError(f"expected the bias_steps bench at {len(names)} points (rows {names}), found {len(folders)}")
    parts = {"chain": "chain", "input": "input stage", "gain": "gain stage"}
    out = ["| point | iref / law | " + " | ".join(f"{parts[p]} dd / cc" for p in PARTS) + " |",
           "|---|---|" + "---|" * len(PARTS)]
    least = []
    for folder in folders:
        fig = printed(folder / "command.log")
        for s in STEPS:
            keys = [f"mu_{m}_{p}_s{tag(s)}" for p in PARTS for m in ("dd", "cc")]
            missing = [k for k in keys if k not in fig]
            if missing:
                raise ValueError(f"{folder / 'command.log'}: no {', '.join(missing)}")
            cells = [f"{fig[f'mu_dd_{p}_s{tag(s)}']:.3f} / {fig[f'mu_cc_{p}_s{tag(s)}']:.3f}" for p in PARTS]
            out.append(f"| {point_words(folder.name, CORNERS)} | {s:g} | " + " | ".join(cells) + " |")
            least += [fig[k] for k in keys]
    return "\n".join(out), min(least)


def noise_view_table():
    """The noise two-port view at 140 GHz at tt, slow and fast (`make noise-view`): the
    record beside each corner's view, build/views/hogdband_noise_CORNER.json."""
    out = ["| corner | NF at 100 ohm: fit / noise bench | Fmin | Rn | Gamma_opt (100 ohm) | held-out source, largest error over 120 to 160 GHz |",
           "|---|---|---|---|---|---|"]
    for c in CORNERS:
        rec = json.loads(need(ROOT / "build" / "views" / f"hogdband_noise_{c}.json").read_text())
        if rec.get("corner") != c:
            raise ValueError(f"build/views/hogdband_noise_{c}.json: corner {rec.get('corner')!r}")
        fig = rec["figures"]
        k = rec["f_ghz"].index(140.0)
        g = complex(*rec["fit"]["gopt"][k])
        out.append(f"| {c}, {rec['vdd']:g} V, {rec['temp']:g} C | {fig['nf_100_fit_db']:.3f} / "
                   f"{rec['noise_bench']['nf_140_db']:.3f} dB | {fig['fmin_140_db']:.2f} dB | {fig['rn_140_ohm']:.1f} ohm "
                   f"| {abs(g):.3f} at {np.degrees(np.angle(g)):.1f} deg | {fig['heldout_error_db']:.1e} dB |")
    return "\n".join(out)


def response_table(corners, run=None):
    """The gain's peak, its frequency and the 3 dB bandwidth at the run's points (design
    review R20): the sparam bench's figures in the sign-off run (run: the run folder, default
    the sign-off run's; its 0.5 GHz sweep, 100 to 200 GHz), from each point's post.log
    (points_table)."""
    cols = (("s21_140_db", "Sdd21 at 140 GHz", "dB"), ("peak_db", "peak Sdd21", "dB"),
            ("peak_ghz", "at", "GHz"), ("bw3_lo_ghz", "3 dB from", "GHz"), ("bw3_hi_ghz", "to", "GHz"),
            ("bw3_ghz", "3 dB bandwidth", "GHz"))
    return points_table(corners, "sparam", "post.log", cols, cell=lambda x: f"{x:.2f}", run=run)


def supply_feed():
    """(swept feeds [nH], sentence) of `make supply-sweep`: a feed is allowed where it and
    every smaller swept feed keep mu >= 1.05, dd and cc; the sentence gives the largest
    allowed feed and the least mu over those feeds."""
    fig = printed(one_run(BUILD / "hogdband.sim.supply_sweep/spec/supply_sweep", "fast_*", "supply-sweep") / "post.log")
    feeds = sorted({float(k.split("lsupnh")[1]) for k in fig if "lsupnh" in k})
    least = {mode: [fig[f"mu_{mode}_min_lsupnh{x:g}"] for x in feeds] for mode in ("dd", "cc")}
    allowed = 0
    while allowed < len(feeds) and min(least["dd"][allowed], least["cc"][allowed]) >= 1.05:
        allowed += 1
    if allowed == 0:
        return feeds, f"no swept feed keeps mu >= 1.05 (least {min(least['dd'] + least['cc']):.3f})"
    words = (f"a feed of up to {feeds[allowed - 1]:g} nH keeps mu >= 1.05, least {min(least['dd'][:allowed]):.3f} "
             f"(dd) and {min(least['cc'][:allowed]):.3f} (cc)")
    return feeds, words + ("; more was not run" if allowed == len(feeds) else "")


def feedback():
    """The gain stage's Lfb as the cells state it, in pH: its drawn loop (the cuts cb-cu and
    cg-gnd, cells/cuts.spice, computed from the drawing) and its strip (stage_gain's
    l_strip)."""
    cuts = read_spice_params(need(ROOT / "cells/cuts.spice"))
    found = re.findall(r"\bl_strip=([0-9.]+)p\b", need(ROOT / "cells/stage_gain.spice").read_text())
    if len(found) != 1:
        raise ValueError(f"cells/stage_gain.spice: expected one l_strip default, found {len(found)}")
    loop = (cuts["gain_cb"] + cuts["gain_cg"]) * 1e12
    strip = float(found[0])
    return {"loop": loop, "strip": strip, "lfb": loop + strip}


def save(fig, ax, path, xlabel, ylabel, title):
    """Label one plot's axes, then write the figure as a small PNG."""
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


# The corners' line styles in the plots, in the configuration's order of corners: (style,
# its name in the captions).
STYLES = (("-", "solid"), ("--", "dashed"), (":", "dotted"), ("-.", "dash-dot"),
          ((0, (6, 1.5, 1, 1.5, 1, 1.5)), "dash-dot-dot"))


def corner_styles(corners):
    """{corner: (line style, its name)}, the corners in their order (at most len(STYLES))."""
    if len(corners) > len(STYLES):
        raise ValueError(f"{len(corners)} corners, line styles for {len(STYLES)}")
    return dict(zip(corners, STYLES))


def curves_text(corners):
    """The corners of plot_sparams in words: 'tt (2.5 V, 27 C, solid), slow (...) and ...'."""
    styles = corner_styles(corners)
    return and_list(f"{c} ({float(corners[c]['vdd']):g} V, {float(corners[c]['temp']):g} C, {styles[c][1]})"
                    for c in corners)


def plot_sparams(out, corners):
    """Sdd21, Sdd11 and Sdd22 of the whole amplifier at each of corners (the model bench's
    run at the corner's own supply and temperature in the sign-off run)."""
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    styles = corner_styles(corners)
    for c in corners:
        f, S, _ = read_touchstone(model_run(c)[0] / "hogdband.s4p")
        dd = mixed_mode(S)["dd"]
        ls = styles[c][0]
        axes[0].plot(f / 1e9, db(dd[:, 1, 0]), color="C0", ls=ls, label=f"Sdd21 {c}")
        axes[1].plot(f / 1e9, db(dd[:, 0, 0]), color="C1", ls=ls, label=f"Sdd11 {c}")
        axes[1].plot(f / 1e9, db(dd[:, 1, 1]), color="C2", ls=ls, label=f"Sdd22 {c}")
    for lo, hi, lim, _ in AMPLIFIER_MASK:
        if hi > lo:
            axes[0].plot([lo / 1e9, hi / 1e9], [lim, lim], "k-", lw=1.5, label="mask")
        else:
            axes[0].plot([lo / 1e9], [lim], "k^", ms=5)
    axes[0].set_ylim(-10, 40)
    axes[1].set_ylim(-30, 0)
    axes[1].axhline(-7, color="k", lw=0.8)
    for ax, title in zip(axes, ("Sdd21 and the gain mask (extraction)", "Sdd11, Sdd22; -7 dB in black (extraction)")):
        ax.set_xlim(100, 200)
        ax.set_title(title, fontsize=9)
        ax.set_xlabel("GHz")
        ax.set_ylabel("dB")
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(out / "datasheet_sparam.png", dpi=90)
    plt.close(fig)


def plot_mu(out):
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for c, style in (("tt", "-"), ("fast", "--")):
        folder = model_run(c)[0]
        for name, label, color in (("stage_input.s4p", "input stage", "C0"), ("stage_gain.s4p", "gain stage", "C1"),
                                   ("hogdband.s4p", "chain", "C2")):
            f, S, _ = read_touchstone(folder / name)
            mm = mixed_mode(S)
            for ax, mode in zip(axes, ("dd", "cc")):
                ax.plot(f / 1e9, mu(mm[mode]), color + style, label=f"{label}, {c}")
    for ax, mode in zip(axes, ("differential (dd)", "common mode (cc)")):
        ax.axhline(1.05, color="k", lw=0.8)
        ax.set_xscale("log")
        ax.set_ylim(1.0, 1.6)
        ax.set_xlabel("GHz")
        ax.set_title(f"mu, {mode} (extraction)", fontsize=9)
        ax.grid(True, lw=0.3)
    axes[0].set_ylabel("mu")
    axes[1].legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(out / "datasheet_mu.png", dpi=90)
    plt.close(fig)


def plot_nf(out, recs, spec, corners, at=None):
    """NF at 140 GHz at every point of the sign-off run (recs: the row nf_140's records),
    in the order of run_points(corners, at); it fails where the records are not those
    points, one each."""
    want = run_points(corners, at)
    have = sorted((r["corner"], r["vdd"], r["temp"]) for r in recs)
    if have != sorted(want):
        raise ValueError(f"NF plot: expected the noise bench at {len(want)} points, found {len(recs)} "
                         f"(missing {sorted(set(want) - set(have))}, not asked {sorted(set(have) - set(want))})")
    order = {p: k for k, p in enumerate(want)}
    recs = sorted(recs, key=lambda r: order[r["corner"], r["vdd"], r["temp"]])
    fig, ax = plt.subplots(figsize=(max(8, 0.6 * len(recs)), 2.8))
    labels = [f"{r['corner']}\n{r['vdd']:g} V\n{r['temp']:g} C" for r in recs]
    colors = ["C3" if r["value"] > spec["max"] else "C0" for r in recs]
    ax.bar(range(len(recs)), [r["value"] for r in recs], color=colors)
    ax.axhline(spec["max"], color="k", lw=0.8)
    lock = sum(r["corner"] in CORNERS for r in recs)
    if 0 < lock < len(recs):
        ax.axvline(lock - 0.5, color="k", lw=0.5, ls=":")          # the lock's corners, then the crossings
    ax.set_xticks(range(len(recs)), labels, fontsize=6)
    ax.set_ylabel("NF at 140 GHz, dB")
    ax.set_title(f"Noise figure at 140 GHz at the {len(recs)} points, extraction (limit in black; red: missed)",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "datasheet_nf.png", dpi=90)
    plt.close(fig)


def plot_compression(out, corners):
    """Pout against Pin at 140 GHz: the model's chain at each of corners (the sign-off run's
    model bench) and the whole amplifier's own transient at the lock's corners (`make
    model-check`, which runs there only)."""
    fig, ax = plt.subplots(figsize=(5, 3.4))
    for c, (style, _) in corner_styles(corners).items():
        rec = model_run(c)[1]
        ch = rec["chain"]
        op1, ip1 = rec["figures"]["op1db_dbm"], rec["figures"]["ip1db_dbm"]
        ax.plot(ch["pin_dbm"], ch["pout_dbm"], color="C0", ls=style, label=f"{c}: model, OP1dB {op1:.1f} dBm (dot)")
        ax.plot([ip1], [op1], "ko", ms=4)
        if c not in CORNERS:
            continue
        amp = check_run(c)
        ax.plot(amp["amplifier_power"]["pin_dbm"], amp["amplifier_power"]["pout_dbm"], "C3x", ms=4,
                label=f"{c}: whole amplifier, OP1dB {amp['figures']['op1db_amp_dbm']:.1f} dBm" if c == "tt" else
                f"{c}: whole amplifier, {amp['figures']['op1db_amp_dbm']:.1f} dBm")
    save(fig, ax, out / "datasheet_compression.png", "Pin, dBm (available, 100 ohm differential)",
         "Pout at 140 GHz, dBm", "Pout against Pin: model (lines), extraction (crosses)")


def plot_iref(out, by_corner):
    """Sdd21 at 140 GHz and the band's least against the step of iref at tt, slow and fast
    (`make iref-steps`)."""
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for i, (corner, recs) in enumerate(by_corner.items()):
        x = [r["step"] for r in recs]
        ax.plot(x, [r["s21_db"] for r in recs], f"C{i}o-", label=f"{corner}: Sdd21 at 140 GHz")
        ax.plot(x, [r["band_db"] for r in recs], f"C{i}s--", label=f"{corner}: least, 132 to 148 GHz")
    save(fig, ax, out / "datasheet_iref.png", "iref / its law", "Sdd21, dB",
         "Gain against iref at tt, slow, fast (extraction, make iref-steps)")


def plot_nofb(out, runs, fb):
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for (part, strip), (_, folder) in runs.items():
        if part != 0:
            continue
        f, S, _ = read_touchstone(folder / "hogdband.s4p")
        ax.plot(f / 1e9, db(mixed_mode(S)["dd"][:, 1, 0]), "-" if strip else "--",
                label=f"with the strips (Lfb {fb['lfb']:.1f} pH)" if strip else f"strips out (loop {fb['loop']:.1f} pH)")
    ax.set_xlim(100, 200)
    ax.set_ylim(0, 35)
    save(fig, ax, out / "datasheet_nofb.png", "GHz", "Sdd21, dB",
         "Gain with and without Lfb's strip, tt, 2.5 V, 27 C (extraction)")


def plot_wake(out):
    """Sdd21 against time after en and iref rise, relative to its settled value: the tone
    run of `make wake-tone` (hogdband.waketone's envelope)."""
    tone = one_run(BUILD / "wake_tone/spec/wake_tone", "tt_*", "wake-tone")
    data = np.loadtxt(need(tone / "wake_tone_envelope.csv"), delimiter=",", skiprows=1, ndmin=2)
    fig, ax = plt.subplots(figsize=(5, 3.2))
    ax.plot(data[:, 0], data[:, 1], label="Sdd21 at 140 GHz, relative to settled")
    for level in (-1, 1):
        ax.axhline(level, color="k", lw=0.5, ls=":")
    ax.set_xlim(0, 20)
    ax.set_ylim(-10, 2)
    save(fig, ax, out / "datasheet_wake.png", "ns after en and iref rise", "dB",
         "Gain after wake-up, tt, 2.5 V, 27 C (extraction, make wake-tone)")


def model_table(corners):
    """(table, sentence) of the model bench's figures at each of corners (the sign-off run's
    model bench, one run a corner at its own supply and temperature; the lock's corners
    first, then the crossings), with the whole amplifier's OP1dB from `make model-check`,
    which runs the lock's corners only ('not run' at the crossings)."""
    out = ["| figure | " + " | ".join(f"{c}, {float(corners[c]['vdd']):g} V, {float(corners[c]['temp']):g} C"
                                      for c in corners) + " | source |",
           "|---|" + "---|" * len(corners) + "---|"]
    recs = {c: dict(model_run(c)[1]["figures"]) for c in corners}
    for c in CORNERS:
        recs[c]["op1db_amp_dbm"] = check_run(c)["figures"]["op1db_amp_dbm"]
    lines = [
        ("Sdd21 at 140 GHz, model (cascade of the stages)", "s21_140_db", "dB", "model"),
        ("Sdd21 at 140 GHz, whole amplifier", "s21_amp_db", "dB", "extraction"),
        ("NF at 140 GHz, model (noise correlation matrices)", "nf_140_db", "dB", "model"),
        ("NF at 140 GHz, whole amplifier", "nf_amp_db", "dB", "extraction"),
        ("OP1dB, model chain", "op1db_dbm", "dBm", "model"),
        ("input-referred P1dB, model chain", "ip1db_dbm", "dBm", "model"),
        ("OP1dB, whole amplifier's own 140 GHz transient (`make model-check`)", "op1db_amp_dbm", "dBm",
         "extraction (nine levels, PCHIP through the gain's fall)"),
        ("input stage: Sdd21 / NF / Fmin at 140 GHz", ("s1_s21_140_db", "s1_nf_140_db", "s1_fmin_db"), "dB",
         "extraction (stage alone; NF and Fmin from the noise fit)"),
        ("input stage: OP1dB (Rapp fit)", "s1_op1db_dbm", "dBm", "model of the stage's transient"),
        ("gain stage: Sdd21 / NF / Fmin at 140 GHz", ("s2_s21_140_db", "s2_nf_140_db", "s2_fmin_db"), "dB",
         "extraction (stage alone; NF and Fmin from the noise fit)"),
        ("gain stage: OP1dB (Rapp fit)", "s2_op1db_dbm", "dBm", "model of the stage's transient"),
    ]
    diffs = [recs[c]["op1db_dbm"] - recs[c]["op1db_amp_dbm"] for c in CORNERS]
    op1_words = (f"the model's OP1dB less the whole amplifier's is {min(diffs):+.2f} to {max(diffs):+.2f} dB "
                 f"over {and_list(CORNERS)} (the lock's corners; `make model-check` does not run "
                 f"{'the crossings' if len(corners) > len(CORNERS) else 'others'})")
    for text, key, unit, source in lines:
        keys = key if isinstance(key, tuple) else (key,)
        cells = ["not run" if key == "op1db_amp_dbm" and c not in CORNERS
                 else " / ".join(f"{recs[c][k]:.2f}" for k in keys) + f" {unit}" for c in corners]
        out.append(f"| {text} | {' | '.join(cells)} | {source} |")
    return "\n".join(out), op1_words


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default=str(ROOT / "docs"))
    ap.add_argument("--readme", default=str(ROOT / "README.md"),
                    help="the README whose results table is rewritten ('' for none)")
    a = ap.parse_args()
    out = Path(a.out)
    rows, corners = configuration()
    at = sweep(rows)
    points = points_text(corners, at)
    vals = values(SIGNOFF / "spec/values.csv", corners)
    report = json.loads(need(SIGNOFF / "report.json").read_text())
    verdict = report.get("verdict")
    if not verdict:
        raise ValueError(f"{SIGNOFF / 'report.json'}: no verdict")
    pending = pending_keys()
    typical = typical_figures()
    table = row_table(rows, vals, typical, pending)
    masks = mask_table(corners)
    power, power_span = power_table(corners)
    modes, mode_span = modes_table(corners)
    modes_text = modes_words(mode_span, sample_figures("imbalance", len(vals["imbalance"])), points)
    nofb = nofb_runs()
    iref, iref_words = iref_table(corners)
    feeds, feed_words = supply_feed()
    steps, steps_offer, step_recs = iref_steps()
    bias_mu, bias_least = bias_mu_table(rows)
    response, resp = response_table(corners)
    noise_view = noise_view_table()
    powerup, standby, states, span = standby_table(corners)
    ramps = standby_ramp()
    ramp_vce = max(f["vce_max_v"] for f in ramps.values())
    wk = wake_design_runs()
    rng = lambda name, unit="": f"{fmt(span[name][0])} to {fmt(span[name][1])}{unit}"
    standby_words = (
        f"Over {points}: standby {rng('standby_ua', ' uA')} (limit {limit_text(rows['standby_current'])}; "
        f"the larger of the two time steps, which differ by at most {fmt(span['standby_step_spread_pct'][1])}%), "
        f"en low with iref on {rng('en_l1_ua', ' uA')} (limit {limit_text(rows['standby_iref_on'])}), "
        f"wake-up {rng('wake_ns', ' ns')} (limit {limit_text(rows['wakeup'])}), the largest VCE of any HBT in "
        f"any state or edge {rng('vce_max_v', ' V')} (limit {limit_text(rows['standby_vce'])}, the kit's vce_max) "
        f"with {rng('soa_warnings')} SOA warnings (limit {limit_text(rows['standby_soa'])}), and while the "
        f"supply rises {rng('powerup_vce_max_v', ' V')} with {rng('powerup_soa_warnings')} warnings. "
        f"Power-up: the bench's supply rises in 10 us, and the standby current settles within 10% "
        f"{rng('powerup_us', ' us')} after the ramp (the park's time constant). Use a supply that rises in "
        f"10 us or longer: with 1 us or 20 ns (`make standby-ramp`, extraction, slow and fast, 2.625 V, -20 "
        f"and 85 C) the parked CB bases lag the supply and the largest VCE during power-up reaches "
        f"{ramp_vce:.2f} V. This holds with iref off while the supply rises (the powerup bench). With iref "
        f"present during the ramp, the reference device's VCE passes the kit's vce_max at the slow corner "
        f"whatever the ramp's length: turn iref on once the supply is within its range. "
        f"en at VCC/2 reads as on. en high with iref off is not a standby: the bias is off but the dividers "
        f"hold the CB bases at the mid level and draw {rng('en_h0_ma', ' mA')}; turn iref off with en, or leave "
        f"it on (en alone turns every branch off).")
    wake_words = (
        f"The wake-up's dominant time constant (`make wake-sens`, the schematic at tt, 2.5 V, 27 C: each "
        f"resistor and capacitor doubled in turn) is the gain stages' 300 fF input block, charged through "
        f"the 2 kohm base feed and the previous stage's output shunt: doubling it takes the wake-up from "
        f"{wk['wake_ns_nominal']:.2f} to {wk['wake_ns_nominal'] + wk['dwake_ns_lna_gain_xci']:.2f} ns, doubling "
        f"the feed to {wk['wake_ns_nominal'] + wk['dwake_ns_lna_gain_xrb']:.2f} ns. "
        f"**Thermal drift, apart from the wake-up:** after the electrical settling the branch currents "
        f"still move with the HBTs' self-heating (npn13G2's rth x cth in the kit's model, design review R26, "
        f"R35): after the wake-up the branch furthest from its settled value (0.4 to 0.5 us after en rises) "
        f"peaks at {rng('drift_peak_pct', '%')} off it, {rng('drift_peak_ns', ' ns')} after en rises, "
        f"over the same {len(run_points(corners, at))} points (the standby bench); with the model's self-heating off (selft = 0, `make "
        f"wake-sens` at tt) the peak is {wk['drift_peak_pct_no_self_heating']:.2f}% against "
        f"{wk['drift_peak_pct_nominal']:.2f}% with it. "
        f"**Gain after wake-up** (`make wake-tone`, a 140 GHz tone through the whole amplifier from en "
        f"and iref rising, extraction, tt, 2.5 V, 27 C; a design run, not a row): Sdd21 is within 1 dB "
        f"of its settled value {wk['tone.gain_settle_ns']:.2f} ns after en rises (within 0.5 dB: "
        f"{wk['tone.gain_settle_05db_ns']:.2f} ns).")
    model, op1_words = model_table(corners)
    plot_sparams(out, corners)
    plot_mu(out)
    plot_nf(out, vals["nf_140"], rows["nf_140"], corners, at)
    plot_compression(out, corners)
    points_def = worst_words(corners, at)
    compression_words = (f"model (lines, at {and_list(corners)}; each stage's transient fitted by Rapp's law, "
                         f"cascaded), the model bench of {RUN_SIGNOFF}; the whole amplifier's own transient at "
                         f"nine levels (crosses, at {and_list(CORNERS)}), extraction, `make model-check`")
    fb = feedback()
    plot_nofb(out, nofb, fb)
    plot_wake(out)
    plot_iref(out, step_recs)
    text = TEMPLATE.format(
        run=RUN_SIGNOFF, verdict=verdict, table=table, masks=masks, power=power, iref=iref, model=model,
        modes=modes, modes_words=modes_text, ivcc=power_span["ivcc_ma"], pdc=power_span["pdc_mw"],
        op1_words=op1_words,
        fb=fb, nofb_amp=nofb[0, 0][0], fb_amp=nofb[0, 1][0], nofb_gain=nofb[1, 0][0], fb_gain=nofb[1, 1][0],
        iref_words=iref_words, feed_words=feed_words, nfeeds=", ".join(f"{x:g}" for x in feeds),
        powerup=powerup, standby=standby, standby_states=states, standby_words=standby_words, wake_words=wake_words, steps=steps,
        steps_offer=steps_offer, tap_words=tap_words(rows["cb_tap"]["min"]), bias_mu=bias_mu,
        bias_least=bias_least, bias_rows=", ".join(r for r in rows if rows[r]["figure"] == "bias_steps.mu_min"),
        bias_limit=limit_text(rows["bias_mu_fast_cold"]), response=response, resp=resp,
        noise_view=noise_view, points=points, points_def=points_def, curves=curves_text(corners),
        compression_words=compression_words)
    (out / "datasheet.md").write_text(text)
    if a.readme:
        readme_results(Path(a.readme), row_table(rows, vals, typical, pending, compact=True), verdict,
                       f"Worst: the worst of the row's points; {points_def}.")
    print(f"wrote {out / 'datasheet.md'} and its plots (datasheet_*.png)")


TEMPLATE = """# hogdband datasheet

<!-- Generated by `make datasheet` (hogdband/datasheet.py) from the runs it names; edit the
generator, not this file. -->

hogdband is a 140 GHz low-noise amplifier IP in IHP SG13G2 for the receive channel of a
D-band backhaul radio: three pseudo-differential cascode stages (a noise-matched input
stage and two gain-enhanced stages, one cell, with a small feedback inductor Lfb at each
common-base base), a half-size current mirror and a common-base divider in every stage.
It sits between an on-chip 100 ohm differential antenna feed and a mixer with a 100 ohm
differential input; supply 2.5 V (2.375 to 2.625 V), -20 to 85 C.

Sources: "extraction" is the drawn core (capacitance only, the four leaf cells) with the
stage levels' lumped lines, loops and returns; "model" is hogdband/model.py on the stages'
own extracted runs at the same corner. Nothing here comes from the schematic alone.

Sign-off: the last line of the run this sheet was made from ({run}) was
**SIGNOFF {verdict}**. Only SIGNOFF PASS is signed off; rows that are missed are on
signoff/pending and are marked below.

## Block diagram

```
            VCC -- rail: 30 pH + 0.2 ohm per segment, 2 pF at the pad
               |                    | R1, Rcm-C1          | R1, Rcm-C1
 in_p -+--[ stage 1: input  ]--[ stage 2: gain     ]--[ stage 3: gain     ]--+- out_p
 in_n -+  [ cascode Nx=2    ]  [ Lfb {fb[lfb]:5.2f} pH      ]  [ (the same cell)   ]  +- out_n
          [ noise-matched   ]  [ = loop {fb[loop]:4.2f} pH    ]
                               [ + strip {fb[strip]:4.2f} pH   ]
               | CE bases: 2 kohm each from the bias line (iref pin)
          [ lna_bias: half-size mirror, 4 kohm; its switch joins iref to the bias line,
            and its enable logic drives the dividers' switches ] <-- iref, en
          [ lna_cbdiv x3: switched divider 0.88 VCC (0.745 VCC parked), two 400 ohm feeds
            to each core's 2 x 300 fF ]
```

## Pins

| pin | what |
|---|---|
| in_p, in_n | RF input, 100 ohm differential; DC-blocked, each held at 0 V by 1.5 kohm |
| out_p, out_n | RF output into 100 ohm differential; DC-blocked, each held at 0 V by 1.1 kohm |
| vcc | supply, 2.375 to 2.625 V |
| iref | bias reference current in, by the law below |
| en | enable, a MOS gate (lna_bias's enable logic): VCC (or VCC/2) on, 0 V standby whatever iref does; tie to vcc to leave the amplifier on |
| gnd | ground and substrate |

## Interface

**Bias reference.** A current into iref by iref = 1.4 mA x (T / 300.15 K)^2 (1.0, 1.4
and 2.0 mA at -20, 27 and 85 C); every bench uses it, and it is the user's to build.
Sdd21 at 140 GHz with iref 10% off its law (extraction, `make iref-sens`, the sparam
bench with ireffac 0.9, 1, 1.1):

{iref}

{iref_words}

**Gain set by iref.** The gain follows the reference: a user's bias block may drive iref
at a fraction of its law for less gain and supply power. At tt, 2.5 V, 27 C, at slow,
2.375 V, 85 C and at fast, 2.625 V, -20 C, extraction (`make iref-steps`, one run folder a
corner: the sparam bench gives Sdd21 at 140 GHz, the band's least, the peak over 100 to
200 GHz with its frequency and 3 dB width, and Sdd11; the noise bench the NF; the power
bench the supply power; each with the reference at the step):

{steps}

{steps_offer}

{tap_words} In the mid state the CE devices run near saturation: at
commit 85a974f (`make iref-steps`, recorded in docs/review.md, R34) the mid state at 0.25 x
iref gave VCB(Q1) 0.12 to 0.24 V and 0.5 to 1.1 dB less gain at 140 GHz than before the
enable logic.

![Gain against iref at three corners](datasheet_iref.png)

No bias state oscillates: the least mu, dd and cc over 1 to 300 GHz, of the chain and of
each stage alone, at every step (the bias_steps bench of {run}, the project's rows
{bias_rows}, limit {bias_limit}; least {bias_least:.3f}):

{bias_mu}

**Enable and standby.** en at VCC (or VCC/2) turns the amplifier on; en at 0 V turns every
branch off whatever iref does (standby): a reference current left on runs in lna_bias's
reference device, inside the IP, and the vcc pin draws microamperes either way. In standby
each divider parks its CB bases at 0.745 VCC on 2 Mohm of rhigh and a trickle diode (under
1 uA) keeps each cascode node defined, so no HBT passes the kit's vce_max of 1.6 V in any
state of the pins or on any edge between them (design review R32, R39, R40). The order of
the switches: on the way up the dividers close first, then the bias line, and the CB bases
leave the mid level (0.745 VCC) for the working tap once the CE devices conduct; on the way
down the bias line opens first, the bases go to the mid level, and the dividers open 37 to
88 ns later. Two benches (extraction, {run}), each one transient with no RF: the powerup
bench (benches/powerup.sp) ramps the supply over 10 us with en at 0 V and iref off and
holds standby to 14 us, and reads the standby current from 12 to 14 us at two time steps;
the standby bench (benches/standby.sp) starts from the standby's operating point, then en
and iref rise together (the wake-up) and en (0 V, VCC/2, VCC) and iref (off, on) step
through every edge between their six states, 0.5 us each. Wake-up is the time from that
rise to every branch current (the six collector currents and the three dividers') within
10% of its settled value and every vcb within 1% (design review R26). The rows are the
project's own, judged at {points}:

{powerup}

{standby}

The pin's other states (the supply current in the last 0.1 us of each one's first visit,
and the park's level at the standby's operating point):

{standby_states}

{standby_words}

{wake_words}

**Supply feed.** Every bench feeds vcc through 0.3 nH and 0.3 ohm to the 2 pF pad
capacitor. The whole amplifier, its feed swept over {nfeeds} nH in series with 0.3 ohm,
least mu from 1 to 300 GHz at fast, 2.625 V, -20 C (extraction, `make supply-sweep`):
{feed_words}.

**Views.** `make views` writes into build/views/:
- hogdband.spice, the delivered netlist (design review R24): the stage levels with the
  extracted leaf cells, the netlists every row of this sheet simulates. Simulate it, not
  the hand-written leaf cells of cells/, whose networks read lower (they are tuned on the
  extraction). Its header names its sources and commit, and what a deck supplies: the
  kit's corner libraries, its OSDI models (psp103, r3_cmc) and the corner's qline and
  qstrip (the loss of the lumped lines and strips). The kit's environment (design review
  R36): its ngspice .spiceinit and its xschemrc read $PDK_ROOT and $PDK, so set
  PDK=ihp-sg13g2 and PDK_ROOT wherever they are read; the OSDI models load from a
  .spiceinit in the folder ngspice runs in (the kit's, copied there, or the same osdi lines
  in your own). Without them ngspice runs nothing and says `Unable to find definition of
  model` for the first rppd resistor; the header quotes the lines (tests/test_symbol.py
  runs it).
- The xschem symbol xschem/hogdband.sym (pins as the subcircuit's) includes that netlist;
  xschem/hogdband_tb.sch drives it as the sparam bench does, and its test
  (tests/test_symbol.py) holds its Sdd21 at 140 GHz at typical within 0.05 dB of the
  sign-off run's.
- hogdband_CORNER.s4p, the four-port Touchstone (ports in_p, in_n, out_p, out_n, 50 ohm
  each) at tt (2.5 V, 27 C), slow (2.375 V, 85 C) and fast (2.625 V, -20 C), 1 to 300 GHz.
- hogdband_noise_CORNER.s2p, the differential two-port (Sdd, 100 ohm) and its noise
  parameters, both from 120 to 160 GHz in 1 GHz steps (design review R25; its S block at
  the noise block's frequencies, design review R36): at each frequency Fmin, Gamma_opt
  and Rn fitted by least squares (the model's fit) to the whole amplifier's .noise from
  eight differential source impedances, and a ninth left out as the check (extraction,
  `make noise-view`, hogdband/noiseview.py).

The noise view at 140 GHz (extraction, `make noise-view`):

{noise_view}

The fit is exact to rounding because .noise is linear: F of a linear noisy two-port has
the four-parameter form. The view's test (tests/test_noiseview.py) holds the fit at
100 ohm within 0.05 dB of the noise bench and the held-out source within 0.1 dB, and
reads the file back with the project's reader and with scikit-rf, which finds no NaN in S
or in the noise parameters.

`make layout` also writes the LEF abstract of each drawn cell (build/lef/CELL.lef: size,
a pin per port on its labelled metal, the rest of the metal under obstructions), judged
by the lef check of signoff/core.toml.

## Figures

Every row of the specification and the project's own rows. Worst: the worst of the row's
points (hogdband.corners.worst), from {run}; {points_def}. Typical: tt, 2.5 V, 27 C, from
the runs the model bench made there in the same sign-off run (the whole amplifier's and
each stage's .sp and .noise).

{table}

## Gain mask

The mask (Sdd21 >= 16 dB at 140 GHz, >= 13 dB from 132 to 148 GHz; hogdband.masks) on
each point's Touchstone of the sparam bench ({run}, extraction) and at typical:

{masks}

## Response

The gain's peak, its frequency and the 3 dB bandwidth (where Sdd21 is within 3 dB of its
peak; design review R20) at {points}: extraction, the sparam bench of {run} (its
0.5 GHz sweep from 100 to 200 GHz; each edge interpolated linearly in dB between two
points). The response is sharp and moves with the corner: the peak is {resp[peak_db][0]:.2f}
to {resp[peak_db][1]:.2f} dB at {resp[peak_ghz][0]:.1f} to {resp[peak_ghz][1]:.1f} GHz, the 3 dB
bandwidth {resp[bw3_ghz][0]:.2f} to {resp[bw3_ghz][1]:.2f} GHz. A mixer after the amplifier, and a
user's margin, must allow for the gain above the 140 GHz figure near the peak.

{response}

## Match, common mode and mode conversion

Sdd11, Sdd22, Sdd21, the common-mode gain Scc21, the CMRR (dB Sdd21 less dB Scc21) and the
mode conversion Scd21 and Sdc21 at 140 GHz (design review R36) at {points}:
extraction, the sparam bench of {run} (hogdband.mixedmode: 50 ohm a port, so 100 ohm
differential and 25 ohm common mode).

{modes}

{modes_words}

## Supply power

The supply power (core, bias reference and dividers: vdd times the vcc pin's current and
iref, both drawn from the supply), the vcc pin's own current (iref not counted: the user's
bias block supplies iref) and iref, from a transient after a supply ramp with en at vcc,
at the 12 points: extraction, `make power-corners` (the power bench, benches/power.sp).
Over the 12 points the vcc pin draws {ivcc[0]:.2f} to {ivcc[1]:.2f} mA and the supply
power is {pdc[0]:.2f} to {pdc[1]:.2f} mW.

{power}

## Without the gain-enhancing strips

"Lfb removed": the gain stages' strips out, their drawn loops ({fb[loop]:.2f} pH) kept (design review
R14); extraction, tt, 2.5 V, 27 C, `make nofb` (the nofb bench). Least mu from 100 to
300 GHz.

| | Sdd21 at 140 GHz | least mu dd, 100 to 300 GHz | least mu cc, 100 to 300 GHz |
|---|---|---|---|
| whole amplifier, strips out | {nofb_amp[s21_140_db]:.2f} dB | {nofb_amp[mu_dd_hf_min]:.3f} | {nofb_amp[mu_cc_hf_min]:.3f} |
| whole amplifier, with the strips | {fb_amp[s21_140_db]:.2f} dB | {fb_amp[mu_dd_hf_min]:.3f} | {fb_amp[mu_cc_hf_min]:.3f} |
| gain stage alone, strip out | {nofb_gain[s21_140_db]:.2f} dB | {nofb_gain[mu_dd_hf_min]:.3f} | {nofb_gain[mu_cc_hf_min]:.3f} |
| gain stage alone, with the strip | {fb_gain[s21_140_db]:.2f} dB | {fb_gain[mu_dd_hf_min]:.3f} | {fb_gain[mu_cc_hf_min]:.3f} |

## Model

hogdband/model.py cascades the stages' own runs at each corner (the model bench in {run}):
four-port transfer matrices for gain, noise correlation matrices for noise, and Rapp's law
fitted to each stage's 140 GHz transient for compression. Its docstring states what it
neglects. Its OP1dB is checked against the whole amplifier's own transient by `make
model-check`: {op1_words}.

{model}

## Curves

![Sdd21, Sdd11 and Sdd22](datasheet_sparam.png)

Sdd21, Sdd11 and Sdd22 against frequency at {curves}: extraction, the whole amplifier's
sparam run inside the model bench of {run}.

![mu](datasheet_mu.png)

mu (Edwards-Sinsky) of each stage alone and of the chain, differential and common mode,
at tt (solid) and fast (dashed): extraction, the same runs.

![NF](datasheet_nf.png)

Noise figure at 140 GHz at {points}: extraction, the noise bench of {run}.

![Pout against Pin](datasheet_compression.png)

Output power against input power at 140 GHz, with OP1dB: {compression_words}.

![Gain with and without Lfb](datasheet_nofb.png)

Sdd21 with and without the gain stages' strips: extraction, `make nofb`.

![Gain after wake-up](datasheet_wake.png)

Sdd21 at 140 GHz against time after en and iref rise together from standby, relative to
its settled value (dotted: within 1 dB): extraction, tt, 2.5 V, 27 C, `make wake-tone` (a
-40 dBm tone, read over four-cycle windows).
"""

if __name__ == "__main__":
    main()
