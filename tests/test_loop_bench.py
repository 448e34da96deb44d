"""Known answers for the model bench's loop measurements (benches/model.py) on typed inputs."""

import numpy as np
import pytest

from benches import model as M
from model import loop

RATE = 1.25e9


def linear_law(f0=500e6, per_code=0.2e6):
    """f = f0 + (768 band + fine) per_code: bands exactly S codes apart."""
    return loop.DcoLaw({b: ([0, 1023], [f0 + 768 * b * per_code, f0 + (768 * b + 1023) * per_code])
                        for b in range(4)}, name="linear")


def test_cold_sweep_time_known_answer():
    # from band 3 code 1023 down to the rate's code at s = r 2^(ki - 10) = 1 code a word (+ M codes
    # at each band step): one word (8 DCO periods) a code, then N windows of 2^kw words qualify in
    # ACQ before CONFIRM; the ABPD adds earlies, so allow -25 %
    law = linear_law()
    regs = loop.default_regs()
    s = regs["r"] * 2 ** (regs["ki_acq"] - 10)
    assert s == 1
    c = M.cold_lock_case(law, loop.Response.typed("long"), RATE, 10e-12, 1, regs)
    assert c["right"], c
    total_target = (RATE / 2 - 500e6) / 0.2e6                  # 625 codes above band 0 code 0
    start = 3 * 768 + 1023
    codes = np.arange(total_target, start)
    steps = c["band_steps"]
    expected_us = (np.sum(8 / (500e6 + codes * 0.2e6)) / s + steps * regs["m"] * 8 / (RATE / 2) / s
                   + regs["n"] * 2 ** regs["kw"] * 8 / (RATE / 2)) * 1e6
    assert c["sweep_us"] == pytest.approx(expected_us, rel=0.25)
    assert c["sweep_us"] < expected_us * 1.05
    assert steps == 3 and c["wraps"] == 0


def test_the_double_rate_never_raises_locked():
    # ff's typed law tops out above 2 x 562.5 MHz: the sweep meets the double rate first (C2, S1);
    # locked must never be high with the DCO near 1125 MHz
    law = loop.DcoLaw.typed("ff")
    assert law.f_hz(3, 1023) > 2 * 562.5e6
    c = M.cold_lock_case(law, loop.Response.typed("short"), 1.125e9, 1e-12, 1, None, keep=True)
    tr = c["loop"].trace_array()
    near_double = np.abs(tr[:, loop.T_FDCO] / 1125e6 - 1) < 0.02
    assert near_double.any(), "the sweep passed the double rate"
    assert not np.any(tr[near_double, loop.T_LOCKED] == 1)


def test_lock_at_the_right_frequency_after_the_double_rate():
    # ff -40 C, 1.125 Gb/s: missed before the gain schedule (doc/loop_defaults.rst); with it the
    # sweep passes the double rate and locks at 562.5 MHz within the cold-lock limit
    law = loop.DcoLaw.typed("ff")
    c = M.cold_lock_case(law, loop.Response.typed("short"), 1.125e9, 1e-12, 1, None)
    assert c["right"] and c["wraps"] == 0 and c["t_us"] <= 60.0
    assert law.f_hz(c["band"], c["code"]) == pytest.approx(562.5e6, rel=0.01)


def test_a_lock_that_moves_off_frequency_is_not_right():
    law = linear_law()
    link = loop.Link(RATE, law, rj_ui_rms=0.0125, seed=3, response=loop.Response.typed("long"))
    lp = loop.Loop(link)
    t0 = lp.cold_start(t_start_s=400e-9)
    assert lp.run_until_locked(t0 + 100e-6) is not None
    right, err = M.lock_is_right(lp, RATE)
    assert right and abs(err) < M.LOCK_PPM
    link.set_ppm(30000)                        # the data jumps 3 %: the loop can't follow while locked
    right, err = M.lock_is_right(lp, RATE * 1.03)
    assert not right


def fake_trace(modes, bands, t_step=1e-8):
    tr = np.zeros((len(modes), loop.N_TR))
    tr[:, loop.T_TIME] = np.arange(len(modes)) * t_step
    tr[:, loop.T_MODE] = modes
    tr[:, loop.T_BAND] = bands
    return tr


def test_phases_counts_steps_and_wraps_in_both_orders():
    a = M.phases(fake_trace([1, 1, 1, 1, 2, 3], [3, 2, 1, 0, 0, 0]), 0.0)
    assert a == {"sweep_us": pytest.approx(0.04), "band_steps": 3, "wraps": 0}
    b = M.phases(fake_trace([1, 1, 1, 2, 2, 3], [0, 3, 3, 2, 2, 2]), 0.0)
    assert b["band_steps"] == 1 and b["wraps"] == 1 and b["sweep_us"] == pytest.approx(0.03)
    c = M.phases(fake_trace([1, 1, 1], [3, 3, 2]), 0.0)
    assert np.isnan(c["sweep_us"])             # never qualified: no sweep time


def test_band_edge_rates_sit_at_the_band_edges():
    law = linear_law(f0=450e6, per_code=0.1e6)
    regs = loop.default_regs()
    rates = M.band_edge_rates(law, regs)
    assert rates, "the law has band edges in range"
    for r in rates:
        assert M.RATE_LO_BPS <= r <= M.RATE_HI_BPS
        total = (r / 2 - 450e6) / 0.1e6
        assert any(abs(total - (768 * b + code)) < 1e-6 for b in range(4) for code in (regs["l"] + 4, 1019))


def test_garbled_rate_fails():
    with pytest.raises(ValueError):
        M.cold_lock_case(linear_law(), loop.Response.typed("long"), -1.0, 10e-12, 1)
