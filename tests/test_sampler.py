"""The sampler bench's bisection (benches/sampler.py): its decisions replayed from a log.

A comparator of known threshold is run through the same bisection here, written out as the deck's
trial lines, and read back: the offset must come out within the last bracket, for thresholds of both
signs; a swapped sign, an offset outside the range, an undecided q and a garbled or cut-short log
must fail.
"""

import re

import pytest

from benches import sampler

VDD = 1.8


def log_for(threshold_mv, swapped=False, range_mv=sampler.RANGE_MV, bisections=sampler.BISECTIONS):
    """The trial lines that the deck prints for an ideal comparator deciding at threshold_mv."""
    def q_v(vin_mv):
        above = vin_mv > threshold_mv
        return VDD if above != swapped else 0.0
    lines, lo, hi = [], -range_mv, range_mv
    for n, vin in enumerate([lo, hi]):
        lines.append(f"trial {n} vin_mv = {vin} q_v = {q_v(vin)}")
    for n in range(2, bisections + 2):
        mid = (lo + hi) / 2
        q = q_v(mid)
        lines.append(f"trial {n} vin_mv = {mid:.10g} q_v = {q:.6g}")
        if q > VDD / 2:
            hi = mid
        else:
            lo = mid
    return "\n".join(["Circuit: * sampler", "Doing analysis at TEMP = 27"] + lines + ["ngspice-45 done"])


@pytest.mark.parametrize("threshold_mv", [7.3, -12.6, 0.04, 29.9, -41.7])
def test_known_offset_found_within_the_step(threshold_mv):
    offset_mv, step_mv = sampler.offset_from_trials(sampler.parse_trials(log_for(threshold_mv)), VDD)
    assert step_mv == pytest.approx(2 * sampler.RANGE_MV / 2 ** sampler.BISECTIONS)
    assert step_mv < 0.2
    assert abs(offset_mv - threshold_mv) <= step_mv / 2 + 1e-9


def test_a_factor_of_two_and_a_sign_are_told_apart():
    a, _ = sampler.offset_from_trials(sampler.parse_trials(log_for(8.0)), VDD)
    b, _ = sampler.offset_from_trials(sampler.parse_trials(log_for(16.0)), VDD)
    c, _ = sampler.offset_from_trials(sampler.parse_trials(log_for(-8.0)), VDD)
    assert abs(b - 2 * a) < 0.3 and abs(c + a) < 0.3 and a > 7.8


def test_a_swapped_sign_fails():
    with pytest.raises(sampler.SamplerError, match="swapped"):
        sampler.offset_from_trials(sampler.parse_trials(log_for(5.0, swapped=True)), VDD)


def test_an_offset_outside_the_range_fails():
    with pytest.raises(sampler.SamplerError, match="outside"):
        sampler.offset_from_trials(sampler.parse_trials(log_for(80.0)), VDD)


def test_an_undecided_q_fails():
    text = re.sub(r"^(trial 6 vin_mv = \S+ q_v = )\S+$", r"\g<1>0.9", log_for(3.0), flags=re.M)
    assert "q_v = 0.9" in text
    with pytest.raises(sampler.SamplerError, match="no decision"):
        sampler.offset_from_trials(sampler.parse_trials(text), VDD)


def test_a_garbled_trial_line_fails():
    text = re.sub(r"^(trial 4 vin_mv = \S+ q_v = )\S+$", r"\g<1>nan?", log_for(3.0), flags=re.M)
    assert "nan?" in text
    with pytest.raises(sampler.SamplerError):
        sampler.offset_from_trials(sampler.parse_trials(text), VDD)


def test_a_cut_short_log_fails():
    text = "\n".join(log_for(3.0).splitlines()[:8])
    with pytest.raises(sampler.SamplerError, match="trials"):
        sampler.offset_from_trials(sampler.parse_trials(text), VDD)


def test_an_empty_log_fails():
    with pytest.raises(sampler.SamplerError):
        sampler.offset_from_trials(sampler.parse_trials(""), VDD)


def test_a_trial_off_the_bracket_fails():
    # a deck whose bisection moved the wrong end of the bracket: its third trial is not the middle
    lines = log_for(10.0).splitlines()
    lines = [line.replace("trial 3 vin_mv = 32 ", "trial 3 vin_mv = -32 ") for line in lines]
    assert any("vin_mv = -32 " in line for line in lines)
    with pytest.raises(sampler.SamplerError, match="middle"):
        sampler.offset_from_trials(sampler.parse_trials("\n".join(lines)), VDD)


def test_trials_out_of_order_fail():
    lines = log_for(3.0).splitlines()
    i, j = lines.index(next(l for l in lines if l.startswith("trial 4 "))), \
        lines.index(next(l for l in lines if l.startswith("trial 5 ")))
    lines[i], lines[j] = lines[j], lines[i]
    with pytest.raises(sampler.SamplerError, match="order"):
        sampler.parse_trials("\n".join(lines))
