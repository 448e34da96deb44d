"""The CTLE offset bench (benches/ctle_offset.py): header, deck, log reading, statistics, the budget.

Logs of known offsets are written as the deck prints them and read back through the whole
measurement (ngspice replaced by the known log): the mean, sigma and bound must come out exact;
a garbled, short or repeated log and a chain off its operating point must fail.
"""

import math
from pathlib import Path

import numpy as np
import pytest

from benches import ctle_offset as co

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.include /kit/models_fet.spice
.option seed=7 
.temp 27
.param vdd=1.8
"""


def log_for(c1_mv, c2_mv, cm2_v=1.3, order=None):
    order = range(len(c2_mv)) if order is None else order
    lines = ["Circuit: * ctle_offset", "Doing analysis at TEMP = 27.000000"]
    for k in order:
        lines.append(f"chain {k} c1_mv = {c1_mv[k]:.6g} c2_mv = {c2_mv[k]:.6g} cm2_v = {cm2_v:.6g}")
    return "\n".join(lines + ["ngspice-45 done"])


# --- header and deck ---------------------------------------------------------------------------


def test_header_gets_mismatch_on_and_its_seed_read():
    text, seed = co.mismatch_header(HEADER)
    assert seed == 7
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert ".param MC_PR_SWITCH=0" in text                # process variation stays off
    assert co.with_seed(text, 7003).count(".option seed=7003") == 1
    assert ".option seed=7 " not in co.with_seed(text, 7003)


@pytest.mark.parametrize("bad", [HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
                                 HEADER + ".param MC_MM_SWITCH=0\n",
                                 HEADER.replace(".option seed=7 \n", ""),
                                 HEADER + ".option seed=8\n"])
def test_a_header_that_is_not_the_known_one_fails(bad):
    with pytest.raises(co.OffsetError):
        co.mismatch_header(bad)


def test_deck_holds_its_chains_and_the_boost_code():
    text = co.deck("h.spice", "cells.spice", 1.8, n_chains=3, boost=5)
    assert text.count(" ctle_stage\n") == 6 and text.count(" bias_gen\n") == 3 and text.count(" rx_term\n") == 3
    assert "Vb0 b0 0 1.8" in text and "Vb1 b1 0 0" in text and "Vb2 b2 0 1.8" in text
    assert "Vfast en_fast 0 0" in text
    assert " sa_latch\n" not in text
    assert 'echo "chain 2 c1_mv = $&a c2_mv = $&b cm2_v = $&c"' in text
    # stage 2 of chain 1 takes stage 1's outputs of chain 1, and the echo reads c2p - c2n
    assert "Xc2_1 c1p_1 c1n_1 c2p_1 c2n_1 b0 b1 b2 en nb_1 vdd 0 ctle_stage" in text
    assert "let b = (v(c2p_1) - v(c2n_1))*1000" in text
    with_sa = co.deck("h.spice", "cells.spice", 1.8, n_chains=2, with_samplers=True)
    assert with_sa.count(" sa_latch\n") == 2 * co.SAMPLERS
    with pytest.raises(co.OffsetError):
        co.deck("h.spice", "cells.spice", 1.8, n_chains=1, boost=8)


# --- reading ---------------------------------------------------------------------------------------


def test_chains_read_in_volts_and_in_order():
    c1, c2, cm2 = co.parse_chains(log_for([1.5, -2.0], [3.25, -4.5], 1.29), 2)
    assert c1 == pytest.approx([1.5e-3, -2.0e-3]) and c2 == pytest.approx([3.25e-3, -4.5e-3])
    assert cm2 == pytest.approx([1.29, 1.29])


@pytest.mark.parametrize("text, n, match", [
    (log_for([1, 2], [1, 2], order=[1, 0]), 2, "out of order"),
    (log_for([1, 2], [1, 2]), 3, "2 chains read"),
    (log_for([1, 2], [1, 2]).replace("c2_mv = 2", "c2_mv = x2"), 2, "unreadable"),
    (log_for([1, 2], [1, 2]).replace("c2_mv = 2", "c2_mv = nan"), 2, "not finite"),
    (log_for([1, 2], [1, 2]).replace("cm2_v", "cm_v"), 2, "unreadable chain line"),
    ("ngspice-45 done", 1, "0 chains read"),
])
def test_a_garbled_or_short_log_fails(text, n, match):
    with pytest.raises(co.OffsetError, match=match):
        co.parse_chains(text, n)


def test_a_chain_off_its_operating_point_fails_either_side():
    co.check_operating_points(np.array([1.30, 1.21, 1.54]), 1.8)
    for bad in (1.79, 1.10):                              # bias not started; no headroom
        with pytest.raises(co.OffsetError, match="chain 1"):
            co.check_operating_points(np.array([1.30, bad, 1.30]), 1.8)


# --- statistics and the budget ---------------------------------------------------------------------


def known_samples(mean, sigma, n=200, seed=3):
    z = np.random.default_rng(seed).standard_normal(n)
    z = (z - z.mean()) / z.std(ddof=1)
    return mean + sigma * z


@pytest.mark.parametrize("mean, sigma", [(0.5e-3, 9e-3), (-2e-3, 4e-3), (4e-3, 2e-3)])
def test_stats_of_known_samples_either_sign(mean, sigma):
    m, s, bound = co.stats(known_samples(mean, sigma))
    assert m == pytest.approx(mean, abs=1e-12) and s == pytest.approx(sigma)
    assert bound == pytest.approx(abs(mean) + 3 * sigma)


def test_stats_tell_a_factor_of_two():
    _, s1, _ = co.stats(known_samples(0, 5e-3))
    _, s2, _ = co.stats(known_samples(0, 10e-3))
    assert s2 == pytest.approx(2 * s1)


def test_stats_need_enough_finite_samples():
    with pytest.raises(co.OffsetError):
        co.stats(np.ones(19))
    with pytest.raises(co.OffsetError):
        co.stats(np.append(np.arange(30.0), np.nan))


def test_budget_adds_variances_and_the_mean_linearly():
    assert co.combined_offset_v(0.0, 10e-3) == pytest.approx(math.hypot(30e-3, 30e-3))
    assert co.combined_offset_v(0.0, 0.0) == pytest.approx(30e-3)
    assert co.combined_offset_v(5e-3, 0.0) == pytest.approx(35e-3)
    assert co.combined_offset_v(-5e-3, 0.0) == pytest.approx(35e-3)
    assert co.combined_offset_v(0.0, 13.333e-3) == pytest.approx(50e-3, rel=1e-4)   # 3-4-5
    # it lies between the larger part and the linear sum of both
    b = co.combined_offset_v(0.0, 8e-3)
    assert 30e-3 < b < 54e-3
    for bad in ((math.nan, 1e-3), (0.0, -1e-3), (0.0, math.inf)):
        with pytest.raises(co.OffsetError):
            co.combined_offset_v(*bad)


# --- the measurement end to end, ngspice replaced by known logs ---------------------------------------


def fake_runs(monkeypatch, c2_by_deck, cm2_v=1.3):
    calls = []

    def run(folder, text, name):
        j = len(calls)
        calls.append((name, (Path(folder) / f"{name}.hdr").read_text()))
        vals = c2_by_deck[j]
        return log_for([v / 2 for v in vals], vals, cm2_v), 1.0
    monkeypatch.setattr(co, "run_deck", run)
    return calls


def test_measure_gives_known_figures_and_a_seed_a_deck(monkeypatch, tmp_path):
    samples_mv = known_samples(1.0, 8.0, n=40)
    decks = [samples_mv[k:k + 4] for k in range(0, 40, 4)]
    calls = fake_runs(monkeypatch, decks)
    (tmp_path / "h.spice").write_text(HEADER)
    m = co.measure(tmp_path / "run", n_chains=40, header=tmp_path / "h.spice", netlist="cells.spice", vdd_v=1.8)
    assert m["mean_v"] == pytest.approx(1e-3) and m["sigma_v"] == pytest.approx(8e-3)
    assert m["bound_v"] == pytest.approx(25e-3)
    assert m["c1_sigma_v"] == pytest.approx(4e-3)
    assert m["budget_v"] == pytest.approx(1e-3 + math.hypot(30e-3, 24e-3))
    assert [c[0] for c in calls] == [f"offset_{j:03d}" for j in range(10)]
    assert all(f".option seed={7000 + j}" in c[1] and "MC_MM_SWITCH=1" in c[1] for j, c in enumerate(calls))


def test_measure_fails_on_a_repeated_draw(monkeypatch, tmp_path):
    same = [np.array([1.0, -2.0, 3.0, -4.0])] * 10           # every deck drew the same devices
    fake_runs(monkeypatch, same)
    (tmp_path / "h.spice").write_text(HEADER)
    with pytest.raises(co.OffsetError, match="repeats"):
        co.measure(tmp_path / "run", n_chains=40, header=tmp_path / "h.spice", netlist="c.spice", vdd_v=1.8)


def test_one_value_printed_alike_in_two_decks_is_no_repeat(monkeypatch, tmp_path):
    decks = [known_samples(0, 5, 4, seed=j) for j in range(10)]
    decks[7] = decks[7].copy()
    decks[7][0] = decks[2][3]                               # one coincident value, the other chains differ
    fake_runs(monkeypatch, decks)
    (tmp_path / "h.spice").write_text(HEADER)
    m = co.measure(tmp_path / "run", n_chains=40, header=tmp_path / "h.spice", netlist="c.spice", vdd_v=1.8)
    assert m["n"] == 40


def test_measure_fails_on_a_chain_off_its_operating_point(monkeypatch, tmp_path):
    fake_runs(monkeypatch, [known_samples(0, 5, 4, seed=j) for j in range(10)], cm2_v=1.78)
    (tmp_path / "h.spice").write_text(HEADER)
    with pytest.raises(co.OffsetError, match="common mode"):
        co.measure(tmp_path / "run", n_chains=40, header=tmp_path / "h.spice", netlist="c.spice", vdd_v=1.8)


def test_measure_needs_whole_decks_and_signoffs_environment(monkeypatch, tmp_path):
    with pytest.raises(co.OffsetError, match="fill"):
        co.measure(tmp_path, n_chains=42, header=tmp_path / "h.spice", netlist="c.spice", vdd_v=1.8)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(co.OffsetError, match="SIGNOFF_HEADER"):
        co.measure(tmp_path, netlist="c.spice", vdd_v=1.8)


# --- reading a run back for the plot --------------------------------------------------------------


def test_a_run_is_read_back_in_deck_order_and_a_gap_fails(tmp_path):
    for j in range(3):
        vals = [10.0 * j + k for k in range(co.CHAINS_PER_DECK)]
        (tmp_path / f"offset_{j:03d}.log").write_text(log_for([v / 2 for v in vals], vals))
    c1, c2 = co.read_run(tmp_path)
    assert c2 * 1e3 == pytest.approx([0, 1, 2, 3, 10, 11, 12, 13, 20, 21, 22, 23])
    assert c1 == pytest.approx(c2 / 2)
    (tmp_path / "offset_001.log").unlink()
    with pytest.raises(co.OffsetError, match="not offset_000"):
        co.read_run(tmp_path)
    with pytest.raises(co.OffsetError, match="no deck logs"):
        co.read_run(tmp_path / "none")


def test_plot_needs_a_run():
    with pytest.raises(co.OffsetError, match="--run"):
        co.main(["--plot", "x.png"])
