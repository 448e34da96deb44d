"""Statistical and deterministic eyes from a pulse response at the samplers' inputs.

The pulse response p(t) is the CTLE output's answer to one isolated 1 among 0s, less the level of a
long run of zeros (from the transistor runs at the corner: benches/pulse.py). For NRZ bits b_n in
{0, 1}, by superposition the output at a sampling phase phi of bit 0 is

    v(phi) = sum_n (b_n - 1/2) p(phi - n UI)        (the eye centred on zero, since sum_n p = s_inf)

so a one reads p_0/2 + ISI and a zero -p_0/2 + ISI, with ISI = sum_(n != 0) a_n p_n / 2, a_n = +-1
equally likely and independent. The ISI's distribution is the convolution of the cursors'
two-point distributions (exact, on a voltage grid with linear splitting of each shift).

Error probability at a phase, with the sampler's offset anywhere in +-offset_v: the worse of
P(a one reads below +offset_v) and P(a zero reads above -offset_v). Random jitter rj (rms) moves the
sampling phase against the data: that probability is convolved in phase with a Gaussian (the eye is
periodic in UI). With no ISI and a pulse open over a width W this gives an eye of W - 2 Q^-1(BER) rj,
W - 14.07 rj at 1e-12 (design review R11's case).

The deterministic eye (R3's agreement figure) is measured by one function, eye_width_ui, on any
waveform with its bits: the model's superposed waveform and the lane's transistor waveform alike.
"""

import math

import numpy as np
from scipy.special import erfc, erfcinv

Q_1E12 = math.sqrt(2) * erfcinv(2e-12)           # 7.0345: Q(x) = 1e-12


def q_inv(ber):
    """x with Q(x) = ber."""
    return math.sqrt(2) * erfcinv(2 * ber)


