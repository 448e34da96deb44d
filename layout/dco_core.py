"""dco_core drawn on sky130 with klayout.db: writes build/gds/dco_core.gds (or the path given).

Run: $PYTHON_EXE layout/dco_core.py [OUT.gds]   (any python with the klayout module; `make gds`).

Floorplan (x to the right, y up, nm; the ring's centre line is y = 0):
  left   the bias: the PMOS bank (XMPD, XMPNB and the four stage sources XMPS1..4, 22 LVT
         W=8 L=0.5 fingers, one a unit, interleaved in two mirrored rows), the NMOS mirror bank (XMRD,
         XMMB0, XMMS1, XMMS2, W=2 L=1 units in pairs, interleaved in two mirrored rows), the band
         switches, the NMOS rail diode, the enable inverter and the off devices.
  middle the folded ring: stages 1 and 2 in the top row (left to right), stages 4 and 3 in the
         bottom row, the bottom row the top row turned by 180 degrees about the ring's centre, so
         the links 1->2 and 3->4 are alike, and so are 2->3 and 4->1 (each node drops on met2
         across the centre line onto the gate it drives).
         Each stage is one cell, the same four times: columns AB (mains), K (keepers), B1 (first
         phase inverters), R (resets), the NMOS half toward the centre line (shared vss), the
         PMOS half outward, the gap between them crossed by the gates; the nodes on four met3
         tracks over the NMOS half.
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
    "m3lbl": (70, 5), "m3pin": (70, 16), "via3": (70, 44), "m4": (71, 20),
}

# rules used (um x 1000): licon 170, space 170; diff encl. of licon 60 along the finger; licon to
# gate 55 (we keep 60); poly licon to pdiff 235 (we keep 250); li encl. of licon 80 on two sides;
# npc encl. of a poly licon 100 on every side;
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

    def via3(self, x, y):             # met3 -> met4
        self.sq("via3", x, y, 200)
        self.box("m3", x - 250, y - 250, x + 250, y + 250)     # (met3's least area)
        self.box("m4", x - 165, y - 165, x + 165, y + 165)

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
        # npc 100 past each end licon (licon 85 from its finger's centre, the bar 135 at least)
        pen.box("npc", min(fx) - max(l / 2, 135) - 50, cy - 100, max(fx) + max(l / 2, 135) + 50,
                cy + CO + 100)
        for x in fx:
            pen.box("licon", x - 85, cy, x + 85, cy + CO)
        bary = cy + CO / 2
    return sdx, fx, bary


# ---------------------------------------------------------------- the ring stage (one cell, x4)
# y levels in the stage's frame (top row; the bottom row is this turned by 180 degrees about the
# ring's centre): the NMOS half toward the centre line, the PMOS half outward, 0.65 um between
# them; the gates run straight through that gap and meet their nets there. The ring's signal
# tracks are met3 over the NMOS half and the gap, so every drain and gate reaches its track by a
# short met1 stub and a via stack, and the two rows' tracks are 3.3 to 3.9 um apart.
VSS_C = 0                    # centre: ptap strip and the vss rail, shared by both rows
ENB_Y = 525                  # enb (met1), to the reset NMOS
VN_Y = 925                   # the stage's sink rail (met1)
NT = 2000                    # top of the NMOS diffusions
PB = 2650                    # bottom of the PMOS diffusions
GC_Y = 2320                  # gate contacts, in the gap (licon 235 from each diffusion)
# met3 tracks (330 wide): the first stage's op and on on the inner pair (GC_Y -/+ 365, 400
# apart), the second stage's on the outer pair (GC_Y -/+ 995), so each stage's two nodes have
# alike stubs; only the inner pair are neighbours
TRK = [1325, 1955, 2685, 3315]
T_LOP, T_OP, T_ON, T_LON = TRK   # link op, own op, own on, link on
EN_Y = 4000                  # en (met1), to the reset PMOS
VP_Y = 4600                  # the stage's source rail (met1)
VDD_E = 5250                 # vdd rail and ntap strip at the row's outer edge
NW_Y = (2400, 5750)          # the row's nwell
B1_Y = (4700, 5350, 6000, 6650)  # met3: the first inverters' outputs (row frame), 1 um over
#                                  the last track
B1_LINE = ((1, 2), (0, 3))   # which B1_Y each stage's (on, op) takes: first, second stage
VP_M3_Y = (7300, 7950)       # met3: the source rails to the PMOS bank (first, second stage)
VN_M4_Y = (950, 330)         # met4: the sink rails to the NMOS bank (first, second stage)
VNX = 3705                   # where a stage's sink rail goes down/up to its met4 line (K's sx2)
# columns (stage frame): name, left diff edge, fingers, W of a PMOS finger, W of an NMOS finger
# AB = XMAP/XMAN (fingers 0, 1; drain on) and XMBP/XMBN (2, 3; drain op) on one diffusion;
# K = the keepers XMKA (gate op, drain on) and XMKB (gate on, drain op); B1 = the first phase
# inverters on on and op; R = the reset pair XMRP (en, on) and XMRN (enb, op).
COLS = [("AB", 300, 4, 2000, 1000), ("K", 2680, 4, 1000, 500), ("B1", 5060, 4, 1000, 500),
        ("R", 7440, 1, 420, 420)]
WS = 8320                    # stage pitch
VPX = 445                    # where the rails go up to met3 (an AB source strip)
BUS_EN, BUS_ENB = -1900, -2400   # bus lines left of the ring (from XR)
XV_RING = -3140              # where the ring's vdd rails meet the bias's vdd line (met3)


def col_geom(name):
    for n, x0, nf, wp, wn in COLS:
        if n == name:
            pitch = SD + 150
            return dict(x0=x0, nf=nf, wp=wp, wn=wn,
                        fx=[x0 + SD + i * pitch + 75 for i in range(nf)],
                        sx=[x0 + SD / 2 + i * pitch for i in range(nf + 1)])
    raise KeyError(name)


# the nets of each column's drains (sx[1], sx[3]) and gates (two-finger halves, contacted over
# the outer sources sx[0], sx[4], away from the drains), seen from the stage
DRAIN = {"AB": ("on", "op"), "K": ("on", "op"), "B1": ("b1on", "b1op")}
GATE = {"AB": ("in_a", "in_b"), "K": ("op", "on"), "B1": ("on", "op")}


def gate_bar(pen, fx, xg, wp, wn):
    """Fingers fx straight from the NMOS through the gap to the PMOS, joined in the gap by a
    poly bar that reaches xg (over a source), where gate_contact() meets the net."""
    for x in fx:
        pen.box("poly", x - 75, NT - wn - 130, x + 75, PB + wp + 130)
    pen.box("poly", min(fx[0] - 75, xg - 165), GC_Y - 165, max(fx[-1] + 75, xg + 165),
            GC_Y + 165)


def gate_contact(pen, x):
    """The gate bar's contact at (x, GC_Y): licon, li, mcon, and met1 to be led to a track."""
    pen.sq("licon", x, GC_Y, CO)
    pen.sq("npc", x, GC_Y, 370)
    pen.box("li", x - 165, GC_Y - 85, x + 165, GC_Y + 85)
    pen.mcon(x, GC_Y)


