"""sampler bench: the input offset of one sa_latch by bisection, one mismatch sample a run.

Run by signoff as a command bench (cell sa_latch and tspc_demux4): the deck includes
$SIGNOFF_HEADER (the corner's models, temperature, vdd and the sample's seed) and $SIGNOFF_NETLIST,
and runs in $SIGNOFF_DIR. One ngspice run holds one mismatch sample; between trials only the input
sources' DC values change (alter), so the sample's mismatch holds through the search.

The sampler sits as in the lane: its inputs through 520 ohm a side (ctle_stage's load resistors) at
the CTLE output's common mode, vdd - 0.95 mA x 520 ohm (bias_gen's current follows the resistors, so
their product holds over the corners), with 150 um of wire (22.5 fF) a side and the other three
samplers' inputs (held in precharge) on the same nodes; without those three the offset of one sample
moved by 4 mV, so the nodes' load matters. Its clock comes from a bench source with 150 ps edges
(20 to 80 %) at 625 MHz through the last two stages of dco_core's ck0 buffer (n 1.5/p 3, n 4/p 8 um)
and 100 um of wire; q drives a tspc_demux4 d pin, its retiming flop clocked three quarters of a
period later as in the lane (ckr = ck270), its shift and output clocks held low.

Each trial holds the input at one differential level for two clock cycles (the first clears the
latch state left by the operating point) and reads q 100 ps before the third edge. The first two
trials are -64 and +64 mV (q must read 0 and 1, else the sign is swapped or the offset lies outside
the range); then ten halvings. Prints offset_mv, the middle of the last bracket (0.125 mV wide),
once. With three cycles a trial and a 0.098 mV bracket, a 10 ps step gave the same offset as a 2 ps
step (6.006 mV, tt, seed 1); this bench gives 6.06 mV there. About 25 CPU s a sample at tt (20
samples: 509 CPU s).
"""

import os
import re
import subprocess
import sys
from pathlib import Path

RANGE_MV = 64.0
BISECTIONS = 10
F_CLK_HZ = 625e6
R_SOURCE_OHM = 520.0
I_CTLE_LOAD_A = 0.95e-3
CYCLES = 2
T_STEP_S = 10e-12
IDLE_SAMPLERS = 3

TRIAL = re.compile(r"^trial (\S+) vin_mv = (\S+) q_v = (\S+)\s*$")


class SamplerError(Exception):
    pass


def parse_trials(log_text):
    """The (vin_mv, q_v) of every trial line, in order; a trial line that does not parse fails."""
    trials = []
    for line in log_text.splitlines():
        if not line.startswith("trial"):
            continue
        m = TRIAL.match(line)
        if not m:
            raise SamplerError(f"unreadable trial line: {line!r}")
        try:
            index, vin_mv, q_v = int(float(m.group(1))), float(m.group(2)), float(m.group(3))
        except ValueError:
            raise SamplerError(f"unreadable number in trial line: {line!r}") from None
        if index != len(trials):
            raise SamplerError(f"trial {index} out of order (expected {len(trials)})")
        trials.append((vin_mv, q_v))
    return trials


def decision(q_v, vdd_v):
    """1 or 0 from q read before the next edge; a level between 20 and 80 % of vdd is no decision."""
    if q_v > 0.8 * vdd_v:
        return 1
    if q_v < 0.2 * vdd_v:
        return 0
    raise SamplerError(f"q at {q_v:.3f} V of {vdd_v} V: no decision by the next edge")


def offset_from_trials(trials, vdd_v, range_mv=RANGE_MV, bisections=BISECTIONS):
    """Replays the bisection from its trials and returns (offset_mv, step_mv).

    The first two trials are -range and +range and must decide 0 and 1 (q = 1 when inp > inn);
    each later trial must sit at the middle of the bracket left by the decisions before it, and a
    decision of 1 moves the bracket's top down to it, 0 moves its bottom up. The offset is the
    middle of the last bracket."""
    if len(trials) != bisections + 2:
        raise SamplerError(f"{len(trials)} trials, expected {bisections + 2}")
    (v0, q0), (v1, q1) = trials[0], trials[1]
    if abs(v0 + range_mv) > 1e-6 or abs(v1 - range_mv) > 1e-6:
        raise SamplerError(f"the end trials are at {v0} and {v1} mV, not -{range_mv} and +{range_mv}")
    d0, d1 = decision(q0, vdd_v), decision(q1, vdd_v)
    if (d0, d1) == (1, 0):
        raise SamplerError("q reads 1 at the negative end and 0 at the positive end: the sign is swapped")
    if d0 == d1:
        raise SamplerError(f"q reads {d0} at both -{range_mv} and +{range_mv} mV: the offset lies outside the range")
    lo, hi = -range_mv, range_mv
    for vin_mv, q_v in trials[2:]:
        mid = 0.5 * (lo + hi)
        if abs(vin_mv - mid) > 1e-6 * range_mv:
            raise SamplerError(f"a trial at {vin_mv} mV where the bracket's middle is {mid} mV")
        if decision(q_v, vdd_v):
            hi = mid
        else:
            lo = mid
    return 0.5 * (lo + hi), hi - lo


def clock_pwl(vdd_v, period_s, delay_s, tstop_s):
    """A bench clock with 150 ps from 20 to 80 % (a 250 ps linear ramp), 50 % duty at mid-rail."""
    ramp = 0.15e-9 / 0.6
    points, t = [(0.0, 0.0)], delay_s
    while t < tstop_s:
        points += [(t - ramp / 2, 0.0), (t + ramp / 2, vdd_v),
                   (t + period_s / 2 - ramp / 2, vdd_v), (t + period_s / 2 + ramp / 2, 0.0)]
        t += period_s
    return "PWL(" + " ".join(f"{a * 1e9:.4f}n {b:.4f}" for a, b in points) + ")"


