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
Every random draw comes from the Link's own generator (xorshift64*), seeded by seed: a Link
repeats exactly.
"""

import math

import numpy as np
from numba import njit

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
    F_SUP_A, F_SUP_W, F_SN, F_OFF0, F_OFF1, F_OFF2, F_OFF3, F_DT, F_SPAN, F_F_LAST, F_T0, F_HN, F_PHREF = range(24)
N_FS = 24
# Integer state: ist[...]
I_HEAD, I_OLD, I_BSET, I_MODE, I_PAT, I_LFSR, I_PRBS, I_CONST = range(8)
N_IS = 8
NB = 256                              # ring buffer of bit edges (more than a step's span of bits)
MODE_DATA, MODE_IDLE, MODE_CONST, MODE_NOISE = 0, 1, 2, 3
PATTERNS = {"prbs7": 7, "prbs15": 15, "prbs31": 31, "random": 0}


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
def _normal(rng):
    """A standard normal (Box-Muller on two uniforms)."""
    u1 = _rand(rng)
    u2 = _rand(rng)
    return math.sqrt(-2.0 * math.log(1.0 - u1)) * math.cos(2.0 * math.pi * u2)


@njit(cache=False)
def _half_word(fs, ist, rng, bt, bv, step, f_hz, out, hist):
    """One ckd4 cycle (four DCO periods) at f_hz: out[0] = d8, out[1] = e8 (bit i = d_in[i]),
    returns the cycle's length in seconds. Generates data edges as the samplers need them. With
    fs[F_HN] > 0, each data sample's phase against the jitter-free (SJ-displaced) bit grid is
    counted into hist (Link.track_phase)."""
    t_start = fs[F_T_DCO]
    d8 = 0
    e8 = 0
    dt = fs[F_DT]
    n_step = step.shape[0]
    s_inf = step[n_step - 1]
    for k in range(4):
        t0 = fs[F_T_DCO]
        v_sup = fs[F_SUP_A] * math.sin(fs[F_SUP_W] * t0)
        period = (1.0 / f_hz) / (1.0 + fs[F_PUSH] * v_sup) + fs[F_DCO_J] * _normal(rng)
        for q in range(4):                      # phases 0, 90, 180, 270 degrees
            ts = t0 + q * period / 4.0
            mode = ist[I_MODE]
            if mode == MODE_DATA:
                # data edges up to ts (jittered edges: generate past ts by a margin)
                while fs[F_T_IDEAL] < ts + 20.0 * fs[F_RJ] + fs[F_SJ_A] + 1e-12:
                    # next bit
                    pat = ist[I_PAT]
                    if pat == 0:
                        b = 1 if _rand(rng) < 0.5 else 0
                    else:
                        lf = ist[I_LFSR]
                        if pat == 7:
                            nb = ((lf >> 6) ^ (lf >> 5)) & 1
                        elif pat == 15:
                            nb = ((lf >> 14) ^ (lf >> 13)) & 1
                        else:
                            nb = ((lf >> 30) ^ (lf >> 27)) & 1
                        lf = ((lf << 1) | nb) & ((1 << pat) - 1)
                        ist[I_LFSR] = lf
                        b = nb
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
        out_t[n] = _half_word(fs, ist, rng, bt, bv, step, fs[F_F_LAST], out, hist)
        out_d[n] = out[0]
        out_e[n] = out[1]


class Link:
    """The data, channel and CTLE output (by superposition of a step response), the four samplers
    and the DCO's four phases. half_word(band, fine) advances one ckd4 cycle.

    rate_bps: the data rate; dco_law: a DcoLaw; rj_ui_rms: data random jitter in UI rms; sj_uipp,
    sj_hz: sinusoidal jitter on the data edges; seed: the generator's seed.
    Keywords: response (a Response; default Response.typed(channel)), channel ("long" or "short",
    for the typed response only), pattern ("prbs7", "prbs15", "prbs31", "random"), offsets_v (the
    four samplers' offsets, 0/90/180/270 degrees, volts), sampler_noise_v (rms), dco_jitter_s_rms
    (a period), supply_mvpp and supply_hz (the assumed supply noise, a sine), push_per_v (relative
    frequency change a volt of supply: 0.5 % per 10 mV = 0.5), ppm and drift_ppm_per_us (the
    rate's offset and its slope in time), phase_ui (the data's start against the DCO's)."""

    def __init__(self, rate_bps, dco_law, rj_ui_rms=0.0125, sj_uipp=0.0, sj_hz=20e6, seed=1,
                 response=None, channel="long", pattern="prbs7", offsets_v=(0.0, 0.0, 0.0, 0.0),
                 sampler_noise_v=0.5e-3, dco_jitter_s_rms=1e-12, supply_mvpp=2.0, supply_hz=1e6,
                 push_per_v=0.5, ppm=0.0, drift_ppm_per_us=0.0, phase_ui=0.0):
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
        self._fs = fs
        self._ist = np.zeros(N_IS, np.int64)
        self._ist[I_PAT] = PATTERNS[pattern]
        self._ist[I_LFSR] = (1 << PATTERNS[pattern]) - 1 if PATTERNS[pattern] else 0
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
        f = self._f_tab[int(band), int(fine)]
        self._fs[F_F_LAST] = f
        t = _half_word(self._fs, self._ist, self._rng, self._bt, self._bv, self._step, f, self._out, self._hist)
        return int(self._out[0]), int(self._out[1]), float(t)

    def half_words(self, bands, fines):
        """Many ckd4 cycles, one per code: arrays (d8, e8, t_s)."""
        bands = np.asarray(bands, np.int64)
        fines = np.asarray(fines, np.int64)
        if bands.shape != fines.shape or np.any((bands < 0) | (bands > 3) | (fines < 0) | (fines > 1023)):
            raise ValueError("Link.half_words: codes out of range or unequal lengths")
        n = bands.size
        d, e, t = np.zeros(n, np.int64), np.zeros(n, np.int64), np.zeros(n)
        _link_words(self._fs, self._ist, self._rng, self._bt, self._bv, self._step, self._f_tab,
                    bands, fines, d, e, t, self._hist)
        return d, e, t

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
                + f", response {self.response.name}, DCO law {self.dco_law.name}")


# --- rx_logic's clk_word rules (rtl/rx_deser.sv, rx_detect.sv, rx_loop.sv; doc/logic.md) -----------
#
# One call of _logic_word is one clk_word cycle: the falling edge takes d_in/e_in's first half word
# (bits 0-7), the rising edge the second (bits 8-15) and updates every register from the values it
# held before the edge, as the RTL's non-blocking assignments do. Widths and constants are the
# package's (rtl/rx_pkg.sv); the register values come in `regs` (model/registers.py's defaults).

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
ISO_PER_WORD = _K["ISO_PER_WORD"]
EERR_SHIFT = _K["EERR_SHIFT"]
EERR_LOCK_SHIFT = _K["EERR_LOCK_SHIFT"]
EERR_TRACK_SHIFT = _rtl_param("EERR_TRACK_SHIFT")
HINT_RUN = _K["HINT_RUN"]
DENS_LO_NUM, DENS_HI_NUM = _K["DENS_LO_NUM"], _K["DENS_HI_NUM"]
WARM_MUL, WARM_ADD, WARM_SHIFT = _K["WARM_MUL"], _K["WARM_ADD"], _K["WARM_SHIFT"]
LM_HOLD, LM_ACQ, LM_CONFIRM, LM_TRACK, LM_WAIT = 0, 1, 2, 3, 4
SH_MAX, SH_NEG = _K["SH_MAX"], _K["SH_NEG"]

# registers (regs[...])
R_R, R_KI_ACQ, R_KP_ACQ, R_KI_TRK, R_KP_TRK, R_KW, R_N, R_T, R_T_U, R_S, R_M, R_L, R_B0, R_GX, R_KI_CNF, R_KP_CNF, \
    R_WCNT_BITS = range(17)
N_REGS = 17
# logic state (ls[...])
(L_D_LO, L_E_LO, L_D_WORD, L_E_WORD, L_PD14, L_PD15, L_PE15, L_C, L_NTR, L_NISO, L_NEERR,
 L_MODE, L_BAND, L_INTG, L_FINE, L_LOCKED, L_ARMED, L_STORE_ACK, L_WCNT, L_SUMC, L_ATR, L_AISO,
 L_AEERR, L_QCOUNT, L_CP1B, L_CP2B, L_CP1I, L_CP2I, L_SB, L_SF, L_SV, L_PEND_D, L_PEND_E, L_REACH_ON,
 L_REACH_FLOOR, L_REACH_B, L_REACH_F, L_HINT_USED, L_RUN) = range(39)
N_LS = 39
# controls (ctl[...]): synchronised levels into clk_word
C_START, C_WARM, C_RUN, C_STORE_REQ = range(4)


@njit(cache=False)
def _warm_code(b, f, s, m, base):
    """(band, intg) of the warm start: stored code + ceil((band S + fine + B0) / 32) codes up."""
    x = b * s + f + base
    delta = ((x + WARM_ADD) * WARM_MUL) >> WARM_SHIFT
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
    """The warm sweep's reach: the stored code's linear code x = band S + fine + B0 less the warm
    offset (x - delta): a warm sweep whose linear code falls below it reloads warm(stored) once."""
    x = b * s + f + base
    return x - (((x + WARM_ADD) * WARM_MUL) >> WARM_SHIFT)


@njit(cache=False)
def _schedule(band, intg, s_step, b0, gx, k):
    """The gain schedule (rx_loop, doc/logic.md): (mantissa, shift) with which c moves intg or out
    by (c mantissa) 2^shift. xl = band S + code + B0 (the DCO's current in fine LSBs) to three
    significant bits, 2^p (4 + m) / 4, over 2^gx[3:0], times 3/4 when gx[4] is set; gx[3:0] = 0: no
    schedule (c 2^k)."""
    if gx & 15 == 0:
        return 1, k
    g3 = (gx >> 4) & 1
    xl = (band * s_step + ((intg >> W_FRAC) & FINE_MAX) + b0) & ((1 << 14) - 1)
    p = 0
    for i in range(14):
        if (xl >> i) & 1:
            p = i
    m = ((xl << 2) >> p) & 3
    sh = k + p - 2 - (gx & 15) - 2 * g3
    if sh > SH_MAX:
        sh = SH_MAX
    if sh < -SH_NEG:
        sh = -SH_NEG
    return (4 + m) * (3 if g3 else 1), sh


@njit(cache=False)
def _shift(v, sh):
    """v 2^sh, arithmetic (floor) for sh < 0, as the RTL's <<< and >>>."""
    return v << sh if sh >= 0 else v >> (-sh)


@njit(cache=False)
def _logic_word(ls, regs, ctl, d_lo_in, e_lo_in, d_hi_in, e_hi_in, acq_top):
    """One clk_word cycle of rx_deser, rx_detect and rx_loop. rx_detect is combinational from the
    word register (the word completed at the last rising edge) into rx_loop, which takes it at this
    edge: 1 word from a word's completion to the DAC code. acq_top: the detector's acq input as
    rx_logic wires it (loop mode = ACQ before the edge)."""
    # ---------------- rx_detect: combinational from the word register as it was ----------------
    dw = ls[L_D_WORD]
    ew = ls[L_E_WORD]
    ne_ = 0
    nl_ = 0
    ntr = 0
    nis = 0
    ner = 0
    # e_ext[i] = e[i-1] (e_ext[0] = previous e15); d_ext[j]: prev d14, prev d15, d[0..15]
    e_ext = (ew << 1) | ls[L_PE15]
    d_ext = (dw << 2) | (ls[L_PD15] << 1) | ls[L_PD14]
    for i in range(16):
        t = (((e_ext >> i) & 1) << 2) | (((dw >> i) & 1) << 1) | ((e_ext >> (i + 1)) & 1)
        if acq_top:
            early = 1 if (t == 2 or t == 3 or t == 4 or t == 5) else 0     # ABPD: 010 011 100 101
            late = 1 if (t == 1 or t == 6) else 0                          # 001 110
        else:
            early = 1 if (t == 3 or t == 4) else 0                         # IAPD: 011 100
            late = 1 if (t == 1 or t == 6) else 0                          # 001 110
        ne_ += early
        nl_ += late
        a = (d_ext >> i) & 1
        b = (d_ext >> (i + 1)) & 1
        cc = (d_ext >> (i + 2)) & 1
        ntr += cc ^ b
        if a != b and b != cc:
            nis += 1
        if b == cc and ((e_ext >> i) & 1) != b:
            ner += 1
    cv = nl_ - ne_ - (regs[R_R] if acq_top else 0)
    cv &= 63                                    # 6-bit two's complement
    if cv >= 32:
        cv -= 64
    # the detector's outputs that the loop takes at this edge (kept for the trace)
    ls[L_C] = cv
    ls[L_NTR] = ntr
    ls[L_NISO] = nis
    ls[L_NEERR] = ner


    # ---------------- rx_loop (takes the detector's outputs at the edge) ----------------
    mode = ls[L_MODE]
    band = ls[L_BAND]
    intg = ls[L_INTG]
    c = ls[L_C]
    kwe = regs[R_KW] if regs[R_KW] <= KW_MAX else KW_MAX
    ne = regs[R_N] if regs[R_N] != 0 else 1
    wcnt = ls[L_WCNT]
    win_end = wcnt >= (1 << kwe) - 1
    tot_c = ls[L_SUMC] + c
    abs_c = -tot_c if tot_c < 0 else tot_c
    tot_trans = ls[L_ATR] + ls[L_NTR]
    tot_iso = ls[L_AISO] + ls[L_NISO]
    tot_eerr = ls[L_AEERR] + ls[L_NEERR]
    bits = 16 << kwe
    dens_ok = tot_trans * 4 >= bits * DENS_LO_NUM and tot_trans * 4 <= bits * DENS_HI_NUM
    iso_ok = tot_iso >= (ISO_PER_WORD << kwe)
    eerr_ok = tot_eerr <= (bits >> EERR_SHIFT)
    eerr_lock = tot_eerr <= (bits >> EERR_LOCK_SHIFT)
    eerr_track = tot_eerr <= (bits >> EERR_TRACK_SHIFT)
    sum_ok = abs_c <= regs[R_T]
    sum_bad = abs_c > regs[R_T_U]
    data_ok = dens_ok and eerr_ok

    x = intg
    b_n = band
    m_n = mode
    q_n = ls[L_QCOUNT]
    kick = False
    restart = False
    clamp = False
    ki = regs[R_KI_ACQ] if mode == LM_ACQ else (regs[R_KI_CNF] if mode == LM_CONFIRM else regs[R_KI_TRK])
    kp = regs[R_KP_ACQ] if mode == LM_ACQ else (regs[R_KP_CNF] if mode == LM_CONFIRM else regs[R_KP_TRK])
    g_mul, sh_i = _schedule(band, intg, regs[R_S], regs[R_B0], regs[R_GX], ki)
    g_mul, sh_p = _schedule(band, intg, regs[R_S], regs[R_B0], regs[R_GX], kp)
    cg = c * g_mul
    out = 0
    n_armed = ls[L_ARMED]
    n_ack = ls[L_STORE_ACK]
    n_sb = ls[L_SB]
    n_sf = ls[L_SF]
    n_sv = ls[L_SV]
    s_step = regs[R_S]
    m_margin = regs[R_M]
    b0 = regs[R_B0]
    if ctl[C_STORE_REQ] == 0:
        n_ack = 0
    n_reach = ls[L_REACH_ON]
    n_floor = ls[L_REACH_FLOOR]
    n_rb = ls[L_REACH_B]
    n_rf = ls[L_REACH_F]
    n_hused = ls[L_HINT_USED]
    n_run = 0
    xl_now = (band * s_step + ((intg >> W_FRAC) & FINE_MAX) + b0) & ((1 << 14) - 1)
    if ctl[C_START] != 0:
        if ctl[C_WARM] != 0 and ls[L_SV] != 0:
            b_n, x = _warm_code(ls[L_SB], ls[L_SF], s_step, m_margin, b0)
            n_reach = 1
            n_floor = _warm_floor(ls[L_SB], ls[L_SF], s_step, b0)
            n_rb = ls[L_SB]
            n_rf = ls[L_SF]
            n_hused = 1
        else:
            b_n = BAND_TOP
            x = X_TOP
            n_reach = 0
            n_hused = 0
        m_n = LM_HOLD
        restart = True
        n_armed = 1
    elif ctl[C_RUN] == 0:
        m_n = LM_HOLD
    elif ctl[C_STORE_REQ] != 0 and ls[L_STORE_ACK] == 0:
        if mode == LM_TRACK:
            n_sb = band
            n_sf = (intg >> W_FRAC) & FINE_MAX
            n_sv = 1
        m_n = LM_HOLD
        n_ack = 1
    elif mode == LM_HOLD:
        if ls[L_ARMED] != 0 and ctl[C_STORE_REQ] == 0:
            m_n = LM_ACQ
            restart = True
            n_armed = 0
    elif mode == LM_WAIT:
        if win_end and data_ok:
            b_n, x = _warm_code(ls[L_SB], ls[L_SF], s_step, m_margin, b0)
            m_n = LM_ACQ
            restart = True
            n_reach = 1
            n_floor = _warm_floor(ls[L_SB], ls[L_SF], s_step, b0)
            n_rb = ls[L_SB]
            n_rf = ls[L_SF]
            n_hused = 1
    else:
        x = intg + _shift(cg, sh_i)
        kick = True
        if mode == LM_ACQ:
            if win_end and sum_ok and dens_ok and not iso_ok:
                x = x - (S1_DROP << W_FRAC)
            if x > INTG_MAX:
                x = INTG_MAX
            if band != 0 and x < (regs[R_L] << W_FRAC):
                b_n = band - 1
                x = x + ((s_step + m_margin) << W_FRAC)
                restart = True                 # a band step or wrap: a fresh window and count
            elif band == 0 and x < 0:
                b_n = BAND_TOP
                x = X_TOP
                restart = True
                n_reach = 0
                n_hused = 0
            n_run = ls[L_RUN] + 1 if c >= 0 else 0
            if n_run > 15:
                n_run = 15
            if ls[L_REACH_ON] != 0 and xl_now < ls[L_REACH_FLOOR]:
                # the sweep passed its reach (base - delta) unlocked: warm(base) once more (base: the
                # stored code in a warm sweep, the hint's code in a cold one)
                b_n, x = _warm_code(ls[L_REACH_B], ls[L_REACH_F], s_step, m_margin, b0)
                restart = True
                kick = False
                n_reach = 0
                n_run = 0
            elif ls[L_REACH_ON] == 0 and ls[L_HINT_USED] == 0 and n_run >= HINT_RUN:
                # HINT_RUN words in a row with c >= 0 (the phase slips slowly: the rate within about
                # 0.5 %): the reach from this code, once a pass (a wrap allows the next)
                n_reach = 1
                n_rb = band
                n_rf = (intg >> W_FRAC) & FINE_MAX
                n_floor = _warm_floor(band, n_rf, s_step, b0)
                n_hused = 1
            if win_end and not restart:        # no window verdict across a band step, wrap or reload
                if sum_ok and dens_ok and iso_ok:
                    q_n = (ls[L_QCOUNT] + 1) & 15
                    if q_n >= ne:
                        m_n = LM_CONFIRM
                        restart = True
                else:
                    q_n = 0
        else:
            if x < 0:
                x = 0
                clamp = True
            if x > INTG_MAX:
                x = INTG_MAX
                clamp = True
            if mode == LM_CONFIRM:
                if clamp or (win_end and not (sum_ok and dens_ok and iso_ok and eerr_lock)):
                    b_n, x = _warm_code(band, (x >> W_FRAC) & FINE_MAX, s_step, m_margin, b0)
                    m_n = LM_ACQ
                    restart = True
                    kick = False
                elif win_end:
                    q_n = (ls[L_QCOUNT] + 1) & 15
                    if q_n >= ne:
                        m_n = LM_TRACK
                        restart = True
            else:
                if clamp or (win_end and ((not data_ok) or sum_bad or not eerr_track)):
                    n_sb = ls[L_CP2B]
                    n_sf = (ls[L_CP2I] >> W_FRAC) & FINE_MAX
                    n_sv = 1
                    b_n = ls[L_CP2B]               # the code held until a window has data (WAIT),
                    x = ls[L_CP2I]                 # then the warm sweep from stored + delta
                    m_n = LM_WAIT
                    restart = True
                    kick = False
        out = x + _shift(cg, sh_p)
    if m_n != mode:
        restart = True
    # 21-bit two's complement intg
    x21 = x & ((1 << 21) - 1)
    if x21 >= (1 << 20):
        x21 -= 1 << 21
    if kick:
        if out < 0:
            fine_n = 0
        elif out > INTG_MAX:
            fine_n = FINE_MAX
        else:
            fine_n = (out >> W_FRAC) & FINE_MAX
    else:
        fine_n = (x >> W_FRAC) & FINE_MAX
    wmask = (1 << regs[R_WCNT_BITS]) - 1
    if restart:
        ls[L_WCNT] = 0
        ls[L_SUMC] = 0
        ls[L_ATR] = 0
        ls[L_AISO] = 0
        ls[L_AEERR] = 0
        ls[L_QCOUNT] = 0
        ls[L_CP1B] = b_n
        ls[L_CP2B] = b_n
        ls[L_CP1I] = x21
        ls[L_CP2I] = x21
    elif mode == LM_HOLD:
        ls[L_WCNT] = 0
        ls[L_SUMC] = 0
        ls[L_ATR] = 0
        ls[L_AISO] = 0
        ls[L_AEERR] = 0
    elif win_end:
        ls[L_WCNT] = 0
        ls[L_SUMC] = 0
        ls[L_ATR] = 0
        ls[L_AISO] = 0
        ls[L_AEERR] = 0
        ls[L_QCOUNT] = q_n
        ls[L_CP2B] = ls[L_CP1B]
        ls[L_CP2I] = ls[L_CP1I]
        ls[L_CP1B] = b_n
        ls[L_CP1I] = x21
    else:
        ls[L_WCNT] = (wcnt + 1) & wmask
        ls[L_SUMC] = tot_c
        ls[L_ATR] = tot_trans
        ls[L_AISO] = tot_iso
        ls[L_AEERR] = tot_eerr
    ls[L_MODE] = m_n
    ls[L_BAND] = b_n
    ls[L_INTG] = x21
    ls[L_FINE] = fine_n
    ls[L_LOCKED] = 1 if m_n == LM_TRACK else 0
    ls[L_ARMED] = n_armed
    ls[L_STORE_ACK] = n_ack
    ls[L_SB] = n_sb
    ls[L_SF] = n_sf
    ls[L_SV] = n_sv
    ls[L_REACH_ON] = n_reach
    ls[L_REACH_FLOOR] = n_floor
    ls[L_REACH_B] = n_rb
    ls[L_REACH_F] = n_rf
    ls[L_HINT_USED] = n_hused
    ls[L_RUN] = n_run

    # ---------------- rx_detect keeps word k's last bits; rx_deser takes the new word ----------------
    ls[L_PD14] = (dw >> 14) & 1
    ls[L_PD15] = (dw >> 15) & 1
    ls[L_PE15] = (ew >> 15) & 1
    ls[L_D_WORD] = (d_hi_in << 8) | d_lo_in
    ls[L_E_WORD] = (e_hi_in << 8) | e_lo_in
    ls[L_D_LO] = d_lo_in
    ls[L_E_LO] = e_lo_in


# --- The loop closed around the link (numba) ---------------------------------------------------------

# trace columns (tr[n, ...]), one row a word, after the word's rising edge
T_TIME, T_BAND, T_FINE, T_CODE, T_MODE, T_LOCKED, T_C, T_NTR, T_NISO, T_NEERR, T_DLO, T_ELO, T_DHI, T_EHI, \
    T_FDCO, T_INTG = range(16)
N_TR = 16


@njit(cache=False)
def _run_words(fs, ist, rng, bt, bv, step, f_tab, ls, regs, ctl, n_words, stop_locked, tr, tr_on, t_now, hist):
    """Up to n_words clk_word cycles: each word's two half words come from the link at the code
    that rx_logic drives (band, fine registers), then one _logic_word. Stops after the word whose
    edge raises locked when stop_locked. Returns (words run, time at the end)."""
    out = np.zeros(2, np.int64)
    for n in range(n_words):
        band = ls[L_BAND]
        fine = ls[L_FINE]
        f = f_tab[band, fine]
        fs[F_F_LAST] = f
        # the demultiplexers launch a ckd4 cycle's bits one cycle later: the falling edge takes the
        # last cycle's half word (the one before this word's first), the rising edge this word's first
        d_lo = ls[L_PEND_D]
        e_lo = ls[L_PEND_E]
        t_now += _half_word(fs, ist, rng, bt, bv, step, f, out, hist)
        d_hi = out[0]
        e_hi = out[1]
        t_now += _half_word(fs, ist, rng, bt, bv, step, f, out, hist)
        ls[L_PEND_D] = out[0]
        ls[L_PEND_E] = out[1]
        acq = 1 if ls[L_MODE] == LM_ACQ else 0
        _logic_word(ls, regs, ctl, d_lo, e_lo, d_hi, e_hi, acq)
        if tr_on:
            tr[n, T_TIME] = t_now
            tr[n, T_BAND] = ls[L_BAND]
            tr[n, T_FINE] = ls[L_FINE]
            tr[n, T_CODE] = (ls[L_INTG] >> W_FRAC) & FINE_MAX
            tr[n, T_MODE] = ls[L_MODE]
            tr[n, T_LOCKED] = ls[L_LOCKED]
            tr[n, T_C] = ls[L_C]
            tr[n, T_NTR] = ls[L_NTR]
            tr[n, T_NISO] = ls[L_NISO]
            tr[n, T_NEERR] = ls[L_NEERR]
            tr[n, T_DLO] = d_lo
            tr[n, T_ELO] = e_lo
            tr[n, T_DHI] = d_hi
            tr[n, T_EHI] = e_hi
            tr[n, T_FDCO] = f
            tr[n, T_INTG] = ls[L_INTG]
        if stop_locked and ls[L_LOCKED] != 0:
            return n + 1, t_now
    return n_words, t_now


# --- The loop with its sequencer, in Python around the kernels ------------------------------------

PCLK_S = 20e-9           # pclk period (architecture: 20 ns, asynchronous to clk_word)
TICK_PCLK = _K["TICK_PCLK"]   # one tick of t_start, t_acq, t_warm in pclk
SYNC_WORDS = 2           # a pclk level reaches rx_loop through two clk_word flops
REG_NAMES = ("r", "ki_acq", "kp_acq", "ki_trk", "kp_trk", "kw", "n", "t", "t_u", "s", "m", "l", "b0", "gx", "ki_cnf",
             "kp_cnf")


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
        ls[L_BAND] = BAND_TOP
        ls[L_INTG] = X_TOP
        ls[L_FINE] = FINE_MAX
        ls[L_CP1B] = ls[L_CP2B] = BAND_TOP
        ls[L_CP1I] = ls[L_CP2I] = X_TOP

    @property
    def band(self):
        return int(self.ls[L_BAND])

    @property
    def fine(self):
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
        """The present word's length (8 DCO periods at the present code)."""
        return 8.0 / self.link._f_tab[self.band, self.fine]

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
