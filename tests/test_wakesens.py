"""The wake-up's doubling run (hogdband/wakesens.py, design review R26): each edit doubles
what it names (a resistor as two in series, a capacitor as two in parallel, the switch's
width halved) and nothing else; the halves go together; an extracted netlist, whose
devices are renamed, is refused rather than read in part. The cells below are small
stand-ins with the leaf cells' port lists (cells/lna_bias.spice, cells/lna_cbdiv.spice)."""
import pytest

from hogdband import wakesens

BIAS = """.subckt lna_bias iref vb en vcc a ab wb gnd
xqr iref bq eq gnd npn13G2 Nx=1
xre1 eq er gnd rsil w=2u l=5.0u
xs1 iref rel vb gnd sg13_hv_nmos w=48u l=0.45u ng=8
xcd vb gnd cap_cmim w=20u l=20u
xi1p enb en vcc vcc sg13_hv_pmos w=0.5u l=1u
xi1n enb en gnd gnd sg13_hv_nmos w=2u l=0.45u
xrpu2 req wn gnd rhigh w=0.5u l=18.4u
.ends lna_bias"""
DIV = """.subckt lna_cbdiv vcc vcb vcb_p vcb_n a ab wb gnd
xst tt ab vcc vcc sg13_hv_pmos w=30u l=0.45u ng=6
xrb vcb sw gnd rppd w=0.5u l=18.83u
xsw sw a gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2
xrpt vcc vcb gnd rhigh w=0.5u l=187.5u
xrfp vcb vcb_p gnd rppd w=0.5u l=0.5u
xrfn vcb vcb_n gnd rppd w=0.5u l=0.5u
.ends lna_cbdiv"""
CORE = """.subckt {name} in_p in_n b_p b_n vb gnd
xcip in_p b_p cap_cmim w=14u l=14u
xcin in_n b_n cap_cmim w=14u l=14u
xq1p c_p b_p e_p gnd npn13G2 Nx=2
xr1 vcc vloc gnd rsil w=8u l=10u
.ends {name}"""
TOP = """.subckt hogdband in_p in_n out_p out_n vcc iref en gnd
xbias iref vb en vcc a ab wb gnd lna_bias
xcpad vcc gnd cap_cmim w=36u l=36u
.ends hogdband"""


def texts():
    return {"lna_bias": BIAS, "lna_cbdiv": DIV, "lna_input": CORE.format(name="lna_input"),
            "lna_gain": CORE.format(name="lna_gain"), "hogdband": TOP}


def test_every_resistor_capacitor_and_switch_once_halves_together():
    found = {key: names for key, _, names, _ in wakesens.elements(texts())}
    assert found["lna_cbdiv_xrf"] == ["xrfp", "xrfn"]
    assert found["lna_gain_xci"] == ["xcip", "xcin"]
    assert found["lna_cbdiv_xsw"] == ["xsw"]
    assert found["lna_cbdiv_xst"] == ["xst"]    # the top leg's pmos switch
    assert found["lna_cbdiv_xrpt"] == ["xrpt"]  # rhigh
    assert found["lna_bias_xs1"] == ["xs1"]
    assert found["lna_bias_xrpu2"] == ["xrpu2"]
    # an inverter's pmos and nmos are two elements, not two halves
    assert found["lna_bias_xi1p"] == ["xi1p"] and found["lna_bias_xi1n"] == ["xi1n"]
    assert found["hogdband_xcpad"] == ["xcpad"]
    assert "lna_bias_xqr" not in found          # no HBT is doubled
    assert not any(k.startswith("hogdband_xbias") for k in found)
    assert len(found) == 16


def test_resistor_doubled_in_series_capacitor_in_parallel():
    text = wakesens.doubled(DIV, ["xrb"])
    assert "xrb vcb xrb_mid gnd rppd w=0.5u l=18.83u" in text
    assert "xrb_d xrb_mid sw gnd rppd w=0.5u l=18.83u" in text
    text = wakesens.doubled(BIAS, ["xcd"])
    assert "xcd vb gnd cap_cmim w=20u l=20u\nxcd_d vb gnd cap_cmim w=20u l=20u" in text
    assert "xre1 eq er gnd rsil w=2u l=5.0u" in text
    text = wakesens.doubled(DIV, ["xrpt"])
    assert "xrpt vcc xrpt_mid gnd rhigh w=0.5u l=187.5u" in text
    assert "xrpt_d xrpt_mid vcb gnd rhigh w=0.5u l=187.5u" in text


def test_switch_width_halved():
    text = wakesens.doubled(DIV, ["xsw"])
    assert "xsw sw a gnd gnd sg13_hv_nmos w=5u l=0.45u ng=2" in text
    text = wakesens.doubled(DIV, ["xst"])
    assert "xst tt ab vcc vcc sg13_hv_pmos w=15u l=0.45u ng=6" in text
    text = wakesens.doubled(BIAS, ["xi1p"])
    assert "xi1p enb en vcc vcc sg13_hv_pmos w=0.25u l=1u" in text
    assert "xi1n enb en gnd gnd sg13_hv_nmos w=2u l=0.45u" in text


def test_missing_instance_raises():
    with pytest.raises(ValueError):
        wakesens.doubled(DIV, ["xrt"])


def test_self_heating_off_on_every_hbt():
    edit = wakesens.no_self_heating(texts())
    assert "xqr iref bq eq gnd npn13G2 Nx=1 selft=0" in edit["lna_bias"]
    assert "xq1p c_p b_p e_p gnd npn13G2 Nx=2 selft=0" in edit["lna_gain"]


def test_extracted_netlist_is_refused():
    extracted = texts()
    extracted["lna_cbdiv"] = """.subckt lna_cbdiv vcc vcb vcb_p vcb_n a ab wb gnd
X0 sw a gnd gnd sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
X2 vcb sw gnd rppd l=18.83u w=0.5u b=0
.ends lna_cbdiv"""
    with pytest.raises(RuntimeError):
        wakesens.elements(extracted)


def test_shortened_stops_after_the_settled_window():
    from pathlib import Path
    ROOT = Path(__file__).resolve().parent.parent
    from hogdband.wakesens import shortened
    from hogdband import spice
    text = spice.deck(ROOT / "benches/standby.sp", "HEADER", "LEAVES")
    short = shortened(text)
    assert "tran 0.1n 1.01u 0 10n" in short and "10.5u 0 10n" not in short
    assert short.rstrip().endswith(".end")
    with pytest.raises(RuntimeError, match="moved"):
        shortened(text.replace("tran 0.1n 10.5u 0 10n", "tran 0.1n 11u 0 10n"))
