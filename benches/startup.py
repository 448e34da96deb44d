"""Bench startup: the slice powered from 0 V (R14), on transistors, then its first lock on the model.

Run by signoff as a command bench (signoff/rx.toml, at tt, ss and ff): it includes $SIGNOFF_HEADER
and $SIGNOFF_NETLIST in its own decks, works in $SIGNOFF_DIR, one ngspice thread at a time.

The sequence is rx_logic's (doc/logic.md, rtl/rx_seq.sv). vdd ramps linearly from 0 V to the
corner's supply in T_RAMP_S (0.18 V/us at 1.8 V); every node starts at 0 V (uic), the DC blocks
discharged. rx_logic's outputs are CMOS levels from the same vdd: its reset code (band 3, fine
1023) and the boost code follow the ramp. rx_logic's enable comes at the ramp's end: a cold START
raises en_bias, en_rx, en_fast and en_dco (250 ps edges) and waits t_start, the register default
DEF_T_START of rtl/rx_pkg.sv (read by model/registers.py) in ticks of 16 pclk (320 ns); then
en_fast falls and ACQ begins.

What each run covers, and what is transistors and what is the model:
  A. front end (transistors): the bench driver at 0 V (50 ohm a side; no data in START), the long
     channel with its 100 nF DC blocks and 200 fF pads (model/channel.py), rx_term, bias_gen (its
     DCO and DAC outputs into their next stages' reference diodes), both ctle_stage and the four
     sa_latch as stage 2's load, unclocked (the ring runs in C and D), from 0 V through the ramp,
     START and T_AFTER_S of ACQ. Figures: pads_settle_us (both pads within PAD_BAND_V of rx_term's
     vcm at the operating point, to stay: the last entry into the band, from the ramp's start),
     the CTLE's supply current (its tails) and output common modes at START's end against the
     operating point, en_fast's current.
  B. the DCO's references (transistors): bias_gen, idac10 at code 1023, dco_core at band 3 with
     the lane's clock loads (benches/dco_curve.py's netlist) from 0 V through the ramp and START,
     with the ring held in reset (en_dco low): the trick that keeps this run cheap; a running ring
     loads neither bias_gen nor idac10's reference (the supply is ideal). Figures: iref_dac and
     iref_dco (ammeters, 0 V sources in their wires) and idac10's output at code 1023 (the ammeter
     of dco_curve's netlist) at START's end against the operating point, and when bias_gen's two
     currents and when idac10's output came within BIAS_BAND of it to stay, from START's entry
     (bias_settle_us, dac_settle_us: the open row on the DAC reference from 0 V).
  C. the ring's start (transistors, T_RING_START_S): B's every node at START's entry as the
     initial state, then en_bias and en_dco rise together: the ring starts while its references
     are still coming up (ring_start_ns: the 5th rising edge of ck0 after en_dco's edge).
  D. the ring at START's end (transistors): B's every node at START's end as the initial state,
     en_dco released from reset by an edge: the settled frequency (benches/dco_curve.py's count).
  E. the operating-point frequency at band 3, code 1023: benches/dco_curve.py frequency_hz (the
     ring released from the .op by the same edge); ring_error_pct = D against E.
  F. the first acquisition (model): model/loop.py's Loop (rx_logic bit for bit) on the typed DCO
     law of this corner (DcoLaw.typed: the schematic law of its TYPED_RUN, not this run's ring) and
     the typed long-channel response, PRBS7 at 1.25 Gb/s with 10 ps rms of data jitter, seed 1;
     cold_start with the t_start above, so the model's START is the same wait; locked_us counts
     from the ramp's start (T_RAMP_S + the model's START + ACQ to `locked`), and the lock counts
     only at the right frequency (benches/model.py lock_is_right).

Prints (name = number): pads_settle_us, pads_settle_start_us (from START's entry), t_start_us,
t_start_margin_us (t_start less the settling from START's entry), pads_start_end_mv and
pads_end_mv (the pad furthest from vcm at START's end and at the run's end, signed), vcm_fast_mv
(vcm with en_fast high against low, .op), en_fast_ma (rx_term's supply current with en_fast high,
.op), ctle_settle_us, ctle_tail_error_pct, ctle_cm_error_mv, ctle_cm2_v, iref_dac_error_pct,
iref_dco_error_pct, dac_out_error_pct, bias_settle_us, dac_settle_us, ring_start_ns, ring_start_mhz, f_ring_mhz, f_op_mhz,
ring_error_pct, law_top_mhz, acq_lock_us, locked_us, lock_right, and the CPU seconds of each part.
Exits non-zero when a simulation fails or a figure can't be made (pads not settled by the run's
end, a ring that does not start, no lock).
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

T_RAMP_S = 10e-6            # vdd from 0 V to the corner's supply, linear
EDGE_S = 250e-12            # the enables' edges, 0 to 100 % (150 ps from 20 to 80 %, as the lane's)
T_AFTER_S = 20e-6           # ACQ simulated after en_fast falls: the pads must stay in the band
T_STEP_A_S = 0.1e-6         # runs A and B: output grid and largest step (the pads' tau is ~20 us)
# Runs A and B integrate by Gear's rule: with the trapezoidal rule at their 0.1 us steps the ammeters
# read a capacitor current that flips sign every step and never dies (+-0.7 % on iref_dac at tt)
GEAR = "option method=gear"
T_GRID_B_S = 0.5e-6         # run B's record of every node (for C and D), linearised onto this grid
PAD_BAND_V = 0.010          # the pads within 10 mV of vcm (R14)
CTLE_BAND = 0.02            # the CTLE's current within 2 % of its operating point: ctle_settle_us
BIAS_BAND = 0.01            # bias_gen's currents, idac10's output within 1 % of the .op: bias_settle_us, dac_settle_us
T_RING_START_S = 200e-9     # run C after en_dco's edge
T_RING_EDGE_S = 1e-9        # in C and D, the enables' edge (mid-rail) after the initial state
RING_EDGES = 5              # ring_start_ns: the 5th rising edge of ck0 (benches/blocks/dco_start.sp)
RESET_CODE = (3, 1023)      # rx_logic's reset code: band 3, fine 1023
CHANNEL = "long"
RATE_BPS = 1.25e9
RJ_S = 10e-12               # the model's data random jitter, rms
SEED = 1
T_ACQ_LIMIT_S = 102.4e-6    # ACQ's default time-out (DEF_T_ACQ): no lock by then fails the bench
FATAL = ("timestep too small", "simulation(s) aborted", "singular matrix", "source stepping failed",
         "no such vector", "unknown subckt", "could not find a valid modelname")


class StartupError(RuntimeError):
    """The bench can't give its figures."""


