"""Bench ctle_eye: the CTLE's output eye through its real neighbours, PRBS7 on the long channel.

Path (every block as transistors, each loaded by its next stage):
  bench driver (50 ohm a side, +-0.4 V open circuit a side = 800 mVppd into 100 ohm, linear edges of
  150 ps from 20 to 80 %, 0 V differential through the operating point and the first T_START_S: R2)
  -> channel (model/channel.py, written into the run folder) -> rx_term (its own centre tap)
  -> ctle_stage -> 30 um of wire -> ctle_stage -> 150 um of wire -> four sa_latch, clocked at their
  four phases (ck0, ck90, ck180, ck270 at rate/2, from sources through 50 ohm with 150 ps 20-80 %
  edges, each on its 100 um of wire), each q into one demultiplexer input (2 fF); bias_gen feeds
  both CTLE tails, its DCO and DAC currents sink into their reference diodes (dco_core's, idac10's).
The data samplers' clocks sit at the eye centre expected for the channel (CENTRE_UI); the bench
prints where they fell against the eye it measured and reruns once if that is over MAX_PHASE_UI.

Prints, from c2p - c2n at the samplers' inputs over one whole PRBS7 period after SKIP_BITS:
  height_045ui_mv  eye height held over a 0.45 UI window (row ctle_eye, >= 120 mVppd)
  eye_offset_mv    (least one + greatest zero)/2 at the window's centre (R2: <= 5 mV)
  width_30mv_ui    longest span where the ones stay >= +30 mV and the zeros <= -30 mV
and the operating levels (pad and stage-2 common modes, the CTLE tail current from the supply).

    signoff sim signoff/rx.toml ctle_eye --corner tt      (or: python3 -m benches.ctle_eye under signoff)
    python3 -m benches.ctle_eye --channel short --boost 2 --png plots/x.png
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure  # noqa: E402
from model import channel as channel_model  # noqa: E402

RATE_BPS = 1.25e9
EDGE_2080_S = 150e-12              # bench driver and clock edges, 20 to 80 %
EDGE_S = EDGE_2080_S / 0.6         # the same linear edge 0 to 100 %: 250 ps
DRIVE_V = 0.4                      # open circuit a side: 800 mVppd into a matched load
R_SOURCE_OHM = 50                  # driver, a side
R_CLOCK_OHM = 50                   # clock sources
T_START_S = 3e-9                   # driver at 0 V differential while the blocks start (R2)
T_STEP_S = 20e-12                  # the largest time step (10 ps moved the waveform by <= 3 mV, 0.9 mV rms, at 1.5x the CPU)
SKIP_BITS = 16                     # bits that fill the channel before the measured period
PERIOD_BITS = 127                  # one whole PRBS7 period is measured
SPAN_UI = 5.0                      # sampling instants searched after each bit's start
WINDOW_UI = 0.45
THRESH_V = 0.030
GRID_S = 1e-12
MAX_PHASE_UI = 0.15
# Boost code (b2 b1 b0 as a number) for each channel: a register default per channel in rx_logic.
BOOST_CODE = {"long": 5, "short": 2}
# Eye centre after a bit's start at the driver, in UI, expected for each channel at 1.25 Gb/s
# (channel delay + front end + half a UI); measured at tt, checked in every run.
CENTRE_UI = {"long": 2.59, "short": 0.88}
SAMPLER_PHASES = ("ck0", "ck90", "ck180", "ck270")


class BenchError(RuntimeError):
    """The bench can't give its figures."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run this bench through signoff (signoff sim signoff/rx.toml ctle_eye)")
    return value


def boost_bits(code):
    if not 0 <= int(code) <= 7:
        raise BenchError(f"boost code {code} is not 0 to 7")
    return [(int(code) >> k) & 1 for k in range(3)]


# --- Stimulus ---------------------------------------------------------------------------

