"""Transistor pulse responses of the front end, for the model's statistical eye (R3).

The path is benches/ctle_eye.py's, netlist for netlist: bench driver (50 ohm a side, 150 ps 20-80 %
edges), channel, rx_term, bias_gen, two ctle_stage, the wires, and the four sa_latch clocked at
rate/2 as the sampler loads; the response is read at c2p - c2n, the samplers' inputs.

What is simulated, and why: one step, from the operating point with the driver at 0 V differential
(R2) to the "1" level (+0.4 V a side open circuit), held for STEP_TAIL_S. Then
    s(t)  = (c2p - c2n)(t) - its level before the step          the step response
    h(t)  = s(t) - s(t - UI)                                      the response to one bit
and a bit stream a_k = +-1 gives v(t) = sum_k a_k h(t - k UI) = sum_k (a_k - a_(k-1)) s(t - k UI).
A 1 among 0s is +2 h against the all-0 level, a 0 among 1s is -2 h against the all-1 level: the
differential path is symmetric (no mismatch at a corner), so the two are mirror images and one step
gives both. The step is taken instead of two isolated-bit runs because it starts from an exact
steady state (the DC blocks hold no charge from earlier bits, R2), leaves no baseline to subtract,
and one run gives the bit response at any UI. What superposition leaves out (the CTLE's compression
at the largest swings, the samplers' data-dependent kick) is measured by check_linearity: a PRBS7
waveform rebuilt from s(t) against the same PRBS7 simulated by benches/ctle_eye.py. Checked once,
`python3 -m benches.pulse --check-linearity` as a command bench under `signoff sim` at tt, long
channel, boost 5, 1.25 Gb/s, commit dc07957: 2.8 mV rms and 11.9 mV peak error over one PRBS7
period of c2p - c2n; eye height held over 0.45 UI 252.5 mV simulated, 246.5 mV rebuilt; width at
+-30 mV 0.884 UI simulated, 0.875 UI rebuilt. The same at ss and ff (commit 804f2c2): 6.0 and 2.4 mV
rms, 23.6 and 10.4 mV peak; heights 294.7 / 287.4 and 210.1 / 202.6 mV simulated / rebuilt.

    pulse_response(folder, channel, rate_bps, boost) -> (t_s, v)   h(t); t_s from the bit's start
    step_response(folder, channel, rate_bps, boost)  -> Step       s(t), dc_v, delay_s, cpu_s
Both need $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_VDD (signoff sets them for a command bench).

    python3 -m benches.pulse [--channel long] [--boost N] [--rate-gbps 1.25] [--check-linearity]
prints a summary: DC level, delay, the main cursor and its neighbours at UI spacing.
"""

import argparse
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import ctle_eye  # noqa: E402
from benches import measure  # noqa: E402

STEP_TAIL_S = 24e-9        # after the step: the long channel's bit response is within 1 % of its DC level by then
T_STEP_S = 10e-12          # largest time step of the step run
GRID_S = 1e-12             # the returned arrays' spacing
PRE_S = 1e-9               # returned before the step (zero there)


class Step(NamedTuple):
    t_s: np.ndarray        # from the mid-point of the driver's edge
    v: np.ndarray          # s(t), volts at c2p - c2n, zero before the step
    dc_v: float            # the level that a long run of ones settles to (mean of the last clock period)
    delay_s: float         # from the driver's edge to s crossing half of dc_v
    cpu_s: float


def settle_level(t_s, v, t_from_s, t_to_s):
    """Mean of v over [t_from_s, t_to_s] on a uniform grid; the window must lie inside the record."""
    t_s, v = np.asarray(t_s, float), np.asarray(v, float)
    if not t_s[0] <= t_from_s < t_to_s <= t_s[-1]:
        raise ctle_eye.BenchError(f"the window {t_from_s} to {t_to_s} s lies outside the record")
    grid = np.linspace(t_from_s, t_to_s, 401)
    return float(np.mean(np.interp(grid, t_s, v)))


def delay_to_half(t_s, s, dc_v):
    """The first time s reaches half of dc_v (in dc_v's direction), by linear interpolation."""
    t_s, s = np.asarray(t_s, float), np.asarray(s, float)
    if not abs(dc_v) > 0:
        raise ctle_eye.BenchError("the step settles to zero: no delay can be read")
    x = s * np.sign(dc_v) - abs(dc_v) / 2
    k = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    if k.size == 0:
        raise ctle_eye.BenchError("the step never reaches half its final level")
    k = k[0]
    return float(t_s[k] - x[k] * (t_s[k + 1] - t_s[k]) / (x[k + 1] - x[k]))


