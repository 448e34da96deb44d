"""The DCO's measurements: the library that dco_range, dac_steps, the model bench and the lane use.

The deck is dco_core + idac10 + bias_gen, loaded as in the lane (benches/lane.py lane_netlist):
the lane's inter-block wire capacitors on ck0..ck270 and ckdiv, and the next stages' clock pins
(the four samplers, the demultiplexers' retiming and shift clocks, clk_div's input) as kit MIM
capacitors sized to the pins' budgets in doc/interfaces.md. These loads sit behind three buffer
stages: doubling them moved f by 4 ppm (tt, band 1, code 512), and the real cells in their place
gave the same period to 0.01 ps in 1578 ps (tt); the real cells cost ten times the CPU. The two
CTLE stages' tails load nbias_ctle as 80 units of their tail device. The band and the fine code
are CMOS levels from vdd; en_dco is low through the operating point (the ring's operating point
with en high is unstable) and is released at 1 ns by a 150 ps (20 to 80 %) edge.

Every transient uses the lane's 10 ps largest time step (the frequency moved about 0.1 % between
2 ps and 5 ps steps, so the curve is measured with the step the lane runs). A frequency is counted
from ck0's rising edges at vdd/2 after the ring has settled (from 20 ns on: after en the band
mirrors' gate line settles with tau ~ 3 ns, 100 ppm in ~ 20 ns): whole periods between
the first and last edge of the window, the two halves of the window compared as a check.

The decks include $SIGNOFF_HEADER and $SIGNOFF_NETLIST (signoff writes both) and run in a given
folder. A call's operating points share one ngspice session and each transient has its own (as
in the lane); the netlist and seed are the same in all, so one mismatch sample holds throughout,
and each transient's session checks that by its own .op. Functions:
    frequency_hz(folder, band, fine)            f of one code, Hz
    frequencies_hz(folder, points)              {(band, fine): Hz}, a session a point
    dac_currents_a(folder, codes, band=1)       {code: A}, idac10's sink out of dco_core's ifine, by .op
    measure(folder, op_points, tran_points)     both at once: ({(band, code): A}, {(band, code): Hz})
    dfdi_hz_per_a(currents_a, freqs_hz, at_a)   df/dI of one band from a few transients (R12)
    curve(folder, codes)                        {band: (codes, f_hz)} per band
`python3 -m benches.dco_curve` prints the curve at the corner that $SIGNOFF_* names.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

T_STEP_S = 10e-12          # the lane's largest time step (benches/lane.py T_STEP_S); a test holds them equal
T_EN_S = 1e-9              # en_dco released here ...
EDGE_0_100_S = 250e-12     # ... by a linear edge of 150 ps from 20 to 80 %
T_SETTLE_S = 20e-9         # edges counted from here: dco_core.iref settles with tau ~ 3 ns after en
PERIODS = 8                # periods counted a point, at 0.85 x the band's slowest code ...
BAND_FLOOR_HZ = (324e6, 464e6, 580e6, 673e6)   # ... code 0 of each band at its slowest corner (ss, -40 or 125 C)
SETTLE_TOL = 2e-3          # the window's two halves must agree to 0.2 % in period, else the ring has not settled
CODES = (0, 256, 512, 768, 1023)
BANDS = (0, 1, 2, 3)
# The next stages' clock-pin capacitance (doc/interfaces.md budgets: sampler clk <= 20 fF, a TSPC
# clock pin ~5 fF, clk_div's input <= 10 fF): node, MIM side in um, what it stands for.
LOADS = (("ck0", 4.3, "40 fF: sampler D0 and demultiplexer D180's retiming clock"),
         ("ck90", 4.3, "40 fF: sampler E90 and demultiplexer E270's retiming clock"),
         ("ck180", 7.3, "110 fF: sampler D180 and the four demultiplexers' shift clocks"),
         ("ck270", 4.6, "45 fF: sampler E270 and demultiplexers D0 and E90's retiming clocks"),
         ("ckdiv", 2.6, "15 fF: clk_div's input"))
FATAL = ("timestep too small", "simulation(s) aborted", "singular matrix", "source stepping failed",
         "no such vector", "unknown subckt", "could not find a valid modelname")
LINE = re.compile(r"^(dac|tag)_b(\d)_c(\d+)\s*=\s*(\S+)\s*$")


class DcoCurveError(RuntimeError):
    """A measurement of the DCO that can't be made."""


