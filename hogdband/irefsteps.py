"""Gain set by iref: the figures of `make iref-steps` at each step of the reference's law, at
three corners (design review R34).

    python3 -m hogdband.irefsteps RUN [--steps 0.25,0.5,0.75,1] [--corners tt,slow,fast]

RUN is the prefix of the run folders of `signoff sim signoff/hogdband.toml sparam noise power
--at ireffac=...`, one for each corner at its own supply and temperature (RUN.tt at 2.5 V,
27 C; RUN.slow at 2.375 V, 85 C; RUN.fast at 2.625 V, -20 C: build/signoff/iref_steps.CORNER).
At each step it reads what the benches printed: the sparam bench's post step (post.log:
Sdd21 at 140 GHz, the band's least from 132 to 148 GHz, the peak over 100 to 200 GHz with
its frequency and 3 dB width, Sdd11 at 140 GHz), the noise bench's (post.log: NF at
140 GHz) and the power bench's run.log (the supply power pdc_mw and the reference current
iref_a it drove). It prints the table, and the steps offered: those at which the band's
least stays within SPREAD_DB of Sdd21 at 140 GHz at every corner. It stops with an error,
having written nothing, where a corner's run or a step is missing, a step is asked twice, a
run is not at its corner's supply and temperature, a figure is missing, or a corner is not
one of the locked corners (signoff/hogdband.limits.toml).
"""
import argparse
import re
from pathlib import Path

from .corners import locked_corners

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?=\s|$)", re.M)
FOLDER = re.compile(r"(\w+?)_ireffac_([\d.]+)_temp_([-\d.]+)_vdd_([\d.]+)")
CORNERS = ("tt", "slow", "fast")
# The datasheet offers a step where the band's least is within this of Sdd21 at 140 GHz at
# every corner (design review R34).
SPREAD_DB = 3.0
# Each bench, the file its figures are printed in, and the figures read from it.
READS = {"sparam": ("post.log", ("s21_140_db", "s21_band_min_db", "peak_db", "peak_ghz", "bw3_ghz", "s11_140_db")),
         "noise": ("post.log", ("nf_140_db",)),
         "power": ("run.log", ("pdc_mw", "iref_a"))}


def _folders(bench_dir, corner):
    """{step: run folder} of one bench at corner, each checked against the corner's own
    supply and temperature."""
    if not bench_dir.is_dir():
        raise FileNotFoundError(f"{bench_dir} is missing: run `make iref-steps`")
    c = {x["name"]: x for x in locked_corners()}[corner]
    out = {}
    for d in bench_dir.iterdir():
        m = FOLDER.fullmatch(d.name)
        if not m or m[1] != corner:
            continue
        if float(m[3]) != float(c["temp"]) or float(m[4]) != float(c["vdd"]):
            raise ValueError(f"{d}: run at {m[4]} V, {m[3]} C, not at the corner's own "
                             f"{c['vdd']:g} V, {c['temp']:g} C")
        out[float(m[2])] = d
    return out


def read_steps(run, steps, corner="tt"):
    """[{step, iref_ma, s21_db, band_db, peak_db, peak_ghz, bw3_ghz, s11_db, nf_db, pdc_mw}] of
    one corner, from the run folder RUN.CORNER, in the order of steps."""
    names = [c["name"] for c in locked_corners()]
    if corner not in names:
        raise ValueError(f"corner {corner!r} is not one of the locked corners {names}")
    if len(set(steps)) != len(steps):
        raise ValueError(f"steps {steps}: a step is asked twice")
    spec = Path(f"{run}.{corner}") / "spec"
    if not spec.parent.is_dir():
        raise FileNotFoundError(f"{spec.parent} is missing: run `make iref-steps`")
    folders = {bench: _folders(spec / bench, corner) for bench in READS}
    out = []
    for s in steps:
        fig = {}
        for bench, (log, keys) in READS.items():
            if s not in folders[bench]:
                raise ValueError(f"{spec / bench}: no run at ireffac={s:g} at {corner} "
                                 f"(the run has {sorted(folders[bench])})")
            path = folders[bench][s] / log
            if not path.is_file():
                raise FileNotFoundError(f"{path} is missing")
            printed = {m[1]: float(m[2]) for m in FIGURE.finditer(path.read_text())}
            missing = [k for k in keys if k not in printed]
            if missing:
                raise ValueError(f"{path}: no {', '.join(missing)}")
            fig.update({k: printed[k] for k in keys})
        out.append({"corner": corner, "step": s, "iref_ma": fig["iref_a"] * 1e3, "s21_db": fig["s21_140_db"],
                    "band_db": fig["s21_band_min_db"], "peak_db": fig["peak_db"], "peak_ghz": fig["peak_ghz"],
                    "bw3_ghz": fig["bw3_ghz"], "s11_db": fig["s11_140_db"], "nf_db": fig["nf_140_db"],
                    "pdc_mw": fig["pdc_mw"]})
    return out


