"""The loop model: the receiver's sampled link and rx_logic's acquisition and tracking loop, bit by bit.

Two parts, kept apart so that the logic bench (cocotb around the RTL) and the model bench use the
same environment:

- The environment: DcoLaw (the DCO's frequency against band and fine code, from the corner's
  transistor runs or typed in from recorded ones) and Link (the data stream after the channel and
  CTLE, the four samplers and the DCO's four phases). Link.half_word(band, fine) gives one ckd4
  cycle: four DCO periods, eight data and eight edge decisions as rx_logic's d_in/e_in carry them,
  and the time it took.
- The loop: rx_logic's clk_word-domain rules (detector, sum, PI filter, bands, lock, unlock, warm
  start) ported bit for bit from rtl/ and doc/logic.md, closed around a Link (run_loop).

Port-to-time map (doc/interfaces.md, architecture R4): within one ckd4 cycle d_in[i] is time bit i
(i = 0 oldest) and e_in[i] the edge half a UI after it: the 0-degree sampler gives d_in[0, 2, 4, 6],
180 degrees d_in[1, 3, 5, 7], 90 degrees e_in[0, 2, 4, 6], 270 degrees e_in[1, 3, 5, 7]. So with
the DCO's period T and the cycle starting at t0: d_in[i] is sampled at t0 + i T/2 and e_in[i] at
t0 + i T/2 + T/4.

The received waveform is built by superposition: v(t) = -s_inf/2 + sum_k (b_k - b_(k-1)) s(t - t_k),
with s the step response at the samplers' inputs (from the transistor pulse response, s(t) =
sum_n p(t - n UI)), b_k the bits and t_k their edges, each moved by random and sinusoidal jitter.
What this model assumes, and every bench prints beside its figures (Link.assumptions()):
  data random jitter  rj_ui_rms, Gaussian, independent at each edge (10 ps rms nominal; 1 ps rms on
                      the short channel as the low-jitter case)
  sinusoidal jitter   sj_uipp at sj_hz on the data edges
  DCO period jitter   dco_jitter_s_rms a period, white, accumulating (free-running ring); the
                      transistor runs are noiseless, so this is assumed: 1 ps rms a period
  supply pushing      0.5 % of frequency per 10 mV (measured at ff, -40 C: 1.71 -> 1.89 V gave +9 to
                      +10 %), under an assumed supply noise of supply_mvpp at supply_hz
  sampler             offset per sampler (volts) and an input-referred noise of sampler_noise_v rms
  quadrature          the four phases exactly T/4 apart (the drawn ring's error is a dco_core row)
  DAC code step       where idac10 takes a new fine code (Loop's words), the ring's later edges
                      come dac_step_loss_s_per_unit * units_on(old, new) later: the phase the code
                      step loses, as a step at the DAC's retiming edge (0 by default: no loss)
Every random draw comes from the Link's own generator (xorshift64*), seeded by seed: a Link
repeats exactly.
"""

import math

import numpy as np
from numba import njit

from model import linecode

N_BANDS = 4
N_FINE = 1024

# --- The DCO law ---------------------------------------------------------------------------------

# Typed-in DCO laws (benches share no results and write no cache, so a bench that runs no SPICE,
# such as the logic bench, types in the law from recorded runs): doc/interfaces.md's dco_core law
# table, the schematic with the lane's clock loads (benches/dco_curve.py at the lane's 10 ps step
# and signoff's ngspice settings, commit c35404e, runs by benches/blocks/dco_at.py at each
# corner; codes 0 and 1023 agree with dco_range's own figures), f in MHz at codes 0,
# 512 and 1023 of each band. Keys: the signoff corners at their temperature ("tt" 27 C, "ss"
# 125 C, "ff" -40 C) and each corner at the other temperatures ("tt-40", "ss27", "ff125", ...).
TYPED_CODES = (0, 512, 1023)
TYPED_MHZ = {
    "tt-40": ((417.2, 540.6, 650.5), (591.6, 696.5, 790.9), (738.3, 828.9, 910.6), (866.7, 945.0, 1015.5)),
    "tt": ((417.3, 536.8, 642.6), (586.4, 687.1, 777.1), (727.3, 813.4, 890.4), (849.4, 922.8, 988.3)),
    "tt125": ((409.6, 521.3, 619.5), (568.0, 661.1, 743.5), (698.6, 777.0, 846.2), (809.9, 875.5, 933.1)),
    "ss-40": ((323.7, 423.0, 511.6), (463.4, 548.1, 624.0), (581.0, 653.8, 719.1), (683.5, 746.0, 801.7)),
    "ss27": ((335.9, 435.1, 522.8), (475.4, 558.9, 633.0), (591.2, 662.1, 724.8), (690.9, 750.6, 803.2)),
    "ss": ((336.7, 431.9, 515.4), (470.8, 549.9, 619.3), (580.6, 646.5, 704.0), (673.3, 727.5, 774.6)),
    "ff": ((533.5, 684.3, 817.4), (747.4, 873.9, 987.2), (925.4, 1033.9, 1131.6), (1080.0, 1173.3, 1257.4)),
    "ff27": ((522.7, 665.9, 791.6), (726.0, 845.3, 951.6), (893.9, 995.4, 1086.2), (1038.6, 1125.1, 1202.3)),
    "ff125": ((510.3, 641.4, 755.8), (696.9, 805.0, 900.5), (849.3, 940.0, 1020.4), (978.9, 1054.9, 1122.0)),
}
TYPED_RUN = ("doc/interfaces.md, dco_core's law table: benches/blocks/dco_at.py runs of benches/dco_curve.py "
             "at each corner, commit c35404e (schematic, the lane's clock loads, 10 ps step, signoff's settings)")


def _lagrange(x_pts, y_pts, x):
    """The polynomial through the points (degree len - 1), at x."""
    x = np.asarray(x, dtype=float)
    y = np.zeros_like(x)
    for j in range(len(x_pts)):
        term = np.full_like(x, y_pts[j])
        for m in range(len(x_pts)):
            if m != j:
                term = term * (x - x_pts[m]) / (x_pts[j] - x_pts[m])
        y = y + term
    return y


class DcoLaw:
    """The DCO's frequency against (band, fine code).

    table: {band: (fine codes, f_hz)} from transients of the corner's netlist (at least two codes a
    band). dac_currents: optional {band: (codes, i_a)} (or one (codes, i_a) for every band): the
    DAC's output current at many codes, from operating points into the real summing node. With
    currents the law is interpolated on current (R6: the DAC's steps are not all one LSB), else on
    the code. Within a band the frequency is the polynomial through the band's points (up to 4
    points) or a monotone cubic (more points)."""

    def __init__(self, table, dac_currents=None, name="", run=""):
        if not isinstance(table, dict) or not table:
            raise ValueError("DcoLaw: table must be a non-empty {band: (codes, f_hz)}")
        self.name = name
        self.run = run
        self._bands = {}
        for band in range(N_BANDS):
            if band not in table:
                raise ValueError(f"DcoLaw: band {band} missing from the table")
            codes, f_hz = (np.asarray(a, dtype=float) for a in table[band])
            if codes.ndim != 1 or codes.shape != f_hz.shape or codes.size < 2:
                raise ValueError(f"DcoLaw: band {band} needs >= 2 (code, f) points of equal length")
            if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(f_hz)) and np.all(f_hz > 0)):
                raise ValueError(f"DcoLaw: band {band} holds a non-finite or non-positive value")
            order = np.argsort(codes)
            codes, f_hz = codes[order], f_hz[order]
            if np.any(np.diff(codes) <= 0) or codes[0] < 0 or codes[-1] > N_FINE - 1:
                raise ValueError(f"DcoLaw: band {band} codes must be distinct, within 0..1023")
            self._bands[band] = (codes, f_hz)
        self._currents = None
        if dac_currents is not None:
            self._currents = {}
            for band in range(N_BANDS):
                pair = dac_currents[band] if isinstance(dac_currents, dict) else dac_currents
                c, i = (np.asarray(a, dtype=float) for a in pair)
                if c.ndim != 1 or c.shape != i.shape or c.size < 2 or not np.all(np.isfinite(i)):
                    raise ValueError(f"DcoLaw: DAC currents for band {band} are garbled")
                order = np.argsort(c)
                self._currents[band] = (c[order], i[order])
        self._tab = np.empty((N_BANDS, N_FINE))
        for band in range(N_BANDS):
            self._tab[band] = self._interp(band, np.arange(N_FINE, dtype=float))
        if not np.all(np.isfinite(self._tab)) or np.any(self._tab <= 0):
            raise ValueError("DcoLaw: the interpolated law leaves the positive reals")

    def _x(self, band, codes):
        """The interpolation variable: DAC current where known, else the code."""
        if self._currents is None:
            return np.asarray(codes, dtype=float)
        c, i = self._currents[band]
        return np.interp(codes, c, i)

    def _interp(self, band, fine):
        codes, f_hz = self._bands[band]
        x_pts, x = self._x(band, codes), self._x(band, fine)
        if codes.size <= 4:
            return _lagrange(x_pts, f_hz, x)
        from scipy.interpolate import PchipInterpolator
        return PchipInterpolator(x_pts, f_hz, extrapolate=True)(x)

    def f_hz(self, band, fine):
        """Frequency at (band, fine); fine is clipped to 0..1023 as the DAC saturates."""
        band = int(band)
        if not 0 <= band < N_BANDS:
            raise ValueError(f"DcoLaw.f_hz: no band {band}")
        return float(self._tab[band, min(max(int(fine), 0), N_FINE - 1)])

    def table_hz(self):
        """The law at every code: a (4, 1024) array, [band, fine]."""
        return self._tab.copy()

    def code_for(self, f_target_hz):
        """The (band, fine) of the highest band whose range holds f_target_hz with the nearest
        frequency, or None when no band holds it."""
        for band in range(N_BANDS - 1, -1, -1):
            row = self._tab[band]
            if row.min() <= f_target_hz <= row.max():
                return band, int(np.argmin(np.abs(row - f_target_hz)))
        return None

    @classmethod
    def typed(cls, corner_name):
        """The law typed in from recorded runs (TYPED_RUN names them): a quadratic in the code
        through each band's three points."""
        if corner_name not in TYPED_MHZ:
            raise ValueError(f"DcoLaw.typed: no typed law for corner {corner_name!r}")
        table = {b: (np.array(TYPED_CODES, float), 1e6 * np.array(TYPED_MHZ[corner_name][b]))
                 for b in range(N_BANDS)}
        return cls(table, name=f"typed {corner_name}", run=TYPED_RUN)


# --- The received waveform's step response ---------------------------------------------------------


