"""Known-answer tests of dac_code_step's measurement and deck (benches/dac_code_step.py): synthetic
edge trains with a known phase jump at a known instant, the unit counts, the worst-step pick, and the
deck's code path read back from its text."""

import re

import numpy as np
import pytest

from benches import dac_code_step as dcs
from benches.dac_code_step import StepError

T0 = 1.4735e-9              # about the ring's period at tt, band 1, code 511
T_SW = 60.3e-9              # the step, between two edges


def train(jump_s=0.0, t1=T0, t0=T0, t_sw=T_SW, start=2.1e-9, n=120):
    """Rising edges at start + m t0 up to t_sw; after it the same train's phase carried on at period t1,
    plus jump_s: edge m at t_sw + (m - phase) t1 + jump_s, phase = (t_sw - start) / t0."""
    m = np.arange(n)
    phase = (t_sw - start) / t0
    before = start + m * t0
    after = t_sw + (m - phase) * t1 + jump_s
    return np.where(before < t_sw, before, after)


def test_jump_of_plus_20_ps_with_a_period_change():
    r = dcs.phase_lost(train(20e-12, t1=T0 * 1.0005), T_SW)
    assert r["loss"] == pytest.approx(20e-12, abs=0.2e-12)
    assert r["T0"] == pytest.approx(T0, rel=1e-9)
    assert r["T1"] == pytest.approx(T0 * 1.0005, rel=1e-9)


def test_jump_of_minus_20_ps_gives_minus_20():
    r = dcs.phase_lost(train(-20e-12, t1=T0 * 0.9995), T_SW)
    assert r["loss"] == pytest.approx(-20e-12, abs=0.2e-12)


def test_no_jump_is_zero_while_the_period_changes():
    for ratio in (1.0005, 0.9995, 1.002):
        r = dcs.phase_lost(train(0.0, t1=T0 * ratio), T_SW)
        assert r["loss"] == pytest.approx(0.0, abs=0.2e-12)


def test_the_8_period_figure():
    # 8 periods from the last edge before t_sw: a jump at t_sw lands in the first of them
    e = train(20e-12, t1=T0)
    assert dcs.phase_lost(e, T_SW)["loss_8p"] == pytest.approx(20e-12, abs=0.01e-12)
    # a jump spread over the first 4 edges after t_sw shows in the 8-period figure and the loss alike
    e = train(0.0, t1=T0)
    after = np.nonzero(e > T_SW)[0]
    e[after] += np.minimum(np.arange(1, after.size + 1), 4) / 4 * 30e-12
    r = dcs.phase_lost(e, T_SW)
    assert r["loss_8p"] == pytest.approx(30e-12, abs=0.01e-12)
    assert r["loss"] == pytest.approx(30e-12, abs=0.2e-12)
    # a jump after the 8 periods: in the loss, not in the 8-period figure
    e = train(0.0, t1=T0)
    e[after[dcs.FIRST:]] += 30e-12                                 # from the fit's first edge on
    r = dcs.phase_lost(e, T_SW)
    assert r["loss_8p"] == pytest.approx(0.0, abs=0.01e-12)
    assert r["loss"] == pytest.approx(30e-12, abs=0.2e-12)


def test_jump_with_the_step_anywhere_in_a_period():
    for frac in (0.02, 0.5, 0.98):
        t_sw = 2.1e-9 + (40 + frac) * T0
        r = dcs.phase_lost(train(20e-12, t1=T0 * 1.0005, t_sw=t_sw), t_sw)
        assert r["loss"] == pytest.approx(20e-12, abs=0.2e-12)


def test_too_few_edges_fails():
    e = train(20e-12)
    with pytest.raises(StepError, match="too few"):
        dcs.phase_lost(e[e < T_SW + (dcs.LAST - 5) * T0], T_SW)     # LAST + 1 after are asked for
    with pytest.raises(StepError, match="too few"):
        dcs.phase_lost(e[e > T_SW - (dcs.BEFORE - 4) * T0], T_SW)   # BEFORE before
    with pytest.raises(StepError, match="too few"):
        dcs.phase_lost(e, T_SW, t_from_s=T_SW - 8 * T0)             # settled edges only
    with pytest.raises(StepError, match="too few"):
        dcs.phase_lost(e, T_SW, t_until_s=T_SW + (dcs.LAST - 4) * T0)   # the next step comes first


