"""Per-device area sensitivity of the two halves' gain at 140 GHz (design review 9, R9).

A command bench of the sign-off configuration (area_sens in signoff/hogdband.toml; run
by `make area-sens` through `signoff sim` at tt, 2.5 V, 27 C):

    python3 -m hogdband.sensitivity [--delta 0.1] [--nx] [-j 2] [--bench benches/imbalance.sp]

It runs where signoff says, once for each corner and sample: models, temperature, vdd and
the corner's parameters come from $SIGNOFF_HEADER, the leaf cells (lna_input, lna_gain,
lna_bias, lna_cbdiv: schematic or extracted, whichever the sign-off run simulates) from
$SIGNOFF_NETLIST, the levels above them (lines, cuts, stage_input, stage_gain, hogdband)
from cells/, and ngspice's start-up file from the sign-off run (SPICE_USERINIT_DIR). Every file
it writes is in $SIGNOFF_DIR.

For each HBT of hogdband (Q1p, Q1n, Q2p, Q2n of stages 1, 2 and 3, one npn13G2 Nx=2 a
position; of lna_bias, Qref, Nx=1, and the trickle diode, Nx=4, idle while en is high),
one run with that device alone at (1 + delta) area and one at (1 - delta), against a run
with every device at nominal. It prints, as
figures, dB|S31|, dB|S42| and the imbalance dB|S31| - dB|S42| (signed) at 140 GHz at
nominal, and per device their change for +10% area (ds31_db_DEV, ds42_db_DEV, dimb_db_DEV),
the imbalance's change for -10% with its sign flipped (dimb_minus_db_DEV: equal to dimb_db
if the response is linear), and the change of the collector current of the device's half
(dic_pct_DEV; for Qref, the mean of the six halves). The currents are read through the
0 V sources vic_p, vic_n of the stage levels, so they survive extraction.

How area is changed: the kit's mismatch model scales one device by the VBIC instance
parameter area = qarea (qarea = agauss(1, 0.1), one draw an instance). The script takes
the npn13G2 subcircuit from the kit's model file that the header's HBT section includes
(so at the header's corner, and with its own mismatch draw where the header has one) as
npn13G2_a with area = qscale (times qarea where the file draws it): a device is scaled
exactly as a mismatch draw scales it (currents, junction capacitances, resistances;
Rsub/Csub unscaled). --nx scales the kit's Nx instead, on the kit's own npn13G2.

Stage 3 is the same cell as stage 2 (hogdband.spice instantiates stage_gain twice), so
the run folder gets renamed copies, stage_gain_s3 and lna_gain_s3, which xs3 uses: its
devices can then be changed apart from stage 2's. Exits non-zero when a run fails.
"""
import argparse
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import spice
from .figures import _at, db
from .touchstone import read_wrdata, read_wrdata_vectors

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ("lna_bias", "lna_input", "lna_gain", "lna_cbdiv")
# The files of cells/ above the leaves; cuts holds the put-back inductances (gain_*,
# input_*) that the stage levels take as defaults.
LEVELS = ("lines", "cuts", "stage_input", "stage_gain", "hogdband")
# An HBT instance line of a leaf cell: name, four nodes, the model, its parameters.
HBT = re.compile(r"^(x\S+)(\s+\S+\s+\S+\s+\S+\s+\S+\s+)npn13G2\b(.*)$", re.I | re.M)
NX = re.compile(r"\bnx\s*=\s*([\d.eE+-]+)", re.I)
TAG = {"lna_bias": "ref", "lna_input": "s1", "lna_gain": "s2", "lna_gain_s3": "s3"}
HALVES = [f"{stage}{half}" for stage in ("s1", "s2", "s3") for half in ("p", "n")]


def subcircuits(text):
    """{name: text} of every .subckt ... .ends in a netlist (names lower case)."""
    found = {}
    for m in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", text, re.I | re.M | re.S):
        found[m[1].lower()] = m[0]
    return found


def hbt_model_file(header):
    """The kit's model file that the header's HBT section includes (its npn13G2)."""
    m = re.search(r"^\.lib\s+(\S*cornerHBT\.lib)\s+(\S+)\s*$", header, re.I | re.M)
    if not m:
        raise RuntimeError("$SIGNOFF_HEADER has no .lib line of cornerHBT.lib")
    lib, section = Path(m[1].strip("\"'")), m[2]
    body = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", lib.read_text(errors="replace"), re.I | re.M | re.S)
    inc = body and re.search(r"^\.include\s+(\S+)", body[1], re.I | re.M)
    if not inc:
        raise RuntimeError(f"section {section} of {lib} includes no model file")
    return lib.parent / inc[1].strip("\"'")


