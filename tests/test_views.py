"""The delivered netlist's generator (hogdband/views.py, design review R24) on made-up
extracted cells: what its header says, and bad input that must stop it with no file
written. The run through the symbol is tests/test_symbol.py."""
import re
import tomllib

import pytest

from hogdband import views

LIMITS = views.ROOT / "signoff" / "hogdband.limits.toml"


def fake_extraction(folder, cells=views.LEAVES, first=", extracted by Magic"):
    """Stand-ins for build/extracted/CELL.spice: each a subcircuit of that name."""
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (folder / f"{cell}.spice").write_text(f"* {cell}{first}\n.subckt {cell} a gnd\nr1 a gnd 1k\n.ends {cell}\n")
    return folder


def run(tmp_path, extracted):
    out = tmp_path / "views" / "hogdband.spice"
    views.main(["netlist", "--out", str(out), "--extracted", str(extracted)])
    return out


def test_header_names_sources_pins_and_corner_q(tmp_path):
    text = run(tmp_path, fake_extraction(tmp_path / "ex")).read_text()
    header = text.split("\n\n", 1)[0]
    assert re.search(r"git commit [0-9a-f]{40}", header)
    assert "signoff extract signoff/core.toml" in header and "capacitance only" in header
    for cell in views.LEAVES:
        assert f"{cell}.spice" in header
    assert "* Subcircuit: hogdband in_p in_n out_p out_n vcc iref en gnd" in header
    assert "1.4 mA x (T / 300.15 K)^2" in header
    # Every corner's qline and qstrip as the locked limits have them, and none set.
    for c in tomllib.loads(LIMITS.read_text())["corner"]:
        q = c["params"]
        assert f"*   {c['name']}: .param qline={q['qline']} qstrip={q['qstrip']}" in header
    assert not re.search(r"^\s*\.param\b.*\bq(line|strip)\s*=", text, re.I | re.M)
    # The kit's environment and the OSDI models (design review R36): PDK and PDK_ROOT, the
    # kit's .spiceinit or its osdi lines, and what ngspice prints without them.
    kit = f"{views.os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2"
    assert "Set PDK=ihp-sg13g2 and PDK_ROOT=" in header
    assert f"*   {kit}/libs.tech/ngspice/.spiceinit there" in header
    for osdi in views.OSDI:
        assert f"*     osdi {kit}/libs.tech/ngspice/osdi/{osdi}" in header
    for line in views.MISSING_OSDI:
        assert f"*     {line}\n" in header
    # xschem reads the netlist as a Tcl list: no double quote or brace in the header.
    assert not re.search(r'["{}]', header), re.findall(r'.*["{}].*', header)
    # Every subcircuit once, the top level's pins as the generator states them.
    names = re.findall(r"^\.subckt\s+(\S+)", text, re.M)
    assert sorted(names) == sorted({*names}) and "hogdband" in names
    assert not list((tmp_path / "views").glob(".hogdband.spice.*"))


@pytest.mark.parametrize("case", ["missing", "not_magic"])
def test_bad_extraction_stops_and_writes_nothing(tmp_path, case):
    if case == "missing":
        ex = fake_extraction(tmp_path / "ex", cells=views.LEAVES[:-1])
        word = f"{views.LEAVES[-1]}.spice is missing"
    else:
        ex = fake_extraction(tmp_path / "ex", first=" (schematic)")
        word = "not Magic's extraction"
    out = tmp_path / "views" / "hogdband.spice"
    out.parent.mkdir()
    out.write_text("the previous netlist\n")
    with pytest.raises(SystemExit) as e:
        views.main(["netlist", "--out", str(out), "--extracted", str(ex)])
    assert word in str(e.value) and "nothing written" in str(e.value)
    assert out.read_text() == "the previous netlist\n"
    assert sorted(p.name for p in out.parent.iterdir()) == ["hogdband.spice"]


def test_missing_extraction_folder_writes_no_file(tmp_path):
    out = tmp_path / "views" / "hogdband.spice"
    with pytest.raises(SystemExit, match="make extract"):
        views.main(["netlist", "--out", str(out), "--extracted", str(tmp_path / "nowhere")])
    assert not out.exists()
