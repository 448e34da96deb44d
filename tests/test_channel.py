"""Tests of model/channel.py: the two channels' loss and pulse in ngspice, the writer's arithmetic,
and the measurement helpers on signals with known answers and on garbled input.

Each ngspice run is one thread (`set num_threads=1` in the deck and its .spiceinit) in its own folder
under build/test_channel/. A check that can't run (no ngspice, output that can't be parsed) fails.
"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import channel as ch  # noqa: E402

RUNS = ROOT / "build" / "test_channel"
KEYS = ("short", "long")

# Pulse agreement, ngspice transient against the inverse FFT of ngspice's S21 (same circuit):
PEAK_TOL = 0.03  # peak within 3 %
RMS_TOL = 0.02  # rms difference under 2 % of the peak
T_PEAK_TOL_S = 20e-12  # peak time within 20 ps


# --- (a) |S21| at 625 MHz from ngspice .ac ------------------------------------------------------


@pytest.mark.parametrize("key", KEYS)
def test_s21_at_625mhz_in_tolerance(key):
    f, s21, leak = ch.measure_s21(key, "lin 1 625meg 625meg", RUNS / f"ac625_{key}")
    assert f.shape == (1,) and f[0] == pytest.approx(625e6)
    loss_db = float(ch.db20(s21)[0])
    assert abs(loss_db - ch.LOSS_TARGET_DB[key]) <= ch.LOSS_TOLERANCE_DB[key], loss_db
    # aimed at the centre: the fit's rounding leaves well under a tenth of the tolerance
    assert abs(loss_db - ch.LOSS_TARGET_DB[key]) <= 0.05
    # the two sides are the same line: no differential-to-common conversion
    assert abs(leak[0]) <= 1e-9 * abs(s21[0])
    # the Python nodal solve of the same element list agrees with ngspice
    assert ch.loss_db_at_spec(ch.CHANNELS[key]) == pytest.approx(loss_db, abs=0.01)


@pytest.mark.parametrize("key", KEYS)
def test_loss_rises_smoothly_with_frequency(key):
    f, s21, _ = ch.measure_s21(key, "dec 20 10meg 3g", RUNS / f"acdec_{key}")
    loss = -ch.db20(s21)
    assert np.all(np.diff(loss) > 0), "loss must rise monotonically from 10 MHz to 3 GHz"
    # skin plus dielectric above 100 MHz: loss in dB grows like f^0.3 to f^1.6 (the DC loss, the
    # ladder's cut-off), and that exponent moves smoothly, with no step from one point to the next
    hi = f >= 100e6
    slope = np.diff(np.log10(loss[hi])) / np.diff(np.log10(f[hi]))
    assert np.all((slope > 0.3) & (slope < 1.6)), slope
    assert np.all(np.abs(np.diff(slope)) < 0.1), slope


# --- (b) pulse from a transient against the inverse FFT of S21 -----------------------------------


@pytest.mark.parametrize("key", KEYS)
def test_pulse_matches_ifft_of_s21(key):
    f, s21, _ = ch.measure_s21(key, ch.s21_sweep_for_pulse(df_hz=10e6, f_max_hz=10e9),
                               RUNS / f"acfine_{key}")
    t, v_tran = ch.measure_pulse(key, RUNS / f"pulse_{key}", t_stop_s=25e-9, t_step_s=4e-12)
    t_f, v_f = ch.pulse_from_s21(f, s21, t_delay_s=1e-9)
    v_fft = np.interp(t, t_f, v_f)
    diff = ch.compare_pulses(t, v_fft, v_tran)
    assert diff.within(PEAK_TOL, RMS_TOL, T_PEAK_TOL_S) == [], diff
    # the pulse arrives after the channel's delay, the long one later and lower
    t_peak = t[np.argmax(v_tran)]
    assert 1e-9 + ch.CHANNELS[key].delay_s < t_peak < 1e-9 + ch.CHANNELS[key].delay_s + 2e-9
    # the comparison is tight enough to catch twice the loss, a swapped sign or a reversed phase
    for wrong in (s21 * np.abs(s21), -s21, np.conj(s21)):
        t_w, v_w = ch.pulse_from_s21(f, wrong, t_delay_s=1e-9)
        bad = ch.compare_pulses(t, np.interp(t, t_w, v_w), v_tran)
        assert bad.within(PEAK_TOL, RMS_TOL, T_PEAK_TOL_S) != [], bad


# --- (c) the writer's arithmetic -----------------------------------------------------------------


def parse_subckt(text):
    """Element name -> (node1, node2, value) from a written subcircuit."""
    elements = {}
    for line in text.splitlines():
        if not line or line[0] in "*." or line.startswith("+"):
            continue
        name, n1, n2, value = line.split()
        assert name not in elements, f"duplicate element {name}"
        elements[name] = (n1, n2, float(value))
    return elements


LOSSLESS = ch.LineType("lossless test line", l_h_per_m=300e-9, c_f_per_m=120e-12,
                       r_dc_ohm_per_m=0.0, k_skin_ohm_per_m_rthz=0.0, tan_delta=0.0)


def test_lossless_ladder_delay_and_impedance():
    line = ch.Line(LOSSLESS, 0.2)  # 0.2 m x 6 ns/m = 1.2 ns: ceil(1.2 ns / 35 ps) = 35 sections
    test_channel = ch.Channel("channel_short", (line,), c_pad_f=1e-18)
    els = parse_subckt(ch.subckt_text("short", channels={"short": test_channel}))
    n = line.sections
    assert n == 35
    l_sec = [v for k, (_, _, v) in els.items() if k.startswith("Lp")]
    c_sec = [v for k, (_, _, v) in els.items() if k.startswith("Cp") and "pad" not in k]
    assert len(l_sec) == len(c_sec) == n
    assert not [k for k in els if k.startswith("R")], "a lossless line has no resistors"
    assert n * math.sqrt(l_sec[0] * c_sec[0]) == pytest.approx(0.2 * 6e-9, rel=1e-5)
    assert math.sqrt(l_sec[0] / c_sec[0]) == pytest.approx(50.0, rel=1e-5)
    # and in a solve: matched, |S21| = 1 and the phase slope is the delay at low frequency
    f = np.array([99e6, 101e6])
    s21 = ch.s21_nodal(ch.side_elements(test_channel, "p"), f)
    assert np.abs(s21) == pytest.approx(1.0, abs=1e-3)
    group_delay = -np.diff(np.unwrap(np.angle(s21)))[0] / (2 * math.pi * np.diff(f)[0])
    assert group_delay == pytest.approx(1.2e-9, rel=0.01)


def test_skin_and_dielectric_branches_follow_sqrt_f_and_f():
    text = ch.subckt_text("long")
    els = parse_subckt(text)
    line = ch.CHANNELS["long"].route[0]
    sec_len = line.length_m / line.sections
    kind = line.kind
    rs = [els[f"Rp0_0s{k}"][2] for k in range(1, 5)]
    ls = [els[f"Lp0_0s{k}"][2] for k in range(1, 5)]
    rd = [els[f"Rp0_0d{k}"][2] for k in range(1, 5)]
    cd = [els[f"Cp0_0d{k}"][2] for k in range(1, 5)]
    assert els["Rp0_0dc"][2] == pytest.approx(kind.r_dc_ohm_per_m * sec_len, rel=1e-5)
    f = np.geomspace(10e6, 5e9, 300)
    w = 2 * np.pi * f
    z_skin = sum(1 / (1 / r + 1 / (1j * w * l)) for r, l in zip(rs, ls))
    r_per_m = z_skin.real / sec_len
    assert r_per_m / (kind.k_skin_ohm_per_m_rthz * np.sqrt(f)) == pytest.approx(1, abs=0.025)
    y_diel = sum(1 / (r + 1 / (1j * w * c)) for r, c in zip(rd, cd))
    g_per_m = y_diel.real / sec_len
    assert g_per_m / (w * kind.c_f_per_m * kind.tan_delta) == pytest.approx(1, abs=0.035)
    # the line's capacitance is C' at 625 MHz, so its impedance there is sqrt(L'/C') = 50 ohm
    w0 = 2 * np.pi * 625e6
    c_total = els["Cp0_0"][2] + sum((1 / (r + 1 / (1j * w0 * c))).imag / w0 for r, c in zip(rd, cd))
    assert c_total == pytest.approx(kind.c_f_per_m * sec_len, rel=1e-4)
    assert els["Lp0_0"][2] == pytest.approx(kind.l_h_per_m * sec_len, rel=1e-5)


def test_rounded_branch_tables_and_their_fit():
    f = np.geomspace(10e6, 5e9, 1000)
    assert ch.branch_shape(f, ch.SKIN_BRANCHES) / np.sqrt(f / 1e9) == pytest.approx(1, abs=0.025)
    assert ch.branch_shape(f, ch.DIELECTRIC_BRANCHES) / (f / 1e9) == pytest.approx(1, abs=0.035)
    for exponent, table in ((0.5, ch.SKIN_BRANCHES), (1.0, ch.DIELECTRIC_BRANCHES)):
        fitted, worst = ch.fit_branch_table(exponent, 4)
        assert worst < 0.03
        for (f_k, w_k), (f_fit, w_fit) in zip(table, fitted):
            assert f_k == pytest.approx(f_fit, rel=0.02) and w_k == pytest.approx(w_fit, rel=0.03)
    # one branch cannot hold sqrt(f) over 2.7 decades: the fit says so
    assert ch.fit_branch_table(0.5, 1)[1] > 0.3
    with pytest.raises(ValueError):
        ch.fit_branch_table(0.5, 4, f_lo_hz=5e9, f_hi_hz=10e6)


def test_loss_scales_are_the_fit():
    board, package = ch.fit_loss_scales()
    assert ch.BOARD_LOSS_SCALE == pytest.approx(board, rel=0.005)
    assert ch.PACKAGE_LOSS_SCALE == pytest.approx(package, rel=0.005)


def test_channels_structure_and_budgets():
    for key, expect_delay in (("short", (0.3e-9, 0.5e-9)), ("long", (1.5e-9, 2.0e-9))):
        c = ch.CHANNELS[key]
        assert expect_delay[0] < c.delay_s < expect_delay[1]
        assert c.sections <= 60
        text = ch.subckt_text(key)
        first = text.splitlines()[0]
        assert first.startswith("*") and "generated" in first and "python3 -m model.channel" in first
        assert f".subckt channel_{key} txp txn rxp rxn" in text
        els = parse_subckt(text)
        for side in "pn":
            pads = {k: v for k, v in els.items() if k in (f"C{side}padtx", f"C{side}padrx")}
            assert sorted(n for n1, n2, _ in pads.values() for n in (n1, n2)) == sorted(
                ["0", "0", f"tx{side}", f"rx{side}"])
            assert all(v == pytest.approx(200e-15) for _, _, v in pads.values())
            blocks = [v for k, v in els.items() if k.startswith(f"C{side}") and k.endswith("blk")]
            assert len(blocks) == 1 and blocks[0][2] == pytest.approx(100e-9)
            assert "0" not in blocks[0][:2]
        # p and n are the same line, element for element
        vals = lambda s: sorted(v for k, (_, _, v) in els.items() if k[1] == s)
        assert vals("p") == vals("n")


def test_cli_writes_both_files(tmp_path):
    out = tmp_path / "gen"
    proc = subprocess.run([sys.executable, "-m", "model.channel", "--out", str(out)], cwd=ROOT,
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    for key in KEYS:
        assert (out / f"channel_{key}.spice").read_text() == ch.subckt_text(key)
    proc = subprocess.run([sys.executable, "-m", "model.channel"], cwd=ROOT, capture_output=True,
                          text=True)
    assert proc.returncode != 0


def test_garbled_channel_inputs_raise():
    with pytest.raises(ValueError):
        ch.Line(ch.FR4_STRIPLINE, -0.05)
    with pytest.raises(ValueError):
        ch.Line(ch.FR4_STRIPLINE, float("nan"))
    with pytest.raises(KeyError):
        ch.channel("medium")
    with pytest.raises(KeyError):
        ch.subckt_text("channel_medium")
    with pytest.raises(KeyError):
        ch.ac_deck("medium", "lin 1 625meg 625meg")
    with pytest.raises(ValueError):
        ch.LineType("bad", l_h_per_m=-1e-9, c_f_per_m=1e-10, r_dc_ohm_per_m=0,
                    k_skin_ohm_per_m_rthz=0, tan_delta=0)
    with pytest.raises(ValueError):
        ch.LineType("bad", l_h_per_m=3e-7, c_f_per_m=1e-10, r_dc_ohm_per_m=-1,
                    k_skin_ohm_per_m_rthz=0, tan_delta=0)
    with pytest.raises(ValueError):
        ch.FR4_STRIPLINE.with_loss_scale(0)
    with pytest.raises(ValueError):  # a loss tangent so large that the shunt C would go negative
        ch.section_elements(ch.FR4_STRIPLINE.with_loss_scale(200), 1e-3, "x", "a", "b")
    with pytest.raises(ValueError):
        ch.Connector(l_h=-1e-9, c_f=1e-12)
    with pytest.raises(ValueError):
        ch.side_elements(ch.CHANNELS["short"], "q")


# --- measurement helpers: known answers and garbled input --------------------------------------


def test_s21_from_ac_known_answers():
    vs = np.array([1.0, 2.0, 1j])
    assert ch.s21_from_ac(vs / 2, vs) == pytest.approx([1, 1, 1])  # matched through: S21 = 1
    assert ch.s21_from_ac(vs / 4, vs) == pytest.approx([0.5, 0.5, 0.5])  # half: -6.02 dB
    assert ch.s21_from_ac(-vs / 2, vs) == pytest.approx([-1, -1, -1])  # sign kept
    assert ch.s21_from_ac(vs, vs / 2) == pytest.approx([4, 4, 4])  # arguments in order
    assert ch.db20([0.5, 2.0]) == pytest.approx([-6.0206, 6.0206], abs=1e-4)


def test_s21_from_ac_garbled_inputs_raise():
    for load, src in (([0.5], [0.0]), ([0.5, 0.5], [1.0]), ([np.nan], [1.0]), ([], []),
                      ([[0.5]], [[1.0]])):
        with pytest.raises(ValueError):
            ch.s21_from_ac(load, src)
    with pytest.raises(ValueError):
        ch.db20([0.0])


DF = 10e6
F_GRID = DF * np.arange(1, 5001)  # 10 MHz to 50 GHz: the trapezoid's ripple from the cut is < 1 %


def test_pulse_from_s21_through_is_the_driver_pulse_halved():
    t, v = ch.pulse_from_s21(F_GRID, np.ones_like(F_GRID, dtype=complex), t_delay_s=1e-9)
    expect = ch.trapezoid_pulse_v(t, t_delay_s=1e-9) / 2
    assert np.max(np.abs(v - expect)) < 0.005  # under 1 % of the 0.5 V peak
    assert np.max(v) == pytest.approx(0.5, abs=0.005)


def test_pulse_from_s21_gain_and_delay():
    s21 = 0.5 * np.exp(-2j * np.pi * F_GRID * 2e-9)  # -6 dB and 2 ns
    t, v = ch.pulse_from_s21(F_GRID, s21, t_delay_s=1e-9)
    expect = ch.trapezoid_pulse_v(t, t_delay_s=3e-9) / 4
    assert np.max(np.abs(v - expect)) < 0.0025
    assert t[np.argmax(v)] == pytest.approx(3e-9 + 0.475e-9, abs=0.4e-9)
    t, v_neg = ch.pulse_from_s21(F_GRID, -s21, t_delay_s=1e-9)
    assert v_neg == pytest.approx(-v, abs=1e-12)


def test_pulse_from_s21_rc_lowpass_known_answer():
    tau = 100e-12
    s21 = 1 / (1 + 2j * np.pi * F_GRID * tau)
    t, v = ch.pulse_from_s21(F_GRID, s21, t_delay_s=1e-9, s21_dc=1.0)
    # the trapezoid through an RC: ramps r(t) = t - tau (1 - exp(-t / tau)) added and taken away
    ramp = lambda x: np.where(x > 0, x - tau * (1 - np.exp(-np.clip(x, 0, None) / tau)), 0.0)
    x = t - 1e-9
    te, tb = ch.T_EDGE_S, ch.T_BIT_S
    expect = 0.5 * (ramp(x) - ramp(x - te) - ramp(x - tb) + ramp(x - tb - te)) / te
    assert np.max(np.abs(v - expect)) < 0.002
    # a reversed phase (anti-causal filter) is far from it
    t, v_rev = ch.pulse_from_s21(F_GRID, np.conj(s21), t_delay_s=1e-9, s21_dc=1.0)
    assert np.max(np.abs(v_rev - expect)) > 0.05


def test_pulse_from_s21_garbled_inputs_raise():
    ones = np.ones(F_GRID.size, dtype=complex)
    bad_cases = [
        dict(f_hz=F_GRID + 1e6, s21=ones),  # grid not df, 2 df, ...
        dict(f_hz=np.r_[F_GRID[:-1], 20e9], s21=ones),  # not uniform
        dict(f_hz=F_GRID, s21=ones[:-1]),  # lengths differ
        dict(f_hz=F_GRID, s21=np.r_[ones[:-1], np.nan]),  # NaN
        dict(f_hz=F_GRID[:4], s21=ones[:4]),  # too few points
        dict(f_hz=F_GRID, s21=ones, t_bit_s=-800e-12),
        dict(f_hz=F_GRID, s21=ones, t_delay_s=60e-9),  # does not fit in the 100 ns window
    ]
    for case in bad_cases:
        with pytest.raises(ValueError):
            ch.pulse_from_s21(**case)


T_GRID = np.arange(0, 4e-9, 2e-12)


def gaussian(t0, amp=1.0, sigma=100e-12):
    return amp * np.exp(-0.5 * ((T_GRID - t0) / sigma) ** 2)


def test_compare_pulses_known_answers_both_orders():
    a = gaussian(1.5e-9)
    same = ch.compare_pulses(T_GRID, a, a)
    assert (same.peak_error, same.rms_error, same.peak_time_error_s) == (0, 0, 0)
    assert same.within() == []
    double = ch.compare_pulses(T_GRID, a, 2 * a)
    assert double.peak_error == pytest.approx(1.0, abs=1e-9)
    assert double.rms_error == pytest.approx(np.sqrt(np.mean(a ** 2)), rel=1e-9)
    half = ch.compare_pulses(T_GRID, 2 * a, a)
    assert half.peak_error == pytest.approx(-0.5, abs=1e-9)
    flipped = ch.compare_pulses(T_GRID, a, -a)
    assert flipped.peak_error == pytest.approx(-2.0, abs=1e-9)
    assert "peak" in flipped.within() and "rms" in flipped.within()
    late = ch.compare_pulses(T_GRID, a, gaussian(1.5e-9 + 13e-12))  # 13 ps on a 2 ps grid
    assert late.peak_time_error_s == pytest.approx(13e-12, abs=0.3e-12)
    early = ch.compare_pulses(T_GRID, gaussian(1.5e-9 + 13e-12), a)
    assert early.peak_time_error_s == pytest.approx(-13e-12, abs=0.3e-12)


def test_pulse_diff_within_names_each_missed_limit():
    assert ch.PulseDiff(0.04, 0.0, 0.0).within() == ["peak"]
    assert ch.PulseDiff(-0.04, 0.0, 0.0).within() == ["peak"]
    assert ch.PulseDiff(0.0, 0.03, 0.0).within() == ["rms"]
    assert ch.PulseDiff(0.0, 0.0, -25e-12).within() == ["peak_time"]
    assert ch.PulseDiff(0.0, 0.0, 25e-12).within() == ["peak_time"]
    assert ch.PulseDiff(0.029, 0.019, 19e-12).within() == []
    assert ch.PulseDiff(float("nan"), 0.0, 0.0).within() == ["peak"]


def test_compare_pulses_garbled_inputs_raise():
    a = gaussian(1.5e-9)
    for t, p, q in ((T_GRID, a, a[:-1]), (T_GRID[:-1], a, a), (T_GRID, a, np.r_[a[:-1], np.nan]),
                    (T_GRID[::-1], a, a), (T_GRID, np.zeros_like(a), a), ([], [], [])):
        with pytest.raises(ValueError):
            ch.compare_pulses(t, p, q)


def test_read_wrdata_known_file_and_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency v(a) v(a) v(b) v(b)\n"
                    " 1.0e+09 0.5 -0.25 1.0 0.0\n"
                    " 2.0e+09 0.25 0.5 1.0 0.0\n")
    f, (va, vb) = ch.read_wrdata(good, n_complex=2)
    assert f == pytest.approx([1e9, 2e9])
    assert va == pytest.approx([0.5 - 0.25j, 0.25 + 0.5j])
    assert vb == pytest.approx([1, 1])
    t, vecs = ch.read_wrdata(good, n_real=4)
    assert vecs[1] == pytest.approx([-0.25, 0.5])
    bad = tmp_path / "bad.txt"
    for body in (" f v\n", " f v v\n 1.0 0.5\n", " f v v\n 1.0 0.5 abc\n", " f v v\n 1.0 nan 0\n"):
        bad.write_text(body)
        with pytest.raises(ValueError):
            ch.read_wrdata(bad, n_complex=1)
    with pytest.raises(ValueError):
        ch.read_wrdata(good, n_complex=1)  # wrong column count
    with pytest.raises(ValueError):
        ch.read_wrdata(good, n_complex=2, n_real=4)
    with pytest.raises(FileNotFoundError):
        ch.read_wrdata(tmp_path / "missing.txt", n_complex=1)


def test_run_ngspice_fails_loudly():
    with pytest.raises(RuntimeError):
        ch.run_ngspice("* broken deck\n.include no_such_file.spice\nR1 a 0 1k\n.control\n"
                       "set num_threads=1\nop\n.endc\n.end\n", RUNS / "broken_deck")
    with pytest.raises(RuntimeError):
        ch.run_ngspice("* no such model\nX1 a 0 nosuchsubckt\n.control\nset num_threads=1\nop\n.endc\n"
                       ".end\n", RUNS / "missing_subckt")


def test_run_ngspice_missing_binary_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(FileNotFoundError):
        ch.run_ngspice("* anything\n.end\n", RUNS / "no_binary")
