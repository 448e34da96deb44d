"""The logic bench's cases: cocotb tests of rx_logic (Verilator), run by benches/logic.py.

Each case drives clk_word from the DCO law at the code rx_logic outputs (a word is eight DCO
periods; clk_word toggles at the middle of each ckd4 cycle, when the demultiplexers' outputs are
half a cycle old) and d_in/e_in from model/loop.py's Link; pclk runs at 20 ns, asynchronous. A
case records one line of JSON (name, passed, detail) in $LOGIC_RESULTS and prints
`case NAME: pass|fail (detail)`.

Jitter as the specification's cases: 10 ps rms of data RJ on the long channel, 1 ps rms on the
short one (the low-jitter case); the Link's other assumptions are printed by each case.
Times are simulated time. The cold-start cases shorten t_start to 4 ticks (1.28 us) where the
START wait is not what they test; sequence_start_idle_wake runs the default t_start.
"""

import json
import math
import os
import random
from pathlib import Path

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model import registers as regs
from model.loop import DcoLaw, Link, stored_by_rule

A = regs.ADDRESS
D = regs.DEFAULTS
K = regs.CONSTANT
PCLK_NS = 20
SEQ = {"OFF": 0, "START": 1, "ACQ": 2, "TRACK": 3, "STORE": 4, "IDLE": 5, "FAIL": 6}
MODE = {"HOLD": 0, "ACQ": 1, "CONFIRM": 2, "TRACK": 3, "WAIT": 4}
RJ_S = {"long": 10e-12, "short": 1e-12}
WINDOW_WORDS = 1 << D["KW"]
RIGHT_F_TOL = 0.005          # a lock is at the right frequency within 0.5 % (the double is +100 %)
COLD_LOCK_US = 60.0          # the specification's cold-lock row (the model's figure; here a check)
WARM_RELOCK_US = 10.0        # the specification's warm-relock row
SHORT_T_START = 4            # ticks (1.28 us): START shortened where it is not the subject

_LAWS = {}


def law(corner):
    if corner not in _LAWS:
        _LAWS[corner] = DcoLaw.typed(corner)
    return _LAWS[corner]


def now_us():
    return get_sim_time("ns") / 1000.0


def record(name, passed, detail):
    line = f"case {name}: {'pass' if passed else 'fail'} ({detail})"
    print(line, flush=True)
    path = os.environ.get("LOGIC_RESULTS")
    if path:
        with open(path, "a") as f:
            f.write(json.dumps({"name": name, "passed": bool(passed), "detail": detail}) + "\n")


class Bench:
    """rx_logic with its clocks, the Link on d_in/e_in, and APB access."""

    def __init__(self, dut):
        self.dut = dut
        self.link = None
        self.clk = 0
        self.words = 0
        self.driver = None
        self.manual = None          # a function giving (d8, e8) a ckd4 cycle instead of the link
        self.trace = None           # a list of (t_s, band, fine, code, mode) a word, when on
        self.word_hook = None

    # --- reset and clocks ---
    async def reset(self):
        dut = self.dut
        dut.clk_word.value = 0
        dut.d_in.value = 0
        dut.e_in.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.rst_n.value = 0
        dut.presetn.value = 0
        Clock(dut.pclk, PCLK_NS, unit="ns").start(start_high=False)
        await Timer(3 * PCLK_NS, unit="ns")
        # clk_word edges so that its reset synchroniser sees the reset
        for _ in range(4):
            dut.clk_word.value = 1
            await Timer(3200, unit="ps")
            dut.clk_word.value = 0
            await Timer(3200, unit="ps")
        dut.rst_n.value = 1
        dut.presetn.value = 1
        await Timer(3 * PCLK_NS, unit="ns")

    def start_driver(self):
        self.driver = cocotb.start_soon(self._drive())

    async def _drive(self):
        dut = self.dut
        link = self.link
        carry = 0.0
        pending = (0, 0)            # the demultiplexers launch a ckd4 cycle's bits one cycle later
        while True:
            if int(dut.en_dco.value) == 0 and self.manual is None:
                # the DCO is off: clk_word stands; the data runs on (the link's time advances)
                t_off = 0.0
                while t_off < 100e-9:
                    _, _, t = link.half_word(int(dut.band.value), int(dut.fine.value))
                    t_off += t
                await Timer(round(t_off * 1e12), unit="ps")
                continue
            if self.manual is not None:
                d8, e8 = self.manual()
                t = 6.4e-9
                pending = (d8, e8)
            else:
                d8, e8, t = link.half_word(int(dut.band.value), int(dut.fine.value))
            dut.d_in.value = pending[0]
            dut.e_in.value = pending[1]
            pending = (d8, e8)
            h = t * 0.5e12 + carry
            h1 = max(1, round(h))
            carry = h - h1
            await Timer(h1, unit="ps")
            self.clk ^= 1
            dut.clk_word.value = self.clk
            h = t * 0.5e12 + carry
            h2 = max(1, round(h))
            carry = h - h2
            await Timer(h2, unit="ps")
            if self.clk:
                self.words += 1
                if self.trace is not None:
                    self.trace.append((get_sim_time("ns") * 1e-9, int(dut.band.value), int(dut.fine.value),
                                       int(dut.u_loop.code.value), int(dut.u_loop.mode.value)))
                if self.word_hook is not None:
                    self.word_hook(self)

    # --- APB ---
    async def write(self, addr, data):
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = addr
        dut.pwdata.value = data
        dut.penable.value = 0
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        await RisingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def read(self, addr):
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = addr
        dut.penable.value = 0
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        await Timer(1, unit="ns")
        if int(dut.pready.value) != 1:
            raise RuntimeError("pready low")
        value = int(dut.prdata.value)
        await RisingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        return value

    async def ctrl(self, enable=1, warm=0, idle=0, wake=0, pclr=0):
        await self.write(A["CTRL"], enable | warm << 1 | idle << 2 | wake << 3 | pclr << 4)

    # --- waiting ---
    async def wait_until(self, cond, timeout_us, poll_ns=200):
        t_end = now_us() + timeout_us
        while now_us() < t_end:
            if cond():
                return True
            await Timer(poll_ns, unit="ns")
        return cond()

    async def run_words(self, n):
        target = self.words + n
        while self.words < target:
            await Timer(200, unit="ns")

    # --- what the DUT holds ---
    def sig(self, name):
        return int(getattr(self.dut, name).value)

    def loop(self, name):
        return int(getattr(self.dut.u_loop, name).value)

    def seq_state(self):
        return int(self.dut.u_seq.state.value)

    def code(self):
        return self.loop("band"), self.loop("code")

    def prbs_count(self):
        return int(self.dut.u_prbs.count.value)

    def f_code_hz(self, corner):
        b, c = self.code()
        return law(corner).f_hz(b, c)


def new_link(corner, rate, channel, seed, rj_s=None, **kw):
    rj_s = RJ_S[channel] if rj_s is None else rj_s
    return Link(rate, law(corner), rj_ui_rms=rj_s * rate, channel=channel, seed=seed, **kw)


