"""The datasheet generator's reading of a sign-off run's values (tests/cases, written here
in the layout of signoff's spec/values.csv) and its worst-point pick; and its reading of a
run with the crossing corners (values.csv and point folders written in tmp_path): every
point taken, the lock's worst beside a crossing's, a missing point folder refused."""
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from hogdband import datasheet
from hogdband.corners import worst

CASES = Path(__file__).parent / "cases"
CORNERS = {"tt": {"vdd": 2.5, "temp": 27}, "slow": {"vdd": 2.375, "temp": 85}, "fast": {"vdd": 2.625, "temp": -20}}


def test_values_reads_points_samples_and_swept_parameters():
    v = datasheet.values(CASES / "signoff_values.csv", CORNERS)
    assert {r["where"] for r in v["s21_140"]} >= {"slow temp=85 vdd=2.375"}
    slow = next(r for r in v["s21_140"] if r["corner"] == "slow")
    assert (slow["vdd"], slow["temp"], slow["value"]) == (2.375, 85.0, 16.0894)
    assert [r["sample"] for r in v["imbalance"]] == [1, 4, 7]     # after the point's words too
    assert v["power"][0]["vdd"] == 2.5 and v["power"][0]["temp"] == 27     # the corner's own point
    assert next(r for r in v["s21_140"] if "ireffac" in r)["ireffac"] == 0.9


def test_worst_point_and_its_words():
    v = datasheet.values(CASES / "signoff_values.csv", CORNERS)
    pick = worst(v["s21_140"], "value", "min")
    assert datasheet.where(pick) == "slow, 2.375 V, 85 C"
    assert datasheet.where(worst(v["imbalance"], "value", "max")) == "tt, sample 4"


def test_values_refuses_an_unknown_corner():
    with pytest.raises(ValueError, match="unreadable point"):
        datasheet.values(CASES / "signoff_values_garbled.csv", CORNERS)


def test_a_missing_run_fails():
    with pytest.raises(FileNotFoundError):
        datasheet.values(CASES / "no_such_run.csv", CORNERS)


def test_readme_results_rewrites_only_between_its_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# top\n\n{datasheet.README_BEGIN}\nold table\n{datasheet.README_END}\n\nrest\n")
    datasheet.readme_results(readme, "| row |\n|---|", "OPEN")
    text = readme.read_text()
    assert "old table" not in text and "| row |" in text and "SIGNOFF OPEN" in text
    assert text.startswith("# top\n") and text.endswith("\n\nrest\n")


def test_readme_results_refuses_a_readme_without_its_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# top\n{datasheet.README_BEGIN}\nno end marker\n")
    with pytest.raises(ValueError, match="markers"):
        datasheet.readme_results(readme, "| row |", "OPEN")
    assert readme.read_text() == f"# top\n{datasheet.README_BEGIN}\nno end marker\n"


def test_the_readme_opens_with_the_ip_its_diagram_and_its_results():
    """The README as it began (issue 22, item 7): what the IP is, its block diagram, then
    the results with the generated table between its markers (once each, which the
    generator needs); the longer sections follow."""
    text = (datasheet.ROOT / "README.md").read_text()
    assert text.count(datasheet.README_BEGIN) == 1 and text.count(datasheet.README_END) == 1
    headings = re.findall(r"^## (.+)$", text, re.M)
    assert headings[0] == "Results", headings
    assert headings.index("Design point") > 0 and headings.index("Interface") > 0
    head = text.split("\n## ", 1)[0]
    assert head.startswith("# hogdband\n\nhogdband is a 140 GHz low-noise amplifier IP")
    assert head.count("```") == 2                      # the block diagram, before any section
    results = text.split("\n## Results\n", 1)[1].split("\n## ", 1)[0]
    assert datasheet.README_BEGIN in results and datasheet.README_END in results


# ---- the crossing corners (signoff/hogdband.toml's [[corner]] entries) ---------------------

CROSSING_WORDS = ("the 20 points (tt, slow and fast, the lock's corners, and the crossings slow_rcbcs and "
                  "fast_rcwcs, each at 2.375 and 2.625 V and -20 and 85 C)")


