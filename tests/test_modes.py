"""The common mode and the mode conversion at 140 GHz (hogdband.figures.mode_figures,
design review R36), and the datasheet's tables of them and of the vcc pin's current.

The figures: on mixed-mode blocks of known value, on a known four-port through ngspice
(tests/cases/sp_4port_wide.cir, checked against its Y matrix built by hand and against
scikit-rf's se2gmm), and on a four-port with two ports swapped or a garbled value. The
tables: hogdband.datasheet's writers on a run folder written from tests/cases/signoff_points.csv
(the figures the benches print, in a sign-off run's layout), and on the same with a figure
missing, garbled or a point short.
"""
import csv
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

from hogdband import datasheet
from hogdband.figures import db, mode_figures
from hogdband.mixedmode import single_ended
from hogdband.post import four_port

CASES = Path(__file__).parent / "cases"
CORNERS = {"tt": {"vdd": 2.5, "temp": 27}, "slow": {"vdd": 2.375, "temp": 85}, "fast": {"vdd": 2.625, "temp": -20}}
F = np.array([139e9, 140e9, 141e9])


def blocks():
    """Mixed-mode 2x2 blocks [3, 2, 2] whose entries all differ, at F."""
    rng = np.random.default_rng(36)
    dd, dc, cd, cc = (0.1 * (rng.normal(size=(3, 2, 2)) + 1j * rng.normal(size=(3, 2, 2))) for _ in range(4))
    dd[:, 1, 0] = 10.0 * np.exp(0.3j)          # Sdd21 20 dB
    cc[:, 1, 0] = 0.5 * np.exp(-1.1j)          # Scc21 -6.02 dB
    cd[:, 1, 0] = 0.01j                        # Scd21 -40 dB
    dc[:, 1, 0] = -0.02                        # Sdc21 -33.98 dB
    return dd, dc, cd, cc


