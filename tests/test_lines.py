"""Test of the lumped line models in cells/lines.spice (design review finding 11).

Runs tests/cases/lines_loss.cir in ngspice and checks, for the strip (lfb) and the
line's series branch (tline), Re(Z) against the metal formula
    R(f, T) = R140 sqrt(f / 140 GHz) (1 + 3.9e-3 (T - 27)),  R140 = 2 pi 140G l / q
at 1, 14, 140, 280 and 300 GHz, 27 C and -20 C; Im(Z)/w = l and Q = q at 140 GHz;
and the line's capacitance l / z0^2. A missing or failing ngspice fails the test.
"""
import math
import pathlib
import shutil
import subprocess

import pytest

DECK = pathlib.Path(__file__).parent / "cases" / "lines_loss.cir"
TC1 = 3.9e-3
F0 = 140e9
TEMPS = (27.0, -20.0)
FREQS = (1e9, 14e9, 140e9, 280e9, 300e9)
# fit's worst error over 1..300 GHz is 2.5 % (tests/cases/lines_fit.py); 3 % leaves
# room for the 5-digit print of ngspice
RE_TOL = 0.03
# models in the deck: name -> (l, q)
MODELS = {
    "lfb_10p_q5": (10e-12, 5.0),
    "lfb_30p_q10": (30e-12, 10.0),
    "tline_50p_q15": (50e-12, 15.0),
}
CAP_EXPECTED = 50e-12 / 60.0**2  # tline defaults: C = l / z0^2


def r_metal(l, q, f, t):
    r140 = 2 * math.pi * F0 * l / q
    return r140 * math.sqrt(f / F0) * (1 + TC1 * (t - 27.0))


@pytest.fixture(scope="module")
def sim(tmp_path_factory):
    """Run the deck once; return {(name, T, f): (Re Z, Im Z / w)} and {(T, f): C}."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice not found on PATH")
    run = subprocess.run([ngspice, "-b", str(DECK)], cwd=tmp_path_factory.mktemp("lines"),
                         capture_output=True, text=True, timeout=120)
    out = run.stdout + run.stderr
    assert run.returncode == 0, f"ngspice exited {run.returncode}:\n{out[-3000:]}"
    rows, caps = {}, {}
    for line in out.splitlines():
        w = line.split()
        if w[:1] == ["ROW"]:
            rows[(w[1], float(w[2]), float(w[3]))] = (float(w[4]), float(w[5]))
        elif w[:1] == ["CAP"]:
            caps[(float(w[2]), float(w[3]))] = float(w[4])
    want = {(m, t, f) for m in MODELS for t in TEMPS for f in FREQS}
    assert want <= rows.keys(), f"missing rows {sorted(want - rows.keys())}:\n{out[-3000:]}"
    return rows, caps


@pytest.mark.parametrize("t", TEMPS)
@pytest.mark.parametrize("f", FREQS)
@pytest.mark.parametrize("name", MODELS)
def test_series_r_follows_metal(sim, name, f, t):
    l, q = MODELS[name]
    re_z = sim[0][(name, t, f)][0]
    want = r_metal(l, q, f, t)
    err = re_z / want - 1
    assert abs(err) <= RE_TOL, (
        f"{name} at {f / 1e9:g} GHz, {t:g} C: Re(Z) = {re_z:.5g} ohm, formula "
        f"R140 sqrt(f/140G)(1+tc1 dT) = {want:.5g} ohm, error {err:+.2%} (limit {RE_TOL:.0%})")


@pytest.mark.parametrize("f", FREQS)
@pytest.mark.parametrize("name", MODELS)
def test_cold_scaling_exact(sim, name, f):
    """tc1 on every R and branch L: Re(Z) scales by exactly 1 + tc1 (-20 - 27)."""
    ratio = sim[0][(name, -20.0, f)][0] / sim[0][(name, 27.0, f)][0]
    want = 1 + TC1 * (-20.0 - 27.0)
    assert abs(ratio / want - 1) <= 1e-3, (
        f"{name} at {f / 1e9:g} GHz: Re(Z) at -20 C / at 27 C = {ratio:.5f}, "
        f"want 1 + tc1 (-47 K) = {want:.5f}")


@pytest.mark.parametrize("name", MODELS)
def test_inductance_and_q_at_140(sim, name):
    l, q = MODELS[name]
    re_z, l_eff = sim[0][(name, 27.0, F0)]
    assert abs(l_eff / l - 1) <= 0.01, (
        f"{name} at 140 GHz, 27 C: Im(Z)/w = {l_eff:.5g} H, stated l = {l:.5g} H")
    q_eff = 2 * math.pi * F0 * l_eff / re_z
    assert abs(q_eff / q - 1) <= 0.02, (
        f"{name} at 140 GHz, 27 C: Q = wL/R = {q_eff:.4g}, stated q = {q:g}")
    # cold: only the branches' (internal) inductance follows the metal, L0 does not
    l_cold = sim[0][(name, -20.0, F0)][1]
    assert abs(l_cold / l - 1) <= 0.03, (
        f"{name} at 140 GHz, -20 C: Im(Z)/w = {l_cold:.5g} H, stated l = {l:.5g} H")


@pytest.mark.parametrize("t", TEMPS)
def test_line_capacitance(sim, t):
    c = sim[1][(t, 1e9)]
    assert abs(c / CAP_EXPECTED - 1) <= 0.01, (
        f"tline l=50p z0=60 at 1 GHz, {t:g} C: Im(Y)/w = {c:.5g} F, "
        f"l/z0^2 = {CAP_EXPECTED:.5g} F")