async def start_bench(dut, corner, rate, channel, seed, t_start=SHORT_T_START, regs_w=(), **kw):
    b = Bench(dut)
    await b.reset()
    b.link = new_link(corner, rate, channel, seed, **kw)
    b.start_driver()
    if t_start is not None:
        await b.write(A["T_START"], t_start)
    for addr, val in regs_w:
        await b.write(addr, val)
    return b


def f_err(b, corner, rate):
    """Relative error of the DCO at intg's code against the rate's half."""
    return b.f_code_hz(corner) / (rate / 2) - 1


async def lock_and_hold(b, corner, rate, timeout_us, hold_windows=4):
    """Enable, wait for locked, check the frequency and hold: (ok, t_lock_us, detail). The PRBS7
    checker's count after the lock must not move where the link sends PRBS7; on another pattern
    (PRBS31, 8b/10b) the checker counts the pattern itself, so the lock is judged by its frequency
    and its hold alone."""
    t0 = now_us()
    await b.ctrl(enable=1)
    got = await b.wait_until(lambda: b.sig("locked") == 1 or b.sig("fail") == 1, timeout_us)
    t_lock = now_us() - t0
    if not got or b.sig("locked") != 1:
        return False, t_lock, f"no lock in {timeout_us:.0f} us (fail={b.sig('fail')}, code {b.code()})"
    err = f_err(b, corner, rate)
    n0 = b.prbs_count()
    band0 = b.loop("band")
    w0 = b.words
    await b.run_words(hold_windows * WINDOW_WORDS)
    held = b.sig("locked") == 1 and b.loop("band") == band0
    prbs7 = b.link.pattern == "prbs7"
    slips = b.prbs_count() - n0 if prbs7 else 0
    ok = abs(err) <= RIGHT_F_TOL and held and slips == 0
    return ok, t_lock, (f"locked at {t_lock:.2f} us, code {b.code()}, f error {err * 100:+.3f} %, "
                        f"held {b.words - w0} words: {'yes' if held else 'no'}, "
                        + (f"PRBS errors after lock {slips}" if prbs7 else f"{b.link.pattern} data (no PRBS7 check)"))


# --- the cases --------------------------------------------------------------------------------


async def cold_case(dut, name, rate, channel, corner="tt", seed=11, pattern="prbs7"):
    b = await start_bench(dut, corner, rate, channel, seed, pattern=pattern)
    print(f"  {name}: {b.link.assumptions()}", flush=True)
    ok, t_lock, detail = await lock_and_hold(b, corner, rate, timeout_us=COLD_LOCK_US + 40)
    ok = ok and t_lock - SHORT_T_START * 0.32 <= COLD_LOCK_US
    record(name, ok, f"{rate / 1e9:.4g} Gb/s {channel}, {pattern}, {corner} law: " + detail
           + f"; from the end of START {t_lock - SHORT_T_START * 0.32:.2f} us (<= {COLD_LOCK_US:.0f})")


@cocotb.test()
async def case_cold_long_1g125(dut):
    await cold_case(dut, "cold_long_1g125", 1.125e9, "long")


@cocotb.test()
async def case_cold_long_1g25(dut):
    await cold_case(dut, "cold_long_1g25", 1.25e9, "long")


@cocotb.test()
async def case_cold_long_1g375(dut):
    await cold_case(dut, "cold_long_1g375", 1.375e9, "long")


@cocotb.test()
async def case_cold_short_1g125(dut):
    await cold_case(dut, "cold_short_1g125", 1.125e9, "short")


@cocotb.test()
async def case_cold_short_1g25(dut):
    await cold_case(dut, "cold_short_1g25", 1.25e9, "short")


@cocotb.test()
async def case_cold_short_1g375(dut):
    await cold_case(dut, "cold_short_1g375", 1.375e9, "short")


@cocotb.test()
async def case_double_rate_ff_1g125(dut):
    """C2, S1: at ff -40 C the DCO reaches 1125 MHz, twice 562.5. Part 1: a cold sweep with the
    defaults passes 1125 MHz and locks at 562.5. Part 2: with r = 2 and R_FAR = 0 (one sweep rate,
    r: a register setting at which the doubled pattern holds a lock with Σc within T), ACQ starts 20 codes above the DCO code of
    1125 MHz: `locked` must not rise there, and the S1 rule (a window with no single-bit run drops
    intg by 64 codes) must be what moves it on."""
    name, corner, rate = "double_rate_ff_1g125", "ff", 1.125e9
    L = law(corner)
    b = await start_bench(dut, corner, rate, "short", seed=21)
    top = L.f_hz(3, 1023)
    passed_double = {"seen": False, "locked_there": False}

    def hook(bb):
        if abs(bb.f_code_hz(corner) / rate - 1) < 0.01:
            passed_double["seen"] = True
            if bb.sig("locked"):
                passed_double["locked_there"] = True
    b.word_hook = hook
    ok1, t_lock, detail = await lock_and_hold(b, corner, rate, timeout_us=COLD_LOCK_US + 60)
    b.word_hook = None
    b.driver.cancel()
    ok1 = ok1 and passed_double["seen"] and not passed_double["locked_there"]

    b = await start_bench(dut, corner, rate, "short", seed=22, regs_w=((A["R"], 2), (A["R_FAR"], 0)))
    await b.ctrl(enable=1)
    started = await b.wait_until(lambda: b.loop("mode") == MODE["ACQ"], 5, poll_ns=10)
    bd, cd = L.code_for(rate)                          # the DCO at the bit rate: twice the right one
    await FallingEdge(dut.clk_word)                    # half a word before the loop's next edge
    dut.u_loop.band.value = bd
    dut.u_loop.intg.value = (cd + 20) << 10
    u = dut.u_loop
    st = {"near": 0, "locked_near": False, "s1": 0}

    def hook2(bb):
        near = abs(bb.f_code_hz(corner) / rate - 1) < 0.01
        st["near"] += near
        if near and bb.sig("locked"):
            st["locked_near"] = True
    b.word_hook = hook2

    def s1_window():                                  # this word ends an ACQ window that S1 rejects
        return (int(u.mode.value) == MODE["ACQ"] and int(u.win_end.value) and int(u.sum_ok.value)
                and int(u.dens_ok.value) and not int(u.iso_ok.value))
    t_end = now_us() + 30
    while now_us() < t_end:
        if s1_window():
            st["s1"] += 1
        await Timer(2, unit="ns")
        if st["s1"] and st["near"] > 4 * WINDOW_WORDS and now_us() > t_end - 25:
            break
    b.word_hook = None
    ok2 = started and st["near"] > 0 and not st["locked_near"] and st["s1"] > 0
    record(name, ok1 and ok2, f"part 1, defaults, ff law top {top / 1e6:.0f} MHz: the sweep passed 1125 MHz: "
           f"{'yes' if passed_double['seen'] else 'no'}, locked there: "
           f"{'yes' if passed_double['locked_there'] else 'no'}; " + detail
           + f"; part 2, r = 2, ACQ from ({bd}, {cd + 20}): {st['near']} words within 1 % of 1125 MHz, "
           f"locked there: {'yes' if st['locked_near'] else 'no'}, S1 rejections {st['s1']}")


