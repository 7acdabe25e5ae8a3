"""Post steps of the benches: read what a deck wrote in its run folder and print figures.

    python3 -m hogdband.post sparam|stage|imbalance|noise [FOLDER]

FOLDER defaults to $SIGNOFF_DIR (the sign-off tool's run folder). Every figure is
printed as `name = value`. Any missing or garbled file raises, so the run fails.
"""
import os
import sys
from pathlib import Path

import numpy as np

from .figures import imbalance_db, print_figures, sparam_figures
from .noise import nf_db
from .touchstone import read_touchstone, read_wrdata, read_wrdata_vectors, write_touchstone

STAGES = ("xs1", "xs2", "xs3")


def four_port(folder, files=("sp_log.txt", "sp_band.txt")):
    """The four-port S-parameters of the deck's sweeps, merged, through Touchstone.

    The sweeps are merged in frequency (points within 1 ppm of one another are one),
    written as hogdband.s4p and read back, so what is judged is the Touchstone file.
    """
    f, S = zip(*(read_wrdata(folder / name, 4) for name in files))
    f, S = np.concatenate(f), np.concatenate(S)
    order = np.argsort(f, kind="stable")
    f, S = f[order], S[order]
    keep = np.concatenate([[True], np.diff(f) > 1e-6 * f[1:]])
    write_touchstone(folder / "hogdband.s4p", f[keep], S[keep])
    f, S, _ = read_touchstone(folder / "hogdband.s4p")
    return f, S


def headroom(folder):
    """VCE of every common-base (Q2) and common-emitter (Q1) device, from op.txt."""
    v = read_wrdata_vectors(folder / "op.txt")
    vce_q2, vce_q1 = {}, {}
    for stage in STAGES:
        for half in ("p", "n"):
            c = v[f"v(xdut.{stage}.c_{half})"]
            x = v[f"v(xdut.{stage}.xcore.x_{half})"]
            vce_q2[f"{stage}{half}"] = float(c[0] - x[0])
            vce_q1[f"{stage}{half}"] = float(x[0])
    return vce_q2, vce_q1


def sparam(folder):
    f, S = four_port(folder)
    figures = sparam_figures(f, S)
    vce_q2, vce_q1 = headroom(folder)
    figures["vce_q2_max_v"] = max(vce_q2.values())
    figures["vce_q1_min_v"] = min(vce_q1.values())
    print_figures(figures)


def stage(folder):
    f, S = four_port(folder)
    print_figures(sparam_figures(f, S))


def imbalance(folder):
    f, S = four_port(folder, ("sp_band.txt",))
    print_figures({"imbalance_db": imbalance_db(f, S)})


def noise(folder):
    """NF at 140 GHz from ngspice's input-referred noise (V/sqrt(Hz)), 100 ohm source."""
    v = read_wrdata_vectors(folder / "noise.txt")
    vn = np.real(v["inoise_spectrum"])
    if len(vn) != 1:
        raise ValueError(f"{folder / 'noise.txt'}: expected one frequency, got {len(vn)}")
    print_figures({"nf_140_db": float(nf_db(vn[0], r_source=100.0))})


def main(argv):
    steps = {"sparam": sparam, "stage": stage, "imbalance": imbalance, "noise": noise}
    if len(argv) not in (2, 3) or argv[1] not in steps:
        sys.exit(f"usage: python3 -m hogdband.post {'|'.join(steps)} [FOLDER]")
    folder = Path(argv[2] if len(argv) == 3 else os.environ["SIGNOFF_DIR"])
    steps[argv[1]](folder)


if __name__ == "__main__":
    main(sys.argv)
