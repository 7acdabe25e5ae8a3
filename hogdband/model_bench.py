"""The model bench: the stages' simulations at one corner, the model, and the whole amplifier.

A command bench of the sign-off configuration (model in signoff/hogdband.toml):

    python3 -m hogdband.model_bench [-j 2] [--check]

It runs once for each corner, where signoff says; models, temperature, vdd and the corner's
parameters come from $SIGNOFF_HEADER, the leaf cells (extracted where drawn) from
$SIGNOFF_NETLIST, the lines and the levels above the leaves from cells/. Every file it
writes is in $SIGNOFF_DIR. Stage 3 is the gain stage's cell, so its runs are stage 2's.

Runs (each a plain deck of benches/, in its own folder):
- stage_input, stage_gain: the stage benches' .sp (their four-port, 1 to 300 GHz);
- noise_s1_K, noise_s2_K: benches/model_noise.sp, the stage's .noise at 140 GHz from the
  source impedances SOURCES;
- power_s1_K, power_s2_K: benches/model_power.sp, the stage's 140 GHz transient at the
  input levels LEVELS;
- sparam, noise: the whole amplifier's sparam and noise benches, for the comparison.

It prints, as `name = value`: s21_140_db (the model's Sdd21 at 140 GHz), s21_amp_db (the
whole amplifier's transistors), s21_error_db (the magnitude of their difference),
nf_140_db (the model), nf_amp_db and nf_error_db, op1db_dbm and ip1db_dbm (the model's
chain), and per stage (s1, s2) s21_140_db, nf_140_db, fmin_db, rn_ohm, op1db_dbm, the noise
fit's and the compression fit's largest misfit (dB), ss_error_db (the transient's
small-signal gain against the .sp's) and settle_db (the fundamental over the last 10
cycles against the last 20, the largest over the levels). It writes model.json (every figure, the stages'
noise parameters, compression laws and power sweeps, and the chain's Pout against Pin),
model.s4p (the cascade) and, from the runs, stage_input.s4p, stage_gain.s4p and
hogdband.s4p (the whole amplifier). Exits non-zero when a run fails or a fit is undecided.

With --check (the bench model_check, `make model-check`; too long for every landing) it
also runs the whole amplifier's 140 GHz transient at AMP_LEVELS and prints its own OP1dB
(op1db_amp_dbm, interpolated between the levels where its gain falls through 1 dB under
that of the lowest level) and op1db_error_db, the model's OP1dB less it.
"""
import argparse
import json
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from . import model, spice
from .figures import _at, db, print_figures
from .mixedmode import mixed_mode
from .noise import nf_db
from .post import four_port
from .touchstone import read_wrdata_vectors, write_touchstone

W140 = 2 * np.pi * 140e9
# Differential source impedances of the noise fit at 140 GHz [ohm]: around 100 ohm, with
# real parts a factor of two either way and reactances of +-100 ohm.
SOURCES = [100, 50, 200, 100 + 100j, 100 - 100j]
# Available input power of each stage's transient [dBm]: from small signal to past its
# 1 dB point at every corner (the input stage compresses at a higher input).
LEVELS = {1: [-40, -20, -15, -10, -7, -4, -1, 2, 5],
          2: [-40, -25, -20, -16, -13, -10, -7, -4, -1, 2]}
# The whole amplifier's levels for --check: around the chain's 1 dB point at every corner.
AMP_LEVELS = [-50, -35, -30, -27, -24, -21, -18, -15, -12]
STAGE_BENCH = {1: "stage_input", 2: "stage_gain"}
# The chain: stage 1, then the gain stage twice.
CHAIN = (1, 2, 2)
CYCLES, LAST = 40, 10          # transient length and the cycles the fundamental is taken over
POINTS = 64                    # points a cycle (benches/model_power.sp)


def source_params(zs):
    """model_noise.sp's knobs for a source impedance zs at 140 GHz."""
    x = zs.imag
    lsrc = x / W140 if x > 0 else 1e-15
    csrc = 1 / (W140 * -x) if x < 0 else 1e-9
    return {"rsrc": f"{zs.real:g}", "lsrc": f"{lsrc:.6g}", "csrc": f"{csrc:.6g}"}


