"""Known-answer tests of the flow bench's report readers (benches/flow.py) on small cases in
tests/cases/flow_*: worst slack of two corners in both orders, signs kept, violations counted, and
every missing or garbled input refused."""

import os
import signal
import subprocess
import time
from pathlib import Path

import pytest

from benches import flow
from benches.flow import FlowReportError

CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_routed_report_known_answer():
    rep = flow.parse_routed_report(text("flow_routed_a.rpt"))
    assert rep["design"] == {"cells": 7012, "cell_area_um2": 61544.3, "core_area_um2": 153600.0, "diodes": 12}
    assert rep["corners"]["slow"]["setup_wns_ns"] == pytest.approx(-52.7497)
    assert rep["corners"]["fast"]["hold_wns_ns"] == pytest.approx(0.031)
    assert rep["corners"]["slow"]["clk_word_insertion_ns"] == pytest.approx(0.9099)
    assert len(rep["corners"]["slow"]["setup_paths"]) == 6
    assert rep["antenna_nets"] == 0


def test_max_delay_paths_named_with_their_slack():
    a = flow.parse_routed_report(text("flow_routed_a.rpt"))["corners"]
    assert a["slow"]["max_delay_paths"]["u_cfg_snap.hold_to_dst_data"] == (
        "u_cfg_snap.hold[71]$_DFFE_PN0P_/CLK", "u_cfg_snap.dst_data[71]$_DFFE_PN0P_/D", pytest.approx(4.7857))
    assert a["fast"]["max_delay_paths"]["u_st_snap.hold_to_dst_data"][2] == pytest.approx(19.547)
    # b: written in the other order, a negative slack kept as it is
    b = flow.parse_routed_report(text("flow_routed_b.rpt"))["corners"]
    assert b["fast"]["max_delay_paths"]["u_cfg_snap.hold_to_dst_data"][2] == pytest.approx(-0.021)
    assert b["slow"]["max_delay_paths"]["u_cfg_snap.hold_to_dst_data"][2] == pytest.approx(1.25)
    assert set(b["slow"]["max_delay_paths"]) == set(flow.MAX_DELAY_NAMES)


@pytest.mark.parametrize("old, new", [
    # a named maximum delay missing at one corner
    ("max_delay_path u_st_snap.hold_to_dst_data u_st_snap.hold[24]$_DFFE_PN0P_/CLK "
     "u_st_snap.dst_data[24]$_DFFE_PN0P_/D 18.3758\n", ""),
    # the constraint found no path
    ("max_delay_path u_cfg_snap.hold_to_dst_data u_cfg_snap.hold[71]$_DFFE_PN0P_/CLK "
     "u_cfg_snap.dst_data[71]$_DFFE_PN0P_/D 4.7857", "max_delay_path u_cfg_snap.hold_to_dst_data - - none"),
    # its slack cut off, or garbled
    ("u_cfg_snap.dst_data[71]$_DFFE_PN0P_/D 4.7857", "u_cfg_snap.dst_data[71]$_DFFE_PN0P_/D"),
    ("u_cfg_snap.dst_data[71]$_DFFE_PN0P_/D 4.7857", "u_cfg_snap.dst_data[71]$_DFFE_PN0P_/D 4.78.57"),
    # the same name twice at a corner
    ("max_delay_path u_st_snap.hold_to_dst_data u_st_snap.hold[24]$_DFFE_PN0P_/CLK "
     "u_st_snap.dst_data[24]$_DFFE_PN0P_/D 18.3758", "max_delay_path u_cfg_snap.hold_to_dst_data "
     "u_st_snap.hold[24]$_DFFE_PN0P_/CLK u_st_snap.dst_data[24]$_DFFE_PN0P_/D 18.3758"),
])
def test_a_named_max_delay_missing_or_garbled_raises(old, new):
    good = text("flow_routed_a.rpt")
    assert old in good
    with pytest.raises(FlowReportError):
        flow.parse_routed_report(good.replace(old, new, 1))


