"""One ngspice session a run for dco_range and dac_steps: idac10's currents by operating point and
the DCO's frequencies by transients that start from the operating point with en_dco high.

The circuit is benches/dco_curve.py's (dco_core + idac10 + bias_gen, the lane's clock loads, the
lane's 10 ps step); only the start differs. dco_curve holds en_dco low through the operating point
and releases it by an edge: dco_core's summing node (idac10's output) falls from 1.21 to 1.08 V
(tt, band 0, code 1023), its mirror drains swing, and the band mirrors' gate line settles with
tau ~ 2.5 ns (20 ns of every transient), while idac10's reference line (~150 pF, tau ~ 0.5 us,
doc/failures.md) takes a kick from that swing and keeps it through the run: there, mismatch seed 1,
it sat 70 uV under its operating point and the ring ran 377 ppm slower than from the operating
point, whose DAC current is the one the benches use. Here en_dco is high from the operating point
on, so every bias line starts at its running value, and the ring's eight nodes start from the state
that en low holds them in (op low, on high in every stage) by .ic, which holds them only through
the operating point; from the operating point alone the ring lingered (band 2, code 1023: its first
edge after 6 ns). The .ic leaves the .op points alone: dac_steps' 80 currents equal dco_curve's to
the printed digit (tt, seeds 1 and 2).

Each transient: SETTLE_PERIODS periods at 0.85 x the band's slowest frequency are skipped, then the
same window as dco_curve's (PERIODS + 1 periods at 0.85 x that frequency), so as many periods are
counted as before; the window's two halves must agree (dco_curve.settled_frequency_hz). A ring
slower than the window was sized for is run once more with a window 3 x as long, as in dco_curve.
The ring must run in its fundamental mode, ck90's rising edge a quarter period after ck0's.

All points share one session: the kit's models and the netlist are read and expanded once (3.5 of
the 18 CPU s of one transient session at tt), and one mismatch draw holds throughout by construction.
"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dco_curve  # noqa: E402
from benches.dco_curve import DcoCurveError, TooFewPeriods  # noqa: E402

SETTLE_PERIODS = 3          # skipped from t = 0, at 0.85 x the band's floor: the ring settles in 3 to 4 of its own
RING = ("op1", "on1", "op2", "on2", "op3", "on3", "op4", "on4")    # dco_core's ring nodes
LAG_TOL = 0.125             # ck90's lag behind ck0, as a fraction of the period: 0.25 +/- this (0.252 to 0.258 seen)
EN_LINE = re.compile(r"^Ven_dco en_dco 0 .*$", re.M)


def t_from_for(band):
    """Edges are counted from here: SETTLE_PERIODS periods at 0.85 x the band's slowest frequency."""
    return SETTLE_PERIODS / (0.85 * dco_curve.BAND_FLOOR_HZ[band])


def tstop_for(band):
    """t_from_for(band) and then dco_curve's window (PERIODS + 1 periods at 0.85 x the floor), rounded
    up to a whole number of 10 ps steps (a stop off the grid once ended in 'timestep too small')."""
    span = (SETTLE_PERIODS + dco_curve.PERIODS + 1) / (0.85 * dco_curve.BAND_FLOOR_HZ[band])
    return float(np.ceil(round(span / dco_curve.T_STEP_S, 6)) * dco_curve.T_STEP_S)


def netlist(vdd_v):
    """dco_curve's top level with en_dco held high, and the ring's nodes in en's reset state through
    each transient's operating point."""
    text = dco_curve.netlist(vdd_v)
    if len(EN_LINE.findall(text)) != 1 or "Xdco " not in text:
        raise DcoCurveError("dco_curve's netlist has not exactly one Ven_dco line and an Xdco")
    reset = " ".join(f"v(xdco.{node})={vdd_v if node.startswith('on') else 0}" for node in RING)
    return EN_LINE.sub(f"Ven_dco en_dco 0 dc {vdd_v}", text) + f"\n.ic {reset}"


def check_log(folder, name):
    """An .ic that ngspice ignored (a ring node missing from the netlist) fails the run."""
    text = "".join((Path(folder) / f"{name}.{ext}").read_text(errors="replace") for ext in ("log", "err"))
    bad = [line.strip() for line in text.splitlines() if "non-existent node" in line.lower()]
    if bad:
        raise DcoCurveError(f"ngspice ignored the ring's start state: {bad[0]}")