def deck(header, netlist, vdd_v):
    period = 1 / F_CLK_HZ
    first = 0.6e-9
    tstop = first + CYCLES * period + 0.05e-9
    t_read = first + CYCLES * period - 0.1e-9
    cm = vdd_v - I_CTLE_LOAD_A * R_SOURCE_OHM
    vh = vdd_v / 2
    lines = [
        "* sampler: sa_latch input offset by bisection at 625 MHz, one mismatch sample",
        f".include {header}",
        f".include {netlist}",
        f"Vdd vdd 0 {vdd_v}",
        "* input: CTLE common mode through 520 ohm a side (ctle_stage's load), 150 um of wire a side",
        f"Vip sip 0 DC {cm:.4f}",
        f"Vin sin 0 DC {cm:.4f}",
        f"Rip sip inp {R_SOURCE_OHM:g}",
        f"Rin sin inn {R_SOURCE_OHM:g}",
        "Ccw_inp inp 0 22.5f",
        "Ccw_inn inn 0 22.5f",
        "* the other three samplers on the same nodes, held in precharge (clock low)",
        *[f"Xo{k} 0 inp inn o{k}q o{k}qb vdd 0 sa_latch" for k in range(1, IDLE_SAMPLERS + 1)],
        "* clock: bench source, 150 ps edges 20-80 %, through dco_core's ck0 buffer stages, 100 um of wire",
        f"Vck cks 0 {clock_pwl(vdd_v, period, first, tstop)}",
        "XB2N ckm cks 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1",
        "XB2P ckm cks vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1",
        "XB3N ck ckm 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1",
        "XB3P ck ckm vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1",
        "Ccw_ck ck 0 15f",
        "Xs ck inp inn q qb vdd 0 sa_latch",
        "* load: the demultiplexer's d pin; its retiming flop on ck270 (the same driver, 3/4 period later)",
        f"Vckr ckrs 0 {clock_pwl(vdd_v, period, first + 0.75 * period, tstop)}",
        "XR2N ckrm ckrs 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1",
        "XR2P ckrm ckrs vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1",
        "XR3N ckr ckrm 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1",
        "XR3P ckr ckrm vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1",
        "Xd q ckr 0 0 dq0 dq1 dq2 dq3 vdd 0 tspc_demux4",
        ".control",
        "set num_threads=1",
        f"let vh = {vh}",
        f"let vlo = {-RANGE_MV / 1e3}",
        f"let vhi = {RANGE_MV / 1e3}",
        "let n = 0",
        f"while n lt {BISECTIONS + 2}",
        "  if n = 0",
        "    let vt = vlo",
        "  end",
        "  if n = 1",
        "    let vt = vhi",
        "  end",
        "  if n gt 1",
        "    let vt = (vlo + vhi)/2",
        "  end",
        f"  let vp = {cm:.4f} + vt/2",
        f"  let vn = {cm:.4f} - vt/2",
        "  alter vip dc = $&vp",
        "  alter vin dc = $&vn",
        f"  tran {T_STEP_S * 1e12:g}p {tstop * 1e9:.4f}n",
        "  let qv = -1",
        f"  meas tran qv find v(q) at={t_read * 1e9:.4f}n",
        "  let vmv = vt*1000",
        "  echo \"trial $&n vin_mv = $&vmv q_v = $&qv\"",
        "  if qv gt vh",
        "    set dec = 1",
        "  else",
        "    set dec = 0",
        "  end",
        "  * the bracket lives in the const plot: each tran makes a new current plot",
        "  setplot const",
        "  if n gt 1",
        "    if $dec = 1",
        "      let vhi = vt",
        "    else",
        "      let vlo = vt",
        "    end",
        "  end",
        "  let n = n + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


FATAL = ("timestep too small", "simulation(s) aborted", "singular matrix", "source stepping failed",
         "no such vector", "unknown subckt", "could not find a valid modelname", "measure failed")


def run_deck(folder, text):
    path = folder / "sampler.sp"
    path.write_text(text)
    log = folder / "sampler.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    body = log.read_text(errors="replace")
    bad = [line for line in body.splitlines()
           if line.lower().startswith(("error", "fatal")) or any(word in line.lower() for word in FATAL)]
    if done.returncode != 0 or bad:
        raise SamplerError(f"ngspice failed on {path}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return body


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SamplerError(f"${name} is not set: run this bench through signoff")
    return value


def main():
    folder = Path(env("SIGNOFF_DIR"))
    vdd_v = float(env("SIGNOFF_VDD"))
    body = run_deck(folder, deck(env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), vdd_v))
    trials = parse_trials(body)
    for k, (vin_mv, q_v) in enumerate(trials):
        print(f"# trial {k}: {vin_mv:+.3f} mV, q {q_v:.3f} V", flush=True)
    offset_mv, step_mv = offset_from_trials(trials, vdd_v)
    print(f"# bracket {step_mv:.3f} mV wide, corner {os.environ.get('SIGNOFF_CORNER')}, "
          f"seed {os.environ.get('SIGNOFF_SEED')}", flush=True)
    print(f"offset_mv = {offset_mv:.3f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except SamplerError as error:
        print(f"sampler: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
