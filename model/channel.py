"""Channel models for the receiver's benches: two RLGC ladders with skin and dielectric loss.

Specification ("The IP"): the far end is a bench driver with 50 ohm source and 150 ps edges; two
channels are RLGC ladders with skin and dielectric loss, each with 200 fF of pad and ESD capacitance;
the short one, a package plus trace, loses 4 dB at 625 MHz; the long one, a board trace with
connector, loses 14 dB. The models here: skin loss R ~ sqrt(f) from R-L branches, dielectric loss
G ~ f from R-C branches, 100 nF DC blocks, 200 fF a pad; |S21| at 625 MHz held to -4.0 +/- 0.3 dB
(short) and -14.0 +/- 0.5 dB (long); the pulse checked against an FFT of S21.

Each side of the differential pair is its own ground-referenced 50 ohm line (no coupling), so the
differential loss equals the single-ended loss. One side, transmitter to receiver:

    txp - C_pad - board trace [- connector - board trace] - DC block - package trace - C_pad - rxp

Both channels end in the same receiver package and run on the same board trace; they differ in the
route length and the connector. A line of length len is cut into N sections, each a series
impedance then a shunt admittance (per unit length x len/N):

    Z(f) = R_dc + j w L + sum_k (R_k || j w L_k)       skin: Re Z - R_dc ~ k_skin sqrt(f)
    Y(f) = j w C_0 + sum_k 1 / (R_k + 1 / (j w C_k))   dielectric: Re Y ~ w C tan(delta)

The branch corners f_k and weights come from fit_branch_table(): four branches hold sqrt(f) and f
within 2.4 % and 3.2 % from 10 MHz to 5 GHz, and the reactive parts they add (internal inductance, permittivity
that falls with frequency) are the causal partners of the loss. C_0 is set so that the line's
capacitance is C' at 625 MHz, where its impedance is sqrt(L'/C') = 50 ohm.

The loss figures: plain lines of these kinds and lengths lose -0.56 dB (short) and -1.75 dB (long)
at 625 MHz, where the specification asks -4 and -14 dB. So each line keeps the loss shape of a real
line of its kind (on the board, conductor and dielectric loss equal near 1 GHz) and takes one loss
scale, fitted by fit_loss_scales() to the centre of each channel's tolerance: 8.43 on the board,
6.63 in the package. The delays, impedances and the connector are the real parts'.

Measurement helpers (product code, tested in tests/test_channel.py): s21_from_ac, pulse_from_s21,
compare_pulses, read_wrdata, run_ngspice.

Command line:
    python3 -m model.channel --out DIR        writes DIR/channel_short.spice, DIR/channel_long.spice
    python3 -m model.channel --plot PNG       |S21| and pulse responses from ngspice runs
    python3 -m model.channel --summary        element counts, delays, |S21| at 625 MHz (Python)
    python3 -m model.channel --fit            refits the loss scales (prints them)
"""

from __future__ import annotations

import argparse
import dataclasses
import datetime
import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# --- Fixed figures: the bench driver, the pads, the DC blocks and the loss targets -------------

Z_REF_OHM = 50.0  # driver source and receiver termination, each side
C_PAD_F = 200e-15  # pad and ESD capacitance at each pad
C_DC_BLOCK_F = 100e-9  # off-chip AC coupling capacitor, each side
F_SPEC_HZ = 625e6  # Nyquist frequency of 1.25 Gb/s, where the loss is specified
LOSS_TARGET_DB = {"short": -4.0, "long": -14.0}  # |S21| at F_SPEC_HZ, centre of the tolerance
LOSS_TOLERANCE_DB = {"short": 0.3, "long": 0.5}
T_BIT_S = 800e-12  # one bit at 1.25 Gb/s
T_EDGE_S = 150e-12  # driver edge, 0 to 100 % (ngspice PULSE rise and fall)

# --- Ladder discretisation ---------------------------------------------------------------------

# Section delay at most 35 ps: an L-C ladder section of delay tau cuts off at 1/(pi tau) = 9.1 GHz,
# and its phase error at 3 GHz is 2 asin(w tau / 2) / (w tau) - 1, about 2 %; the 150 ps edge is four
# sections long. The long channel stays near 53 sections a side, which the transistor lane can carry.
T_SECTION_MAX_S = 35e-12

# Branch tables: sum_k w_k x_k^2 / (1 + x_k^2), x_k = f / f_k, approximates (f / 1 GHz)^p over
# 10 MHz to 5 GHz. From fit_branch_table(0.5, 4) and fit_branch_table(1.0, 4), rounded to three
# figures; the rounded tables hold 2.4 % (skin) and 3.2 % (dielectric), checked by the tests.
F_BAND_LO_HZ, F_BAND_HI_HZ, F_NORM_HZ = 10e6, 5e9, 1e9
SKIN_BRANCHES = ((6.91e6, 0.137), (65.2e6, 0.219), (431e6, 0.558), (3.09e9, 1.76))  # (f_k, w_k)
DIELECTRIC_BRANCHES = ((11.3e6, 0.0185), (87.3e6, 0.105), (573e6, 0.688), (4.41e9, 7.18))