def test_worst_slack_in_both_orders_and_signs_kept():
    # a: setup worst at slow (-52.75 against -11.69), hold worst at fast (0.031 against 0.214)
    a = flow.parse_routed_report(text("flow_routed_a.rpt"))["corners"]
    assert flow.worst_slack(a, "setup_wns_ns") == (pytest.approx(-52.7497), "slow")
    assert flow.worst_slack(a, "hold_wns_ns") == (pytest.approx(0.031), "fast")
    # b, corners written in the other order: setup worst at fast (-0.045 against +0.12),
    # hold worst at slow and negative (-0.012 against +0.052)
    b = flow.parse_routed_report(text("flow_routed_b.rpt"))["corners"]
    assert flow.worst_slack(b, "setup_wns_ns") == (pytest.approx(-0.045), "fast")
    assert flow.worst_slack(b, "hold_wns_ns") == (pytest.approx(-0.012), "slow")
    assert flow.worst_slack(b, "hold_wns_ns")[0] < 0


def test_worst_paths_sorted_worst_first():
    a = flow.parse_routed_report(text("flow_routed_a.rpt"))["corners"]["slow"]
    paths = flow.worst_paths(a, "setup", 5)
    assert [p[2] for p in paths] == [-52.7497, -52.7224, -52.6955, -51.001, -40.5]
    assert paths[0][:2] == ("u_loop.band[1]$_DFF_PN1_/CLK", "u_loop.fine[1]$_DFF_PN1_/D")


def test_a_missing_corner_is_no_figure():
    corners = flow.parse_routed_report(text("flow_routed_a.rpt").split("== corner fast")[0]
                                       + "== antennas\nantenna_nets 0\n== end\n")["corners"]
    with pytest.raises(FlowReportError):
        flow.worst_slack(corners, "setup_wns_ns")


@pytest.mark.parametrize("old, new", [
    ("setup_wns_ns -11.6889", "setup_wns_ns -11.6.889"),     # garbled number
    ("hold_wns_ns 0.2140", "hold_wns_ns"),                   # value missing
    ("cells 7012", "cells many"),
    ("antenna_nets 0", "antenna_nets"),
    ("== end\n", ""),                                         # cut short
    ("== antennas\nantenna_nets 0\n", ""),                   # section missing
    ("hold_wns_ns 0.0310\n", ""),                             # key missing at a corner
    ("diodes 12\n", ""),                                      # key missing in design
    ("clk_word_insertion_ns 0.3610\n", ""),                  # the tree's insertion missing at a corner
    ("== corner fast", "== corner slow"),                     # a corner twice
    ("setup_path u_apb.r[0]$_DFF_PN0_/CLK prdata[0] 9.1200", "setup_path u_apb.r[0]$_DFF_PN0_/CLK 9.1200"),
    ("== design", "== desing"),
])
def test_garbled_routed_report_raises(old, new):
    good = text("flow_routed_a.rpt")
    assert old in good
    with pytest.raises(FlowReportError):
        flow.parse_routed_report(good.replace(old, new, 1))


def test_route_violations_counted():
    assert flow.parse_drc_report(text("flow_drc_3.rpt")) == 3
    assert flow.parse_drc_report(text("flow_drc_0.rpt")) == 0
    # the last pass counts, not the first or the largest
    assert flow.parse_route_log(text("flow_route_3.log")) == 3
    assert flow.parse_route_log(text("flow_route_0.log")) == 0
    assert flow.route_violations(text("flow_drc_3.rpt"), text("flow_route_3.log")) == 3
    assert flow.route_violations(text("flow_drc_0.rpt"), text("flow_route_0.log")) == 0


