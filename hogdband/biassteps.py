"""The bias steps: stability of the chain and of each stage alone with iref at a fraction of its law.

A command bench of the sign-off configuration (bias_steps in signoff/hogdband.toml):

    python3 -m hogdband.biassteps [-j 2] [--steps 0.25,0.5,0.75,1]

Gain is set by the reference current (architecture, "Beyond the specification: modes and
views"): a user may run iref at 0.25, 0.5 or 0.75 times its law for less gain and power. No
bias state may oscillate, so at every step this bench runs the whole amplifier's sparam
bench and each stage's bench (stage_input, stage_gain: the stage alone with its own mirror
and divider) with ireffac at the step, and takes mu (Edwards-Sinsky) of Sdd and Scc over
each bench's whole sweep, 1 to 300 GHz, as the locked mu rows do. Models, vdd, temperature
and the corner's parameters come from $SIGNOFF_HEADER, the leaf cells from $SIGNOFF_NETLIST
(extracted where drawn), the levels above them from cells/; every file it writes is in
$SIGNOFF_DIR, one run folder a bench and step (BENCH_sTAG).

It prints, as `name = value`, for each step (TAG: the step without its point, 025 for 0.25,
1 for 1): mu_dd_chain_sTAG, mu_cc_chain_sTAG, mu_dd_input_sTAG, mu_cc_input_sTAG,
mu_dd_gain_sTAG, mu_cc_gain_sTAG and s21_140_db_sTAG (the chain's Sdd21 at 140 GHz); then
mu_min, the least of them all, the project row's figure. It writes bias_steps.json (the
steps and every figure). Exits non-zero when a run fails or a file is missing or garbled.
"""
import argparse
import json
from concurrent.futures import ThreadPoolExecutor

from . import spice
from .figures import print_figures, sparam_figures
from .post import four_port

# The steps of the law (architecture, "Beyond the specification: modes and views").
STEPS = (0.25, 0.5, 0.75, 1.0)
# Bench of each part, as the locked mu rows name them.
PARTS = {"chain": "sparam", "input": "stage_input", "gain": "stage_gain"}


def tag(step):
    """0.25 -> '025', 0.5 -> '05', 1 -> '1': a step in a figure's or folder's name."""
    return f"{step:g}".replace(".", "")


def parse_steps(text):
    """Steps from '0.25,0.5,...': each a fraction of the law, above 0 and at most 1 (this
    bench steps the gain down from the law; iref over its law is `make iref-sens`)."""
    try:
        steps = [float(x) for x in text.split(",")]
    except ValueError:
        raise SystemExit(f"--steps {text!r}: not a list of numbers") from None
    bad = [s for s in steps if not 0 < s <= 1]
    if bad or not steps:
        raise SystemExit(f"--steps {text!r}: each step must be above 0 and at most 1 (found {bad})")
    return steps


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("-j", type=int, default=2, help="ngspice runs at once (each one thread)")
    ap.add_argument("--steps", default=",".join(f"{s:g}" for s in STEPS))
    a = ap.parse_args()
    steps = parse_steps(a.steps)
    work, header, netlist = spice.signoff_env()
    benches = spice.ROOT / "benches"
    jobs = {f"{bench}_s{tag(s)}": (bench, s) for s in steps for bench in PARTS.values()}

    def one(name):
        bench, step = jobs[name]
        spice.run(work / name, spice.deck(benches / f"{bench}.sp", header, netlist, {"ireffac": f"{step:g}"}))

    with ThreadPoolExecutor(a.j) as pool:
        list(pool.map(one, jobs))

    fig = {}
    for s in steps:
        for part, bench in PARTS.items():
            d = sparam_figures(*four_port(work / f"{bench}_s{tag(s)}"))
            fig[f"mu_dd_{part}_s{tag(s)}"] = d["mu_dd_min"]
            fig[f"mu_cc_{part}_s{tag(s)}"] = d["mu_cc_min"]
            if part == "chain":
                fig[f"s21_140_db_s{tag(s)}"] = d["s21_140_db"]
    fig["mu_min"] = min(v for k, v in fig.items() if k.startswith("mu_"))
    (work / "bias_steps.json").write_text(json.dumps({"steps": steps, "figures": fig}, indent=1))
    print_figures(fig)


if __name__ == "__main__":
    main()
