"""Bench lane: the receiver slice on transistors, PRBS7 through the long channel, bits compared.

Run by signoff as a command bench (every leaf block in `cell`): it includes $SIGNOFF_HEADER (the
corner's models, temperature and vdd) and $SIGNOFF_NETLIST (the cells) in its own decks, works in
$SIGNOFF_DIR and runs one ngspice thread at a time. Steps:
  1. The DCO code nearest rate/2: short runs of the whole lane with the driver held at 0 V
     differential, the DCO's frequency read from ck0 (until rx_logic finds the code, R6).
  2. Alignment: a short run with data, and a vernier run of one sampler for its aperture delay;
     the data is moved so that the data samplers decide at the eye's centre.
  3. The lane: >= 127 PRBS7 bits through driver (50 ohm a side, 800 mVppd into a matched load,
     150 ps edges), long channel, rx_term, two CTLE stages, four samplers, four demultiplexers;
     the bits read at the demultiplexer outputs through the port-to-time map (R4).
Prints: errors, bits, energy_pj_per_bit, dco_error_ppm, drift_ui, eye_offset_mv, and the early and
late calls of the tracking detector (IAPD) and the acquisition detector (ABPD) on the lane's bits.
Options (stimulus of this bench, for the design-review runs kept as make targets; each may also
come from `signoff sim ... --at phase_ui=X`, which sets $SIGNOFF_PHASE_UI, and likewise
$SIGNOFF_CODE_OFFSET_PCT):
  --phase-ui X         move the data X UI later than the aligned phase (R4: +-0.15)
  --code-offset-pct P  set the DCO code P % of B0 + band S + fine above the one found (R6: +1)
  --channel NAME       long (the default, the specification's lane) or short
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
from model import channel  # noqa: E402

RATE_BPS = 1.25e9
UI_S = 1 / RATE_BPS
F_TARGET_HZ = RATE_BPS / 2          # half rate: one DCO period is two UI
EDGE_S = 150e-12                    # driver edges, 0 to 100 %
DRIVE_V = 0.4                       # open-circuit volts a side: 800 mVppd into a matched load
T_SETTLE_S = 6e-9                   # driver at 0 V differential while the DCO and divider start (R2)
T_STEP_S = 10e-12                   # the largest time step; edges take smaller ones by error control
BOOST = (1, 0, 1)                   # b0 b1 b2: the CTLE code for the long channel (README)
BAND_S = 768                        # fine codes a band adds (architecture)
B0 = 1536                           # dco_core's base current in fine LSBs (its header: I = LSB (B0 + 768 band + fine))
PATTERN = measure.prbs7(127)
DEMUXES = ("d0", "e90", "d180", "e270")
SAMPLER_PHASE = {"d0": "ck0", "e90": "ck90", "d180": "ck180", "e270": "ck270"}
RETIME_PHASE = {"d0": "ck270", "e90": "ck270", "d180": "ck0", "e270": "ck90"}   # doc/interfaces.md


class LaneError(RuntimeError):
    """The bench can't give its figures."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise LaneError(f"${name} is not set: run this bench through signoff (make lane)")
    return value


def pwl(points, scale=1.0, offset=0.0):
    """An ngspice PWL source's value from (time, volts) corners, scaled and offset."""
    return "PWL(" + " ".join(f"{t:.6e} {offset + scale * v:.6f}" for t, v in points) + ")"


def control(tstep_s, tstop_s, vectors, data_file):
    """The deck's control section: one thread, KLU, a transient, the vectors written as columns."""
    return [".control", "set num_threads=1",
            "option klu",                   # about a fifth faster than Sparse on the lane (no bipolars here)
            f"tran {tstep_s:.3e} {tstop_s:.4e}", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
            f"wrdata {data_file} " + " ".join(vectors), "quit", ".endc", ".end"]


