"""The lane bench's alignment reading, its word reads and its CPU line, on waveforms with known answers.

The alignment run starts its data at T_ALIGN_DATA_S and reads its data clocks from the lane's first
judged bit on; its crossings, moved by T_SETTLE_S - T_ALIGN_DATA_S, must place the eye centre where
the same data started at T_SETTLE_S would. The waves here are ideal: a two-level NRZ stream with
linear edges at the CTLE output and square clocks, so the delay, the offset and the level are known.
"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lane, measure  # noqa: E402

VDD = 1.8
AMP = 0.15          # the CTLE output's level, V differential
CM = 1.3
DELAY = 1.5e-9      # the path's delay: the stream leaves the driver's start this much later
EDGE = 100e-12      # linear edges, 0 to 100 %


def nrz(t, bits, t0, ui):
    """The ideal stream: 0 V before t0, then +-AMP a bit, edges centred on the boundaries."""
    points = measure.nrz_pwl(bits, ui, t0, EDGE, AMP, -AMP)
    tp, vp = zip(*points)
    return np.interp(t, tp, vp)


def square(t, period, first_rise):
    """A square clock (0 to VDD) of linear 20 ps edges, mid-rail rising at first_rise + k period."""
    k = np.arange(-1, int(t[-1] / period) + 2)
    rise = first_rise + k * period
    tp = np.ravel(np.column_stack([rise - 10e-12, rise + 10e-12, rise + period / 2 - 10e-12, rise + period / 2 + 10e-12]))
    vp = np.tile([0.0, VDD, VDD, 0.0], k.size)
    return np.interp(t, tp, vp)


def wave(rate_gbps, t_data, clock_rise, t_stop, bits, ppm=0.0):
    """The ideal alignment record; the clocks' period is 2 UI and ppm more."""
    ui = 1e-9 / rate_gbps
    t = np.arange(0.0, t_stop, 1e-12)
    vdiff = nrz(t, bits, t_data + DELAY, ui)
    period = 2 * ui * (1 + ppm * 1e-6)
    return {"time": t, "v(c2p)": CM + vdiff / 2, "v(c2n)": CM - vdiff / 2,
            "v(ck0)": square(t, period, clock_rise), "v(ck180)": square(t, period, clock_rise + period / 2)}, ui


@pytest.mark.parametrize("rate_gbps", [1.125, 1.375])
@pytest.mark.parametrize("phase_ui", [0.1, 0.35])
@pytest.mark.parametrize("ppm", [0.0, -1000.0])
def test_the_moved_crossings_place_the_eye_as_data_at_the_lanes_start_would(rate_gbps, phase_ui, ppm):
    # The clocks are the same in both runs; only the data's start differs. The move is 18 ns, a
    # whole number of UI plus a quarter (1.125) or three quarters (1.375): a move taken with the
    # wrong sign, or left out, misplaces the centre by half a UI or a quarter. At -1000 ppm the
    # clocks drift 1.6 fs a period against the UI grid: read over the run's last 12 ns alone, and not
    # extended over the bits' span at the lane's start, they place the centre about 10 ps apart.
    ui = 1e-9 / rate_gbps
    period = 2 * ui
    rise = 0.7e-9 + phase_ui * ui
    align = lane.align_window(ui, period)
    early, _ = wave(rate_gbps, align["t_data_s"], rise, align["tstop_s"], align["bits"], ppm)
    reading = lane.alignment_reading(early, VDD, ui, period, align)
    late, _ = wave(rate_gbps, lane.T_SETTLE_S, rise, lane.T_SETTLE_S + len(align["bits"]) * ui + 2e-9,
                   align["bits"], ppm)
    t, vd = late["time"], late["v(c2p)"] - late["v(c2n)"]
    settled = lane.T_SETTLE_S + reading["delay_s"] + 2 * ui
    cross = np.concatenate([measure.crossings(t, vd, 0.0, True), measure.crossings(t, vd, 0.0, False)])
    cross = cross[cross > settled]                  # the first leaves 0 V, not a bit
    clocks = np.concatenate([measure.crossings(t, late[f"v({n})"], VDD / 2) for n in ("ck0", "ck180")])
    clocks = clocks[(clocks > settled) & (clocks < t[-1] - period)]     # as the run with data at the lane's start
    want = measure.eye_centre_offset_s(cross, clocks, ui)
    got = measure.eye_centre_offset_s(reading["cross_s"], reading["clocks_s"], ui)
    assert got == pytest.approx(want, abs=0.2e-12)
    # the delay: the first edge leaves 0 V half an edge early and reaches 50 mV of its 150 mV a third along
    assert reading["delay_s"] == pytest.approx(DELAY - EDGE / 2 + EDGE * 0.05 / AMP, abs=2e-12)
    assert reading["cm_v"] == pytest.approx(CM, abs=1e-9)
    assert reading["slope_v_per_s"] == pytest.approx(2 * AMP / EDGE, rel=0.05)
    assert reading["ck0_s"][0] > lane.T_SETTLE_S + reading["delay_s"] + 2 * ui
    assert 1 / np.mean(np.diff(reading["ck0_s"])) == pytest.approx(1 / period / (1 + ppm * 1e-6), rel=1e-6)


