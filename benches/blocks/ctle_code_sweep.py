"""Boost-code sweep of the CTLE eye on the long channel: writes the eye deck for each code, runs it at
one corner with benches/run.sh (which takes build/gen/channel_long.spice), and prints the eye figures a
code and the code with the tallest eye held over 0.45 UI.

    python3 benches/blocks/ctle_code_sweep.py --corner tt [--codes 3 4 5 6 7] [--jobs 2]
"""
import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
from ctle_eye_deck import N_BITS, deck, prbs7  # noqa: E402
from ctle_eye_dev import eye_figures, eye_profile, read_wrdata  # noqa: E402


def run_code(code, corner):
    out = os.path.join(ROOT, "build", "ctle_sweep", f"c{code}_{corner}")
    os.makedirs(out, exist_ok=True)
    sp = os.path.join(out, f"ctle_eye_c{code}.sp")
    with open(sp, "w") as fh:
        fh.write(deck(code, prbs7(N_BITS)))
    subprocess.run([os.path.join(ROOT, "benches", "run.sh"), sp, corner, os.path.join(out, "run")],
                   check=True, cwd=ROOT, stdout=subprocess.DEVNULL)
    t, v = read_wrdata(os.path.join(out, "run", "ctle_eye.txt"))
    return code, eye_figures(*eye_profile(t, v, prbs7(N_BITS)))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=("tt", "ss", "ff"))
    ap.add_argument("--codes", type=int, nargs="+", default=list(range(8)))
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (at most 2)")
    args = ap.parse_args()
    if not os.path.exists(os.path.join(ROOT, "build", "gen", "channel_long.spice")):
        sys.exit("build/gen/channel_long.spice is missing: run python3 -m model.channel --out build/gen")
    with ThreadPoolExecutor(max_workers=min(args.jobs, 2)) as pool:
        res = dict(pool.map(lambda c: run_code(c, args.corner), args.codes))
    for c in sorted(res):
        f = res[c]
        print(f"height_045ui_mv_c{c} = {f['height_045ui_mv']:.4g}")
        print(f"width_30mv_ui_c{c} = {f['width_30mv_ui']:.4g}")
        print(f"eye_offset_mv_c{c} = {f['eye_offset_mv']:.4g}")
    best = max(res, key=lambda c: res[c]["height_045ui_mv"])
    print(f"best_code = {best}")


if __name__ == "__main__":
    main()
