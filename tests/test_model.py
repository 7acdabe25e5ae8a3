"""The model's equations (hogdband.model) against closed forms and scikit-rf."""
import numpy as np
import pytest
import skrf

from hogdband import model
from hogdband.mixedmode import mixed_mode

RNG = np.random.default_rng(7)


def random_four_port(nf=3, gain=3.0):
    """A four-port with gain from pair (1, 2) to pair (3, 4) and small reflections."""
    S = 0.3 * (RNG.standard_normal((nf, 4, 4)) + 1j * RNG.standard_normal((nf, 4, 4)))
    S[:, 2:, :2] += gain * np.eye(2)
    return S


def test_cascade_equals_scikit_rf_connect():
    f = skrf.Frequency(130, 150, 3, "GHz")
    a, b = random_four_port(), random_four_port()
    ref = skrf.network.connect(skrf.Network(frequency=f, s=a, z0=50), 2,
                               skrf.Network(frequency=f, s=b, z0=50), 0, num=2)
    assert np.allclose(model.cascade(a, b), ref.s, atol=1e-12)


def test_transfer_matrix_round_trip():
    S = random_four_port()
    assert np.allclose(model.t_to_s(model.s_to_t(S)), S, atol=1e-12)


def test_cascade_keeps_mismatch_between_halves():
    # Two stages whose halves differ in gain: the chain's S31 and S42 are the products.
    one = np.zeros((1, 4, 4), complex)
    one[0, 2, 0], one[0, 3, 1] = 2.0, 3.0
    one[0, 0, 2], one[0, 1, 3] = 0.01, 0.01
    chain = model.cascade(one, one)
    assert chain[0, 2, 0] == pytest.approx(4.0)
    assert chain[0, 3, 1] == pytest.approx(9.0)


def test_transducer_gain_is_sdd21_squared():
    S = random_four_port(1)
    assert model.transducer_gain(S)[0] == pytest.approx(abs(mixed_mode(S)["dd"][0, 1, 0]) ** 2)


def test_abcd_of_series_resistor():
    # A series R between z0 ports: S11 = S22 = R / (R + 2 z0), S21 = S12 = 2 z0 / (R + 2 z0).
    r, z0 = 30.0, 100.0
    S = np.array([[r, 2 * z0], [2 * z0, r]]) / (r + 2 * z0)
    assert np.allclose(model.abcd(S, z0), [[1, r], [0, 1]], atol=1e-12)


def test_noise_factor_equals_correlation_form():
    p = model.NoiseParams(fmin=2.0, rn=40.0, yopt=0.012 - 0.004j)
    C = p.correlation()
    kt = 4 * model.K_BOLTZMANN * model.T0
    for zs in (100, 50 + 30j, 220 - 80j):
        z = np.array([1, np.conj(zs)])
        f_corr = 1 + (z.conj() @ C @ z).real / (kt * np.real(zs))
        assert p.factor(zs) == pytest.approx(f_corr, rel=1e-12)
    back = model.NoiseParams.from_correlation(C)
    assert (back.fmin, back.rn, back.yopt) == pytest.approx((p.fmin, p.rn, p.yopt))


def test_noise_fit_recovers_parameters():
    p = model.NoiseParams(fmin=3.5, rn=120.0, yopt=0.008 + 0.003j)
    zs = [100, 50, 200, 100 + 100j, 100 - 100j]
    fit, misfit = model.fit_noise(zs, [p.factor(z) for z in zs])
    assert (fit.fmin, fit.rn, fit.yopt) == pytest.approx((p.fmin, p.rn, p.yopt), rel=1e-9)
    assert misfit < 1e-9


def test_noise_fit_refuses_too_few_sources():
    with pytest.raises(ValueError):
        model.fit_noise([100, 50, 200], [2.0, 2.1, 2.2])


def pad(loss_db, z0):
    """A matched resistive T attenuator at T0: its S and its noise parameters (Twiss: a
    passive two-port's impedance-form noise is 4 k T0 Re Z)."""
    k = 10 ** (loss_db / 20)
    r1 = z0 * (k - 1) / (k + 1)
    r2 = 2 * z0 * k / (k ** 2 - 1)
    Z = np.array([[r1 + r2, r2], [r2, r1 + r2]])
    cz = 4 * model.K_BOLTZMANN * model.T0 * Z.real
    # Chain form from impedance form: C_A = M C_Z M^H, M = [[1, -A11], [0, -A21]].
    a11, a21 = Z[0, 0] / Z[1, 0], 1 / Z[1, 0]
    m = np.array([[1, -a11], [0, -a21]])
    S = np.array([[0, 1 / k], [1 / k, 0]])
    return S, model.NoiseParams.from_correlation(m @ cz @ m.conj().T)


def test_matched_pads_in_chain_add_their_losses():
    # A matched pad at T0 has F = L; two in chain, F = L1 L2 (Friis).
    z0 = model.Z_DIFF
    (s1, n1), (s2, n2) = pad(3.0, z0), pad(6.0, z0)
    assert n1.factor(z0) == pytest.approx(10 ** 0.3, rel=1e-9)
    chain = model.chain_noise([(n1, model.abcd(s1, z0)), (n2, model.abcd(s2, z0))])
    assert chain.factor(z0) == pytest.approx(10 ** 0.9, rel=1e-9)