def say(text):
    print(f"# {time.strftime('%H:%M:%S')} {text}", flush=True)


def figure(name, value, fmt=".4f"):
    if value is None or not np.isfinite(value):
        raise StartupError(f"{name}: no value")
    print(f"{name} = {value:{fmt}}", flush=True)


def cpu_s():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def env(name):
    value = os.environ.get(name)
    if not value:
        raise StartupError(f"${name} is not set: run this bench through signoff "
                           "(signoff sim signoff/rx.toml startup --corner tt)")
    return value


# --- Measurements -----------------------------------------------------------------------------------


def settle_time_s(t_s, signals, target, band):
    """The time from which every signal stays within band of target: the last entry into the band
    (linear interpolation of the crossing of the signal that entered last), t_s[0] if all start
    inside. Fails when a signal is outside at the end (no settling in the record) or the input is
    garbled (lengths, non-increasing time, non-finite values)."""
    t = np.asarray(t_s, float)
    sig = [np.asarray(s, float) for s in signals]
    if t.ndim != 1 or t.size < 2 or not sig or any(s.shape != t.shape for s in sig):
        raise StartupError("settle_time_s: time and signals must be 1-D arrays of equal length >= 2")
    if np.any(np.diff(t) <= 0) or not np.all(np.isfinite(t)) or not all(np.all(np.isfinite(s)) for s in sig):
        raise StartupError("settle_time_s: time must increase and every value be finite")
    if not (np.isfinite(target) and band > 0):
        raise StartupError("settle_time_s: the target must be finite and the band positive")
    err = np.array([np.abs(s - target) for s in sig])
    inside = np.all(err <= band, axis=0)
    if not inside[-1]:
        worst = float(np.max(err[:, -1]))
        raise StartupError(f"not settled: {worst * 1e3:.2f} mV (or units) from the target at the record's end, "
                           f"band {band * 1e3:.2f}")
    outside = np.nonzero(~inside)[0]
    if outside.size == 0:
        return float(t[0])
    k = outside[-1]             # last sample outside; from k + 1 on every signal is inside
    entry = t[k]
    for e in err:
        if e[k] > band:         # this signal crossed into the band between k and k + 1
            frac = (e[k] - band) / (e[k] - e[k + 1])
            entry = max(entry, t[k] + frac * (t[k + 1] - t[k]))
    return float(entry)


def value_at(t_s, v, t_at):
    """v at t_at by linear interpolation; t_at must lie within the record."""
    t = np.asarray(t_s, float)
    if not t[0] <= t_at <= t[-1]:
        raise StartupError(f"{t_at:.4e} s lies outside the record ({t[0]:.4e} to {t[-1]:.4e} s)")
    return float(np.interp(t_at, t, np.asarray(v, float)))


def error_pct(value, reference):
    """100 (value / reference - 1); the reference must be finite and non-zero."""
    if not (np.isfinite(value) and np.isfinite(reference)) or reference == 0:
        raise StartupError(f"no relative error of {value!r} against {reference!r}")
    return 100.0 * (value / reference - 1.0)


