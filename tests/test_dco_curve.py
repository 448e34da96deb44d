"""Known-answer tests of the DCO measurement library's arithmetic (benches/dco_curve.py)."""

import re
from pathlib import Path

import numpy as np
import pytest

from benches import dco_curve as dc
from benches import lane


def clock(f_hz, t_stop_s, step_s=10e-12, vdd=1.8, edge_s=60e-12, jitter_steps=True, start_s=0.0):
    """A trapezoid clock of frequency f_hz sampled on an uneven time grid; rising edges centred at
    start_s + k/f (the crossing of vdd/2)."""
    rng = np.random.default_rng(7)
    steps = step_s * (0.3 + 0.7 * rng.random(int(2 * t_stop_s / step_s))) if jitter_steps else \
        np.full(int(t_stop_s / step_s) + 1, step_s)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t <= t_stop_s]
    period = 1 / f_hz
    phase = ((t - start_s) % period) / period          # 0 at a rising crossing
    half_edge = edge_s / 2 / period
    v = np.where(phase < half_edge, 0.5 + phase / (2 * half_edge),
        np.where(phase < 0.5 - half_edge, 1.0,
        np.where(phase < 0.5 + half_edge, 0.5 - (phase - 0.5) / (2 * half_edge),
        np.where(phase < 1 - half_edge, 0.0, 0.5 + (phase - 1) / (2 * half_edge)))))
    return t, vdd * v


def test_rising_edges_known_times_not_falling():
    t, v = clock(625e6, 10e-9, start_s=0.3e-9)
    edges = dc.rising_edges_s(t, v, 0.9)
    expected = 0.3e-9 + np.arange(edges.size) * 1.6e-9
    assert np.allclose(edges, expected, atol=1e-15)
    # the falling crossings lie half a period later: a swapped edge would be 0.8 ns off
    assert abs(edges[0] - 0.3e-9) < 1e-13


def test_settled_frequency_known_answer_and_factor_two():
    t, v = clock(625e6, 46e-9)
    assert dc.settled_frequency_hz(t, v, 0.9) == pytest.approx(625e6, rel=1e-7)
    t, v = clock(1250e6, 46e-9)
    assert dc.settled_frequency_hz(t, v, 0.9) == pytest.approx(1250e6, rel=1e-7)


def test_settled_frequency_ignores_start_up_before_the_window():
    t, v = clock(625e6, 46e-9)
    t2, v2 = clock(400e6, 46e-9)
    early = t < 15e-9
    tt = np.concatenate([t2[t2 < 15e-9], t[~early]])
    vv = np.concatenate([v2[t2 < 15e-9], v[~early]])
    assert dc.settled_frequency_hz(tt, vv, 0.9, t_from_s=20e-9) == pytest.approx(625e6, rel=1e-7)


def test_settled_frequency_fails_on_a_drifting_ring():
    t = np.linspace(0, 46e-9, 20001)
    f0, slope = 600e6, 600e6 * 0.01 / 26e-9          # 1 % over the window
    phase = f0 * t + 0.5 * slope * t ** 2
    v = 0.9 + 0.9 * np.sin(2 * np.pi * phase)
    with pytest.raises(dc.DcoCurveError, match="not settled"):
        dc.settled_frequency_hz(t, v, 0.9)


def test_settled_frequency_fails_on_too_few_periods_and_a_flat_line():
    t, v = clock(200e6, 46e-9)
    with pytest.raises(dc.TooFewPeriods, match="too few"):
        dc.settled_frequency_hz(t, v, 0.9)
    with pytest.raises(dc.DcoCurveError, match="too few"):
        dc.settled_frequency_hz(t, np.full_like(t, 1.8), 0.9)