def test_unsettled_period_fails():
    e = train(0.0)
    after = e > T_SW
    e[after] += 1e-13 * np.arange(np.count_nonzero(after)) ** 2      # the period still moving: ~4 ps rms off a line
    with pytest.raises(StepError, match="not settled"):
        dcs.phase_lost(e, T_SW)


def test_garbled_edges_fail():
    e = train(0.0)
    e[50] = np.nan
    with pytest.raises(StepError):
        dcs.phase_lost(e, T_SW)
    with pytest.raises(StepError):
        dcs.phase_lost(train(0.0)[::-1], T_SW)


def test_units_on():
    assert dcs.units_on(511, 512) == 512
    assert dcs.units_on(512, 511) == 511
    assert dcs.units_on(255, 256) == 256
    assert dcs.units_on(256, 255) == 255
    assert dcs.units_on(7, 7) == 0
    with pytest.raises(StepError):
        dcs.units_on(0, 1024)


def test_loss_per_unit_picks_the_worst_in_both_orders():
    a = {(511, 512): 70e-12, (255, 256): -40e-12}       # 0.137 and -0.156 ps a unit: the second is worse
    b = dict(reversed(list(a.items())))
    for losses in (a, b):
        assert dcs.loss_per_unit_s(losses) == pytest.approx(-40e-12 / 256, rel=1e-12)
    c = {(511, 512): 90e-12, (256, 255): 20e-12}        # 0.176 against 0.039
    for losses in (c, dict(reversed(list(c.items())))):
        assert dcs.loss_per_unit_s(losses) == pytest.approx(90e-12 / 512, rel=1e-12)


def test_loss_per_unit_refuses_empty_and_nothing_on():
    with pytest.raises(StepError):
        dcs.loss_per_unit_s({})
    with pytest.raises(StepError):
        dcs.loss_per_unit_s({(511, 512): 70e-12, (7, 7): 1e-12})
    with pytest.raises(StepError):
        dcs.loss_per_unit_s({(511, 512): float("nan")})


def test_output_step_one_edge_and_skew():
    t = np.arange(0, 20e-9, 1e-12)

    def edge(at, up=True):
        v = np.clip((t - at) / 100e-12 + 0.5, 0, 1) * 1.8
        return v if up else 1.8 - v

    waves = {"c8": edge(10e-9, False), "c9": edge(10.03e-9), "c0": np.zeros_like(t)}
    r = dcs.output_step(t, waves, 0.9, {"c8": -1, "c9": 1}, 5e-9, 15e-9)
    assert r["t_sw"] == pytest.approx(10e-9, abs=1e-13)
    assert r["skew"] == pytest.approx(30e-12, abs=0.5e-12)
    with pytest.raises(StepError, match="once up"):          # a bit that should rise falls
        dcs.output_step(t, waves, 0.9, {"c8": 1, "c9": 1}, 5e-9, 15e-9)
    waves["c0"] = edge(12e-9)                                # a bit that should hold moves
    with pytest.raises(StepError, match="never"):
        dcs.output_step(t, waves, 0.9, {"c8": -1, "c9": 1}, 5e-9, 15e-9)
    waves["c0"] = np.zeros_like(t)
    waves["c9"] = edge(10e-9) - edge(11e-9) + edge(12e-9)     # an intermediate code: c9 up, down, up
    with pytest.raises(StepError):
        dcs.output_step(t, waves, 0.9, {"c8": -1, "c9": 1}, 5e-9, 15e-9)


def test_d_margin():
    assert dcs.d_margin_s([5e-9, 13e-9], [1e-9, 9e-9, 17e-9]) == pytest.approx(4e-9)
    assert dcs.d_margin_s([9.2e-9], [1e-9, 9e-9, 17e-9]) == pytest.approx(0.2e-9)
    with pytest.raises(StepError):
        dcs.d_margin_s([], [1e-9])


