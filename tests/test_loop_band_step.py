"""rx_loop's band step in ACQ as model/loop.py ports it: a step (or the wrap) starts a fresh window
and count, so windows counted before the step can't carry the loop into CONFIRM at the new band's
code (a step taken while captured just above L lands S + M codes up, 1 to 2.3 % above the rate;
CONFIRM does not see a slip above the rate). S4 by hand, one rising edge at a time (_logic_rise):
the integral's step is set in S3's register and a window's verdict in the verdict registers
(doc/logic.md, the table of stages: the loop acts on a verdict registered at the edge before, and a
restart clears the window, its count and the checkpoints at the edge after it). The RTL's equality
is tests/test_loop_rtl.py's."""

import numpy as np

from model import loop

L, S, M = 128, 768, 48
GOOD = (loop.L_VD_SUMOK, loop.L_VD_DENS, loop.L_VD_ODD, loop.L_VD_EERR, loop.L_VD_ELOCK, loop.L_VD_ETRACK)


def acq_state(band, intg, qcount, wcnt, step, verdict=False):
    """ACQ at (band, intg) with S3's step `step` (2^-10 code), q windows counted, the word counter at
    wcnt, a window's sums so far (density 40 %, odd-length runs above one a word); verdict: a good
    window's verdict registered at the last edge, to act on now."""
    ls = np.zeros(loop.N_LS, np.int64)
    ls[loop.L_MODE] = loop.LM_ACQ
    ls[loop.L_BAND] = band
    ls[loop.L_INTG] = intg
    ls[loop.L_QCOUNT] = qcount
    ls[loop.L_WCNT] = wcnt
    ls[loop.L_ATR] = 400
    ls[loop.L_AODD] = 200
    ls[loop.L_S3_I] = step
    ls[loop.L_SINCE] = loop.SINCE_MAX
    if verdict:
        ls[loop.L_VD_V] = 1
        for k in GOOD:
            ls[k] = 1
    return ls


def edge(ls, regs=None):
    r = loop.default_regs()
    r.update(regs or {})
    rv = np.array([r[n] for n in loop.REG_NAMES] + [loop.KW_MAX], np.int64)
    ctl = np.array([0, 0, 1, 0], np.int64)
    loop._logic_rise(ls, rv, ctl, 0, 0)
    return ls


HALF_CODE_DOWN = -(1 << 9)                       # S3's step: half a code down


def test_a_good_verdict_above_l_counts_and_confirms():
    # the known answer without a step: intg well above L, q 1 of N 2: the verdict switches to CONFIRM
    ls = edge(acq_state(2, (L + 40) << 10, 1, 5, HALF_CODE_DOWN, verdict=True))
    assert ls[loop.L_MODE] == loop.LM_CONFIRM and ls[loop.L_BAND] == 2
    assert (ls[loop.L_INTG] >> 10) == L + 39


def test_a_band_step_at_a_verdict_restarts_the_count():
    # intg a quarter code above L, half a code down: below L: band 1, code L + S + M - 1
    ls = edge(acq_state(2, (L << 10) + 256, 1, 5, HALF_CODE_DOWN, verdict=True))
    assert ls[loop.L_BAND] == 1
    assert (ls[loop.L_INTG] >> 10) == L + S + M - 1
    assert ls[loop.L_MODE] == loop.LM_ACQ, "a window counted before the band step confirmed after it"
    ls = edge(ls)                                # the edge after the restart: window and count restart
    assert ls[loop.L_QCOUNT] == 0 and ls[loop.L_WCNT] == 0 and ls[loop.L_ATR] == 0


def test_a_band_step_inside_a_window_restarts_it():
    ls = edge(acq_state(2, (L << 10) + 256, 1, 20, HALF_CODE_DOWN))
    assert ls[loop.L_BAND] == 1 and ls[loop.L_MODE] == loop.LM_ACQ
    code = int(ls[loop.L_INTG])
    ls = edge(ls)
    assert ls[loop.L_WCNT] == 0 and ls[loop.L_SUMC] == 0 and ls[loop.L_QCOUNT] == 0
    # the checkpoints restart at the code the step left
    assert ls[loop.L_CP1B] == ls[loop.L_CP2B] == 1 and ls[loop.L_CP1I] == ls[loop.L_CP2I] == code


def test_the_wrap_restarts_the_window_too():
    ls = edge(acq_state(0, 100, 1, 63, HALF_CODE_DOWN))        # 0.1 code, half a code down: below 0
    assert ls[loop.L_BAND] == 3 and ls[loop.L_INTG] == 1023 << 10
    ls = edge(ls)
    assert ls[loop.L_MODE] == loop.LM_ACQ and ls[loop.L_QCOUNT] == 0


def test_no_step_inside_a_window_keeps_counting():
    ls = edge(acq_state(2, (L + 40) << 10, 1, 20, HALF_CODE_DOWN))
    assert ls[loop.L_BAND] == 2 and ls[loop.L_WCNT] == 21 and ls[loop.L_QCOUNT] == 1


def test_a_verdict_in_flight_is_dropped_across_a_step():
    # a good window's totals registered at the edge of a band step (q 1 of N 2): the restart at the
    # next edge drops its verdict, so the loop stays in ACQ with q 0
    ls = acq_state(2, (L << 10) + 256, 1, 5, HALF_CODE_DOWN)
    ls[loop.L_WT_V] = 1
    ls[loop.L_WT_TR] = 16 * 64 // 2
    ls[loop.L_WT_ODD] = 2 * 64
    ls = edge(ls)                                # the step; the verdict of the totals is registered
    assert ls[loop.L_BAND] == 1 and ls[loop.L_VD_V] == 1
    ls[loop.L_S3_I] = 0
    ls = edge(ls)                                # the restart's edge: the verdict is not acted on
    assert ls[loop.L_MODE] == loop.LM_ACQ and ls[loop.L_VD_V] == 0 and ls[loop.L_QCOUNT] == 0
    ls = edge(ls)
    assert ls[loop.L_MODE] == loop.LM_ACQ and ls[loop.L_QCOUNT] == 0
