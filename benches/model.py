"""Bench model: the blocks measured at the corner, then the loop model (cold lock, warm relock, JTOL).

Run by signoff as a command bench with every leaf block in `cell`, once a corner: it includes
$SIGNOFF_HEADER and $SIGNOFF_NETLIST in its decks (through benches/dco_curve.py and
benches/pulse.py, the measuring code that dco_range, dac_steps, ctle_eye and the lane use too) and
works in $SIGNOFF_DIR. Benches share no results and write no cache: every figure below comes from
the simulations of this run.

  1. The DCO law: idac10's currents by operating point into dco_core's summing node at a few codes
     of every band, and the ring's frequency by transient at three codes a band, with the lane's
     loads and time step (benches/dco_curve.py); the law is interpolated on current (R6). One more
     transient at a code between them checks the law (dco_law_check_ppm, R6 wants +-500 ppm).
  2. The pulse responses at the samplers' inputs (c2p - c2n) through driver, channel, rx_term and
     both CTLE stages with the samplers as load, at each channel's boost code from
     model/registers.py's BOOST_BY_CHANNEL (benches/pulse.py).
  3. The offset at the samplers: the CTLE chain's, 200 mismatch samples at the corner by operating
     point (benches/ctle_offset.py), with one sampler's +-30 mV budget: offset_budget_mv =
     |mean| + sqrt(30^2 + (3 sigma)^2) mV (the two are independent; the sum keeps the sampler row's
     3-sigma coverage; benches/ctle_offset.py's combined_offset_v says why).
  4. The statistical eye (model/stateye.py) on the long channel: eye_width_30mv_ui with no random
     jitter at the samplers' +-30 mV alone (R11 as written: >= 0.55 UI), eye_width_offset_ui with no
     random jitter at +-offset_budget_mv, and eye_width_1e12_ui at 1e-12 with the nominal jitter at
     +-offset_budget_mv.
  5. The loop (model/loop.py, rx_logic's rules bit for bit, registers from model/registers.py), on
     three kinds of data: PRBS7, PRBS31 and 8b/10b-coded random bytes (model/linecode.py):
     cold_lock_us: the worst time from ACQ's start at band 3, code 1023 (START's wait belongs to
       start-up and is not counted) to `locked`, over every case: PRBS7 at 1.125 to 1.375 Gb/s in
       25 Mb/s steps plus the rates that lock at each band's edges, PRBS31 and 8b/10b at every other
       grid rate (EXTRA_RATES_BPS), each on both channels and both jitter cases (10 ps rms; 1 ps rms
       on the short channel), two seeds each. A lock counts only at the right frequency: after
       `locked` rises the loop runs on and the DCO's mean frequency (its periods over the time they
       took) must be within LOCK_PPM of rate/2 with `locked` held (S1, C2); otherwise the case reads
       the time-out.
     warm_relock_us: the worst time from the wake request (warm START's wait t_warm included, S2)
       to `locked`, after a lock in each band that holds a rate and at band edges, idle, and the
       rate moved +1 % and -1 %, on each of the three patterns.
     warm_relock_low_code_us: the worst time from the wake request to `locked` from stored codes L to
       L + 50 (every code) in every band whose rate there is in range, the rate fallen 1 %
       during the idle, PRBS7, long channel 10 ps and short channel 1 ps, seeds 1 to 3 (project row
       warm_relock_low_code). The stored code is set as a lock or an unlock leaves it, with no first
       lock that could move it: a 1 % fall from codes that close to L may need the band below.
     jtol_20mhz_uipp: an estimate at 1e-12: the largest sinusoidal jitter at 20 MHz for which the
       data samplers, tracking on the model with the nominal jitter, never sample at a phase where
       the statistical eye (long channel, 1.25 Gb/s, offset +-offset_budget_mv, data RJ 10 ps rms) has
       an error probability above 1e-12, and the loop stays locked. The same estimate is printed at
       1, 2, 5, 10, 20 and 50 MHz (JTOL_FREQS_HZ; 20 MHz is the row's figure). The noise and jitter it
       assumes are printed beside it.
  6. R7's figures at 1.125 Gb/s (sweep, band reloads, lock qualification) and P1's line (lock time
     against data RJ for r = 0 and the default r, short channel, 1.125 Gb/s).
  7. The MSB carry. idac10's code step disturbs the ring's phase, most at the 511/512 carry, and
     the loop dithers across it at the rate where its lock code sits there: the carry rate
     2 f(b, 511.5) (two bits a DCO period) of the band b whose carry rate lies in 1.125 to 1.375
     Gb/s (if none, a line says so and the carry cases are not run). The phase lost a unit cell
     turned on is measured in this run at that band by benches/dac_code_step.py (511 -> 512 and
     512 -> 511; the step with the largest |loss| / units_on, signed) and put in the link
     (model/loop.py's dac_step_loss_s_per_unit). At the carry rate, with that loss: the cold cases
     (PRBS7, both channels and both jitter cases, counted in cold_lock_us); JTOL at 20 MHz as above
     but with the statistical eye built at the carry rate, printed as jtol_20mhz_carry_uipp (the
     project's row jtol_20mhz_carry; jtol_20mhz_uipp stays the 1.25 Gb/s figure); and tracking with no SJ, the
     data samplers' phases over CARRY_TRACK_S after lock against that eye: carry_track_error_prob
     (the error probability of each data sample's phase bin, averaged over the samples) and
     carry_track_phase_bins (bins of N_PHASE visited).
Progress lines are flushed; the bench ends on its figures and exits non-zero when a simulation
fails or a figure can't be made.
"""

import math
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop, registers, stateye  # noqa: E402

RATE_LO_BPS, RATE_HI_BPS, RATE_STEP_BPS = 1.125e9, 1.375e9, 25e6
RATE_NOM_BPS = 1.25e9
RJ_NOM_S, RJ_LOW_S = 10e-12, 1e-12
JITTER_CASES = (("long", RJ_NOM_S), ("short", RJ_NOM_S), ("short", RJ_LOW_S))
SEEDS = (1, 2)
PATTERNS = ("prbs7", "prbs31", "8b10b")   # the data of the cold and warm cases (model/linecode.py)
EXTRA_RATES_BPS = (1.125e9, 1.175e9, 1.225e9, 1.275e9, 1.325e9, 1.375e9)   # PRBS31 and 8b/10b: every
                                  # other grid rate (PRBS7 takes the whole grid and the band edges)
OFFSET_V = 0.030                  # the samplers' untrimmed offset budget alone (+-30 mV, row sampler_offset)
BER = 1e-12
LOCK_PPM = 1000                   # a right lock: mean DCO frequency within this of rate/2
HOLD_AFTER_LOCK_S = 4e-6          # the run after `locked` that judges the lock
T_START_MODEL_S = 400e-9          # START's wait in the model's cold start (not counted)
T_LIMIT_S = 102.4e-6              # a cold or warm lock not made by then reads this (t_acq's default)
DRIFT_PCT = (+1.0, -1.0)
LOW_SPAN, LOW_STRIDE = 50, 1      # warm relock from stored codes L to L + LOW_SPAN, every LOW_STRIDE-th code
LOW_DRIFT_PCT = -1.0              # the rate falls: the relock may need the band below
LOW_JITTER = (("long", RJ_NOM_S), ("short", RJ_LOW_S))
LOW_SEEDS = (1, 2, 3)
T_IDLE_S = 2e-6                   # the idle time before a wake (the DCO stopped, data running)
SJ_HZ = 20e6
JTOL_FREQS_HZ = (1e6, 2e6, 5e6, 10e6, 20e6, 50e6)
N_PHASE = 128
DCO_TRAN_CODES = (0, 512, 1023)   # transients a band
DCO_CHECK = (1, 256)              # the law's check: a transient at a code between the others
DAC_OP_CODES = (0, 511, 512, 1023)   # operating points a band: the ends and the MSB carry
CARRY_STEPS = ((511, 512), (512, 511))   # the code steps across the MSB carry whose phase loss is measured
CARRY_JOBS = 2                    # their transients, two ngspice sessions at a time
CARRY_TRACK_S = 20e-6             # the tracking run at the carry rate after lock (no SJ)
LAW_JOBS = 4                      # the law's 13 transients run 4 sessions at a time (one ngspice thread each):
                                  # the lane and model benches wait on the law, at the head of CI's longest path


