"""The per-stage gain budget at 140 GHz (design review R17): where the chain's gain goes.

A command bench of the sign-off configuration (budget in signoff/hogdband.toml; `make
budget` runs it at slow, 2.375 V, 85 C and at fast, 2.625 V, -20 C):

    python3 -m hogdband.budget [-j 2]

Models, vdd, temperature and the corner's parameters come from $SIGNOFF_HEADER, the leaf
cells (extracted where drawn) from $SIGNOFF_NETLIST, the levels above them from cells/;
every file it writes is in $SIGNOFF_DIR. Runs, each a plain deck of benches/ (hogdband.spice):
- core_in, core_gain: benches/core_k.sp for each core alone (no matching lines); its MAG
  at 140 GHz (MSG where k < 1) at the product's loop (the gain core with its strip);
- stage_input, stage_gain: the stage benches' four-ports; each stage's own MAG (MSG where
  it is not stable) and the in-chain gains g_k = G_1..k / G_1..k-1 of the cascade
  input, gain, gain into 100 ohm (hogdband.model.in_chain_gains), whose product is the
  cascade's Sdd21;
- nominal: the whole amplifier's sparam bench, and one run of it for each element made
  ideal alone (VARIANTS), on edited copies of the cells in the run folder: a lossless
  line is a tline of Q 1e6, a port shunt or a load taken out is a 1 Gohm resistor (so
  every node keeps its DC path). The change of Sdd21 at 140 GHz is what that element
  costs (a negative change: the element gives gain, as the strips do).
It also prints the collector node's extracted wiring capacitance per half (c_p, fF) of
each core, read from $SIGNOFF_NETLIST (hogdband.extracted).

Figures (`name = value`): s21_amp_db, s21_cascade_db, core_mag_in_db, core_mag_gain_db
(and core_is_mag_in, core_is_mag_gain: 1 for MAG, 0 for MSG), stage_mag_in_db,
stage_mag_gain_db, in_chain_s1_db, in_chain_s2_db, in_chain_s3_db, cost_NAME_db for each
variant, c_collector_input_ff, c_collector_gain_ff. It writes budget.md, the table. Exits
non-zero when a run fails or an edit finds nothing to change.
"""
import argparse
import os
import re
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import extracted, model, spice
from .datasheet import feedback
from .figures import _at, db, gmax_db, print_figures
from .mixedmode import mixed_mode
from .post import four_port
from .sensitivity import LEAVES, LEVELS, subcircuits
from .touchstone import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
LOSSLESS = "q=1e6"
OPEN = "1e9"


def _lines_lossless(text, names):
    """Every tline instance whose name starts with one of names, at Q 1e6."""
    pattern = re.compile(rf"^((?:{'|'.join(names)})\S*\s.*\btline\b.*)$", re.I | re.M)
    return pattern.subn(rf"\1 {LOSSLESS}", text)


def _open(text, nodes, model_name="rppd"):
    """Each resistor subcircuit (rppd) between one of nodes and its other node replaced by
    1 Gohm: nodes is a regular expression of the pair 'a b' (either order written out)."""
    pattern = re.compile(rf"^(x\S+)\s+({nodes})\s+\S+\s+{model_name}\b.*$", re.I | re.M)
    return pattern.subn(lambda m: f"r{m[1][1:]}_open {m[2]} {OPEN}", text)