class Response:
    """The step response s(t) at the samplers' inputs (differential volts) on a uniform grid from
    t = 0 (the driver's edge), flat at s_inf after its last sample. s rises from 0 (a long run of
    zeros) to s_inf (a long run of ones); the eye is centred on zero."""

    def __init__(self, dt_s, step_v, name=""):
        step_v = np.asarray(step_v, dtype=float)
        if step_v.ndim != 1 or step_v.size < 8 or not np.all(np.isfinite(step_v)):
            raise ValueError("Response: the step needs >= 8 finite samples")
        if not dt_s > 0:
            raise ValueError("Response: dt must be positive")
        if not step_v[-1] > 0:
            raise ValueError("Response: the step must settle positive (ones above zeros)")
        self.dt_s = float(dt_s)
        self.step_v = step_v
        self.name = name

    @property
    def s_inf_v(self):
        return float(self.step_v[-1])

    @classmethod
    def from_pulse(cls, t_s, v, ui_s, v_base=None, name=""):
        """From a pulse response (one isolated 1 among 0s, lasting ui_s at the driver): the step is
        s(t) = sum_n p(t - n UI) with p = v - v_base (v_base: the level of a long run of zeros,
        by default v's first sample). The record must hold the pulse's whole tail."""
        t = np.asarray(t_s, dtype=float)
        v = np.asarray(v, dtype=float)
        if t.ndim != 1 or t.shape != v.shape or t.size < 16:
            raise ValueError("Response.from_pulse: t and v must be equal 1-D arrays (>= 16 samples)")
        if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
            raise ValueError("Response.from_pulse: t must rise and every value be finite")
        if not ui_s > 0:
            raise ValueError("Response.from_pulse: ui must be positive")
        p = v - (v[0] if v_base is None else v_base)
        dt = float(np.min(np.diff(t)))
        grid = np.arange(0.0, t[-1] - t[0] + dt / 2, dt)
        pg = np.interp(grid, t - t[0], p, left=0.0, right=0.0)
        step = np.zeros_like(grid)
        n_max = int(grid[-1] / ui_s) + 1
        for n in range(n_max + 1):
            step += np.interp(grid - n * ui_s, grid, pg, left=0.0, right=0.0)
        return cls(dt, step, name=name)

    @classmethod
    def typed(cls, channel="long"):
        """A typed-in step for benches that run no SPICE (the logic bench): an error-function rise
        (20-80 % in 250 ps long, 150 ps short) plus a slow tail of 1 ns holding 15 % (long) or 5 %
        (short) of the swing, 300 mV from zeros to ones (the first lane's tt eye at the CTLE
        output was 254 mV held over 0.45 UI, README). Not a simulation."""
        if channel not in ("long", "short"):
            raise ValueError(f"Response.typed: no channel {channel!r}")
        rise_s, tail = (250e-12, 0.15) if channel == "long" else (150e-12, 0.05)
        dt = 2e-12
        t = np.arange(0.0, 12e-9, dt)
        t0 = 1.0e-9
        sigma = rise_s / 1.683
        from scipy.special import erf
        fast = 0.5 * (1 + erf((t - t0) / (sigma * math.sqrt(2))))
        slow = np.where(t > t0, 1 - np.exp(-(t - t0) / 1e-9), 0.0)
        step = 0.3 * ((1 - tail) * fast + tail * slow)
        step[-1] = 0.3
        return cls(dt, step, name=f"typed {channel}")


# --- The link's state and its kernel (numba) ---------------------------------------------------------

# Float state: fs[...]
F_T_DCO, F_T_IDEAL, F_UI0, F_PPM, F_DRIFT, F_SJ_A, F_SJ_W, F_SJ_PH, F_RJ, F_DCO_J, F_PUSH, \
    F_SUP_A, F_SUP_W, F_SN, F_OFF0, F_OFF1, F_OFF2, F_OFF3, F_DT, F_SPAN, F_F_LAST, F_T0, F_HN, F_PHREF, \
    F_DAC_LOSS = range(25)
N_FS = 25
# Integer state: ist[...]
I_HEAD, I_OLD, I_BSET, I_MODE, I_PAT, I_LFSR, I_PRBS, I_CONST = range(8)
N_IS = 8
NB = 256                              # ring buffer of bit edges (more than a step's span of bits)
MODE_DATA, MODE_IDLE, MODE_CONST, MODE_NOISE = 0, 1, 2, 3
PATTERNS = {"prbs7": 7, "prbs15": 15, "prbs31": 31, "random": 0, "8b10b": 10}
ENC_8B10B = linecode.ENC_8B10B        # [rd row, byte]: the 10-bit group (bit 9 sent first) | new row << 10


@njit(cache=False)
def _rand(rng):
    """xorshift64*: a uniform in [0, 1) from the state rng[0] (uint64)."""
    x = rng[0]
    x ^= x >> np.uint64(12)
    x ^= x << np.uint64(25)
    x ^= x >> np.uint64(27)
    rng[0] = x
    return ((x * np.uint64(2685821657736338717)) >> np.uint64(11)) * (1.0 / 9007199254740992.0)


@njit(cache=False)
def _pattern_bit(ist, rng):
    """The data's next bit: PRBS7/15/31 (x^n + x^m + 1, the most recent bit in ist[I_LFSR]'s bit 0),
    random bits, or 8b/10b-coded random bytes (ist[I_LFSR] = the group's bits still to send | their
    count << 10 | the running disparity's row << 14; model/linecode.py)."""
    pat = ist[I_PAT]
    if pat == 0:
        return 1 if _rand(rng) < 0.5 else 0
    lf = ist[I_LFSR]
    if pat == 10:
        left = (lf >> 10) & 15
        group = lf & 1023
        row = (lf >> 14) & 1
        if left == 0:
            e = ENC_8B10B[row, int(_rand(rng) * 256.0) & 255]
            group = e & 1023
            row = (e >> 10) & 1
            left = 10
        b = (group >> (left - 1)) & 1
        ist[I_LFSR] = group | ((left - 1) << 10) | (row << 14)
        return b
    if pat == 7:
        nb = ((lf >> 6) ^ (lf >> 5)) & 1
    elif pat == 15:
        nb = ((lf >> 14) ^ (lf >> 13)) & 1
    else:
        nb = ((lf >> 30) ^ (lf >> 27)) & 1
    ist[I_LFSR] = ((lf << 1) | nb) & ((1 << pat) - 1)
    return nb


@njit(cache=False)
def _normal(rng):
    """A standard normal (Box-Muller on two uniforms)."""
    u1 = _rand(rng)
    u2 = _rand(rng)
    return math.sqrt(-2.0 * math.log(1.0 - u1)) * math.cos(2.0 * math.pi * u2)


def units_on(old, new):
    """idac10's unit cells a fine-code step from old to new turns on: the sum of 2^k over the bits k
    that go 0 -> 1 (bit k switches 2^k units), new & ~old. Codes are integers 0..1023."""
    for name, c in (("old", old), ("new", new)):
        if isinstance(c, bool) or not isinstance(c, (int, np.integer)) or not 0 <= c <= N_FINE - 1:
            raise ValueError(f"units_on: {name} code {c!r} is not an integer in 0..1023")
    return int(new) & ~int(old) & (N_FINE - 1)


@njit(cache=False)
def _units_on(old, new):
    """idac10's unit cells turned on by a fine-code step: sum of 2^k over the bits k that go 0 -> 1."""
    return new & ~old & FINE_MAX


@njit(cache=False)
def _half_word(fs, ist, rng, bt, bv, step, f_hz, f_hz2, t_step, out, hist):
    """One ckd4 cycle (four DCO periods), the first two at f_hz and the last two at f_hz2 (a code
    that changes a quarter word into the cycle, at dac_reg, the DAC code's retiming register): out[0] = d8, out[1] = e8 (bit i = d_in[i]),
    returns the cycle's length in seconds. t_step: the ring's phase step where the code changes (the
    third period and every edge after it come t_step later; 0 for none). Generates data edges as the samplers need them. With
    fs[F_HN] > 0, each data sample's phase against the jitter-free (SJ-displaced) bit grid is
    counted into hist (Link.track_phase)."""
    t_start = fs[F_T_DCO]
    d8 = 0
    e8 = 0
    dt = fs[F_DT]
    n_step = step.shape[0]
    s_inf = step[n_step - 1]
    for k in range(4):
        if k == 2 and t_step != 0.0:
            fs[F_T_DCO] += t_step
        t0 = fs[F_T_DCO]
        v_sup = fs[F_SUP_A] * math.sin(fs[F_SUP_W] * t0)
        period = (1.0 / (f_hz if k < 2 else f_hz2)) / (1.0 + fs[F_PUSH] * v_sup) + fs[F_DCO_J] * _normal(rng)
        for q in range(4):                      # phases 0, 90, 180, 270 degrees
            ts = t0 + q * period / 4.0
            mode = ist[I_MODE]
            if mode == MODE_DATA:
                # data edges up to ts (jittered edges: generate past ts by a margin)
                while fs[F_T_IDEAL] < ts + 20.0 * fs[F_RJ] + fs[F_SJ_A] + 1e-12:
                    # next bit
                    b = _pattern_bit(ist, rng)
                    t_ideal = fs[F_T_IDEAL]
                    t_edge = t_ideal + fs[F_RJ] * _normal(rng) \
                        + fs[F_SJ_A] * math.sin(fs[F_SJ_W] * t_ideal + fs[F_SJ_PH])
                    h = ist[I_HEAD]
                    if h - ist[I_OLD] >= NB - 1:          # buffer full: the oldest bit has settled
                        ist[I_BSET] = bv[ist[I_OLD] % NB]
                        ist[I_OLD] += 1
                    bt[h % NB] = t_edge
                    bv[h % NB] = b
                    ist[I_HEAD] = h + 1
                    rate_scale = 1.0 + 1e-6 * (fs[F_PPM] + fs[F_DRIFT] * t_ideal)
                    fs[F_T_IDEAL] = t_ideal + fs[F_UI0] / rate_scale
                # fold bits whose step has settled
                while ist[I_OLD] < ist[I_HEAD] and ts - bt[ist[I_OLD] % NB] > fs[F_SPAN]:
                    ist[I_BSET] = bv[ist[I_OLD] % NB]
                    ist[I_OLD] += 1
                v = -0.5 * s_inf + ist[I_BSET] * s_inf
                prev = ist[I_BSET]
                for j in range(ist[I_OLD], ist[I_HEAD]):
                    b = bv[j % NB]
                    if b != prev:
                        x = (ts - bt[j % NB]) / dt
                        if x > 0.0:
                            i0 = int(x)
                            if i0 >= n_step - 1:
                                sv = s_inf
                            else:
                                fr = x - i0
                                sv = step[i0] * (1.0 - fr) + step[i0 + 1] * fr
                            v += (b - prev) * sv
                        prev = b
                bit = 1 if v + fs[F_SN] * _normal(rng) > fs[F_OFF0 + q] else 0
                if fs[F_HN] > 0 and (q & 1) == 0:
                    ui = fs[F_UI0]
                    tau = ts - fs[F_SJ_A] * math.sin(fs[F_SJ_W] * ts + fs[F_SJ_PH]) - fs[F_T0] - fs[F_PHREF]
                    ph = tau / ui - math.floor(tau / ui)
                    nb_ = int(fs[F_HN])
                    k_ = int(ph * nb_)
                    if k_ >= nb_:
                        k_ = nb_ - 1
                    hist[k_] += 1.0
            elif mode == MODE_IDLE:
                bit = 1 if fs[F_SN] * _normal(rng) > fs[F_OFF0 + q] else 0
            elif mode == MODE_CONST:
                bit = (ist[I_CONST] >> q) & 1
            else:
                bit = 1 if _rand(rng) < 0.5 else 0
            pos = 2 * k + (q >> 1)
            if q & 1 == 0:
                d8 |= bit << pos
            else:
                e8 |= bit << pos
        fs[F_T_DCO] = t0 + period
    out[0] = d8
    out[1] = e8
    return fs[F_T_DCO] - t_start


@njit(cache=False)
def _link_words(fs, ist, rng, bt, bv, step, f_tab, bands, fines, out_d, out_e, out_t, hist):
    """Many ckd4 cycles at given codes (one per entry of bands/fines), for batch use."""
    out = np.zeros(2, np.int64)
    for n in range(bands.shape[0]):
        fs[F_F_LAST] = f_tab[bands[n], fines[n]]
        out_t[n] = _half_word(fs, ist, rng, bt, bv, step, fs[F_F_LAST], fs[F_F_LAST], 0.0, out, hist)
        out_d[n] = out[0]
        out_e[n] = out[1]