async def out_of_range(dut, name, rate):
    """A rate the DCO can't reach: no lock, FAIL when t_acq runs out, and the sweep wraps from band
    0 to band 3 at code 1023 (the whole range is swept again)."""
    corner = "tt"
    b = await start_bench(dut, corner, rate, "long", seed=31)
    lo, hi = law(corner).f_hz(0, 0), law(corner).f_hz(3, 1023)
    t0 = now_us()
    await b.ctrl(enable=1)
    seen_lock = {"v": False}
    wraps = []                                        # intg's code on each band 0 -> 3 step
    last_band = [3]

    def hook(bb):
        if bb.sig("locked"):
            seen_lock["v"] = True
        band = bb.loop("band")
        if last_band[0] == 0 and band == 3:
            wraps.append(bb.loop("code"))
        last_band[0] = band
    b.word_hook = hook
    t_acq_us = D["T_ACQ"] * K["TICK_PCLK"] * PCLK_NS / 1000
    got = await b.wait_until(lambda: b.sig("fail") == 1, SHORT_T_START * 0.32 + t_acq_us + 20)
    t_fail = now_us() - t0
    b.word_hook = None
    state = b.seq_state()
    ok = got and not seen_lock["v"] and state == SEQ["FAIL"] and t_fail >= t_acq_us \
        and wraps and all(c == 1023 for c in wraps)
    record(name, ok, f"{rate / 1e9:.3g} Gb/s against the tt law's {2 * lo / 1e9:.3f} to {2 * hi / 1e9:.3f} Gb/s: "
           f"fail at {t_fail:.1f} us (t_acq {t_acq_us:.1f} us after a {SHORT_T_START * 0.32:.2f} us START), "
           f"locked seen: {'yes' if seen_lock['v'] else 'no'}, state {state}; wraps from band 0 to band 3 "
           f"at codes {wraps} (each must be 1023)")


@cocotb.test()
async def case_out_of_range_above(dut):
    await out_of_range(dut, "out_of_range_above", 2.0e9)


@cocotb.test()
async def case_out_of_range_below(dut):
    await out_of_range(dut, "out_of_range_below", 0.7e9)


async def go_idle(b, timeout_us=5):
    """Request idle; wait for IDLE. (ok, pclk cycles taken)"""
    t0 = now_us()
    await b.ctrl(enable=1, warm=1, idle=1)
    got = await b.wait_until(lambda: b.seq_state() == SEQ["IDLE"], timeout_us, poll_ns=20)
    return got, (now_us() - t0) * 1000 / PCLK_NS


async def warm_case(dut, name, ppm, pattern="prbs7"):
    corner, rate, channel = "tt", 1.25e9, "long"
    b = await start_bench(dut, corner, rate, channel, seed=41, pattern=pattern)
    ok, t_lock, detail = await lock_and_hold(b, corner, rate, timeout_us=COLD_LOCK_US + 40)
    if not ok:
        record(name, False, "cold lock first: " + detail)
        return
    idle_ok, _ = await go_idle(b)
    stored = await b.read(A["STORED"])
    await Timer(5, unit="us")                         # idle 5 us; the rate moves meanwhile
    b.link.set_ppm(ppm)
    t0 = now_us()
    await b.ctrl(enable=1, warm=1, wake=1)
    got = await b.wait_until(lambda: b.sig("locked") == 1, WARM_RELOCK_US + 20, poll_ns=50)
    t_relock = now_us() - t0
    err = f_err(b, corner, rate * (1 + ppm * 1e-6))
    n0 = b.prbs_count()
    await b.run_words(4 * WINDOW_WORDS)
    slips = b.prbs_count() - n0 if pattern == "prbs7" else 0
    ok = idle_ok and got and t_relock <= WARM_RELOCK_US and abs(err) <= RIGHT_F_TOL and slips == 0 \
        and b.sig("locked") == 1
    record(name, ok, f"1.25 Gb/s long, {pattern}, tt law, stored band {(stored >> 10) & 3} code {stored & 1023} "
           f"(valid {stored >> 15}); rate {ppm / 1e4:+.1f} %; relock {t_relock:.2f} us from the wake "
           f"request (<= {WARM_RELOCK_US:.0f}), f error {err * 100:+.3f} %, PRBS errors after {slips}")


@cocotb.test()
async def case_warm_relock_plus1(dut):
    await warm_case(dut, "warm_relock_plus1", +10000)


@cocotb.test()
async def case_warm_relock_minus1(dut):
    await warm_case(dut, "warm_relock_minus1", -10000)


# The data a user sends: a scrambled line (PRBS31) and 8b/10b-coded random bytes (model/linecode.py),
# cold at the three rates' middle and ends on the long channel, and a warm relock at -1 %.
@cocotb.test()
async def case_cold_long_1g125_prbs31(dut):
    await cold_case(dut, "cold_long_1g125_prbs31", 1.125e9, "long", pattern="prbs31")


@cocotb.test()
async def case_cold_long_1g375_prbs31(dut):
    await cold_case(dut, "cold_long_1g375_prbs31", 1.375e9, "long", pattern="prbs31")


@cocotb.test()
async def case_cold_long_1g25_8b10b(dut):
    await cold_case(dut, "cold_long_1g25_8b10b", 1.25e9, "long", pattern="8b10b")


@cocotb.test()
async def case_cold_short_1g375_8b10b(dut):
    await cold_case(dut, "cold_short_1g375_8b10b", 1.375e9, "short", pattern="8b10b")


@cocotb.test()
async def case_warm_relock_minus1_prbs31(dut):
    await warm_case(dut, "warm_relock_minus1_prbs31", -10000, pattern="prbs31")


@cocotb.test()
async def case_warm_relock_plus1_8b10b(dut):
    await warm_case(dut, "warm_relock_plus1_8b10b", +10000, pattern="8b10b")