def area_model(path):
    """The kit's npn13G2 subcircuit from path, as npn13G2_a with area scaled by qscale."""
    text = path.read_text(errors="replace")
    m = re.search(r"^\.subckt npn13G2 c b e bn\b.*?^\.ends npn13G2\s*$", text, re.M | re.S)
    if not m:
        raise RuntimeError(f"no npn13G2 subcircuit in {path}")
    sub = re.sub(r"^\.subckt npn13G2 c b e bn.*$", ".subckt npn13G2_a c b e bn", m[0], count=1, flags=re.M)
    sub, n = re.subn(r"^(\.param Nx=1\b.*)$", r"\1 qscale=1", sub, count=1, flags=re.M)
    assert n == 1, f"npn13G2's parameter line not found in {path}"
    line = re.search(r"^Qnpn13G2 .*$", sub, re.M)
    assert line, f"npn13G2's device line not found in {path}"
    if re.search(r"\barea=qarea\b", line[0]):
        dev = re.sub(r"\barea=qarea\b", "area={qarea*qscale}", line[0])
    else:
        dev = line[0].rstrip() + " area={qscale}"
    sub = sub.replace(line[0], dev, 1)
    return re.sub(r"^\.ends npn13G2\s*$", ".ends npn13G2_a", sub, flags=re.M) + "\n"


def prepare(netlist, work, nx):
    """Write the cells into work/cells: the leaf cells from the sign-off netlist, each HBT
    with its own parameter, stage 3's renamed copies, and the levels above from cells/.
    Returns {device: (Nx, half)}; half is the stage half the device sits in (None: Qref)."""
    dst = work / "cells"
    dst.mkdir()
    subs = subcircuits(netlist.read_text())
    missing = [leaf for leaf in LEAVES if leaf not in subs]
    if missing:
        raise RuntimeError(f"$SIGNOFF_NETLIST lacks {', '.join(missing)}: list them in the bench's cell")
    subs["lna_gain_s3"] = re.sub(r"\blna_gain\b", "lna_gain_s3", subs["lna_gain"], flags=re.I)
    for level in LEVELS:
        (dst / f"{level}.spice").write_text((ROOT / "cells" / f"{level}.spice").read_text())
    text = (dst / "stage_gain.spice").read_text()
    (dst / "stage_gain_s3.spice").write_text(re.sub(r"\b(stage_gain|lna_gain)\b", r"\1_s3", text))
    top = (dst / "hogdband.spice").read_text()
    top, n = re.subn(r"^(xs3 .*)\bstage_gain\b", r"\1stage_gain_s3", top, flags=re.M)
    if n != 1:
        raise RuntimeError("xs3 stage_gain not found in cells/hogdband.spice")
    (dst / "hogdband.spice").write_text(top)
    devices, leaves = {}, []
    for leaf, tag in TAG.items():
        def sub(m):
            name = f"{tag}_{m[1][1:].lower()}"
            count = NX.search(m[3])
            n = float(count[1]) if count else 1.0
            half = None if tag == "ref" else tag + name[-1]
            if half is not None and half not in HALVES:
                raise RuntimeError(f"{leaf}: can't tell the half of device {m[1]} (name it ..p or ..n)")
            devices[name] = (n, half)
            if nx:
                rest = NX.sub(f"nx={{nx_{name}}}", m[3]) if count else f"{m[3]} nx={{nx_{name}}}"
                return f"{m[1]}{m[2]}npn13G2{rest}"
            return f"{m[1]}{m[2]}npn13G2_a{m[3]} qscale={{qa_{name}}}"
        text, n = HBT.subn(sub, subs[leaf])
        if n == 0:
            raise RuntimeError(f"no npn13G2 in {leaf}")
        leaves.append(text)
    leaves += [subs[leaf] for leaf in LEAVES if leaf not in TAG]
    (dst / "leaves.spice").write_text("\n\n".join(leaves) + "\n")
    return devices


def deck(work, header, bench, devices, nx, changed, delta):
    """The bench with the header, the leaf cells, and the areas; the changed device at 1 + delta."""
    params = []
    for name, (n, _) in devices.items():
        scale = 1 + delta if name == changed else 1
        params.append(f".param nx_{name}={n * scale:g}" if nx else f".param qa_{name}={scale:g}")
    models = [] if nx else [f".include {work}/npn_area.lib"]
    # The deck as every command bench builds it, on this run's copies of the cells, with the
    # area model, the areas and stage 3's copy after its title line.
    title, rest = spice.deck(bench, header, work / "cells/leaves.spice", cells=work / "cells").split("\n", 1)
    body = "\n".join([title, *models, *params, f".include {work}/cells/stage_gain_s3.spice", rest])
    # Each half's collector current from the operating point, before the .sp, through the
    # stage level's 0 V sources.
    ic = [f"i(v.xdut.x{half[:2]}.vic_{half[2]})" for half in HALVES]
    op = "op\nwrdata op_ic.txt " + " ".join(ic) + "\n"
    if body.count("sp lin") != 1:
        raise RuntimeError(f"{bench}: expected one 'sp lin' line")
    return body.replace("sp lin", op + "sp lin", 1)