def branch_shape(f_hz, table):
    """sum_k w_k x^2/(1+x^2), x = f/f_k: the real part of R_k || j w L_k (or of a series R_k C_k
    admittance), in units of the branch's high-frequency value."""
    f = np.asarray(f_hz, dtype=float)[..., None]
    fk = np.array([t[0] for t in table])
    wk = np.array([t[1] for t in table])
    x2 = (f / fk) ** 2
    return (x2 / (1 + x2)) @ wk


def fit_branch_table(exponent, n_branches, f_lo_hz=F_BAND_LO_HZ, f_hi_hz=F_BAND_HI_HZ,
                     f_norm_hz=F_NORM_HZ):
    """Corners and weights of n first-order branches whose summed real part follows
    (f / f_norm)^exponent over f_lo..f_hi: least squares on the relative error, then on its cube to
    flatten the ripple towards equal peaks. Returns (table, worst relative error)."""
    from scipy.optimize import least_squares, nnls

    if not (0 < f_lo_hz < f_hi_hz) or n_branches < 1 or exponent <= 0:
        raise ValueError("fit_branch_table: need 0 < f_lo < f_hi, n >= 1, exponent > 0")
    f = np.geomspace(f_lo_hz, f_hi_hz, 200)
    target = (f / f_norm_hz) ** exponent

    def rel_error(p):
        table = tuple(zip(np.exp(p[:n_branches]), np.exp(p[n_branches:])))
        return branch_shape(f, table) / target - 1

    fk0 = np.geomspace(0.7 * f_lo_hz, 0.9 * f_hi_hz, n_branches)
    shape0 = (f[:, None] / fk0) ** 2 / (1 + (f[:, None] / fk0) ** 2)
    w0, _ = nnls(shape0 / target[:, None], np.ones_like(f))
    p = np.r_[np.log(fk0), np.log(np.maximum(w0, 1e-3 * w0.max()))]
    p = least_squares(rel_error, p).x
    p = least_squares(lambda q: rel_error(q) ** 3, p).x
    order = np.argsort(p[:n_branches])
    table = tuple((float(np.exp(p[i])), float(np.exp(p[n_branches + i]))) for i in order)
    return table, float(np.abs(rel_error(p)).max())


# --- Lines, lumped parts, channels -------------------------------------------------------------


@dataclass(frozen=True)
class LineType:
    """Per-unit-length figures of one kind of line (at 625 MHz for L' and C')."""
    name: str
    l_h_per_m: float  # L'
    c_f_per_m: float  # C'
    r_dc_ohm_per_m: float  # R_dc'
    k_skin_ohm_per_m_rthz: float  # skin resistance per metre = k_skin sqrt(f)
    tan_delta: float  # dielectric loss tangent: G' = w C' tan(delta)

    def __post_init__(self):
        for field in ("l_h_per_m", "c_f_per_m"):
            if not getattr(self, field) > 0:
                raise ValueError(f"{self.name}: {field} must be positive")
        for field in ("r_dc_ohm_per_m", "k_skin_ohm_per_m_rthz", "tan_delta"):
            if not getattr(self, field) >= 0:
                raise ValueError(f"{self.name}: {field} must be zero or positive")

    @property
    def z0_ohm(self):
        return math.sqrt(self.l_h_per_m / self.c_f_per_m)

    @property
    def delay_s_per_m(self):
        return math.sqrt(self.l_h_per_m * self.c_f_per_m)

    def with_loss_scale(self, scale):
        """The same line with R_dc', k_skin' and tan(delta) all multiplied by scale: same shape."""
        if not scale > 0:
            raise ValueError("loss scale must be positive")
        return dataclasses.replace(self, name=f"{self.name} x{scale:.3g}",
                                   r_dc_ohm_per_m=self.r_dc_ohm_per_m * scale,
                                   k_skin_ohm_per_m_rthz=self.k_skin_ohm_per_m_rthz * scale,
                                   tan_delta=self.tan_delta * scale)


@dataclass(frozen=True)
class Line:
    """A length of one line type, cut into sections no longer than T_SECTION_MAX_S."""
    kind: LineType
    length_m: float

    def __post_init__(self):
        if not (self.length_m > 0 and math.isfinite(self.length_m)):
            raise ValueError(f"line length must be positive, got {self.length_m}")

    @property
    def delay_s(self):
        return self.length_m * self.kind.delay_s_per_m

    @property
    def sections(self):
        return max(1, math.ceil(self.delay_s / T_SECTION_MAX_S - 1e-9))


