"""The post steps of the standby and powerup benches (hogdband/standby.py) on synthetic
transients made here, in the layout ngspice's wrdata writes (a header of names, one row a
point): known VCE peaks in known states, a branch current that settles as 1 - exp(-t / tau)
after the wake-up, a standby current after a ramp, and a log with a known count of SOA
warnings."""
import numpy as np
import pytest

from hogdband.standby import (DU, END, HALVES, STAGES, TS, StandbyError, figures, gmin_table, last_exit,
                              powerup_figures, segments, soa_count)

US = 1e-6
TAU = 2e-9                  # the branch currents' and vcb's electrical time constant
STANDBY_UA = 5.0


def grid():
    """0 to the end (10.5 us): 10 ns steps, 0.05 ns for 60 ns after the wake-up at TS."""
    coarse = np.arange(int(round(END / 10e-9)) + 1) * 10e-9
    fine = TS + np.arange(1200) * 0.05e-9
    keep = (coarse < TS - 1e-12) | (coarse > TS + 60e-9 + 1e-12)
    return np.sort(np.concatenate([coarse[keep], fine]))


def vectors(t, peak=None, ramp=False):
    """{name: vector} as the deck saves them; peak = (device, time, value) puts a narrow
    triangular VCE peak on one device (e.g. ('xs2.q1p', 27.0005e-6, 1.55))."""
    on = (t >= TS) & (not ramp)
    rise = np.where(on, 1 - np.exp(-np.clip(t - TS, 0, None) / TAU), 0.0)
    v = {"time": t}
    # supply: at 2.5 V (the standby bench) or a 10 us ramp with a displacement current
    # during it (the powerup bench); the standby current, then 17 mA once on
    vcc = np.clip(t / (10 * US), 0, 1) * 2.5 if ramp else np.full_like(t, 2.5)
    isup = np.where(ramp & (t < 10 * US), 1e-4, STANDBY_UA * 1e-6) + 17e-3 * rise
    v["i(vsup)"] = -isup
    v["v(iref)"] = 0.8 * rise
    v["v(en)"] = 2.5 * on
    v["v(vcc)"] = vcc
    for s in STAGES:
        for h in HALVES:
            v[f"v(xdut.{s}.e_{h})"] = 0.05 * rise
            v[f"v(xdut.{s}.x_{h})"] = 1.40 - 0.05 * rise
            v[f"v(xdut.{s}.xe_{h})"] = 1.40 - 0.05 * rise
            v[f"v(xdut.{s}.c_{h})"] = 2.50 - 0.10 * rise
        v[f"v(xdut.{s}.vcb)"] = 1.86 + 0.34 * rise
    for s in STAGES:
        for h in HALVES:
            # the wake-up, then a thermal drift: +1% that rises with 5 ns and decays with 12 ns
            x = np.clip(t - TS, 0, None)
            drift = 0.01 * 2.4 * (np.exp(-x / 12e-9) - np.exp(-x / 5e-9)) * on
            fast = np.where(on, 1 - np.exp(-x / 0.3e-9), 0.0)     # the collector currents: 0.3 ns
            v[f"i(v.xdut.{s}.vic_{h})"] = 2.8e-3 * fast * (1 + drift)
        v[f"i(v.xdut.{s}.vdiv)"] = 0.22e-3 * rise
    if peak:
        dev, tp, value = peak
        s, q = dev.split(".")
        node = ("x", "e") if q.startswith("q1") else ("c", "xe")
        top = f"v(xdut.{s}.{node[0]}_{q[-1]})"
        base = v[top] - v[f"v(xdut.{s}.{node[1]}_{q[-1]})"]
        bump = np.clip(1 - np.abs(t - tp) / 20e-9, 0, None)
        v[top] = v[top] + bump * (value - base)
    return v


def write(path, v):
    names = list(v)
    rows = np.column_stack([v[n] for n in names])
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for r in rows:
            f.write(" ".join(f"{x:.12e}" for x in r) + "\n")