# (name, what it makes ideal, file it edits, edit): file is a level of cells/ or "leaves".
VARIANTS = [
    ("lines", "every line lossless", ("stage_input", "stage_gain"),
     lambda t: _lines_lossless(t, ["xl"])),
    ("line_in_s1", "stage 1's series input lines lossless", ("stage_input",),
     lambda t: _lines_lossless(t, ["xli"])),
    ("line_col_s1", "stage 1's collector shunt lines lossless", ("stage_input",),
     lambda t: _lines_lossless(t, ["xlo"])),
    ("line_col_gain", "the gain stages' collector shunt lines lossless (stages 2 and 3)", ("stage_gain",),
     lambda t: _lines_lossless(t, ["xlo"])),
    ("port_shunts", "every port shunt out (input port, each stage's output)", ("leaves",),
     lambda t: _open(t, r"(?:in|out)_[pn]\s+gnd")),
    ("loads", "the gain stages' collector loads out", ("leaves",),
     lambda t: _open(t, r"c_[pn]\s+vloc|vloc\s+c_[pn]")),
    ("cb_loop", "the gain stages' CB loops (link and strip) lossless", ("stage_gain",),
     lambda t: re.subn(r"^(xlf[pn]\s.*\blfb\b.*)$", rf"\1 {LOSSLESS}", t, flags=re.I | re.M)),
    ("strips_out", "the gain stages' strips out (strip = 0, the drawn loop kept)", ("hogdband",),
     lambda t: re.subn(r"^(\.subckt hogdband\b.*\bstrip=)1\b", r"\g<1>0", t, flags=re.I | re.M)),
]


def prepare(work, netlist, name, files, edit):
    """work/name/cells: the leaf cells (leaves.spice) and the levels above, with edit applied
    to files; ValueError where it changes nothing in one of them."""
    dst = work / name / "cells"
    dst.mkdir(parents=True)
    subs = subcircuits(netlist.read_text())
    missing = [leaf for leaf in LEAVES if leaf not in subs]
    if missing:
        raise RuntimeError(f"$SIGNOFF_NETLIST lacks {', '.join(missing)}: list them in the bench's cell")
    texts = {"leaves": "\n\n".join(subs[leaf] for leaf in LEAVES) + "\n"}
    texts.update({level: (ROOT / "cells" / f"{level}.spice").read_text() for level in LEVELS})
    for f in files:
        texts[f], n = edit(texts[f])
        if n == 0:
            raise ValueError(f"variant {name}: nothing to change in {f}")
    for f, text in texts.items():
        (dst / f"{f}.spice").write_text(text)
    return dst


def s21_140(folder):
    f, S = four_port(folder)
    return float(db(mixed_mode(S)["dd"][_at(f, 140e9), 1, 0]))


def amplifier(work, header, netlist, name, files=(), edit=None):
    """Sdd21 at 140 GHz of the whole amplifier's sparam bench, with edit applied."""
    cells = prepare(work, netlist, name, files, edit)
    folder = work / name
    spice.run(folder, spice.deck(ROOT / "benches/sparam.sp", header, cells / "leaves.spice", cells=cells))
    return s21_140(folder)


def stage(work, header, netlist, bench):
    folder = work / bench
    spice.run(folder, spice.deck(ROOT / f"benches/{bench}.sp", header, netlist))
    f, S = four_port(folder)
    return S[_at(f, 140e9)]


def core(work, header, netlist, incore, strip):
    """(Gmax dB, is MAG) of a core alone at 140 GHz with the strip (pH) on its drawn loop."""
    folder = work / f"core_{incore}"
    spice.run(folder, spice.deck(ROOT / "benches/core_k.sp", header, netlist, params={"incore": incore}))
    path = folder / f"corek_strip_{strip:g}"
    if not path.exists():
        raise FileNotFoundError(f"{path}: the core_k bench does not sweep the strip {strip:g} pH")
    f, S = read_wrdata(path, 4)
    return gmax_db(mixed_mode(S)["dd"], _at(f, 140e9))