class ModelBenchError(RuntimeError):
    """The bench can't make its figures."""


def say(text):
    print(text, flush=True)


def figure(name, value, unit=""):
    if value is None or not np.isfinite(value):
        raise ModelBenchError(f"{name}: no value")
    say(f"{name} = {value:.6g}" + (f"   # {unit}" if unit else ""))


# --- 1. The DCO law ---------------------------------------------------------------------------------


def measure_law(folder):
    """DcoLaw from the corner's netlist: DAC currents at DAC_OP_CODES in every band, frequencies at
    DCO_TRAN_CODES in every band, and a check transient (returned with its error in ppm)."""
    from benches import dco_curve
    ops = [(b, c) for b in range(4) for c in DAC_OP_CODES]
    trans = [(b, c) for b in range(4) for c in DCO_TRAN_CODES] + [DCO_CHECK]
    currents, freqs = dco_curve.measure(Path(folder), ops, trans, name="model_dco", jobs=LAW_JOBS)
    table = {b: (np.array(DCO_TRAN_CODES), np.array([freqs[(b, c)] for c in DCO_TRAN_CODES])) for b in range(4)}
    dac = {b: (np.array(DAC_OP_CODES), np.array([currents[(b, c)] for c in DAC_OP_CODES])) for b in range(4)}
    law = loop.DcoLaw(table, dac_currents=dac, name=f"{os.environ.get('SIGNOFF_CORNER', '?')} (this run)",
                      run="benches/dco_curve.py in this run")
    check_ppm = (law.f_hz(*DCO_CHECK) / freqs[DCO_CHECK] - 1) * 1e6
    return law, check_ppm


# --- 2. The pulse responses -----------------------------------------------------------------------


def measure_pulses(folder):
    """{channel: (t_s, p, v_base, step Response)} at 1.25 Gb/s, each channel at its boost code.

    benches/pulse.py gives s(t), the response to a step of the driver from 0 V differential to the
    ones' level (bits a_k = +-1 give v = sum_k (a_k - a_(k-1)) s(t - k UI)). The model's step runs
    from the zeros' level to the ones' (2 s) and its pulse is a 1 among 0s against the zeros'
    level (2 h, h(t) = s(t) - s(t - UI)): p's baseline is 0."""
    from benches import pulse
    out = {}
    ui = 1 / RATE_NOM_BPS
    for channel in ("long", "short"):
        boost = registers.BOOST_BY_CHANNEL[channel]
        step = pulse.step_response(Path(folder) / f"pulse_{channel}", channel, RATE_NOM_BPS, boost)
        t, h = pulse.pulse_from_step(step.t_s, step.v, ui)
        resp = loop.Response(float(step.t_s[1] - step.t_s[0]), 2 * np.asarray(step.v),
                             name=f"{channel}, boost {boost} (this run)")
        out[channel] = (np.asarray(t), 2 * np.asarray(h), 0.0, resp)
        say(f"# pulse {channel}: boost {boost}, ones' level {step.dc_v * 1e3:.1f} mV against 0 V differential, "
            f"delay {step.delay_s * 1e12:.0f} ps, step run {step.cpu_s:.0f} CPU s")
    return out


def responses(pulses):
    """The step responses (rate-free) for the link."""
    out = {}
    for ch, val in pulses.items():
        if len(val) == 4:
            out[ch] = val[3]
        else:
            t, v, base = val
            out[ch] = loop.Response.from_pulse(t, v, 1 / RATE_NOM_BPS, v_base=base, name=f"{ch}")
    return out


# --- 4. The loop's cases -----------------------------------------------------------------------------


def lock_is_right(lp, rate_bps):
    """Run on HOLD_AFTER_LOCK_S after `locked`: (right, mean frequency error in ppm). Right: locked
    held throughout and the mean DCO frequency within LOCK_PPM of the data's rate/2. The mean
    frequency is the ring's periods over the time they took (8 a word), so that it counts what moves
    the ring's edges besides its code: the DAC's code-step phase loss, jitter and supply pushing."""
    n0 = sum(len(a) for a in lp.trace)
    if n0 == 0:
        raise ModelBenchError("lock_is_right: no word run before the lock")
    t_lock = float(lp.trace_array()[n0 - 1, loop.T_TIME])       # the end of the word that raised locked
    lp.hold(HOLD_AFTER_LOCK_S)
    tr = lp.trace_array()[n0:]
    held = bool(np.all(tr[:, loop.T_LOCKED] == 1))
    f_mean = 8.0 * len(tr) / (float(tr[-1, loop.T_TIME]) - t_lock)
    err_ppm = (f_mean / (lp.link.rate_now_bps() / 2) - 1) * 1e6
    return held and abs(err_ppm) <= LOCK_PPM, err_ppm


def phases(tr, t0):
    """R7's split of a cold lock: ACQ start to the first CONFIRM (sweep), the band steps taken,
    the wraps (band 0 to band 3 at code 1023: a new pass from the top) and the other reloads
    upward across a band (a reach's or the pass-end retry's warm code), first CONFIRM to `locked`
    (qualification and any return to ACQ)."""
    mode = tr[:, loop.T_MODE]
    band = tr[:, loop.T_BAND]
    code = tr[:, loop.T_CODE]
    conf = np.nonzero(mode == loop.LM_CONFIRM)[0]
    t_conf = tr[conf[0], loop.T_TIME] if conf.size else np.nan
    steps = np.diff(band)
    wrap = (band[:-1] == 0) & (band[1:] == loop.BAND_TOP) & (code[1:] == loop.FINE_MAX)
    return {"sweep_us": (t_conf - t0) * 1e6, "band_steps": int(np.count_nonzero(steps < 0)),
            "wraps": int(np.count_nonzero(wrap)), "reloads_up": int(np.count_nonzero((steps > 0) & ~wrap))}


def cold_lock_case(law, resp, rate_bps, rj_s, seed, regs=None, keep=False, pattern="prbs7", dac_loss_s=0.0):
    """One cold lock on data `pattern`: dict(t_us, right, err_ppm, ...); t_us is T_LIMIT_S's when
    no right lock. dac_loss_s: the phase a DAC code step loses a unit turned on (the link's)."""
    link = loop.Link(rate_bps, law, rj_ui_rms=rj_s * rate_bps, seed=seed, response=resp, pattern=pattern,
                     dac_step_loss_s_per_unit=dac_loss_s)
    lp = loop.Loop(link, regs)
    t0 = lp.cold_start(t_start_s=T_START_MODEL_S)
    t_lock = lp.run_until_locked(t0 + T_LIMIT_S)
    out = {"rate": rate_bps, "rj_ps": rj_s * 1e12, "seed": seed, "right": False, "err_ppm": np.nan,
           "t_us": T_LIMIT_S * 1e6, "band": lp.band, "code": lp.code, "pattern": pattern}
    tr = lp.trace_array()
    out.update(phases(tr, t0))
    if t_lock is not None:
        out["t_lock_us"] = (t_lock - t0) * 1e6
        out["qualify_us"] = out["t_lock_us"] - out["sweep_us"]
        out["band"], out["code"] = lp.band, lp.code
        right, err = lock_is_right(lp, rate_bps)
        out["right"], out["err_ppm"] = right, err
        if right:
            out["t_us"] = out["t_lock_us"]
    if keep:
        out["loop"] = lp
    return out


