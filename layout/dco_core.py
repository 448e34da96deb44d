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
    if imp:
        pen.box("nsdm" if imp == "n" else "psdm", x0 - 125, yb - 125, xr + 125, yb + w + 125)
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
VPX = 445                    # where the stage's source rail goes up to its met3 line
BUS_VBN, BUS_EN, BUS_ENB = -1400, -1900, -2400   # bus lines left of the ring (from XR)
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


def draw_ring(ly, top, XR, XL_BIAS, XL_VDD, XEND):
    """The folded ring: stage cell x4, rows, rails. XL_BIAS: x where the rails end (left); the
    en, enb and vbn tracks end on their bus lines at XR + BUS_EN, BUS_ENB, BUS_VBN."""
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
        fr = col_geom("R")["x0"] + SD + 75
        for y, a, b, xbus in ((T_EN, fr, WS + fr, BUS_EN), (T_ENB, fr, WS + fr, BUS_ENB),
                              (VBN_Y, NS_X0 + SD + 250, WS + NS_X0 + 5030 - SD - 250, BUS_VBN)):
            xb = t.inverted().trans(db.Point(XR + xbus, 0)).x
            rp.hwire("m1", min(xb - 160, a - 200), max(xb + 160, b + 200), y, 260)
    # each stage's source rail up to met3 and over to the PMOS bank (CH3): the four lines run to
    # one far end, so they are alike in length
    xfar = XR + 2 * WS - VPX + 165
    for t, names in ((t_top, ("vp1", "vp2")), (t_bot, ("vp3", "vp4"))):
        rp = Pen(ly, top, t)
        for k, n in enumerate(names):
            x = k * WS + VPX
            rp.via(x, VP_Y)
            rp.vwire("m2", x, VP_Y, abs(VP_M3[n]) + 185, 260)
            rp.via2(x, abs(VP_M3[n]))
            pen.hwire("m3", CH3[n] - 165, xfar, VP_M3[n], 330)
    # the buses at the ring's left that join the two rows' en, enb and vbn tracks
    for xbus, y in ((BUS_EN, T_EN), (BUS_ENB, T_ENB), (BUS_VBN, VBN_Y)):
        pen.vwire("m2", XR + xbus, -y - 160, y + 160, 260)
        pen.sq("via", XR + xbus, y, 150)
        pen.sq("via", XR + xbus, -y, 150)
    # rails: vdd (centre, ntap in the shared nwell), vss (both outer edges, ptap)
    x1, x2 = XR + 100, XEND - 300
    tap_strip(pen, "n", x1, x2, 0)
    pen.hwire("m1", XL_VDD, x2, 0, 800)
    pen.box("nwell", XR - 100, -PT - 400, XEND, PT + 400)
    for s in (1, -1):
        tap_strip(pen, "p", x1, x2, s * VSS_Y)
        pen.hwire("m1", XL_BIAS, x2, s * VSS_Y, 600)
    # the first inverters' outputs (B1on, B1op drains) up to their met3 lines
    for t in (t_top, t_bot):
        rp = Pen(ly, top, t)
        for k in (0, 1):
            for j, n in enumerate(("B1on", "B1op")):
                x, y = k * WS + col_geom(n)["cx"], B1_Y[2 * k + j]
                rp.vwire("m2", x, NB + 225, y + 185, 260)
                rp.via2(x, y)
    return t_top, t_bot


