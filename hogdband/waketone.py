"""The wake_tone bench's post step: how fast the gain comes up after en and iref rise.

    python3 -m hogdband.waketone [FOLDER]

FOLDER defaults to $SIGNOFF_DIR (the sign-off tool's run folder). benches/wake_tone.sp
runs a small 140 GHz tone through the whole amplifier while en and iref rise together
at ton, and writes wake_tone.txt (v(out_p), v(out_n), the source's v(s_p), v(s_n) and
the ports' v(in_p), v(in_n) on a uniform grid, from a little before ton to the end); it
prints ton_ns, tpost_ns and fin_ghz, which are read here from its log (run.log), so
they are stated once, in the deck.

The envelope: the fundamental at fin of each differential voltage, demodulated against
cos and sin at fin over a window of WINDOW_CYCLES whole cycles, stepped by one cycle
(a whole number of cycles on the grid, so DC and every harmonic fall out exactly). The
gain of each window is the output's amplitude over half the source's open-circuit
amplitude in the same window:

    gain = |V_out,d| / (|V_s,d| / 2)

which, with 100 ohm differential at both ends (50 ohm a side), is |Sdd21| at fin: the
outgoing wave at the matched output over the incident wave at the input. It is not the
ratio of the port voltages: the input port's voltage is the incident wave times
(1 + Sdd11), so |V_out,d| / |V_in,d| = |Sdd21 / (1 + Sdd11)|, which differs from Sdd21 by
up to a couple of dB at this input match. That ratio is printed too, as
gain_port_settled_db, for the comparison. The source's amplitude is constant, so the
envelope is Sdd21 over time; the port's is not (the input match changes as the input
stage wakes), which is the other reason the source is the reference.

Printed, as `name = value`:
    gain_settle_ns       the time from ton after which the gain stays within 1 dB of its
                         settled value (the last crossing of the band, interpolated
                         between windows; each window is placed at its centre)
    gain_settle_05db_ns  the same within 0.5 dB
    gain_settled_db      20 log10 of the settled gain: |Sdd21| at fin, in dB; the settled
                         value is the mean of the windows' gain over the last SETTLED_NS
    gain_port_settled_db 20 log10 of the settled |V_out,d| / |V_in,d| (port voltages)
    gain_drift_db        the mean gain over the SETTLED_NS before the settled window, in dB
                         relative to the settled value: that the gain has settled
It writes wake_tone_envelope.csv in FOLDER: t_ns (window centre, from ton) and
gain_rel_db (the window's gain relative to the settled value), for a datasheet plot.

A run that can't be read, holds too few cycles, or whose gain never settles (outside the
band at the last window, or drifting by more than DRIFT_MAX_DB between the last two
SETTLED_NS) is an error: the step exits non-zero with the reason and prints nothing.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

from .figures import print_figures
from .touchstone import TouchstoneError, read_wrdata_vectors

WAVE = "wake_tone.txt"
ENVELOPE = "wake_tone_envelope.csv"
WINDOW_CYCLES = 4        # the demodulation window, whole cycles
SETTLED_NS = 2.0         # the settled value: the mean over the last 2 ns
# Largest change of the mean gain between the last two SETTLED_NS: on this design's tail
# (about 12 ns, benches/wake_tone.sp) 0.01 dB in 2 ns leaves about 0.06 dB still to go.
DRIFT_MAX_DB = 0.01
BANDS_DB = {"gain_settle_ns": 1.0, "gain_settle_05db_ns": 0.5}
PARAMS = ("ton_ns", "tpost_ns", "fin_ghz")


class WakeToneError(ValueError):
    """A wake_tone run that gives no figure: unread, too short, or never settled."""


def read_params(path):
    """ton_ns, tpost_ns and fin_ghz as the deck printed them (`name = value` in its log),
    each exactly once and finite, as {name: float}."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise WakeToneError(f"{path}: cannot read ({e})") from e
    params = {}
    for name in PARAMS:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise WakeToneError(f"{path}: expected one line '{name} = ...', found {len(found)}")
        try:
            params[name] = float(found[0])
        except ValueError:
            raise WakeToneError(f"{path}: {name} = {found[0]} is not a number") from None
        if not np.isfinite(params[name]) or params[name] <= 0:
            raise WakeToneError(f"{path}: {name} = {found[0]} is not a positive number")
    return params


def read_wave(path):
    """(t, out_d, src_d, in_d) of the deck's wrdata file: time and the differential output,
    source and input-port voltages."""
    try:
        v = read_wrdata_vectors(path)
    except TouchstoneError as e:
        raise WakeToneError(str(e)) from e
    need = ("time", "v(out_p)", "v(out_n)", "v(s_p)", "v(s_n)", "v(in_p)", "v(in_n)")
    missing = [name for name in need if name not in v]
    if missing:
        raise WakeToneError(f"{path}: missing vectors {missing}")
    if any(np.iscomplexobj(v[name]) for name in need):
        raise WakeToneError(f"{path}: complex vectors in a transient's output")
    return (v["time"], v["v(out_p)"] - v["v(out_n)"], v["v(s_p)"] - v["v(s_n)"],
            v["v(in_p)"] - v["v(in_n)"])


def points_per_cycle(t, fin):
    """The grid's whole number of points a cycle at fin; the grid must be uniform."""
    if len(t) < 2:
        raise WakeToneError("fewer than two time points")
    dt = (t[-1] - t[0]) / (len(t) - 1)
    if not np.allclose(np.diff(t), dt, rtol=0, atol=1e-3 * dt):
        raise WakeToneError("the time grid is not uniform (written without linearize?)")
    n = round(1 / (fin * dt))
    if n < 8 or abs(n * dt * fin - 1) > 1e-6:
        raise WakeToneError(f"the grid's step {dt:.6g} s is not a whole fraction (at least "
                            f"an 8th) of a cycle at {fin:.6g} Hz")
    return n


