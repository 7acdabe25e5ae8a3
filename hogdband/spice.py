"""Decks for command benches: a bench of benches/ with the sign-off run's header and cells.

A command bench (signoff help spec, Scripts) runs its own decks. Each is a plain deck of
benches/ whose title line is kept, with $SIGNOFF_HEADER (models at the corner, vdd, temp,
seed, the corner's parameters) and $SIGNOFF_NETLIST (the leaf cells, extracted or
schematic, whichever the sign-off run simulates) included before its body; its own
`.include cells/...` lines (lines and the levels above the leaves) and `.include benches/...`
lines (a bench's own pieces, benches/other_ce.spice) are made absolute.
"""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# What ngspice writes when a run has failed, though it may still exit 0.
FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|"
                    r"Unable to open input file|^Undefined parameter", re.I | re.M)


def signoff_env():
    """(run folder, header, netlist) of a command bench, from the sign-off run's variables."""
    try:
        return tuple(Path(os.environ[name]).resolve()
                     for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        raise SystemExit(f"a command bench: run it through `signoff sim` or `signoff run`, "
                         f"which set {missing}") from None


def set_params(text, values):
    """text with NAME=VALUE of its own `.param` lines replaced by values {NAME: value}.

    Each name must be defined on exactly one `.param` line of text: a deck whose knob has
    moved fails here rather than run at its default."""
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\b[^\n]*?\s){re.escape(name)}=\S+", re.I | re.M)
        text, n = pattern.subn(lambda m: f"{m[1]}{name}={value}", text)
        if n != 1:
            raise ValueError(f"the deck defines .param {name} {n} times (need once)")
    return text


def deck(bench, header, netlist, params=None, cells=None):
    """The deck bench (a path) for a run: title, header, leaf cells, then its body with its
    .param knobs set (params) and its cells/ and benches/ includes made absolute (cells: the folder of
    the levels above the leaves, default the project's cells/)."""
    title, body = Path(bench).read_text().split("\n", 1)
    body = body.replace(".include cells/", f".include {Path(cells or ROOT / 'cells')}/")
    body = body.replace(".include benches/", f".include {ROOT / 'benches'}/")
    body = set_params(body, params or {})
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def run(folder, text, timeout=1800):
    """Write text as folder/run.sp and run ngspice on it (one thread) in folder; its output
    goes to run.log. Raises RuntimeError when ngspice fails or reports a failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True,
                       text=True, timeout=timeout)
    log = r.stdout + r.stderr
    (folder / "run.log").write_text(log)
    if r.returncode or FAILED.search(log):
        raise RuntimeError(f"ngspice failed in {folder}, see run.log")
    return log
