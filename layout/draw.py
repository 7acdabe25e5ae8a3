"""Draw hogdband's leaf cells: $PYTHON_EXE layout/draw.py OUTDIR writes OUTDIR/CELL.gds.

Devices are the kit's PCells (library SG13_dev); the metal is placed by hand, in um.
Every position follows from SIZES, which mirrors cells/CELL.spice: a size change in a
netlist is a one-line edit here. It also writes OUTDIR/links.json: the geometry of every
link that the stage levels put back at a cut of the drawn cores (design review R22), read
by hogdband/inductance.py (`make inductances`). Conventions (the tool notes, 'Drawing the core'):
  npn13G2: collector on the upper Metal1 bar, base on the lower one, emitter on Metal2.
  rppd, rsil: vertical bodies, contacts on Metal1 at both ends (origin = body corner).
  rhigh: straight, or folded in b bends (lna_cbdiv's park) with the stripe length of
    folded(): LVS takes Magic's length (2 w + ps a bend), the extracted netlist the PCell's
    l and b (the kit's model: 2 w_eff / kappa + ps a bend); both within 1% of the netlist.
  nmosHV, pmosHV: Activ's lower left at the origin, source/drain strips on Metal1
    alternating (even strips one net, odd the other), gates joined outside the Activ. The
    logic's fingers are at most 4 um (nmos) and 8 um (pmos) wide (fold(); LVS merges them).
    One ThickGateOx over a cell's MOS; the pmos NWell reaches over an ntap1 row under the
    vcc rail.
  cmim: MIM at (0, 0)-(w, l); top plate TopMetal1 (the first pin), bottom plate Metal5.
  gnd: a Metal1 rail at y = 0..2 with a row of ptap1 under it (substrate tie); lna_bias
    has a second one under its top band, joined to the first at the right edge.
  Ports: text on the metal's own layer, datatype 25, over that metal, in the top cell.
    lna_bias's logic ports (en, a, ab, wb) are Metal3 tracks ending at its right edge,
    lna_cbdiv's gates (a, ab, wb) Metal2 pads at its right edge.
"""
import atexit
import json
import math
import os
import shutil
import sys
import tempfile

PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [PDK, PDK + "/pycell4klayout-api/source/python"]
# The kit's PCell library writes and deletes fixed file names in the temporary folder as it
# loads (via_stack_code_pre.py, ...): two drawings at once (the sign-off's fault builds run
# side by side) remove each other's files. A folder of this run's own keeps them apart.
tempfile.tempdir = tempfile.mkdtemp(prefix="hogdband-draw-")
atexit.register(shutil.rmtree, tempfile.tempdir, ignore_errors=True)
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers library SG13_dev)

# Device sizes, as in cells/CELL.spice (w, l in um).
SIZES = {
    "lna_bias": {
        "qr": {"Nx": 1},                        # xqr npn13G2 Nx=1 (half size)
        "re": {"w": 2.0, "l": 5.0},             # xre1, xre2 rsil, 19 ohm each, in series
        "rb": {"w": 0.5, "l": 7.6},             # xrb rppd, 4 kohm mirror base resistor
        "s1r": {"w": 3.4, "l": 0.45},           # xs1r sg13_hv_nmos br -> bq, gate vcc (replica of xs1)
        "cp": {"w": 14.0, "l": 14.0},           # xcp cap_cmim iref -> gnd, about 300 fF
        "s1": {"w": 48.0, "l": 0.45, "ng": 8},  # xs1 sg13_hv_nmos iref -> vb, gate rel
        "mvb": {"w": 2.0, "l": 0.45},           # xmvb sg13_hv_nmos vb -> vt, gate relb
        "qt": {"Nx": 4},                        # xqt npn13G2 Nx=4, the trickle diode
        "mt": {"w": 0.3, "l": 40.0},            # xmt sg13_hv_pmos vcc -> vb, gate gnd, the trickle source
        "cd": {"w": 20.0, "l": 20.0},           # xcd cap_cmim vb -> gnd, 600 fF
        # The gates, (pmos, nmos) of each inverter (sg13_hv_pmos, sg13_hv_nmos).
        "i1": ({"w": 1.0, "l": 1.0}, {"w": 4.0, "l": 0.45}),    # xi1p, xi1n en -> enb (skewed)
        "i2": ({"w": 2.0, "l": 0.45}, {"w": 1.0, "l": 0.45}),   # xi2p, xi2n enb -> req
        "r0": ({"w": 2.0, "l": 0.45}, {"w": 1.0, "l": 0.45}),   # xr0p, xr0n req -> relbi
        "r1": ({"w": 4.0, "l": 0.45}, {"w": 2.0, "l": 0.45}),   # xr1p, xr1n relbi -> rel
        "r2": ({"w": 8.0, "l": 0.45}, {"w": 4.0, "l": 0.45}),   # xr2p, xr2n rel -> relb
        "d1": ({"w": 0.3, "l": 10.0}, {"w": 2.0, "l": 0.45}),   # xd1p, xd1n req -> dn (weak pmos: the delay)
        "d2": ({"w": 2.0, "l": 0.45}, {"w": 1.0, "l": 0.45}),   # xd2p, xd2n dn -> reqd
        "h1": ({"w": 16.0, "l": 0.45}, {"w": 8.0, "l": 0.45}),  # xh1p, xh1n reqd -> ab
        "h2": ({"w": 8.0, "l": 0.45}, {"w": 4.0, "l": 0.45}),   # xh2p, xh2n reqd -> a1
        "h3": ({"w": 16.0, "l": 0.45}, {"w": 8.0, "l": 0.45}),  # xh3p, xh3n a1 -> a
        "w1": ({"w": 2.0, "l": 0.45}, {"w": 1.0, "l": 0.45}),   # xw1p vcc -> wa, xw1n w -> gnd (gate relbi)
        "w2": ({"w": 2.0, "l": 0.45}, {"w": 1.0, "l": 0.45}),   # xw2p wa -> w, xw2n w -> gnd (gate wn)
        "w3": ({"w": 4.0, "l": 0.45}, {"w": 0.5, "l": 1.0}),    # xw3p, xw3n w -> wb
        "mdw": {"w": 8.0, "l": 1.0},            # xmdw sg13_hv_nmos wn -> gnd, gate vb (work detector)
        "cdn": {"w": 6.0, "l": 6.0},            # xcdn cap_cmim dn -> gnd, about 55 fF (reqd's delay)
        "rpu2": {"w": 0.5, "l": 18.4},          # xrpu2 rhigh req -> wn, about 50 kohm
    },
    "lna_cbdiv": {
        "st": {"w": 30.0, "l": 0.45, "ng": 6},  # xst sg13_hv_pmos vcc -> tt, gate ab, the top-leg switch
        "rt": {"w": 0.5, "l": 1.95},            # xrt rppd tt -> vcb, the top leg (ratio 0.880)
        "rb1": {"w": 0.5, "l": 6.57},           # xrb1 rppd vcb -> mx, 3.5 kohm
        "rb2": {"w": 0.5, "l": 12.34},          # xrb2 rppd mx -> sw, 6.4 kohm
        "mx": {"w": 4.0, "l": 0.45},            # xmx sg13_hv_nmos mx -> sw, gate wb, the mid switch
        "sw": {"w": 30.0, "l": 0.45, "ng": 6},  # xsw sg13_hv_nmos sw -> gnd, gate a, the lower-leg switch
        "rpt": {"w": 0.5, "l": 187.5},          # xrpt rhigh vcc -> vcb, 0.51 Mohm (the park)
        "rpb": {"w": 0.5, "l": 547.8},          # xrpb rhigh vcb -> gnd, 1.49 Mohm (the park)
        "rf": {"w": 0.5, "l": 0.5},             # xrfp, xrfn rppd vcb -> vcb_p / vcb_n, 400 ohm
    },
    # The two cores, per half (p and n alike) and shared (r1, c1).
    "lna_gain": {
        "cin": {"w": 14.0, "l": 14.0},          # xcip in -> b cap_cmim, about 300 fF (abutted)
        "rb": {"w": 0.5, "l": 3.665},           # xrbp vb -> b rppd, 2 kohm
        "q1": {"Nx": 2},                        # xq1p npn13G2 Nx=2, CE
        "re": {"w": 2.0, "l": 5.33},            # xrep e -> gnd rsil, 20 ohm
        "ce": {"w": 25.0, "l": 25.0},           # xcep e -> eg cap_cmim, about 0.96 pF
        "q2": {"Nx": 2},                        # xq2p npn13G2 Nx=2, CB
        "cout": {"w": 2.5, "l": 2.5},           # xcop out -> c cap_cmim, about 9 fF (c on its bottom plate)
        "rso": {"w": 0.5, "l": 1.87},           # xrsop out -> gnd rppd, about 1.1 kohm
        "rsi": None,                            # no input port shunt in the gain stage
        "rpp": {"w": 0.5, "l": 7.58},           # xrpp c -> vloc rppd, about 4 kohm load
        "r1": {"w": 8.0, "l": 10.0},            # xr1 vcc -> vloc rsil, about 10 ohm
        "rcm": {"w": 2.0, "l": 5.33},           # xrcm vloc -> vc1 rsil, about 20 ohm
        "c1": {"w": 36.0, "l": 36.0},           # xc1 vc1 -> vg cap_cmim, about 2 pF
        "cu": {"w": 14.0, "l": 14.0},           # xcup cu -> cg cap_cmim, the 300 fF unit
        "abut": True,                           # the input block's plate drawn onto the base
    },
    "lna_input": {
        "cin": {"w": 8.0, "l": 15.0},           # xcip in -> m cap_cmim, about 180 fF (8 um: M5.f to xce)
        "rb": {"w": 0.5, "l": 3.665},           # xrbp vb -> b rppd, 2 kohm
        "q1": {"Nx": 2},                        # xq1p npn13G2 Nx=2, CE (input device)
        "re": {"w": 2.0, "l": 5.33},            # xrep e -> gnd rsil, 20 ohm
        "ce": {"w": 25.0, "l": 25.0},           # xcep e -> eg cap_cmim, about 0.96 pF
        "q2": {"Nx": 2},                        # xq2p npn13G2 Nx=2, CB
        "cout": {"w": 2.9, "l": 2.9},           # xcop out -> c cap_cmim, about 12.6 fF (c on its bottom plate)
        "rso": {"w": 0.5, "l": 1.87},           # xrsop out -> gnd rppd, about 1.1 kohm
        "rsi": {"w": 0.5, "l": 2.65},           # xrsip in -> gnd rppd, about 1.5 kohm
        "rpp": None,                            # no collector load resistor here
        "r1": {"w": 8.0, "l": 10.0},            # xr1 vcc -> vloc rsil, about 10 ohm
        "rcm": {"w": 2.0, "l": 5.33},           # xrcm vloc -> vc1 rsil, about 20 ohm
        "c1": {"w": 36.0, "l": 36.0},           # xc1 vc1 -> vg cap_cmim, about 2 pF
        "cu": {"w": 14.0, "l": 14.0},           # xcup cu -> cg cap_cmim, the 300 fF unit
        "abut": False,                          # m, the block's plate, and b: the input line
    },
}

