"""Gain set by iref: the response figures (design review R20), the bias_steps bench's steps,
and the iref-steps table's reader on small run folders written for the test
(tests/cases/iref_steps_run.CORNER: the steps 0.5 and 1 at tt, slow and fast, the lines that
the reader takes from `make iref-steps`'s logs, copied from its run), and the steps the
datasheet offers (design review R34)."""
import shutil
from pathlib import Path

import numpy as np
import pytest

from hogdband.biassteps import parse_steps, tag
from hogdband.figures import response_figures
from hogdband.irefsteps import offer_words, offered, read_corners, read_steps, table
from hogdband.mixedmode import single_ended

CASES = Path(__file__).parent / "cases" / "iref_steps_run"  # the prefix: iref_steps_run.tt, .slow, .fast


def resonant(f, peak_db=30.0, f0=140e9, q=20.0):
    """Four-port whose Sdd21 is a single-tuned peak: |H| = G / sqrt(1 + (2Q (f - f0) / f0)^2),
    so its 3 dB edges are f0 (1 +- 1 / (2Q)) to first order in the detuning."""
    g = 10 ** (peak_db / 20) / np.sqrt(1 + (2 * q * (f - f0) / f0) ** 2)
    n = len(f)
    dd = np.zeros((n, 2, 2), complex)
    dd[:, 1, 0] = g
    dd[:, 0, 0] = dd[:, 1, 1] = 0.1
    cc = np.tile([[0.3, 0.0], [0.0, 0.3]], (n, 1, 1)).astype(complex)
    return single_ended(dd, cc)


def test_response_figures_of_a_tuned_peak():
    f = np.arange(100e9, 200e9 + 1, 0.5e9)
    d = response_figures(f, resonant(f))
    assert d["peak_db"] == pytest.approx(30.0, abs=1e-9)
    assert d["peak_ghz"] == 140
    # |H|^2 halves where 2Q (f - f0) / f0 = +-1: 136.5 and 143.5 GHz; a -3 dB level (not
    # -3.0103) and linear interpolation in dB between 0.5 GHz points move each edge a little.
    assert d["bw3_lo_ghz"] == pytest.approx(136.5, abs=0.05)
    assert d["bw3_hi_ghz"] == pytest.approx(143.5, abs=0.05)
    assert d["bw3_ghz"] == pytest.approx(d["bw3_hi_ghz"] - d["bw3_lo_ghz"])


def test_response_unresolved_by_the_sweep():
    f = np.arange(100e9, 200e9 + 1, 0.5e9)
    with pytest.raises(ValueError, match="end of the sweep"):
        response_figures(f, resonant(f, f0=200e9))
    with pytest.raises(ValueError, match="does not fall 3 dB"):
        response_figures(f, resonant(f, f0=150e9, q=0.5))
    with pytest.raises(ValueError, match="not in the sweep"):
        response_figures(f[::3], resonant(f[::3]))


def test_bias_steps_parse_and_tags():
    assert parse_steps("0.25,0.5,0.75,1") == [0.25, 0.5, 0.75, 1.0]
    assert [tag(s) for s in (0.25, 0.5, 0.75, 1.0)] == ["025", "05", "075", "1"]
    for bad in ("0,0.5", "0.5,1.2", "-0.25", "half", ""):
        with pytest.raises(SystemExit):
            parse_steps(bad)


def test_iref_steps_table_from_the_run():
    by = read_corners(CASES, [0.5, 1.0])
    assert list(by) == ["tt", "slow", "fast"]
    assert [r["step"] for r in by["tt"]] == [0.5, 1.0]
    tt, slow, fast = by["tt"], by["slow"], by["fast"]
    assert tt[0]["iref_ma"] == pytest.approx(0.7)
    assert tt[1]["s21_db"] == 27.4228 and tt[1]["nf_db"] == 6.60919 and tt[1]["pdc_mw"] == 46.5139
    assert slow[1]["band_db"] == 13.122 and slow[1]["peak_ghz"] == 140 and slow[0]["s11_db"] == -20.8594
    assert fast[0]["peak_db"] == 37.188 and fast[0]["peak_ghz"] == 152 and fast[0]["bw3_ghz"] == 6.4459
    text = table(by)
    assert text.count("\n") == 7
    assert "| fast, 2.625 V, -20 C | 0.5 | 0.498 mA | 19.60 dB | 8.88 dB | 10.73 dB | 37.19 dB at 152 GHz |" in text


def test_offered_steps():
    # The run's own: the band's least is 3.6 to 10.9 dB under Sdd21 at 140 GHz, so no step.
    by = read_corners(CASES, [0.5, 1.0])
    assert offered(by) == []
    assert "offered at no step" in offer_words(by)
    # Made up: at 1 x the law every corner within 3 dB, at 0.5 one corner 3.01 dB.
    rec = lambda s, s21, band: {"step": s, "s21_db": s21, "band_db": band}
    made = {"tt": [rec(0.5, 20, 18), rec(1, 27, 25)], "slow": [rec(0.5, 10, 6.99), rec(1, 16, 13)],
            "fast": [rec(0.5, 20, 19), rec(1, 28, 27.5)]}
    assert offered(made) == [1]
    assert offered(made, spread=3.5) == [0.5, 1]


@pytest.mark.parametrize("steps, corner, words", [
    ([0.25], "tt", "no run at ireffac=0.25"),          # a step the run cannot reach
    ([0.5], "nokit", "not one of the locked corners"),
    ([0.5, 0.5], "tt", "asked twice"),
])
def test_iref_steps_bad_input(steps, corner, words):
    with pytest.raises(ValueError, match=words):
        read_steps(CASES, steps, corner)


def test_iref_steps_missing_run(tmp_path):
    with pytest.raises(FileNotFoundError, match="make iref-steps"):
        read_steps(tmp_path / "none", [1.0])


def test_iref_steps_a_missing_corner(tmp_path):
    # The run of tt and slow alone: fast is missing.
    for c in ("tt", "slow"):
        shutil.copytree(Path(f"{CASES}.{c}"), tmp_path / f"run.{c}")
    assert list(read_corners(tmp_path / "run", [1.0], ("tt", "slow"))) == ["tt", "slow"]
    with pytest.raises(FileNotFoundError, match=r"run\.fast is missing"):
        read_corners(tmp_path / "run", [1.0])
    with pytest.raises(ValueError, match="asked twice"):
        read_corners(tmp_path / "run", [1.0], ("tt", "tt"))


def test_iref_steps_a_run_off_its_corner_or_without_a_figure(tmp_path):
    shutil.copytree(Path(f"{CASES}.slow"), tmp_path / "run.slow")
    power = tmp_path / "run.slow" / "spec" / "power"
    (power / "slow_ireffac_1.0_temp_85.0_vdd_2.375").rename(power / "slow_ireffac_1.0_temp_85.0_vdd_2.625")
    with pytest.raises(ValueError, match="not at the corner's own 2.375 V, 85 C"):
        read_steps(tmp_path / "run", [1.0], "slow")
    shutil.rmtree(tmp_path / "run.slow")
    shutil.copytree(Path(f"{CASES}.slow"), tmp_path / "run.slow")
    log = tmp_path / "run.slow" / "spec" / "noise" / "slow_ireffac_0.5_temp_85.0_vdd_2.375" / "post.log"
    log.write_text("* a garbled log\nnf_140_db = \n")
    with pytest.raises(ValueError, match="no nf_140_db"):
        read_steps(tmp_path / "run", [0.5], "slow")
