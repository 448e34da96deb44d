"""Known-answer tests of the DCO measurement library's arithmetic (benches/dco_curve.py)."""

import numpy as np
import pytest

from benches import dco_curve as dc
from benches import lane


def clock(f_hz, t_stop_s, step_s=10e-12, vdd=1.8, edge_s=60e-12, jitter_steps=True, start_s=0.0):
    """A trapezoid clock of frequency f_hz sampled on an uneven time grid; rising edges centred at
    start_s + k/f (the crossing of vdd/2)."""
    rng = np.random.default_rng(7)
    steps = step_s * (0.3 + 0.7 * rng.random(int(2 * t_stop_s / step_s))) if jitter_steps else \
        np.full(int(t_stop_s / step_s) + 1, step_s)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t <= t_stop_s]
    period = 1 / f_hz
    phase = ((t - start_s) % period) / period          # 0 at a rising crossing
    half_edge = edge_s / 2 / period
    v = np.where(phase < half_edge, 0.5 + phase / (2 * half_edge),
        np.where(phase < 0.5 - half_edge, 1.0,
        np.where(phase < 0.5 + half_edge, 0.5 - (phase - 0.5) / (2 * half_edge),
        np.where(phase < 1 - half_edge, 0.0, 0.5 + (phase - 1) / (2 * half_edge)))))
    return t, vdd * v


def test_rising_edges_known_times_not_falling():
    t, v = clock(625e6, 10e-9, start_s=0.3e-9)
    edges = dc.rising_edges_s(t, v, 0.9)
    expected = 0.3e-9 + np.arange(edges.size) * 1.6e-9
    assert np.allclose(edges, expected, atol=1e-15)
    # the falling crossings lie half a period later: a swapped edge would be 0.8 ns off
    assert abs(edges[0] - 0.3e-9) < 1e-13


def test_settled_frequency_known_answer_and_factor_two():
    t, v = clock(625e6, 46e-9)
    assert dc.settled_frequency_hz(t, v, 0.9) == pytest.approx(625e6, rel=1e-7)
    t, v = clock(1250e6, 46e-9)
    assert dc.settled_frequency_hz(t, v, 0.9) == pytest.approx(1250e6, rel=1e-7)


def test_settled_frequency_ignores_start_up_before_the_window():
    t, v = clock(625e6, 46e-9)
    t2, v2 = clock(400e6, 46e-9)
    early = t < 15e-9
    tt = np.concatenate([t2[t2 < 15e-9], t[~early]])
    vv = np.concatenate([v2[t2 < 15e-9], v[~early]])
    assert dc.settled_frequency_hz(tt, vv, 0.9, t_from_s=20e-9) == pytest.approx(625e6, rel=1e-7)


def test_settled_frequency_fails_on_a_drifting_ring():
    t = np.linspace(0, 46e-9, 20001)
    f0, slope = 600e6, 600e6 * 0.01 / 26e-9          # 1 % over the window
    phase = f0 * t + 0.5 * slope * t ** 2
    v = 0.9 + 0.9 * np.sin(2 * np.pi * phase)
    with pytest.raises(dc.DcoCurveError, match="not settled"):
        dc.settled_frequency_hz(t, v, 0.9)


def test_settled_frequency_fails_on_too_few_periods_and_a_flat_line():
    t, v = clock(200e6, 46e-9)
    with pytest.raises(dc.TooFewPeriods, match="too few"):
        dc.settled_frequency_hz(t, v, 0.9)
    with pytest.raises(dc.DcoCurveError, match="too few"):
        dc.settled_frequency_hz(t, np.full_like(t, 1.8), 0.9)