def to_track(pen, x, y0, t):
    """met1 from y0 (a contact or a drain stack at x) to the met3 track at t: met1, via, via2."""
    lo, hi = min(y0, t), max(y0, t)
    pen.vwire("m1", x, lo - (130 if lo == t else 160), hi + (130 if hi == t else 160), 260)
    pen.via(x, t, vertical=False)
    pen.via2(x, t)


def pair_column(pen, x0, wp, wn, src_p, src_n):
    """Four fingers, two gates (fingers 0-1 and 2-3), PMOS above, NMOS below; each drain (sx[1],
    sx[3]) joined by met1 across the gap. src_p/src_n: the y the source strips run to."""
    sx, fx, _ = mos(pen, x0, PB, wp, 150, 4, "", bar_side=None,
                    li_ext={0: src_p, 2: src_p, 4: src_p})
    mos(pen, x0, NT - wn, wn, 150, 4, "", bar_side=None, li_ext={0: src_n, 2: src_n, 4: src_n})
    for h in (0, 2):
        xd, xg = sx[h + 1], sx[2 * h]
        gate_bar(pen, fx[h:h + 2], xg, wp, wn)
        gate_contact(pen, xg)
        pen.mcon(xd, PB + 225)
        pen.mcon(xd, NT - 225)
        pen.vwire("m1", xd, NT - 225, PB + 225, 260)
    return sx, fx