def step_from_wave(t_s, vdiff, t_edge_s, clock_period_s, grid_s=GRID_S, pre_s=PRE_S):
    """s(t) on a uniform grid from pre_s before the edge to the record's end, the pre-step level
    (mean over the clock period before the edge's start) taken off; dc_v over the last clock period."""
    t_s, vdiff = np.asarray(t_s, float), np.asarray(vdiff, float)
    edge_start = t_edge_s - ctle_eye.EDGE_S / 2
    base = settle_level(t_s, vdiff, edge_start - clock_period_s, edge_start)
    grid = np.arange(-pre_s, t_s[-1] - t_edge_s, grid_s)
    s = np.interp(t_edge_s + grid, t_s, vdiff) - base
    s[grid < -ctle_eye.EDGE_S / 2] = 0.0
    dc = settle_level(grid, s, grid[-1] - clock_period_s, grid[-1])
    return grid, s, dc, delay_to_half(grid, s, dc)


def pulse_from_step(t_s, s, ui_s):
    """h(t) = s(t) - s(t - ui_s) on t_s's uniform grid (s is zero before the grid starts)."""
    t_s, s = np.asarray(t_s, float), np.asarray(s, float)
    if t_s.size < 2 or t_s.shape != s.shape:
        raise ctle_eye.BenchError("the step needs matching time and value arrays")
    dt = t_s[1] - t_s[0]
    if not np.allclose(np.diff(t_s), dt, rtol=1e-6, atol=1e-18):
        raise ctle_eye.BenchError("the step's time grid is not uniform")
    if not 0 < ui_s < t_s[-1] - t_s[0]:
        raise ctle_eye.BenchError(f"a UI of {ui_s} s does not fit the step's record")
    return t_s.copy(), s - np.interp(t_s - ui_s, t_s, s, left=0.0)


def rebuild(t_s, s, levels, ui_s, t0_s, t_out_s):
    """The waveform that superposition of the step gives for driver levels (+1, -1 or 0 a bit, bit k
    starting at t0_s + k ui_s, 0 before t0_s): sum_k (a_k - a_(k-1)) s(t - t0_s - k ui_s), at t_out_s.
    s(t) is taken as its last value beyond its record."""
    t_s, s, levels = np.asarray(t_s, float), np.asarray(s, float), np.asarray(levels, float)
    steps = np.diff(np.concatenate(([0.0], levels)))
    out = np.zeros_like(np.asarray(t_out_s, float))
    for k in np.nonzero(steps)[0]:
        out += steps[k] * np.interp(t_out_s - t0_s - k * ui_s, t_s, s, left=0.0, right=s[-1])
    return out


def check_linearity(step, t_s, v, bits, t0_s, ui_s, first=ctle_eye.SKIP_BITS, count=ctle_eye.PERIOD_BITS):
    """The simulated PRBS waveform (t_s, v for bits +-1 from t0_s) against the one rebuilt from the
    step, over the measured bits: rms and largest error (mV), and the eye height that each gives."""
    levels = np.where(np.asarray(bits) == 1, 1.0, -1.0)
    window = (t_s >= t0_s + first * ui_s) & (t_s <= t0_s + (first + count) * ui_s)
    rebuilt = rebuild(step.t_s, step.v, levels, ui_s, t0_s, t_s)
    err = (rebuilt - v)[window]
    sim = ctle_eye.eye_figures(*ctle_eye.eye_profile(t_s, v, bits, t0_s, ui_s, first, count), ui_s)
    lin = ctle_eye.eye_figures(*ctle_eye.eye_profile(t_s, rebuilt, bits, t0_s, ui_s, first, count), ui_s)
    return {"linearity_rms_mv": 1e3 * float(np.sqrt(np.mean(err ** 2))),
            "linearity_max_mv": 1e3 * float(np.max(np.abs(err))),
            "height_sim_mv": sim["height_045ui_mv"], "height_rebuilt_mv": lin["height_045ui_mv"],
            "width_sim_ui": sim["width_30mv_ui"], "width_rebuilt_ui": lin["width_30mv_ui"]}


