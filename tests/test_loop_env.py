"""The loop model's environment (model/loop.py): DCO law, port-to-time map, rate, slip, idle."""

import numpy as np
import pytest

from model.loop import DcoLaw, Link, Response

RATE = 1.25e9


def flat_law(f_hz=625e6):
    """A law at one frequency (1 kHz across the codes, so it is strictly a law)."""
    return DcoLaw({b: ([0, 1023], [f_hz, f_hz + 1e3]) for b in range(4)}, name="flat")


def quiet(rate=RATE, law=None, **kw):
    args = dict(rj_ui_rms=0.0, dco_jitter_s_rms=0.0, supply_mvpp=0.0, sampler_noise_v=0.0, channel="short")
    args.update(kw)
    return Link(rate, law or flat_law(rate / 2), **args)


def prbs7(n):
    lf, out = 0x7F, []
    for _ in range(n):
        nb = ((lf >> 6) ^ (lf >> 5)) & 1
        lf = ((lf << 1) | nb) & 0x7F
        out.append(nb)
    return out


def unpack(words):
    return np.array([(int(w) >> i) & 1 for w in words for i in range(8)])


def test_law_interpolates_through_its_points_and_in_current():
    law = DcoLaw({b: ([0, 512, 1023], [400e6 + 100e6 * b, 450e6 + 100e6 * b, 520e6 + 100e6 * b]) for b in range(4)})
    assert law.f_hz(2, 512) == pytest.approx(650e6)
    assert law.f_hz(0, 1023) == pytest.approx(520e6)
    # on current: a DAC whose upper half gives twice the current a code moves the midpoint's
    # neighbours; the law must follow current, not the code
    codes = np.arange(1024)
    amps = np.where(codes < 512, codes, 512 + 2 * (codes - 512)) * 1e-7
    lin = DcoLaw({b: ([0, 1023], [400e6, 600e6]) for b in range(4)}, dac_currents=(codes, amps))
    assert lin.f_hz(1, 512) == pytest.approx(400e6 + 200e6 * 512 / 1534, rel=1e-9)
    assert lin.f_hz(1, 1023) == pytest.approx(600e6)


@pytest.mark.parametrize("bad", [{}, {0: ([0], [1e6])}, "nan", "order"])
def test_garbled_law_fails(bad):
    if bad == "nan":
        bad = {b: ([0, 1023], [np.nan, 6e8]) for b in range(4)}
    elif bad == "order":
        bad = {b: ([5, 5], [5e8, 6e8]) for b in range(4)}
    with pytest.raises(ValueError):
        DcoLaw(bad)


def test_typed_laws_hold_their_recorded_points():
    # doc/interfaces.md's table: tt band 0 code 0 417.3 MHz, ss band 3 code 1023 774.6 MHz,
    # ff band 3 code 1023 1257.4 MHz (above twice 562.5: the double rate is reachable, C2)
    assert DcoLaw.typed("tt").f_hz(0, 0) == pytest.approx(417.3e6)
    assert DcoLaw.typed("tt").f_hz(1, 512) == pytest.approx(687.1e6)
    assert DcoLaw.typed("ss").f_hz(3, 1023) == pytest.approx(774.6e6)
    assert DcoLaw.typed("ff").f_hz(3, 1023) == pytest.approx(1257.4e6)
    assert DcoLaw.typed("ff").f_hz(3, 1023) > 2 * 562.5e6
    with pytest.raises(ValueError):
        DcoLaw.typed("nokit")


def test_port_to_time_map_with_constant_samplers():
    # (d0, e90, d180, e270): 0 degrees gives d_in[0, 2, 4, 6], 90 e_in[0, 2, 4, 6], 180 d_in[1, 3,
    # 5, 7], 270 e_in[1, 3, 5, 7]
    link = quiet()
    link.set_constant(1, 0, 0, 0)
    assert link.half_word(0, 0)[:2] == (0b01010101, 0)
    link.set_constant(0, 1, 0, 0)
    assert link.half_word(0, 0)[:2] == (0, 0b01010101)
    link.set_constant(0, 0, 1, 0)
    assert link.half_word(0, 0)[:2] == (0b10101010, 0)
    link.set_constant(0, 0, 0, 1)
    assert link.half_word(0, 0)[:2] == (0, 0b10101010)


