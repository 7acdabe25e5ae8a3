"""The budget's edits (hogdband/budget.py, design review R17) and the divider sweep's table
(hogdband/dividersweep.py, R27): each edit changes what it names and nothing else, and a
sweep with a figure missing fails."""
import pytest

from hogdband import budget, dividersweep

STAGE = """xlip m_p b_p gnd tline l=72p z0=70
xlop c_p lop_p gnd tline l=51.3p
xlfp cb_p cu_p lfb l={l_cb+l_strip+1e-15}
"""
LEAVES = """X12 out_n gnd gnd rppd l=1.87u w=0.5u b=0
xrsip in_p gnd gnd rppd w=0.5u l=2.65u
X1 vloc c_p gnd rppd l=7.58u w=0.5u b=0
X10 vb b_n gnd rppd l=3.665u w=0.5u b=0
"""


def variant(name):
    return next(v for v in budget.VARIANTS if v[0] == name)


def test_lossless_lines_touch_only_the_named_lines():
    text, n = variant("line_col_s1")[3](STAGE)
    assert n == 1
    assert "xlop c_p lop_p gnd tline l=51.3p q=1e6" in text
    assert "xlip m_p b_p gnd tline l=72p z0=70\n" in text
    text, n = variant("lines")[3](STAGE)
    assert n == 2 and "lfb l={l_cb+l_strip+1e-15}\n" in text


def test_port_shunts_and_loads_open_in_both_netlist_forms():
    text, n = variant("port_shunts")[3](LEAVES)
    assert n == 2
    assert "r12_open out_n gnd 1e9" in text and "rrsip_open in_p gnd 1e9" in text
    assert "X1 vloc c_p" in text and "X10 vb b_n" in text
    text, n = variant("loads")[3](LEAVES)
    assert n == 1 and "r1_open vloc c_p 1e9" in text and "X12 out_n" in text


def test_strips_out_sets_the_top_level_default():
    text, n = variant("strips_out")[3](".subckt hogdband in_p in_n out_p out_n vcc iref gnd kret=1 strip=1 dvcb=0\n")
    assert n == 1 and "strip=0 dvcb=0" in text


def test_an_edit_that_finds_nothing_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {leaf} a b\nr1 a b 1\n.ends {leaf}\n" for leaf in budget.LEAVES))
    with pytest.raises(ValueError, match="nothing to change"):
        budget.prepare(tmp_path, netlist, "loads", ("leaves",), variant("loads")[3])


def sweep_folder(tmp_path, drop=None):
    figures = {"sparam": ["s21_140_db", "s21_band_min_db", "s11_140_db", "s22_140_db", "mu_dd_min", "mu_cc_min",
                          "vce_q1_min_v", "vce_q2_max_v", "vcb_q1_min_v", "vcb_q2_min_v"],
               "noise": ["nf_140_db"], "stage_input": ["mu_dd_min", "mu_cc_min"],
               "stage_gain": ["mu_dd_min", "mu_cc_min"]}
    for dvcb in ("0", "0.05"):
        for bench, names in figures.items():
            run = tmp_path / "spec" / bench / f"slow_dvcb_{dvcb}_temp_85.0_vdd_2.375"
            run.mkdir(parents=True)
            lines = [f"{n} = 1.1" for n in names if (bench, n, dvcb) != drop]
            (run / "post.log").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_divider_sweep_table_reads_every_step(tmp_path):
    rows = dividersweep.table(sweep_folder(tmp_path))
    assert [dvcb for dvcb, _ in rows] == [0.0, 0.05]
    assert rows[1][1]["vcb_q2_min"] == pytest.approx(1.1)


def test_divider_sweep_fails_on_a_missing_figure(tmp_path):
    with pytest.raises(ValueError, match="not measured"):
        dividersweep.table(sweep_folder(tmp_path, drop=("sparam", "vcb_q2_min_v", "0.05")))
