"""The design benches' own measurements (benches/blocks/): their known-answer self-tests.

ctle_eye_dev.py measures the eye of a simulated NRZ waveform (height over 0.45 UI, width at
+-30 mV, eye-centre offset). Its self-test feeds trapezoid waveforms of known levels and edges,
unequal levels in both orders, an inverted sign that must read closed, and a missing or cut-short
file that must fail.
"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_ctle_eye_measure_selftest():
    done = subprocess.run([sys.executable, "benches/blocks/ctle_eye_dev.py", "--selftest"], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "selftest passed" in done.stdout
