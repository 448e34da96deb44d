"""Bench dac_steps: the DCO's step at every binary carry of the fine code, every band (R12).

One mismatch sample a run (signoff sim signoff/rx.toml dac_steps --samples 10). In one ngspice
session, so that one mismatch draw holds throughout (benches/dco_session.py):
  1. idac10's sink current out of dco_core's summing node by .op at both sides of every carry
     (codes 2^k - 1 and 2^k, k = 1..9) in every band, and at codes 0, 512 and 1023;
  2. a transient at codes 0, 512 and 1023 of each band at the lane's 10 ps step, each started from
     its own operating point with en_dco high, the frequency counted over settled periods (a code
     step inside one transient stopped ngspice on 'timestep too small' at one step time of many,
     and left the ring 0.1 % slow 30 ns after a step from code 512 to 1023 at tt, band 0, seed 1);
  3. per band, df/dI from a quadratic through those three (I, f) points, taken at each carry's
     mean current; the step is df/dI x (I(2^k) - I(2^k - 1)).
Prints each band's LSB near its middle (lsb_b{band}_khz) and its worst carry
(carry_b{band}_worst_mhz), then once:
    carry_step_mhz  largest |step| at any carry of any band
    reversal_mhz    largest downward step for an upward code step, 0 if there is none
--direct also runs a transient pair at 511 and 512 in every band with en_dco released by an edge
(benches/dco_curve.py, 40 ns settled, 40 ns counted) and prints the direct step beside the
current-based one (R12's check; a recorded run, not CI).
"""

import argparse
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dco_curve, dco_session  # noqa: E402

TRAN_CODES = (0, 512, 1023)


def carry_steps_hz(currents_a, freqs_hz):
    """{(band, k): step Hz} from {(band, code): A} at the carries and TRAN_CODES, and
    {(band, code): Hz} at TRAN_CODES."""
    need = [(b, c) for b in range(4) for c in TRAN_CODES]
    missing = [p for p in need if p not in freqs_hz or p not in currents_a]
    missing += [(b, c) for b in range(4) for pair in dco_curve.carry_codes() for c in pair if (b, c) not in currents_a]
    if missing:
        raise dco_curve.DcoCurveError(f"no current or frequency at {missing[:4]}")
    steps = {}
    for band in range(4):
        i = [currents_a[(band, c)] for c in TRAN_CODES]
        f = [freqs_hz[(band, c)] for c in TRAN_CODES]
        for k, (lo, hi) in enumerate(dco_curve.carry_codes(), start=1):
            di = currents_a[(band, hi)] - currents_a[(band, lo)]
            mid = 0.5 * (currents_a[(band, hi)] + currents_a[(band, lo)])
            steps[(band, k)] = float(dco_curve.dfdi_hz_per_a(i, f, mid)) * di
    return steps


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--direct", action="store_true", help="also the 511/512 transient pair in every band")
    args = parser.parse_args(argv)
    folder = Path(dco_curve.env("SIGNOFF_DIR"))
    seed = os.environ.get("SIGNOFF_SEED") or "none (no mismatch)"
    print(f"# dac_steps at {os.environ.get('SIGNOFF_CORNER', '?')}, mismatch seed {seed}", flush=True)
    carries = [c for pair in dco_curve.carry_codes() for c in pair]
    op_points = [(b, c) for b in range(4) for c in sorted(set(carries) | set(TRAN_CODES))]
    tran_points = [(b, c) for b in range(4) for c in TRAN_CODES]
    print(f"# {len(op_points)} operating points, {len(tran_points)} transients from the operating point, "
          f"{dco_curve.T_STEP_S * 1e12:.0f} ps step, one session", flush=True)
    currents, freqs = dco_session.measure(folder, op_points, tran_points, name="dac_steps")
    for (b, c), f in freqs.items():
        print(f"# band {b} code {c}: {f / 1e6:.3f} MHz, idac10 {currents[(b, c)] * 1e6:.3f} uA", flush=True)
    steps = carry_steps_hz(currents, freqs)
    for band in range(4):
        i = [currents[(band, c)] for c in TRAN_CODES]
        f = [freqs[(band, c)] for c in TRAN_CODES]
        lsb = float(dco_curve.dfdi_hz_per_a(i, f, currents[(band, 512)])) * (i[2] - i[0]) / 1023
        worst = max((steps[(band, k)] for k in range(1, 10)), key=abs)
        print(f"lsb_b{band}_khz = {lsb / 1e3:.2f}")
        print(f"carry_b{band}_worst_mhz = {worst / 1e6:.4f}", flush=True)
    if args.direct:
        pair = [(b, c) for b in range(4) for c in (511, 512)]
        _, direct = dco_curve.measure(folder / "direct", (), pair, tstop_s=80e-9, name="direct", t_from_s=40e-9)
        for band in range(4):
            d = direct[(band, 512)] - direct[(band, 511)]
            print(f"# band {band} MSB carry: direct {d / 1e6:.4f} MHz, from currents "
                  f"{steps[(band, 9)] / 1e6:.4f} MHz, difference {(d - steps[(band, 9)]) / 1e6:+.4f} MHz", flush=True)
    carry, reversal = dco_curve.step_figures(list(steps.values()))
    print(f"# CPU: {time.process_time():.1f} s own, {os.times().children_user + os.times().children_system:.1f} s ngspice")
    print(f"carry_step_mhz = {carry / 1e6:.4f}")
    print(f"reversal_mhz = {reversal / 1e6:.4f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except dco_curve.DcoCurveError as error:
        sys.exit(f"dac_steps: {error}")