def worst_signed(values):
    """The value of largest magnitude, with its sign (the first of equal magnitudes)."""
    v = np.asarray(values, float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise StartupError("worst_signed: no values, or a value is not finite")
    return float(v[int(np.argmax(np.abs(v)))])


def first_rise_s(t_s, flag):
    """The time of the first sample at which flag is 1 (a 0/1 trace), or None when it never is."""
    t, f = np.asarray(t_s, float), np.asarray(flag)
    if t.shape != f.shape or t.ndim != 1 or not np.all(np.isin(f, (0, 1))):
        raise StartupError("first_rise_s: a time and a 0/1 flag of equal length")
    k = np.nonzero(f == 1)[0]
    return float(t[k[0]]) if k.size else None


def nth_rising_edge_s(t_s, v, level, n, t_from_s):
    """The n-th upward crossing of level after t_from_s (linear interpolation)."""
    from benches import dco_curve
    edges = dco_curve.rising_edges_s(t_s, v, level)
    edges = edges[edges >= t_from_s]
    if edges.size < n:
        raise StartupError(f"{edges.size} rising edges after {t_from_s * 1e9:.1f} ns, not {n}: the ring did not start")
    return float(edges[n - 1])


# --- ngspice ------------------------------------------------------------------------------------------


def run_ngspice(folder, name, text):
    """Run a deck in folder; its CPU seconds. Any ngspice error voids the run."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    start = cpu_s()
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    body = log.read_text(errors="replace")
    bad = [line for line in body.splitlines()
           if line.lower().startswith(("error", "fatal")) or any(w in line.lower() for w in FATAL)]
    if done.returncode != 0 or bad:
        raise StartupError(f"ngspice failed on {path}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return body, cpu_s() - start


ECHO = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def echoed(body, names):
    """{name: float} of `name = value` lines of a log; each name must be there once, finite."""
    found = {}
    for line in body.splitlines():
        m = ECHO.match(line.strip())
        if m and m.group(1) in names:
            if m.group(1) in found:
                raise StartupError(f"{m.group(1)} echoed twice")
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                raise StartupError(f"garbled value in: {line.strip()}") from None
    missing = [n for n in names if n not in found]
    if missing or not all(np.isfinite(v) for v in found.values()):
        raise StartupError(f"the log holds no finite value for {missing or 'some name'}")
    return found


def read_raw_ascii(path):
    """(names, types, data) of an ngspice ascii raw file of one real transient: names and types in
    order, data of shape (points, variables), variable 0 the time. A garbled file fails."""
    text = Path(path).read_text(errors="replace")
    try:
        head, values = text.split("\nValues:\n", 1)
        n_var = int(re.search(r"^No\. Variables:\s*(\d+)", head, re.M).group(1))
        n_pts = int(re.search(r"^No\. Points:\s*(\d+)", head, re.M).group(1))
        var_block = head.split("Variables:\n", 1)[1].splitlines()[:n_var]
        names, types = zip(*[(line.split()[1], line.split()[2]) for line in var_block])
        numbers = np.array(values.split(), dtype=object)
    except (AttributeError, IndexError, ValueError):
        raise StartupError(f"{path}: not an ascii raw file of a transient") from None
    if numbers.size != n_pts * (n_var + 1):
        raise StartupError(f"{path}: {numbers.size} fields, not {n_pts} points of {n_var} variables and an index")
    try:
        data = numbers.reshape(n_pts, n_var + 1)[:, 1:].astype(float)
    except ValueError:
        raise StartupError(f"{path}: a field is not a number") from None
    if names[0] != "time" or np.any(np.diff(data[:, 0]) < 0):
        raise StartupError(f"{path}: the first variable is not an increasing time")
    return list(names), list(types), data


def state_at(names, types, data, t_at):
    """{node: volts} of every node voltage at t_at (linear interpolation)."""
    t = data[:, 0]
    if not t[0] <= t_at <= t[-1]:
        raise StartupError(f"no state at {t_at:.4e} s: the record runs {t[0]:.4e} to {t[-1]:.4e} s")
    state = {}
    for k, (name, kind) in enumerate(zip(names, types)):
        if kind == "voltage" and k > 0:
            node = name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name
            state[node] = float(np.interp(t_at, t, data[:, k]))
    if not state:
        raise StartupError("the record holds no node voltage")
    return state


def ic_lines(state, skip=()):
    """.ic lines setting every node of state, except the supplies and sources in skip and the
    devices' own inner nodes (name#...: .ic can't reach them; the .op that .ic pins solves them)."""
    nodes = [n for n in sorted(state) if n not in skip and n != "0" and "#" not in n]
    return [f".ic v({n})={state[n]:.9g}" for n in nodes]


# --- Stimulus ---------------------------------------------------------------------------------------


def ramp_pwl(vdd_v):
    """vdd (and every level that follows it): 0 V at t = 0 to vdd_v at T_RAMP_S."""
    return f"dc {vdd_v} PWL(0 0 {T_RAMP_S:.6e} {vdd_v})"


def enable_pwl(vdd_v, t_rise_s, t_fall_s=None, dc_high=True):
    """An enable: 0 V, a rising edge of EDGE_S centred on t_rise_s, and (optionally) a falling edge
    centred on t_fall_s; dc = vdd_v (or 0) for the operating point."""
    pts = [(0.0, 0.0), (t_rise_s - EDGE_S / 2, 0.0), (t_rise_s + EDGE_S / 2, vdd_v)]
    if t_fall_s is not None:
        pts += [(t_fall_s - EDGE_S / 2, vdd_v), (t_fall_s + EDGE_S / 2, 0.0)]
    return f"dc {vdd_v if dc_high else 0} PWL(" + " ".join(f"{t:.9e} {v:.6g}" for t, v in pts) + ")"


def t_start_s():
    """START's wait: DEF_T_START ticks of TICK_PCLK pclk periods (model/registers.py, from the RTL)."""
    from model import loop, registers
    ticks = registers.DEFAULTS["T_START"]
    if ticks <= 0:
        raise StartupError(f"DEF_T_START is {ticks} ticks")
    return ticks * loop.TICK_PCLK * loop.PCLK_S


