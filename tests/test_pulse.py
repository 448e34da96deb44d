"""Known-answer tests of the pulse arithmetic (benches/pulse.py): the step read from a waveform,
its DC level and delay, the bit response h(t) = s(t) - s(t - UI), and the rebuild of a bit stream
by superposition, on a first-order system whose answers are closed forms.
"""

import numpy as np
import pytest

from benches import ctle_eye as ce
from benches import pulse

UI = 800e-12
TAU = 150e-12
GRID = 1e-12


def first_order_step(t, a=0.2, td=1.0e-9, tau=TAU):
    """a (1 - exp(-(t - td)/tau)) after td, 0 before."""
    x = np.clip(t - td, 0, None)
    return a * (1 - np.exp(-x / tau))


def test_step_level_and_delay_are_read_from_a_known_wave():
    t = np.arange(0, 20e-9, 2e-12)
    t_edge = 3e-9
    base, a, td = 0.013, 0.185, 1.7e-9
    v = base + first_order_step(t - t_edge, a, td)
    grid, s, dc, delay = pulse.step_from_wave(t, v, t_edge, 2 * UI)
    assert np.diff(grid) == pytest.approx(np.full(grid.size - 1, pulse.GRID_S))
    assert dc == pytest.approx(a, rel=1e-4)
    assert delay == pytest.approx(td + TAU * np.log(2), abs=2e-12)
    assert np.all(s[grid < -ce.EDGE_S / 2] == 0)
    assert s[np.searchsorted(grid, td / 2)] == pytest.approx(0, abs=1e-9)   # the base is taken off
    # the inverted wave: the level changes sign, the delay stays
    grid2, s2, dc2, delay2 = pulse.step_from_wave(t, -v, t_edge, 2 * UI)
    assert dc2 == pytest.approx(-a, rel=1e-4) and delay2 == pytest.approx(delay, abs=1e-12)


def test_bit_response_of_a_first_order_step():
    t = np.arange(-1e-9, 10e-9, GRID)
    s = first_order_step(t, 1.0, 0.5e-9)
    t2, h = pulse.pulse_from_step(t, s, UI)
    # after both edges: exp(-(t - td - UI)/tau) - exp(-(t - td)/tau)
    k = np.searchsorted(t, 0.5e-9 + UI + 100e-12)
    want = np.exp(-100e-12 / TAU) - np.exp(-(UI + 100e-12) / TAU)
    assert h[k] == pytest.approx(want, abs=1e-3)
    # during the bit it equals the step; before it, zero
    k = np.searchsorted(t, 0.5e-9 + 300e-12)
    assert h[k] == pytest.approx(s[k], abs=1e-9)
    assert np.all(h[t < 0.5e-9] == 0)
    # a twice as long UI gives a taller pulse for a slow system, never a shorter one
    _, h2 = pulse.pulse_from_step(t, first_order_step(t, 1.0, 0.5e-9, 2 * UI), 2 * UI)
    _, h1 = pulse.pulse_from_step(t, first_order_step(t, 1.0, 0.5e-9, 2 * UI), UI)
    assert h2.max() > 1.5 * h1.max()


def test_rebuild_of_a_bit_stream_by_superposition():
    t = np.arange(-1e-9, 30e-9, GRID)
    s = first_order_step(t, 1.0, 0.4e-9)
    levels = np.array([1, 1, -1, 1, -1, -1, -1, 1])
    t0 = 2e-9
    out_t = np.arange(0, t0 + levels.size * UI + 3e-9, 5e-12)
    v = pulse.rebuild(t, s, levels, UI, t0, out_t)
    # the same first-order system driven directly: a bit-by-bit exact solution
    want = np.zeros_like(out_t)
    prev = 0.0
    for k, a in enumerate(levels):
        want += (a - prev) * first_order_step(out_t - t0 - k * UI, 1.0, 0.4e-9)
        prev = a
    assert v == pytest.approx(want, abs=1e-9)
    # all ones: the step itself; and the sum of bit responses gives the same as the steps
    ones = pulse.rebuild(t, s, np.ones(6), UI, t0, out_t)
    assert ones == pytest.approx(first_order_step(out_t - t0, 1.0, 0.4e-9), abs=1e-9)
    th, h = pulse.pulse_from_step(t, s, UI)
    by_bits = sum(a * np.interp(out_t - t0 - k * UI, th, h, left=0.0, right=0.0) for k, a in enumerate(levels))
    late = out_t < t0 + levels.size * UI       # where every bit's response is inside its record
    assert by_bits[late] == pytest.approx(v[late], abs=1e-6)


def test_linearity_check_is_zero_on_a_linear_system_and_catches_a_factor_of_two():
    t = np.arange(-1e-9, 24e-9, GRID)
    s = first_order_step(t, 0.2, 1.5e-9, 250e-12)
    step = pulse.Step(t, s, 0.2, 1.5e-9 + 250e-12 * np.log(2), 0.0)
    bits = np.array(ce.prbs_bits())
    levels = np.where(bits == 1, 1.0, -1.0)
    t0 = ce.T_START_S
    tw = np.arange(0, t0 + bits.size * UI, 2e-12)
    v = pulse.rebuild(t, s, levels, UI, t0, tw)
    lin = pulse.check_linearity(step, tw, v, bits, t0, UI)
    assert lin["linearity_max_mv"] < 0.01
    assert lin["height_sim_mv"] == pytest.approx(lin["height_rebuilt_mv"], abs=0.01)
    doubled = pulse.check_linearity(step, tw, 2 * v, bits, t0, UI)
    assert doubled["height_sim_mv"] == pytest.approx(2 * doubled["height_rebuilt_mv"], rel=0.01)
    assert doubled["linearity_max_mv"] > 100


def test_cursors_of_a_known_pulse():
    t = np.arange(0, 10e-9, GRID)
    h = np.interp(t, [0, 2e-9, 2.8e-9, 3.6e-9, 4.4e-9, 10e-9], [0, 0.3, -0.1, 0.02, 0, 0])
    t_main, c = pulse.cursors(t, h, UI, before=1, after=3)
    assert t_main == pytest.approx(2e-9, abs=GRID)
    assert c == pytest.approx([0.3 * 1.2e-9 / 2e-9, 0.3, -0.1, 0.02, 0.0], abs=1e-6)


def test_bad_inputs_fail(tmp_path, monkeypatch):
    t = np.arange(0, 5e-9, GRID)
    s = first_order_step(t, 1.0, 1e-9)
    with pytest.raises(ce.BenchError):
        pulse.pulse_from_step(t, s, 10e-9)                                # a UI longer than the record
    bent = t.copy()
    bent[100:] += 0.5e-12
    with pytest.raises(ce.BenchError):
        pulse.pulse_from_step(bent, s, UI)                               # not a uniform grid
    with pytest.raises(ce.BenchError):
        pulse.delay_to_half(t, np.zeros_like(t), 0.0)                     # a step to nothing
    with pytest.raises(ce.BenchError):
        pulse.delay_to_half(t, 0.1 * s, 1.0)                              # never reaches half
    with pytest.raises(ce.BenchError):
        pulse.settle_level(t, s, 4e-9, 6e-9)                              # window past the record
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ce.BenchError):
        pulse.step_response(tmp_path, "long", 1.25e9, 5)                 # outside signoff: no corner
