"""The stored code's mean (doc/logic.md, STORE): model/loop.py's clk_word kernel, edge by edge, with
known codes. STORE from TRACK writes the band and the mean of intg's code over TRACK's last two
complete windows, rounded half up; before two complete windows of the band in TRACK it writes intg's
code. The loop starts at the edge that enters TRACK's windows (rst_w), the detector reads zeros
(c = 0: intg moves only as the test sets it), and no window's verdict is acted on (the test clears it
before each edge: zeros would unlock TRACK)."""

import numpy as np
import pytest

from model import loop

KW = 6
N = 1 << KW


def regs_vec():
    r = loop.default_regs()
    r["kw"] = KW
    return np.array([r[n] for n in loop.REG_NAMES] + [loop.KW_MAX], np.int64)


def in_track(band=1, code=300):
    ls = np.zeros(loop.N_LS, np.int64)
    ls[loop.L_MODE] = loop.LM_TRACK
    ls[loop.L_LOCKED] = 1
    ls[loop.L_BAND] = band
    ls[loop.L_INTG] = code << loop.W_FRAC
    ls[loop.L_RSTW] = 1                       # the edge after TRACK's restart: the windows start
    return ls


RUN = np.array([0, 0, 1, 0], np.int64)
STORE = np.array([0, 0, 1, 1], np.int64)


def edges(ls, rv, codes, frac=0):
    """One rising edge a code: intg at the code (plus frac 2^-10 code) before the edge."""
    for code in codes:
        ls[loop.L_INTG] = (int(code) << loop.W_FRAC) + frac
        ls[loop.L_VD_V] = 0
        loop._logic_rise(ls, rv, RUN, 0, 0)
        assert ls[loop.L_MODE] == loop.LM_TRACK


def store(ls, rv, code):
    """The STORE edge with intg at code: (stored band, fine, valid)."""
    ls[loop.L_INTG] = code << loop.W_FRAC
    ls[loop.L_VD_V] = 0
    loop._logic_rise(ls, rv, STORE, 0, 0)
    assert ls[loop.L_MODE] == loop.LM_HOLD and ls[loop.L_STORE_ACK] == 1
    return int(ls[loop.L_SB]), int(ls[loop.L_SF]), int(ls[loop.L_SV])


def track(rv, windows, band=1):
    """TRACK from its restart edge through the given windows (lists of N codes each)."""
    ls = in_track(band)
    edges(ls, rv, [999])                      # the restart's edge: cleared, its word not counted
    for w in windows:
        assert len(w) == N
        edges(ls, rv, w)
    return ls


def test_two_windows_store_their_mean_rounded_half_up():
    rv = regs_vec()
    # 226 and 227: 226.5, half up to 227; the code at STORE's edge (229) is not what is stored
    ls = track(rv, [[226] * N, [227] * N])
    assert int(ls[loop.L_SM_N]) == 2
    assert store(ls, rv, 229) == (1, 227, 1)
    # 226 and 227 but one word of the second at 226: 226.49, down to 226
    ls = track(rv, [[226] * N, [227] * (N - 1) + [226]])
    assert store(ls, rv, 229) == (1, 226, 1)
    # the fraction below the code does not count (the code CODE reads)
    ls = in_track()
    edges(ls, rv, [999])
    edges(ls, rv, [400] * N, frac=1023)
    edges(ls, rv, [402] * N, frac=1023)
    assert store(ls, rv, 500) == (1, 401, 1)


