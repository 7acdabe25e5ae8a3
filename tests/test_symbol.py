"""The xschem symbol (xschem/hogdband.sym) and its testbench (xschem/hogdband_tb.sch),
design review R24: the symbol's pins are the subcircuit's, and a run through the symbol
gives the sign-off run's Sdd21 at 140 GHz at typical within 0.05 dB.

The run: xschem netlists the testbench in batch mode in a temporary folder, with an empty
HOME and the kit's xschemrc (the project's xschem/ folder on its library path through
XSCHEM_USER_LIBRARY_PATH); ngspice runs the netlist there with the kit's .spiceinit
(OSDI models). It needs the delivered netlist (`make views`) and the sign-off run's model
bench at tt (`make signoff`, or `signoff sim signoff/hogdband.toml model --corner tt
--out build/signoff/hogdband`); either missing fails the test.
"""
import json
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from hogdband.figures import _at, db
from hogdband.mixedmode import mixed_mode
from hogdband.post import four_port
from hogdband.spice import FAILED

ROOT = Path(__file__).resolve().parent.parent
SYMBOL = ROOT / "xschem" / "hogdband.sym"
BENCH = ROOT / "xschem" / "hogdband_tb.sch"
NETLIST = ROOT / "build" / "views" / "hogdband.spice"
SIGNOFF_MODEL = ROOT / "build" / "signoff" / "hogdband" / "spec" / "model" / "tt"
LIMITS = ROOT / "signoff" / "hogdband.limits.toml"
TOLERANCE_DB = 0.05
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech"


def subckt_ports(text):
    """Ports of the `.subckt hogdband` line (continuations joined, parameters left out)."""
    m = re.search(r"^\.subckt\s+hogdband\b(.*(?:\n\+.*)*)", text, re.I | re.M)
    assert m, "no .subckt hogdband line"
    return [w for w in re.sub(r"\n\+", " ", m[1]).split() if "=" not in w]


def symbol_pins(text):
    """Pin names of an xschem symbol, in the order of its pin boxes (layer 5)."""
    return re.findall(r"^B 5 [^{]*\{[^}]*\bname=(\S+)", text, re.M)


def need(path, how):
    if not path.exists():
        pytest.fail(f"{path} is missing: {how}")
    return path


def tool(name):
    found = shutil.which(name)
    if not found:
        pytest.fail(f"{name} is not on PATH: the symbol's test needs it")
    return found


def test_symbol_pins_are_the_subcircuit_ports_in_order():
    ports = subckt_ports((ROOT / "cells" / "hogdband.spice").read_text())
    assert ports == ["in_p", "in_n", "out_p", "out_n", "vcc", "iref", "en", "gnd"]
    assert symbol_pins(SYMBOL.read_text()) == ports


def test_symbol_points_at_the_delivered_netlist():
    k = re.search(r"^K \{(.*?)^\}", SYMBOL.read_text(), re.S | re.M)[1]
    assert "type=subcircuit" in k
    # Found from the symbol's own folder, so it works from any clone.
    assert "[abs_sym_path hogdband.sym]]/../build/views/hogdband.spice" in k


def signoff_sdd21_140():
    """The sign-off run's whole-amplifier Sdd21 at 140 GHz at tt (the model bench's
    s21_amp_db), with the point it was run at."""
    path = SIGNOFF_MODEL / "model.json"
    if not path.exists():
        pytest.fail(f"{path} is missing: the sign-off run's model bench at tt (`make signoff`, or "
                    "`signoff sim signoff/hogdband.toml model --corner tt --out build/signoff/hogdband`)")
    rec = json.loads(path.read_text())
    assert (rec["corner"], float(rec["vdd"]), float(rec["temp"])) == ("tt", 2.5, 27.0), rec
    return float(rec["figures"]["s21_amp_db"])


def netlist_bench(tmp_path):
    """xschem's netlist of the testbench in tmp_path/net, from an empty HOME."""
    xschem = tool("xschem")
    home, net = tmp_path / "home", tmp_path / "net"
    home.mkdir()
    net.mkdir()
    env = dict(os.environ, HOME=str(home), PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2",
               XSCHEM_USER_LIBRARY_PATH=str(ROOT / "xschem"))
    cmd = [xschem, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(KIT / "xschem" / "xschemrc"),
           "--netlist_path", str(net), str(BENCH)]
    r = subprocess.run(cmd, cwd=tmp_path, env=env, capture_output=True, text=True, timeout=120)
    log = r.stdout + r.stderr
    spice = net / "hogdband_tb.spice"
    assert r.returncode == 0 and spice.exists(), f"xschem failed:\n{log}"
    assert not re.search(r"error|not found", log, re.I), f"xschem reported:\n{log}"
    text = spice.read_text()
    assert "IS MISSING" not in text, text
    return spice, text


