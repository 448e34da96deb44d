"""Known-answer tests of dco_range's figures (benches/dco_range.py)."""

import pytest

from benches import dco_curve
from benches.dco_range import range_figures


def law(overlaps_mhz):
    """f at codes 0 and 1023 of four bands, 100 MHz wide, with the given overlaps between bands."""
    f, low = {}, 400e6
    for band in range(4):
        f[(band, 0)], f[(band, 1023)] = low, low + 100e6
        if band < 3:
            low = low + 100e6 - overlaps_mhz[band] * 1e6
    return f


def test_range_known_answer():
    low, high, overlap = range_figures(law([30, 20, 25]))
    assert low == pytest.approx(400e6)
    assert high == pytest.approx(400e6 + 400e6 - 75e6)
    assert overlap == pytest.approx(20e6)


def test_overlap_least_in_every_order_and_a_gap_is_negative():
    for overlaps in ([5, 20, 30], [30, 20, 5], [20, 5, 30]):
        assert range_figures(law(overlaps))[2] == pytest.approx(5e6)
    assert range_figures(law([30, -12, 25]))[2] == pytest.approx(-12e6)


def test_missing_point_fails():
    f = law([30, 20, 25])
    del f[(2, 0)]
    with pytest.raises(dco_curve.DcoCurveError):
        range_figures(f)