def draw_stage(pen):
    """Devices and the wiring inside one stage; the tracks and stubs to them are the rows'."""
    for name, x0, nf, wp, wn in COLS:
        if name == "R":
            # XMRP [vdd | en | on]: gate led right to the en track; XMRN [op | enb | vss]: gate
            # led left to the enb track; each drain stub to its track is drawn by the row
            sx, fx, _ = mos(pen, x0, PB, wp, 150, 1, "", bar_side=None, li_ext={0: VDD_E})
            pen.box("poly", fx[0] - 75, PB + wp, fx[0] + 75, EN_Y + 165)
            pen.box("poly", fx[0] - 75, EN_Y - 165, x0 + 930, EN_Y + 165)
            pen.sq("licon", x0 + 765, EN_Y, CO)
            pen.box("npc", x0 + 580, EN_Y - 185, x0 + 950, EN_Y + 185)
            pen.box("li", x0 + 600, EN_Y - 165, x0 + 930, EN_Y + 165)
            pen.sq("mcon", x0 + 765, EN_Y, CO)
            pen.mcon(sx[1], PB + 225)
            sx, fx, _ = mos(pen, x0, NT - wn, wn, 150, 1, "", bar_side=None, li_ext={1: VSS_C})
            pen.box("poly", fx[0] - 75, ENB_Y - 165, fx[0] + 75, NT - wn)
            pen.box("poly", x0 - 200, ENB_Y - 165, fx[0] + 75, ENB_Y + 165)
            pen.sq("licon", x0 - 35, ENB_Y, CO)
            pen.box("npc", x0 - 220, ENB_Y - 185, x0 + 150, ENB_Y + 185)
            pen.box("li", x0 - 200, ENB_Y - 85, x0 + 130, ENB_Y + 85)
            pen.sq("mcon", x0 - 35, ENB_Y, CO)
            pen.mcon(sx[0], NT - 225)
            continue
        vdd_src = name == "B1"
        sx, fx = pair_column(pen, x0, wp, wn, VDD_E if vdd_src else VP_Y + 85,
                             VSS_C if vdd_src else VN_Y - 85)
        if not vdd_src:
            for x in sx[0::2]:
                pen.sq("mcon", x, VP_Y, CO)
                pen.sq("mcon", x, VN_Y, CO)
    x1, x2 = col_geom("AB")["x0"], col_geom("K")["x0"] + 2050
    pen.hwire("m1", x1, x2, VP_Y, 260)
    pen.hwire("m1", x1, x2, VN_Y, 260)
    pen.box("psdm", 0, PB - 125, WS, PB + 2000 + 125)
    pen.box("nsdm", 0, NT - 1000 - 125, WS, NT + 125)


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


def stage_nets(k):
    """Net names of stage k (1..4) as its columns see them."""
    prev = 4 if k == 1 else k - 1
    n = {"on": f"on{k}", "op": f"op{k}", "b1on": f"b1_on{k}", "b1op": f"b1_op{k}"}
    if k == 1:      # the crossing that makes the loop invert
        n.update(in_a=f"on{prev}", in_b=f"op{prev}")
    else:
        n.update(in_a=f"op{prev}", in_b=f"on{prev}")
    return n


# the links to the other row: each of the second stage's nodes drops on met2 straight across the
# centre line, at the x of the other row's first-stage gate that it drives (x' = 2 WS - x in the
# other row's frame), onto that gate's contact; no met3 runs past the ring's edge and none lands
# in the other row. on's drop to gate A would meet op's reset stub there, so it drops at its own
# reset's drain (R's sx[1]) and jogs 150 nm at the gate; op's reset stub joins its drop by met1.


def link_drops(first, second):
    """The second stage's two drops in this row's frame: [(net, track, x_drop, x_gate)]."""
    ab, r = col_geom("AB"), col_geom("R")
    n2 = stage_nets(second)
    no = stage_nets(3 if first == 1 else 1)          # the other row's first stage
    drops = []
    for net, xg in ((no["in_a"], ab["sx"][0]), (no["in_b"], ab["sx"][4])):
        t = T_LOP if net == n2["op"] else T_LON
        x = 2 * WS - xg
        if t == T_LON and xg == ab["sx"][0]:
            x = WS + r["sx"][1]
        drops.append((net, t, x, 2 * WS - xg))
    return drops


def stub_y(kind, t):
    """Where a touch's met1 stub starts (a drain's stack, a gate contact, a reset's drain)."""
    return {"via": min(max(t, NT - 225), PB + 225), "gate": GC_Y, "rp": PB + 225,
            "rn": NT - 225}[kind]


def row_segments(first, second):
    """The met3 segments of one row in its frame: {(net, track): [lo, hi, [(kind, x), ...]]}."""
    touch = {}
    for off, k, t_op, t_on in ((0, first, T_OP, T_ON), (WS, second, T_LOP, T_LON)):
        nets = stage_nets(k)
        own = {nets["op"]: t_op, nets["on"]: t_on}
        for name in ("AB", "K", "B1"):
            g = col_geom(name)
            for h, (d, gt) in enumerate(zip(DRAIN[name], GATE[name])):
                x, xg = off + g["sx"][1 + 2 * h], off + g["sx"][4 * h]
                if nets.get(d) in own:
                    touch.setdefault((nets[d], own[nets[d]]), []).append(("via", x))
                if name == "AB":
                    continue                               # inputs: below
                touch.setdefault((nets[gt], own[nets[gt]]), []).append(("gate", xg))
        r = col_geom("R")
        touch.setdefault((nets["on"], t_on), []).append(("rp", off + r["sx"][1]))
        touch.setdefault((nets["op"], t_op), []).append(("rn", off + r["sx"][0]))
    # inputs: the second stage's from the first's tracks; the first stage's come across the
    # centre line from the other row (link_drops there); the drops here meet their tracks
    ab = col_geom("AB")
    xa, xb = ab["sx"][0], ab["sx"][4]
    n1, n2 = stage_nets(first), stage_nets(second)
    for net, x in ((n2["in_a"], WS + xa), (n2["in_b"], WS + xb)):
        touch[(net, T_OP if net == n1["op"] else T_ON)].append(("gate", x))
    for net, t, x, _ in link_drops(first, second):
        pts = touch[(net, t)]   # a reset stub beside the drop comes over to it on met1
        pts[:] = [(("rnj" if kd == "rn" and abs(xx - x) < 400 else kd), xx) for kd, xx in pts]
        pts.append(("drop", x))
    seg = {}
    for (net, t), pts in touch.items():
        xs = [x for _, x in pts]
        seg[(net, t)] = [min(xs) - 200, max(xs) + 200, pts]
    return seg


