"""Known-answer tests of dco_phase's measurement (benches/dco_phase.py): synthetic clocks with
linear edges whose mid-rail crossings are known exactly."""

import numpy as np
import pytest

from benches import dco_phase
from benches.dco_phase import PhaseError

VDD = 1.8
T = 1455e-12                 # about the ring's period at tt, band 1, code 512
T_END = 40e-9
GRID = np.arange(0.0, T_END, 1e-12)


def clock(period, delay, duty=0.5, edge=40e-12, grid=GRID):
    """A clock of linear edges (0 to 100 % in `edge`) with its rising mid-rail crossings at
    delay + m * period and its falling ones duty * period later."""
    points = [(0.0, 0.0)]
    m = int(np.floor(-delay / period)) + 1
    while delay + m * period < grid[-1] + period:
        rise = delay + m * period
        fall = rise + duty * period
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD), (fall - edge / 2, VDD), (fall + edge / 2, 0.0)]
        m += 1
    t, v = np.array(points).T
    keep = np.concatenate(([True], np.diff(t) > 0))
    return np.interp(grid, t[keep], v[keep])


def waves(skews_s=(0.0, 0.0, 0.0), period=T, spacing=None, ckdiv_s=-25e-12, duties=(0.5, 0.5, 0.5, 0.5), t0=3e-9):
    """ck0 .. ck270 at quarter periods (or `spacing` apart) plus the given skews, ckdiv at ckdiv_s from ck0."""
    spacing = period / 4 if spacing is None else spacing
    out = {"ck0": clock(period, t0, duties[0])}
    for k, name in enumerate(dco_phase.PHASES[1:], start=1):
        out[name] = clock(period, t0 + k * spacing + skews_s[k - 1], duties[k])
    out["ckdiv"] = clock(period, t0 + ckdiv_s)
    return out


def measure_quadrature(w, t_from=12e-9):
    return dco_phase.quadrature(dco_phase.clock_edges(GRID, w, VDD / 2, t_from))


