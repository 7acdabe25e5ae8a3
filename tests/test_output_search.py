"""The output search (hogdband/output_search.py, design review R33): its two-port cascade
against scikit-rf, the lossless map against the bound's, the gain ratio, the cheapest
centre on a case worked by hand, the ladders' enumeration, and bad input."""
from pathlib import Path

import numpy as np
import pytest
import skrf as rf
from skrf.media import DefinedGammaZ0

from hogdband import output_search as osr
from hogdband.figures import BAND_GHZ
from hogdband.output_bound import distance

GHZ = np.array(sorted({140, *BAND_GHZ}), float)
LIMITS = {"s22_140": ("max", -7.0), "s21_140": ("min", 16.0), "s21_band": ("min", 13.0)}


def amplifier(seed=5, s22=None):
    """A two-port at the search frequencies [F, 2, 2] with a gain of about 20 dB and Sdd12
    not zero (so the cascade must carry it); s22 replaces its S22 where given."""
    rng = np.random.default_rng(seed)
    n = len(GHZ)
    small = lambda scale: scale * (rng.random(n) + 0.2) * np.exp(2j * np.pi * rng.random(n))
    S = np.empty((n, 2, 2), complex)
    S[:, 0, 0], S[:, 0, 1], S[:, 1, 0], S[:, 1, 1] = small(0.5), small(0.02), small(10), small(0.6)
    if s22 is not None:
        S[:, 1, 1] = s22
    return S


def point(dd, qline=20.0, temp=27.0, kcap=1.0, kres=1.0):
    return {"name": "test", "corner": "tt", "vdd": 2.5, "temp": temp, "qline": qline, "kcap": kcap,
            "kres": kres, "f": GHZ * 1e9, "dd": dd}


def test_abcd_round_trip():
    S = amplifier()
    assert np.allclose(osr.abcd_to_s(osr.s_to_abcd(S)), S, atol=1e-12)


def test_cascade_against_scikit_rf():
    """Amplifier, then a line section, a series inductor with its metal loss, a shunt MIM with
    its Q and corner, a shunt resistor at its corner and a shunt inductor with its loss, at
    85 C: the cascade equals scikit-rf's (Network ** Network) built from its own lumped
    elements at 50 ohm."""
    temp, q, kcap, kres = 85.0, 15.0, 1.1, 0.9
    S = amplifier()
    ctx = osr.Context([point(S, qline=q, temp=temp, kcap=kcap, kres=kres)])
    ladder = ("T", "sL", "pC", "pR", "pL")
    values = np.array([45e-12, 60.0, 23e-12, 20e-15, 300.0, 80e-12])
    figs = osr.cascade(ladder, values[None], ctx)

    f = GHZ * 1e9
    m = DefinedGammaZ0(rf.Frequency.from_f(f, unit="Hz"), z0=50)
    metal = lambda l: 2 * np.pi * 140e9 * l / q * np.sqrt(f / 140e9) * (1 + 3.9e-3 * (temp - 27))
    lossy_l = lambda l: m.resistor(metal(l)) ** m.inductor(l)
    c_end = 45e-12 / 60.0 ** 2 / 2
    line = m.shunt_capacitor(c_end) ** lossy_l(45e-12) ** m.shunt_capacitor(c_end)
    c = 20e-15 * kcap
    mim = m.capacitor(c) ** m.resistor(1 / (2 * np.pi * 140e9 * c * 30.0)) ** m.short(nports=1)
    shunt_l = lossy_l(80e-12) ** m.short(nports=1)
    amp = rf.Network(frequency=m.frequency, s=S, z0=50)
    total = amp ** line ** lossy_l(23e-12) ** m.shunt(mim) ** m.shunt_resistor(300.0 * kres) ** m.shunt(shunt_l)
    k = int(np.flatnonzero(GHZ == 140)[0])
    db = lambda x: 20 * np.log10(np.abs(x))
    assert figs["s22"][0, 0] == pytest.approx(db(total.s[k, 1, 1]), abs=1e-9)
    assert figs["s11"][0, 0] == pytest.approx(db(total.s[k, 0, 0]), abs=1e-9)
    assert figs["s21"][0, 0] == pytest.approx(db(total.s[k, 1, 0]), abs=1e-9)
    band = [int(np.flatnonzero(GHZ == g)[0]) for g in BAND_GHZ]
    assert figs["band"][0, 0] == pytest.approx(db(total.s[band, 1, 0]).min(), abs=1e-9)


def test_a_lossless_ladder_maps_as_the_bound_says():
    """Behind a lossless ladder (lines and inductors without loss, ideal capacitors) each
    output reflection G goes to |G'| = distance(G, a), a = conj of the ladder's own input
    reflection seen from the amplifier (its far end matched), and the gain changes by
    (1 - |G'|^2) / (1 - |G|^2) (design review R33)."""
    rng = np.random.default_rng(11)
    gammas = 0.7 * rng.random(4) * np.exp(2j * np.pi * rng.random(4))
    pts = [point(amplifier(seed=i, s22=g)) for i, g in enumerate(gammas)]
    ladder, values = ("T", "pC", "sL"), np.array([40e-12, 55.0, 25e-15, 30e-12])
    ctx = osr.Context(pts, line_q=np.inf, ideal_c=True)
    thru = np.tile(np.array([[0, 1], [1, 0]], complex), (len(GHZ), 1, 1))
    alone = osr.Context([point(thru)], line_q=np.inf, ideal_c=True)
    # The ladder alone between matched 50 ohm half ports: its input reflection at 140 GHz,
    # from its ABCD (behind a through line, which is the identity at these ports).
    k = int(np.flatnonzero(GHZ == 140)[0])
    A, B, C, D = (x[0, 0, k] for x in osr.chain(ladder, values[None], alone))
    z0 = osr.Z_HALF
    n11 = (A + B / z0 - C * z0 - D) / (A + B / z0 + C * z0 + D)
    figs = osr.cascade(ladder, values[None], ctx)
    want = distance(gammas, np.conj(n11))
    assert 10 ** (figs["s22"][0] / 20) == pytest.approx(want, rel=1e-9)
    s21_before = np.array([abs(p["dd"][k, 1, 0]) for p in pts])
    ratio = (10 ** (figs["s21"][0] / 20) / s21_before) ** 2
    assert ratio == pytest.approx((1 - want ** 2) / (1 - np.abs(gammas) ** 2), rel=1e-9)