# ---------------------------------------------------------------- the bias (left of the ring)
MB_X0 = 600                  # NMOS mirror bank: 4 rows of 5 drain pairs, W=2 L=1 units
MB_ROWS = [  # (frame: top half or mirrored), diff bottom, the five pairs' drains
    (1, 6400, ["dS2", "dB0", "dS1", "dB0", "dS2"]),
    (1, 2400, ["dB0", "dS2", "iref", "dS2", "dB0"]),
    (-1, 2400, ["dB0", "dS2", "dS1", "dS2", "dB0"]),
    (-1, 6400, ["dS2", "dS1", "dB0", "dS1", "dS2"]),
]
MB_STRAP = {"iref": 200, "dB0": 600, "dS1": 1000, "dS2": 1400}   # above the row's bottom
CH1 = {"iref": 14290, "dB0": 14790, "dS1": 15290, "dS2": 15790, "vss": 16290}
SW_X0 = 16900                # band switches and the enable inverter's NMOS
CH2 = {"en": 18600, "band0": 19100, "band1": 19600, "ifine": 20100}
NW_X1 = 20700                # the bias nwell (XMPOFF, XMEP, the PMOS bank)
OFF_X0 = 21300               # XMPOFF (top), XMEP (bottom)
PB_X0 = 22700                # PMOS bank: 2 rows of 12 LVT fingers W=4 L=0.5 (two per W=8 unit)
PB_ROWS = [  # frame sign, the 13 source/drain regions (drains between vdd sources)
    (1, ["vp1", "vdd", "ifine", "vdd", "vp2", "vdd", "vbn", "vdd", "vp1", "vdd", "ifine", "vdd",
         "vp2"]),
    (-1, ["vp3", "vdd", "ifine", "vdd", "vp4", "vdd", "ifine", "vdd", "vp3", "vdd", "ifine",
          "vdd", "vp4"]),
]
PB_STRAP = {"vdd": 950, "vp1": 1950, "vp2": 2950, "vbn": 3950, "ifine": 6950,
            "vp3": 1950, "vp4": 2950}
PB_W, PB_L = 8000, 500
PB_YB = 700
CH3 = {"vp1": 34700, "vp2": 35200, "vp3": 35700, "vp4": 36200, "vbn": 36700}
VP_M3 = {"vp1": 1200, "vp2": 1900, "vp3": -1200, "vp4": -1900}   # the lines to the stages
N2_X0 = 37500                # XMNNB (the NMOS rail's diode) and XMNOFF
EN_M3, ENB_M3, VBN_M3 = 3000, -3000, 6500
N2_TAP = -1500


def strap_mos(pen, x0, yb, w, l, nets, straps, bar_side, imp=""):
    """mos() whose source/drain strips reach the met1 straps of their nets (mcon at the strap)."""
    ext = {}
    for i, n in enumerate(nets):
        if n in straps:
            ext[i] = straps[n] - 85 if straps[n] < yb + w / 2 else straps[n] + 85
    sx, fx, bary = mos(pen, x0, yb, w, l, len(nets) - 1, imp, bar_side=bar_side, li_ext=ext)
    for i, n in enumerate(nets):
        if n in straps:
            pen.sq("mcon", sx[i], straps[n], CO)
    return sx, fx, bary


def side_gate(pen, xf, l, ydiff, toward, xpad):
    """A single finger's gate led out beside the device: poly from the finger's end at ydiff
    (diff edge) toward -1/+1 in y, then sideways to a licon at xpad. Returns the pad's y."""
    y1 = ydiff + toward * 130
    y2 = ydiff + toward * 460
    pen.box("poly", xf - l / 2, min(y1, y2), xf + l / 2, max(y1, y2) if toward > 0 else ydiff)
    if toward < 0:
        pen.box("poly", xf - l / 2, y2, xf + l / 2, ydiff)
    pen.box("poly", min(xpad - 165, xf - l / 2), min(y1, y2), max(xpad + 165, xf + l / 2),
            max(y1, y2))
    yc = (y1 + y2) / 2
    pen.sq("licon", xpad, yc, CO)
    pen.box("npc", xpad - 185, yc - 185, xpad + 185, yc + 185)
    pen.box("li", xpad - 165, yc - 165, xpad + 165, yc + 165)
    return yc


