"""The wake-up's time constants: each resistor and capacitor doubled in turn, each MOS
device's width halved (design review R26; the standby issue's mode fault is aimed at the
one this finds dominant).

A command bench (wake_sens in signoff/hogdband.toml; `make wake-sens` runs it through
`signoff sim --schematic` at tt, 2.5 V, 27 C):

    python3 -m hogdband.wakesens [-j 4]

For every resistor and capacitor of the four leaf cells (rppd, rsil, rhigh, cap_cmim),
every MOS device of theirs (sg13_hv_nmos, sg13_hv_pmos: lna_bias's bias-line switch, its
enable logic and work detector, the dividers' three switches; its width halved, so its
on-resistance about doubles and the edge it drives slows) and the top level's pad
capacitor, one run of benches/standby.sp with that element doubled, against a run with
none: a resistor becomes two of itself in series, a capacitor two in parallel, so R or C is
exactly twice as much. The two halves' elements (names ending p and n, the same device with
the same sizes) are doubled together; stage 3 is stage 2's cell, so lna_gain's elements are
doubled in both gain stages. Each run is the bench stopped after the wake-up's settled
window (1 us; shortened()), and its figures are the bench's own post step's wake-up part
(hogdband.standby.wake_figures) on its folder. It prints wake_ns of
the nominal run (wake_ns_nominal), each element's change of it (dwake_ns_CELL_NAME) and
writes wake_sens.md in $SIGNOFF_DIR: per element, the wake-up, its change, and the branch
that settles last.

One more run has every HBT's self-heating off (the kit's npn13G2 parameter selft = 0: rth
is 0): its drift after the electrical wake-up (the standby bench's drift_peak_pct, the
collector currents' largest distance from their settled values; drift_peak_pct_no_self_heating
against drift_peak_pct_nominal) shows what of the branch currents' slow tail is the HBTs'
thermal pole (design review R26), stated apart from the wake-up in the datasheet.

It needs the schematic's instance names: on an extracted netlist (whose devices are renamed
X0, X1, ...) it stops with an error, never a partial table. Models, temperature and vdd come
from $SIGNOFF_HEADER, the leaf cells from $SIGNOFF_NETLIST, the levels above from cells/.
Exits non-zero when any run fails or its transient is too short for the wake-up's figures.
"""
import argparse
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice, standby
from .figures import print_figures
from .sensitivity import LEAVES, LEVELS, subcircuits

ROOT = Path(__file__).resolve().parent.parent
DOUBLED = ("rppd", "rsil", "rhigh", "cap_cmim", "sg13_hv_nmos", "sg13_hv_pmos")
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
# An instance line of one of DOUBLED: name, nodes, model, parameters (no continuation lines
# in the leaves).
INSTANCE = re.compile(rf"^(x\S+)\s+(.*?)\s+({'|'.join(DOUBLED)})\b(.*)$", re.I | re.M)
HBT = re.compile(r"^(x\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+npn13G2\b.*)$", re.I | re.M)


def elements(texts):
    """[(key, file, [instance names], description)]: every element that is doubled, the
    two halves' p and n instances as one."""
    found = []
    for f in (*LEAVES, "hogdband"):
        names = {m[1].lower(): m for m in INSTANCE.finditer(texts[f])}
        renamed = [name for name in names if re.fullmatch(r"x\d+", name)]
        if renamed:
            raise RuntimeError(f"{f}: devices named {renamed[0]} ...: an extracted netlist; "
                               f"run on the schematic (signoff sim --schematic)")
        if f == "hogdband":
            names = {k: v for k, v in names.items() if v[3].lower() == "cap_cmim"}
        done = set()
        for name, m in names.items():
            if name in done:
                continue
            stem, twin = name[:-1], {"p": "n", "n": "p"}.get(name[-1])
            # Halves are the same device: the twin has the same model and sizes (an
            # inverter's xi1p and xi1n are two elements).
            same = twin and stem + twin in names and \
                (names[stem + twin][3].lower(), names[stem + twin][4]) == (m[3].lower(), m[4])
            group = [name, stem + twin] if same else [name]
            done.update(group)
            key = f"{f}_{stem if len(group) == 2 else name}"
            sizes = " ".join(re.findall(r"\b[wl]=\S+|\bng=\S+", m[4]))
            found.append((key, f, group, f"{f} {'/'.join(group)} ({m[3]} {sizes})"))
    for f in LEAVES:
        if not any(g == f for _, g, _, _ in found):
            raise RuntimeError(f"no resistor or capacitor found in {f}")
    return found


def doubled(text, names):
    """text with each instance of names doubled (R in series, C in parallel, a MOS
    device's width halved); ValueError where one is not found."""
    for name in names:
        m = next((m for m in INSTANCE.finditer(text) if m[1].lower() == name), None)
        if m is None:
            raise ValueError(f"instance {name} not found")
        nodes, model, params = m[2].split(), m[3].lower(), m[4]
        if model in ("rppd", "rsil", "rhigh"):
            mid = f"{m[1]}_mid"
            new = (f"{m[1]} {nodes[0]} {mid} {' '.join(nodes[2:])} {m[3]}{params}\n"
                   f"{m[1]}_d {mid} {nodes[1]} {' '.join(nodes[2:])} {m[3]}{params}")
        elif model == "cap_cmim":
            new = f"{m[0]}\n{m[1]}_d {m[2]} {m[3]}{params}"
        elif model in MOS:
            w = re.search(r"\bw=([\d.]+)u\b", params)
            if not w:
                raise ValueError(f"{name}: no w=...u to halve")
            new = m[0].replace(w[0], f"w={float(w[1]) / 2:g}u")
        else:
            raise ValueError(f"{name}: {model} is not doubled")
        text = text.replace(m[0], new, 1)
    return text


