"""Views for the user: the delivered netlist (design review R24).

    python3 -m hogdband.views netlist --out build/views/hogdband.spice [--extracted DIR]

The delivered netlist is the amplifier as it is signed off and as users should simulate
it: the lumped lines (cells/lines.spice), the cuts' put-back inductances (cells/cuts.spice),
the EXTRACTED leaf cells (build/extracted/CELL.spice from `make extract`, capacitance
only, the same netlists that the sign-off runs simulate), the stage levels
(cells/stage_input.spice, cells/stage_gain.spice) and the top level
(cells/hogdband.spice), one after the other, under a header of comment lines: how it was
made (generator, sources, extraction, git commit), the subcircuit's pins and what each
expects, and what the user supplies (the kit's model libraries at the corner; the kit's
environment, PDK=ihp-sg13g2 and PDK_ROOT, which its .spiceinit and xschemrc read; the kit's
OSDI models, how they load and what ngspice prints without them; and .param qline and
qstrip, the corner's Q of the lumped lines and strips, read from the locked limits'
[[corner]] params). The netlist sets neither qline nor qstrip: they are the corner's.

A missing or unreadable source, an extracted cell that is not Magic's extraction, a
source that defines the wrong subcircuit or sets qline or qstrip, or pins that differ from
PINS stop it with an error; the file is written to a temporary file in its folder and
renamed, so no partial file is left.
"""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from .corners import locked_corners
from .files import write_atomic

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "hogdband.limits.toml"
EXTRACT_CONFIG = "signoff/core.toml"
LEAVES = ("lna_input", "lna_gain", "lna_bias", "lna_cbdiv")
# Subcircuits in the order they are written: (source, subcircuits it must define, what it is).
# Leaf cells come from the extraction folder; the others from cells/.
PARTS = (("cells/lines.spice", ("lseries", "tline", "lfb"), "lumped lines and strips (Q from qline, qstrip)"),
         ("cells/cuts.spice", (), "put-back inductances of the cuts (top-level .params, pH)"),
         *((f"{{extracted}}/{c}.spice", (c,), "extracted leaf cell (capacitance only)") for c in LEAVES),
         ("cells/stage_input.spice", ("stage_input",), "stage level: the input stage"),
         ("cells/stage_gain.spice", ("stage_gain",), "stage level: the gain stage (stages 2 and 3)"),
         ("cells/hogdband.spice", ("hogdband",), "top level"))
# The subcircuit's pins in order, with what each expects (cells/hogdband.spice's comments,
# the README's Interface); the generator stops if the .subckt line differs.
PINS = (("in_p", "input, positive: 100 ohm differential (50 ohm a side)"),
        ("in_n", "input, negative"),
        ("out_p", "output, positive: 100 ohm differential (50 ohm a side)"),
        ("out_n", "output, negative"),
        ("vcc", "supply, 2.5 V (2.375 to 2.625 V)"),
        ("iref", "bias reference: a current INTO the pin from the user's bias block, by the law"),
        ("en", "enable, a MOS gate (lna_bias's enable logic): at vcc (or vcc/2) on; at 0 V"),
        ("gnd", "ground"))
PIN_MORE = {
    "iref": ["  iref = 1.4 mA x (T / 300.15 K)^2: 1.0, 1.4, 2.0 mA at -20, 27, 85 C"],
    "en": ["  standby: every branch off whatever iref does (iref then runs inside the IP,",
           "  in the mirror's reference device). Tie en to vcc for an amplifier always on."],
}
# Design-run knobs of the top level: leave at their defaults in a product.
KNOBS = "kret=1 strip=1 dvcb=0"
# Kit libraries of the sign-off header, by corner field: (file, section prefix, field).
# A corner without res, cap or hbt uses the typical section.
KIT_LIBS = (("cornerMOSlv.lib", "mos", "process"), ("cornerMOShv.lib", "mos", "process"),
            ("cornerRES.lib", "res", "res"), ("cornerCAP.lib", "cap", "cap"),
            ("cornerHBT.lib", "hbt", "hbt"), ("cornerDIO.lib", "dio", "process"))
OSDI = ("psp103.osdi", "r3_cmc.osdi")
# What ngspice 45 prints when the OSDI models are not loaded: the delivered netlist at tt
# with the amplifier as xdut and no .spiceinit (tests/test_symbol.py runs it and finds
# these lines; N is the line of ngspice's expanded deck, then the device's line follows).
# No double quote or brace goes into the header: xschem reads the netlist as a Tcl list
# (has_included_subcircuit) and stops at an unmatched one.
MISSING_OSDI = ("Error on line N or its substitute:",
                "Unable to find definition of model xdut.xbias.x0:sg13g2_hv_nmos_psp")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I | re.M)
