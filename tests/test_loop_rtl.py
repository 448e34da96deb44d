"""model/loop.py held equal to rx_logic word for word on a cold lock, an unlock with a warm relock,
a warm sweep that passes its reach, a warm sweep that steps a band (from band 2 on the ss law,
from band 1 on tt), a cold sweep that reloads from its hint and then from its
mark (doc/logic.md's capture rules), and a STORE from TRACK after one and after four windows.

The model runs a cold lock (typed tt law, long channel, 10 ps RJ); the words it fed its own copy of
the logic are replayed into rx_logic in Icarus (tests/rtl_replay_tb.sv), and band, fine, locked,
the loop's mode, the detector's c and counts, intg's code and the stored code are compared at every
word. Needs
iverilog on PATH: without it the test fails (a check that can't run is no pass)."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import loop, registers

ROOT = Path(__file__).resolve().parent.parent
COLS = (loop.T_BAND, loop.T_BAND_O, loop.T_FINE, loop.T_LOCKED, loop.T_MODE, loop.T_C, loop.T_NTR, loop.T_NODD,
        loop.T_NEERR, loop.T_CODE, loop.T_SB, loop.T_SF, loop.T_SV)
NAMES = ("band", "band_dac", "fine", "locked", "mode", "c", "n_trans", "n_odd", "n_eerr", "code", "stored_band",
         "stored_fine", "stored_valid")


def model_cold_lock(regs, rate_bps=1.25e9, words_after_lock=300):
    link = loop.Link(rate_bps, loop.DcoLaw.typed("tt"), rj_ui_rms=10e-12 * rate_bps, seed=11, channel="long")
    lp = loop.Loop(link, regs)
    link.set_constant(0, 0, 0, 0)           # the samplers read zeros until ACQ (the bench does too)
    t0 = lp.cold_start(t_start_s=400e-9)
    link.set_data()
    lp.trace = []
    t_lock = lp.run_until_locked(t0 + 100e-6)
    assert t_lock is not None, "the model did not lock: no cold lock to compare"
    lp.words(words_after_lock)
    return lp.trace_array()


def locked_then_lost(regs, rate_bps, seed, corner="tt", channel="short"):
    """The model (typed law of the corner) after a cold lock and 200 words locked, then the data lost
    for 400 words (R8's idle pattern, c = +16 a word): TRACK has unlocked to WAIT and holds the code.
    Returns (link, loop)."""
    link = loop.Link(rate_bps, loop.DcoLaw.typed(corner), rj_ui_rms=10e-12 * rate_bps, seed=seed, channel=channel)
    lp = loop.Loop(link, regs)
    link.set_constant(0, 0, 0, 0)
    t0 = lp.cold_start(t_start_s=400e-9)
    link.set_data()
    lp.trace = []
    assert lp.run_until_locked(t0 + 100e-6) is not None, "the model did not lock cold"
    lp.words(200)
    link.set_constant(1, 0, 0, 1)
    lp.words(400)
    assert lp.mode == loop.LM_WAIT, "the lost data did not unlock to WAIT"
    return link, lp


def model_unlock_relock(regs, rate_bps=1.25e9):
    """A cold lock, then the data lost (the samplers read a constant pattern: TRACK unlocks to WAIT
    and holds the code), then data back 1 % faster: WAIT's warm sweep and a relock."""
    link, lp = locked_then_lost(regs, rate_bps, seed=12)
    assert not lp.locked
    link.set_data()
    link.set_ppm(1e4)
    assert lp.run_until_locked(lp.t_s + 100e-6) is not None, "the model did not relock warm"
    lp.words(300)
    return lp.trace_array()


def model_rate_step(regs, rate_bps=1.25e9, ppm=-20000):
    """A cold lock, 200 words held, then the rate stepped by ppm in TRACK: the phase slips, its
    edge errors unlock TRACK (R8) to WAIT, and the warm sweep relocks at the new rate."""
    link = loop.Link(rate_bps, loop.DcoLaw.typed("tt"), rj_ui_rms=10e-12 * rate_bps, seed=13, channel="long")
    lp = loop.Loop(link, regs)
    link.set_constant(0, 0, 0, 0)
    t0 = lp.cold_start(t_start_s=400e-9)
    link.set_data()
    lp.trace = []
    assert lp.run_until_locked(t0 + 100e-6) is not None, "the model did not lock cold"
    lp.words(200)
    link.set_ppm(ppm)
    lp.words(1600)
    return lp.trace_array()


def model_warm_reach(regs, rate_bps=1.25e9, drop_pct=-6.0):
    """A cold lock, the data lost (unlock to WAIT), then data back drop_pct off: WAIT's warm sweep
    from stored + delta passes the reach (stored - delta) unlocked, reloads warm(stored) once, and
    the second sweep runs on past it to the rate."""
    link, lp = locked_then_lost(regs, rate_bps, seed=13)
    stored = lp.stored
    link.set_data()
    link.set_ppm(drop_pct * 1e4)
    lp.run_until_locked(lp.t_s + 60e-6)
    lp.words(100)
    return lp.trace_array(), stored


def jumps(tr):
    """Words of a trace where ACQ's code jumped up in the same band or one above (not a band step
    down, not the wrap from band 0 to band 3, not the PI filter's few codes): (the reach's reloads,
    the retries). A retry replaces the wrap where a pass ends (band 0, code below 0) after a sign of
    the rate, so it jumps from band 0's few lowest codes; a reach's reload jumps from where the
    sweep passed its floor."""
    b, c, m = tr[:, loop.T_BAND].astype(int), tr[:, loop.T_CODE].astype(int), tr[:, loop.T_MODE].astype(int)
    up = (b[1:] * 1024 + c[1:]) - (b[:-1] * 1024 + c[:-1]) > 16
    wrap = (b[:-1] == 0) & (b[1:] == 3)
    acq = up & ~wrap & (m[:-1] == loop.LM_ACQ) & (m[1:] == loop.LM_ACQ)
    retry = (b[:-1] == 0) & (c[:-1] < 8)
    return np.nonzero(acq & ~retry)[0] + 1, np.nonzero(acq & retry)[0] + 1


def reloads(tr):
    """Words of a trace where the reach reloaded warm(base) (jumps less retries)."""
    return jumps(tr)[0]


def test_warm_sweep_reloads_once_at_its_reach():
    regs = loop.default_regs()
    tr, (sb, sf, sv) = model_warm_reach(regs)
    assert sv
    k = reloads(tr)
    assert k.size == 1, f"{k.size} reloads in the warm sweep (one expected)"
    k = int(k[0])
    # where it reloaded: the linear code had just fallen below stored - delta. The reach compares
    # the schedule's registered xl, the code as it was two edges before (doc/logic.md, the table of
    # stages): the code of row k - 2 is below the floor, that of row k - 3 is not.
    xl = lambda i: int(tr[i, loop.T_BAND]) * regs["s"] + int(tr[i, loop.T_CODE]) + regs["b0"]
    floor = registers.warm_floor(sb, sf)
    assert xl(k - 2) < floor <= xl(k - 3), (xl(k - 3), xl(k - 2), floor)
    # to what: warm(stored), the stored code + delta
    delta = registers.warm_delta(sb, sf)
    assert (int(tr[k, loop.T_BAND]), int(tr[k, loop.T_CODE])) == ((sb, sf + delta) if sf + delta <= 1023
                                                                   else (sb + 1, sf + delta - regs["s"] + regs["m"]))
    # a cold lock has no reach: no reload before the unlock
    assert not np.any(tr[:k, loop.T_MODE] == loop.LM_WAIT) or reloads(tr[:np.nonzero(tr[:, loop.T_MODE] == loop.LM_WAIT)[0][0]]).size == 0


def model_cold_hint(regs, rate_bps=1.25e9):
    """A cold sweep with T = 0 (no window is good, so the loop never leaves ACQ): it captures the rate
    and arms the reach from the hint (HINT_RUN words in a row with c >= 0 at r_far, the last verdict
    with odd-length runs enough: REACH 1, r_near). Then the data run 5 % faster, the DCO is below the
    rate: the sweep steps a band (REACH 1 -> 3), passes the hint's floor (2 delta below it) and
    reloads warm(hint) (REACH 2, the retry); passes the floor once more (REACH 0, on at r_far) and at
    the next edge the mark's own reach reloads warm(mark) (REACH 2), from where the loop dwells at the
    new rate. The model runs word by word; the reach's state and the mark are recorded a row a word.
    Returns (trace, hint, per-row (reach, mark band, mark code), loop, regs)."""
    regs = dict(regs, t=0)
    link = loop.Link(rate_bps, loop.DcoLaw.typed("tt"), rj_ui_rms=10e-12 * rate_bps, seed=14, channel="short")
    lp = loop.Loop(link, regs)
    link.set_constant(0, 0, 0, 0)
    lp.cold_start(t_start_s=400e-9)
    link.set_data()
    lp.trace = []
    state = []

    def run_for(t_s):
        t_end = lp.t_s + t_s
        while lp.t_s < t_end:
            lp.words(1)
            state.append((int(lp.ls[loop.L_REACH_ON]), int(lp.ls[loop.L_MARK_B]), int(lp.ls[loop.L_MARK_F])))

    run_for(32e-6)
    assert lp.ls[loop.L_REACH_ON] == 1, "no hint at the capture"
    hint = int(lp.ls[loop.L_REACH_B]), int(lp.ls[loop.L_REACH_F])
    link.set_ppm(5e4)
    run_for(60e-6)
    return lp.trace_array(), hint, np.array(state), lp, regs


def test_cold_sweep_reloads_from_its_hint_then_from_its_mark():
    tr, hint, st, lp, regs = model_cold_hint(loop.default_regs())
    assert len(st) == len(tr)
    reach = st[:, 0]
    xl = lambda i: int(tr[i, loop.T_BAND]) * regs["s"] + int(tr[i, loop.T_CODE]) + regs["b0"]
    k = reloads(tr)
    b = tr[:, loop.T_BAND].astype(int)
    wraps = np.nonzero((b[:-1] == 0) & (b[1:] == 3))[0] + 1
    assert k.size == 2 and wraps.size == 0, (k, wraps)
    # the hint's base: the code the warm codes' unit holds at the hint's edge (row j), of the code
    # three edges before that edge (row j - 4: the schedule's G1 takes the code as it was before its
    # edge; doc/logic.md, the table of stages)
    j = int(np.nonzero(reach == 1)[0][0])
    assert reach[j - 1] == 0
    assert hint == (int(tr[j - 4, loop.T_BAND]), int(tr[j - 4, loop.T_CODE]))
    # a band step while near keeps the reach (REACH 1 from the hint to the floor) and lands S - STEP_LESS
    # codes up (S - STEP_LESS_21 from band 2)
    steps = [i for i in range(j, k[0]) if b[i] == b[i - 1] - 1]
    assert steps and np.all(reach[j:k[0]] == 1), steps
    for i in steps:
        less = loop.STEP_LESS_21 if b[i - 1] == 2 else loop.STEP_LESS
        assert int(tr[i, loop.T_CODE]) - int(tr[i - 1, loop.T_CODE]) in range(regs["s"] - less - 40,
                                                                              regs["s"] - less + 1)
    # the first reload: warm(hint) where the code two edges before fell below hint - 2 delta
    delta = registers.warm_delta(*hint)
    floor2 = hint[0] * regs["s"] + hint[1] + regs["b0"] - loop.HINT_FLOOR_K * delta
    assert (int(tr[k[0], loop.T_BAND]), int(tr[k[0], loop.T_CODE])) == (hint[0], hint[1] + delta)
    assert xl(k[0] - 2) < floor2 <= xl(k[0] - 3), (xl(k[0] - 3), xl(k[0] - 2), floor2)
    assert reach[k[0] - 1] == 1 and reach[k[0]] == 2
    # the retry passes the same floor: REACH 0 (on at r_far), and at the next edge the mark's own reach
    assert reach[k[1] - 1] == 0 and reach[k[1]] == 2 and np.all(reach[k[0]:k[1] - 1] == 2)
    assert xl(k[1] - 3) < floor2
    mb, mf = int(st[k[1] - 1, 1]), int(st[k[1] - 1, 2])
    md = registers.warm_delta(mb, mf)
    assert (int(tr[k[1], loop.T_BAND]), int(tr[k[1], loop.T_CODE])) == (
        (mb, mf + md) if mf + md <= 1023 else (mb + 1, mf + md - regs["s"] + regs["m"]))
    assert xl(k[1] - 2) < mb * regs["s"] + mf + regs["b0"] - 2 * md
    # from warm(mark) the loop dwells at the new rate: REACH 2 to the end, the code within 16 codes
    # over the last 20 us
    assert np.all(reach[k[1]:] == 2)
    last = tr[-int(20e-6 * 1.3125e9 / 16):]
    assert int(last[:, loop.T_BAND].min()) == int(last[:, loop.T_BAND].max())
    assert int(np.ptp(last[:, loop.T_CODE])) <= 16


def model_pass_end_retry(regs, rate_bps=1.125e9):
    """A cold sweep at ff's law with T = 0 (never leaves ACQ) captures 1.125 Gb/s low in band 0 (the
    mark set, then the hint: REACH 1). Then the data run 5 % faster: the DCO is below the rate, the
    hint's floor lies below band 0's bottom, so the sweep reaches the pass's end and, with a mark and
    no retry yet, reloads warm(mark) (REACH 2, RETRY_USED) instead of the wrap, from where it dwells
    at the new rate. Word by word, the reach, the mark and RETRY_USED recorded a row a word.
    Returns (trace, per-row (reach, mark band, mark code, retry used), regs)."""
    regs = dict(regs, t=0)
    link = loop.Link(rate_bps, loop.DcoLaw.typed("ff"), rj_ui_rms=10e-12 * rate_bps, seed=15, channel="short")
    lp = loop.Loop(link, regs)
    link.set_constant(0, 0, 0, 0)
    lp.cold_start(t_start_s=400e-9)
    link.set_data()
    lp.trace = []
    state = []

    def run_for(t_s):
        t_end = lp.t_s + t_s
        while lp.t_s < t_end:
            lp.words(1)
            state.append((int(lp.ls[loop.L_REACH_ON]), int(lp.ls[loop.L_MARK_B]), int(lp.ls[loop.L_MARK_F]),
                          int(lp.ls[loop.L_RETRY_USED])))

    run_for(50e-6)
    link.set_ppm(5e4)
    run_for(50e-6)
    return lp.trace_array(), np.array(state), regs


def test_model_equals_rtl_word_for_word_on_a_pass_end_retry(tmp_path):
    tr, st, regs = model_pass_end_retry(loop.default_regs())
    acq, retry = jumps(tr)
    b = tr[:, loop.T_BAND].astype(int)
    wraps = np.nonzero((b[:-1] == 0) & (b[1:] == 3))[0] + 1
    assert retry.size == 1 and acq.size == 0 and wraps.size == 0, (acq, retry, wraps)
    k = int(retry[0])
    assert st[k - 1, 3] == 0 and st[k, 3] == 1 and st[k, 0] == 2 and st[k - 1, 0] == 1
    mb, mf = int(st[k - 1, 1]), int(st[k - 1, 2])
    md = registers.warm_delta(mb, mf)
    assert (int(tr[k, loop.T_BAND]), int(tr[k, loop.T_CODE])) == (
        (mb, mf + md) if mf + md <= 1023 else (mb + 1, mf + md - regs["s"] + regs["m"]))
    assert np.all(st[k:, 0] == 2)
    assert_rtl_equals_model(tr, regs, tmp_path)


def assert_rtl_equals_model(tr, regs, tmp_path, store_at=None):
    """Replays the model's trace tr through the RTL (store_req high from word store_at on, if given)
    and asserts that every column of NAMES is equal word for word; returns the model's columns."""
    rtl = replay(tr, regs, tmp_path, store_at)
    model = tr[:, COLS]
    for k, name in enumerate(NAMES):
        bad = np.nonzero(model[:, k] != rtl[:, k])[0]
        assert bad.size == 0, (f"{name} differs first at word {bad[0]} of {len(tr)}: model "
                               f"{model[bad[0], k]:.0f}, RTL {rtl[bad[0], k]:.0f}")
    return model


def test_model_equals_rtl_word_for_word_on_a_cold_hint_and_its_reload(tmp_path):
    tr, _, _, _, regs = model_cold_hint(loop.default_regs())
    model = assert_rtl_equals_model(tr, regs, tmp_path)
    assert reloads(tr).size == 2


def replay(tr, regs, folder, store_at=None):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "iverilog/vvp not on PATH: the RTL comparison can't run"
    words = folder / "words.txt"
    with open(words, "w") as fh:
        for row in tr:
            fh.write("%02x %02x %02x %02x\n" % tuple(int(row[k]) for k in (loop.T_DLO, loop.T_ELO, loop.T_DHI, loop.T_EHI)))
    regfile = folder / "regs.txt"
    a = registers.ADDRESS
    with open(regfile, "w") as fh:
        for name, value in (("R", regs["r"]), ("R_FAR", regs["r_far"]), ("GAIN_A", regs["ki_acq"] | regs["kp_acq"] << 4),
                            ("GAIN_T", regs["ki_trk"] | regs["kp_trk"] << 4),
                            ("GAIN_C", regs["ki_cnf"] | regs["kp_cnf"] << 4), ("KW", regs["kw"]),
                            ("N", regs["n"]), ("T", regs["t"]), ("T_U", regs["t_u"]), ("S", regs["s"]),
                            ("M", regs["m"]), ("L", regs["l"]), ("B0", regs["b0"]), ("GX", regs["gx"]), ("T_START", 1),
                            ("T_ACQ", 0xFFFF), ("T_WARM", regs["t_warm"])):
            fh.write(f"{a[name]:x} {value:x}\n")
    sources = [ROOT / "rtl" / "rx_pkg.sv"] + sorted(p for p in (ROOT / "rtl").glob("*.sv") if p.name != "rx_pkg.sv")
    vvp_file = folder / "replay.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(vvp_file), "-s", "rtl_replay_tb", *map(str, sources),
                    str(ROOT / "tests" / "rtl_replay_tb.sv")], check=True, capture_output=True)
    out = folder / "rtl.txt"
    run = subprocess.run([vvp, "-n", str(vvp_file), f"+regs={regfile}", f"+words={words}", f"+n={len(tr)}",
                          f"+out={out}"] + ([] if store_at is None else [f"+store={int(store_at)}"]),
                         capture_output=True, text=True)
    assert run.returncode == 0 and out.exists(), run.stdout[-2000:] + run.stderr[-2000:]
    rows = np.loadtxt(out, ndmin=2)
    assert rows.shape == (len(tr), len(COLS)), f"the RTL wrote {rows.shape} rows, the model {len(tr)}"
    return rows


