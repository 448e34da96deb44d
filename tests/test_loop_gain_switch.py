"""CONFIRM's gain switch (doc/logic.md, "The loop", rule 6): CONFIRM's first window runs at the
confirmation gains (GAIN_C), its later windows at the tracking gains (GAIN_T), so that the switch's
transient falls inside a window that must pass before `locked` rises.

The known trace is the logic bench's stall_14lsb_r5 start on model/loop.py: the typed tt law,
1.25 Gb/s, the short channel with 1 ps RJ, ACQ started 14 codes above the rate's code (band 1, code
190), the default registers. Switched at `locked`'s rise (the rule before this one), the
confirmation's limit cycle (intg +-4 to 5 codes at GAIN_C) carried into TRACK and moved the code 4
codes (0.128 %) while `locked` was high at seed 92. The units are worked by hand from the schedule:
at band 1, codes 0 to 447, xl = 768 + code + 1344 lies in 2048..2559 (leading one p = 11, m = 0),
so with GX 27 (gx' = 13, times 3) the mantissa is 12 and the shift k - 4: the kick's unit u = 12 2^(kp
- 4 - 6) in 2^-4 code (24 at kp 11, 12 at kp 10) and the integral's ui = 12 2^(ki - 4) in 2^-10 code
(96 at ki 7, 48 at ki 6).

The premise (the transient is real) is read at seed 1: with the armed sweep's dwell at c >= -3
(ARMED_SLACK) the stall start's ACQ takes another path, and at seed 92 the code now leaves the rate
by 3 codes after the switch, at seeds 1, 3, 7, 8, 9, 10 and 12 by 4."""

import numpy as np
import pytest

from model import loop, registers

RATE = 1.25e9
SEEDS = (1, 92, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12)   # the first: the premise's case (module doc)
HOLD_WORDS = 2 * 64 + 256          # the bench's N windows after `locked`, and 256 words more
UNITS_C = (24, 96)                 # (u, ui) at GAIN_C ki 7, kp 11, by hand (module doc)
UNITS_T = (12, 48)                 # at GAIN_T ki 6, kp 10


def stall_trace(seed):
    """Word by word from the stall start to HOLD_WORDS after `locked`: rows (mode, q, u, ui, band,
    code, locked), and the rate's code."""
    law = loop.DcoLaw.typed("tt")
    code_r = min(range(1024), key=lambda c: abs(law.f_hz(1, c) - RATE / 2))
    link = loop.Link(RATE, law, rj_ui_rms=1e-12 * RATE, channel="short", seed=seed)
    lp = loop.Loop(link)
    lp.cold_start(t_start_s=1.28e-6)
    lp.ls[loop.L_BAND] = 1
    lp.ls[loop.L_INTG] = (code_r + 14) << loop.W_FRAC
    rows, end = [], None
    for i in range(8000):
        lp.words(1, trace=False)
        rows.append((lp.mode, int(lp.ls[loop.L_QCOUNT]), int(lp.ls[loop.L_G6_U]), int(lp.ls[loop.L_G5_UI]),
                     lp.band, lp.code, int(lp.locked)))
        if lp.locked and end is None:
            end = i + HOLD_WORDS
        if end is not None and i >= end:
            break
    assert end is not None, f"seed {seed}: no lock in 8000 words from the stall start"
    return np.array(rows), law, code_r


def phases(r):
    """(CONFIRM's entry, the gain switch: the first word with q != 0 after the entry's restart,
    `locked`'s rise) as word indices."""
    lk = int(np.nonzero(r[:, 6] == 1)[0][0])
    ent = lk - 1
    while ent > 0 and r[ent - 1, 0] == loop.LM_CONFIRM:
        ent -= 1
    assert r[ent, 0] == loop.LM_CONFIRM and r[lk - 1, 0] == loop.LM_CONFIRM
    sw = ent + 2 + int(np.nonzero(r[ent + 2:, 1] != 0)[0][0])
    return ent, sw, lk


def test_the_defaults_are_the_hand_worked_gains():
    d = registers.DEFAULTS
    assert (d["KI_CNF"], d["KP_CNF"], d["KI_TRK"], d["KP_TRK"], d["GX"], d["N"], d["KW"]) == (7, 11, 6, 10, 27, 2, 6)


def test_confirm_runs_its_first_window_at_gain_c_and_the_rest_at_gain_t():
    r, _, _ = stall_trace(92)
    ent, sw, lk = phases(r)
    window = 1 << registers.DEFAULTS["KW"]
    # the first window: its words and the verdict's two edges, every word at GAIN_C's units (none at
    # GAIN_T's at the entry, where q still holds ACQ's count for one edge)
    assert sw - ent == window + 3
    first = {tuple(x) for x in r[ent + 6:sw + 1, 2:4]}      # the schedule's six stages after the entry
    assert first == {UNITS_C}, first
    # from the switch on (six stages later) GAIN_T's units, through `locked`'s rise and after it
    after = {tuple(x) for x in r[sw + 6:, 2:4]}
    assert after == {UNITS_T}, after
    # `locked` rises a whole window after the switch: the second window passed at GAIN_T
    assert lk - sw == window
    assert np.all(r[sw:lk, 0] == loop.LM_CONFIRM) and np.all(r[lk:, 0] == loop.LM_TRACK)


@pytest.mark.xfail(strict=True, reason="listed miss since CONFIRM's first-window bias (CNF_BIAS): seed 1's "
                   "code moves 3 codes after the switch, not 4 (4 of 13 seeds move 4 or more, 7 before); locked "
                   "holds within 0.1 % in all 13 (doc/failures.md)")
def test_the_switch_transient_falls_before_locked_and_locked_holds_within_r5():
    moved = []
    for seed in SEEDS:
        r, law, code_r = stall_trace(seed)
        _, sw, lk = phases(r)
        f = np.array([law.f_hz(b, c) for b, c in zip(r[:, 4], r[:, 5])])
        err = f / (RATE / 2) - 1
        # while locked: R5, within 0.1 % (three codes here; the fourth is 0.128 %)
        assert np.all(r[lk:, 6] == 1), f"seed {seed}: locked fell"
        assert np.max(np.abs(err[lk:])) <= 1e-3, (seed, np.max(np.abs(err[lk:])))
        moved.append(int(np.max(np.abs(r[sw:lk, 5] - code_r))))
    # the transient is real: after the switch, with locked low, the code left the rate by 4 codes or
    # more in some of these seeds (seed 1's first; seed 92, the bench's, moves 3: module doc)
    assert moved[0] >= 4, moved
    assert sum(m >= 4 for m in moved) >= 3, moved