class Link:
    """The data, channel and CTLE output (by superposition of a step response), the four samplers
    and the DCO's four phases. half_word(band, fine) advances one ckd4 cycle.

    rate_bps: the data rate; dco_law: a DcoLaw; rj_ui_rms: data random jitter in UI rms; sj_uipp,
    sj_hz: sinusoidal jitter on the data edges; seed: the generator's seed.
    Keywords: response (a Response; default Response.typed(channel)), channel ("long" or "short",
    for the typed response only), pattern ("prbs7", "prbs15", "prbs31", "random", "8b10b": coded
    random bytes, model/linecode.py), offsets_v (the
    four samplers' offsets, 0/90/180/270 degrees, volts), sampler_noise_v (rms), dco_jitter_s_rms
    (a period), supply_mvpp and supply_hz (the assumed supply noise, a sine), push_per_v (relative
    frequency change a volt of supply: 0.5 % per 10 mV = 0.5), ppm and drift_ppm_per_us (the
    rate's offset and its slope in time), phase_ui (the data's start against the DCO's),
    dac_step_loss_s_per_unit (the phase a fine-code step loses a unit cell turned on, seconds, signed:
    a negative figure gains phase; applied by Loop's words where the DAC takes a new code, so
    half_word and half_words, which take a code a cycle from their caller, refuse a link with one)."""

    def __init__(self, rate_bps, dco_law, rj_ui_rms=0.0125, sj_uipp=0.0, sj_hz=20e6, seed=1,
                 response=None, channel="long", pattern="prbs7", offsets_v=(0.0, 0.0, 0.0, 0.0),
                 sampler_noise_v=0.5e-3, dco_jitter_s_rms=1e-12, supply_mvpp=2.0, supply_hz=1e6,
                 push_per_v=0.5, ppm=0.0, drift_ppm_per_us=0.0, phase_ui=0.0, dac_step_loss_s_per_unit=0.0):
        if not 0.5e9 <= rate_bps <= 3e9:
            raise ValueError(f"Link: rate {rate_bps} b/s is not a rate of this receiver")
        if not isinstance(dco_law, DcoLaw):
            raise ValueError("Link: dco_law must be a DcoLaw")
        if pattern not in PATTERNS:
            raise ValueError(f"Link: no pattern {pattern!r}")
        if len(offsets_v) != 4:
            raise ValueError("Link: four sampler offsets (0, 90, 180, 270 degrees)")
        for name, x in (("rj_ui_rms", rj_ui_rms), ("sj_uipp", sj_uipp), ("dco_jitter_s_rms", dco_jitter_s_rms),
                        ("supply_mvpp", supply_mvpp), ("sampler_noise_v", sampler_noise_v)):
            if not (math.isfinite(x) and x >= 0):
                raise ValueError(f"Link: {name} must be finite and >= 0")
        # the largest step (all 1023 units) within one period at the law's top: a larger figure is no
        # phase disturbance of this ring (and a negative one would run its edges backwards)
        loss = dac_step_loss_s_per_unit
        if not (isinstance(loss, (int, float, np.floating, np.integer)) and math.isfinite(loss)
                and abs(loss) * FINE_MAX < 1.0 / float(dco_law.table_hz().max())):
            raise ValueError(f"Link: dac_step_loss_s_per_unit {loss!r} is not a finite phase loss under one "
                             f"DCO period at 1023 units")
        self.dco_law = dco_law
        self.response = response if response is not None else Response.typed(channel)
        self.channel = channel
        self.rate_bps = float(rate_bps)
        self.rj_ui_rms = float(rj_ui_rms)
        self.sj_uipp = float(sj_uipp)
        self.sj_hz = float(sj_hz)
        self.seed = int(seed)
        self.pattern = pattern
        self._f_tab = dco_law.table_hz()
        self._step = self.response.step_v
        ui = 1.0 / rate_bps
        fs = np.zeros(N_FS)
        fs[F_T_DCO] = 0.0
        fs[F_T_IDEAL] = phase_ui * ui
        fs[F_UI0] = ui
        fs[F_PPM] = ppm
        fs[F_DRIFT] = drift_ppm_per_us * 1e6          # ppm a second
        fs[F_SJ_A] = 0.5 * sj_uipp * ui
        fs[F_SJ_W] = 2 * math.pi * sj_hz
        fs[F_RJ] = rj_ui_rms * ui
        fs[F_DCO_J] = dco_jitter_s_rms
        fs[F_PUSH] = push_per_v
        fs[F_SUP_A] = 0.5 * supply_mvpp * 1e-3
        fs[F_SUP_W] = 2 * math.pi * supply_hz
        fs[F_SN] = sampler_noise_v
        fs[F_OFF0:F_OFF0 + 4] = offsets_v
        fs[F_DT] = self.response.dt_s
        fs[F_SPAN] = self.response.dt_s * (self._step.size - 1)
        fs[F_DAC_LOSS] = float(dac_step_loss_s_per_unit)
        self.dac_step_loss_s_per_unit = float(dac_step_loss_s_per_unit)
        self._fs = fs
        self._ist = np.zeros(N_IS, np.int64)
        self._ist[I_PAT] = PATTERNS[pattern]
        self._ist[I_LFSR] = (1 << PATTERNS[pattern]) - 1 if pattern.startswith("prbs") else 0
        self._rng = np.array([((0x9E3779B97F4A7C15 ^ (self.seed * 0x2545F4914F6CDD1D)) & (2**64 - 1)) | 1],
                             dtype=np.uint64)
        for _ in range(4):
            _rand(self._rng)
        fs[F_SJ_PH] = 2 * math.pi * _rand(self._rng)
        self._bt = np.zeros(NB)
        self._bv = np.zeros(NB, np.int64)
        self._out = np.zeros(2, np.int64)
        self._hist = np.zeros(1)
        fs[F_T0] = fs[F_T_IDEAL]
        self.supply_mvpp = float(supply_mvpp)
        self.supply_hz = float(supply_hz)
        self.dco_jitter_s_rms = float(dco_jitter_s_rms)
        self.sampler_noise_v = float(sampler_noise_v)
        self.offsets_v = tuple(float(o) for o in offsets_v)

    # --- the one step ---
    def half_word(self, band, fine):
        """One ckd4 cycle at the DCO code (band, fine): (d8, e8, t_s). Bit i of d8 is d_in[i]
        (time bit i, 0 oldest), of e8 is e_in[i] (the edge after it); t_s is the cycle's length."""
        if not (0 <= band < N_BANDS and 0 <= fine < N_FINE):
            raise ValueError(f"Link.half_word: no code band {band}, fine {fine}")
        self._no_step_loss("half_word")
        f = self._f_tab[int(band), int(fine)]
        self._fs[F_F_LAST] = f
        t = _half_word(self._fs, self._ist, self._rng, self._bt, self._bv, self._step, f, f, 0.0, self._out,
                       self._hist)
        return int(self._out[0]), int(self._out[1]), float(t)

    def half_words(self, bands, fines):
        """Many ckd4 cycles, one per code: arrays (d8, e8, t_s)."""
        bands = np.asarray(bands, np.int64)
        fines = np.asarray(fines, np.int64)
        if bands.shape != fines.shape or np.any((bands < 0) | (bands > 3) | (fines < 0) | (fines > 1023)):
            raise ValueError("Link.half_words: codes out of range or unequal lengths")
        self._no_step_loss("half_words")
        n = bands.size
        d, e, t = np.zeros(n, np.int64), np.zeros(n, np.int64), np.zeros(n)
        _link_words(self._fs, self._ist, self._rng, self._bt, self._bv, self._step, self._f_tab,
                    bands, fines, d, e, t, self._hist)
        return d, e, t

    def _no_step_loss(self, who):
        if self._fs[F_DAC_LOSS] != 0.0:
            raise ValueError(f"Link.{who}: the DAC's code-step loss is applied by Loop's words only, "
                             "where the DAC takes the launched code")

    # --- the rate ---
    @property
    def time_s(self):
        """The DCO's time: the end of the last ckd4 cycle."""
        return float(self._fs[F_T_DCO])

    @property
    def f_dco_hz(self):
        """The DCO's frequency at the last code given (no jitter or pushing)."""
        return float(self._fs[F_F_LAST])

    def rate_now_bps(self):
        """The data rate at the present time, with its offset and drift."""
        return self.rate_bps * (1 + 1e-6 * (self._fs[F_PPM] + self._fs[F_DRIFT] * self._fs[F_T_IDEAL]))

    def set_ppm(self, ppm):
        """Move the rate by ppm from rate_bps (from now on; no phase step)."""
        self._fs[F_PPM] = float(ppm) - self._fs[F_DRIFT] * self._fs[F_T_IDEAL]

    def set_drift(self, ppm_per_us):
        """A linear drift of the rate from now on, ppm a microsecond (keeps the present rate)."""
        now_ppm = self._fs[F_PPM] + self._fs[F_DRIFT] * self._fs[F_T_IDEAL]
        self._fs[F_DRIFT] = float(ppm_per_us) * 1e6
        self._fs[F_PPM] = now_ppm - self._fs[F_DRIFT] * self._fs[F_T_IDEAL]

    # --- stopping the data ---
    def set_data(self):
        """Data again (PRBS continues), from the present time; the line starts from a settled level."""
        self._ist[I_MODE] = MODE_DATA
        if self._ist[I_HEAD] > 0:
            self._ist[I_BSET] = self._bv[(self._ist[I_HEAD] - 1) % NB]
        self._ist[I_OLD] = self._ist[I_HEAD]
        t = self._fs[F_T_DCO]
        ui = self._fs[F_UI0]
        if self._fs[F_T_IDEAL] < t:
            self._fs[F_T_IDEAL] += math.ceil((t - self._fs[F_T_IDEAL]) / ui) * ui

    def set_idle(self):
        """No data: the CTLE output rests at zero differential; each sampler decides on its offset
        and noise (R8: with offsets, constant patterns)."""
        self._ist[I_MODE] = MODE_IDLE

    def set_constant(self, d0, e90, d180, e270):
        """Each sampler stuck at a level: (d0, e90, d180, e270) in 0/1 (R8's patterns)."""
        self._ist[I_CONST] = (d0 & 1) | (e90 & 1) << 1 | (d180 & 1) << 2 | (e270 & 1) << 3
        self._ist[I_MODE] = MODE_CONST

    def set_noise(self):
        """Every decision a coin toss (a dead input with a noisy front end)."""
        self._ist[I_MODE] = MODE_NOISE

    def set_sj(self, sj_uipp, sj_hz):
        """Sinusoidal jitter on the data edges from now on, starting at zero displacement."""
        if not (math.isfinite(sj_uipp) and sj_uipp >= 0 and sj_hz > 0):
            raise ValueError("Link.set_sj: amplitude >= 0 and frequency > 0")
        self.sj_uipp, self.sj_hz = float(sj_uipp), float(sj_hz)
        self._fs[F_SJ_A] = 0.5 * sj_uipp * self._fs[F_UI0]
        self._fs[F_SJ_W] = 2 * math.pi * sj_hz
        self._fs[F_SJ_PH] = -self._fs[F_SJ_W] * self._fs[F_T_IDEAL]

    def track_phase(self, n_bins, phase_ref_s):
        """From now on count each data sample's phase (in n_bins bins of a UI) against the data's
        jitter-free bit grid moved by the SJ: phase 0 lies phase_ref_s after a bit's edge as the
        step response counts time (for the statistical eye: its t0 less the pulse record's start).
        Valid with no rate offset or drift. Clears the counts."""
        self._hist = np.zeros(int(n_bins))
        self._fs[F_HN] = int(n_bins)
        self._fs[F_PHREF] = float(phase_ref_s)

    def phase_hist(self):
        """The counts of track_phase, per bin."""
        return self._hist.copy()

    def skip(self, t_s):
        """The DCO stopped for t_s (idle): no decisions; the data runs on and is picked up again
        from a settled line."""
        self._fs[F_T_DCO] += float(t_s)
        if self._ist[I_MODE] == MODE_DATA:
            self.set_data()

    def assumptions(self):
        """What the link assumes, as one line for the benches' output."""
        ui = 1.0 / self.rate_bps
        return (f"data RJ {self.rj_ui_rms * ui * 1e12:.2f} ps rms ({self.rj_ui_rms:.4f} UI), "
                f"SJ {self.sj_uipp:.3f} UIpp at {self.sj_hz / 1e6:.3g} MHz, DCO period jitter "
                f"{self.dco_jitter_s_rms * 1e12:.2f} ps rms, supply noise {self.supply_mvpp:.2f} mVpp at "
                f"{self.supply_hz / 1e6:.3g} MHz with pushing {self._fs[F_PUSH]:.2f} % a 10 mV, "
                f"sampler noise {self.sampler_noise_v * 1e3:.2f} mV rms, offsets "
                + "/".join(f"{o * 1e3:+.1f}" for o in self.offsets_v) + " mV, pattern " + self.pattern
                + f", response {self.response.name}, DCO law {self.dco_law.name}"
                + (f", DAC code step {self.dac_step_loss_s_per_unit * 1e15:+.1f} fs a unit turned on"
                   if self.dac_step_loss_s_per_unit != 0.0 else ""))