def control_sources(vdd_v, band, fine, boost):
    """The bench's stand-ins for rx_logic's static outputs: CMOS levels on the code and enables."""
    if not (0 <= band <= 3 and 0 <= fine <= 1023):
        raise LaneError(f"no such DCO code: band {band}, fine {fine}")
    levels = {f"c{k}": (fine >> k) & 1 for k in range(10)}
    levels |= {"band0": band & 1, "band1": band >> 1 & 1}
    levels |= {f"b{k}": bit for k, bit in enumerate(boost)}
    levels |= {"en_bias": 1, "en_rx": 1, "en_dco": 1, "en_div": 1, "en_fast": 0}
    return "\n".join(f"V{name} {name} 0 {vdd_v if bit else 0}" for name, bit in levels.items())


def lane_netlist(vdd_v, band, fine, driver_points, channel_name):
    """The whole slice at the top level, every block as transistors, each loaded by its next stage."""
    lines = [
        "* driver: 50 ohm a side, +-0.4 V open circuit a side (800 mVppd into 100 ohm), 150 ps edges",
        f"Vdrvp drvp 0 {pwl(driver_points, +1)}",
        f"Vdrvn drvn 0 {pwl(driver_points, -1)}",
        "Rdrvp drvp txp 50",
        "Rdrvn drvn txn 50",
        f"Xch txp txn padp padn channel_{channel_name}",
        "* the receiver's supply: every analog block and clock buffer draws from vdd",
        f"Vdd vdd 0 {vdd_v}",
        control_sources(vdd_v, band, fine, BOOST),
        "Xterm padp padn en_fast vdd 0 rx_term",
        "Xctle1 padp padn c1p c1n b0 b1 b2 en_rx nbias vdd 0 ctle_stage",
        "Xctle2 c1p c1n c2p c2n b0 b1 b2 en_rx nbias vdd 0 ctle_stage",
        "Xbias en_bias nbias iref_dco iref_dac vdd 0 bias_gen",
        "Xdac " + " ".join(f"c{k}" for k in range(10)) + " iref_dac ifine vdd 0 idac10",
        "Xdco en_dco band0 band1 ifine iref_dco ck0 ck90 ck180 ck270 ckdiv vdd 0 dco_core",
        "Xdiv ckdiv en_div ckd4 ckd4b clk_word vdd 0 clk_div",
        "* loads of the next stage: rx_logic's clock pins on clk_word (its wire is in clk_div)",
        "Cload_clk_word clk_word 0 20f",
        "* wires between blocks (estimates at 0.15 fF/um; the cells hold their own inner wires)",
        "Ccw_c1p c1p 0 4.5f $ 30 um, stage 1 to stage 2",
        "Ccw_c1n c1n 0 4.5f $ 30 um, stage 1 to stage 2",
        "Ccw_c2p c2p 0 22.5f $ 150 um, stage 2 to the four samplers",
        "Ccw_c2n c2n 0 22.5f $ 150 um, stage 2 to the four samplers",
        "Ccw_ck0 ck0 0 15f $ 100 um to sampler D0 and demultiplexer D180's ckr",
        "Ccw_ck90 ck90 0 15f $ 100 um to sampler E90 and demultiplexer E270's ckr",
        "Ccw_ck180 ck180 0 30f $ 200 um to sampler D180 and the four demultiplexers' ck",
        "Ccw_ck270 ck270 0 15f $ 100 um to sampler E270 and demultiplexers D0 and E90's ckr",
        "Ccw_ckdiv ckdiv 0 5f $ 30 um to clk_div",
    ]
    for name in DEMUXES:
        lines.append(f"Xsa_{name} {SAMPLER_PHASE[name]} c2p c2n s_{name} sb_{name} vdd 0 sa_latch")
        outputs = " ".join(f"q_{name}_{k}" for k in range(4))
        lines.append(f"Xdm_{name} s_{name} {RETIME_PHASE[name]} ck180 ckd4 {outputs} vdd 0 tspc_demux4")
        lines += [f"Cload_q_{name}_{k} q_{name}_{k} 0 2f $ one logic input (the wire is in tspc_demux4)"
                  for k in range(4)]
    return "\n".join(lines)