def step_response(folder, channel, rate_bps, boost, vdd_v=None):
    """Runs the step through the front end in folder (made if needed) at the corner of
    $SIGNOFF_HEADER; the samplers are clocked at rate_bps/2 as in ctle_eye."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd_v = float(ctle_eye.env("SIGNOFF_VDD")) if vdd_v is None else vdd_v
    ui = 1 / rate_bps
    ctle_eye.write_channel(folder, channel)
    n_bits = int(np.ceil(STEP_TAIL_S / ui))
    t_edge = ctle_eye.T_START_S
    points = ctle_eye.driver_points(np.ones(n_bits), ui, t_edge)
    ck0_s = t_edge + ctle_eye.CENTRE_UI[channel] * ui
    tstop = t_edge + n_bits * ui
    tag = f"step_{channel}_b{boost}_{rate_bps / 1e6:.0f}"
    text, vectors = ctle_eye.deck(f"* pulse: step through the {channel} channel, boost {boost}, clocks at "
                                  f"{rate_bps / 2e6:g} MHz", vdd_v, channel, boost, points, rate_bps, ck0_s,
                                  tstop, f"{tag}.dat", T_STEP_S)
    cpu = ctle_eye.run_ngspice(folder, tag, text)
    wave = measure.read_wrdata(folder / f"{tag}.dat", vectors)
    t, vd = wave["time"], wave["v(c2p)"] - wave["v(c2n)"]
    grid, s, dc, delay = step_from_wave(t, vd, t_edge, 2 * ui)
    return Step(grid, s, dc, delay, cpu)


def pulse_response(folder, channel, rate_bps, boost):
    """(t_s, v): the response at c2p - c2n to one bit of the stream (+1 against the 0 V level; see
    the module's note), t_s from the mid-point of the bit's first edge at the driver."""
    step = step_response(folder, channel, rate_bps, boost)
    return pulse_from_step(step.t_s, step.v, 1 / rate_bps)


def cursors(t_s, h, ui_s, before=1, after=6):
    """Main cursor (the peak of h) and the values at whole UI before and after it."""
    k = int(np.argmax(h))
    times = t_s[k] + ui_s * np.arange(-before, after + 1)
    return t_s[k], np.interp(times, t_s, h)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--channel", choices=("long", "short"), default="long")
    parser.add_argument("--boost", type=int, default=None)
    parser.add_argument("--rate-gbps", type=float, default=ctle_eye.RATE_BPS / 1e9)
    parser.add_argument("--check-linearity", action="store_true",
                        help="also run ctle_eye's PRBS7 and compare it with the waveform rebuilt from the step")
    args = parser.parse_args(argv)
    folder = Path(ctle_eye.env("SIGNOFF_DIR"))
    boost = ctle_eye.BOOST_CODE[args.channel] if args.boost is None else args.boost
    rate = args.rate_gbps * 1e9
    ui = 1 / rate
    print(f"# pulse: {args.channel} channel, boost {boost}, {rate / 1e9:g} Gb/s, corner "
          f"{os.environ.get('SIGNOFF_CORNER', '?')}: step run ...", flush=True)
    step = step_response(folder, args.channel, rate, boost)
    t, h = pulse_from_step(step.t_s, step.v, ui)
    t_main, c = cursors(t, h, ui)
    print(f"# step run {step.cpu_s:.1f} s CPU; cursors at -1 .. +6 UI from the main one (mV): "
          + " ".join(f"{1e3 * x:.1f}" for x in c), flush=True)
    print(f"dc_level_mv = {1e3 * step.dc_v:.2f}")
    print(f"delay_ps = {1e12 * step.delay_s:.1f}")
    print(f"main_cursor_mv = {1e3 * c[1]:.2f}")
    print(f"main_cursor_ps = {1e12 * t_main:.1f}")
    print(f"isi_sum_mv = {1e3 * (np.sum(np.abs(c)) - abs(c[1])):.2f}")
    if args.check_linearity:
        vdd_v = float(ctle_eye.env("SIGNOFF_VDD"))
        print("# PRBS7 run for the linearity check ...", flush=True)
        te, ve, f, wave, bits = ctle_eye.run_eye(folder, vdd_v, args.channel, boost, rate)
        lin = check_linearity(step, te, ve, bits, ctle_eye.T_START_S, ui)
        for key, value in lin.items():
            print(f"{key} = {value:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ctle_eye.BenchError, measure.MeasureError) as error:
        print(f"Error: pulse: {error}", file=sys.stderr)
        sys.exit(1)