def test_the_level_is_read_at_the_clocks_phase_taken_back_to_the_data():
    # 1010...: clocks half a UI from the data's edges see the full level; at the edges about none
    rate, ui = 1.25, 0.8e-9
    align = dict(lane.align_window(ui, 2 * ui), bits=np.arange(lane.ALIGN_BITS) % 2)
    t_edge = align["t_data_s"] + DELAY          # the data's edges sit at t_edge + k UI
    centre = t_edge + align["move_s"] + ui / 2
    mid, _ = wave(rate, align["t_data_s"], centre - 30 * ui, align["tstop_s"], align["bits"])
    assert lane.alignment_reading(mid, VDD, ui, 2 * ui, align)["amp_v"] == pytest.approx(AMP, rel=1e-6)
    on_edge, _ = wave(rate, align["t_data_s"], centre - 30 * ui + ui / 2, align["tstop_s"], align["bits"])
    assert lane.alignment_reading(on_edge, VDD, ui, 2 * ui, align)["amp_v"] < 0.2 * AMP


def test_the_alignment_window_reads_its_clocks_past_the_lanes_start():
    for rate in (1.125, 1.25, 1.375):
        ui = 1e-9 / rate
        align = lane.align_window(ui, 2 * ui)
        assert align["t_data_s"] == lane.T_ALIGN_DATA_S < lane.T_SETTLE_S
        assert align["move_s"] == pytest.approx(lane.T_SETTLE_S - lane.T_ALIGN_DATA_S)
        assert len(align["bits"]) == lane.ALIGN_BITS
        assert align["tstop_s"] >= lane.T_SETTLE_S + lane.ALIGN_CLOCK_PERIODS * 2 * ui
        assert align["tstop_s"] >= align["t_data_s"] + lane.ALIGN_BITS * ui + 2e-9
        assert align["tstop_s"] < lane.T_SETTLE_S + lane.ALIGN_BITS * ui      # shorter than data at the lane's start


def test_an_alignment_run_with_no_data_or_no_ring_fails():
    ui = 0.8e-9
    align = lane.align_window(ui, 2 * ui)
    good, _ = wave(1.25, align["t_data_s"], 0.9e-9, align["tstop_s"], align["bits"])
    quiet = dict(good, **{"v(c2p)": np.full_like(good["time"], CM), "v(c2n)": np.full_like(good["time"], CM)})
    with pytest.raises(lane.LaneError, match="no data reached"):
        lane.alignment_reading(quiet, VDD, ui, 2 * ui, align)
    stopped = dict(good, **{name: np.where(good["time"] < 15e-9, good[name], 0.0) for name in ("v(ck0)", "v(ck180)")})
    with pytest.raises(lane.LaneError, match="too few"):
        lane.alignment_reading(stopped, VDD, ui, 2 * ui, align)


def test_each_word_is_read_at_the_next_falling_edge_and_a_missing_read_fails():
    loads, reads = [1.0, 5.0, 9.0], [0.5, 3.0, 7.0, 11.0]
    assert lane.read_times(loads, reads) == [3.0, 7.0, 11.0]
    assert lane.read_times(loads[::-1], reads) == [11.0, 7.0, 3.0]
    with pytest.raises(lane.LaneError, match="no read"):
        lane.read_times(loads + [12.0], reads)


def test_cpu_by_part_known_answer_in_both_orders():
    assert lane.cpu_by_part([("a", 10.0), ("b", 40.0), ("c", 45.0)]) == [("a", 10.0), ("b", 30.0), ("c", 5.0)]
    assert lane.cpu_by_part([("c", 5.0), ("b", 35.0), ("a", 45.0)]) == [("c", 5.0), ("b", 30.0), ("a", 10.0)]


@pytest.mark.parametrize("marks", [[], [("a", 10.0), ("b", 9.0)], [("a", float("nan"))], [("a", -1.0)]])
def test_cpu_by_part_refuses_missing_or_falling_marks(marks):
    with pytest.raises(lane.LaneError):
        lane.cpu_by_part(marks)


def test_cpu_line_gives_the_cpu_a_bit():
    line = lane.cpu_line([("DCO law", 60.0), ("lane run", 360.0)], 380.0, 152, {"align": 30.0, "lane": 300.0}, 168)
    assert line.startswith("CPU of this bench")
    assert "6.3 min" in line and "2.50 CPU s a bit compared (152)" in line
    assert "by part, min: DCO law 1.0; lane run 5.0" in line
    assert "align.sp 30.0; lane.sp 300.0" in line and "lane.sp 1.79 CPU s a bit sent (168)" in line
    with pytest.raises(lane.LaneError):
        lane.cpu_line([("a", 60.0)], 50.0, 152, {}, 168)          # a total below the last mark
    with pytest.raises(lane.LaneError):
        lane.cpu_line([("a", 60.0)], 70.0, 0, {}, 168)            # no bits compared


def test_a_repeated_time_keeps_the_later_sample_and_a_falling_time_fails():
    wave = {"time": np.array([0.0, 1.0, 2.0, 2.0, 3.0]), "v(x)": np.array([5.0, 6.0, 7.0, 8.0, 9.0])}
    kept, dropped = lane.rising_record(wave)
    assert dropped == 1
    assert kept["time"].tolist() == [0.0, 1.0, 2.0, 3.0] and kept["v(x)"].tolist() == [5.0, 6.0, 8.0, 9.0]
    assert lane.rising_record({"time": np.arange(4.0), "v(x)": np.arange(4.0)})[1] == 0
    with pytest.raises(lane.LaneError, match="falls"):
        lane.rising_record({"time": np.array([0.0, 2.0, 1.0]), "v(x)": np.zeros(3)})
    with pytest.raises(lane.LaneError):
        lane.rising_record({"time": np.array([0.0, np.nan, 1.0]), "v(x)": np.zeros(3)})
