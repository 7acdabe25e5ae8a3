"""LEF abstracts of the drawn cells: $PYTHON_EXE layout/lef.py GDSDIR SPICEDIR LEFDIR CELL ...

Reads GDSDIR/CELL.gds (layout/draw.py) and the ports of SPICEDIR/CELL.spice's .subckt line,
and writes LEFDIR/CELL.lef: one MACRO, CLASS BLOCK, its SIZE the top cell's bounding box and
its ORIGIN that box's lower-left corner negated, so the abstract's coordinates are the
layout's own. Each port is a PIN, in the .subckt's order: the merged metal under its label(s)
on the label's layer (draw.py labels every port in the top cell, text on the metal's own
layer). vcc is USE POWER, gnd USE GROUND, the rest USE SIGNAL; every pin is DIRECTION INOUT,
since the cells' nodes are analog and carry current both ways. OBS holds all other metal of
every routing layer, shape by shape (no blanket rectangle: the pins stay reachable).

The routing layers and their order come from the kit's technology LEF (TYPE ROUTING), their
GDS layer and datatype from the kit's stream map (the NET row of each); no coordinate is
typed here. Any cell with a missing GDS, a port with no label or a label on no metal stops
the script with the cause before any file is written; each file is written to a temporary
file in LEFDIR and renamed.
"""
import os
import re
import sys
import tempfile

import klayout.db as db

TECH = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"
TECH_LEF = TECH + "/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
STREAM_MAP = TECH + "/libs.tech/klayout/tech/sg13g2.map"
USE = {"vcc": "POWER", "gnd": "GROUND"}


class AbstractError(Exception):
    """Bad input: the message names the cell and the cause."""


def routing_layers(tech_lef=TECH_LEF, stream_map=STREAM_MAP):
    """{LEF routing layer: (GDS layer, datatype)}, from the bottom up."""
    text = open(tech_lef).read()
    names = [name for name, body in re.findall(r"(?ms)^\s*LAYER\s+(\S+)\s*$(.*?)^\s*END\s+\1\b", text)
             if re.search(r"\bTYPE\s+ROUTING\s*;", body)]
    drawn = {}
    for line in open(stream_map):
        words = line.split()
        if len(words) == 4 and "NET" in words[1].split(","):
            drawn[words[0]] = (int(words[2]), int(words[3]))
    if not names or any(name not in drawn for name in names):
        raise AbstractError(f"the kit's routing layers {names} are not all in {stream_map}")
    return {name: drawn[name] for name in names}


def ports(spice, cell):
    """The port names of .subckt CELL in the SPICE file, in order (+ lines joined)."""
    if not os.path.isfile(spice):
        raise AbstractError(f"{cell}: {spice} is missing")
    lines = []
    for raw in open(spice):
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            found = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            if found:
                return found
    raise AbstractError(f"{cell}: {spice} has no .subckt {cell} with ports")


def rectangles(region):
    """The region as non-overlapping pieces: boxes where Manhattan, else trapezoids."""
    return list(region.merged().decompose_trapezoids_to_region().each())


def um(value, dbu):
    text = f"{value * dbu:.6f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def shape_lines(region, dbu, indent):
    lines = []
    for piece in rectangles(region):
        if piece.is_box():
            box = piece.bbox()
            lines.append(f"{indent}RECT {um(box.left, dbu)} {um(box.bottom, dbu)} "
                         f"{um(box.right, dbu)} {um(box.top, dbu)} ;")
        else:
            points = " ".join(f"{um(p.x, dbu)} {um(p.y, dbu)}" for p in piece.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def abstract(gds, spice, cell, layers):
    """The LEF text of CELL's macro."""
    if not os.path.isfile(gds):
        raise AbstractError(f"{cell}: {gds} is missing (run layout/draw.py first)")
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    if top is None:
        raise AbstractError(f"{cell}: {gds} has no cell {cell}")
    dbu = layout.dbu
    metal = {}
    by_number = {}
    for name, (number, datatype) in layers.items():
        index = layout.find_layer(number, datatype)
        metal[name] = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
        by_number[number] = name
    # Labels: text in the top cell on any datatype of a routing layer's GDS number.
    labels = {}
    for index in layout.layer_indexes():
        name = by_number.get(layout.get_info(index).layer)
        if name is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            labels.setdefault(shape.text_string, []).append((name, shape.text_pos))
    names = ports(spice, cell)
    pins = {}
    for port in names:
        if port not in labels:
            raise AbstractError(f"{cell}: the port {port} has no label in the top cell of {gds}")
        shapes = {}
        for name, point in labels[port]:
            under = [piece for piece in metal[name].each() if piece.inside(point)]
            if not under:
                raise AbstractError(f"{cell}: the label {port} at ({um(point.x, dbu)}, {um(point.y, dbu)}) "
                                    f"lies on no {name}")
            shapes.setdefault(name, db.Region())
            shapes[name].insert(under)
        pins[port] = {name: region.merged() for name, region in shapes.items()}
    for name in layers:
        on_layer = [(port, pin[name]) for port, pin in pins.items() if name in pin]
        for i, (port, region) in enumerate(on_layer):
            for other, second in on_layer[i + 1:]:
                if not (region & second).is_empty():
                    raise AbstractError(f"{cell}: the ports {port} and {other} share {name} metal")
    box = top.bbox()
    if box.empty():
        raise AbstractError(f"{cell}: {gds} draws nothing")
    lines = [f"MACRO {cell}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {cell} ;",
             f"  ORIGIN {um(-box.left, dbu)} {um(-box.bottom, dbu)} ;",
             f"  SIZE {um(box.width(), dbu)} BY {um(box.height(), dbu)} ;"]
    for port in names:
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;", f"    USE {USE.get(port, 'SIGNAL')} ;", "    PORT"]
        for name in layers:
            if name in pins[port]:
                lines += [f"      LAYER {name} ;"] + shape_lines(pins[port][name], dbu, "        ")
        lines += ["    END", f"  END {port}"]
    obs = []
    for name in layers:
        rest = metal[name] - sum((pin[name] for pin in pins.values() if name in pin), db.Region())
        if not rest.is_empty():
            obs += [f"    LAYER {name} ;"] + shape_lines(rest, dbu, "      ")
    if obs:
        lines += ["  OBS"] + obs + ["  END"]
    lines.append(f"END {cell}")
    return "\n".join(lines) + "\n"


def write(path, text):
    """text into path through a temporary file in the same folder, renamed when complete."""
    handle, temporary = tempfile.mkstemp(dir=os.path.dirname(path) or ".", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as f:
            f.write(text)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def main(argv):
    if len(argv) < 4:
        raise AbstractError("usage: layout/lef.py GDSDIR SPICEDIR LEFDIR CELL ...")
    gds_dir, spice_dir, lef_dir, cells = argv[0], argv[1], argv[2], argv[3:]
    layers = routing_layers()
    # Every abstract is made before any file is written: one bad cell writes none.
    texts = {cell: abstract(os.path.join(gds_dir, cell + ".gds"), os.path.join(spice_dir, cell + ".spice"),
                            cell, layers) for cell in cells}
    os.makedirs(lef_dir, exist_ok=True)
    header = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'
    for cell, text in texts.items():
        path = os.path.join(lef_dir, cell + ".lef")
        write(path, header + text + "\nEND LIBRARY\n")
        print(f"wrote {path}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except AbstractError as error:
        sys.exit(f"layout/lef.py: {error}; no LEF written")