def deck(vdd_v, op_points, tran_points, stops):
    """One session: an .op at each op point (idac10's current echoed), then a transient at each tran
    point to stops[point], ck0 and ck90 written to tran_b{band}_c{fine}.dat."""
    header, cells = dco_curve.env("SIGNOFF_HEADER"), dco_curve.env("SIGNOFF_NETLIST")
    body = ["* dco_session", f".include {header}", f".include {cells}", netlist(vdd_v), ".control",
            "set num_threads=1", "option klu", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    for band, code in op_points:
        body += dco_curve.alter_lines(vdd_v, band, code)
        body += ["op", "let ia = i(vmdac)", f"echo \"dac_b{band}_c{code} = $&ia\"", "destroy all"]
    for band, code in tran_points:
        body += dco_curve.alter_lines(vdd_v, band, code)
        body += [f"tran {dco_curve.T_STEP_S:.3e} {stops[(band, code)]:.4e}",
                 f"wrdata tran_b{band}_c{code}.dat v(ck0) v(ck90)", f"echo \"tag_b{band}_c{code} = 1\"", "destroy all"]
    body += ["quit", ".endc", ".end"]
    return "\n".join(body) + "\n"


def read_wave(path):
    """time, v(ck0) and v(ck90) from a wrdata file (wr_singlescale, wr_vecnames)."""
    path = Path(path)
    if not path.exists():
        raise DcoCurveError(f"{path} was not written")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["time", "v(ck0)", "v(ck90)"]:
        raise DcoCurveError(f"{path}: not a time, v(ck0), v(ck90) record")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise DcoCurveError(f"{path}: garbled numbers") from None
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise DcoCurveError(f"{path}: too few, ragged or non-finite rows")
    return data[:, 0], data[:, 1], data[:, 2]


def quarter_lag(t_s, v0, v90, level, t_from_s):
    """Mean delay from each of ck0's rising edges after t_from_s to ck90's next rising edge, as a
    fraction of ck0's mean period there."""
    e0 = dco_curve.rising_edges_s(t_s, v0, level)
    e90 = dco_curve.rising_edges_s(t_s, v90, level)
    e0 = e0[e0 >= t_from_s]
    if e0.size < 3 or e90.size == 0:
        raise TooFewPeriods(f"{max(e0.size - 1, 0)} periods of ck0 after {t_from_s * 1e9:.1f} ns: no phase to check")
    period = (e0[-1] - e0[0]) / (e0.size - 1)
    k = np.searchsorted(e90, e0, side="right")
    ok = k < e90.size
    if np.count_nonzero(ok) < 2:
        raise DcoCurveError("ck90 has too few rising edges after ck0's")
    return float(np.mean(e90[k[ok]] - e0[ok]) / period)


def frequency_hz(t_s, v0, v90, vdd_v, band, t_from_s=None):
    """The settled frequency of ck0 from t_from_s (t_from_for(band) by default); fails unless ck90
    lags ck0 by a quarter period."""
    t_from_s = t_from_for(band) if t_from_s is None else t_from_s
    f = dco_curve.settled_frequency_hz(t_s, v0, vdd_v / 2, t_from_s=t_from_s)
    lag = quarter_lag(t_s, v0, v90, vdd_v / 2, t_from_s)
    if abs(lag - 0.25) > LAG_TOL:
        raise DcoCurveError(f"ck90 lags ck0 by {lag:.3f} of a period, not a quarter: the ring is not in its "
                            f"fundamental mode (band {band})")
    return f


def measure(folder, op_points=(), tran_points=(), name="dco_session"):
    """({(band, code): A} at op_points, {(band, code): Hz} at tran_points), in one ngspice session
    (and one more for any point whose ring was slower than its window was sized for)."""
    folder = Path(folder)
    vdd_v = float(dco_curve.env("SIGNOFF_VDD"))
    op_points = [tuple(map(int, p)) for p in op_points]
    tran_points = [tuple(map(int, p)) for p in tran_points]
    if len(set(tran_points)) != len(tran_points) or len(set(op_points)) != len(op_points):
        raise DcoCurveError("a point is named twice")
    for band, code in op_points + tran_points:
        dco_curve.code_levels(band, code)
    for band, code in tran_points:
        data = folder / f"tran_b{band}_c{code}.dat"
        if data.exists():
            data.unlink()
    stops = {p: tstop_for(p[0]) for p in tran_points}
    log = dco_curve.run(folder, name, deck(vdd_v, op_points, tran_points, stops))
    check_log(folder, name)
    currents = dco_curve.parse_log(log, op_points, tran_points)
    freqs, slow = {}, []
    for band, code in tran_points:
        try:
            freqs[(band, code)] = frequency_hz(*read_wave(folder / f"tran_b{band}_c{code}.dat"), vdd_v, band)
        except TooFewPeriods:
            slow.append((band, code))
    if slow:
        # a ring slower than the band's floor (a fault, a corner never run): once more, a window 3 x as long
        long = {p: float(np.ceil(round((t_from_for(p[0]) + 3 * (stops[p] - t_from_for(p[0])))
                                       / dco_curve.T_STEP_S, 6)) * dco_curve.T_STEP_S) for p in slow}
        log = dco_curve.run(folder, f"{name}_long", deck(vdd_v, (), slow, long))
        check_log(folder, f"{name}_long")
        dco_curve.parse_log(log, (), slow)
        for band, code in slow:
            freqs[(band, code)] = frequency_hz(*read_wave(folder / f"tran_b{band}_c{code}.dat"), vdd_v, band)
    return currents, freqs