# --- rx_logic's clk_word rules (rtl/rx_deser.sv, rx_detect.sv, rx_loop.sv; doc/logic.md) -----------
#
# rx_logic's clk_word domain as registers, stage by stage (doc/logic.md, "The clk_word pipeline"):
# _logic_fall is one falling edge of clk_word, _logic_rise one rising edge; each computes every
# register it owns from the values all registers held before the edge, as the RTL's non-blocking
# assignments do. Word W_k completes in the word register at rising edge k. Falling edge k + 1/2:
# S0 (the lo half's detector sums of W_k and its proportional term) and the launch of band and fine
# for W_(k-1). Rising edge k + 1: S1 (the hi half's sums, c), S3 (the integral's step of W_(k-1)),
# S4 (intg, band, mode: the loop's one recursion, with W_(k-2)'s step), the windows, their verdicts
# and the gain schedule's and warm codes' pipelines. Widths and constants are the package's
# (rtl/rx_pkg.sv); the register values come in `regs` (model/registers.py's defaults).

def _rtl_constants():
    """The rules' constants from the RTL's package (model/registers.py reads it: one source)."""
    from model import registers
    return registers.CONSTANT


def _rtl_param(name):
    """One more of the package's constants by name (a missing one raises)."""
    from model import registers
    return registers.parse_package()[name]


_K = _rtl_constants()
W_FRAC = 10                       # rx_pkg W_FRAC: fraction bits of intg below the fine code
FINE_MAX = 1023
INTG_MAX = (1 << 20) - 1
X_TOP = FINE_MAX << W_FRAC
BAND_TOP = 3
KW_MAX = _K["KW_MAX"]
S1_DROP = _K["S1_DROP"]
ODD_PER_WORD = _K["ODD_PER_WORD"]
EERR_SHIFT = _K["EERR_SHIFT"]
EERR_LOCK_SHIFT = _K["EERR_LOCK_SHIFT"]
EERR_TRACK_SHIFT = _rtl_param("EERR_TRACK_SHIFT")
HINT_RUN = _K["HINT_RUN"]
HINT_FLOOR_K = _K["HINT_FLOOR_K"]            # the hint's reach: floor = base - HINT_FLOOR_K delta
STEP_LESS = _K["STEP_LESS"]                    # a band step with the reach on lands S - STEP_LESS up,
STEP_LESS_21 = _K["STEP_LESS_21"]              # S - STEP_LESS_21 from band 2 to band 1
ARMED_SLACK = _K["ARMED_SLACK"]              # armed (REACH 3): a dwell word at c >= -ARMED_SLACK
CNF_BIAS = _rtl_param("CNF_BIAS")            # CONFIRM's bias (doc/failures.md)
DENS_LO_NUM, DENS_HI_NUM = _K["DENS_LO_NUM"], _K["DENS_HI_NUM"]
WARM_MUL, WARM_ADD, WARM_SHIFT = _K["WARM_MUL"], _K["WARM_ADD"], _K["WARM_SHIFT"]
LM_HOLD, LM_ACQ, LM_CONFIRM, LM_TRACK, LM_WAIT = 0, 1, 2, 3, 4
SH_MAX, SH_NEG = _K["SH_MAX"], _K["SH_NEG"]
KICK_FRAC = _rtl_param("KICK_FRAC")          # the kick's fraction bits below the fine code (U)
KICK_UNIT_MAX = _rtl_param("KICK_UNIT_MAX")  # the kick's unit u (2^-U code per unit of c), at most
INTG_UNIT_MAX = _rtl_param("INTG_UNIT_MAX")  # the integral's unit ui (2^-10 code per unit of c), at most
SINCE_MAX = 7

# registers (regs[...])
R_R, R_KI_ACQ, R_KP_ACQ, R_KI_TRK, R_KP_TRK, R_KW, R_N, R_T, R_T_U, R_S, R_M, R_L, R_B0, R_GX, R_KI_CNF, R_KP_CNF, \
    R_R_FAR, R_WCNT_BITS = range(18)
N_REGS = 18
# logic state (ls[...]): every register of the clk_word domain, by stage (doc/logic.md's table)
(L_D_LO, L_E_LO, L_D_WORD, L_E_WORD, L_PFD, L_PFE15, L_PEND_D, L_PEND_E,              # deser, link
 L_S0_C, L_S0_PLO, L_S0_TR, L_S0_ODD, L_S0_EERR,                                       # S0 (falling)
 L_C, L_S1_CHI, L_NTR, L_NODD, L_NEERR,                                                # S1
 L_FINE, L_BAND_O, L_DAC_B, L_DAC_F,                                                  # launch, DAC
 L_INTG_F, L_BAND_F, L_KICK_F, L_RF, L_UF, L_RWF,                                      # falling copies
 L_KB, L_CODE_F2, L_BAND_F2, L_KICK_F2, L_UF2,                                         # the kick's base
 L_S3_I, L_RW, L_TA, L_TW, L_NEAR,                                                   # S3, the bias
 L_MODE, L_BAND, L_INTG, L_KICK, L_LOCKED, L_ARMED, L_STORE_ACK, L_QCOUNT,             # S4
 L_CP1B, L_CP2B, L_CP1I, L_CP2I, L_SB, L_SF, L_SV, L_REACH_ON, L_REACH_FLOOR, L_REACH_B, L_REACH_F,
 L_REACH_WB, L_REACH_WI, L_RUN, L_SINCE, L_RSTW,
 L_MARK_V, L_MARK_B, L_MARK_F, L_MARK_WB, L_MARK_WF, L_RETRY_USED,                     # the retry
 L_WCNT, L_SUMC, L_ATR, L_AODD, L_AEERR, L_WT_V, L_WT_C, L_WT_TR, L_WT_ODD, L_WT_EERR,  # windows
 L_VD_V, L_VD_SUMOK, L_VD_SUMBAD, L_VD_DENS, L_VD_ODD, L_VD_EERR, L_VD_ELOCK, L_VD_ETRACK,   # verdicts
 L_G1_XL, L_G1_B, L_G1_F, L_G1_M,                                                      # gain schedule
 L_G2_XL, L_G2_B, L_G2_F, L_G2_M, L_G2_P, L_G2_MM, L_G2_D,
 L_G3_WB, L_G3_WF, L_G3_FLOOR, L_G3_B, L_G3_F, L_G3_M, L_G3_GMUL, L_G3_SHI, L_G3_SHP,
 L_G4_U, L_G4_UI, L_G4_R, L_G5_U, L_G5_UI, L_G5_R, L_G6_U, L_G6_R,
 L_SW1_X, L_SW1_B, L_SW1_F, L_SW2_X, L_SW2_B, L_SW2_F, L_SW2_D,                        # stored code's
 L_WST_B, L_WST_F, L_FLST, L_WS_CNT,                                                   #   warm unit
 L_G3_D, L_MARK_FL, L_C_ACQ, L_ODD_LAST, L_AHIT, L_WT_HIT, L_MARK_BEST,                # the capture
 L_G3_FL2, L_CPD, L_CPW_B, L_CPW_F, L_CPW_FL,                                        #   CP1's warm unit
 L_RWC, L_G4_C, L_G5_C, L_CB1, L_S3_IB,                                              # CONFIRM's bias
 L_SM_ACC, L_SM_W1, L_SM_PAIR, L_SM_N, L_SM_B1,                                       # the stored mean
 L_S3_B) = range(148)                                                                  # S3's band
N_LS = 148
W_SM = 10 + KW_MAX                     # a window's sum of intg's 10-bit code (2^KW_MAX words of 1023 at most)
# controls (ctl[...]): synchronised levels into clk_word
C_START, C_WARM, C_RUN, C_STORE_REQ = range(4)


@njit(cache=False)
def _warm_delta(x):
    """The warm offset of a linear code x = band S + fine + B0, in fine codes: (x WARM_MUL + WARM_ADD)
    >> WARM_SHIFT = ceil(x WARM_MUL / 2^WARM_SHIFT) with WARM_ADD = 2^WARM_SHIFT - 1."""
    return (x * WARM_MUL + WARM_ADD) >> WARM_SHIFT


@njit(cache=False)
def _warm_code(b, f, s, m, delta):
    """(band, intg) of the warm start from (b, f): fine + delta codes up, into the next band (less S,
    plus M) past 1023."""
    fu = f + delta
    bo = b
    if fu > FINE_MAX:
        if b < BAND_TOP:
            bo = b + 1
            fu = fu - s + m
            if fu < 0:
                fu = 0
            if fu > FINE_MAX:
                fu = FINE_MAX
        else:
            fu = FINE_MAX
    return bo, fu << W_FRAC


@njit(cache=False)
def _warm_floor(b, f, s, base):
    """The warm sweep's reach: the linear code x = band S + fine + B0 less the warm offset."""
    x = b * s + f + base
    return x - _warm_delta(x)


@njit(cache=False)
def _lead(xl):
    """xl's leading one p and the two bits m below it (p = 0 for xl = 0)."""
    p = 0
    for i in range(14):
        if (xl >> i) & 1:
            p = i
    return p, ((xl << 2) >> p) & 3


@njit(cache=False)
def _sched(p, m, gx, k):
    """The gain schedule (rx_loop, doc/logic.md): (mantissa, shift) with which c moves intg or the
    kick by (c mantissa) 2^shift: xl = 2^p (4 + m) / 4 over 2^gx[3:0], times 3/4 when gx[4] is set;
    gx[3:0] = 0: no schedule (c 2^k). The exponent is 5 bits wide: GX 30 and 31 do not wrap."""
    if gx & 15 == 0:
        return 1, k
    g3 = (gx >> 4) & 1
    sh = k + p - 2 - (gx & 15) - 2 * g3
    if sh > SH_MAX:
        sh = SH_MAX
    if sh < -SH_NEG:
        sh = -SH_NEG
    return (4 + m) * (3 if g3 else 1), sh


@njit(cache=False)
def _schedule(band, intg, s_step, b0, gx, k):
    """The schedule of a code at once (for tests): (mantissa, shift)."""
    xl = (band * s_step + ((intg >> W_FRAC) & FINE_MAX) + b0) & ((1 << 14) - 1)
    p, m = _lead(xl)
    return _sched(p, m, gx, k)


@njit(cache=False)
def _shift(v, sh):
    """v 2^sh, arithmetic (floor) for sh < 0, as the RTL's <<< and >>>."""
    return v << sh if sh >= 0 else v >> (-sh)


@njit(cache=False)
def _unit(g, sh, top):
    """A gain unit: g 2^sh (floor), at most top."""
    u = _shift(g, sh)
    return top if u > top else u