SETS_Q = re.compile(r"^\.param\b[^\n]*\bq(line|strip)\s*=", re.I | re.M)
TOP_PARAM = re.compile(r"^\.param\s+(.*)$", re.I)


class ViewError(RuntimeError):
    """A source the delivered netlist cannot be made from."""


def corners():
    """The locked limits' [[corner]] entries, in their order."""
    try:
        entries = locked_corners()
    except (OSError, KeyError, tomllib.TOMLDecodeError) as e:
        raise ViewError(f"{LIMITS}: cannot read its [[corner]] entries ({e})") from e
    for c in entries:
        if not {"qline", "qstrip"} <= set(c.get("params", {})):
            raise ViewError(f"{LIMITS}: corner {c.get('name')} has no qline and qstrip params")
    return entries


def kit_lines(corner, kit):
    """The kit's .lib lines at a corner, as the sign-off header has them."""
    return [f".lib {kit}/libs.tech/ngspice/models/{lib} {prefix}_{corner.get(field, 'typ')}"
            for lib, prefix, field in KIT_LIBS]


def read_source(path, defines, extracted):
    """Text of one source, checked: it exists, defines exactly the subcircuits it should
    (with their .ends), sets neither qline nor qstrip, and, if extracted, is Magic's."""
    if not path.is_file():
        hint = " (run `make extract`)" if extracted else ""
        raise ViewError(f"{path} is missing{hint}: the delivered netlist needs it")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise ViewError(f"{path}: cannot read ({e})") from e
    found = [name.lower() for name in SUBCKT.findall(text)]
    if found != list(defines):
        raise ViewError(f"{path}: defines subcircuits {found}, expected {list(defines)}")
    for name in defines:
        if not re.search(rf"^\.ends\s+{name}\b", text, re.I | re.M):
            raise ViewError(f"{path}: no `.ends {name}`")
    if SETS_Q.search(text):
        raise ViewError(f"{path} sets qline or qstrip: they are the corner's, the user's to supply")
    if re.search(r"^\.(end|include|lib)\b", text, re.I | re.M):
        raise ViewError(f"{path}: has .end, .include or .lib; a cell file must hold subcircuits only")
    if extracted and not text.startswith(f"* {defines[0]}, extracted by Magic"):
        raise ViewError(f"{path}: not Magic's extraction (its first line is "
                        f"{text.splitlines()[0] if text else 'empty'!r}); run `make extract`")
    return text


def top_params(text):
    """Names set by the text's top-level .param lines (outside any .subckt)."""
    names, depth = [], 0
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            depth += 1
        elif low.startswith(".ends"):
            depth -= 1
        elif depth == 0 and (m := TOP_PARAM.match(line.strip())):
            names += re.findall(r"(\w+)\s*=", m[1])
    return names