# dummy met3 (nm) on each ring node, so that all eight carry about one wiring capacitance as
# extracted (on2, the longest drop, is the mark; tuned on `signoff extract`, doc/layout.rst):
# the first stage's runs on to the left past the ring's edge (to X_DUMMY, clear of the phase
# buffers' tracks beside the bottom row), the second stage's to the left within the row
X_DUMMY = -1300
DUMMY = {"op1": 3700, "on1": 2450, "op2": 1800, "on2": 0,
         "op3": 4500, "on3": 2400, "op4": 1260, "on4": 1040}


def row_wires(pen, first, second):
    """The met3 tracks of one row in its own frame: stage `first` at x = 0, `second` at WS.

    Tracks: i0 the second stage's op, i1 the first stage's op, i2 the first stage's on, i3 the
    second stage's on; the second stage's two nodes drop to the other row (link_drops). Each
    node's track runs on by its DUMMY."""
    seg = row_segments(first, second)
    for k, (t_op, t_on), end in ((first, (T_OP, T_ON), 1), (second, (T_LOP, T_LON), 0)):
        for net, t in ((f"op{k}", t_op), (f"on{k}", t_on)):
            d = DUMMY[net]
            if end:         # left, up to 1.3 um past the ring's edge, then right
                left = min(d, seg[(net, t)][0] - X_DUMMY)
                seg[(net, t)][0] -= left
                seg[(net, t)][1] += d - left
            else:           # (not past the first stage's sink riser)
                assert seg[(net, t)][0] - d >= VNX + 700, net
                seg[(net, t)][0] -= d
    for (net, t), (lo, hi, pts) in seg.items():
        pen.hwire("m3", lo, hi, t, 330)
        for kind, x in pts:
            if kind == "drop":
                continue
            if kind == "rnj":       # to the drop's stack on met1
                xd = [xx for kd, xx in pts if kd == "drop"][0]
                pen.vwire("m1", x, t, NT - 225 + 160, 260)
                pen.box("m1", min(x, xd) - 130, t - 160, max(x, xd) + 130, t + 160)
                continue
            to_track(pen, x, stub_y(kind, t), t)
    for net, t, x, xl in link_drops(first, second):
        if any(kd == "rnj" for kd, _ in seg[(net, t)][2]):   # a reset stub comes in on met1
            pen.via(x, t)
        pen.via2(x, t)
        pen.vwire("m2", x, -GC_Y - 130, t + 130, 280)
        if x != xl:
            pen.hwire("m2", min(x, xl) - 140, max(x, xl), -GC_Y, 260)
        pen.via(xl, -GC_Y)
    return seg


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
PB_X0 = 22700                # PMOS bank: 22 LVT fingers W=8 L=0.5 (one a unit) in two rows
PB_ROWS = [  # frame sign, the first finger's offset, the source/drain regions (drains between
    #          vdd sources): 12 fingers on top, 10 below centred under them
    (1, 0, ["vp1", "vdd", "ifine", "vdd", "vp2", "vdd", "vbn", "vdd", "vp1", "vdd", "ifine", "vdd",
            "vp2"]),
    (-1, 790, ["vp3", "vdd", "ifine", "vdd", "vp4", "vdd", "vp3", "vdd", "ifine", "vdd", "vp4"]),
]
PB_STRAP = {"vdd": 950, "vp1": 1950, "vp2": 2950, "vbn": 3950, "ifine": 6950,
            "vp3": 1950, "vp4": 2950}