M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
POLY = (5, 0)       # GatPoly
ACTIV, NWELL, TGO, PSEL = (1, 0), (31, 0), (44, 0), (14, 0)   # PSEL: pSD
CONT, VIA1, VIA2 = (6, 0), (19, 0), (29, 0)
TXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M5: (67, 25), TM1: (126, 25)}
NAME = {M1: "Metal1", M2: "Metal2", M3: "Metal3", M4: "Metal4", M5: "Metal5", TM1: "TopMetal1"}
RAIL = 2.0          # gnd rail: Metal1, y = 0 .. 2 um


class Cell:
    """One top cell in its own layout; t is the drawing transform (mirror for a half)."""

    def __init__(self, name):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.name = name

    def box(self, layer, x1, y1, x2, y2, t=db.DTrans()):
        li = self.ly.layer(*layer)
        self.top.shapes(li).insert(db.DBox(x1, y1, x2, y2).transformed(t))

    def dev(self, pcell, params, x, y, t=db.DTrans()):
        sized = {k: (f"{v}u" if k in ("w", "l") else v) for k, v in params.items()}
        c = self.ly.create_cell(pcell, "SG13_dev", sized)
        self.top.insert(db.DCellInstArray(c.cell_index(), t * db.DTrans(db.DVector(x, y))))
        return c

    def via(self, top_layer, x, y, cols=2, rows=2, t=db.DTrans(), bottom="Metal1"):
        self.dev("via_stack", {"b_layer": bottom, "t_layer": top_layer,
                               "vn_columns": cols, "vn_rows": rows}, x, y, t)

    def label(self, layer, text, x, y, t=db.DTrans()):
        li = self.ly.layer(*TXT[layer])
        p = t * db.DPoint(x, y)
        self.top.shapes(li).insert(db.DText(text, db.DTrans(db.DVector(p.x, p.y))))

    def rail(self, x1, x2, y=0.0):
        """gnd rail on Metal1 over a row of ptap1 (0.78 um squares, 1.5 um pitch), y .. y + 2."""
        self.box(M1, x1, y, x2, y + RAIL)
        x = x1 + 0.3
        while x + 0.78 <= x2 - 0.3:
            self.dev("ptap1", {}, x, y + 0.2)
            x += 1.5
        self.label(M1, "gnd", x1 + 0.5, y + 1.0)
        return db.DBox(x1, y, x2, y + RAIL)

    def shapes(self, cell, layer, x, y):
        """The merged shapes of one layer of a PCell placed at (x, y) unturned, as boxes in
        the top cell, left to right."""
        region = db.Region(cell.begin_shapes_rec(self.ly.layer(*layer))).merged()
        return sorted((p.bbox().to_dtype(self.ly.dbu).moved(x, y) for p in region.each()),
                      key=lambda b: (b.left, b.bottom))

    def mos(self, pcell, params, x, y):
        """An hv MOS (nmosHV, pmosHV) with its Activ's lower left at (x, y), unturned: its
        Metal1 strips (sources and drains, left to right) and its gate fingers, as boxes."""
        cell = self.dev(pcell, params, x, y)
        return self.shapes(cell, M1, x, y), self.shapes(cell, POLY, x, y)

    def pcon(self, x, y):
        """GatPoly to Metal1 at (x, y): one contact, a 0.3 um GatPoly pad, a 0.26 x 0.36 um
        Metal1 pad (0.094 um^2, M1.d 0.09), which also takes a Via1 (0.085 um along)."""
        self.box(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box(M1, x - 0.13, y - 0.18, x + 0.13, y + 0.18)

    def v1(self, x, y):
        """Metal1 to Metal2 at (x, y): one Via1, pads 0.05 um (Metal2) and 0.06 um around it."""
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(M1, x - 0.155, y - 0.155, x + 0.155, y + 0.155)     # 0.096 um^2 (M1.d 0.09)
        self.box(M2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def v2(self, x, y):
        """Metal2 to Metal3 at (x, y): one Via2, 0.29 um pads."""
        self.box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for layer in (M2, M3):
            self.box(layer, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def mim_to_gnd(self, mx, my, w, t=db.DTrans()):
        """A cmim's Metal5 bottom plate (MIM at mx, my) down to the rail, via stacks at y = 1.5."""
        self.box(M5, mx - 0.6, 0, mx + w + 0.6, my, t)     # Metal5 strap, plate to rail
        n = int(w // 2)
        for i in range(n):
            self.via("Metal5", mx + w / 2 + 2 * (i - (n - 1) / 2), 1.5, t=t)

    def ground_plane(self, area, keepout, gnd, lands):
        """The gnd plane on Metal1: the boxes area, less the boxes keepout and less KEEP um
        around every Metal1 already drawn that is not gnd; joined with the gnd boxes (the
        rail last), whose pieces it keeps only where they reach the rail. Each box of lands
        (x1, y1, x2, y2, t), the footprint of a link down to the plane, must lie on it."""
        dbu = self.ly.dbu
        um = lambda boxes: db.Region([db.DBox(*b).to_itype(dbu) if isinstance(b, tuple)
                                      else b.to_itype(dbu) for b in boxes])
        li = self.ly.layer(*M1)
        ours = um(gnd)
        others = db.Region(self.top.begin_shapes_rec(li)) - ours
        plane = um(area) - um(keepout) - others.sized(int(KEEP / dbu))
        plane = plane.sized(-300).sized(300)            # no piece narrower than 0.6 um
        plane = (plane + ours).merged().interacting(um(gnd[-1:]))
        for x1, y1, x2, y2, t in lands:
            if not um([db.DBox(x1, y1, x2, y2).transformed(t)]).not_(plane).is_empty():
                raise RuntimeError(f"{self.name}: a link's footprint {x1, y1, x2, y2} is off the plane")
        self.top.shapes(li).insert(plane)

    def write(self, outdir):
        self.ly.write(os.path.join(outdir, self.name + ".gds"))


def fold(p, most):
    """A MOS's PCell parameters drawn in fingers no wider than most (um): the netlist's ng,
    or more fingers of the same total w (LVS and the extraction merge them again)."""
    ng = max(p.get("ng", 1), math.ceil(p["w"] / most - 1e-9))
    return {"w": p["w"], "l": p["l"], "ng": ng}


class Tracks:
    """Metal3 tracks, one a net, over the logic's pmos row, and the Metal2 stubs that drop
    from them to the devices (Via1 at the device, Via2 at the track). Stubs are 0.2 um wide
    with their vias inside (enclosure 0.005 um across, 0.05 um along), so two stubs 0.415 um
    apart (a gate and its drain) keep Metal2's 0.21 um. Tracks go up in the order of the
    nets' first stubs, the nets of last above all."""

    def __init__(self, c, y0, pitch=0.5, last=()):
        self.c, self.y0, self.pitch, self.last, self.stubs, self.ends = c, y0, pitch, last, {}, {}

    def stub(self, net, x, y, via1=True):
        self.stubs.setdefault(net, []).append((x, y, via1))

    def end(self, net, x):
        """Take the net's track on to x (a port's pin at the cell's edge)."""
        self.ends[net] = x

    def draw(self):
        c = self.c
        order = [n for n in self.stubs if n not in self.last] + [n for n in self.last if n in self.stubs]
        for i, net in enumerate(order):
            stubs, yt = self.stubs[net], self.y0 + self.pitch * i
            for x, y, via1 in stubs:
                if via1:
                    c.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                y1, y2 = min(y, yt) - 0.145, max(y, yt) + 0.145
                short = max(0.0, 0.75 - (y2 - y1))      # M2.d 0.144 um^2 at 0.2 um
                y1, y2 = (y1 - short, y2) if y < yt else (y1, y2 + short)
                c.box(M2, x - 0.1, y1, x + 0.1, y2)
                c.box(VIA2, x - 0.095, yt - 0.095, x + 0.095, yt + 0.095)
            xs = [x for x, _, _ in stubs] + ([self.ends[net]] if net in self.ends else [])
            c.box(M3, min(xs) - 0.145, yt - 0.1, max(xs) + 0.145, yt + 0.1)
            if net in self.ends:
                c.label(M3, net, self.ends[net], yt)


def cap_dn(c, cdn, xs, ys):
    """xcdn (dn -> gnd) over xd1's column: dn up a Metal1-TopMetal1 stack at (xs, ys) on
    xd1's drain strip in the gap, a TopMetal1 feed into the top plate, the MIM 0.68 um right
    of the stack's pad (MIM.e 0.6), the feed within the plate's height (which is 0.48 um
    inside the MIM; a step between the two fails TM1.a); its Metal5 bottom plate down to
    the gnd rail. The stack's Metal2 to Metal5 pads sit in the gap, below the Metal3 tracks;
    the logic has no Metal5 or TopMetal1, so the MIM may lie over it."""
    mx, my = xs + 0.82 + 0.68, ys + 0.82 + 0.48 - cdn["l"]
    assert my > RAIL + 0.5, "xcdn reaches the rail's via stacks"
    c.dev("cmim", cdn, mx, my)
    c.via("TopMetal1", xs, ys)
    c.box(TM1, xs - 0.82, ys - 0.82, mx + 1.5, ys + 0.82)
    c.mim_to_gnd(mx, my, cdn["w"])


def lna_bias():
    s = SIZES["lna_bias"]
    c = Cell("lna_bias")
    # Two bands. Bottom (on the gnd rail, y = 0 .. 2): the MOS, thick oxide all (the pins
    # and the switched nodes reach VCC): an nmos row, a 1.8 um gap for the gate contacts
    # and the drain joints, a pmos row, the vcc rail over its ntap row, and the trickle
    # source xmt (40 um long) across the top; dn's small cap xcdn over the logic (cap_dn).
    # Top (on a second gnd rail): the large caps and the bipolars: xcd, the mirror (xrb,
    # xs1r, Qref over xre1, xre2), xcp over xqt.
    yn = 3.2                                    # nmos Activ bottoms (analog devices)
    na = yn + 4.0                               # logic nmos Activ tops (fingers up to 4 um)
    pa = na + 1.8                               # pmos Activ bottoms (NWell 0.62 um each way)
    pt = pa + 8.0                               # pmos tops (fingers up to 8 um)
    yv = pt + 0.8                               # vcc rail and ntap row, 1 um (pSD 0.4 um off)
    tr = Tracks(c, pa + 0.3, last=("reqd",))       # reqd on top: the pins' tracks as before
    # Analog nmos at the left, none under the NWell: xmvb, then xs1, sharing the vb bar
    # below them (xs1's sources, xmvb's drain); xs1's drains up to the iref bar over it,
    # its eight gates to a GatPoly bar under that one, rel from the bar's right end.
    xvb = 0.4                                   # vb: Metal2 up the left edge to xcd
    yb = 2.4                                    # vb bar, Metal1 0.3 um (0.4 um above the rail)
    st, g = c.mos("nmosHV", s["mvb"], 1.0, yn)
    mvb_vt = st[0]
    c.box(M1, st[1].left, yb, st[1].right, yn + 0.1)
    c.box(POLY, g[0].left, yn + s["mvb"]["w"], g[0].right, yn + s["mvb"]["w"] + 0.7)
    c.pcon(g[0].center().x, yn + s["mvb"]["w"] + 0.55)
    tr.stub("relb", g[0].center().x, yn + s["mvb"]["w"] + 0.55)
    x1 = st[1].right + 0.6 + 0.07
    s1 = s["s1"]
    h1 = s1["w"] / s1["ng"]
    st, g = c.mos("nmosHV", s1, x1, yn)
    for k in st[0::2]:
        c.box(M1, k.left, yb, k.right, yn + 0.1)
    c.box(M1, xvb - 0.1, yb, st[-1].right, yb + 0.3)
    yi = yn + h1 + 0.7                          # iref bar
    for k in st[1::2]:
        c.box(M1, k.left, yn + h1 - 0.1, k.right, yi + 0.3)
    c.box(M1, st[1].left, yi, st[-2].right, yi + 0.3)
    for k in g:
        c.box(POLY, k.left, yn + h1, k.right, yn + h1 + 0.55)
    c.box(POLY, g[0].left, yn + h1 + 0.25, st[-1].right + 0.75, yn + h1 + 0.55)
    xrel = st[-1].right + 0.5
    c.pcon(xrel, yn + h1 + 0.4)
    tr.stub("rel", xrel, yn + h1 + 0.4)
    xiref = st[-2].center().x                   # iref: up from the bar's right end
    # The work detector xmdw (8 um, l 1 um) right of xs1, in one finger, 2 um taller than
    # xs1's: in two fingers the extraction holds two devices, and the second draws its own
    # mismatch number, so every HBT after it draws another sample (the imbalance bench's 30
    # samples changed). Sources to the rail, drains up to the wn bar, gates to a bar over
    # the Activ, vb at its right end.
    mdw = fold(s["mdw"], 8.0)
    x2 = xrel + 0.7
    st, g = c.mos("nmosHV", mdw, x2, yn)
    hm = mdw["w"] / mdw["ng"]
    for k in st[0::2]:
        c.box(M1, k.left, RAIL - 0.1, k.right, yn + 0.1)
    yw = yn + hm + 0.7
    for k in st[1::2]:
        c.box(M1, k.left, yn + hm - 0.1, k.right, yw + 0.29)
    c.box(M1, st[1].left - 0.025, yw, st[1::2][-1].right + 0.025, yw + 0.29)
    tr.stub("wn", st[1].center().x, yw + 0.145)
    for k in g:
        c.box(POLY, k.left, yn + hm, k.right, yn + hm + 0.5)
    c.box(POLY, g[0].left, yn + hm + 0.2, st[-1].right + 0.6, yn + hm + 0.5)
    xmdw = st[-1].right + 0.4
    c.pcon(xmdw, yn + hm + 0.35)
    tr.stub("vb", xmdw, yn + hm + 0.35)
    tr.stub("vb", xvb, yn + hm + 0.35 + 0.8, via1=False)
    # The logic, one column per gate: pmos over nmos, gates joined across the gap (a
    # GatPoly contact in it, its Metal2 stub up to the input's track), drains joined by a
    # Metal1 strip through the gap (a Via1 on it, the stub up to the output's track).
    # Sources: nmos down to the rail, pmos up to the vcc rail. The NOR (xw1, xw2): pmos in
    # series (wa joins xw1p's drain to xw2p's source over the pmos), nmos in parallel.
    # dn (xd1 to xd2, beside each other) has no track: its drain strip runs on to xd2's
    # gate contact, and xcdn lies over xd1's column (xd1p is 10 um long, 0.3 um wide).
    cols = [("i1", "en", "enb"), ("i2", "enb", "req"), ("r0", "req", "relbi"),
            ("r1", "relbi", "rel"), ("r2", "rel", "relb"), ("w1", "relbi", None),
            ("w2", "wn", "w"), ("w3", "w", "wb"), ("d1", "req", "dn"), ("d2", "dn", "reqd"),
            ("h1", "reqd", "ab"), ("h2", "reqd", "a1"), ("h3", "a1", "a")]
    xl = xmdw + 1.3                             # NWell about 1.0 um from xmdw's Activ
    x = xl
    ends = {}
    for name, gate, out in cols:
        pp, nn = fold(s[name][0], 8.0), fold(s[name][1], 4.0)
        hp, hn = pp["w"] / pp["ng"], nn["w"] / nn["ng"]
        pst, pg = c.mos("pmosHV", pp, x, pa)
        nst, ng_ = c.mos("nmosHV", nn, x, na - hn)
        for k in nst[0::2]:
            c.box(M1, k.left, RAIL - 0.1, k.right, na - hn + 0.1)
        for k in ([] if name == "w2" else pst[0::2]):      # xw2p: wa to w, none on vcc
            c.box(M1, k.left, pa + hp - 0.1, k.right, yv + 0.1)
        # Gates across the gap, as wide as the narrower; the contact in the gap's lower part.
        width = min(pp["l"], nn["l"])
        xg0 = min(pg[0].left, ng_[0].left)
        c.box(POLY, xg0, na, xg0 + width, pa)
        if pp["ng"] > 1:                        # the fingers joined clear of the Activ
            c.box(POLY, xg0, na + 0.18, max(pg[-1].right, ng_[-1].right), pa - 0.18)
        xgc = xg0 + width / 2
        c.pcon(xgc, na + 0.55)
        if gate == "dn":                        # from xd1's drain strip
            c.box(M1, ends["dn"], na + 0.85, xgc + 0.13, na + 1.05)
            c.box(M1, xgc - 0.13, na + 0.55, xgc + 0.13, na + 1.05)
        else:
            tr.stub(gate, xgc, na + 0.55)
        xnd, xpd = nst[1].center().x, pst[1].center().x
        if name == "w1":                        # nmos drain w apart from pmos drain wa
            c.box(M1, nst[1].left, na - 0.1, nst[1].right, na + 1.55)
            c.box(M1, nst[1].left - 0.025, na + 1.255, nst[1].right + 0.025, na + 1.545)
            tr.stub("w", xnd, na + 1.4)
            ends["wa"] = pst[1]
            c.box(M1, pst[1].left, pa + hp - 0.1, pst[1].right, pa + hp + 0.6)
        else:
            c.box(M1, nst[1].left, na - 0.1, nst[1].right, na + 1.05)
            c.box(M1, min(xnd, xpd) - 0.08, na + 0.85, max(xnd, xpd) + 0.08, na + 1.05)
            c.box(M1, pst[1].left, na + 0.85, pst[1].right, pa + 0.1)
            if out == "dn":
                ends["dn"] = max(xnd, xpd)
                cap_dn(c, s["cdn"], xnd + 1.5, na + 0.95)
            else:
                c.box(M1, pst[1].left - 0.025, na + 1.255, pst[1].right + 0.025, na + 1.545)
                tr.stub(out, xpd, na + 1.4)
        if name == "w2":                        # wa: over the pmos, to xw1p's drain
            c.box(M1, pst[0].left, pa + hp - 0.1, pst[0].right, pa + hp + 0.6)
            c.box(M1, ends["wa"].left, pa + hp + 0.3, pst[0].right, pa + hp + 0.6)
        x = max(pst[-1].right, nst[-1].right) + 0.07 + 0.4
    xr = x + 0.62                               # NWell's right edge
    c.box(NWELL, xl - 0.62, pa - 0.62, xr, yv + 1.62)
    c.box(PSEL, xl - 0.18, pa - 0.4, x - 0.4 + 0.18, pt + 0.4)     # one pSD over the pmos row
    # xrpu2 (rhigh, straight: 19.6 um with its heads) right of the NWell: wn at its foot,
    # req at its head, both up/down Metal2 to their tracks.
    rp = s["rpu2"]
    mt = s["mt"]
    xp = max(xr, 1.0 + mt["l"] + 0.68 + 0.62) + 1.0     # clear of xmt's NWell
    yp = yb + 0.4
    c.dev("rhigh", rp, xp, yp)
    tr.stub("wn", xp + rp["w"] / 2, yp - 0.28)
    tr.stub("req", xp + rp["w"] / 2, yp + rp["l"] + 0.28)
    xend = xp + rp["w"] + 1.2                  # the rails' 1 um strap 0.2 um clear of its heads (M1.b)
    # vcc rail over the ntap row; xmt above it, its drain (vb) at the left end, its source
    # at the right end down to the rail, its gate (gnd) up to the second rail.
    c.dev("ntap1", {"w": f"{round(xr - 0.62 - 1.0 - 0.2, 2)}u", "l": "1u"}, 1.0, yv)
    ym = yv + 1.0 + 0.9                         # xmt's Activ 0.9 um over the ntap's
    st, g = c.mos("pmosHV", mt, 1.0, ym)
    c.box(M1, st[-1].left, yv + 0.9, st[-1].right, ym + 0.1)
    c.box(M1, -0.5, yv, st[-1].right, yv + 1.0)
    c.label(M1, "vcc", xl, yv + 0.5)
    c.box(M1, xvb - 0.155, ym, st[0].right, ym + mt["w"])
    c.v1(xvb, ym + mt["w"] / 2)
    c.box(POLY, 5.0, ym + mt["w"], 5.3, ym + mt["w"] + 0.5)
    yg = ym + mt["w"] + 0.35
    c.pcon(5.15, yg)
    ytop_n = ym + mt["w"] + 0.62                # NWell top
    c.box(NWELL, 0.38, yv - 0.62, st[-1].right + 0.69, ytop_n)
    # One ThickGateOx over all the MOS (TGO.e: 0.86 um between two).
    c.box(TGO, 0.73, yn - 0.52, max(xr, st[-1].right + 0.69), ytop_n)
    # The second gnd rail, yc .. yc + 2: its ptaps 0.8 um from the NWell (NW.f1 0.62),
    # 0.4 um over xrpu2's head.
    yc = max(ytop_n + 0.8, yp + rp["l"] + 0.41 + 0.4)
    c.box(M1, 5.02, yg, 5.28, yc + 0.1)                    # xmt's gate to it

    # The top band. xcd on the left, its ground plate to the rail, its top plate to vb
    # (Metal2 at xvb, from the vb bar under xs1 and xmvb, past xmt's drain).
    cd = s["cd"]
    mx, my = 2.0, 4.0
    c.dev("cmim", cd, mx, yc + my)
    c.mim_to_gnd(mx, my, cd["w"], t=db.DTrans(db.DVector(0, yc)))
    yf = yc + 8.0
    c.via("TopMetal1", xvb, yf, bottom="Metal2")
    c.box(TM1, xvb - 0.82, yf - 0.82, mx + 1.5, yf + 0.82)                 # TM1 feed 1.64 um
    c.v1(xvb, yb + 0.15)
    c.box(M2, xvb - 0.1, yb, xvb + 0.1, yf)
    c.label(M2, "vb", xvb, yc + 4.0)
    # The mirror right of xcd: Qref over its emitter resistors xre2 (to the rail), xre1;
    # left of Qref the replica switch xs1r (bq, its source, to Qref's base bar; br, its
    # drain, to xrb's foot; its gate to vcc) and xrb, whose head is the iref bar over Qref.
    re, rb = s["re"], s["rb"]
    qx = mx + cd["w"] + 0.6 + 7.7               # xrb's EXTBlock 1.1 um from xcd's Metal5
    y2 = yc + 3.2                               # xre2 body bottom
    y1 = y2 + re["l"] + 1.5                     # xre1 body bottom, EXTBlocks 0.44 um apart
    x0 = qx - re["w"] / 2
    c.dev("rsil", re, x0, y2)                   # xre2 rsil: er -> gnd
    c.dev("rsil", re, x0, y1)                   # xre1 rsil: eq -> er
    c.box(M1, x0 + 0.02, yc + RAIL - 0.1, x0 + re["w"] - 0.02, y2 - 0.07)     # xre2 to gnd
    c.box(M1, x0 + 0.02, y2 + re["l"] + 0.07, x0 + re["w"] - 0.02, y1 - 0.07)  # node er
    ytop = y1 + re["l"]                         # xre1 top contact: eq
    c.box(M1, qx - 0.35, ytop + 0.07, qx + 0.35, ytop + 1.2)
    c.via("Metal2", qx, ytop + 0.9)             # eq: Metal1 -> Metal2
    qy = ytop + 0.53 + 3.33 + 0.6               # Qref 0.6 um above xre1's EXTBlock
    c.dev("npn13G2", s["qr"], qx, qy)
    c.box(M2, qx - 0.35, ytop + 0.6, qx + 0.35, qy)                          # eq, 0.7 um wide
    s1r = s["s1r"]
    xs = qx - 3.35 - 0.6 - 1.13                 # xs1r's Activ 0.6 um from Qref's pSD
    ys = qy - 2.5
    st, g = c.mos("nmosHV", s1r, xs, ys)
    c.box(M1, st[1].left, qy - 1.29, qx - 0.6, qy - 0.99)                    # bq
    xrb = xs - 1.3
    yrb = qy - 2.2
    c.dev("rppd", rb, xrb, yrb)
    c.box(M1, xrb + 0.02, yrb - 0.43, st[0].right, yrb - 0.13)               # br
    c.box(M1, st[0].left, yrb - 0.43, st[0].right, ys + 0.1)
    c.box(POLY, g[0].left, ys + s1r["w"], g[0].right, ys + s1r["w"] + 0.7)
    xg = g[0].center().x
    c.pcon(xg, ys + s1r["w"] + 0.55)
    c.v1(xg, ys + s1r["w"] + 0.55)
    c.v1(xg, yv + 0.5)
    c.box(M2, xg - 0.1, yv + 0.5, xg + 0.1, ys + s1r["w"] + 0.55)          # vcc to its gate
    # iref bar: xrb's head, Qref's collector, xcp's feed; clear of xs1r's gate contact
    # whatever xrb's length (a riser from a shorter xrb's head).
    yir = max(yrb + rb["l"] + 0.13, ys + s1r["w"] + 1.1)
    c.box(M1, xrb + 0.02, yrb + rb["l"] + 0.13, xrb + rb["w"] - 0.02, yir + 0.3)
    c.box(M1, qx - 0.4, qy + 1.01, qx + 0.4, yir + 0.3)
    xis = qx + 3.9                              # xcp's feed: TopMetal1 stack right of Qref
    c.box(M1, xrb + 0.02, yir, xis + 0.35, yir + 0.3)
    c.label(M1, "iref", qx, yir + 0.15)
    # iref from xs1's drains: Metal2 up, Metal3 across, Metal2 up to the bar.
    yi3 = pt - 0.7
    xi2 = qx - 2.0
    c.v1(xiref, yi + 0.15)
    c.box(M2, xiref - 0.1, yi + 0.15, xiref + 0.1, yi3 + 0.1)
    c.v2(xiref, yi3)
    c.box(M3, xiref - 0.145, yi3 - 0.1, xi2 + 0.145, yi3 + 0.1)
    c.v2(xi2, yi3)
    c.box(M2, xi2 - 0.1, yi3, xi2 + 0.1, yir + 0.15)
    c.v1(xi2, yir + 0.15)
    # The trickle diode xqt on the rail right of Qref, its emitter (Metal2) down to the
    # rail, its collector and base joined at the right end (vt); xcp over it.
    qtx = qx + 7.0
    qty = yc + RAIL + 0.3 + 3.33
    c.dev("npn13G2", s["qt"], qtx, qty)
    c.box(M2, qtx + 2.9, yc + 0.6, qtx + 3.7, qty)
    for y in (yc + 0.9, yc + 1.5):
        c.v1(qtx + 3.3, y)
    c.box(M1, qtx + 6.4, qty - 1.26, qtx + 7.2, qty + 1.46)
    # vt from xmvb's source: Metal2 up, Metal3 across, Metal2 up to the joint.
    yt3 = pt - 0.2
    xt2 = qtx + 7.0                             # its Via1 0.38 um from the emitter's Metal2
    c.v1(mvb_vt.center().x, yn + 1.0)
    c.box(M2, mvb_vt.center().x - 0.1, yn + 1.0, mvb_vt.center().x + 0.1, yt3 + 0.1)
    c.v2(mvb_vt.center().x, yt3)
    c.box(M3, mvb_vt.center().x - 0.145, yt3 - 0.1, xt2 + 0.145, yt3 + 0.1)
    c.v2(xt2, yt3)
    c.box(M2, xt2 - 0.1, yt3, xt2 + 0.1, qty)
    c.v1(xt2, qty)
    cp = s["cp"]
    mxp, myp = qtx - 1.5, RAIL + 8.0
    c.dev("cmim", cp, mxp, yc + myp)
    c.box(M5, mxp - 0.6, yc, mxp + cp["w"] + 0.6, yc + myp)                  # plate to the rail
    for x in (qtx - 0.5, qtx + 1.5, qtx + 5.0, qtx + 9.0, qtx + 11.0):
        c.via("Metal5", x, yc + 1.3)
    yfp = yir - 1.2
    c.box(M1, xis - 0.35, yfp, xis + 0.35, yir + 0.3)
    c.via("TopMetal1", xis, yfp)
    c.box(TM1, xis - 0.82, yfp - 0.82, mxp + 1.5, yfp + 0.82)               # TM1 feed 1.64 um
    right = max(xend, mxp + cp["w"] + 0.6)
    c.box(M1, right - 1.0, 0, right, yc + RAIL)                               # the rails joined
    for net in ("en", "a", "ab", "wb"):         # port pins at the band's right edge
        tr.end(net, right)
    tr.draw()
    c.rail(-0.5, right)
    c.rail(-0.5, right, yc)
    return c


def folded(r, bends):
    """PCell parameters of an rhigh of total length r["l"] folded in bends + 1 stripes.
    Magic extracts a bend as 2 w + ps of length (the whole U), the kit's model counts
    2 w_eff / kappa + ps (w_eff = w - 0.04 um, kappa 1.85): the stripe length puts the
    drawn length half way between the two, so that both stay within LVS's 1% of l
    (with the stripe counts used here, 0.5 to 0.7% each way)."""
    w, ps = r["w"], 0.18
    magic, kit = 2 * w + ps, 2 / 1.85 * (w - 0.04) + ps
    return {"w": w, "l": round((r["l"] - bends * (magic + kit) / 2) / (bends + 1), 2), "b": bends}


def lna_cbdiv():
    s = SIZES["lna_cbdiv"]
    c = Cell("lna_cbdiv")
    # The park xrpt (5 stripes) and xrpb (15 stripes), about 37 um tall, side by side on the
    # left: the cell's height is the divider column's, which they match.
    yr = 2.9                                    # stripe bottoms; xrpb's first contact to the rail
    pt, pb = folded(s["rpt"], 4), folded(s["rpb"], 14)
    wt = 5 * pt["w"] + 4 * 0.18                 # xrpt's width
    xb = wt + 1.0                               # xrpb's left edge, 1 um from xrpt
    wb = 15 * pb["w"] + 14 * 0.18
    # xrpt mirrored: its first contact (vcb) bottom right, its last (vcc) top left.
    mirror = db.DTrans(db.DTrans.M90)
    tpads = [b.transformed(mirror) for b in c.shapes(c.dev("rhigh", pt, -wt, yr, mirror), M1, -wt, yr)]
    bpads = c.shapes(c.dev("rhigh", pb, xb, yr), M1, xb, yr)
    t_vcb, t_vcc = sorted(tpads, key=lambda b: b.bottom)
    b_gnd, b_vcb = sorted(bpads, key=lambda b: b.bottom)
    c.box(M1, b_gnd.left, RAIL - 0.1, b_gnd.right, b_gnd.top)               # xrpb to gnd
    # vcb from xrpt's foot: Metal2 up the gap between the two, across xrpb's top (its last
    # contact) and down the divider column's left side to the tap.
    xg = wt + 0.5
    c.box(M1, t_vcb.left, t_vcb.bottom, xg + 0.145, t_vcb.top)
    c.v1(xg, t_vcb.center().y)
    ytop = b_vcb.center().y
    c.v1(b_vcb.center().x, ytop)

    # The divider column (x0: left edge of the Activ of xsw and xst), bottom to top: the
    # lower-leg switch xsw over the rail, the mid switch xmx beside xrb2 over its drain,
    # xrb2, xrb1, the vcb tap (and the two feeds on its right), xrt, the top-leg switch xst
    # under the vcc rail. Gates a, wb, ab on Metal2 pads at the column's right edge.
    x0 = xb + wb + 1.6
    xe = x0 + 6.6                               # the right edge (gate pads)
    ys = 3.2                                    # xsw Activ bottom
    sw_ = s["sw"]
    strips, gates = c.mos("nmosHV", sw_, x0, ys)
    fh = sw_["w"] / sw_["ng"]
    for st in strips[0::2]:                     # sources to the rail
        c.box(M1, st.left, RAIL - 0.1, st.right, ys + 0.1)
    for st in strips[1::2]:                     # drains up to the sw bar
        c.box(M1, st.left, ys + fh - 0.1, st.right, ys + fh + 0.4)
    for g in gates:                             # gates down to the gate bar
        c.box(POLY, g.left, 2.55, g.right, ys)
    c.box(POLY, gates[0].left, 2.55, xe - 0.3, 2.85)
    pads = {}
    pads["a"] = (xe - 0.45, 2.7)
    # sw bar: xsw's drains, xmx's source (left strip), xrb2's foot.
    ysw = ys + fh + 0.3
    c.box(M1, x0 + 0.07, ysw, strips[-2].right, ysw + 0.4)
    mx = s["mx"]
    ym = ysw + 0.7                              # xmx Activ bottom (its TGO joins xsw's)
    mstrips, mgates = c.mos("nmosHV", mx, x0, ym)
    c.box(M1, mstrips[0].left, ysw, mstrips[0].right, ym + 0.1)
    g = mgates[0]
    yw = ym + mx["w"] + 0.45                    # wb contact over xmx's gate
    c.box(POLY, g.left, ym + mx["w"], g.right, yw + 0.15)
    pads["wb"] = (g.center().x, yw)
    # Resistors stacked at xr: xrb2 foot on the sw bar, 1.6 um between bodies (EXTBlocks
    # 0.38 um apart).
    xr = x0 + 2.2
    rb2, rb1, rt = s["rb2"], s["rb1"], s["rt"]
    y2 = ysw + 0.95                             # its pSD 0.46 um from xsw's gates (pSD.j1 0.4)
    c.dev("rppd", rb2, xr, y2)
    c.box(M1, xr + 0.02, ysw, xr + rb2["w"] - 0.02, y2 - 0.13)
    y1 = y2 + rb2["l"] + 1.6
    c.dev("rppd", rb1, xr, y1)
    # mx: xmx's drain strip up to the joint of xrb2 and xrb1.
    ymx = y2 + rb2["l"] + 0.13
    c.box(M1, mstrips[1].left, ym + mx["w"] - 0.1, mstrips[1].right, y1 - 0.13)
    c.box(M1, mstrips[1].left, ymx, xr + rb1["w"] - 0.02, y1 - 0.13)
    # vcb tap between xrb1 and xrt, from the vcb Metal2 (left) to the feeds (right).
    yt = y1 + rb1["l"] + 1.6
    c.dev("rppd", rt, xr, yt)
    yg = y1 + rb1["l"] + 0.13
    c.box(M1, x0 + 0.3, yg, x0 + 5.6, yt - 0.13)
    c.label(M1, "vcb", xr + 0.25, (yg + yt - 0.13) / 2)
    c.v1(x0 + 0.45, (yg + yt - 0.13) / 2)
    xv = x0 - 0.7                               # vcb Metal2 down the column's left side
    c.box(M2, xg - 0.1, t_vcb.center().y, xg + 0.1, ytop + 0.1)
    c.box(M2, xg - 0.1, ytop - 0.1, xv + 0.1, ytop + 0.1)
    c.box(M2, xv - 0.1, (yg + yt - 0.13) / 2 - 0.1, xv + 0.1, ytop + 0.1)
    c.box(M2, xv - 0.1, (yg + yt - 0.13) / 2 - 0.1, x0 + 0.45, (yg + yt - 0.13) / 2 + 0.1)
    # Feeds of the units: xrfp, xrfn with their heads in the tap, their feet down to the
    # pads vcb_p, vcb_n (Metal1), which the stage level joins to the units' top plates.
    rf = s["rf"]
    yf = yg - 0.63 + 0.1
    for name, xf in (("vcb_p", x0 + 3.9), ("vcb_n", x0 + 5.3)):    # SalBlocks 0.5 um apart
        c.dev("rppd", rf, xf, yf)
        c.box(M1, xf + 0.02, yf - 1.6, xf + rf["w"] - 0.02, yf - 0.13)
        c.label(M1, name, xf + rf["w"] / 2, yf - 1.2)
    # tt: xrt's head to xst's drains.
    ytt = yt + rt["l"] + 0.13
    st_ = s["st"]
    yp = ytt + 0.3 + 1.2                        # xst Activ bottom
    pstrips, pgates = c.mos("pmosHV", st_, x0, yp)
    ph = st_["w"] / st_["ng"]
    c.box(M1, x0 + 0.9, ytt, pstrips[-2].right, ytt + 0.3)
    for st in pstrips[1::2]:
        c.box(M1, st.left, ytt, st.right, yp + 0.1)
    for g in pgates:                            # gates down to their bar, under the drains
        c.box(POLY, g.left, yp - 0.75, g.right, yp)
    c.box(POLY, pgates[0].left, yp - 0.75, xe - 0.3, yp - 0.45)
    pads["ab"] = (xe - 0.45, yp - 0.6)
    # vcc rail over a row of ntap1 in xst's NWell, which reaches over them.
    yv = yp + ph + 1.0
    for st in pstrips[0::2]:
        c.box(M1, st.left, yp + ph - 0.1, st.right, yv + 0.1)
    c.dev("ntap1", {"w": "4.6u", "l": "1u"}, x0 + 0.3, yv)
    c.box(NWELL, x0 - 0.62, yp - 0.62, x0 + 5.9, yv + 1.62)
    c.box(M1, t_vcc.left, t_vcc.bottom, t_vcc.right, yv + 0.5)              # xrpt to vcc
    c.box(M1, -0.5, yv, xe, yv + 1.0)
    c.label(M1, "vcc", x0 + 2.6, yv + 0.5)
    # The gate pads (Metal2, 0.5 um) at the right edge.
    for name, (x, y) in pads.items():
        c.pcon(x, y)
        c.v1(x, y)
        xp = xe - 0.25
        c.box(M2, min(x, xp) - 0.1, y - 0.1, xp, y + 0.1)
        c.box(M2, xp - 0.25, y - 0.25, xp + 0.25, y + 0.25)
        c.label(M2, name, xp, y)
    c.rail(-0.5, xe)
    return c


# The cores (lna_input, lna_gain). Each half is one column: the input block at the bottom,
# the CE device Q1 above it, the CB device Q2 on top of Q1 (its pSD 0.6 um above Q1's), so
# the cascode node is a 3.7 um wide Metal2 link from Q1's collector bar into Q2's emitter,
# about 6 um long, itself a cut (design review R16). Beside the column, away from the axis: the
# emitter bypass xce at Q1 and the 300 fF unit at Q2's base (R15). Above Q2: the collector
# node (riser, the series MIM xco, the load resistor xrpp) and the output shunt xrso. Towards
# the axis: the base feed xrb, the emitter resistor xre and a gnd spine. On the axis: R1,
# Rcm, then C1 above everything. A Metal1 ground plane, joined to the rail, lies under the
# base and emitter paths and under and beside every bypass plate (xce, the unit, C1), never
# under Q2's collector, xrpp, xco or the collector wiring (R23).
# Every inductance that capacitance-only extraction would drop sits at a cut (R22): two
# labelled pieces, a gap between them, and the link that runs there written to links.json
# (its stack and strip, with the layers, width and return), from which the stage level's
# value is computed. No link is drawn: the pieces are two nets, which LVS shows.
Y1 = 23.0           # CE device row (npn13G2 origin)
Y2 = Y1 + 7.71      # CB device row: pSD 3.78 above Q1's origin, 0.6 um, 3.33 below Q2's
Q = 16.5            # the p half's device column (npn13G2 origin x); the n half is mirrored
PSD = (-3.35, -3.33, 5.2, 3.78)     # npn13G2 Nx=2 pSD box about its origin
EMITTER = (-0.925, -0.785, 2.775, 0.77)     # its emitter bar (Metal2)
MIM_M5 = 0.6        # a cmim's Metal5 bottom plate reaches 0.6 um beyond the MIM
KEEP = 0.6          # plane to any other Metal1 (M1.f, next to metal over 10 um wide)
XR = Q - 4.63       # xrb's column: its pSD 0.6 um from Q1's and Q2's


def vb_bus(s):
    """Height of the vb bus (Metal3): just above xrb's top contact."""
    return Y1 - 0.86 + s["rb"]["l"] + 0.73


def stack_link(bottom, top, width, depth):
    return {"kind": "stack", "bottom": NAME[bottom], "top": NAME[top], "width": width, "depth": depth}


def strip_link(layer, length, width, over=None):
    return {"kind": "strip", "layer": NAME[layer], "length": round(length, 4), "width": width,
            "over": NAME[over] if over else None}


def core_half(c, s, t, h, plane, keepout, gnd, links, prefix):
    """One half of a core; t = M90 draws the n half as the p half's mirror image. plane,
    keepout, gnd: lists of boxes (the plane's area, where it must not go, gnd Metal1 that
    joins it); links: the cuts' geometry, filled in here."""
    q, ci, cu, ce, co = Q, s["cin"], s["cu"], s["ce"], s["cout"]
    q1, q2 = c.dev("npn13G2", s["q1"], q, Y1, t), c.dev("npn13G2", s["q2"], q, Y2, t)
    for y in (Y1, Y2):
        keepout.append((q + PSD[0] - 0.3, y + PSD[1] - 0.3, q + PSD[2] + 0.3, y + PSD[3] + 0.3))
    ex1, ex2 = q + EMITTER[0], q + EMITTER[2]
    # Cascode node: Q1's collector bar widened upwards (Metal1) is the piece x, Q2's emitter
    # bar (Metal2) the piece xe of the cut x-xe; the link is a row of Metal1-Metal2 vias on
    # x and a Metal2 strap as wide as the bars into Q2's emitter.
    c.box(M1, ex1, Y1 + 1.02, ex2, Y1 + 2.01, t)
    c.label(M1, "x_" + h, q + 0.925, Y1 + 1.7, t)
    c.label(M2, "xe_" + h, q + 0.925, Y2, t)
    # CE emitter e: Q1's emitter bar (Metal2) is the piece of the cut e-et; a Metal2 arm
    # towards the axis feeds xre rsil (e -> gnd), whose gnd end joins the spine.
    xre = q - 7.51
    c.dev("rsil", s["re"], xre, Y1, t)
    keepout.append((xre - 0.5, Y1 - 0.85, xre + s["re"]["w"] + 0.5, Y1 + s["re"]["l"] + 0.85))
    c.box(M2, xre + 0.65, Y1 - 0.6, ex1, Y1 + 0.6, t)
    c.via("Metal2", xre + 1.0, Y1 - 0.75, t=t)
    c.box(M1, xre + 0.65, Y1 - 1.06, xre + 1.35, Y1 - 0.07, t)
    gnd.append((q - 11.5, Y1 + s["re"]["l"] + 0.07, xre + 0.5, Y1 + s["re"]["l"] + 0.33))
    c.label(M2, "e_" + h, q + 0.925, Y1, t)
    # Base b: xrb rppd (vb -> b) towards the axis, its bottom contact level with Q1's base
    # bar, its top contact up to the vb bus (Metal3, to the axis). Nothing else crosses its
    # column (xr, above Q1), so the resistor may be drawn at any length.
    rb, xr, yr = s["rb"], XR, Y1 - 0.86
    c.dev("rppd", rb, xr, yr, t)
    keepout.append((xr - 0.5, yr - 0.9, xr + rb["w"] + 0.5, yr + rb["l"] + 0.9))
    c.box(M1, xr + 0.02, Y1 - 1.29, q - 0.6, Y1 - 0.99, t)
    c.label(M1, "b_" + h, q - 2.5, Y1 - 1.14, t)
    yvb = vb_bus(s)
    c.box(M1, xr + 0.02, yr + rb["l"] + 0.13, xr + rb["w"] - 0.02, yvb + 0.31, t)
    c.via("Metal3", xr + rb["w"] / 2, yvb, t=t)
    c.box(M3, 0, yvb - 0.305, xr + rb["w"] / 2 + 0.35, yvb + 0.305, t)
    # Input block xci under Q1, its right edge under Q1's pSD edge. lna_gain: its ground
    # plate (Metal5) drawn onto the base bar by a Metal1 bar and a Metal1-Metal5 stack (no
    # cut). lna_input: its plate is m, the series input line's end (a lumped line).
    xi, yi = q + 4.6 - ci["w"], Y1 - 4.6 - ci["l"]
    if not s["abut"]:
        xi = q + 0.925 - ci["w"] / 2
    c.dev("cmim", ci, xi, yi, t)
    c.label(TM1, "in_" + h, xi + ci["w"] / 2, yi + ci["l"] / 2, t)
    if s["abut"]:
        c.box(M1, q - 0.975, Y1 - 4.51, q + 2.825, Y1 - 1.02, t)
        c.via("Metal5", q + 0.925, Y1 - 4.2, cols=8, t=t)
    else:
        c.label(M5, "m_" + h, xi + ci["w"] / 2, yi + ci["l"] / 2, t)
    if s["rsi"]:   # xrsi rppd (in -> gnd) beside the block; in from its top plate.
        rsi, xs = s["rsi"], xi - 1.8
        ys = yi + ci["l"] / 2 - rsi["l"] - 1.5
        c.dev("rppd", rsi, xs, ys, t)
        keepout.append((xs - 0.5, ys - 0.9, xs + rsi["w"] + 0.5, ys + rsi["l"] + 0.9))
        yv = ys + rsi["l"] + 1.2
        c.box(M1, xs + 0.02, ys + rsi["l"] + 0.13, xs + rsi["w"] - 0.02, yv, t)
        c.via("TopMetal1", xs + rsi["w"] / 2, yv, t=t)
        c.box(TM1, xs + rsi["w"] / 2 - 0.82, yv - 0.82, xi + 1.0, yv + 0.82, t)
        gnd.append((xs + 0.02, ys - 1.6, xs + rsi["w"] - 0.02, ys - 0.13))
    # Emitter bypass xce beside Q1, away from the axis; its ground plate eg over the plane.
    xce, yce = q + 6.8, 1.0
    c.dev("cmim", ce, xce, yce, t)
    c.label(TM1, "et_" + h, xce + ce["w"] / 2, yce + ce["l"] / 2, t)
    c.label(M5, "eg_" + h, xce + 1.0, yce + ce["l"] / 2, t)
    # CB base cb: Q2's base bar and a wide Metal1 stub under its outer end, inside Q2's
    # pSD, the piece of the cut cb-cu; the 300 fF unit beside it, its plate level with the
    # stub and 0.9 um from it. The loop is drawn as short as the device allows: the input
    # core's k reaches 1 at 132 GHz at tt with a loop of about 2.2 pH (docs/review.md, R1).
    xcb, ycb1, ycb2 = q + 5.0, Y2 - 3.0, Y2 - 1.02
    c.box(M1, q + 2.6, ycb1, xcb, ycb2, t)
    c.label(M1, "cb_" + h, q + 4.0, (ycb1 + ycb2) / 2, t)
    xu, yu = xcb + 0.9, Y2 - 2.5
    c.dev("cmim", cu, xu, yu, t)
    c.label(TM1, "cu_" + h, xu + cu["w"] / 2, yu + cu["l"] / 2, t)
    c.label(M5, "cg_" + h, xu + cu["w"] / 2, yu - 0.3, t)
    plane += [(Q - 11.5, 0, xce + ce["w"] + 1.2, Y1 + PSD[1] - KEEP),          # under xci, xce
              (q + 5.5, 0, xce + ce["w"] + 1.2, yce + ce["l"] + MIM_M5),
              (q + 5.5, yce + ce["l"] + MIM_M5, xu + cu["w"] + 1.2, yu + cu["l"] + 1.2)]  # unit
    # Collector c (design review R17, R23: its capacitance sets the slow-hot gain): Q2's
    # collector bar, a Metal1 riser to a single-via Metal1-Metal5 stack, and a short Metal5
    # strap into xco's Metal5 bottom plate; xrpp (c -> vloc) beside the riser. xco's
    # TopMetal1 top plate is out: on c, a TopMetal1 feed (1.64 um at least, about 0.15 fF
    # a um on the extraction) and the taller stack cost more than the bottom plate's rim
    # (extracted c_p per half, lna_gain: 2.495 fF with the top plate on c, 2.329 flipped,
    # 2.204 with the single-via stack, 2.094 with xrpp at q + 1.5 instead of q + 3.0).
    # No plane near.
    yc = Y2 + 4.3
    c.box(M1, q + 0.575, Y2 + 1.02, q + 1.275, yc, t)
    c.label(M1, "c_" + h, q + 0.925, Y2 + 2.8, t)
    xo, yo = q + 0.925 - co["w"] / 2, Y2 + 5.5
    plate = c.dev("cmim", co, xo, yo, t).dbbox_per_layer(c.ly.layer(*TM1))
    c.via("Metal5", q + 0.925, yc, cols=1, rows=1, t=t)
    for layer in (M2, M3, M4):      # the single via's landings brought to the least area (0.144 um^2)
        c.box(layer, q + 0.725, yc - 0.2, q + 1.125, yc + 0.2, t)
    c.box(M5, q + 0.765, yc - 0.16, q + 1.085, yo - MIM_M5 + 0.1, t)        # strap to the plate
    c.label(TM1, "out_" + h, xo + co["w"] / 2, yo + co["l"] / 2, t)
    top = yo + co["l"] + MIM_M5
    if s["rpp"]:
        # xrpp as near the riser as its contact allows (0.23 um of Metal1 from the riser),
        # its body partly under xco's bottom plate.
        rpp, xp = s["rpp"], q + 1.5
        c.dev("rppd", rpp, xp, yc, t)
        c.box(M1, q + 1.275, yc - 0.43, xp + rpp["w"] - 0.02, yc - 0.13, t)
        yl = yc + rpp["l"] + 0.6
        c.box(M1, xp + 0.02, yc + rpp["l"] + 0.13, xp + rpp["w"] - 0.02, yl + 0.31, t)
        c.via("Metal4", xp + rpp["w"] / 2, yl, t=t)
        c.box(M4, 0, yl - 0.305, xp + rpp["w"] / 2 + 0.35, yl + 0.305, t)       # vloc bus
        top = yl + 0.31
    # xrso rppd (out -> gnd) towards the axis: out from xco's top plate on TopMetal1, a bar
    # level with the top of the plate's TopMetal1 (no notch under 1.64 um).
    rso, xs = s["rso"], q - 2.5
    ys = Y2 + 5.0
    c.dev("rppd", rso, xs, ys, t)
    yv = yo + plate.top - 0.82
    c.box(M1, xs + 0.02, ys + rso["l"] + 0.13, xs + rso["w"] - 0.02, yv + 0.31, t)
    c.via("TopMetal1", xs + rso["w"] / 2, yv, t=t)
    c.box(TM1, xs + rso["w"] / 2 - 0.82, yv - 0.82, xo + plate.left + 0.5, yv + 0.82, t)
    # Its gnd end to the spine: Metal1, then Metal2 over xrb's column, then Metal1.
    c.box(M1, XR + 0.9, ys - 0.43, xs + rso["w"] - 0.02, ys - 0.13, t)
    c.via("Metal2", XR + 1.25, ys - 0.28, t=t)
    c.box(M2, XR - 3.5, ys - 0.585, XR + 1.6, ys + 0.025, t)
    c.via("Metal2", XR - 3.15, ys - 0.28, t=t)
    gnd.append((q - 11.5, ys - 0.43, XR - 2.8, ys - 0.13))
    keepout.append((q - 3.7, Y2 - 0.5, xu - MIM_M5 - 0.6, top + 0.6))        # collector
    plane.append((q - 11.5, 0, q - 9.5, Y2 + 18.0))                           # gnd spine
    # The cuts of this half (design review R22): (name, ends, segments), each the link
    # that the gap between its two pieces stands for.
    cuts = {
        # Q1's emitter bar up a Metal2-TopMetal1 stack as wide as the bar, then TopMetal1
        # across to xce's top plate.
        "et": (("e", "et"), [stack_link(M2, TM1, EMITTER[2] - EMITTER[0], EMITTER[3] - EMITTER[1]),
                             strip_link(TM1, xce + 0.07 - ex2, 1.64)]),
        # Q1's collector up a row of Metal1-Metal2 vias (8 x 2, 3.16 x 0.62 um), then Metal2
        # as wide as the bars to the middle of Q2's emitter bar.
        "xe": (("x", "xe"), [stack_link(M1, M2, 3.16, 0.62),
                             strip_link(M2, round(Y2 - (Y1 + 1.7), 4), EMITTER[2] - EMITTER[0])]),
        # xce's ground plate down a row of Metal1-Metal5 vias under its edge facing Q1.
        "eg": (("eg", "gnd"), [stack_link(M1, M5, ce["l"], MIM_M5)]),
        # The stub's end up a Metal1-TopMetal1 stack as wide as the stub (2.2 x 1.98 um),
        # then TopMetal1 across to the unit's top plate.
        "cb": (("cb", "cu"), [stack_link(M1, TM1, round(xcb - (q + 2.8), 4), round(ycb2 - ycb1, 4)),
                              strip_link(TM1, xu + 0.07 - xcb, round(ycb2 - ycb1, 4))]),
        # The unit's ground plate down a row of Metal1-Metal5 vias under its lower edge,
        # over the plane (the edge facing Q2 lies over Q2's pSD, where no plane goes).
        "cg": (("cg", "gnd"), [stack_link(M1, M5, cu["w"] - 0.3, MIM_M5)]),
    }
    for name, (ends, segments) in cuts.items():
        links[f"{name}_{h}"] = {"ends": [e if e == "gnd" else f"{e}_{h}" for e in ends],
                                "param": f"{prefix}_{name}", "segments": segments}
    # The plate-to-plane links must land on the plane: their footprints, checked in core().
    return [(xce - MIM_M5, yce, xce, yce + ce["l"], t), (xu + 0.3, yu - MIM_M5, xu + cu["w"], yu, t)]


def core(name, links):
    s = SIZES[name]
    c = Cell(name)
    r1, rcm, c1 = s["r1"], s["rcm"], s["c1"]
    prefix = {"lna_gain": "gain", "lna_input": "input"}[name]
    plane, keepout, gnd, lands, cell_links = [], [], [], [], {}
    # Shared, on the axis, bottom to top: xr1 rsil (vcc -> vloc), xrcm rsil (vloc -> vc1),
    # then xc1 cap_cmim (vc1 -> vg) above the halves.
    yr1 = Y1 - 2.0
    c.dev("rsil", r1, -r1["w"] / 2, yr1)
    c.box(M1, -r1["w"] / 2 + 0.02, yr1 - 1.2, r1["w"] / 2 - 0.02, yr1 - 0.07)   # vcc pad
    c.label(M1, "vcc", 0, yr1 - 0.6)
    yrc = yr1 + r1["l"] + 1.5                   # xrcm body bottom: EXTBlocks 0.44 um apart
    c.dev("rsil", rcm, -rcm["w"] / 2, yrc)
    yl = (yr1 + r1["l"] + yrc) / 2
    c.box(M1, -r1["w"] / 2 + 0.02, yr1 + r1["l"] + 0.07, r1["w"] / 2 - 0.02, yrc - 0.07)
    c.label(M1, "vloc", -2.0, yl)
    keepout.append((-r1["w"] / 2 - 0.5, yr1 - 1.8, r1["w"] / 2 + 0.5, yrc + rcm["l"] + 0.9))
    yv = yrc + rcm["l"] + 1.2                   # vc1 stack: Metal1 -> TopMetal1
    c.box(M1, -0.35, yrc + rcm["l"] + 0.07, 0.35, yv + 0.31)
    c.via("TopMetal1", 0, yv)
    keepout.append((-1.5, yv - 1.5, 1.5, yv + 2.0))
    c.label(M3, "vb", 0, vb_bus(s))             # the halves' vb bus
    for h, t in (("p", db.DTrans()), ("n", db.DTrans(db.DTrans.M90))):
        half_plane, half_keep, half_gnd = [], [], []
        lands += core_half(c, s, t, h, half_plane, half_keep, half_gnd, cell_links, prefix)
        plane += [db.DBox(*b).transformed(t) for b in half_plane]
        keepout += [db.DBox(*b).transformed(t) for b in half_keep]
        gnd += [db.DBox(*b).transformed(t) for b in half_gnd]
    # vloc down to the axis (lna_gain: the halves' Metal4 bus from the load resistors).
    if s["rpp"]:
        c.via("Metal4", 2.0, yl)
        ytop = Y2 + 4.3 + s["rpp"]["l"] + 0.6
        c.box(M4, 1.65, yl - 0.305, 2.35, ytop + 0.305)
    # C1 above the halves; its ground plate vg over a plane band under its lower edge.
    yc1 = max(Y2 + 14.0, yv + 2.0)
    c.dev("cmim", c1, -c1["w"] / 2, yc1)
    c.box(TM1, -0.82, yv - 0.82, 0.82, yc1 + 1.0)
    c.label(M5, "vg", -c1["w"] / 2 + 0.3, yc1 + c1["l"] / 2)
    gap = 1.6       # the plane band keeps clear of the vc1 feed from below
    for t in (db.DTrans(), db.DTrans(db.DTrans.M90)):
        plane.append(db.DBox(gap, yc1 - 2.0, XR - 0.8, yc1 + 4.0).transformed(t))
        lands.append((gap, yc1 - MIM_M5, XR - 0.8, yc1, t))
    cell_links["vg"] = {"ends": ["vg", "gnd"], "param": f"{prefix}_vg",
                        "segments": [stack_link(M1, M5, round(2 * (XR - 0.8 - gap), 4), MIM_M5)]}
    xend = Q + 6.8 + s["ce"]["w"] + 1.2
    rail = c.rail(-xend, xend)
    c.ground_plane(plane, keepout, gnd + [rail], lands)
    links[name] = cell_links
    return c

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(out, exist_ok=True)
    for draw in (lna_bias, lna_cbdiv):
        draw().write(out)
    links = {}
    for name in ("lna_input", "lna_gain"):
        core(name, links).write(out)
    with open(os.path.join(out, "links.json"), "w") as f:
        json.dump({"source": "layout/draw.py", "cells": links}, f, indent=1)
