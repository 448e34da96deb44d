"""Bench dco_phase: quadrature of dco_core's four clocks at band 1, fine code 512, loaded as in the lane.

Run by signoff as a command bench (signoff sim signoff/dco_core.toml dco_phase --corner tt): dco_core
comes from $SIGNOFF_NETLIST (the extracted block once it is drawn, the schematic until then); its
neighbours, where that netlist does not hold them, from cells/*.spice. One ngspice run a corner,
one thread, in $SIGNOFF_DIR.

What it drives and loads, as benches/lane.py lane_netlist wires the slice:
  - bias_gen (en high) gives dco_core's iref and idac10's reference; the two CTLE stages' tails
    load its nbias as 80 units of their tail device (as benches/dco_curve.py);
  - idac10 at code 512 (c9 high, c0..c8 low) sinks the fine current out of dco_core's ifine;
    band1 high, band0 low; all CMOS levels from vdd, one ideal supply for every block (the lane's);
  - en_dco low through the operating point, released by one edge (150 ps 20 to 80 %, through 50 ohm,
    mid-rail at 0.5 ns), as the lane releases it; nothing else starts the ring;
  - ck0: sampler D0's clock and demultiplexer D180's ckr; ck90: sampler E90, demultiplexer E270's
    ckr; ck180: sampler D180 and all four demultiplexers' ck; ck270: sampler E270, demultiplexers D0
    and E90's ckr; ckdiv: clk_div (en high), whose ckd4 clocks the four demultiplexers' output
    registers; each sampler's q drives its demultiplexer's d; the lane's wires between blocks
    (Ccw_ck*, 0.15 fF/um) and its loads on the demultiplexers' outputs (2 fF) and clk_word (20 fF);
  - the samplers' inputs: the CTLE output's Thevenin equivalent (520 ohm a side from the common mode
    vdd - 0.95 mA x 520 ohm, as benches/sampler.py) with PRBS7 at 1.25 Gb/s, +-100 mV a side,
    150 ps edges, and the lane's 150 um of wire (22.5 fF a side), so the samplers decide both ways.
dco_core's supply pin goes through a 0 V ammeter: idd_dco_ma is the ring's, the band mirrors',
the summing diode's (idac10's current flows through it) and the phase buffers' current.

The measurement (functions below, tested in tests/test_dco_phase.py): rising and falling edges at
vdd/2 by linear interpolation, from T_SETTLE_S on. For each period n of ck0 (rising edge t0[n] to
t0[n+1], T[n] = their distance) and k = 1, 2, 3, the error of ck(90k) is the distance of its nearest
rising edge from t0[n] + k T[n]/4, as a phase of T[n]; the phases are averaged over the periods
(a circular mean, so an error near half a period cannot cancel itself) and read back in ps at the
mean period. Prints
    skew90_ps, skew180_ps, skew270_ps  the mean errors, positive = later than the quarter
    quadrature_error_ps                the largest |skew| of the three (row quadrature_error)
    quadrature_halves_ps               the largest change of a skew between the window's two halves
    f_mhz                              ck0's frequency over the window
    idd_dco_ma                         dco_core's mean supply current over whole periods
    duty0_pct .. duty270_pct           each clock's high time at vdd/2 over its period
    ckdiv_after_ck0_ps                 ckdiv's rising edge after ck0's (negative: before)
    periods                            ck0 periods measured
A missing or flat clock, clocks at different rates, too few periods, a ring not settled (a skew
moving more than HALVES_MAX_S between the window's halves) or any ngspice failure is an Error
line and exit code 1; no figure is printed then.
"""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lane, measure  # noqa: E402

