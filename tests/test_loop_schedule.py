"""The gain schedule of rx_loop as model/loop.py ports it (doc/logic.md, "Gain schedule"): c is
multiplied by the DCO's linear code xl = band S + code + B0 to three bits over 2^gx (times 3/4 with
GX[4]). Known answers, worked by hand from xl's bits; the RTL's equality is tests/test_loop_rtl.py's."""

import pytest

from model import loop, registers

S, B0 = 768, 1344


def factor(band, code, gx, k=10):
    mul, sh = loop._schedule(band, code << loop.W_FRAC, S, B0, gx, k)
    return mul * 2.0 ** (sh - k)


def test_no_schedule_at_gx_0():
    assert loop._schedule(2, 500 << 10, S, B0, 0, 8) == (1, 8)
    assert loop._schedule(2, 500 << 10, S, B0, 16, 8) == (1, 8)      # GX[3:0] = 0 with [4] set: still off


def test_known_answers():
    # band 0, code 0: xl = 1344 = 1 01 01000000b: p 10, m 1 -> 5 2^(k + 10 - 2 - 11) = 5/8 at k = 10
    assert loop._schedule(0, 0, S, B0, 11, 10) == (5, 7)
    assert factor(0, 0, 11) == 0.625
    # times 3/4: 15 2^(k - 5)
    assert loop._schedule(0, 0, S, B0, 27, 10) == (15, 5)
    assert factor(0, 0, 27) == pytest.approx(0.46875)
    # band 3, code 1023: xl = 4671 = 1 00 1000111111b: p 12, m 0 -> 4 2^(k - 1) = 2 at k = 10
    assert factor(3, 1023, 11) == 2.0
    # a factor of 2 in gx halves it; the schedule grows with the code
    assert factor(3, 1023, 12) == 1.0
    assert factor(1, 600, 11) > factor(0, 600, 11) > factor(0, 0, 11)


def test_the_factor_follows_xl_within_the_truncation_everywhere():
    for band in range(4):
        for code in range(0, 1024, 7):
            xl = band * S + code + B0
            for gx, scale in ((11, 1.0), (12, 1.0), (27, 0.75)):
                ratio = factor(band, code, gx) / (scale * xl / 2.0 ** (gx & 15))
                assert 0.8 - 1e-12 < ratio <= 1.0 + 1e-12, (band, code, gx, ratio)


def test_the_shift_is_clamped():
    # ki 15 at the largest xl: 15 + 13 - 2 - 1 = 25 -> SH_MAX; ki 0 at gx 15: 0 + 10 - 2 - 15 = -7
    mul, sh = loop._schedule(3, 1023 << 10, 1023, 8191, 1, 15)
    assert sh == registers.CONSTANT["SH_MAX"] == 15
    mul, sh = loop._schedule(0, 0, S, B0, 31, 0)
    assert sh == -registers.CONSTANT["SH_NEG"] == -8


def test_negative_c_floors_as_the_rtl_shift():
    assert loop._shift(-5, -2) == -2            # -1.25 floors to -2 (>>>), not -1
    assert loop._shift(5, -2) == 1
    assert loop._shift(-3, 4) == -48


def test_defaults():
    assert registers.DEFAULTS["GX"] == 27 and registers.DEFAULTS["B0"] == 1344
    assert registers.ADDRESS["GX"] == 20