def test_cheapest_centre_worked_by_hand():
    # On the real axis: points 0.6 and -0.2, radius 0.5, cost at -0.2. The centre moves from
    # -0.2 towards 0.6 until 0.6 is 0.5 away: (0.6 - a) / (1 - 0.6 a) = 0.5, a = 1/7.
    a, b, _ = osr.cheapest_centre([0.6, -0.2], 0.5, 1)
    assert a == pytest.approx(1 / 7, abs=1e-6)
    assert b < 0.5
    a, b, _ = osr.cheapest_centre([0.9, -0.9], 0.5, 1)
    assert a is None and b > 0.5


def test_ladders_enumerated_once():
    lads = osr.ladders(4)
    assert len(lads) == len(set(lads))
    assert ("sL",) in lads and ("T", "T") in lads and ("sL", "sC") in lads
    # Adjacent series (or shunt) elements commute, and two of a kind are one.
    for gone in [("sC", "sL"), ("sL", "sL"), ("pR", "pC"), ("T", "pC", "pL")]:
        assert gone not in lads
    assert [len(osr.ladders(n)) for n in (1, 2)] == [7, 44]


def test_grid_and_bounds_agree():
    for lad in [("T", "pC"), ("sR", "pL", "sC")]:
        g = osr.grid(lad)
        assert np.allclose(osr.to_values(lad, osr.to_unit(lad, g)), g)
        u = osr.to_unit(lad, g)
        assert u.min() >= 0 and u.max() <= 1


def test_network_words():
    lad, v = osr.parse_network("T:45p:60, pC:20f")
    assert lad == ("T", "pC") and v == pytest.approx([45e-12, 60.0, 20e-15])
    assert osr.describe(lad, v) == "line 45.0 pH 60 ohm, shunt C 20.0 fF"
    for bad in ["", "X:3p", "T:45p", "pC:twenty"]:
        with pytest.raises(ValueError):
            osr.parse_network(bad)


def test_kit_factor_from_the_decks_library(tmp_path):
    lib = tmp_path / "cornerCAP.lib"
    lib.write_text(".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n"
                   ".LIB cap_wcs\n  .param cap_carea = 1.1*1.5E-15\n.ENDL cap_wcs\n")
    deck = tmp_path / "run.sp"
    deck.write_text(f"* a deck\n.lib {lib} cap_wcs\n")
    assert osr.kit_factor(deck, "cornerCAP.lib", "cap", "cap_carea") == pytest.approx(1.1)
    deck.write_text(f"* a deck\n.lib {tmp_path / 'nokit' / 'cornerCAP.lib'} cap_wcs\n")
    with pytest.raises(FileNotFoundError, match="nokit"):
        osr.kit_factor(deck, "cornerCAP.lib", "cap", "cap_carea")
    deck.write_text("* a deck without the library\n")
    with pytest.raises(ValueError, match="no `.lib"):
        osr.kit_factor(deck, "cornerCAP.lib", "cap", "cap_carea")


def test_a_run_without_the_rows_points_fails(tmp_path):
    with pytest.raises(ValueError, match="not the rows' 12 points"):
        osr.read_points(tmp_path)
    bad = tmp_path / "spec" / "sparam" / "nokit_temp_27.0_vdd_2.5"
    bad.mkdir(parents=True)
    with pytest.raises(ValueError, match="not a locked corner"):
        osr.read_points(tmp_path)


def test_a_point_without_its_touchstone_fails(tmp_path):
    (tmp_path / "spec" / "sparam" / "tt_temp_27.0_vdd_2.5").mkdir(parents=True)
    with pytest.raises(FileNotFoundError, match="hogdband.s4p is missing"):
        osr.read_points(tmp_path)


def test_the_doc_block_is_replaced_and_a_doc_without_it_refused(tmp_path):
    doc = tmp_path / "review.md"
    doc.write_text(f"# head\n{osr.BEGIN} (generated) -->\nold\n{osr.END}\ntail\n")
    assert osr.replace_block(doc, "new text") == f"# head\n{osr.BEGIN} (generated) -->\nnew text\n{osr.END}\ntail\n"
    doc.write_text("# no block\n")
    with pytest.raises(ValueError, match="no block"):
        osr.replace_block(doc, "x")


def test_search_one_is_no_worse_than_its_grid():
    """On a made-up amplifier, a one-element ladder's refined margin is at least the best of
    its grid (the refinement keeps the grid point where it finds nothing better)."""
    pts = [point(amplifier(seed=s)) for s in range(3)]
    ctx = osr.Context(pts)
    for lad in [("pC",), ("T",)]:
        g = osr.grid(lad)
        grid_best = osr.least(osr.cascade(lad, g, ctx), LIMITS).max()
        m, v = osr.search_one(lad, ctx, LIMITS)
        assert m >= grid_best - 1e-12
        assert osr.least(osr.cascade(lad, v[None], ctx), LIMITS)[0] == pytest.approx(m)
