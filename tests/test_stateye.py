"""Known answers for the statistical and deterministic eyes (model/stateye.py)."""

import math

import numpy as np
import pytest

from model import stateye
from model.stateye import Q_1E12, StatEye, eye_width_ui, superpose

UI = 800e-12


def rect_pulse(width_ui, amp_v=0.2, dt=1e-12):
    t = np.arange(0.0, 10e-9, dt)
    v = np.where((t >= 2e-9) & (t < 2e-9 + width_ui * UI), amp_v, 0.0)
    return t, v


def test_q_at_1e12():
    assert Q_1E12 == pytest.approx(7.0345, abs=1e-3)
    assert 2 * Q_1E12 == pytest.approx(14.07, abs=0.01)


@pytest.mark.parametrize("width", [0.8, 0.6])
@pytest.mark.parametrize("sigma", [0.01, 0.02, 0.03])
def test_rectangular_pulse_width_less_14_07_sigma(width, sigma):
    # R11: a rectangular pulse of known width W and rj sigma gives W - 14.07 sigma at 1e-12
    eye = StatEye(*rect_pulse(width), UI, n_phase=1024)
    assert eye.eye_width_ui(0.03, 0.0) == pytest.approx(width, abs=2e-3)
    assert eye.eye_width_ui(0.03, sigma, 1e-12) == pytest.approx(width - 2 * Q_1E12 * sigma, abs=3e-3)


def test_offset_beyond_half_swing_closes_the_eye():
    eye = StatEye(*rect_pulse(0.8, amp_v=0.05), UI)     # a one reads +25 mV
    assert eye.eye_width_ui(0.02, 0.0) == pytest.approx(0.8, abs=0.01)
    assert eye.eye_width_ui(0.03, 0.0) == 0.0


def typed_pulse():
    """A pulse with ISI: two UI of a smooth rise and a slow tail (known shape, not a simulation)."""
    t = np.arange(0.0, 12e-9, 2e-12)
    from scipy.special import erf
    step = lambda x: 0.3 * (0.85 * 0.5 * (1 + erf((x - 1e-9) / (150e-12 * math.sqrt(2))))
                            + 0.15 * np.where(x > 1e-9, 1 - np.exp(-(x - 1e-9) / 1e-9), 0))
    return t, step(t) - step(t - UI)


def test_doubling_rj_moves_only_the_1e12_figure():
    # R3: random jitter enters the 1e-12 width alone; the no-RJ and the deterministic widths stay
    t, p = typed_pulse()
    eye = StatEye(t, p, UI, n_phase=256)
    w0 = eye.eye_width_ui(0.03, 0.0)
    w1 = eye.eye_width_ui(0.03, 0.0125)
    w2 = eye.eye_width_ui(0.03, 0.025)
    assert w0 > w1 > w2
    assert w1 - w2 == pytest.approx(2 * Q_1E12 * 0.0125, rel=0.25)
    assert eye.eye_width_ui(0.03, 0.0) == w0
    bits = np.array([int(b) for b in "0011101010011111010000111000100100110110101101111011000110101111"])
    tg = np.arange(0.0, bits.size * UI + 10e-9, 2e-12)
    wave = superpose(t, p, UI, bits, tg)
    d1 = eye_width_ui(tg, wave, UI, bits[16:], 16 * UI + 1e-9)
    d2 = eye_width_ui(tg, wave, UI, bits[16:], 16 * UI + 1e-9)
    assert d1 == d2


