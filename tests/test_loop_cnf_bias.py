"""CONFIRM's bias in model/loop.py (rtl/rx_pkg.sv's CNF_BIAS; doc/failures.md, "under R5's gains a
stall above the rate raises locked"): through CONFIRM's first window the loop counts CNF_BIAS virtual
earlies a word, times the last window's transitions a word over 8 (rounded up, at most CNF_BIAS), in
the integral's step, the window sums and the kick's base, as ACQ does with r (the integral's and the
sums' bias follows the kick's down the gain schedule, so both begin and end within a word of each
other at the DAC); none in the second window or in TRACK. Above the rate the kick's lag makes the
slipping loop's mean c positive (at most 2.22 a word at GAIN_C), so with r = 0 the integral climbs to
a false point near +1.5 %; less the bias, it falls. Known answers on set registers (both signs), the
false point's sign at a held code, and R5's case at a seed that locked 0.88 % above the rate before
the rule. The RTL's equality is tests/test_loop_rtl.py's."""

import numpy as np
import pytest

from model import loop

RUN = np.array([0, 0, 1, 0], np.int64)           # start 0, warm 0, run 1, store_req 0


def regs_vec(**kw):
    r = loop.default_regs()
    r.update(kw)
    return np.array([r[n] for n in loop.REG_NAMES] + [loop.KW_MAX], np.int64)


def state(mode, q=0, rst_w=0, ta=64):
    """A clk_word state in a PI mode at band 1, code 500, no verdict in flight."""
    ls = np.zeros(loop.N_LS, np.int64)
    ls[loop.L_MODE] = mode
    ls[loop.L_QCOUNT] = q
    ls[loop.L_RSTW] = rst_w
    ls[loop.L_TA] = ta
    ls[loop.L_TW] = 8 << loop.default_regs()["kw"]   # the last window's transitions: 8 a word
    ls[loop.L_BAND] = 1
    ls[loop.L_INTG] = 500 << loop.W_FRAC
    ls[loop.L_KICK] = 1
    return ls


def test_the_constant_is_the_packages():
    assert loop.CNF_BIAS == 3


@pytest.mark.parametrize("mode, q, rst_w, ta, bias", [
    (loop.LM_CONFIRM, 0, 0, 64, 3),      # first window, 8 transitions a word: CNF_BIAS
    (loop.LM_CONFIRM, 0, 0, 32, 2),      # 4 a word: ceil(1.5)
    (loop.LM_CONFIRM, 0, 0, 16, 1),      # 2 a word: ceil(0.75)
    (loop.LM_CONFIRM, 0, 0, 128, 3),     # 16 a word: 6, at most CNF_BIAS
    (loop.LM_CONFIRM, 0, 0, 0, 0),
    (loop.LM_CONFIRM, 2, 1, 64, 3),      # the edge after a restart: q stale, the first window's
    (loop.LM_CONFIRM, 1, 0, 64, 0),      # the second window (TRACK's gains): none
    (loop.LM_CONFIRM, 2, 0, 64, 0),      # a third window (N above 2): none
    (loop.LM_TRACK, 0, 0, 64, 0),        # TRACK: none
    (loop.LM_ACQ, 0, 0, 64, 0),          # ACQ has r
    (loop.LM_WAIT, 0, 0, 64, 0),
    (loop.LM_HOLD, 0, 0, 64, 0),
])
def test_the_bias_is_confirms_and_scales_with_transitions(mode, q, rst_w, ta, bias):
    ls = state(mode, q, rst_w, ta)
    loop._logic_rise(ls, regs_vec(), RUN, 0, 0)
    assert ls[loop.L_RWC] == bias


def test_the_bias_ends_with_the_first_windows_verdict():
    # CONFIRM's first window at q = 0; the verdict that passes it sets q = 1: the bias is 0 from the
    # next edge
    ls = state(loop.LM_CONFIRM)
    ls[loop.L_VD_V] = 1
    ls[loop.L_VD_SUMOK] = ls[loop.L_VD_DENS] = ls[loop.L_VD_ODD] = 1
    ls[loop.L_VD_EERR] = ls[loop.L_VD_ELOCK] = ls[loop.L_VD_ETRACK] = 1
    rv = regs_vec()
    loop._logic_rise(ls, rv, RUN, 0, 0)
    assert ls[loop.L_MODE] == loop.LM_CONFIRM and ls[loop.L_QCOUNT] == 1 and ls[loop.L_RWC] == 3
    loop._logic_fall(ls, rv, 0, 0)
    loop._logic_rise(ls, rv, RUN, 0, 0)
    assert ls[loop.L_RWC] == 0


