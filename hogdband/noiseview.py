"""The noise two-port view: the whole amplifier's noise parameters across 120 to 160 GHz.

A command bench of the sign-off configuration (noise_view in signoff/hogdband.toml;
design review R25):

    python3 -m hogdband.noiseview [-j 2]

It runs once for each corner, where signoff says; models, temperature, vdd and the
corner's parameters come from $SIGNOFF_HEADER, the leaf cells (extracted where drawn)
from $SIGNOFF_NETLIST, the lines and the levels above the leaves from cells/. Every file
it writes is in $SIGNOFF_DIR. Runs, each a plain deck of benches/ in its own folder:

- src_K (K = 0 .. len(SOURCES) - 1) and heldout: benches/noise_view.sp, the whole
  amplifier's .noise from 120 to 160 GHz in 1 GHz steps from a differential source
  rsrc + j (w lsrc - 1 / (w csrc)), the series L or C split between the halves. SOURCES
  and HELD_OUT are the impedances at 140 GHz; the knobs are set there, so each source's
  reactance moves with frequency, and the fit takes zs(f) from the knobs as written;
- noise: benches/noise.sp, the noise bench itself (100 ohm, 140 GHz), the signed-off NF;
- sparam: benches/sparam.sp, the sparam bench itself (four-port, its own sweep).

At each frequency the noise parameters (Fmin, Rn, Yopt) are fitted by least squares to
F(zs) of the SOURCES runs (hogdband.model.fit_noise, the model's fit), with

    F = 1 + vn,in^2 / (4 k 290 K Re zs),
    F = Fmin + Rn / Gs |Ys - Yopt|^2,   Ys = 1 / zs = Gs + j Bs,

and the held-out run, left out of the fit, is F's check. The view, hogdband_noise.s2p,
is the differential two-port Sdd (100 ohm) with the noise block (NFmin dB, Gamma_opt
referred to 100 ohm, Rn / 100 ohm), both at the same frequencies, 120 to 160 GHz in 1 GHz
steps: Sdd is taken from the sparam bench's sweep at exactly those points (write_view), so
a reader such as scikit-rf, which puts the noise on the S block's frequencies, finds no
point without noise parameters (design review R36; the four-port views,
hogdband_CORNER.s4p, keep the bench's 1 to 300 GHz); beside it
hogdband_noise.json holds the corner, the impedances, every run's F, the fitted
parameters, the held-out check, the fits' misfits and the figures. It prints, as
`name = value`: nf_100_fit_db (the fit at 100 ohm, 140 GHz), nf_140_db (the noise bench),
nf_fit_error_db (their difference's magnitude), heldout_error_db (the held-out F's
largest misfit over the band), heldout_140_error_db, fmin_140_db, rn_140_ohm,
gopt_140_mag, noise_misfit_db (the fits' largest misfit over the band). Exits non-zero
when a run fails or a fit is undecided (Rn or Gopt^2 not positive).

With --from RUN --corner NAME --out DIR it writes no run: it copies the view of corner
NAME from RUN (a `signoff sim ... noise_view --out RUN` folder) to
DIR/hogdband_noise_NAME.s2p and .json, after checking that NAME is a corner of the
configuration, that its run folder holds both files, and that the Touchstone reads back
(hogdband.touchstone) with the JSON's corner and noise parameters and its S block at its
noise block's frequencies. A bad input stops with
a clear error and writes nothing (`make noise-view`).
"""
import argparse
import json
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import model, spice
from .corners import locked_corners
from .files import temporary_beside, write_atomic
from .figures import _at, print_figures
from .mixedmode import mixed_mode
from .noise import nf_db
from .post import four_port
from .touchstone import NoiseBlock, TouchstoneError, read_touchstone, read_wrdata_vectors, write_touchstone

