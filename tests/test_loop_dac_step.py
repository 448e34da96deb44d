"""Known answers for the DAC's code-step phase loss in the link (model/loop.py) and the model bench's
MSB-carry cases (benches/model.py), the code-step bench stood in for by a function of the test."""

import hashlib
import math
import types

import numpy as np
import pytest

from benches import model as M
from model import loop

F_FLAT = 620e6


def flat_law(f_hz=F_FLAT):
    """The same frequency at every code: a code step moves no frequency, only the phase."""
    return loop.DcoLaw({b: ([0, 1023], [f_hz, f_hz]) for b in range(4)}, name="flat")


def quiet_link(loss_s, **kw):
    """A link at rate 2 f with nothing random in the ring's edges (no jitter, no supply noise)."""
    return loop.Link(2 * F_FLAT, flat_law(), rj_ui_rms=0.0, dco_jitter_s_rms=0.0, supply_mvpp=0.0,
                     sampler_noise_v=0.0, dac_step_loss_s_per_unit=loss_s, **kw)


def step_run(loss_s, old, new, before=8, after=8):
    """The loop held in HOLD (no loop action) with intg at `old`, then at `new`: the trace."""
    lp = loop.Loop(quiet_link(loss_s))
    lp.ls[loop.L_INTG] = lp.ls[loop.L_INTG_F] = old << loop.W_FRAC
    lp.words(before, 0, 0, 0, 0)
    lp.ls[loop.L_INTG] = new << loop.W_FRAC
    lp.words(after, 0, 0, 0, 0)
    assert lp.mode == loop.LM_HOLD
    return lp.trace_array()


# --- units_on ---


@pytest.mark.parametrize("old, new, units", [(511, 512, 512), (512, 511, 511), (255, 256, 256), (256, 255, 255),
                                             (0, 1023, 1023), (1023, 0, 0), (300, 301, 1), (301, 300, 0),
                                             (0, 0, 0), (511, 511, 0), (1023, 1023, 0)])
def test_units_on_known_answers(old, new, units):
    assert loop.units_on(old, new) == units
    assert loop._units_on(np.int64(old), np.int64(new)) == units


def test_units_on_the_kernel_agrees_with_the_sum_of_bits_turned_on():
    rng = np.random.default_rng(5)
    for old, new in rng.integers(0, 1024, size=(200, 2)):
        expected = sum(1 << k for k in range(10) if not (old >> k) & 1 and (new >> k) & 1)
        assert loop.units_on(int(old), int(new)) == expected == loop._units_on(old, new)


@pytest.mark.parametrize("old, new", [(-1, 5), (5, -1), (5, 1024), (1024, 5), (1.5, 2), (2, "3"), (True, 5), (None, 5)])
def test_units_on_refuses_garbled_codes(old, new):
    with pytest.raises(ValueError):
        loop.units_on(old, new)


# --- the phase step in the link ---


@pytest.mark.parametrize("loss_s", [0.1e-12, -0.1e-12, 0.37e-12])
@pytest.mark.parametrize("old, new", [(511, 512), (512, 511), (255, 256)])
def test_a_code_step_delays_the_later_edges_by_loss_times_units(loss_s, old, new):
    base = step_run(0.0, old, new)
    moved = step_run(loss_s, old, new)
    units = loop.units_on(old, new)
    fine = moved[:, loop.T_FINE].astype(int)
    assert np.array_equal(fine, base[:, loop.T_FINE].astype(int))
    k = int(np.nonzero(fine == new)[0][0])          # the word whose launch the DAC takes: the step's word
    assert np.all(fine[k:] == new) and np.all(fine[1:k] == old)
    shift = moved[:, loop.T_TIME] - base[:, loop.T_TIME]
    assert np.all(shift[:k] == 0.0)                 # nothing before the step
    assert shift[k:] == pytest.approx(np.full(len(shift) - k, loss_s * units), rel=1e-6, abs=1e-21)
    # the step's word is longer by the loss, the later words are 8 periods
    word = np.diff(moved[:, loop.T_TIME])
    assert word[k - 1] == pytest.approx(8 / F_FLAT + loss_s * units, rel=1e-9)
    assert word[k:] == pytest.approx(np.full(len(word) - k, 8 / F_FLAT), rel=1e-9)