@dataclass(frozen=True)
class Connector:
    """A board-to-board connector as a lumped T: l_h/2, c_f to ground, l_h/2."""
    l_h: float
    c_f: float

    def __post_init__(self):
        if not (self.l_h > 0 and self.c_f > 0):
            raise ValueError("connector L and C must be positive")

    @property
    def delay_s(self):
        return math.sqrt(self.l_h * self.c_f)


@dataclass(frozen=True)
class DcBlock:
    c_f: float = C_DC_BLOCK_F


@dataclass(frozen=True)
class Channel:
    name: str
    route: tuple  # Line, Connector and DcBlock from the transmitter pad to the receiver pad
    c_pad_f: float = C_PAD_F

    @property
    def delay_s(self):
        return sum(part.delay_s for part in self.route if not isinstance(part, DcBlock))

    @property
    def sections(self):
        return sum(part.sections for part in self.route if isinstance(part, Line))


# A plain 5-mil, half-ounce FR4 stripline, eps_r 4.2: L' and C' for 50 ohm and 6.84 ns/m;
# R_dc' = rho / (w t) = 1.72e-8 / (127 um x 17.5 um); skin 42 ohm/m at 1 GHz (both faces of the
# strip plus the planes' return, 1.3 x rho / (2 w delta)); tan(delta) 0.02. Conductor and dielectric
# loss are equal near 1 GHz, as on a real board.
FR4_STRIPLINE = LineType("FR4 stripline 5 mil", l_h_per_m=342e-9, c_f_per_m=137e-12,
                         r_dc_ohm_per_m=7.7, k_skin_ohm_per_m_rthz=1.33e-3, tan_delta=0.02)
# A fine-line package substrate trace, 25 um x 15 um copper, eps_r 3.5 build-up: 50 ohm, 6.24 ns/m;
# R_dc' = 1.72e-8 / (25 um x 15 um); skin 214 ohm/m at 1 GHz; tan(delta) 0.015.
PACKAGE_TRACE = LineType("package trace 25 um", l_h_per_m=312e-9, c_f_per_m=125e-12,
                         r_dc_ohm_per_m=46.0, k_skin_ohm_per_m_rthz=6.77e-3, tan_delta=0.015)

# Loss scales from fit_loss_scales(): each channel at the centre of its tolerance.
BOARD_LOSS_SCALE = 8.43
PACKAGE_LOSS_SCALE = 6.63

BOARD_TRACE = FR4_STRIPLINE.with_loss_scale(BOARD_LOSS_SCALE)
RX_PACKAGE = PACKAGE_TRACE.with_loss_scale(PACKAGE_LOSS_SCALE)
# Connector: pins 1.0 nH, pads and vias 0.6 pF: a 41 ohm, 24 ps capacitive discontinuity.
BOARD_CONNECTOR = Connector(l_h=1.0e-9, c_f=0.6e-12)


def make_channels(board=BOARD_TRACE, package=RX_PACKAGE, connector=BOARD_CONNECTOR):
    """The two channels; the board and package line types are arguments so the fit can vary them."""
    pkg = Line(package, 12e-3)  # 12 mm from ball to bump: 75 ps
    return {
        # 5 cm of board from the driver to the AC-coupling caps beside the receiver's package.
        "short": Channel("channel_short", (Line(board, 50e-3), DcBlock(), pkg)),
        # 25 cm: 12.5 cm on the driver's card, the connector, 12.5 cm on the receiver's card.
        "long": Channel("channel_long", (Line(board, 125e-3), connector, Line(board, 125e-3),
                                         DcBlock(), pkg)),
    }


CHANNELS = make_channels()


def channel(name):
    """The channel called short or long (or channel_short, channel_long); anything else raises."""
    key = name[len("channel_"):] if isinstance(name, str) and name.startswith("channel_") else name
    if key not in CHANNELS:
        raise KeyError(f"unknown channel {name!r}: short or long")
    return CHANNELS[key]


# --- Elements of one side ----------------------------------------------------------------------


@dataclass(frozen=True)
class Element:
    name: str
    n1: str
    n2: str
    value: float

    @property
    def kind(self):
        return self.name[0]