def driver_points(levels, ui_s, t_start_s, edge_s=EDGE_S):
    """(t, v) corners of one side's open-circuit voltage: 0 until t_start_s, then one level a UI
    (+1, -1 or 0 in units of DRIVE_V), linear edges of edge_s (0 to 100 %) centred on each bit
    boundary: bit k starts at t_start_s + k ui_s."""
    levels = np.asarray(levels, float)
    if levels.size == 0 or not np.isin(levels, (-1, 0, 1)).all():
        raise BenchError("driver levels must be a non-empty list of -1, 0 and +1")
    if not 0 < edge_s < ui_s or t_start_s < edge_s:
        raise BenchError(f"an edge of {edge_s} s does not fit a UI of {ui_s} s after {t_start_s} s")
    points, previous = [(0.0, 0.0)], 0.0
    for k, level in enumerate(levels * DRIVE_V):
        t_k = t_start_s + k * ui_s
        if level != previous:
            points += [(t_k - edge_s / 2, previous), (t_k + edge_s / 2, level)]
        previous = level
    points.append((t_start_s + levels.size * ui_s, previous))
    return points


def pwl(points, sign):
    return "PWL(" + " ".join(f"{t:.6e} {sign * v:.6f}" for t, v in points) + ")"


def clock_sources(vdd_v, rate_bps, ck0_s):
    """The four sampler clocks at rate/2: ck0's mid-rail rising crossings at ck0_s + 2k UI, the
    others a quarter period apart; 150 ps 20-80 % edges, through R_CLOCK_OHM, on their wires."""
    ui = 1 / rate_bps
    period = 2 * ui
    lines = []
    for k, name in enumerate(SAMPLER_PHASES):
        mid = (ck0_s + k * ui / 2) % period
        delay = mid - EDGE_S / 2
        if delay < 0:
            delay += period
        lines += [f"V{name} {name}_s 0 PULSE(0 {vdd_v} {delay:.6e} {EDGE_S:.4e} {EDGE_S:.4e} "
                  f"{period / 2 - EDGE_S:.6e} {period:.6e})",
                  f"R{name} {name}_s {name} {R_CLOCK_OHM}",
                  f"Ccw_{name} {name} 0 15f $ 100 um to the sampler, 0.15 fF/um"]
    return lines


def frontend(vdd_v, channel, boost, points, rate_bps, ck0_s):
    """Driver, channel, rx_term, bias_gen, two ctle_stage and four clocked sa_latch, as in the lane."""
    b = boost_bits(boost)
    lines = [
        f"Vdd vdd 0 {vdd_v}",
        f"Vdd_ctle vdd_ctle 0 {vdd_v} $ the CTLE stages' own supply pin, so that their current is read alone",
        f"Ven_bias en_bias 0 {vdd_v}",
        f"Ven_rx en_rx 0 {vdd_v}",
        "Ven_fast en_fast 0 0",
        *[f"Vb{k} b{k} 0 {vdd_v if bit else 0}" for k, bit in enumerate(b)],
        f"Vdrvp drvp 0 {pwl(points, +1)}",
        f"Vdrvn drvn 0 {pwl(points, -1)}",
        f"Rdrvp drvp txp {R_SOURCE_OHM}",
        f"Rdrvn drvn txn {R_SOURCE_OHM}",
        f"Xch txp txn padp padn channel_{channel}",
        "Xterm padp padn en_fast vdd 0 rx_term",
        "Xbias en_bias nbias iref_dco iref_dac vdd 0 bias_gen",
        "* bias_gen's other outputs into their next stages' reference diodes (dco_core, idac10)",
        "XMdco_ref iref_dco iref_dco 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2",
        "XMdac_ref iref_dac iref_dac 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=64 m=64",
        "Xctle1 padp padn c1p c1n b0 b1 b2 en_rx nbias vdd_ctle 0 ctle_stage",
        "Xctle2 c1p c1n c2p c2n b0 b1 b2 en_rx nbias vdd_ctle 0 ctle_stage",
        "* wires between blocks, 0.15 fF/um (the cells hold their own inner wires)",
        "Ccw_c1p c1p 0 4.5f $ 30 um, stage 1 to stage 2",
        "Ccw_c1n c1n 0 4.5f $ 30 um, stage 1 to stage 2",
        "Ccw_c2p c2p 0 22.5f $ 150 um, stage 2 to the four samplers",
        "Ccw_c2n c2n 0 22.5f $ 150 um, stage 2 to the four samplers",
        *clock_sources(vdd_v, rate_bps, ck0_s),
    ]
    for name in SAMPLER_PHASES:
        lines += [f"Xsa_{name} {name} c2p c2n q_{name} qb_{name} vdd 0 sa_latch",
                  f"Cload_q_{name} q_{name} 0 2f $ the demultiplexer's d input (its wire is in sa_latch)"]
    return lines


