"""Draw hogdband's leaf cells: $PYTHON_EXE layout/draw.py OUTDIR writes OUTDIR/CELL.gds.

Devices are the kit's PCells (library SG13_dev); the metal is placed by hand, in um.
Every position follows from SIZES, which mirrors cells/CELL.spice: a size change in a
netlist is a one-line edit here. Conventions (shared/tool-notes.md, Drawing the core):
  npn13G2: collector on the upper Metal1 bar, base on the lower one, emitter on Metal2.
  rppd, rsil: vertical bodies, contacts on Metal1 at both ends (origin = body corner).
  cmim: MIM at (0, 0)-(w, l); top plate TopMetal1 (the first pin), bottom plate Metal5.
  gnd: a Metal1 rail at y = 0..2 with a row of ptap1 under it (substrate tie).
  Ports: text on the metal's own layer, datatype 25, over that metal, in the top cell.
"""
import os
import sys

PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [PDK, PDK + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers library SG13_dev)

# Device sizes, as in cells/CELL.spice (w, l in um).
SIZES = {
    "lna_bias": {
        "qr": {"Nx": 1},                        # xqr npn13G2 Nx=1 (half size)
        "re": {"w": 2.0, "l": 5.33},            # xre1, xre2 rsil, 20 ohm each, in series
        "rb": {"w": 0.5, "l": 7.6},             # xrb rppd, 4 kohm mirror base resistor
        "cd": {"w": 20.0, "l": 20.0},           # xcd cap_cmim, 600 fF bias-line decoupling
    },
    "lna_cbdiv": {
        "rt": {"w": 0.5, "l": 3.27},            # xrt rppd vcc -> vcb, about 1.8 kohm
        "rb": {"w": 0.5, "l": 18.3},            # xrb rppd vcb -> gnd, about 9.4 kohm
        "rf": {"w": 0.5, "l": 0.5},             # xrfp, xrfn rppd vcb -> vcb_p / vcb_n, 400 ohm
        "c": {"w": 14.0, "l": 14.0},            # xcp, xcn cap_cmim, 300 fF units
    },
    # The two cores, per half (p and n alike) and shared (r1, c1).
    "lna_gain": {
        "cin": {"w": 14.0, "l": 14.0},          # xcip in -> m cap_cmim, about 300 fF
        "rb": {"w": 0.5, "l": 3.665},           # xrbp vb -> b rppd, 2 kohm
        "q1": {"Nx": 2},                        # xq1p npn13G2 Nx=2, CE
        "re": {"w": 2.0, "l": 5.33},            # xrep e -> gnd rsil, 20 ohm
        "ce": {"w": 25.0, "l": 25.0},           # xcep e -> eg cap_cmim, about 0.96 pF
        "q2": {"Nx": 2},                        # xq2p npn13G2 Nx=2, CB
        "cout": {"w": 2.5, "l": 2.5},           # xcop c -> out cap_cmim, about 9 fF
        "rso": {"w": 0.5, "l": 1.87},           # xrsop out -> gnd rppd, about 1.1 kohm
        "rsi": None,                            # no input port shunt in the gain stage
        "rpp": {"w": 0.5, "l": 7.58},           # xrpp c -> vloc rppd, about 4 kohm load
        "r1": {"w": 8.0, "l": 10.0},            # xr1 vcc -> vloc rsil, about 10 ohm
        "rcm": {"w": 2.0, "l": 5.33},           # xrcm vloc -> vc1 rsil, about 20 ohm
        "c1": {"w": 36.0, "l": 36.0},           # xc1 vc1 -> vg cap_cmim, about 2 pF
    },
    "lna_input": {
        "cin": {"w": 6.35, "l": 6.35},          # xcip in -> m cap_cmim, about 60 fF
        "rb": {"w": 0.5, "l": 3.665},           # xrbp vb -> b rppd, 2 kohm
        "q1": {"Nx": 2},                        # xq1p npn13G2 Nx=2, CE (input device)
        "re": {"w": 2.0, "l": 5.33},            # xrep e -> gnd rsil, 20 ohm
        "ce": {"w": 25.0, "l": 25.0},           # xcep e -> eg cap_cmim, about 0.96 pF
        "q2": {"Nx": 2},                        # xq2p npn13G2 Nx=2, CB
        "cout": {"w": 2.9, "l": 2.9},           # xcop c -> out cap_cmim, about 12.6 fF
        "rso": {"w": 0.5, "l": 1.87},           # xrsop out -> gnd rppd, about 1.1 kohm
        "rsi": {"w": 0.5, "l": 2.65},           # xrsip in -> gnd rppd, about 1.5 kohm
        "rpp": None,                            # no collector load resistor here
        "r1": {"w": 8.0, "l": 10.0},            # xr1 vcc -> vloc rsil, about 10 ohm
        "rcm": {"w": 2.0, "l": 5.33},           # xrcm vloc -> vc1 rsil, about 20 ohm
        "c1": {"w": 36.0, "l": 36.0},           # xc1 vc1 -> vg cap_cmim, about 2 pF
    },
}

