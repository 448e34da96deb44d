"""TRACK's unlock on a slip (R8): edge errors above bits/2^EERR_TRACK_SHIFT in a window unlock.

A word-level check on model/loop.py's logic with hand-made words (a 0011 pattern whose edge
samples give c = 0 and no edge error; one edge sample flipped between two equal bits is one edge
error), and the closed loop: a rate step in TRACK that the tracking gains can't follow unlocks
within a few us and relocks at the new rate; with no step the lock holds."""

import numpy as np
import pytest

from model import loop, registers

D_WORD = 0x3333        # bits 1100 1100 ... (bit 0 first): 8 transitions a word, 50 %
E_WORD = 0xBBBB        # edges between equal bits read the bit; at a transition one early, one late
E_FLIP = 0x0001        # e[0] lies between d[0] = d[1] = 1: flipped, one edge error


def locked_loop(rate_bps=1.25e9, seed=1, regs=None):
    link = loop.Link(rate_bps, loop.DcoLaw.typed("tt"), rj_ui_rms=10e-12 * rate_bps, seed=seed, channel="long")
    lp = loop.Loop(link, regs)
    t0 = lp.cold_start(t_start_s=400e-9)
    assert lp.run_until_locked(t0 + 100e-6) is not None, "the model did not lock cold"
    return link, lp


def feed(lp, e_words):
    """One _logic_word a word: d = D_WORD, e as given; returns the mode after each word."""
    ctl = np.array([0, 0, 1, 0], np.int64)
    modes = []
    for e in e_words:
        loop._logic_word(lp.ls, lp.regs, ctl, D_WORD & 0xFF, e & 0xFF, D_WORD >> 8, e >> 8)
        modes.append(int(lp.ls[loop.L_MODE]))
    return modes


def window_with_errors(kw, n_err):
    """From a lock: clean words up to and through a whole window, then one window of 2^kw words
    with n_err edge errors (one a word) and four clean words after it. Returns (modes of the
    clean lead-in, modes of the test window and after, eerr counted by the detector)."""
    _, lp = locked_loop(regs={"kw": kw})
    n = 1 << kw
    lead = feed(lp, [E_WORD] * (2 * n + 1))
    assert all(m == loop.LM_TRACK for m in lead), "clean words unlocked: the pattern is not clean"
    # align (doc/logic.md's table of stages): a word fed at call f is in S1's register after call
    # f + 1 and summed into a window at call f + 2. With n - 2 words counted after call f - 1, call
    # f + 1 ends the window, so the test words fed from call f make up the next window; its totals
    # are registered at call f + n + 1, its verdict at f + n + 2, and the loop acts at f + n + 3.
    while lp.ls[loop.L_WCNT] != n - 2:
        assert feed(lp, [E_WORD])[-1] == loop.LM_TRACK
    words = [E_WORD ^ E_FLIP if k < n_err else E_WORD for k in range(n)] + [E_WORD] * 4
    seen = 0
    modes = []
    for w in words:
        modes += feed(lp, [w])
        seen += int(lp.ls[loop.L_NEERR])
    return lead, modes, seen


def test_track_shift_sets_no_edge_error_in_a_default_window():
    k = registers.parse_package()["EERR_TRACK_SHIFT"]
    assert loop.EERR_TRACK_SHIFT == k
    assert (16 << registers.DEFAULTS["KW"]) >> k == 0          # 64 words: any edge error unlocks
    assert (16 << 7) >> k == 1                                  # 128 words: one allowed, two unlock


def test_a_missing_constant_fails():
    with pytest.raises(KeyError):
        loop._rtl_param("EERR_TRACK_SHIFT_NOT_THERE")


@pytest.mark.parametrize("kw, n_err, unlocks", [(6, 0, False), (6, 1, True), (7, 1, False), (7, 2, True)])
def test_edge_errors_in_a_track_window(kw, n_err, unlocks):
    lead, modes, seen = window_with_errors(kw, n_err)
    assert seen == n_err, f"the detector counted {seen} edge errors, the words held {n_err}"
    n = 1 << kw
    # the loop acts on the test window's verdict at its (n + 4)-th call (index n + 3)
    before, at = modes[:n + 3], modes[n + 3]
    assert all(m == loop.LM_TRACK for m in before)
    assert at == (loop.LM_WAIT if unlocks else loop.LM_TRACK)


@pytest.mark.parametrize("ppm", [15000, -20000])
def test_a_rate_step_in_track_unlocks_and_relocks_at_the_new_rate(ppm):
    link, lp = locked_loop(seed=2)
    lp.hold(3e-6)
    link.set_ppm(ppm)
    n0 = sum(len(a) for a in lp.trace)
    lp.hold(30e-6)
    tr = lp.trace_array()[n0:]
    t_us = (tr[:, loop.T_TIME] - tr[0, loop.T_TIME]) * 1e6
    lk = tr[:, loop.T_LOCKED]
    fell = np.nonzero(lk == 0)[0]
    assert fell.size and t_us[fell[0]] < 5.0, "locked held through a slip (or fell late)"
    assert tr[fell[0], loop.T_MODE] == loop.LM_WAIT
    rose = fell[0] + np.nonzero(lk[fell[0]:] == 1)[0]
    assert rose.size and t_us[rose[0]] < 25.0, "no relock after the unlock"
    assert np.all(lk[rose[0]:] == 1), "the relock did not hold"
    f_err = tr[-500:, loop.T_FDCO].mean() / (link.rate_now_bps() / 2) - 1
    assert abs(f_err) < 0.002, f"relocked {f_err * 100:+.2f} % off the new rate"


def test_no_step_no_unlock():
    _, lp = locked_loop(seed=3)
    n0 = sum(len(a) for a in lp.trace)
    lp.hold(30e-6)
    tr = lp.trace_array()[n0:]
    assert np.all(tr[:, loop.T_LOCKED] == 1)
    assert tr[:, loop.T_NEERR].sum() == 0