def test_bits_come_out_oldest_first_at_the_rate():
    # DCO at exactly rate/2, aligned: d_in carries PRBS7 in time order, one bit a half period,
    # and e_in the edges between them (equal to d where no transition)
    link = quiet(phase_ui=0.5)
    d, e, t = link.half_words(np.zeros(64, int), np.zeros(64, int))
    bits = "".join(map(str, unpack(d[8:])))
    ref = "".join(map(str, prbs7(1000)))
    assert bits[:200] in ref
    assert t[10] == pytest.approx(8 / RATE, rel=1e-9)
    db, eb = unpack(d), unpack(e)
    same = db[:-1] == db[1:]
    assert np.all(eb[:-1][same] == db[:-1][same])


def consumed_bits(link, n):
    """Data bits passed, counted by the transitions of the merged d/e stream (PRBS7: 64 in 127)."""
    d, e, _ = link.half_words(np.zeros(n, int), np.zeros(n, int))
    merged = np.ravel(np.column_stack([unpack(d), unpack(e)]))
    return np.count_nonzero(merged[1:] != merged[:-1]) * 127 / 64


@pytest.mark.parametrize("delta", [0.05, -0.05, 0.025])
def test_known_frequency_error_gives_known_slip(delta):
    # the DCO at (1 + delta) rate/2 passes 8 / (1 + delta) bits in each ckd4 cycle
    n = 127 * 20
    link = quiet(law=flat_law(RATE / 2 * (1 + delta)))
    assert consumed_bits(link, n) == pytest.approx(8 * n / (1 + delta), rel=2e-3)


@pytest.mark.parametrize("ppm", [+20000, -20000])
def test_rate_offset_sign(ppm):
    # a positive ppm makes the data faster: more bits pass in the same DCO time
    n = 127 * 20
    link = quiet()
    link.set_ppm(ppm)
    assert consumed_bits(link, n) == pytest.approx(8 * n * (1 + ppm * 1e-6), rel=2e-3)
    assert link.rate_now_bps() == pytest.approx(RATE * (1 + ppm * 1e-6))


def test_drift_sign():
    link = quiet()
    link.set_drift(+100.0)                      # +100 ppm a microsecond
    link.half_words(np.zeros(7813, int), np.zeros(7813, int))   # 50 us
    assert link.rate_now_bps() == pytest.approx(RATE * (1 + 5000e-6), rel=2e-4)


def test_idle_decides_on_the_offsets():
    link = quiet(offsets_v=(-0.01, 0.01, 0.01, -0.01))
    link.set_idle()
    d, e, _ = link.half_word(0, 0)
    assert (d, e) == (0b01010101, 0b10101010)      # (d0, e90, d180, e270) = (1, 0, 0, 1): R8's case


def test_jitter_is_seeded_and_repeats():
    a = Link(RATE, flat_law(), rj_ui_rms=0.05, seed=7).half_words(np.zeros(50, int), np.zeros(50, int))
    b = Link(RATE, flat_law(), rj_ui_rms=0.05, seed=7).half_words(np.zeros(50, int), np.zeros(50, int))
    c = Link(RATE, flat_law(), rj_ui_rms=0.05, seed=8).half_words(np.zeros(50, int), np.zeros(50, int))
    assert all(np.array_equal(x, y) for x, y in zip(a, b))
    assert not np.array_equal(a[1], c[1])


def test_step_from_pulse_sums_shifted_pulses():
    ui = 800e-12
    t = np.arange(0, 10e-9, 1e-12)
    p = np.where((t >= 1e-9) & (t < 1e-9 + ui), 0.2, 0.0)
    r = Response.from_pulse(t, p, ui)
    assert r.s_inf_v == pytest.approx(0.2, rel=1e-3)
    assert r.step_v[int(0.9e-9 / 1e-12)] == pytest.approx(0.0)
    with pytest.raises(ValueError):
        Response.from_pulse(t, p[:-1], ui)


@pytest.mark.parametrize("bad", [dict(rj_ui_rms=-1.0), dict(rj_ui_rms=float("nan")), dict(offsets_v=(0, 0)),
                                 dict(pattern="prbs9")])
def test_garbled_link_fails(bad):
    with pytest.raises(ValueError):
        Link(RATE, flat_law(), **bad)