def no_self_heating(texts):
    """texts with selft=0 on every npn13G2 instance of the leaf cells."""
    edit = dict(texts)
    for leaf in LEAVES:
        edit[leaf], n = HBT.subn(r"\1 selft=0", edit[leaf])
        if leaf in ("lna_bias", "lna_input", "lna_gain") and n == 0:
            raise ValueError(f"no npn13G2 instance in {leaf}")
    return edit


def run(work, header, texts, key, f=None, names=()):
    """wake_ns and the per-branch times of one run, with names of file f doubled."""
    cells = work / key / "cells"
    cells.mkdir(parents=True)
    edit = dict(texts)
    if f:
        edit[f] = doubled(edit[f], names)
    (cells / "leaves.spice").write_text("\n\n".join(edit[leaf] for leaf in LEAVES) + "\n")
    for level in LEVELS:
        (cells / f"{level}.spice").write_text(edit[level])
    text = spice.deck(ROOT / "benches/standby.sp", header, cells / "leaves.spice", cells=cells)
    spice.run(work / key, shortened(text))
    figures = standby.wake_figures(work / key)
    with open(work / key / "post.log", "w") as log:
        print_figures(figures, file=log)
    return figures


def shortened(text):
    """The standby bench's deck stopped after the wake-up's settled window (1 us, where
    benches/standby.sp runs to 10.5 us): the wake-up and the drift are all this run
    reads. Fails where the deck's transient line is not the one expected."""
    line = "tran 0.1n 10.5u 0 10n"
    if text.count(line) != 1:
        raise RuntimeError("benches/standby.sp: its transient line moved; hogdband/wakesens.py shortens it")
    return text.replace(line, "tran 0.1n 1.01u 0 10n")


def table(base, res, described):
    where = (f"{os.environ.get('SIGNOFF_CORNER', '?')}, {os.environ.get('SIGNOFF_VDD', '?')} V, "
             f"{os.environ.get('SIGNOFF_TEMP', '?')} C")
    last = lambda fig: max((k for k in fig if k.startswith("wake_ns_")), key=fig.get)[len("wake_ns_"):]
    rows = [f"Wake-up with each element doubled, at {where} (schematic; `make wake-sens`, "
            f"hogdband/wakesens.py, benches/standby.sp). Nominal: {base['wake_ns']:.2f} ns, "
            f"last to settle {last(base)}.", "",
            "| element doubled | wake-up, ns | change, ns | last to settle |", "|---|---|---|---|"]
    order = sorted(res, key=lambda k: -(res[k]["wake_ns"] - base["wake_ns"]))
    rows += [f"| {described[k]} | {res[k]['wake_ns']:.2f} | {res[k]['wake_ns'] - base['wake_ns']:+.2f} | "
             f"{last(res[k])} |" for k in order]
    return "\n".join(rows + [""])


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("-j", type=int, default=4, help="ngspice runs at once (each one thread)")
    a = ap.parse_args()
    work, header, netlist = spice.signoff_env()
    subs = subcircuits(netlist.read_text())
    missing = [leaf for leaf in LEAVES if leaf not in subs]
    if missing:
        raise SystemExit(f"$SIGNOFF_NETLIST lacks {', '.join(missing)}: list them in the bench's cell")
    texts = {leaf: subs[leaf] for leaf in LEAVES}
    texts.update({level: (ROOT / "cells" / f"{level}.spice").read_text() for level in LEVELS})
    found = elements(texts)
    jobs = {"nominal": lambda: run(work, header, texts, "nominal"),
            "no_self_heating": lambda: run(work, header, no_self_heating(texts), "no_self_heating")}
    for key, f, names, _ in found:
        jobs[key] = lambda key=key, f=f, names=names: run(work, header, texts, key, f, names)
    with ThreadPoolExecutor(a.j) as pool:
        res = dict(zip(jobs, pool.map(lambda job: job(), jobs.values())))
    base, cold = res.pop("nominal"), res.pop("no_self_heating")
    described = {key: what for key, _, _, what in found}
    (work / "wake_sens.md").write_text(table(base, res, described) + (
        f"\nSelf-heating off (selft = 0 on every npn13G2): wake-up {cold['wake_ns']:.2f} ns; the "
        f"collector currents' largest distance from their settled values after the wake-up "
        f"{cold['drift_peak_pct']:.2f}% (with self-heating {base['drift_peak_pct']:.2f}%).\n"))
    fig = {"wake_ns_nominal": base["wake_ns"], "wake_ns_no_self_heating": cold["wake_ns"],
           "drift_peak_pct_nominal": base["drift_peak_pct"],
           "drift_peak_pct_no_self_heating": cold["drift_peak_pct"]}
    fig.update({f"dwake_ns_{key}": res[key]["wake_ns"] - base["wake_ns"] for key in res})
    print_figures(fig)


if __name__ == "__main__":
    main()