@cocotb.test()
async def case_loss_of_data_r8(dut):
    """R8: in TRACK, each of the 16 constant patterns (d0, e90, d180, e270) and noise, for longer
    than t_acq; then data back 1 % above and 1 % below the rate held before, in turn: unlock within
    2 windows, code held within 2 codes of those intg took over the two windows before the loss,
    no FAIL, relock <= 10 us, 0 PRBS errors after."""
    name, corner, rate, channel = "loss_of_data_r8", "tt", 1.25e9, "long"
    t_acq = 40                                         # ticks: 12.8 us, so that the loss outlasts it
    b = await start_bench(dut, corner, rate, channel, seed=51)
    ok, t_lock, detail = await lock_and_hold(b, corner, rate, timeout_us=COLD_LOCK_US + 40)
    if not ok:
        record(name, False, "cold lock first: " + detail)
        return
    await b.write(A["T_ACQ"], t_acq)
    loss_us = 2 * t_acq * K["TICK_PCLK"] * PCLK_NS / 1000
    patterns = [("const", p) for p in range(16)] + [("noise", None)]
    bad = []
    worst_unlock = 0.0
    worst_held = 0
    worst_relock = 0.0
    ppm = 0.0
    for k, (kind, p) in enumerate(patterns):
        ppm += 10000 if k % 2 == 0 else -10000          # +1 % and -1 % from the rate held before
        code0 = b.code()
        recent = []                                   # intg's codes over the two windows before the loss

        def keep(bb):
            recent.append(bb.code())
            del recent[:-2 * WINDOW_WORDS]
        b.word_hook = keep
        await b.run_words(2 * WINDOW_WORDS)
        b.word_hook = None
        w0 = b.words
        if kind == "const":
            b.link.set_constant(p & 1, p >> 1 & 1, p >> 2 & 1, p >> 3 & 1)
        else:
            b.link.set_noise()
        got = await b.wait_until(lambda: b.sig("locked") == 0, 3 * WINDOW_WORDS * 0.02, poll_ns=20)
        windows = (b.words - w0) / WINDOW_WORDS
        worst_unlock = max(worst_unlock, windows)
        await Timer(round(loss_us * 1000), unit="ns")
        held = b.code()
        near = [c for bnd, c in recent if bnd == held[0]]
        dh = max(0, min(near) - held[1], held[1] - max(near)) if near else 9999
        worst_held = max(worst_held, dh)
        state = b.seq_state()
        b.link.set_ppm(ppm)
        b.link.set_data()
        t0 = now_us()
        relocked = await b.wait_until(lambda: b.sig("locked") == 1, WARM_RELOCK_US + 10, poll_ns=50)
        t_rel = now_us() - t0
        worst_relock = max(worst_relock, t_rel)
        n0 = b.prbs_count()
        await b.run_words(2 * WINDOW_WORDS)
        slips = b.prbs_count() - n0
        err = f_err(b, corner, rate * (1 + ppm * 1e-6))
        what = f"{kind} {p if p is not None else ''}".strip()
        if not (got and windows <= 2 and dh <= 2 and state != SEQ["FAIL"] and relocked
                and t_rel <= WARM_RELOCK_US and slips == 0 and abs(err) <= RIGHT_F_TOL):
            bad.append(f"{what}: unlock {windows:.2f} windows, held {dh}, state {state}, relock "
                       f"{t_rel:.2f} us, errors {slips}, f error {err * 100:+.2f} %")
    record(name, not bad, f"17 losses of {loss_us:.1f} us each (t_acq {loss_us / 2:.1f} us; R8's "
           f"1 ms shortened: the code is held and ACQ's time-out stands still while there is no data); "
           f"worst unlock {worst_unlock:.2f} windows, held code at worst {worst_held} codes outside the range "
           f"intg took over the two windows before the loss, worst relock "
           f"{worst_relock:.2f} us" + ("; " + "; ".join(bad) if bad else ""))


async def band_edge_run(dut, corner, band, code, drift_ppm_per_us, seed):
    """Lock at the rate of (band, code), then drift the rate 1 % over 100 us: (ok, detail)."""
    rate = 2 * law(corner).f_hz(band, code)
    b = await start_bench(dut, corner, rate, "long", seed=seed)
    ok, t_lock, detail = await lock_and_hold(b, corner, rate, timeout_us=COLD_LOCK_US + 40)
    if not ok:
        b.driver.cancel()
        return False, f"{rate / 1e9:.4f} Gb/s: " + detail
    band0, code0 = b.code()
    n0 = b.prbs_count()
    bands = set()
    lost = {"v": False}

    def hook(bb):
        bands.add(bb.loop("band"))
        if bb.sig("locked") == 0:
            lost["v"] = True
    b.word_hook = hook
    b.link.set_drift(drift_ppm_per_us)
    await Timer(100, unit="us")
    b.link.set_drift(0.0)
    b.word_hook = None
    band1, code1 = b.code()
    errs = b.prbs_count() - n0
    b.driver.cancel()
    ok = bands == {band0} and not lost["v"] and errs == 0
    return ok, (f"{rate / 1e9:.4f} Gb/s locks at ({band0}, {code0}), {drift_ppm_per_us * 100 / 1e4:+.0f} % over "
                f"100 us: bands {sorted(bands)}, end code {code1}, locked lost: {'yes' if lost['v'] else 'no'}, "
                f"PRBS errors {errs}")


@cocotb.test()
async def case_band_edge_r9(dut):
    """R9: rates whose lock sits just above a band's low-water mark (bands 1, 2, 3: code L + 12),
    drifting 1 % down over 100 us, and one at the top of the codes a lock takes in band 1 (the
    frequency of band 2 at code L - 4, just under its low-water mark, so the lock is in band 1 near
    code 890) drifting 1 % up: no band step, locked held, 0 PRBS errors."""
    name, corner = "band_edge_r9", "tt"
    runs = [(1, D["L"] + 12, -100.0), (2, D["L"] + 12, -100.0), (3, D["L"] + 12, -100.0), (2, D["L"] - 4, +100.0)]
    ok = True
    parts = []
    for k, (band, code, drift) in enumerate(runs):
        r_ok, detail = await band_edge_run(dut, corner, band, code, drift, seed=61 + k)
        ok = ok and r_ok
        parts.append(detail)
    record(name, ok, f"L = {D['L']}; " + "; ".join(parts))


STEP_UNLOCK_US = 5.0         # a rate step in TRACK the loop can't follow unlocks within this
STEP_RELOCK_US = 25.0        # and relocks at the new rate within this of the step (WAIT, warm sweep)


async def rate_step_run(dut, corner, rate, ppm, seed):
    """Lock at rate, hold, then step the rate by ppm in TRACK: (ok, detail)."""
    b = await start_bench(dut, corner, rate, "long", seed=seed)
    ok, t_lock, detail = await lock_and_hold(b, corner, rate, timeout_us=COLD_LOCK_US + 40)
    if not ok:
        b.driver.cancel()
        return False, f"{ppm / 1e4:+.1f} %: " + detail
    t0 = now_us()
    b.link.set_ppm(ppm)
    fell = await b.wait_until(lambda: b.sig("locked") == 0, STEP_UNLOCK_US)
    t_fell = now_us() - t0
    rose = fell and await b.wait_until(lambda: b.sig("locked") == 1, STEP_RELOCK_US - t_fell)
    t_rose = now_us() - t0
    err, held, slips = float("nan"), False, -1
    if rose:
        err = f_err(b, corner, rate * (1 + ppm * 1e-6))
        n0 = b.prbs_count()
        await b.run_words(4 * WINDOW_WORDS)
        held = b.sig("locked") == 1
        slips = b.prbs_count() - n0
    b.driver.cancel()
    ok = fell and rose and abs(err) <= RIGHT_F_TOL and held and slips == 0
    return ok, (f"{ppm / 1e4:+.1f} % at {rate / 1e9:.4g} Gb/s: unlocked "
                + (f"{t_fell:.2f} us" if fell else f"no (>{STEP_UNLOCK_US:.0f} us)")
                + ", relocked " + (f"{t_rose:.2f} us" if rose else "no")
                + f" after the step, f error {err * 100:+.3f} %, held 4 windows: {'yes' if held else 'no'}, "
                + f"PRBS errors after relock {slips}")