@njit(cache=False)
def _half_sums(dw, ew, lo, pd8, pe15):
    """The detector's sums over one half of a word, bits i0..i0+7 (i0 = 0 for lo, 8 for hi):
    (late, early ABPD, early IAPD, transitions, odd-length runs ended, edge errors). dw, ew: the
    word's 16 data and edge bits; for the lo half, pd8 holds the previous word's d[8..15] and pe15
    its e[15] (the hi half takes what it needs from the word). An odd-length run is a run of 1, 3, 5
    or 7 equal bits that ends at bit j (d[j] != d[j+1]), j = i0 - 1 .. i0 + 6."""
    # e_ext[i + 1] = e[i], e_ext[0] = e[-1]; d_ext[j + 8] = d[j], d_ext[0..7] = d[-8..-1]
    e_ext = (ew << 1) | pe15
    d_ext = (dw << 8) | pd8
    i0 = 0 if lo else 8
    nl = 0
    nea = 0
    nei = 0
    ntr = 0
    nodd = 0
    ner = 0
    for i in range(i0, i0 + 8):
        t = (((e_ext >> i) & 1) << 2) | (((dw >> i) & 1) << 1) | ((e_ext >> (i + 1)) & 1)
        if t == 1 or t == 6:                                              # 001 110: late (both)
            nl += 1
        if t == 2 or t == 3 or t == 4 or t == 5:                          # ABPD early: 010 011 100 101
            nea += 1
        if t == 3 or t == 4:                                              # IAPD early: 011 100
            nei += 1
        b = (d_ext >> (i + 7)) & 1                                        # d[i - 1]
        cc = (d_ext >> (i + 8)) & 1                                       # d[i]
        ntr += cc ^ b
        if b != cc:                                                       # a run ends at i - 1
            n = 1
            while n < 8 and ((d_ext >> (i + 7 - n)) & 1) == b:
                n += 1
            if n & 1:
                nodd += 1
        if b == cc and ((e_ext >> i) & 1) != b:
            ner += 1
    return nl, nea, nei, ntr, nodd, ner


@njit(cache=False)
def _wrap(v, bits):
    """v as a bits-wide two's complement number."""
    v &= (1 << bits) - 1
    if v >= (1 << (bits - 1)):
        v -= 1 << bits
    return v


@njit(cache=False)
def _logic_fall(ls, regs, d_in, e_in):
    """One falling edge of clk_word: rx_deser takes d_in/e_in (the next word's bits 0-7) and copies
    the word register's last bits; S0 forms the lo half's sums of the word whose lo half it held
    (W_k at falling edge k + 1/2) and its proportional term; S2 launches band and fine for W_(k-1)
    (the DAC takes them a quarter word later); the next launch's base is formed from the falling
    copies of intg, band, the kick's enable and the schedule's units."""
    nw = ls.copy()
    # ---- S0: W_k's lo half (d_lo, e_lo as held) and W_(k-1)'s last bits (the falling copies) ----
    nl, nea, nei, ntr, nodd, ner = _half_sums(ls[L_D_LO], ls[L_E_LO], True, ls[L_PFD], ls[L_PFE15])
    acq = ls[L_MODE] == LM_ACQ               # the mode after edge k picks the detector for W_k
    c_lo = nl - nea if acq else nl - nei
    nw[L_S0_C] = c_lo - ls[L_RWF] if acq else c_lo
    nw[L_S0_PLO] = c_lo * ls[L_UF]           # the lo half's proportional term, 2^-U code
    nw[L_S0_TR] = ntr
    nw[L_S0_ODD] = nodd
    nw[L_S0_EERR] = ner
    # ---- S2: the launch for W_(k-1): fine = sat((B + c_lo u + c_hi u) / 2^U), B = intg >> (10 - U) - R
    # with intg as it was after edge k - 1 (registered a word ahead); band beside it ----
    if ls[L_KICK_F2] != 0:
        s = ls[L_KB] + ls[L_S0_PLO] + ls[L_S1_CHI] * ls[L_UF2]
        if s < 0:
            nw[L_FINE] = 0
        elif s >= (FINE_MAX + 1) << KICK_FRAC:
            nw[L_FINE] = FINE_MAX
        else:
            nw[L_FINE] = s >> KICK_FRAC
    else:
        nw[L_FINE] = ls[L_CODE_F2]
    nw[L_BAND_O] = ls[L_BAND_F2]
    # the kick's base a word ahead, and the copies it comes from
    nw[L_KB] = (ls[L_INTG_F] >> (W_FRAC - KICK_FRAC)) - ls[L_RF]
    nw[L_CODE_F2] = (ls[L_INTG_F] >> W_FRAC) & FINE_MAX
    nw[L_BAND_F2] = ls[L_BAND_F]
    nw[L_KICK_F2] = ls[L_KICK_F]
    nw[L_UF2] = ls[L_UF]
    nw[L_INTG_F] = ls[L_INTG]
    nw[L_BAND_F] = ls[L_BAND]
    nw[L_KICK_F] = ls[L_KICK]
    nw[L_RF] = ls[L_G6_R]
    nw[L_UF] = ls[L_G6_U]
    nw[L_RWF] = ls[L_RW]
    # ---- rx_deser ----
    nw[L_D_LO] = d_in
    nw[L_E_LO] = e_in
    nw[L_PFD] = (ls[L_D_WORD] >> 8) & 255
    nw[L_PFE15] = (ls[L_E_WORD] >> 15) & 1
    ls[:] = nw


@njit(cache=False)
def _stored_mean(pair, kwe):
    """The stored code from two windows' sum of intg's code (2^kwe words each): ((pair >> kwe) + 1) >> 1
    = (pair + 2^kwe) >> (kwe + 1), the mean rounded half up (11 bits of pair >> kwe, at most 1023)."""
    m = (((pair >> kwe) & 2047) + 1) >> 1
    return FINE_MAX if m > FINE_MAX else m


@njit(cache=False)
def _window_clear(nw):
    """The window's accumulators to zero (a restart, HOLD, or a window's last word): rx_loop's
    wcnt, sumc, ahit, acc_trans, acc_odd, acc_eerr."""
    nw[L_WCNT] = 0
    nw[L_SUMC] = 0
    nw[L_AHIT] = 0
    nw[L_ATR] = 0
    nw[L_AODD] = 0
    nw[L_AEERR] = 0


