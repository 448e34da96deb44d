"""Known-answer tests of benches/dco_session.py, the one-session measurement of dco_range and dac_steps."""

import numpy as np
import pytest

from benches import dco_curve, dco_session as ds


def square(t_s, f_hz, delay_s=0.0, vdd=1.8):
    """A clock of frequency f_hz whose rising edges fall at delay_s + k / f_hz."""
    phase = ((t_s - delay_s) * f_hz) % 1.0
    return np.where(phase < 0.5, vdd, 0.0)


def test_window_counts_as_many_periods_as_dco_curve_and_starts_on_the_grid():
    for band in range(4):
        floor = 0.85 * dco_curve.BAND_FLOOR_HZ[band]
        window = ds.tstop_for(band) - ds.t_from_for(band)
        assert window == pytest.approx((dco_curve.PERIODS + 1) / floor, abs=dco_curve.T_STEP_S)
        assert ds.t_from_for(band) == pytest.approx(ds.SETTLE_PERIODS / floor)
        steps = ds.tstop_for(band) / dco_curve.T_STEP_S
        assert steps == pytest.approx(round(steps), abs=1e-6)
        # dco_curve's run less its 20 ns of settling after the en edge, plus the periods skipped here
        old = dco_curve.tstop_for(band) - dco_curve.T_SETTLE_S + ds.t_from_for(band)
        assert ds.tstop_for(band) == pytest.approx(old, abs=dco_curve.T_STEP_S)


def test_netlist_holds_en_high_starts_the_ring_from_reset_and_keeps_the_rest(monkeypatch):
    text = ds.netlist(1.71)
    en = [line for line in text.splitlines() if line.startswith("Ven_dco")]
    assert en == ["Ven_dco en_dco 0 dc 1.71"]
    assert "pwl" not in text
    ic = [line for line in text.splitlines() if line.startswith(".ic")]
    assert ic == [".ic " + " ".join(f"v(xdco.op{k})=0 v(xdco.on{k})=1.71" for k in range(1, 5))]
    rest = [line for line in dco_curve.netlist(1.71).splitlines() if not line.startswith("Ven_dco")]
    assert [line for line in text.splitlines() if not line.startswith(("Ven_dco", ".ic"))] == rest
    monkeypatch.setattr(dco_curve, "netlist", lambda vdd_v: "Vdd vdd 0 1.8\n")
    with pytest.raises(dco_curve.DcoCurveError):
        ds.netlist(1.8)