PB_W, PB_L = 8000, 500
PB_YB = 700
CH3 = {"vp1": 34700, "vp2": 35200, "vp3": 35700, "vp4": 36200}
VP_M3 = {"vp1": 7300, "vp2": 7950, "vp3": -7300, "vp4": -7950}   # the lines to the stages
VN_M4 = {"vn1": 950, "vn2": 330, "vn3": -950, "vn4": -330}
OFFN_X0 = 36800              # XMNOFF
NB_X0 = 37500                # NMOS bank: XMNNB and XMNS1..4, W=3 L=0.5 fingers
NB_YB, NB_TAP = 3700, 7300   # a row's diff bottom (bar below it) and its ptap
NB_ROWS = [  # frame sign, the source/drain regions
    (1, ["vn1", "vss", "vbn", "vss", "vn1", "vss", "vn2", "vss", "vn2"]),
    (-1, ["vn3", "vss", "vn3", "vss", "vn4", "vss", "vn4"]),
]
NB_STRAP = {"vbn": 3950, "vn1": 5150, "vn2": 5750, "vn3": 5150, "vn4": 5750}
CH4 = {"vss": 44500, "vbn": 45000, "vn1": 45500, "vn2": 46300, "vn3": 47100, "vn4": 47900}
EN_M3, ENB_M3 = 4200, -3000   # (en's above the ring's tracks where they reach the buses)
VSS_Y = 9905                 # the bias's vss rails (ptap) at both edges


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
    pen.vwire("m2", CH2["en"], -7300, EN_M3 + 185, 260)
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
    xend = PB_X0 + 11250                                  # (the nwell's right end)
    for sgn, dx, nets in PB_ROWS:
        p = Pen(ly, top, db.Trans(db.Trans.M0, 0, 0) if sgn < 0 else db.Trans())
        straps = {n: PB_STRAP[n] for n in set(nets)}
        sx, fx, bary = strap_mos(p, PB_X0 + dx, PB_YB, PB_W, PB_L, nets, straps, "top")
        p.box("poly", fx[0] - 250, bary - 235, fx[-1] + 250, bary + 165)   # the row's gate bar
        p.box("li", fx[0] - 85, bary - 165, fx[-1] + 85, bary + 165)
        for x in (fx[1], fx[5], fx[9]):                   # gate (ifine) down to its strap
            p.sq("mcon", x, bary, CO)
            p.box("m1", x - 130, PB_STRAP["ifine"] - 130, x + 130, bary + 160)
        p.hwire("m1", CH2["ifine"] - 160, xend, PB_STRAP["ifine"], 260)
        for n in set(nets) - {"vdd", "ifine", "vbn"}:   # vbn runs on into the NMOS bank
            p.hwire("m1", PB_X0, CH3[n] + 160, PB_STRAP[n], 260)
            p.sq("via", CH3[n], PB_STRAP[n], 150)
    pen.box("m1", NW_X1, -1080, xend, 1080)               # vdd: the straps and the centre rail
    tap_strip(pen, "n", OFF_X0, xend, 0)
    pen.box("psdm", OFF_X0 - 125, -PB_YB - PB_W - 125, xend + 125, -(PB_YB - 125) + 0)
    pen.box("psdm", OFF_X0 - 125, PB_YB - 125, xend + 125, PB_YB + PB_W + 125)
    pen.box("lvtn", PB_X0 - 300, -PB_YB - PB_W - 600, xend + 300, -PB_YB + 300)
    pen.box("lvtn", PB_X0 - 300, PB_YB - 300, xend + 300, PB_YB + PB_W + 600)
    pen.box("nwell", NW_X1, -9400, xend + 500, 9400)
    # the vdd riser: the bank's centre vdd up to the ring's edge rails (which run left to it)
    pen.box("m1", xend, -400, XL_VDD + 300, 400)
    pen.via(XL_VDD, 0, vertical=False)
    pen.vwire("m2", XL_VDD, -VDD_E - 185, VDD_E + 185, 280)
    for y in (VDD_E, -VDD_E):                # on met3 over the NMOS bank to the ring's rails
        pen.via2(XL_VDD, y)
        pen.hwire("m3", XL_VDD - 165, XR + XV_RING + 165, y, 330)
    # --- CH3: the vp lines to met3 toward the stages
    for n in ("vp1", "vp2", "vp3", "vp4"):
        ys, ym = PB_STRAP[n] * (1 if n in ("vp1", "vp2") else -1), VP_M3[n]
        pen.vwire("m2", CH3[n], min(ys, ym) - 185, max(ys, ym) + 185, 280)
        pen.via2(CH3[n], ym)
    # --- the NMOS bank: XMNNB (the rail's diode, 2 units) and the stage sinks XMNS1..4 (3 units
    # each), W=3 L=0.5 fingers in two mirrored rows, ends and pairs as in the PMOS bank
    for sgn, nets in NB_ROWS:
        p = Pen(ly, top, db.Trans(db.Trans.M0, 0, 0) if sgn < 0 else db.Trans())
        straps = {n: NB_STRAP[n] for n in set(nets) | {"vbn"} if n != "vss"}
        sx, fx, bary = strap_mos(p, NB_X0, NB_YB, 3000, 500, nets, straps, "bot", "n")
        for i, n in enumerate(nets):
            if n == "vss":
                p.box("li", sx[i] - 85, NB_YB + 2500, sx[i] + 85, NB_TAP)
        p.box("li", fx[0] - 85, bary - 165, fx[-1] + 85, bary + 165)
        for x in fx[1::4]:                                  # gate (vbn) up to its strap
            p.sq("mcon", x, bary, CO)
            p.box("m1", x - 130, bary - 160, x + 130, NB_STRAP["vbn"] + 130)
        for n, y in straps.items():
            p.hwire("m1", PB_X0 if (n, sgn) == ("vbn", 1) else NB_X0, CH4[n] + 160, y, 260)
            p.sq("via", CH4[n], y, 150)
        tap_strip(p, "p", NB_X0, NB_X0 + 6610, NB_TAP)
        p.hwire("m1", NB_X0, CH4["vss"] + 160, NB_TAP, 330)
        p.sq("via", CH4["vss"], NB_TAP, 150)
    pen.vwire("m2", CH4["vbn"], -NB_STRAP["vbn"] - 160, NB_STRAP["vbn"] + 160, 260)
    pen.vwire("m2", CH4["vss"], -VSS_Y - 160, VSS_Y + 160, 260)
    for y in (VSS_Y, -VSS_Y, 0):
        pen.sq("via", CH4["vss"], y, 150)
    for n, y in VN_M4.items():
        ys = NB_STRAP[n] * (1 if y > 0 else -1)
        pen.vwire("m2", CH4[n], min(ys, y) - 185, max(ys, y) + 185, 260)
        pen.via2(CH4[n], y)
        pen.via3(CH4[n], y)
    # XMNOFF [vbn | enb | vss], W=1: drain up to the vbn strap, source down to the centre vss,
    # gate led right and down to the enb line on met3
    sx, fx, _ = mos(pen, OFFN_X0, 1000, 1000, 150, 1, "n", bar_side=None,
                    li_ext={0: NB_STRAP["vbn"] + 85, 1: 0})
    pen.sq("mcon", sx[0], NB_STRAP["vbn"], CO)
    yc = side_gate(pen, fx[0], 150, 1000, -1, OFFN_X0 + 1100)
    pen.stack(OFFN_X0 + 1100, yc)
    pen.vwire("m2", OFFN_X0 + 1100, ENB_M3 - 185, yc, 260)
    pen.via2(OFFN_X0 + 1100, ENB_M3)
    # vss: the bias rails at both edges and a ptap on the centre line up to the ring
    for y in (VSS_Y, -VSS_Y):
        tap_strip(pen, "p", MB_X0, CH4["vss"] + 300, y)
        pen.hwire("m1", MB_X0, CH4["vss"] + 300, y, 600)
    tap_strip(pen, "p", XL_VSS, XR - 200, 0)
    pen.box("psdm", XR - 400, -330, XR + 300, 330)
    # the met3 lines from the bias to the ring's buses
    pen.hwire("m3", CH2["en"] - 165, XR + BUS_EN + 165, EN_M3, 330)
    pen.hwire("m3", SW_X0, XR + BUS_ENB + 165, ENB_M3, 330)
    for xbus, y in ((BUS_EN, EN_M3), (BUS_ENB, ENB_M3)):
        pen.via2(XR + xbus, y)
    return xend


