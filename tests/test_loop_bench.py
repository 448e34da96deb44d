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
    # from band 3 code 1023 down to the rate's code at the far sweep's s = r_far 2^(ki - 10) = 1 code
    # a word (+ M codes at each band step): one word (8 DCO periods) a code, then N windows of 2^kw
    # words qualify in ACQ before CONFIRM; the last stretch above the rate (at most 2.5 %, where two
    # words in a row with c >= 0 switch to r_near) runs at r_near's s, half as fast, less the lates
    # that the slipping phase gives there (up to a third of r_w); the ABPD adds earlies: allow -25 %
    law = linear_law()
    regs = loop.default_regs()
    s_far = regs["r_far"] * 2 ** (regs["ki_acq"] - 10)
    s_near = regs["r"] * 2 ** (regs["ki_acq"] - 10)
    assert s_far == 1 and s_near == 0.5
    total_target = (RATE / 2 - 500e6) / 0.2e6                  # 625 codes above band 0 code 0
    start = 3 * 768 + 1023
    codes = np.arange(total_target, start)
    word_s = 8 / (RATE / 2)
    near_codes = 0.025 * (RATE / 2) / 0.2e6
    for seed in (1, 2):
        c = M.cold_lock_case(law, loop.Response.typed("long"), RATE, 10e-12, seed, regs)
        assert c["right"], c
        steps = c["band_steps"]
        expected_us = (np.sum(8 / (500e6 + codes * 0.2e6)) / s_far + steps * regs["m"] * word_s / s_far
                       + regs["n"] * 2 ** regs["kw"] * word_s) * 1e6
        near_us = near_codes * (1.5 / s_near - 1 / s_far) * word_s * 1e6
        assert c["sweep_us"] == pytest.approx(expected_us, rel=0.25)
        assert c["sweep_us"] < expected_us + near_us
        assert steps == 3 and c["wraps"] == 0 and c["reloads_up"] == 0


@pytest.mark.parametrize("pattern", M.PATTERNS)
def test_the_double_rate_never_raises_locked(pattern):
    # ff's typed law tops out above 2 x 562.5 MHz: the sweep meets the double rate first (C2, S1);
    # locked must never be high with the DCO near 1125 MHz, whatever the data
    law = loop.DcoLaw.typed("ff")
    assert law.f_hz(3, 1023) > 2 * 562.5e6
    c = M.cold_lock_case(law, loop.Response.typed("short"), 1.125e9, 1e-12, 1, None, keep=True, pattern=pattern)
    assert c["loop"].link.pattern == pattern
    tr = c["loop"].trace_array()
    near_double = np.abs(tr[:, loop.T_FDCO] / 1125e6 - 1) < 0.02
    assert near_double.any(), "the sweep passed the double rate"
    assert not np.any(tr[near_double, loop.T_LOCKED] == 1)


@pytest.mark.parametrize("pattern", M.PATTERNS)
def test_lock_at_the_right_frequency_after_the_double_rate(pattern):
    # ff -40 C, 1.125 Gb/s: missed before the gain schedule (doc/loop_defaults.rst); with it the
    # sweep passes the double rate and locks at 562.5 MHz within the cold-lock limit, on each pattern
    law = loop.DcoLaw.typed("ff")
    c = M.cold_lock_case(law, loop.Response.typed("short"), 1.125e9, 1e-12, 1, None, pattern=pattern)
    assert c["right"] and c["wraps"] == 0 and c["t_us"] <= 60.0 and c["pattern"] == pattern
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


def fake_trace(modes, bands, codes=None, t_step=1e-8):
    tr = np.zeros((len(modes), loop.N_TR))
    tr[:, loop.T_TIME] = np.arange(len(modes)) * t_step
    tr[:, loop.T_MODE] = modes
    tr[:, loop.T_BAND] = bands
    tr[:, loop.T_CODE] = 500 if codes is None else codes
    return tr


def test_phases_counts_steps_and_wraps_in_both_orders():
    a = M.phases(fake_trace([1, 1, 1, 1, 2, 3], [3, 2, 1, 0, 0, 0]), 0.0)
    assert a == {"sweep_us": pytest.approx(0.04), "band_steps": 3, "wraps": 0, "reloads_up": 0}
    # a wrap: band 0 to band 3 at code 1023
    b = M.phases(fake_trace([1, 1, 1, 2, 2, 3], [0, 3, 3, 2, 2, 2], [5, 1023, 1000, 900, 900, 900]), 0.0)
    assert b["band_steps"] == 1 and b["wraps"] == 1 and b["reloads_up"] == 0
    assert b["sweep_us"] == pytest.approx(0.03)
    # a retry's warm code into band 3 below code 1023, and a reload up one band: no wrap
    d = M.phases(fake_trace([1, 1, 1, 1], [0, 3, 2, 3], [5, 700, 100, 40]), 0.0)
    assert d["wraps"] == 0 and d["reloads_up"] == 2 and d["band_steps"] == 1
    c = M.phases(fake_trace([1, 1, 1], [3, 3, 2]), 0.0)
    assert np.isnan(c["sweep_us"])             # never qualified: no sweep time


