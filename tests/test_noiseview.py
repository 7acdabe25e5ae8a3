"""The noise two-port view (hogdband.noiseview, design review R25).

On the views `make noise-view` wrote (build/views/hogdband_noise_CORNER.s2p and .json,
tt, slow, fast): the noise parameters read back from the Touchstone reproduce the noise
bench's NF at 100 ohm and 140 GHz within 0.05 dB, and the held-out source's simulated F
within 0.1 dB across the band; the project's reader and scikit-rf read the JSON's numbers,
and scikit-rf finds no NaN in S or in the noise parameters (the S block at the noise
block's frequencies, design review R36). Then the fit on known noise parameters
(synthetic, and a resistive pad through ngspice with the bench's own source network), the
view's writer on a known four-port (tests/cases/sp_4port_wide.cir through ngspice), and
the view's copy step on bad input.
"""
import json
import shutil
import subprocess
import sys
import warnings
from pathlib import Path

import numpy as np
import pytest
import skrf

from hogdband import model, noiseview, spice
from hogdband.noiseview import BAND, HELD_OUT, SOURCES, source_impedance, source_knobs
from hogdband.mixedmode import mixed_mode
from hogdband.post import four_port
from hogdband.touchstone import NoiseBlock, read_touchstone, write_touchstone

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "build" / "views"
CORNERS = ["tt", "slow", "fast"]


def view(corner):
    """(f, Sdd, z0, NoiseBlock, record) of a corner's view, read by the project's reader."""
    s2p, js = VIEWS / f"hogdband_noise_{corner}.s2p", VIEWS / f"hogdband_noise_{corner}.json"
    for path in (s2p, js):
        assert path.is_file(), f"{path} is missing: run `make noise-view` first"
    f, S, z0, noise = read_touchstone(s2p, noise=True)
    assert noise is not None, f"{s2p} has no noise block"
    return f, S, z0, noise, json.loads(js.read_text())


def params(noise, z0):
    """model.NoiseParams at each noise frequency of a Touchstone noise block."""
    zopt = z0 * (1 + noise.gamma_opt) / (1 - noise.gamma_opt)
    return [model.NoiseParams(10 ** (nf / 10), rn, 1 / z)
            for nf, rn, z in zip(noise.nfmin_db, noise.rn, zopt)]


def db(x):
    return 10 * np.log10(x)


@pytest.mark.parametrize("corner", CORNERS)
def test_view_reproduces_the_noise_bench_at_100_ohm(corner):
    _, _, z0, noise, record = view(corner)
    assert record["corner"] == corner and z0 == 100
    k = int(np.argmin(abs(noise.f - 140e9)))
    assert noise.f[k] == pytest.approx(140e9)
    nf_fit = db(params(noise, z0)[k].factor(100.0))
    assert nf_fit == pytest.approx(record["noise_bench"]["nf_140_db"], abs=0.05)
    # and the fit is not the bench's NF with Rn = 0 (design review R25's failing case)
    assert noise.rn[k] > 1.0 and noise.nfmin_db[k] < nf_fit


@pytest.mark.parametrize("corner", CORNERS)
def test_view_reproduces_the_held_out_source(corner):
    _, _, z0, noise, record = view(corner)
    held = record["heldout"]
    z = np.array([complex(*zs) for zs in held["zs_ohm"]])
    assert complex(*held["zs_140_ohm"]) not in [complex(*s["zs_140_ohm"]) for s in record["sources"]]
    assert np.allclose(z, source_impedance(held["knobs"], noise.f), rtol=1e-12)
    f_fit = np.array([p.factor(zk) for p, zk in zip(params(noise, z0), z)])
    error = np.abs(db(f_fit / np.array(held["f_sim"])))
    k = int(np.argmin(abs(noise.f - 140e9)))
    assert error[k] < 0.1, f"held-out {held['zs_140_ohm']} ohm at 140 GHz: {error[k]:.3f} dB"
    assert error.max() < 0.1, \
        f"held-out source: {error.max():.3f} dB at {noise.f[error.argmax()] / 1e9:g} GHz"
    # the fitted points too, from the file's rounded numbers
    for s in record["sources"]:
        zs = np.array([complex(*x) for x in s["zs_ohm"]])
        fs = np.array([p.factor(zk) for p, zk in zip(params(noise, z0), zs)])
        assert np.abs(db(fs / np.array(s["f"]))).max() < 0.05


