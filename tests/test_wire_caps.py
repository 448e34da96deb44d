"""layout/wire_caps.py: wiring capacitance per net from an extracted netlist."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import wire_caps  # noqa: E402

NETLIST = """* a small extraction
.subckt t a b vdd vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 a vss 2e-15
Cw1 a b 0.5f
C2 b vdd 1.5e-15
Cw3 b a 2.5e-16
.ends t
"""


def write(tmp_path, text):
    p = tmp_path / "x.spice"
    p.write_text(text)
    return p


def test_totals_and_pair(tmp_path):
    out = wire_caps.report(write(tmp_path, NETLIST), ["a", "b"], [("a", "b")])
    # a: 2 + 0.5 + 0.25 fF; b: 0.5 + 1.5 + 0.25 fF; between them 0.75 fF (either order of the card)
    assert out == ["a = 2.75 fF", "b = 2.25 fF", "a:b = 0.75 fF"]


def test_pair_either_order(tmp_path):
    assert wire_caps.report(write(tmp_path, NETLIST), [], [("b", "a")]) == ["b:a = 0.75 fF"]


def test_units():
    assert wire_caps.value_f("2e-15") == pytest.approx(2e-15)
    assert wire_caps.value_f("0.5f") == pytest.approx(5e-16)
    assert wire_caps.value_f("3p") == pytest.approx(3e-12)
    with pytest.raises(wire_caps.WireCapError):
        wire_caps.value_f("2x")
    with pytest.raises(wire_caps.WireCapError):
        wire_caps.value_f("fast")


def test_missing_net_fails(tmp_path):
    with pytest.raises(wire_caps.WireCapError, match="net zz"):
        wire_caps.report(write(tmp_path, NETLIST), ["zz"])


def test_garbled_card_fails(tmp_path):
    with pytest.raises(wire_caps.WireCapError):
        wire_caps.report(write(tmp_path, NETLIST + "Cw9 a\n"), ["a"])


def test_no_capacitor_fails(tmp_path):
    with pytest.raises(wire_caps.WireCapError, match="no capacitor"):
        wire_caps.report(write(tmp_path, ".subckt t a\n.ends t\n"), ["a"])


def test_missing_file_fails(tmp_path):
    r = subprocess.run([sys.executable, str(ROOT / "layout" / "wire_caps.py"), str(tmp_path / "none"),
                        "a"], capture_output=True, text=True)
    assert r.returncode != 0 and "cannot read" in r.stderr
