"""Per-device area sensitivity of the two halves' gain at 140 GHz (design review 9).

    python3 -m hogdband.sensitivity [--cells cells] [--out build/area_sens] [--delta 0.1] [--nx] [-j 4]

For each HBT of hogdband (Q1p, Q1n, Q2p, Q2n of stages 1, 2, 3, and Qref of lna_bias),
one run at tt, 2.5 V, 27 C with that device alone at (1 + delta) area, against a run with
every device at nominal. Prints dB|S31|, dB|S42| and the imbalance dB|S31| - dB|S42|
(signed) at 140 GHz, and their change per +10% area, and the device's collector current.

How area is changed: the kit's mismatch model is the typical npn13G2 subcircuit with the
VBIC instance parameter area=qarea (qarea = agauss(1, 0.1), one draw an instance;
models/sg13g2_hbt_mod_mismatch.lib). The script copies that typical subcircuit from the
kit as npn13G2_a with area={qarea}, so a device is scaled exactly as a mismatch draw
scales it (currents, junction capacitances, resistances; Rsub/Csub unscaled). --nx uses
the kit's Nx (Nx*(1+delta) on the typical npn13G2) instead; at Nx=2, +10% both give IC
and the 140 GHz Y-parameters within 0.5% of each other.

The cells are copied to the run folder; stage 3 gets its own copy of stage_gain and
lna_gain (stage_gain_s3, lna_gain_s3) so that its devices can be changed apart from
stage 2's. The deck is benches/imbalance.sp with the kit's typical models (the lines that
`signoff sim` writes at tt) and the leaf cells included. One thread per ngspice run.
"""
import argparse
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .figures import _at, db
from .touchstone import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ("lna_bias", "lna_input", "lna_gain", "lna_cbdiv")
HBT = re.compile(r"^(x\w+)(\s+\S+\s+\S+\s+\S+\s+\S+\s+)npn13G2\s+Nx=(\S+)\s*$", re.I | re.M)
TAG = {"lna_bias": "ref", "lna_input": "s1", "lna_gain": "s2", "lna_gain_s3": "s3"}


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech"