def deck(title, vdd_v, band, fine, driver_points, tstop_s, vectors, data_file, channel_name):
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        ".include channel.spice",
        lane_netlist(vdd_v, band, fine, driver_points, channel_name),
        *control(T_STEP_S, tstop_s, vectors, data_file),
    ]) + "\n"


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    body = log.read_text(errors="replace")
    fatal = ("timestep too small", "simulation(s) aborted", "singular matrix", "source stepping failed",
             "no such vector", "unknown subckt", "could not find a valid modelname")
    bad = [line for line in body.splitlines()
           if line.lower().startswith(("error", "fatal")) or any(word in line.lower() for word in fatal)]
    if done.returncode != 0 or bad:
        raise LaneError(f"ngspice failed on {path}: {(bad or ['exit code %d' % done.returncode])[0]}")


def quiet_driver(tstop_s):
    return [(0.0, 0.0), (tstop_s, 0.0)]


def dco_frequency(folder, vdd_v, band, fine, tag, channel_name):
    """Frequency of ck0 at one code, from a short run of the whole lane with the driver quiet."""
    tstop = 16e-9
    run(folder, tag, deck(f"* lane, DCO at band {band} fine {fine}, driver quiet", vdd_v, band, fine,
                          quiet_driver(tstop), tstop, ["v(ck0)"], f"{tag}.dat", channel_name))
    wave = measure.read_wrdata(folder / f"{tag}.dat", ["v(ck0)"])
    t, ck0 = wave["time"], wave["v(ck0)"]
    edges = measure.crossings(t, ck0, vdd_v / 2)
    return measure.frequency_hz(edges[edges > 6e-9])


def split(linear):
    """(band, fine) for a linear code band*S + fine: the band that leaves the fine code nearest
    its middle (ties to the lower band), the fine code clipped to 0..1023."""
    band = min(range(4), key=lambda b: (abs(linear - b * BAND_S - 512), b))
    return band, int(np.clip(linear - band * BAND_S, 0, 1023))


def find_code(folder, vdd_v, target_hz, channel_name):
    """The (band, fine) nearest target_hz, by secant steps on the linear code band*S + fine."""
    tried = {}
    def at(linear):
        band, fine = split(int(round(linear)))
        key = band * BAND_S + fine
        if key not in tried:
            tried[key] = dco_frequency(folder, vdd_v, band, fine, f"dco_{band}_{fine}", channel_name)
            print(f"# DCO band {band} fine {fine}: {tried[key] / 1e6:.4f} MHz")
        return key, tried[key]
    a, fa = at(BAND_S + 384)
    b, fb = at(BAND_S + 640)
    for _ in range(6):
        if fb == fa:
            raise LaneError(f"the DCO gives {fa / 1e6:.3f} MHz at linear codes {a} and {b}: no slope")
        guess = b + (target_hz - fb) * (b - a) / (fb - fa)
        if not -BAND_S <= guess <= 3 * BAND_S + 2 * 1023:
            raise LaneError(f"{target_hz / 1e6:.1f} MHz lies outside the DCO's range (secant gave {guess:.0f})")
        c, fc = at(guess)
        if c in (a, b):
            break
        a, fa, b, fb = b, fb, c, fc
    best = min(tried, key=lambda key: abs(tried[key] - target_hz))
    return split(best), tried[best], sorted(tried.items())


def lane_vectors():
    return (["v(ck0)", "v(ck180)", "v(ckd4)", "v(c2p)", "v(c2n)", "i(vdd)"]
            + [f"v(q_{name}_{k})" for name in DEMUXES for k in range(4)])


