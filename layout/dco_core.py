"""dco_core drawn on sky130 with klayout.db: writes build/gds/dco_core.gds (or the path given).

Run: $PYTHON_EXE layout/dco_core.py [OUT.gds]   (any python with the klayout module; `make gds`).

Floorplan (x to the right, y up, nm; the ring's centre line is y = 0):
  left   the bias: the PMOS bank (XMPD, XMPDT, XMPNB and the four stage sources XMPS1..4, one
         LVT W=4 L=0.5 finger each, interleaved in two mirrored rows), the NMOS mirror bank (XMRD,
         XMMB0, XMMS1, XMMS2, W=2 L=1 units in pairs, interleaved in two mirrored rows), the band
         switches, the NMOS rail diode, the enable inverter and the off devices.
  middle the folded ring: stages 1 and 2 in the top row (left to right), stages 4 and 3 in the
         bottom row, the bottom row the top row turned by 180 degrees about the ring's centre, so
         the links 1->2 and 3->4 are alike, and so are 2->3 (right edge) and 4->1 (left edge).
         Each stage is one cell, the same four times: columns KA, B1on, A, R, B, B1op, KB with the
         PMOS half toward the shared nwell at the centre line and the NMOS half outward, the
         channel between them with six met1 tracks (two link tracks, en, two own tracks, enb).
  right  the phase buffers: second stages and drivers, outputs on the right edge.
Layers are the kit's GDS numbers (sky130A.lyp); rules are the kit's DRC decks (KLayout, Magic).
"""
import os
import sys

import klayout.db as db

NM = 1  # the layout's unit is 1 nm (dbu 0.001 um)

LAY = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "m1lbl": (68, 5), "m1pin": (68, 16), "m2lbl": (69, 5), "m2pin": (69, 16),
    "m3lbl": (70, 5), "m3pin": (70, 16),
}

# rules used (um x 1000): licon 170, space 170; diff encl. of licon 60 along the finger; licon to
# gate 55 (we keep 60); poly licon to pdiff 235 (we keep 250); li encl. of licon 80 on two sides;
# mcon 170, met1 encl. 30/60; via 150, met1 and met2 encl. 55/85; via2 200, met2 40/85, met3 65.
SD = 290          # source/drain width: licon 170 + 60 to the gate on each side
CO = 170
MP = (260, 320)   # met1/met2 pad round an mcon or a via (x, y)


def snap(v):
    return int(round(v / 5.0)) * 5


class Pen:
    """Draws boxes into a cell through a transformation (the bottom row is the top row turned)."""

    def __init__(self, layout, cell, trans=db.Trans()):
        self.ly, self.cell, self.t = layout, cell, trans
        self.idx = {k: layout.layer(*v) for k, v in LAY.items()}

    def box(self, lay, x1, y1, x2, y2):
        b = db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.idx[lay]).insert(b.transformed(self.t))

    def sq(self, lay, x, y, a):          # a square of side a centred on (x, y)
        self.box(lay, x - a / 2, y - a / 2, x + a / 2, y + a / 2)

    def mcon(self, x, y, m1=True):     # li -> met1 at (x, y)
        self.sq("mcon", x, y, CO)
        if m1:
            self.box("m1", x - 130, y - 160, x + 130, y + 160)

    def via(self, x, y, vertical=True):  # met1 -> met2
        self.sq("via", x, y, 150)
        a, b = (130, 160) if vertical else (160, 130)
        self.box("m1", x - a, y - b, x + a, y + b)
        self.box("m2", x - a, y - b, x + a, y + b)

    def via2(self, x, y):             # met2 -> met3
        self.sq("via2", x, y, 200)
        self.box("m2", x - 140, y - 185, x + 140, y + 185)
        self.box("m3", x - 165, y - 165, x + 165, y + 165)

    def stack(self, x, y, top="m2"):    # li up to met2 (or met3)
        self.mcon(x, y)
        self.via(x, y)
        if top == "m3":
            self.via2(x, y)

    def hwire(self, lay, x1, x2, y, w):
        self.box(lay, x1, y - w / 2, x2, y + w / 2)

    def vwire(self, lay, x, y1, y2, w):
        self.box(lay, x - w / 2, y1, x + w / 2, y2)

    def label(self, lay, text, x, y):
        p = db.Point(snap(x), snap(y))
        self.cell.shapes(self.idx[lay]).insert(db.Text(text, db.Trans(p)).transformed(self.t))