@pytest.mark.parametrize("corner", CORNERS)
def test_view_reads_the_same_with_scikit_rf(corner):
    f, S, z0, noise, record = view(corner)
    fit = record["fit"]
    assert np.allclose(noise.f, np.array(record["f_ghz"]) * 1e9, rtol=1e-12)
    assert noise.f[0] == 120e9 and noise.f[-1] == 160e9
    assert noise.nfmin_db == pytest.approx(fit["nfmin_db"], abs=1e-9)
    assert noise.gamma_opt == pytest.approx([complex(*g) for g in fit["gopt"]], abs=1e-9)
    assert noise.rn == pytest.approx(fit["rn_ohm"], rel=1e-9)
    assert (1 / params(noise, z0)[20].yopt) == pytest.approx(1 / complex(*fit["yopt_s"][20]), rel=1e-9)
    # The S block at the noise block's frequencies (design review R36): scikit-rf puts the
    # noise on the S block's frequencies, and finds every one of them in the noise block.
    assert np.allclose(f, noise.f, rtol=1e-12)
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        ntwk = skrf.Network(str(VIEWS / f"hogdband_noise_{corner}.s2p"))
        assert ntwk.noisy and np.allclose(ntwk.z0, 100)
        assert np.allclose(ntwk.s, S) and np.allclose(ntwk.f, f)
        for name, x in (("S", ntwk.s), ("NFmin", ntwk.nfmin), ("Gamma_opt", ntwk.g_opt), ("Rn", ntwk.rn)):
            assert np.all(np.isfinite(x)), f"scikit-rf reads {name} with NaN or inf"
        assert db(ntwk.nfmin) == pytest.approx(fit["nfmin_db"], abs=1e-9)
        assert ntwk.g_opt == pytest.approx([complex(*g) for g in fit["gopt"]], abs=1e-9)
        assert ntwk.rn == pytest.approx(fit["rn_ohm"], rel=1e-9)
    fig = record["figures"]
    k = 20
    assert fit["nfmin_db"][k] == pytest.approx(fig["fmin_140_db"])
    assert fit["rn_ohm"][k] == pytest.approx(fig["rn_140_ohm"])


def true_params(f):
    """Known noise parameters that move over the band (a synthetic amplifier)."""
    x = (f - 140e9) / 20e9
    return model.NoiseParams(fmin=10 ** ((6.4 + 1.0 * x ** 2) / 10), rn=90 + 20 * x,
                             yopt=(0.008 + 0.001 * x) + (0.002 - 0.003 * x) * 1j)


def test_fit_band_recovers_known_parameters():
    """Eight sources whose reactance moves with f, as the bench's knobs make them."""
    zs = np.array([source_impedance(source_knobs(z), BAND) for z in SOURCES])
    F = np.array([[true_params(fk).factor(zk) for fk, zk in zip(BAND, row)] for row in zs])
    fitted, misfits = noiseview.fit_band(zs, F)
    for fk, p in zip(BAND, fitted):
        t = true_params(fk)
        assert (p.fmin, p.rn, p.yopt) == pytest.approx((t.fmin, t.rn, t.yopt), rel=1e-9)
    assert max(misfits) < 1e-9
    block = noiseview.noise_block(fitted)
    assert np.all(np.abs(block.gamma_opt) < 1)