# --- A. the front end ---------------------------------------------------------------------------------


def frontend_deck(vdd_v, t_start, boost_bits):
    """Run A: driver at 0 V, long channel, rx_term, bias_gen, two ctle_stage, four unclocked
    sa_latch; an .op at the operating point (enables high, en_fast low), the transient from 0 V,
    then an .op with en_fast high."""
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    t_end = T_RAMP_S + t_start + T_AFTER_S
    ramp = ramp_pwl(vdd_v)
    lines = [
        "* startup A: the front end powered from 0 V (R14)",
        f".include {header}", f".include {netlist}", ".include channel.spice",
        f"Vdd vdd 0 {ramp}",
        f"Vdd_term vdd_term 0 {ramp} $ rx_term's own supply pin: en_fast's current",
        f"Vdd_ctle vdd_ctle 0 {ramp} $ the CTLE stages' own supply pin: their tails",
        f"Ven_bias en_bias 0 {enable_pwl(vdd_v, T_RAMP_S)}",
        f"Ven_rx en_rx 0 {enable_pwl(vdd_v, T_RAMP_S)}",
        f"Ven_fast en_fast 0 {enable_pwl(vdd_v, T_RAMP_S, T_RAMP_S + t_start, dc_high=False)}",
        *[f"Vb{k} b{k} 0 {ramp if bit else 0}" for k, bit in enumerate(boost_bits)],
        "* the bench driver: 50 ohm a side at 0 V (no data during START)",
        "Vdrvp drvp 0 0", "Vdrvn drvn 0 0", "Rdrvp drvp txp 50", "Rdrvn drvn txn 50",
        f"Xch txp txn padp padn channel_{CHANNEL}",
        "Xterm padp padn en_fast vdd_term 0 rx_term",
        "Xbias en_bias nbias iref_dco iref_dac vdd 0 bias_gen",
        "* bias_gen's other outputs into their next stages' reference diodes (dco_core's, idac10's)",
        "XMdco_ref iref_dco iref_dco 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2",
        "XMdac_ref iref_dac iref_dac 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=64 m=64",
        "Xctle1 padp padn c1p c1n b0 b1 b2 en_rx nbias vdd_ctle 0 ctle_stage",
        "Xctle2 c1p c1n c2p c2n b0 b1 b2 en_rx nbias vdd_ctle 0 ctle_stage",
        "Ccw_c1p c1p 0 4.5f $ 30 um, stage 1 to stage 2",
        "Ccw_c1n c1n 0 4.5f $ 30 um, stage 1 to stage 2",
        "Ccw_c2p c2p 0 22.5f $ 150 um, stage 2 to the four samplers",
        "Ccw_c2n c2n 0 22.5f $ 150 um, stage 2 to the four samplers",
        "* the four samplers as stage 2's load, unclocked (precharge); their clock wires",
        *[f"Xsa_{p} ck_{p} c2p c2n q_{p} qb_{p} vdd 0 sa_latch" for p in ("ck0", "ck90", "ck180", "ck270")],
        *[f"Rck_{p} ck_{p} 0 50" for p in ("ck0", "ck90", "ck180", "ck270")],
        *[f"Cload_q_{p} q_{p} 0 2f $ the demultiplexer's d input" for p in ("ck0", "ck90", "ck180", "ck270")],
        ".options interp",
        ".control", "set num_threads=1", "option klu", GEAR,
        "op",
        "let vcm_op = v(xterm.vcm)",
        "let i_ctle_op = -i(vdd_ctle)",
        "let cm1_op = (v(c1p)+v(c1n))/2",
        "let cm2_op = (v(c2p)+v(c2n))/2",
        "let i_term_op = -i(vdd_term)",
        'echo "vcm_op = $&vcm_op"', 'echo "i_ctle_op = $&i_ctle_op"', 'echo "cm1_op = $&cm1_op"',
        'echo "cm2_op = $&cm2_op"', 'echo "i_term_op = $&i_term_op"',
        f"tran {T_STEP_A_S:.3e} {t_end:.6e} 0 {T_STEP_A_S:.3e} uic",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
        "wrdata frontend.dat v(padp) v(padn) v(xterm.vcm) v(c1p) v(c1n) v(c2p) v(c2n) i(vdd_ctle) i(vdd_term)",
        f"alter ven_fast dc = {vdd_v}",
        "op",
        "let vcm_fast = v(xterm.vcm)",
        "let i_term_fast = -i(vdd_term)",
        'echo "vcm_fast = $&vcm_fast"', 'echo "i_term_fast = $&i_term_fast"',
        "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def frontend_figures(wave, ops, t_start):
    """Run A's figures from its waveform and operating points."""
    t = wave["time"]
    padp, padn = wave["v(padp)"], wave["v(padn)"]
    vcm = ops["vcm_op"]
    t_end_start = T_RAMP_S + t_start - EDGE_S          # just before en_fast falls
    settle = settle_time_s(t, [padp, padn], vcm, PAD_BAND_V)
    i_ctle = -wave["i(vdd_ctle)"]
    cm1 = (wave["v(c1p)"] + wave["v(c1n)"]) / 2
    cm2 = (wave["v(c2p)"] + wave["v(c2n)"]) / 2
    ctle_settle = settle_time_s(t, [i_ctle / ops["i_ctle_op"]], 1.0, CTLE_BAND)
    fig = {
        "pads_settle_us": settle * 1e6,
        "pads_settle_start_us": (settle - T_RAMP_S) * 1e6,
        "t_start_us": t_start * 1e6,
        "t_start_margin_us": (t_start - (settle - T_RAMP_S)) * 1e6,
        "pads_start_end_mv": 1e3 * worst_signed([value_at(t, padp, t_end_start) - vcm,
                                                 value_at(t, padn, t_end_start) - vcm]),
        "pads_end_mv": 1e3 * worst_signed([padp[-1] - vcm, padn[-1] - vcm]),
        "vcm_fast_mv": 1e3 * (ops["vcm_fast"] - vcm),
        "en_fast_ma": 1e3 * (ops["i_term_fast"] - ops["i_term_op"]),
        "ctle_settle_us": ctle_settle * 1e6,
        "ctle_tail_error_pct": error_pct(value_at(t, i_ctle, t_end_start), ops["i_ctle_op"]),
        "ctle_cm_error_mv": 1e3 * worst_signed([value_at(t, cm1, t_end_start) - ops["cm1_op"],
                                                value_at(t, cm2, t_end_start) - ops["cm2_op"]]),
        "ctle_cm2_v": value_at(t, cm2, t_end_start),
        "vcm_op_v": vcm,
    }
    return fig


def plot_frontend(wave, ops, fig, t_start, png, title):
    """startup.png: the pads and vcm from 0 V (upper), the pads' distance from vcm's operating point
    with the 10 mV band (lower); START's entry and end and the settling time marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t_us = wave["time"] * 1e6
    vcm = ops["vcm_op"]
    marks = [(T_RAMP_S * 1e6, "START"), (fig["pads_settle_us"], "settled"), ((T_RAMP_S + t_start) * 1e6, "ACQ")]
    f, (ax1, ax2) = plt.subplots(2, 1, figsize=(4.2, 4.0), dpi=100, sharex=True)
    ax1.plot(t_us, wave["v(padp)"], lw=1.0, label="padp")
    ax1.plot(t_us, wave["v(padn)"], lw=1.0, ls="--", label="padn")
    ax1.plot(t_us, wave["v(xterm.vcm)"], lw=0.8, label="vcm")
    ax1.set_ylabel("V")
    ax1.legend(fontsize=6, loc="lower right")
    for pad in ("v(padp)", "v(padn)"):
        ax2.plot(t_us, np.clip(1e3 * (wave[pad] - vcm), -50, 50), lw=1.0)
    ax2.axhspan(-1e3 * PAD_BAND_V, 1e3 * PAD_BAND_V, color="tab:green", alpha=0.15, lw=0)
    ax2.set_ylim(-52, 52)
    ax2.set_ylabel("pad - vcm (mV, clipped)")
    ax2.set_xlabel("time from the supply ramp's start (us)")
    for ax in (ax1, ax2):
        ax.grid(alpha=0.3)
        for x, name in marks:
            ax.axvline(x, color="k", lw=0.6, alpha=0.5)
    for x, name in marks:
        ax2.annotate(name, (x, 40), fontsize=6, rotation=90, ha="right")
    ax1.set_title(title, fontsize=6.5)
    f.tight_layout()
    f.savefig(png)
    plt.close(f)


# --- B to E. the DCO's references and the ring ------------------------------------------------------


def dco_netlist(vdd_v, en_bias, en_dco, ramp=True):
    """benches/dco_curve.py's netlist at the reset code (dco_core + idac10 + bias_gen, the lane's
    clock loads, the CTLE tails on nbias) with: vdd and rx_logic's code levels on the ramp (or DC),
    the given en_bias and en_dco sources, and ammeters in bias_gen's iref_dac and iref_dco wires."""
    from benches import dco_curve
    band, fine = RESET_CODE
    text = dco_curve.netlist(vdd_v, band, fine)
    level = ramp_pwl(vdd_v) if ramp else f"dc {vdd_v}"
    out, seen = [], set()
    for line in text.splitlines():
        word = line.split()[0] if line.strip() else ""
        if word == "Vdd":
            line = f"Vdd vdd 0 {level}"
            seen.add("vdd")
        elif re.fullmatch(r"V(c\d|band[01])", word):
            name = word[1:]
            value = line.split()[-1]
            if value not in ("0", f"{vdd_v}"):
                raise StartupError(f"dco_curve's netlist: unexpected level in {line!r}")
            line = f"{word} {name} 0 {level if value != '0' else 0}"
            seen.add(name)
        elif word == "Ven_bias":
            line = f"Ven_bias en_bias 0 {en_bias}"
            seen.add("en_bias")
        elif word == "Ven_dco":
            line = f"Ven_dco en_dco 0 {en_dco}"
            seen.add("en_dco")
        elif word == "Xbias":
            if line.split()[1:7] != ["en_bias", "nbias", "iref_dco", "iref_dac", "vdd", "0"]:
                raise StartupError(f"dco_curve's netlist: bias_gen's line is not as expected: {line!r}")
            line = ("Xbias en_bias nbias iref_dco_b iref_dac_b vdd 0 bias_gen\n"
                    "Vm_dco iref_dco_b iref_dco 0 $ ammeter: bias_gen's iref_dco into dco_core\n"
                    "Vm_dac iref_dac_b iref_dac 0 $ ammeter: bias_gen's iref_dac into idac10")
            seen.add("xbias")
        out.append(line)
    need = {"vdd", "en_bias", "en_dco", "xbias", *[f"c{k}" for k in range(10)], "band0", "band1"}
    if need - seen:
        raise StartupError(f"dco_curve's netlist lacks {sorted(need - seen)}")
    return "\n".join(out)


