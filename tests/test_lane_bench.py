"""The lane bench end to end, on the behavioural stand-ins of tests/cases/lane_standins.spice.

The stand-ins' DCO runs at exactly f = 0.15 MHz x (2870 + 768 band + fine) and their samplers are
ideal, so the bench's answers are known: the code nearest 625 MHz is band 1, fine 529 (625.05 MHz,
+80 ppm), every bit is read right, the clock is fast so drift is negative, and moving the data
+0.15 UI (later) makes the clock early against it. The short channel keeps the stand-ins' crude
equaliser out of the question. Each run takes a few seconds of ngspice with XSPICE parts.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_lane(tmp_path, *args, netlist=ROOT / "tests/cases/lane_standins.spice"):
    header = tmp_path / "header.spice"
    header.write_text("* no device models: the stand-ins hold none\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    env = os.environ | {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "SPICE_USERINIT_DIR": str(tmp_path)}
    env.pop("SIGNOFF_PHASE_UI", None)
    env.pop("SIGNOFF_CODE_OFFSET_PCT", None)
    done = subprocess.run([sys.executable, "-m", "benches.lane", "--channel", "short", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, figures


def test_lane_reads_every_bit_at_the_known_code(tmp_path):
    done, figures = run_lane(tmp_path)
    assert done.returncode == 0, done.stderr
    assert (figures["dco_band"], figures["dco_fine"]) == (1, 529)
    assert figures["dco_error_ppm"] == pytest.approx(80.0, abs=5.0)      # edges read on 10 ps steps
    assert figures["errors"] == 0 and figures["bits"] >= 127
    assert figures["drift_ui"] < 0                       # a fast clock samples earlier and earlier
    assert figures["drift_ui"] == pytest.approx(-80e-6 * (figures["bits"] / 2 + 8) * 2, rel=0.35)


@pytest.mark.parametrize("phase_ui, early_wins", [(0.15, True), (-0.15, False)])
def test_moved_data_phase_moves_the_detector(tmp_path, phase_ui, early_wins):
    done, figures = run_lane(tmp_path, "--phase-ui", str(phase_ui))
    assert done.returncode == 0, done.stderr
    assert figures["errors"] == 0
    early, late = figures["iapd_early"], figures["iapd_late"]
    assert (early > 2 * late) if early_wins else (late > 2 * early)


def test_a_code_one_percent_high_gives_errors(tmp_path):
    done, figures = run_lane(tmp_path, "--code-offset-pct", "1")
    assert done.returncode == 0, done.stderr
    assert figures["errors"] > 0


def test_lane_fails_without_its_netlist(tmp_path):
    done, _ = run_lane(tmp_path, netlist=tmp_path / "missing.spice")
    assert done.returncode != 0