def test_route_reports_that_disagree_or_are_garbled_raise():
    with pytest.raises(FlowReportError):
        flow.route_violations(text("flow_drc_0.rpt"), text("flow_route_3.log"))
    with pytest.raises(FlowReportError):
        flow.route_violations(text("flow_drc_3.rpt"), text("flow_route_0.log"))
    garbled = text("flow_drc_3.rpt").replace("\tbbox = ( 20.5, 33.1 ) - ( 20.64, 33.3 ) on Layer met2\n", "")
    with pytest.raises(FlowReportError):
        flow.parse_drc_report(garbled)
    with pytest.raises(FlowReportError):
        flow.parse_route_log("[INFO DRT-0195] Start 0th optimization iteration.\n")
    unfinished = text("flow_route_3.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(FlowReportError):
        flow.parse_route_log(unfinished)


def test_missing_files_raise(tmp_path):
    with pytest.raises(FlowReportError):
        flow.read_text(tmp_path / "nothing.rpt")
    figs, notes, errors = flow.figures(tmp_path)
    assert figs == {}
    assert len(errors) == 2


def test_figures_from_a_run_folder(tmp_path):
    (tmp_path / flow.ROUTED_REPORT).write_text(text("flow_routed_b.rpt"))
    for rel, case in ((flow.DRC_REPORT, "flow_drc_3.rpt"), (flow.ROUTE_LOG, "flow_route_3.log")):
        (tmp_path / rel).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / rel).write_text(text(case))
    figs, notes, errors = flow.figures(tmp_path)
    assert errors == []
    assert figs == {"setup_slack_ns": pytest.approx(-0.045), "hold_slack_ns": pytest.approx(-0.012),
                    "route_violations": 3, "antenna_violations": 2}
    # the DRC report gone: that figure is missing, the others stand, and the bench must fail
    (tmp_path / flow.DRC_REPORT).unlink()
    figs, notes, errors = flow.figures(tmp_path)
    assert "route_violations" not in figs and len(errors) == 1
    assert flow.main(["--reports", str(tmp_path)]) == 1


# --- flow/rx_logic.sh ends its steps when it is ended ------------------------------------------------

@pytest.mark.parametrize("sig", [signal.SIGTERM, signal.SIGINT])
def test_the_flow_script_ends_its_running_step(tmp_path, sig):
    """A stand-in for the stock flow (FLOW_HOME with a Makefile whose synth step starts two sleeps
    and writes their process ids): ended while that step runs, flow/rx_logic.sh must end the whole
    step (make and both sleeps) before it exits, and say it was ended."""
    home = tmp_path / "orfs"
    home.mkdir()
    pids = tmp_path / "pids"
    (home / "Makefile").write_text(f"synth:\n\tsleep 300 & echo $$! > {pids}.1; sleep 301 & echo $$! > {pids}.2; wait\n")
    env = dict(os.environ, FLOW_HOME=str(home), PDK_ROOT=os.environ.get("PDK_ROOT", str(tmp_path)))
    proc = subprocess.Popen(["bash", str(flow.SCRIPT), str(tmp_path / "work")], env=env, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True,
                            preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    sleeps = []
    try:
        deadline = time.monotonic() + 60
        while not all(Path(f"{pids}.{k}").is_file() and Path(f"{pids}.{k}").read_text().strip() for k in (1, 2)):
            assert proc.poll() is None and time.monotonic() < deadline, "the stand-in step never started"
            time.sleep(0.1)
        sleeps = [int(Path(f"{pids}.{k}").read_text()) for k in (1, 2)]
        assert all(alive(p) for p in sleeps)
        proc.send_signal(sig)
        try:
            out, _ = proc.communicate(timeout=30)
        except subprocess.TimeoutExpired:
            pytest.fail("the script ran on for 30 s after the signal")
        assert proc.returncode == (143 if sig == signal.SIGTERM else 130), out
        assert f"ended by a signal ({'TERM' if sig == signal.SIGTERM else 'INT'})" in out
        assert not any(alive(p) for p in sleeps), "a step's process outlived the script"
    finally:                                   # a failing script leaves nothing running either
        if proc.poll() is None:
            proc.kill()
            proc.wait()
        for p in sleeps:
            if alive(p):
                os.kill(p, signal.SIGTERM)


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    stat = Path(f"/proc/{pid}/stat")
    return not (stat.is_file() and stat.read_text().split(") ", 1)[-1].startswith("Z"))
