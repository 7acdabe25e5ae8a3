"""The kit's rppd resistor makes thermal noise (tool notes, IHP SG13G2 in ngspice):
an NF that the port shunts and base feeds add to is only trusted once this holds."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
K, T = 1.380649e-23, 300.15


def run_deck(deck, tmp_path):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    models = pdk / "libs.tech/ngspice/models"
    shutil.copy(deck, tmp_path / deck.name)
    init = [f"osdi {p}" for p in sorted((pdk / "libs.tech/ngspice/osdi").glob("*.osdi"))]
    init.append(f"setcs sourcepath = ( $sourcepath {models} )")
    (tmp_path / ".spiceinit").write_text("\n".join(init) + "\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path), PDK="ihp-sg13g2")
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=env,
                         capture_output=True, text=True, timeout=120)
    assert out.returncode == 0, out.stdout + out.stderr
    return dict(re.findall(r"^(\w+) = (\S+)$", out.stdout, re.M))


def test_rppd_makes_thermal_noise(tmp_path):
    found = run_deck(CASES / "rppd_noise.cir", tmp_path)
    r, vn = float(found["rppd_r"]), float(found["rppd_vn"])
    assert 1800 < r < 2200, f"rppd of 0.5 x 3.665 um reads {r:.0f} ohm, expected about 2 kohm"
    # Output noise of R in parallel with the noiseless 50 ohm source: 4kTR seen through
    # the divider 50 / (R + 50), squared.
    expected = (4 * K * T * r) ** 0.5 * 50 / (r + 50)
    assert vn == pytest.approx(expected, rel=0.05), f"rppd noise {vn:.3e} V/rtHz, 4kTR gives {expected:.3e}"