def _check_pulse(t_s, v, ui_s):
    t = np.asarray(t_s, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 16:
        raise ValueError("pulse: t and v must be equal 1-D arrays of >= 16 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("pulse: a value is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("pulse: time must rise")
    if not (math.isfinite(ui_s) and ui_s > 0):
        raise ValueError("pulse: ui must be positive")
    if t[-1] - t[0] < 2 * ui_s:
        raise ValueError("pulse: the record must span at least 2 UI")
    return t, v


class StatEye:
    """The statistical eye of one pulse response at one rate.

    t_s, v: the pulse response (one isolated 1 among 0s lasting ui_s at the driver), v_base the level
    of a long run of zeros (default: v's first sample). n_phase phases a UI, voltage grid dv_v."""

    def __init__(self, t_s, v, ui_s, v_base=None, n_phase=128, dv_v=0.25e-3, name=""):
        t, v = _check_pulse(t_s, v, ui_s)
        p = v - (v[0] if v_base is None else float(v_base))
        self.ui_s = float(ui_s)
        self.name = name
        self.n_phase = int(n_phase)
        self.dv_v = float(dv_v)
        # phases of the main cursor: one UI centred on the middle of the pulse's span above half
        # its peak, so the open eye sits inside the window whatever the pulse's delay
        if not np.max(p) > 0:
            raise ValueError("StatEye: the pulse must rise above the zeros' level")
        above = np.nonzero(p >= 0.5 * np.max(p))[0]
        self.t0_s = 0.5 * (t[above[0]] + t[above[-1]]) - 0.5 * ui_s
        self.phase_ui = np.arange(self.n_phase) / self.n_phase
        n_lo = int(math.ceil((self.t0_s - t[0]) / ui_s)) + 1
        n_hi = int(math.ceil((t[-1] - self.t0_s) / ui_s)) + 1
        self.main = np.empty(self.n_phase)
        self.cursors = []                       # per phase: the ISI cursors (n != 0)
        for j, ph in enumerate(self.phase_ui):
            tc = self.t0_s + ph * ui_s
            n = np.arange(-n_hi, n_lo + 1)
            c = np.interp(tc - n * ui_s, t, p, left=0.0, right=0.0)
            self.main[j] = c[n == 0][0]
            self.cursors.append(c[n != 0])
        span = 0.5 * (np.abs(self.main).max() + max(np.abs(c).sum() for c in self.cursors)) + 4 * self.dv_v
        self.v_grid = np.arange(-span, span + self.dv_v / 2, self.dv_v)
        self._cdf = np.empty((self.n_phase, self.v_grid.size))
        for j in range(self.n_phase):
            self._cdf[j] = np.cumsum(self._isi_pdf(self.cursors[j]))

    def _isi_pdf(self, cursors):
        """The ISI's distribution on v_grid: sum of +-c/2, each sign with probability 1/2."""
        pdf = np.zeros(self.v_grid.size)
        i0 = int(round(-self.v_grid[0] / self.dv_v))
        pdf[i0] = 1.0
        for c in cursors:
            h = 0.5 * abs(c) / self.dv_v
            if h < 1e-9:
                continue
            k = int(h)
            f = h - k
            new = np.zeros_like(pdf)
            # +h and -h, each split linearly between the two nearest bins
            for sgn in (1, -1):
                for shift, w in ((k, 1 - f), (k + 1, f)):
                    if w == 0.0:
                        continue
                    s = sgn * shift
                    if s >= 0:
                        new[s:] += 0.5 * w * pdf[:pdf.size - s]
                    else:
                        new[:s] += 0.5 * w * pdf[-s:]
            pdf = new
        return pdf

    def _p_below(self, j, x_v):
        """P(ISI < x) at phase index j (x on the grid's scale; outside the grid 0 or 1)."""
        cdf = self._cdf[j]
        pos = (x_v - self.v_grid[0]) / self.dv_v
        if pos < 0:
            return 0.0
        if pos >= self.v_grid.size - 1:
            return 1.0
        return float(cdf[int(math.floor(pos))]) if pos > 0 else 0.0

    def error_prob(self, offset_v=0.03):
        """Per phase, no jitter: the worse of P(one < +offset) and P(zero > -offset)."""
        off = abs(float(offset_v))
        out = np.empty(self.n_phase)
        for j in range(self.n_phase):
            half = 0.5 * self.main[j]
            p_one = self._p_below(j, off - half)                 # one reads half + ISI < off
            p_zero = 1.0 - self._p_below(j, -off + half + 1e-15)  # zero reads -half + ISI > -off
            out[j] = max(p_one, max(p_zero, 0.0))
        return out

    def bathtub(self, offset_v=0.03, rj_ui_rms=0.0):
        """(phase_ui, error probability) with random jitter: the jitter-free probability convolved
        with a Gaussian of rj in phase, periodic in UI."""
        if not (math.isfinite(rj_ui_rms) and rj_ui_rms >= 0):
            raise ValueError("bathtub: rj must be finite and >= 0")
        p0 = self.error_prob(offset_v)
        if rj_ui_rms == 0:
            return self.phase_ui.copy(), p0
        n = self.n_phase
        # Gaussian weights over +-10 sigma, as bins of the phase grid (integrated over each bin)
        half = int(math.ceil(10 * rj_ui_rms * n)) + 1
        k = np.arange(-half, half + 1)
        edges = (np.append(k, half + 1) - 0.5) / n
        cdf = 0.5 * erfc(-edges / (rj_ui_rms * math.sqrt(2)))
        w = np.diff(cdf)
        p = np.zeros(n)
        for kk, ww in zip(k, w):
            p += ww * np.roll(p0, kk)
        return self.phase_ui.copy(), np.clip(p, 0.0, 1.0)

    def eye_width_ui(self, offset_v=0.03, rj_ui_rms=0.0, ber=1e-12):
        """The widest run of phases (periodic) where the error probability is at most ber, in UI,
        refined between grid phases by interpolating log10 of the probability."""
        ph, p = self.bathtub(offset_v, rj_ui_rms)
        return _open_width(p, ber)

    def eye_centre_ui(self, offset_v=0.03, rj_ui_rms=0.0, ber=1e-12):
        """The phase (UI, from t0_s) at the middle of the widest open run."""
        ph, p = self.bathtub(offset_v, rj_ui_rms)
        run = _widest_run(p <= ber)
        if run is None:
            return None
        start, length = run
        return ((start + (length - 1) / 2) % self.n_phase) / self.n_phase

    def density(self, n_v=200):
        """The eye's density for a plot: (phase_ui over two UI, v grid, log10 probability)."""
        v = np.linspace(self.v_grid[0], self.v_grid[-1], n_v)
        img = np.zeros((n_v, self.n_phase))
        for j in range(self.n_phase):
            cdf = np.concatenate([[0.0], self._cdf[j]])
            for sgn in (1, -1):
                x = v - sgn * 0.5 * self.main[j]
                c = np.interp(x, np.append(self.v_grid, self.v_grid[-1] + self.dv_v), cdf)
                img[:, j] += 0.5 * np.gradient(c)
        img = np.concatenate([img, img], axis=1)
        ph = np.arange(2 * self.n_phase) / self.n_phase
        with np.errstate(divide="ignore"):
            return ph, v, np.log10(np.maximum(img, 1e-30))


def _widest_run(mask):
    """(start, length) of the longest run of True in a periodic mask, or None; the whole ring
    counts as one run of its length."""
    m = np.asarray(mask, bool)
    n = m.size
    if not m.any():
        return None
    if m.all():
        return 0, n
    start = int(np.argmin(m))                  # a False: runs never wrap past it
    best = (0, 0)
    run_start, run_len = None, 0
    for i in range(1, n + 1):
        idx = (start + i) % n
        if m[idx]:
            if run_start is None:
                run_start, run_len = idx, 0
            run_len += 1
            if run_len > best[1]:
                best = (run_start, run_len)
        else:
            run_start, run_len = None, 0
    return best


def _open_width(p, ber):
    """Width in UI of the widest periodic run with p <= ber, each end refined by interpolating
    log10 p between the last open and first closed phase."""
    n = p.size
    run = _widest_run(p <= ber)
    if run is None:
        return 0.0
    start, length = run
    if length == n:
        return 1.0
    lg = np.log10(np.maximum(p, 1e-300))
    target = math.log10(ber)

    def frac(i_open, i_closed):
        a, b = lg[i_open % n], lg[i_closed % n]
        if a < target - 6 and b > -3:
            return 0.5                  # a cliff (no jitter): the edge lies anywhere in the step
        return 0.0 if b == a else min(max((target - a) / (b - a), 0.0), 1.0)

    left = frac(start, start - 1)
    right = frac(start + length - 1, start + length)
    return (length - 1 + left + right) / n


# --- Deterministic eyes (R3's agreement figure) --------------------------------------------------


def superpose(t_pulse_s, v_pulse, ui_s, bits, t_grid_s, v_base=None):
    """The waveform for a bit sequence by superposition of the pulse: v(t) = v_base +
    sum_k b_k p(t - k UI) on t_grid_s (bit 0's pulse as recorded; the waveform's first bits carry
    no history, so measure after the pulse's length)."""
    t, v = _check_pulse(t_pulse_s, v_pulse, ui_s)
    base = v[0] if v_base is None else float(v_base)
    p = v - base
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("superpose: bits must be a 1-D sequence of 0 and 1")
    tg = np.asarray(t_grid_s, dtype=float)
    out = np.full(tg.shape, base)
    for k in np.nonzero(bits)[0]:
        out += np.interp(tg - k * ui_s, t, p, left=0.0, right=0.0)
    return out


def eye_width_ui(t_s, v, ui_s, bits, t_first_s, threshold_v=0.0, n_phase=200):
    """The deterministic eye's width (UI) of a waveform carrying bits: bit k's slot starts at
    t_first_s + delta + k UI. The slot's start delta is searched over -0.5 to +0.5 UI in n_phase
    steps and the widest is taken (so t_first_s need only be within half a UI). At each phase of a
    slot the eye is open when every one reads above threshold_v and every zero below it; the width
    is the longest open run within the slot, refined linearly at its ends. Only slots whose whole
    UI lies inside the record count. Returns (width_ui, centre_s of bit 0's slot)."""
    t = np.asarray(t_s, dtype=float)
    v = np.asarray(v, dtype=float)
    bits = np.asarray(bits)
    if t.ndim != 1 or t.shape != v.shape or t.size < 16:
        raise ValueError("eye_width_ui: t and v must be equal 1-D arrays of >= 16 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise ValueError("eye_width_ui: time must rise and every value be finite")
    if bits.ndim != 1 or bits.size < 4 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("eye_width_ui: bits must be >= 4 values of 0 and 1")
    if not (bits.any() and not bits.all()):
        raise ValueError("eye_width_ui: bits need both ones and zeros")
    if not (math.isfinite(ui_s) and ui_s > 0):
        raise ValueError("eye_width_ui: ui must be positive")
    ph = np.arange(n_phase) / n_phase
    best = (-1.0, None)
    k = np.arange(bits.size)
    for delta in np.arange(-n_phase // 2, n_phase // 2) / n_phase:
        starts = t_first_s + (delta + k) * ui_s
        keep = (starts >= t[0]) & (starts + ui_s <= t[-1])
        if keep.sum() < 4 or not (bits[keep].any() and not bits[keep].all()):
            continue
        tt = starts[keep][:, None] + ph[None, :] * ui_s
        vv = np.interp(tt, t, v)
        ones = bits[keep] == 1
        lo_one = vv[ones].min(axis=0) - threshold_v          # > 0 where every one is above
        hi_zero = threshold_v - vv[~ones].max(axis=0)        # > 0 where every zero is below
        margin = np.minimum(lo_one, hi_zero)
        width, centre = _linear_run(margin)
        if width > best[0]:
            best = (width, t_first_s + delta * ui_s + centre * ui_s / n_phase)
    if best[1] is None:
        raise ValueError("eye_width_ui: no slot of the record holds both ones and zeros")
    return best[0] / n_phase, best[1]


def _linear_run(margin):
    """Longest run (not periodic) where margin > 0, in phase steps with linear refinement at its
    ends, and the run's centre in steps."""
    m = margin > 0
    best, best_c = 0.0, 0.0
    i, n = 0, m.size
    while i < n:
        if not m[i]:
            i += 1
            continue
        j = i
        while j + 1 < n and m[j + 1]:
            j += 1
        w = float(j - i)
        lo = i - margin[i] / (margin[i] - margin[i - 1]) if i > 0 else i
        hi = j + margin[j] / (margin[j] - margin[j + 1]) if j + 1 < n else j
        w = hi - lo
        if w > best:
            best, best_c = w, 0.5 * (lo + hi)
        i = j + 1
    return best, best_c