M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
TXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M5: (67, 25), TM1: (126, 25)}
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

    def mim_to_gnd(self, mx, my, w, t=db.DTrans()):
        """A cmim's Metal5 bottom plate (MIM at mx, my) down to the rail, via stacks at y = 1.5."""
        self.box(M5, mx - 0.6, 0, mx + w + 0.6, my, t)     # Metal5 strap, plate to rail
        n = int(w // 2)
        for i in range(n):
            self.via("Metal5", mx + w / 2 + 2 * (i - (n - 1) / 2), 1.5, t=t)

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
    rt, rb, rf, u = s["rt"], s["rb"], s["rf"], s["c"]
    # Divider on the axis: xrb (vcb -> gnd) above the rail, xrt (vcc -> vcb) above it.
    x0 = -rb["w"] / 2
    yb = 3.2
    c.dev("rppd", rb, x0, yb)                   # xrb rppd: vcb -> gnd
    c.box(M1, x0 + 0.02, RAIL - 0.1, x0 + rb["w"] - 0.02, yb - 0.13)
    yt = yb + rb["l"] + 1.6                     # 0.38 um between pSD/EXTBlock (pSD.b 0.31)
    c.dev("rppd", rt, -rt["w"] / 2, yt)         # xrt rppd: vcc -> vcb
    yg = yb + rb["l"] + 0.13                    # vcb tap: Metal1, yg .. yg + 1.34
    c.box(M1, -0.5, yg, 0.5, yt - 0.13)
    c.label(M1, "vcb", 0, (yb + rb["l"] + yt) / 2)
    yv = yt + rt["l"] + 0.13
    c.box(M1, -3.0, yv, 3.0, yv + 1.0)          # vcc bar, 1 um
    c.label(M1, "vcc", 0, yv + 0.5)
    # The two 300 fF units, mirror images about x = 0, each with its own ground straps
    # and its own feed from vcb: xrf rppd above the unit's inner corner, its top contact
    # on the vcb tap (a Metal1 bar out from the axis), its bottom one down to a
    # Metal1-TopMetal1 stack whose TopMetal1 (1.64 um) runs onto the top plate.
    ux, my = 3.0, 4.0
    vx, vy = ux + 1.5, my + u["l"] + 1.6        # feed stack, clear of the Metal5 plate
    yf = yg - 0.63                              # xrf body bottom: top contact in the tap
    for name, t in (("vcb_p", db.DTrans()), ("vcb_n", db.DTrans(db.DTrans.M90))):
        c.dev("cmim", u, ux, my, t)             # xcp / xcn cap_cmim, the 300 fF units
        c.mim_to_gnd(ux, my, u["w"], t)
        p = t * db.DPoint(ux + u["w"] / 2, my + u["l"] / 2)
        c.label(TM1, name, p.x, p.y)            # port on the top plate itself
        c.dev("rppd", rf, vx - rf["w"] / 2, yf, t)                       # xrfp / xrfn
        c.box(M1, 0, yg, vx + rf["w"] / 2 - 0.02, yt - 0.13, t)        # vcb tap to xrf
        c.box(M1, vx - 0.35, vy - 0.31, vx + 0.35, yf - 0.13, t)       # xrf to the stack
        c.via("TopMetal1", vx, vy, t=t)
        c.box(TM1, vx - 0.82, my + u["l"] - 1.0, vx + 0.82, vy + 0.82, t)
    c.rail(-ux - u["w"] - 1.0, ux + u["w"] + 1.0)
    return c


IO_GAP = 5.0        # xrso to xci: a half's output and input pieces 5 um apart (their
                    # coupling, 0.3 fF at 2 um, cost the input stage's mu_dd at fast)
QY = 8.0            # the cores' device row: npn13G2 centres at y = 8 um


def core_half(c, s, x0, t, h):
    """One half of a core (x > 0 before t; t = M90 draws its mirror image), h = "p" or "n".
    Device row, left to right at one orientation: xrb, Q1, xre, Q2, (xrpp,) xco, xrso, xci
    (and xrsi); above it xce, the 0.96 pF emitter bypass. x0: the half's inner edge."""
    qy = QY
    rb, re, ce, co, rso, ci, rsi, rpp = (
        s[k] for k in ("rb", "re", "ce", "cout", "rso", "cin", "rsi", "rpp"))
    # xrb rppd (vb -> b): bottom contact level with Q1's base bar.
    xr, yr = x0 + 1.5, qy - 0.86
    c.dev("rppd", rb, xr, yr, t)
    q1x = xr + rb["w"] + 0.18 + 0.6 + 3.35                # 0.6 um pSD to Q1's pSD
    c.box(M1, xr + 0.02, qy - 1.29, q1x - 0.6, qy - 0.99, t)                # b, 0.3 um
    c.label(M1, "b_" + h, xr + 0.5, qy - 1.14, t)
    yvb = yr + rb["l"] + 1.0                              # vb bus on Metal3, 0.61 um
    c.box(M1, xr - 0.1, yr + rb["l"] + 0.13, xr + rb["w"] + 0.1, yvb + 0.31, t)
    c.via("Metal3", xr + rb["w"] / 2, yvb, t=t)
    c.box(M3, 0, yvb - 0.305, xr + rb["w"] / 2 + 0.35, yvb + 0.305, t)
    # Q1 npn13G2 Nx=2: C = x (upper bar), B = b (lower bar), E = e (Metal2).
    c.dev("npn13G2", s["q1"], q1x, qy, t)
    # xre rsil (e -> gnd) right of Q1, its e contact under the e stack.
    xe = q1x + 5.2 + 0.6 + 0.18 + re["w"] / 2
    ye0 = RAIL + 1.37
    c.dev("rsil", re, xe - re["w"] / 2, ye0, t)
    c.box(M1, xe - re["w"] / 2 + 0.02, RAIL - 0.1, xe + re["w"] / 2 - 0.02, ye0 - 0.07, t)
    ye = ye0 + re["l"] + 0.73                             # xre to e: Metal1 -> Metal2
    c.box(M1, xe - 0.35, ye0 + re["l"] + 0.07, xe + 0.35, ye + 0.31, t)
    c.via("Metal2", xe, ye, t=t)
    c.box(M2, q1x + 2.3, qy - 0.5, xe + 0.35, ye + 0.305, t)                # e, Metal2
    # xce cap_cmim above the row: top plate e, bottom plate eg (Metal5), its own port,
    # joined to nothing here. The RF path from Q1's emitters to the plate is a wide
    # Metal2-TopMetal1 stack on the emitters' own Metal2 (8 x 3 vias, 4 x 2 TopVia1),
    # then TopMetal1 as wide as the emitter bar (3.7 um) straight up onto the plate:
    # about 4.4 pH by the bar formula, where the 1.64 um feed from a stack beside xre
    # (Metal2 6.1 um, one TopVia1, TopMetal1 6.1 um) was about 8.4 pH.
    mx, my = x0 + 0.6, 15.0
    c.dev("cmim", ce, mx, my, t)
    ex = q1x + 0.925                                      # centre of the two emitters
    c.dev("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 8,
                        "vn_rows": 3, "vt1_columns": 4, "vt1_rows": 2}, ex, qy, t)
    c.box(TM1, ex - 1.85, qy - 1.05, ex + 1.85, my + 1.0, t)
    c.label(M5, "eg_" + h, mx + 1.0, my + ce["l"] / 2, t)
    # Q2 npn13G2 Nx=2: C = c (upper bar), B = cb (lower bar), E = x (Metal2).
    q2x = xe + re["w"] / 2 + 0.18 + 0.6 + 3.35
    c.dev("npn13G2", s["q2"], q2x, qy, t)
    yx = ye + 0.305 + 0.365 + 0.3                         # x: Metal2 strap, 0.6 um
    c.box(M1, q1x + 0.575, qy + 1.02, q1x + 1.275, yx + 0.31, t)           # Q1's collector up
    c.via("Metal2", q1x + 0.925, yx, t=t)
    c.box(M2, q1x + 0.575, yx - 0.3, q2x + 1.275, yx + 0.3, t)
    c.box(M2, q2x + 0.575, qy + 0.3, q2x + 1.275, yx + 0.3, t)              # into Q2's emitter
    c.box(M1, q2x + 0.6, qy - 2.6, q2x + 1.25, qy - 1.02, t)                # cb stub
    c.label(M1, "cb_" + h, q2x + 0.925, qy - 2.2, t)
    yc = yx + 0.3 + 0.3 + 0.305                           # c stack: Metal1 -> TopMetal1
    xc = q2x + 2.425              # c riser at the collector bar's end, clear of the x riser
    c.box(M1, xc - 0.35, qy + 1.02, xc + 0.35, yc + 0.31, t)               # Q2's collector up
    c.via("TopMetal1", xc, yc, t=t)
    c.label(M1, "c_" + h, xc, qy + 2.0, t)
    xo = q2x + 5.2 + 1.6
    if rpp:   # xrpp rppd (c -> vloc) right of Q2: top contact on c (a Metal1 bar from
        # Q2's collector), bottom contact down a stack to the vloc bus on Metal4, which
        # runs under the row to the axis (the cell's vloc, core()).
        xp, yp = q2x + 5.2 + 0.6 + 0.18, RAIL + 1.2
        c.dev("rppd", rpp, xp, yp, t)
        ypt = yp + rpp["l"]                               # top of xrpp's body
        c.box(M1, xc - 0.35, qy + 1.02, xc + 0.35, ypt + 0.43, t)
        c.box(M1, xc - 0.35, ypt + 0.13, xp + rpp["w"] - 0.02, ypt + 0.43, t)
        c.via("Metal4", xp + rpp["w"] / 2, yp - 0.44, t=t)
        c.box(M4, 0, yp - 0.745, xp + rpp["w"] / 2 + 0.35, yp - 0.135, t)    # vloc bus
        xo = xp + rpp["w"] + 1.2
    # xco cap_cmim (c -> out) right of Q2, centred on the c feed (TopMetal1, 1.64 um),
    # the feed over the whole top plate as the PCell draws it (TM1.a on a small one).
    yo = yc - co["l"] / 2
    plate = c.dev("cmim", co, xo, yo, t).dbbox_per_layer(c.ly.layer(*TM1))
    c.box(TM1, xc - 0.82, yc - 0.82, xo + plate.right, yc + 0.82, t)
    # xrso rppd (out -> gnd); out from xco's Metal5 plate down a Metal1-Metal5 stack.
    xs = xo + co["w"] + 0.6 + 1.0
    c.dev("rppd", rso, xs, RAIL + 1.2, t)
    c.box(M1, xs + 0.02, RAIL - 0.1, xs + rso["w"] - 0.02, RAIL + 0.9, t)
    ys = RAIL + 1.2 + rso["l"] + 1.0
    c.box(M1, xs - 0.1, RAIL + 1.2 + rso["l"] + 0.13, xs + rso["w"] + 0.1, ys + 0.31, t)
    c.via("Metal5", xs + rso["w"] / 2, ys, t=t)
    c.box(M5, xo - 0.6, ys - 0.35, xs + rso["w"] / 2 + 0.35, yo, t)        # out, Metal5
    c.label(M5, "out_" + h, xo + co["w"] / 2, yo + co["l"] / 2, t)
    # xci cap_cmim (in -> m), outermost: top plate in, bottom plate m (both ports).
    xi, yi = max(xs + rso["w"] + 0.18 + IO_GAP, mx + ce["w"] + 2.2), 8.5    # clear of xce
    c.dev("cmim", ci, xi, yi, t)
    c.label(TM1, "in_" + h, xi + ci["w"] / 2, yi + ci["l"] / 2, t)
    c.label(M5, "m_" + h, xi + 0.3, yi + ci["l"] / 2, t)
    if rsi:   # xrsi rppd (in -> gnd) under xci; in from its top plate down a stack.
        xsi = xi + 1.0
        c.dev("rppd", rsi, xsi, RAIL + 1.2, t)
        c.box(M1, xsi + 0.02, RAIL - 0.1, xsi + rsi["w"] - 0.02, RAIL + 0.9, t)
        ysi = RAIL + 1.2 + rsi["l"] + 0.9
        c.box(M1, xsi - 0.1, RAIL + 1.2 + rsi["l"] + 0.13, xsi + rsi["w"] + 0.1, ysi + 0.31, t)
        c.via("TopMetal1", xsi + rsi["w"] / 2, ysi, t=t)
        c.box(TM1, xsi + rsi["w"] / 2 - 0.82, ysi - 0.82, xsi + rsi["w"] / 2 + 0.82, yi + 1.0, t)
    return xi + ci["w"] + 0.6