def test_rising_edges_fail_on_garbled_arrays():
    with pytest.raises(dc.DcoCurveError):
        dc.rising_edges_s([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(dc.DcoCurveError):
        dc.rising_edges_s([0, 2, 1], [0, 1, 0], 0.5)


def test_dfdi_quadratic_and_line():
    i = np.array([100e-6, 300e-6, 500e-6, 700e-6])
    f = 200e6 + 1.5e12 * i - 0.8e15 * i ** 2
    at = np.array([250e-6, 600e-6])
    assert np.allclose(dc.dfdi_hz_per_a(i, f, at), 1.5e12 - 1.6e15 * at, rtol=1e-9)
    assert dc.dfdi_hz_per_a(i[:2], f[:2], 200e-6) == pytest.approx((f[1] - f[0]) / (i[1] - i[0]))
    # a falling curve gives a negative slope, in both orders of the points
    assert dc.dfdi_hz_per_a(i[::-1], -f[::-1], 400e-6) < 0


def test_dfdi_fails_on_missing_or_repeated_points():
    with pytest.raises(dc.DcoCurveError):
        dc.dfdi_hz_per_a([1e-4], [5e8], 1e-4)
    with pytest.raises(dc.DcoCurveError):
        dc.dfdi_hz_per_a([1e-4, 1e-4], [5e8, 6e8], 1e-4)
    with pytest.raises(dc.DcoCurveError):
        dc.dfdi_hz_per_a([1e-4, np.nan], [5e8, 6e8], 1e-4)


def test_carry_codes_every_binary_carry():
    assert dc.carry_codes() == [(1, 2), (3, 4), (7, 8), (15, 16), (31, 32), (63, 64), (127, 128),
                                (255, 256), (511, 512)]


def test_step_figures_worst_in_both_orders():
    assert dc.step_figures([0.10e6, -0.30e6, 0.20e6]) == pytest.approx((0.30e6, 0.30e6))
    assert dc.step_figures([0.20e6, -0.30e6, 0.10e6][::-1]) == pytest.approx((0.30e6, 0.30e6))
    assert dc.step_figures([0.45e6, 0.12e6]) == pytest.approx((0.45e6, 0.0))
    assert dc.step_figures([0.12e6, 0.45e6]) == pytest.approx((0.45e6, 0.0))
    assert dc.step_figures([-0.05e6, -0.15e6]) == pytest.approx((0.15e6, 0.15e6))
    with pytest.raises(dc.DcoCurveError):
        dc.step_figures([])
    with pytest.raises(dc.DcoCurveError):
        dc.step_figures([0.1, np.inf])


def test_parse_log_reads_every_point_and_fails_on_gaps():
    text = "noise\ndac_b1_c511 = 8.3349e-05\ndac_b1_c512 = 8.3510e-05\ntag_b1_c512 = 1\n"
    got = dc.parse_log(text, [(1, 511), (1, 512)], [(1, 512)])
    assert got == {(1, 511): 8.3349e-05, (1, 512): 8.3510e-05}
    with pytest.raises(dc.DcoCurveError, match="no result"):
        dc.parse_log(text, [(1, 511), (2, 511)], [])
    with pytest.raises(dc.DcoCurveError, match="no result"):
        dc.parse_log(text, [], [(0, 0)])
    with pytest.raises(dc.DcoCurveError, match="garbled"):
        dc.parse_log("dac_b1_c511 = 8.33x-05\n", [(1, 511)], [])
    with pytest.raises(dc.DcoCurveError, match="twice"):
        dc.parse_log("dac_b1_c511 = 1e-5\ndac_b1_c511 = 1e-5\n", [(1, 511)], [])
    with pytest.raises(dc.DcoCurveError, match="non-finite"):
        dc.parse_log("dac_b1_c511 = nan\n", [(1, 511)], [])


def test_read_wave_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(dc.DcoCurveError, match="not written"):
        dc.read_wave(tmp_path / "none.dat")
    bad = tmp_path / "bad.dat"
    bad.write_text("time v(ck0)\n" + "".join(f"{k}e-12 0.{k}\n" for k in range(5)) + "7e-12 zz\n")
    with pytest.raises(dc.DcoCurveError, match="garbled"):
        dc.read_wave(bad)
    other = tmp_path / "other.dat"
    other.write_text("time v(ck90)\n" + "".join(f"{k}e-12 0.5\n" for k in range(20)))
    with pytest.raises(dc.DcoCurveError, match="not a time"):
        dc.read_wave(other)
    good = tmp_path / "good.dat"
    good.write_text("time v(ck0)\n" + "".join(f"{k}e-12 {k / 20}\n" for k in range(20)))
    t, v = dc.read_wave(good)
    assert t[3] == pytest.approx(3e-12) and v[3] == pytest.approx(0.15)


def test_code_levels_bits_and_range():
    levels = dc.code_levels(2, 0b1000000101)
    assert [levels[f"c{k}"] for k in range(10)] == [1, 0, 1, 0, 0, 0, 0, 0, 0, 1]
    assert (levels["band0"], levels["band1"]) == (0, 1)
    for band, fine in ((4, 0), (-1, 0), (0, 1024), (0, -1), (0, 2.5)):
        with pytest.raises(dc.DcoCurveError):
            dc.code_levels(band, fine)


def test_time_step_is_the_lanes():
    assert dc.T_STEP_S == lane.T_STEP_S


def test_env_missing_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(dc.DcoCurveError, match="SIGNOFF_HEADER"):
        dc.env("SIGNOFF_HEADER")


def test_stop_times_on_the_step_grid_and_long_enough():
    for band in dc.BANDS:
        t = dc.tstop_for(band)
        assert abs(t / dc.T_STEP_S - round(t / dc.T_STEP_S)) < 1e-6
        assert t - dc.T_SETTLE_S >= (dc.PERIODS + 1) / (0.85 * dc.BAND_FLOOR_HZ[band])


# --- measure(): the law in one session (or `jobs`), on a stand-in for ngspice -----------------------
# The stand-in reads the deck measure() writes (benches/dco_session.py's), prints idac10's current for
# each .op and writes each transient's ck0 and ck90 (linear edges on a 10 ps grid, so the edges read
# back exactly): a start-up at 0.9 x f for the first 0.8 t_from_for(band), then f, ck90 a quarter on.

from benches import dco_session as ds  # noqa: E402

F_HZ = {(0, 0): 401.0e6, (0, 1023): 612.0e6, (1, 256): 523.0e6, (2, 512): 741.0e6, (3, 1023): 958.0e6}
I_A = {p: 1e-7 * (1 + p[0]) + 1.6e-7 * p[1] for p in F_HZ}


def two_clocks(f_hz, t_stop_s, start_s, f_start_hz, lag=0.25, vdd=1.8):
    """ck0 and ck90 on the 10 ps grid: f_start_hz until start_s, then f_hz; ck90 lag of a period later."""
    t = np.arange(int(round(t_stop_s / 1e-11)) + 1) * 1e-11
    cycles = np.where(t < start_s, t * f_start_hz, start_s * f_start_hz + (t - start_s) * f_hz)
    def wave(cycles, edge=0.02):                     # linear edges of 2 % of a period, rising through vdd/2 at whole cycles
        x = cycles % 1.0
        return vdd * np.where(x < edge / 2, 0.5 + x / edge,
                     np.where(x < 0.5 - edge / 2, 1.0,
                     np.where(x < 0.5 + edge / 2, 0.5 - (x - 0.5) / edge,
                     np.where(x < 1 - edge / 2, 0.0, 0.5 + (x - 1) / edge))))
    return t, wave(cycles), wave(cycles - lag)


class FakeSpice:
    """dco_curve.run in place of ngspice: records each deck, writes what ngspice would."""

    def __init__(self, freqs=F_HZ, currents=I_A, skew=None, lag=0.25, drop=(), ic_ignored=False):
        self.freqs, self.currents, self.skew, self.lag = freqs, currents, skew or {}, lag
        self.drop, self.ic_ignored, self.decks = set(drop), ic_ignored, {}

    def __call__(self, folder, name, text):
        folder = Path(folder)
        self.decks[name] = text
        out = []
        for b, c in re.findall(r'echo "dac_b(\d)_c(\d+) = ', text):
            point = (int(b), int(c))
            out.append(f"dac_b{b}_c{c} = {self.currents[point] * self.skew.get(name, 1.0):.9e}")
        for stop, b, c in re.findall(r"tran 1\.000e-11 (\S+)\nwrdata tran_b(\d)_c(\d+)\.dat v\(ck0\) v\(ck90\)", text):
            point = (int(b), int(c))
            if point not in self.drop:
                t, v0, v90 = two_clocks(self.freqs[point], float(stop), 0.8 * ds.t_from_for(point[0]),
                                        0.9 * self.freqs[point], self.lag)
                rows = "\n".join(f"{a:.6e} {x:.6f} {y:.6f}" for a, x, y in zip(t, v0, v90))
                (folder / f"tran_b{b}_c{c}.dat").write_text("time v(ck0) v(ck90)\n" + rows + "\n")
            out.append(f"tag_b{b}_c{c} = 1")
        log = "\n".join(out) + "\n"
        (folder / f"{name}.log").write_text(log)
        (folder / f"{name}.err").write_text("Warning : IC on non-existent node - xdco.op1, ignored\n"
                                            if self.ic_ignored else "")
        return log


@pytest.fixture
def spice(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", "/x/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/x/cells.spice")
    def install(**kwargs):
        fake = FakeSpice(**kwargs)
        monkeypatch.setattr(dc, "run", fake)
        return fake
    return install


def stop_of(text, point):
    return float(re.search(rf"tran 1\.000e-11 (\S+)\nwrdata tran_b{point[0]}_c{point[1]}\.dat", text)[1])


def test_measure_one_session_known_answer(spice, tmp_path):
    fake = spice()
    ops, trans = [(0, 1023), (3, 1023)], [(3, 1023), (0, 0), (1, 256)]
    currents, freqs = dc.measure(tmp_path, ops, trans, name="law")
    assert list(fake.decks) == ["law"]                        # one session for all
    text = fake.decks["law"]
    assert "Ven_dco en_dco 0 dc 1.8" in text and ".ic v(xdco.op1)=0" in text     # en high from the .op
    assert text.count("\nop\n") == 4 and text.count("\ntran ") == 3       # .op at every op and tran point
    assert currents == {p: pytest.approx(I_A[p], rel=1e-8) for p in ops}
    assert set(freqs) == set(trans)
    for p in trans:                                           # each point's own f: a swap is 0.4 % or more off
        assert freqs[p] == pytest.approx(F_HZ[p], rel=1e-7), p
        assert stop_of(text, p) == pytest.approx(ds.tstop_for(p[0]), abs=1e-13)


def test_measure_counts_after_the_start_up(spice, tmp_path):
    # the start-up (0.9 x f) ends at 0.8 t_from_for(band): counted from 0, the window would fail its halves' check
    spice()
    _, freqs = dc.measure(tmp_path, (), [(2, 512)])
    assert freqs[(2, 512)] == pytest.approx(F_HZ[(2, 512)], rel=1e-7)
    t, v0, _ = two_clocks(F_HZ[(2, 512)], ds.tstop_for(2), 0.8 * ds.t_from_for(2), 0.9 * F_HZ[(2, 512)])
    with pytest.raises(dc.DcoCurveError, match="not settled"):
        dc.settled_frequency_hz(t, v0, 0.9, t_from_s=0.0)


def test_measure_shares_transients_over_jobs_and_checks_the_draw(spice, tmp_path):
    fake = spice()
    ops = [(0, 1023), (3, 1023)]
    trans = list(F_HZ)
    currents, freqs = dc.measure(tmp_path, ops, trans, name="law", jobs=3)
    assert sorted(fake.decks) == ["law_s1", "law_s2", "law_s3"]
    owner = {p: [n for n, text in fake.decks.items() if f"wrdata tran_b{p[0]}_c{p[1]}.dat" in text] for p in trans}
    assert all(len(names) == 1 for names in owner.values())  # each transient in one session
    first = fake.decks["law_s1"]
    assert all(f'echo "dac_b{p[0]}_c{p[1]} = ' in first for p in ops + trans)   # the first: .op at every point
    for name in ("law_s2", "law_s3"):                          # the others: at their own transients
        own = [p for p in trans if owner[p] == [name]]
        assert own and fake.decks[name].count("\nop\n") == len(own)
    assert freqs == {p: pytest.approx(F_HZ[p], rel=1e-7) for p in trans}
    assert set(currents) == set(ops)


def test_measure_fails_when_a_session_draws_other_currents(spice, tmp_path):
    spice(skew={"law_s2": 1 + 1e-5})
    with pytest.raises(dc.DcoCurveError, match="mismatch draw"):
        dc.measure(tmp_path, [(0, 1023)], list(F_HZ), name="law", jobs=2)
    spice(skew={"law_s1": 1 - 1e-5})                        # the other way round
    with pytest.raises(dc.DcoCurveError, match="mismatch draw"):
        dc.measure(tmp_path, [(0, 1023)], list(F_HZ), name="law", jobs=2)


def test_shares_longest_first_least_loaded_in_given_order():
    stops = {"a": 5.0, "b": 4.0, "c": 3.0, "d": 2.0, "e": 1.0}
    assert dc.shares(list("abcde"), 2, stops) == [["a", "d", "e"], ["b", "c"]]
    assert dc.shares(list("edcba"), 2, stops) == [["e", "d", "a"], ["c", "b"]]
    assert dc.shares(list("abc"), 8, stops) == [["a"], ["b"], ["c"]]
    assert dc.shares(list("abc"), 0, stops) == [["a", "b", "c"]]


def test_measure_runs_a_slow_ring_again_with_a_longer_window(spice, tmp_path):
    slow = {**F_HZ, (0, 0): 0.5 * dc.BAND_FLOOR_HZ[0]}        # half the band's floor: too few periods
    fake = spice(freqs=slow)
    _, freqs = dc.measure(tmp_path, (), [(0, 0), (3, 1023)], name="law")
    assert list(fake.decks) == ["law", "law_long"]
    assert "tran_b3_c1023" not in fake.decks["law_long"]
    t_from = ds.t_from_for(0)
    assert stop_of(fake.decks["law_long"], (0, 0)) == pytest.approx(t_from + 3 * (ds.tstop_for(0) - t_from), abs=1e-11)
    assert freqs[(0, 0)] == pytest.approx(slow[(0, 0)], rel=1e-7)
    assert freqs[(3, 1023)] == pytest.approx(F_HZ[(3, 1023)], rel=1e-7)


def test_measure_takes_a_given_stop_and_count_start(spice, tmp_path):
    fake = spice()
    _, freqs = dc.measure(tmp_path, (), [(1, 256)], tstop_s=80e-9, name="direct", t_from_s=40e-9)
    assert stop_of(fake.decks["direct"], (1, 256)) == pytest.approx(80e-9)
    assert freqs[(1, 256)] == pytest.approx(F_HZ[(1, 256)], rel=1e-7)


@pytest.mark.parametrize("fault, match", [
    (dict(drop=[(0, 0)]), "not written"),                    # a transient's record missing
    (dict(ic_ignored=True), "start state"),                  # the ring's .ic ignored by ngspice
    (dict(lag=0.5), "fundamental mode"),                     # ck90 half a period on: not the ring's mode
])
def test_measure_fails_on_a_missing_record_an_ignored_start_or_the_wrong_mode(spice, tmp_path, fault, match):
    spice(**fault)
    with pytest.raises(dc.DcoCurveError, match=match):
        dc.measure(tmp_path, [(0, 0)], [(0, 0), (3, 1023)])


def test_measure_fails_on_a_missing_echo_a_repeated_point_or_a_wrong_code(spice, tmp_path, monkeypatch):
    fake = spice()
    monkeypatch.setattr(dc, "run", lambda folder, name, text: fake(folder, name, text).replace("tag_b3_c1023 = 1", ""))
    with pytest.raises(dc.DcoCurveError, match="no result"):
        dc.measure(tmp_path, (), [(0, 0), (3, 1023)])
    with pytest.raises(dc.DcoCurveError, match="twice"):
        dc.measure(tmp_path, (), [(0, 0), (0, 0)])
    with pytest.raises(dc.DcoCurveError, match="no such DCO code"):
        dc.measure(tmp_path, (), [(4, 0)])