def deck(title, vdd_v, channel, boost, points, rate_bps, ck0_s, tstop_s, data_file, step_s=T_STEP_S):
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vectors = ["v(c2p)", "v(c2n)", "v(padp)", "v(padn)", "i(vdd_ctle)"]
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        ".include channel.spice",
        *frontend(vdd_v, channel, boost, points, rate_bps, ck0_s),
        ".control", "set num_threads=1", "option klu",
        f"tran {step_s:.3e} {tstop_s:.4e} 0 {step_s:.3e}",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
        f"wrdata {data_file} " + " ".join(vectors), "quit", ".endc", ".end"]) + "\n", vectors


FATAL = ("timestep too small", "simulation(s) aborted", "singular matrix", "source stepping failed",
         "no such vector", "unknown subckt", "could not find a valid modelname")


def run_ngspice(folder, name, text):
    """Runs one deck in folder; any ngspice error or a non-zero exit raises BenchError."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    before = os.times()
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    body = log.read_text(errors="replace")
    bad = [line for line in body.splitlines()
           if line.lower().startswith(("error", "fatal")) or any(word in line.lower() for word in FATAL)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {path}: {(bad or ['exit code %d' % done.returncode])[0]}")
    after = os.times()
    return (after.children_user - before.children_user) + (after.children_system - before.children_system)


def write_channel(folder, channel):
    (Path(folder) / "channel.spice").write_text(channel_model.subckt_text(channel))


# --- The eye ----------------------------------------------------------------------------

def eye_profile(t_s, v, bits, t0_s, ui_s, first=SKIP_BITS, count=PERIOD_BITS, span_ui=SPAN_UI, grid_s=GRID_S):
    """At each sampling instant tau after a bit's start (0 to span_ui UI, on a grid_s grid), the
    least value over the ones and the greatest over the zeros among bits first .. first+count-1
    (bit k starts at t0_s + k ui_s). Returns (tau_s, low_one_v, high_zero_v)."""
    t_s, v, bits = np.asarray(t_s, float), np.asarray(v, float), np.asarray(bits)
    if t_s.ndim != 1 or t_s.shape != v.shape or t_s.size < 100:
        raise BenchError("the waveform needs matching time and value arrays of 100 points or more")
    if np.any(np.diff(t_s) < 0) or not np.all(np.isfinite(v)):
        raise BenchError("the waveform's time is not increasing or a value is not finite")
    if first < 0 or first + count > bits.size:
        raise BenchError(f"bits {first} to {first + count - 1} asked of {bits.size} sent")
    n = np.arange(first, first + count)
    tau = np.arange(0.0, span_ui * ui_s, grid_s)
    if t0_s + n[0] * ui_s < t_s[0] or t0_s + n[-1] * ui_s + tau[-1] > t_s[-1]:
        raise BenchError("the waveform does not cover the bits and sampling instants asked")
    ones, zeros = n[bits[n] == 1], n[bits[n] == 0]
    if ones.size == 0 or zeros.size == 0:
        raise BenchError("the measured bits need both ones and zeros")
    low1 = np.interp(t0_s + ones[:, None] * ui_s + tau[None, :], t_s, v).min(axis=0)
    high0 = np.interp(t0_s + zeros[:, None] * ui_s + tau[None, :], t_s, v).max(axis=0)
    return tau, low1, high0


def eye_figures(tau_s, low1, high0, ui_s, window_ui=WINDOW_UI, thresh_v=THRESH_V):
    """height_045ui_mv: the best, over windows of window_ui, of the least opening (low1 - high0)
    inside the window; eye_offset_mv: (low1 + high0)/2 at that window's centre (the middle of the
    run of windows within 0.1 mV of the best); width_30mv_ui: the
    longest run of instants with low1 >= +thresh and high0 <= -thresh; centre_s: the window's centre."""
    tau_s = np.asarray(tau_s, float)
    step = tau_s[1] - tau_s[0]
    opening = np.asarray(low1) - np.asarray(high0)
    w = int(round(window_ui * ui_s / step))
    if w < 1 or w + 1 > opening.size:
        raise BenchError("the window does not fit the instants searched")
    held = np.lib.stride_tricks.sliding_window_view(opening, w + 1).min(axis=1)
    i = int(np.argmax(held))
    # where several windows hold the same height (a flat eye), take the middle one of that run
    flat = held >= held[i] - 1e-4
    lo, hi = i, i
    while lo > 0 and flat[lo - 1]:
        lo -= 1
    while hi < held.size - 1 and flat[hi + 1]:
        hi += 1
    centre = (lo + hi) // 2 + w // 2
    ok = (np.asarray(low1) >= thresh_v) & (np.asarray(high0) <= -thresh_v)
    best = run = 0
    for flag in ok:
        run = run + 1 if flag else 0
        best = max(best, run)
    return {"height_045ui_mv": 1e3 * held[i],
            "width_30mv_ui": (best - 1) * step / ui_s if best > 1 else 0.0,
            "eye_offset_mv": 1e3 * (low1[centre] + high0[centre]) / 2,
            "centre_s": float(tau_s[centre])}


