"""The figures of the enable pin's two benches (design review R26, R32, R35, R39, R40).

    python3 -m hogdband.post standby [FOLDER]     (benches/standby.sp)
    python3 -m hogdband.post powerup [FOLDER]     (benches/powerup.sp)
    python3 -m hogdband.standby FOLDER            (the table of `make standby-gmin`)

benches/standby.sp starts from the standby's operating point (the supply at VCC, en low,
iref off: L0), wakes at 0.5 us (L0 -> H1), then steps through one state each 0.5 us to
10.5 us. Its post step reads standby_states.txt and the run's log (run.log, ngspice's
output) and prints the largest VCE in each state, the SOA warnings, the wake-up, the drift
and each state's supply current. benches/powerup.sp ramps the supply (10 us unless tramp
says otherwise) with en low and iref off and holds standby to 14 us, twice at two time
steps; its post step reads powerup.txt, powerup_step.txt and run.log and prints the largest
VCE, the SOA warnings, the standby current at both steps and the power-up interval.
Any missing file, vector or window raises, so the run fails; a transient that ends early
is refused. The SOA warnings are the log's lines that say "exceeded".
"""
import re
from pathlib import Path

import numpy as np

from .touchstone import read_wrdata_vectors

US = 1e-6
TS = 0.5 * US                   # the wake-up (benches/standby.sp)
DU = 0.5 * US                   # each state's time after it
END = TS + 20 * DU
# The states from TS on, one each DU (en: L, M, H; iref: 0, 1); TS itself enters H1.
SEQUENCE = ["H1", "H0", "H1", "L1", "L0", "L1", "M1", "M0", "L0", "M0", "H0", "L0", "H0",
            "M0", "M1", "H1", "M1", "L1", "H1", "L0"]
STAGES = ("xs1", "xs2", "xs3")
HALVES = ("p", "n")
SETTLED = (TS + 0.4 * US, TS + 0.5 * US)     # the wake-up's settled window (H1)
STANDBY = (12 * US, 14 * US)                # benches/powerup.sp: standby, after the park settles
STANDBY_END = 14 * US
# ngspice's safe-operating-area warning for the kit's HBT (.option warn=1), e.g.
# "Warning: ... |Vce|=2.01 has exceeded Vce_max=1.6"
SOA = re.compile(r"exceeded", re.IGNORECASE)


class StandbyError(ValueError):
    pass


def segments():
    """[(state, t_start, t_end)]: standby from its operating point (L0 to TS), then each
    state of the sequence for its DU, its transition at t_start included."""
    out = [("L0", 0.0, TS)]
    for k, state in enumerate(SEQUENCE):
        t0 = TS + k * DU
        out.append((state, t0, min(t0 + DU, END)))
    return out


def vce_traces(v):
    """{device: VCE(t)} for the six Q1 (x - e), the six Q2 (c - xe) and Qref, bounded by
    the iref pin's voltage (its collector; its emitter sits above gnd)."""
    out = {}
    for s in STAGES:
        for h in HALVES:
            node = lambda n: _vector(v, f"v(xdut.{s}.{n}_{h})")
            out[f"{s}.q1{h}"] = node("x") - node("e")
            out[f"{s}.q2{h}"] = node("c") - node("xe")
    out["qref"] = _vector(v, "v(iref)")
    return out


def _vector(v, name):
    if name not in v:
        raise StandbyError(f"vector {name} is not in the transient's file")
    return np.asarray(v[name], dtype=float)


def _window(t, lo, hi):
    keep = (t >= lo) & (t <= hi)
    if keep.sum() < 2:
        raise StandbyError(f"fewer than two time points from {lo:g} to {hi:g} s")
    return keep


