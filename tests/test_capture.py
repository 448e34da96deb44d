"""benches/capture.py: it reads the model bench's laws and pulses, fails on a missing or garbled one,
and counts cases, misses and wraps."""

import json

import numpy as np
import pytest

from benches import capture as C
from benches import model as M
from model import loop


def write_run(folder, corner, law, f_scale=1.0):
    d = folder / corner
    d.mkdir(parents=True, exist_ok=True)
    (d / "dco_law.json").write_text(json.dumps({"name": law.name, "run": "typed", "f_hz": (law.table_hz() * f_scale).tolist()}))
    pulses = {ch: {"dt_s": loop.Response.typed(ch).dt_s, "step_v": loop.Response.typed(ch).step_v.tolist(),
                   "name": f"typed {ch}"} for ch in ("long", "short")}
    (d / "pulses.json").write_text(json.dumps(pulses))
    return d


def test_a_missing_law_or_pulse_record_fails(tmp_path, capsys):
    assert C.main(["--runs", str(tmp_path), "--corners", "tt", "--seeds", "1"]) == 1
    assert "dco_law.json is missing" in capsys.readouterr().out
    d = write_run(tmp_path, "tt", loop.DcoLaw.typed("tt"))
    (d / "pulses.json").unlink()
    assert C.main(["--runs", str(tmp_path), "--corners", "tt", "--seeds", "1"]) == 1
    assert "pulses.json is missing" in capsys.readouterr().out


def test_a_garbled_record_fails(tmp_path):
    d = write_run(tmp_path, "tt", loop.DcoLaw.typed("tt"))
    (d / "dco_law.json").write_text("{not json")
    with pytest.raises(C.CaptureError):
        C.load_corner(tmp_path, "tt")
    (d / "dco_law.json").write_text(json.dumps({"f_hz": [[1e9] * 1024] * 3}))      # three bands
    with pytest.raises(C.CaptureError):
        C.load_corner(tmp_path, "tt")
    write_run(tmp_path, "tt", loop.DcoLaw.typed("tt"))
    (d / "pulses.json").write_text(json.dumps({"long": {"dt_s": 1e-12}}))
    with pytest.raises(C.CaptureError):
        C.load_corner(tmp_path, "tt")


def test_the_law_read_back_is_the_law_written(tmp_path):
    law = loop.DcoLaw.typed("ss")
    write_run(tmp_path, "ss", law)
    back, resp = C.load_corner(tmp_path, "ss")
    assert np.allclose(back.table_hz(), law.table_hz(), rtol=1e-12)
    assert set(resp) == {"long", "short"} and resp["long"].s_inf_v == pytest.approx(0.3)


def test_seeds():
    assert C.parse_seeds("1-24") == list(range(1, 25))
    assert C.parse_seeds("3,5") == [3, 5]
    for bad in ("0-3", "a", "", "5-1"):
        with pytest.raises(C.CaptureError):
            C.parse_seeds(bad)


def test_summarise_counts_in_both_orders():
    a = {"t_us": 30.0, "right": True, "wraps": 0}
    b = {"t_us": 70.0, "right": True, "wraps": 1}
    m = {"t_us": 102.4, "right": False, "wraps": 2}
    for rows in ([a, b, m], [m, b, a]):
        n, miss, wraps, worst = C.summarise(rows)
        assert (n, miss, wraps) == (3, 1, 3) and worst is m
    assert C.summarise([b, a])[3] is b and C.summarise([a, b])[3] is b
    with pytest.raises(C.CaptureError):
        C.summarise([])


def test_a_run_on_a_typed_law_locks_every_case(tmp_path, capsys):
    write_run(tmp_path, "tt", loop.DcoLaw.typed("tt"))
    assert C.main(["--runs", str(tmp_path), "--corners", "tt", "--seeds", "1", "--pattern", "prbs31"]) == 0
    out = capsys.readouterr().out
    n = len(M.EXTRA_RATES_BPS) * len(M.JITTER_CASES)
    assert f"cases = {n}" in out and "misses = 0" in out and "wraps = 0" in out


def test_a_law_that_holds_no_rate_reads_misses(tmp_path, capsys):
    # every code 40 % below the rates: no case can lock, and the run says so and fails
    write_run(tmp_path, "tt", loop.DcoLaw.typed("tt"), f_scale=0.4)
    assert C.main(["--runs", str(tmp_path), "--corners", "tt", "--seeds", "1", "--pattern", "8b10b"]) == 1
    out = capsys.readouterr().out
    n = len(M.EXTRA_RATES_BPS) * len(M.JITTER_CASES)
    assert f"cases = {n}" in out and f"misses = {n}" in out


def test_register_overrides():
    regs = C.parse_regs(["ki_cnf=7", "r_far=0"])
    assert regs["ki_cnf"] == 7 and regs["r_far"] == 0
    for bad in (["nokit=3"], ["ki_cnf=-1"], ["ki_cnf"], ["ki_cnf=x"]):
        with pytest.raises(C.CaptureError):
            C.parse_regs(bad)
