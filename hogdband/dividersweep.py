"""The divider sweep's table (design review R27): the CB bases moved by dvcb volts from the
divider's tap (the DC source in each unit's feed, cells/stage_*.spice), at one corner.

    python3 -m hogdband.dividersweep build/signoff/divider_sweep.slow

Reads the post.log of every run of the sparam, noise, stage_input and stage_gain benches in
the folder (one run per dvcb step, `make divider-sweep`), and prints one line per step:
gain at 140 GHz and its least over 132..148 GHz, NF at 140 GHz, Sdd11 and Sdd22 at
140 GHz, the least mu (dd and cc) of the chain and of each stage alone and the least of
all six, and the headroom figures (VCE and VCB of Q1 and Q2, least or largest over the
three stages). Fails (exit 1) where a step lacks a run or a figure.
"""
import re
import sys
from pathlib import Path

from .datasheet import printed

BENCHES = ("sparam", "noise", "stage_input", "stage_gain")
COLUMNS = (
    ("s21_140", "sparam", "s21_140_db", "{:.2f}"),
    ("band", "sparam", "s21_band_min_db", "{:.2f}"),
    ("nf_140", "noise", "nf_140_db", "{:.2f}"),
    ("s11", "sparam", "s11_140_db", "{:.2f}"),
    ("s22", "sparam", "s22_140_db", "{:.2f}"),
    ("mu_dd_ch", "sparam", "mu_dd_min", "{:.3f}"),
    ("mu_cc_ch", "sparam", "mu_cc_min", "{:.3f}"),
    ("mu_dd_in", "stage_input", "mu_dd_min", "{:.3f}"),
    ("mu_cc_in", "stage_input", "mu_cc_min", "{:.3f}"),
    ("mu_dd_g", "stage_gain", "mu_dd_min", "{:.3f}"),
    ("mu_cc_g", "stage_gain", "mu_cc_min", "{:.3f}"),
    ("mu_least", None, None, "{:.3f}"),
    ("vce_q1_min", "sparam", "vce_q1_min_v", "{:.3f}"),
    ("vce_q2_max", "sparam", "vce_q2_max_v", "{:.3f}"),
    ("vcb_q1_min", "sparam", "vcb_q1_min_v", "{:.3f}"),
    ("vcb_q2_min", "sparam", "vcb_q2_min_v", "{:.3f}"),
)
DVCB = re.compile(r"dvcb_(-?[0-9.eE+-]+?)(?:_|$)")


def table(folder):
    """[(dvcb, {column: value})], sorted by dvcb; raises where a figure is missing."""
    runs = {}
    for bench in BENCHES:
        logs = sorted((Path(folder) / "spec" / bench).glob("*/post.log"))
        if not logs:
            raise FileNotFoundError(f"{folder}: no run of {bench}")
        for log in logs:
            m = DVCB.search(log.parent.name)
            if not m:
                raise ValueError(f"{log}: no dvcb in the run's name")
            runs.setdefault(float(m[1]), {})[bench] = printed(log)
    rows = []
    for dvcb in sorted(runs):
        have, row = runs[dvcb], {}
        for name, bench, figure, _ in COLUMNS:
            if bench is None:
                continue
            if bench not in have or figure not in have[bench]:
                raise ValueError(f"{folder}: dvcb {dvcb}: {bench}.{figure} not measured")
            row[name] = have[bench][figure]
        row["mu_least"] = min(row[k] for k in row if k.startswith("mu_"))
        rows.append((dvcb, row))
    return rows


def markdown(rows):
    head = "| dvcb V | " + " | ".join(name for name, *_ in COLUMNS) + " |"
    lines = [head, "|" + "---|" * (len(COLUMNS) + 1)]
    for dvcb, row in rows:
        lines.append(f"| {dvcb:+.2f} | " + " | ".join(fmt.format(row[name]) for name, _, _, fmt in COLUMNS) + " |")
    return "\n".join(lines)


def main(argv):
    ok = True
    for folder in argv:
        try:
            print(f"{folder}\n{markdown(table(folder))}\n")
        except (OSError, ValueError) as err:
            print(f"divider sweep: {err}", file=sys.stderr)
            ok = False
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