def spiceinit(folder):
    """The start-up file that signoff writes for ihp-sg13g2 (its osdi models)."""
    osdi = sorted((kit() / "ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {p}" for p in osdi] + [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def header():
    """The model lines of a signoff run at tt (no mismatch), 27 C, 2.5 V."""
    m = kit() / "ngspice/models"
    libs = [("cornerMOSlv", "mos_tt"), ("cornerMOShv", "mos_tt"), ("cornerRES", "res_typ"),
            ("cornerCAP", "cap_typ"), ("cornerHBT", "hbt_typ"), ("cornerDIO", "dio_tt")]
    lines = [f".lib {m}/{f}.lib {s}" for f, s in libs] + [f".include {m}/sg13g2_bondpad.lib"]
    return "\n".join(lines + [".temp 27", ".param vdd=2.5"]) + "\n"


def area_model():
    """The kit's typical npn13G2 subcircuit as npn13G2_a, with the mismatch model's area=qarea."""
    text = (kit() / "ngspice/models/sg13g2_hbt_mod.lib").read_text(errors="replace")
    sub = re.search(r"^\.subckt npn13G2 c b e bn.*?^\.ends npn13G2\s*$", text, re.M | re.S)[0]
    sub = re.sub(r"^\.subckt npn13G2 c b e bn.*$", ".subckt npn13G2_a c b e bn", sub, count=1, flags=re.M)
    sub = re.sub(r"^\+selft=1", "+selft=1 qarea=1", sub, count=1, flags=re.M)
    sub, n = re.subn(r"^(Qnpn13G2 .* m=1)\s*$", r"\1 area={qarea}", sub, count=1, flags=re.M)
    assert n == 1, "kit's npn13G2 device line not found"
    return re.sub(r"^\.ends npn13G2\s*$", ".ends npn13G2_a", sub, flags=re.M) + "\n"


def prepare(cells, work, nx):
    """Copy the cells, split stage 3 from stage 2, and give every HBT its own area parameter."""
    dst = work / "cells"
    shutil.copytree(cells, dst)
    for name in ("lna_gain", "stage_gain"):
        text = (dst / f"{name}.spice").read_text()
        text = re.sub(r"\b(stage_gain|lna_gain)\b", r"\1_s3", text)
        (dst / f"{name}_s3.spice").write_text(text)
    top = (dst / "hogdband.spice").read_text()
    top, n = re.subn(r"^(xs3 .*)\bstage_gain\b", r"\1stage_gain_s3", top, flags=re.M)
    assert n == 1, "xs3 stage_gain not found in hogdband.spice"
    (dst / "hogdband.spice").write_text(top)
    devices = {}
    for leaf in TAG:
        path = dst / f"{leaf}.spice"
        text = path.read_text()
        def sub(m):
            name = f"{TAG[leaf]}_{m[1][1:].lower()}"
            devices[name] = float(m[3])
            if nx:
                return f"{m[1]}{m[2]}npn13G2 Nx={{nx_{name}}}"
            return f"{m[1]}{m[2]}npn13G2_a Nx={m[3]} qarea={{qa_{name}}}"
        path.write_text(HBT.sub(sub, text))
    (work / "npn_area.lib").write_text(area_model())
    return devices


def deck(work, bench, devices, nx, changed, delta):
    """The bench with models, every cell, and the areas; the changed device at 1 + delta."""
    title, body = bench.read_text().split("\n", 1)
    body = body.replace(".include cells/", f".include {work}/cells/")
    params = []
    for name, n in devices.items():
        scale = 1 + delta if name == changed else 1
        params.append(f".param nx_{name}={n * scale:g}" if nx else f".param qa_{name}={scale:g}")
    cells = [f".include {work}/cells/{c}.spice" for c in (*LEAVES, "lna_gain_s3", "stage_gain_s3")]
    body = "\n".join([title, header() + f".include {work}/npn_area.lib", *params, *cells, body])
    # Collector current of every HBT from the operating point, before the .sp
    ic = [f"@q.{inst(name)}.qnpn13g2[ic]" for name in devices]
    op = "op\nwrdata op_ic.txt " + " ".join(ic) + "\n"
    return body.replace("sp lin", op + "sp lin", 1)


def inst(name):
    stage, dev = name.split("_", 1)
    return "xdut.xbias.x" + dev if stage == "ref" else f"xdut.x{stage}.xcore.x{dev}"


def run(work, bench, devices, nx, changed, delta):
    folder = work / (f"{changed}_{'plus' if delta > 0 else 'minus'}" if changed else "nominal")
    folder.mkdir()
    (folder / "run.sp").write_text(deck(work, bench, devices, nx, changed, delta))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(work), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=1800)
    (folder / "run.log").write_text(r.stdout + r.stderr)
    if r.returncode or re.search(r"^\s*(error|fatal)\b", r.stdout + r.stderr, re.I | re.M):
        raise RuntimeError(f"ngspice failed in {folder}, see run.log")
    f, S = read_wrdata(folder / "sp_band.txt", 4)
    k = _at(f, 140e9)
    s31, s42 = (db(S[k, i, j]) for i, j in ((2, 0), (3, 1)))
    ic = np.loadtxt(folder / "op_ic.txt", skiprows=1).ravel()[1:]
    return float(s31), float(s42), dict(zip(devices, ic))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cells", default=str(ROOT / "cells"))
    ap.add_argument("--bench", default=str(ROOT / "benches/imbalance.sp"))
    ap.add_argument("--out", default=str(ROOT / "build/area_sens"))
    ap.add_argument("--delta", type=float, default=0.1)
    ap.add_argument("--nx", action="store_true", help="scale Nx instead of the VBIC area")
    ap.add_argument("-j", type=int, default=4)
    a = ap.parse_args()
    work = Path(a.out).resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    spiceinit(work)
    devices = prepare(Path(a.cells), work, a.nx)
    jobs = [(None, 0.0)] + [(d, sgn * a.delta) for d in devices for sgn in (1, -1)]
    with ThreadPoolExecutor(a.j) as pool:
        res = dict(zip(jobs, pool.map(lambda j: run(work, Path(a.bench), devices, a.nx, *j), jobs)))
    s31_0, s42_0, ic0 = res[None, 0.0]
    per = 0.1 / a.delta
    lines = [f"# hogdband area sensitivity at 140 GHz, tt, 2.5 V, 27 C: one device at +-{a.delta:.0%} area "
             f"({'Nx' if a.nx else 'VBIC area, as the mismatch model'}), changes in dB per 10% area",
             f"# nominal: dB S31 {s31_0:.4f}, dB S42 {s42_0:.4f}, imbalance (S31 - S42) {s31_0 - s42_0:+.4f} dB",
             f"# +: the change for +{a.delta:.0%}; -: the change for -{a.delta:.0%}, sign flipped (equal to + if linear)",
             f"{'device':<12} {'IC0 mA':>7} {'dIC+ %':>7} {'dS31+':>7} {'dS42+':>7} {'dImb+':>7} {'dImb-':>7}"]
    tot = {1: 0.0, -1: 0.0, 0: 0.0}
    for d in devices:
        (s31, s42, ic), (m31, m42, _) = res[d, a.delta], res[d, -a.delta]
        dimb = ((s31 - s42) - (s31_0 - s42_0)) * per
        mimb = -((m31 - m42) - (s31_0 - s42_0)) * per
        tot[1] += dimb ** 2
        tot[-1] += mimb ** 2
        tot[0] += ((dimb + mimb) / 2) ** 2
        lines.append(f"{d:<12} {ic0[d] * 1e3:7.3f} {(ic[d] / ic0[d] - 1) * 100 * per:7.2f} "
                     f"{(s31 - s31_0) * per:7.3f} {(s42 - s42_0) * per:7.3f} {dimb:7.3f} {mimb:7.3f}")
    lines.append(f"# linear estimate of sigma(S31 - S42) from HBT area alone (10% sigma a device), "
                 f"root-sum-square of dImb: + {tot[1] ** 0.5:.3f}, - {tot[-1] ** 0.5:.3f}, mean slope {tot[0] ** 0.5:.3f} dB")
    text = "\n".join(lines) + "\n"
    (work / "table.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
