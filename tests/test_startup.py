"""Known-answer tests of the start-up bench's measurements (benches/startup.py).

The settling time is fed exponentials of known tau (10 mV of 1.2 V is reached at tau ln 120), a
signal that enters the band, leaves and enters again (the last entry counts), and two pads that
settle at different times in both orders (the later counts). Worst-of and relative errors run in
both orders and signs; missing, short and garbled inputs must fail. The raw-file reader reads a
small written record (tests/cases/startup_raw.txt) and refuses a garbled one.
"""

from pathlib import Path

import numpy as np
import pytest

from benches import startup as su

CASES = Path(__file__).resolve().parent / "cases"
V0 = 1.2
BAND = 0.010


def exp_rise(tau_s, t_end_s=400e-6, step_s=0.1e-6, v0=V0):
    t = np.arange(0.0, t_end_s, step_s)
    return t, v0 * (1.0 - np.exp(-t / tau_s))


@pytest.mark.parametrize("tau", [10e-6, 20e-6, 40e-6])
def test_exponential_settles_at_tau_ln_v0_over_band(tau):
    t, v = exp_rise(tau)
    got = su.settle_time_s(t, [v], V0, BAND)
    assert got == pytest.approx(tau * np.log(V0 / BAND), rel=2e-3)


def test_a_factor_of_two_in_tau_is_seen():
    t, v = exp_rise(20e-6)
    t2, v2 = exp_rise(40e-6)
    a, b = su.settle_time_s(t, [v], V0, BAND), su.settle_time_s(t2, [v2], V0, BAND)
    assert b / a == pytest.approx(2.0, rel=5e-3)


def test_band_entered_left_and_entered_again_counts_the_last_entry():
    t = np.linspace(0.0, 100e-6, 1001)
    v = np.full_like(t, V0 - 0.05)
    v[(t >= 20e-6) & (t < 40e-6)] = V0 - 0.005      # inside from 20 us ...
    v[(t >= 40e-6) & (t < 60e-6)] = V0 + 0.02       # ... out above from 40 us ...
    v[t >= 60e-6] = V0 + 0.002                      # ... inside again from 60 us
    assert su.settle_time_s(t, [v], V0, BAND) == pytest.approx(60e-6, abs=0.11e-6)


def test_two_pads_the_later_one_counts_in_both_orders():
    t, fast = exp_rise(10e-6)
    _, slow = exp_rise(30e-6)
    want = 30e-6 * np.log(V0 / BAND)
    assert su.settle_time_s(t, [fast, slow], V0, BAND) == pytest.approx(want, rel=2e-3)
    assert su.settle_time_s(t, [slow, fast], V0, BAND) == pytest.approx(want, rel=2e-3)


def test_settling_from_above_and_an_already_settled_record():
    t = np.arange(0.0, 200e-6, 0.1e-6)
    above = V0 + 0.5 * np.exp(-t / 10e-6)
    assert su.settle_time_s(t, [above], V0, BAND) == pytest.approx(10e-6 * np.log(0.5 / BAND), rel=2e-3)
    assert su.settle_time_s(t, [np.full_like(t, V0 + 0.001)], V0, BAND) == 0.0


def test_not_settled_at_the_end_fails():
    t, v = exp_rise(100e-6, t_end_s=200e-6)         # 1.2 e^-2 = 162 mV short at the end
    with pytest.raises(su.StartupError, match="not settled"):
        su.settle_time_s(t, [v], V0, BAND)


@pytest.mark.parametrize("case", ["nan", "short", "lengths", "backwards", "none", "band"])
def test_garbled_settling_input_fails(case):
    t, v = exp_rise(10e-6)
    args = {"nan": (t, [np.where(t > 50e-6, np.nan, v)], V0, BAND),
            "short": (t[:1], [v[:1]], V0, BAND),
            "lengths": (t, [v[:-3]], V0, BAND),
            "backwards": (t[::-1], [v], V0, BAND),
            "none": (t, [], V0, BAND),
            "band": (t, [v], V0, 0.0)}[case]
    with pytest.raises(su.StartupError):
        su.settle_time_s(*args)


def test_worst_signed_in_both_orders():
    assert su.worst_signed([-3.0, 2.0]) == -3.0
    assert su.worst_signed([2.0, -3.0]) == -3.0
    assert su.worst_signed([3.0, -2.0]) == 3.0
    assert su.worst_signed([-2.0, 3.0]) == 3.0
    for bad in ([], [1.0, np.nan]):
        with pytest.raises(su.StartupError):
            su.worst_signed(bad)


