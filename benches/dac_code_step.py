"""Bench dac_code_step: the DCO's phase lost when its fine code steps across a carry, code through dac_reg.

Run by signoff as a command bench at each corner (signoff sim signoff/rx.toml dac_code_step --corner tt):
$SIGNOFF_HEADER gives the corner, $SIGNOFF_NETLIST the cells (dco_core extracted), as
benches/dco_phase.py takes them; the kit's standard cells come from
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice at run time. Each transient
is its own ngspice session on one thread, run JOBS at a time ($SIGNOFF_JOBS or --jobs sets it).

The circuit (netlist below), dco_core wired with its neighbours and loads as in the lane:
  - bias_gen (en high, the two CTLE stages' tails on nbias), idac10, dco_core, clk_div (en high, 20 fF
    of rx_logic's clock pins on clk_word), the four samplers and demultiplexers on the ring's phases
    with PRBS7 on their inputs (dco_phase's Thevenin source) and the lane's wires; one ideal supply;
  - en_dco low through the operating point, released by one edge through 50 ohm (the lane's);
  - the code path as the top level drives it: rx_logic's output flops stood in by twelve
    sky130_fd_sc_hd__dfxtp_1 clocked by clk_word's falling edge (clk_word through a
    sky130_fd_sc_hd__inv_2 and 100 um of wire), each output (fine[9:0], band[1:0]) through its own chain
    of 0 to 8 sky130_fd_sc_hd__buf_1 (BUFFERS, 2 fF of wire a stage) into the flow's set_load (80 fF)
    at dac_reg's input; dac_reg clocked by ckd4, its en on en_dco; its outputs to idac10's c0..c9 and
    dco_core's band0, band1 over the lane's 100 um (15 fF) a bit;
  - the flops' D inputs: the bench's code source, stepped on clk_word's rising edge (mid-word, half a
    word from every launch edge) by a digital divider on clk_word (XSPICE d_fdiv through a dac_bridge,
    100 ps edges): the code's first step comes at clk_word's FIRST_EDGE-th rising edge, the next WORDS
    words later, so each step falls a fixed number of ring periods after the last at any corner.
    The flops start at the first code by .ic on their latches (their closed latch has no defined
    operating point).
At one band a corner (BAND_AT_CORNER: the band whose 511/512 carry lies in the rate range there;
--bands names others), two transients: 255 -> 256 -> 255 and 511 -> 512 -> 511. The run checks, and
fails if not: the judged band's carry rate 2 f(b, 511) within 1.125 to 1.375 Gb/s;
the code at both ends of dac_reg at the operating point; every D change at least a quarter word from
the flops' clock edges; each step reaching dac_reg's outputs on one ckd4 edge (every bit that changes
crossing vdd/2 once, all within REG_SKEW_MAX_S, no other output moving: this one fails after the figures
are printed); the code at dac_reg's inputs before that ckd4 edge (its margin is printed: the flow
budgets 0.1 ns for dac_reg's setup, dac_setup, and the run's own outputs show whether it took the code).

The measurement (functions below, tests/test_dac_code_step.py): ck0's rising edges at vdd/2; t_sw, the
first of dac_reg's outputs that changes crossing vdd/2; T0 and b, a line fit t = b + T0 m over the
BEFORE edges before t_sw (m = 0 .. BEFORE-1); T1 a fit over edges FIRST..LAST after t_sw (edge 0 the
first after t_sw, numbered m = BEFORE + j). The ideal train keeps its phase across t_sw: its phase
there is (t_sw - b)/T0 cycles, and after it edge m falls at t_sw + (m - phase) T1. The phase lost is
the mean of (t_edge - ideal) over edges FIRST..LAST after t_sw, positive = later. Also the 8-period
figure (t[k+8] - t[k]) - 8 T1, k the last edge before t_sw (the period that holds t_sw is where the
phase goes). Too few edges, a fit's rms residual above FIT_RMS_MAX_S, or a missing vector fails.

Prints, per band and step, a comment naming them with f at the old code and the rate 2f, then
    phase_lost_ps       the phase lost
    phase_lost_ui       the same in UI at the rate 2 f of that band's code 511 (row dac_code_step_phase)
    phase_lost_8p_ps    the 8-period figure
and at the end worst_phase_lost_ps (largest |value|, signed), reg_out_skew_ps (worst spread of dac_reg's
outputs at a step), code_arrival_spread_ps and code_setup_margin_ps (the buffered code's arrivals at
dac_reg's inputs after the launch edge, and the last one's margin to ckd4's rising edge), f_511_mhz per
band. Any failure: an Error line and exit code 1.

Library (the model bench calls it):
    measure(folder, band, steps=STEPS, jobs=1) -> {(old, new): phase lost, s}
    units_on(old, new) -> units of idac10 that turn on
    loss_per_unit_s(losses) -> the phase lost a unit turned on, of the step whose |loss| / units is largest
"""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dco_phase, lane, measure as meas  # noqa: E402