BAND, FINE = 1, 512                 # the row's code
PHASES = ("ck0", "ck90", "ck180", "ck270")
CLOCKS = PHASES + ("ckdiv",)
T_STEP_S = 10e-12                   # the lane's largest step: quadrature error 9.940 ps against 9.877 at 5 ps and 9.870 at 2 ps (tt, doc/dco_phase.rst)
T_EN_S = 0.5e-9                     # en_dco's mid-rail, as the lane (benches/lane.py T_EN_DCO_S)
EDGE_2080_S = 150e-12               # en_dco's and the data's edges, 20 to 80 %
T_SETTLE_S = 12e-9                  # edges measured from here (en's kick on the band mirrors: tau ~ 3 ns)
PERIODS = 10                        # ck0 periods measured ...
F_FLOOR_HZ = 520e6                  # ... at 0.95 x band 1's code 512 at its slowest corner (ss 125 C: 549.9 MHz)
MIN_PERIODS = 6                     # fewer in the window fails (a ring far slower than the floor)
RATE_TOL = 2e-3                     # every phase's mean period within 0.2 % of ck0's
HALVES_MAX_S = 3e-12                # a skew that moves more between the window's halves: not settled
DATA_GBPS = 1.25                    # the samplers' input pattern
DATA_SWING_V = 0.1                  # +- a side
R_CTLE_OHM = 520.0                  # ctle_stage's load resistor (benches/sampler.py R_SOURCE_OHM)
I_CTLE_LOAD_A = 0.95e-3             # its current (benches/sampler.py I_CTLE_LOAD_A)
NEIGHBOURS = ("bias_gen", "idac10", "sa_latch", "tspc_demux4", "clk_div")
FATAL = ("timestep too small", "simulation(s) aborted", "singular matrix", "source stepping failed",
         "no such vector", "unknown subckt", "could not find a valid modelname")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class PhaseError(RuntimeError):
    """A figure of this bench that can't be measured."""


# --- Measurement ------------------------------------------------------------------------

def clock_edges(t_s, waves, level, t_from_s, names=CLOCKS):
    """{name: (rising, falling)} edge times at `level` from t_from_s on, for every name. A missing
    clock, a non-finite value or a clock with no rising edge in the window fails."""
    t_s = np.asarray(t_s, float)
    edges = {}
    for name in names:
        if name not in waves:
            raise PhaseError(f"no waveform of {name}")
        v = np.asarray(waves[name], float)
        if v.shape != t_s.shape or not np.all(np.isfinite(v)):
            raise PhaseError(f"{name}: {v.size} values for {t_s.size} times, or values not finite")
        rise = measure.crossings(t_s, v, level, True)
        fall = measure.crossings(t_s, v, level, False)
        rise, fall = rise[rise >= t_from_s], fall[fall >= t_from_s]
        if rise.size < 2 or fall.size < 2:
            raise PhaseError(f"{name} is flat: {rise.size} rising and {fall.size} falling edges at "
                             f"{level:.3f} V after {t_from_s * 1e9:.1f} ns")
        edges[name] = (rise, fall)
    return edges


def periods_s(ck0_rises, min_periods=MIN_PERIODS):
    """(start times, periods) of ck0's whole periods."""
    t0 = np.asarray(ck0_rises, float)
    if t0.size - 1 < min_periods:
        raise PhaseError(f"{max(t0.size - 1, 0)} periods of ck0 in the window: too few (at least {min_periods}); "
                         "the ring did not start or runs far below its floor")
    period = np.diff(t0)
    if np.any(period <= 0):
        raise PhaseError("ck0's edges do not rise in time")
    return t0[:-1], period


def _check_rate(name, rises, mean_period, tol=RATE_TOL):
    rises = np.asarray(rises, float)
    if rises.size < 3:
        raise PhaseError(f"{name}: {rises.size} rising edges, too few to hold its rate against ck0's")
    own = (rises[-1] - rises[0]) / (rises.size - 1)
    if abs(own / mean_period - 1) > tol:
        raise PhaseError(f"{name} runs at a period of {own * 1e12:.1f} ps against ck0's {mean_period * 1e12:.1f} ps: "
                         "the clocks are not one ring's phases (or an edge is missed)")