# ---------------------------------------------------------------- the phase buffers (right)
# Two halves on the ring rows' y levels (NMOS toward the centre line, PMOS outward), columns of
# inverters with the gates straight through the channel; the first inverters sit in the stages
# (column B1) and their outputs come here on eight met3 lines of one length.
# column: name, fingers, W of a PMOS finger, W of an NMOS finger, gate net, output net
BUF_TOP = [("DMop2", 4, 1500, 750, "b1_op2", "dm_op2"), ("DMon2", 4, 1500, 750, "b1_on2", "dm_on2"),
           ("B2ck0", 2, 1500, 750, "b1_on1", "b2_ck0"), ("D2", 2, 1500, 750, "b1_on1", "d2"),
           ("B2ck180", 4, 1500, 750, "b1_op1", "b2_ck180"), ("D3", 4, 1000, 500, "d2", "ckdiv"),
           ("B3ck0", 8, 1000, 500, "b2_ck0", "ck0"), ("B3ck180", 12, 1500, 750, "b2_ck180", "ck180")]
BUF_BOT = [("DMop4", 4, 1500, 750, "b1_op4", "dm_op4"), ("DMon4", 4, 1500, 750, "b1_on4", "dm_on4"),
           ("B2ck90", 2, 1500, 750, "b1_on3", "b2_ck90"), ("DMon3", 2, 1500, 750, "b1_on3", "dm_on3"),
           ("B2ck270", 2, 1500, 750, "b1_op3", "b2_ck270"), ("DMop3", 2, 1500, 750, "b1_op3", "dm_op3"),
           ("B3ck90", 8, 1000, 500, "b2_ck90", "ck90"), ("B3ck270", 8, 1000, 500, "b2_ck270", "ck270")]
# channel track (index into TRK) of each net that needs one; ckdiv leaves on met1 at EN_Y, and
# the dummies' outputs are only their own drains
BUF_TRK = {"b1_on1": 0, "ck180": 0, "b2_ck0": 1, "d2": 2, "ck0": 2, "b2_ck180": 3,
           "b1_op1": 0, "b1_op2": 0, "b1_on2": 0,
           "b1_on3": 0, "ck270": 0, "b2_ck90": 1, "b1_op3": 2, "ck90": 2, "b2_ck270": 3,
           "b1_op4": 0, "b1_on4": 0}