def test_model_equals_rtl_word_for_word_on_a_cold_lock(tmp_path):
    regs = loop.default_regs()
    tr = model_cold_lock(regs)
    model = assert_rtl_equals_model(tr, regs, tmp_path)
    # the run went through every mode of a cold lock, so the comparison covers them
    assert {1, 2, 3} <= set(model[:, NAMES.index("mode")].astype(int))


def test_model_equals_rtl_word_for_word_on_an_unlock_and_warm_relock(tmp_path):
    regs = loop.default_regs()
    tr = model_unlock_relock(regs)
    model = assert_rtl_equals_model(tr, regs, tmp_path)
    # TRACK, then WAIT (the unlock), then ACQ and TRACK again
    modes = model[:, NAMES.index("mode")].astype(int)
    i_wait = np.nonzero(modes == loop.LM_WAIT)[0]
    assert i_wait.size and np.any(modes[i_wait[-1]:] == loop.LM_TRACK)


def test_model_equals_rtl_word_for_word_on_a_warm_sweep_past_its_reach(tmp_path):
    regs = loop.default_regs()
    tr, _ = model_warm_reach(regs)
    assert_rtl_equals_model(tr, regs, tmp_path)
    assert reloads(tr).size == 1


def model_warm_band_step(regs, corner, rate_bps, drop_pct, seed):
    """A cold lock on the typed law of the corner, 200 words held, the data lost for 400 words (TRACK
    unlocks to WAIT and stores the code), then data back drop_pct off: the warm sweep from just above
    L steps a band down with its reach on. Returns (trace from the data's return, stored code)."""
    link, lp = locked_then_lost(regs, rate_bps, seed, corner=corner, channel="long")
    stored = lp.stored
    k0 = len(lp.trace_array())
    link.set_data()
    link.set_ppm(drop_pct * 1e4)
    assert lp.run_until_locked(lp.t_s + 40e-6) is not None, "the model did not relock warm"
    lp.words(100)
    return lp.trace_array(), k0, stored


