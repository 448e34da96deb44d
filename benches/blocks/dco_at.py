#!/usr/bin/env python3
"""Run a command bench outside signoff at any corner, crossed ones too (doc/crossed_corners.rst):
writes a header as signoff writes it (the kit's continuous model files for the FET, resistor and
capacitor corners, temperature, vdd, mismatch switch and seed) and the cells' netlist from cells/,
sets the $SIGNOFF_* variables, then runs the command in OUTDIR.

    python3 benches/blocks/dco_at.py --process sf --vdd 1.8 --temp 27 [--res nom] [--cap nom]
        [--seed N] [--cells DIR] OUTDIR -- python3 -m benches.dco_range

--cells DIR takes the cell files from DIR in place of cells/ (scratch variants of a block).
"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS = ["bias_gen", "idac10", "dco_core", "sa_latch", "tspc_demux4", "clk_div"]
RESCAP = {"nom": "typical", "high": "high", "low": "low"}


def header(process, vdd, temp, res, cap, seed):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    mm = 1 if seed else 0
    lines = [f"* {process} {vdd} V {temp} C res {res} cap {cap}" + (f" sample {seed}" if seed else "")]
    lines += [f".param {p}" for p in (f"MC_MM_SWITCH={mm}", "MC_PR_SWITCH=0", "corner_factor=1",
                                     "process_mc_factor=1", "mismatch_factor=1")]
    for f in (f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}", "models_global",
              "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {kit}/continuous/{f}.spice")
    lines += [f".include {kit}/corners/{process}.spice", f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}.spice",
              f".include {kit}/rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}__lin.spice"]
    if seed:
        lines.append(f".option seed={seed}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def main():
    args = sys.argv[1:]
    if "--" not in args:
        sys.exit(__doc__)
    cut = args.index("--")
    p = argparse.ArgumentParser()
    p.add_argument("--process", required=True, choices=["tt", "ss", "ff", "sf", "fs"])
    p.add_argument("--vdd", type=float, required=True)
    p.add_argument("--temp", type=float, required=True)
    p.add_argument("--res", default="nom", choices=list(RESCAP))
    p.add_argument("--cap", default="nom", choices=list(RESCAP))
    p.add_argument("--seed", type=int, default=0)
    p.add_argument("--cells", default=str(ROOT / "cells"))
    p.add_argument("outdir")
    o = p.parse_args(args[:cut])
    out = Path(o.outdir).resolve()
    out.mkdir(parents=True, exist_ok=True)
    (out / "header.spice").write_text(header(o.process, o.vdd, o.temp, o.res, o.cap, o.seed))
    (out / "cells.spice").write_text("".join((Path(o.cells) / f"{c}.spice").read_text() + "\n" for c in CELLS))
    # the ngspice settings that signoff gives its runs (ngbehavior=hsa moved f by 0.15 % at ff)
    (out / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                    "set ngbehavior=hsa\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(out), SIGNOFF_HEADER=str(out / "header.spice"), SIGNOFF_NETLIST=str(out / "cells.spice"),
               SIGNOFF_DIR=str(out), SIGNOFF_VDD=str(o.vdd), SIGNOFF_TEMP=str(o.temp),
               SIGNOFF_PROCESS=o.process, SIGNOFF_CORNER=f"{o.process}_{o.vdd}V_{o.temp}C",
               SIGNOFF_SEED=str(o.seed) if o.seed else "")
    sys.exit(subprocess.run(args[cut + 1:], cwd=ROOT, env=env).returncode)


if __name__ == "__main__":
    main()