def band_edge_rates(law, regs):
    """Rates whose lock sits at a band's edges: just above the low-water mark L and just below
    code 1023, in every band, where the rate is in range."""
    rates = []
    for band in range(4):
        for code in (regs["l"] + 4, 1019):
            r = 2 * law.f_hz(band, code)
            if RATE_LO_BPS <= r <= RATE_HI_BPS:
                rates.append(r)
    return sorted(rates)


def cold_rates(law, regs, pattern="prbs7"):
    """(rate, kind) of the cold cases: PRBS7 the whole grid and the band edges, the other patterns
    EXTRA_RATES_BPS."""
    if pattern != "prbs7":
        return [(r, "grid") for r in EXTRA_RATES_BPS]
    grid = list(np.arange(RATE_LO_BPS, RATE_HI_BPS + 1, RATE_STEP_BPS))
    return [(r, "grid") for r in grid] + [(r, "band edge") for r in band_edge_rates(law, regs)]


def warm_relock_case(law, resp, rate_bps, rj_s, band, code, drift_pct, seed, regs=None, pattern="prbs7"):
    """Lock warm from a stored code (band, code) near the rate, idle T_IDLE_S while the rate moves
    by drift_pct, then wake: dict(t_us from the wake request to `locked`, right, ...)."""
    link = loop.Link(rate_bps, law, rj_ui_rms=rj_s * rate_bps, seed=seed, response=resp, pattern=pattern)
    lp = loop.Loop(link, regs)
    # the stored code as a lock in that band leaves it (S4: stored is intg's code)
    lp.ls[loop.L_SB], lp.ls[loop.L_SF], lp.ls[loop.L_SV] = band, code, 1
    lp.ls[loop.L_MODE] = loop.LM_HOLD
    out = {"rate": rate_bps, "rj_ps": rj_s * 1e12, "drift_pct": drift_pct, "band0": band, "code0": code,
           "seed": seed, "right": False, "t_us": T_LIMIT_S * 1e6, "pattern": pattern}
    lp.wake(warm=True)
    if lp.run_until_locked(lp.t_s + T_LIMIT_S) is None:
        out["stage"] = "first lock"
        return out
    right, _ = lock_is_right(lp, rate_bps)
    if not right:
        out["stage"] = "first lock wrong"
        return out
    out["stored"] = lp.ls[loop.L_BAND], lp.code
    lp.go_idle(T_IDLE_S)
    link.set_ppm(drift_pct * 1e4)
    t_wake = lp.wake(warm=True)
    t_lock = lp.run_until_locked(t_wake + T_LIMIT_S)
    if t_lock is None:
        out["stage"] = "relock"
        return out
    out["t_lock_us"] = (t_lock - t_wake) * 1e6
    right, err = lock_is_right(lp, rate_bps * (1 + drift_pct / 100))
    out["right"], out["err_ppm"] = right, err
    out["band"], out["code"] = lp.band, lp.code
    if right:
        out["t_us"] = out["t_lock_us"]
    return out


def warm_cases(law, regs):
    """(rate, band, code) of stored codes: the middle of every band's use at three rates, and the
    band edges (just above L, just below 1023), wherever the rate is in range."""
    cases = []
    tab = law.table_hz()
    for band in range(4):
        for code in (regs["l"] + 4, 300, 600, 1019):
            rate = 2 * tab[band, code]
            if RATE_LO_BPS <= rate <= RATE_HI_BPS:
                cases.append((rate, band, code))
    return cases


def low_code_cases(law, regs):
    """(rate, band, code): stored codes L to L + LOW_SPAN, every LOW_STRIDE-th, in every band, at the
    rate whose lock sits there (twice the DCO's frequency), where that rate is in range."""
    tab = law.table_hz()
    cases = []
    for band in range(4):
        for code in range(regs["l"], regs["l"] + LOW_SPAN + 1, LOW_STRIDE):
            rate = 2 * tab[band, code]
            if RATE_LO_BPS <= rate <= RATE_HI_BPS:
                cases.append((rate, band, code))
    return cases


def warm_from_stored_case(law, resp, rate_bps, rj_s, band, code, drift_pct, seed, regs=None):
    """A warm wake from the stored code (band, code), set as a STORE or an unlock writes it, after an
    idle of T_IDLE_S in which the rate moved by drift_pct: dict(t_us from the wake request to `locked`
    at the right frequency, else the time-out; right, band and code of the lock)."""
    if not (0 <= int(band) < loop.N_BANDS and 0 <= int(code) < loop.N_FINE):
        raise ModelBenchError(f"no stored code band {band} code {code}")
    link = loop.Link(rate_bps, law, rj_ui_rms=rj_s * rate_bps, seed=seed, response=resp)
    lp = loop.Loop(link, regs)
    lp.ls[loop.L_SB], lp.ls[loop.L_SF], lp.ls[loop.L_SV] = band, code, 1
    out = {"rate": rate_bps, "rj_ps": rj_s * 1e12, "drift_pct": drift_pct, "band0": band, "code0": code,
           "seed": seed, "right": False, "t_us": T_LIMIT_S * 1e6}
    lp.go_idle(T_IDLE_S)
    link.set_ppm(drift_pct * 1e4)
    t_wake = lp.wake(warm=True)
    t_lock = lp.run_until_locked(t_wake + T_LIMIT_S)
    if t_lock is None:
        return out
    out["t_lock_us"] = (t_lock - t_wake) * 1e6
    right, err = lock_is_right(lp, rate_bps * (1 + drift_pct / 100))
    out["right"], out["err_ppm"] = right, err
    out["band"], out["code"] = lp.band, lp.code
    if right:
        out["t_us"] = out["t_lock_us"]
    return out


# --- JTOL ----------------------------------------------------------------------------------------------


def phase_ref_s(resp_record_t0_s, eye):
    """The offset between the link's bit edges and the eye's phase origin (see loop.Link.track_phase)."""
    return eye.t0_s - resp_record_t0_s


