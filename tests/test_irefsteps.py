"""Gain set by iref: the response figures (design review R20), the bias_steps bench's steps,
and the iref-steps table's reader on a small run folder written for the test
(tests/cases/iref_steps_run: two steps at tt, figures chosen for the test)."""
from pathlib import Path

import numpy as np
import pytest

from hogdband.biassteps import parse_steps, tag
from hogdband.figures import response_figures
from hogdband.irefsteps import read_steps, table
from hogdband.mixedmode import single_ended

CASES = Path(__file__).parent / "cases" / "iref_steps_run"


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
    recs = read_steps(CASES, [0.5, 1.0])
    assert [r["step"] for r in recs] == [0.5, 1.0]
    assert recs[0]["iref_ma"] == pytest.approx(0.7)
    assert recs[1]["s21_db"] == 27.42 and recs[1]["nf_db"] == 6.61 and recs[1]["pdc_mw"] == 46.51
    text = table(recs)
    assert text.count("\n") == 3 and "| 0.5 | 0.700 mA | 19.99 dB |" in text


@pytest.mark.parametrize("steps, corner, words", [
    ([0.25], "tt", "no run at ireffac=0.25"),        # a step the run cannot reach
    ([0.5], "slow", "no run at ireffac=0.5 at slow"),  # a locked corner the run has not
    ([0.5], "nokit", "not one of the locked corners"),
    ([0.5, 0.5], "tt", "asked twice"),
])
def test_iref_steps_bad_input(steps, corner, words):
    with pytest.raises(ValueError, match=words):
        read_steps(CASES, steps, corner)


def test_iref_steps_missing_run(tmp_path):
    with pytest.raises(FileNotFoundError, match="make iref-steps"):
        read_steps(tmp_path / "none", [1.0])