Z0 = model.Z_DIFF                           # the view's reference, 100 ohm differential
F140 = 140e9
# The noise sweep of benches/noise_view.sp (lin 41 120G 160G).
BAND = np.linspace(120e9, 160e9, 41)
# Differential source impedances of the fit at 140 GHz [ohm]: around 100 ohm, real parts
# 50 to 200 ohm, reactances of both signs, so that (1, Gs, Bs, Gs^2 + Bs^2) stay
# independent at every frequency of the band (the L's reactance scales with f, the C's
# with 1 / f: +86 to +114 and -117 to -88 ohm for the +-100 ohm pair).
SOURCES = [100, 50, 200, 100 + 100j, 100 - 100j, 60 + 50j, 160 - 80j, 150 + 70j]
# Left out of the fit: inside the fitted points' spread, on neither axis.
HELD_OUT = 75 - 40j
MISFIT_DB = 0.05         # a fit off its own points by more: not a noisy two-port, undecided
VIEW = "hogdband_noise"  # the view's file names in the run folder (.s2p, .json)


def source_knobs(zs):
    """benches/noise_view.sp's knobs {rsrc, lsrc, csrc} (as written into the deck) for
    a source of impedance zs at 140 GHz: a series L for a positive reactance, a series C
    for a negative one; the other is left at 1 fH or 1 nF (a few milliohm)."""
    w = 2 * np.pi * F140
    x = complex(zs).imag
    lsrc = x / w if x > 0 else 1e-15
    csrc = 1 / (w * -x) if x < 0 else 1e-9
    return {"rsrc": f"{complex(zs).real:.6g}", "lsrc": f"{lsrc:.6g}", "csrc": f"{csrc:.6g}"}


def source_impedance(knobs, f):
    """zs(f) [ohm] of the source the knobs describe: rsrc + j (w lsrc - 1 / (w csrc))."""
    w = 2 * np.pi * np.asarray(f, float)
    r, l, c = (float(knobs[k]) for k in ("rsrc", "lsrc", "csrc"))
    return r + 1j * (w * l - 1 / (w * c))


def read_factor(folder, knobs):
    """Noise factor F over BAND of one noise_view run (its noise.txt)."""
    v = read_wrdata_vectors(Path(folder) / "noise.txt")
    f = np.real(v["frequency"])
    if len(f) != len(BAND) or not np.allclose(f, BAND, rtol=1e-9):
        raise RuntimeError(f"{folder}: the noise sweep is not 120 to 160 GHz in 1 GHz steps")
    vn = np.real(v["inoise_spectrum"])
    return 10 ** (nf_db(vn, r_source=float(knobs["rsrc"])) / 10)


def gamma(z, z0=Z0):
    """Reflection coefficient of z referred to z0."""
    return (z - z0) / (z + z0)


def fit_band(zs, F):
    """The noise parameters at each frequency of BAND fitted to F [n sources, nf] from
    source impedances zs [n sources, nf]: ([NoiseParams], [misfit dB]). An undecided fit
    (model.fit_noise refuses it, or it misses its own points by over MISFIT_DB) raises
    RuntimeError naming the frequency."""
    params, misfits = [], []
    for k, fk in enumerate(BAND):
        try:
            p, misfit = model.fit_noise(zs[:, k], F[:, k])
        except ValueError as e:
            raise RuntimeError(f"noise fit undecided at {fk / 1e9:g} GHz: {e}") from None
        if misfit > MISFIT_DB:
            raise RuntimeError(f"noise fit undecided at {fk / 1e9:g} GHz: it misses its own "
                               f"points by {misfit:.3f} dB (over {MISFIT_DB} dB)")
        params.append(p)
        misfits.append(misfit)
    return params, misfits


def noise_block(params):
    """The Touchstone noise block of fitted parameters over BAND (referred to Z0)."""
    return NoiseBlock(f=BAND, nfmin_db=np.array([10 * np.log10(p.fmin) for p in params]),
                      gamma_opt=np.array([gamma(1 / p.yopt) for p in params]),
                      rn=np.array([p.rn for p in params]))


def view_sdd(f_s, S4, f):
    """Sdd [len(f), 2, 2] of the four-port (f_s, S4) at each frequency of f, each an exact
    point of the sweep (hogdband.figures._at, never an interpolation); RuntimeError names
    the first frequency that is not in the sweep."""
    try:
        idx = [_at(f_s, fk) for fk in f]
    except ValueError as e:
        raise RuntimeError(f"the four-port cannot give the view's S block: {e}") from None
    return mixed_mode(np.asarray(S4)[idx])["dd"]