def draw_bias(ly, top, XR):
    pen = Pen(ly, top)
    # --- NMOS mirror bank
    for sgn, yb, pairs in MB_ROWS:
        p = Pen(ly, top, db.Trans(db.Trans.M0, 0, 0) if sgn < 0 else db.Trans())
        nets = ["vss"]
        for d in pairs:
            nets += [d, "vss"]
        straps = {n: yb + v for n, v in MB_STRAP.items()}
        sx, fx, bary = strap_mos(p, MB_X0, yb, 2000, 1000, nets, straps, "bot", "n")
        tap_y = VSS_Y if yb > 5000 else 5135
        for i, n in enumerate(nets):
            if n == "vss":
                p.box("li", sx[i] - 85, yb + 1900, sx[i] + 85, tap_y)
        p.box("li", fx[0] - 85, yb - 530, fx[-1] + 85, yb - 200)      # the gate bar's li
        for x in fx[::3]:                                              # gate (iref) to its strap
            p.sq("mcon", x, bary, CO)
            p.box("m1", x - 130, bary - 160, x + 130, yb + 330)
        for n, y in straps.items():
            p.hwire("m1", MB_X0, CH1[n] + 160, y, 260)
            p.sq("via", CH1[n], y, 150)
    for y in (5135, -5135):
        tap_strip(pen, "p", MB_X0, MB_X0 + 13190, y)
        pen.hwire("m1", MB_X0, CH1["vss"] + 160, y, 330)
    tap_strip(pen, "p", MB_X0, SW_X0 + 1170, 0)
    pen.hwire("m1", MB_X0, SW_X0 + 1170, 0, 330)
    for n, x in CH1.items():       # each line spans its straps in all four rows (and the switch's)
        hi = VSS_Y if n == "vss" else 6800 + 1500 if n == "dS2" else 6400 + MB_STRAP[n]
        pen.vwire("m2", x, -hi - 160, hi + 160, 260)
    for y in (VSS_Y, 5135, 0, -5135, -VSS_Y):
        pen.sq("via", CH1["vss"], y, 150)
    # --- band switches (2 fingers W=2 L=0.15: [dX | ifine | dX]) and XMEN
    # their dX straps sit above the mirror rows' straps, which run right to CH1
    for sgn, yb, dnet, gnet, dxo, ifo in ((1, 6800, "dS2", "band1", 1500, 150),
                                          (1, 3200, "dS1", "band0", 1100, 1700),
                                          (-1, 3200, "dB0", "en", 1100, 1700)):
        p = Pen(ly, top, db.Trans(db.Trans.M0, 0, 0) if sgn < 0 else db.Trans())
        straps = {dnet: yb + dxo, "ifine": yb + ifo}
        sx, fx, bary = strap_mos(p, SW_X0, yb, 2000, 150, [dnet, "ifine", dnet], straps, "bot",
                                 "n")
        p.box("li", fx[0] - 85, yb - 530, fx[-1] + 85, yb - 200)
        p.sq("mcon", fx[1], bary, CO)
        p.hwire("m1", fx[1] - 130, CH2[gnet] + 160, bary, 330)
        p.sq("via", CH2[gnet], bary, 150)
        p.hwire("m1", CH1[dnet] - 160, SW_X0 + 1170, yb + dxo, 260)
        p.sq("via", CH1[dnet], yb + dxo, 150)
        p.hwire("m1", SW_X0, CH2["ifine"] + 160, yb + ifo, 260)
        p.sq("via", CH2["ifine"], yb + ifo, 150)
    # XMEN: [vss | en | enb], W=1, below XMWB0; its drain goes up to the enb line on met3
    sx, fx, bary = mos(pen, SW_X0, -7800, 1000, 150, 1, "n", bar_side="top",
                       li_ext={0: -VSS_Y})
    pen.box("li", fx[0] - 85, bary - 165, fx[0] + 85, bary + 165)
    pen.sq("mcon", fx[0], bary, CO)
    pen.hwire("m1", fx[0] - 130, CH2["en"] + 160, bary, 330)
    pen.sq("via", CH2["en"], bary, 150)
    pen.stack(sx[1], -7300)
    pen.vwire("m2", sx[1], -7300, ENB_M3, 260)
    pen.via2(sx[1], ENB_M3)
    # --- CH2 lines: en (also up to the en line on met3), band0, band1, ifine
    pen.vwire("m2", CH2["en"], -7300, 3800, 260)
    pen.via2(CH2["en"], EN_M3)
    pen.vwire("m2", CH2["band0"], 2835 - 300, 2835 + 300, 260)
    pen.vwire("m2", CH2["band1"], 6435 - 300, 6435 + 300, 260)
    pen.vwire("m2", CH2["ifine"], -8450, 8450, 260)
    for y in (PB_STRAP["ifine"], -PB_STRAP["ifine"]):
        pen.sq("via", CH2["ifine"], y, 150)
    # --- the bias nwell: XMPOFF [ifine | en | vdd] (top), XMEP [enb | en | vdd] (bottom)
    for sgn, dnet in ((1, "ifine"), (-1, "enb")):
        p = Pen(ly, top, db.Trans(db.Trans.M0, 0, 0) if sgn < 0 else db.Trans())
        ext = {1: 0}
        if dnet == "ifine":
            ext[0] = PB_STRAP["ifine"] + 85
        sx, fx, _ = mos(p, OFF_X0, 3800, 1000, 150, 1, "", bar_side=None, li_ext=ext)
        yc = side_gate(p, fx[0], 150, 3800, -1, OFF_X0 - 350)
        p.sq("mcon", OFF_X0 - 350, yc, CO)
        p.hwire("m1", CH2["en"] - 160, OFF_X0 - 350 + 130, yc, 330)
        p.sq("via", CH2["en"], yc, 150)
        if dnet == "ifine":
            p.sq("mcon", sx[0], PB_STRAP["ifine"], CO)
        else:
            p.stack(sx[0], 4300)
            p.vwire("m2", sx[0], -ENB_M3, 4300, 260)
            p.via2(sx[0], -ENB_M3)
    # --- PMOS bank
    for sgn, nets in PB_ROWS:
        p = Pen(ly, top, db.Trans(db.Trans.M0, 0, 0) if sgn < 0 else db.Trans())
        straps = {n: PB_STRAP[n] for n in set(nets)}
        sx, fx, bary = strap_mos(p, PB_X0, PB_YB, PB_W, PB_L, nets, straps, "top")
        # XMPDT (W=6.4, the 0.8 unit) beside the row in the top half: [vdd | ifine | ifine]
        xdt = PB_X0 + 9770 + 400
        if sgn > 0:
            sxd, fxd, _ = strap_mos(p, xdt, PB_YB + PB_W - 6400, 6400, PB_L, ["vdd", "ifine"],
                                    {"vdd": PB_STRAP["vdd"], "ifine": PB_STRAP["ifine"]}, "top")
        xend = xdt + 1080
        p.box("poly", fx[0] - 250, bary - 235, (xend - 290) if sgn > 0 else fx[-1] + 250,
              bary + 165)                                 # one gate bar over the row and XMPDT
        p.box("li", fx[0] - 85, bary - 165, (fxd[0] if sgn > 0 else fx[-1]) + 85, bary + 165)
        for x in (fx[1], fx[5], fx[9]):                   # gate (ifine) down to its strap
            p.sq("mcon", x, bary, CO)
            p.box("m1", x - 130, PB_STRAP["ifine"] - 130, x + 130, bary + 160)
        p.hwire("m1", CH2["ifine"] - 160, xend, PB_STRAP["ifine"], 260)
        for n in set(nets) - {"vdd", "ifine"}:
            p.hwire("m1", PB_X0, CH3[n] + 160, PB_STRAP[n], 260)
            p.sq("via", CH3[n], PB_STRAP[n], 150)
    pen.box("m1", NW_X1, -1080, xend, 1080)               # vdd: the straps and the centre rail
    tap_strip(pen, "n", OFF_X0, xend, 0)
    pen.box("psdm", OFF_X0 - 125, -PB_YB - PB_W - 125, xend + 125, -(PB_YB - 125) + 0)
    pen.box("psdm", OFF_X0 - 125, PB_YB - 125, xend + 125, PB_YB + PB_W + 125)
    pen.box("lvtn", PB_X0 - 300, -PB_YB - PB_W - 600, xend + 300, -PB_YB + 300)
    pen.box("lvtn", PB_X0 - 300, PB_YB - 300, xend + 300, PB_YB + PB_W + 600)
    pen.box("nwell", NW_X1, -9400, xend + 500, 9400)
    # --- CH3: the vp lines to met3 toward the stages, vbn up to its met3 line
    for n in ("vp1", "vp2", "vp3", "vp4"):
        ys, ym = PB_STRAP[n] * (1 if n in ("vp1", "vp2") else -1), VP_M3[n]
        pen.vwire("m2", CH3[n], min(ys, ym) - 185, max(ys, ym) + 185, 280)
        pen.via2(CH3[n], ym)
    pen.vwire("m2", CH3["vbn"], PB_STRAP["vbn"] - 160, VBN_M3 + 185, 280)
    pen.via2(CH3["vbn"], VBN_M3)
    # --- XMNNB (the NMOS rail's diode: 2 fingers W=3 L=0.5, [vss | vbn | vss]) and XMNOFF
    sx, fx, bary = mos(pen, N2_X0, 6000, 3000, 500, 2, "n", bar_side="bot",
                       li_ext={0: VSS_Y, 2: VSS_Y})
    pen.box("li", fx[0] - 85, bary - 165, fx[1] + 85, bary + 165)
    pen.sq("mcon", fx[0], bary, CO)
    pen.box("m1", fx[0] - 130, bary - 160, sx[1] + 130, VBN_M3 + 160)
    pen.stack(sx[1], VBN_M3, top="m3")
    # XMNOFF [vbn | enb | vss], W=1: drain to the vbn line (met2 up), gate down to the enb line
    sx, fx, _ = mos(pen, N2_X0, 3000, 1000, 150, 1, "n", bar_side=None, li_ext={1: N2_TAP})
    yc = side_gate(pen, fx[0], 150, 3000, -1, N2_X0 - 350)
    pen.stack(N2_X0 - 350, yc)
    pen.vwire("m2", N2_X0 - 350, ENB_M3, yc, 260)
    pen.via2(N2_X0 - 350, ENB_M3)
    pen.stack(sx[0], 3500)
    pen.vwire("m2", sx[0], 3500, VBN_M3, 260)
    pen.via2(sx[0], VBN_M3)
    tap_strip(pen, "p", N2_X0 - 200, N2_X0 + 2200, N2_TAP)
    pen.hwire("m1", N2_X0 - 200, N2_X0 + 2200, N2_TAP, 330)
    pen.via(N2_X0 + 2000, N2_TAP)
    pen.vwire("m2", N2_X0 + 2000, -VSS_Y, N2_TAP, 260)
    pen.via(N2_X0 + 2000, -VSS_Y)
    # the vss rails' ptap over the bias (the ring draws its own from XR + 100)
    for y in (VSS_Y, -VSS_Y):
        tap_strip(pen, "p", MB_X0, XR - 200, y)
        pen.box("psdm", XR - 400, y - 330, XR + 300, y + 330)
    # the met3 lines from the bias to the ring's buses and stages
    pen.hwire("m3", CH2["en"] - 165, XR + BUS_EN + 165, EN_M3, 330)
    pen.hwire("m3", SW_X0, XR + BUS_ENB + 165, ENB_M3, 330)
    pen.hwire("m3", CH3["vbn"] - 165, XR + BUS_VBN + 165, VBN_M3, 330)
    for xbus, y in ((BUS_EN, EN_M3), (BUS_ENB, ENB_M3), (BUS_VBN, VBN_M3)):
        pen.via2(XR + xbus, y)
    return xend


