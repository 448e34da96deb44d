"""Measurements of the transistor lane: bits, clocks, eye offset, drift and energy.

Each function takes plain arrays (times in seconds, volts, amperes) and returns a figure in the unit
its name gives. Each has a known-answer test in tests/test_measure.py. A function that can't
decide (too few edges, no alignment, a garbled input) raises MeasureError: it never returns a
zero or a default in place of a figure.
"""

import numpy as np


class MeasureError(ValueError):
    """A measurement that can't be made from the data given."""


# --- PRBS7 ------------------------------------------------------------------------------

def prbs7(n_bits, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1), the first n_bits of the sequence from a non-zero 7-bit seed."""
    if not 0 < seed < 128:
        raise MeasureError(f"a PRBS7 seed is 1 to 127, not {seed}")
    state, out = seed, []
    for _ in range(int(n_bits)):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return np.array(out, dtype=np.int8)


# --- Stimulus ---------------------------------------------------------------------------

def ramp_0_100_s(t_20_80_s):
    """The 0 to 100 % time of a linear edge whose 20 to 80 % time is t_20_80_s (60 % of the swing):
    a bench driver's 150 ps from 20 to 80 % is a 250 ps ramp."""
    if not t_20_80_s > 0:
        raise MeasureError(f"an edge time must be positive, not {t_20_80_s}")
    return t_20_80_s / 0.6


def nrz_pwl(bits, ui_s, t_start_s, edge_s, high_v, low_v):
    """Corner points of an NRZ waveform: the midpoint of high_v and low_v until t_start_s, then one bit a UI with linear
    edges of edge_s (0 to 100 %) centred on each bit boundary. Before t_start_s the source sits
    at the midpoint (0 V differential for a symmetric pair), so that the DC blocks charge to the
    pattern's mean (R2)."""
    bits = np.asarray(bits)
    if bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise MeasureError("the bits must be a non-empty list of 0 and 1")
    if not 0 < edge_s < ui_s:
        raise MeasureError(f"an edge of {edge_s} s does not fit a UI of {ui_s} s")
    mid = 0.5 * (high_v + low_v)
    level = np.where(bits == 1, high_v, low_v)
    points = [(0.0, mid)]                  # the first bit's edge leaves the midpoint at t_start_s - edge_s/2
    previous = mid
    for k, v in enumerate(level):
        edge_time = t_start_s + k * ui_s
        if v != previous:
            points.append((edge_time - edge_s / 2, previous))
            points.append((edge_time + edge_s / 2, v))
        previous = v
    points.append((t_start_s + len(bits) * ui_s, previous))
    times = [p[0] for p in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError("the PWL times are not increasing; t_start_s is shorter than half an edge")
    return points


# --- Waveform reading -------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.
    Returns {name: array} for 'time' and each name asked for; a missing column fails."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise MeasureError(f"{path}: the first line names no 'time' column")
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1]} columns of data under {len(header)} names")
    columns = {name.lower(): data[:, k] for k, name in enumerate(header)}
    missing = [name for name in ["time", *names] if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column for {', '.join(missing)}")
    time = columns["time"]
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: the time column is not increasing")
    return {name: columns[name.lower()] for name in ["time", *names]}


def crossings(t_s, v, level, rising=True):
    """Times at which v crosses `level` upward (rising) or downward, by linear interpolation."""
    t_s, v = np.asarray(t_s, float), np.asarray(v, float)
    if t_s.shape != v.shape or t_s.size < 2:
        raise MeasureError("time and value arrays differ in length or hold under two points")
    above = v >= level
    k = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - v[k]) / (v[k + 1] - v[k])
    return t_s[k] + fraction * (t_s[k + 1] - t_s[k])


