"""The capture's rules in model/loop.py (doc/logic.md): odd-length runs for the double-rate rule (S1),
the sweep's bias scaled by the last window's transitions, the two sweep rates, the retry's mark (the
window of most words c >= 0), the retry of a pass that ends unlocked with a mark and the armed sweep's
dwell (c >= -ARMED_SLACK). Known answers on hand-made words and registers;
the RTL's equality is tests/test_loop_rtl.py's."""

import numpy as np
import pytest

from model import loop


def bits(s):
    """A 16-bit word from a string of 16 bits, bit 0 (the oldest) first."""
    assert len(s) == 16
    return sum(int(b) << i for i, b in enumerate(s))


def odd_runs(word, prev8=0):
    """Odd-length runs ending at d[-1] .. d[14] of a word (both halves), with the previous word's
    d[8..15] in prev8 (bit 0 = d[8])."""
    lo = loop._half_sums(word & 0xFF | (word & 0xFF00), 0, True, prev8, 0)[4]
    hi = loop._half_sums(word, 0, False, 0, 0)[4]
    return lo + hi


def test_runs_of_one_and_three_count_runs_of_two_do_not():
    # 0101...: every run is one bit; the runs ending at d[0..14] count (15), and the one ending at
    # d[-1] too when the previous word ended in a 1 after a 0 (d[-2], d[-1] = 0, 1: bits 6, 7)
    assert odd_runs(bits("0101010101010101"), prev8=0b10000000) == 16
    # ended in 1, 0 instead: d[-1] = d[0] = 0 make a run of two ending at d[0]: 14
    assert odd_runs(bits("0101010101010101"), prev8=0b01000000) == 14
    # 0011 0011 ...: runs of two, none odd (the previous word's last two bits 11, before them 00)
    assert odd_runs(bits("0011001100110011"), prev8=0b11001100) == 0
    # 000 111 000 111 ...: runs of three; those ending at d[2], d[5], d[8], d[11], d[14] count (the
    # previous word ended 0, 1, 1: a run of two ending at d[-1])
    assert odd_runs(bits("0001110001110001"), prev8=0b11000000) == 5
    # the previous word all zeros: d[-8..2] is a run of eleven, not counted
    assert odd_runs(bits("0001110001110001"), prev8=0) == 4


def test_twice_the_rate_has_no_odd_run():
    # every bit sampled twice: each run of the line is an even run of samples
    line = [1, 0, 1, 1, 0, 0, 0, 1]
    word = "".join(str(b) * 2 for b in line)
    assert odd_runs(bits(word), prev8=0b11000000) == 0


def test_a_run_of_seven_counts_and_a_run_of_eight_does_not():
    # seven ones then a 0: ends at d[6]; eight ones then a 0: ends at d[7], not counted (8 or more)
    assert loop._half_sums(bits("1111111000000000"), 0, True, 0, 0)[4] == 1
    assert loop._half_sums(bits("1111111100000000"), 0, True, 0, 0)[4] == 0
    # a run that began in the previous word: d[-3..2] = 1 (six), ends at d[2]: even, not counted;
    # d[-4..2] = 1 (seven): counted
    assert loop._half_sums(bits("1110000000000000"), 0, True, 0b11100000, 0)[4] == 0
    assert loop._half_sums(bits("1110000000000000"), 0, True, 0b11110000, 0)[4] == 1


def regs_vec(**kw):
    r = loop.default_regs()
    r.update(kw)
    return np.array([r[n] for n in loop.REG_NAMES] + [loop.KW_MAX], np.int64), r


def hold_edges(ls, rv, n):
    ctl = np.array([0, 0, 0, 0], np.int64)       # run low: HOLD, the bias's pipeline still runs
    for _ in range(n):
        loop._logic_rise(ls, rv, ctl, 0, 0)


@pytest.mark.parametrize("trans_a_word, r, r_w", [(8, 4, 4), (4, 8, 4), (6, 4, 3), (5, 4, 3), (16, 12, 15), (0, 8, 0),
                                               (2, 5, 2), (1, 4, 1)])
def test_the_bias_scales_with_the_last_windows_transitions(trans_a_word, r, r_w):
    # r_w = min(15, ceil(r x transitions a word / 8)), from the last window's count (64 words), at
    # r_near (R_FAR = 0: one rate); (2, 5): 1.25 -> 2 (rounding gave 1)
    rv, regs = regs_vec(r=r, r_far=0)
    ls = np.zeros(loop.N_LS, np.int64)
    ls[loop.L_TW] = trans_a_word << regs["kw"]
    hold_edges(ls, rv, 2)
    assert ls[loop.L_RW] == r_w


