"""Known-answer tests of the ctle_eye bench's stimulus and eye measurement (benches/ctle_eye.py).

The eye is fed trapezoidal NRZ waveforms of known levels and edges over PRBS7: the height held over
0.45 UI, the width at +-30 mV and the centre offset have closed forms. Unequal levels run in both
orders, an inverted wave must read closed, and short, garbled or missing inputs must fail.
"""

import re

import numpy as np
import pytest

from benches import ctle_eye as ce
from benches import measure

UI = 800e-12
T0 = 3e-9
BITS = measure.prbs7(ce.SKIP_BITS + ce.PERIOD_BITS + 6)


def nrz(a1, a0, edge_s, delay_s=0.0, step_s=1e-12):
    """Trapezoidal NRZ over BITS: +a1 for a one, -a0 for a zero, linear edges of edge_s (0 to 100 %)
    starting at each bit boundary (+ delay_s); 0 V before T0."""
    t = np.arange(0.0, T0 + BITS.size * UI + 6 * UI, step_s)
    level = np.where(BITS == 1, a1, -a0)
    n = np.floor((t - T0 - delay_s) / UI).astype(int)
    inside = (n >= 0) & (n < BITS.size)
    cur = np.where(inside, level[np.clip(n, 0, BITS.size - 1)], np.where(n >= BITS.size, level[-1], 0.0))
    prev = np.where(n >= 1, level[np.clip(n - 1, 0, BITS.size - 1)], 0.0)
    x = np.clip((t - T0 - delay_s - n * UI) / edge_s, 0.0, 1.0)
    return t, np.where(n >= 0, prev + (cur - prev) * x, 0.0)


def figures(t, v):
    return ce.eye_figures(*ce.eye_profile(t, v, BITS, T0, UI), UI)


def test_symmetric_eye_height_width_and_centre():
    a, tr = 0.2, 250e-12
    t, v = nrz(a, a, tr, delay_s=1.3 * UI)
    f = figures(t, v)
    assert f["height_045ui_mv"] == pytest.approx(400, abs=1)
    # ones stay >= 30 mV from (1/2 + 0.03/2a) of an edge after one boundary to (1/2 - 0.03/2a) of an
    # edge after the next
    want_w = (UI - tr * 0.03 / a) / UI
    assert f["width_30mv_ui"] == pytest.approx(want_w, abs=0.005)
    assert f["eye_offset_mv"] == pytest.approx(0, abs=0.5)
    # the flat part of the eye runs from delay + tr to delay + UI: its centre
    assert f["centre_s"] / UI % 1.0 == pytest.approx((1.3 + (1 + tr / UI) / 2) % 1.0, abs=0.02)


@pytest.mark.parametrize("a1, a0", [(0.25, 0.15), (0.15, 0.25)])
def test_unequal_levels_give_height_and_signed_offset(a1, a0):
    f = figures(*nrz(a1, a0, 250e-12, delay_s=0.4 * UI))
    assert f["height_045ui_mv"] == pytest.approx(1e3 * (a1 + a0), abs=1)
    assert f["eye_offset_mv"] == pytest.approx(1e3 * (a1 - a0) / 2, abs=0.5)


def test_slow_edges_lower_the_height_held_over_045ui():
    a = 0.2
    # edges of 0.7 UI leave 0.3 UI flat: over 0.45 UI the least opening is where the edges start
    f = figures(*nrz(a, a, 0.7 * UI))
    full = 400.0
    # at 0.075 UI into an edge on either side of the flat part the opening is 2a (1 - 2 x 0.075/0.7)
    assert f["height_045ui_mv"] == pytest.approx(full * (1 - 2 * 0.075 / 0.7), abs=3)
    assert f["height_045ui_mv"] < 0.9 * full


def test_inverted_wave_reads_closed():
    t, v = nrz(0.2, 0.2, 250e-12)
    f = figures(t, -v)
    assert f["height_045ui_mv"] < 0 and f["width_30mv_ui"] == 0


def test_one_bit_error_closes_the_eye():
    t, v = nrz(0.2, 0.2, 250e-12)
    k = ce.SKIP_BITS + 40
    v = v.copy()
    v[(t > T0 + k * UI + 0.3 * UI) & (t < T0 + (k + 1) * UI)] *= -1
    assert figures(t, v)["height_045ui_mv"] < 50