@cocotb.test()
async def case_rate_step_track(dut):
    """R8: a rate step in TRACK that the tracking gains can't follow (+1.5 % and -2 %, 1.25 Gb/s,
    long channel, tt law) leaves the phase slipping; the edge errors of its slips unlock within
    STEP_UNLOCK_US, and the loop relocks at the new rate within STEP_RELOCK_US of the step
    (within 0.5 %, held four windows with 0 PRBS errors)."""
    name, corner = "rate_step_track", "tt"
    ok = True
    parts = []
    for k, ppm in enumerate((15000, -20000)):
        r_ok, detail = await rate_step_run(dut, corner, 1.25e9, ppm, seed=71 + k)
        ok = ok and r_ok
        parts.append(detail)
    record(name, ok, "; ".join(parts))


async def idle_phases(dut, name, rate, n_tries):
    """R10: idle requested at many pclk phases against clk_word: STORED holds the band at the freeze
    and the STORE rule's code (the mean of intg's code over TRACK's last two complete windows, rounded
    half up, or intg's code at the freeze before two windows; model/loop.py's stored_by_rule on the
    words' record), no hang (IDLE within STORE's time-out, no time-out flag), then a warm relock."""
    corner = "ff"
    b = await start_bench(dut, corner, rate, "short", seed=71)
    b.trace = []
    ok, t_lock, detail = await lock_and_hold(b, corner, rate, timeout_us=COLD_LOCK_US + 60, hold_windows=1)
    if not ok:
        record(name, False, f"{rate / 1e9:.3g} Gb/s: " + detail)
        return
    f_dco = b.link.f_dco_hz
    rng = random.Random(5)
    bad = []
    phases = []
    worst_cycles = 0.0
    worst_relock = 0.0
    n_mean = 0
    for k in range(n_tries):
        await b.run_words(rng.randrange(3, 40))
        await Timer(rng.randrange(0, PCLK_NS * 1000), unit="ps")
        w_period_ps = 8e12 / b.link.f_dco_hz
        phases.append((get_sim_time("ps") % w_period_ps) / w_period_ps)
        got, cycles = await go_idle(b)
        worst_cycles = max(worst_cycles, cycles)
        stored = await b.read(A["STORED"])
        status = await b.read(A["STATUS"])
        frozen = (b.loop("band"), b.loop("code"))
        _, rule_fine, sums = stored_by_rule([w[3] for w in b.trace], [w[4] for w in b.trace], D["KW"])
        rule = (frozen[0], rule_fine)
        n_mean += len(sums) >= 2
        s_code = ((stored >> 10) & 3, stored & 1023)
        timeout = (status >> 9) & 1
        await Timer(2, unit="us")
        t0 = now_us()
        await b.ctrl(enable=1, warm=1, wake=1)
        relocked = await b.wait_until(lambda: b.sig("locked") == 1, WARM_RELOCK_US + 10, poll_ns=50)
        t_rel = now_us() - t0
        worst_relock = max(worst_relock, t_rel)
        if not (got and stored >> 15 and s_code == rule and not timeout and relocked
                and t_rel <= WARM_RELOCK_US):
            bad.append(f"try {k}: IDLE {'yes' if got else 'no'} in {cycles:.0f} pclk, stored {s_code} "
                       f"against the rule's {rule} (intg {frozen}, {len(sums)} windows), time-out flag "
                       f"{timeout}, relock {t_rel:.2f} us")
    bins = len({int(p * 16) for p in phases})
    record(name, not bad, f"{rate / 1e9:.3g} Gb/s short, ff law, DCO {f_dco / 1e6:.0f} MHz: {n_tries} idle "
           f"requests ({n_mean} after two windows in TRACK: STORED their mean), request phases cover "
           f"{bins} of 16 sixteenths of a word; worst IDLE after "
           f"{worst_cycles:.0f} pclk, worst warm relock {worst_relock:.2f} us"
           + ("; " + "; ".join(bad[:4]) if bad else ""))


@cocotb.test()
async def case_idle_phases_r10_slow(dut):
    await idle_phases(dut, "idle_phases_r10_slow", 1.10e9, 50)


@cocotb.test()
async def case_idle_phases_r10_fast(dut):
    await idle_phases(dut, "idle_phases_r10_fast", 2.30e9, 50)


@cocotb.test()
async def case_data_stop_before_idle_s4(dut):
    """S4: data stops in TRACK (unlock: the held code is stored), idle is then requested from ACQ
    (WAIT): STORED keeps the code from before the loss; wake with data back at +1 %: warm relock."""
    name, corner, rate = "data_stop_before_idle_s4", "tt", 1.25e9
    b = await start_bench(dut, corner, rate, "long", seed=81)
    ok, t_lock, detail = await lock_and_hold(b, corner, rate, timeout_us=COLD_LOCK_US + 40)
    if not ok:
        record(name, False, "cold lock first: " + detail)
        return
    code0 = b.code()
    b.link.set_constant(0, 0, 0, 0)
    unlocked = await b.wait_until(lambda: b.sig("locked") == 0, 3 * WINDOW_WORDS * 0.02, poll_ns=20)
    await Timer(2, unit="us")
    st = b.seq_state()
    idle_ok, _ = await go_idle(b)
    stored = await b.read(A["STORED"])
    s_code = ((stored >> 10) & 3, stored & 1023)
    await Timer(3, unit="us")
    b.link.set_data()
    b.link.set_ppm(10000)
    t0 = now_us()
    await b.ctrl(enable=1, warm=1, wake=1)
    relocked = await b.wait_until(lambda: b.sig("locked") == 1, WARM_RELOCK_US + 10, poll_ns=50)
    t_rel = now_us() - t0
    dh = abs(s_code[1] - code0[1]) if s_code[0] == code0[0] else 9999
    ok = unlocked and st == SEQ["ACQ"] and idle_ok and stored >> 15 and dh <= 2 and relocked \
        and t_rel <= WARM_RELOCK_US
    record(name, ok, f"code before the loss {code0}, sequencer after the unlock {st} (ACQ = 2), "
           f"STORED {s_code} after idle from ACQ ({dh} codes off), warm relock at +1 % {t_rel:.2f} us")