def test_plan_covers_each_step_once():
    runs = dcs.plan(1)
    assert sorted(runs) == [(255, 256, 2), (511, 512, 2)]
    assert dcs.plan(0, [(511, 512)]) == [(511, 512, 1)]
    with pytest.raises(StepError):
        dcs.plan(4)
    with pytest.raises(StepError):
        dcs.plan(1, [(511, 511)])


def instances(text):
    """{instance: (nodes, cell)} of the deck's subcircuit calls."""
    out = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0] in "xX" and not words[0].startswith("XN"):
            params = [w for w in words[1:] if "=" in w]
            nodes = [w for w in words[1:] if "=" not in w]
            out[words[0].lower()] = (nodes[:-1], nodes[-1])
    return out


def test_deck_code_path_flop_buffers_register_dac():
    text = dcs.deck("header.spice", ["cells.spice"], "std.spice", 1.8, 2, 511, 512, 300e-9, "x.dat")
    assert "sky130_fd_sc_hd__dfxtp_1" in text and " dac_reg" in text
    inst = instances(text)
    reg_nodes, cell = inst["xreg"]
    assert cell == "dac_reg"
    ports = ["en", "ck"] + [f"fi{k}" for k in range(10)] + ["bi0", "bi1"] + [f"c{k}" for k in range(10)] + \
            ["band0", "band1", "vdd", "vss"]
    reg = dict(zip(ports, reg_nodes))
    assert reg["en"] == "en_dco" and reg["ck"] == "ckd4"
    dac_nodes, cell = inst["xdac"]
    assert cell == "idac10"
    dco_nodes, cell = inst["xdco"]
    assert cell == "dco_core" and dco_nodes[0] == "en_dco"
    by_input = {}
    for name, (nodes, cell) in inst.items():
        if cell == "sky130_fd_sc_hd__buf_1":
            by_input[nodes[0]] = nodes[5]                   # A .. X
    flops = {name: nodes for name, (nodes, cell) in inst.items() if cell == "sky130_fd_sc_hd__dfxtp_1"}
    assert len(flops) == 12
    counts = set()
    for k, port in enumerate([f"fi{k}" for k in range(10)] + ["bi0", "bi1"]):
        clk, d, *_, q = flops[f"xff_{port}"]
        assert clk == "ckw_n"
        node, n = q, 0
        while node in by_input:                            # follow the buffers
            node, n = by_input[node], n + 1
        assert node == reg[port], f"{port}: the chain ends on {node}"
        assert n == dcs.BUFFERS[port]
        counts.add(n)
        assert re.search(rf"(?m)^Cset_{port} {port} 0 80f", text)
    assert min(counts) == 0 and max(counts) == 8 and len(counts) >= 8
    # dac_reg's outputs are idac10's c0..c9 and dco_core's band0/band1
    assert dac_nodes[:10] == [reg[f"c{k}"] for k in range(10)]
    assert dco_nodes[1:3] == [reg["band0"], reg["band1"]]
    # the launch clock is clk_word through the kit's inverter
    inv = [nodes for nodes, cell in inst.values() if cell == "sky130_fd_sc_hd__inv_2"]
    assert inv == [["clk_word", "0", "0", "vdd", "vdd", "ckw_n"]]
    # the flops that change at 511 -> 512 take the code source, the others a level
    d_of = {port: flops[f"xff_{port}"][1] for port in [f"fi{k}" for k in range(10)] + ["bi0", "bi1"]}
    assert d_of["fi9"] == "d_up" and all(d_of[f"fi{k}"] == "d_dn" for k in range(9))
    assert d_of["bi0"] == "0" and d_of["bi1"] == "vdd"     # band 2


def test_flop_ic_matches_the_cell():
    assert dcs.flop_ic("xff_fi0", 1, 1.8) == ["v(xff_fi0.a_466_413#)=0", "v(xff_fi0.a_634_159#)=1.8",
                                               "v(xff_fi0.a_891_413#)=1.8", "v(xff_fi0.a_1059_315#)=0"]


def test_the_judged_band_comes_from_the_corner(monkeypatch, tmp_path):
    assert dcs.BAND_AT_CORNER == {"tt": 1, "ss": 2, "ff": 0}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "sf")          # a corner with no band in the table: refused, not guessed
    with pytest.raises(StepError, match="no band for corner 'sf'"):
        dcs.main([])