def section_elements(kind, length_m, prefix, node_in, node_out):
    """One ladder section of a line of type kind and length length_m (per-unit-length figures x
    length): series R_dc, L, the skin R||L branches, then shunt C_0 and the dielectric R-C branches."""
    w_ref = 2 * math.pi * F_SPEC_HZ
    r_dc = kind.r_dc_ohm_per_m * length_m
    l_ext = kind.l_h_per_m * length_m
    r_skin_1ghz = kind.k_skin_ohm_per_m_rthz * math.sqrt(F_NORM_HZ) * length_m
    g_diel_1ghz = 2 * math.pi * F_NORM_HZ * kind.c_f_per_m * kind.tan_delta * length_m
    # the series chain: R_dc, L, then one R || L pair a skin branch, joined in order
    series = ([("dc", [("R", r_dc)])] if r_dc > 0 else []) + [("", [("L", l_ext)])]
    if r_skin_1ghz > 0:
        for k, (f_k, w_k) in enumerate(SKIN_BRANCHES, start=1):
            r_k = r_skin_1ghz * w_k  # the branch's resistance above its corner
            l_k = r_k / (2 * math.pi * f_k)  # corner f_k = R_k / (2 pi L_k)
            series.append((f"s{k}", [("R", r_k), ("L", l_k)]))
    out = []
    node = node_in
    for i, (tag, parts) in enumerate(series):
        nxt = node_out if i == len(series) - 1 else f"{prefix}_{i + 1}"
        out += [Element(f"{kind_letter}{prefix}{tag}", node, nxt, value) for kind_letter, value in parts]
        node = nxt
    c_total = kind.c_f_per_m * length_m
    c_branches = 0.0
    if g_diel_1ghz > 0:
        for k, (f_k, w_k) in enumerate(DIELECTRIC_BRANCHES, start=1):
            r_k = 1 / (g_diel_1ghz * w_k)  # the branch's conductance above its corner is 1/R_k
            c_k = 1 / (2 * math.pi * f_k * r_k)
            c_branches += c_k / (1 + (w_ref * r_k * c_k) ** 2)  # its capacitance at 625 MHz
            out.append(Element(f"R{prefix}d{k}", node_out, f"{prefix}d{k}", r_k))
            out.append(Element(f"C{prefix}d{k}", f"{prefix}d{k}", "0", c_k))
    c_0 = c_total - c_branches
    if not c_0 > 0:
        raise ValueError(f"{kind.name}: tan(delta) {kind.tan_delta} leaves no shunt capacitance")
    out.append(Element(f"C{prefix}", node_out, "0", c_0))
    return out


def side_elements(ch, side):
    """All elements of one side (side 'p' or 'n') from its tx pad to its rx pad."""
    if side not in ("p", "n"):
        raise ValueError(f"side must be p or n, got {side!r}")
    tx, rx = f"tx{side}", f"rx{side}"
    out = [Element(f"C{side}padtx", tx, "0", ch.c_pad_f)]
    node = tx
    for i, part in enumerate(ch.route):
        last = i == len(ch.route) - 1
        if isinstance(part, Line):
            n = part.sections
            for j in range(n):
                node_out = rx if (last and j == n - 1) else f"{side}{i}_{j}"
                out += section_elements(part.kind, part.length_m / n, f"{side}{i}_{j}", node, node_out)
                node = node_out
        else:
            node_out = rx if last else f"{side}{i}"
            if isinstance(part, Connector):
                out += [Element(f"L{side}{i}a", node, f"{side}{i}m", part.l_h / 2),
                        Element(f"C{side}{i}", f"{side}{i}m", "0", part.c_f),
                        Element(f"L{side}{i}b", f"{side}{i}m", node_out, part.l_h / 2)]
            elif isinstance(part, DcBlock):
                out.append(Element(f"C{side}{i}blk", node, node_out, part.c_f))
            else:
                raise TypeError(f"unknown route part {part!r}")
            node = node_out
    out.append(Element(f"C{side}padrx", rx, "0", ch.c_pad_f))
    return out


def subckt_text(name, channels=None):
    """The ngspice subcircuit `channel_NAME txp txn rxp rxn` as text."""
    ch = channel(name) if channels is None else channels[name]
    lines = [
        f"* {ch.name}: generated by model/channel.py (python3 -m model.channel --out DIR); do not edit",
        f"* One side: 50 ohm lines, {ch.sections} ladder sections, delay {ch.delay_s * 1e9:.3f} ns;"
        f" |S21| at 625 MHz {LOSS_TARGET_DB[ch.name.split('_')[1]]:+.1f} dB (specification).",
        f"* Pads {ch.c_pad_f * 1e15:.0f} fF at tx and rx; 100 nF DC block; p and n uncoupled.",
    ]
    for part in ch.route:
        if isinstance(part, Line):
            k = part.kind
            lines.append(f"*   {k.name}: {part.length_m * 1e3:.1f} mm, {part.sections} sections, "
                         f"{k.z0_ohm:.1f} ohm, {part.delay_s * 1e12:.0f} ps, R_dc' {k.r_dc_ohm_per_m:.4g} "
                         f"ohm/m, k_skin' {k.k_skin_ohm_per_m_rthz:.4g} ohm/m/rtHz, tan(delta) "
                         f"{k.tan_delta:.4g}")
        elif isinstance(part, Connector):
            lines.append(f"*   connector: {part.l_h * 1e9:.2f} nH, {part.c_f * 1e12:.2f} pF (T)")
        else:
            lines.append(f"*   DC block {part.c_f * 1e9:.0f} nF")
    lines.append(f".subckt {ch.name} txp txn rxp rxn")
    for side in ("p", "n"):
        for e in side_elements(ch, side):
            lines.append(f"{e.name} {e.n1} {e.n2} {e.value:.6g}")
    lines.append(f".ends {ch.name}")
    return "\n".join(lines) + "\n"