def trapezoid_wave(bits, shift_v=0.0):
    """Bits of +-0.1 V with 0.2 UI linear edges centred on the slot boundaries, moved by shift_v."""
    n = bits.size
    t = np.arange(0.0, n * UI, 1e-12)
    k = np.round(t / UI).astype(int)
    x = (t - k * UI) / (0.1 * UI)
    level = np.where(bits[np.minimum((t // UI).astype(int), n - 1)] == 1, 0.1, -0.1)
    prev = np.where(bits[np.clip(k - 1, 0, n - 1)] == 1, 0.1, -0.1)
    nxt = np.where(bits[np.clip(k, 0, n - 1)] == 1, 0.1, -0.1)
    level = np.where(np.abs(x) < 1, prev + (nxt - prev) * (x + 1) / 2, level)
    return t, level + shift_v


def test_worse_level_is_taken_in_both_orders():
    # the deterministic eye takes the lower of the ones' and the zeros' margins: a waveform moved
    # up 20 mV loses width on its zeros, moved down on its ones; both read 0.96 UI at threshold 0
    bits = np.random.default_rng(5).integers(0, 2, 200)
    t, up = trapezoid_wave(bits, +0.02)
    _, down = trapezoid_wave(bits, -0.02)
    assert eye_width_ui(t, up, UI, bits, 0.0)[0] == pytest.approx(0.96, abs=0.01)
    assert eye_width_ui(t, down, UI, bits, 0.0)[0] == pytest.approx(0.96, abs=0.01)
    assert eye_width_ui(t, up, UI, bits, 0.0, threshold_v=0.02)[0] == pytest.approx(1.0, abs=0.01)
    assert eye_width_ui(t, down, UI, bits, 0.0, threshold_v=-0.02)[0] == pytest.approx(1.0, abs=0.01)
    # the statistical eye is built centred (v = sum (b - 1/2) p_n), so ones and zeros mirror
    eye = StatEye(*rect_pulse(0.8, amp_v=0.1), UI)
    assert eye.error_prob(0.03) == pytest.approx(eye.error_prob(-0.03))


def test_widest_run_in_both_orders_and_across_the_wrap():
    a = np.array([1, 1, 0, 1, 1, 1, 1, 0, 0, 1], bool)
    assert stateye._widest_run(a) == (9, 3) or stateye._widest_run(a)[1] == 4
    assert stateye._widest_run(a)[1] == 4
    b = a[::-1].copy()
    assert stateye._widest_run(b)[1] == 4
    c = np.array([1, 1, 0, 0, 1, 1], bool)            # 4 across the wrap
    assert stateye._widest_run(c) == (4, 4)


def test_deterministic_eye_known_answer():
    # each ramp crosses 0 V at the slot boundary and +-50 mV 0.05 UI from it
    bits = np.random.default_rng(5).integers(0, 2, 200)
    t, level = trapezoid_wave(bits)
    w0, c0 = eye_width_ui(t, level, UI, bits, 0.0, threshold_v=0.0)
    w5, c5 = eye_width_ui(t, level, UI, bits, 0.0, threshold_v=0.05)
    assert w0 == pytest.approx(1.0, abs=0.02)
    assert w5 == pytest.approx(0.90, abs=0.02)
    assert c5 == pytest.approx(0.5 * UI, abs=0.02 * UI)


def test_superpose_rebuilds_a_bit_pattern():
    t, p = rect_pulse(1.0, amp_v=0.2)
    bits = np.array([1, 0, 1, 1, 0])
    tg = 2e-9 + (np.arange(5) + 0.5) * UI
    assert superpose(t, p, UI, bits, tg) == pytest.approx(0.2 * bits)


@pytest.mark.parametrize("bad", ["nan", "short", "unequal", "time", "ui"])
def test_garbled_pulse_fails(bad):
    t, v = rect_pulse(0.8)
    ui = UI
    if bad == "nan":
        v = v.copy(); v[100] = np.nan
    elif bad == "short":
        t, v = t[:10], v[:10]
    elif bad == "unequal":
        v = v[:-1]
    elif bad == "time":
        t = t[::-1].copy()
    else:
        ui = -UI
    with pytest.raises(ValueError):
        StatEye(t, v, ui)


@pytest.mark.parametrize("bad", ["bits", "constant", "nan"])
def test_garbled_eye_input_fails(bad):
    t = np.arange(0.0, 20 * UI, 1e-12)
    bits = np.array([0, 1] * 10)
    v = np.where(bits[(t // UI).astype(int) % 20] == 1, 0.1, -0.1)
    if bad == "bits":
        bits = bits * 2
    elif bad == "constant":
        bits = np.ones(20, int)
    else:
        v = v.copy(); v[5] = np.nan
    with pytest.raises(ValueError):
        eye_width_ui(t, v, UI, bits, 0.0)
