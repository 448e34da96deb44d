"""The logic bench: rx_logic, self-checking, with its loops closed around the model.

    python3 -m benches.logic            # signoff's command bench `logic` (no corner)

What it runs, in this order:
1. The reset test in Icarus (four-state, tests/logic/reset_tb.sv): every output 0 or 1 from reset
   on, random inputs; prints unknown_outputs.
2. rx_logic in Verilator (two build jobs) under cocotb, with benches/logic_cases.py as the test
   module: each
   case drives clk_word from the DCO law (eight DCO periods a word, the law at the code rx_logic
   outputs), d_in/e_in from model/loop.py's Link (data, channel response, jitter, samplers, the
   port-to-time map), and pclk at 20 ns, asynchronous. Each case prints `case NAME: pass|fail`
   with its figures; the bench ends on failures, cases and unknown_outputs.

Verilator, not Icarus, runs the cases: the closed loop needs about 10^5 words, and Icarus's
four-state kernel is the slower of the two. The DCO law is typed in (DcoLaw.typed: the recorded
dco_range runs it names), since benches share no results and write no cache.

A simulator that fails, or a case that can't run (an exception, no result), makes the bench exit
non-zero after printing what it has. acquire() runs rx_logic around a Link until `locked` and
returns the stored code (intg's): the lane's code.
"""

import json
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL_FILES = ["rx_pkg.sv", "rx_sync2.sv", "rx_rst_sync.sv", "rx_snap.sv", "rx_add.sv", "rx_deser.sv", "rx_detect.sv",
             "rx_loop.sv", "rx_prbs7.sv", "rx_seq.sv", "rx_apb.sv", "rx_logic.sv"]
RESET_TB = ROOT / "tests" / "logic" / "reset_tb.sv"
BUILD_JOBS = 2

# The cases, in the order they run (each a cocotb test of this module, named case_<NAME>).
CASES = [
    "apb_readback", "sequence_start_idle_wake",
    "cold_long_1g125", "cold_long_1g25", "cold_long_1g375",
    "cold_short_1g125", "cold_short_1g25", "cold_short_1g375",
    "double_rate_ff_1g125", "out_of_range_above", "out_of_range_below",
    "warm_relock_plus1", "warm_relock_minus1", "loss_of_data_r8", "band_edge_r9", "rate_step_track",
    "idle_phases_r10_slow", "idle_phases_r10_fast", "data_stop_before_idle_s4",
    "prbs_checker_s3", "stall_14lsb_r5",
    "enable_low_track_top", "enable_low_track_bottom", "presetn_track_top", "presetn_track_bottom",
    "cold_long_1g125_prbs31", "cold_long_1g375_prbs31", "cold_long_1g25_8b10b", "cold_short_1g375_8b10b",
    "warm_relock_minus1_prbs31", "warm_relock_plus1_8b10b",
]


def log(msg):
    print(msg, flush=True)


def rtl_paths(rtl_dir=None):
    rtl_dir = Path(rtl_dir) if rtl_dir else ROOT / "rtl"
    paths = [rtl_dir / f for f in RTL_FILES]
    missing = [str(p) for p in paths if not p.is_file()]
    if missing:
        raise FileNotFoundError("rx_logic sources missing: " + ", ".join(missing))
    return paths


# --- 1. the Icarus reset test ------------------------------------------------------------------

def parse_reset_output(text):
    """unknown_outputs from the reset test's output; raises when the line is missing or garbled,
    or when the run did not check the outputs."""
    unknown = None
    checked = None
    for line in text.splitlines():
        s = line.strip()
        if s.startswith("unknown_outputs ="):
            unknown = int(s.split("=", 1)[1])
        elif s.startswith("outputs_checked ="):
            checked = int(s.split("=", 1)[1])
    if unknown is None or checked is None or checked <= 0:
        raise ValueError("reset test: no 'outputs_checked' / 'unknown_outputs' line in its output")
    return unknown