def phase_errors(t_start_s, period_s, rises, target_fraction):
    """Per period: the error of the nearest rising edge in `rises` from t_start + fraction x period,
    as a fraction of that period, wrapped into [-0.5, 0.5). An edge farther than a period away fails."""
    rises = np.asarray(rises, float)
    target = t_start_s + target_fraction * period_s
    j = np.clip(np.searchsorted(rises, target), 1, rises.size - 1)
    nearest = np.where(np.abs(rises[j - 1] - target) <= np.abs(rises[j] - target), rises[j - 1], rises[j])
    offset = nearest - target
    if np.any(np.abs(offset) > period_s):
        raise PhaseError("a period of ck0 has no edge of the other clock within a period of its place")
    return (offset / period_s + 0.5) % 1.0 - 0.5


def circular_mean(fractions):
    """Mean of phase fractions (of a period) on the circle, in [-0.5, 0.5]."""
    z = np.mean(np.exp(2j * np.pi * np.asarray(fractions, float)))
    if abs(z) < 1e-9:
        raise PhaseError("the phases spread over the whole period: no mean")
    return float(np.angle(z) / (2 * np.pi))


def quadrature(edges, min_periods=MIN_PERIODS):
    """The quadrature figures from clock_edges' result (ck0 .. ck270 at least): {'skew90': s,
    'skew180': s, 'skew270': s, 'error': s (largest |skew|), 'halves': s (largest change of a skew
    between the first and second half of the periods), 'period': s, 'periods': n}."""
    for name in PHASES:
        if name not in edges:
            raise PhaseError(f"no edges of {name}")
    start, period = periods_s(edges["ck0"][0], min_periods)
    mean_period = float(np.mean(period))
    out = {"period": mean_period, "periods": int(period.size)}
    half = period.size // 2
    halves = []
    for k, name in enumerate(PHASES[1:], start=1):
        _check_rate(name, edges[name][0], mean_period)
        frac = phase_errors(start, period, edges[name][0], k / 4)
        out[f"skew{90 * k}"] = circular_mean(frac) * mean_period
        first, second = circular_mean(frac[:half]), circular_mean(frac[half:])
        halves.append(abs(((second - first) + 0.5) % 1.0 - 0.5) * mean_period)
    out["error"] = max(abs(out[f"skew{90 * k}"]) for k in (1, 2, 3))
    out["halves"] = max(halves)
    return out


def duty_pct(rises, falls, period_s):
    """Mean high time at the level, over a mean period, in %: each rising edge to the next falling one."""
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    j = np.searchsorted(falls, rises)
    keep = j < falls.size
    if np.count_nonzero(keep) < 2:
        raise PhaseError("too few rising edges followed by a falling one for a duty cycle")
    high = falls[j[keep]] - rises[keep]
    return float(np.mean(high) / period_s * 100)


def edge_after_s(ck0_rises, other_rises, period_s):
    """Mean delay of another clock's nearest rising edge after ck0's (circular, within +- half a period)."""
    start, period = periods_s(ck0_rises, 1)
    _check_rate("ckdiv", other_rises, float(np.mean(period)))
    return circular_mean(phase_errors(start, period, other_rises, 0.0)) * period_s


# --- Deck -------------------------------------------------------------------------------

def env(name):
    value = os.environ.get(name)
    if not value:
        raise PhaseError(f"${name} is not set: run through signoff (signoff sim signoff/dco_core.toml dco_phase)")
    return value


def cpu_s():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def includes(netlist_path):
    """The cell files to include: $SIGNOFF_NETLIST (which must hold dco_core), then cells/NAME.spice
    for each neighbour it does not define."""
    text = Path(netlist_path).read_text(errors="replace")
    defined = {name.lower() for name in SUBCKT.findall(text)}
    if "dco_core" not in defined:
        raise PhaseError(f"{netlist_path} defines no dco_core")
    files = [str(netlist_path)]
    for cell in NEIGHBOURS:
        if cell not in defined:
            path = ROOT / "cells" / f"{cell}.spice"
            if not path.exists():
                raise PhaseError(f"no {cell} in {netlist_path} and no {path}")
            files.append(str(path))
    return files


def tstop_s():
    """Settling, then PERIODS + 1.5 periods at the floor, on the step grid."""
    return float(np.ceil((T_SETTLE_S + (PERIODS + 1.5) / F_FLOOR_HZ) / 10e-12) * 10e-12)