def write_subckts(out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for key in ("short", "long"):
        path = out_dir / f"channel_{key}.spice"
        path.write_text(subckt_text(key))
        paths.append(path)
    return paths


# --- The same ladder solved in Python (for the fit and the cross-check against ngspice) ---------


def s21_nodal(elements, f_hz, tx="txp", rx="rxp", z_ref_ohm=Z_REF_OHM):
    """S21 of one side's element list between z_ref terminations, by nodal analysis:
    the source is a 1 V open-circuit source behind z_ref at tx, so S21 = 2 V(rx)."""
    from scipy.sparse import coo_matrix
    from scipy.sparse.linalg import spsolve

    nodes = {}
    for e in elements:
        for n in (e.n1, e.n2):
            if n != "0" and n not in nodes:
                nodes[n] = len(nodes)
    if tx not in nodes or rx not in nodes:
        raise ValueError("s21_nodal: tx or rx node missing")
    out = []
    for f in np.atleast_1d(np.asarray(f_hz, dtype=float)):
        s = 2j * math.pi * f
        rows, cols, vals = [], [], []

        def stamp(a, b, y):
            for n1, n2, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if n1 != "0" and n2 != "0":
                    rows.append(nodes[n1]); cols.append(nodes[n2]); vals.append(sign * y)

        for e in elements:
            y = {"R": lambda v: 1 / v, "L": lambda v: 1 / (s * v), "C": lambda v: s * v}[e.kind](e.value)
            stamp(e.n1, e.n2, y)
        stamp(tx, "0", 1 / z_ref_ohm)
        stamp(rx, "0", 1 / z_ref_ohm)
        y_mat = coo_matrix((vals, (rows, cols)), shape=(len(nodes),) * 2).tocsc()
        i_src = np.zeros(len(nodes), dtype=complex)
        i_src[nodes[tx]] = 1 / z_ref_ohm
        v = spsolve(y_mat, i_src)
        out.append(2 * v[nodes[rx]])
    return np.array(out)


def loss_db_at_spec(ch):
    return float(20 * np.log10(abs(s21_nodal(side_elements(ch, "p"), F_SPEC_HZ)[0])))


def fit_loss_scales():
    """Board and package loss scales that put both channels at the centre of their tolerance at
    625 MHz (two targets, two unknowns; the package is common to both channels)."""
    from scipy.optimize import fsolve

    def miss(p):
        chs = make_channels(FR4_STRIPLINE.with_loss_scale(p[0]), PACKAGE_TRACE.with_loss_scale(p[1]))
        return [loss_db_at_spec(chs[k]) - LOSS_TARGET_DB[k] for k in ("short", "long")]

    sol, info, ok, msg = fsolve(miss, [BOARD_LOSS_SCALE, PACKAGE_LOSS_SCALE], full_output=True)
    if ok != 1:
        raise RuntimeError(f"fit_loss_scales did not converge: {msg}")
    return float(sol[0]), float(sol[1])


# --- Measurement helpers ------------------------------------------------------------------------


def _finite_1d(name, x, dtype=float):
    a = np.asarray(x, dtype=dtype)
    if a.ndim != 1 or a.size == 0:
        raise ValueError(f"{name}: need a non-empty 1-D array")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: holds NaN or inf")
    return a


def s21_from_ac(v_load, v_source_open):
    """S21 = 2 V(load) / V(source, open circuit), source and load both the reference impedance."""
    vl = _finite_1d("v_load", v_load, complex)
    vs = _finite_1d("v_source_open", v_source_open, complex)
    if vl.shape != vs.shape:
        raise ValueError("s21_from_ac: load and source vectors differ in length")
    if np.any(vs == 0):
        raise ValueError("s21_from_ac: source voltage is zero")
    return 2 * vl / vs


def db20(x):
    a = np.abs(np.asarray(x))
    if np.any(a == 0):
        raise ValueError("db20: zero magnitude")
    return 20 * np.log10(a)


def trapezoid_pulse_v(t_s, t_bit_s=T_BIT_S, t_edge_s=T_EDGE_S, t_delay_s=0.0, v_step=1.0):
    """The driver's one-bit pulse: linear edges of t_edge (0-100 %), width t_bit at half height,
    rising from t_delay. Equals ngspice PULSE(0 v td tr tf pw) with pw = t_bit - t_edge."""
    t = np.asarray(t_s, dtype=float) - t_delay_s
    ramp = lambda x: np.clip(x, 0, None)
    return v_step * (ramp(t) - ramp(t - t_edge_s) - ramp(t - t_bit_s) + ramp(t - t_bit_s - t_edge_s)) / t_edge_s


def pulse_from_s21(f_hz, s21, t_bit_s=T_BIT_S, t_edge_s=T_EDGE_S, t_delay_s=1e-9, v_step=1.0,
                   f_max_hz=100e9, s21_dc=None):
    """Received pulse at the load for a one-bit pulse of v_step (open circuit) from the source,
    by inverse FFT: V_load(f) = S21(f) / 2 * X(f), X(f) = v t_bit sinc(f t_bit) sinc(f t_edge)
    exp(-j 2 pi f (t_delay + (t_bit + t_edge) / 2)).

    f_hz must be the uniform grid df, 2 df, ... K df; the window is 1/df long and periodic. Above
    K df the spectrum is padded with zeros up to f_max_hz, which sets the time step 1/(2 f_max).
    The DC bin is s21_dc, by default |S21(df)| with the sign of its real part: the window is far
    shorter than the 10 us that the DC blocks take to droop, so inside it they pass DC (the bin moves
    the result by only S21(0) x pulse area / window). Returns (t_s, v_load)."""
    f = _finite_1d("f_hz", f_hz)
    h = _finite_1d("s21", s21, complex)
    if f.shape != h.shape:
        raise ValueError("pulse_from_s21: f and s21 differ in length")
    if f.size < 8:
        raise ValueError("pulse_from_s21: need at least 8 frequencies")
    df = f[0]
    if not df > 0 or not np.allclose(f, df * np.arange(1, f.size + 1), rtol=0, atol=1e-6 * df):
        raise ValueError("pulse_from_s21: f must be df, 2 df, ..., K df")
    if not (t_bit_s > 0 and t_edge_s > 0 and t_delay_s >= 0):
        raise ValueError("pulse_from_s21: t_bit and t_edge must be positive")
    k_max = max(f.size, int(round(f_max_hz / df)))
    n_time = 2 * k_max
    dt = 1 / (n_time * df)
    if t_delay_s + t_bit_s + t_edge_s >= 0.5 / df:
        raise ValueError("pulse_from_s21: the pulse does not fit in half the window")
    spec = np.zeros(k_max + 1, dtype=complex)
    spec[0] = math.copysign(abs(h[0]), h[0].real) if s21_dc is None else s21_dc
    spec[1:f.size + 1] = h
    fk = df * np.arange(k_max + 1)
    x = (v_step * t_bit_s * np.sinc(fk * t_bit_s) * np.sinc(fk * t_edge_s)
         * np.exp(-2j * math.pi * fk * (t_delay_s + (t_bit_s + t_edge_s) / 2)))
    v = np.fft.irfft(spec / 2 * x, n=n_time) / dt
    return np.arange(n_time) * dt, v


@dataclass(frozen=True)
class PulseDiff:
    peak_error: float  # (peak_test - peak_ref) / peak_ref, peaks taken at max |p|, signed
    rms_error: float  # rms(p_test - p_ref) / |peak_ref|
    peak_time_error_s: float  # t_peak_test - t_peak_ref

    def within(self, peak=0.03, rms=0.02, time_s=20e-12):
        """Names of the limits missed (empty when all are met)."""
        missed = []
        if not abs(self.peak_error) <= peak:
            missed.append("peak")
        if not self.rms_error <= rms:
            missed.append("rms")
        if not abs(self.peak_time_error_s) <= time_s:
            missed.append("peak_time")
        return missed


def _peak(t, p):
    """Value and time of max |p|, the time refined by a parabola through the three samples."""
    i = int(np.argmax(np.abs(p)))
    if 0 < i < len(p) - 1:
        y0, y1, y2 = p[i - 1], p[i], p[i + 1]
        den = y0 - 2 * y1 + y2
        d = 0.5 * (y0 - y2) / den if den != 0 else 0.0
        d = float(np.clip(d, -0.5, 0.5))
        return y1 - 0.25 * (y0 - y2) * d, t[i] + d * (t[i + 1] - t[i])
    return p[i], t[i]


def compare_pulses(t_s, p_ref, p_test):
    """Compares two pulses sampled on one uniform time grid (see PulseDiff)."""
    t = _finite_1d("t_s", t_s)
    a = _finite_1d("p_ref", p_ref)
    b = _finite_1d("p_test", p_test)
    if not (t.shape == a.shape == b.shape) or t.size < 3:
        raise ValueError("compare_pulses: t, p_ref and p_test must have one length, at least 3")
    if not np.all(np.diff(t) > 0):
        raise ValueError("compare_pulses: t must increase")
    peak_a, t_a = _peak(t, a)
    peak_b, t_b = _peak(t, b)
    if peak_a == 0:
        raise ValueError("compare_pulses: the reference pulse is zero")
    return PulseDiff(peak_error=float((peak_b - peak_a) / peak_a),
                     rms_error=float(np.sqrt(np.mean((b - a) ** 2)) / abs(peak_a)),
                     peak_time_error_s=float(t_b - t_a))


# --- ngspice runs -------------------------------------------------------------------------------


def run_ngspice(deck_text, run_dir):
    """Runs `ngspice -b deck.sp` in run_dir, one thread. Raises when ngspice is missing, fails, or
    reports an error. Returns the log text."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise FileNotFoundError("ngspice is not on PATH")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "deck.sp").write_text(deck_text)
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(run_dir.resolve()))
    proc = subprocess.run([exe, "-b", "deck.sp"], cwd=run_dir, env=env, capture_output=True,
                          text=True, timeout=600)
    log = proc.stdout + proc.stderr
    (run_dir / "run.log").write_text(log)
    bad = [ln for ln in log.splitlines() if ln.lower().startswith(("error", "fatal"))]
    if proc.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {run_dir} (rc {proc.returncode}):\n" + "\n".join(log.splitlines()[-15:]))
    return log


def read_wrdata(path, n_complex=0, n_real=0):
    """Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames: a header, then the
    scale and each vector (two columns, re and im, for a complex one). Returns (scale, [vectors])."""
    if (n_complex > 0) == (n_real > 0):
        raise ValueError("read_wrdata: give n_complex or n_real")
    lines = Path(path).read_text().split("\n")
    rows = [ln.split() for ln in lines[1:] if ln.strip()]
    n_cols = 1 + (2 * n_complex if n_complex else n_real)
    if not rows:
        raise ValueError(f"read_wrdata: no data in {path}")
    if any(len(r) != n_cols for r in rows):
        raise ValueError(f"read_wrdata: {path} does not have {n_cols} columns on every row")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as err:
        raise ValueError(f"read_wrdata: {path}: {err}") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"read_wrdata: {path} holds NaN or inf")
    if n_complex:
        vecs = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(n_complex)]
    else:
        vecs = [data[:, 1 + k] for k in range(n_real)]
    return data[:, 0], vecs


def _bench_head(title, key):
    return f"""* {title}
* source: 50 ohm a side, driven differentially (+v/2 on p, -v/2 on n); load: 50 ohm a side to ground
.include channel_{key}.spice
Rsp sp txp {Z_REF_OHM:g}
Rsn sn txn {Z_REF_OHM:g}
Xch txp txn rxp rxn channel_{key}
Rlp rxp 0 {Z_REF_OHM:g}
Rln rxn 0 {Z_REF_OHM:g}
"""


def ac_deck(key, sweep):
    """A plain ngspice deck for S21 of channel key: sweep is an ngspice ac sweep ('lin 1 625meg 625meg')."""
    channel(key)
    return _bench_head(f"channel_{key}: S21 by .ac ({sweep})", key) + f"""Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac {sweep}
wrdata ac.txt v(rxp) v(rxn) v(sp) v(sn)
.endc
.end
"""


def pulse_deck(key, t_stop_s=30e-9, t_step_s=2e-12, t_delay_s=1e-9):
    """A plain ngspice deck for the pulse response: one 800 ps bit, 150 ps edges, 1 V open-circuit
    differential, 50 ohm each end."""
    channel(key)
    pw = T_BIT_S - T_EDGE_S
    pulse = f"{t_delay_s:g} {T_EDGE_S:g} {T_EDGE_S:g} {pw:g} 1"
    return _bench_head(f"channel_{key}: pulse response, one 800 ps bit, 150 ps edges", key) + f"""Vsp sp 0 pulse(0 0.5 {pulse})
Vsn sn 0 pulse(0 -0.5 {pulse})
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {t_step_s:g} {t_stop_s:g} 0 {t_step_s:g}
wrdata tran.txt v(rxp) v(rxn) v(sp) v(sn)
.endc
.end
"""


def measure_s21(key, sweep, run_dir):
    """Runs ac_deck in run_dir; returns (f_hz, differential S21, common-mode leak V(rxp)+V(rxn))."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / f"channel_{key}.spice").write_text(subckt_text(key))
    run_ngspice(ac_deck(key, sweep), run_dir)
    f, (vrp, vrn, vsp, vsn) = read_wrdata(run_dir / "ac.txt", n_complex=4)
    return f, s21_from_ac(vrp - vrn, vsp - vsn), vrp + vrn


def measure_pulse(key, run_dir, t_stop_s=30e-9, t_step_s=2e-12, t_delay_s=1e-9):
    """Runs pulse_deck in run_dir; returns (t_s, differential load voltage) on the uniform grid."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / f"channel_{key}.spice").write_text(subckt_text(key))
    run_ngspice(pulse_deck(key, t_stop_s, t_step_s, t_delay_s), run_dir)
    t, (vrp, vrn, _, _) = read_wrdata(run_dir / "tran.txt", n_real=4)
    grid = np.arange(0, t_stop_s + t_step_s / 2, t_step_s)
    return grid, np.interp(grid, t, vrp - vrn)


def s21_sweep_for_pulse(df_hz=10e6, f_max_hz=10e9):
    """The .ac sweep for pulse_from_s21: df, 2 df, ..., f_max."""
    n = int(round(f_max_hz / df_hz))
    return f"lin {n} {df_hz:g} {n * df_hz:g}"


# --- Plot and summary -----------------------------------------------------------------------------


def summary():
    """Per channel: sections and elements a side, delay, |S21| at 625 MHz (Python nodal solve)."""
    rows = {}
    for key, ch in CHANNELS.items():
        els = side_elements(ch, "p")
        rows[key] = dict(sections=ch.sections, elements_per_side=len(els),
                         nodes_per_side=len({n for e in els for n in (e.n1, e.n2)} - {"0"}),
                         delay_ns=ch.delay_s * 1e9, s21_625mhz_db=loss_db_at_spec(ch))
    return rows


def plot_loss(png_path, run_root="build/channel/plot"):
    """|S21| from 10 MHz to 3 GHz (ngspice .ac) and the pulse responses (ngspice .tran) of both
    channels, 625 MHz marked. Writes png_path; the runs stay in run_root."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run_root = Path(run_root)
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    version = next((ln.strip(" *").split(" ")[0] for ln in version.splitlines() if "ngspice-" in ln),
                   "ngspice")
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.6))
    for key, colour in (("short", "tab:blue"), ("long", "tab:red")):
        f, s21, _ = measure_s21(key, "dec 100 10meg 3g", run_root / f"ac_{key}")
        _, s21_spec, _ = measure_s21(key, "lin 1 625meg 625meg", run_root / f"ac625_{key}")
        loss = float(db20(s21_spec)[0])
        ax1.semilogx(f / 1e9, db20(s21), color=colour,
                     label=f"{key}: {loss:.2f} dB at 625 MHz, {CHANNELS[key].delay_s * 1e9:.2f} ns")
        ax1.plot([0.625], [loss], "o", color=colour)
        t, v = measure_pulse(key, run_root / f"tran_{key}", t_stop_s=8e-9)
        ax2.plot(t * 1e9, v, color=colour, label=key)
    ax2.plot(t * 1e9, trapezoid_pulse_v(t, t_delay_s=1e-9) / 2, "k:", lw=0.8, label="through (no channel)")
    ax1.axvline(0.625, color="grey", lw=0.8, ls="--")
    ax1.set(xlabel="frequency (GHz)", ylabel="|Sdd21| (dB)", xlim=(0.01, 3), ylim=(-45, 1),
            title="channel loss, 50 ohm each end")
    ax2.set(xlabel="time (ns)", ylabel="V at load per V source (open circuit)", xlim=(0, 8),
            title="pulse: one 800 ps bit, 150 ps edges")
    for ax in (ax1, ax2):
        ax.grid(True, which="both", lw=0.3)
        ax.legend(fontsize=7)
    fig.text(0.01, 0.01, f"made by python3 -m model.channel --plot {png_path}: {version} .ac and .tran runs "
             f"in {run_root}/, {stamp}",
             fontsize=6, color="grey")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    Path(png_path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png_path, dpi=90)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m model.channel", description=__doc__.split("\n")[0])
    ap.add_argument("--out", help="write channel_short.spice and channel_long.spice into this folder")
    ap.add_argument("--plot", help="write the loss and pulse figure (PNG) to this path")
    ap.add_argument("--summary", action="store_true", help="print sections, elements, delay, loss")
    ap.add_argument("--fit", action="store_true", help="refit and print the loss scales")
    args = ap.parse_args(argv)
    if not (args.out or args.plot or args.summary or args.fit):
        ap.error("nothing to do: give --out, --plot, --summary or --fit")
    if args.fit:
        board, package = fit_loss_scales()
        print(f"board_loss_scale = {board:.4f}\npackage_loss_scale = {package:.4f}")
    if args.out:
        for path in write_subckts(args.out):
            print(f"wrote {path}")
    if args.summary:
        for key, row in summary().items():
            print(" ".join(f"{key}_{k} = {v:.4g}" for k, v in row.items()))
    if args.plot:
        plot_loss(args.plot)
        print(f"wrote {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