def sampler_aperture_s(folder, vdd_v, cm_v, amp_v, slope_v_per_s):
    """The samplers' aperture delay at this corner: one sa_latch, its clock through 50 ohm with
    40 ps edges, its inputs through 500 ohm a side (the CTLE's load resistors) at the CTLE's output
    common mode, swing and slope read from the alignment run. Cycle by cycle the input's zero
    crossing walks from 150 ps before the clock's mid-rail crossing to 300 ps after it, rising for
    one pass and falling for another; the decision flips where the sampler really samples."""
    period, offsets = 1 / F_TARGET_HZ, np.arange(-150e-12, 300.1e-12, 5e-12)
    half_ramp = amp_v / slope_v_per_s
    if not 20e-12 < half_ramp < 300e-12:
        raise LaneError(f"an input ramp of {2 * half_ramp * 1e12:.0f} ps does not fit the vernier's cycle")
    t_first = 2e-9
    clock, vd, reads, kinds = [(0.0, 0.0)], [(0.0, -amp_v)], [], []
    for k, (sign, x) in enumerate([(+1, x) for x in offsets] + [(-1, x) for x in offsets]):
        t_k = t_first + k * period
        clock += [(t_k - 20e-12, 0.0), (t_k + 20e-12, vdd_v), (t_k + period / 2 - 20e-12, vdd_v),
                  (t_k + period / 2 + 20e-12, 0.0)]
        before = -sign * amp_v
        if k and kinds[-1] != sign:          # between the passes: turn the resting level over
            vd += [(t_k - 500e-12, vd[-1][1]), (t_k - 500e-12 + 2 * half_ramp, before)]
        vd += [(t_k + x - half_ramp, before), (t_k + x + half_ramp, -before),
               (t_k + 850e-12, -before), (t_k + 850e-12 + 2 * half_ramp, before)]
        reads.append(t_k + period / 2 + 300e-12)
        kinds.append(sign)
    tstop = reads[-1] + 100e-12
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    text = "\n".join([
        "* lane: the samplers' aperture delay, a vernier of input crossings against the clock",
        f".include {header}", f".include {netlist}",
        f"Vdd vdd 0 {vdd_v}",
        f"Vck ckd 0 {pwl(clock, 1, 0)}", "Rck ckd clk 50",
        f"Vinp ipd 0 {pwl(vd, 0.5, cm_v)}", f"Vinn ind 0 {pwl(vd, -0.5, cm_v)}",
        "Rinp ipd inp 500", "Rinn ind inn 500",
        "Xsa clk inp inn q qb vdd 0 sa_latch",
        "Cq q 0 2f $ the demultiplexer's d", "Cqb qb 0 2f",
        *control(T_STEP_S / 2, tstop, ["v(clk)", "v(q)"], "aperture.dat")]) + "\n"
    run(folder, "aperture", text)
    wave = measure.read_wrdata(folder / "aperture.dat", ["v(clk)", "v(q)"])
    edges = measure.crossings(wave["time"], wave["v(clk)"], vdd_v / 2)
    if edges.size != len(reads):
        raise LaneError(f"the aperture bench's clock gave {edges.size} edges, not {len(reads)}")
    decided = (measure.sample(wave["time"], wave["v(q)"], reads) > vdd_v / 2).astype(int)
    kinds, n = np.array(kinds), offsets.size
    # the input's crossing against the clock's own mid-rail crossing, as simulated
    x = np.concatenate([offsets, offsets]) + (t_first + np.arange(2 * n) * period - edges)
    rise = measure.flip_time_s(x[kinds > 0], decided[kinds > 0], rising=True)
    fall = measure.flip_time_s(x[kinds < 0], decided[kinds < 0], rising=False)
    return 0.5 * (rise + fall), rise, fall


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--phase-ui", type=float, default=float(os.environ.get("SIGNOFF_PHASE_UI", 0)))
    parser.add_argument("--code-offset-pct", type=float,
                        default=float(os.environ.get("SIGNOFF_CODE_OFFSET_PCT", 0)))
    parser.add_argument("--channel", choices=("long", "short"), default="long")
    parser.add_argument("--bits", type=int, default=168, help="PRBS7 bits sent")
    args = parser.parse_args(argv)
    folder = Path(env("SIGNOFF_DIR"))
    vdd_v = float(env("SIGNOFF_VDD"))
    (folder / "channel.spice").write_text(channel.subckt_text(args.channel))

    # 1. The DCO code nearest rate/2, at this corner, on this netlist and these loads.
    (band, fine), f_found, tried = find_code(folder, vdd_v, F_TARGET_HZ, args.channel)
    if args.code_offset_pct:
        linear = band * BAND_S + fine
        # P % of the DCO's whole current code B0 + band S + fine, added to the fine code in the
        # same band (about 0.7 P % in frequency at 625 MHz at tt)
        step = int(round(args.code_offset_pct / 100 * (B0 + linear)))
        if not 0 <= fine + step <= 1023:
            raise LaneError(f"a {args.code_offset_pct:+g} % offset ({step:+d} codes) leaves band {band}'s fine range")
        fine += step
        print(f"# code offset {args.code_offset_pct:+g} %: linear code {linear} -> {band * BAND_S + fine}")
    print(f"# DCO code for {F_TARGET_HZ / 1e6:.1f} MHz: band {band} fine {fine} ({f_found / 1e6:.4f} MHz found)")

    # 2. Alignment: a short run with data. The samplers decide a little after their clock's
    #    mid-rail crossing (the aperture delay, from a vernier run of one sampler at this corner);
    #    the data is then moved so that the data samplers' decision instants sit at the eye centre.
    t_data = T_SETTLE_S
    align_bits = measure.prbs7(40)
    tstop = t_data + len(align_bits) * UI_S + 2e-9
    points = measure.nrz_pwl(align_bits, UI_S, t_data, EDGE_S, DRIVE_V, -DRIVE_V)
    vectors = ["v(ck0)", "v(ck180)", "v(c2p)", "v(c2n)"]
    run(folder, "align", deck("* lane, alignment run", vdd_v, band, fine, points, tstop, vectors, "align.dat",
                              args.channel))
    wave = measure.read_wrdata(folder / "align.dat", vectors)
    t, vdiff = wave["time"], wave["v(c2p)"] - wave["v(c2n)"]
    arrived = t[(t > t_data) & (np.abs(vdiff) > 0.05)]
    if arrived.size == 0:
        raise LaneError("no data reached the CTLE output in the alignment run")
    delay_s = arrived[0] - t_data
    settled = t_data + delay_s + 2 * UI_S
    period_s = 1 / F_TARGET_HZ
    cross = np.concatenate([measure.crossings(t, vdiff, 0.0, True), measure.crossings(t, vdiff, 0.0, False)])
    cross = cross[cross > settled]
    data_clocks = np.concatenate([measure.crossings(t, wave[f"v({SAMPLER_PHASE[name]})"], vdd_v / 2)
                                  for name in ("d0", "d180")])
    data_clocks = data_clocks[(data_clocks > settled) & (data_clocks < t[-1] - period_s)]
    # the CTLE output as the samplers see it: common mode, eye level and slope at the crossings
    inside = t > settled
    cm_v = float(np.mean((wave["v(c2p)"][inside] + wave["v(c2n)"][inside]) / 2))
    amp_v = float(np.median(np.abs(measure.sample(t, vdiff, data_clocks))))
    slope = np.gradient(vdiff, t)
    slope_v_per_s = float(np.median(np.abs(np.interp(cross, t, slope))))
    aperture_s, rise_s, fall_s = sampler_aperture_s(folder, vdd_v, cm_v, amp_v, slope_v_per_s)
    offset_s = measure.eye_centre_offset_s(cross, data_clocks + aperture_s, UI_S)
    shift_s = offset_s % UI_S + args.phase_ui * UI_S     # delaying the data moves the eye centre later
    print(f"# CTLE output {cm_v:.3f} V common mode, {amp_v * 1e3:.0f} mV at the clocks, {slope_v_per_s / 1e9:.2f} V/ns; "
          f"sampler aperture delay {aperture_s * 1e12:.1f} ps (rising {rise_s * 1e12:.1f}, falling {fall_s * 1e12:.1f})")
    print(f"# path delay {delay_s * 1e9:.3f} ns; decisions "
          f"{offset_s * 1e12:+.1f} ps from the eye centre; data moved {shift_s * 1e12:.1f} ps "
          f"({args.phase_ui:+g} UI past aligned)")

    # 3. The lane.
    t_data = T_SETTLE_S + shift_s
    bits = measure.prbs7(args.bits)
    tstop = t_data + len(bits) * UI_S + delay_s + 8 / F_TARGET_HZ   # two more words to read them out
    points = measure.nrz_pwl(bits, UI_S, t_data, EDGE_S, DRIVE_V, -DRIVE_V)
    run(folder, "lane", deck(f"* lane, PRBS7 through the {args.channel} channel", vdd_v, band, fine, points, tstop,
                             lane_vectors(), "lane.dat", args.channel))
    wave = measure.read_wrdata(folder / "lane.dat", lane_vectors())
    t = wave["time"]
    first_s = t_data + delay_s + 2 * UI_S                       # the first bit wholly at the samplers
    last_s = t_data + delay_s + (len(bits) - 2) * UI_S          # the last one
    loads = measure.crossings(t, wave["v(ckd4)"], vdd_v / 2, True)
    reads = measure.crossings(t, wave["v(ckd4)"], vdd_v / 2, False)
    # A word loaded at a ckd4 rising edge holds bits sampled within the six DCO periods before it.
    words = [load for load in loads if load - 6 * period_s > first_s and load < last_s]
    read_at = [reads[reads > load][0] for load in words if np.any(reads > load)]
    if len(read_at) * measure.WORD_BITS < 127:
        raise LaneError(f"only {len(read_at)} whole words lie in the data window")
    outputs = {name: np.stack([measure.sample(t, wave[f"v(q_{name}_{k})"], read_at) > vdd_v / 2
                               for k in range(4)], axis=1).astype(np.int8) for name in DEMUXES}
    d_in, e_in = measure.words_from_demux(outputs)
    errors, compared, shift = measure.align_and_count(d_in, PATTERN)
    early, late = measure.detector_counts(d_in, e_in, measure.IAPD)
    a_early, a_late = measure.detector_counts(d_in, e_in, measure.ABPD)

    t0, t1 = read_at[0] - 6 * period_s, read_at[-1]
    ck0 = measure.crossings(t, wave["v(ck0)"], vdd_v / 2)
    ck0 = ck0[(ck0 >= t0) & (ck0 <= t1)]
    f_lane = measure.frequency_hz(ck0)
    energy = measure.energy_per_bit_j(t, -wave["i(vdd)"], vdd_v, t0, t1, (t1 - t0) / UI_S)
    # over one whole PRBS7 period, so that the pattern's own imbalance (1 bit in 127) is all it holds
    eye_offset = measure.mean_level(t, wave["v(c2p)"] - wave["v(c2n)"], first_s, first_s + len(PATTERN) * UI_S)
    print(f"# {len(read_at)} words read; pattern shift {shift}; ck0 edges in the window {ck0.size}")
    print(f"errors = {errors}")
    print(f"bits = {compared}")
    print(f"energy_pj_per_bit = {energy * 1e12:.4f}")
    print(f"dco_error_ppm = {(f_lane / F_TARGET_HZ - 1) * 1e6:.1f}")
    print(f"drift_ui = {measure.drift_ui(ck0, UI_S):.5f}")
    print(f"eye_offset_mv = {eye_offset * 1e3:.3f}")
    print(f"iapd_early = {early}")
    print(f"iapd_late = {late}")
    print(f"abpd_early = {a_early}")
    print(f"abpd_late = {a_late}")
    print(f"dco_band = {band}")
    print(f"dco_fine = {fine}")
    print(f"dco_found_mhz = {f_found / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, measure.MeasureError) as error:
        print(f"Error: lane: {error}", file=sys.stderr)
        sys.exit(1)