# ---------------------------------------------------------------- the phase buffers (right)
# Two halves like the ring's rows (PMOS toward the centre line, NMOS outward), columns of
# inverters with the gates through the channel; the first inverters sit in the stages (B1on,
# B1op) and their outputs come here on eight met3 lines of one length.
# column: name, fingers, W of a PMOS finger, W of an NMOS finger, gate net, output net
BUF_TOP = [("DMop2", 4, 1500, 750, "b1_op2", "dm_op2"), ("DMon2", 4, 1500, 750, "b1_on2", "dm_on2"),
           ("B2ck0", 2, 1500, 750, "b1_on1", "b2_ck0"), ("D2", 2, 1500, 750, "b1_on1", "d2"),
           ("B2ck180", 4, 1500, 750, "b1_op1", "b2_ck180"), ("D3", 4, 1000, 500, "d2", "ckdiv"),
           ("B3ck0", 8, 1000, 500, "b2_ck0", "ck0"), ("B3ck180", 12, 1500, 750, "b2_ck180", "ck180")]
BUF_BOT = [("DMop4", 4, 1500, 750, "b1_op4", "dm_op4"), ("DMon4", 4, 1500, 750, "b1_on4", "dm_on4"),
           ("B2ck90", 2, 1500, 750, "b1_on3", "b2_ck90"), ("DMon3", 2, 1500, 750, "b1_on3", "dm_on3"),
           ("B2ck270", 2, 1500, 750, "b1_op3", "b2_ck270"), ("DMop3", 2, 1500, 750, "b1_op3", "dm_op3"),
           ("B3ck90", 8, 1000, 500, "b2_ck90", "ck90"), ("B3ck270", 8, 1000, 500, "b2_ck270", "ck270")]