def test_the_integrals_bias_follows_the_kicks_down_the_schedule():
    # edge 1: the bias (3) and the schedule's mode (G1: CONFIRM); G3 holds CONFIRM after edge 3; the
    # kick's bias (G4_R) and the integral's copy (G4_C) after edge 4; the integral's (CB1, G6) after 6
    ls = state(loop.LM_CONFIRM)
    rv = regs_vec()
    seen = []
    for _ in range(6):
        loop._logic_rise(ls, rv, RUN, 0, 0)
        loop._logic_fall(ls, rv, 0, 0)
        seen.append((int(ls[loop.L_RWC]), int(ls[loop.L_G4_R]), int(ls[loop.L_G4_C]), int(ls[loop.L_CB1])))
    assert seen == [(3, 0, 0, 0), (3, 0, 0, 0), (3, 0, 0, 0), (3, 3, 3, 0), (3, 3, 3, 0), (3, 3, 3, 3)]
    # a failed window, back to ACQ: the bias ends at once, the kick's (G4) an edge later, then r_far
    # (8) once the schedule's G3 holds ACQ (three edges); the integral's (G6) two edges after the kick's
    ls[loop.L_MODE] = loop.LM_ACQ
    seen = []
    for _ in range(6):
        loop._logic_rise(ls, rv, RUN, 0, 0)
        loop._logic_fall(ls, rv, 0, 0)
        seen.append((int(ls[loop.L_RWC]), int(ls[loop.L_G4_R]), int(ls[loop.L_CB1])))
    assert seen == [(0, 3, 3), (0, 0, 3), (0, 0, 3), (0, 8, 0), (0, 8, 0), (0, 8, 0)]


@pytest.mark.parametrize("c, step_b", [(5, 200), (-5, -800), (3, 0)])
def test_confirms_step_is_c_less_the_bias_times_ui(c, step_b):
    # ui = 100 (2^-10 code a unit of c), the bias of the word 3: (c - 3) ui beside TRACK's c ui
    ls = state(loop.LM_CONFIRM)
    ls[loop.L_C] = c
    ls[loop.L_CB1] = 3
    ls[loop.L_G5_UI] = 100
    loop._logic_rise(ls, regs_vec(), RUN, 0, 0)
    assert ls[loop.L_S3_I] == 100 * c
    assert ls[loop.L_S3_IB] == step_b


@pytest.mark.parametrize("mode, s3_i, s3_ib, moved", [
    (loop.LM_CONFIRM, 500, 200, 200),     # CONFIRM takes the step less its bias
    (loop.LM_CONFIRM, -500, -800, -800),
    (loop.LM_TRACK, 500, 200, 200),       # TRACK likewise
    (loop.LM_TRACK, -500, -800, -800),
])
def test_the_pi_modes_move_intg_by_the_biased_step(mode, s3_i, s3_ib, moved):
    # TRACK takes the biased step too (the bias's tail down the schedule; none once it has ended)
    ls = state(mode, q=1)
    ls[loop.L_S3_I] = s3_i
    ls[loop.L_S3_IB] = s3_ib
    loop._logic_rise(ls, regs_vec(), RUN, 0, 0)
    assert ls[loop.L_MODE] == mode
    assert ls[loop.L_INTG] == (500 << loop.W_FRAC) + moved


@pytest.mark.parametrize("mode, c, added", [(loop.LM_CONFIRM, 5, 2), (loop.LM_CONFIRM, -5, -8),
                                            (loop.LM_TRACK, 5, 2), (loop.LM_TRACK, -5, -8),
                                            (loop.LM_ACQ, 5, 5)])
def test_the_window_sums_c_less_the_bias_in_confirm_and_track(mode, c, added):
    ls = state(mode, q=1)
    ls[loop.L_C] = c
    ls[loop.L_CB1] = 3
    ls[loop.L_SUMC] = 10
    ls[loop.L_WCNT] = 5                   # not the window's last word (64 words)
    loop._logic_rise(ls, regs_vec(), RUN, 0, 0)
    assert ls[loop.L_SUMC] == 10 + added
    ls = state(mode, q=1)                 # the window's last word: its total likewise
    ls[loop.L_C] = c
    ls[loop.L_CB1] = 3
    ls[loop.L_SUMC] = 10
    ls[loop.L_WCNT] = 63
    loop._logic_rise(ls, regs_vec(), RUN, 0, 0)
    assert ls[loop.L_WT_C] == 10 + added


