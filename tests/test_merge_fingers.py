"""layout/merge_fingers.py: parallel fingers of Magic's extraction become one instance with m."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers as mf  # noqa: E402

N = "sky130_fd_pr__nfet_01v8"
P = "sky130_fd_pr__pfet_01v8_lvt"


def netlist(*lines):
    return "\n".join(["* cell, extracted by Magic", ".subckt cell a b g vdd vss", *lines, ".ends cell", ""])


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def params(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_two_fingers_alike_become_one_with_m2():
    text, (fingers, out) = mf.merge(netlist(
        f"X0 a g b vss {N} ad=0.3 pd=2.0 as=0.2 ps=1.0 w=2 l=0.15",
        f"X1 a g b vss {N} ad=0.5 pd=3.0 as=0.4 ps=3.0 w=2 l=0.15"))
    assert (fingers, out) == (2, 1)
    (line,) = devices(text)
    p = params(line)
    assert line.split()[1:5] == ["a", "g", "b", "vss"]
    assert p["m"] == "2" and p["mult"] == "2" and p["w"] == "2" and p["l"] == "0.15"
    assert float(p["ad"]) == pytest.approx(0.4) and float(p["as"]) == pytest.approx(0.3)
    assert float(p["pd"]) == pytest.approx(2.5) and float(p["ps"]) == pytest.approx(2.0)


def test_a_finger_drawn_the_other_way_swaps_its_sizes_into_the_first_ones_orientation():
    text, _ = mf.merge(netlist(
        f"X0 a g b vss {N} ad=0.3 pd=2.0 as=0.2 ps=1.0 w=2 l=0.15",
        f"X1 b g a vss {N} ad=0.5 pd=4.0 as=0.1 ps=0.5 w=2 l=0.15"))
    (line,) = devices(text)
    p = params(line)
    # in X0's orientation X1 has ad 0.1 (its as, on net a) and as 0.5 (its ad, on net b)
    assert float(p["ad"]) == pytest.approx(0.2) and float(p["as"]) == pytest.approx(0.35)
    assert float(p["pd"]) == pytest.approx(1.25) and float(p["ps"]) == pytest.approx(2.5)
    # and in the other order the result is the same device seen from X1's side
    text2, _ = mf.merge(netlist(
        f"X1 b g a vss {N} ad=0.5 pd=4.0 as=0.1 ps=0.5 w=2 l=0.15",
        f"X0 a g b vss {N} ad=0.3 pd=2.0 as=0.2 ps=1.0 w=2 l=0.15"))
    (line2,) = devices(text2)
    p2 = params(line2)
    assert line2.split()[1] == "b"
    assert float(p2["ad"]) == pytest.approx(0.35) and float(p2["as"]) == pytest.approx(0.2)


def test_fingers_that_differ_stay_apart():
    text, (fingers, out) = mf.merge(netlist(
        f"X0 a g b vss {N} ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.15",
        f"X1 a g b vss {N} ad=0.3 pd=2 as=0.3 ps=2 w=1 l=0.15",      # another w
        f"X2 a vdd b vss {N} ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.15",    # another gate
        f"X3 a g vss vss {N} ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.15",    # another source
        f"X4 a g b vdd {P} ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.15",      # another model
        f"X5 a g b vss {N} ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.5"))      # another l
    assert (fingers, out) == (6, 6)
    assert all("m=" not in line for line in devices(text))


def test_capacitors_and_other_lines_pass_unchanged_and_in_order():
    src = netlist(f"X0 a g b vss {N} ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.15", "Cw0 a vss 1.5e-15",
                  f"X1 a g b vss {N} ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.15", "Cw1 a b 2e-16")
    text, _ = mf.merge(src)
    lines = text.splitlines()
    assert lines[0] == "* cell, extracted by Magic" and lines[1].startswith(".subckt cell")
    assert lines[2].startswith("X0 ") and "m=2" in lines[2]
    assert lines[3:5] == ["Cw0 a vss 1.5e-15", "Cw1 a b 2e-16"]
    assert lines[-1] == ".ends cell"


@pytest.mark.parametrize("bad", [
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=abc l=0.15",      # garbled value
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 l=0.15",            # no w
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.15 m=2",    # already multiplied
    "X0 a g sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.15",              # nodes missing
])
def test_a_line_it_cannot_read_fails(bad):
    with pytest.raises(mf.MergeError):
        mf.merge(netlist(bad))


def test_no_subckt_or_no_device_fails():
    with pytest.raises(mf.MergeError):
        mf.merge("Cw0 a b 1e-15\n")
    with pytest.raises(mf.MergeError):
        mf.merge(netlist("Cw0 a b 1e-15"))


def test_a_missing_input_file_exits_with_an_error(tmp_path):
    with pytest.raises(SystemExit) as stop:
        mf.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    assert "no extracted netlist" in str(stop.value)