def _mean(t, y, lo, hi):
    """Time average of y over [lo, hi] (trapezoids on the simulator's own points)."""
    keep = _window(t, lo, hi)
    return float(np.trapezoid(y[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


def last_exit(t, y, target, band, after):
    """The last time after `after` at which y is outside target +- band; `after` if it
    never is. Linear between points."""
    keep = t >= after
    tt, out = t[keep], np.abs(y[keep] - target) > band
    if not out.any():
        return after
    i = np.nonzero(out)[0][-1]
    if i + 1 >= len(tt):
        raise StandbyError("the trace is outside its band at the window's end")
    # between point i (outside) and i + 1 (inside): where |y - target| crosses band
    e0, e1 = abs(y[keep][i] - target) - band, abs(y[keep][i + 1] - target) - band
    return float(tt[i] + (tt[i + 1] - tt[i]) * e0 / (e0 - e1))


def soa_count(log_text):
    return sum(1 for line in log_text.splitlines() if SOA.search(line))


def wake(t, v):
    """The wake-up's figures (wake_ns, each branch's, drift_peak_pct and _ns) from the
    transient's vectors v on the time points t, up to the settled window (1 us)."""
    fig = {}
    # Wake-up: the nine branch currents within 10% and each vcb within 1% of settled.
    keep = t <= SETTLED[1]
    tk = t[keep]
    last, branches = 0.0, {}
    for s in STAGES:
        names = [f"i(v.xdut.{s}.vic_{h})" for h in HALVES] + [f"i(v.xdut.{s}.vdiv)"]
        for name in names:
            y = _vector(v, name)[keep]
            fin = _mean(tk, y, *SETTLED)
            if "vic" in name:
                branches[name] = (y, fin)
            tw = last_exit(tk, y, fin, 0.1 * abs(fin), TS) - TS
            fig[f"wake_ns_{s}_{name.split('.')[-1].rstrip(')')}"] = tw * 1e9
            last = max(last, tw)
        y = _vector(v, f"v(xdut.{s}.vcb)")[keep]
        fin = _mean(tk, y, *SETTLED)
        tw = last_exit(tk, y, fin, 0.01 * abs(fin), TS) - TS
        fig[f"wake_ns_{s}_vcb"] = tw * 1e9
        last = max(last, tw)
    fig["wake_ns"] = last * 1e9
    # Drift after the electrical wake-up (design review R35): each collector current rises
    # to its settled value, then the HBTs' self-heating moves it on (about +1% at tt); the
    # drift is the largest distance from the settled value once the current has first
    # reached it, and when. A current that never reaches it has no drift of this kind.
    peak, when = 0.0, TS
    for y, fin in branches.values():
        rel = y / fin - 1
        reached = np.nonzero((tk > TS) & (rel >= 0))[0]
        if not reached.size:
            continue
        after = (tk >= tk[reached[0]]) & (tk < SETTLED[0])
        err = np.abs(rel[after])
        if err.size and err.max() > peak:
            peak, when = float(err.max()), float(tk[after][np.argmax(err)])
    fig["drift_peak_pct"] = peak * 100
    fig["drift_peak_ns"] = (when - TS) * 1e9
    return fig


# The edges where iref falls while en stays on (H1 -> H0, M1 -> M0): the work detector in
# lna_bias must let the dividers leave the working tap (about 0.88 VCC) for the mid level
# (0.745 VCC) while the Q1 lose their current (cells/lna_bias.spice).
RELEASES = [TS + k * DU for k in range(1, len(SEQUENCE))
            if SEQUENCE[k - 1][0] == SEQUENCE[k][0] != "L" and SEQUENCE[k - 1][1] == "1" and SEQUENCE[k][1] == "0"]
RELEASE_LEVEL = (0.880 + 0.745) / 2


def release(t, v):
    """release_ns: after each edge of RELEASES, the time until every stage's vcb is under
    RELEASE_LEVEL x VCC (halfway from the working tap to the mid level), the largest of
    them; 0 where it is under it already, the state's whole 0.5 us where it never gets
    there."""
    vcc = _vector(v, "v(vcc)")
    worst = 0.0
    for edge in RELEASES:
        keep = _window(t, edge, edge + DU)
        tk = t[keep]
        for s in STAGES:
            below = np.nonzero(_vector(v, f"v(xdut.{s}.vcb)")[keep] < RELEASE_LEVEL * vcc[keep])[0]
            worst = max(worst, float(tk[below[0]] - edge) if below.size else DU)
    return {"release_ns": worst * 1e9}


def wake_figures(folder):
    """wake() of a run that stops after the settled window (the wake-sens design run's
    shortened bench, hogdband/wakesens.py): standby_states.txt to 1 us or more."""
    t, v = _transient(Path(folder) / "standby_states.txt", SETTLED[1])
    return wake(t, v)


def _transient(path, end):
    """(time, vectors) of a wrdata file whose transient reaches end (s); else it raises."""
    v = read_wrdata_vectors(path)
    t = _vector(v, "time")
    if t[-1] < end * (1 - 1e-6):
        raise StandbyError(f"{path}: the transient ends at {t[-1]:g} s, before {end:g} s")
    return t, v


def figures(folder):
    """benches/standby.sp's figures (its post step)."""
    folder = Path(folder)
    t, v = _transient(folder / "standby_states.txt", END)
    fig = {}
    vce = vce_traces(v)
    # Largest VCE in each state (its transition included), and of all.
    worst = {}
    for state, lo, hi in segments():
        keep = _window(t, lo, hi)
        top = max(float(trace[keep].max()) for trace in vce.values())
        worst[state] = max(worst.get(state, -np.inf), top)
    for state, value in worst.items():
        fig[f"vce_max_{state.lower()}_v"] = value
    fig["vce_max_v"] = max(worst.values())
    _print_worst(t, vce)
    fig["soa_warnings"] = _soa(folder)
    fig.update(wake(t, v))
    fig.update(release(t, v))
    # Supply current in each state: the last 0.1 us of its first visit; L0 first at its
    # operating point, before the wake-up.
    isup = -_vector(v, "i(vsup)")
    for state, lo, hi in segments():
        if f"i_{state.lower()}" not in fig:
            fig[f"i_{state.lower()}"] = _mean(t, isup, hi - 0.1 * US, hi)
    fig["standby_op_ua"] = fig.pop("i_l0") * 1e6
    fig["on_ma"] = fig.pop("i_h1") * 1e3
    fig["en_mid_on_ma"] = fig.pop("i_m1") * 1e3
    fig["en_l1_ua"] = fig.pop("i_l1") * 1e6
    fig["en_m0_ma"] = fig.pop("i_m0") * 1e3
    fig["en_h0_ma"] = fig.pop("i_h0") * 1e3
    # The park's level: stage 1's vcb over VCC at the operating point.
    vcc = _vector(v, "v(vcc)")
    fig["park_ratio"] = _mean(t, _vector(v, "v(xdut.xs1.vcb)"), 0.1 * US, TS) / _mean(t, vcc, 0.1 * US, TS)
    return fig


def powerup_figures(folder):
    """benches/powerup.sp's figures (its post step)."""
    folder = Path(folder)
    t, v = _transient(folder / "powerup.txt", STANDBY_END)
    fig = {}
    vce = vce_traces(v)
    fig["vce_max_v"] = max(float(trace.max()) for trace in vce.values())
    _print_worst(t, vce)
    fig["soa_warnings"] = _soa(folder)
    # Standby current at two time steps.
    isup = -_vector(v, "i(vsup)")
    step = read_wrdata_vectors(folder / "powerup_step.txt")
    ts, isup_b = _vector(step, "time"), -_vector(step, "i(vsup)")
    a, b = _mean(t, isup, *STANDBY), _mean(ts, isup_b, *STANDBY)
    fig["standby_tmax10n_ua"] = a * 1e6
    fig["standby_tmax4n_ua"] = b * 1e6
    fig["standby_ua"] = max(a, b) * 1e6
    fig["standby_step_spread_pct"] = abs(a - b) / max(abs(a), abs(b)) * 100
    # Power-up interval: from the supply's reaching 99% of its final value (the ramp's
    # end) until the supply current stays within 10% of its standby value (or 0.1 uA).
    vcc = _vector(v, "v(vcc)")
    final = vcc[-1]
    ramp_end = float(t[np.nonzero(vcc >= 0.99 * final)[0][0]])
    band = max(0.1 * a, 0.1e-6)
    fig["ramp_us"] = ramp_end / US
    fig["powerup_us"] = (last_exit(t, isup, a, band, ramp_end) - ramp_end) / US
    fig["park_ratio"] = _mean(t, _vector(v, "v(xdut.xs1.vcb)"), *STANDBY) / _mean(t, vcc, *STANDBY)
    return fig


def _print_worst(t, vce):
    dev = max(vce, key=lambda d: vce[d].max())
    print(f"# largest VCE: {dev}, {vce[dev].max():.4f} V at {t[np.argmax(vce[dev])] * 1e6:.4f} us")


def _soa(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise StandbyError(f"{log}: no run log to count the SOA warnings in")
    return soa_count(log.read_text(errors="replace"))


def gmin_table(folder):
    """Markdown table of the standby and powerup benches run at two gmin values (`make
    standby-gmin`): each point's printed figures, one row a point and gmin."""
    from .datasheet import printed
    spec = Path(folder) / "spec"
    runs = sorted((spec / "standby").iterdir()) if (spec / "standby").is_dir() else []
    if not runs:
        raise StandbyError(f"{folder}: no run of the standby bench")
    rows = ["| point | gmin, S | largest VCE, states and edges, V | SOA warnings | largest VCE, power-up, V | "
            "SOA warnings | standby after the ramp, uA | en low, iref on, uA | park, vcb / VCC |",
            "|---|---|---|---|---|---|---|---|---|"]
    for run in runs:
        m = re.fullmatch(r"(\w+)_gmin_([-+.e0-9]+)_temp_([-.0-9]+)_vdd_([.0-9]+)", run.name)
        if not m:
            raise StandbyError(f"{run}: not a run folder of the gmin run (corner_gmin_G_temp_T_vdd_V)")
        f, p = printed(run / "post.log"), printed(spec / "powerup" / run.name / "post.log")
        rows.append(f"| {m[1]}, {float(m[4]):g} V, {float(m[3]):g} C | {float(m[2]):g} | {f['vce_max_v']:.3f} | "
                    f"{f['soa_warnings']:.0f} | {p['vce_max_v']:.3f} | {p['soa_warnings']:.0f} | "
                    f"{p['standby_ua']:.2f} | {f['en_l1_ua']:.2f} | {f['park_ratio']:.3f} |")
    return "\n".join(rows)


if __name__ == "__main__":
    import sys
    print(gmin_table(sys.argv[1]))