@pytest.mark.parametrize("corner, rate_bps, band_from", [("ss", 1.201e9, 2), ("tt", 1.230e9, 1)])
def test_model_equals_rtl_word_for_word_on_a_warm_band_step(tmp_path, corner, rate_bps, band_from):
    """Stored codes 10 to 30 above L, the rate 1 % lower: the warm sweep steps from band_from to the
    band below with its reach on and lands S - STEP_LESS up (S - STEP_LESS_21 from band 2), less at
    most a word's sweep; the RTL is equal word for word from the cold lock to the relock."""
    regs = loop.default_regs()
    tr, k0, (sb, sf, sv) = model_warm_band_step(regs, corner, rate_bps, -1.0, seed=16)
    assert sv and sb == band_from and regs["l"] + 10 <= sf <= regs["l"] + 30, (sb, sf)
    b, c = tr[:, loop.T_BAND].astype(int), tr[:, loop.T_CODE].astype(int)
    steps = [i for i in range(k0 + 1, len(tr)) if b[i] == b[i - 1] - 1]
    assert len(steps) == 1 and b[steps[0] - 1] == band_from, steps
    i = steps[0]
    less = loop.STEP_LESS_21 if band_from == 2 else loop.STEP_LESS
    assert c[i] - c[i - 1] in range(regs["s"] - less - 40, regs["s"] - less + 1), (c[i - 1], c[i])
    assert np.all(tr[i:, loop.T_MODE].astype(int) != loop.LM_WAIT)
    assert tr[-1, loop.T_LOCKED] == 1 and b[-1] == band_from - 1
    assert_rtl_equals_model(tr, regs, tmp_path)


