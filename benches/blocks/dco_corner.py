#!/usr/bin/env python3
"""Run a block deck at an exact corner: the FET corner with its passive corner (res and cap
high at ss 125 C, low at ff -40 C), which benches/run.sh leaves at nominal. Same deck rules as
run.sh: the deck holds no models or cell includes; cells named by its X lines are included.

    python3 benches/blocks/dco_corner.py DECK {tt,ss,ff,ttmm} [OUTDIR] [SEED]

ttmm is tt with the kit's device mismatch switched on (MC_MM_SWITCH=1); SEED (default 1) fixes
ngspice's random draw, one sample a seed. TEMP in the environment overrides the corner's
temperature (the DCO rows also run every corner at -40 and 125 C).
"""
import os, re, subprocess, sys
from pathlib import Path

CORNERS = {  # fet, res, cap, vdd, temp
    "tt": ("tt", "nom", "nom", 1.80, 27),
    "ss": ("ss", "high", "high", 1.71, 125),
    "ff": ("ff", "low", "low", 1.89, -40),
    "ttmm": ("tt", "nom", "nom", 1.80, 27),
}

def main():
    deck = Path(sys.argv[1]); corner = sys.argv[2]
    out = Path(sys.argv[3] if len(sys.argv) > 3 else f"build/run/{deck.stem}_{corner}x")
    fet, res, cap, vdd, temp = CORNERS[corner]
    temp = float(os.environ.get("TEMP", temp))
    root = Path(__file__).resolve().parents[2]
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    lines = deck.read_text().splitlines()
    head = [lines[0]]
    seed = int(sys.argv[4]) if len(sys.argv) > 4 else 1
    mm = 1 if corner == "ttmm" else 0
    head += [f".param {p}" for p in (f"MC_MM_SWITCH={mm}", "MC_PR_SWITCH=0", "corner_factor=1",
                                     "process_mc_factor=1", "mismatch_factor=1")]
    for f in (f"parameters_fet_{fet}", f"parameters_res_{res}", f"parameters_cap_{cap}",
              "models_global", "models_fet", "models_resistors", "models_capacitors"):
        head.append(f".include {kit}/continuous/{f}.spice")
    head += [f".temp {temp}", f".param vdd={vdd}"]
    for cell in sorted((root / "cells").glob("*.spice")):
        if re.search(rf"^x.*\s{cell.stem}(\s|$)", "\n".join(lines[1:]), re.I | re.M):
            head.append(f".include {cell}")
    out.mkdir(parents=True, exist_ok=True)
    (out / "deck.sp").write_text("\n".join(head + lines[1:]) + "\n")
    (out / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset rndseed={seed}\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(out.resolve()))
    with open(out / "run.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=out, env=env, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    text = (out / "run.log").read_text(errors="replace")
    if rc:
        sys.stderr.write("\n".join(text.splitlines()[-20:]) + "\n"); sys.exit(1)
    for line in text.splitlines():
        if re.match(r"^[A-Za-z_][A-Za-z0-9_]* *= ", line):
            print(line)

if __name__ == "__main__":
    main()
