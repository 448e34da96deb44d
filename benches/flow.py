"""rx_logic's flow bench: the stock OpenROAD flow on sky130hd, then its routed figures.

    python3 -m benches.flow                 # signoff's command bench `flow` (no corner)
    python3 -m benches.flow --reports WORK  # read the reports of a finished run in WORK only

It runs flow/rx_logic.sh (synthesis to the routed GDS, then flow/report.tcl on the final layout)
into build/flow/, prints the script's progress as it comes, and then reads:
- WORK/rx_logic_routed.rpt (flow/report.tcl): both Liberty corners (slow ss_100C_1v60, fast
  ff_n40C_1v95), OpenRCX's parasitics, the committed SDC with its 5 % derate read again on the
  built tree; worst setup and hold slack, the worst paths, the worst path under each of the SDC's
  named maximum delays (rx_snap's held data: MAX_DELAY_NAMES), cells, area, and the antenna check;
- the detailed router's own report (reports/.../5_route_drc.rpt) and log (logs/.../5_2_route.log),
  which must agree on the violations left after the last routing pass.

Figures: setup_slack_ns and hold_slack_ns (the worse of the two corners), route_violations,
antenna_violations. Comment lines: cells, area, the five worst setup paths of each corner, the
named maximum delays' paths and slack, CPU and wall time. A step that fails, a time-out, or a
report that is missing or can't be read (a named maximum delay missing or without a path among
them) makes the bench exit non-zero without the figure that needed it.

The flow runs on NUM_CORES threads (default 4). Its time-out, TIMEOUT_S, is 120 minutes: on four
threads the flow took 15 to 48 wall minutes on a machine at a load below its cores (signoff/rx.toml
gives the runs; 47.6 with rtl/ at e777445, its detailed routing 24 of them), 63.2 in CI at 1f807f4
(a load of 12 to 19 on 8 cores) and 84.7 with abc's mapping of doc/failures.md at a load of 6 to 8;
twice the quiet run's time is about 95 minutes, and the time-out leaves room above that. signoff's
limit for this bench (signoff/rx.toml) is longer, so that the bench's own time-out, with its
message, comes first.
"""

import argparse
import os
import re
import resource
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "rx_logic.sh"
WORK = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")
TIMEOUT_S = 120 * 60         # see the docstring: room for a machine under twice the load
NUM_CORES = "4"
RESULTS = Path("results/sky130hd/rx_logic/base")
ROUTE_LOG = Path("logs/sky130hd/rx_logic/base/5_2_route.log")
DRC_REPORT = Path("reports/sky130hd/rx_logic/base/5_route_drc.rpt")
ROUTED_REPORT = "rx_logic_routed.rpt"


class FlowReportError(ValueError):
    """A report that is missing, cut short or garbled."""


def log(msg):
    print(msg, flush=True)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"no report at {path}")
    return path.read_text(errors="replace")


# --- the routed report (flow/report.tcl) ---------------------------------------------------------

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_DESIGN_KEYS = {"cells": int, "cell_area_um2": float, "core_area_um2": float, "diodes": int}
_CORNER_KEYS = ("setup_wns_ns", "hold_wns_ns", "setup_tns_ns", "clk_word_insertion_ns")
# The SDC's named maximum delays (flow/constraint.sdc, rx_max_delay_paths): each corner must report
# every one of them with a path and its slack.
MAX_DELAY_NAMES = ("u_cfg_snap.hold_to_dst_data", "u_st_snap.hold_to_dst_data")


def _value(line, key, kind):
    m = re.fullmatch(rf"{key} ({_NUMBER})", line)
    if not m:
        raise FlowReportError(f"garbled line {line!r}")
    try:
        return kind(m.group(1))
    except ValueError:
        raise FlowReportError(f"garbled number in {line!r}") from None