def test_sources_fit_well_posed_at_every_frequency():
    """The fit's columns (1, Gs, Bs, Gs^2 + Bs^2) stay independent over the band, and the
    sources spread around 100 ohm with reactances of both signs."""
    zs = np.array([source_impedance(source_knobs(z), BAND) for z in SOURCES])
    assert len(SOURCES) >= 6
    assert zs.real.min() >= 50 and zs.real.max() <= 200
    assert (zs.imag > 50).any(axis=0).all() and (zs.imag < -50).any(axis=0).all()
    for k in range(len(BAND)):
        ys = 1 / zs[:, k]
        m = np.stack([np.ones(len(ys)), ys.real, ys.imag, abs(ys) ** 2], axis=1)
        m = m / np.abs(m).max(axis=0)
        assert np.linalg.cond(m) < 100
    assert HELD_OUT not in SOURCES


def test_source_knobs_give_the_impedance_at_140_ghz():
    for z in SOURCES + [HELD_OUT]:
        assert source_impedance(source_knobs(z), 140e9) == pytest.approx(z, abs=0.01)


def test_fit_undecided_stops():
    """F that no noisy two-port gives (here it falls as the source moves off 100 ohm)."""
    zs = np.array([source_impedance(source_knobs(z), BAND) for z in SOURCES])
    F = 3.0 - 0.01 * np.abs(zs - 100)
    with pytest.raises(RuntimeError, match="noise fit undecided at 120 GHz"):
        noiseview.fit_band(zs, F)


def pad_deck():
    """A deck of known noise parameters with benches/noise_view.sp's own source network
    and sweep: a matched 100 ohm differential T pad (6 dB; each half series r1 / 2,
    r1 / 2 and shunt r2 / 2) after a noiseless series inductor of 40 pH a side, at 290 K."""
    bench = (ROOT / "benches" / "noise_view.sp").read_text().splitlines()
    keep = [line for line in bench if line.split()[:1] and (
        line.split()[0] in ("vin", "rgs", "rsp", "rsn", "lsp", "lsn", "csp", "csn", "rlp", "rln")
        or line.startswith(".param rsrc") or line.startswith("noise "))]
    assert len(keep) == 12, "benches/noise_view.sp's source, load or sweep lines have moved"
    control = [line for line in keep if line.startswith("noise ")]
    elements = [line for line in keep if not line.startswith("noise ")]
    return "\n".join(["* pad behind the noise view's source", ".temp 16.85",
                      ".param kk={10**(6/20)} r1={100*(kk-1)/(kk+1)} r2={2*100*kk/(kk*kk-1)}",
                      *elements,
                      "lip in_p a_p 40p", "lin in_n a_n 40p",
                      "r1p a_p m_p {r1/2}", "r1n a_n m_n {r1/2}",
                      "r2p m_p 0 {r2/2}", "r2n m_n 0 {r2/2}",
                      "r3p m_p out_p {r1/2}", "r3n m_n out_n {r1/2}",
                      ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      *control, "setplot noise1",
                      "wrdata noise.txt inoise_spectrum onoise_spectrum", ".endc", ".end", ""])


def pad_params(f):
    """The pad's noise parameters: its chain-form correlation from 4 k T0 Re Z (a passive
    two-port at T0), behind a noiseless series 80 pH (differential)."""
    k = 10 ** (6 / 20)
    r1, r2 = 100 * (k - 1) / (k + 1), 2 * 100 * k / (k * k - 1)
    Z = np.array([[r1 + r2, r2], [r2, r1 + r2]])
    m = np.array([[1, -Z[0, 0] / Z[1, 0]], [0, -1 / Z[1, 0]]])
    pad = model.NoiseParams.from_correlation(m @ (4 * model.K_BOLTZMANN * model.T0 * Z) @ m.T)
    series = np.array([[1, 2j * np.pi * f * 80e-12], [0, 1]])
    return model.chain_noise([(model.NoiseParams(1.0, 0.0, 0.0), series), (pad, np.eye(2))])


