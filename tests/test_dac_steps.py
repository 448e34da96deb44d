"""Known-answer tests of dac_steps' arithmetic (benches/dac_steps.py)."""

import pytest

from benches import dco_curve
from benches.dac_steps import TRAN_CODES, carry_steps_hz

LSB_A = 160e-9


def dac(band, code, dnl_lsb=None):
    """An ideal DAC's current, with an extra step of dnl_lsb LSBs at the code given as (code, dnl)."""
    i = code * LSB_A * (1 + 0.01 * band)
    if dnl_lsb and code >= dnl_lsb[0]:
        i += dnl_lsb[1] * LSB_A
    return i


def inputs(slope_hz_per_a, dnl=None, curvature=0.0):
    currents, freqs = {}, {}
    for band in range(4):
        codes = {c for pair in dco_curve.carry_codes() for c in pair} | set(TRAN_CODES)
        for c in codes:
            currents[(band, c)] = dac(band, c, dnl if band == 2 else None)
        for c in TRAN_CODES:
            i = currents[(band, c)]
            freqs[(band, c)] = 400e6 + 100e6 * band + slope_hz_per_a * i + curvature * i ** 2
    return currents, freqs


def test_ideal_dac_steps_one_lsb_everywhere():
    slope = 0.15e6 / LSB_A                       # 0.15 MHz a code
    steps = carry_steps_hz(*inputs(slope))
    assert len(steps) == 36
    assert steps[(0, 9)] == pytest.approx(0.15e6, rel=1e-6)
    assert steps[(3, 1)] == pytest.approx(0.15e6 * 1.03, rel=1e-6)


def test_a_dnl_at_the_msb_carry_and_a_reversal():
    slope = 0.2e6 / LSB_A
    steps = carry_steps_hz(*inputs(slope, dnl=(512, -2.5)))
    assert steps[(2, 9)] == pytest.approx(0.2e6 * 1.02 - 2.5 * 0.2e6, rel=1e-3)
    carry, reversal = dco_curve.step_figures(list(steps.values()))
    assert reversal == pytest.approx(-(0.2e6 * 1.02 - 2.5 * 0.2e6), rel=1e-3)
    assert carry == pytest.approx(reversal)


def test_slope_taken_at_the_carry_on_a_bent_curve():
    slope, bend = 0.2e6 / LSB_A, -0.5e6 / LSB_A / (1023 * LSB_A)   # slope falls by half over the range
    steps = carry_steps_hz(*inputs(slope, curvature=bend / 2))
    i_mid = 511.5 * LSB_A
    assert steps[(0, 9)] == pytest.approx((slope + bend * i_mid) * LSB_A, rel=1e-6)
    assert steps[(0, 1)] == pytest.approx((slope + bend * 1.5 * LSB_A) * LSB_A, rel=1e-6)


def test_missing_point_fails():
    currents, freqs = inputs(1e12)
    del currents[(1, 255)]
    with pytest.raises(dco_curve.DcoCurveError):
        carry_steps_hz(currents, freqs)
    currents, freqs = inputs(1e12)
    del freqs[(3, 512)]
    with pytest.raises(dco_curve.DcoCurveError):
        carry_steps_hz(currents, freqs)