def test_mode_figures_on_known_blocks():
    dd, dc, cd, cc = blocks()
    fig = mode_figures(F, single_ended(dd, cc, dc, cd))
    assert fig["scc21_140_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-9)
    assert fig["cmrr_140_db"] == pytest.approx(20 - 20 * np.log10(0.5), abs=1e-9)
    assert fig["scd21_140_db"] == pytest.approx(-40, abs=1e-9)
    assert fig["sdc21_140_db"] == pytest.approx(20 * np.log10(0.02), abs=1e-9)


def test_a_swapped_port_changes_the_figures():
    """in_n and out_p swapped (the in_p, out_p, in_n, out_n numbering of many measured
    files read as this project's order) gives other figures: the known ones are not met."""
    dd, dc, cd, cc = blocks()
    S4 = single_ended(dd, cc, dc, cd)
    good = mode_figures(F, S4)
    swap = [0, 2, 1, 3]
    bad = mode_figures(F, S4[:, swap][:, :, swap])
    for name in good:
        assert bad[name] != pytest.approx(good[name], abs=0.1), name


@pytest.mark.parametrize("garble", ["nan", "inf", "no_140"])
def test_a_garbled_four_port_fails(garble):
    dd, dc, cd, cc = blocks()
    S4, f = single_ended(dd, cc, dc, cd), F.copy()
    if garble == "no_140":
        f[1] = 140.5e9
    else:
        S4[1, 2, 0] = float(garble)
    with pytest.raises(ValueError):
        mode_figures(f, S4)


def hand_s(f):
    """S of sp_4port_wide.cir's network from its Y matrix, built here by hand (50 ohm)."""
    w = 2 * np.pi * f
    Y = np.zeros((4, 4), complex)
    for a, y in ((0, 1 / 200), (1, 1 / 300), (2, 1 / 150), (3, 1 / 120 + 1j * w * 0.5e-12)):
        Y[a, a] += y
    for a, b, y in ((0, 2, 1 / 75), (1, 3, 1 / 60), (0, 1, 1 / 500)):
        Y[a, a] += y
        Y[b, b] += y
        Y[a, b] -= y
        Y[b, a] -= y
    Y[2, 0] += 10e-3
    return np.linalg.solve(np.eye(4) + 50 * Y, np.eye(4) - 50 * Y)


def test_mode_figures_of_a_known_four_port_through_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    r = subprocess.run(["ngspice", "-b", str(CASES / "sp_4port_wide.cir")], cwd=tmp_path,
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    f, S4 = four_port(tmp_path)
    fig = mode_figures(f, S4)
    # By the definitions, from the single-ended S at 140 GHz.
    S = hand_s(140e9)
    sdd21 = (S[2, 0] - S[2, 1] - S[3, 0] + S[3, 1]) / 2
    scc21 = (S[2, 0] + S[2, 1] + S[3, 0] + S[3, 1]) / 2
    scd21 = (S[2, 0] - S[2, 1] + S[3, 0] - S[3, 1]) / 2     # common mode out, differential in
    sdc21 = (S[2, 0] + S[2, 1] - S[3, 0] - S[3, 1]) / 2     # differential out, common mode in
    assert fig["scc21_140_db"] == pytest.approx(db(scc21), abs=1e-6)
    assert fig["cmrr_140_db"] == pytest.approx(db(sdd21) - db(scc21), abs=1e-6)
    assert fig["scd21_140_db"] == pytest.approx(db(scd21), abs=1e-6)
    assert fig["sdc21_140_db"] == pytest.approx(db(sdc21), abs=1e-6)
    assert abs(fig["scd21_140_db"] - fig["sdc21_140_db"]) > 0.5    # the two conversions differ here
    # scikit-rf: se2gmm(p=2) pairs (0, 1) and (2, 3), in the order d1, d2, c1, c2.
    k = int(np.argmin(abs(f - 140e9)))
    ntwk = skrf.Network(frequency=skrf.Frequency.from_f(f[k:k + 1], unit="hz"), s=S4[k:k + 1], z0=50)
    ntwk.se2gmm(p=2)
    smm = ntwk.s[0]
    assert fig["scc21_140_db"] == pytest.approx(db(smm[3, 2]), abs=1e-9)
    assert fig["scd21_140_db"] == pytest.approx(db(smm[3, 0]), abs=1e-9)
    assert fig["sdc21_140_db"] == pytest.approx(db(smm[1, 2]), abs=1e-9)


def write_run(folder, drop=None, garble=None, skip_point=None):
    """The run folders of tests/cases/signoff_points.csv under folder/BENCH/: each point's
    log with its `name = value` lines. drop: (bench, folder, name) left out; garble: the
    same, its value written as 'x1.0'; skip_point: (bench, folder) not written."""
    logs = {}
    with open(CASES / "signoff_points.csv", newline="") as fh:
        for r in csv.DictReader(line for line in fh if not line.startswith("#")):
            key = (r["bench"], r["folder"], r["name"])
            if key == drop or (r["bench"], r["folder"]) == skip_point:
                continue
            value = "x1.0" if key == garble else r["value"]
            logs.setdefault((r["bench"], r["folder"], r["log"]), []).append(f"{r['name']} = {value}")
    runs = {"sparam": folder / "signoff", "imbalance": folder / "signoff", "power": folder / "power_corners"}
    for (bench, point, log), lines in logs.items():
        path = runs[bench] / "spec" / bench / point / log
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(["ngspice's other lines", *lines, ""]))
    return runs


def test_modes_table_at_the_12_points(tmp_path):
    runs = write_run(tmp_path)
    table, span = datasheet.modes_table(CORNERS, run=runs["sparam"])
    lines = table.splitlines()
    assert len(lines) == 2 + 12
    assert lines[0].startswith("| point | Sdd11, dB | Sdd22, dB | Sdd21, dB | Scc21 (common-mode gain), dB | CMRR")
    assert "| fast, 2.625 V, 85 C | -15.50 | -3.25 | 31.00 | 8.00 | 23.00 | -311.00 | -301.00 |" in lines
    assert "| tt, 2.375 V, -20 C | -10.00 | -6.00 | 20.00 | -3.00 | 23.00 | -300.00 | -290.00 |" in lines
    assert span["scc21_140_db"] == (-3.0, 8.0) and span["s11_140_db"] == (-15.5, -10.0)
    samples = datasheet.sample_figures("imbalance", 3, run=runs["imbalance"])
    words = datasheet.modes_words(span, samples)
    assert "Scc21 is -3.00 to 8.00 dB and the CMRR 23.00 to 23.00 dB" in words
    assert "-290 dB or less there" in words and "simulator's floor" in words
    assert "at most -38.00 dB (Scd21) and -36.50 dB (Sdc21), and the CMRR at least 29.75 dB" in words
    assert "3 samples" in words


def test_power_table_gives_the_vcc_pin_apart_from_iref(tmp_path):
    runs = write_run(tmp_path)
    table, span = datasheet.power_table(CORNERS, run=runs["power"])
    assert "vcc pin current, iref not counted, mA" in table.splitlines()[0]
    assert "| slow, 2.375 V, 85 C | 47.50 | 18.00 | 2.000 |" in table      # 2.375 V x (18 + 2) mA
    assert span["ivcc_ma"] == (12.0, 23.0) and span["iref_ma"] == (1.0, 2.0)


@pytest.mark.parametrize("case", ["missing", "garbled", "nan", "eleven_points"])
def test_a_bad_run_stops_the_modes_table(tmp_path, case):
    point = "slow_temp_85.0_vdd_2.625"
    if case == "missing":
        runs, match = write_run(tmp_path, drop=("sparam", point, "cmrr_140_db")), "no cmrr_140_db"
    elif case == "garbled":
        runs, match = write_run(tmp_path, garble=("sparam", point, "scd21_140_db")), "no scd21_140_db"
    elif case == "nan":
        runs = write_run(tmp_path)
        log = runs["sparam"] / "spec" / "sparam" / point / "post.log"
        log.write_text(log.read_text().replace("scc21_140_db = 4\n", "scc21_140_db = nan\n"))
        match = "scc21_140_db = nan is not a number"
    else:
        runs, match = write_run(tmp_path, skip_point=("sparam", point)), "at 12 points .* found 11"
    with pytest.raises(ValueError, match=match):
        datasheet.modes_table(CORNERS, run=runs["sparam"])


def test_a_sample_without_the_mode_figures_stops_the_words(tmp_path):
    runs = write_run(tmp_path, drop=("imbalance", "tt_sample_2", "sdc21_140_db"))
    _, span = datasheet.modes_table(CORNERS, run=runs["sparam"])
    with pytest.raises(ValueError, match="tt_sample_2/post.log: no sdc21_140_db"):
        datasheet.modes_words(span, datasheet.sample_figures("imbalance", 3, run=runs["imbalance"]))
    with pytest.raises(ValueError, match="3 sample runs, the row has 30"):
        datasheet.sample_figures("imbalance", 30, run=runs["imbalance"])