def jtol_case(law, resp, eye, t_rec0_s, rate_bps, rj_s, sj_hz, sj_uipp, seed, regs=None, t_run_s=None, *,
              offset_v, dac_loss_s=0.0):
    """True when the loop, locked and then under SJ of sj_uipp at sj_hz, stays locked and its data
    samplers visit only phases where the eye's error probability (RJ, offset +-offset_v) is at most BER.
    The eye must be built at rate_bps (eye_at); dac_loss_s: the link's DAC code-step loss a unit."""
    check_eye_rate(eye, rate_bps)
    link = loop.Link(rate_bps, law, rj_ui_rms=rj_s * rate_bps, seed=seed, response=resp,
                     dac_step_loss_s_per_unit=dac_loss_s)
    lp = loop.Loop(link, regs)
    t0 = lp.cold_start(t_start_s=T_START_MODEL_S)
    if lp.run_until_locked(t0 + T_LIMIT_S) is None:
        say(f"# JTOL: no lock at {rate_bps / 1e9:.4g} Gb/s before the jitter: the tolerance reads 0")
        return False, 1.0
    lp.hold(2e-6)
    link.set_sj(sj_uipp, sj_hz)
    lp.hold(1e-6)                               # the loop settles on the jitter
    link.track_phase(N_PHASE, eye.t0_s - t_rec0_s)
    n0 = sum(len(a) for a in lp.trace)
    lp.hold(t_run_s or max(10e-6, 20 / sj_hz))
    tr = lp.trace_array()[n0:]
    held = bool(np.all(tr[:, loop.T_LOCKED] == 1))
    visited = link.phase_hist() > 0
    _, p = eye.bathtub(offset_v, rj_s * rate_bps)
    worst = float(np.max(p[visited])) if visited.any() else 1.0
    return held and worst <= BER, worst


def jtol_uipp(law, resp, eye, t_rec0_s, rate_bps, rj_s, sj_hz, seed=1, regs=None, hi=None, *, offset_v,
              dac_loss_s=0.0):
    """Bisection on the SJ amplitude (UIpp) between 0 and hi: the largest that passes, 0.01 UIpp."""
    kw = dict(offset_v=offset_v, dac_loss_s=dac_loss_s)
    ok0, _ = jtol_case(law, resp, eye, t_rec0_s, rate_bps, rj_s, sj_hz, 0.0, seed, regs, **kw)
    if not ok0:
        return 0.0
    lo, hi = 0.0, hi if hi is not None else max(1.0, 2e7 / sj_hz)
    while jtol_case(law, resp, eye, t_rec0_s, rate_bps, rj_s, sj_hz, hi, seed, regs, **kw)[0] and hi < 200:
        lo, hi = hi, 2 * hi
    while hi - lo > 0.01:
        mid = 0.5 * (lo + hi)
        if jtol_case(law, resp, eye, t_rec0_s, rate_bps, rj_s, sj_hz, mid, seed, regs, **kw)[0]:
            lo = mid
        else:
            hi = mid
    return lo


# --- The MSB carry -------------------------------------------------------------------------------------


def check_eye_rate(eye, rate_bps):
    """An eye built at another rate than the link's fails (its UI must be the link's)."""
    if not (rate_bps > 0 and abs(eye.ui_s * rate_bps - 1.0) < 1e-9):
        raise ModelBenchError(f"the eye is built at {1 / eye.ui_s / 1e9:.4f} Gb/s, the link runs at "
                              f"{rate_bps / 1e9:.4f} Gb/s")


def eye_at(resp, t_rec0_s, rate_bps, name=""):
    """The statistical eye at rate_bps from the (rate-free) step response: the pulse of one UI at that
    rate, p(t) = s(t) - s(t - UI), on the step's grid from t_rec0_s (the pulse record's start, so that
    the eye's t0 and the link's phase reference agree as at 1.25 Gb/s)."""
    if not rate_bps > 0:
        raise ModelBenchError(f"no eye at {rate_bps} b/s")
    t = t_rec0_s + resp.dt_s * np.arange(resp.step_v.size)
    ui = 1.0 / rate_bps
    p = resp.step_v - np.interp(t - ui, t, resp.step_v, left=0.0)
    return stateye.StatEye(t, p, ui, v_base=0.0, n_phase=N_PHASE, name=name)


def carry_rates(law):
    """[(band, rate)] of the bands whose MSB carry's rate lies in RATE_LO_BPS..RATE_HI_BPS: rate =
    2 f(b, 511.5) (two bits a DCO period), f at 511.5 halfway between codes 511 and 512."""
    out = []
    for band in range(loop.N_BANDS):
        rate = law.f_hz(band, 511) + law.f_hz(band, 512)
        if RATE_LO_BPS <= rate <= RATE_HI_BPS:
            out.append((band, rate))
    return out


def measure_carry_loss(folder, band, lib=None):
    """The code steps across the MSB carry at `band` by transients of this run's netlist
    (benches/dac_code_step.py, or lib with its API): ({(old, new): phase lost in s}, the loss a unit
    turned on in s, signed: the step with the largest |loss| / units_on). Any failure raises."""
    if lib is None:
        from benches import dac_code_step as lib
    Path(folder).mkdir(parents=True, exist_ok=True)
    try:
        losses = lib.measure(Path(folder), band, steps=CARRY_STEPS, jobs=CARRY_JOBS)
        a = lib.loss_per_unit_s(losses)
    except Exception as err:   # the code-step bench's own error, verbatim
        raise ModelBenchError(f"the code-step bench (benches/dac_code_step.py) failed at band {band}: "
                              f"{type(err).__name__}: {err}") from err
    if not isinstance(losses, dict) or any(s not in losses for s in CARRY_STEPS):
        raise ModelBenchError(f"the code-step bench gave {losses!r}, not a loss for each of {CARRY_STEPS}")
    if not all(math.isfinite(float(losses[s])) for s in CARRY_STEPS) or not math.isfinite(float(a)):
        raise ModelBenchError(f"the code-step bench gave a non-finite loss: {losses!r}, {a!r} a unit")
    per_unit = [float(losses[s]) / loop.units_on(*s) for s in CARRY_STEPS]
    if not any(abs(float(a) - x) <= 1e-9 * abs(x) + 1e-24 for x in per_unit):
        raise ModelBenchError(f"the loss a unit {a!r} is none of the steps' loss over units on {per_unit}")
    return {s: float(losses[s]) for s in CARRY_STEPS}, float(a)


def carry_track(law, resp, eye, t_rec0_s, rate_bps, rj_s, seed, regs=None, t_run_s=CARRY_TRACK_S, *, offset_v,
                dac_loss_s):
    """Cold lock at rate_bps with the DAC's code-step loss, then t_run_s of tracking with no SJ: the data
    samplers' phases (N_PHASE bins of a UI) against the eye at that rate (RJ, offset +-offset_v).
    dict(locked, held, error_prob: the eye's error probability of each sample's phase bin averaged over
    the samples (1.0 with no lock), bins: bins visited, worst: the largest over the visited bins,
    samples, code_steps and carry_steps: fine-code changes and those across the MSB carry (bit 9), link)."""
    check_eye_rate(eye, rate_bps)
    link = loop.Link(rate_bps, law, rj_ui_rms=rj_s * rate_bps, seed=seed, response=resp,
                     dac_step_loss_s_per_unit=dac_loss_s)
    lp = loop.Loop(link, regs)
    t0 = lp.cold_start(t_start_s=T_START_MODEL_S)
    out = {"locked": False, "held": False, "error_prob": 1.0, "bins": 0, "worst": 1.0, "samples": 0,
           "code_steps": 0, "carry_steps": 0, "link": link}
    if lp.run_until_locked(t0 + T_LIMIT_S) is None:
        return out
    lp.hold(2e-6)
    link.track_phase(N_PHASE, eye.t0_s - t_rec0_s)
    n0 = sum(len(a) for a in lp.trace)
    lp.hold(t_run_s)
    tr = lp.trace_array()[n0:]
    fine = tr[:, loop.T_FINE].astype(np.int64)
    h = link.phase_hist()
    _, p = eye.bathtub(offset_v, rj_s * rate_bps)
    if h.sum() <= 0:
        raise ModelBenchError("the carry's tracking run counted no data samples")
    out.update(locked=True, held=bool(np.all(tr[:, loop.T_LOCKED] == 1)), error_prob=float(np.sum(h * p) / h.sum()),
               bins=int(np.count_nonzero(h)), worst=float(np.max(p[h > 0])), samples=int(h.sum()),
               code_steps=int(np.count_nonzero(np.diff(fine))),
               carry_steps=int(np.count_nonzero((fine[1:] ^ fine[:-1]) & 512)))
    return out