def test_run_through_symbol_matches_signoff_at_typical(tmp_path):
    need(NETLIST, "run `make views` (the delivered netlist)")
    reference = signoff_sdd21_140()
    spice, text = netlist_bench(tmp_path)

    # The instance in the subcircuit's port order, the delivered netlist included.
    xdut = re.search(r"^xdut (.*)$", text, re.M)[1].split()
    assert xdut == ["in_p", "in_n", "out_p", "out_n", "vcc", "iref", "vcc", "GND", "hogdband"]
    assert re.search(rf"^\.include {re.escape(str(NETLIST))}$", text, re.M), text
    # Typical: the kit's tt libraries as the sign-off run's header has them, 27 C, 2.5 V,
    # and the tt corner's qline and qstrip of the locked limits.
    header = (SIGNOFF_MODEL / "header.spice").read_text()
    libs = re.findall(r"^\.lib .*$", header, re.M)
    assert libs and libs == re.findall(r"^\.lib .*$", text, re.M)
    q = next(c for c in tomllib.loads(LIMITS.read_text())["corner"] if c["name"] == "tt")["params"]
    assert re.search(rf"^\.param qline={q['qline']} qstrip={q['qstrip']}$", text, re.M)
    assert re.search(r"^\.temp 27$", text, re.M) and re.search(r"^\.param vdd=2\.5$", text, re.M)

    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1",
               SPICE_USERINIT_DIR=str(KIT / "ngspice"))
    r = subprocess.run([tool("ngspice"), "-b", spice.name], cwd=spice.parent, env=env,
                       capture_output=True, text=True, timeout=600)
    log = r.stdout + r.stderr
    assert r.returncode == 0 and not FAILED.search(log), f"ngspice failed:\n{log}"
    f, S = four_port(spice.parent, files=("hogdband_tb_sp_log.txt", "hogdband_tb_sp_band.txt"))
    sdd21 = float(db(mixed_mode(S[_at(f, 140e9)])["dd"][1, 0]))
    print(f"Sdd21 at 140 GHz through the symbol {sdd21:.4f} dB, sign-off {reference:.4f} dB")
    assert abs(sdd21 - reference) <= TOLERANCE_DB, (sdd21, reference)


def test_netlist_without_the_osdi_models_fails_as_its_header_says(tmp_path):
    """The delivered netlist at tt with no .spiceinit (an empty HOME, none in the folder):
    ngspice runs nothing and prints the lines the header quotes (hogdband.views.MISSING_OSDI,
    design review R36), the device of the r3_cmc model first. PDK is set to the kit, so the
    machine's own PDK variable plays no part."""
    from hogdband import views
    text = need(NETLIST, "run `make views` (the delivered netlist)").read_text()
    header = text.split("\n\n", 1)[0]
    tt = re.search(r"^\*   tt \(.*?\):\n((?:\*     \.lib .*\n)+)", header, re.M)
    assert tt, "the header has no .lib lines at tt"
    q = next(c for c in tomllib.loads(LIMITS.read_text())["corner"] if c["name"] == "tt")["params"]
    home = tmp_path / "home"
    home.mkdir()
    deck = ["* the delivered netlist at tt without the OSDI models",
            *(line[len("*     "):] for line in tt[1].splitlines()),
            ".temp 27", f".param vdd=2.5 qline={q['qline']} qstrip={q['qstrip']}", f".include {NETLIST}",
            "vcc vcc 0 {vdd}", "iref 0 iref 1.4m", "xdut in_p in_n out_p out_n vcc iref vcc 0 hogdband",
            "r1 in_p 0 50", "r2 in_n 0 50", "r3 out_p 0 50", "r4 out_n 0 50",
            ".control", "set num_threads=1", "op", ".endc", ".end", ""]
    (tmp_path / "deck.sp").write_text("\n".join(deck))
    env = {k: v for k, v in os.environ.items() if k != "SPICE_USERINIT_DIR"}
    env.update(HOME=str(home), PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    r = subprocess.run([tool("ngspice"), "-b", "deck.sp"], cwd=tmp_path, env=env, capture_output=True,
                       text=True, timeout=120)
    log = (r.stdout + r.stderr).splitlines()
    errors = [line.strip() for line in log if re.match(r"\s*(Error|Unable)", line)]
    assert r.returncode != 0 and errors, "\n".join(log)
    first = re.escape(views.MISSING_OSDI[0]).replace("N", r"\d+")
    assert re.fullmatch(first, errors[0]), errors
    assert views.MISSING_OSDI[1] in errors, errors
    for line in views.MISSING_OSDI:
        assert f"*     {line}\n" in header

