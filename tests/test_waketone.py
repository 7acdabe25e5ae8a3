"""The wake_tone post step (hogdband/waketone.py) on synthetic waveforms made here: a
140 GHz tone whose output amplitude rises as 1 - exp(-(t - ton) / tau) after ton, so that
the settle times are known in closed form."""
import numpy as np
import pytest

from hogdband.waketone import WakeToneError, envelope, main, settle_time, wake_figures

FIN = 140e9
NPC = 32                    # points a cycle, as benches/wake_tone.sp writes
TON = 25e-9
CYCLE_NS = 1e9 / FIN        # 7.14 ps: the tolerance "a cycle or two" is two of these
VS = 8.94e-3                # the source's open-circuit differential amplitude (-40 dBm)
GAIN = 10 ** (27.4 / 20)    # |Sdd21|, the settled value


TPOST = 35e-9               # the run's length after ton, as benches/wake_tone.sp


def grid(t0=TON - 1e-9, t1=TON + TPOST):
    n = int(round((t1 - t0) * FIN * NPC))
    return t0 + np.arange(n + 1) / (FIN * NPC)


def waves(t, rise, off=1e-3, phase=0.7, s11=0.28 * np.exp(0.9j)):
    """(t, out_d, src_d, in_d): the source's tone, the input port's voltage as a matched
    source sees a reflection s11 (amplitude |1 + s11| of the incident wave VS / 2), and
    the output at GAIN x rise(t) x the incident wave, GAIN x off before ton; a DC offset
    and a second harmonic on the output, which the demodulation must reject."""
    w = 2 * np.pi * FIN
    src = VS * np.sin(w * t)
    a_in = VS / 2 * (1 + s11)
    vin = np.abs(a_in) * np.sin(w * t + np.angle(a_in))
    g = np.where(t < TON, GAIN * off, GAIN * np.maximum(rise(t - TON), off))
    out = g * VS / 2 * np.sin(w * t + phase) + 0.3 + 0.02 * np.sin(2 * w * t)
    return t, out, src, vin


def first_order(tau):
    return lambda x: 1 - np.exp(-x / tau)


def settle_ns(tau, band_db, t_end=TPOST, settled=2e-9):
    """Closed form: 1 - exp(-x / tau) = g_s 10^(-band / 20), g_s the settled value as the
    step defines it, the mean of 1 - exp(-x / tau) over the last 2 ns of the run (a little
    under 1 for a slow rise)."""
    g_s = 1 - tau / settled * (np.exp(-(t_end - settled) / tau) - np.exp(-t_end / tau))
    return -tau * np.log(1 - g_s * 10 ** (-band_db / 20)) * 1e9


@pytest.mark.parametrize("tau", [0.3e-9, 1e-9, 2e-9])
def test_settle_times_of_a_first_order_rise(tau):
    figures, (t_ns, rel_db) = wake_figures(*waves(grid(), first_order(tau)), fin=FIN, ton=TON)
    assert figures["gain_settle_ns"] == pytest.approx(settle_ns(tau, 1.0), abs=2 * CYCLE_NS)
    assert figures["gain_settle_05db_ns"] == pytest.approx(settle_ns(tau, 0.5), abs=2 * CYCLE_NS)
    assert figures["gain_settled_db"] == pytest.approx(27.4, abs=0.01)
    assert figures["gain_port_settled_db"] == pytest.approx(27.4 - 20 * np.log10(abs(1 + 0.28 * np.exp(0.9j))),
                                                            abs=0.01)
    # The drift: the mean over the 2 ns before the last 2 ns against that over the last.
    mean = lambda a, b: 1 - tau / (b - a) * (np.exp(-a / tau) - np.exp(-b / tau))
    drift = 20 * np.log10(mean(TPOST - 4e-9, TPOST - 2e-9) / mean(TPOST - 2e-9, TPOST))
    assert figures["gain_drift_db"] == pytest.approx(drift, abs=1e-3)
    # The envelope: window centres one cycle apart, 0 dB at the end.
    assert np.allclose(np.diff(t_ns), CYCLE_NS, rtol=1e-6)
    assert abs(rel_db[-1]) < 0.01


def test_the_envelope_demodulates_a_constant_tone_exactly():
    t = grid(0, 2e-9)
    tc, amp = envelope(t, 0.5 + 3e-3 * np.cos(2 * np.pi * FIN * t + 1.1) + 1e-3 * np.sin(6 * np.pi * FIN * t), FIN)
    assert np.allclose(amp, 3e-3, rtol=1e-9)
    assert tc[0] == pytest.approx(t[0] + (4 * NPC - 1) / 2 / (FIN * NPC))


def test_a_gain_that_never_settles_is_an_error():
    # tau 20 ns over a 35 ns run: still rising at the end.
    with pytest.raises(WakeToneError, match="not settled"):
        wake_figures(*waves(grid(), first_order(20e-9)), fin=FIN, ton=TON)