def sampler_phase_ui(ck0_s, t0_s, centre_s, ui_s):
    """Where the data samplers' clock crossings (ck0 and ck180, every UI from ck0_s) fall against the
    eye centre (t0_s + centre_s, every UI), in UI within (-0.5, 0.5]; positive: after the centre."""
    x = ((ck0_s - t0_s - centre_s) / ui_s) % 1.0
    return x - 1.0 if x > 0.5 else x


def plot_eye(t_s, v, bits, t0_s, ui_s, centre_s, png, title, first=SKIP_BITS, count=PERIOD_BITS):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(4.2, 3.0), dpi=100)
    x = np.linspace(-1.0, 1.0, 201)
    for k in range(first, first + count - 1):
        ax.plot(x, 1e3 * np.interp(t0_s + k * ui_s + centre_s + x * ui_s, t_s, v), color="tab:blue", lw=0.5, alpha=0.4)
    ax.axvspan(-WINDOW_UI / 2, WINDOW_UI / 2, color="tab:orange", alpha=0.15, lw=0)
    ax.set_xlabel("time from eye centre (UI)")
    ax.set_ylabel("c2p - c2n at the samplers (mV)")
    ax.set_title(title, fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png)


# --- The bench --------------------------------------------------------------------------

def prbs_bits(start=0):
    """The bits sent: PRBS7 from the lane's seed, its first `start` bits left out (the seed's
    sequence opens on six zeros; start=6 opens on a one, for R2's start-on-a-1 run)."""
    n = SKIP_BITS + PERIOD_BITS + int(np.ceil(SPAN_UI)) + 1
    return measure.prbs7(n + start)[start:]