def references_deck(vdd_v, t_start):
    """Run B: from 0 V through the ramp and START with the ring held in reset; an .op first (en_bias
    high, en_dco low); every node written (ascii raw) for C and D."""
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    t_end = T_RAMP_S + t_start
    lines = ["* startup B: bias_gen, idac10 and dco_core (held in reset) powered from 0 V",
             f".include {header}", f".include {netlist}",
             dco_netlist(vdd_v, enable_pwl(vdd_v, T_RAMP_S), f"dc 0 PWL(0 0 {t_end:.6e} 0)"),
             ".control", "set num_threads=1", "option klu", GEAR,
             "op",
             "let idac_op = i(vm_dac)", "let idco_op = i(vm_dco)", "let iout_op = i(vmdac)",
             'echo "idac_op = $&idac_op"', 'echo "idco_op = $&idco_op"', 'echo "iout_op = $&iout_op"',
             f"tran {T_GRID_B_S:.3e} {t_end:.6e} 0 {T_STEP_A_S:.3e} uic",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
             "wrdata references.dat i(vm_dac) i(vm_dco) i(vmdac)",
             "linearize", "set filetype=ascii", "write references.raw all",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_deck(vdd_v, state, en_bias, en_dco, tstop_s, data_file, title):
    """Runs C and D: the DCO's blocks from a state of run B: every node pinned by .ic through the
    transient's operating point (so the devices' inner nodes settle to it; with uic they started
    at 0 V and their body junctions kicked bias_gen's outputs to zero for ~10 ns at ss), then
    released at t = 0; the supply and code levels at vdd, the given enables; the lane's 10 ps
    largest step; ck0 and the ammeters written."""
    from benches import dco_curve
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    sources = {"vdd", "en_bias", "en_dco", "band0", "band1", *[f"c{k}" for k in range(10)], "ctle_tail"}
    lines = [title, f".include {header}", f".include {netlist}",
             dco_netlist(vdd_v, en_bias, en_dco, ramp=False),
             *ic_lines(state, skip=sources),
             ".control", "set num_threads=1", "option klu",
             f"tran {dco_curve.T_STEP_S:.3e} {tstop_s:.4e} 0 {dco_curve.T_STEP_S:.3e}",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
             f"wrdata {data_file} v(ck0) i(vm_dac) i(vm_dco)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# --- F. the model -------------------------------------------------------------------------------------


def first_lock(corner, t_start):
    """The loop on the model from rx_logic's reset through START (t_start) and ACQ: (acq_start_s,
    lock_s from START's entry or None, right, law). The typed law of the corner and the typed
    long-channel response."""
    from benches import model as model_bench
    from model import loop
    law = loop.DcoLaw.typed(corner)
    link = loop.Link(RATE_BPS, law, rj_ui_rms=RJ_S * RATE_BPS, seed=SEED, response=loop.Response.typed(CHANNEL))
    lp = loop.Loop(link)
    t_acq = lp.cold_start(t_start_s=t_start)
    lp.run_until_locked(t_acq + T_ACQ_LIMIT_S)
    tr = lp.trace_array()
    # `locked` as rx_logic raises it: the first word of the trace whose edge has it high
    t_lock = first_rise_s(tr[:, loop.T_TIME], tr[:, loop.T_LOCKED].astype(int))
    right = False
    if t_lock is not None:
        right, _ = model_bench.lock_is_right(lp, RATE_BPS)
    return t_acq, t_lock, right, law


# --- The bench -------------------------------------------------------------------------------------


def main():
    from benches import dco_curve, measure
    from model import channel, registers
    folder = Path(env("SIGNOFF_DIR"))
    vdd_v = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    t_start = t_start_s()
    boost = registers.BOOST_BY_CHANNEL[CHANNEL]
    bits = registers.boost_bits(boost)
    parts = {}
    say(f"startup at {corner}, vdd {vdd_v} V: ramp 0 -> {vdd_v} V in {T_RAMP_S * 1e6:.0f} us, START at its end, "
        f"t_start {t_start * 1e6:.1f} us (DEF_T_START {registers.DEFAULTS['T_START']} ticks), {CHANNEL} channel, "
        f"boost {boost}; in {folder}")
    (folder / "channel.spice").write_text(channel.subckt_text(CHANNEL))

    say("A. front end on transistors: driver, channel with DC blocks, rx_term, bias_gen, CTLE, samplers; from 0 V")
    body, parts["A_frontend"] = run_ngspice(folder, "frontend", frontend_deck(vdd_v, t_start, bits))
    ops = echoed(body, ["vcm_op", "i_ctle_op", "cm1_op", "cm2_op", "i_term_op", "vcm_fast", "i_term_fast"])
    wave = measure.read_wrdata(folder / "frontend.dat", ["v(padp)", "v(padn)", "v(xterm.vcm)", "v(c1p)", "v(c1n)",
                                                        "v(c2p)", "v(c2n)", "i(vdd_ctle)", "i(vdd_term)"])
    front = frontend_figures(wave, ops, t_start)
    say(f"A done ({parts['A_frontend']:.1f} CPU s): pads within {PAD_BAND_V * 1e3:.0f} mV of vcm "
        f"{front['vcm_op_v']:.4f} V at {front['pads_settle_us']:.1f} us")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "no commit"
    plot_frontend(wave, ops, front, t_start, folder / "startup.png",
                  f"signoff sim signoff/rx.toml startup --corner {corner}, commit {commit}\n"
                  f"ramp {T_RAMP_S * 1e6:.0f} us, t_start {t_start * 1e6:.1f} us: pads within "
                  f"{PAD_BAND_V * 1e3:.0f} mV at {front['pads_settle_us']:.1f} us")

    say("B. bias_gen, idac10 and dco_core (ring held in reset) from 0 V through the ramp and START")
    body, parts["B_references"] = run_ngspice(folder, "references", references_deck(vdd_v, t_start))
    refs = echoed(body, ["idac_op", "idco_op", "iout_op"])
    names, types, data = read_raw_ascii(folder / "references.raw")
    wb = measure.read_wrdata(folder / "references.dat", ["i(vm_dac)", "i(vm_dco)", "i(vmdac)"])
    tb, i_dac, i_dco, i_out = wb["time"], wb["i(vm_dac)"], wb["i(vm_dco)"], wb["i(vmdac)"]
    t_end_b = T_RAMP_S + t_start
    bias = {
        "iref_dac_error_pct": error_pct(value_at(tb, i_dac, t_end_b), refs["idac_op"]),
        "iref_dco_error_pct": error_pct(value_at(tb, i_dco, t_end_b), refs["idco_op"]),
        "dac_out_error_pct": error_pct(value_at(tb, i_out, t_end_b), refs["iout_op"]),
        "bias_settle_us": (settle_time_s(tb, [i_dac / refs["idac_op"], i_dco / refs["idco_op"]], 1.0, BIAS_BAND)
                           - T_RAMP_S) * 1e6,
        "dac_settle_us": (settle_time_s(tb, [i_out / refs["iout_op"]], 1.0, BIAS_BAND) - T_RAMP_S) * 1e6,
    }
    say(f"B done ({parts['B_references']:.1f} CPU s): iref_dac {refs['idac_op'] * 1e6:.3f} uA and idac10's output "
        f"{refs['iout_op'] * 1e6:.2f} uA at the .op; within {BIAS_BAND * 100:.0f} % {bias['bias_settle_us']:.2f} "
        f"and {bias['dac_settle_us']:.2f} us after START's entry")

    t_edge = T_RING_EDGE_S
    say("C. the ring's start: B's state at START's entry, en_bias and en_dco rising together")
    state0 = state_at(names, types, data, T_RAMP_S - EDGE_S)
    text = ring_deck(vdd_v, state0, enable_pwl(vdd_v, t_edge), enable_pwl(vdd_v, t_edge),
                     t_edge + T_RING_START_S, "ring_start.dat", "* startup C: the ring's start at START's entry")
    _, parts["C_ring_start"] = run_ngspice(folder, "ring_start", text)
    w = measure.read_wrdata(folder / "ring_start.dat", ["v(ck0)"])
    start_edge = nth_rising_edge_s(w["time"], w["v(ck0)"], vdd_v / 2, RING_EDGES, t_edge)
    edges = dco_curve.rising_edges_s(w["time"], w["v(ck0)"], vdd_v / 2)
    late = edges[edges >= t_edge + T_RING_START_S / 2]
    if late.size < 3:
        raise StartupError("run C: too few edges in its second half to give a frequency")
    ring_start = {"ring_start_ns": (start_edge - t_edge) * 1e9,
                  "ring_start_mhz": (late.size - 1) / (late[-1] - late[0]) / 1e6}

    say("D. the ring at START's end: B's state there, en_dco released from reset by an edge")
    t_state1 = data[-1, 0]           # the record's last grid point, within T_GRID_B_S of START's end
    if t_state1 < t_end_b - 2 * T_GRID_B_S:
        raise StartupError(f"run B's record ends at {t_state1 * 1e6:.2f} us, before START's end")
    state1 = state_at(names, types, data, t_state1)
    stop = dco_curve.tstop_for(RESET_CODE[0]) + t_edge
    text = ring_deck(vdd_v, state1, f"dc {vdd_v}", enable_pwl(vdd_v, t_edge), stop, "ring_end.dat",
                     "* startup D: the ring released at START's end")
    _, parts["D_ring_end"] = run_ngspice(folder, "ring_end", text)
    w = measure.read_wrdata(folder / "ring_end.dat", ["v(ck0)"])
    f_end = dco_curve.settled_frequency_hz(w["time"], w["v(ck0)"], vdd_v / 2, t_from_s=t_edge + dco_curve.T_SETTLE_S)

    say("E. the operating-point frequency at band 3, code 1023 (benches/dco_curve.py frequency_hz)")
    c0 = cpu_s()
    f_op = dco_curve.frequency_hz(folder / "dco_op", *RESET_CODE)
    parts["E_ring_op"] = cpu_s() - c0

    say(f"F. first acquisition on the model: Loop, typed {corner} law, typed {CHANNEL} response, "
        f"{RATE_BPS / 1e9:g} Gb/s, RJ {RJ_S * 1e12:.0f} ps rms, seed {SEED}, cold_start with t_start")
    c0 = cpu_s()
    t_acq, t_lock, right, law = first_lock(corner, t_start)
    parts["F_model"] = cpu_s() - c0
    if t_lock is None:
        raise StartupError(f"no lock on the model within {T_ACQ_LIMIT_S * 1e6:.1f} us of ACQ's start")

    say("Transistors: runs A to E (ngspice, this corner's models); model: run F (model/loop.py). "
        f"The DCO law in F: {law.name} ({law.run})")
    for name, value in front.items():
        if name != "vcm_op_v":
            figure(name, value)
    figure("vcm_op_v", front["vcm_op_v"], ".5f")
    for name, value in bias.items():
        figure(name, value)
    for name, value in ring_start.items():
        figure(name, value, ".3f")
    figure("f_ring_mhz", f_end / 1e6)
    figure("f_op_mhz", f_op / 1e6)
    figure("ring_error_pct", error_pct(f_end, f_op))
    figure("law_top_mhz", law.f_hz(*RESET_CODE) / 1e6)
    figure("acq_lock_us", (t_lock - t_acq) * 1e6, ".3f")
    figure("locked_us", (T_RAMP_S + t_lock) * 1e6, ".3f")
    figure("lock_right", 1.0 if right else 0.0, ".0f")
    for name, value in parts.items():
        print(f"# CPU {name}: {value:.1f} s", flush=True)
    figure("cpu_s", cpu_s(), ".1f")
    if not right:
        raise StartupError("the model's first lock is not at the right frequency (benches/model.py lock_is_right)")
    return 0


if __name__ == "__main__":
    sys.stdout.reconfigure(line_buffering=True)
    try:
        sys.exit(main())
    except StartupError as error:
        print(f"Error: startup: {error}", file=sys.stderr)
        sys.exit(1)