@cocotb.test()
async def case_prbs_checker_s3(dut):
    """S3: the checker on PRBS7 (0 errors, sync), a stuck-at-0 stream, a stuck-at-1 stream and a
    dead path (the 180-degree data sampler's demultiplexer stuck at 0): errors counted, no sync."""
    name = "prbs_checker_s3"
    b = Bench(dut)
    await b.reset()
    lfsr = [0x7F]

    def prbs_bits(n):
        out = []
        for _ in range(n):
            lf = lfsr[0]
            nb = ((lf >> 6) ^ (lf >> 5)) & 1
            lfsr[0] = ((lf << 1) | nb) & 0x7F
            out.append(nb)
        return out

    def pack(bits):
        return sum(bit << i for i, bit in enumerate(bits))
    streams = {
        "prbs7": lambda: pack(prbs_bits(8)),
        "stuck_at_0": lambda: 0,
        "stuck_at_1": lambda: 0xFF,
        "dead_path_d180": lambda: pack(prbs_bits(8)) & 0x55,
    }
    gen = {"f": streams["prbs7"]}
    b.manual = lambda: (gen["f"](), 0)
    b.link = None
    b.start_driver()
    res = {}
    for sname, f in streams.items():
        gen["f"] = f
        await b.run_words(4)
        await b.write(A["CTRL"], 1 << 4)             # clear the count (enable low: the loop is off)
        await Timer(200, unit="ns")
        w0 = b.words
        await b.run_words(64)
        res[sname] = (await b.read(A["PRBS"]), int(dut.u_prbs.sync.value), b.words - w0)
    ok = res["prbs7"][0] == 0 and res["prbs7"][1] == 1
    for sname in ("stuck_at_0", "stuck_at_1", "dead_path_d180"):
        ok = ok and res[sname][0] > 0 and res[sname][1] == 0
    record(name, ok, ", ".join(f"{k}: {v[0]} errors in {16 * v[2]} bits, sync {v[1]}" for k, v in res.items()))


async def stall_run(dut, corner, rate, regs_w, seed):
    """ACQ started 14 codes above the rate's code: (started, false lock, locked, slips, f error)."""
    tt = law(corner)
    band_r = 1                                         # the band that holds 625 MHz above L
    code_r = min(range(1024), key=lambda c: abs(tt.f_hz(band_r, c) - rate / 2))
    b = await start_bench(dut, corner, rate, "short", seed=seed, regs_w=regs_w)
    await b.ctrl(enable=1)
    ok_start = await b.wait_until(lambda: b.loop("mode") == MODE["ACQ"], 5, poll_ns=10)
    await FallingEdge(dut.clk_word)                    # half a word before the loop's next edge
    dut.u_loop.band.value = band_r                     # intg 14 codes above the rate's code
    dut.u_loop.intg.value = (code_r + 14) << 10
    await Timer(1, unit="ns")
    start_code = b.code()
    false_lock = {"v": False}

    def hook(bb):
        if bb.sig("locked") and abs(f_err(bb, corner, rate)) > 0.001:
            false_lock["v"] = True
    b.word_hook = hook
    got = await b.wait_until(lambda: b.sig("locked") == 1, 40, poll_ns=50)
    n0 = b.prbs_count()
    await b.run_words(D["N"] * WINDOW_WORDS)
    b.word_hook = None
    b.driver.cancel()
    return ok_start and start_code == (band_r, code_r + 14), false_lock["v"], got, b.prbs_count() - n0, \
        f_err(b, corner, rate), (band_r, code_r)


@cocotb.test()
async def case_stall_14lsb_r5(dut):
    """R5: ACQ started 14 codes above the rate's code (1.25 Gb/s, short channel, 1 ps RJ), once with
    R5's gains (r = 2, ki = 8, kp = 8) and once with the defaults. `locked` must never be
    high while intg's code is more than 0.1 % off the rate, and a lock must hold N windows with no
    phase slip (0 PRBS errors)."""
    name, corner, rate = "stall_14lsb_r5", "tt", 1.25e9
    parts = []
    ok = True
    for label, regs_w, seed in (("review gains r 2, ki 8, kp 8", ((A["R"], 2), (A["GAIN_A"], 8 | 8 << 4)), 91),
                                ("defaults", (), 92)):
        started, false, got, slips, err, rate_code = await stall_run(dut, corner, rate, regs_w, seed)
        part_ok = started and not false and (not got or (slips == 0 and abs(err) <= 0.001))
        ok = ok and part_ok
        parts.append(f"{label}: started at the rate's {rate_code} + 14: {'yes' if started else 'no'}, "
                     f"locked {'rose' if got else 'never rose in 40 us'}, locked while off: "
                     f"{'yes' if false else 'no'}" + (f", after locked {slips} PRBS errors, f error "
                                                      f"{err * 100:+.3f} %" if got else ""))
    record(name, ok, "; ".join(parts))


@cocotb.test()
async def case_apb_readback(dut):
    """Every register: the defaults (from rtl/rx_pkg.sv through model/registers.py), then ones,
    0x5555 and 0xAAAA masked to each field, read back; the read-only registers and an unmapped
    address ignore writes."""
    name = "apb_readback"
    b = Bench(dut)
    await b.reset()
    rw = {  # register: (mask, default)
        "BOOST": (0x7, D["BOOST"]), "R": (0xF, D["R"]),
        "GAIN_A": (0xFF, D["KI_ACQ"] | D["KP_ACQ"] << 4), "GAIN_T": (0xFF, D["KI_TRK"] | D["KP_TRK"] << 4),
        "GAIN_C": (0xFF, D["KI_CNF"] | D["KP_CNF"] << 4),
        "KW": (0xF, D["KW"]), "N": (0xF, D["N"]), "T": (0xFFFF, D["T"]), "T_U": (0xFFFF, D["T_U"]),
        "S": (0x3FF, D["S"]), "M": (0x3FF, D["M"]), "L": (0x3FF, D["L"]), "B0": (0x1FFF, D["B0"]), "GX": (0x1F, D["GX"]),
        "T_START": (0xFFFF, D["T_START"]), "T_ACQ": (0xFFFF, D["T_ACQ"]), "T_WARM": (0xFFFF, D["T_WARM"]),
    }
    bad = []
    n = 0
    for reg, (mask, dflt) in rw.items():
        v = await b.read(A[reg])
        n += 1
        if v != dflt:
            bad.append(f"{reg} default {v} != {dflt}")
    ro = {}
    for reg in ("STORED", "STATUS", "CODE", "PRBS"):
        ro[reg] = await b.read(A[reg])
    for pat in (0xFFFF, 0x5555, 0xAAAA, 0x0000):
        for reg, (mask, _) in rw.items():
            await b.write(A[reg], pat)
            v = await b.read(A[reg])
            n += 1
            if v != pat & mask:
                bad.append(f"{reg} wrote {pat:#06x} read {v:#06x}")
    ctrl_ok = True
    for pat in (0b01, 0b10, 0b00):
        await b.write(A["CTRL"], pat)
        v = await b.read(A["CTRL"])
        n += 1
        if v & 0x3 != pat:
            ctrl_ok = False
            bad.append(f"CTRL wrote {pat} read {v}")
    for reg in ("STORED", "STATUS", "CODE", "PRBS"):
        await b.write(A[reg], 0xFFFF)
        v = await b.read(A[reg])
        n += 1
        if v != ro[reg]:
            bad.append(f"{reg} (read-only) changed to {v:#06x} from {ro[reg]:#06x} on a write")
    await b.write(63, 0xFFFF)
    v = await b.read(63)
    if v != 0:
        bad.append(f"unmapped 63 read {v:#06x}")
    record(name, not bad and ctrl_ok, f"{n} reads: {len(rw)} read-write registers, CTRL, 4 read-only "
           f"registers and an unmapped address"
           + ("; " + "; ".join(bad[:6]) if bad else ": all as written, defaults as rtl/rx_pkg.sv"))