def collector_ff(netlist, cell):
    """Wiring capacitance of c_p (to every other net) of cell in the netlist, in fF."""
    text = subcircuits(netlist.read_text())[cell]
    if not re.search(r"^Cw\d+\s", text, re.M):
        raise ValueError(f"{cell} in $SIGNOFF_NETLIST is not extracted: no wiring capacitance to read")
    with tempfile.TemporaryDirectory() as tmp:
        path = Path(tmp) / f"{cell}.spice"
        path.write_text(text)
        return extracted.read(path).wiring_ff("c_p")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("-j", type=int, default=2, help="ngspice runs at once (each one thread)")
    a = ap.parse_args()
    work, header, netlist = spice.signoff_env()
    strip = feedback()["strip"]
    jobs = {
        "nominal": lambda: amplifier(work, header, netlist, "nominal", (), lambda t: (t, 1)),
        "stage_input": lambda: stage(work, header, netlist, "stage_input"),
        "stage_gain": lambda: stage(work, header, netlist, "stage_gain"),
        "core_in": lambda: core(work, header, netlist, 1, 0),
        "core_gain": lambda: core(work, header, netlist, 0, strip),
    }
    for name, _, files, edit in VARIANTS:
        jobs[name] = (lambda name=name, files=files, edit=edit: amplifier(work, header, netlist, name, files, edit))
    with ThreadPoolExecutor(a.j) as pool:
        res = dict(zip(jobs, pool.map(lambda job: job(), jobs.values())))
    s1, s2 = res["stage_input"], res["stage_gain"]
    g = [10 * np.log10(x) for x in model.in_chain_gains([s1, s2, s2])]
    fig = {"s21_amp_db": res["nominal"], "s21_cascade_db": float(sum(g))}
    for tag, key in (("in", "core_in"), ("gain", "core_gain")):
        fig[f"core_mag_{tag}_db"], is_mag = res[key]
        fig[f"core_is_mag_{tag}"] = int(is_mag)
    for tag, S4 in (("in", s1), ("gain", s2)):
        fig[f"stage_mag_{tag}_db"] = gmax_db(mixed_mode(S4[None])["dd"], 0)[0]
    for k, gk in enumerate(g, 1):
        fig[f"in_chain_s{k}_db"] = float(gk)
    for name, _, _, _ in VARIANTS:
        fig[f"cost_{name}_db"] = res[name] - res["nominal"]
    fig["c_collector_input_ff"] = collector_ff(netlist, "lna_input")
    fig["c_collector_gain_ff"] = collector_ff(netlist, "lna_gain")
    (work / "budget.md").write_text(table(fig))
    print_figures(fig)


def table(fig):
    """The budget as markdown: per stage, then what each element costs."""
    where = (f"{os.environ.get('SIGNOFF_CORNER', '?')}, {os.environ.get('SIGNOFF_VDD', '?')} V, "
             f"{os.environ.get('SIGNOFF_TEMP', '?')} C")
    kind = lambda tag: "MAG" if fig[f"core_is_mag_{tag}"] else "MSG"
    rows = [f"Budget at 140 GHz at {where} (extraction; `make budget`, hogdband/budget.py). dB.", "",
            "| stage | core MAG (MSG where k < 1) | stage MAG | in-chain gain | core less stage |",
            "|---|---|---|---|---|"]
    for k, (name, tag) in enumerate((("1, input", "in"), ("2, gain", "gain"), ("3, gain", "gain")), 1):
        core_db, stage_db = fig[f"core_mag_{tag}_db"], fig[f"stage_mag_{tag}_db"]
        rows.append(f"| {name} | {core_db:.2f} ({kind(tag)}) | {stage_db:.2f} | {fig[f'in_chain_s{k}_db']:.2f} | "
                    f"{core_db - stage_db:.2f} |")
    rows += ["", f"Whole amplifier Sdd21: {fig['s21_amp_db']:.2f} dB; the cascade of the stages' own runs: "
             f"{fig['s21_cascade_db']:.2f} dB.", "",
             "| element made ideal alone | Sdd21 change, dB |", "|---|---|"]
    rows += [f"| {what} | {fig[f'cost_{name}_db']:+.2f} |" for name, what, _, _ in VARIANTS]
    rows += ["", f"Collector node c_p, extracted wiring capacitance per half: input core "
             f"{fig['c_collector_input_ff']:.2f} fF, gain core {fig['c_collector_gain_ff']:.2f} fF.", ""]
    return "\n".join(rows)


if __name__ == "__main__":
    main()