def write_view(path, f_s, S4, block):
    """The view at path: Sdd of the four-port (f_s, S4) at the noise block's frequencies
    (view_sdd), 100 ohm, with the noise block, written whole or not at all."""
    write_touchstone(path, block.f, view_sdd(f_s, S4, block.f), z0=Z0, unit="GHz", noise=block)


def _number(text):
    """A sign-off variable as a float (None when unset)."""
    return None if text is None else float(text)


def bench(jobs_at_once):
    """The command bench: runs, fits, the view and its JSON in $SIGNOFF_DIR."""
    work, header, netlist = spice.signoff_env()
    benches = spice.ROOT / "benches"
    knobs = [source_knobs(z) for z in SOURCES]
    held_knobs = source_knobs(HELD_OUT)
    jobs = {f"src_{k}": (benches / "noise_view.sp", kn) for k, kn in enumerate(knobs)}
    jobs["heldout"] = (benches / "noise_view.sp", held_knobs)
    jobs["noise"] = (benches / "noise.sp", {})
    jobs["sparam"] = (benches / "sparam.sp", {})
    for name in (f"{VIEW}.s2p", f"{VIEW}.json"):
        (work / name).unlink(missing_ok=True)

    def one(name):
        deck, params = jobs[name]
        spice.run(work / name, spice.deck(deck, header, netlist, params))

    with ThreadPoolExecutor(jobs_at_once) as pool:
        list(pool.map(one, jobs))

    zs = np.array([source_impedance(kn, BAND) for kn in knobs])
    F = np.array([read_factor(work / f"src_{k}", kn) for k, kn in enumerate(knobs)])
    params, misfits = fit_band(zs, F)
    z_held = source_impedance(held_knobs, BAND)
    F_held = read_factor(work / "heldout", held_knobs)
    F_held_fit = np.array([p.factor(z) for p, z in zip(params, z_held)])
    held_err = np.abs(10 * np.log10(F_held_fit / F_held))

    vn = np.real(read_wrdata_vectors(work / "noise" / "noise.txt")["inoise_spectrum"])
    if len(vn) != 1:
        raise RuntimeError("noise: expected one point at 140 GHz")
    k = _at(BAND, F140)
    p140 = params[k]
    fig = {"nf_100_fit_db": float(10 * np.log10(p140.factor(100.0))),
           "nf_140_db": float(nf_db(vn[0]))}
    fig["nf_fit_error_db"] = abs(fig["nf_100_fit_db"] - fig["nf_140_db"])
    fig["heldout_error_db"] = float(held_err.max())
    fig["heldout_140_error_db"] = float(held_err[k])
    fig["fmin_140_db"] = float(10 * np.log10(p140.fmin))
    fig["rn_140_ohm"] = p140.rn
    fig["gopt_140_mag"] = float(abs(gamma(1 / p140.yopt)))
    fig["noise_misfit_db"] = float(max(misfits))

    f_s, S4 = four_port(work / "sparam")
    block = noise_block(params)
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER"), "vdd": _number(os.environ.get("SIGNOFF_VDD")),
        "temp": _number(os.environ.get("SIGNOFF_TEMP")), "z0_ohm": Z0,
        "f_ghz": (BAND / 1e9).tolist(),
        "sources": [{"zs_140_ohm": [complex(z).real, complex(z).imag], "knobs": kn,
                     "zs_ohm": [[z.real, z.imag] for z in zs[i]], "f": F[i].tolist()}
                    for i, (z, kn) in enumerate(zip(SOURCES, knobs))],
        "heldout": {"zs_140_ohm": [HELD_OUT.real, HELD_OUT.imag], "knobs": held_knobs,
                    "zs_ohm": [[z.real, z.imag] for z in z_held],
                    "f_sim": F_held.tolist(), "f_fit": F_held_fit.tolist(),
                    "error_db": held_err.tolist()},
        "fit": {"fmin": [p.fmin for p in params], "nfmin_db": block.nfmin_db.tolist(),
                "rn_ohm": block.rn.tolist(), "yopt_s": [[p.yopt.real, p.yopt.imag] for p in params],
                "gopt": [[g.real, g.imag] for g in block.gamma_opt], "misfit_db": misfits},
        "noise_bench": {"nf_140_db": fig["nf_140_db"], "zs_ohm": 100.0, "f_ghz": 140.0},
        "figures": fig,
    }
    # Both files from finished numbers, each written whole and renamed into place; the
    # view goes again if its JSON cannot be written, so there is both or neither.
    view = work / f"{VIEW}.s2p"
    write_view(view, f_s, S4, block)
    try:
        write_atomic(work / f"{VIEW}.json", json.dumps(record, indent=1))
    except BaseException:
        view.unlink(missing_ok=True)
        raise
    print_figures(fig)