# channel track of each net in the buffers (index into TRK); the dummies' outputs join on i5
BUF_TRK = {"b1_on1": 0, "ck180": 0, "b2_ck0": 1, "d2": 2, "ck0": 2, "b2_ck180": 3, "ckdiv": 4,
           "b1_op1": 0, "b1_op2": 0, "b1_on2": 0,
           "b1_on3": 0, "ck270": 0, "b2_ck90": 1, "b1_op3": 2, "ck90": 2, "b2_ck270": 3,
           "b1_op4": 0, "b1_on4": 0}
# the b1 lines (met3) in each row's frame: first stage's on, op, second stage's on, op
B1_Y = (7400, 8050, 8700, 9350)


def inv_col(pen, x0, nf, wp, wn):
    """An inverter of nf fingers on the ring's y levels: sources to the rails, drains joined by
    met2 through the channel. Returns the first finger's x, the drains' x, the left source x."""
    pitch = SD + 150
    ext_p = {i: VDD_Y for i in range(0, nf + 1, 2)}
    ext_n = {i: VSS_Y for i in range(0, nf + 1, 2)}
    sx, fx, _ = mos(pen, x0, PT - wp, wp, 150, nf, "", bar_side=None, li_ext=ext_p)
    mos(pen, x0, NB, wn, 150, nf, "", bar_side=None, li_ext=ext_n)
    for x in fx:
        pen.box("poly", x - 75, PT - wp - 130, x + 75, NB + wn + 130)
    pen.box("poly", fx[0] - 135, PT + 130, fx[-1] + 135, PT + 530)
    pen.box("npc", fx[0] - 175, PT + 180, fx[-1] + 175, PT + 550)
    for x in fx:
        pen.box("licon", x - 85, PT + 280, x + 85, PT + 450)
    pen.box("li", fx[0] - 85, PT + 200, fx[-1] + 85, PT + 530)
    pen.vwire("li", fx[0], PT + 200, T_ON + 85, 170)
    drains = sx[1::2]
    for x in drains:
        pen.stack(x, PT - 225)
        pen.stack(x, NB + 225)
        pen.vwire("m2", x, PT - 225, NB + 225, 260)
    return fx[0], drains, sx[0], x0 + (nf + 1) * SD + nf * 150


