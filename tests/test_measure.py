"""Known-answer tests of the lane's measurements (benches/measure.py)."""

import numpy as np
import pytest

from benches import measure
from benches.measure import MeasureError

UI = 800e-12


# --- PRBS7 and stimulus -------------------------------------------------------------------

def test_prbs7_is_maximal_length():
    bits = measure.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])                  # period 127
    assert bits[:127].sum() == 64                                   # 64 ones, 63 zeros
    assert all(not np.array_equal(bits[:127], np.roll(bits[:127], k)) for k in range(1, 127))


def test_prbs7_refuses_a_zero_seed():
    with pytest.raises(MeasureError):
        measure.prbs7(10, seed=0)


def test_nrz_pwl_edges_and_levels():
    points = measure.nrz_pwl([1, 0, 0, 1], UI, 10e-9, 150e-12, 0.4, -0.4)
    t, v = np.array(points).T
    assert v[0] == 0.0 and v[1] == 0.0                              # 0 V differential at first (R2)
    # the first edge leaves 0 V and is half way up at t_start; the next falls through zero a UI later
    assert measure.crossings(t, v, 0.2, True)[0] == pytest.approx(10e-9, abs=1e-15)
    assert measure.crossings(t, v, 0.0, False)[0] == pytest.approx(10e-9 + UI, abs=1e-15)
    assert measure.crossings(t, v, 0.0, True)[0] == pytest.approx(10e-9 + 3 * UI, abs=1e-15)
    assert max(v) == 0.4 and min(v) == -0.4


def test_a_150_ps_20_to_80_edge_is_a_250_ps_ramp():
    assert measure.ramp_0_100_s(150e-12) == pytest.approx(250e-12, rel=1e-12)
    points = measure.nrz_pwl([0, 1], UI, 10e-9, measure.ramp_0_100_s(150e-12), 0.4, -0.4)
    t, v = np.array(points).T
    t20, t80 = measure.crossings(t, v, -0.4 + 0.2 * 0.8, True)[0], measure.crossings(t, v, -0.4 + 0.8 * 0.8, True)[0]
    assert t80 - t20 == pytest.approx(150e-12, rel=1e-9)            # 0 to 100 % would read 90 ps here
    with pytest.raises(MeasureError):
        measure.ramp_0_100_s(0)


@pytest.mark.parametrize("bits", [[], [0, 2, 1]])
def test_nrz_pwl_refuses_garbled_bits(bits):
    with pytest.raises(MeasureError):
        measure.nrz_pwl(bits, UI, 10e-9, 150e-12, 0.4, -0.4)


# --- Waveforms ----------------------------------------------------------------------------

def test_crossings_of_a_sine_rising_and_falling():
    f = 625e6
    t = np.linspace(0, 8e-9, 40001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * f * t)
    rising = measure.crossings(t, v, 0.9, True)
    falling = measure.crossings(t, v, 0.9, False)
    assert rising[1] - rising[0] == pytest.approx(1 / f, rel=1e-6)
    assert rising[0] == pytest.approx(1 / f, abs=1e-13)             # v(0) sits on the level: no edge there
    assert falling[0] == pytest.approx(0.5 / f, abs=1e-13)          # a swapped edge fails here


def test_crossings_refuses_unequal_arrays():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)