def test_deck_one_session_ops_then_transients(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/x/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/x/cells.spice")
    stops = {(0, 0): ds.tstop_for(0), (3, 1023): ds.tstop_for(3)}
    text = ds.deck(1.8, [(1, 7), (1, 8)], [(0, 0), (3, 1023)], stops)
    assert text.count("\nop\n") == 2 and text.count("\ntran ") == 2
    assert text.index("dac_b1_c8") < text.index("tran ")
    assert f"tran 1.000e-11 {ds.tstop_for(3):.4e}" in text
    assert "wrdata tran_b3_c1023.dat v(ck0) v(ck90)" in text
    assert text.count(".include") == 2 and text.count("quit") == 1


def test_an_ignored_start_state_fails(tmp_path):
    (tmp_path / "s.log").write_text("dac_b0_c0 = 1e-10\n")
    (tmp_path / "s.err").write_text("Note: Starting dynamic gmin stepping\n")
    ds.check_log(tmp_path, "s")
    (tmp_path / "s.err").write_text("Warning : IC on non-existent node - xdco.op1, ignored\n")
    with pytest.raises(dco_curve.DcoCurveError, match="start state"):
        ds.check_log(tmp_path, "s")
    (tmp_path / "s.err").unlink()
    with pytest.raises(FileNotFoundError):
        ds.check_log(tmp_path, "s")


def test_frequency_and_quarter_lag_known_answer():
    t = np.arange(0, ds.tstop_for(1), 1e-12)
    f = 900e6
    v0, v90 = square(t, f), square(t, f, 0.25 / f)
    assert ds.quarter_lag(t, v0, v90, 0.9, ds.t_from_for(1)) == pytest.approx(0.25, abs=0.01)
    assert ds.frequency_hz(t, v0, v90, 1.8, 1) == pytest.approx(f, rel=1e-4)
    # half the frequency reads half, not the same
    assert ds.frequency_hz(t, square(t, f / 2), square(t, f / 2, 0.5 / f), 1.8, 1) == pytest.approx(f / 2, rel=1e-4)


def test_the_other_mode_and_a_swapped_pair_fail():
    t = np.arange(0, ds.tstop_for(2), 1e-12)
    f = 2.1e9                        # a ring in its third mode: ck90 three quarters of a period after ck0
    with pytest.raises(dco_curve.DcoCurveError, match="fundamental mode"):
        ds.frequency_hz(t, square(t, f), square(t, f, 0.75 / f), 1.8, 2)
    f = 700e6                        # ck0 and ck90 swapped: ck90 leads by a quarter, i.e. lags by 0.75
    with pytest.raises(dco_curve.DcoCurveError, match="fundamental mode"):
        ds.frequency_hz(t, square(t, f, 0.25 / f), square(t, f), 1.8, 2)


def test_a_ring_that_stopped_or_runs_slow_is_too_few_periods():
    t = np.arange(0, ds.tstop_for(0), 1e-12)
    with pytest.raises(dco_curve.TooFewPeriods):
        ds.frequency_hz(t, np.full(t.size, 1.8), np.zeros(t.size), 1.8, 0)
    f = 0.5 * dco_curve.BAND_FLOOR_HZ[0]
    with pytest.raises(dco_curve.TooFewPeriods):
        ds.frequency_hz(t, square(t, f), square(t, f, 0.25 / f), 1.8, 0)


def test_unsettled_ring_fails():
    t = np.arange(0, ds.tstop_for(3), 1e-12)
    f = 900e6 * (1 + 0.01 * t / t[-1])          # 1 % of drift over the run
    phase = np.cumsum(f) * 1e-12
    v0 = np.where(phase % 1.0 < 0.5, 1.8, 0.0)
    v90 = np.where((phase - 0.25) % 1.0 < 0.5, 1.8, 0.0)
    with pytest.raises(dco_curve.DcoCurveError, match="not settled"):
        ds.frequency_hz(t, v0, v90, 1.8, 3)


def test_wave_file_missing_garbled_or_of_another_kind_fails(tmp_path):
    with pytest.raises(dco_curve.DcoCurveError):
        ds.read_wave(tmp_path / "none.dat")
    rows = "".join(f" {k * 1e-11:.8e} {0.9:.8e} {0.1:.8e}\n" for k in range(20))
    good = tmp_path / "good.dat"
    good.write_text(" time v(ck0) v(ck90)\n" + rows)
    t, v0, v90 = ds.read_wave(good)
    assert t.size == 20 and v0[0] == pytest.approx(0.9) and v90[0] == pytest.approx(0.1)
    for name, text in (("one.dat", " time v(ck0)\n" + rows), ("swap.dat", " time v(ck90) v(ck0)\n" + rows),
                       ("bad.dat", " time v(ck0) v(ck90)\n" + rows.replace("9.0", "9.x", 1)),
                       ("short.dat", " time v(ck0) v(ck90)\n" + rows[:60]),
                       ("nan.dat", " time v(ck0) v(ck90)\n 0.0 nan 0.1\n" + rows)):
        (tmp_path / name).write_text(text)
        with pytest.raises(dco_curve.DcoCurveError):
            ds.read_wave(tmp_path / name)


def test_a_point_named_twice_or_a_wrong_code_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(dco_curve.DcoCurveError, match="twice"):
        ds.measure(tmp_path, (), [(0, 0), (0, 0)])
    with pytest.raises(dco_curve.DcoCurveError):
        ds.measure(tmp_path, (), [(4, 0)])
    with pytest.raises(dco_curve.DcoCurveError):
        ds.measure(tmp_path, [(0, 1024)], ())