def test_configuration_holds_the_locks_corners_then_the_crossings():
    rows, corners = datasheet.configuration()
    assert list(corners) == ["tt", "slow", "fast", "slow_rcbcs", "fast_rcwcs"]
    assert [corners[c]["locked"] for c in corners] == [True, True, True, False, False]
    assert (corners["slow_rcbcs"]["process"], corners["slow_rcbcs"]["res"], corners["slow_rcbcs"]["hbt"]) == ("ss", "bcs", "wcs")
    assert datasheet.sweep(rows) == {"vdd": [2.375, 2.625], "temp": [-20.0, 85.0]}
    points = datasheet.run_points(corners)
    assert len(points) == 20 and len(set(points)) == 20
    assert [p[0] for p in points[12:]] == ["slow_rcbcs"] * 4 + ["fast_rcwcs"] * 4     # after the lock's
    assert len(datasheet.run_points(CORNERS)) == 12                                   # a design run's
    assert datasheet.points_text(corners) == CROSSING_WORDS
    assert datasheet.crossings_text(corners) == ("slow_rcbcs (ss transistors, hbt wcs, res and cap bcs; 2.375 V, 85 C) and "
                                                 "fast_rcwcs (ff transistors, hbt bcs, res and cap wcs; 2.625 V, -20 C)")
    words = datasheet.worst_words(corners)
    assert words.startswith(f"a row that holds at every corner runs at {CROSSING_WORDS}. The crossings")
    assert "(tt, slow and fast: the lock's 12 points, or the row's own points there)" in words
    assert datasheet.LOCK_COLUMN[1:] in words


def write_values(path, records):
    """A values.csv in signoff's layout: records [(row, where, value, unit)]."""
    lines = ["row,where,value,unit,netlist"] + [f"{r},{w},{v},{u},configured" for r, w, v, u in records]
    path.write_text("\n".join(lines) + "\n")
    return path


def every_point(row, value, at=None, unit="dB"):
    """Records of row at the configuration's 20 points: value, or at[KEY] at the point KEY
    'CORNER_VDD_TEMP'."""
    _, corners = datasheet.configuration()
    return [(row, f"{c} temp={t:g} vdd={v:g}", (at or {}).get(f"{c}_{v:g}_{t:g}", value), unit)
            for c, v, t in datasheet.run_points(corners)]


def test_values_and_point_words_read_a_crossing(tmp_path):
    _, corners = datasheet.configuration()
    path = write_values(tmp_path / "values.csv", [("s21_140", "slow_rcbcs temp=85 vdd=2.375", 15.25, "dB"),
                                                 ("s21_140", "tt temp=-20 vdd=2.375", 27.9, "dB"),
                                                 ("model_s21", "fast_rcwcs", 0.03, "dB")])
    v = datasheet.values(path, corners)
    cross = v["s21_140"][0]
    assert (cross["corner"], cross["vdd"], cross["temp"], cross["value"]) == ("slow_rcbcs", 2.375, 85.0, 15.25)
    assert datasheet.where(cross) == "slow_rcbcs, 2.375 V, 85 C"
    own = v["model_s21"][0]                                     # the corner's own point
    assert (own["corner"], own["vdd"], own["temp"]) == ("fast_rcwcs", 2.625, -20.0)
    assert datasheet.point_words("fast_rcwcs_temp_85.0_vdd_2.375", corners) == "fast_rcwcs, 2.375 V, 85 C"
    with pytest.raises(ValueError, match="unreadable point 'slow_rcbcs"):
        datasheet.values(path, CORNERS)                         # the lock's corners alone do not know it


def test_row_table_gives_the_locks_worst_where_the_worst_is_a_crossing(tmp_path):
    rows, corners = datasheet.configuration()
    rows = {name: rows[name] for name in ("s21_140", "s11_140", "nf_140")}
    gain = {"slow_rcbcs_2.375_85": 15.2, "slow_2.375_85": 16.7, "tt_2.375_-20": 27.9}
    match = {"fast_2.625_-20": -7.6}                            # the worst at a lock's corner
    noise = {"fast_rcwcs_2.625_85": 9.5, "slow_2.375_85": 9.9}  # both met, at a crossing and the lock
    path = write_values(tmp_path / "values.csv", every_point("s21_140", 20.0, gain)
                        + every_point("s11_140", -11.0, match) + every_point("nf_140", 8.0, noise))
    vals = datasheet.values(path, corners)
    assert len(vals["s21_140"]) == 20
    pending = {"hogdband:spec:s21_140"}
    for compact in (False, True):
        lines = datasheet.row_table(rows, vals, {"sparam.s21_140_db": 27.44}, pending, compact=compact).splitlines()
        assert len(lines) == 2 + 3
        assert f"| worst | where | {datasheet.LOCK_COLUMN} |" in lines[0]
        assert all(line.count("|") == lines[0].count("|") for line in lines)
        gain_line, match_line, noise_line = lines[2:]
        assert "| 27.44 dB | 15.20 dB | slow_rcbcs, 2.375 V, 85 C | 16.70 dB (slow, 2.375 V, 85 C): met |" in gain_line
        assert gain_line.endswith("| missed, on signoff/pending |")        # the worst of all points
        assert "| -7.600 dB | fast, 2.625 V, -20 C | the same |" in match_line and match_line.endswith("| met |")
        assert "| 9.900 dB | slow, 2.375 V, 85 C | the same |" in noise_line
        assert ("20 points" in gain_line) != compact                       # the run column, full form only