STEPS = ((255, 256), (256, 255), (511, 512), (512, 511))
BANDS = (0, 1, 2, 3)
# The lane's largest step. At tt, band 1, 511 -> 512 (idac10 at 4981c57, dac_reg as first written):
# 86.61 ps lost at 10 ps, 86.49 ps at 5 ps (one run each), 0.12 ps apart.
T_STEP_S = 10e-12
BEFORE = 12                         # edges before t_sw in T0's fit
FIRST, LAST = 8, 20                 # edges after t_sw in T1's fit and the mean (8 periods, ~12 ns: ~5 tau of ifine's settling)
PERIODS_8 = 8                       # the 8-period figure
FIT_RMS_MAX_S = 1e-12               # a fit's rms residual above this: the period is not settled
T_SETTLE_S = 15e-9                  # ifine settles with tau ~ 2.5 ns (benches/dco_session.py): the BEFORE edges start this long after en or a step
REG_SKEW_MAX_S = 50e-12             # dac_reg's outputs at a step: all within this of each other
D_MARGIN_WORDS = 0.25               # every D change at least this far (of a word) from a launch edge
WORDS = 4                           # words between steps: 32 ring periods, more than LAST + 1 edges after t_sw, and
                                    # T_SETTLE_S and BEFORE edges before the next (at 1.1 GHz: 16.5 + 12 periods)
# The first step on clk_word's FIRST_EDGE[band]-th rising edge. clk_word's first rising edge comes ~4 ring
# periods after en and t_sw ~6.2 periods after the edge that steps the code (tt, band 1), so t_sw falls
# ~(8 FIRST_EDGE + 2.2) periods after en and the BEFORE edges start (8 FIRST_EDGE - 9.8) periods after
# it: 22.2 periods, at least 19.4 ns at the fastest ring at codes 255 to 512 (ff -40 C, band 3: 1146 MHz
# in doc/interfaces.md's law), against the T_SETTLE_S asked (the run checks it).
FIRST_EDGE = (4, 4, 4, 4)
END_HALF = 64                       # the end counter's half count: above any end edge
TAIL_WORDS = 4                      # the run stops on clk_word's rising edge this many words after the last step's:
                                    # t_sw comes ~6 periods (0.75 word) after that edge, so 26 periods follow it
# Caps on the run's length, at 0.9 x the slowest ring at codes 255 to 512 (ss 125 C, doc/interfaces.md's
# law: band 0 ~386 MHz at 255): the run stops at its last step's tail, or here with too few edges (a fail).
F_FLOOR_HZ = (345e6, 455e6, 540e6, 610e6)
# The band judged at each corner: the one whose 511/512 carry lies in the rate range, 2 f(b, 511) within
# 1.125 to 1.375 Gb/s (the rates where the loop dithers across the MSB carry): 1.358 / 1.361 / 1.186
# Gb/s at tt / ss / ff in this bench's runs (doc/failures.md). The run fails if the band's carry rate is
# out of range, so a law that moves it shows. --bands runs others.
BAND_AT_CORNER = {"tt": 1, "ss": 2, "ff": 0}
RATE_LO_BPS, RATE_HI_BPS = 1.125e9, 1.375e9
WORD_BITS = ("fi0", "fi1", "fi2", "fi3", "fi4", "fi5", "fi6", "fi7", "fi8", "fi9", "bi0", "bi1")
REG_OUTS = ("c0", "c1", "c2", "c3", "c4", "c5", "c6", "c7", "c8", "c9", "band0", "band1")
# Buffers from each launch flop to dac_reg's input: 0 to 8, different for each bit (routed skew of up
# to ~1 ns): the MSB earliest and bit 8 among the latest, so a carry without the register would pass 1023.
BUFFERS = {"fi0": 4, "fi1": 6, "fi2": 2, "fi3": 7, "fi4": 1, "fi5": 5, "fi6": 3, "fi7": 8, "fi8": 8, "fi9": 0,
           "bi0": 3, "bi1": 5}
C_SET_LOAD = "80f"                  # flow/constraint.sdc: set_load 0.080 on band[*] fine[*]
C_BUF_WIRE = "2f"                   # a buffer stage's output wire (~13 um, neighbouring cells)
CELLS = ("bias_gen", "idac10", "dac_reg", "dco_core", "sa_latch", "tspc_demux4", "clk_div")
STD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FATAL = dco_phase.FATAL + ("non-existent node",)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
VECTORS = ["v(ck0)", "v(clk_word)", "v(ckw_n)", "v(ckd4)", "v(d_up)", "v(d_dn)",
           *[f"v({n})" for n in WORD_BITS], *[f"v({n})" for n in REG_OUTS]]


class StepError(RuntimeError):
    """A figure of this bench that can't be measured."""


# --- Measurement ------------------------------------------------------------------------

def units_on(old, new):
    """idac10's units that turn on from code old to new: the sum of 2**k over bits k going 0 -> 1."""
    for code in (old, new):
        if int(code) != code or not 0 <= code <= 1023:
            raise StepError(f"no such fine code: {code}")
    return int(new) & ~int(old) & 0x3FF