def run_carry(law, res, t_rec0_s, regs_d, carry, *, offset_v, seed=1):
    """At a carry (dict band, rate, loss_s_per_unit): JTOL at SJ_HZ and the tracking run, both on the long
    channel with the nominal jitter and the eye built at the carry rate; fills carry's jtol_uipp and track."""
    rate, a = carry["rate"], carry["loss_s_per_unit"]
    eye_c = eye_at(res["long"], t_rec0_s, rate, name=f"long at {rate / 1e9:.4f} Gb/s")
    t_begin = time.process_time()
    carry["jtol_uipp"] = jtol_uipp(law, res["long"], eye_c, t_rec0_s, rate, RJ_NOM_S, SJ_HZ, seed, regs_d,
                                   offset_v=offset_v, dac_loss_s=a)
    say(f"# carry JTOL at {SJ_HZ / 1e6:g} MHz, {rate / 1e9:.4f} Gb/s (band {carry['band']}), DAC loss "
        f"{a * 1e15:+.1f} fs a unit: {carry['jtol_uipp']:.3f} UIpp; {time.process_time() - t_begin:.0f} CPU s")
    t_begin = time.process_time()
    tk = carry_track(law, res["long"], eye_c, t_rec0_s, rate, RJ_NOM_S, seed, regs_d, offset_v=offset_v,
                     dac_loss_s=a)
    carry["track"] = tk
    say(f"# carry tracking, {CARRY_TRACK_S * 1e6:.0f} us after lock, no SJ: " + (
        "NO LOCK" if not tk["locked"] else
        f"{tk['samples']} data samples in {tk['bins']} of {N_PHASE} phase bins, mean error probability "
        f"{tk['error_prob']:.3g} (worst visited bin {tk['worst']:.3g}), {tk['code_steps']} code steps, "
        f"{tk['carry_steps']} across the carry, locked {'held' if tk['held'] else 'LOST'}")
        + f"; {time.process_time() - t_begin:.0f} CPU s")
    return carry


# --- The bench --------------------------------------------------------------------------------------