def run_eye(folder, vdd_v, channel, boost, rate_bps=RATE_BPS, centre_ui=None, tag="eye", start=0):
    """One transient of the PRBS7 through the front end; returns (t_s, vdiff, figures, wave, bits)."""
    ui = 1 / rate_bps
    bits = prbs_bits(start)
    points = driver_points(np.where(bits == 1, 1, -1), ui, T_START_S)
    centre_ui = CENTRE_UI[channel] if centre_ui is None else centre_ui
    ck0_s = T_START_S + centre_ui * ui
    tstop = T_START_S + bits.size * ui
    text, vectors = deck(f"* ctle_eye: PRBS7, {channel} channel, boost {boost}, {rate_bps / 1e9:g} Gb/s",
                         vdd_v, channel, boost, points, rate_bps, ck0_s, tstop, f"{tag}.dat")
    cpu = run_ngspice(folder, tag, text)
    wave = measure.read_wrdata(Path(folder) / f"{tag}.dat", vectors)
    t, vd = wave["time"], wave["v(c2p)"] - wave["v(c2n)"]
    figures = eye_figures(*eye_profile(t, vd, bits, T_START_S, ui), ui)
    figures["sampler_phase_ui"] = sampler_phase_ui(ck0_s, T_START_S, figures["centre_s"], ui)
    figures["cpu_s"] = cpu
    return t, vd, figures, wave, bits


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--channel", choices=("long", "short"), default=os.environ.get("SIGNOFF_CHANNEL", "long"))
    parser.add_argument("--boost", type=int, default=None, help="boost code 0 to 7 (default: the channel's)")
    parser.add_argument("--rate-gbps", type=float, default=float(os.environ.get("SIGNOFF_RATE_GBPS", RATE_BPS / 1e9)))
    parser.add_argument("--start-bit", type=int, default=int(float(os.environ.get("SIGNOFF_START_BIT", 0))),
                        help="PRBS7 bits left out at the start (6: the pattern opens on a one, R2)")
    parser.add_argument("--png", help="eye plot to write")
    args = parser.parse_args(argv)
    folder = Path(env("SIGNOFF_DIR"))
    vdd_v = float(env("SIGNOFF_VDD"))
    boost = BOOST_CODE[args.channel] if args.boost is None else args.boost
    if os.environ.get("SIGNOFF_BOOST"):
        boost = int(float(os.environ["SIGNOFF_BOOST"]))
    rate = args.rate_gbps * 1e9
    write_channel(folder, args.channel)
    print(f"# ctle_eye: {args.channel} channel, boost {boost}, {rate / 1e9:g} Gb/s, PRBS7 from bit {args.start_bit}, corner "
          f"{os.environ.get('SIGNOFF_CORNER', '?')}, vdd {vdd_v} V; PRBS7 transient ...", flush=True)
    t, vd, f, wave, bits = run_eye(folder, vdd_v, args.channel, boost, rate, start=args.start_bit)
    cpu = f["cpu_s"]
    print(f"# eye centre {f['centre_s'] * rate:.3f} UI after the bit's start; data samplers "
          f"{f['sampler_phase_ui']:+.3f} UI from it; {cpu:.1f} s CPU", flush=True)
    if abs(f["sampler_phase_ui"]) > MAX_PHASE_UI:
        centre_ui = f["centre_s"] * rate
        print(f"# samplers off the centre by more than {MAX_PHASE_UI} UI: rerun with them at {centre_ui:.3f} UI",
              flush=True)
        t, vd, f, wave, bits = run_eye(folder, vdd_v, args.channel, boost, rate, centre_ui, tag="eye2",
                                       start=args.start_bit)
        cpu += f["cpu_s"]
        if abs(f["sampler_phase_ui"]) > MAX_PHASE_UI:
            raise BenchError(f"the samplers stay {f['sampler_phase_ui']:+.3f} UI off the eye centre")
    inside = t > T_START_S + SKIP_BITS / rate
    cm2 = np.mean((wave["v(c2p)"][inside] + wave["v(c2n)"][inside]) / 2)
    cm_pad = np.mean((wave["v(padp)"][inside] + wave["v(padn)"][inside]) / 2)
    tails = -np.mean(wave["i(vdd_ctle)"][t < T_START_S]) / 2
    print(f"# pads' common mode {cm_pad:.3f} V, stage 2 output common mode {cm2:.3f} V, "
          f"CTLE tail current {tails * 1e3:.3f} mA a stage from bias_gen", flush=True)
    if args.png:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True).stdout.strip() or "no commit"
        plot_eye(t, vd, bits, T_START_S, 1 / rate, f["centre_s"], args.png,
                 f"python3 -m benches.ctle_eye --png (signoff sim), {os.environ.get('SIGNOFF_CORNER', '?')}, "
                 f"commit {commit}\n{args.channel} channel, boost {boost}: {f['height_045ui_mv']:.0f} mV held "
                 f"over 0.45 UI, {f['width_30mv_ui']:.2f} UI at +-30 mV")
    print(f"boost_code = {boost}")
    print(f"# ngspice CPU {cpu:.1f} s", flush=True)
    print(f"sampler_phase_ui = {f['sampler_phase_ui']:.3f}")
    print(f"width_30mv_ui = {f['width_30mv_ui']:.4f}")
    print(f"eye_offset_mv = {f['eye_offset_mv']:.3f}")
    print(f"height_045ui_mv = {f['height_045ui_mv']:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"Error: ctle_eye: {error}", file=sys.stderr)
        sys.exit(1)