def parse_routed_report(text):
    """The routed report's contents: {'design': {...}, 'corners': {NAME: {...}}, 'antenna_nets': N}.
    Each corner holds setup_wns_ns, hold_wns_ns, setup_tns_ns, clk_word_insertion_ns, the lists setup_paths and
    hold_paths of (start, end, slack_ns), and max_delay_paths {NAME: (start, end, slack_ns)}.
    Raises FlowReportError on a garbled line, a section or key that is missing or repeated, a
    named maximum delay (MAX_DELAY_NAMES) missing at a corner or without a path, or a report
    without its closing '== end'."""
    design, corners, antenna = {}, {}, None
    section, ended = None, False
    for raw in text.splitlines():
        line = raw.strip()
        if not line:
            continue
        if ended:
            raise FlowReportError(f"text after '== end': {line!r}")
        if line.startswith("== "):
            head = line[3:].split()
            if head == ["design"]:
                section = ("design",)
            elif len(head) == 2 and head[0] == "corner":
                if head[1] in corners:
                    raise FlowReportError(f"corner {head[1]} twice")
                corners[head[1]] = {"setup_paths": [], "hold_paths": [], "max_delay_paths": {}}
                section = ("corner", head[1])
            elif head == ["antennas"]:
                section = ("antennas",)
            elif head == ["end"]:
                ended = True
            else:
                raise FlowReportError(f"unknown section {line!r}")
            continue
        if section is None:
            raise FlowReportError(f"line before any section: {line!r}")
        key = line.split()[0]
        if section[0] == "design":
            if key not in _DESIGN_KEYS or key in design:
                raise FlowReportError(f"unexpected or repeated line in design: {line!r}")
            design[key] = _value(line, key, _DESIGN_KEYS[key])
        elif section[0] == "corner":
            corner = corners[section[1]]
            if key in _CORNER_KEYS:
                if key in corner:
                    raise FlowReportError(f"{key} twice at corner {section[1]}")
                corner[key] = _value(line, key, float)
            elif key in ("setup_path", "hold_path"):
                parts = line.split()
                if len(parts) != 4 or not re.fullmatch(_NUMBER, parts[3]):
                    raise FlowReportError(f"garbled path line {line!r}")
                corner[key + "s"].append((parts[1], parts[2], float(parts[3])))
            elif key == "max_delay_path":
                parts = line.split()
                if len(parts) != 5:
                    raise FlowReportError(f"garbled max_delay_path line {line!r}")
                if parts[4] == "none":
                    raise FlowReportError(f"no path under the maximum delay {parts[1]} at corner {section[1]}")
                if not re.fullmatch(_NUMBER, parts[4]) or parts[1] in corner["max_delay_paths"]:
                    raise FlowReportError(f"garbled or repeated max_delay_path line {line!r}")
                corner["max_delay_paths"][parts[1]] = (parts[2], parts[3], float(parts[4]))
            else:
                raise FlowReportError(f"unexpected line at corner {section[1]}: {line!r}")
        else:
            if key != "antenna_nets" or antenna is not None:
                raise FlowReportError(f"unexpected or repeated line in antennas: {line!r}")
            antenna = _value(line, key, int)
    if not ended:
        raise FlowReportError("the routed report has no '== end' (cut short)")
    missing = [k for k in _DESIGN_KEYS if k not in design]
    if missing:
        raise FlowReportError(f"design section lacks {', '.join(missing)}")
    for name, corner in corners.items():
        missing = [k for k in _CORNER_KEYS if k not in corner]
        missing += [f"max_delay_path {n}" for n in MAX_DELAY_NAMES if n not in corner["max_delay_paths"]]
        if missing:
            raise FlowReportError(f"corner {name} lacks {', '.join(missing)}")
    if antenna is None:
        raise FlowReportError("the routed report has no antennas section")
    return {"design": design, "corners": corners, "antenna_nets": antenna}


def worst_slack(corners, key, names=CORNERS):
    """The smaller of the named corners' slack under key (setup_wns_ns or hold_wns_ns), and the
    corner it came from. Every named corner must be present."""
    missing = [n for n in names if n not in corners]
    if missing:
        raise FlowReportError(f"the routed report lacks corner {', '.join(missing)}")
    worst = min(names, key=lambda n: corners[n][key])
    return corners[worst][key], worst


def worst_paths(corner, kind="setup", count=5):
    """The count worst (start, end, slack_ns) of a corner, the worst first."""
    return sorted(corner[kind + "_paths"], key=lambda p: p[2])[:count]


# --- the detailed router's violations --------------------------------------------------------------

def parse_drc_report(text):
    """Violations in the detailed router's DRC report: one 'violation type:' entry each (an empty
    report is no violation). Raises on an entry without its bounding box."""
    count = 0
    boxes = 0
    for line in text.splitlines():
        s = line.strip()
        if s.startswith("violation type:"):
            count += 1
        elif s.startswith("bbox"):
            boxes += 1
    if boxes != count:
        raise FlowReportError(f"DRC report: {count} violation entries but {boxes} bounding boxes (garbled)")
    return count


def parse_route_log(text):
    """The violations after the detailed router's last pass: the last 'Number of violations = N'
    line of the route log. Raises when the log holds none, or does not end its routing."""
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", text)
    if not counts:
        raise FlowReportError("route log: no 'Number of violations' line")
    if "Complete detail routing" not in text:
        raise FlowReportError("route log: the detailed router did not complete")
    return int(counts[-1])


def route_violations(drc_text, log_text):
    """The violations left after routing; the DRC report and the log must agree."""
    from_report, from_log = parse_drc_report(drc_text), parse_route_log(log_text)
    if from_report != from_log:
        raise FlowReportError(f"the DRC report holds {from_report} violations, the route log {from_log}")
    return from_report


