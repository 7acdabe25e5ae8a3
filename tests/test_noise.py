"""Noise figure from ngspice .noise on resistor-only networks of known NF
(design review, finding 13: inoise_spectrum is V/sqrt(Hz) and must be squared)."""
import math
import shutil
import subprocess
from pathlib import Path

import pytest
from scipy.constants import k

from hogdband.noise import nf_db
from hogdband.touchstone import read_wrdata_vectors

CASES = Path(__file__).parent / "cases"
T0, RS = 290.0, 100.0


@pytest.fixture(scope="module")
def noise(tmp_path_factory):
    """inoise_spectrum [V/sqrt(Hz)] at 140 GHz of each circuit in noise_resistive.cir."""
    folder = tmp_path_factory.mktemp("noise")
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    run = subprocess.run(["ngspice", "-b", str(CASES / "noise_resistive.cir")],
                         cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    out = {}
    for name in ("series_r", "att", "att_load"):
        vec = read_wrdata_vectors(folder / f"noise_{name}.txt")
        assert vec["frequency"][0] == 140e9
        out[name] = float(vec["inoise_spectrum"][0])
    return out


def test_inoise_is_a_voltage_density(noise):
    # A lone 100 ohm series resistor, in series with the (noiseless) source:
    # its noise referred to the source is sqrt(4 k T0 R) = 1.27e-9 V/sqrt(Hz).
    # Were inoise in V^2/Hz it would read 1.6e-18.
    assert noise["series_r"] == pytest.approx(math.sqrt(4 * k * T0 * 100), rel=1e-4)
    # so F = 1 + R/Rs = 2; the unsquared value would give F = 1 + 7.9e8
    assert nf_db(noise["series_r"]) == pytest.approx(10 * math.log10(2), abs=0.01)


def test_matched_attenuator_nf_equals_its_loss(noise):
    # 6 dB pi attenuator for 100 ohm at T0, noiseless source and load: F = L
    assert nf_db(noise["att"]) == pytest.approx(6.0, abs=0.05)


def test_attenuator_with_noisy_load(noise):
    # Counting the matched 100 ohm load as a second stage of F2 = 2 behind the
    # loss L: F = L + (F2 - 1) L = 2 L, NF = 6 dB + 3.01 dB
    assert nf_db(noise["att_load"]) == pytest.approx(6.0 + 10 * math.log10(2), abs=0.05)


def test_nf_formula():
    vn = math.sqrt(4 * k * T0 * RS)           # noise of a second Rs: F = 2
    assert nf_db(vn, r_source=RS, t0=T0) == pytest.approx(10 * math.log10(2))
    assert nf_db(0.0) == 0.0
    with pytest.raises(ValueError):
        nf_db(float("nan"))