def test_frequency_from_edges():
    assert measure.frequency_hz(np.arange(10) * 1.6e-9 + 3e-9) == pytest.approx(625e6, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.frequency_hz([1e-9, 2e-9])


def test_sample_outside_record_fails():
    with pytest.raises(MeasureError):
        measure.sample([0, 1e-9], [0, 1], [2e-9])


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("time v(a) i(vdd)\n0 0.1 -1e-3\n1e-9 0.2 -2e-3\n2e-9 0.3 -3e-3\n")
    wave = measure.read_wrdata(good, ["v(a)", "i(vdd)"])
    assert wave["v(a)"][2] == pytest.approx(0.3) and wave["i(vdd)"][0] == pytest.approx(-1e-3)
    with pytest.raises(MeasureError):
        measure.read_wrdata(good, ["v(b)"])                         # a missing column
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(a)\n0 0.1\n1e-9 x\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(garbled, ["v(a)"])
    backwards = tmp_path / "backwards.dat"
    backwards.write_text("time v(a)\n1e-9 0.1\n0 0.2\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(backwards, ["v(a)"])
    headless = tmp_path / "headless.dat"
    headless.write_text("0 0.1\n1e-9 0.2\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(headless, ["v(a)"])


# --- Port-to-time map ----------------------------------------------------------------------

def demux_outputs_of(d, e):
    """The four demultiplexers' q0..q3 a cycle, for streams d and e, by the written map."""
    cycles = len(d) // 8
    d, e = np.asarray(d).reshape(cycles, 8), np.asarray(e).reshape(cycles, 8)
    return {"d0": d[:, 0::2], "d180": d[:, 1::2], "e90": e[:, 0::2], "e270": e[:, 1::2]}


def test_port_to_time_map_round_trip_and_order():
    rng = np.random.default_rng(7)
    d, e = rng.integers(0, 2, 64), rng.integers(0, 2, 64)
    d_in, e_in = measure.words_from_demux(demux_outputs_of(d, e))
    assert np.array_equal(d_in, d) and np.array_equal(e_in, e)
    # q0 of the 0-degree demultiplexer is time bit 0 (oldest), q0 of the 180-degree one bit 1
    one_hot = {name: np.zeros((1, 4), int) for name in measure.PORT_TO_TIME}
    one_hot["d180"][0, 0] = 1
    d_in, _ = measure.words_from_demux(one_hot)
    assert list(d_in) == [0, 1, 0, 0, 0, 0, 0, 0]
    one_hot["d180"][0, 0], one_hot["d0"][0, 3] = 0, 1
    d_in, _ = measure.words_from_demux(one_hot)
    assert list(d_in) == [0, 0, 0, 0, 0, 0, 1, 0]


def test_port_to_time_map_refuses_missing_or_misshapen_outputs():
    outputs = {name: np.zeros((2, 4), int) for name in ("d0", "d180", "e90")}
    with pytest.raises(MeasureError):
        measure.words_from_demux(outputs)
    outputs["e270"] = np.zeros((2, 3), int)
    with pytest.raises(MeasureError):
        measure.words_from_demux(outputs)


# --- Alignment and error count -------------------------------------------------------------

def test_align_finds_shift_and_counts_errors():
    pattern = measure.prbs7(127)
    received = np.roll(np.tile(pattern, 2), -37)[:160].copy()
    assert measure.align_and_count(received, pattern) == (0, 160, 37)
    received[[5, 90, 150]] ^= 1
    assert measure.align_and_count(received, pattern) == (3, 160, 37)


def test_align_does_not_hide_an_inverted_stream_or_noise():
    pattern = measure.prbs7(127)
    errors, bits, _ = measure.align_and_count(1 - np.tile(pattern, 2)[:160], pattern)
    assert errors > bits // 4                    # no shift of PRBS7 matches its complement
    errors, bits, _ = measure.align_and_count(np.random.default_rng(3).integers(0, 2, 160), pattern)
    assert errors > bits // 4


def test_align_counts_a_slip_as_errors():
    pattern = measure.prbs7(127)
    stream = np.tile(pattern, 2)
    slipped = np.concatenate([stream[:80], stream[81:161]])      # one bit lost after 80
    errors, bits, _ = measure.align_and_count(slipped, pattern)
    assert bits == 160 and errors >= 30


def test_align_fails_on_short_or_garbled_input():
    pattern = measure.prbs7(127)
    with pytest.raises(MeasureError):
        measure.align_and_count(pattern[:100], pattern)
    with pytest.raises(MeasureError):
        measure.align_and_count(np.full(160, 2), pattern)


# --- Edge errors (L1) -----------------------------------------------------------------------
# Counts of PRBS7 over one period (127 cyclic pairs, from 128 bits): 32 pairs 11, 31 pairs 00, and
# 16 each of the triples 011, 100, 001 and 110 (every 3-bit word but 000 appears 16 times).

def clean_edges(d, rng=None):
    """Edge samples of a right edge path: the settled level between equal bits, and at a
    transition the old bit, the new bit, or (rng given) either at random."""
    d = np.asarray(d)
    e = d[:-1].copy() if rng is None else np.where(rng.integers(0, 2, d.size - 1) == 1, d[1:], d[:-1])
    return np.append(e, d[-1])


def test_edge_errors_of_a_clean_edge_stream_are_zero():
    d = np.tile(measure.prbs7(127), 2)[:128]
    assert measure.edge_errors(d, clean_edges(d)) == 0                                  # edges early
    assert measure.edge_errors(d, np.append(d[1:], d[0])) == 0                          # edges late
    assert measure.edge_errors(d, clean_edges(d, np.random.default_rng(4))) == 0       # either at random


def test_edge_errors_of_stuck_edge_streams():
    d = np.tile(measure.prbs7(127), 2)[:128]
    assert measure.edge_errors(d, np.zeros(128, int)) == 32       # wrong on every settled 11
    assert measure.edge_errors(d, np.ones(128, int)) == 31        # wrong on every settled 00


def test_edge_errors_of_an_edge_stream_shifted_by_one_bit():
    stream = np.tile(measure.prbs7(127), 3)
    d = stream[1:129]
    early = stream[1:129]                      # e[i] = d[i]: right, as above
    delayed = stream[0:128]                    # e[i] = d[i - 1]: wrong where 011 or 100
    assert measure.edge_errors(d, early) == 0 and measure.edge_errors(d, delayed) == 32
    late = stream[2:130]                       # e[i] = d[i + 1]: right
    advanced = stream[3:131]                   # e[i] = d[i + 2]: wrong where 001 or 110
    assert measure.edge_errors(d, late) == 0 and measure.edge_errors(d, advanced) == 32


def test_edge_errors_of_a_swapped_pair_of_edge_demultiplexers():
    d = np.tile(measure.prbs7(127), 8)[:1016]                      # 127 words of 8 bits
    right = demux_outputs_of(d, clean_edges(d))
    swapped = dict(right, e90=right["e270"], e270=right["e90"])
    d_in, e_in = measure.words_from_demux(right)
    assert measure.edge_errors(d_in, e_in) == 0
    d_in, e_in = measure.words_from_demux(swapped)
    # odd bits get the edge before them: wrong where 011 or 100 starts on an even bit, 32 in 254
    assert measure.edge_errors(d_in, e_in) == 128


@pytest.mark.parametrize("d, e", [([0, 1, 1], [0, 1]), ([0, 1, 2], [0, 1, 1]), ([0, 1], [0, 3]), ([1], [1]),
                                  ([[0, 1], [1, 0]], [[0, 1], [1, 0]])])
def test_edge_errors_refuse_garbled_streams(d, e):
    with pytest.raises(MeasureError):
        measure.edge_errors(d, e)


# --- Detector table ------------------------------------------------------------------------

def test_detector_calls_late_for_a_late_clock_and_early_for_an_early_one():
    d = measure.prbs7(254)
    late_edges = np.append(d[1:], d[0])          # edge sample taken after the next transition
    early_edges = d.copy()                       # edge sample taken before it
    early, late = measure.detector_counts(d, late_edges)
    assert late > 50 and early == 0
    early, late = measure.detector_counts(d, early_edges)
    assert early > 50 and late == 0


def test_abpd_calls_early_on_isolated_bits_where_iapd_is_silent():
    d = np.array([0, 0, 1, 0, 0, 1, 0, 0])
    e = np.zeros(8, int)                         # a narrow pulse seen by the data sampler alone
    assert measure.detector_counts(d, e, measure.IAPD) == (0, 0)
    assert measure.detector_counts(d, e, measure.ABPD) == (2, 0)


def test_detector_refuses_unequal_streams():
    with pytest.raises(MeasureError):
        measure.detector_counts([0, 1, 0], [0, 1])


# --- Eye offset, energy, drift and eye centre -------------------------------------------------

def test_mean_level_of_a_ramp_and_a_window_outside():
    t = np.linspace(0, 10e-9, 1001)
    assert measure.mean_level(t, 2 * t / 10e-9, 0, 10e-9) == pytest.approx(1.0, rel=1e-9)
    assert measure.mean_level(t, 2 * t / 10e-9, 5e-9, 10e-9) == pytest.approx(1.5, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.mean_level(t, t, 5e-9, 20e-9)


def test_whole_prbs7_periods_in_a_window():
    t0, t1, bits = measure.whole_periods(10e-9, 10e-9 + 300 * UI, UI)
    assert (t0, bits) == (10e-9, 254) and t1 == pytest.approx(10e-9 + 254 * UI, rel=1e-12)
    t0, t1, bits = measure.whole_periods(10e-9, 10e-9 + 164 * UI, UI)
    assert bits == 127 and t1 == pytest.approx(10e-9 + 127 * UI, rel=1e-12)
    assert measure.whole_periods(0, 127 * UI, UI)[2] == 127                # exactly one period fits
    with pytest.raises(MeasureError):
        measure.whole_periods(0, 126 * UI, UI)                              # no whole period


def test_energy_per_bit_known_answer():
    t = np.linspace(0, 200e-9, 2001)
    current = np.full_like(t, 10e-3)             # 10 mA at 1.8 V over 100 ns and 125 bits
    assert measure.energy_per_bit_j(t, current, 1.8, 50e-9, 150e-9, 125) == pytest.approx(14.4e-12, rel=1e-9)
    current[t > 100e-9] = 20e-3                  # half the window at twice the current
    assert measure.energy_per_bit_j(t, current, 1.8, 50e-9, 150e-9, 125) == pytest.approx(21.6e-12, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.energy_per_bit_j(t, current, 1.8, 50e-9, 150e-9, 0)


def test_drift_sign_and_size():
    slow = np.arange(81) * 1600.8e-12            # a clock 500 ppm slow against 2 UI a period
    assert measure.drift_ui(slow, UI) == pytest.approx(80 * 0.8 / 800, rel=1e-6)
    fast = np.arange(81) * 1599.2e-12
    assert measure.drift_ui(fast, UI) == pytest.approx(-80 * 0.8 / 800, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.drift_ui([1e-9], UI)


def test_eye_centre_offset_both_signs():
    crossings = np.arange(20) * UI + 100e-12
    late = np.arange(0, 20, 2) * UI + 100e-12 + UI / 2 + 50e-12
    early = np.arange(0, 20, 2) * UI + 100e-12 + UI / 2 - 120e-12
    assert measure.eye_centre_offset_s(crossings, late, UI) == pytest.approx(50e-12, abs=1e-15)
    assert measure.eye_centre_offset_s(crossings, early, UI) == pytest.approx(-120e-12, abs=1e-15)
    with pytest.raises(MeasureError):
        measure.eye_centre_offset_s(crossings[:2], late, UI)
    spread = np.arange(16) * UI / 16             # crossings all over the UI: no eye to centre on
    with pytest.raises(MeasureError):
        measure.eye_centre_offset_s(spread, late, UI)


def test_sampling_offset_adds_the_aperture_to_the_clocks():
    crossings = np.arange(20) * UI + 100e-12
    clocks = np.arange(0, 20, 2) * UI + 100e-12 + UI / 2 - 30e-12      # clocks 30 ps before the centre
    assert measure.sampling_offset_ui(crossings, clocks, 30e-12, UI) == pytest.approx(0.0, abs=1e-9)
    assert measure.sampling_offset_ui(crossings, clocks, 70e-12, UI) == pytest.approx(0.05, abs=1e-9)
    assert measure.sampling_offset_ui(crossings, clocks, -10e-12, UI) == pytest.approx(-0.05, abs=1e-9)
    with pytest.raises(MeasureError):
        measure.sampling_offset_ui(crossings[:3], clocks, 30e-12, UI)


def test_flip_time_of_a_sampler_both_directions():
    offsets = np.arange(-100, 301, 4) * 1e-12
    seen_high = (offsets < 97e-12).astype(int)            # decides 97 ps after its clock
    assert measure.flip_time_s(offsets, seen_high) == pytest.approx(98e-12, abs=1e-15)
    seen_low = (offsets >= -21e-12).astype(int)           # a falling input: 1 where not yet fallen
    assert measure.flip_time_s(offsets, seen_low, rising=False) == pytest.approx(-22e-12, abs=1e-15)
    shuffled = np.random.default_rng(2).permutation(offsets.size)
    assert measure.flip_time_s(offsets[shuffled], seen_high[shuffled]) == pytest.approx(98e-12, abs=1e-15)


def test_flip_time_refuses_a_sampler_that_does_not_flip_once():
    offsets = np.arange(10) * 20e-12
    with pytest.raises(MeasureError):
        measure.flip_time_s(offsets, np.array([1, 1, 0, 1, 0, 0, 0, 0, 0, 0]))      # flips three times
    with pytest.raises(MeasureError):
        measure.flip_time_s(offsets, np.zeros(10, int))                             # never sees the input
    with pytest.raises(MeasureError):
        measure.flip_time_s(offsets, np.array([0] * 5 + [1] * 5))                   # the swapped sense
    with pytest.raises(MeasureError):
        measure.flip_time_s(offsets[:3], np.array([1, 0, 0]))


# --- lock time and model agreement ---

def test_lock_time_from_acq_to_the_first_track_after_it():
    # modes: HOLD 0, ACQ 1, CONFIRM 2, TRACK 3; a TRACK before ACQ (a stale state) does not count
    trace = [(0.1e-6, 3, 1023, 1023, 3), (0.2e-6, 3, 1023, 1023, 1), (0.3e-6, 1, 200, 200, 2),
             (1.7e-6, 1, 190, 190, 3), (1.8e-6, 1, 190, 190, 3)]
    assert measure.lock_time_s(trace, 1, 3) == pytest.approx(1.5e-6)
    assert measure.lock_time_s(trace[1:], 1, 3) == pytest.approx(1.5e-6)


@pytest.mark.parametrize("trace", [
    [],                                                            # nothing
    [(0.0, 3, 0, 0, 1), (1e-6, 1, 0, 0, 2)],                       # no TRACK: no lock
    [(0.0, 3, 0, 0, 0), (1e-6, 1, 0, 0, 3)],                       # no ACQ
    [(1e-6, 3, 0, 0, 1), (0.5e-6, 1, 0, 0, 3)],                    # time runs back
    [(0.0, 3, 0, 0), (1e-6, 1, 0, 0)],                             # no mode
    [(0.0, 3, 0, 0, "x"), (1e-6, 1, 0, 0, 3)],                     # garbled
])
def test_lock_time_refuses_a_trace_without_a_lock_or_garbled(trace):
    with pytest.raises(measure.MeasureError):
        measure.lock_time_s(trace, 1, 3)


def test_eye_width_error_is_against_the_lane_both_orders():
    assert measure.eye_width_error_pct(0.6, 0.5) == pytest.approx(20.0)
    assert measure.eye_width_error_pct(0.5, 0.6) == pytest.approx(100 / 6)     # the lane is the reference
    assert measure.eye_width_error_pct(0.4, 0.5) == pytest.approx(20.0)        # narrower counts as wider
    assert measure.eye_width_error_pct(0.5, 0.5) == 0


@pytest.mark.parametrize("wm, wl", [(0.5, 0.0), (0.5, -0.1), (float("nan"), 0.5), (0.5, float("inf")),
                                    (1.5, 0.5), (-0.1, 0.5), ("x", 0.5)])
def test_eye_width_error_refuses_garbled_widths(wm, wl):
    with pytest.raises((measure.MeasureError, ValueError)):
        measure.eye_width_error_pct(wm, wl)
