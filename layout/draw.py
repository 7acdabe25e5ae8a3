"""Draw hogdband's leaf cells: $PYTHON_EXE layout/draw.py OUTDIR writes OUTDIR/CELL.gds.

Devices are the kit's PCells (library SG13_dev); the metal is placed by hand, in um.
Every position follows from SIZES, which mirrors cells/CELL.spice: a size change in a
netlist is a one-line edit here. It also writes OUTDIR/links.json: the geometry of every
link that the stage levels put back at a cut of the drawn cores (design review R22), read
by hogdband/inductance.py (`make inductances`). Conventions (shared/tool-notes.md, Drawing the core):
  npn13G2: collector on the upper Metal1 bar, base on the lower one, emitter on Metal2.
  rppd, rsil: vertical bodies, contacts on Metal1 at both ends (origin = body corner).
  cmim: MIM at (0, 0)-(w, l); top plate TopMetal1 (the first pin), bottom plate Metal5.
  gnd: a Metal1 rail at y = 0..2 with a row of ptap1 under it (substrate tie).
  Ports: text on the metal's own layer, datatype 25, over that metal, in the top cell.
"""
import atexit
import json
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
        "re": {"w": 2.0, "l": 5.0},            # xre1, xre2 rsil, 19 ohm each, in series
        "rb": {"w": 0.5, "l": 7.6},             # xrb rppd, 4 kohm mirror base resistor
        "cd": {"w": 20.0, "l": 20.0},           # xcd cap_cmim, 600 fF bias-line decoupling
    },
    "lna_cbdiv": {
        "rt": {"w": 0.5, "l": 2.39},            # xrt rppd vcc -> vcb, about 1.35 kohm (ratio 0.88, R27)
        "rb": {"w": 0.5, "l": 18.83},           # xrb rppd vcb -> sw, about 9.7 kohm (0.22 mA)
        "sw": {"w": 10.0, "l": 0.45, "ng": 2},  # xsw sg13_hv_nmos sw -> gnd, gate en, about 177 ohm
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

    def rail(self, x1, x2):
        """gnd rail on Metal1 over a row of ptap1 (0.78 um squares, 1.5 um pitch)."""
        self.box(M1, x1, 0, x2, RAIL)
        x = x1 + 0.3
        while x + 0.78 <= x2 - 0.3:
            self.dev("ptap1", {}, x, 0.2)
            x += 1.5
        self.label(M1, "gnd", x1 + 0.5, 1.0)
        return db.DBox(x1, 0, x2, RAIL)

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


def lna_bias():
    s = SIZES["lna_bias"]
    c = Cell("lna_bias")
    re, rb, cd = s["re"], s["rb"], s["cd"]
    qx = 8.0
    # Emitter resistors xre2 (to gnd) then xre1 (to eq), stacked under Qref, 0.8 um of
    # poly between their heads (heads 0.35 um, contact Metal1 0.07..0.33 um outside the
    # body), which leaves 0.44 um between their EXTBlocks (0.53 um outside; EXTB.b 0.31).
    y2 = 3.2                                    # xre2 body bottom
    y1 = y2 + re["l"] + 1.5                     # xre1 body bottom
    x0 = qx - re["w"] / 2
    c.dev("rsil", re, x0, y2)                   # xre2 rsil: er -> gnd
    c.dev("rsil", re, x0, y1)                   # xre1 rsil: eq -> er
    c.box(M1, x0 + 0.02, RAIL - 0.1, x0 + re["w"] - 0.02, y2 - 0.07)          # xre2 to gnd
    c.box(M1, x0 + 0.02, y2 + re["l"] + 0.07, x0 + re["w"] - 0.02, y1 - 0.07)  # node er
    ytop = y1 + re["l"]                         # xre1 top contact: eq
    c.box(M1, qx - 0.35, ytop + 0.07, qx + 0.35, ytop + 1.2)
    c.via("Metal2", qx, ytop + 0.9)             # eq: Metal1 -> Metal2
    # Qref npn13G2 Nx=1, 0.6 um above xre1's EXTBlock; its emitter is on Metal2.
    qy = ytop + 0.53 + 3.33 + 0.6
    c.dev("npn13G2", s["qr"], qx, qy)
    c.box(M2, qx - 0.35, ytop + 0.6, qx + 0.35, qy)                          # eq, 0.7 um wide
    # xrb rppd (the mirror base resistor) left of Qref: bottom contact level with the
    # base bar (bq), top contact on the vb bus, whose height follows xrb's length.
    xr = qx - 4.65
    yr = qy - 0.86
    c.dev("rppd", rb, xr, yr)
    c.box(M1, xr + 0.02, qy - 1.29, qx - 0.6, qy - 0.99)                     # bq, 0.3 um
    yb = yr + rb["l"] + 0.13                    # vb bus: Metal1, 1 um high
    c.box(M1, qx - 0.4, qy + 1.01, qx + 0.4, yb + 0.5)                       # collector to vb
    # xcd cap_cmim right of Qref; top plate to vb through a Metal1-TopMetal1 stack.
    mx, my = qx + 5.35, 4.0
    c.dev("cmim", cd, mx, my)
    c.mim_to_gnd(mx, my, cd["w"])
    vx, vy = mx + 1.5, max(yb + 0.5, my + cd["l"] + 1.6)
    c.box(M1, xr + 0.02, yb, vx + 0.35, yb + 1.0)                            # vb bus
    c.box(M1, vx - 0.35, yb, vx + 0.35, vy + 0.31)
    c.via("TopMetal1", vx, vy)
    c.box(TM1, vx - 0.82, my + cd["l"] / 2, vx + 0.82, vy + 0.82)           # TM1 feed 1.64 um
    c.label(M1, "vb", xr + 0.5, yb + 0.5)
    c.rail(xr - 1.0, mx + cd["w"] + 1.0)
    return c


def lna_cbdiv():
    s = SIZES["lna_cbdiv"]
    c = Cell("lna_cbdiv")
    rt, rb, rf, sw = s["rt"], s["rb"], s["rf"], s["sw"]
    # The enable switch xsw (nmosHV, two fingers: source, drain, source; Activ 1.96 um wide,
    # w / ng high) on the axis above the rail: its drain (the middle Metal1 strip) on x = 0,
    # its sources down to the rail, its two gates joined by a GatPoly bar below the Activ
    # and taken to the en port through a GatPoly-Metal1 stack left of it.
    fh = sw["w"] / sw["ng"]                     # finger height
    xm, ym = -0.98, 3.2
    c.dev("nmosHV", sw, xm, ym)
    for x in (0.07, 1.73):                      # source strips to the rail
        c.box(M1, xm + x, RAIL - 0.1, xm + x + 0.16, ym + 0.1)
    for x in (0.34, 1.17):                      # each gate down to the bar
        c.box(POLY, xm + x, 2.55, xm + x + 0.45, ym)
    c.box(POLY, -3.32, 2.55, xm + 1.62, 2.85)   # gate bar
    c.via("Metal1", -3.0, 2.7, cols=2, rows=1, bottom="GatPoly")
    c.label(M1, "en", -3.0, 2.7)
    # Divider on the axis: xrb (vcb -> sw) above the switch, xrt (vcc -> vcb) above it.
    x0 = -rb["w"] / 2
    yb = ym + fh + 1.8                          # 1.3 um above the switch's ThickGateOx
    c.dev("rppd", rb, x0, yb)                   # xrb rppd: vcb -> sw
    c.box(M1, x0 + 0.02, ym + fh - 0.2, x0 + rb["w"] - 0.02, yb - 0.13)   # sw: drain to xrb
    yt = yb + rb["l"] + 1.6                     # 0.38 um between pSD/EXTBlock (pSD.b 0.31)
    c.dev("rppd", rt, -rt["w"] / 2, yt)         # xrt rppd: vcc -> vcb
    yg = yb + rb["l"] + 0.13                    # vcb tap: Metal1, yg .. yg + 1.34
    c.box(M1, -0.5, yg, 0.5, yt - 0.13)
    c.label(M1, "vcb", 0, (yb + rb["l"] + yt) / 2)
    yv = yt + rt["l"] + 0.13
    c.box(M1, -3.0, yv, 3.0, yv + 1.0)          # vcc bar, 1 um
    c.label(M1, "vcc", 0, yv + 0.5)
    # The feeds of the two 300 fF units (drawn in the cores), mirror images about x = 0:
    # xrf rppd with its top contact on the vcb tap (a Metal1 bar out from the axis) and its
    # bottom contact on a Metal1 pad, the port vcb_p / vcb_n, which the stage level joins to
    # its unit's top plate (the core's cu_p / cu_n).
    vx = 3.0
    yf = yg - 0.63                              # xrf body bottom: top contact in the tap
    for name, t in (("vcb_p", db.DTrans()), ("vcb_n", db.DTrans(db.DTrans.M90))):
        c.dev("rppd", rf, vx - rf["w"] / 2, yf, t)                       # xrfp / xrfn
        c.box(M1, 0, yg, vx + rf["w"] / 2 - 0.02, yt - 0.13, t)        # vcb tap to xrf
        c.box(M1, vx - 0.35, yf - 1.5, vx + 0.35, yf - 0.13, t)        # the feed's end
        c.label(M1, name, vx, yf - 1.0, t)
    c.rail(-vx - 2.0, vx + 2.0)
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