def test_row_table_a_crossing_worst_over_a_missed_lock(tmp_path):
    rows, corners = datasheet.configuration()
    rows = {"s21_140": rows["s21_140"]}
    path = write_values(tmp_path / "values.csv", every_point("s21_140", 20.0, {
        "fast_rcwcs_2.625_85": 14.0, "slow_2.375_85": 15.5}))
    line = datasheet.row_table(rows, datasheet.values(path, corners), {}, set(), compact=True).splitlines()[2]
    assert "| 14.00 dB | fast_rcwcs, 2.625 V, 85 C | 15.50 dB (slow, 2.375 V, 85 C): missed | missed |" in line


RESPONSE = {"s21_140_db": 20.0, "peak_db": 21.0, "peak_ghz": 142.0, "bw3_lo_ghz": 135.0, "bw3_hi_ghz": 150.0,
            "bw3_ghz": 15.0}


def write_points(run, bench, log, figures, corners):
    """A run folder's bench at each point of run_points(corners): POINT/log with figures."""
    for c, v, t in datasheet.run_points(corners):
        folder = run / "spec" / bench / f"{c}_temp_{t:.1f}_vdd_{v:g}"
        folder.mkdir(parents=True)
        lines = [f"{k} = {x + (t == 85) * 0.5}" for k, x in figures.items()]
        (folder / log).write_text("\n".join(["ngspice's other lines", *lines, ""]))


def test_the_run_tables_take_every_point_and_the_crossings_last(tmp_path):
    _, corners = datasheet.configuration()
    write_points(tmp_path, "sparam", "post.log", RESPONSE, corners)
    table, span = datasheet.response_table(corners, run=tmp_path)
    lines = table.splitlines()[2:]
    assert len(lines) == 20
    assert [line.split(",")[0] for line in lines] == ["| tt"] * 4 + ["| slow"] * 4 + ["| fast"] * 4 + \
        ["| slow_rcbcs"] * 4 + ["| fast_rcwcs"] * 4
    assert lines[12] == "| slow_rcbcs, 2.375 V, -20 C | 20.00 | 21.00 | 142.00 | 135.00 | 150.00 | 15.00 |"
    assert span["peak_db"] == (21.0, 21.5)


@pytest.mark.parametrize("case", ["missing", "extra", "wrong_point"])
def test_a_run_table_fails_when_a_point_folder_is_missing_or_not_a_point(tmp_path, case):
    _, corners = datasheet.configuration()
    write_points(tmp_path, "sparam", "post.log", RESPONSE, corners)
    base = tmp_path / "spec" / "sparam"
    point = base / "fast_rcwcs_temp_85.0_vdd_2.625"
    if case == "missing":
        shutil.rmtree(point)
        match = "at 20 points .* found 19"
    elif case == "extra":
        shutil.copytree(point, base / "fast_rcwcs_temp_27.0_vdd_2.5")
        match = "at 20 points .* found 21"
    else:
        point.rename(base / "fast_rcwcs_temp_27.0_vdd_2.5")
        match = r"not the points of .*\(missing \[\('fast_rcwcs', 2.625, 85.0\)\], not asked \[\('fast_rcwcs', 2.5, 27.0\)\]"
    with pytest.raises(ValueError, match=match):
        datasheet.response_table(corners, run=tmp_path)
    with pytest.raises(ValueError, match=match):
        datasheet.modes_table(corners, run=tmp_path)
    with pytest.raises(ValueError, match=match):
        datasheet.mask_table(corners, run=tmp_path)       # before it reads a Touchstone


def test_a_design_run_at_the_locks_corners_keeps_its_12_points(tmp_path):
    _, corners = datasheet.configuration()
    power = {"pdc_mw": 40.0, "ivcc_ma": 15.0, "iref_ma": 1.4}
    write_points(tmp_path, "power", "run.log", power, CORNERS)
    table, span = datasheet.power_table(corners, run=tmp_path)    # the configuration's five corners
    assert len(table.splitlines()) == 2 + 12 and "rcbcs" not in table
    assert span["pdc_mw"] == (40.0, 40.5)
    shutil.rmtree(tmp_path / "spec" / "power" / "tt_temp_85.0_vdd_2.625")
    with pytest.raises(ValueError, match="at 12 points .* found 11"):
        datasheet.power_table(corners, run=tmp_path)