def bx_end(BX0):
    return BX0 + max(sum(c[1] * 440 + 290 + 330 for c in cols) for cols in (BUF_TOP, BUF_BOT)) + 400


def draw_buffers(ly, top, BX0):
    """Both halves; returns {net: (x, y)} of the output ports at the right edge."""
    drops, ports, xr_all = {}, {}, 0
    for sgn, cols in ((1, BUF_TOP), (-1, BUF_BOT)):
        pen = Pen(ly, top, db.Trans(db.Trans.M0, 0, 0) if sgn < 0 else db.Trans())
        x, seg = BX0, {}
        for name, nf, wp, wn, gnet, onet in cols:
            f0, drains, xs0, xr = inv_col(pen, x, nf, wp, wn)
            t = BUF_TRK.get(onet, 5)
            for d in drains:
                pen.sq("via", d, TRK[t], 150)
            seg.setdefault((onet, t), []).extend(drains)
            tg = BUF_TRK[gnet]
            pen.sq("mcon", f0, TRK[tg], CO)
            seg.setdefault((gnet, tg), []).append(f0)
            if gnet.startswith("b1_") and gnet not in drops:   # its b1 line comes down here
                drops[gnet] = (xs0, sgn)
                pen.sq("via", xs0, TRK[tg], 150)
                seg[(gnet, tg)].append(xs0)
            x = xr + 330
            xr_all = max(xr_all, x)
        for (net, t), xs in seg.items():
            hi = max(xs) + 200
            if net.startswith("ck"):
                hi = bx_end(BX0) - 100
                ports[net] = (hi - 200, sgn * TRK[t])
            pen.hwire("m1", min(xs) - 200, hi, TRK[t], 260)
    return drops, ports, xr_all