def test_error_pct_sign_and_size():
    assert su.error_pct(10.5, 10.0) == pytest.approx(5.0)
    assert su.error_pct(9.5, 10.0) == pytest.approx(-5.0)
    assert su.error_pct(-10.5, -10.0) == pytest.approx(5.0)     # an ammeter's sign cancels
    for bad in ((1.0, 0.0), (np.nan, 1.0), (1.0, np.inf)):
        with pytest.raises(su.StartupError):
            su.error_pct(*bad)


def test_value_at_interpolates_and_refuses_outside():
    t = np.array([0.0, 1.0, 3.0])
    assert su.value_at(t, [0.0, 2.0, 6.0], 2.0) == pytest.approx(4.0)
    with pytest.raises(su.StartupError):
        su.value_at(t, [0.0, 2.0, 6.0], 3.5)


def test_first_rise_of_a_flag():
    t = np.arange(10) * 1e-6
    assert su.first_rise_s(t, [0, 0, 0, 1, 1, 0, 1, 1, 1, 1]) == pytest.approx(3e-6)
    assert su.first_rise_s(t, np.zeros(10, int)) is None
    with pytest.raises(su.StartupError):
        su.first_rise_s(t, [0, 2, 0, 0, 0, 0, 0, 0, 0, 0])
    with pytest.raises(su.StartupError):
        su.first_rise_s(t, [0, 1])


def test_nth_rising_edge_of_a_known_clock():
    period = 1e-9
    t = np.arange(0.0, 20e-9, 5e-12)
    v = 0.9 - 0.9 * np.cos(2 * np.pi * t / period)     # rising through 0.9 V at a quarter period, then every period
    first = period / 4
    assert su.nth_rising_edge_s(t, v, 0.9, 1, 0.0) == pytest.approx(first, abs=1e-12)
    assert su.nth_rising_edge_s(t, v, 0.9, 5, 0.0) == pytest.approx(first + 4 * period, abs=1e-12)
    assert su.nth_rising_edge_s(t, v, 0.9, 5, 3e-9) == pytest.approx(first + 7 * period, abs=1e-12)
    with pytest.raises(su.StartupError, match="did not start"):
        su.nth_rising_edge_s(t, np.full_like(t, 1.8), 0.9, 5, 0.0)


def test_echoed_values():
    body = "noise\nvcm_op = 1.2\ni_ctle_op = 4.0e-3\n"
    assert su.echoed(body, ["vcm_op", "i_ctle_op"]) == {"vcm_op": 1.2, "i_ctle_op": 4.0e-3}
    for bad in ("vcm_op = 1.2\n", "vcm_op = 1.2\nvcm_op = 1.3\ni_ctle_op = 1\n",
                "vcm_op = abc\ni_ctle_op = 1\n", "vcm_op = nan\ni_ctle_op = 1\n"):
        with pytest.raises(su.StartupError):
            su.echoed(bad, ["vcm_op", "i_ctle_op"])


def test_raw_record_read_and_state_interpolated():
    names, types, data = su.read_raw_ascii(CASES / "startup_raw.txt")
    assert names == ["time", "v(xa.n1)", "vdd", "i(vdd)"]
    assert types == ["time", "voltage", "voltage", "current"]
    assert data.shape == (3, 4)
    state = su.state_at(names, types, data, 2e-6)
    assert state == pytest.approx({"xa.n1": 4.0, "vdd": 1.8})
    assert su.ic_lines(state, skip={"vdd"}) == [".ic v(xa.n1)=4"]
    with pytest.raises(su.StartupError):
        su.state_at(names, types, data, 4e-6)


def test_garbled_raw_record_fails(tmp_path):
    text = (CASES / "startup_raw.txt").read_text()
    for bad in (text.replace("No. Points: 3", "No. Points: 4"), text.replace("6.000000000000000e+00", "x"),
                text.replace("Values:", "Valuez:"), ""):
        path = tmp_path / "bad.raw"
        path.write_text(bad)
        with pytest.raises(su.StartupError):
            su.read_raw_ascii(path)
    with pytest.raises(FileNotFoundError):
        su.read_raw_ascii(tmp_path / "missing.raw")


