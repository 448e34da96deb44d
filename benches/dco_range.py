"""Bench dco_range: the DCO's range at the corner, every band at fine codes 0 and 1023.

dco_core + idac10 + bias_gen with the lane's clock loads (benches/dco_curve.py), all eight transients
in one ngspice session at the lane's 10 ps step, each started from its own operating point with
en_dco high and its frequency counted from ck0's settled edges (benches/dco_session.py). Prints each
band's two frequencies (f_b{band}_c{code}_mhz), then
    low_mhz      band 0, code 0
    high_mhz     band 3, code 1023
    overlap_mhz  least of f(band b, 1023) - f(band b+1, 0) over b = 0..2; below zero is a gap
Run by signoff as a command bench (signoff sim signoff/rx.toml dco_range --corner ss).
"""

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dco_curve, dco_session  # noqa: E402


def range_figures(freqs_hz):
    """(low, high, overlap) in Hz from {(band, code): f} at codes 0 and 1023 of bands 0..3."""
    need = [(b, c) for b in range(4) for c in (0, 1023)]
    missing = [p for p in need if p not in freqs_hz]
    if missing:
        raise dco_curve.DcoCurveError(f"no frequency at {missing}")
    overlap = min(freqs_hz[(b, 1023)] - freqs_hz[(b + 1, 0)] for b in range(3))
    return freqs_hz[(0, 0)], freqs_hz[(3, 1023)], overlap


def main():
    folder = Path(dco_curve.env("SIGNOFF_DIR"))
    start = time.process_time()
    print(f"# dco_range at {os.environ.get('SIGNOFF_CORNER', '?')}, {dco_curve.env('SIGNOFF_VDD')} V, "
          f"{os.environ.get('SIGNOFF_TEMP', '?')} C: 8 transients of "
          f"{dco_session.tstop_for(3) * 1e9:.1f} to {dco_session.tstop_for(0) * 1e9:.1f} ns in one session, "
          f"{dco_curve.T_STEP_S * 1e12:.0f} ps step", flush=True)
    points = [(b, c) for b in range(4) for c in (0, 1023)]
    _, freqs = dco_session.measure(folder, (), points, name="dco_range")
    for p in points:
        print(f"f_b{p[0]}_c{p[1]}_mhz = {freqs[p] / 1e6:.3f}", flush=True)
    low, high, overlap = range_figures(freqs)
    print(f"# ngspice CPU (children) and own: {time.process_time() - start:.1f} s own, "
          f"{os.times().children_user + os.times().children_system:.1f} s ngspice", flush=True)
    print(f"low_mhz = {low / 1e6:.3f}")
    print(f"high_mhz = {high / 1e6:.3f}")
    print(f"overlap_mhz = {overlap / 1e6:.3f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except dco_curve.DcoCurveError as error:
        sys.exit(f"dco_range: {error}")