@njit(cache=False)
def _logic_rise(ls, regs, ctl, d_in, e_in):
    """One rising edge of clk_word: rx_deser completes the next word; S1 (W_k's hi half and c), S3
    (W_(k-1)'s integral step), S4 and the rules (intg, band, mode, with W_(k-2)'s step), the windows
    and verdicts, and the pipelines of the gain schedule and of the warm codes."""
    nw = ls.copy()
    mode = ls[L_MODE]
    band = ls[L_BAND]
    intg = ls[L_INTG]
    s_step = regs[R_S]
    m_margin = regs[R_M]
    b0 = regs[R_B0]

    # ---------------- S1: W_k's hi half (the word register) and the word's sums ----------------
    nl, nea, nei, ntr, nodd, ner = _half_sums(ls[L_D_WORD], ls[L_E_WORD], False, 0, 0)
    acq = mode == LM_ACQ
    c_hi = nl - nea if acq else nl - nei
    nw[L_S1_CHI] = c_hi
    nw[L_C] = _wrap(ls[L_S0_C] + c_hi, 6)
    nw[L_C_ACQ] = 1 if acq else 0
    nw[L_NTR] = ls[L_S0_TR] + ntr
    nw[L_NODD] = ls[L_S0_ODD] + nodd
    nw[L_NEERR] = ls[L_S0_EERR] + ner

    # ---------------- S3: the integral's step of the word in S1 ----------------
    nw[L_S3_I] = ls[L_C] * ls[L_G5_UI]
    nw[L_S3_B] = ls[L_BAND]                # the band whose step constant S3 adds (S4 acts on it an edge on)
    nw[L_S3_IB] = ls[L_C] * ls[L_G5_UI] - ls[L_CB1] * ls[L_G5_UI]   # CONFIRM's step, less its bias

    # ---------------- S4: the loop (takes S3's step and the registered verdicts) ----------------
    c = ls[L_C]                                 # the word in S1's register (for the run count)
    kwe = regs[R_KW] if regs[R_KW] <= KW_MAX else KW_MAX
    ne = regs[R_N] if regs[R_N] != 0 else 1
    rst_w = ls[L_RSTW] != 0                     # the last edge restarted: the windows restart now
    vd = ls[L_VD_V] != 0 and not rst_w         # a window's verdict to act on at this edge
    sum_ok = ls[L_VD_SUMOK] != 0
    sum_bad = ls[L_VD_SUMBAD] != 0
    dens_ok = ls[L_VD_DENS] != 0
    odd_ok = ls[L_VD_ODD] != 0
    eerr_ok = ls[L_VD_EERR] != 0
    eerr_lock = ls[L_VD_ELOCK] != 0
    eerr_track = ls[L_VD_ETRACK] != 0
    data_ok = dens_ok and eerr_ok
    good = sum_ok and dens_ok and odd_ok

    x = intg
    b_n = band
    m_n = mode
    q_n = ls[L_QCOUNT]
    kick = False
    restart = False
    load = False                                # (band, intg) loaded or stepped: the pipelines' inputs jump
    clamp = False
    n_run = 0
    n_near = ls[L_NEAR]                         # the dwell seen this pass: the sweep at r_near
    st_wr = False                               # the stored code written at this edge
    if ctl[C_STORE_REQ] == 0:
        nw[L_STORE_ACK] = 0
    if ctl[C_START] != 0:
        if ctl[C_WARM] != 0 and ls[L_SV] != 0:
            b_n = ls[L_WST_B]
            x = ls[L_WST_F] << W_FRAC
            nw[L_REACH_ON] = 3
            nw[L_REACH_FLOOR] = ls[L_FLST]
            nw[L_REACH_B] = ls[L_SB]
            nw[L_REACH_F] = ls[L_SF]
            nw[L_REACH_WB] = ls[L_WST_B]
            nw[L_REACH_WI] = ls[L_WST_F] << W_FRAC
        else:
            b_n = BAND_TOP
            x = X_TOP
            nw[L_REACH_ON] = 0
        m_n = LM_HOLD
        restart = True
        load = True
        nw[L_ARMED] = 1
        n_near = 0
        nw[L_MARK_V] = 0
        nw[L_MARK_BEST] = 0
        nw[L_RETRY_USED] = 0
        nw[L_ODD_LAST] = 1
        nw[L_TW] = 8 << kwe                    # a word's nominal transitions until a window has counted
    elif ctl[C_RUN] == 0:
        m_n = LM_HOLD
    elif ctl[C_STORE_REQ] != 0 and ls[L_STORE_ACK] == 0:
        if mode == LM_TRACK:
            # the mean of intg's code over TRACK's last two complete windows of this band, rounded
            # half up; before two such windows, intg's code
            nw[L_SB] = band
            if ls[L_SM_N] == 2 and ls[L_SM_B1] == band:
                nw[L_SF] = _stored_mean(ls[L_SM_PAIR], kwe)
            else:
                nw[L_SF] = (intg >> W_FRAC) & FINE_MAX
            nw[L_SV] = 1
            st_wr = True
        m_n = LM_HOLD
        nw[L_STORE_ACK] = 1
    elif mode == LM_HOLD:
        if ls[L_ARMED] != 0 and ctl[C_STORE_REQ] == 0:
            m_n = LM_ACQ
            restart = True
            nw[L_ARMED] = 0
    elif mode == LM_WAIT:
        if vd and data_ok and ls[L_WS_CNT] == 3:
            b_n = ls[L_WST_B]
            x = ls[L_WST_F] << W_FRAC
            m_n = LM_ACQ
            restart = True
            load = True
            nw[L_REACH_ON] = 3
            nw[L_REACH_FLOOR] = ls[L_FLST]
            nw[L_REACH_B] = ls[L_SB]
            nw[L_REACH_F] = ls[L_SF]
            nw[L_REACH_WB] = ls[L_WST_B]
            nw[L_REACH_WI] = ls[L_WST_F] << W_FRAC
            n_near = 0
            nw[L_MARK_BEST] = 0
            nw[L_MARK_V] = 0
            nw[L_RETRY_USED] = 0
    else:
        x = intg + ls[L_S3_I]
        kick = True
        if mode == LM_ACQ:
            reach = ls[L_REACH_ON]             # 0 off, 1 first pass (near), 2 retry (near), 3 armed far
            n_reach = reach
            if vd and reach == 0 and odd_ok and ls[L_WT_HIT] >= 2 and ls[L_WT_HIT] > ls[L_MARK_BEST]:
                # the retry's mark: the window of the pass with the most words c >= 0 formed in ACQ (at
                # least 2, odd-length runs enough) while the reach is off; its code: the window's start
                # (CP1), with its warm code and its floor 2 delta below from CP1's warm unit (G3 three
                # edges after CP1 was taken, held from then on)
                cpw = (ls[L_CPD] & 4) != 0
                nw[L_MARK_V] = 1
                nw[L_MARK_BEST] = ls[L_WT_HIT]
                nw[L_MARK_B] = ls[L_CP1B]
                nw[L_MARK_F] = (ls[L_CP1I] >> W_FRAC) & FINE_MAX
                nw[L_MARK_WB] = ls[L_G3_WB] if cpw else ls[L_CPW_B]
                nw[L_MARK_WF] = ls[L_G3_WF] if cpw else ls[L_CPW_F]
                nw[L_MARK_FL] = ls[L_G3_FL2] if cpw else ls[L_CPW_FL]
            if vd and sum_ok and dens_ok and not odd_ok:
                x = x - (S1_DROP << W_FRAC)
            if x > INTG_MAX:
                x = INTG_MAX
            wrapped = False
            if band != 0 and x < (regs[R_L] << W_FRAC):
                b_n = band - 1
                if reach != 0:
                    # a warm sweep, a reach or its retry: S - STEP_LESS up (S - STEP_LESS_21 from band 2,
                    # by the band S3 saw an edge before), no M, at or above the frequency it left; the
                    # reach and its rate are kept
                    x = x + ((s_step - (STEP_LESS_21 if ls[L_S3_B] == 2 else STEP_LESS)) << W_FRAC)
                else:
                    x = x + ((s_step + m_margin) << W_FRAC)
                restart = True                 # a band step or wrap: a fresh window and count
                load = True
            elif band == 0 and x < 0:
                if ls[L_MARK_V] != 0 and ls[L_RETRY_USED] == 0:
                    # the pass ends unlocked: warm(mark) at r_near, the reach's retry state with the
                    # floor 2 delta below the mark
                    b_n = ls[L_MARK_WB]
                    x = ls[L_MARK_WF] << W_FRAC
                    nw[L_RETRY_USED] = 1
                    n_reach = 2
                    nw[L_REACH_FLOOR] = ls[L_MARK_FL]
                    nw[L_REACH_B] = ls[L_MARK_B]
                    nw[L_REACH_F] = ls[L_MARK_F]
                    nw[L_REACH_WB] = b_n
                    nw[L_REACH_WI] = x
                else:                          # the wrap: band 3, code 1023, a new pass
                    b_n = BAND_TOP
                    x = X_TOP
                    n_reach = 0
                    nw[L_RETRY_USED] = 0
                nw[L_MARK_V] = 0
                nw[L_MARK_BEST] = 0
                restart = True
                load = True
                kick = False
                wrapped = True
            # a word toward the dwell: c >= 0 formed in ACQ; armed at r_far (REACH 3), c >= -ARMED_SLACK
            c_min = -ARMED_SLACK if reach == 3 else 0
            n_run = ls[L_RUN] + 1 if (c >= c_min and ls[L_C_ACQ] != 0) else 0
            if n_run > 15:
                n_run = 15
            odd_last = ls[L_ODD_LAST] != 0       # the last verdict had odd-length runs enough
            if vd:
                nw[L_ODD_LAST] = 1 if odd_ok else 0
            if not wrapped:
                if vd and not odd_ok and (reach == 1 or reach == 2):
                    # a window without odd-length runs while near: twice the rate; the sweep on at r_far
                    n_reach = 0
                    n_run = 0
                elif reach != 0 and ls[L_SINCE] >= 1 and ls[L_G1_XL] < ls[L_REACH_FLOOR]:
                    # the sweep passed its reach unlocked: warm(base) once more at r_near (first pass
                    # or armed far), or on at r_far (after the retry)
                    if reach == 1 or reach == 3:
                        b_n = ls[L_REACH_WB]
                        x = ls[L_REACH_WI]
                        restart = True
                        load = True
                        kick = False
                        n_reach = 2
                    else:
                        n_reach = 0
                    n_run = 0
                elif reach == 0 and ls[L_MARK_V] != 0 and ls[L_SINCE] >= 1 and ls[L_G1_XL] < ls[L_MARK_FL]:
                    # the sweep passed 2 delta below the mark with no hint: warm(mark) at r_near
                    b_n = ls[L_MARK_WB]
                    x = ls[L_MARK_WF] << W_FRAC
                    n_reach = 2
                    nw[L_REACH_FLOOR] = ls[L_MARK_FL]
                    nw[L_REACH_B] = ls[L_MARK_B]
                    nw[L_REACH_F] = ls[L_MARK_F]
                    nw[L_REACH_WB] = b_n
                    nw[L_REACH_WI] = x
                    nw[L_MARK_V] = 0
                    nw[L_MARK_BEST] = 0
                    restart = True
                    load = True
                    kick = False
                    n_run = 0
                elif reach == 3 and n_run >= HINT_RUN and odd_last:
                    n_reach = 1                # the phase dwells: r_near, the armed reach kept
                elif reach == 0 and n_run >= HINT_RUN and odd_last:
                    # HINT_RUN words in a row with c >= 0 at r_far: the reach from the code the warm
                    # codes' unit holds (three words before), floor HINT_FLOOR_K deltas below
                    n_reach = 1
                    nw[L_REACH_B] = ls[L_G3_B]
                    nw[L_REACH_F] = ls[L_G3_F]
                    nw[L_REACH_FLOOR] = ls[L_G3_FLOOR] - (HINT_FLOOR_K - 1) * ls[L_G3_D]
                    nw[L_REACH_WB] = ls[L_G3_WB]
                    nw[L_REACH_WI] = ls[L_G3_WF] << W_FRAC
            nw[L_REACH_ON] = n_reach
            n_near = 1 if (n_reach == 1 or n_reach == 2) else 0
            if vd:
                if good:
                    q_n = (ls[L_QCOUNT] + 1) & 15
                    if q_n >= ne and not restart:  # no switch across a band step, wrap or reload
                        m_n = LM_CONFIRM
                        restart = True
                else:
                    q_n = 0
        else:
            x = intg + ls[L_S3_IB]             # the step less CONFIRM's bias (S3's second sum; 0 in TRACK)
            if x < 0:
                x = 0
                clamp = True
            if x > INTG_MAX:
                x = INTG_MAX
                clamp = True
            if mode == LM_CONFIRM:
                if clamp or (vd and not (good and eerr_lock)):
                    b_n = ls[L_G3_WB]          # warm of the code the unit holds (three words before)
                    x = ls[L_G3_WF] << W_FRAC
                    m_n = LM_ACQ
                    restart = True
                    load = True
                    kick = False
                elif vd:
                    q_n = (ls[L_QCOUNT] + 1) & 15
                    if q_n >= ne:
                        m_n = LM_TRACK
                        restart = True
            else:
                if clamp or (vd and ((not data_ok) or sum_bad or not eerr_track)):
                    nw[L_SB] = ls[L_CP2B]
                    nw[L_SF] = (ls[L_CP2I] >> W_FRAC) & FINE_MAX
                    nw[L_SV] = 1
                    st_wr = True
                    b_n = ls[L_CP2B]               # the code held until a window has data (WAIT),
                    x = ls[L_CP2I]                 # then the warm sweep from stored + delta
                    m_n = LM_WAIT
                    restart = True
                    load = True
                    kick = False
    if m_n != mode:
        restart = True
    x21 = _wrap(x, 21)                         # 21-bit two's complement intg
    nw[L_MODE] = m_n
    nw[L_BAND] = b_n
    nw[L_INTG] = x21
    nw[L_KICK] = 1 if (kick and (m_n == LM_ACQ or m_n == LM_CONFIRM or m_n == LM_TRACK)) else 0
    nw[L_LOCKED] = 1 if m_n == LM_TRACK else 0
    nw[L_RUN] = n_run
    nw[L_NEAR] = n_near
    nw[L_SINCE] = 0 if load else (ls[L_SINCE] + 1 if ls[L_SINCE] < SINCE_MAX else SINCE_MAX)

    # ---------------- windows (S1's registered counts) and their verdicts ----------------
    # A restart (mode change, start load, band step, wrap, reload) restarts the window, its count and
    # both checkpoints at the next edge, from (band, intg) as the restart left them; that edge's word
    # (S1 took it in the old mode) is not counted, and a verdict in flight is dropped.
    wmask = (1 << regs[R_WCNT_BITS]) - 1
    cbw = ls[L_CB1] if (mode == LM_CONFIRM or mode == LM_TRACK) else 0   # CONFIRM's bias in its window sums
    bits = 16 << kwe
    nw[L_RSTW] = 1 if restart else 0
    cp1_set = rst_w or (mode != LM_HOLD and vd)
    nw[L_CPD] = ((ls[L_CPD] << 1) & 6) | (1 if cp1_set else 0)
    if (ls[L_CPD] & 4) != 0:                   # CP1's warm code and 2-delta floor, three edges on
        nw[L_CPW_B] = ls[L_G3_WB]
        nw[L_CPW_F] = ls[L_G3_WF]
        nw[L_CPW_FL] = ls[L_G3_FL2]
    code = (intg >> W_FRAC) & FINE_MAX         # the code CODE reads, summed over each window
    sm_acc_n = (ls[L_SM_ACC] + code) & ((1 << W_SM) - 1)
    if rst_w:
        _window_clear(nw)
        nw[L_SM_ACC] = 0
        nw[L_SM_N] = 0
        nw[L_QCOUNT] = 0
        nw[L_CP1B] = band
        nw[L_CP2B] = band
        nw[L_CP1I] = intg
        nw[L_CP2I] = intg
        nw[L_WT_V] = 0
        nw[L_VD_V] = 0
    elif mode == LM_HOLD:
        _window_clear(nw)
        nw[L_SM_ACC] = 0
        nw[L_SM_N] = 0
        nw[L_WT_V] = 0
        nw[L_VD_V] = 0
    else:
        if vd:                                 # the verdict acted on: the count and checkpoints
            nw[L_QCOUNT] = q_n
            nw[L_CP2B] = ls[L_CP1B]
            nw[L_CP2I] = ls[L_CP1I]
            nw[L_CP1B] = band
            nw[L_CP1I] = intg
        nw[L_WT_V] = 0
        if ls[L_WCNT] >= (1 << kwe) - 1:       # the window's last word: its totals, registered
            nw[L_WT_C] = ls[L_SUMC] + ls[L_C] - cbw
            nw[L_WT_HIT] = ls[L_AHIT] + (1 if (ls[L_C] >= 0 and ls[L_C_ACQ] != 0) else 0)
            nw[L_WT_TR] = ls[L_ATR] + ls[L_NTR]
            nw[L_TW] = ls[L_ATR] + ls[L_NTR]
            nw[L_WT_ODD] = ls[L_AODD] + ls[L_NODD]
            nw[L_WT_EERR] = ls[L_AEERR] + ls[L_NEERR]
            nw[L_WT_V] = 1
            _window_clear(nw)
            # the stored code's mean: the window's sum of intg's code, the last two windows' sum, and
            # the windows of one band in TRACK (a window in another band counts as the first)
            nw[L_SM_W1] = sm_acc_n
            nw[L_SM_PAIR] = (ls[L_SM_W1] + sm_acc_n) & ((1 << (W_SM + 1)) - 1)
            nw[L_SM_B1] = band
            nw[L_SM_ACC] = 0
            if mode != LM_TRACK:
                nw[L_SM_N] = 0
            else:
                nw[L_SM_N] = 2 if (ls[L_SM_N] != 0 and ls[L_SM_B1] == band) else 1
        else:
            nw[L_WCNT] = (ls[L_WCNT] + 1) & wmask
            nw[L_SUMC] = ls[L_SUMC] + ls[L_C] - cbw
            nw[L_AHIT] = ls[L_AHIT] + (1 if (ls[L_C] >= 0 and ls[L_C_ACQ] != 0) else 0)
            nw[L_ATR] = ls[L_ATR] + ls[L_NTR]
            nw[L_AODD] = ls[L_AODD] + ls[L_NODD]
            nw[L_AEERR] = ls[L_AEERR] + ls[L_NEERR]
            nw[L_SM_ACC] = sm_acc_n
            if mode != LM_TRACK:
                nw[L_SM_N] = 0
        # the verdict of a window whose totals were registered at the last edge
        nw[L_VD_V] = ls[L_WT_V]
        tc = ls[L_WT_C]
        abs_c = -tc if tc < 0 else tc
        ttr = ls[L_WT_TR]
        teerr = ls[L_WT_EERR]
        nw[L_VD_SUMOK] = 1 if abs_c <= regs[R_T] else 0
        nw[L_VD_SUMBAD] = 1 if abs_c > regs[R_T_U] else 0
        nw[L_VD_DENS] = 1 if (ttr * 4 >= bits * DENS_LO_NUM and ttr * 4 <= bits * DENS_HI_NUM) else 0
        nw[L_VD_ODD] = 1 if ls[L_WT_ODD] >= (ODD_PER_WORD << kwe) else 0
        nw[L_VD_EERR] = 1 if teerr <= (bits >> EERR_SHIFT) else 0
        nw[L_VD_ELOCK] = 1 if teerr <= (bits >> EERR_LOCK_SHIFT) else 0
        nw[L_VD_ETRACK] = 1 if teerr <= (bits >> EERR_TRACK_SHIFT) else 0

    # ---------------- the sweep's bias: r_far until the dwell, then r_near; times the last window's
    # transitions a word over the nominal 8, rounded half up, at most 15 (two edges: the window's
    # transitions a word in eighths, then r_w) ----------------
    nw[L_TA] = (ls[L_TW] << 3) >> kwe          # transitions a word, 1/8 (64: 8 a word)
    if ls[L_NEAR] != 0 or regs[R_R_FAR] == 0:
        rw = (regs[R_R] * ls[L_TA] + 63) >> 6
    else:
        rw = regs[R_R_FAR]
    nw[L_RW] = 15 if rw > 15 else rw
    # CONFIRM's bias: CNF_BIAS times the last window's transitions a word over 8, rounded up, at most
    # CNF_BIAS, through CONFIRM's first window (q = 0, or q stale at the edge after a restart); else 0
    if mode == LM_CONFIRM and (ls[L_QCOUNT] == 0 or rst_w):
        bw = (CNF_BIAS * ls[L_TA] + 63) >> 6
        nw[L_RWC] = CNF_BIAS if bw > CNF_BIAS else bw
    else:
        nw[L_RWC] = 0

    # ---------------- the gain schedule and warm codes of the code as it was (6 stages) -----------
    nw[L_G1_XL] = (band * s_step + ((intg >> W_FRAC) & FINE_MAX) + b0) & ((1 << 14) - 1)
    nw[L_G1_B] = band
    nw[L_G1_F] = (intg >> W_FRAC) & FINE_MAX
    # the gain set (GAIN_A, GAIN_C or GAIN_T by the mode): CONFIRM's first window at GAIN_C, its later
    # windows at GAIN_T (q counts CONFIRM's passed windows; at the edge after a restart q is stale), so
    # that the switch's transient falls in a window that must pass before `locked` rises
    nw[L_G1_M] = LM_TRACK if (mode == LM_CONFIRM and ls[L_QCOUNT] != 0 and not rst_w) else mode
    p, mm = _lead(ls[L_G1_XL])
    nw[L_G2_P] = p
    nw[L_G2_MM] = mm
    nw[L_G2_D] = _warm_delta(ls[L_G1_XL])
    nw[L_G2_XL] = ls[L_G1_XL]
    nw[L_G2_B] = ls[L_G1_B]
    nw[L_G2_F] = ls[L_G1_F]
    nw[L_G2_M] = ls[L_G1_M]
    wb, wi = _warm_code(ls[L_G2_B], ls[L_G2_F], s_step, m_margin, ls[L_G2_D])
    nw[L_G3_WB] = wb
    nw[L_G3_WF] = wi >> W_FRAC
    nw[L_G3_FLOOR] = ls[L_G2_XL] - ls[L_G2_D]
    nw[L_G3_D] = ls[L_G2_D]
    nw[L_G3_FL2] = ls[L_G2_XL] - 2 * ls[L_G2_D]
    nw[L_G3_B] = ls[L_G2_B]
    nw[L_G3_F] = ls[L_G2_F]
    nw[L_G3_M] = ls[L_G2_M]
    m2 = ls[L_G2_M]
    ki = regs[R_KI_ACQ] if m2 == LM_ACQ else (regs[R_KI_CNF] if m2 == LM_CONFIRM else regs[R_KI_TRK])
    kp = regs[R_KP_ACQ] if m2 == LM_ACQ else (regs[R_KP_CNF] if m2 == LM_CONFIRM else regs[R_KP_TRK])
    g, shi = _sched(ls[L_G2_P], ls[L_G2_MM], regs[R_GX], ki)
    g, shp = _sched(ls[L_G2_P], ls[L_G2_MM], regs[R_GX], kp)
    nw[L_G3_GMUL] = g
    nw[L_G3_SHI] = shi
    nw[L_G3_SHP] = shp
    nw[L_G4_U] = _unit(ls[L_G3_GMUL], ls[L_G3_SHP] - (W_FRAC - KICK_FRAC), KICK_UNIT_MAX)
    nw[L_G4_UI] = _unit(ls[L_G3_GMUL], ls[L_G3_SHI], INTG_UNIT_MAX)
    # the kick's bias: r_w in ACQ, CONFIRM's bias in the schedule's CONFIRM and TRACK (CONFIRM's second
    # window runs at TRACK's gains), else 0; CONFIRM's bias, for the integral and the window sums,
    # follows the schedule to G6 (CB1), so that it begins (and ends) within a word of the kick's at the DAC
    g3_pi = ls[L_G3_M] == LM_CONFIRM or ls[L_G3_M] == LM_TRACK
    nw[L_G4_R] = ls[L_RW] if ls[L_G3_M] == LM_ACQ else (ls[L_RWC] if g3_pi else 0)
    nw[L_G4_C] = ls[L_RWC] if g3_pi else 0
    nw[L_G5_C] = ls[L_G4_C]
    nw[L_CB1] = ls[L_G5_C]
    nw[L_G5_U] = ls[L_G4_U]
    nw[L_G5_UI] = ls[L_G4_UI]
    nw[L_G5_R] = ls[L_G4_R] * ls[L_G4_U]
    nw[L_G6_U] = ls[L_G5_U]
    nw[L_G6_R] = ls[L_G5_R]

    # ---------------- the stored code's warm code and floor (3 stages, valid after 3 edges) --------
    nw[L_SW1_X] = ls[L_SB] * s_step + ls[L_SF] + b0
    nw[L_SW1_B] = ls[L_SB]
    nw[L_SW1_F] = ls[L_SF]
    nw[L_SW2_X] = ls[L_SW1_X]
    nw[L_SW2_B] = ls[L_SW1_B]
    nw[L_SW2_F] = ls[L_SW1_F]
    nw[L_SW2_D] = _warm_delta(ls[L_SW1_X])
    wb, wi = _warm_code(ls[L_SW2_B], ls[L_SW2_F], s_step, m_margin, ls[L_SW2_D])
    nw[L_WST_B] = wb
    nw[L_WST_F] = wi >> W_FRAC
    nw[L_FLST] = ls[L_SW2_X] - ls[L_SW2_D]
    nw[L_WS_CNT] = 0 if st_wr else (ls[L_WS_CNT] + 1 if ls[L_WS_CNT] < 3 else 3)

    # ---------------- rx_deser: the word completes ----------------
    nw[L_D_WORD] = (d_in << 8) | ls[L_D_LO]
    nw[L_E_WORD] = (e_in << 8) | ls[L_E_LO]
    ls[:] = nw