def test_model_equals_rtl_word_for_word_on_a_rate_step_that_slips(tmp_path):
    regs = loop.default_regs()
    tr = model_rate_step(regs)
    model = assert_rtl_equals_model(tr, regs, tmp_path)
    # TRACK unlocked to WAIT on edge errors alone (the window's density and sum were within R8's
    # other bounds), then relocked
    modes = model[:, NAMES.index("mode")].astype(int)
    i_wait = np.nonzero((modes[1:] == loop.LM_WAIT) & (modes[:-1] == loop.LM_TRACK))[0] + 1
    assert i_wait.size, "no unlock from TRACK after the step"
    win = tr[i_wait[0] - 64:i_wait[0]]
    assert win[:, loop.T_NEERR].sum() > 0
    assert abs(win[:, loop.T_C].sum()) <= regs["t_u"]
    assert np.any(modes[i_wait[0]:] == loop.LM_TRACK)


def test_model_equals_rtl_word_for_word_at_gx_30(tmp_path):
    """GX 30: exponent 14 and times 3/4, 16 in all (design review, V4). The exponent is 5 bits through
    the shift arithmetic, so the shifts are those of the model's schedule, not of a wrapped 0: a cold
    sweep's words replayed into the RTL are equal, and the model's registered shifts are k + p - 18."""
    regs = dict(loop.default_regs(), gx=30)
    link = loop.Link(1.25e9, loop.DcoLaw.typed("tt"), rj_ui_rms=10e-12 * 1.25e9, seed=15, channel="long")
    lp = loop.Loop(link, regs)
    link.set_constant(0, 0, 0, 0)
    lp.cold_start(t_start_s=400e-9)
    link.set_data()
    lp.trace = []
    lp.words(3000)
    p = int(lp.ls[loop.L_G2_P])
    assert int(lp.ls[loop.L_G3_SHP]) == regs["kp_acq"] + p - 2 - 16
    assert int(lp.ls[loop.L_G3_SHI]) == regs["ki_acq"] + p - 2 - 16
    tr = lp.trace_array()
    assert len(set(tr[:, loop.T_CODE].astype(int))) > 10, "the sweep did not move"
    assert_rtl_equals_model(tr, regs, tmp_path)