@cocotb.test()
async def case_sequence_start_idle_wake(dut):
    """The sequencer's enables with the default t_start: START cold (en_fast high) lasts t_start;
    IDLE holds en_bias with en_rx, en_dco and en_fast low; a warm START waits t_warm only, with
    en_fast low (S2, R14)."""
    name, corner, rate = "sequence_start_idle_wake", "tt", 1.25e9
    b = await start_bench(dut, corner, rate, "long", seed=101, t_start=None)
    en = lambda: (b.sig("en_bias"), b.sig("en_rx"), b.sig("en_fast"), b.sig("en_dco"))
    off = en()
    t0 = now_us()
    await b.ctrl(enable=1)
    await b.wait_until(lambda: b.seq_state() == SEQ["START"], 1, poll_ns=20)
    start_en = en()
    got = await b.wait_until(lambda: b.seq_state() != SEQ["START"], D["T_START"] * 0.32 + 5, poll_ns=500)
    t_start = now_us() - t0
    after = en()
    want = D["T_START"] * K["TICK_PCLK"] * PCLK_NS / 1000
    ok = off == (0, 0, 0, 0) and start_en == (1, 1, 1, 1) and after == (1, 1, 0, 1) \
        and abs(t_start - want) < 1.0
    locked = await b.wait_until(lambda: b.sig("locked") == 1, COLD_LOCK_US + 40)
    idle_ok, _ = await go_idle(b)
    idle_en = en()
    await Timer(1, unit="us")
    t1 = now_us()
    await b.ctrl(enable=1, warm=1, wake=1)
    await b.wait_until(lambda: b.seq_state() == SEQ["START"], 1, poll_ns=10)
    warm_en = en()
    await b.wait_until(lambda: b.seq_state() != SEQ["START"], 5, poll_ns=10)
    t_warm = now_us() - t1
    want_warm = D["T_WARM"] * K["TICK_PCLK"] * PCLK_NS / 1000
    ok = ok and locked and idle_ok and idle_en == (1, 0, 0, 0) and warm_en == (1, 1, 0, 1) \
        and t_warm < want_warm + 0.3
    record(name, ok, f"enables (bias, rx, fast, dco): OFF {off}, cold START {start_en} for {t_start:.1f} us "
           f"(t_start {want:.1f}), ACQ {after}, IDLE {idle_en}, warm START {warm_en} for {t_warm:.2f} us "
           f"(t_warm {want_warm:.2f}); locked before idle: {'yes' if locked else 'no'}")


# --- stopping from TRACK: enable written low, presetn (V3, T3) ------------------------------------

SQ_STOP = 7                   # the sequencer's stop state (rtl/rx_pkg.sv SQ_STOP)
OUTPUTS = ("band", "fine", "boost", "en_bias", "en_rx", "en_fast", "en_dco", "prdata", "pready",
           "rx_data", "locked", "fail")
STOP_CODES = {"top": (3, 990), "bottom": (0, 40)}    # ff law: the DCO near its top and its bottom


def unknown_outputs(dut):
    """The outputs that are not 0 or 1 in every bit now (Verilator is two-state: none can be
    there; the check holds the cases to it on a four-state simulator too)."""
    return [n for n in OUTPUTS if not getattr(dut, n).value.is_resolvable]


async def track_at(dut, name, where, seed):
    """rx_logic locked in TRACK at the ff law's rate of STOP_CODES[where] (short channel):
    (bench, detail) or (None, why)."""
    corner = "ff"
    rate = 2 * law(corner).f_hz(*STOP_CODES[where])
    b = await start_bench(dut, corner, rate, "short", seed=seed)
    ok, t_lock, detail = await lock_and_hold(b, corner, rate, timeout_us=COLD_LOCK_US + 80, hold_windows=1)
    in_track = await b.wait_until(lambda: b.seq_state() == SEQ["TRACK"], 2, poll_ns=20)
    band = b.sig("band")
    if not (ok and in_track and band == STOP_CODES[where][0]):
        b.driver.cancel()
        return None, (f"{rate / 1e9:.4f} Gb/s, ff law: no TRACK in band {STOP_CODES[where][0]} to stop from "
                      f"(sequencer {b.seq_state()}, band {band}): " + detail)
    return b, f"{rate / 1e9:.4f} Gb/s short, ff law, TRACK at band {band} fine {b.sig('fine')}"


async def watch_stop(b, t_max_us, step_ns=2):
    """Poll every step_ns until the sequencer is OFF and t_max_us has passed: when `locked` and
    en_dco fell (us from now), whether STOP was seen and en_dco high all through it, and every
    unknown output seen."""
    dut = b.dut
    t0 = now_us()
    seen = {"stop": False, "en_dco_in_stop": True, "t_locked": None, "t_en_dco": None, "locked_again": False,
            "unknown": set()}
    while now_us() - t0 < t_max_us:
        st = b.seq_state()
        if st == SQ_STOP:
            seen["stop"] = True
            seen["en_dco_in_stop"] &= b.sig("en_dco") == 1
        if seen["t_locked"] is None and b.sig("locked") == 0:
            seen["t_locked"] = now_us() - t0
        elif seen["t_locked"] is not None and b.sig("locked") == 1:
            seen["locked_again"] = True
        if seen["t_en_dco"] is None and b.sig("en_dco") == 0:
            seen["t_en_dco"] = now_us() - t0
        seen["unknown"].update(unknown_outputs(dut))
        await Timer(step_ns, unit="ns")
    return seen