def test_enable_edges_are_centred_and_dc_levels():
    text = su.enable_pwl(1.8, 10e-6, 20e-6, dc_high=False)
    assert text.startswith("dc 0 PWL(")
    pts = [float(x) for x in text[text.index("(") + 1:-1].split()]
    times, volts = pts[0::2], pts[1::2]
    assert volts == [0, 0, 1.8, 1.8, 0]
    assert (times[1] + times[2]) / 2 == pytest.approx(10e-6)
    assert (times[3] + times[4]) / 2 == pytest.approx(20e-6)
    assert times[2] - times[1] == pytest.approx(su.EDGE_S)
    assert su.enable_pwl(1.71, 5e-6).startswith("dc 1.71 PWL(")
    assert su.ramp_pwl(1.89) == f"dc 1.89 PWL(0 0 {su.T_RAMP_S:.6e} 1.89)"


def test_t_start_is_the_register_default_in_ticks_of_320_ns():
    from model import registers
    assert su.t_start_s() == pytest.approx(registers.DEFAULTS["T_START"] * 320e-9)


def test_dco_netlist_ramps_the_levels_and_adds_the_ammeters():
    text = su.dco_netlist(1.8, "dc 1.8", "dc 0")
    lines = text.splitlines()
    assert f"Vdd vdd 0 {su.ramp_pwl(1.8)}" in lines
    assert f"Vc9 c9 0 {su.ramp_pwl(1.8)}" in lines           # code 1023: every bit high
    assert f"Vband1 band1 0 {su.ramp_pwl(1.8)}" in lines     # band 3
    assert "Xbias en_bias nbias iref_dco_b iref_dac_b vdd 0 bias_gen" in lines
    assert any(line.startswith("Vm_dac iref_dac_b iref_dac 0") for line in lines)
    assert any(line.startswith("Vm_dco iref_dco_b iref_dco 0") for line in lines)
    flat = su.dco_netlist(1.71, "dc 1.71", "dc 0", ramp=False)
    assert "Vdd vdd 0 dc 1.71" in flat.splitlines()


def front_wave(tau_s, t_start):
    """A synthetic run A: pads rising with tau_s from START's entry (padn 1 mV low), the CTLE's
    current and common modes at their operating values once the pads pass 1 V."""
    t = np.arange(0.0, su.T_RAMP_S + t_start + su.T_AFTER_S, 0.1e-6)
    x = np.clip(t - su.T_RAMP_S, 0.0, None)
    pad = V0 * (1 - np.exp(-x / tau_s))
    ready = pad > 1.0
    return {"time": t, "v(padp)": pad, "v(padn)": pad - 0.001, "v(xterm.vcm)": np.full_like(t, V0),
            "v(c1p)": np.where(ready, 1.31, 1.8), "v(c1n)": np.where(ready, 1.29, 1.8),
            "v(c2p)": np.where(ready, 1.30, 1.8), "v(c2n)": np.where(ready, 1.30, 1.8),
            "i(vdd_ctle)": np.where(ready, -4e-3, 0.0), "i(vdd_term)": np.full_like(t, -20e-6)}


def test_frontend_figures_on_a_known_wave():
    t_start = 200e-6
    ops = {"vcm_op": V0, "i_ctle_op": 4e-3, "cm1_op": 1.30, "cm2_op": 1.295, "i_term_op": 20e-6,
           "vcm_fast": V0 + 0.002, "i_term_fast": 10.02e-3}
    f = su.frontend_figures(front_wave(20e-6, t_start), ops, t_start)
    want = 20e-6 * np.log(V0 / (BAND - 0.001))                  # padn, 1 mV low, enters last
    assert f["pads_settle_start_us"] == pytest.approx(want * 1e6, rel=5e-3)
    assert f["pads_settle_us"] == pytest.approx((want + su.T_RAMP_S) * 1e6, rel=5e-3)
    assert f["t_start_margin_us"] == pytest.approx((t_start - want) * 1e6, rel=5e-3)
    assert f["vcm_fast_mv"] == pytest.approx(2.0)
    assert f["en_fast_ma"] == pytest.approx(10.0)
    assert f["ctle_tail_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert f["ctle_cm_error_mv"] == pytest.approx(5.0)         # stage 2: 1.300 against 1.295
    assert f["pads_end_mv"] == pytest.approx(-1.0, abs=0.05)   # padn 1 mV low, plus the tail of e^-21
    # a t_start shorter than the settling gives a negative margin
    f = su.frontend_figures(front_wave(20e-6, 80e-6), ops, 80e-6)
    assert f["t_start_margin_us"] == pytest.approx((80e-6 - want) * 1e6, rel=5e-3)
    assert f["t_start_margin_us"] < -10