def test_rising_edges_fail_on_garbled_arrays():
    with pytest.raises(dc.DcoCurveError):
        dc.rising_edges_s([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(dc.DcoCurveError):
        dc.rising_edges_s([0, 2, 1], [0, 1, 0], 0.5)


def test_dfdi_quadratic_and_line():
    i = np.array([100e-6, 300e-6, 500e-6, 700e-6])
    f = 200e6 + 1.5e12 * i - 0.8e15 * i ** 2
    at = np.array([250e-6, 600e-6])
    assert np.allclose(dc.dfdi_hz_per_a(i, f, at), 1.5e12 - 1.6e15 * at, rtol=1e-9)
    assert dc.dfdi_hz_per_a(i[:2], f[:2], 200e-6) == pytest.approx((f[1] - f[0]) / (i[1] - i[0]))
    # a falling curve gives a negative slope, in both orders of the points
    assert dc.dfdi_hz_per_a(i[::-1], -f[::-1], 400e-6) < 0


def test_dfdi_fails_on_missing_or_repeated_points():
    with pytest.raises(dc.DcoCurveError):
        dc.dfdi_hz_per_a([1e-4], [5e8], 1e-4)
    with pytest.raises(dc.DcoCurveError):
        dc.dfdi_hz_per_a([1e-4, 1e-4], [5e8, 6e8], 1e-4)
    with pytest.raises(dc.DcoCurveError):
        dc.dfdi_hz_per_a([1e-4, np.nan], [5e8, 6e8], 1e-4)


def test_carry_codes_every_binary_carry():
    assert dc.carry_codes() == [(1, 2), (3, 4), (7, 8), (15, 16), (31, 32), (63, 64), (127, 128),
                                (255, 256), (511, 512)]


def test_step_figures_worst_in_both_orders():
    assert dc.step_figures([0.10e6, -0.30e6, 0.20e6]) == pytest.approx((0.30e6, 0.30e6))
    assert dc.step_figures([0.20e6, -0.30e6, 0.10e6][::-1]) == pytest.approx((0.30e6, 0.30e6))
    assert dc.step_figures([0.45e6, 0.12e6]) == pytest.approx((0.45e6, 0.0))
    assert dc.step_figures([0.12e6, 0.45e6]) == pytest.approx((0.45e6, 0.0))
    assert dc.step_figures([-0.05e6, -0.15e6]) == pytest.approx((0.15e6, 0.15e6))
    with pytest.raises(dc.DcoCurveError):
        dc.step_figures([])
    with pytest.raises(dc.DcoCurveError):
        dc.step_figures([0.1, np.inf])


def test_parse_log_reads_every_point_and_fails_on_gaps():
    text = "noise\ndac_b1_c511 = 8.3349e-05\ndac_b1_c512 = 8.3510e-05\ntag_b1_c512 = 1\n"
    got = dc.parse_log(text, [(1, 511), (1, 512)], [(1, 512)])
    assert got == {(1, 511): 8.3349e-05, (1, 512): 8.3510e-05}
    with pytest.raises(dc.DcoCurveError, match="no result"):
        dc.parse_log(text, [(1, 511), (2, 511)], [])
    with pytest.raises(dc.DcoCurveError, match="no result"):
        dc.parse_log(text, [], [(0, 0)])
    with pytest.raises(dc.DcoCurveError, match="garbled"):
        dc.parse_log("dac_b1_c511 = 8.33x-05\n", [(1, 511)], [])
    with pytest.raises(dc.DcoCurveError, match="twice"):
        dc.parse_log("dac_b1_c511 = 1e-5\ndac_b1_c511 = 1e-5\n", [(1, 511)], [])
    with pytest.raises(dc.DcoCurveError, match="non-finite"):
        dc.parse_log("dac_b1_c511 = nan\n", [(1, 511)], [])


def test_read_wave_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(dc.DcoCurveError, match="not written"):
        dc.read_wave(tmp_path / "none.dat")
    bad = tmp_path / "bad.dat"
    bad.write_text("time v(ck0)\n" + "".join(f"{k}e-12 0.{k}\n" for k in range(5)) + "7e-12 zz\n")
    with pytest.raises(dc.DcoCurveError, match="garbled"):
        dc.read_wave(bad)
    other = tmp_path / "other.dat"
    other.write_text("time v(ck90)\n" + "".join(f"{k}e-12 0.5\n" for k in range(20)))
    with pytest.raises(dc.DcoCurveError, match="not a time"):
        dc.read_wave(other)
    good = tmp_path / "good.dat"
    good.write_text("time v(ck0)\n" + "".join(f"{k}e-12 {k / 20}\n" for k in range(20)))
    t, v = dc.read_wave(good)
    assert t[3] == pytest.approx(3e-12) and v[3] == pytest.approx(0.15)


def test_code_levels_bits_and_range():
    levels = dc.code_levels(2, 0b1000000101)
    assert [levels[f"c{k}"] for k in range(10)] == [1, 0, 1, 0, 0, 0, 0, 0, 0, 1]
    assert (levels["band0"], levels["band1"]) == (0, 1)
    for band, fine in ((4, 0), (-1, 0), (0, 1024), (0, -1), (0, 2.5)):
        with pytest.raises(dc.DcoCurveError):
            dc.code_levels(band, fine)


def test_time_step_is_the_lanes():
    assert dc.T_STEP_S == lane.T_STEP_S


def test_env_missing_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(dc.DcoCurveError, match="SIGNOFF_HEADER"):
        dc.env("SIGNOFF_HEADER")


def test_stop_times_on_the_step_grid_and_long_enough():
    for band in dc.BANDS:
        t = dc.tstop_for(band)
        assert abs(t / dc.T_STEP_S - round(t / dc.T_STEP_S)) < 1e-6
        assert t - dc.T_SETTLE_S >= (dc.PERIODS + 1) / (0.85 * dc.BAND_FLOOR_HZ[band])