XR = 42600                  # the ring's left edge


def main(out):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("dco_core")
    xend = draw_bias(ly, top, XR)
    bx0 = XR + 2 * WS + 1500
    XEND = bx_end(bx0)
    drops, ports, _ = draw_buffers(ly, top, bx0)
    t_top, t_bot = draw_ring(ly, top, XR, MB_X0, xend, XEND)
    pen = Pen(ly, top)
    # the eight b1 lines: one length, from the first stage's B1on to past the last drop
    x_lo = XR + col_geom("B1on")["cx"] - 165
    x_hi = max(x for x, _ in drops.values()) + 165
    for row, names in ((1, ("b1_on1", "b1_op1", "b1_on2", "b1_op2")),
                       (-1, ("b1_on3", "b1_op3", "b1_on4", "b1_op4"))):
        for y, n in zip(B1_Y, names):
            pen.hwire("m3", x_lo, x_hi, row * y, 300)
            x, sgn = drops[n]
            assert sgn == row
            pen.vwire("m2", x, row * (TRK[BUF_TRK[n]] - 160), row * (y + 185), 260)
            pen.via2(x, row * y)
    # ports, labelled on metal in the top cell (text and a pin shape), names as in the .subckt
    pins = [("m2", "iref", CH1["iref"], 0), ("m2", "en", CH2["en"], -1000),
            ("m2", "band0", CH2["band0"], 2835), ("m2", "band1", CH2["band1"], 6435),
            ("m2", "ifine", CH2["ifine"], 0), ("m1", "vdd", XR + 500, 0),
            ("m1", "vss", XR + 500, VSS_Y)]
    pins += [("m1", n, x, y) for n, (x, y) in ports.items()]
    for lay, name, x, y in pins:
        pen.label(lay + "lbl", name, x, y)
        pen.sq(lay + "pin", x, y, 140)
    # buffer area implants (the ring's nwell and rails run on to XEND)
    for s in (1, -1):
        pen.box("psdm", bx0 - 400, s * (PT - 1500 - 125), XEND - 100, s * (PT + 125))
        pen.box("nsdm", bx0 - 400, s * (NB - 125), XEND - 100, s * (NB + 750 + 125))
    top.flatten(-1, True)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    ly.write(out)
    b = top.dbbox()
    print(f"dco_core: {out}, {b.width():.2f} x {b.height():.2f} um = {b.width() * b.height():.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/dco_core.gds")