def data_pwl(vdd_v, t_end_s, sign):
    """PRBS7 at DATA_GBPS on one input, from the CTLE's common mode, +-DATA_SWING_V."""
    cm = vdd_v - I_CTLE_LOAD_A * R_CTLE_OHM
    ui = 1 / (DATA_GBPS * 1e9)
    bits = measure.prbs7(int(np.ceil(t_end_s / ui)) + 2)
    points = measure.nrz_pwl(bits, ui, 1e-9, measure.ramp_0_100_s(EDGE_2080_S),
                             cm + sign * DATA_SWING_V, cm - sign * DATA_SWING_V)
    return "PWL(" + " ".join(f"{t:.5e} {v:.5f}" for t, v in points) + ")"


def netlist(vdd_v, t_end_s):
    ramp = measure.ramp_0_100_s(EDGE_2080_S)
    en = f"PWL(0 0 {T_EN_S - ramp / 2:.5e} 0 {T_EN_S + ramp / 2:.5e} {vdd_v})"
    levels = {f"c{k}": (FINE >> k) & 1 for k in range(10)} | {"band0": BAND & 1, "band1": BAND >> 1 & 1}
    lines = [
        "* one supply for every block, as in the lane; dco_core's pin through an ammeter",
        f"Vdd vdd 0 {vdd_v}",
        "Vmdco vdd vdd_dco 0",
        "* rx_logic's outputs as static CMOS levels: band 1, fine code 512; bias, divider on",
        *[f"V{name} {name} 0 {vdd_v if bit else 0}" for name, bit in levels.items()],
        f"Ven_bias en_bias 0 {vdd_v}",
        f"Ven_div en_div 0 {vdd_v}",
        "* en_dco low through the operating point, then one edge through 50 ohm (the lane's release)",
        f"Ven_dco en_dco_drv 0 {en}",
        "Ren_dco en_dco_drv en_dco 50",
        "Xbias en_bias nbias iref_dco iref_dac vdd 0 bias_gen",
        "* the two CTLE stages' tails on nbias (2 x 40 units of their tail device), drains at 1 V",
        "Vctle ctle_tail 0 1.0",
        "XNctle ctle_tail nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=80 m=80",
        "Xdac " + " ".join(f"c{k}" for k in range(10)) + " iref_dac ifine vdd 0 idac10",
        "Xdco en_dco band0 band1 ifine iref_dco ck0 ck90 ck180 ck270 ckdiv vdd_dco 0 dco_core",
        "Xdiv ckdiv en_div ckd4 ckd4b clk_word vdd 0 clk_div",
        "Cload_clk_word clk_word 0 20f $ rx_logic's clock pins (the lane's)",
        "* the samplers' input: ctle_stage 2's output as its Thevenin equivalent, PRBS7, the lane's wire",
        f"Vdp dp 0 {data_pwl(vdd_v, t_end_s, +1)}",
        f"Vdn dn 0 {data_pwl(vdd_v, t_end_s, -1)}",
        f"Rdp dp c2p {R_CTLE_OHM:g}",
        f"Rdn dn c2n {R_CTLE_OHM:g}",
        *lane.SAMPLER_WIRES,
        "* the lane's wires between dco_core and its loads (0.15 fF/um), and its samplers and demultiplexers",
        *lane.CLOCK_WIRES,
        *lane.sampler_bank(),
    ]
    return "\n".join(lines)


VECTORS = [f"v({name})" for name in CLOCKS] + ["i(vmdco)"]


def deck(header, files, vdd_v, t_end_s, data_file):
    return "\n".join([
        "* dco_phase: dco_core's quadrature at band 1, fine 512, with the lane's neighbours and loads",
        f".include {header}",
        *[f".include {path}" for path in files],
        netlist(vdd_v, t_end_s),
        ".control", "set num_threads=1", "option klu",
        f"tran {T_STEP_S:.3e} {t_end_s:.4e}",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
        f"wrdata {data_file} " + " ".join(VECTORS),
        "echo \"dco_phase_done = 1\"",
        "quit", ".endc", ".end"]) + "\n"


