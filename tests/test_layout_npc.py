"""layout/npc_check.py: npc's enclosure of every poly licon (the kit's 100 nm), on small layouts drawn
here with known answers, on the built dco_core and on the planted fault
tests/faults/dco_layout_npc_short.patch.

klayout.db is not in build/venv: the check and the drawings run under the first python that imports
it ($PYTHON_EXE, the EDA python, the system python, python3: the Makefile's order); with none, every
test here fails.
"""
import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "layout" / "npc_check.py"
GDS = ROOT / "build" / "gds" / "dco_core.gds"
FAULT = ROOT / "tests" / "faults" / "dco_layout_npc_short.patch"


def klayout_python():
    for p in (os.environ.get("PYTHON_EXE"), "/opt/eda/bin/python3", "/usr/bin/python3", "python3"):
        if p and shutil.which(p) and subprocess.run([p, "-c", "import klayout.db"],
                                                    capture_output=True).returncode == 0:
            return p
    pytest.fail("no python with the klayout module (PYTHON_EXE, /opt/eda/bin/python3, /usr/bin/python3, python3)")


# A drawing: boxes in nm as (layer, x1, y1, x2, y2); layers npc 95/20, poly 66/20, licon 66/44.
DRAW = """
import sys, json, klayout.db as db
ly = db.Layout(); ly.dbu = 0.001; top = ly.create_cell("t")
for name, x1, y1, x2, y2 in json.loads(sys.argv[2]):
    l, d = {"npc": (95, 20), "poly": (66, 20), "licon": (66, 44), "diff": (65, 20)}[name]
    top.shapes(ly.layer(l, d)).insert(db.Box(x1, y1, x2, y2))
ly.write(sys.argv[1])
"""


def poly_licon(x, y, left=100, right=100, low=100, high=100):
    """A 170 nm licon at (x, y) on a poly pad, npc `left` ... `high` nm past its four sides."""
    return [("poly", x - 200, y - 200, x + 370, y + 370), ("licon", x, y, x + 170, y + 170),
            ("npc", x - left, y - low, x + 170 + right, y + 170 + high)]


def run(py, tmp_path, boxes, name="t.gds"):
    gds = tmp_path / name
    subprocess.run([py, "-c", DRAW, str(gds), json.dumps(boxes)], check=True)
    r = subprocess.run([py, str(CHECK), str(gds)], capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


@pytest.fixture
def py():
    return klayout_python()


def test_100_nm_on_every_side_holds(py, tmp_path):
    rc, out = run(py, tmp_path, poly_licon(0, 0))
    assert rc == 0, out
    assert "1 poly licons, 0 not inside npc, 0 edges under 100 nm, worst enclosure 100 nm" in out


@pytest.mark.parametrize("side", ["left", "right", "low", "high"])
def test_one_side_at_90_nm_fails_on_that_side(py, tmp_path, side):
    rc, out = run(py, tmp_path, poly_licon(0, 0, **{side: 90}))
    assert rc == 1, out
    assert "0 not inside npc, 1 edges under 100 nm, worst enclosure 90 nm" in out
    # the marker sits on the short side's licon edge (centre of that edge, um)
    at = {"left": "(0.000, 0.085)", "right": "(0.170, 0.085)", "low": "(0.085, 0.000)",
          "high": "(0.085, 0.170)"}[side]
    assert f"at {at} um" in out


def test_half_the_enclosure_fails(py, tmp_path):
    rc, out = run(py, tmp_path, poly_licon(0, 0, left=50, right=50))
    assert rc == 1 and "2 edges under 100 nm, worst enclosure 50 nm" in out, out


def test_the_worst_of_two_in_either_order(py, tmp_path):
    a, b = poly_licon(0, 0, left=95), poly_licon(5000, 0, left=90)
    for order, name in (((a, b), "ab.gds"), ((b, a), "ba.gds")):
        rc, out = run(py, tmp_path, order[0] + order[1], name)
        assert rc == 1 and "2 poly licons, 0 not inside npc, 2 edges under 100 nm" in out, out
        assert "worst enclosure 90 nm at (5.000, 0.085) um" in out, out


def test_a_poly_licon_with_no_npc_fails(py, tmp_path):
    boxes = poly_licon(0, 0) + [("poly", 4800, -200, 5370, 370), ("licon", 5000, 0, 5170, 170)]
    rc, out = run(py, tmp_path, boxes)
    assert rc == 1 and "2 poly licons, 1 not inside npc" in out, out


def test_a_diffusion_licon_is_not_a_poly_licon(py, tmp_path):
    boxes = poly_licon(0, 0) + [("diff", 4800, -200, 5370, 370), ("licon", 5000, 0, 5170, 170)]
    rc, out = run(py, tmp_path, boxes)
    assert rc == 0 and "1 poly licons, 0 not inside npc" in out, out


def test_no_poly_licon_fails(py, tmp_path):
    rc, out = run(py, tmp_path, [("npc", 0, 0, 500, 500), ("poly", 0, 0, 150, 1000)])
    assert rc == 1 and "0 poly licons" in out and "no poly licon found" in out, out


def test_a_missing_or_garbled_gds_fails(py, tmp_path):
    r = subprocess.run([py, str(CHECK), str(tmp_path / "none.gds")], capture_output=True, text=True)
    assert r.returncode == 2 and "no GDS at" in r.stderr
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a stream file\n")
    r = subprocess.run([py, str(CHECK), str(bad)], capture_output=True, text=True)
    assert r.returncode == 2 and "can't read" in r.stderr, r.stdout + r.stderr


def test_dco_core_as_built(py):
    if not GDS.is_file():
        pytest.fail(f"no {GDS.relative_to(ROOT)}: `make gds` draws it")
    r = subprocess.run([py, str(CHECK), str(GDS)], capture_output=True, text=True)
    print(r.stdout + r.stderr)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "134 poly licons, 0 not inside npc, 0 edges under 100 nm" in r.stdout


def test_the_planted_short_npc_is_found(py, tmp_path):
    """tests/faults/dco_layout_npc_short.patch, applied to a copy of layout/: 8 short edges, 90 nm."""
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True)
    gds = tmp_path / "dco_core.gds"
    subprocess.run([py, str(tmp_path / "layout" / "dco_core.py"), str(gds)], check=True,
                   capture_output=True)
    r = subprocess.run([py, str(CHECK), str(gds)], capture_output=True, text=True)
    assert r.returncode == 1, r.stdout + r.stderr
    assert "134 poly licons, 0 not inside npc, 8 edges under 100 nm, worst enclosure 90 nm" in r.stdout