def core(name):
    s = SIZES[name]
    c = Cell(name)
    r1, rcm, c1 = s["r1"], s["rcm"], s["c1"]
    # Shared, on the axis, bottom to top: xr1 rsil (vcc -> vloc), xrcm rsil (vloc -> vc1)
    # and xc1 cap_cmim (vc1 -> vg; vg, its Metal5 bottom plate, is its own port).
    yr1 = RAIL + 2.0
    c.dev("rsil", r1, -r1["w"] / 2, yr1)
    c.box(M1, -r1["w"] / 2 + 0.02, RAIL + 1.0, r1["w"] / 2 - 0.02, yr1 - 0.07)   # vcc pad
    c.label(M1, "vcc", 0, RAIL + 1.4)
    yrc = yr1 + r1["l"] + 1.5                   # xrcm body bottom: EXTBlocks 0.44 um apart
    c.dev("rsil", rcm, -rcm["w"] / 2, yrc)
    yl = (yr1 + r1["l"] + yrc) / 2
    c.box(M1, -r1["w"] / 2 + 0.02, yr1 + r1["l"] + 0.07, r1["w"] / 2 - 0.02, yrc - 0.07)
    c.label(M1, "vloc", 0, yl)
    if s["rpp"]:   # vloc down the axis to the halves' Metal4 bus (xrpp's bottom ends)
        c.via("Metal4", 0, yl)
        c.box(M4, -0.35, RAIL + 1.2 - 0.745, 0.35, yl + 0.305)
    yv = yrc + rcm["l"] + 0.8                   # vc1 stack: Metal1 -> TopMetal1
    c.box(M1, -0.35, yrc + rcm["l"] + 0.07, 0.35, yv + 0.31)
    c.via("TopMetal1", 0, yv)
    yc1 = yv + 0.31 + 0.6 + 1.0
    c.dev("cmim", c1, -c1["w"] / 2, yc1)
    c.box(TM1, -0.82, yv - 0.82, 0.82, yc1 + 1.0)
    c.label(M5, "vg", -c1["w"] / 2 + 0.3, yc1 + c1["l"] / 2)
    c.label(M3, "vb", 0, QY - 0.86 + s["rb"]["l"] + 1.0)      # the halves' vb bus
    # The two halves, mirror images about x = 0 with identical wiring.
    x0 = max(c1["w"] / 2 + 0.6, r1["w"] / 2 + 0.5, rcm["w"] / 2 + 0.5) + 1.4
    for h, t in (("p", db.DTrans()), ("n", db.DTrans(db.DTrans.M90))):
        xend = core_half(c, s, x0, t, h)
    c.rail(-xend - 1.0, xend + 1.0)
    return c


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(out, exist_ok=True)
    for draw in (lna_bias, lna_cbdiv):
        draw().write(out)
    for name in ("lna_input", "lna_gain"):
        core(name).write(out)