def frequency_hz(edge_times_s):
    """Mean frequency of a clock from the times of its rising edges."""
    edges = np.asarray(edge_times_s, float)
    if edges.size < 3:
        raise MeasureError(f"{edges.size} edges are too few for a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def sample(t_s, v, at_s):
    """Values of v at the times at_s, by linear interpolation; a time outside the record fails."""
    t_s, at_s = np.asarray(t_s, float), np.asarray(at_s, float)
    if at_s.size and (at_s.min() < t_s[0] or at_s.max() > t_s[-1]):
        raise MeasureError("a sampling time lies outside the simulated record")
    return np.interp(at_s, t_s, v)


# --- Port-to-time map (R4) --------------------------------------------------------------

# Per ckd4 cycle: which demultiplexer output is which time bit. q0 is the oldest output of each
# demultiplexer; d_in[i] is time bit i (0 oldest), e_in[i] the edge half a UI after it.
PORT_TO_TIME = {
    "d0": ("d", (0, 2, 4, 6)),
    "d180": ("d", (1, 3, 5, 7)),
    "e90": ("e", (0, 2, 4, 6)),
    "e270": ("e", (1, 3, 5, 7)),
}
WORD_BITS = 8


def words_from_demux(outputs):
    """d_in and e_in streams (oldest first) from the demultiplexer outputs read once a ckd4 cycle.
    `outputs[name]` is an array of shape (cycles, 4): q0..q3 of demultiplexer `name` at each read."""
    if set(outputs) != set(PORT_TO_TIME):
        raise MeasureError(f"the demultiplexers are {sorted(PORT_TO_TIME)}, not {sorted(outputs)}")
    shapes = {np.asarray(q).shape for q in outputs.values()}
    if len(shapes) != 1 or len(next(iter(shapes))) != 2 or next(iter(shapes))[1] != 4:
        raise MeasureError(f"each demultiplexer needs (cycles, 4) values, got {sorted(shapes)}")
    cycles = next(iter(shapes))[0]
    streams = {"d": np.zeros((cycles, WORD_BITS), np.int8), "e": np.zeros((cycles, WORD_BITS), np.int8)}
    for name, (kind, slots) in PORT_TO_TIME.items():
        q = np.asarray(outputs[name])
        for port, slot in enumerate(slots):
            streams[kind][:, slot] = q[:, port]
    return streams["d"].reshape(-1), streams["e"].reshape(-1)


# --- Comparison with the sent pattern ---------------------------------------------------

def align_and_count(received, pattern):
    """Errors of `received` against the periodic `pattern`, at the cyclic shift that fits best.
    Returns (errors, bits, shift): received[j] is compared with pattern[(j + shift) % len]. Taking
    the best of all shifts can't hide errors: a stream that no shift fits (noise, an inverted
    stream, a slip) still leaves a large count at its best shift."""
    received, pattern = np.asarray(received), np.asarray(pattern)
    if received.size < pattern.size or not np.isin(received, (0, 1)).all():
        raise MeasureError(f"{received.size} received bits can't be aligned to a {pattern.size}-bit pattern")
    index = np.arange(received.size)
    errors = np.array([np.count_nonzero(received != pattern[(index + s) % pattern.size])
                       for s in range(pattern.size)])
    best = int(np.argmin(errors))
    return int(errors[best]), int(received.size), best


def edge_errors(d, e):
    """Errors of the edge path: e[i] (the edge sample half a UI after d[i]) against d[i], counted
    wherever d[i] = d[i + 1]. With no transition between two bits the edge sampler decides on a
    settled level and must agree with both neighbours; at a transition it may go either way, and
    that is the detector's information, not an error. d is the reference bit stream (the bits
    sent, aligned to the received ones), so that a data error is not counted twice."""
    d, e = np.asarray(d), np.asarray(e)
    if d.shape != e.shape or d.ndim != 1 or d.size < 2:
        raise MeasureError("edge errors need a data and an edge stream of one equal length, two bits or more")
    if not (np.isin(d, (0, 1)).all() and np.isin(e, (0, 1)).all()):
        raise MeasureError("the data and edge streams must hold only 0 and 1")
    settled = d[:-1] == d[1:]
    return int(np.count_nonzero(settled & (e[:-1] != d[:-1])))


# --- Phase detector (architecture, detector table) --------------------------------------

# (e[i-1], d[i], e[i]) -> (early, late); early means the clock samples early against the data.
IAPD = {(0, 0, 0): (0, 0), (0, 0, 1): (0, 1), (0, 1, 0): (0, 0), (0, 1, 1): (1, 0),
        (1, 0, 0): (1, 0), (1, 0, 1): (0, 0), (1, 1, 0): (0, 1), (1, 1, 1): (0, 0)}
ABPD = {(0, 0, 0): (0, 0), (0, 0, 1): (0, 1), (0, 1, 0): (1, 0), (0, 1, 1): (1, 0),
        (1, 0, 0): (1, 0), (1, 0, 1): (1, 0), (1, 1, 0): (0, 1), (1, 1, 1): (0, 0)}


def detector_counts(d, e, table=IAPD):
    """Early and late calls over a bit stream d with its edge samples e (e[i] after d[i])."""
    d, e = np.asarray(d), np.asarray(e)
    if d.shape != e.shape or d.size < 2:
        raise MeasureError("data and edge streams differ in length or are too short")
    early = late = 0
    for i in range(1, d.size):
        call = table[(int(e[i - 1]), int(d[i]), int(e[i]))]
        early, late = early + call[0], late + call[1]
    return early, late


# --- Analog figures over the compared bits ----------------------------------------------

def mean_level(t_s, v, t0_s, t1_s):
    """Time average of v over [t0_s, t1_s] (trapezoids on the simulator's own steps)."""
    if not t0_s < t1_s or t0_s < t_s[0] or t1_s > t_s[-1]:
        raise MeasureError(f"the window {t0_s} to {t1_s} s does not lie inside the record")
    grid = np.concatenate(([t0_s], t_s[(t_s > t0_s) & (t_s < t1_s)], [t1_s]))
    return np.trapezoid(np.interp(grid, t_s, v), grid) / (t1_s - t0_s)


def whole_periods(t_first_s, t_last_s, ui_s, period_bits=127):
    """The longest window of whole pattern periods (PRBS7: 127 bits) that starts at t_first_s and
    ends by t_last_s, as (t0_s, t1_s, bits). A mean over it holds the pattern's own balance and
    nothing of a part-period; a window shorter than one period fails."""
    if not ui_s > 0 or period_bits < 1:
        raise MeasureError("a window of periods needs a positive UI and period")
    periods = int(np.floor((t_last_s - t_first_s) / (period_bits * ui_s) + 1e-9))
    if periods < 1:
        raise MeasureError(f"{(t_last_s - t_first_s) / ui_s:.1f} UI hold no whole period of {period_bits} bits")
    bits = periods * period_bits
    return t_first_s, t_first_s + bits * ui_s, bits


def energy_per_bit_j(t_s, supply_current_a, vdd_v, t0_s, t1_s, bits):
    """Energy drawn from the supply over [t0_s, t1_s], shared over `bits`. The current is the one
    flowing out of the supply into the circuit (positive when the circuit draws)."""
    if bits <= 0:
        raise MeasureError("energy per bit needs a positive count of bits")
    return vdd_v * mean_level(t_s, supply_current_a, t0_s, t1_s) * (t1_s - t0_s) / bits


def drift_ui(edge_times_s, ui_s, ui_per_period=2):
    """Sampling-phase drift over a run of clock edges, in UI: how far the last edge has moved
    against a grid of `ui_per_period` UI a period started at the first. Positive: the clock is
    slower than the data, so sampling moves later in the bit."""
    edges = np.asarray(edge_times_s, float)
    if edges.size < 2 or ui_s <= 0:
        raise MeasureError("drift needs two edges and a positive UI")
    return ((edges[-1] - edges[0]) - (edges.size - 1) * ui_per_period * ui_s) / ui_s


def eye_centre_offset_s(crossing_times_s, sample_times_s, ui_s):
    """How far the sampling instants lie from the data eye's centre, in seconds, in (-UI/2, UI/2].
    The centre is half a UI from the circular mean of the data crossings (modulo one UI).
    Positive: the samples fall after the centre (later in the bit)."""
    crossings_, samples = np.asarray(crossing_times_s, float), np.asarray(sample_times_s, float)
    if crossings_.size < 4 or samples.size < 1:
        raise MeasureError("too few crossings or samples to place the eye centre")
    def circular_mean(times):
        angle = 2 * np.pi * np.mod(times, ui_s) / ui_s
        vector = np.exp(1j * angle).mean()
        if abs(vector) < 0.5:
            raise MeasureError("the times are spread over the whole UI; no phase can be taken")
        return np.angle(vector) / (2 * np.pi) * ui_s
    centre = circular_mean(crossings_) + ui_s / 2
    offset = circular_mean(samples) - centre
    return float((offset + ui_s / 2) % ui_s - ui_s / 2)


def sampling_offset_ui(crossing_times_s, clock_times_s, aperture_s, ui_s):
    """How far a run's data samplers decide from its own eye centre, in UI: the decisions fall
    aperture_s after the clocks' mid-rail crossings (the sampler's measured aperture delay), the
    centre is placed from the same run's data crossings (eye_centre_offset_s). Positive: late."""
    clocks = np.asarray(clock_times_s, float)
    return eye_centre_offset_s(crossing_times_s, clocks + aperture_s, ui_s) / ui_s


def flip_time_s(offsets_s, decisions, rising=True):
    """Where a sampler's decision flips as the input's crossing moves against its clock. Each
    entry is one clock edge whose input crossed zero offsets_s after the clock's mid-rail
    crossing (upward if rising, else downward), and the sampler's decision (1: it saw the input
    high). Early crossings are seen as crossed, late ones not, so the decisions must change once,
    and only once, with the offset; the flip time is midway between the last offset on one side
    and the first on the other. That is the sampler's aperture delay."""
    offsets, decisions = np.asarray(offsets_s, float), np.asarray(decisions)
    if offsets.shape != decisions.shape or offsets.size < 4 or not np.isin(decisions, (0, 1)).all():
        raise MeasureError("one decision of 0 or 1 is needed for each of four or more offsets")
    order = np.argsort(offsets)
    offsets, crossed = offsets[order], decisions[order] if rising else 1 - decisions[order]
    changes = np.nonzero(np.diff(crossed))[0]
    if changes.size != 1 or crossed[0] != 1:
        raise MeasureError(f"the decisions do not flip once from crossed to not crossed: {''.join(map(str, crossed))}")
    k = changes[0]
    return float(0.5 * (offsets[k] + offsets[k + 1]))


# --- The code from rx_logic and the model's agreement ----------------------------------------

def lock_time_s(trace, acq_mode, track_mode):
    """From the first word in acq_mode to the first word in track_mode after it (rx_loop raises
    `locked` with TRACK), seconds; trace holds (t_s, band, fine, code, mode) a word, in time order."""
    try:
        rows = np.array([[float(row[0]), float(row[4])] for row in trace], dtype=float)
    except (TypeError, ValueError, IndexError):
        raise MeasureError("the acquisition trace is garbled: (t_s, band, fine, code, mode) a word") from None
    if rows.shape[0] < 2 or not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) <= 0):
        raise MeasureError("the acquisition trace needs two or more words in rising time")
    acq = np.nonzero(rows[:, 1] == acq_mode)[0]
    if acq.size == 0:
        raise MeasureError("the acquisition trace never enters ACQ")
    track = np.nonzero((rows[:, 1] == track_mode) & (np.arange(rows.shape[0]) > acq[0]))[0]
    if track.size == 0:
        raise MeasureError("the acquisition trace never reaches TRACK after ACQ: no lock")
    return float(rows[track[0], 0] - rows[acq[0], 0])


def eye_width_error_pct(width_model_ui, width_lane_ui):
    """R3's model agreement: 100 |W_model - W_lane| / W_lane, the lane's width the reference."""
    wm, wl = float(width_model_ui), float(width_lane_ui)
    if not (np.isfinite(wm) and np.isfinite(wl)) or wl <= 0 or wm < 0 or wm > 1 or wl > 1:
        raise MeasureError(f"eye widths {width_model_ui!r} (model) and {width_lane_ui!r} (lane) are not 0 to 1 UI, "
                           "with the lane's open")
    return 100.0 * abs(wm - wl) / wl