def test_the_step_lands_at_the_dac_retiming_edge_in_the_second_half_word():
    # a quarter word after clk_word's falling edge: the ring's third period of the word's second half
    loss_s = 0.2e-12
    link = quiet_link(loss_s)
    lp = loop.Loop(link)
    lp.ls[loop.L_INTG] = lp.ls[loop.L_INTG_F] = 511 << loop.W_FRAC
    lp.words(8, 0, 0, 0, 0)
    lp.ls[loop.L_INTG] = 512 << loop.W_FRAC
    t_prev = lp.t_s
    for _ in range(8):
        lp.words(1, 0, 0, 0, 0)
        if lp.fine == 512:
            break
        t_prev = lp.t_s
    assert lp.t_s - t_prev == pytest.approx(8 / F_FLAT + 512 * loss_s, rel=1e-9)
    assert link.time_s == pytest.approx(lp.t_s, rel=1e-12)


def test_equal_codes_move_no_phase():
    base = step_run(0.0, 700, 700)
    moved = step_run(0.5e-12, 700, 700)
    assert np.array_equal(base[:, loop.T_TIME], moved[:, loop.T_TIME])


def reference_run(**kw):
    """A cold lock at tt's typed law, 1.25 Gb/s, then 2 us under SJ with the phase counted."""
    link = loop.Link(1.25e9, loop.DcoLaw.typed("tt"), rj_ui_rms=0.0125, seed=3, response=loop.Response.typed("long"),
                     **kw)
    lp = loop.Loop(link)
    t0 = lp.cold_start(t_start_s=400e-9)
    t = lp.run_until_locked(t0 + 100e-6)
    link.set_sj(0.3, 20e6)
    link.track_phase(128, 1.1e-9)
    lp.hold(2e-6)
    tr = lp.trace_array()
    ints = tr[:, [loop.T_FINE, loop.T_BAND, loop.T_MODE, loop.T_DLO, loop.T_ELO, loop.T_DHI, loop.T_EHI]].astype(np.int64)
    h = link.phase_hist().astype(np.int64)
    return (len(tr), t, lp.t_s, hashlib.sha256(ints.tobytes()).hexdigest()[:16],
            hashlib.sha256(h.tobytes()).hexdigest()[:16])


def test_no_loss_leaves_the_run_bit_identical():
    # the reference made by the model before the code-step loss (model/loop.py at commit e16750b)
    ref = (2773, 2.7528641176579964e-05, 2.9538296678480998e-05, "ada0fe1d04f63fa2", "2bcc7f3ccb4f9dcd")
    assert reference_run() == ref
    assert reference_run(dac_step_loss_s_per_unit=0.0) == ref


@pytest.mark.parametrize("loss", [math.nan, math.inf, -math.inf, "0.1e-12", None, 2e-12, -2e-12])
def test_a_garbled_loss_fails(loss):
    # 2 ps a unit: 2 ns at 1023 units, more than a period at the law's top
    with pytest.raises(ValueError):
        quiet_link(loss)


def test_half_word_refuses_a_link_with_a_loss():
    # half_word takes one code a cycle from its caller, with no DAC timing: the loss would be lost silently
    link = quiet_link(0.1e-12)
    with pytest.raises(ValueError):
        link.half_word(1, 511)
    with pytest.raises(ValueError):
        link.half_words(np.array([1, 1]), np.array([511, 512]))
    assert "DAC code step +100.0 fs" in link.assumptions()
    assert "DAC code step" not in quiet_link(0.0).assumptions()


# --- the model bench's MSB carry ---


@pytest.mark.parametrize("corner, band, rate", [("tt", 1, 1.374e9), ("ss", 2, 1.293e9), ("ff", 0, 1.368e9)])
def test_carry_rate_of_the_typed_laws(corner, band, rate):
    law = loop.DcoLaw.typed(corner)
    found = M.carry_rates(law)
    assert len(found) == 1
    assert found[0][0] == band and found[0][1] == pytest.approx(rate, abs=0.5e6)
    assert found[0][1] == pytest.approx(law.f_hz(band, 511) + law.f_hz(band, 512), rel=1e-15)