def test_fit_through_ngspice_on_a_pad_of_known_noise(tmp_path):
    """The bench's source network, its zs(f) and the fit, against a circuit whose noise
    parameters are known: Fmin = the pad's loss, Zopt = 100 ohm less the series
    inductor's reactance."""
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    text = pad_deck()
    knobs = [source_knobs(z) for z in SOURCES]
    F = []
    for i, kn in enumerate(knobs + [source_knobs(HELD_OUT)]):
        run = tmp_path / f"src_{i}"
        spice.run(run, spice.set_params(text, kn), timeout=120)
        F.append(noiseview.read_factor(run, kn))
    zs = np.array([source_impedance(kn, BAND) for kn in knobs])
    fitted, misfits = noiseview.fit_band(zs, np.array(F[:-1]))
    assert max(misfits) < 1e-6
    for fk, p in zip(BAND, fitted):
        t = pad_params(fk)
        assert db(p.fmin) == pytest.approx(6.0, abs=1e-4)
        assert (p.fmin, p.rn, p.yopt) == pytest.approx((t.fmin, t.rn, t.yopt), rel=1e-5)
        assert 1 / p.yopt == pytest.approx(100 - 2j * np.pi * fk * 80e-12, rel=1e-5)
    z_held = source_impedance(source_knobs(HELD_OUT), BAND)
    f_held = np.array([p.factor(z) for p, z in zip(fitted, z_held)])
    assert np.abs(db(f_held / F[-1])).max() < 1e-6


def fake_run(tmp_path, corner="tt", s2p=True, f=BAND):
    """A run folder as `signoff sim ... noise_view --out RUN` leaves one, with a view (its S
    block at f: the noise block's frequencies, as write_view writes it)."""
    folder = tmp_path / "run" / "spec" / "noise_view" / corner
    folder.mkdir(parents=True)
    S = np.full((len(f), 2, 2), 0.1 + 0.1j)
    block = NoiseBlock(f=BAND, nfmin_db=np.full(len(BAND), 6.0),
                       gamma_opt=np.full(len(BAND), 0.2 + 0.1j), rn=np.full(len(BAND), 80.0))
    if s2p:
        write_touchstone(folder / "hogdband_noise.s2p", f, S, z0=100, unit="GHz", noise=block)
    (folder / "hogdband_noise.json").write_text(json.dumps(
        {"corner": corner, "fit": {"rn_ohm": block.rn.tolist()}}))
    return tmp_path / "run"


def test_collect_copies_a_checked_view(tmp_path):
    run = fake_run(tmp_path)
    noiseview.collect(run, "tt", tmp_path / "views")
    assert sorted(p.name for p in (tmp_path / "views").iterdir()) == \
        ["hogdband_noise_tt.json", "hogdband_noise_tt.s2p"]


def test_collect_refuses_an_s_block_wider_than_the_noise_block(tmp_path):
    """The view as it was before design review R36: S from 1 to 300 GHz, noise from 120 to
    160 GHz, where scikit-rf reads NaN noise parameters outside the band."""
    run = fake_run(tmp_path, f=np.linspace(1e9, 300e9, 11))
    with pytest.raises(SystemExit, match=r"S block \(1 to 300 GHz, 11 points\) is not at its noise block's "
                                         r"frequencies \(120 to 160 GHz, 41 points\)"):
        noiseview.collect(run, "tt", tmp_path / "views")
    assert not (tmp_path / "views").exists()


