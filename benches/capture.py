"""The cold capture over many seeds: the model bench's cold cases (benches/model.py) at tt, ss and ff,
seeds 1 to 24, on the DCO laws and pulse responses of the model bench's own runs.

It runs no SPICE: it reads each corner's dco_law.json and pulses.json where `signoff sim
signoff/rx.toml model --corner C` wrote them (RUNS/C/, RUNS = build/signoff/rx.sim.model/spec/model
by default); a corner whose law or pulses are missing or garbled fails the run. Every case is a cold
start at band 3, code 1023 (cold_lock_case: the rates of the bench's grid and band edges, both
channels, both jitter cases); it prints each corner's progress as it goes, then per corner and
overall the cases, the cases without a right lock, the wraps (a pass that reached band 0 and went
back to band 3, code 1023) and the worst lock time with its case. Exit status: 0 when every case
locked at the right frequency with no wrap, 1 otherwise or on any error.

  python3 -m benches.capture [--runs RUNS] [--corners tt,ss,ff] [--seeds 1-24] [--pattern prbs7]
                             [--jobs 3] [--reg NAME=VALUE ...]

The registers are model/registers.py's defaults (rtl/rx_pkg.sv), each --reg overriding one.
"""

import argparse
import json
import multiprocessing
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import model as M  # noqa: E402
from model import loop  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "rx.sim.model" / "spec" / "model"


class CaptureError(RuntimeError):
    """A run can't be made (a missing or garbled law or pulse record, a bad option)."""


def say(text):
    print(text, flush=True)


def load_corner(runs, corner):
    """(DcoLaw, {channel: Response}) of one corner's model bench run; anything missing fails."""
    folder = Path(runs) / corner
    law_file, pulse_file = folder / "dco_law.json", folder / "pulses.json"
    for f in (law_file, pulse_file):
        if not f.is_file():
            raise CaptureError(f"{f} is missing: run `signoff sim signoff/rx.toml model --corner {corner}` first")
    try:
        d = json.loads(law_file.read_text())
        f_hz = np.asarray(d["f_hz"], dtype=float)
        p = json.loads(pulse_file.read_text())
        resp = {ch: loop.Response(float(p[ch]["dt_s"]), np.asarray(p[ch]["step_v"], dtype=float),
                                  name=f"{ch} ({p[ch].get('name', '')}, {corner} run)") for ch in ("long", "short")}
    except (ValueError, KeyError, TypeError) as err:
        raise CaptureError(f"{folder}: a garbled law or pulse record ({err})") from err
    if f_hz.shape != (loop.N_BANDS, loop.N_FINE):
        raise CaptureError(f"{law_file}: the law has shape {f_hz.shape}, not ({loop.N_BANDS}, {loop.N_FINE})")
    table = {b: (np.arange(loop.N_FINE), f_hz[b]) for b in range(loop.N_BANDS)}
    law = loop.DcoLaw(table, name=f"{corner} ({d.get('name', '')}, {law_file})", run=d.get("run", ""))
    return law, resp


def parse_seeds(text):
    """'1-24' or '1,2,5': a list of seeds (positive integers)."""
    try:
        if "-" in text:
            lo, hi = (int(x) for x in text.split("-"))
            seeds = list(range(lo, hi + 1))
        else:
            seeds = [int(x) for x in text.split(",")]
    except ValueError as err:
        raise CaptureError(f"seeds {text!r}: not a range or a list") from err
    if not seeds or min(seeds) < 1:
        raise CaptureError(f"seeds {text!r}: none, or not positive")
    return seeds


_DATA = {}


def parse_regs(items):
    """['ki_cnf=7', ...] over the loop's defaults: the register dict (an unknown name or a value that
    is not a non-negative integer fails)."""
    regs = loop.default_regs()
    for item in items or []:
        name, _, value = item.partition("=")
        if name not in regs or not value.isdigit():
            raise CaptureError(f"--reg {item!r}: not NAME=VALUE with a register of {sorted(regs)}")
        regs[name] = int(value)
    return regs