@pytest.mark.parametrize("g3_m, r_eff", [(loop.LM_ACQ, 5), (loop.LM_CONFIRM, 3), (loop.LM_TRACK, 3),
                                         (loop.LM_WAIT, 0)])
def test_the_kicks_base_takes_the_bias_of_the_schedules_mode(g3_m, r_eff):
    ls = state(loop.LM_CONFIRM, q=1)      # CONFIRM's second window runs at TRACK's schedule
    ls[loop.L_G3_M] = g3_m
    ls[loop.L_RW] = 5
    ls[loop.L_RWC] = 3
    loop._logic_rise(ls, regs_vec(), RUN, 0, 0)
    assert ls[loop.L_G4_R] == r_eff


RATE = 1.25e9


def held_confirm(code, n_words=2048, seed=1):
    """intg held at (band 1, code) and CONFIRM's first window forced at every word (tt typed law,
    short channel, 1 ps RJ): (mean c, mean of c less the word's bias)."""
    law = loop.DcoLaw.typed("tt")
    link = loop.Link(RATE, law, rj_ui_rms=1e-12 * RATE, seed=seed, channel="short")
    lp = loop.Loop(link)
    lp.cold_start(t_start_s=400e-9)
    c, cb = [], []
    for n in range(n_words + 64):
        lp.ls[loop.L_BAND] = 1
        lp.ls[loop.L_INTG] = code << loop.W_FRAC
        lp.ls[loop.L_MODE] = loop.LM_CONFIRM
        lp.ls[loop.L_QCOUNT] = 0
        lp.ls[loop.L_VD_V] = 0
        lp.words(1, 0, 0, 1, 0, trace=False)
        if n >= 64:                       # the bias's pipeline and the transitions' window settled
            c.append(int(lp.ls[loop.L_C]))
            cb.append(int(lp.ls[loop.L_CB1]))
    c, cb = np.array(c), np.array(cb)
    return float(c.mean()), float((c - cb).mean())


def rate_code(law, band=1):
    return min(range(1024), key=lambda k: abs(law.f_hz(band, k) - RATE / 2))


def test_the_false_point_above_the_rate_falls_with_the_bias():
    # 0.76 % above the rate (24 codes at tt, band 1) the slipping loop's c is positive (the kick's
    # lag pushes it up: intg would climb); less the bias it is negative (intg falls toward the rate)
    law = loop.DcoLaw.typed("tt")
    code = rate_code(law) + 24
    assert 0.70 < 100 * (law.f_hz(1, code) / (RATE / 2) - 1) < 0.82
    raw, biased = held_confirm(code)
    assert raw > 0.5, raw
    assert biased < -0.5, biased


def test_below_the_rate_the_biased_c_still_pulls_up():
    # 0.13 % below the rate (4 codes), inside the kick's hold: c is strongly positive and stays so
    # less the bias (the integral still rises to the rate)
    law = loop.DcoLaw.typed("tt")
    raw, biased = held_confirm(rate_code(law) - 4)
    assert raw > 3.5, raw
    assert biased > 0.5, biased


def test_r5s_stall_at_seed_61_no_longer_locks_above_the_rate():
    # R5's gains (r 2, ki 8, kp 8), ACQ started 14 codes above the rate's code (tt typed law, short
    # channel, 1 ps RJ, seed 61): without the bias locked rose at +0.88 % and held at +1.5 %
    law = loop.DcoLaw.typed("tt")
    code_r = rate_code(law)
    link = loop.Link(RATE, law, rj_ui_rms=1e-12 * RATE, seed=61, channel="short")
    lp = loop.Loop(link, {"r": 2, "ki_acq": 8, "kp_acq": 8})
    lp.cold_start(t_start_s=400e-9)
    lp.ls[loop.L_BAND] = 1
    lp.ls[loop.L_INTG] = (code_r + 14) << loop.W_FRAC
    n0 = sum(len(a) for a in lp.trace)
    lp.hold(40e-6)
    tr = lp.trace_array()[n0:]
    tab = law.table_hz()
    err = tab[tr[:, loop.T_BAND].astype(int), tr[:, loop.T_CODE].astype(int)] / (RATE / 2) - 1
    lk = tr[:, loop.T_LOCKED] == 1
    assert lk.any(), "R5's case at seed 61 did not lock in 40 us"
    assert np.max(np.abs(err[lk])) <= 0.0025, np.max(np.abs(err[lk]))   # the false point: +0.8 to +1.5 %