def loss_per_unit_s(losses):
    """The phase lost a unit turned on (s), signed, of the step in {(old, new): s} whose |loss| /
    units_on(old, new) is largest. An empty dict, a step that turns no unit on, or a loss that is
    not finite raises."""
    if not losses:
        raise StepError("no steps to take a loss per unit from")
    best = None
    for (old, new), loss in losses.items():
        units = units_on(old, new)
        if units == 0:
            raise StepError(f"step {old} -> {new} turns no unit on: no loss per unit")
        if not np.isfinite(loss):
            raise StepError(f"step {old} -> {new}: loss {loss} is not finite")
        per = float(loss) / units
        if best is None or abs(per) > abs(best):
            best = per
    return best


def rising_edges_s(t_s, v, level):
    """Times at which v crosses level upward, by linear interpolation."""
    return meas.crossings(t_s, v, level, True)


def line_fit(m, t):
    """(intercept, slope, rms residual) of t = intercept + slope m."""
    m, t = np.asarray(m, float), np.asarray(t, float)
    slope, intercept = np.polyfit(m, t, 1)
    rms = float(np.sqrt(np.mean((t - intercept - slope * m) ** 2)))
    return float(intercept), float(slope), rms


def phase_lost(edges_s, t_sw_s, t_from_s=-np.inf, t_until_s=np.inf, before=BEFORE, first=FIRST, last=LAST,
               rms_max_s=FIT_RMS_MAX_S):
    """The phase a clock loses at t_sw: {'loss': s, 'loss_8p': s, 'T0': s, 'T1': s, 'rms0': s,
    'rms1': s}. edges_s: its rising edges. T0 and b fit the `before` edges before t_sw (at or after
    t_from_s), numbered m = 0 .. before-1; the edges after t_sw are numbered on (edge j after t_sw is
    m = before + j) and T1 fits edges first..last after t_sw (all before t_until_s). The ideal train
    falls at t_sw + (m - phase) T1 after t_sw, phase = (t_sw - b) / T0; the loss is the mean of the
    edges' delay from it over edges first..last, positive = later. loss_8p = (t[k+8] - t[k]) - 8 T1,
    k the last edge before t_sw: the 8 periods from the one that holds t_sw (the ring loses its phase
    in that period: at tt, band 0, 511 -> 512, 120 of the 122 ps; from the first edge after t_sw the
    figure read 1.0 ps). Too few edges or a fit's rms residual above rms_max_s raises."""
    edges = np.asarray(edges_s, float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise StepError("the edges are not finite times in rising order")
    pre = edges[(edges < t_sw_s) & (edges >= t_from_s)]
    post = edges[(edges > t_sw_s) & (edges < t_until_s)]
    if pre.size < before:
        raise StepError(f"{pre.size} settled edges before the step at {t_sw_s * 1e9:.3f} ns: too few (at least {before})")
    if post.size < last + 1 or post.size < PERIODS_8:
        raise StepError(f"{post.size} edges after the step at {t_sw_s * 1e9:.3f} ns before the next: too few "
                        f"(at least {last + 1})")
    b, t0, rms0 = line_fit(np.arange(before), pre[-before:])
    j = np.arange(first, last + 1)
    m = before + j
    _, t1, rms1 = line_fit(m, post[j])
    for name, rms in (("before", rms0), ("after", rms1)):
        if rms > rms_max_s:
            raise StepError(f"the period {name} the step at {t_sw_s * 1e9:.3f} ns is not settled: the fit's rms "
                            f"residual is {rms * 1e12:.2f} ps (at most {rms_max_s * 1e12:.2f})")
    if not (t0 > 0 and t1 > 0):
        raise StepError("a fitted period is not positive")
    phase = (t_sw_s - b) / t0
    ideal = t_sw_s + (m - phase) * t1
    loss = float(np.mean(post[j] - ideal))
    loss_8p = float(post[PERIODS_8 - 1] - pre[-1] - PERIODS_8 * t1)
    return {"loss": loss, "loss_8p": loss_8p, "T0": t0, "T1": t1, "rms0": rms0, "rms1": rms1}


def output_step(t_s, waves, level, changed, t_from_s, t_to_s):
    """Crossings of dac_reg's outputs at one step, between t_from_s and t_to_s: {'t_sw': the first
    crossing, 'skew': last - first, 'crossings': {name: t}}. Each output in `changed` ({name: +1
    rising or -1 falling}) must cross level once, in its direction; every other output of `waves`
    not at all."""
    out = {}
    for name, v in waves.items():
        v = np.asarray(v, float)
        rise = meas.crossings(t_s, v, level, True)
        fall = meas.crossings(t_s, v, level, False)
        rise = rise[(rise > t_from_s) & (rise <= t_to_s)]
        fall = fall[(fall > t_from_s) & (fall <= t_to_s)]
        want = changed.get(name, 0)
        got = (rise.size, fall.size)
        if got != {1: (1, 0), -1: (0, 1), 0: (0, 0)}[want]:
            raise StepError(f"{name} crosses {level:.3f} V {rise.size} times up and {fall.size} down between "
                            f"{t_from_s * 1e9:.3f} and {t_to_s * 1e9:.3f} ns, not "
                            f"{'once up' if want > 0 else 'once down' if want < 0 else 'never'}: "
                            "the step does not reach dac_reg's outputs on one clock edge")
        if want:
            out[name] = float((rise if want > 0 else fall)[0])
    if not out:
        raise StepError("no output changes at the step")
    times = np.array(list(out.values()))
    return {"t_sw": float(times.min()), "skew": float(times.max() - times.min()), "crossings": out}


def d_margin_s(d_changes_s, launch_edges_s):
    """The smallest distance of any D change from the nearest launch edge."""
    d, e = np.asarray(d_changes_s, float), np.asarray(launch_edges_s, float)
    if d.size == 0 or e.size == 0:
        raise StepError("no D change or no launch edge to check against")
    k = np.clip(np.searchsorted(e, d), 1, e.size - 1) if e.size > 1 else np.zeros(d.size, int)
    near = np.minimum(np.abs(d - e[k - 1 if e.size > 1 else k]), np.abs(d - e[k]))
    return float(near.min())


# --- Plan and deck ----------------------------------------------------------------------

def plan(band, steps=STEPS):
    """Transients for `steps` at one band: [(code a, code c, n_steps)], a -> c (-> a when both ways are
    asked). Every step of `steps` in exactly one transient."""
    if band not in BANDS:
        raise StepError(f"no such band: {band}")
    todo = [tuple(int(c) for c in s) for s in steps]
    if not todo or len(set(todo)) != len(todo):
        raise StepError(f"steps must be distinct and at least one: {steps}")
    runs = []
    for old, new in todo:
        units_on(old, new)
        if old == new:
            raise StepError(f"step {old} -> {new} does not change the code")
        if any((old, new) in ((a, c), (c, a))[:k] for a, c, k in runs):
            continue
        both = (new, old) in todo
        runs.append((old, new, 2 if both else 1))
    return runs


def end_edge(band, n_steps):
    """clk_word's rising edge that ends the run: TAIL_WORDS after the last step's."""
    return FIRST_EDGE[band] + WORDS * (n_steps - 1) + TAIL_WORDS


def tstop_s(band, n_steps):
    """The transient's cap: end_edge's words and two more at the band's floor, on a 1 ns grid."""
    periods = 8 * (end_edge(band, n_steps) + 2)
    return float(np.ceil((lane.T_EN_DCO_S + periods / F_FLOOR_HZ[band]) / 1e-9) * 1e-9)


def flop_ic(name, bit, vdd_v):
    """.ic values that hold a dfxtp_1 at Q = bit: master a_466_413# = not D, a_634_159# = D; slave
    a_891_413# = D (= Q), a_1059_315# = not D (the kit's netlist of the cell)."""
    hi, lo = (vdd_v, 0.0) if bit else (0.0, vdd_v)
    return [f"v({name}.a_466_413#)={lo:g}", f"v({name}.a_634_159#)={hi:g}",
            f"v({name}.a_891_413#)={hi:g}", f"v({name}.a_1059_315#)={lo:g}"]


def netlist(vdd_v, band, a, c, t_end_s, n_steps=2):
    """The top level: the DCO with its neighbours and loads, and the code path from the stand-in launch
    flops through the buffers and dac_reg, stepping a -> c (-> a) on clk_word's rising edges."""
    first, last = FIRST_EDGE[band], end_edge(band, n_steps)
    if not (2 <= first <= WORDS and last < END_HALF):
        raise StepError(f"the code source can't step on edge {first} and end on edge {last}")
    bits_a = {f"fi{k}": (a >> k) & 1 for k in range(10)} | {"bi0": band & 1, "bi1": band >> 1 & 1}
    bits_c = {f"fi{k}": (c >> k) & 1 for k in range(10)} | {"bi0": band & 1, "bi1": band >> 1 & 1}
    lines = [
        "* one ideal supply for every block",
        f"Vdd vdd 0 {vdd_v}",
        f"Ven_bias en_bias 0 {vdd_v}",
        f"Ven_div en_div 0 {vdd_v}",
        "* en_dco low through the operating point, then one edge through 50 ohm (the lane's release)",
        f"Ven_dco en_dco_drv 0 {lane.pwl(lane.en_dco_points(vdd_v))}",
        "Ren_dco en_dco_drv en_dco 50",
        "Xbias en_bias nbias iref_dco iref_dac vdd 0 bias_gen",
        "* the two CTLE stages' tails on nbias (2 x 40 units of their tail device), drains at 1 V",
        "Vctle ctle_tail 0 1.0",
        "XNctle ctle_tail nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=80 m=80",
        "Xdac " + " ".join(f"c{k}" for k in range(10)) + " iref_dac ifine vdd 0 idac10",
        "Xdco en_dco band0 band1 ifine iref_dco ck0 ck90 ck180 ck270 ckdiv vdd 0 dco_core",
        "Xdiv ckdiv en_div ckd4 ckd4b clk_word vdd 0 clk_div",
        "Cload_clk_word clk_word 0 20f $ rx_logic's clock pins (the lane's)",
        "* the samplers' input: ctle_stage 2's output as its Thevenin equivalent, PRBS7 (benches/dco_phase.py)",
        f"Vdp dp 0 {dco_phase.data_pwl(vdd_v, t_end_s, +1)}",
        f"Vdn dn 0 {dco_phase.data_pwl(vdd_v, t_end_s, -1)}",
        f"Rdp dp c2p {dco_phase.R_CTLE_OHM:g}",
        f"Rdn dn c2n {dco_phase.R_CTLE_OHM:g}",
        *lane.SAMPLER_WIRES,
        *lane.CLOCK_WIRES,
        *lane.sampler_bank(),
        "* rx_logic's launch clock: clk_word's falling edge, through an inverter and 100 um to twelve flops",
        "Xckw clk_word 0 0 vdd vdd ckw_n sky130_fd_sc_hd__inv_2",
        "Ccw_ckw_n ckw_n 0 15f $ 100 um",
        f"* the code source: d_up rises and d_dn falls on clk_word's rising edge {first} (mid-word: half a word",
        f"* from the launch edges), and back {WORDS} words later; 100 ps edges. done rises on edge {last}: the end",
        "Aadc_ckw [clk_word] [ckw_dig] code_adc",
        "Adiv ckw_dig step_dig code_div",
        "Ainv step_dig stepn_dig code_inv",
        "Aend ckw_dig done_dig end_div",
        "Adac [step_dig stepn_dig done_dig] [d_up d_dn done] code_dac",
        f".model code_adc adc_bridge(in_low={vdd_v / 2:g} in_high={vdd_v / 2:g} rise_delay=1e-12 fall_delay=1e-12)",
        # d_fdiv (div_factor 2H, high_cycles H) with i_count = 2H - E + 1, H < i_count < 2H: its output is
        # low at the operating point and rises on the E-th rising edge (tried: H 3, i_count 4 and 5 rose on
        # the 3rd and 2nd edges), then falls H edges later
        f".model code_div d_fdiv(div_factor={2 * WORDS} high_cycles={WORDS} i_count={2 * WORDS - first + 1} "
        "rise_delay=1e-11 fall_delay=1e-11)",
        f".model end_div d_fdiv(div_factor={2 * END_HALF} high_cycles={END_HALF} i_count={2 * END_HALF - last + 1} "
        "rise_delay=1e-11 fall_delay=1e-11)",
        ".model code_inv d_inverter(rise_delay=1e-11 fall_delay=1e-11)",
        f".model code_dac dac_bridge(out_low=0 out_high={vdd_v:g} out_undef={vdd_v / 2:g} t_rise=100p t_fall=100p)",
    ]
    ics = []
    for k, name in enumerate(WORD_BITS):
        ba, bc = bits_a[name], bits_c[name]
        d = {(0, 1): "d_up", (1, 0): "d_dn", (0, 0): "0", (1, 1): "vdd"}[(ba, bc)]
        n = BUFFERS[name]
        node = name if n == 0 else f"{name}_q"      # with no buffer the flop drives dac_reg's input itself
        lines.append(f"Xff_{name} ckw_n {d} 0 0 vdd vdd {node} sky130_fd_sc_hd__dfxtp_1 $ launch flop of {name}: "
                     f"code {ba} -> {bc}, {n} buffers")
        for j in range(n):
            out = name if j == n - 1 else f"{name}_b{j}"
            lines.append(f"Ccw_{node} {node} 0 {C_BUF_WIRE} $ a stage's wire")
            lines.append(f"Xbuf_{name}_{j} {node} 0 0 vdd vdd {out} sky130_fd_sc_hd__buf_1")
            node = out
        lines.append(f"Cset_{name} {name} 0 {C_SET_LOAD} $ the flow's set_load")
        ics += flop_ic(f"xff_{name}", ba, vdd_v)
    lines += [
        "* the retiming register on ckd4, transparent while en_dco is low; its outputs over 100 um a bit",
        "Xreg en_dco ckd4 " + " ".join(WORD_BITS) + " " + " ".join(REG_OUTS) + " vdd 0 dac_reg",
        *[f"Ccw_{n} {n} 0 15f $ 100 um" for n in REG_OUTS],
        "* the launch flops hold code a through the operating point",
        ".ic " + " ".join(ics),
    ]
    return "\n".join(lines)


def deck(header, files, std_cells, vdd_v, band, a, c, t_end_s, data_file, t_step_s=T_STEP_S, n_steps=2):
    return "\n".join([
        f"* dac_code_step: band {band}, fine {a} -> {c}{f' -> {a}' if n_steps == 2 else ''} through dac_reg",
        f".include {header}",
        *[f".include {path}" for path in files],
        f".include {std_cells}",
        netlist(vdd_v, band, a, c, t_end_s, n_steps),
        ".control", "set num_threads=1", "option klu",
        "option rshunt=1e12",     # the lane's: KLU's source stepping at ff with the extracted ring
        "save " + " ".join(VECTORS) + " v(done)",       # the stop's vector must be saved
        f"stop when v(done) > {vdd_v / 2:g}",       # the run's end, counted in clk_word's edges; t_end_s only caps it
        f"tran {t_step_s:.3e} {t_end_s:.4e}",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
        f"wrdata {data_file} " + " ".join(VECTORS),
        "echo \"dac_code_step_done = 1\"",
        "quit", ".endc", ".end"]) + "\n"


def env(name):
    value = os.environ.get(name)
    if not value:
        raise StepError(f"${name} is not set: run through signoff (signoff sim signoff/rx.toml dac_code_step)")
    return value


def cells_file():
    """$SIGNOFF_NETLIST, which must define every cell of CELLS."""
    path = env("SIGNOFF_NETLIST")
    text = Path(path).read_text(errors="replace")
    defined = {name.lower() for name in SUBCKT.findall(text)}
    missing = [cell for cell in CELLS if cell not in defined]
    if missing:
        raise StepError(f"{path} defines no {', '.join(missing)}")
    return path


def std_cells():
    path = Path(env("PDK_ROOT")) / STD_CELLS
    if not path.exists():
        raise StepError(f"no {path}: the kit's standard cells stand in for rx_logic's flops")
    return str(path)


def run(folder, name, text):
    """Run a deck in folder: its CPU seconds. Any ngspice failure, or a log without the deck's last line, raises."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log, err = folder / f"{name}.log", folder / f"{name}.err"
    with open(log, "w") as out, open(err, "w") as notes:
        child = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=notes)
        _, status, usage = os.wait4(child.pid, 0)       # this run's own CPU, while others run beside it
        child.returncode = os.waitstatus_to_exitcode(status)
    body = log.read_text(errors="replace") + "\n" + err.read_text(errors="replace")
    bad = [line for line in body.splitlines()
           if line.lower().startswith(("error", "fatal")) or any(word in line.lower() for word in FATAL)]
    if child.returncode != 0 or bad:
        raise StepError(f"ngspice failed on {path}: {(bad or ['exit code %d' % child.returncode])[0]}")
    if not re.search(r"^dac_code_step_done = 1\s*$", body, re.MULTILINE):
        raise StepError(f"{log} does not end on the deck's last line")
    return usage.ru_utime + usage.ru_stime


# --- One transient ------------------------------------------------------------------------

def crossings_both(t, v, level):
    return np.sort(np.concatenate([meas.crossings(t, v, level, True), meas.crossings(t, v, level, False)]))


def code_levels(wave, names, code_bits, vdd_v, at=0):
    """Check that each node of `names` sits at its bit of code_bits ({name: 0/1}) at sample `at`,
    within 20 % of the supply."""
    wrong = [f"{n} {wave[f'v({n})'][at]:.3f} V" for n in names
             if abs(wave[f"v({n})"][at] - vdd_v * code_bits[n]) > 0.2 * vdd_v]
    if wrong:
        raise StepError(f"the code is not the first one at the operating point: {', '.join(wrong)}")


def evaluate(wave, vdd_v, band, a, c, n_steps):
    """The figures of one transient from its waveforms: [{'step': (old, new), 'loss', 'loss_8p', 'T0',
    'T1', 't_sw', 'skew', 'spread', 'margin'}], and the D margin (s). Every check of the module's
    docstring raises here but the skew of dac_reg's outputs (skew_failures)."""
    t = wave["time"]
    level = vdd_v / 2
    bits = {f"fi{k}": (a >> k) & 1 for k in range(10)} | {"bi0": band & 1, "bi1": band >> 1 & 1}
    code_levels(wave, WORD_BITS, bits, vdd_v)
    code_levels(wave, REG_OUTS, dict(zip(REG_OUTS, bits.values())), vdd_v)
    ck0 = rising_edges_s(t, wave["v(ck0)"], level)
    launch = rising_edges_s(t, wave["v(ckw_n)"], level)
    ckd4 = rising_edges_s(t, wave["v(ckd4)"], level)
    if launch.size < 3 or ck0.size < BEFORE + LAST + 2:
        raise StepError(f"{ck0.size} ck0 edges and {launch.size} launch edges: the ring or clk_div did not run")
    word = float(np.median(np.diff(launch)))
    # the run stops on the edge that would step the code once more: a change in its last 0.5 ns is that one's
    d_changes = crossings_both(t, wave["v(d_up)"], level)
    d_dn = crossings_both(t, wave["v(d_dn)"], level)
    d_changes, d_dn = d_changes[d_changes < t[-1] - 0.5e-9], d_dn[d_dn < t[-1] - 0.5e-9]
    if d_changes.size < n_steps or d_dn.size != d_changes.size or np.any(np.abs(d_dn - d_changes) > 0.1e-9):
        raise StepError(f"the code source changed {d_changes.size} times (d_up) and {d_dn.size} (d_dn), not "
                        f"{n_steps} or more together")
    margin_d = d_margin_s(d_changes, launch)
    if margin_d < D_MARGIN_WORDS * word:
        raise StepError(f"a D change falls {margin_d * 1e9:.3f} ns from a launch edge (at least "
                        f"{D_MARGIN_WORDS} word, {D_MARGIN_WORDS * word * 1e9:.3f} ns)")
    outs = {n: wave[f"v({n})"] for n in REG_OUTS}
    ins = {n: wave[f"v({n})"] for n in WORD_BITS}
    codes = [(a, c), (c, a)][:n_steps]
    results, t_sws = [], []
    for i, (old, new) in enumerate(codes):
        t_d = d_changes[i]
        t_next = d_changes[i + 1] if i + 1 < d_changes.size else t[-1]
        changed = {f"c{k}": (1 if (new >> k) & 1 else -1) for k in range(10) if ((old ^ new) >> k) & 1}
        step = output_step(t, outs, level, changed, t_d, min(t_next, t_d + 1.5 * word))
        fi_changed = {f"fi{k[1:]}": s for k, s in changed.items()}
        arrive = output_step(t, ins, level, fi_changed, t_d, min(t_next, t_d + 1.5 * word))
        edge = launch[launch > t_d][0]
        clock = ckd4[ckd4 > edge][0]
        last_in = max(arrive["crossings"].values())
        if not (arrive["t_sw"] > edge and last_in < clock < step["t_sw"]):
            raise StepError(f"step {old} -> {new}: the code launched at {edge * 1e9:.3f} ns reached dac_reg's inputs "
                            f"{(arrive['t_sw'] - edge) * 1e9:.3f} to {(last_in - edge) * 1e9:.3f} ns after, and its "
                            f"ckd4 edge came at {(clock - edge) * 1e9:.3f} ns: not before it")
        t_sws.append(step["t_sw"])
        results.append({"step": (old, new), "t_sw": step["t_sw"], "skew": step["skew"], "outputs": step["crossings"],
                        "spread": arrive["skew"], "margin": clock - last_in, "launch": edge})
    for i, r in enumerate(results):
        t_from = (lane.T_EN_DCO_S if i == 0 else t_sws[i - 1]) + T_SETTLE_S
        t_until = t_sws[i + 1] if i + 1 < len(t_sws) else np.inf
        r.update(phase_lost(ck0, r["t_sw"], t_from, t_until))
    return results, margin_d


def fmt_crossings(crossings):
    first = min(crossings.values())
    return ", ".join(f"{n} +{(tc - first) * 1e12:.0f}" for n, tc in sorted(crossings.items(), key=lambda kv: kv[1]))


def skew_failures(got, limit_s=REG_SKEW_MAX_S):
    """Lines naming each step of {(band, old, new): result} whose dac_reg outputs spread more than limit_s."""
    return [f"band {band}, {old} -> {new}: dac_reg's outputs switch {r['skew'] * 1e12:.1f} ps apart (at most "
            f"{limit_s * 1e12:.0f}): {fmt_crossings(r['outputs'])}"
            for (band, old, new), r in sorted(got.items()) if r["skew"] > limit_s]


def run_transient(folder, band, a, c, n_steps, t_step_s=T_STEP_S, say=print):
    """One transient a -> c (-> a): evaluate()'s results."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd_v = float(env("SIGNOFF_VDD"))
    name = f"step_b{band}_{a}_{c}"
    data = folder / f"{name}.dat"
    if data.exists():
        data.unlink()
    stop = tstop_s(band, n_steps)
    say(f"# {time.strftime('%H:%M:%S')} band {band}: {a} -> {c}{f' -> {a}' if n_steps == 2 else ''}, "
        f"transient to {stop * 1e9:.0f} ns at a {t_step_s * 1e12:g} ps step")
    cpu = run(folder, name, deck(env("SIGNOFF_HEADER"), [cells_file()], std_cells(), vdd_v, band, a, c, stop,
                           data.name, t_step_s, n_steps))
    if not data.exists():
        raise StepError(f"{data} was not written")
    wave = meas.read_wrdata(data, VECTORS)
    t = wave["time"]
    results, margin_d = evaluate(wave, vdd_v, band, a, c, n_steps)
    say(f"# {time.strftime('%H:%M:%S')} band {band}: {a} -> {c} done in {cpu:.0f} CPU s, {t[-1] * 1e9:.0f} ns; "
        f"D changes at least {margin_d * 1e9:.2f} ns from a launch edge; "
        + "; ".join(f"{o} -> {n}: {r['loss'] * 1e12:+.2f} ps" for r in results for o, n in [r["step"]]))
    return results


def run_all(folder, runs, jobs, t_step_s=T_STEP_S, say=print):
    """{(band, old, new): result} for runs [(band, a, c, n_steps)], `jobs` transients at a time; the
    first failure is raised once all have ended."""
    with ThreadPoolExecutor(max(1, min(int(jobs), len(runs)))) as pool:
        futures = [pool.submit(run_transient, folder, band, a, c, n, t_step_s, say) for band, a, c, n in runs]
    out = {}
    for (band, *_), future in zip(runs, futures):
        for r in future.result():
            out[(band, *r["step"])] = r
    return out


def measure(folder, band, steps=STEPS, jobs=1):
    """{(old, new): phase lost, s} at one band, at the corner of $SIGNOFF_HEADER (positive = the ring's
    edges later than its undisturbed train). Raises on any failure."""
    runs = [(band, a, c, n) for a, c, n in plan(band, steps)]
    got = run_all(folder, runs, jobs, say=lambda line: print(line, flush=True))
    bad = skew_failures(got)
    if bad:
        raise StepError(bad[0])
    return {tuple(s): got[(band, *s)]["loss"] for s in steps}


# --- The bench ----------------------------------------------------------------------------

def cpu_s():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=int(float(os.environ.get("SIGNOFF_JOBS") or 4)),
                        help="transients at a time (default $SIGNOFF_JOBS or 4)")
    parser.add_argument("--bands", default=None,
                        help="bands, with commas (default: BAND_AT_CORNER's band for $SIGNOFF_CORNER)")
    parser.add_argument("--step-ps", type=float, default=T_STEP_S * 1e12, help="largest time step (ps)")
    args = parser.parse_args(argv)
    folder = Path(env("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if args.bands is None and corner not in BAND_AT_CORNER:
        raise StepError(f"no band for corner '{corner}' in BAND_AT_CORNER: name one with --bands")
    bands = tuple(int(b) for b in args.bands.split(",")) if args.bands else (BAND_AT_CORNER[corner],)
    judged = args.bands is None
    t_step_s = args.step_ps * 1e-12
    vdd_v = float(env("SIGNOFF_VDD"))

    def say(line):
        print(line, flush=True)

    say(f"# {time.strftime('%H:%M:%S')} dac_code_step at {os.environ.get('SIGNOFF_CORNER', '?')}, {vdd_v} V, "
        f"{os.environ.get('SIGNOFF_TEMP', '?')} C: bands {', '.join(map(str, bands))}, steps "
        f"{', '.join(f'{o} -> {n}' for o, n in STEPS)}, {args.jobs} transients at a time")
    runs = [(band, a, c, n) for band in bands for a, c, n in plan(band, STEPS)]
    got = run_all(folder, runs, args.jobs, t_step_s, say)
    f511 = {}
    for band in bands:
        if (band, 511, 512) not in got:
            raise StepError(f"band {band}: no 511 -> 512 step, so no rate for its UI")
        f511[band] = 1 / got[(band, 511, 512)]["T0"]
    worst_key = max(got, key=lambda k: abs(got[k]["loss"]))
    worst = got[worst_key]
    skew = max(r["skew"] for r in got.values())
    spread = max(r["spread"] for r in got.values())
    margin = min(r["margin"] for r in got.values())
    say(f"# {time.strftime('%H:%M:%S')} CPU: {cpu_s():.1f} s (this bench and its ngspice runs)")
    lines = []
    for band in bands:
        for old, new in STEPS:
            r = got[(band, old, new)]
            f_old = 1 / r["T0"]
            lines += [f"# band {band}, {old} -> {new}: f {f_old / 1e6:.3f} MHz at {old}, rate {2 * f_old / 1e9:.4f} Gb/s; "
                      f"after {1 / r['T1'] / 1e6:.3f} MHz; dac_reg's outputs at {r['t_sw'] * 1e9:.3f} ns",
                      f"phase_lost_ps = {r['loss'] * 1e12:.3f}",
                      f"phase_lost_ui = {r['loss'] * 2 * f511[band]:.5f}",
                      f"phase_lost_8p_ps = {r['loss_8p'] * 1e12:.3f}"]
    lines += [f"# worst: band {worst_key[0]}, {worst_key[1]} -> {worst_key[2]}",
              f"worst_phase_lost_ps = {worst['loss'] * 1e12:.3f}",
              f"reg_out_skew_ps = {skew * 1e12:.2f}",
              f"code_arrival_spread_ps = {spread * 1e12:.1f}",
              f"code_setup_margin_ps = {margin * 1e12:.1f}",
              f"# f_511_mhz: bands {', '.join(map(str, bands))} in turn",
              *[f"f_511_mhz = {f511[band] / 1e6:.4f}" for band in bands]]
    for line in lines:
        print(line)
    sys.stdout.flush()
    if judged:
        out = [band for band in bands if not RATE_LO_BPS <= 2 * f511[band] <= RATE_HI_BPS]
        if out:
            raise StepError(f"band {out[0]}'s 511/512 carry is at {2 * f511[out[0]] / 1e9:.4f} Gb/s at {corner}, "
                            f"outside {RATE_LO_BPS / 1e9:g} to {RATE_HI_BPS / 1e9:g}: BAND_AT_CORNER names the "
                            "wrong band for this corner's law")
    bad = skew_failures(got)
    if bad:         # after the figures, as the lane fails on its DCO error: the phase is still worth reading
        raise StepError(f"{len(bad)} steps do not reach dac_reg's outputs within {REG_SKEW_MAX_S * 1e12:.0f} ps; "
                        + "; ".join(bad))
    return 0


def cli(argv=None):
    try:
        return main(argv)
    except (StepError, ValueError, OSError) as error:     # ValueError holds MeasureError and a garbled record
        print(f"Error: dac_code_step: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(cli())