class TooFewPeriods(DcoCurveError):
    """The run held too few settled periods: the ring is slower than the window was sized for."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise DcoCurveError(f"${name} is not set: run through signoff (signoff sim signoff/rx.toml dco_range)")
    return value


def tstop_for(band):
    """A transient's stop time: settling, then PERIODS + 1 periods at 0.85 x the band's slowest frequency
    (a slower ring gives too few periods, which fails), rounded up to a whole number of steps."""
    steps = np.ceil((T_SETTLE_S + (PERIODS + 1) / (0.85 * BAND_FLOOR_HZ[band])) / T_STEP_S)
    return float(steps * T_STEP_S)          # on the step grid: ngspice stopped on 'timestep too small' at 46.455 ns


def code_levels(band, fine):
    """{source name: 0/1} of the band and fine-code inputs."""
    if band not in BANDS or not 0 <= fine <= 1023 or int(fine) != fine:
        raise DcoCurveError(f"no such DCO code: band {band}, fine {fine}")
    levels = {f"c{k}": (int(fine) >> k) & 1 for k in range(10)}
    levels |= {"band0": band & 1, "band1": band >> 1 & 1}
    return levels


def control_sources(vdd_v, band, fine):
    """The band and code inputs as DC levels (altered between analyses)."""
    return [f"V{name} {name} 0 dc {vdd_v if bit else 0}" for name, bit in code_levels(band, fine).items()]


def netlist(vdd_v, band=1, fine=512):
    """The top level: the DCO's three blocks and the lane's loads on its clocks."""
    t1 = T_EN_S + EDGE_0_100_S
    lines = [
        f"Vdd vdd 0 {vdd_v}",
        "* control inputs, CMOS levels from vdd (the logic's outputs in the lane)",
        *control_sources(vdd_v, band, fine),
        f"Ven_bias en_bias 0 dc {vdd_v}",
        "* en_dco: high for .op (the DAC currents), low through a transient's operating point, then an edge",
        f"Ven_dco en_dco 0 dc {vdd_v} pwl(0 0 {T_EN_S:.4e} 0 {t1:.4e} {vdd_v})",
        "Xbias en_bias nbias iref_dco iref_dac vdd 0 bias_gen",
        "Xdac " + " ".join(f"c{k}" for k in range(10)) + " iref_dac iout vdd 0 idac10",
        "Vmdac ifine iout 0 $ ammeter: idac10's sink out of dco_core's summing node",
        "Xdco en_dco band0 band1 ifine iref_dco ck0 ck90 ck180 ck270 ckdiv vdd 0 dco_core",
        "* the two CTLE stages' tails on nbias (2 x 40 units of their tail device), drains at 1 V",
        "Vctle ctle_tail 0 1.0",
        "XNctle ctle_tail nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=80 m=80",
        "* the next stages' clock pins as kit MIM capacitors, 2 fF/um2 at (W + 0.15)(L + 0.15) um",
        *(f"XCin_{node} {node} 0 sky130_fd_pr__cap_mim_m3_1 W={w} L={w} mult=1 m=1 $ {why}"
          for node, w, why in LOADS),
        "* as lane_netlist: the wires between blocks (0.15 fF/um)",
        "Ccw_ck0 ck0 0 15f $ 100 um to sampler D0 and demultiplexer D180's ckr",
        "Ccw_ck90 ck90 0 15f $ 100 um to sampler E90 and demultiplexer E270's ckr",
        "Ccw_ck180 ck180 0 30f $ 200 um to sampler D180 and the four demultiplexers' ck",
        "Ccw_ck270 ck270 0 15f $ 100 um to sampler E270 and demultiplexers D0 and E90's ckr",
        "Ccw_ckdiv ckdiv 0 5f $ 30 um to clk_div",
    ]
    return "\n".join(lines)


def alter_lines(vdd_v, band, fine):
    return [f"alter v{name} dc = {vdd_v if bit else 0}" for name, bit in code_levels(band, fine).items()]


def deck(vdd_v, op_points, tran_points, tstop_s=None, title="* dco_curve"):
    """One session: an .op at each op point (idac10's current echoed), then a transient at each
    tran point (to tstop_s, or to tstop_for(band)) with ck0 written to tran_b{band}_c{fine}.dat."""
    header, cells = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    body = [title, f".include {header}", f".include {cells}", netlist(vdd_v), ".control",
            "set num_threads=1", "option klu", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    for band, code in op_points:
        body += alter_lines(vdd_v, band, code)
        body += ["op", "let ia = i(vmdac)", f"echo \"dac_b{band}_c{code} = $&ia\"", "destroy all"]
    for band, code in tran_points:
        body += alter_lines(vdd_v, band, code)
        body += [f"tran {T_STEP_S:.3e} {tstop_s or tstop_for(band):.4e}", f"wrdata tran_b{band}_c{code}.dat v(ck0)",
                 f"echo \"tag_b{band}_c{code} = 1\"", "destroy all"]
    body += ["quit", ".endc", ".end"]
    return "\n".join(body) + "\n"


def run(folder, name, text):
    """Run a deck in folder; its log's text. Any failure of ngspice raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log, err = folder / f"{name}.log", folder / f"{name}.err"
    with open(log, "w") as out, open(err, "w") as notes:     # apart: a merged note split an echoed line
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=notes)
    body = log.read_text(errors="replace")
    bad = [line for line in (body + "\n" + err.read_text(errors="replace")).splitlines()
           if line.lower().startswith(("error", "fatal")) or any(word in line.lower() for word in FATAL)]
    if done.returncode != 0 or bad:
        raise DcoCurveError(f"ngspice failed on {path}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return body


def parse_log(text, op_points, tran_points):
    """idac10's currents {(band, code): A} from the echoed lines; every point must be there once."""
    currents, tags = {}, set()
    for line in text.splitlines():
        m = LINE.match(line.strip())
        if not m:
            continue
        kind, key = m.group(1), (int(m.group(2)), int(m.group(3)))
        try:
            value = float(m.group(4))
        except ValueError:
            raise DcoCurveError(f"garbled value in: {line.strip()}") from None
        if not np.isfinite(value):
            raise DcoCurveError(f"non-finite value in: {line.strip()}")
        if kind == "dac":
            if key in currents:
                raise DcoCurveError(f"current at band {key[0]} code {key[1]} printed twice")
            currents[key] = value
        else:
            tags.add(key)
    missing = [p for p in op_points if p not in currents] + [p for p in tran_points if p not in tags]
    if missing:
        raise DcoCurveError(f"no result for {missing[:4]}")
    return currents


def read_wave(path):
    """time and v(ck0) from a wrdata file (wr_singlescale, wr_vecnames)."""
    path = Path(path)
    if not path.exists():
        raise DcoCurveError(f"{path} was not written")
    lines = path.read_text().split("\n")
    if not lines or lines[0].split()[:2] != ["time", "v(ck0)"]:
        raise DcoCurveError(f"{path}: not a time, v(ck0) record")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise DcoCurveError(f"{path}: garbled numbers") from None
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 10:
        raise DcoCurveError(f"{path}: too few or ragged rows")
    return data[:, 0], data[:, 1]


def rising_edges_s(t_s, v, level):
    """Times at which v crosses level upward, by linear interpolation between the simulator's points."""
    t_s, v = np.asarray(t_s, float), np.asarray(v, float)
    if t_s.shape != v.shape or t_s.size < 2 or np.any(np.diff(t_s) <= 0):
        raise DcoCurveError("time and value differ in length, hold under two points, or time does not rise")
    k = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t_s[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t_s[k + 1] - t_s[k])


def settled_frequency_hz(t_s, v, level, t_from_s=T_SETTLE_S, min_periods=8, tol=SETTLE_TOL):
    """Frequency from the rising edges after t_from_s: whole periods between the first and the last
    edge. The mean periods of the window's first and second halves must agree within tol."""
    edges = rising_edges_s(t_s, v, level)
    edges = edges[edges >= t_from_s]
    periods = edges.size - 1
    if periods < min_periods:
        raise TooFewPeriods(f"{max(periods, 0)} periods after {t_from_s * 1e9:.1f} ns: too few "
                            f"(at least {min_periods}); the ring did not run or the run is short")
    half = periods // 2
    first = (edges[half] - edges[0]) / half
    second = (edges[2 * half] - edges[half]) / half
    if abs(second - first) > tol * first:
        raise DcoCurveError(f"the ring has not settled: mean periods {first * 1e12:.2f} and "
                            f"{second * 1e12:.2f} ps in the window's two halves")
    return periods / (edges[-1] - edges[0])


def measure(folder, op_points=(), tran_points=(), tstop_s=None, name="dco_curve", t_from_s=T_SETTLE_S, jobs=1):
    """idac10's currents at op_points (one session) and the frequencies at tran_points (a session
    each, as the lane runs one transient a deck). Each transient's session also takes the .op at its own
    code first; where that code is an op point too, the two currents must agree to 1e-6, which
    holds the mismatch draw the same in every session (same netlist, same seed)."""
    folder = Path(folder)
    vdd_v = float(env("SIGNOFF_VDD"))
    op_points = [tuple(map(int, p)) for p in op_points]
    tran_points = [tuple(map(int, p)) for p in tran_points]
    for band, code in op_points + tran_points:
        code_levels(band, code)
    currents = {}
    if op_points:
        currents = parse_log(run(folder, f"{name}_op", deck(vdd_v, op_points, (), tstop_s)), op_points, ())
    def one(point):
        band, code = point
        data = folder / f"tran_b{band}_c{code}.dat"
        if data.exists():
            data.unlink()
        stop = tstop_s or tstop_for(band)
        log = run(folder, f"{name}_b{band}_c{code}", deck(vdd_v, [point], [point], stop))
        again = parse_log(log, [point], [point])[point]
        if point in currents and abs(again - currents[point]) > 1e-6 * abs(currents[point]) + 1e-12:
            raise DcoCurveError(f"idac10 gave {currents[point]:.6e} A and {again:.6e} A at band {band} "
                                f"code {code} in two sessions: the mismatch draw differs")
        t, v = read_wave(data)
        try:
            return settled_frequency_hz(t, v, vdd_v / 2, t_from_s=t_from_s)
        except TooFewPeriods:
            # a ring slower than the band's floor (a fault, a corner never run): once more, a window 3 x as long
            stop = float(np.ceil((t_from_s + 3 * (stop - t_from_s)) / T_STEP_S) * T_STEP_S)
            run(folder, f"{name}_b{band}_c{code}_long", deck(vdd_v, (), [point], stop))
            t, v = read_wave(data)
            return settled_frequency_hz(t, v, vdd_v / 2, t_from_s=t_from_s)

    # The transients are independent sessions (own deck, log and data file), run `jobs` at a time,
    # each ngspice on one thread; the first failure is raised once all have ended.
    with ThreadPoolExecutor(max(1, min(jobs, len(tran_points)))) as pool:
        futures = [(point, pool.submit(one, point)) for point in tran_points]
    freqs = {point: future.result() for point, future in futures}
    return currents, freqs


def frequencies_hz(folder, points, tstop_s=None, jobs=1):
    return measure(folder, (), points, tstop_s, name="dco_freq", jobs=jobs)[1]


def frequency_hz(folder, band, fine, tstop_s=None):
    """The DCO's frequency at (band, fine), Hz, with the lane's loads and time step."""
    return frequencies_hz(folder, [(band, fine)], tstop_s)[(band, fine)]


def dac_currents_a(folder, codes, band=1):
    """idac10's sink current out of dco_core's summing node at each code, by operating point."""
    currents, _ = measure(folder, [(band, c) for c in codes], (), name="dac_op")
    return {c: currents[(band, c)] for c in codes}


def dfdi_hz_per_a(currents_a, freqs_hz, at_a):
    """df/dI at the currents at_a, from a quadratic through (I, f) of a few transients of one band
    (a straight line through two). The currents must be distinct."""
    i = np.asarray(currents_a, float)
    f = np.asarray(freqs_hz, float)
    if i.shape != f.shape or i.size < 2 or not np.all(np.isfinite(i)) or not np.all(np.isfinite(f)):
        raise DcoCurveError("df/dI needs at least two finite (I, f) pairs of equal count")
    if np.unique(i).size != i.size:
        raise DcoCurveError("df/dI needs distinct currents")
    poly = np.polyfit(i, f, min(2, i.size - 1))
    return np.polyval(np.polyder(poly), np.asarray(at_a, float))


def carry_codes(bits=10):
    """(2^k - 1, 2^k) for every binary carry k = 1 .. bits-1 (k = 0 is a plain step, no carry)."""
    return [(2 ** k - 1, 2 ** k) for k in range(1, bits)]


def step_figures(steps_hz):
    """(largest |step|, largest downward step for an upward code step or 0 if none), Hz."""
    steps = np.asarray(steps_hz, float)
    if steps.size == 0 or not np.all(np.isfinite(steps)):
        raise DcoCurveError("no steps, or a step is not finite")
    return float(np.max(np.abs(steps))), float(max(0.0, -np.min(steps)))


def curve(folder, codes=CODES, bands=BANDS, tstop_s=None):
    """Per band: (codes, f_hz) arrays from transients."""
    points = [(b, c) for b in bands for c in codes]
    freqs = frequencies_hz(folder, points, tstop_s)
    return {b: (np.array(codes), np.array([freqs[(b, c)] for c in codes])) for b in bands}


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="the DCO's curve at the corner that $SIGNOFF_* names")
    parser.add_argument("--codes", default=",".join(map(str, CODES)), help="fine codes, with commas")
    codes = tuple(int(c) for c in parser.parse_args(argv).codes.split(","))
    folder = Path(env("SIGNOFF_DIR"))
    print(f"# DCO curve at {os.environ.get('SIGNOFF_CORNER', '?')}, {env('SIGNOFF_VDD')} V, "
          f"{os.environ.get('SIGNOFF_TEMP', '?')} C: dco_core + idac10 + bias_gen, lane loads, "
          f"{T_STEP_S * 1e12:.0f} ps step", flush=True)
    for band, (got, f) in curve(folder, codes).items():
        for c, fc in zip(got, f):
            print(f"f_b{band}_c{c}_mhz = {fc / 1e6:.4f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except DcoCurveError as error:
        sys.exit(f"dco_curve: {error}")
