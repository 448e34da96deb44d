"""rx_loop's band step in ACQ as model/loop.py ports it: a step (or the wrap) starts a fresh window
and count, so windows counted before the step can't carry the loop into CONFIRM at the new band's
code (a step taken while captured just above L lands S + M codes up, 1 to 2.3 % above the rate;
CONFIRM does not see a slip above the rate). One word of _logic_word, by hand; the RTL's equality
is tests/test_loop_rtl.py's."""

import numpy as np

from model import loop

L, S, M = 128, 768, 48


def acq_state(band, code_frac, qcount, wcnt):
    """ACQ at (band, intg), a window of good totals so far (density 40 %, single-bit runs above
    one a word), q windows counted, the word counter at wcnt; the word register all zeros (c = -r)."""
    ls = np.zeros(loop.N_LS, np.int64)
    ls[loop.L_MODE] = loop.LM_ACQ
    ls[loop.L_BAND] = band
    ls[loop.L_INTG] = code_frac
    ls[loop.L_QCOUNT] = qcount
    ls[loop.L_WCNT] = wcnt
    ls[loop.L_ATR] = 400
    ls[loop.L_AISO] = 200
    return ls


def word(ls, regs=None):
    r = loop.default_regs()
    r.update(regs or {})
    rv = np.array([r[n] for n in loop.REG_NAMES] + [loop.KW_MAX], np.int64)
    ctl = np.array([0, 0, 1, 0], np.int64)
    loop._logic_word(ls, rv, ctl, 0, 0, 0, 0, 1)
    return ls


def test_a_good_window_end_above_l_counts_and_confirms():
    # the known answer without a step: intg well above L, q 1 of N 2: the window's end switches to CONFIRM
    ls = word(acq_state(2, (L + 40) << 10, 1, 63))
    assert ls[loop.L_C] == -4 and ls[loop.L_MODE] == loop.LM_CONFIRM and ls[loop.L_BAND] == 2


def test_a_band_step_at_a_window_end_restarts_the_count():
    # intg half a code above L: c = -4 moves it about one code down, below L: band 1, code L + S + M - 1
    ls = word(acq_state(2, (L << 10) + 500, 1, 63))
    assert ls[loop.L_BAND] == 1
    assert (ls[loop.L_INTG] >> 10) in (L + S + M - 1, L + S + M - 2)
    assert ls[loop.L_MODE] == loop.LM_ACQ, "a window counted before the band step confirmed after it"
    assert ls[loop.L_QCOUNT] == 0 and ls[loop.L_WCNT] == 0 and ls[loop.L_ATR] == 0


def test_a_band_step_inside_a_window_restarts_it():
    ls = word(acq_state(2, (L << 10) + 500, 1, 20))
    assert ls[loop.L_BAND] == 1 and ls[loop.L_MODE] == loop.LM_ACQ
    assert ls[loop.L_WCNT] == 0 and ls[loop.L_SUMC] == 0 and ls[loop.L_QCOUNT] == 0
    # the checkpoints restart at the new code
    assert ls[loop.L_CP1B] == ls[loop.L_CP2B] == 1 and ls[loop.L_CP1I] == ls[loop.L_INTG]


def test_the_wrap_restarts_the_window_too():
    ls = word(acq_state(0, 100, 1, 63))          # c = -4 moves intg about 0.47 code down, below 0
    assert ls[loop.L_BAND] == 3 and ls[loop.L_INTG] == 1023 << 10
    assert ls[loop.L_MODE] == loop.LM_ACQ and ls[loop.L_QCOUNT] == 0


def test_no_step_inside_a_window_keeps_counting():
    ls = word(acq_state(2, (L + 40) << 10, 1, 20))
    assert ls[loop.L_BAND] == 2 and ls[loop.L_WCNT] == 21 and ls[loop.L_QCOUNT] == 1