def run_model(law, pulses, regs=None, corner="?", quick=False, *, offset_v, carry=()):
    """Everything after the simulations: prints the figures and returns them. offset_v: the offset
    bound at the samplers (the CTLE's with the samplers', benches/ctle_offset.py). carry: dicts (band,
    rate, loss_s_per_unit) of the MSB carries in range (carry_rates, measure_carry_loss): their cold
    cases join the others, and each gets its JTOL and tracking run (figs["carry"], run_carry)."""
    regs_d = loop.default_regs()
    regs_d.update(regs or {})
    res = responses(pulses)
    t_l, v_l, base_l = pulses["long"][:3]
    eye = stateye.StatEye(t_l, v_l, 1 / RATE_NOM_BPS, v_base=base_l, n_phase=N_PHASE, name="long")
    t_s, v_s, base_s = pulses["short"][:3]
    eye_s = stateye.StatEye(t_s, v_s, 1 / RATE_NOM_BPS, v_base=base_s, n_phase=N_PHASE, name="short")
    figs = {}
    figs["eye_width_30mv_ui"] = eye.eye_width_ui(OFFSET_V, 0.0)
    figs["eye_width_30mv_short_ui"] = eye_s.eye_width_ui(OFFSET_V, 0.0)
    figs["eye_width_offset_ui"] = eye.eye_width_ui(offset_v, 0.0)
    figs["eye_width_1e12_ui"] = eye.eye_width_ui(offset_v, RJ_NOM_S * RATE_NOM_BPS, BER)
    say(f"# statistical eye, long channel, 1.25 Gb/s: {figs['eye_width_30mv_ui']:.3f} UI with no RJ at the "
        f"samplers' +-{OFFSET_V * 1e3:.0f} mV alone (short channel {figs['eye_width_30mv_short_ui']:.3f} UI); at "
        f"+-{offset_v * 1e3:.1f} mV (CTLE and sampler) {figs['eye_width_offset_ui']:.3f} UI with no RJ, "
        f"{figs['eye_width_1e12_ui']:.3f} UI at 1e-12 with {RJ_NOM_S * 1e12:.0f} ps rms")
    say("# registers: " + ", ".join(f"{k} {v}" for k, v in regs_d.items()))
    say(f"# DCO law: {law.name}; band 0 code 0 {law.f_hz(0, 0) / 1e6:.1f} MHz, band 3 code 1023 "
        f"{law.f_hz(3, 1023) / 1e6:.1f} MHz")

    # cold lock, on each pattern
    t_begin = time.process_time()
    rows = []
    for pattern in PATTERNS:
        for rate, kind in cold_rates(law, regs_d, pattern):
            for channel, rj in JITTER_CASES:
                for seed in (SEEDS[:1] if quick else SEEDS):
                    c = cold_lock_case(law, res[channel], rate, rj, seed, regs_d, pattern=pattern)
                    c.update(channel=channel, kind=kind)
                    rows.append(c)
            say(f"# cold {pattern} {rate / 1e9:.4f} Gb/s ({kind}): " + ", ".join(
                f"{c['channel']} {c['rj_ps']:.0f} ps {'%.1f us' % c['t_us'] if c['right'] else 'NO LOCK (%s)' % _why(c)}"
                for c in rows if c["rate"] == rate and c["pattern"] == pattern and c["kind"] == kind))
    # the MSB carry's rate, PRBS7, with the DAC's code-step loss in the link
    for cy in carry:
        for channel, rj in JITTER_CASES:
            for seed in (SEEDS[:1] if quick else SEEDS):
                c = cold_lock_case(law, res[channel], cy["rate"], rj, seed, regs_d, pattern="prbs7",
                                   dac_loss_s=cy["loss_s_per_unit"])
                c.update(channel=channel, kind="carry")
                rows.append(c)
        say(f"# cold prbs7 {cy['rate'] / 1e9:.4f} Gb/s (band {cy['band']}'s MSB carry, DAC loss "
            f"{cy['loss_s_per_unit'] * 1e15:+.1f} fs a unit): " + ", ".join(
                f"{c['channel']} {c['rj_ps']:.0f} ps {'%.1f us' % c['t_us'] if c['right'] else 'NO LOCK (%s)' % _why(c)}"
                f" (code {c['code']}, the law there {(law.f_hz(c['band'], c['code']) / (cy['rate'] / 2) - 1) * 1e6:+.0f} ppm)"
                for c in rows if c["kind"] == "carry" and c["rate"] == cy["rate"]))
    worst = worst_case(rows)
    figs["cold_lock_us"] = worst["t_us"]
    figs["cold_lock_cases"] = len(rows)
    figs["cold_lock_misses"] = sum(not c["right"] for c in rows)
    figs["cold_lock_wraps"] = sum(c["wraps"] for c in rows)
    say("# cold lock: from ACQ's start at band 3, code 1023 to `locked` (START's wait belongs to start-up and "
        "is not counted); a lock counts only at the right frequency; the worst over PRBS7 (the grid and the "
        "band edges), PRBS31 and 8b/10b (" + ", ".join(f"{r / 1e9:g}" for r in EXTRA_RATES_BPS) + " Gb/s)")
    for pattern in PATTERNS:
        pr = [c for c in rows if c["pattern"] == pattern]
        w = worst_case(pr)
        say(f"# cold lock {pattern}: {len(pr)} cases, {sum(not c['right'] for c in pr)} without a right lock, "
            f"{sum(c['wraps'] for c in pr)} wraps; worst {w['t_us']:.1f} us ({w['rate'] / 1e9:.4f} Gb/s, "
            f"{w['channel']}, {w['rj_ps']:.0f} ps, seed {w['seed']})")
    say(f"# cold lock worst: {worst['pattern']}, {worst['rate'] / 1e9:.4f} Gb/s, {worst['channel']}, "
        f"{worst['rj_ps']:.0f} ps, seed {worst['seed']}: {worst['t_us']:.1f} us (sweep {worst['sweep_us']:.1f} us, "
        f"{worst['band_steps']} band steps, {worst['wraps']} wraps); {len(rows)} cases in "
        f"{time.process_time() - t_begin:.0f} CPU s")

    # R7 at 1.125 Gb/s
    r7 = [c for c in rows if c["rate"] == RATE_LO_BPS and c["pattern"] == "prbs7"]
    w7 = max(r7, key=lambda c: c["t_us"])
    word_s = 8 / (RATE_LO_BPS / 2)
    # the sweep at the lock's code, with the gain schedule's factor G there (doc/logic.md)
    g_mul, g_sh = loop._schedule(w7["band"], w7["code"] << loop.W_FRAC, regs_d["s"], regs_d["b0"], regs_d["gx"],
                                 regs_d["ki_acq"])
    s_codes = (regs_d.get("r_far") or regs_d["r"]) * g_mul * 2.0 ** (g_sh - 10)    # the far sweep's rate
    figs["r7_sweep_us"] = w7["sweep_us"] if np.isfinite(w7["sweep_us"]) else T_LIMIT_S * 1e6   # never qualified
    figs["r7_reload_us"] = w7["band_steps"] * regs_d["m"] / max(s_codes, 1e-9) * word_s * 1e6
    figs["r7_lock_us"] = w7["t_us"]
    figs["r7_wraps"] = w7["wraps"]
    say(f"# R7 at 1.125 Gb/s ({w7['channel']}, {w7['rj_ps']:.0f} ps): sweep {w7['sweep_us']:.1f} us to the first "
        f"qualified window, {w7['band_steps']} band steps (reload M = {regs_d['m']} codes each at s = "
        f"{s_codes:g} codes a word: {figs['r7_reload_us']:.2f} us), locked at {w7['t_us']:.1f} us, "
        f"{w7['wraps']} wraps")

    # warm relock, on each pattern
    t_begin = time.process_time()
    wrows = []
    for pattern in PATTERNS:
        for rate, band, code in warm_cases(law, regs_d):
            for drift in DRIFT_PCT:
                for channel, rj in JITTER_CASES:
                    c = warm_relock_case(law, res[channel], rate, rj, band, code, drift, SEEDS[0], regs_d,
                                         pattern=pattern)
                    c["channel"] = channel
                    wrows.append(c)
            say(f"# warm {pattern} from band {band} code {code} ({rate / 1e9:.4f} Gb/s): " + ", ".join(
                f"{c['drift_pct']:+.0f} % {c['channel']} {c['rj_ps']:.0f} ps "
                f"{'%.2f us' % c['t_us'] if c['right'] else 'NO LOCK (%s)' % c.get('stage', 'wrong frequency')}"
                for c in wrows if c["band0"] == band and c["code0"] == code and c["pattern"] == pattern))
    ww = worst_case(wrows)
    figs["warm_relock_us"] = ww["t_us"]
    figs["warm_relock_cases"] = len(wrows)
    for pattern in PATTERNS:
        pw = [c for c in wrows if c["pattern"] == pattern]
        w = worst_case(pw)
        say(f"# warm relock {pattern}: {len(pw)} cases, {sum(not c['right'] for c in pw)} without a right relock; "
            f"worst {w['t_us']:.2f} us (band {w['band0']} code {w['code0']}, {w['drift_pct']:+.0f} %, {w['channel']} "
            f"{w['rj_ps']:.0f} ps)")
    say(f"# warm relock worst: {ww['pattern']}, from band {ww['band0']} code {ww['code0']}, {ww['drift_pct']:+.0f} %, "
        f"{ww['channel']} {ww['rj_ps']:.0f} ps: {ww['t_us']:.2f} us from the wake request (t_warm "
        f"{regs_d['t_warm'] * loop.TICK_PCLK * loop.PCLK_S * 1e6:.2f} us included); {len(wrows)} cases in "
        f"{time.process_time() - t_begin:.0f} CPU s")

    # warm relock from stored codes just above the low-water mark, the rate fallen 1 %
    t_begin = time.process_time()
    lrows = []
    for rate, band, code in low_code_cases(law, regs_d):
        here = []
        for channel, rj in LOW_JITTER:
            for seed in LOW_SEEDS:
                c = warm_from_stored_case(law, res[channel], rate, rj, band, code, LOW_DRIFT_PCT, seed, regs_d)
                c["channel"] = channel
                here.append(c)
        lrows += here
        w = worst_case(here)
        say(f"# warm low code: from band {band} code {code} ({rate / 1e9:.4f} Gb/s), {LOW_DRIFT_PCT:+.0f} %: worst "
            f"{w['t_us']:.2f} us ({w['channel']} {w['rj_ps']:.0f} ps seed {w['seed']}), relocked in band(s) "
            f"{sorted({c['band'] for c in here if c['right']})}, {sum(not c['right'] for c in here)} of "
            f"{len(here)} without a right relock")
    wl = worst_case(lrows)
    figs["warm_relock_low_code_us"] = wl["t_us"]
    figs["warm_relock_low_code_cases"] = len(lrows)
    say(f"# warm relock from stored codes L to L + {LOW_SPAN}: {len(lrows)} cases, "
        f"{sum(not c['right'] for c in lrows)} without a right relock, {sum(c['t_us'] > 10 for c in lrows)} above "
        f"10 us; worst {wl['t_us']:.2f} us from band {wl['band0']} code {wl['code0']} ({wl['channel']} "
        f"{wl['rj_ps']:.0f} ps, seed {wl['seed']}); {time.process_time() - t_begin:.0f} CPU s")

    # JTOL: the estimate at each frequency; 20 MHz is the row's
    t_begin = time.process_time()
    amps = {f: jtol_uipp(law, res["long"], eye, t_l[0], RATE_NOM_BPS, RJ_NOM_S, f, 1, regs_d, offset_v=offset_v)
            for f in JTOL_FREQS_HZ}
    figs["jtol_20mhz_uipp"] = amps[SJ_HZ]
    figs["jtol_uipp"] = amps
    probe = loop.Link(RATE_NOM_BPS, law, rj_ui_rms=RJ_NOM_S * RATE_NOM_BPS, response=res["long"])
    say("# JTOL (UIpp), an estimate at 1e-12 (long channel, 1.25 Gb/s, PRBS7, data RJ "
        f"{RJ_NOM_S * 1e12:.0f} ps rms, offset +-{offset_v * 1e3:.1f} mV in the eye, CTLE and sampler): "
        + ", ".join(f"{f / 1e6:g} MHz {a:.3f}" for f, a in amps.items())
        + f"; the model assumes: {probe.assumptions()}; {time.process_time() - t_begin:.0f} CPU s")

    # the MSB carry: JTOL at 20 MHz and tracking at the carry rate, with the loss, the eye at that rate
    figs["carry"] = [run_carry(law, res, t_l[0], regs_d, dict(cy), offset_v=offset_v) for cy in carry]
    return figs, rows, wrows