def _case(args):
    runs, corner, rate, kind, channel, rj, seed, pattern, regs = args
    if (runs, corner) not in _DATA:
        _DATA[(runs, corner)] = load_corner(runs, corner)
    law, resp = _DATA[(runs, corner)]
    c = M.cold_lock_case(law, resp[channel], rate, rj, seed, regs, pattern=pattern)
    c.update(corner=corner, channel=channel, kind=kind)
    return c


def summarise(rows):
    """(cases, misses, wraps, worst case) over rows; wraps counts the passes that wrapped."""
    if not rows:
        raise CaptureError("no cases")
    worst = M.worst_case(rows)
    return len(rows), sum(not c["right"] for c in rows), sum(c["wraps"] for c in rows), worst


def describe(c):
    return (f"{c['corner']} {c['rate'] / 1e9:.4f} Gb/s {c['channel']} {c['rj_ps']:.0f} ps seed {c['seed']}: "
            + (f"{c['t_us']:.1f} us" if c["right"] else "NO RIGHT LOCK") + f", {c['wraps']} wraps")


def run(runs, corners, seeds, pattern, jobs, regs=None):
    """Every case of every corner; prints progress and returns the rows."""
    datas = {corner: load_corner(runs, corner) for corner in corners}     # fail early on a missing law
    _DATA.clear()
    _DATA.update({(str(runs), corner): v for corner, v in datas.items()})
    regs = loop.default_regs() if regs is None else regs
    say("# registers: " + ", ".join(f"{k} {v}" for k, v in regs.items()))
    rows = []
    pool = multiprocessing.Pool(jobs) if jobs > 1 else None
    try:
        for corner in corners:
            law, _ = datas[corner]
            say(f"# {corner}: law {law.name}; band 0 code 0 {law.f_hz(0, 0) / 1e6:.1f} MHz, band 3 code 1023 "
                f"{law.f_hz(3, 1023) / 1e6:.1f} MHz")
            t0 = time.time()
            for rate, kind in M.cold_rates(law, regs, pattern):
                jobs_r = [(str(runs), corner, rate, kind, ch, rj, s, pattern, regs)
                          for ch, rj in M.JITTER_CASES for s in seeds]
                got = pool.map(_case, jobs_r, chunksize=2) if pool else [_case(j) for j in jobs_r]
                rows.extend(got)
                n, miss, wraps, w = summarise(got)
                say(f"# {corner} {pattern} {rate / 1e9:.4f} Gb/s ({kind}): {n} cases, {miss} without a right lock, "
                    f"{wraps} wraps, worst {w['t_us']:.1f} us; {time.time() - t0:.0f} s so far")
            n, miss, wraps, w = summarise([c for c in rows if c["corner"] == corner])
            say(f"{corner}: {n} cases, {miss} without a right lock, {wraps} wraps, worst {describe(w)}")
    finally:
        if pool:
            pool.close()
            pool.join()
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--runs", default=str(RUNS), help="the model bench's run folder (one sub-folder a corner)")
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--seeds", default="1-24")
    ap.add_argument("--pattern", default="prbs7", choices=sorted(loop.PATTERNS))
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--reg", action="append", default=[], help="NAME=VALUE: a register other than its default")
    a = ap.parse_args(argv)
    try:
        corners = [c for c in a.corners.split(",") if c]
        if not corners:
            raise CaptureError("no corners")
        seeds = parse_seeds(a.seeds)
        if a.jobs < 1:
            raise CaptureError("--jobs must be >= 1")
        say(f"# cold capture: {', '.join(corners)}, seeds {seeds[0]} to {seeds[-1]} ({len(seeds)}), {a.pattern}, "
            f"laws and pulses of the model bench's runs in {a.runs}; {a.jobs} processes")
        cpu0 = time.time()
        rows = run(a.runs, corners, seeds, a.pattern, a.jobs, parse_regs(a.reg))
        n, miss, wraps, w = summarise(rows)
        say(f"cases = {n}")
        say(f"misses = {miss}")
        say(f"wraps = {wraps}")
        say(f"worst_lock_us = {w['t_us']:.1f}   # {describe(w)}")
        say(f"# {time.time() - cpu0:.0f} s wall")
        return 0 if miss == 0 and wraps == 0 else 1
    except (CaptureError, M.ModelBenchError, ValueError, OSError) as err:
        print(f"capture failed: {err}", flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