def test_no_carry_in_range_says_so_and_runs_nothing(capsys):
    # a law whose carries all sit outside 1.125 to 1.375 Gb/s (rates 0.8, 1.0, 1.6, 1.8 Gb/s)
    law = loop.DcoLaw({b: ([0, 511, 512, 1023], [f - 1e6, f, f + 0.01e6, f + 1e6])
                       for b, f in enumerate((400e6, 500e6, 800e6, 900e6))})
    assert M.carry_rates(law) == []

    def never(*a, **k):
        raise AssertionError("measured with no carry in range")
    lib = types.SimpleNamespace(measure=never, loss_per_unit_s=never, units_on=loop.units_on)
    assert M.carry_cases(law, "/nonexistent", lib) == []
    assert "the carry cases are not run" in capsys.readouterr().out


def stand_in(losses, per_unit=None, fail=None):
    """The code-step bench's API with given answers (benches/dac_code_step.py's place in tests)."""
    calls = []

    def measure(folder, band, steps, jobs):
        calls.append((band, tuple(steps), jobs))
        if fail:
            raise RuntimeError(fail)
        return dict(losses)

    def loss_per_unit_s(got):
        if per_unit is not None:
            return per_unit
        return max((v / loop.units_on(*s) for s, v in got.items()), key=abs)
    return types.SimpleNamespace(measure=measure, loss_per_unit_s=loss_per_unit_s, units_on=loop.units_on), calls


def test_carry_cases_take_the_stand_in_loss(tmp_path):
    lib, calls = stand_in({(511, 512): 73.3e-12, (512, 511): 69.6e-12})
    out = M.carry_cases(loop.DcoLaw.typed("tt"), tmp_path, lib)
    assert calls == [(1, M.CARRY_STEPS, M.CARRY_JOBS)]
    assert len(out) == 1 and out[0]["band"] == 1
    assert out[0]["loss_s_per_unit"] == pytest.approx(69.6e-12 / 511, rel=1e-12)     # the larger per unit
    lib, _ = stand_in({(511, 512): 73.3e-12, (512, 511): -80.0e-12})
    assert M.carry_cases(loop.DcoLaw.typed("tt"), tmp_path, lib)[0]["loss_s_per_unit"] == pytest.approx(
        -80.0e-12 / 511, rel=1e-12)                                                    # signed


@pytest.mark.parametrize("losses, per_unit, fail", [
    ({(511, 512): 73.3e-12, (512, 511): 69.6e-12}, None, "ngspice failed at step 511 -> 512"),
    ({(511, 512): 73.3e-12}, None, None),
    ({(511, 512): math.nan, (512, 511): 69.6e-12}, None, None),
    ({(511, 512): 73.3e-12, (512, 511): 69.6e-12}, math.inf, None),
    ({(511, 512): 73.3e-12, (512, 511): 69.6e-12}, 2 * 73.3e-12 / 512, None),
])
def test_a_failed_or_garbled_code_step_measurement_fails(tmp_path, losses, per_unit, fail):
    lib, _ = stand_in(losses, per_unit, fail)
    with pytest.raises(M.ModelBenchError) as err:
        M.measure_carry_loss(tmp_path, 1, lib)
    if fail:
        assert fail in str(err.value)


