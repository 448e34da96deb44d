"""Known-answer tests of the flow bench's report readers (benches/flow.py) on small cases in
tests/cases/flow_*: worst slack of two corners in both orders, signs kept, violations counted, and
every missing or garbled input refused."""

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
    assert len(rep["corners"]["slow"]["setup_paths"]) == 6
    assert rep["antenna_nets"] == 0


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