def collect(run, corner, out):
    """Copy corner's view from the run folder run to out/hogdband_noise_CORNER.{s2p,json},
    after checking it; SystemExit with a clear message (and nothing written) otherwise."""
    corners = [c["name"] for c in locked_corners()]
    if corner not in corners:
        raise SystemExit(f"noise view: unknown corner {corner!r}; the configuration's corners "
                         f"are {', '.join(corners)}")
    base = Path(run) / "spec" / "noise_view"
    folders = sorted(d for d in base.glob("*") if d.is_dir()
                     and (d.name == corner or d.name.startswith(f"{corner}_")))
    if len(folders) != 1:
        raise SystemExit(f"noise view: {base} has {len(folders)} run folders of corner "
                         f"{corner!r} (need one); run `make noise-view`")
    s2p, js = folders[0] / f"{VIEW}.s2p", folders[0] / f"{VIEW}.json"
    for path in (s2p, js):
        if not path.is_file():
            raise SystemExit(f"noise view: {path} is missing (did the run at {corner} fail? "
                             f"see {folders[0] / 'command.log'})")
    try:
        f, _, z0, block = read_touchstone(s2p, noise=True)
        record = json.loads(js.read_text())
    except (TouchstoneError, ValueError) as e:
        raise SystemExit(f"noise view: {e}") from None
    if block is None:
        raise SystemExit(f"noise view: {s2p} has no noise block")
    if len(f) != len(block.f) or not np.allclose(f, block.f, rtol=1e-9):
        raise SystemExit(f"noise view: {s2p}'s S block ({f[0] / 1e9:g} to {f[-1] / 1e9:g} GHz, {len(f)} points) "
                         f"is not at its noise block's frequencies ({block.f[0] / 1e9:g} to "
                         f"{block.f[-1] / 1e9:g} GHz, {len(block.f)} points); run `make noise-view` again")
    if record.get("corner") != corner:
        raise SystemExit(f"noise view: {js} is of corner {record.get('corner')!r}, not {corner!r}")
    if z0 != Z0 or not np.allclose(block.rn, record["fit"]["rn_ohm"], rtol=1e-9):
        raise SystemExit(f"noise view: {s2p} and {js} disagree")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    done = []
    try:
        for src, suffix in ((s2p, ".s2p"), (js, ".json")):
            dest = out / f"{VIEW}_{corner}{suffix}"
            tmp = temporary_beside(dest)
            shutil.copyfile(src, tmp)
            done.append((tmp, dest))
        for tmp, dest in done:
            os.replace(tmp, dest)
            print(f"wrote {dest}")
    finally:
        for tmp, _ in done:
            Path(tmp).unlink(missing_ok=True)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("-j", type=int, default=2, help="ngspice runs at once (each one thread)")
    ap.add_argument("--from", dest="run", help="copy a view from this run folder (no runs)")
    ap.add_argument("--corner", help="with --from: the corner whose view is copied")
    ap.add_argument("--out", help="with --from: the folder the view is copied to")
    a = ap.parse_args(argv)
    if a.run is not None or a.corner is not None or a.out is not None:
        if None in (a.run, a.corner, a.out):
            ap.error("--from, --corner and --out go together")
        collect(a.run, a.corner, a.out)
        return
    try:
        bench(a.j)
    except (RuntimeError, TouchstoneError) as e:
        sys.exit(f"noise view: {e}")


if __name__ == "__main__":
    main()
