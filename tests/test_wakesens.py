"""The wake-up's doubling run (hogdband/wakesens.py, design review R26): each edit doubles
what it names (a resistor as two in series, a capacitor as two in parallel, the switch's
width halved) and nothing else; the halves go together; an extracted netlist, whose
devices are renamed, is refused rather than read in part."""
import pytest

from hogdband import wakesens

BIAS = """.subckt lna_bias vb gnd
xqr vb bq eq gnd npn13G2 Nx=1
xre1 eq er gnd rsil w=2u l=5.0u
xcd vb gnd cap_cmim w=20u l=20u
.ends lna_bias"""
DIV = """.subckt lna_cbdiv vcc vcb vcb_p vcb_n en gnd
xrb vcb sw gnd rppd w=0.5u l=18.83u
xsw sw en gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2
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
xbias iref gnd lna_bias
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
    assert found["hogdband_xcpad"] == ["xcpad"]
    assert "lna_bias_xqr" not in found          # no HBT is doubled
    assert not any(k.startswith("hogdband_xbias") for k in found)
    assert len(found) == 10


def test_resistor_doubled_in_series_capacitor_in_parallel():
    text = wakesens.doubled(DIV, ["xrb"])
    assert "xrb vcb xrb_mid gnd rppd w=0.5u l=18.83u" in text
    assert "xrb_d xrb_mid sw gnd rppd w=0.5u l=18.83u" in text
    text = wakesens.doubled(BIAS, ["xcd"])
    assert "xcd vb gnd cap_cmim w=20u l=20u\nxcd_d vb gnd cap_cmim w=20u l=20u" in text
    assert "xre1 eq er gnd rsil w=2u l=5.0u" in text


def test_switch_width_halved():
    text = wakesens.doubled(DIV, ["xsw"])
    assert "xsw sw en gnd gnd sg13_hv_nmos w=5u l=0.45u ng=2" in text


def test_missing_instance_raises():
    with pytest.raises(ValueError):
        wakesens.doubled(DIV, ["xrt"])


def test_self_heating_off_on_every_hbt():
    edit = wakesens.no_self_heating(texts())
    assert "xqr vb bq eq gnd npn13G2 Nx=1 selft=0" in edit["lna_bias"]
    assert "xq1p c_p b_p e_p gnd npn13G2 Nx=2 selft=0" in edit["lna_gain"]


def test_extracted_netlist_is_refused():
    extracted = texts()
    extracted["lna_cbdiv"] = """.subckt lna_cbdiv vcc vcb vcb_p vcb_n en gnd
X0 sw en gnd gnd sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
X2 vcb sw gnd rppd l=18.83u w=0.5u b=0
.ends lna_cbdiv"""
    with pytest.raises(RuntimeError):
        wakesens.elements(extracted)