def test_the_eye_at_a_rate_is_the_eye_of_that_rate():
    resp = loop.Response.typed("long")
    t = 0.3e-9 + resp.dt_s * np.arange(resp.step_v.size)
    ui = 1 / M.RATE_NOM_BPS
    p = resp.step_v - np.interp(t - ui, t, resp.step_v, left=0.0)
    ref = M.stateye.StatEye(t, p, ui, v_base=0.0, n_phase=M.N_PHASE)
    eye = M.eye_at(resp, 0.3e-9, M.RATE_NOM_BPS)
    assert eye.t0_s == ref.t0_s
    assert np.array_equal(eye.bathtub(0.04, 0.0125)[1], ref.bathtub(0.04, 0.0125)[1])
    fast = M.eye_at(resp, 0.3e-9, 1.374e9)
    assert fast.ui_s == pytest.approx(1 / 1.374e9, rel=1e-15)
    # the long channel's eye closes with the rate: fewer phases under 1e-12 at 1.374 Gb/s
    assert fast.eye_width_ui(0.04, 0.0125, 1e-12) < eye.eye_width_ui(0.04, 0.0125, 1e-12)
    with pytest.raises(M.ModelBenchError):
        M.check_eye_rate(eye, 1.374e9)
    with pytest.raises(M.ModelBenchError):
        M.jtol_case(loop.DcoLaw.typed("tt"), resp, eye, 0.3e-9, 1.374e9, 10e-12, 20e6, 0.0, 1, offset_v=0.04)


def test_the_carry_tracking_counts_the_visited_phases():
    law = loop.DcoLaw.typed("tt")
    band, rate = M.carry_rates(law)[0]
    resp = loop.Response.typed("long")
    eye = M.eye_at(resp, 0.0, rate)
    quiet = M.carry_track(law, resp, eye, 0.0, rate, 10e-12, 1, t_run_s=5e-6, offset_v=0.0408, dac_loss_s=0.0)
    lossy = M.carry_track(law, resp, eye, 0.0, rate, 10e-12, 1, t_run_s=5e-6, offset_v=0.0408, dac_loss_s=0.143e-12)
    for tk in (quiet, lossy):
        h = tk["link"].phase_hist()
        _, p = eye.bathtub(0.0408, 10e-12 * rate)
        assert tk["locked"] and tk["samples"] == h.sum() > 5e-6 * rate / 2
        assert tk["error_prob"] == pytest.approx(np.sum(h * p) / h.sum(), rel=1e-12)
        assert tk["bins"] == np.count_nonzero(h) and tk["worst"] == np.max(p[h > 0])
        assert tk["code_steps"] > 0 and tk["carry_steps"] > 0     # it dithers across the carry
    # the loss spreads the phases and raises the error probability by orders of magnitude
    assert lossy["bins"] > quiet["bins"] + 20
    assert lossy["error_prob"] > 1e3 * quiet["error_prob"]


def test_a_lock_at_the_carry_with_the_loss_is_at_the_right_frequency():
    # the loss slows the ring's edges at each step up across the carry: the loop sits a few codes higher,
    # where the law alone reads about +1500 ppm, while its edges run at rate / 2
    law = loop.DcoLaw.typed("tt")
    band, rate = M.carry_rates(law)[0]
    c = M.cold_lock_case(law, loop.Response.typed("long"), rate, 10e-12, 1, dac_loss_s=0.143e-12)
    assert c["right"] and abs(c["err_ppm"]) < 200 and c["band"] == band
    assert (law.f_hz(band, c["code"]) / (rate / 2) - 1) * 1e6 > 500


def test_the_carry_figures_print_under_their_own_names(capsys):
    link = quiet_link(0.143e-12)
    cy = {"band": 1, "rate": 1.374e9, "losses": {(511, 512): 73.3e-12, (512, 511): 69.6e-12},
          "loss_s_per_unit": 73.3e-12 / 512, "jtol_uipp": 0.125,
          "track": {"locked": True, "held": True, "error_prob": 2.5e-9, "bins": 37, "worst": 1e-6, "samples": 1000,
                    "code_steps": 10, "carry_steps": 4, "link": link}}
    M.print_carry([cy], 0.0408)
    lines = capsys.readouterr().out.splitlines()
    figs = [ln.split("#")[0].strip() for ln in lines if not ln.startswith("#")]
    assert figs == ["jtol_20mhz_carry_uipp = 0.125", "carry_track_error_prob = 2.5e-09",
                    "carry_track_phase_bins = 37"]
    assert any("band 1" in ln and "1.3740 Gb/s" in ln and "+143.16 fs a unit" in ln for ln in lines if ln.startswith("#"))
    cy["track"]["error_prob"] = math.nan
    with pytest.raises(M.ModelBenchError):
        M.print_carry([cy], 0.0408)