def worst_case(rows):
    """The case with the longest t_us (the first of equals); a case without a right lock reads the
    time-out, so it is never better than a lock. No rows: an error."""
    if not rows:
        raise ModelBenchError("no cases to take a worst from")
    for c in rows:
        if not np.isfinite(c["t_us"]):
            raise ModelBenchError(f"a case without a time: {c}")
    return max(rows, key=lambda c: c["t_us"])


def _why(c):
    if "t_lock_us" not in c:
        return "no lock in %.0f us" % (T_LIMIT_S * 1e6)
    return "locked at %.1f us %+.0f ppm off" % (c["t_lock_us"], c["err_ppm"])


def p1_line(law, res, regs_d):
    """P1: lock time against data RJ for r = 0 (r_far 0 too: no virtual earlies at all) and the default
    r (short channel, 1.125 Gb/s)."""
    parts = []
    for r in (0, regs_d["r"]):
        regs = dict(regs_d, r=r, **({"r_far": 0} if r == 0 and "r_far" in regs_d else {}))
        for rj in (1e-12, 3e-12, 10e-12, 20e-12):
            c = cold_lock_case(law, res["short"], RATE_LO_BPS, rj, 1, regs)
            parts.append(f"r {r} RJ {rj * 1e12:.0f} ps: " + (f"{c['t_us']:.1f} us" if c["right"] else "no lock"))
    say("# P1 (short channel, 1.125 Gb/s, cold): " + "; ".join(parts))


def run_name(corner):
    """The command, corner and commit that make this run's figures (for the plots' titles)."""
    import subprocess
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, timeout=10).stdout.strip() or "no commit"
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "model", "benches/model.py"], cwd=ROOT,
                               capture_output=True, text=True, timeout=10).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        commit, dirty = "no commit", ""
    return f"signoff sim signoff/rx.toml model --corner {corner}, commit {commit}{'+' if dirty else ''}"


def write_plots(folder, law, pulses, regs_d, corner, *, offset_v, amps=None):
    """The eye, bathtub, training trace and JTOL plots of this run, as small PNGs in folder (amps: the
    JTOL estimates {Hz: UIpp} already made, else made here)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = run_name(corner)
    res = responses(pulses)
    ui = 1 / RATE_NOM_BPS
    eyes = {ch: stateye.StatEye(*pulses[ch][:2], ui, v_base=pulses[ch][2], n_phase=N_PHASE, name=ch)
            for ch in ("long", "short")}
    small = dict(figsize=(6, 3.6), dpi=90)

    # eye
    fig, ax = plt.subplots(**small)
    ph, v, img = eyes["long"].density()
    ax.imshow(np.maximum(img, -16), origin="lower", aspect="auto", cmap="viridis",
              extent=(ph[0], ph[-1] + ph[1] - ph[0], v[0] * 1e3, v[-1] * 1e3))
    for y in (-offset_v, offset_v):
        ax.axhline(y * 1e3, color="w", lw=0.8, ls="--")
    ax.set_xlabel("phase (UI)")
    ax.set_ylabel("c2p - c2n (mV)")
    ax.set_title(f"Statistical eye, long channel, 1.25 Gb/s, {corner} (log10 density)\n{name}", fontsize=7)
    fig.tight_layout()
    fig.savefig(folder / f"eye_{corner}.png")
    plt.close(fig)

    # bathtub
    fig, ax = plt.subplots(**small)
    for ch, style in (("long", "-"), ("short", "--")):
        for rj, color in ((0.0, "k"), (RJ_NOM_S, "C0"), (RJ_LOW_S, "C1")):
            if ch == "long" and rj == RJ_LOW_S:
                continue
            phs, p = eyes[ch].bathtub(offset_v, rj * RATE_NOM_BPS)
            ax.semilogy(phs, np.maximum(p, 1e-20), style, color=color, lw=1,
                        label=f"{ch}, RJ {rj * 1e12:.0f} ps")
    ax.axhline(BER, color="r", lw=0.8)
    ax.set_ylim(1e-20, 2)
    ax.set_xlabel("phase (UI)")
    ax.set_ylabel(f"error probability, offset +-{offset_v * 1e3:.1f} mV")
    ax.legend(fontsize=6)
    ax.set_title(f"Bathtub, 1.25 Gb/s, {corner}\n{name}", fontsize=7)
    fig.tight_layout()
    fig.savefig(folder / f"bathtub_{corner}.png")
    plt.close(fig)

    # training: a cold start and a warm start (+1 % after idle) at 1.25 Gb/s, long channel
    link = loop.Link(RATE_NOM_BPS, law, rj_ui_rms=RJ_NOM_S * RATE_NOM_BPS, seed=1, response=res["long"])
    lp = loop.Loop(link, regs_d)
    t0 = lp.cold_start(t_start_s=T_START_MODEL_S)
    lp.run_until_locked(t0 + T_LIMIT_S)
    lp.hold(2e-6)
    cold = lp.trace_array()
    lp.trace = []
    lp.go_idle(T_IDLE_S)
    link.set_ppm(1e4)
    t_w = lp.wake(warm=True)
    lp.run_until_locked(t_w + T_LIMIT_S)
    lp.hold(1e-6)
    warm = lp.trace_array()
    fig, axes = plt.subplots(2, 1, figsize=(6, 4.2), dpi=90)
    for ax, tr, t_ref, label in ((axes[0], cold, t0, "cold start from ACQ (band 3, code 1023)"),
                                 (axes[1], warm, t_w, "warm start from the wake request, rate +1 %")):
        tt = (tr[:, loop.T_TIME] - t_ref) * 1e6
        ax.plot(tt, tr[:, loop.T_BAND] * 1024 + tr[:, loop.T_FINE], lw=0.6, label="band x 1024 + fine")
        ax.set_ylabel("code")
        ax2 = ax.twinx()
        ax2.plot(tt, tr[:, loop.T_LOCKED], "r", lw=0.8, label="locked")
        ax2.plot(tt, tr[:, loop.T_MODE] / 4, "g", lw=0.6, label="mode / 4")
        ax2.set_ylim(-0.1, 1.1)
        ax.set_title(label, fontsize=7)
    axes[1].set_xlabel("time (us)")
    fig.suptitle(f"Training at 1.25 Gb/s, long channel, {corner}\n{name}", fontsize=7)
    fig.tight_layout()
    fig.savefig(folder / f"training_{corner}.png")
    plt.close(fig)

    # JTOL against frequency
    eye = eyes["long"]
    t_rec0 = pulses["long"][0][0]
    if amps is None:
        amps = {f: jtol_uipp(law, res["long"], eye, t_rec0, RATE_NOM_BPS, RJ_NOM_S, f, 1, regs_d, offset_v=offset_v)
                for f in JTOL_FREQS_HZ}
    amps = [amps[f] for f in JTOL_FREQS_HZ]
    fig, ax = plt.subplots(**small)
    ax.loglog(np.array(JTOL_FREQS_HZ) / 1e6, amps, "o-")
    ax.plot([SJ_HZ / 1e6], [0.3], "rv", label="row: >= 0.3 UIpp at 20 MHz")
    ax.set_xlabel("SJ frequency (MHz)")
    ax.set_ylabel("tolerated SJ (UIpp), estimate at 1e-12")
    ax.legend(fontsize=6)
    ax.set_title(f"JTOL, long channel, 1.25 Gb/s, RJ 10 ps, {corner}\n{name}", fontsize=7)
    fig.tight_layout()
    fig.savefig(folder / f"jtol_{corner}.png")
    plt.close(fig)
    return dict(zip(JTOL_FREQS_HZ, amps))


def print_carry(carries, offset_v):
    """The MSB carry's figures, each after a comment line naming its rate, band and loss."""
    for cy in carries:
        tk = cy["track"]
        say(f"# the MSB carry of band {cy['band']}: {cy['rate'] / 1e9:.4f} Gb/s, DAC code-step loss "
            f"{cy['loss_s_per_unit'] * 1e15:+.2f} fs a unit turned on (this run's benches/dac_code_step.py: "
            + ", ".join(f"{o} -> {n} {v * 1e12:+.2f} ps" for (o, n), v in cy["losses"].items())
            + f"); JTOL at {SJ_HZ / 1e6:g} MHz with the eye at that rate, long channel, data RJ "
            f"{RJ_NOM_S * 1e12:.0f} ps rms, offset +-{offset_v * 1e3:.1f} mV")
        figure("jtol_20mhz_carry_uipp", cy["jtol_uipp"], f"band {cy['band']}, {cy['rate'] / 1e9:.4f} Gb/s")
        say(f"# carry tracking: {CARRY_TRACK_S * 1e6:.0f} us after lock, no SJ, "
            + ("no lock" if not tk["locked"] else
               f"{tk['samples']} data samples, locked {'held' if tk['held'] else 'LOST'}, worst visited bin "
               f"{tk['worst']:.3g}, {tk['code_steps']} code steps ({tk['carry_steps']} across the carry)")
            + f"; an estimate: the model assumes {tk['link'].assumptions()}")
        figure("carry_track_error_prob", tk["error_prob"], "mean over the data samples of the eye's error "
               "probability at their phase")
        figure("carry_track_phase_bins", tk["bins"], f"of {N_PHASE} visited")