def test_worst_case_picks_the_longest_in_both_orders():
    lo = {"t_us": 20.0, "right": True}
    hi = {"t_us": 55.0, "right": True}
    miss = {"t_us": M.T_LIMIT_S * 1e6, "right": False}
    assert M.worst_case([lo, hi]) is hi and M.worst_case([hi, lo]) is hi
    assert M.worst_case([miss, hi]) is miss and M.worst_case([hi, miss]) is miss
    with pytest.raises(M.ModelBenchError):
        M.worst_case([])
    with pytest.raises(M.ModelBenchError):
        M.worst_case([lo, {"t_us": float("nan"), "right": False}])


def test_the_extra_patterns_take_fewer_rates():
    law = linear_law(f0=450e6, per_code=0.1e6)
    regs = loop.default_regs()
    prbs7 = M.cold_rates(law, regs, "prbs7")
    kinds = {k for _, k in prbs7}
    assert len(prbs7) >= 11 and kinds == {"grid", "band edge"}
    for pattern in ("prbs31", "8b10b"):
        extra = M.cold_rates(law, regs, pattern)
        assert [r for r, _ in extra] == list(M.EXTRA_RATES_BPS) and len(extra) < len(prbs7)
    assert set(M.PATTERNS) == {"prbs7", "prbs31", "8b10b"}
    assert M.JTOL_FREQS_HZ == (1e6, 2e6, 5e6, 10e6, 20e6, 50e6) and M.SJ_HZ in M.JTOL_FREQS_HZ


def test_warm_case_carries_its_pattern():
    law = linear_law()
    c = M.warm_relock_case(law, loop.Response.typed("short"), RATE, 1e-12, 0, 625, 1.0, 1, None, pattern="8b10b")
    assert c["pattern"] == "8b10b" and c["right"] and c["t_us"] <= 10.0, c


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


def test_low_code_cases_hold_l_to_l_plus_50_where_the_rate_is_in_range():
    law = linear_law(f0=480e6, per_code=0.1e6)
    regs = loop.default_regs()
    cases = M.low_code_cases(law, regs)
    assert cases
    for rate, band, code in cases:
        assert M.RATE_LO_BPS <= rate <= M.RATE_HI_BPS
        assert regs["l"] <= code <= regs["l"] + M.LOW_SPAN
        assert rate == pytest.approx(2 * (480e6 + (768 * band + code) * 0.1e6))
    # every code of the span in every band whose rate there is in range, none outside it
    want = [(b, c) for b in range(4) for c in range(regs["l"], regs["l"] + M.LOW_SPAN + 1)
            if M.RATE_LO_BPS <= 2 * (480e6 + (768 * b + c) * 0.1e6) <= M.RATE_HI_BPS]
    assert [(b, c) for _, b, c in cases] == want and len(want) == 2 * (M.LOW_SPAN + 1)


def test_warm_from_a_code_just_above_l_relocks_in_the_band_below():
    # tt's typed law: the rate 1 % below band 1 code L + 10 sits below L in band 1, so the relock
    # crosses to band 0, inside 10 us, at the drifted rate
    law = loop.DcoLaw.typed("tt")
    regs = loop.default_regs()
    code = regs["l"] + 10
    rate = 2 * law.f_hz(1, code)
    c = M.warm_from_stored_case(law, loop.Response.typed("short"), rate, 1e-12, 1, code, -1.0, 1, regs)
    assert c["right"] and c["band"] == 0, c
    t_warm_us = regs["t_warm"] * loop.TICK_PCLK * loop.PCLK_S * 1e6
    assert t_warm_us < c["t_us"] <= 10.0, c
    assert law.f_hz(0, c["code"]) == pytest.approx(rate * 0.99 / 2, rel=3e-3)


def test_warm_from_stored_fails_on_a_garbled_code_or_a_rate_out_of_reach():
    law = loop.DcoLaw.typed("tt")
    with pytest.raises(M.ModelBenchError):
        M.warm_from_stored_case(law, loop.Response.typed("short"), RATE, 1e-12, 4, 200, -1.0, 1)
    with pytest.raises(M.ModelBenchError):
        M.warm_from_stored_case(law, loop.Response.typed("short"), RATE, 1e-12, 1, 1024, -1.0, 1)
    # a rate above band 3's top: no right lock, the time-out
    top = 2 * law.f_hz(3, 1023) * 1.05
    c = M.warm_from_stored_case(law, loop.Response.typed("short"), top, 1e-12, 3, 1000, -1.0, 1)
    assert not c["right"] and c["t_us"] == M.T_LIMIT_S * 1e6