def test_the_nf_plot_takes_every_point(tmp_path):
    _, corners = datasheet.configuration()
    spec = {"max": 10}
    path = write_values(tmp_path / "values.csv", every_point("nf_140", 8.0, {"slow_rcbcs_2.375_85": 10.5}))
    recs = datasheet.values(path, corners)["nf_140"]
    datasheet.plot_nf(tmp_path, recs, spec, corners)
    assert (tmp_path / "datasheet_nf.png").stat().st_size > 0
    with pytest.raises(ValueError, match=r"at 20 points, found 19 \(missing \[\('slow_rcbcs', 2.375, 85.0\)\]"):
        datasheet.plot_nf(tmp_path, [r for r in recs if r["corner"] != "slow_rcbcs" or r["temp"] != 85
                                     or r["vdd"] != 2.375], spec, corners)


MODEL_FIGURES = ("s21_140_db", "s21_amp_db", "nf_140_db", "nf_amp_db", "op1db_dbm", "ip1db_dbm", "s1_s21_140_db",
                 "s1_nf_140_db", "s1_fmin_db", "s1_op1db_dbm", "s2_s21_140_db", "s2_nf_140_db", "s2_fmin_db",
                 "s2_op1db_dbm")


def test_the_model_table_and_curves_take_every_corner(tmp_path, monkeypatch):
    """The model bench runs at every corner of the sign-off run (the crossings after the
    lock's); `make model-check` at the lock's corners only."""
    import skrf
    _, corners = datasheet.configuration()
    f = skrf.Frequency(100, 200, 11, unit="ghz")
    s = np.tile(np.array([[0.3, 0, 0.01, 0], [0, 0.3, 0, 0.01], [5.0, 0, 0.3, 0], [0, 5.0, 0, 0.3]], complex),
                (len(f), 1, 1))
    skrf.Network(frequency=f, s=s, z0=50).write_touchstone(str(tmp_path / "hogdband"))
    chain = {"pin_dbm": [-40.0, -20.0], "pout_dbm": [-20.0, 0.0]}
    runs = {c: (tmp_path, {"figures": {k: 1.0 + i for k in MODEL_FIGURES}, "chain": chain})
            for i, c in enumerate(corners)}
    checks = {c: {"figures": {"op1db_amp_dbm": 0.5}, "amplifier_power": chain} for c in CORNERS}
    monkeypatch.setattr(datasheet, "model_run", lambda c, run=None: runs[c])
    monkeypatch.setattr(datasheet, "check_run", lambda c: checks[c])
    table, words = datasheet.model_table(corners)
    lines = table.splitlines()
    assert lines[0] == ("| figure | tt, 2.5 V, 27 C | slow, 2.375 V, 85 C | fast, 2.625 V, -20 C | "
                        "slow_rcbcs, 2.375 V, 85 C | fast_rcwcs, 2.625 V, -20 C | source |")
    assert all(line.count("|") == 8 for line in lines)
    amp = next(line for line in lines if "`make model-check`" in line)
    assert "| 0.50 dBm | 0.50 dBm | 0.50 dBm | not run | not run |" in amp
    assert "| 1.00 dB | 2.00 dB | 3.00 dB | 4.00 dB | 5.00 dB |" in lines[2]
    assert "+0.50 to +2.50 dB over tt, slow and fast (the lock's corners" in words
    with pytest.raises(KeyError):
        del runs["slow_rcbcs"][1]["figures"]["nf_amp_db"]     # a crossing's own figure is not skipped
        datasheet.model_table(corners)
    datasheet.plot_sparams(tmp_path, corners)
    datasheet.plot_compression(tmp_path, corners)
    assert (tmp_path / "datasheet_sparam.png").exists() and (tmp_path / "datasheet_compression.png").exists()


def test_tap_words_name_the_mid_state_where_the_tap_is_low(tmp_path):
    from hogdband.biassteps import STEPS
    from hogdband.datasheet import CORNERS, tap_words
    for c in CORNERS:
        for s in STEPS:
            vdd, temp = {"tt": (2.5, 27.0), "slow": (2.375, 85.0), "fast": (2.625, -20.0)}[c]
            d = tmp_path / f"iref_steps.{c}" / "spec" / "sparam" / f"{c}_ireffac_{float(s)}_temp_{temp}_vdd_{vdd}"
            d.mkdir(parents=True)
            tap = 0.745 if (s == min(STEPS) and c != "fast") else 0.87
            (d / "post.log").write_text(f"cb_tap_min = {tap}\n")
    words = tap_words(0.8, tmp_path)
    assert "at tt and slow" in words and "at fast the bases are at the working tap (0.870)" in words
    assert f"From {sorted(STEPS)[1]:g} x iref up" in words


def test_tap_words_fail_without_a_step(tmp_path):
    from hogdband.datasheet import tap_words
    (tmp_path / "iref_steps.tt" / "spec" / "sparam").mkdir(parents=True)
    with pytest.raises(ValueError):
        tap_words(0.8, tmp_path)