def carry_cases(law, folder, lib=None):
    """The MSB carries in range at this corner (carry_rates), each with its loss a unit measured in
    this run (measure_carry_loss): dicts band, rate, losses, loss_s_per_unit. None in range: a line
    says so and the list is empty."""
    found = carry_rates(law)
    if not found:
        say(f"# the MSB carry: no band's carry rate 2 f(b, 511.5) lies in {RATE_LO_BPS / 1e9:g} to "
            f"{RATE_HI_BPS / 1e9:g} Gb/s at this corner (" + ", ".join(
                f"band {b} {(law.f_hz(b, 511) + law.f_hz(b, 512)) / 1e9:.4f}" for b in range(loop.N_BANDS))
            + " Gb/s): the carry cases are not run")
        return []
    out = []
    for band, rate in found:
        t0 = time.time()
        say(f"# the MSB carry: band {band}, {rate / 1e9:.4f} Gb/s; measuring the code steps "
            + ", ".join(f"{o} -> {n}" for o, n in CARRY_STEPS) + " (benches/dac_code_step.py)")
        losses, a = measure_carry_loss(Path(folder) / f"dac_code_step_b{band}", band, lib)
        say("# code-step phase loss: " + ", ".join(
            f"{o} -> {n} {v * 1e12:+.2f} ps ({loop.units_on(o, n)} units on)" for (o, n), v in losses.items())
            + f"; {a * 1e15:+.2f} fs a unit in the link; {time.time() - t0:.0f} s wall")
        out.append({"band": band, "rate": rate, "losses": losses, "loss_s_per_unit": a})
    return out


def main():
    cpu0 = time.process_time()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    folder = Path(os.environ.get("SIGNOFF_DIR") or "")
    if not os.environ.get("SIGNOFF_DIR"):
        raise ModelBenchError("$SIGNOFF_DIR is not set: run through signoff (signoff sim signoff/rx.toml model)")
    say(f"# model bench at {corner}: the DCO curve and the pulse responses from this run's netlist, then the loop")
    law, check_ppm = measure_law(folder / "dco")
    # the law as measured, for replaying a case of this run in the model alone (DcoLaw(table) of
    # every code; benches/capture.py replays the cold cases on it; no signoff bench reads it back:
    # benches share no results)
    (folder / "dco_law.json").write_text(json.dumps({"name": law.name, "run": law.run,
                                                    "f_hz": law.table_hz().tolist()}))
    say(f"# DCO law measured ({time.process_time() - cpu0:.0f} s of this process; ngspice's CPU in its logs); "
        f"its table in {folder / 'dco_law.json'}")
    figure("dco_law_check_ppm", check_ppm, f"band {DCO_CHECK[0]} code {DCO_CHECK[1]} against its transient")
    carry = carry_cases(law, folder)
    pulses = measure_pulses(folder)
    # the step responses as measured, beside the law (benches/capture.py replays the cold cases on them)
    (folder / "pulses.json").write_text(json.dumps({ch: {"dt_s": val[3].dt_s, "step_v": val[3].step_v.tolist(),
                                                         "name": val[3].name} for ch, val in pulses.items()}))
    say(f"# pulse responses measured; their steps in {folder / 'pulses.json'}")
    from benches import ctle_offset
    off = ctle_offset.measure(folder / "ctle_offset")
    say(ctle_offset.summary(off))
    figure("ctle_offset_sigma_mv", off["sigma_v"] * 1e3, "the CTLE chain's offset at the samplers, sigma")
    figure("offset_budget_mv", off["budget_v"] * 1e3, "|mean| + sqrt(30^2 + (3 sigma)^2): the eye's and JTOL's offset")
    regs_d = loop.default_regs()
    figs, rows, wrows = run_model(law, pulses, corner=corner, offset_v=off["budget_v"], carry=carry)
    p1_line(law, responses(pulses), regs_d)
    for name in ("eye_width_30mv_ui", "eye_width_30mv_short_ui", "eye_width_offset_ui", "eye_width_1e12_ui", "r7_sweep_us",
                 "r7_reload_us", "r7_lock_us", "r7_wraps", "cold_lock_cases", "cold_lock_misses",
                 "cold_lock_wraps", "warm_relock_cases", "cold_lock_us", "warm_relock_us", "warm_relock_low_code_cases",
                 "warm_relock_low_code_us", "jtol_20mhz_uipp"):
        figure(name, figs[name])
    print_carry(figs["carry"], off["budget_v"])
    if os.environ.get("MODEL_PLOTS"):
        amps = write_plots(os.environ["MODEL_PLOTS"], law, pulses, regs_d, corner, offset_v=off["budget_v"],
                           amps=figs["jtol_uipp"])
        say("# plots written to " + os.environ["MODEL_PLOTS"] + "; JTOL (UIpp) at " + ", ".join(
            f"{f / 1e6:g} MHz {a:.2f}" for f, a in amps.items()))
    kids = os.times()
    say(f"# CPU: {time.process_time() - cpu0:.0f} s in Python, {kids.children_user + kids.children_system:.0f} s "
        f"in ngspice")


if __name__ == "__main__":
    try:
        main()
    except (ModelBenchError, RuntimeError, ValueError, OSError) as err:
        print(f"model bench failed: {err}", flush=True)
        sys.exit(1)