def log(folder, warnings):
    lines = ["Circuit: standby"] + [
        "Instance: q.xdut.xs1.xcore.xq1p.qnpn13g2 Model: m Time: 3.9e-05 |Vce|=1.61 has exceeded Vce_max=1.6"
    ] * warnings
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def run_folder(tmp_path, peak=None, warnings=0):
    write(tmp_path / "standby_states.txt", vectors(grid(), peak))
    log(tmp_path, warnings)
    return tmp_path


def powerup_folder(tmp_path, step_scale=1.0, warnings=0):
    t = np.arange(1401) * 10e-9
    write(tmp_path / "powerup.txt", vectors(t, ramp=True))
    ts = np.arange(3501) * 4e-9
    write(tmp_path / "powerup_step.txt", {"time": ts, "i(vsup)": vectors(ts, ramp=True)["i(vsup)"] * step_scale})
    log(tmp_path, warnings)
    return tmp_path


def test_segments_cover_the_timetable():
    seg = segments()
    assert seg[0] == ("L0", 0.0, TS)
    assert seg[-1][2] == pytest.approx(END)
    assert len(seg) == 21 and all(b - a == pytest.approx(DU) for _, a, b in seg[1:])
    assert {state for state, _, _ in seg} == {"L0", "L1", "M0", "M1", "H0", "H1"}
    assert all(b[1] == pytest.approx(a[2]) for a, b in zip(seg, seg[1:]))


def test_known_peak_is_found_in_its_state(tmp_path):
    # TS + 7 DU enters M0 (the sequence H1 H0 H1 L1 L0 L1 M1 M0 ...)
    fig = figures(run_folder(tmp_path, peak=("xs2.q1p", TS + 7 * DU + 10e-9, 1.55)))
    assert fig["vce_max_v"] == pytest.approx(1.55, abs=1e-6)
    assert fig["vce_max_m0_v"] == pytest.approx(1.55, abs=1e-6)
    assert fig["vce_max_l0_v"] <= 1.4 + 1e-9


def test_soa_warnings_are_counted(tmp_path):
    assert figures(run_folder(tmp_path, warnings=3))["soa_warnings"] == 3
    assert soa_count("nothing here\n") == 0


def test_state_currents(tmp_path):
    fig = figures(run_folder(tmp_path))
    assert fig["standby_op_ua"] == pytest.approx(STANDBY_UA, rel=1e-6)
    assert fig["on_ma"] == pytest.approx(17 + STANDBY_UA * 1e-3, rel=1e-4)


def test_standby_current_and_its_two_steps(tmp_path):
    fig = powerup_figures(powerup_folder(tmp_path, step_scale=1.05))
    assert fig["standby_tmax10n_ua"] == pytest.approx(STANDBY_UA, rel=1e-6)
    assert fig["standby_tmax4n_ua"] == pytest.approx(1.05 * STANDBY_UA, rel=1e-6)
    assert fig["standby_ua"] == pytest.approx(1.05 * STANDBY_UA, rel=1e-6)
    assert fig["standby_step_spread_pct"] == pytest.approx(100 * 0.05 / 1.05, rel=1e-6)


def test_powerup_interval_from_the_ramps_end(tmp_path):
    fig = powerup_figures(powerup_folder(tmp_path, warnings=2))
    assert fig["ramp_us"] == pytest.approx(9.9, abs=0.011)
    # the supply current is at its standby value from 10 us: within a step of the ramp's end
    assert fig["powerup_us"] == pytest.approx(0.1, abs=0.011)
    assert fig["soa_warnings"] == 2
    assert fig["vce_max_v"] == pytest.approx(1.40, abs=1e-9)      # Q1: x - e with the bias off


