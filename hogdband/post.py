"""Post steps of the benches: read what a deck wrote in its run folder and print figures.

    python3 -m hogdband.post sparam|stage|imbalance|noise [FOLDER]

FOLDER defaults to $SIGNOFF_DIR (the sign-off tool's run folder). Every figure is
printed as `name = value`. Any missing or garbled file raises, so the run fails.
"""
import os
import sys
from pathlib import Path

import numpy as np

from .figures import _at, db, imbalance_db, print_figures, sparam_figures
from .mixedmode import mixed_mode
from .stability import msg_db, mu, rollet_k
from .noise import nf_db
from .touchstone import read_touchstone, read_wrdata, read_wrdata_vectors, write_touchstone

STAGES = ("xs1", "xs2", "xs3")


def four_port(folder, files=("sp_log.txt", "sp_band.txt"), first=1, name="hogdband"):
    """The four-port S-parameters of the deck's sweeps, merged, through Touchstone.

    The sweeps are merged in frequency (points within 1 ppm of one another are one),
    written as NAME.s4p and read back, so what is judged is the Touchstone file. first:
    the deck's port number of the circuit's port 1 (hogdband.touchstone.read_wrdata).
    """
    f, S = zip(*(read_wrdata(folder / file, 4, first) for file in files))
    f, S = np.concatenate(f), np.concatenate(S)
    order = np.argsort(f, kind="stable")
    f, S = f[order], S[order]
    keep = np.concatenate([[True], np.diff(f) > 1e-6 * f[1:]])
    write_touchstone(folder / f"{name}.s4p", f[keep], S[keep])
    f, S, _ = read_touchstone(folder / f"{name}.s4p")
    return f, S


def headroom(v):
    """VCE of every common-base (Q2) and common-emitter (Q1) device, and VBE of every
    common-emitter device (emitter on its bypassed resistor), from the op vectors v."""
    vce_q2, vce_q1, vbe_q1 = {}, {}, {}
    for stage in STAGES:
        for half in ("p", "n"):
            c = v[f"v(xdut.{stage}.c_{half})"]
            x = v[f"v(xdut.{stage}.xcore.x_{half})"]
            vce_q2[f"{stage}{half}"] = float(c[0] - x[0])
            e = v[f"v(xdut.{stage}.xcore.e_{half})"]
            vce_q1[f"{stage}{half}"] = float(x[0] - e[0])
            vbe_q1[f"{stage}{half}"] = float(v[f"v(xdut.{stage}.b_{half})"][0] - e[0])
    return vce_q2, vce_q1, vbe_q1


def sparam(folder):
    f, S = four_port(folder)
    figures = sparam_figures(f, S)
    v = read_wrdata_vectors(folder / "op.txt")
    vce_q2, vce_q1, vbe_q1 = headroom(v)
    figures["vce_q2_max_v"] = max(vce_q2.values())
    figures["vce_q1_min_v"] = min(vce_q1.values())
    figures.update({f"vbe_q1_{name}_v": value for name, value in vbe_q1.items()})
    figures["v_interstage_max_v"] = max(abs(float(v[f"v(xdut.{node})"][0])) for node in ("a_p", "a_n", "b_p", "b_n"))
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


def sweep(folder):
    """A design sweep: for each file sweep_NAME_VALUE (a four-port .sp over 1 to 300 GHz)
    and its at140_NAME_VALUE (the same at 140 GHz alone), the least mu (dd, cc) over
    both, and k, MSG and Sdd21 at 140 GHz, as FIGURE_NAMEVALUE = number (e.g.
    mu_dd_min_lfb28 for Lfb = 28 pH)."""
    files = sorted(folder.glob("sweep_*"), key=lambda p: (p.name.split("_")[1], float(p.name.split("_")[-1])))
    if not files:
        raise FileNotFoundError(f"{folder}: no sweep_* files")
    for path in files:
        _, name, value = path.name.split("_")
        f, S = (np.concatenate(x) for x in zip(read_wrdata(path, 4),
                                               read_wrdata(folder / f"at140_{name}_{value}", 4)))
        mm = mixed_mode(S)
        dd, cc = mm["dd"], mm["cc"]
        k = _at(f, 140e9)
        tag = f"{name}{value}"
        print_figures({f"mu_dd_min_{tag}": float(mu(dd).min()), f"mu_cc_min_{tag}": float(mu(cc).min()),
                       f"k_140_{tag}": float(rollet_k(dd)[k]), f"msg_140_db_{tag}": float(msg_db(dd)[k]),
                       f"s21_140_db_{tag}": float(db(dd[k, 1, 0]))})


def returns_up(folder):
    """The chain (ports 1-4), the input stage (5-8) and a gain stage (9-12) side by side
    (benches/returns_up.sp): the least mu, dd and cc, over 1 to 300 GHz and over 100 to
    300 GHz, of each, as FIGURE_CIRCUIT (e.g. mu_cc_hf_min_gain)."""
    for circuit, first in (("chain", 1), ("input", 5), ("gain", 9)):
        f, S = four_port(folder, (f"sp_{circuit}_log.txt", f"sp_{circuit}_band.txt"), first, circuit)
        figures = sparam_figures(f, S)
        print_figures({f"{name}_{circuit}": figures[name]
                       for name in ("mu_dd_min", "mu_cc_min", "mu_dd_hf_min", "mu_cc_hf_min", "s21_140_db")})


def main(argv):
    steps = {"sparam": sparam, "stage": stage, "imbalance": imbalance, "noise": noise, "sweep": sweep,
             "returns_up": returns_up}
    if len(argv) not in (2, 3) or argv[1] not in steps:
        sys.exit(f"usage: python3 -m hogdband.post {'|'.join(steps)} [FOLDER]")
    folder = Path(argv[2] if len(argv) == 3 else os.environ["SIGNOFF_DIR"])
    steps[argv[1]](folder)


if __name__ == "__main__":
    main(sys.argv)