async def enable_low_case(dut, name, where, seed):
    """V3: enable written low in TRACK. The sequencer passes STOP (en_dco still high: the loop
    freezes and acknowledges, as in STORE), then OFF; `locked` falls (the loop's own, in STOP)
    before en_dco falls and stays
    low with the clock stopped; STATUS reads OFF, not locked, loop mode HOLD, no time-out; no
    unknown output."""
    b, where_detail = await track_at(dut, name, where, seed)
    if b is None:
        record(name, False, where_detail)
        return
    await b.run_words(random.Random(seed).randrange(3, 40))
    await b.write(A["CTRL"], 0)                        # enable low
    seen = await watch_stop(b, 4.0)
    status = await b.read(A["STATUS"])
    st_state, st_locked, st_mode, st_timeout = status & 7, (status >> 3) & 1, (status >> 6) & 7, (status >> 9) & 1
    t_l, t_e = seen["t_locked"], seen["t_en_dco"]
    ok = (seen["stop"] and seen["en_dco_in_stop"] and t_l is not None and t_e is not None and t_l < t_e
          and not seen["locked_again"] and b.seq_state() == SEQ["OFF"] and b.sig("en_dco") == 0
          and b.sig("locked") == 0 and st_state == SEQ["OFF"] and st_locked == 0 and st_mode == MODE["HOLD"]
          and st_timeout == 0 and not seen["unknown"])
    b.driver.cancel()
    fmt = lambda t: "never" if t is None else f"{t * 1000:.0f} ns"
    record(name, ok, f"{where_detail}; enable written low: STOP seen {'yes' if seen['stop'] else 'no'} "
           f"(en_dco high through it: {'yes' if seen['en_dco_in_stop'] else 'no'}), locked fell after "
           f"{fmt(t_l)}, en_dco after {fmt(t_e)}, locked high again: {'yes' if seen['locked_again'] else 'no'}; "
           f"STATUS state {st_state}, locked {st_locked}, loop mode {st_mode}, time-out {st_timeout}; "
           f"unknown outputs {sorted(seen['unknown']) or 'none'}")


async def presetn_case(dut, name, where, seed):
    """T3: presetn pulsed low (200 ns) in TRACK. `locked` and en_dco fall with it, at once (the
    clk_word domain is reset with presetn, so no clock edge is needed); with presetn high again
    the sequencer stays OFF (enable reset low), the clock stopped and `locked` low; STATUS reads
    OFF and not locked; no unknown output. Then enable again: START, and the loop in ACQ."""
    b, where_detail = await track_at(dut, name, where, seed)
    if b is None:
        record(name, False, where_detail)
        return
    await b.run_words(random.Random(seed).randrange(3, 40))
    await Timer(random.Random(seed + 1).randrange(0, PCLK_NS * 1000), unit="ps")
    dut.presetn.value = 0
    await Timer(1, unit="ns")
    at_once = (b.sig("locked"), b.sig("en_dco"))
    seen = await watch_stop(b, 0.2)
    dut.presetn.value = 1
    w0 = b.words
    after = await watch_stop(b, 2.0)
    status = await b.read(A["STATUS"])
    st_state, st_locked = status & 7, (status >> 3) & 1
    edges, seq_off = b.words - w0, b.seq_state()
    off_ok = (at_once == (0, 0) and not seen["locked_again"] and not after["locked_again"]
              and after["t_locked"] is not None and after["t_locked"] < 0.01
              and after["t_en_dco"] is not None and after["t_en_dco"] < 0.01 and seq_off == SEQ["OFF"]
              and edges == 0
              and st_state == SEQ["OFF"] and st_locked == 0 and not seen["unknown"] and not after["unknown"])
    await b.write(A["T_START"], SHORT_T_START)       # the registers are back at their defaults
    await b.ctrl(enable=1)
    acq = await b.wait_until(lambda: b.seq_state() == SEQ["ACQ"] and b.loop("mode") == MODE["ACQ"], 5, poll_ns=20)
    b.driver.cancel()
    record(name, off_ok and acq, f"{where_detail}; presetn low for 200 ns: 1 ns later locked {at_once[0]}, "
           f"en_dco {at_once[1]}; locked high again: {'yes' if seen['locked_again'] or after['locked_again'] else 'no'}; "
           f"2 us after presetn rose: sequencer {seq_off}, clk_word rising edges {edges} since, "
           f"STATUS state {st_state}, locked {st_locked}; unknown outputs "
           f"{sorted(seen['unknown'] | after['unknown']) or 'none'}; enabled again: ACQ "
           f"{'reached' if acq else 'not reached in 5 us'}")


@cocotb.test()
async def case_enable_low_track_top(dut):
    await enable_low_case(dut, "enable_low_track_top", "top", seed=111)


@cocotb.test()
async def case_enable_low_track_bottom(dut):
    await enable_low_case(dut, "enable_low_track_bottom", "bottom", seed=112)


@cocotb.test()
async def case_presetn_track_top(dut):
    await presetn_case(dut, "presetn_track_top", "top", seed=113)


@cocotb.test()
async def case_presetn_track_bottom(dut):
    await presetn_case(dut, "presetn_track_bottom", "bottom", seed=114)


# --- acquire(): the lane's code ------------------------------------------------------------------


@cocotb.test()
async def acquire_run(dut):
    """Run by benches.logic.acquire() alone: lock, hold two windows, request idle, read STORED."""
    if os.environ.get("ACQ_LAW"):
        # the law a bench measured at its corner, at every code (benches/logic.py acquire())
        rec_law = json.loads(Path(os.environ["ACQ_LAW"]).read_text())
        f_hz = np.asarray(rec_law["f_hz"], dtype=float)
        if f_hz.shape != (4, 1024):
            raise ValueError(f"acquire_run: the law file holds a {f_hz.shape} table, not (4, 1024)")
        the_law = DcoLaw({b: (np.arange(1024, dtype=float), f_hz[b]) for b in range(4)},
                         name=rec_law.get("name", "measured"), run=rec_law.get("run", ""))
    else:
        the_law = law(os.environ["ACQ_CORNER"])
    rate = float(os.environ["ACQ_RATE"])
    channel = os.environ.get("ACQ_CHANNEL", "long")
    rj = os.environ.get("ACQ_RJ", "")
    seed = int(os.environ.get("ACQ_SEED", "1"))
    max_words = int(os.environ.get("ACQ_MAX_WORDS", "20000"))
    out = os.environ["ACQ_OUT"]
    b = Bench(dut)
    await b.reset()
    b.link = Link(rate, the_law, rj_ui_rms=(float(rj) if rj else RJ_S[channel] * rate),
                  channel=channel, seed=seed)
    b.trace = []
    b.start_driver()
    await b.write(A["T_START"], SHORT_T_START)
    await b.ctrl(enable=1)
    rec = {"locked": False}
    while b.words < max_words and b.sig("locked") == 0 and b.sig("fail") == 0:
        await Timer(200, unit="ns")
    if b.sig("locked"):
        await b.run_words(2 * WINDOW_WORDS)
        got, _ = await go_idle(b)
        stored = await b.read(A["STORED"])
        rec = {"locked": bool(got and stored >> 15), "band": (stored >> 10) & 3, "fine": stored & 1023,
               "intg_code": list(b.code()), "kw": D["KW"], "why": "" if got else "no IDLE after the idle request"}
    else:
        rec["why"] = f"fail={b.sig('fail')}, words {b.words}"
    rec["trace"] = b.trace
    rec["assumptions"] = b.link.assumptions()
    with open(out, "w") as f:
        json.dump(rec, f)