def test_wake_up_is_the_last_band_exit(tmp_path):
    fig = figures(run_folder(tmp_path))
    # vcb: 1.86 + 0.34 (1 - exp(-t / tau)) within 1% of 2.20: 0.34 exp(-t / tau) = 0.022
    t_vcb = TAU * np.log(0.34 / 0.022)
    assert fig["wake_ns_xs1_vcb"] == pytest.approx(t_vcb * 1e9, abs=0.06)
    # the dividers' current within 10%: tau ln 10
    assert fig["wake_ns_xs1_vdiv"] == pytest.approx(TAU * np.log(10) * 1e9, abs=0.06)
    assert fig["wake_ns"] == pytest.approx(max(fig[k] for k in fig if k.startswith("wake_ns_")))


def test_drift_peak_after_the_wake_up(tmp_path):
    fig = figures(run_folder(tmp_path))
    # the overshoot's peak: 2.4 (exp(-x / 12 ns) - exp(-x / 5 ns)) at x = ln(12 / 5) / (1/5 - 1/12) ns
    x = np.log(12 / 5) / (1 / 5e-9 - 1 / 12e-9)
    top = 2.4 * (np.exp(-x / 12e-9) - np.exp(-x / 5e-9))
    assert fig["drift_peak_ns"] == pytest.approx(x * 1e9, abs=0.5)
    assert fig["drift_peak_pct"] == pytest.approx(top, rel=0.03)


def test_missing_log_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "run.log").unlink()
    with pytest.raises(StandbyError, match="run log"):
        figures(folder)


def test_short_transient_fails(tmp_path):
    t = grid()
    t = t[t <= END - 2 * DU]
    write(tmp_path / "standby_states.txt", vectors(t))
    log(tmp_path, 0)
    with pytest.raises(StandbyError, match="ends at"):
        figures(tmp_path)


def test_missing_vector_fails(tmp_path):
    folder = run_folder(tmp_path)
    t = grid()
    v = vectors(t)
    del v["v(xdut.xs3.c_n)"]
    write(folder / "standby_states.txt", v)
    with pytest.raises(StandbyError, match="xs3.c_n"):
        figures(folder)


def test_last_exit_interpolates():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 0.5, 0.95, 1.0])
    # |y - 1| <= 0.1 from between t = 1 (0.5 off) and t = 2 (0.05 off): crossing at 0.1 off
    assert last_exit(t, y, 1.0, 0.1, 0.0) == pytest.approx(1 + 0.4 / 0.45)
    assert last_exit(t, np.ones(4), 1.0, 0.1, 0.0) == 0.0


def test_gmin_table_refuses_other_folders(tmp_path):
    run = tmp_path / "spec" / "standby" / "tt_temp_27.0_vdd_2.5"
    run.mkdir(parents=True)
    with pytest.raises(StandbyError, match="gmin"):
        gmin_table(tmp_path)


def test_release_after_iref_falls_with_en_on(tmp_path):
    # the dividers leave the working tap (0.88 VCC) for the mid level (0.745 VCC) 4 ns after
    # the first edge where iref falls with en on (H1 -> H0) and 7 ns after the second
    # (M1 -> M0), stage 2 the latest; the level's crossing is read on a 0.1 ns grid there
    from hogdband.standby import RELEASES, release
    assert [round((r - TS) / DU) for r in RELEASES] == [1, 7]
    t = np.sort(np.concatenate([grid()] + [r + np.arange(400) * 0.1e-9 for r in RELEASES]))
    v = vectors(t)
    for s, late in zip(STAGES, (0.0, 3e-9, 1e-9)):
        vcb = v[f"v(xdut.{s}.vcb)"].copy()
        for r, d in zip(RELEASES, (4e-9, 7e-9)):
            vcb[(t >= r + d + late) & (t < r + DU)] = 0.745 * 2.5
        v[f"v(xdut.{s}.vcb)"] = vcb
    assert release(t, v)["release_ns"] == pytest.approx(10.0, abs=0.11)


def test_release_never_reached_is_the_whole_state(tmp_path):
    from hogdband.standby import release
    t = grid()
    assert release(t, vectors(t))["release_ns"] == pytest.approx(DU * 1e9)