def inv_col(pen, x0, nf, wp, wn):
    """An inverter of nf fingers (nf even) on the ring's y levels: sources to the rails, each
    drain joined across the gap by met1, the drains joined at GC_Y, the gate bar in the gap with
    its contact over the left source. Returns the gate contact's x, the drains' x, the right edge."""
    sx, fx, _ = mos(pen, x0, PB, wp, 150, nf, "", bar_side=None,
                    li_ext={i: VDD_E for i in range(0, nf + 1, 2)})
    mos(pen, x0, NT - wn, wn, 150, nf, "", bar_side=None,
        li_ext={i: VSS_C for i in range(0, nf + 1, 2)})
    xg = sx[0]
    gate_bar(pen, fx, xg, wp, wn)
    gate_contact(pen, xg)
    drains = sx[1::2]
    for x in drains:
        pen.mcon(x, PB + 225)
        pen.mcon(x, NT - 225)
        pen.vwire("m1", x, NT - 225, PB + 225, 260)
    pen.hwire("m1", drains[0] - 130, drains[-1] + 130, NT - 225, 320)
    return xg, drains, x0 + (nf + 1) * SD + nf * 150


def bx_end(BX0):
    return BX0 + max(sum(c[1] * 440 + 290 + 330 for c in cols) for cols in (BUF_TOP, BUF_BOT)) + 400


def draw_buffers(ly, top, BX0):
    """Both halves; returns the b1 drops {net: (x, row)} and the ports {net: (layer, x, y)}."""
    drops, ports = {}, {}
    xend = bx_end(BX0)
    for sgn, cols in ((1, BUF_TOP), (-1, BUF_BOT)):
        pen = Pen(ly, top, db.Trans(db.Trans.M0, 0, 0) if sgn < 0 else db.Trans())
        users = {}
        for c in cols:
            users[c[4]] = users.get(c[4], 0) + 1
        x, seg = BX0, {}
        for name, nf, wp, wn, gnet, onet in cols:
            xg, drains, xr = inv_col(pen, x, nf, wp, wn)
            if onet in BUF_TRK:
                t = TRK[BUF_TRK[onet]]
                for d in drains:
                    to_track(pen, d, min(max(t, NT - 225), PB + 225), t)
                seg.setdefault((onet, t), []).extend(drains)
            elif onet == "ckdiv":                    # out on met1 at the en level
                for d in drains:
                    pen.vwire("m1", d, PB + 225, EN_Y + 130, 260)
                pen.hwire("m1", drains[0] - 130, xend - 100, EN_Y, 260)
                ports[onet] = ("m1", xend - 300, sgn * EN_Y)
            if gnet.startswith("b1_") and gnet not in drops:   # its b1 line comes down here
                drops[gnet] = (xg, sgn)
                pen.via(xg, GC_Y)
            if users[gnet] > 1 or not gnet.startswith("b1_"):
                t = TRK[BUF_TRK[gnet]]
                to_track(pen, xg, GC_Y, t)
                seg.setdefault((gnet, t), []).append(xg)
            x = xr + 330
        for (net, t), xs in seg.items():
            hi = max(xs) + 200
            if net.startswith("ck"):
                hi = xend - 100
                ports[net] = ("m3", hi - 200, sgn * t)
            pen.hwire("m3", min(xs) - 200, hi, t, 330)
    return drops, ports