@njit(cache=False)
def _logic_word(ls, regs, ctl, d_lo_in, e_lo_in, d_hi_in, e_hi_in):
    """One clk_word cycle with no link: the falling edge takes (d_lo_in, e_lo_in), the rising edge
    (d_hi_in, e_hi_in)."""
    _logic_fall(ls, regs, d_lo_in, e_lo_in)
    _logic_rise(ls, regs, ctl, d_hi_in, e_hi_in)


def stored_by_rule(codes, modes, kw):
    """The code a STORE from TRACK writes, from a record of words alone (one row a rising edge, each
    row as it is after its edge: intg's code and the loop's mode): the last STORE's edge is the last
    row k in HOLD after a row in TRACK. TRACK's entry (row i0) restarts the windows, the next edge
    clears them and counts no word, each later edge adds the code of the row before it, and a window
    of 2^kw words completes at the edge that adds its last (kw above KW_MAX is KW_MAX). Returns
    (k, stored fine, the sums of TRACK's windows complete before row k): the mean of the last two
    sums rounded half up, or with fewer than two the code of row k - 1 (intg's at the freeze).
    Raises on a record with no STORE from TRACK or unequal columns."""
    codes = np.asarray(codes, dtype=np.int64)
    modes = np.asarray(modes, dtype=np.int64)
    if codes.ndim != 1 or codes.shape != modes.shape:
        raise ValueError("stored_by_rule: codes and modes must be equal 1-D records")
    ks = np.nonzero((modes[1:] == LM_HOLD) & (modes[:-1] == LM_TRACK))[0] + 1
    if ks.size == 0:
        raise ValueError("stored_by_rule: no STORE from TRACK in the record")
    k = int(ks[-1])
    entries = np.nonzero((modes[1:k] == LM_TRACK) & (modes[:k - 1] != LM_TRACK))[0] + 1
    i0 = int(entries[-1]) if entries.size else 0
    if i0 == 0 and modes[0] == LM_TRACK:
        raise ValueError("stored_by_rule: the record starts in TRACK (its entry is not in it)")
    n = 1 << min(int(kw), KW_MAX)
    sums = []
    e = i0 + 1 + n                             # the edge that adds the first window's last word
    while e <= k - 1:
        sums.append(int(codes[e - n:e].sum()))
        e += n
    if len(sums) < 2:
        return k, int(codes[k - 1]), sums
    return k, (sums[-1] + sums[-2] + n) // (2 * n), sums


# --- The loop closed around the link (numba) ---------------------------------------------------------