def licons_along(pen, x, y1, y2):
    """A column of licons centred on x within y1..y2 (diff enclosure already taken off)."""
    n = max(1, int((y2 - y1 - CO) // 340) + 1)
    span = CO + (n - 1) * 340
    y0 = y1 + (y2 - y1 - span) / 2
    for i in range(n):
        pen.box("licon", x - 85, y0 + i * 340, x + 85, y0 + i * 340 + CO)
    return snap(y0), snap(y0 + span)


def mos(pen, x0, yb, w, l, nf, imp, bar=None, bar_side="top", li_ext=None):
    """A MOSFET of nf fingers: diff from x0 (left) and yb (bottom), height w, poly fingers l.

    bar_side: the side of the poly bar that joins the fingers ("top", "bot" or None: fingers only,
    ending 130 past the diff). Returns the x of each source/drain strip and of each finger, and
    the y of the bar's licons. li_ext: {sd index: y} to stretch that strip's li up or down to y.
    """
    pitch = SD + l
    xr = x0 + (nf + 1) * SD + nf * l
    pen.box("diff", x0, yb, xr, yb + w)
    sdx = [x0 + SD / 2 + i * pitch for i in range(nf + 1)]
    fx = [x0 + SD + i * pitch + l / 2 for i in range(nf)]
    for i, x in enumerate(sdx):
        c1, c2 = licons_along(pen, x, yb + 60, yb + w - 60)
        lo, hi = c1 - 80, c2 + 80
        if li_ext and i in li_ext:
            lo, hi = min(lo, li_ext[i]), max(hi, li_ext[i])
        pen.box("li", x - 85, lo, x + 85, hi)
    top, bot = yb + w + 130, yb - 130
    if bar_side == "top":
        top = yb + w + 530
    elif bar_side == "bot":
        bot = yb - 530
    for x in fx:
        pen.box("poly", x - l / 2, bot, x + l / 2, top)
    bary = None
    if bar_side:
        if bar_side == "top":
            by1, by2, cy = yb + w + 130, yb + w + 530, yb + w + 280
        else:
            by1, by2, cy = yb - 530, yb - 130, yb - 450
        pen.box("poly", min(fx) - max(l / 2, 135), by1, max(fx) + max(l / 2, 135), by2)
        pen.box("npc", min(fx) - max(l / 2, 135) - 40, cy - 100, max(fx) + max(l / 2, 135) + 40,
                cy + CO + 100)
        for x in fx:
            pen.box("licon", x - 85, cy, x + 85, cy + CO)
        bary = cy + CO / 2
    return sdx, fx, bary


# ---------------------------------------------------------------- the ring stage (one cell, x4)
# y levels in the stage's frame (top row; the bottom row is this turned by 180 degrees)
VDD_Y = 0                    # centre line: ntap strip and the vdd rail, shared by both rows
VP_Y = 730                   # the stage's source rail (met1)
PT = 2600                    # top of the PMOS diffusions
TRK = [PT + 800 + 400 * i for i in range(6)]   # channel tracks, i0 nearest the PMOS
T_LINK_OP, T_LINK_ON, T_EN, T_OP, T_ON, T_ENB = TRK
NB = 5700                    # bottom of the NMOS diffusions
VN_Y, VBN_Y = 6800, 7200     # the stage's sink rail and the NMOS bias line (met1)
NSB = 7900                   # bottom of the sink device
VSS_Y = 9905                 # vss rail centre (ptap strip 9700..10110)
STAGE_TOP = 10300
# columns: name, left diff edge, fingers, W of one PMOS finger, W of one NMOS finger
COLS = [("KA", 300, 2, 900, 450), ("B1on", 1800, 2, 1000, 500), ("A", 3300, 2, 1500, 750),
        ("R", 4800, 1, 420, 420),
        ("B", 5900, 2, 1500, 750), ("B1op", 7400, 2, 1000, 500), ("KB", 8900, 2, 900, 450)]
WS = 10370                   # stage pitch
NS_X0 = 2670                 # sink device (6 fingers W=1.5 L=0.5 = XMNS, 9 um)


def col_geom(name):
    for n, x0, nf, wp, wn in COLS:
        if n == name:
            pitch = SD + 150
            return dict(x0=x0, nf=nf, wp=wp, wn=wn, cx=x0 + SD / 2 + pitch,
                        fx=[x0 + SD + i * pitch + 75 for i in range(nf)],
                        sx=[x0 + SD / 2 + i * pitch for i in range(nf + 1)])
    raise KeyError(name)


def draw_stage(pen):
    """Devices and the wiring inside one stage; the channel tracks are drawn by the rows."""
    vdd_src = {"B1on", "B1op"}
    for name, x0, nf, wp, wn in COLS:
        g = col_geom(name)
        if name == "R":
            # XMRP: [on | en | vdd], XMRN: [vss | enb | op], separate gates
            sx, fx, _ = mos(pen, x0, PT - wp, wp, 150, 1, "p", bar_side="top",
                            li_ext={1: VDD_Y})
            pen.vwire("li", fx[0], PT + 200, T_EN + 85, 170)        # gate to the en track
            pen.mcon(sx[0], PT - 225)                                # drain -> on (met1 to A)
            pen.hwire("m1", col_geom("A")["cx"], sx[0] + 130, PT - 225, 320)
            sx, fx, _ = mos(pen, x0, NB, wn, 150, 1, "n", bar_side="bot")
            pen.vwire("li", fx[0], NB - 530, NB - 200, 170)         # gate to the enb track
            pen.stack(sx[0], NB + 225)                               # source -> vss (met2 up)
            pen.vwire("m2", sx[0], NB + 225, VSS_Y, 260)
            pen.via(sx[0], VSS_Y)
            pen.mcon(sx[1], NB + 225)                                # drain -> op (met1 to B)
            pen.hwire("m1", sx[1] - 130, col_geom("B")["cx"], NB + 225, 320)
            continue
        src_p = VDD_Y if name in vdd_src else VP_Y - 85
        mos(pen, x0, PT - wp, wp, 150, nf, "p", bar_side=None, li_ext={0: src_p, 2: src_p})
        mos(pen, x0, NB, wn, 150, nf, "n", bar_side=None,
            li_ext={} if name in vdd_src else {0: VN_Y + 85, 2: VN_Y + 85})
        # continuous gates from the PMOS through the channel to the NMOS, joined by a bar
        for x in g["fx"]:
            pen.box("poly", x - 75, PT - wp - 130, x + 75, NB + wn + 130)
        pen.box("poly", g["fx"][0] - 135, PT + 130, g["fx"][-1] + 135, PT + 530)
        pen.box("npc", g["fx"][0] - 175, PT + 180, g["fx"][-1] + 175, PT + 550)
        for x in g["fx"]:
            pen.box("licon", x - 85, PT + 280, x + 85, PT + 450)
        pen.vwire("li", g["fx"][0], PT + 200, T_ON + 85, 170)      # gate li up to the tracks
        pen.box("li", g["fx"][0] - 85, PT + 200, g["fx"][-1] + 85, PT + 530)
        # drain: met2 from the PMOS drain to the NMOS drain through the channel
        pen.stack(g["cx"], PT - 225)
        pen.stack(g["cx"], NB + 225)
        pen.vwire("m2", g["cx"], PT - 225, NB + 225, 260)
        if name in vdd_src:
            for x in (g["sx"][0], g["sx"][2]):                      # NMOS sources -> vss
                pen.stack(x, NB + 225)
                pen.vwire("m2", x, NB + 225, VSS_Y, 260)
                pen.via(x, VSS_Y)
        else:
            for x in (g["sx"][0], g["sx"][2]):                      # sources on the rails
                pen.mcon(x, VP_Y, m1=False)
                pen.mcon(x, VN_Y, m1=False)
    # rails of the stage
    pen.hwire("m1", col_geom("KA")["sx"][0] - 145, col_geom("KB")["sx"][2] + 145, VP_Y, 260)
    pen.hwire("m1", col_geom("KA")["sx"][0] - 145, col_geom("KB")["sx"][2] + 145, VN_Y, 260)
    # the sink XMNS (3 x W3 L0.5 drawn as 6 x W1.5): [vss vn vss vn vss vn vss], bar toward vbn
    sx, fx, bary = mos(pen, NS_X0, NSB, 1500, 500, 6, "n", bar_side="bot",
                       li_ext={0: VSS_Y, 1: VN_Y - 85, 2: VSS_Y, 3: VN_Y - 85, 4: VSS_Y,
                               5: VN_Y - 85, 6: VSS_Y})
    col_src = [x for n, *_ in COLS if n not in ("R", "B1on", "B1op")
               for x in (col_geom(n)["sx"][0], col_geom(n)["sx"][2])]
    for i in (1, 3, 5):
        near = [x for x in col_src if abs(x - sx[i]) < 400]
        if near:   # shares the column source's mcon: one li bridge joins the two strips
            pen.box("li", min(near[0], sx[i]) - 85, VN_Y - 85, max(near[0], sx[i]) + 85, VN_Y + 85)
        else:
            pen.mcon(sx[i], VN_Y, m1=False)
    for x in (fx[0], fx[-1]):
        pen.vwire("li", x, VBN_Y - 85, bary + 165, 170)
        pen.mcon(x, VBN_Y, m1=False)
    # implants of the stage
    pen.box("psdm", 0, PT - 1500 - 125, WS, PT + 125)
    pen.box("nsdm", 0, NB - 125, WS, NB + 750 + 125)
    pen.box("nsdm", NS_X0 - 125, NSB - 125, NS_X0 + 5030 + 125, 9550)


def tap_strip(pen, kind, x1, x2, y, metal=True):
    """An ntap or ptap strip centred on y (tap 410 high), licons, li and met1 over it."""
    pen.box("tap", x1, y - 205, x2, y + 205)
    pen.box("nsdm" if kind == "n" else "psdm", x1 - 125, y - 330, x2 + 125, y + 330)
    n = int((x2 - x1 - 240 - CO) // 340) + 1
    x0 = x1 + (x2 - x1 - (CO + (n - 1) * 340)) / 2
    for i in range(n):
        pen.box("licon", x0 + i * 340, y - 85, x0 + i * 340 + CO, y + 85)
    pen.box("li", x1, y - 205, x2, y + 205)
    if metal:
        m = int((x2 - x1 - 200 - CO) // 380) + 1
        x0 = x1 + (x2 - x1 - (CO + (m - 1) * 380)) / 2
        for i in range(m):
            pen.sq("mcon", x0 + i * 380 + 85, y, CO)


def row_wires(pen, crossing, away):
    """The channel tracks of one row in its own frame: first stage at x = 0, second at WS.

    crossing: the first stage takes (on, op) of the stage before it (stage 1). away: the frame's
    x sign toward the bias (-1: left) for the rails and bias lines that leave the row.
    """
    g = {n: col_geom(n) for n in ("KA", "B1on", "A", "R", "B", "B1op", "KB")}
    f = lambda n: g[n]["fx"][0]
    c = lambda n: g[n]["cx"]
    xr_op, xr_on = 2 * WS + 300, 2 * WS + 800    # the link down to the other row (right edge)
    xl_op, xl_on = -300, -800                    # the link up from the other row (left edge)
    for off, t_op, t_on, end_op, end_on in (
            (0, T_OP, T_ON, WS + f("B"), WS + f("B")),
            (WS, T_LINK_OP, T_LINK_ON, xr_op, xr_on)):
        x1 = off + f("KA")
        pen.hwire("m1", x1 - 200, end_op + 200, t_op, 260)
        pen.hwire("m1", x1 - 200, end_on + 200, t_on, 260)
        for n in ("B", "KB"):
            pen.sq("via", off + c(n), t_op, 150)
        for n in ("KA", "A"):
            pen.sq("via", off + c(n), t_on, 150)
        for n in ("KA", "B1op"):
            pen.sq("mcon", off + f(n), t_op, CO)
        for n in ("KB", "B1on"):
            pen.sq("mcon", off + f(n), t_on, CO)
        pen.sq("mcon", off + f("R"), T_EN, CO)
        sxr = g["R"]["x0"] + SD + 75
        pen.sq("mcon", off + sxr, T_ENB, CO)
    # second stage's inputs: op of the first on A, on of the first on B
    pen.sq("mcon", WS + f("A"), T_OP, CO)
    pen.sq("mcon", WS + f("B"), T_ON, CO)
    # first stage's inputs from the left link
    pen.hwire("m1", xl_op - 200, f("B") + 200, T_LINK_OP, 260)
    pen.hwire("m1", xl_on - 200, f("B") + 200, T_LINK_ON, 260)
    if crossing:
        pen.sq("mcon", f("A"), T_LINK_ON, CO)
        pen.sq("mcon", f("B"), T_LINK_OP, CO)
    else:
        pen.sq("mcon", f("A"), T_LINK_OP, CO)
        pen.sq("mcon", f("B"), T_LINK_ON, CO)
    # the right-edge link to the other row (its image at -y)
    for x, t in ((xr_op, T_LINK_OP), (xr_on, T_LINK_ON)):
        pen.vwire("m2", x, -t - 160, t + 160, 260)
        pen.sq("via", x, t, 150)
        pen.sq("via", x, -t, 150)


def draw_ring(ly, top, XR, XL_BIAS):
    """The folded ring: stage cell x4, rows, rails. XL_BIAS: x where the bias lines end (left)."""
    stage = ly.create_cell("dco_stage")
    draw_stage(Pen(ly, stage))
    t_top = db.Trans(XR, 0)
    t_bot = db.Trans(db.Trans.R180, XR + 2 * WS, 0)
    for t in (db.Trans(XR, 0), db.Trans(XR + WS, 0),
              db.Trans(db.Trans.R180, XR + 2 * WS, 0), db.Trans(db.Trans.R180, XR + WS, 0)):
        top.insert(db.CellInstArray(stage.cell_index(), t))
    pen = Pen(ly, top)
    for t, crossing in ((t_top, True), (t_bot, False)):
        rp = Pen(ly, top, t)
        row_wires(rp, crossing, -1)
        xb = t.inverted().trans(db.Point(XL_BIAS, 0)).x
        fr = col_geom("R")["x0"] + SD + 75
        for y, a, b in ((T_EN, fr, WS + fr), (T_ENB, fr, WS + fr),
                        (VBN_Y, NS_X0 + SD + 250, WS + NS_X0 + 5030 - SD - 250)):
            rp.hwire("m1", min(xb, a - 200), max(xb, b + 200), y, 260)
    # rails: vdd (centre, ntap in the shared nwell), vss (both outer edges, ptap)
    x1, x2 = XR + 100, XR + 2 * WS - 100
    tap_strip(pen, "n", x1, x2, 0)
    pen.hwire("m1", XL_BIAS, x2, 0, 800)
    pen.box("nwell", XR - 100, -PT - 400, XR + 2 * WS + 100, PT + 400)
    for s in (1, -1):
        tap_strip(pen, "p", x1, x2, s * VSS_Y)
        pen.hwire("m1", XL_BIAS, x2, s * VSS_Y, 600)
    return t_top, t_bot


def main(out):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("dco_core")
    draw_ring(ly, top, 2000, 0)
    top.flatten(-1, True)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    ly.write(out)
    b = top.dbbox()
    print(f"dco_core: {out}, {b.width():.2f} x {b.height():.2f} um = {b.width() * b.height():.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/dco_core.gds")