def fundamental(path):
    """Differential output's fundamental amplitude [V] over the last LAST cycles."""
    v = read_wrdata_vectors(path)
    t = np.real(v["time"] if "time" in v else next(iter(v.values())))
    vd = np.real(v["v(out_p)"] - v["v(out_n)"])
    n = CYCLES * POINTS + 1
    if len(t) != n or not np.allclose(np.diff(t), t[1] - t[0], rtol=1e-6, atol=1e-18):
        raise RuntimeError(f"{path}: expected {n} uniform points, got {len(t)}")

    def amplitude(cycles):
        w = vd[(CYCLES - cycles) * POINTS:CYCLES * POINTS]
        return 2 * abs(np.sum(w * np.exp(-2j * np.pi * np.arange(len(w)) / POINTS))) / len(w)
    return amplitude(LAST), amplitude(2 * LAST)


def amp_op1db(pin_dbm, pout_dbm):
    """Output power [dBm] where the gain falls 1 dB under that of the lowest level: the
    gain's fall against Pin (dB) interpolated by a monotone cubic (PCHIP) through the
    levels, its crossing of -1 dB solved for."""
    pin = np.asarray(pin_dbm, float)
    gain = np.asarray(pout_dbm, float) - pin
    drop = gain - gain[0]
    if drop.min() > -1.0:
        raise ValueError(f"the amplifier's sweep falls by {-drop.min():.2f} dB at most: no 1 dB point in it")
    i = int(np.flatnonzero(drop <= -1.0)[0])
    curve = PchipInterpolator(pin, drop)
    pin1 = brentq(lambda x: float(curve(x)) + 1.0, pin[i - 1], pin[i])
    return float(pin1 + gain[0] - 1.0)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("-j", type=int, default=2, help="ngspice runs at once (each one thread)")
    ap.add_argument("--check", action="store_true", help="also the whole amplifier's power sweep")
    a = ap.parse_args()
    work, header, netlist = spice.signoff_env()
    benches = spice.ROOT / "benches"
    jobs = {}
    for s, name in STAGE_BENCH.items():
        jobs[name] = (benches / f"{name}.sp", {})
        for k, zs in enumerate(SOURCES):
            jobs[f"noise_s{s}_{k}"] = (benches / "model_noise.sp", {"stage": s, **source_params(zs)})
        for k, level in enumerate(LEVELS[s]):
            jobs[f"power_s{s}_{k}"] = (benches / "model_power.sp", {"stage": s, "pin_dbm": level})
    if a.check:
        for k, level in enumerate(AMP_LEVELS):
            jobs[f"power_amp_{k}"] = (benches / "model_power.sp", {"stage": 0, "pin_dbm": level})
    jobs["sparam"] = (benches / "sparam.sp", {})
    jobs["noise"] = (benches / "noise.sp", {})

    # A run with --at ireffac=X (`make iref-steps`) runs every deck with the reference at X
    # times its law; each deck defines ireffac once (1, the law).
    ireffac = os.environ.get("SIGNOFF_IREFFAC")
    bias = {"ireffac": ireffac} if ireffac is not None else {}

    def one(name):
        bench, params = jobs[name]
        spice.run(work / name, spice.deck(bench, header, netlist, {**params, **bias}))

    # The longest first (the transients), so the pool ends together.
    order = sorted(jobs, key=lambda n: not n.startswith("power"))
    with ThreadPoolExecutor(a.j) as pool:
        list(pool.map(one, order))

    # Small signal: each stage's four-port, the cascade, the whole amplifier.
    S, freq = {}, {}
    for s, name in STAGE_BENCH.items():
        freq[s], S[s] = four_port(work / name)
        (work / name / "hogdband.s4p").rename(work / f"{name}.s4p")
    f = freq[1]
    if len(freq[2]) != len(f) or not np.allclose(freq[2], f, rtol=1e-9):
        raise RuntimeError("the stage benches' sweeps differ: the cascade needs one frequency grid")
    f_amp, S_amp = four_port(work / "sparam")
    (work / "sparam" / "hogdband.s4p").rename(work / "hogdband.s4p")
    S_chain = model.cascade(*(S[s] for s in CHAIN))
    write_touchstone(work / "model.s4p", f, S_chain)
    k, k_amp = _at(f, 140e9), _at(f_amp, 140e9)
    s21 = float(db(mixed_mode(S_chain[k])["dd"][1, 0]))
    s21_amp = float(db(mixed_mode(S_amp[k_amp])["dd"][1, 0]))
    fig = {"s21_140_db": s21, "s21_amp_db": s21_amp, "s21_error_db": abs(s21 - s21_amp)}

    # Noise: each stage's parameters from its five sources, then the chain.
    noise, record = {}, {"corner": os.environ.get("SIGNOFF_CORNER"), "vdd": os.environ.get("SIGNOFF_VDD"),
                         "temp": os.environ.get("SIGNOFF_TEMP"), "ireffac": float(ireffac or 1), "stages": {}}
    for s in STAGE_BENCH:
        F = []
        for kz, zs in enumerate(SOURCES):
            vn = np.real(read_wrdata_vectors(work / f"noise_s{s}_{kz}" / "noise.txt")["inoise_spectrum"])
            if len(vn) != 1:
                raise RuntimeError(f"noise_s{s}_{kz}: expected one point at 140 GHz")
            F.append(10 ** (nf_db(vn[0], r_source=zs.real) / 10))
        noise[s], misfit = model.fit_noise(SOURCES, F)
        fig[f"s{s}_nf_140_db"] = float(10 * np.log10(noise[s].factor(model.Z_DIFF)))
        fig[f"s{s}_fmin_db"] = float(10 * np.log10(noise[s].fmin))
        fig[f"s{s}_rn_ohm"] = noise[s].rn
        fig[f"s{s}_noise_misfit_db"] = misfit
        record["stages"][f"s{s}"] = {"noise": {"zs": [[z.real, z.imag] for z in map(complex, SOURCES)],
                                               "f": F, "fmin": noise[s].fmin, "rn": noise[s].rn,
                                               "yopt": [noise[s].yopt.real, noise[s].yopt.imag]}}
    dd = {s: mixed_mode(S[s][k])["dd"] for s in STAGE_BENCH}
    chain = model.chain_noise([(noise[s], model.abcd(dd[s])) for s in CHAIN])
    fig["nf_140_db"] = float(10 * np.log10(chain.factor(model.Z_DIFF)))
    vn_amp = np.real(read_wrdata_vectors(work / "noise" / "noise.txt")["inoise_spectrum"])
    fig["nf_amp_db"] = float(nf_db(vn_amp[0]))
    fig["nf_error_db"] = abs(fig["nf_140_db"] - fig["nf_amp_db"])

    # Compression: each stage's law from its transient, then the chain's.
    laws = {}
    for s in STAGE_BENCH:
        pin = 1e-3 * 10 ** (np.array(LEVELS[s], float) / 10)
        amps = [fundamental(work / f"power_s{s}_{kl}" / "tran.txt") for kl in range(len(pin))]
        pout = np.array([v1 ** 2 / (2 * model.Z_DIFF) for v1, _ in amps])
        settle = max(abs(20 * np.log10(v1 / v2)) for v1, v2 in amps)
        laws[s], misfit = model.fit_compression(pin, pout)
        fig[f"s{s}_s21_140_db"] = float(db(dd[s][1, 0]))
        fig[f"s{s}_ss_error_db"] = float(abs(10 * np.log10(laws[s].g) - db(dd[s][1, 0])))
        fig[f"s{s}_op1db_dbm"] = float(model.dbm(laws[s].op1db_w()))
        fig[f"s{s}_compression_misfit_db"] = misfit
        fig[f"s{s}_settle_db"] = float(settle)
        record["stages"][f"s{s}"]["compression"] = {
            "pin_dbm": LEVELS[s], "pout_dbm": model.dbm(pout).tolist(), "g_db": 10 * np.log10(laws[s].g),
            "psat_dbm": float(model.dbm(laws[s].psat)), "p": laws[s].p}
    gains = model.in_chain_gains([S[s][k] for s in CHAIN])
    chain_laws = [laws[s] for s in CHAIN]
    ip1, op1 = model.chain_op1db_w(chain_laws, gains)
    fig["op1db_dbm"] = float(model.dbm(op1))
    fig["ip1db_dbm"] = float(model.dbm(ip1))
    sweep = 1e-3 * 10 ** (np.arange(-60.0, float(model.dbm(ip1)) + 10.5, 0.5) / 10)
    record["chain"] = {"in_chain_gain_db": [float(10 * np.log10(g)) for g in gains],
                       "pin_dbm": model.dbm(sweep).tolist(),
                       "pout_dbm": model.dbm(model.chain_output(sweep, chain_laws, gains)).tolist()}
    if a.check:
        pout = [fundamental(work / f"power_amp_{kl}" / "tran.txt")[0] ** 2 / (2 * model.Z_DIFF)
                for kl in range(len(AMP_LEVELS))]
        pout_dbm = model.dbm(pout)
        fig["op1db_amp_dbm"] = amp_op1db(AMP_LEVELS, pout_dbm)
        fig["op1db_error_db"] = fig["op1db_dbm"] - fig["op1db_amp_dbm"]
        record["amplifier_power"] = {"pin_dbm": AMP_LEVELS, "pout_dbm": pout_dbm.tolist()}
    record["figures"] = fig
    (work / "model.json").write_text(json.dumps(record, indent=1))
    print_figures(fig)


if __name__ == "__main__":
    main()