# trace columns (tr[n, ...]), one row a word, after the word's rising edge
T_TIME, T_BAND, T_FINE, T_CODE, T_MODE, T_LOCKED, T_C, T_NTR, T_NODD, T_NEERR, T_DLO, T_ELO, T_DHI, T_EHI, \
    T_FDCO, T_INTG, T_BAND_O, T_RW, T_SB, T_SF, T_SV = range(21)
N_TR = 21


@njit(cache=False)
def _run_words(fs, ist, rng, bt, bv, step, f_tab, ls, regs, ctl, n_words, stop_locked, tr, tr_on, t_now, hist):
    """Up to n_words clk_word cycles. A cycle: the half word after a rising edge (the word's bits
    8-15, taken at the next rising edge) at the DAC's code; the falling edge (rx_deser takes the
    half word before it as the next word's bits 0-7, and rx_logic launches band and fine); the half
    word after it, whose first two DCO periods run at the DAC's old code and last two at the new
    one (dac_reg, the DAC code's retiming register, takes the launch on ckd4's rising edge, a quarter word after
    it; there the code step's phase loss, if the link has one, delays the ring's later edges); the
    rising edge. Stops after the word whose edge raises locked when stop_locked. Returns
    (words run, time at the end)."""
    out = np.zeros(2, np.int64)
    for n in range(n_words):
        f_old = f_tab[ls[L_DAC_B], ls[L_DAC_F]]
        t_now += _half_word(fs, ist, rng, bt, bv, step, f_old, f_old, 0.0, out, hist)
        d_hi = out[0]
        e_hi = out[1]
        # the demultiplexers launch a ckd4 cycle's bits one cycle later: the falling edge takes the
        # half word before the last one (this word's bits 0-7)
        d_lo = ls[L_PEND_D]
        e_lo = ls[L_PEND_E]
        _logic_fall(ls, regs, d_lo, e_lo)
        f_new = f_tab[ls[L_BAND_O], ls[L_FINE]]
        # idac10's code step disturbs the ring's phase where the DAC takes the new code: its edges from
        # then on come later by t_step = a * units_on(old, new), a = fs[F_DAC_LOSS] in s a unit (signed)
        t_step = 0.0
        if fs[F_DAC_LOSS] != 0.0:
            t_step = fs[F_DAC_LOSS] * _units_on(ls[L_DAC_F], ls[L_FINE])
        t_now += _half_word(fs, ist, rng, bt, bv, step, f_old, f_new, t_step, out, hist)
        fs[F_F_LAST] = f_new
        ls[L_DAC_B] = ls[L_BAND_O]
        ls[L_DAC_F] = ls[L_FINE]
        ls[L_PEND_D] = out[0]
        ls[L_PEND_E] = out[1]
        _logic_rise(ls, regs, ctl, d_hi, e_hi)
        if tr_on:
            tr[n, T_TIME] = t_now
            tr[n, T_BAND] = ls[L_BAND]
            tr[n, T_FINE] = ls[L_FINE]
            tr[n, T_CODE] = (ls[L_INTG] >> W_FRAC) & FINE_MAX
            tr[n, T_MODE] = ls[L_MODE]
            tr[n, T_LOCKED] = ls[L_LOCKED]
            tr[n, T_C] = ls[L_C]
            tr[n, T_NTR] = ls[L_NTR]
            tr[n, T_NODD] = ls[L_NODD]
            tr[n, T_NEERR] = ls[L_NEERR]
            tr[n, T_DLO] = d_lo
            tr[n, T_ELO] = e_lo
            tr[n, T_DHI] = d_hi
            tr[n, T_EHI] = e_hi
            tr[n, T_FDCO] = f_new
            tr[n, T_INTG] = ls[L_INTG]
            tr[n, T_BAND_O] = ls[L_BAND_O]
            tr[n, T_RW] = ls[L_RW]
            tr[n, T_SB] = ls[L_SB]
            tr[n, T_SF] = ls[L_SF]
            tr[n, T_SV] = ls[L_SV]
        if stop_locked and ls[L_LOCKED] != 0:
            return n + 1, t_now
    return n_words, t_now


# --- The loop with its sequencer, in Python around the kernels ------------------------------------

PCLK_S = 20e-9           # pclk period (architecture: 20 ns, asynchronous to clk_word)
TICK_PCLK = _K["TICK_PCLK"]   # one tick of t_start, t_acq, t_warm in pclk
SYNC_WORDS = 2           # a pclk level reaches rx_loop through two clk_word flops
REG_NAMES = ("r", "ki_acq", "kp_acq", "ki_trk", "kp_trk", "kw", "n", "t", "t_u", "s", "m", "l", "b0", "gx", "ki_cnf",
             "kp_cnf", "r_far")


def default_regs():
    """rx_logic's register defaults, from model/registers.py (which reads them from the RTL)."""
    from model import registers
    d = registers.DEFAULTS
    return {name: int(d[name.upper()]) for name in REG_NAMES + ("t_start", "t_acq", "t_warm")}


class Loop:
    """rx_logic's clk_word rules closed around a Link, with the pclk sequencer's waits in time.

    regs: {name: value} over REG_NAMES (+ t_start, t_acq, t_warm in ticks of 16 pclk); missing
    names take default_regs(). The trace (self.trace, a list of arrays, one row a word; columns
    T_*) holds each word's time, code, mode, detector counts and the half words fed to the logic."""

    def __init__(self, link, regs=None, wcnt_bits=KW_MAX):
        self.link = link
        r = default_regs()
        unknown = set(regs or {}) - set(r)
        if unknown:
            raise ValueError(f"Loop: no register {sorted(unknown)}")
        r.update(regs or {})
        self.regs_d = r
        self.regs = np.array([r[n] for n in REG_NAMES] + [wcnt_bits], np.int64)
        self.ls = np.zeros(N_LS, np.int64)
        self.ctl = np.zeros(4, np.int64)
        self.t_s = 0.0
        self.trace = []
        self.events = {}
        self.reset()

    # --- state ---
    def reset(self):
        """rst_n: HOLD, band 3, intg at code 1023, stored code invalid."""
        ls = self.ls
        ls[:] = 0
        ls[L_MODE] = LM_HOLD
        ls[L_BAND] = ls[L_BAND_F] = ls[L_BAND_F2] = ls[L_BAND_O] = ls[L_DAC_B] = BAND_TOP
        ls[L_INTG] = ls[L_INTG_F] = X_TOP
        ls[L_KB] = X_TOP >> (W_FRAC - KICK_FRAC)
        ls[L_FINE] = ls[L_DAC_F] = ls[L_CODE_F2] = FINE_MAX
        ls[L_CP1B] = ls[L_CP2B] = BAND_TOP
        ls[L_CP1I] = ls[L_CP2I] = X_TOP
        ls[L_S3_B] = BAND_TOP

    @property
    def band(self):
        return int(self.ls[L_BAND])

    @property
    def fine(self):
        """rx_logic's fine port (the last launch)."""
        return int(self.ls[L_FINE])

    @property
    def code(self):
        return int((self.ls[L_INTG] >> W_FRAC) & FINE_MAX)

    @property
    def mode(self):
        return int(self.ls[L_MODE])

    @property
    def locked(self):
        return bool(self.ls[L_LOCKED])

    @property
    def stored(self):
        """(band, fine, valid) of the stored code."""
        return int(self.ls[L_SB]), int(self.ls[L_SF]), bool(self.ls[L_SV])

    # --- running words ---
    def words(self, n, start=0, warm=0, run=1, store_req=0, stop_locked=False, trace=True):
        """n clk_word cycles with steady synchronised controls; returns the words run."""
        self.ctl[:] = (start, warm, run, store_req)
        tr = np.zeros((n if trace else 1, N_TR))
        lk = self.link
        done, t = _run_words(lk._fs, lk._ist, lk._rng, lk._bt, lk._bv, lk._step, lk._f_tab, self.ls,
                             self.regs, self.ctl, n, stop_locked, tr, trace, self.t_s, lk._hist)
        self.t_s = t
        if trace:
            self.trace.append(tr[:done])
        return done

    def word_s(self):
        """The present word's length (8 DCO periods at the DAC's present code)."""
        return 8.0 / self.link._f_tab[self.ls[L_DAC_B], self.ls[L_DAC_F]]

    def _sequenced(self, levels, t_end_s):
        """Words until t_end_s with pclk-domain levels changing at given times: levels is a list
        of (t_s, (start, warm, run, store_req)); each word's edge sees the level of two edges
        earlier (two-flop synchroniser)."""
        hist = [self.t_s, self.t_s]
        while self.t_s < t_end_s:
            t_seen = hist[-2]
            lv = levels[0][1]
            for t_l, v in levels:
                if t_l <= t_seen:
                    lv = v
            self.words(1, *lv)
            hist.append(self.t_s)

    # --- sequences ---
    def cold_start(self, t_start_s=None):
        """Reset, START with the DCO running (t_start, or t_start_s if given), then ACQ. Returns the
        time ACQ begins in rx_loop (its mode leaves HOLD): cold_lock_us counts from there."""
        self.reset()
        t_start = self.regs_d["t_start"] * TICK_PCLK * PCLK_S if t_start_s is None else t_start_s
        t0 = self.t_s
        self._sequenced([(t0, (1, 0, 0, 0)), (t0 + t_start, (0, 0, 1, 0))], t0 + t_start)
        while self.mode == LM_HOLD:
            self.words(1, 0, 0, 1, 0)
        self.events["acq_start_s"] = self.t_s
        return self.t_s

    def run_until_locked(self, t_max_s, chunk=256):
        """ACQ/TRACK words until locked rises or t_max_s passes; the time of the rise or None."""
        while self.t_s < t_max_s:
            n = max(1, min(chunk, int((t_max_s - self.t_s) / self.word_s()) + 1))
            self.words(n, 0, int(self.ctl[C_WARM]), 1, 0, stop_locked=True)
            if self.locked:
                return self.t_s
        return None

    def hold(self, t_s):
        """Run steadily (ACQ/TRACK) for t_s more."""
        t_end = self.t_s + t_s
        while self.t_s < t_end:
            self.words(max(1, min(4096, int((t_end - self.t_s) / self.word_s()) + 1)), 0,
                       int(self.ctl[C_WARM]), 1, 0)

    def go_idle(self, t_idle_s):
        """STORE (freeze, store, acknowledge) then IDLE for t_idle_s with the DCO stopped (no
        words); the data runs on."""
        while not self.ls[L_STORE_ACK]:
            self.words(1, 0, 0, 1, 1)
        for _ in range(4):
            self.words(1, 0, 0, 1, 1)              # the sequencer's snapshots before IDLE
        self.words(SYNC_WORDS, 0, 0, 0, 0)
        self.link.skip(t_idle_s)
        self.t_s += t_idle_s

    def wake(self, warm=True, t_warm_s=None):
        """A wake request now: START (warm: t_warm) with the DCO running, then ACQ. Returns the
        request's time (warm_relock_us counts from it)."""
        t_req = self.t_s
        # the request is taken on the next pclk edge; START follows on it
        t0 = t_req + PCLK_S
        ticks = self.regs_d["t_warm"] if warm else self.regs_d["t_start"]
        t_wait = ticks * TICK_PCLK * PCLK_S if t_warm_s is None else t_warm_s
        self.t_s = t0                             # the ring restarts with en_dco on that edge
        self.link.skip(t0 - t_req)
        w = 1 if warm else 0
        self._sequenced([(t0, (1, w, 0, 0)), (t0 + t_wait, (0, w, 1, 0))], t0 + t_wait)
        while self.mode == LM_HOLD:
            self.words(1, 0, w, 1, 0)
        self.events["wake_s"] = t_req
        return t_req

    def trace_array(self):
        return np.concatenate(self.trace) if self.trace else np.zeros((0, N_TR))
