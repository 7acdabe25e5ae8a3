"""An extracted leaf cell: build/extracted/CELL.spice, as `signoff extract signoff/core.toml
CELL` writes it (capacitance only).

    python3 -m hogdband.extracted build/extracted/lna_gain.spice [NET ...]

prints each net's total wiring capacitance (fF, the sum of every wiring capacitor on it,
to every other net), whether it is a port, and the device terminals on it; without NET,
every net of the cell.

The file is one flat .subckt, ports in the schematic's order, holding three kinds of line:
- devices, X<name> <nodes> <model> [key=value ...], of the kit's models (PINS names
  their terminals; a model not listed there is not understood);
- wiring capacitors, Cw<N> <net> <net> <farad>;
- ties of nets that hold nothing but wiring (pieces of metal joined to no device), to the
  global ground through a huge resistor, Rfloat<N> <net> 0 <ohm>.
Comments (*) and blank lines are skipped and + continues a line. Any other line, a second
.subckt, anything after .ends, or no .subckt at all raises ValueError naming the file and
line: a netlist this module does not understand is never read in part.
"""
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# Terminal names of each device model that extraction writes (the kit's subcircuits).
PINS = {
    "npn13g2": ("c", "b", "e", "bn"),
    "npn13g2l": ("c", "b", "e", "bn"),
    "npn13g2v": ("c", "b", "e", "bn"),
    "rsil": ("1", "2", "bn"),
    "rppd": ("1", "2", "bn"),
    "rhigh": ("1", "2", "bn"),
    "cap_cmim": ("plus", "minus"),
    "cap_rfcmim": ("plus", "minus", "bn"),
    "ptap1": ("1", "2"),
    "ntap1": ("1", "2"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
NAME = re.compile(r"^[A-Za-z0-9_.$\[\]<>:/#-]+$")


def number(text):
    """A SPICE number: 3.1e-16, 0.3f, 1meg (a unit after the scale is ignored, as SPICE does)."""
    m = NUMBER.match(text)
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m[1]) * SCALE.get((m[2] or "").lower(), 1.0)


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple
    params: dict

    def pins(self):
        """[(terminal, net)] of the device."""
        return list(zip(PINS[self.model], self.nodes))


@dataclass(frozen=True)
class Wire:
    """One wiring capacitor between two nets."""
    name: str
    a: str
    b: str
    farad: float


class Extracted:
    """The cell of one extracted netlist: cell, ports (in order), devices, wires, floating
    (nets that the extraction tied to ground through Rfloat) and path."""

    def __init__(self, path, cell, ports, devices, wires, floating):
        self.path, self.cell, self.ports = Path(path), cell, tuple(ports)
        self.devices, self.wires, self.floating = tuple(devices), tuple(wires), frozenset(floating)
        seen = dict.fromkeys(self.ports)
        for d in self.devices:
            seen.update(dict.fromkeys(d.nodes))
        for w in self.wires:
            seen.update(dict.fromkeys((w.a, w.b)))
        seen.update(dict.fromkeys(sorted(self.floating)))
        self.nets = tuple(seen)

    def _net(self, net):
        net = net.lower()
        if net not in self.nets:
            raise KeyError(f"{self.path}: no net {net!r} in {self.cell}")
        return net

    def is_port(self, net):
        return self._net(net) in self.ports

    def wiring_ff(self, net):
        """The net's total wiring capacitance, to every other net, in fF."""
        net = self._net(net)
        return sum(w.farad for w in self.wires if net in (w.a, w.b)) * 1e15

    def devices_on(self, net):
        """[(device, terminal)] of every device terminal on the net."""
        net = self._net(net)
        return [(d, pin) for d in self.devices for pin, node in d.pins() if node == net]


def _lines(path):
    """(line number, text) of each logical line: comments and blank lines dropped,
    + continuations joined to the line they continue."""
    logical = []
    for number_, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not logical:
                raise ValueError(f"{path}:{number_}: a continuation line with nothing to continue")
            logical[-1][1] += " " + text[1:].strip()
            continue
        logical.append([number_, text])
    return logical


def read(path):
    """The Extracted cell of the netlist at path; ValueError on any line not understood."""
    path = Path(path)
    cell, ports, devices, wires, floating, ended = None, None, [], [], set(), False
    for at, text in _lines(path):
        where = f"{path}:{at}"
        tokens = text.split()
        head = tokens[0].lower()
        if ended:
            raise ValueError(f"{where}: a line after .ends: {text!r}")
        if head == ".subckt":
            if cell is not None:
                raise ValueError(f"{where}: a second .subckt (the extraction is one flat cell)")
            if len(tokens) < 2 or any("=" in t for t in tokens):
                raise ValueError(f"{where}: a .subckt line with no name, or with parameters: {text!r}")
            # A net may stand twice in the port list (two ports the drawing joined): kept
            # as written, for the reader to judge.
            cell, ports = tokens[1].lower(), [t.lower() for t in tokens[2:]]
            continue
        if cell is None:
            raise ValueError(f"{where}: a line before .subckt: {text!r}")
        if head == ".ends":
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1].lower() != cell):
                raise ValueError(f"{where}: .ends of another cell than {cell}: {text!r}")
            ended = True
            continue
        if re.match(r"^cw\d+$", head):
            if len(tokens) != 4:
                raise ValueError(f"{where}: a wiring capacitor is 'CwN net net farad': {text!r}")
            a, b = tokens[1].lower(), tokens[2].lower()
            try:
                value = number(tokens[3])
            except ValueError:
                raise ValueError(f"{where}: a wiring capacitor's value is not a number: {text!r}") from None
            if a == b or "0" in (a, b) or not (NAME.match(a) and NAME.match(b)) or value < 0:
                raise ValueError(f"{where}: a wiring capacitor must join two nets of the cell, "
                                 f"with a value >= 0: {text!r}")
            wires.append(Wire(tokens[0], a, b, value))
            continue
        if re.match(r"^rfloat\d+$", head):
            if len(tokens) != 4 or tokens[2] != "0" or tokens[1] == "0":
                raise ValueError(f"{where}: a floating-net tie is 'RfloatN net 0 ohm': {text!r}")
            try:
                number(tokens[3])
            except ValueError:
                raise ValueError(f"{where}: a floating-net tie's value is not a number: {text!r}") from None
            floating.add(tokens[1].lower())
            continue
        if head.startswith("x"):
            words = [t for t in tokens[1:] if "=" not in t]
            params = [t for t in tokens[1:] if "=" in t]
            if not words or tokens[1:] != words + params:
                raise ValueError(f"{where}: a device is 'Xname nodes model key=value...': {text!r}")
            model, nodes = words[-1].lower(), tuple(t.lower() for t in words[:-1])
            if model not in PINS:
                raise ValueError(f"{where}: device model {words[-1]!r} is not one this module knows "
                                 f"(hogdband.extracted.PINS): {text!r}")
            if len(nodes) != len(PINS[model]):
                raise ValueError(f"{where}: {model} has {len(PINS[model])} terminals, "
                                 f"{len(nodes)} nodes given: {text!r}")
            if "0" in nodes:
                raise ValueError(f"{where}: a device on the global node 0: {text!r}")
            values = {}
            for p in params:
                key, _, value = p.partition("=")
                if not key or not value:
                    raise ValueError(f"{where}: a parameter is key=value: {p!r}")
                values[key.lower()] = value
            devices.append(Device(tokens[0], model, nodes, values))
            continue
        raise ValueError(f"{where}: a line this reader does not understand: {text!r}")
    if cell is None:
        raise ValueError(f"{path}: no .subckt")
    if not ended:
        raise ValueError(f"{path}: no .ends for {cell}")
    return Extracted(path, cell, ports, devices, wires, floating)


def describe(ext, net):
    """One line on a net: its wiring capacitance, port or not, and its device terminals."""
    on = ext.devices_on(net)
    terms = ", ".join(f"{d.name}.{pin}" for d, pin in on) or "none"
    kind = "port" if ext.is_port(net) else ("floating" if net.lower() in ext.floating else "inner")
    return f"{net.lower()}: {ext.wiring_ff(net):.3f} fF wiring, {kind}, {len(on)} device terminals ({terms})"


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: python3 -m hogdband.extracted build/extracted/CELL.spice [NET ...]")
    ext = read(argv[1])
    nets = argv[2:] or ext.nets
    try:
        lines = [describe(ext, net) for net in nets]
    except KeyError as e:
        sys.exit(e.args[0])
    print(f"# {ext.cell} ({ext.path}): {len(ext.ports)} ports, {len(ext.nets)} nets, "
          f"{len(ext.devices)} devices, {len(ext.wires)} wiring capacitors, {sum(w.farad for w in ext.wires) * 1e15:.2f} fF")
    for line in lines:
        print(line)


if __name__ == "__main__":
    main(sys.argv)
