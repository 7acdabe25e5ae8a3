"""Gain set by iref: the figures of `make iref-steps` at each step of the reference's law.

    python3 -m hogdband.irefsteps RUN [--steps 0.25,0.5,0.75,1] [--corner tt]

RUN is the folder of `signoff sim signoff/hogdband.toml model power --at ireffac=...`
(build/signoff/iref_steps). At each step it reads the model bench's record (model.json:
the whole amplifier's Sdd21 at 140 GHz and NF at 140 GHz from its own .sp and .noise, the
model chain's OP1dB and input P1dB, and its stages' compression fits' largest misfit) and the power bench's figures (its run.log: the supply power pdc_mw and
the reference current iref_a it drove). Prints the table. Stops with an error, having
written nothing, where the run lacks a step or a corner, a step is asked twice, or a
corner is not one of the locked corners (signoff/hogdband.limits.toml).
"""
import argparse
import json
import re
from pathlib import Path

from .corners import locked_corners

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?=\s|$)", re.M)
FOLDER = re.compile(r"(\w+?)_ireffac_([\d.]+)_temp_")


def _folders(bench_dir, corner):
    """{step: run folder} of one bench at corner."""
    if not bench_dir.is_dir():
        raise FileNotFoundError(f"{bench_dir} is missing: run `make iref-steps`")
    out = {}
    for d in bench_dir.iterdir():
        m = FOLDER.match(d.name)
        if m and m[1] == corner:
            out[float(m[2])] = d
    return out


def read_steps(run, steps, corner="tt"):
    """[{step, iref_ma, s21_db, nf_db, op1db_dbm, ip1db_dbm, misfit_db, pdc_mw}] in the order
    of steps; misfit_db is the larger of the two stages' compression fits' largest misfit."""
    names = [c["name"] for c in locked_corners()]
    if corner not in names:
        raise ValueError(f"corner {corner!r} is not one of the locked corners {names}")
    if len(set(steps)) != len(steps):
        raise ValueError(f"steps {steps}: a step is asked twice")
    run = Path(run) / "spec"
    model, power = _folders(run / "model", corner), _folders(run / "power", corner)
    out = []
    for s in steps:
        if s not in model or s not in power:
            have = sorted(set(model) & set(power))
            raise ValueError(f"{run}: no run at ireffac={s:g} at {corner} (the run has {have})")
        fig = json.loads((model[s] / "model.json").read_text())["figures"]
        log = (power[s] / "run.log").read_text()
        pw = {m[1]: float(m[2]) for m in FIGURE.finditer(log)}
        missing = [k for k in ("pdc_mw", "iref_a") if k not in pw]
        if missing:
            raise ValueError(f"{power[s] / 'run.log'}: no {', '.join(missing)}")
        out.append({"step": s, "iref_ma": pw["iref_a"] * 1e3, "s21_db": fig["s21_amp_db"],
                    "nf_db": fig["nf_amp_db"], "op1db_dbm": fig["op1db_dbm"], "ip1db_dbm": fig["ip1db_dbm"],
                    "misfit_db": max(fig["s1_compression_misfit_db"], fig["s2_compression_misfit_db"]),
                    "pdc_mw": pw["pdc_mw"]})
    return out


def table(recs):
    out = ["| iref / law | iref at 27 C | Sdd21 at 140 GHz | NF at 140 GHz | OP1dB, model | input P1dB, model "
           "| model's compression fit, largest misfit | supply power |", "|---|---|---|---|---|---|---|---|"]
    for r in recs:
        out.append(f"| {r['step']:g} | {r['iref_ma']:.3f} mA | {r['s21_db']:.2f} dB | {r['nf_db']:.2f} dB | "
                   f"{r['op1db_dbm']:.2f} dBm | {r['ip1db_dbm']:.2f} dBm | {r['misfit_db']:.2f} dB | {r['pdc_mw']:.2f} mW |")
    return "\n".join(out)


def parse_steps(text):
    try:
        return [float(x) for x in text.split(",")]
    except ValueError:
        raise SystemExit(f"--steps {text!r}: not a list of numbers") from None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("run")
    ap.add_argument("--steps", default="0.25,0.5,0.75,1")
    ap.add_argument("--corner", default="tt")
    a = ap.parse_args(argv)
    print(table(read_steps(a.run, parse_steps(a.steps), a.corner)))


if __name__ == "__main__":
    main()