def test_friis_for_a_matched_unilateral_first_stage():
    # Stage 1 matched and unilateral with gain G: F = F1 + (F2 - 1) / G.
    z0, g = model.Z_DIFF, 10.0
    s1 = np.array([[0, 0], [np.sqrt(g), 0]]) + np.array([[0, 1e-9], [0, 0]])
    n1 = model.NoiseParams(fmin=1.5, rn=20.0, yopt=1 / z0)
    n2 = model.NoiseParams(fmin=2.0, rn=60.0, yopt=0.006 + 0.002j)
    chain = model.chain_noise([(n1, model.abcd(s1, z0)), (n2, np.eye(2))])
    expect = n1.factor(z0) + (n2.factor(z0) - 1) / g
    assert chain.factor(z0) == pytest.approx(expect, rel=1e-6)


def test_rapp_fit_recovers_its_law_and_op1db():
    pin = 1e-3 * 10 ** (np.arange(-40, 6, 3) / 10)
    g, psat, p = 10.0, 5e-3, 1.6
    law, misfit = model.fit_compression(pin, model.rapp(pin, g, psat, p))
    assert (law.g, law.psat, law.p) == pytest.approx((g, psat, p), rel=1e-4)
    assert misfit < 1e-4
    # At OP1dB the gain is 1 dB down.
    pout = law.op1db_w()
    pin1 = pout * 10 ** 0.1 / law.g
    assert model.rapp(pin1, law.g, law.psat, law.p) == pytest.approx(pout, rel=1e-9)


def test_rapp_fit_refuses_a_sweep_that_does_not_compress():
    pin = 1e-3 * 10 ** (np.arange(-40, -20, 3) / 10)
    with pytest.raises(ValueError, match="compresses"):
        model.fit_compression(pin, model.rapp(pin, 10.0, 5e-3, 2.0))


def test_chain_of_one_stage_has_its_op1db():
    law = model.Compression(10.0, 5e-3, 2.0)
    _, op1 = model.chain_op1db_w([law], [10.0])
    assert op1 == pytest.approx(law.op1db_w(), rel=1e-5)


def test_a_weak_last_stage_sets_the_chain_op1db():
    # Two stages, the first with far more headroom: the chain compresses near the last's point.
    strong, weak = model.Compression(10.0, 1.0, 2.0), model.Compression(10.0, 1e-3, 2.0)
    _, op1 = model.chain_op1db_w([strong, weak], [10.0, 10.0])
    assert model.dbm(op1) == pytest.approx(model.dbm(weak.op1db_w()), abs=0.01)


def test_in_chain_gains_multiply_to_the_chain_gain():
    stages = [random_four_port(1)[0] for _ in range(3)]
    gains = model.in_chain_gains(stages)
    total = model.transducer_gain(model.cascade(*[s[None] for s in stages]))[0]
    assert np.prod(gains) == pytest.approx(total, rel=1e-12)


def test_amplifier_op1db_of_a_rapp_sweep():
    # Nine levels of a Rapp amplifier; the interpolated 1 dB point lies near the law's own.
    from hogdband.model_bench import amp_op1db
    law = model.Compression(10 ** 2.8, 2e-3, 2.0)
    pin = np.array([-50, -35, -30, -27, -24, -21, -18, -15, -12], float)
    pout = model.dbm(model.rapp(1e-3 * 10 ** (pin / 10), law.g, law.psat, law.p))
    assert amp_op1db(pin, pout) == pytest.approx(float(model.dbm(law.op1db_w())), abs=0.1)
    with pytest.raises(ValueError, match="no 1 dB point"):
        amp_op1db(pin[:3], pout[:3])


def test_fundamental_of_a_written_transient(tmp_path):
    # A transient as model_power.sp writes it (wrdata with wr_singlescale and wr_vecnames):
    # 0.3 V and -0.3 V at 140 GHz with a second harmonic and an offset; the differential
    # fundamental is 0.6 V over the last 10 cycles and the last 20.
    from hogdband.model_bench import CYCLES, POINTS, fundamental
    t = np.arange(CYCLES * POINTS + 1) / (140e9 * POINTS)
    w = 2 * np.pi * 140e9 * t
    vp = 0.1 + 0.3 * np.sin(w) + 0.05 * np.sin(2 * w)
    vn = 0.1 - 0.3 * np.sin(w) + 0.05 * np.sin(2 * w)
    lines = ["time v(out_p) v(out_n)"] + [f"{a:.12e} {b:.12e} {c:.12e}" for a, b, c in zip(t, vp, vn)]
    path = tmp_path / "tran.txt"
    path.write_text("\n".join(lines) + "\n")
    a10, a20 = fundamental(path)
    assert (a10, a20) == pytest.approx((0.6, 0.6), rel=1e-6)
