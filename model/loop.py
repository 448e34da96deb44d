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
# such as the logic bench, types in the law from recorded runs). Until the dco designer publishes
# the re-centred law in doc/interfaces.md's dco_core row, these are the README's figures of the
# first lane (design deck benches/blocks/dco_range.sp by dco_corner.py, commit 4f488fc): band 0
# code 0 and band 3 code 1023 at each corner, and 625 MHz at band 1, code 872 at tt (the lane's
# code search, same commit). Law: f is a quadratic in the total current in fine LSBs,
# I = B0 + S band + fine (B0 = 1536, S = 768), through the three tt points; ss and ff are the tt
# law scaled and offset through their two end points. Near 625 MHz this gives 0.153 MHz a code
# at tt (the README states about 0.14).
TYPED_B0 = 1536
TYPED_S = 768
TYPED_TT_POINTS = ((1536, 401e6), (1536 + 768 + 872, 625e6), (1536 + 3 * 768 + 1023, 912e6))
TYPED_ENDS_HZ = {"tt": (401e6, 912e6), "ss": (324e6, 720e6), "ff": (512e6, 1159e6)}
TYPED_RUN = ("README, first lane: benches/blocks/dco_range.sp by dco_corner.py at tt 27 C, ss 125 C "
             "1.71 V, ff -40 C 1.89 V, commit 4f488fc (before the re-centring of issue 7)")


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
        """The law typed in from recorded dco_range runs (TYPED_RUN names them)."""
        if corner_name not in TYPED_ENDS_HZ:
            raise ValueError(f"DcoLaw.typed: no typed law for corner {corner_name!r}")
        x_tt = [p[0] for p in TYPED_TT_POINTS]
        y_tt = [p[1] for p in TYPED_TT_POINTS]
        lo_tt, hi_tt = TYPED_ENDS_HZ["tt"]
        lo, hi = TYPED_ENDS_HZ[corner_name]
        gain = (hi - lo) / (hi_tt - lo_tt)
        offset = lo - gain * lo_tt
        codes = np.array([0.0, 341.0, 682.0, 1023.0])
        table = {}
        for band in range(N_BANDS):
            current = TYPED_B0 + TYPED_S * band + codes
            table[band] = (codes, offset + gain * _lagrange(x_tt, y_tt, current))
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
    F_SUP_A, F_SUP_W, F_SN, F_OFF0, F_OFF1, F_OFF2, F_OFF3, F_DT, F_SPAN, F_F_LAST = range(21)
N_FS = 21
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
def _half_word(fs, ist, rng, bt, bv, step, f_hz, out):
    """One ckd4 cycle (four DCO periods) at f_hz: out[0] = d8, out[1] = e8 (bit i = d_in[i]),
    returns the cycle's length in seconds. Generates data edges as the samplers need them."""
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
def _link_words(fs, ist, rng, bt, bv, step, f_tab, bands, fines, out_d, out_e, out_t):
    """Many ckd4 cycles at given codes (one per entry of bands/fines), for batch use."""
    out = np.zeros(2, np.int64)
    for n in range(bands.shape[0]):
        fs[F_F_LAST] = f_tab[bands[n], fines[n]]
        out_t[n] = _half_word(fs, ist, rng, bt, bv, step, fs[F_F_LAST], out)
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
        t = _half_word(self._fs, self._ist, self._rng, self._bt, self._bv, self._step, f, self._out)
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
                    bands, fines, d, e, t)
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