def test_r_far_until_the_dwell_then_r_near():
    rv, regs = regs_vec(r=3, r_far=9)
    ls = np.zeros(loop.N_LS, np.int64)
    ls[loop.L_TW] = 8 << regs["kw"]
    hold_edges(ls, rv, 2)
    assert ls[loop.L_RW] == 9
    ls[loop.L_NEAR] = 1
    hold_edges(ls, rv, 1)
    assert ls[loop.L_RW] == 3
    # r_far = 0: one rate, R's
    rv, regs = regs_vec(r=5, r_far=0)
    ls[loop.L_NEAR] = 0
    hold_edges(ls, rv, 1)
    assert ls[loop.L_RW] == 5


def acq_at_wrap(mark):
    """ACQ at band 0, a tenth of a code above 0, half a code down (the pass ends at this edge)."""
    ls = np.zeros(loop.N_LS, np.int64)
    ls[loop.L_MODE] = loop.LM_ACQ
    ls[loop.L_BAND] = 0
    ls[loop.L_INTG] = 100
    ls[loop.L_S3_I] = -(1 << 9)
    ls[loop.L_C] = -4
    ls[loop.L_SINCE] = loop.SINCE_MAX
    if mark:
        ls[loop.L_MARK_V] = 1
        ls[loop.L_MARK_WB] = 1
        ls[loop.L_MARK_WF] = 300
    return ls


def test_a_pass_with_a_sign_of_the_rate_retries_from_its_mark_once():
    rv, _ = regs_vec()
    ctl = np.array([0, 0, 1, 0], np.int64)
    ls = acq_at_wrap(mark=True)
    loop._logic_rise(ls, rv, ctl, 0, 0)
    assert (ls[loop.L_BAND], ls[loop.L_INTG]) == (1, 300 << 10), "no retry from warm(mark)"
    assert ls[loop.L_NEAR] == 1 and ls[loop.L_RETRY_USED] == 1 and ls[loop.L_MARK_V] == 0
    # the retry's pass ends too, after another sign: now the wrap, and the next pass may retry again
    ls2 = acq_at_wrap(mark=True)
    ls2[loop.L_RETRY_USED] = 1
    loop._logic_rise(ls2, rv, ctl, 0, 0)
    assert (ls2[loop.L_BAND], ls2[loop.L_INTG]) == (3, 1023 << 10)
    assert ls2[loop.L_RETRY_USED] == 0 and ls2[loop.L_NEAR] == 0


def test_a_pass_with_no_sign_of_the_rate_wraps():
    rv, _ = regs_vec()
    ctl = np.array([0, 0, 1, 0], np.int64)
    ls = acq_at_wrap(mark=False)
    loop._logic_rise(ls, rv, ctl, 0, 0)
    assert (ls[loop.L_BAND], ls[loop.L_INTG]) == (3, 1023 << 10)


def acq_verdict(hit, best, odd_ok, reach=0):
    """ACQ well inside band 0 at a window's verdict (no step, no wrap): the window had `hit` words
    with c >= 0 formed in ACQ, the pass's mark `best`; CP1 (the window's start) at band 1 code 400,
    its warm code and floor from CP1's unit (band 1 code 612, floor 1234)."""
    ls = acq_at_wrap(mark=False)
    ls[loop.L_INTG] = 500 << 10
    ls[loop.L_VD_V] = 1
    ls[loop.L_VD_ODD] = 1 if odd_ok else 0
    ls[loop.L_WT_HIT] = hit
    ls[loop.L_MARK_BEST] = best
    ls[loop.L_REACH_ON] = reach
    ls[loop.L_CP1B], ls[loop.L_CP1I] = 1, 400 << 10
    ls[loop.L_CPW_B], ls[loop.L_CPW_F], ls[loop.L_CPW_FL] = 1, 612, 1234
    ls[loop.L_G1_XL] = 5000
    return ls


@pytest.mark.parametrize("hit, best, odd_ok, reach, marked", [(5, 3, True, 0, True), (2, 0, True, 0, True),
                                                              (1, 0, True, 0, False), (3, 3, True, 0, False),
                                                              (5, 3, False, 0, False), (5, 3, True, 2, False),
                                                              (5, 3, True, 3, False)])