def draw_ring(ly, top, XR, XEND):
    """The folded ring: stage cell x4, channel tracks, en/enb to their buses, rails, and each
    stage's rails and first-inverter outputs up to met3."""
    stage = ly.create_cell("dco_stage")
    draw_stage(Pen(ly, stage))
    t_top = db.Trans(XR, 0)
    t_bot = db.Trans(db.Trans.R180, XR + 2 * WS, 0)
    for t in (db.Trans(XR, 0), db.Trans(XR + WS, 0),
              db.Trans(db.Trans.R180, XR + 2 * WS, 0), db.Trans(db.Trans.R180, XR + WS, 0)):
        top.insert(db.CellInstArray(stage.cell_index(), t))
    pen = Pen(ly, top)
    r = col_geom("R")
    for t, (first, second) in ((t_top, (1, 2)), (t_bot, (3, 4))):
        rp = Pen(ly, top, t)
        row_wires(rp, first, second)
        for y, xs, xbus in ((EN_Y, r["x0"] + 765, BUS_EN), (ENB_Y, r["x0"] - 35, BUS_ENB)):
            xb = t.inverted().trans(db.Point(XR + xbus, 0)).x
            a, b = xs, WS + xs
            rp.hwire("m1", min(xb - 160, a - 200), max(xb + 160, b + 200), y, 260)
        for k in (0, 1):
            x = k * WS + VPX
            rp.via(x, VP_Y, vertical=False)
            rp.vwire("m2", x, VP_Y - 130, VP_M3_Y[k] + 185, 320)
            rp.via2(x, VP_M3_Y[k])
            x = k * WS + VNX
            rp.via(x, VN_Y, vertical=False)
            rp.vwire("m2", x, min(VN_Y - 130, VN_M4_Y[k] - 185), max(VN_Y + 130, VN_M4_Y[k] + 185),
                     320)
            rp.via2(x, VN_M4_Y[k])
            rp.via3(x, VN_M4_Y[k])
            b1 = col_geom("B1")
            for j, xd in enumerate((b1["sx"][1], b1["sx"][3])):
                y = B1_Y[B1_LINE[k][j]]
                rp.via(k * WS + xd, PB + 225)
                rp.vwire("m2", k * WS + xd, PB + 65, y + 185, 260)
                rp.via2(k * WS + xd, y)
    for xbus, y in ((BUS_EN, EN_Y), (BUS_ENB, ENB_Y)):     # (they reach the met3 lines too)
        h = max(y + 160, abs(EN_M3 if xbus == BUS_EN else ENB_M3) + 185)
        pen.vwire("m2", XR + xbus, -h, h, 260)
        pen.sq("via", XR + xbus, y, 150)
        pen.sq("via", XR + xbus, -y, 150)
    # rails: vss and its ptap on the centre line, vdd and its ntap at both outer edges
    x1, x2 = XR + 100, XEND - 300
    tap_strip(pen, "p", x1, x2, VSS_C)
    pen.hwire("m1", XL_VSS, XEND - 100, VSS_C, 500)
    for s in (1, -1):
        tap_strip(pen, "n", x1, x2, s * VDD_E)
        pen.hwire("m1", XR + XV_RING - 160, XEND - 100, s * VDD_E, 610)
        pen.via(XR + XV_RING, s * VDD_E)              # vdd from the bias on met3 (draw_bias)
        pen.via2(XR + XV_RING, s * VDD_E)
        pen.box("nwell", XR - 100, s * NW_Y[0], XEND, s * NW_Y[1])
        pen.box("psdm", XR + 2 * WS, s * (PB - 125), XEND - 100, s * (PB + 1500 + 125))
        pen.box("nsdm", XR + 2 * WS, s * (NT - 750 - 125), XEND - 100, s * (NT + 125))
    return t_top, t_bot


XR = 51500                  # the ring's left edge
XL_VDD = 34250              # where the ring's vdd rails end on the left (the vdd riser)
XL_VSS = 36600              # and its vss rail


def main(out):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("dco_core")
    draw_bias(ly, top, XR)
    bx0 = XR + 2 * WS + 2000
    XEND = bx_end(bx0)
    drops, ports = draw_buffers(ly, top, bx0)
    t_top, t_bot = draw_ring(ly, top, XR, XEND)
    pen = Pen(ly, top)
    # the source and sink rails' met3 lines: from the banks to one far end, all alike
    xfar = XR + 2 * WS - VPX + 165
    for n, y in VP_M3.items():
        pen.hwire("m3", CH3[n] - 165, xfar, y, 330)
    for n, y in VN_M4.items():
        pen.hwire("m4", CH4[n] - 165, xfar, y, 300)
    # the eight b1 lines: one length, from the leftmost B1 riser to past the last drop
    b1 = col_geom("B1")
    x_lo = XR + WS - b1["sx"][3] - 165
    x_hi = max(x for x, _ in drops.values()) + 165
    for row, names in ((1, ("b1_on1", "b1_op1", "b1_on2", "b1_op2")),
                       (-1, ("b1_on3", "b1_op3", "b1_on4", "b1_op4"))):
        for n, y in zip(names, (B1_Y[B1_LINE[0][0]], B1_Y[B1_LINE[0][1]], B1_Y[B1_LINE[1][0]],
                                B1_Y[B1_LINE[1][1]])):
            pen.hwire("m3", x_lo, x_hi, row * y, 300)
            x, sgn = drops[n]
            assert sgn == row
            pen.vwire("m2", x, row * (GC_Y - 160), row * (y + 185), 260)
            pen.via2(x, row * y)
    # ports, labelled on metal in the top cell (text and a pin shape), names as in the .subckt
    pins = [("m2", "iref", CH1["iref"], 0), ("m2", "en", CH2["en"], -1000),
            ("m2", "band0", CH2["band0"], 2835), ("m2", "band1", CH2["band1"], 6435),
            ("m2", "ifine", CH2["ifine"], 0), ("m1", "vdd", XR + 500, VDD_E),
            ("m1", "vss", XR + 500, VSS_C)]
    pins += [(lay, n, x, y) for n, (lay, x, y) in ports.items()]
    for lay, name, x, y in pins:
        pen.label(lay + "lbl", name, x, y)
        pen.sq(lay + "pin", x, y, 140)
    top.flatten(-1, True)
    npc = ly.layer(*LAY["npc"])                 # npc boxes closer than its spacing: merged
    r = db.Region(top.shapes(npc)).merged().sized(140).sized(-140)
    top.shapes(npc).clear()
    top.shapes(npc).insert(r)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    ly.write(out)
    b = top.dbbox()
    print(f"dco_core: {out}, {b.width():.2f} x {b.height():.2f} um = {b.width() * b.height():.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/dco_core.gds")
