"""Post steps of the benches: read what a deck wrote in its run folder and print figures.

    python3 -m hogdband.post sparam|stage|imbalance|noise|sweep|corek|standby|powerup [FOLDER]

FOLDER defaults to $SIGNOFF_DIR (the sign-off tool's run folder). Every figure is
printed as `name = value`. Any missing or garbled file raises, so the run fails.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

from .figures import (_at, db, gmax_db, imbalance_db, imbalance_signed_db, mode_figures, print_figures,
                      response_figures, sparam_figures)
from .mixedmode import mixed_mode
from .standby import figures as standby_figures, powerup_figures
from .stability import delta, msg_db, mu, rollet_k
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


def headroom(v):
    """VCE of every common-base (Q2) and common-emitter (Q1) device, VBE of every
    common-emitter device (emitter on its bypassed resistor), and VCB of every Q1 and Q2
    (collector to base: how far each runs from saturation, design review R27), from the
    op vectors v. The cascode node's two pieces, x (Q1's collector) and xe (Q2's emitter),
    the emitter e and the CB base cb are ports of the core (cuts, design review R22), so
    nodes of the stage level. Returns dicts keyed by stage and half (xs1p ...):
    vce_q2, vce_q1, vbe_q1, vcb_q1, vcb_q2."""
    vce_q2, vce_q1, vbe_q1, vcb_q1, vcb_q2 = {}, {}, {}, {}, {}
    for stage in STAGES:
        for half in ("p", "n"):
            node = lambda name: float(v[f"v(xdut.{stage}.{name}_{half})"][0])
            key = f"{stage}{half}"
            vce_q2[key] = node("c") - node("xe")
            vce_q1[key] = node("x") - node("e")
            vbe_q1[key] = node("b") - node("e")
            vcb_q1[key] = node("x") - node("b")
            vcb_q2[key] = node("c") - node("cb")
    return vce_q2, vce_q1, vbe_q1, vcb_q1, vcb_q2


def headroom_figures(v):
    """The headroom rows' figures from the op vectors v: the largest VCE of a Q2, the least
    VCE of a Q1 and the least VCB of a Q1 and of a Q2, over the three stages."""
    vce_q2, vce_q1, _, vcb_q1, vcb_q2 = headroom(v)
    return {"vce_q2_max_v": max(vce_q2.values()), "vce_q1_min_v": min(vce_q1.values()),
            "vcb_q1_min_v": min(vcb_q1.values()), "vcb_q2_min_v": min(vcb_q2.values())}


def tap_ratio_min(v):
    """The least divider tap over its stage's supply tap, vcb / vN, over the three stages
    (xsN.vcb against the rail's tap vN that feeds stage N): about 0.88 at the working tap,
    0.745 at the mid level (cells/lna_cbdiv.spice)."""
    return min(float(v[f"v(xdut.xs{n}.vcb)"][0]) / float(v[f"v(xdut.v{n})"][0]) for n in (1, 2, 3))


def sparam(folder):
    f, S = four_port(folder)
    figures = sparam_figures(f, S)
    figures.update(response_figures(f, S))
    figures.update(mode_figures(f, S))
    v = read_wrdata_vectors(folder / "op.txt")
    figures.update(headroom_figures(v))
    figures["cb_tap_min"] = tap_ratio_min(v)
    figures.update({f"vbe_q1_{name}_v": value for name, value in headroom(v)[2].items()})
    figures["v_interstage_max_v"] = max(abs(float(v[f"v(xdut.{node})"][0])) for node in ("a_p", "a_n", "b_p", "b_n"))
    print_figures(figures)


def stage(folder):
    f, S = four_port(folder)
    print_figures(sparam_figures(f, S))


def imbalance(folder):
    """imbalance_db, the row's figure |dB S31 - dB S42| at 140 GHz, and beside it the
    signed difference imbalance_signed_db = dB S31 - dB S42, whose RMS over the samples is
    the imbalance's spread (design review R29: the spread of the absolute values is not);
    and the common mode and mode conversion at 140 GHz under the sample's mismatch
    (hogdband.figures.mode_figures: scc21_140_db, cmrr_140_db, scd21_140_db, sdc21_140_db;
    design review R36)."""
    f, S = four_port(folder, ("sp_band.txt",))
    print_figures({"imbalance_db": imbalance_db(f, S), "imbalance_signed_db": imbalance_signed_db(f, S),
                   **mode_figures(f, S)})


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
    mu_dd_min_lfb5 for a 5 pH strip)."""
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


def _swept(folder, prefix):
    """The files PREFIX_NAME_VALUE of a design sweep, as [(value, path)] in value order."""
    files = sorted(((float(p.name.split("_")[-1]), p) for p in folder.glob(f"{prefix}_*")), key=lambda vp: vp[0])
    if not files:
        raise FileNotFoundError(f"{folder}: no {prefix}_* files")
    return files


def _tag(value):
    """A swept value as it goes into a figure's name: 10 -> 10, 2.5 -> 2p5."""
    return f"{value:g}".replace(".", "p").replace("-", "m")


def crossing(x, y, level=1.0):
    """The largest x of a sweep at which y >= level, interpolated linearly between swept
    points: the last swept point with y >= level, moved towards the next one to where the
    straight line between them meets level. None when no point reaches level; x[-1] when
    the last point does (the crossing lies beyond the sweep)."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    ok = np.flatnonzero(y >= level)
    if len(ok) == 0:
        return None
    i = int(ok[-1])
    if i == len(x) - 1:
        return float(x[i])
    return float(x[i] + (y[i] - level) / (y[i] - y[i + 1]) * (x[i + 1] - x[i]))


LOOP = re.compile(r"^l_loop_ph = (\S+)\s*$", re.M)


def loop_ph(folder):
    """The drawn loop l_loop (pH) that benches/core_k.sp printed (`l_loop_ph = ...` in its
    ngspice log, run.log): exactly once, a finite number >= 0."""
    path = folder / "run.log"
    found = LOOP.findall(path.read_text())
    if len(found) != 1:
        raise ValueError(f"{path}: expected one line 'l_loop_ph = ...', found {len(found)}")
    value = float(found[0])
    if not np.isfinite(value) or value < 0:
        raise ValueError(f"{path}: l_loop_ph = {found[0]} is not a loop inductance")
    return value


def corek(folder):
    """The core-k run (benches/core_k.sp, design review R1): the core against its whole
    loop Lfb = l_loop + strip (l_loop the drawn loop, cb + cg, that the deck prints as
    l_loop_ph; the strip swept from 0). For each swept strip, Rollet k of the differential
    (dd) and common-mode (cc) two-ports at 132 and 140 GHz, and the MAG of Sdd at 140 GHz
    where the core is unconditionally stable there (k >= 1, |Delta| < 1), else its MSG:
    k_dd_132_strip5, k_cc_140_strip5, msg_dd_140_db_strip5, gmax_dd_140_db_strip5 (MAG or
    MSG) and gmax_is_mag_strip5 (1 for MAG), with lfb_ph_strip5, the whole loop there.
    Then lfb_k1_132_dd_ph and lfb_k1_132_cc_ph (and at 140 GHz): the largest whole loop
    Lfb with k >= 1, interpolated between swept points (see crossing), and
    strip_k1_132_dd_ph etc., the strip that reaches it (Lfb less l_loop). Where no swept
    strip reaches k = 1 the figures are not printed and lfb_k1_..._none = 1 is; where the
    last one does, lfb_k1_..._beyond = 1 is printed beside them. loop_exceeds_rule_132_dd
    (and _cc, and at 140 GHz) is 1 where k < 1 already at strip 0: the drawn loop alone
    exceeds the rule's Lfb, and the loop must be drawn shorter (the strip is never
    negative); else 0. The core's files are corek_strip_*; the same figures with the
    suffix _cell come from corekcell_strip_* (the core as the cell's port shunts load it)."""
    l_loop = loop_ph(folder)  # a figure of the deck itself (core_k.l_loop_ph), not printed again
    figures = {}
    for prefix, suffix, what in (("corek", "", "core (output blocks grounded: port shunts shorted)"),
                                 ("corekcell", "_cell", "core as the cell loads it (port shunts on the collectors)")):
        figures.update(_corek(folder, prefix, suffix, what, l_loop))
    print_figures(figures)


def _corek(folder, prefix, suffix, what, l_loop):
    rows, figures = [], {}
    swept = _swept(folder, f"{prefix}_strip")
    if swept[0][0] != 0:
        raise ValueError(f"{folder}: the strip sweep must start at 0 pH (the drawn loop alone), "
                         f"starts at {swept[0][0]:g}")
    for value, path in swept:
        f, S = read_wrdata(path, 4)
        mm = mixed_mode(S)
        tag = _tag(value)
        row = {"strip": value, "lfb": l_loop + value}
        for mode in ("dd", "cc"):
            k, d = rollet_k(mm[mode]), abs(delta(mm[mode]))
            for ghz in (132, 140):
                row[f"k_{mode}_{ghz}"] = float(k[_at(f, ghz * 1e9)])
                row[f"d_{mode}_{ghz}"] = float(d[_at(f, ghz * 1e9)])
        i140 = _at(f, 140e9)
        msg = float(msg_db(mm["dd"])[i140])
        row["msg"] = msg
        row["gmax"], row["is_mag"] = gmax_db(mm["dd"], i140)
        rows.append(row)
        figures[f"lfb_ph_strip{tag}{suffix}"] = row["lfb"]
        for mode in ("dd", "cc"):
            for ghz in (132, 140):
                figures[f"k_{mode}_{ghz}_strip{tag}{suffix}"] = row[f"k_{mode}_{ghz}"]
        figures[f"msg_dd_140_db_strip{tag}{suffix}"] = msg
        figures[f"gmax_dd_140_db_strip{tag}{suffix}"] = row["gmax"]
        figures[f"gmax_is_mag_strip{tag}{suffix}"] = int(row["is_mag"])
    strip = [r["strip"] for r in rows]
    notes = []
    for ghz in (132, 140):
        for mode in ("dd", "cc"):
            name = f"lfb_k1_{ghz}_{mode}_ph{suffix}"
            k = [r[f"k_{mode}_{ghz}"] for r in rows]
            exceeds = k[0] < 1
            figures[f"loop_exceeds_rule_{ghz}_{mode}{suffix}"] = int(exceeds)
            if exceeds:
                notes.append(f"loop_exceeds_rule_{ghz}_{mode}{suffix}: k_{mode} = {k[0]:.3f} < 1 at {ghz} GHz "
                             f"with the drawn loop alone ({l_loop:.2f} pH, strip 0): the loop must be drawn shorter")
            x = crossing(strip, k)
            if x is None:
                figures[f"lfb_k1_{ghz}_{mode}_none{suffix}"] = 1
                notes.append(f"{name}: k_{mode} < 1 at {ghz} GHz at every swept strip, 0 pH included")
                continue
            figures[name] = l_loop + x
            figures[f"strip_k1_{ghz}_{mode}_ph{suffix}"] = x
            if x == strip[-1]:
                figures[f"lfb_k1_{ghz}_{mode}_beyond{suffix}"] = 1
                notes.append(f"{name}: k_{mode} >= 1 at {ghz} GHz up to the last swept strip "
                             f"(Lfb {l_loop + x:.2f} pH); the crossing lies beyond")
            else:
                notes.append(f"{name}: {l_loop + x:.2f} pH (drawn loop {l_loop:.2f} pH and a strip of {x:.2f} pH)")
    print(f"# {what}: k against the whole loop Lfb = l_loop + strip (pH; l_loop {l_loop:.3f} pH); "
          f"|D| is |S11 S22 - S12 S21| of the mode's two-port; "
          f"Gmax dd 140 is MAG (M) where k >= 1 and |D| < 1, else MSG (S)")
    print(f"# {'strip':>5} {'Lfb':>6} {'k_dd132':>8} {'k_dd140':>8} {'k_cc132':>8} {'k_cc140':>8} "
          f"{'|D|dd132':>8} {'|D|cc132':>8} {'Gmax dB':>9} {'MSG dB':>7}")
    for r in rows:
        print(f"# {r['strip']:5g} {r['lfb']:6.2f} {r['k_dd_132']:8.3f} {r['k_dd_140']:8.3f} {r['k_cc_132']:8.3f} "
              f"{r['k_cc_140']:8.3f} {r['d_dd_132']:8.3f} {r['d_cc_132']:8.3f} {r['gmax']:7.2f} "
              f"{'M' if r['is_mag'] else 'S'} {r['msg']:7.2f}")
    for note in notes:
        print(f"# {note}")
    return figures


def standby(folder):
    print_figures(standby_figures(folder))


def powerup(folder):
    print_figures(powerup_figures(folder))


def main(argv):
    steps = {"sparam": sparam, "stage": stage, "imbalance": imbalance, "noise": noise, "sweep": sweep,
             "corek": corek, "standby": standby, "powerup": powerup}
    if len(argv) not in (2, 3) or argv[1] not in steps:
        sys.exit(f"usage: python3 -m hogdband.post {'|'.join(steps)} [FOLDER]")
    folder = Path(argv[2] if len(argv) == 3 else os.environ["SIGNOFF_DIR"])
    steps[argv[1]](folder)


if __name__ == "__main__":
    main(sys.argv)