def git_commit(paths):
    """(commit, [source paths with uncommitted changes]) of the project's checkout."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", *paths], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as e:
        raise ViewError(f"cannot read the git commit of {ROOT} ({e}); the header must name it") from e
    return head, sorted(line[3:] for line in dirty.splitlines())


def pins_line(text):
    """(ports, rest) of the .subckt hogdband line, continuation lines joined."""
    m = re.search(r"^\.subckt\s+hogdband\b(.*(?:\n\+.*)*)", text, re.I | re.M)
    words = re.sub(r"\n\+", " ", m[1]).split()
    ports = [w for w in words if "=" not in w]
    return ports, [w for w in words if "=" in w]


def netlist(extracted=ROOT / "build" / "extracted", kit=None):
    """The delivered netlist's text."""
    kit = kit or f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2"
    extracted = Path(extracted)
    parts = []
    for source, defines, what in PARTS:
        is_leaf = source.startswith("{extracted}")
        path = Path(source.format(extracted=extracted)) if is_leaf else ROOT / source
        parts.append((path, what, read_source(path, defines, is_leaf)))
    ports, knobs = pins_line(parts[-1][2])
    if ports != [p for p, _ in PINS] or " ".join(knobs) != KNOBS:
        raise ViewError(f"cells/hogdband.spice: .subckt hogdband {' '.join(ports + knobs)}; the generator's "
                        f"pins are {' '.join(p for p, _ in PINS)} {KNOBS}: update PINS in hogdband/views.py")
    params = [n for _, _, text in parts for n in top_params(text)]
    rel = [str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p) for p, _, _ in parts]
    # The git state of the sources in the project (the extracted cells are build output:
    # their source is the drawing, layout/draw.py).
    commit, dirty = git_commit([r for r in rel if not r.startswith(("build/", "/"))] + ["layout/draw.py"])

    h = ["* hogdband: the delivered netlist of the 140 GHz differential low-noise amplifier,",
         "* IHP SG13G2. This is the amplifier as it is signed off: the stage levels with the",
         "* EXTRACTED leaf cells. Simulate this, not the hand-written leaf cells of cells/, whose",
         "* networks read lower: they are tuned on the extraction (design review R24).",
         "*",
         "* Made by `python3 -m hogdband.views netlist` (hogdband/views.py; `make views`); do not edit.",
         f"* Sources, from git commit {commit}"
         + (f" with uncommitted changes in {', '.join(dirty)}:" if dirty else ":")]
    width = max(map(len, rel))
    h += [f"*   {r:<{width}}  {what}" for r, (_, what, _) in zip(rel, parts)]
    h += ["* Extraction: capacitance only, by Magic, through `signoff extract "
          f"{EXTRACT_CONFIG} {' '.join(LEAVES)}`",
          "* (`make extract`); the sign-off runs simulate the same netlists.",
          "*",
          f"* Subcircuit: hogdband {' '.join(p for p, _ in PINS)} {KNOBS}"]
    pw = max(len(p) for p, _ in PINS)
    for p, what in PINS:
        h.append(f"*   {p:<{pw}}  {what}")
        h += [f"*   {'':<{pw}}  {more}" for more in PIN_MORE.get(p, [])]
    h += ["*   kret, strip, dvcb: knobs of the project's design runs; leave them at 1, 1, 0.",
          "* Top-level .param names this netlist sets (keep them free in the user's deck):",
          f"*   {', '.join(params)}.",
          "*",
          "* The user supplies:",
          "* - the kit's ngspice model libraries at the corner, as the sign-off runs have them",
          f"*   (kit: {kit}), and .temp at the corner:"]
    cs = corners()
    for c in cs:
        h.append(f"*   {c['name']} ({c['vdd']} V, {c['temp']} C):")
        h += [f"*     {line}" for line in kit_lines(c, kit)]
    h += ["* - the kit's environment: the kit's ngspice .spiceinit and its xschemrc read $PDK_ROOT and",
          f"*   $PDK. Set PDK=ihp-sg13g2 and PDK_ROOT={Path(kit).parent} (the folder that holds",
          "*   ihp-sg13g2) wherever they are read: a PDK that names another kit makes them read that",
          "*   kit's files (ngspice: Error opening osdi lib, with that kit's path to psp103.osdi;",
          "*   xschem: couldn't read file, under that kit).",
          "* - the kit's OSDI models, loaded before the netlist is read: psp103 for the hv MOS of",
          "*   the enable logic and switches, r3_cmc for the resistors. ngspice reads .spiceinit in",
          "*   the folder it runs in: copy the kit's",
          f"*   {kit}/libs.tech/ngspice/.spiceinit there (it reads $PDK_ROOT and $PDK), or put",
          "*   the same osdi lines in your own .spiceinit:"]
    h += [f"*     osdi {kit}/libs.tech/ngspice/osdi/{o}" for o in OSDI]
    h += ["*   Without them ngspice stops at the first such device, and runs nothing; at tt with the",
          "*   amplifier as xdut (N is the line of ngspice's expanded deck; the device's own line comes",
          "*   between the two):",
          f"*     {MISSING_OSDI[0]}",
          f"*     {MISSING_OSDI[1]}"]
    h += ["* - .param qline=... qstrip=..., the corner's Q of the lumped lines and of the strips",
          "*   at 140 GHz (signoff/hogdband.limits.toml, [[corner]] params); not set here:"]
    h += [f"*   {c['name']}: .param qline={c['params']['qline']} qstrip={c['params']['qstrip']}" for c in cs]
    h.append("*")

    body = []
    for r, (_, _, text) in zip(rel, parts):
        body += [f"* ---- {r}", text.rstrip("\n"), ""]
    return "\n".join(h + [""] + body)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="view", required=True)
    nl = sub.add_parser("netlist", help="the delivered netlist (design review R24)")
    nl.add_argument("--out", default=str(ROOT / "build" / "views" / "hogdband.spice"))
    nl.add_argument("--extracted", default=str(ROOT / "build" / "extracted"),
                    help="folder of the extracted leaf cells (`make extract`)")
    a = ap.parse_args(argv)
    try:
        text = netlist(a.extracted)
    except ViewError as e:
        sys.exit(f"hogdband.views: {e}; nothing written")
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    write_atomic(a.out, text)
    print(f"wrote {a.out}")


if __name__ == "__main__":
    main()