def run_reset_test(work, rtl_dir=None, words=4000, seed=7):
    """Compile and run tests/logic/reset_tb.sv with Icarus; returns (unknown_outputs, output)."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    vvp = work / "reset_tb.vvp"
    cmd = ["iverilog", "-g2012", "-o", str(vvp), str(RESET_TB)] + [str(p) for p in rtl_paths(rtl_dir)]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError("iverilog failed:\n" + r.stdout + r.stderr)
    r = subprocess.run(["vvp", "-n", str(vvp), f"+seed={seed}", f"+words={words}"],
                       capture_output=True, text=True, timeout=600)
    if r.returncode != 0:
        raise RuntimeError("vvp failed:\n" + r.stdout + r.stderr)
    return parse_reset_output(r.stdout), r.stdout


# --- 2. Verilator and cocotb -------------------------------------------------------------------

def build_verilator(build_dir, rtl_dir=None, always=True):
    import cocotb_tools.runner as runner_mod
    runner_mod.MAX_PARALLEL_BUILD_JOBS = BUILD_JOBS
    runner = runner_mod.get_runner("verilator")
    runner.build(sources=[str(p) for p in rtl_paths(rtl_dir)], hdl_toplevel="rx_logic",
                 build_dir=str(build_dir), always=always, timescale=("1ps", "1ps"),
                 build_args=["-Wno-fatal", "-O3"], log_file=str(Path(build_dir) / "build.log"))
    return runner


def run_cocotb(runner, build_dir, test_dir, testcases, env):
    test_dir = Path(test_dir)
    test_dir.mkdir(parents=True, exist_ok=True)
    if str(ROOT) not in sys.path:                      # cocotb's runner hands sys.path to the simulator
        sys.path.insert(0, str(ROOT))
    extra = {"PYTHONPATH": str(ROOT) + os.pathsep + os.environ.get("PYTHONPATH", ""),
             "COCOTB_RESOLVE_X": "ZEROS"}
    extra.update(env)
    runner.test(test_module="benches.logic_cases", hdl_toplevel="rx_logic", build_dir=str(build_dir),
                test_dir=str(test_dir), testcase=testcases, extra_env=extra,
                results_xml=str(test_dir / "results.xml"), timescale=("1ps", "1ps"))


def read_results(path):
    out = {}
    if Path(path).is_file():
        for line in Path(path).read_text().splitlines():
            if line.strip():
                rec = json.loads(line)
                out[rec["name"]] = rec
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    t0 = time.process_time()
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "logic" / "bench")
    work.mkdir(parents=True, exist_ok=True)
    only = [c for c in os.environ.get("LOGIC_CASES", "").split(",") if c]
    cases = [c for c in CASES if not only or c in only]
    status = 0

    log("logic bench: 1. reset test, Icarus (four-state), tests/logic/reset_tb.sv")
    try:
        unknown, text = run_reset_test(work / "icarus")
        for line in text.splitlines():
            if line.startswith("unknown output"):
                log("  " + line)
        log(f"  reset test: {unknown} outputs unknown after reset")
    except Exception as exc:                           # a check that can't run fails
        log(f"  reset test could not run: {exc}")
        unknown = None
        status = 1

    log(f"logic bench: 2. cases, Verilator + cocotb, {len(cases)} cases")
    results_path = work / "cases.jsonl"
    if results_path.exists():
        results_path.unlink()
    try:
        runner = build_verilator(work / "verilator")
        run_cocotb(runner, work / "verilator", work / "run", [f"case_{c}" for c in cases],
                   {"LOGIC_RESULTS": str(results_path)})
    except Exception as exc:
        log(f"  the simulation failed: {exc}")
        status = 1
    results = read_results(results_path)
    failures = 0
    for c in cases:
        rec = results.get(c)
        if rec is None:
            log(f"case {c}: fail (no result: the case did not run to its end)")
            failures += 1
            status = 1
        elif not rec["passed"]:
            failures += 1
    cpu = time.process_time() + _children_cpu()
    log(f"logic bench: CPU {cpu:.0f} s (this process and its simulators)")
    log(f"failures = {failures}")
    log(f"cases = {len(cases)}")
    if unknown is not None:
        log(f"unknown_outputs = {unknown}")
    return status


def _children_cpu():
    import resource
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


# --- 3. the lane's code: acquire() ---------------------------------------------------------------

def acquire(dco_law, rate_bps, channel="long", rj_ui_rms=None, seed=1, work=None,
            max_words=20000, rtl_dir=None, rebuild=True):
    """Run rx_logic (Verilator) around model/loop.py's Link with the DCO law dco_law until `locked`,
    then two more windows, and return (band, fine, trace). dco_law is a model/loop.py DcoLaw (the law
    that a bench measured at its corner: its table at every code is written into work for the
    simulation to read) or a corner's name (DcoLaw.typed). The result: the stored code (intg's code
    averaged over TRACK's last two windows by the STORE rule, read back through the STORED register
    after an idle request: R6, R10) and the trace, a list of
    (t_s, band, fine_out, code, mode) a word. work: the caller's own folder (a bench passes its
    $SIGNOFF_DIR: benches share no results); rebuild=False reuses a build already in work.
    Raises when rx_logic does not lock within max_words."""
    work = Path(work or ROOT / "build" / "work" / "logic" / "acquire")
    work.mkdir(parents=True, exist_ok=True)
    out = work / "acquire.json"
    if out.exists():
        out.unlink()
    runner = build_verilator(work / "verilator", rtl_dir, always=rebuild)
    if isinstance(dco_law, str):
        law_env = {"ACQ_CORNER": dco_law}
    else:
        law_file = work / "acquire_law.json"
        law_file.write_text(json.dumps({"name": dco_law.name, "run": dco_law.run,
                                        "f_hz": dco_law.table_hz().tolist()}))
        law_env = {"ACQ_LAW": str(law_file)}
    env = {**law_env, "ACQ_RATE": repr(float(rate_bps)), "ACQ_CHANNEL": channel,
           "ACQ_RJ": "" if rj_ui_rms is None else repr(float(rj_ui_rms)), "ACQ_SEED": str(int(seed)),
           "ACQ_MAX_WORDS": str(int(max_words)), "ACQ_OUT": str(out)}
    run_cocotb(runner, work / "verilator", work / "run", ["acquire_run"], env)
    if not out.is_file():
        raise RuntimeError("acquire: rx_logic's run gave no result")
    rec = json.loads(out.read_text())
    if not rec.get("locked"):
        raise RuntimeError(f"acquire: rx_logic did not lock in {max_words} words ({rec.get('why')})")
    return rec["band"], rec["fine"], [tuple(x) for x in rec["trace"]]


if __name__ == "__main__":
    sys.exit(main())