def run(work, header, bench, devices, nx, changed, delta):
    folder = work / (f"{changed}_{'plus' if delta > 0 else 'minus'}" if changed else "nominal")
    spice.run(folder, deck(work, header, bench, devices, nx, changed, delta))
    f, S = read_wrdata(folder / "sp_band.txt", 4)
    k = _at(f, 140e9)
    s31, s42 = (db(S[k, i, j]) for i, j in ((2, 0), (3, 1)))
    v = read_wrdata_vectors(folder / "op_ic.txt")
    ic = {}
    for half in HALVES:
        key = next((name for name in v if f"xdut.x{half[:2]}.vic_{half[2]}" in name.lower()), None)
        if key is None:
            raise RuntimeError(f"{folder / 'op_ic.txt'}: no current of half {half}")
        ic[half] = float(np.real(v[key][0]))
    return float(s31), float(s42), ic


def branch(ic, half):
    """The current of a device's half; for Qref (half None) the mean of the six halves."""
    return ic[half] if half else float(np.mean([ic[h] for h in HALVES]))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--bench", default=str(ROOT / "benches/imbalance.sp"))
    ap.add_argument("--delta", type=float, default=0.1)
    ap.add_argument("--nx", action="store_true", help="scale Nx instead of the VBIC area")
    ap.add_argument("-j", type=int, default=2, help="ngspice runs at once (each one thread)")
    a = ap.parse_args()
    work, header, netlist = spice.signoff_env()
    devices = prepare(netlist, work, a.nx)
    if not a.nx:
        (work / "npn_area.lib").write_text(area_model(hbt_model_file(header.read_text())))
    jobs = [(None, 0.0)] + [(d, sgn * a.delta) for d in devices for sgn in (1, -1)]
    with ThreadPoolExecutor(a.j) as pool:
        res = dict(zip(jobs, pool.map(lambda j: run(work, header, Path(a.bench), devices, a.nx, *j), jobs)))
    s31_0, s42_0, ic0 = res[None, 0.0]
    per = 0.1 / a.delta
    figures = {"s31_db": s31_0, "s42_db": s42_0, "imb_db": s31_0 - s42_0}
    lines = [f"# hogdband area sensitivity at 140 GHz, corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
             f"{os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C: one device at "
             f"+-{a.delta:.0%} ({'Nx' if a.nx else 'VBIC area, as the mismatch model'}), changes in dB per 10% area",
             f"# nominal: dB S31 {s31_0:.4f}, dB S42 {s42_0:.4f}, imbalance (S31 - S42) {s31_0 - s42_0:+.4f} dB",
             f"# dImb-: the change for -{a.delta:.0%}, sign flipped (equal to dImb+ if linear); "
             f"dIC: the device's half (Qref: mean of the six)",
             f"# {'device':<10} {'Nx':>3} {'IC0 mA':>7} {'dIC+ %':>7} {'dS31+':>7} {'dS42+':>7} {'dImb+':>7} {'dImb-':>7}"]
    tot = {1: 0.0, -1: 0.0, 0: 0.0}
    for d, (n, half) in devices.items():
        (s31, s42, ic), (m31, m42, _) = res[d, a.delta], res[d, -a.delta]
        dimb = ((s31 - s42) - (s31_0 - s42_0)) * per
        mimb = -((m31 - m42) - (s31_0 - s42_0)) * per
        dic = (branch(ic, half) / branch(ic0, half) - 1) * 100 * per
        tot[1] += dimb ** 2
        tot[-1] += mimb ** 2
        tot[0] += ((dimb + mimb) / 2) ** 2
        figures.update({f"ds31_db_{d}": (s31 - s31_0) * per, f"ds42_db_{d}": (s42 - s42_0) * per,
                        f"dimb_db_{d}": dimb, f"dimb_minus_db_{d}": mimb, f"dic_pct_{d}": dic})
        lines.append(f"# {d:<10} {n:3g} {branch(ic0, half) * 1e3:7.3f} {dic:7.2f} "
                     f"{(s31 - s31_0) * per:7.3f} {(s42 - s42_0) * per:7.3f} {dimb:7.3f} {mimb:7.3f}")
    figures.update({"imb_sigma_est_plus_db": tot[1] ** 0.5, "imb_sigma_est_minus_db": tot[-1] ** 0.5,
                    "imb_sigma_est_db": tot[0] ** 0.5})
    lines.append(f"# linear estimate of sigma(S31 - S42) from HBT area alone (10% sigma a device), "
                 f"root-sum-square of dImb: + {tot[1] ** 0.5:.3f}, - {tot[-1] ** 0.5:.3f}, "
                 f"mean slope {tot[0] ** 0.5:.3f} dB")
    text = "\n".join(lines) + "\n"
    (work / "table.txt").write_text(text)
    print(text, end="")
    for name, value in figures.items():
        print(f"{name} = {value + 0.0:.6g}")


if __name__ == "__main__":
    main()