def test_known_skews_in_both_orders():
    q = measure_quadrature(waves((7e-12, 0.0, -12e-12)))
    assert q["skew90"] == pytest.approx(7e-12, abs=0.02e-12)
    assert q["skew180"] == pytest.approx(0.0, abs=0.02e-12)
    assert q["skew270"] == pytest.approx(-12e-12, abs=0.02e-12)
    assert q["error"] == pytest.approx(12e-12, abs=0.02e-12)
    assert q["period"] == pytest.approx(T, rel=1e-6)
    assert q["periods"] == int((T_END - 12e-9 - T) // T)
    q = measure_quadrature(waves((-12e-12, 0.0, 7e-12)))
    assert q["skew90"] == pytest.approx(-12e-12, abs=0.02e-12)
    assert q["skew270"] == pytest.approx(7e-12, abs=0.02e-12)
    assert q["error"] == pytest.approx(12e-12, abs=0.02e-12)
    q = measure_quadrature(waves((3e-12, -9e-12, 1e-12)))
    assert q["skew180"] == pytest.approx(-9e-12, abs=0.02e-12)
    assert q["error"] == pytest.approx(9e-12, abs=0.02e-12)


def test_swapped_ck90_and_ck270_is_a_large_error():
    w = waves()
    w["ck90"], w["ck270"] = w["ck270"], w["ck90"]
    q = measure_quadrature(w)
    assert q["error"] == pytest.approx(T / 2, abs=0.1e-12)
    assert abs(q["skew90"]) == pytest.approx(T / 2, abs=0.1e-12)


def test_ck180_swapped_with_ck0_shows():
    w = waves()
    w["ck0"], w["ck180"] = w["ck180"], w["ck0"]
    assert measure_quadrature(w)["error"] > 0.4 * T


def test_phases_spaced_for_twice_the_period_show():
    # quarter spacing of 2T on a ring of period T: the phases sit T/8 apart, errors -T/8, -T/4, -3T/8
    q = measure_quadrature(waves(spacing=T / 8))
    assert q["skew90"] == pytest.approx(-T / 8, abs=0.05e-12)
    assert q["skew180"] == pytest.approx(-T / 4, abs=0.05e-12)
    assert q["error"] == pytest.approx(3 * T / 8, abs=0.05e-12)
    # ... and spaced for half the period: T/8, T/4, 3T/8 late, wrapped to -3T/8 for ck270
    q = measure_quadrature(waves(spacing=T / 2))
    assert q["skew90"] == pytest.approx(T / 4, abs=0.05e-12)
    assert q["error"] >= T / 4 - 0.05e-12


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_ck0_at_another_period_fails(factor):
    w = waves()
    w["ck0"] = clock(T * factor, 3e-9)
    with pytest.raises(PhaseError, match="period"):
        measure_quadrature(w)


def test_one_phase_at_another_rate_fails():
    w = waves()
    w["ck180"] = clock(T * 1.01, 3e-9 + T / 2)
    with pytest.raises(PhaseError, match="period"):
        measure_quadrature(w)


def test_missing_clock_fails():
    w = waves()
    del w["ck270"]
    with pytest.raises(PhaseError, match="ck270"):
        dco_phase.clock_edges(GRID, w, VDD / 2, 12e-9)
    edges = dco_phase.clock_edges(GRID, waves(), VDD / 2, 12e-9)
    del edges["ck90"]
    with pytest.raises(PhaseError, match="ck90"):
        dco_phase.quadrature(edges)


@pytest.mark.parametrize("level", [0.0, VDD, 0.8])
def test_flat_clock_fails(level):
    w = waves()
    w["ck90"] = np.full_like(GRID, level)
    with pytest.raises(PhaseError, match="flat"):
        dco_phase.clock_edges(GRID, w, VDD / 2, 12e-9)


def test_clock_that_stops_in_the_window_fails():
    w = waves()
    w["ck180"] = np.where(GRID < 20e-9, w["ck180"], 0.0)
    with pytest.raises(PhaseError):
        measure_quadrature(w)


def test_garbled_values_fail():
    w = waves()
    w["ck0"] = w["ck0"].copy()
    w["ck0"][5000] = np.nan
    with pytest.raises(PhaseError):
        dco_phase.clock_edges(GRID, w, VDD / 2, 12e-9)
    w = waves()
    w["ck0"] = w["ck0"][:-10]
    with pytest.raises(PhaseError):
        dco_phase.clock_edges(GRID, w, VDD / 2, 12e-9)


def test_ring_that_did_not_start_fails():
    # the ring runs only in the last four periods: too few after the settling time
    w = {name: np.where(GRID > T_END - 4.5 * T, v, 0.0) for name, v in waves().items()}
    with pytest.raises(PhaseError, match="too few"):
        measure_quadrature(w)


def test_duty_and_ckdiv_edge():
    w = waves(ckdiv_s=-25e-12, duties=(0.5, 0.42, 0.5, 0.57))
    edges = dco_phase.clock_edges(GRID, w, VDD / 2, 12e-9)
    assert dco_phase.duty_pct(*edges["ck90"], T) == pytest.approx(42.0, abs=0.01)
    assert dco_phase.duty_pct(*edges["ck270"], T) == pytest.approx(57.0, abs=0.01)
    assert dco_phase.duty_pct(*edges["ck0"], T) == pytest.approx(50.0, abs=0.01)
    assert dco_phase.edge_after_s(edges["ck0"][0], edges["ckdiv"][0], T) == pytest.approx(-25e-12, abs=0.02e-12)
    edges = dco_phase.clock_edges(GRID, waves(ckdiv_s=31e-12), VDD / 2, 12e-9)
    assert dco_phase.edge_after_s(edges["ck0"][0], edges["ckdiv"][0], T) == pytest.approx(31e-12, abs=0.02e-12)


def wave_record(w, current_a=1.4e-3):
    return {"time": GRID, **{f"v({name})": v for name, v in w.items()}, "i(vmdco)": np.full_like(GRID, current_a)}


def test_figures_from_a_record():
    out = dco_phase.figures(wave_record(waves((7e-12, 0.0, -12e-12))), VDD)
    assert out["quadrature_error_ps"] == pytest.approx(12.0, abs=0.02)
    assert out["skew90_ps"] == pytest.approx(7.0, abs=0.02)
    assert out["skew270_ps"] == pytest.approx(-12.0, abs=0.02)
    assert out["f_mhz"] == pytest.approx(1e-6 / T, rel=1e-6)
    assert out["idd_dco_ma"] == pytest.approx(1.4, rel=1e-9)
    assert out["ckdiv_after_ck0_ps"] == pytest.approx(-25.0, abs=0.02)
    with pytest.raises(PhaseError, match="backwards"):
        dco_phase.figures(wave_record(waves(), current_a=-1.4e-3), VDD)


def test_unsettled_phases_fail():
    # ck180's skew walks by 12 ps over the window: its halves differ by about 6 ps
    w = waves()
    t0 = 3e-9
    drift = np.interp(GRID, [12e-9, T_END], [0.0, 12e-12])
    shifted = np.interp(GRID - drift, GRID, clock(T, t0 + T / 2))
    w["ck180"] = shifted
    with pytest.raises(PhaseError, match="settled"):
        dco_phase.figures(wave_record(w), VDD)


def test_includes_only_what_the_netlist_lacks(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(".subckt dco_core en band0 band1 ifine iref ck0 ck90 ck180 ck270 ckdiv vdd vss\n.ends\n"
                   ".SUBCKT sa_latch clk inp inn q qb vdd vss\n.ends\n")
    files = dco_phase.includes(net)
    names = [f.rsplit("/", 1)[-1] for f in files]
    assert names[0] == "cells.spice"
    assert "sa_latch.spice" not in names
    assert {"bias_gen.spice", "idac10.spice", "tspc_demux4.spice", "clk_div.spice"} <= set(names)
    net.write_text(".subckt sa_latch clk inp inn q qb vdd vss\n.ends\n")
    with pytest.raises(PhaseError, match="dco_core"):
        dco_phase.includes(net)


def test_deck_wires_the_lane_loads():
    text = dco_phase.netlist(1.8, 30e-9)
    assert "Xsa_d0 ck0 c2p c2n" in text and "Xsa_e270 ck270 c2p c2n" in text
    assert "Xdm_d0 s_d0 ck270 ck180 ckd4" in text and "Xdm_d180 s_d180 ck0 ck180 ckd4" in text
    assert "Xdm_e270 s_e270 ck90 ck180 ckd4" in text
    assert "Xdiv ckdiv en_div ckd4" in text
    assert "vdd_dco 0 dco_core" in text
    # code 512: c9 high, every other bit low; band 1 = B0 + S: band0 high (8 units), band1 low (16 units)
    assert "Vc9 c9 0 1.8" in text and "Vc8 c8 0 0" in text and "Vc0 c0 0 0" in text
    assert "Vband0 band0 0 1.8" in text and "Vband1 band1 0 0" in text
    # on the clocks, only the lane's wires are capacitors: the loads are the real cells
    caps = [line.split() for line in text.splitlines() if line[:1] in "Cc"]
    on_clocks = [c[0] for c in caps if set(c[1:3]) & set(dco_phase.CLOCKS)]
    assert sorted(on_clocks) == sorted(f"Ccw_{name}" for name in dco_phase.CLOCKS)