def test_short_garbled_and_missing_inputs_fail(tmp_path):
    t, v = nrz(0.2, 0.2, 250e-12)
    with pytest.raises(ce.BenchError):
        ce.eye_profile(t[: t.size // 2], v[: t.size // 2], BITS, T0, UI)
    with pytest.raises(ce.BenchError):
        ce.eye_profile(t[::-1], v, BITS, T0, UI)
    bad = v.copy()
    bad[5000] = np.nan
    with pytest.raises(ce.BenchError):
        ce.eye_profile(t, bad, BITS, T0, UI)
    with pytest.raises(ce.BenchError):
        ce.eye_profile(t, v, BITS[:50], T0, UI)
    with pytest.raises(ce.BenchError):
        ce.eye_profile(t, v, np.ones_like(BITS), T0, UI)
    with pytest.raises((OSError, measure.MeasureError)):
        measure.read_wrdata(tmp_path / "missing.dat", ["v(c2p)"])
    garbled = tmp_path / "eye.dat"
    garbled.write_text("time v(c2p)\n1e-12 0.1 0.2\n")
    with pytest.raises((ValueError, measure.MeasureError)):
        measure.read_wrdata(garbled, ["v(c2p)"])


def test_driver_edges_are_150ps_20_to_80_and_zero_until_the_start():
    pts = ce.driver_points([1, 1, -1, 0], UI, T0)
    t = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts])
    assert np.all(np.diff(t) > 0)
    assert v[0] == 0 and np.interp(T0 - 0.55 * ce.EDGE_S, t, v) == 0.0
    # first edge 0 -> +0.4 V centred on T0: 20 % to 80 % of the way in 150 ps
    t20 = np.interp(0.2 * 0.4, v[:3], t[:3])
    t80 = np.interp(0.8 * 0.4, v[:3], t[:3])
    assert t80 - t20 == pytest.approx(150e-12, rel=1e-6)
    assert (t20 + t80) / 2 == pytest.approx(T0, abs=1e-15)
    # the third bit is low: -0.4 V a UI and a half in; the fourth returns to 0 V
    assert np.interp(T0 + 2.5 * UI, t, v) == pytest.approx(-ce.DRIVE_V)
    assert np.interp(T0 + 3.5 * UI, t, v) == pytest.approx(0.0)
    with pytest.raises(ce.BenchError):
        ce.driver_points([1, 2], UI, T0)
    with pytest.raises(ce.BenchError):
        ce.driver_points([], UI, T0)


def test_clocks_are_a_quarter_period_apart_at_half_rate():
    lines = ce.clock_sources(1.8, 1 / UI, ck0_s=T0 + 2.52 * UI)
    pulses = {m[1]: [float(x) for x in m[2].split()] for m in
              (re.match(r"V(ck\d+) \S+ 0 PULSE\((.*)\)", ln) for ln in lines) if m}
    assert list(pulses) == ["ck0", "ck90", "ck180", "ck270"]
    mids = {}
    for name, (lo, hi, delay, rise, fall, width, period) in pulses.items():
        assert (lo, hi) == (0, 1.8) and period == pytest.approx(2 * UI)
        assert 0.6 * rise == pytest.approx(150e-12)                    # 20-80 % of a linear edge
        assert width + rise == pytest.approx(UI)                          # 50 % duty at mid-rail
        mids[name] = (delay + rise / 2) % period
    assert mids["ck0"] == pytest.approx((T0 + 2.52 * UI) % (2 * UI), abs=1e-15)
    for k, name in enumerate(["ck90", "ck180", "ck270"], start=1):
        assert (mids[name] - mids["ck0"]) % (2 * UI) == pytest.approx(k * UI / 2, abs=1e-15)
    assert any(ln.startswith("Rck0 ck0_s ck0 50") for ln in lines)


def test_sampler_phase_sign_and_wrap():
    assert ce.sampler_phase_ui(T0 + 2.6 * UI, T0, 2.5 * UI, UI) == pytest.approx(0.1)
    assert ce.sampler_phase_ui(T0 + 2.4 * UI, T0, 2.5 * UI, UI) == pytest.approx(-0.1)
    assert ce.sampler_phase_ui(T0 + 4.4 * UI, T0, 2.5 * UI, UI) == pytest.approx(-0.1)
    assert ce.sampler_phase_ui(T0 + 2.9 * UI, T0, 2.5 * UI, UI) == pytest.approx(0.4)


def test_boost_bits_and_codes():
    assert ce.boost_bits(5) == [1, 0, 1] and ce.boost_bits(2) == [0, 1, 0]
    with pytest.raises(ce.BenchError):
        ce.boost_bits(8)
    assert set(ce.BOOST_CODE) == {"long", "short"}


def test_env_missing_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ce.BenchError):
        ce.env("SIGNOFF_HEADER")


def test_pattern_opens_on_a_zero_or_on_a_one():
    assert ce.prbs_bits(0)[0] == 0 and ce.prbs_bits(6)[0] == 1
    assert np.array_equal(ce.prbs_bits(6)[:20], measure.prbs7(26)[6:])
    # one whole PRBS7 period is measured: 64 ones and 63 zeros whatever the start
    for start in (0, 6, 50):
        period = ce.prbs_bits(start)[ce.SKIP_BITS:ce.SKIP_BITS + ce.PERIOD_BITS]
        assert period.sum() == 64 and period.size == 127