def read_corners(run, steps, corners=CORNERS):
    """{corner: read_steps(run, steps, corner)} for every corner asked."""
    if len(set(corners)) != len(corners):
        raise ValueError(f"corners {corners}: a corner is asked twice")
    return {c: read_steps(run, steps, c) for c in corners}


def offered(by_corner, spread=SPREAD_DB):
    """The steps at which Sdd21 at 140 GHz less the band's least is at most spread at every
    corner of by_corner, in step order."""
    steps = [r["step"] for r in next(iter(by_corner.values()))]
    return [s for s in steps if all(r["s21_db"] - r["band_db"] <= spread
                                    for recs in by_corner.values() for r in recs if r["step"] == s)]


def point(corner):
    c = {x["name"]: x for x in locked_corners()}[corner]
    return f"{corner}, {c['vdd']:g} V, {c['temp']:g} C"


def table(by_corner):
    out = ["| point | iref / law | iref | Sdd21 at 140 GHz | band's least, 132 to 148 GHz | Sdd21 at 140 GHz "
           "less the band's least | peak, 100 to 200 GHz | its 3 dB width | Sdd11 at 140 GHz | NF at 140 GHz "
           "| supply power |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, recs in by_corner.items():
        for r in recs:
            out.append(f"| {point(corner)} | {r['step']:g} | {r['iref_ma']:.3f} mA | {r['s21_db']:.2f} dB | "
                       f"{r['band_db']:.2f} dB | {r['s21_db'] - r['band_db']:.2f} dB | {r['peak_db']:.2f} dB at "
                       f"{r['peak_ghz']:g} GHz | {r['bw3_ghz']:.1f} GHz | {r['s11_db']:.2f} dB | "
                       f"{r['nf_db']:.2f} dB | {r['pdc_mw']:.2f} mW |")
    return "\n".join(out)


def offer_words(by_corner, spread=SPREAD_DB):
    """The sentence of the steps offered, from the run."""
    ok = offered(by_corner, spread)
    spans = "; ".join(
        f"{point(c)} {min(r['s21_db'] - r['band_db'] for r in recs):.2f} to "
        f"{max(r['s21_db'] - r['band_db'] for r in recs):.2f} dB" for c, recs in by_corner.items())
    rule = (f"the band's least (132 to 148 GHz) within {spread:g} dB of Sdd21 at 140 GHz at every one of "
            f"{len(by_corner)} points ({'; '.join(point(c) for c in by_corner)})")
    if not ok:
        return (f"Gain set by iref is offered at no step: none of them, the law's own included, keeps {rule} "
                f"(Sdd21 at 140 GHz less the band's least: {spans}).")
    return (f"Gain set by iref is offered at {', '.join(f'{s:g}' for s in ok)} x the law only: there it keeps "
            f"{rule} (Sdd21 at 140 GHz less the band's least: {spans}).")


def parse_list(text, what, conv):
    try:
        return [conv(x) for x in text.split(",") if x]
    except ValueError:
        raise SystemExit(f"--{what} {text!r}: not a list") from None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("run")
    ap.add_argument("--steps", default="0.25,0.5,0.75,1")
    ap.add_argument("--corners", default=",".join(CORNERS))
    a = ap.parse_args(argv)
    by_corner = read_corners(a.run, parse_list(a.steps, "steps", float), parse_list(a.corners, "corners", str))
    print(table(by_corner))
    print()
    print(offer_words(by_corner))


if __name__ == "__main__":
    main()
