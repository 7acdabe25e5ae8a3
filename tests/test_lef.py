"""layout/lef.py, the LEF abstracts of the drawn cells: its own behaviour on a tiny cell.

Whether an abstract is true of its layout is the lef check's of signoff/core.toml; these
tests check what the script writes and that bad input stops it with the cause and no file:
a missing GDS, a port with no label, a label on no metal, and one bad cell among good ones.
The script and the tiny GDS need KLayout's Python ($PYTHON_EXE, as in the Makefile); one
without klayout fails the tests.
"""
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "lef.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# Writes a GDS of one top cell: boxes [layer, datatype, x1, y1, x2, y2] and labels
# [text, layer, x, y] on datatype 25, as layout/draw.py does, in um.
MAKE_GDS = """
import json, sys
import klayout.db as db
path, cell, boxes, labels = sys.argv[1], sys.argv[2], json.loads(sys.argv[3]), json.loads(sys.argv[4])
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(cell)
for number, datatype, *corners in boxes:
    top.shapes(layout.layer(number, datatype)).insert(db.DBox(*corners))
for text, number, x, y in labels:
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
layout.write(path)
"""
M1, M2, M3 = 8, 10, 30  # the kit's Metal1..3 (sg13g2.map, NET rows)
BOXES = [[M1, 0, 0, 0, 10, 1],      # gnd
         [M2, 0, 0, 4, 10, 5],      # a
         [M1, 0, 0, 8, 10, 9],      # vcc
         [M3, 0, 2, 2, 4, 6],       # unlabelled: OBS
         [M1, 0, -1, 2, 1, 3]]      # unlabelled: OBS, and the box's left edge
LABELS = [["gnd", M1, 5, 0.5], ["a", M2, 1, 4.5], ["vcc", M1, 5, 8.5]]


def kit_python():
    found = subprocess.run([PYTHON_EXE, "-c", "import klayout.db"], capture_output=True, text=True)
    if found.returncode:
        pytest.fail(f"{PYTHON_EXE} (PYTHON_EXE) cannot import klayout.db: {found.stderr.strip()}", pytrace=False)


def tiny(folder, cell="tiny", ports="a vcc gnd", boxes=BOXES, labels=LABELS, gds=True):
    """cells folder with CELL.spice and gds folder with CELL.gds (unless gds is False)."""
    kit_python()
    (folder / "cells").mkdir(exist_ok=True)
    (folder / "gds").mkdir(exist_ok=True)
    (folder / "cells" / f"{cell}.spice").write_text(f"* tiny\n.subckt {cell} {ports}\nr1 a gnd 1k\n.ends\n")
    if gds:
        subprocess.run([PYTHON_EXE, "-c", MAKE_GDS, str(folder / "gds" / f"{cell}.gds"), cell,
                        json.dumps(boxes), json.dumps(labels)], check=True)


def run(folder, *cells):
    return subprocess.run([PYTHON_EXE, str(SCRIPT), str(folder / "gds"), str(folder / "cells"),
                           str(folder / "lef"), *cells], capture_output=True, text=True)


def written(folder):
    lef = folder / "lef"
    return sorted(path.name for path in lef.iterdir()) if lef.is_dir() else []


def sections(text):
    """{PIN name or OBS: {layer: [(x1, y1, x2, y2)]}}, and the pins' USE in order."""
    found, uses, current, layer = {}, [], None, None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if words[:1] == ["PIN"]:
            current = found.setdefault(words[1], {})
            uses.append([words[1], None])
        elif words[:1] == ["OBS"]:
            current = found.setdefault("OBS", {})
        elif words[:1] == ["USE"]:
            uses[-1][1] = words[1]
        elif words[:1] == ["LAYER"] and current is not None:
            layer = current.setdefault(words[1], [])
        elif words[:1] == ["RECT"]:
            layer.append(tuple(float(word) for word in words[1:5]))
    return found, uses


def test_tiny_cell_abstract(tmp_path):
    tiny(tmp_path)
    result = run(tmp_path, "tiny")
    assert result.returncode == 0, result.stderr
    assert written(tmp_path) == ["tiny.lef"]
    text = (tmp_path / "lef" / "tiny.lef").read_text()
    assert re.search(r"MACRO tiny\s+CLASS BLOCK ;", text)
    # The bounding box is x -1..10, y 0..9: ORIGIN is its lower-left corner negated.
    assert "ORIGIN 1 0 ;" in text and "SIZE 11 BY 9 ;" in text
    found, uses = sections(text)
    assert uses == [["a", "SIGNAL"], ["vcc", "POWER"], ["gnd", "GROUND"]]  # the .subckt's order
    assert found["a"] == {"Metal2": [(0, 4, 10, 5)]}
    assert found["vcc"] == {"Metal1": [(0, 8, 10, 9)]}
    assert found["gnd"] == {"Metal1": [(0, 0, 10, 1)]}
    assert found["OBS"] == {"Metal1": [(-1, 2, 1, 3)], "Metal3": [(2, 2, 4, 6)]}
    assert not list((tmp_path / "lef").glob("*.tmp"))


def test_pin_is_the_labelled_metal_only(tmp_path):
    # A second Metal2 piece of another net beside a's: OBS, not the pin.
    tiny(tmp_path, boxes=BOXES + [[M2, 0, 0, 6, 10, 7]])
    result = run(tmp_path, "tiny")
    assert result.returncode == 0, result.stderr
    found, _ = sections((tmp_path / "lef" / "tiny.lef").read_text())
    assert found["a"] == {"Metal2": [(0, 4, 10, 5)]}
    assert found["OBS"]["Metal2"] == [(0, 6, 10, 7)]


def test_missing_gds_writes_nothing(tmp_path):
    tiny(tmp_path, gds=False)
    result = run(tmp_path, "tiny")
    assert result.returncode != 0
    assert "tiny.gds is missing" in result.stderr and "no LEF written" in result.stderr
    assert written(tmp_path) == []


def test_unlabelled_port_writes_nothing(tmp_path):
    tiny(tmp_path, ports="a b vcc gnd")
    result = run(tmp_path, "tiny")
    assert result.returncode != 0
    assert "the port b has no label" in result.stderr
    assert written(tmp_path) == []


def test_label_on_no_metal_writes_nothing(tmp_path):
    tiny(tmp_path, labels=LABELS[:1] + [["a", M2, 1, 6.5]] + LABELS[2:])
    result = run(tmp_path, "tiny")
    assert result.returncode != 0
    assert "the label a at (1, 6.5) lies on no Metal2" in result.stderr
    assert written(tmp_path) == []


def test_one_bad_cell_writes_no_file(tmp_path):
    # The first cell is good, the second has no GDS: neither LEF is written.
    tiny(tmp_path)
    tiny(tmp_path, cell="other", gds=False)
    result = run(tmp_path, "tiny", "other")
    assert result.returncode != 0
    assert "other.gds is missing" in result.stderr
    assert written(tmp_path) == []