def test_the_window_of_most_words_c_at_or_above_zero_marks_its_start(hit, best, odd_ok, reach, marked):
    rv, _ = regs_vec()
    ctl = np.array([0, 0, 1, 0], np.int64)
    ls = acq_verdict(hit, best, odd_ok, reach)
    loop._logic_rise(ls, rv, ctl, 0, 0)
    if marked:
        assert ls[loop.L_MARK_V] == 1 and ls[loop.L_MARK_BEST] == hit
        assert (ls[loop.L_MARK_B], ls[loop.L_MARK_F]) == (1, 400)
        assert (ls[loop.L_MARK_WB], ls[loop.L_MARK_WF], ls[loop.L_MARK_FL]) == (1, 612, 1234)
    else:
        assert ls[loop.L_MARK_V] == 0 and ls[loop.L_MARK_BEST] == best
    assert ls[loop.L_ODD_LAST] == (1 if odd_ok else 0)


def test_the_marks_own_reach_reloads_warm_mark_below_its_floor():
    rv, _ = regs_vec()
    ctl = np.array([0, 0, 1, 0], np.int64)
    ls = acq_at_wrap(mark=True)
    ls[loop.L_INTG] = 500 << 10
    ls[loop.L_MARK_FL] = 2000
    ls[loop.L_G1_XL] = 1999                      # the code two edges before: below the mark's floor
    loop._logic_rise(ls, rv, ctl, 0, 0)
    assert (ls[loop.L_BAND], ls[loop.L_INTG]) == (1, 300 << 10)
    assert ls[loop.L_REACH_ON] == 2 and ls[loop.L_REACH_FLOOR] == 2000 and ls[loop.L_MARK_V] == 0
    assert ls[loop.L_NEAR] == 1
    ls = acq_at_wrap(mark=True)
    ls[loop.L_INTG] = 500 << 10
    ls[loop.L_MARK_FL] = 2000
    ls[loop.L_G1_XL] = 2000                      # at the floor: no reload
    loop._logic_rise(ls, rv, ctl, 0, 0)
    assert ls[loop.L_BAND] == 0 and ls[loop.L_REACH_ON] == 0 and ls[loop.L_MARK_V] == 1


def test_twice_the_rate_while_near_turns_the_reach_off():
    rv, _ = regs_vec()
    ctl = np.array([0, 0, 1, 0], np.int64)
    for reach, after in ((1, 0), (2, 0), (3, 3)):
        ls = acq_verdict(0, 0, odd_ok=False, reach=reach)
        ls[loop.L_REACH_FLOOR] = 0
        ls[loop.L_RUN] = 5
        loop._logic_rise(ls, rv, ctl, 0, 0)
        assert ls[loop.L_REACH_ON] == after and ls[loop.L_ODD_LAST] == 0


def acq_word(reach, c, run, c_acq=1):
    """ACQ well inside band 0 between verdicts, the reach in state `reach` (floor 0: not passed), S1's
    c and the run so far; the last verdict had odd-length runs enough."""
    ls = acq_at_wrap(mark=False)
    ls[loop.L_INTG] = 500 << 10
    ls[loop.L_S3_I] = 0
    ls[loop.L_C] = c
    ls[loop.L_C_ACQ] = c_acq
    ls[loop.L_RUN] = run
    ls[loop.L_ODD_LAST] = 1
    ls[loop.L_REACH_ON] = reach
    ls[loop.L_REACH_FLOOR] = 0
    ls[loop.L_G1_XL] = 5000
    return ls


@pytest.mark.parametrize("reach, c, c_acq, run_after, reach_after", [
    (3, -3, 1, 2, 1),          # armed: c >= -3 counts; the second word in a row: the dwell, r_near
    (3, -4, 1, 0, 3),          # armed: c = -4 does not count
    (3, 2, 1, 2, 1),
    (3, -3, 0, 0, 3),          # c not formed in ACQ: no count
    (0, -3, 1, 0, 0),          # the cold pass's hint still needs c >= 0
    (0, 0, 1, 2, 1),
    (1, -1, 1, 0, 1)])         # near: c >= 0 (the run, not the state, is what changes)
def test_armed_at_r_far_a_word_counts_toward_the_dwell_at_c_down_to_minus_armed_slack(reach, c, c_acq, run_after,
                                                                                      reach_after):
    # ARMED_SLACK = 3: two words in a row with lates - earlies >= r_far - 3 switch the armed sweep
    # (the warm start's) to r_near; the cold hint (REACH 0) is unchanged
    assert loop.ARMED_SLACK == 3
    rv, _ = regs_vec()
    ctl = np.array([0, 0, 1, 0], np.int64)
    ls = acq_word(reach, c, run=1, c_acq=c_acq)
    loop._logic_rise(ls, rv, ctl, 0, 0)
    assert ls[loop.L_RUN] == run_after
    assert ls[loop.L_REACH_ON] == reach_after
    assert ls[loop.L_NEAR] == (1 if reach_after in (1, 2) else 0)