def tail(x):
    """A fast rise with an overshoot that comes back in 12 ns, as the amplifier's gain does
    (0.6 dB at ton, 0.17 dB 15 ns after it)."""
    return (1 - np.exp(-x / 0.5e-9)) * (1 + 0.07 * np.exp(-x / 12e-9))


def test_a_slow_tail_needs_the_long_run():
    # Cut at ton + 15 ns the tail still moves 0.03 dB in 2 ns: an error. At ton + 35 ns it
    # passes, and the settle time is that of the rise against the last 2 ns' mean.
    with pytest.raises(WakeToneError, match="not settled"):
        wake_figures(*waves(grid(TON - 1e-9, TON + 15e-9), tail), fin=FIN, ton=TON)
    figures, _ = wake_figures(*waves(grid(), tail), fin=FIN, ton=TON)
    assert abs(figures["gain_drift_db"]) < 0.01
    x = np.linspace(1e-12, TPOST, 3500001)
    g = 20 * np.log10(tail(x) / tail(x[x >= TPOST - 2e-9]).mean())
    assert figures["gain_settle_ns"] == pytest.approx(x[np.flatnonzero(abs(g) > 1)[-1]] * 1e9, abs=2 * CYCLE_NS)


def test_a_gain_that_leaves_its_band_at_the_end_is_an_error():
    # Settled, then a 2 dB step down in the last windows (a late fault): outside the band
    # at the last window.
    rise = lambda x: np.where(x < TPOST - 0.02e-9, 1 - np.exp(-x / 0.5e-9), 10 ** (-2 / 20))
    with pytest.raises(WakeToneError):
        wake_figures(*waves(grid(), rise), fin=FIN, ton=TON)


def test_the_band_crossing_and_its_errors():
    tc = np.arange(6) * 1e-9
    # Out of the 1 dB band at 1 ns (-2 dB), in at 2 ns (0 dB): crossing half-way.
    assert settle_time(tc, np.array([-40, -2, 0, 0, 0, 0]), 1.0, ton=0) == pytest.approx(1.5)
    with pytest.raises(WakeToneError, match="never settles"):
        settle_time(tc, np.array([-40, -2, 0, 0, 0, -1.5]), 1.0, ton=0)
    with pytest.raises(WakeToneError, match="no wake-up seen"):
        settle_time(tc, np.zeros(6), 1.0, ton=0)


def test_too_few_cycles_is_an_error():
    with pytest.raises(WakeToneError, match="too few cycles"):
        wake_figures(*waves(grid(TON - 1e-9, TON + 3e-9), first_order(0.3e-9)), fin=FIN, ton=TON)
    with pytest.raises(WakeToneError, match="never seen off"):
        wake_figures(*waves(grid(TON, TON + 15e-9), first_order(0.3e-9)), fin=FIN, ton=TON)


def test_a_grid_that_is_not_a_whole_fraction_of_a_cycle_is_an_error():
    t = TON - 1e-9 + np.arange(200000) * 0.23e-12
    with pytest.raises(WakeToneError, match="whole fraction"):
        wake_figures(*waves(t, first_order(0.3e-9)), fin=FIN, ton=TON)


def write_run(folder, t, out, src, vin, log="ton_ns = 25\ntpost_ns = 15\nfin_ghz = 140\n"):
    """A run folder as the deck leaves it: wake_tone.txt (wrdata with wr_singlescale and
    wr_vecnames) and run.log."""
    rows = [" time v(out_p) v(out_n) v(s_p) v(s_n) v(in_p) v(in_n)"]
    rows += [" ".join(f"{x:.10e}" for x in r) for r in zip(t, out / 2, -out / 2, src / 2, -src / 2, vin / 2, -vin / 2)]
    (folder / "wake_tone.txt").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text("Note: No compatibility mode selected!\n" + log)


def test_main_reads_a_run_folder_and_writes_the_envelope(tmp_path, capsys):
    tau = 0.5e-9
    write_run(tmp_path, *waves(grid(), first_order(tau)))
    main(["waketone", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_settle_ns"]) == pytest.approx(settle_ns(tau, 1.0), abs=2 * CYCLE_NS)
    csv = (tmp_path / "wake_tone_envelope.csv").read_text().splitlines()
    assert csv[0] == "t_ns,gain_rel_db" and len(csv) > 2000


def test_main_exits_non_zero_on_an_unreadable_run(tmp_path):
    # No wake_tone.txt; then a log without fin_ghz.
    (tmp_path / "run.log").write_text("ton_ns = 25\ntpost_ns = 15\nfin_ghz = 140\n")
    with pytest.raises(SystemExit) as e:
        main(["waketone", str(tmp_path)])
    assert e.value.code not in (0, None)
    write_run(tmp_path, *waves(grid(), first_order(0.5e-9)), log="ton_ns = 25\ntpost_ns = 15\n")
    with pytest.raises(SystemExit) as e:
        main(["waketone", str(tmp_path)])
    assert "fin_ghz" in str(e.value.code)