# --- running it -------------------------------------------------------------------------------------

def run_flow(work, timeout_s=TIMEOUT_S):
    """flow/rx_logic.sh into work, its lines passed on as they come; raises on failure or time-out.
    Returns (wall_s, cpu_s) of the flow's processes."""
    env = dict(os.environ, NUM_CORES=os.environ.get("NUM_CORES", NUM_CORES))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.monotonic()
    proc = subprocess.Popen(["bash", str(SCRIPT), str(work)], cwd=ROOT, env=env, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, start_new_session=True)
    timed_out = False
    try:
        for line in proc.stdout:
            log("# " + line.rstrip())
            if time.monotonic() - t0 > timeout_s:
                timed_out = True
                break
        if not timed_out:
            proc.wait(timeout=max(1.0, timeout_s - (time.monotonic() - t0)))
    except subprocess.TimeoutExpired:
        timed_out = True
    if timed_out:
        os.killpg(proc.pid, signal.SIGTERM)       # the flow's own process group (started here)
        proc.wait()
        raise RuntimeError(f"the flow ran past its {timeout_s / 60:.0f} min limit and was stopped")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - t0
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if proc.returncode != 0:
        raise RuntimeError(f"flow/rx_logic.sh exited with {proc.returncode}")
    return wall, cpu


def figures(work):
    """Read the reports in work. Returns (figures, comments, errors): the figures that could be
    read, comment lines, and what could not be read."""
    work = Path(work)
    figs, notes, errors = {}, [], []
    run = work / "run.txt"
    notes.append("run: " + (", ".join(run.read_text().split("\n")).strip(", ") if run.is_file() else "no run.txt"))
    try:
        rep = parse_routed_report(read_text(work / ROUTED_REPORT))
        d = rep["design"]
        notes.append(f"cells: {d['cells']} standard cells (fill, taps, decaps aside) and {d['diodes']} antenna diodes")
        notes.append(f"area: {d['cell_area_um2']:.0f} um2 of cells in a core of {d['core_area_um2']:.0f} um2 "
                     f"({100 * d['cell_area_um2'] / d['core_area_um2']:.0f} %)")
        for name in CORNERS:
            c = rep["corners"].get(name)
            if c is None:
                continue
            notes.append(f"corner {name}: setup WNS {c['setup_wns_ns']:.3f} ns, TNS {c['setup_tns_ns']:.1f} ns, "
                         f"hold WNS {c['hold_wns_ns']:.3f} ns, clk_word's tree {c['clk_word_insertion_ns']:.3f} ns "
                         f"(mean arrival at the registers)")
            for start, end, slack in worst_paths(c, "setup"):
                notes.append(f"  setup {name}: {start} -> {end}: {slack:.3f} ns")
            for md_name, (start, end, slack) in c["max_delay_paths"].items():
                notes.append(f"  max delay {md_name} {name}: {start} -> {end}: {slack:.3f} ns")
        for key, fig in (("setup_wns_ns", "setup_slack_ns"), ("hold_wns_ns", "hold_slack_ns")):
            value, corner = worst_slack(rep["corners"], key)
            figs[fig] = value
            notes.append(f"{fig} from corner {corner}")
        figs["antenna_violations"] = rep["antenna_nets"]
    except (FlowReportError, OSError) as exc:
        errors.append(f"routed report: {exc}")
    try:
        figs["route_violations"] = route_violations(read_text(work / DRC_REPORT), read_text(work / ROUTE_LOG))
    except (FlowReportError, OSError) as exc:
        errors.append(f"route violations: {exc}")
    return figs, notes, errors


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--reports", type=Path, help="read the reports of a finished run here; run nothing")
    ap.add_argument("--work", type=Path, default=WORK, help="the flow's folder (default build/flow)")
    args = ap.parse_args(argv)
    work = args.reports or args.work
    timing = None
    if args.reports is None:
        log(f"# flow: flow/rx_logic.sh into {work} (NUM_CORES={os.environ.get('NUM_CORES', NUM_CORES)})")
        try:
            timing = run_flow(work)
        except (RuntimeError, OSError) as exc:
            log(f"Error: flow: {exc}")
            return 1
    figs, notes, errors = figures(work)
    lines = ["# " + note for note in notes]
    if timing:
        lines.append(f"# flow time: {timing[0] / 60:.1f} wall minutes, {timing[1] / 60:.1f} CPU minutes")
    lines += [f"Error: flow: {err}" for err in errors]
    for name in ("setup_slack_ns", "hold_slack_ns", "route_violations", "antenna_violations"):
        if name in figs:
            value = figs[name]
            lines.append(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for line in lines:
        log(line)
    if work.is_dir():          # a copy beside the reports, for the layout picture's title
        (work / "flow_bench.txt").write_text("\n".join(lines) + "\n")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