def test_only_the_last_two_windows_count():
    rv = regs_vec()
    # 100, then 300 and 301: 300.5 -> 301 (with the first window: 233.7)
    ls = track(rv, [[100] * N, [300] * N, [301] * N])
    assert store(ls, rv, 50) == (1, 301, 1)
    # a window in progress (half of one at 500) is not in the mean
    ls = track(rv, [[300] * N, [302] * N])
    edges(ls, rv, [500] * (N // 2))
    assert store(ls, rv, 50) == (1, 301, 1)
    # the sum of the words, not of the ends: codes 0..63 and 64..127 average 63.5 -> 64
    ls = track(rv, [list(range(N)), list(range(N, 2 * N))])
    assert store(ls, rv, 0) == (1, 64, 1)


@pytest.mark.parametrize("n_words", [0, 1, N - 1, N, 2 * N - 1])
def test_fewer_than_two_windows_store_intgs_code(n_words):
    rv = regs_vec()
    ls = in_track()
    edges(ls, rv, [999])
    edges(ls, rv, [200] * n_words)
    assert store(ls, rv, 777) == (1, 777, 1)


def test_the_last_word_of_the_second_window_completes_it():
    # 2N words after the restart's edge: two windows complete; one word fewer: intg's code
    rv = regs_vec()
    ls = in_track()
    edges(ls, rv, [999])
    edges(ls, rv, [200] * (2 * N))
    assert store(ls, rv, 777) == (1, 200, 1)


def test_a_band_change_stores_intgs_code():
    rv = regs_vec()
    # the band changes after the first window: the second is the first of its band
    ls = track(rv, [[300] * N])
    ls[loop.L_BAND] = 2
    edges(ls, rv, [310] * N)
    assert int(ls[loop.L_SM_N]) == 1
    assert store(ls, rv, 555) == (2, 555, 1)
    # two windows of band 1, then the band at STORE's edge is another
    ls = track(rv, [[300] * N, [302] * N])
    ls[loop.L_BAND] = 0
    assert store(ls, rv, 555) == (0, 555, 1)
    # after the change two more windows of the new band: their mean
    ls = track(rv, [[300] * N])
    ls[loop.L_BAND] = 2
    edges(ls, rv, [310] * N + [311] * N)
    assert store(ls, rv, 555) == (2, 311, 1)


def test_a_restart_or_another_mode_clears_the_windows():
    rv = regs_vec()
    # two windows, then a restart (rst_w): fewer than two again
    ls = track(rv, [[300] * N, [302] * N])
    ls[loop.L_RSTW] = 1
    edges(ls, rv, [999])
    edges(ls, rv, [310] * N)
    assert store(ls, rv, 444) == (1, 444, 1)
    # windows completed in CONFIRM do not count toward TRACK's two
    ls = in_track()
    ls[loop.L_MODE] = loop.LM_CONFIRM
    ls[loop.L_LOCKED] = 0
    for _ in range(2 * N + 1):
        ls[loop.L_INTG] = 300 << loop.W_FRAC
        ls[loop.L_VD_V] = 0
        ls[loop.L_QCOUNT] = 0
        ls[loop.L_MODE] = loop.LM_CONFIRM
        loop._logic_rise(ls, rv, RUN, 0, 0)
    assert int(ls[loop.L_SM_N]) == 0


def test_the_mean_rounds_half_up_at_every_window_length():
    # (pair + 2^kw) >> (kw + 1) for kw 0..10, halves and just below them; garbled kw above 10 is 10
    for kw in range(0, 12):
        kwe = min(kw, loop.KW_MAX)
        n = 1 << kwe
        for a, b, want in ((10, 11, 11), (1022, 1023, 1023), (0, 1, 1), (0, 0, 0), (1023, 1023, 1023)):
            assert loop._stored_mean((a + b) * n, kwe) == want
        if n > 1:
            assert loop._stored_mean(21 * n - 1, kwe) == 10       # 10.5 less one word's code


def test_the_rule_from_a_record_of_words():
    # loop.stored_by_rule (the benches' check of STORED): ACQ, TRACK's entry at row 3, two windows of
    # N words (rows 4.. 4 + 2N - 1), a word, the STORE at the next row
    modes = [loop.LM_ACQ] * 3 + [loop.LM_TRACK] * (2 * N + 2) + [loop.LM_HOLD] * 3
    codes = [500] * 3 + [999] + [226] * N + [227] * N + [240] + [240] * 3
    k, sf, sums = loop.stored_by_rule(codes, modes, KW)
    assert (k, sf, sums) == (3 + 2 * N + 2, 227, [226 * N, 227 * N])
    # one word fewer in TRACK: the second window completes at the STORE's edge, too late
    modes2 = modes[:3] + [loop.LM_TRACK] * (2 * N + 1) + [loop.LM_HOLD] * 3
    codes2 = codes[:3 + 2 * N + 1] + [240] * 3
    k, sf, sums = loop.stored_by_rule(codes2, modes2, KW)
    assert (k, sf, len(sums)) == (3 + 2 * N + 1, 227, 1)      # intg's code at the freeze (row k - 1)
    # the same record through the kernel stores the same
    rv = regs_vec()
    ls = in_track()
    edges(ls, rv, [999])
    edges(ls, rv, [226] * N + [227] * N + [240])
    assert store(ls, rv, 240) == (1, 227, 1)
    # garbled: no STORE from TRACK, unequal columns, a record that starts in TRACK
    with pytest.raises(ValueError, match="no STORE"):
        loop.stored_by_rule(codes[:10], modes[:10], KW)
    with pytest.raises(ValueError, match="equal"):
        loop.stored_by_rule(codes[:-1], modes, KW)
    with pytest.raises(ValueError, match="starts in TRACK"):
        loop.stored_by_rule(codes[3:], modes[3:], KW)
