"""Runs a design deck of the samplers, demultiplexers or divider at one corner, crossed ones too.

    build/venv/bin/python benches/blocks/sa_run.py DECK CORNER [OUTDIR [ARG ...]]

CORNER is one of the locked three (tt, ss, ff, as in signoff/rx.limits.toml) or a crossed one of
doc/crossed_corners.rst: ss_cold (ss, 1.71 V, -40 C, res and cap high), ff_hot (ff, 1.71 V, 125 C,
res and cap low), sf and fs (1.71 V, 27 C, typical passives), or PROCESS:VDD:TEMP[:RES] for any
other. The deck gets a header in the form that signoff writes (the kit's continuous model files for that process and
passive corner, no mismatch, the temperature and .param vdd), the cells that it instantiates, and
its own text after the title line. A deck may be a .sp file or a .py generator whose output is the
deck (it gets the corner's vdd as its first argument, then the ARGs). Prints the deck's 'name = number' lines and
exits non-zero when ngspice fails. A generator whose text holds '--post' is called again as
`DECK --post OUTDIR` after the run, to read the waveforms that its deck wrote and print figures.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORNERS = {
    "tt": ("tt", 1.8, 27, "typical"),
    "ss": ("ss", 1.71, 125, "high"),
    "ff": ("ff", 1.89, -40, "low"),
    "ss_cold": ("ss", 1.71, -40, "high"),
    "ff_hot": ("ff", 1.71, 125, "low"),
    "sf": ("sf", 1.71, 27, "typical"),
    "fs": ("fs", 1.71, 27, "typical"),
}
FATAL = ("timestep too small", "simulation(s) aborted", "singular matrix", "source stepping failed",
         "no such vector", "unknown subckt", "could not find a valid modelname")


def corner(name):
    if name in CORNERS:
        return CORNERS[name]
    parts = name.split(":")
    if len(parts) in (3, 4) and parts[0] in ("tt", "ss", "ff", "sf", "fs"):
        return parts[0], float(parts[1]), float(parts[2]), parts[3] if len(parts) == 4 else "typical"
    raise SystemExit(f"sa_run: unknown corner {name}")


def header(process, vdd, temp, passives):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    res = {"typical": "nom", "high": "high", "low": "low"}[passives]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {kit}/continuous/{name}.spice" for name in (
        f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{res}", "models_global",
        "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")]
    lines += [f".include {kit}/corners/{process}.spice", f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/res_{passives}__cap_{passives}.spice",
              f".include {kit}/rescap/res_{passives}__cap_{passives}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines)


def main():
    deck, name = Path(sys.argv[1]), sys.argv[2]
    out = Path(sys.argv[3]) if len(sys.argv) > 3 else ROOT / "build/work/sampler" / f"{deck.stem}_{name}"
    process, vdd, temp, passives = corner(name)
    if deck.suffix == ".py":
        text = subprocess.run([sys.executable, str(deck), str(vdd), *sys.argv[4:]], check=True, capture_output=True,
                              text=True).stdout
    else:
        text = deck.read_text()
    title, body = text.split("\n", 1)
    cells = [c for c in sorted((ROOT / "cells").glob("*.spice"))
             if re.search(rf"^x\S*\s.*\s{c.stem}\s*$", body, re.I | re.M)]
    out.mkdir(parents=True, exist_ok=True)
    (out / "deck.sp").write_text("\n".join([title, f"* corner {name}: {process} {vdd} V {temp} C, passives {passives}",
                                            header(process, vdd, temp, passives),
                                            *[f".include {c}" for c in cells], body]))
    (out / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(out))
    with open(out / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT, env=env)
    body = (out / "run.log").read_text(errors="replace")
    figure = re.compile(r"^[A-Za-z_][A-Za-z0-9_]* = \S+$")
    bad = [l for l in body.splitlines() if not figure.match(l)
           and (l.lower().startswith(("error", "fatal")) or any(w in l.lower() for w in FATAL))]
    for line in body.splitlines():
        if figure.match(line):
            print(line, flush=True)
    if not (done.returncode or bad) and deck.suffix == ".py" and "--post" in deck.read_text():
        post = subprocess.run([sys.executable, str(deck), "--post", str(out)], capture_output=True, text=True)
        print(post.stdout, end="", flush=True)
        if post.returncode:
            print(f"sa_run: {deck.name} --post failed: {post.stderr.strip().splitlines()[-1:]}", file=sys.stderr)
            sys.exit(1)
    if done.returncode or bad:
        print(f"sa_run: ngspice failed on {out}/deck.sp: {(bad or ['exit %d' % done.returncode])[0]}",
              file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