def run(folder, name, text):
    """Run the deck; any ngspice failure, or a log without the deck's last line, raises."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log, err = folder / f"{name}.log", folder / f"{name}.err"
    with open(log, "w") as out, open(err, "w") as notes:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=notes)
    body = log.read_text(errors="replace") + "\n" + err.read_text(errors="replace")
    bad = [line for line in body.splitlines()
           if line.lower().startswith(("error", "fatal")) or any(word in line.lower() for word in FATAL)]
    if done.returncode != 0 or bad:
        raise PhaseError(f"ngspice failed on {path}: {(bad or ['exit code %d' % done.returncode])[0]}")
    if not re.search(r"^dco_phase_done = 1\s*$", body, re.MULTILINE):
        raise PhaseError(f"{log} does not end on the deck's last line")


def figures(wave, vdd_v):
    """All printed figures from the waveforms {'time', 'v(ck0)', ..., 'i(vmdco)'}."""
    t = wave["time"]
    edges = clock_edges(t, {name: wave[f"v({name})"] for name in CLOCKS}, vdd_v / 2, T_SETTLE_S)
    q = quadrature(edges)
    t0 = edges["ck0"][0]
    period = q["period"]
    out = {"quadrature_error_ps": q["error"] * 1e12,
           "skew90_ps": q["skew90"] * 1e12, "skew180_ps": q["skew180"] * 1e12, "skew270_ps": q["skew270"] * 1e12,
           "quadrature_halves_ps": q["halves"] * 1e12,
           "f_mhz": 1e-6 / period,
           "idd_dco_ma": measure.mean_level(t, wave["i(vmdco)"], t0[0], t0[-1]) * 1e3}
    for name in PHASES:
        out[f"duty{name[2:]}_pct"] = duty_pct(*edges[name], period)
    out["ckdiv_after_ck0_ps"] = edge_after_s(t0, edges["ckdiv"][0], period) * 1e12
    out["periods"] = q["periods"]
    if not np.all(np.isfinite(list(out.values()))):
        raise PhaseError(f"a figure is not finite: {out}")
    if out["idd_dco_ma"] <= 0:
        raise PhaseError(f"dco_core draws {out['idd_dco_ma']:.4f} mA from its supply: the ammeter reads backwards")
    if q["halves"] > HALVES_MAX_S:
        raise PhaseError(f"a skew moved {q['halves'] * 1e12:.2f} ps between the window's halves (more than "
                         f"{HALVES_MAX_S * 1e12:.0f} ps): the phases have not settled")
    return out


def main():
    folder = Path(env("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    vdd_v = float(env("SIGNOFF_VDD"))
    files = includes(env("SIGNOFF_NETLIST"))
    stop = tstop_s()
    print(f"# {time.strftime('%H:%M:%S')} dco_phase at {os.environ.get('SIGNOFF_CORNER', '?')}, {vdd_v} V, "
          f"{os.environ.get('SIGNOFF_TEMP', '?')} C: band {BAND}, fine {FINE}; one transient to "
          f"{stop * 1e9:.2f} ns at a {T_STEP_S * 1e12:.0f} ps step, edges from {T_SETTLE_S * 1e9:.0f} ns; "
          f"cells: {', '.join(Path(f).name for f in files)}", flush=True)
    data = folder / "dco_phase.dat"
    if data.exists():
        data.unlink()
    run(folder, "dco_phase", deck(env("SIGNOFF_HEADER"), files, vdd_v, stop, data.name))
    if not data.exists():
        raise PhaseError(f"{data} was not written")
    wave = measure.read_wrdata(data, VECTORS)
    out = figures(wave, vdd_v)
    print(f"# {time.strftime('%H:%M:%S')} CPU: {cpu_s():.1f} s (this bench and its ngspice run)", flush=True)
    for name, value in out.items():
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.4f}")
    sys.stdout.flush()
    return 0


def cli():
    try:
        return main()
    except (PhaseError, ValueError, OSError) as error:     # ValueError holds MeasureError and a garbled record
        print(f"Error: dco_phase: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(cli())
