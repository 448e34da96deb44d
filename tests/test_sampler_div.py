"""clk_div's en-release measurements (benches/blocks/div_en_release.py) on waveforms of known shape.

Square waves with known edges give the crossing times and pulse widths; a runt of known height is
counted and a full pulse is not; a short pulse shows in the width figure, in either order of a short
and a long pulse; a file with a missing column or no rows fails.
"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("div_en_release", ROOT / "benches/blocks/div_en_release.py")
der = importlib.util.module_from_spec(spec)
spec.loader.exec_module(der)

VDD = 1.8
DT = 1e-12


def wave(edges, t_end, slope_s=40e-12, level0=0.0):
    """A piecewise-linear logic wave toggling at the given mid-rail times, sampled every DT."""
    t = np.arange(0, t_end, DT)
    v = np.full_like(t, level0)
    level = level0
    for e in edges:
        new = VDD - level
        ramp = np.clip((t - (e - slope_s / 2)) / slope_s, 0, 1)
        v = np.where(t >= e - slope_s / 2, level + (new - level) * ramp, v)
        level = new
    return t, v


def test_crossings_find_known_edges():
    t, v = wave([1e-9, 2.5e-9, 4e-9], 5e-9)
    up = der.crossings(t, v, VDD / 2, True)
    dn = der.crossings(t, v, VDD / 2, False)
    assert up == pytest.approx([1e-9, 4e-9], abs=2e-12)
    assert dn == pytest.approx([2.5e-9], abs=2e-12)


def test_widths_are_the_times_between_edges():
    t, v = wave([1e-9, 2.6e-9, 5.8e-9, 7.4e-9], 8e-9)
    w = der.widths(t, v, VDD, 0.5e-9)
    assert w == pytest.approx([1.6e-9, 3.2e-9, 1.6e-9], abs=3e-12)


@pytest.mark.parametrize("order", ["short first", "short last"])
def test_a_short_pulse_is_the_minimum_in_either_order(order):
    edges = [1e-9, 1.4e-9, 3e-9, 4.6e-9] if order == "short first" else [1e-9, 2.6e-9, 4.2e-9, 4.6e-9]
    t, v = wave(edges, 5e-9)
    assert der.widths(t, v, VDD, 0.5e-9).min() == pytest.approx(0.4e-9, abs=3e-12)


def test_a_runt_is_counted_and_full_pulses_are_not():
    t, v = wave([1e-9, 2e-9, 3e-9, 4e-9], 5e-9)
    assert der.runts(v, VDD) == 0
    bump = 0.6 * VDD * np.exp(-((t - 4.5e-9) / 50e-12) ** 2)     # rises to 0.6 vdd and falls back
    assert der.runts(v + bump, VDD) == 1
    dip = -0.6 * VDD * np.exp(-((t - 1.5e-9) / 50e-12) ** 2)      # a dip from the high rail
    assert der.runts(v + dip + bump, VDD) == 2


def test_a_garbled_waveform_file_fails(tmp_path):
    bad = tmp_path / "cut.dat"
    bad.write_text("time v(a) v(b)\n0 1 2\n1e-12 1\n")
    with pytest.raises(ValueError):
        der.read_wrdata(bad)
    empty = tmp_path / "empty.dat"
    empty.write_text("time v(a)\n")
    with pytest.raises(ValueError):
        der.read_wrdata(empty)


# the slice bench's measurements (benches/blocks/demux_slice.py)
spec_slice = importlib.util.spec_from_file_location("demux_slice", ROOT / "benches/blocks/demux_slice.py")
slc = importlib.util.module_from_spec(spec_slice)
spec_slice.loader.exec_module(slc)


def test_prbs7_has_period_127_and_balance():
    bits = slc.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert any(bits[k:k + 127] != bits[:127] for k in range(1, 127))


def test_margins_take_the_least_on_each_side():
    edges = np.array([1.0, 2.0, 3.0])
    changes = np.array([0.7, 1.2, 1.9, 2.5, 2.8, 3.6])
    su, h = slc.margins(edges, changes)
    assert su == pytest.approx(0.1)     # 1.9 before 2.0
    assert h == pytest.approx(0.2)      # 1.2 after 1.0


def test_margins_in_the_other_order_of_sides():
    edges = np.array([1.0, 2.0])
    changes = np.array([0.95, 1.4, 1.5, 2.05])
    su, h = slc.margins(edges, changes)
    assert su == pytest.approx(0.05) and h == pytest.approx(0.05)
    su, h = slc.margins(edges, np.array([0.6, 1.02, 1.5, 2.45]))
    assert su == pytest.approx(0.4) and h == pytest.approx(0.02)


def test_slice_crossings_both_ways():
    t, v = wave([1e-9, 2.5e-9], 4e-9)
    assert slc.crossings(t, v, VDD / 2) == pytest.approx([1e-9, 2.5e-9], abs=2e-12)