def envelope(t, x, fin, cycles=WINDOW_CYCLES):
    """(tc, amp): the fundamental's amplitude of x at fin over windows of `cycles` whole
    cycles stepped by one cycle, each window placed at its centre tc."""
    t, x = np.asarray(t, float), np.asarray(x, float)
    n = points_per_cycle(t, fin)
    m = cycles * n
    nwin = (len(t) - m) // n + 1
    if len(t) < m or nwin < 1:
        raise WakeToneError(f"{len(t)} points: fewer than one window of {cycles} cycles")
    # Sums over [k n, k n + m) of x exp(-j w t) from one running sum: window k's phasor.
    z = np.concatenate([[0], np.cumsum(x * np.exp(-2j * np.pi * fin * t))])
    start = np.arange(nwin) * n
    amp = 2 * np.abs(z[start + m] - z[start]) / m
    tc = t[start] + (m - 1) / 2 * (t[1] - t[0])
    return tc, amp


def settle_time(tc, rel_db, band_db, ton):
    """The time from ton after which rel_db stays within +-band_db: the last window
    outside the band and the next one, the crossing interpolated linearly between their
    centres. A gain never outside the band (no wake-up seen) or outside it at the last
    window (never settled) is an error."""
    out = np.flatnonzero(np.abs(rel_db) > band_db)
    if len(out) == 0:
        raise WakeToneError(f"the gain is within {band_db:g} dB of its settled value at every "
                            "window, before ton too: no wake-up seen")
    i = int(out[-1])
    if i == len(rel_db) - 1:
        raise WakeToneError(f"the gain is outside {band_db:g} dB of its settled value at the "
                            "last window: it never settles")
    a, b = abs(rel_db[i]) - band_db, abs(rel_db[i + 1]) - band_db
    tx = tc[i] + a / (a - b) * (tc[i + 1] - tc[i])
    return (tx - ton) * 1e9


def wake_figures(t, out_d, src_d, in_d, fin, ton, settled_ns=SETTLED_NS):
    """The figures (module docstring) and the envelope (t_ns from ton, gain_rel_db) of a
    wake-up, from the differential output, source and input-port voltages on a uniform
    grid. fin in Hz, ton in s."""
    t = np.asarray(t, float)
    tc, a_out = envelope(t, out_d, fin)
    _, a_src = envelope(t, src_d, fin)
    _, a_in = envelope(t, in_d, fin)
    if np.any(a_src <= 0) or np.any(a_in <= 0):
        raise WakeToneError("no tone at the input in some window")
    gain = a_out / (a_src / 2)
    half = WINDOW_CYCLES / fin / 2
    t_end = t[-1]
    settled = tc - half >= t_end - settled_ns * 1e-9
    before = (tc - half >= t_end - 2 * settled_ns * 1e-9) & ~settled
    off = tc + half <= ton
    if t[0] > ton - WINDOW_CYCLES / fin or not off.any():
        raise WakeToneError(f"the waveform starts at {t[0] * 1e9:.4g} ns: no whole window before "
                            f"ton ({ton * 1e9:.4g} ns), so the amplifier is never seen off")
    if t_end - ton < 2 * settled_ns * 1e-9 + WINDOW_CYCLES / fin or not settled.any() or not before.any():
        raise WakeToneError(f"the waveform ends {(t_end - ton) * 1e9:.4g} ns after ton: too few "
                            f"cycles for the settled value and the drift check ({2 * settled_ns:g} ns)")
    g_settled = gain[settled].mean()
    rel_db = 20 * np.log10(gain / g_settled)
    drift_db = 20 * np.log10(gain[before].mean() / g_settled)
    if abs(drift_db) > DRIFT_MAX_DB:
        raise WakeToneError(f"the gain moves by {drift_db:.3g} dB between the last two {settled_ns:g} ns: "
                            f"it has not settled (at most {DRIFT_MAX_DB:g} dB); run longer")
    figures = {name: settle_time(tc, rel_db, band, ton) for name, band in BANDS_DB.items()}
    figures["gain_settled_db"] = float(20 * np.log10(g_settled))
    figures["gain_port_settled_db"] = float(20 * np.log10((a_out / a_in)[settled].mean()))
    figures["gain_drift_db"] = float(drift_db)
    return figures, ((tc - ton) * 1e9, rel_db)


def write_envelope(path, t_ns, rel_db):
    lines = ["t_ns,gain_rel_db"] + [f"{a:.6f},{b:.5f}" for a, b in zip(t_ns, rel_db)]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) > 2:
        sys.exit("usage: python3 -m hogdband.waketone [FOLDER]")
    if len(argv) == 2:
        folder = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        sys.exit("waketone: no FOLDER and no $SIGNOFF_DIR")
    try:
        p = read_params(folder / "run.log")
        figures, (t_ns, rel_db) = wake_figures(*read_wave(folder / WAVE), fin=p["fin_ghz"] * 1e9,
                                               ton=p["ton_ns"] * 1e-9)
    except WakeToneError as e:
        sys.exit(f"waketone: {folder}: {e}")
    write_envelope(folder / ENVELOPE, t_ns, rel_db)
    print_figures(figures)


if __name__ == "__main__":
    main(sys.argv)