def wide_four_port(tmp_path, files=("sp_log.txt", "sp_band.txt")):
    """The four-port of tests/cases/sp_4port_wide.cir through ngspice, swept as the sparam
    bench sweeps (1 to 300 GHz and 100 to 200 GHz in 0.5 GHz steps), merged as the bench's
    post step merges it (files: the sweeps kept)."""
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    r = subprocess.run(["ngspice", "-b", str(ROOT / "tests" / "cases" / "sp_4port_wide.cir")], cwd=tmp_path,
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    return four_port(tmp_path, files)


def test_view_written_from_a_known_four_port_reads_without_nan(tmp_path):
    """noiseview's own writer on a known four-port (1 to 300 GHz) and known noise
    parameters (120 to 160 GHz): scikit-rf reads S and every noise parameter finite, at the
    noise block's frequencies, and S is the four-port's Sdd at those sweep points."""
    f_s, S4 = wide_four_port(tmp_path)
    assert f_s[0] == pytest.approx(1e9) and f_s[-1] > 290e9     # dec 40 from 1 GHz ends at 298.5 GHz
    block = noiseview.noise_block([true_params(fk) for fk in BAND])
    path = tmp_path / "view.s2p"
    noiseview.write_view(path, f_s, S4, block)
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        ntwk = skrf.Network(str(path))
    assert ntwk.noisy and np.allclose(ntwk.z0, 100)
    assert np.allclose(ntwk.f, BAND, rtol=1e-12)
    for name, x in (("S", ntwk.s), ("NFmin", ntwk.nfmin), ("Gamma_opt", ntwk.g_opt), ("Rn", ntwk.rn)):
        assert np.all(np.isfinite(x)), f"scikit-rf reads {name} with NaN or inf"
    k = [int(np.argmin(abs(f_s - fk))) for fk in BAND]
    assert np.allclose(f_s[k], BAND, rtol=1e-9)
    assert np.allclose(ntwk.s, mixed_mode(S4[k])["dd"], rtol=1e-9, atol=1e-12)
    assert db(ntwk.nfmin) == pytest.approx(block.nfmin_db, abs=1e-9)
    assert ntwk.rn == pytest.approx(block.rn, rel=1e-9)


def test_view_from_a_four_port_without_the_band_stops_and_writes_nothing(tmp_path):
    """The log sweep alone (40 points a decade) does not hold every GHz of 120 to 160 GHz:
    the writer names the first one missing and leaves no file."""
    f_s, S4 = wide_four_port(tmp_path, files=("sp_log.txt",))
    block = noiseview.noise_block([true_params(fk) for fk in BAND])
    with pytest.raises(RuntimeError, match="120 GHz is not in the sweep"):
        noiseview.write_view(tmp_path / "view.s2p", f_s, S4, block)
    assert not list(tmp_path.glob("*view.s2p*"))


def test_collect_refuses_an_unknown_corner(tmp_path):
    run = fake_run(tmp_path)
    with pytest.raises(SystemExit, match="unknown corner 'nokit'; the configuration's corners are tt, slow, fast"):
        noiseview.collect(run, "nokit", tmp_path / "views")
    assert not (tmp_path / "views").exists()


def test_collect_refuses_a_missing_touchstone(tmp_path):
    run = fake_run(tmp_path, s2p=False)
    (tmp_path / "views").mkdir()
    with pytest.raises(SystemExit, match=r"hogdband_noise\.s2p is missing"):
        noiseview.collect(run, "tt", tmp_path / "views")
    assert list((tmp_path / "views").iterdir()) == []


def test_collect_refuses_a_corner_without_a_run(tmp_path):
    run = fake_run(tmp_path)
    with pytest.raises(SystemExit, match="0 run folders of corner 'slow'"):
        noiseview.collect(run, "slow", tmp_path / "views")
    assert not (tmp_path / "views").exists()


def test_cli_with_an_unknown_corner_fails_clearly(tmp_path):
    run = fake_run(tmp_path)
    r = subprocess.run([sys.executable, "-m", "hogdband.noiseview", "--from", str(run),
                        "--corner", "nokit", "--out", str(tmp_path / "views")],
                       cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert r.returncode != 0
    assert "unknown corner 'nokit'" in r.stderr
    assert not (tmp_path / "views").exists()