def model_store(regs, words_after_lock, rate_bps=1.25e9):
    """A cold lock (as model_cold_lock), words_after_lock words in TRACK, then store_req high for 8
    words: the STORE edge writes the stored code and freezes the loop (HOLD). Returns (trace, the
    row the store request starts at)."""
    link = loop.Link(rate_bps, loop.DcoLaw.typed("tt"), rj_ui_rms=10e-12 * rate_bps, seed=11, channel="long")
    lp = loop.Loop(link, regs)
    link.set_constant(0, 0, 0, 0)
    t0 = lp.cold_start(t_start_s=400e-9)
    link.set_data()
    lp.trace = []
    assert lp.run_until_locked(t0 + 100e-6) is not None, "the model did not lock: no store to compare"
    lp.words(words_after_lock)
    k = len(lp.trace_array())
    lp.words(8, store_req=1)
    return lp.trace_array(), k


@pytest.mark.parametrize("words_after_lock, windows", [(100, 1), (300, 4)])
def test_model_equals_rtl_word_for_word_on_a_store_from_track(tmp_path, words_after_lock, windows):
    """STORE from TRACK after one complete window writes intg's code at the STORE's edge; after four,
    the mean of the code over the last two, rounded half up (the sums taken from the trace's rows,
    not from the model's registers); the RTL stores the same word for word."""
    regs = loop.default_regs()
    tr, k = model_store(regs, words_after_lock)
    model = assert_rtl_equals_model(tr, regs, tmp_path, store_at=k)
    modes = tr[:, loop.T_MODE].astype(int)
    assert modes[k - 1] == loop.LM_TRACK and modes[k] == loop.LM_HOLD, "the STORE's edge is not row k"
    k_rule, sf_rule, sums = loop.stored_by_rule(tr[:, loop.T_CODE], modes, regs["kw"])
    assert k_rule == k and len(sums) == windows, (k_rule, sums)
    sb, sf, sv = (int(tr[k, c]) for c in (loop.T_SB, loop.T_SF, loop.T_SV))
    assert sv == 1 and sb == int(tr[k - 1, loop.T_BAND]) and sf == sf_rule
    if windows < 2:
        assert sf == int(tr[k - 1, loop.T_CODE])
    else:
        assert abs(sf - (sums[-1] + sums[-2]) / (2 << regs["kw"])) <= 0.5
    assert np.all(model[k:, NAMES.index("stored_fine")] == sf)
