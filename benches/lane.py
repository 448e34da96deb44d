"""Bench lane: the receiver slice on transistors, PRBS7 through a channel, bits compared.

Run by signoff as a command bench (every leaf block in `cell`): it includes $SIGNOFF_HEADER (the
corner's models, temperature and vdd) and $SIGNOFF_NETLIST (the cells) in its own decks, works in
$SIGNOFF_DIR and runs one ngspice thread at a time. In every deck the DCO's enable is held low
through the operating point and released by a real edge (L2); nothing else starts the ring. Steps:
  1. The code from rx_logic (R6): the DCO law at this corner, measured in this run's folder as the
     model bench measures it (benches/model.py measure_law: benches/dco_curve.py's operating points
     and transients, model/loop.py's DcoLaw); then rx_logic in Verilator acquiring on the model at
     this rate and channel (benches/logic.py acquire(): model/loop.py's Link until `locked`), whose
     stored code (intg's) the lane runs at; rx_logic acquires on the law measured here.
  2. Alignment: a short run with data, and a vernier run of one sampler for its aperture delay;
     the data is moved so that the data samplers decide at the eye's centre. The short run is the
     lane's deck with its data from 2 ns on (the data path does not wait for the ring); its
     crossings are taken to the lane's time and set against its data clocks from the lane's first
     judged bit on (align_window, alignment_reading).
  3. The lane: PRBS7 bits through the driver (50 ohm a side, 800 mVppd into a matched load, edges
     150 ps from 20 to 80 %), the channel, rx_term, two CTLE stages, four samplers, four
     demultiplexers; the bits read at the demultiplexer outputs through the port-to-time map (R4).
     The run checks its own alignment: its data samplers' offset from its own eye centre (its clocks,
     the measured aperture, its CTLE output's crossings) must be within 0.05 UI, else the bench fails.
     The lane's whole words then go through rx_logic's 1:2 and PRBS7 checker in Icarus
     (benches/lane_replay_tb.sv; R4, S3): rx_data against the bits sent, the checker's count from
     the second word on (the first fills its history) and its sync after the last.
  4. Model agreement (R3): the deterministic eye width (no jitter, no offset, threshold 0;
     model/stateye.py's eye_width_ui) of the lane's CTLE output over the bits sent that lie wholly in
     its window, and of the same bits superposed (stateye.superpose) from the transistor bit
     response at this corner, channel, rate and boost (benches/pulse.py, run in this folder).
Prints: errors (data_errors + edge_errors: a data bit against the bit sent, and an edge sample
against the bits sent wherever two neighbours are equal, L1), bits, energy_pj_per_bit and
eye_offset_mv (over whole PRBS7 periods), dco_error_ppm (R6: the bench fails above 500 ppm at
rx_logic's code, after printing its figures), drift_ui, sampling_offset_ui, the early and late calls
of the tracking detector (IAPD) and the acquisition detector (ABPD) on the lane's bits, the code
(dco_band, dco_fine; dco_acquired_band and _fine before any offset), dco_model_mhz (the law
measured here at the acquired code, the law the logic acquired on), dco_law_check_ppm, lock_time_us (ACQ's start to `locked` on the model), rx_data_errors (counted in
errors too), rx_data_bits, checker_errors, checker_bits, checker_sync, eye_width_lane_ui,
eye_width_model_ui and eye_width_error_pct (100 |W_model - W_lane| / W_lane). Each block draws from
its own ideal supply at vdd (SUPPLY_BLOCKS), and its energy per bit over the same whole PRBS7
periods as energy_pj_per_bit (the sum over every supply) is printed as '# energy_by_block NAME
PJ_PER_BIT'; the blocks must make up the total within 0.5 %, else the bench fails (a block left on
the node vdd, which no block should draw from).
Options (each may also come from `signoff sim ... --at NAME=VALUE`, which sets $SIGNOFF_NAME):
  --rate-gbps R        the data rate, 1.125 to 1.375 (rate_gbps; default 1.25)
  --channel NAME       long (the default, the specification's lane) or short (channel); the CTLE
                       boost is the register value for that channel (model/registers.py)
  --phase-ui X         move the data X UI later than the aligned phase (phase_ui; R4: +-0.15)
  --code-offset-pct P  set the DCO code P % of B0 + band S + fine above the one rx_logic gave
                       (code_offset_pct; R6: +1)
"""

import argparse
import importlib
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure  # noqa: E402
from benches import model as model_bench  # noqa: E402
from model import channel, loop  # noqa: E402

RATE_GBPS = 1.25                    # the specification's rate
RATE_RANGE_GBPS = (1.125, 1.375)    # the product's rates
EDGE_2080_S = 150e-12               # bench driver edges, 20 to 80 %
EDGE_S = measure.ramp_0_100_s(EDGE_2080_S)    # the same linear edge, 0 to 100 % (250 ps)
DRIVE_V = 0.4                       # open-circuit volts a side: 800 mVppd into a matched load
T_EN_DCO_S = 0.5e-9                 # en_dco's release edge (mid-rail), after the operating point (L2)
T_SETTLE_S = 20e-9                  # driver at 0 V differential while the DCO starts and settles (R2, L2):
                                    # the release kicks the DCO's mirror gate, tau about 2.3 ns at tt (doc/failures.md)
T_ALIGN_DATA_S = 2e-9               # the alignment run's data starts here: en_dco's edge moves the CTLE output's
                                    # common mode by up to 26 mV before 2 ns, its mean by under 0.6 mV after
                                    # (tt, the lane's align.dat in CI at 653bc50)
ALIGN_BITS = 40                     # the alignment run's PRBS7 bits: its crossings place the eye centre
ALIGN_CLOCK_PERIODS = 10            # the alignment run lasts to T_SETTLE_S + this many DCO periods at least: its
                                    # data clocks are read from the lane's first judged bit on (7 or more ck0 edges
                                    # below 2 ns of path delay, at every rate)
READ_TAIL_PERIODS = 3               # the lane run's end after its last bit's arrival: a word loaded (ckd4 rising)
                                    # before the last judged bit is read two periods later (ckd4 falling)
DCO_ERROR_MAX_PPM = 500             # R6: the lane's DCO at rx_logic's code; further off, the open-loop lane drifts out of the eye
T_STEP_S = 10e-12                   # the largest time step; edges take smaller ones by error control
SAMPLING_OFFSET_MAX_UI = 0.05       # the judged run's own sampling offset from its eye centre (L2)
BAND_S = 768                        # fine codes a band adds (architecture)
B0 = 1344                           # dco_core's base current in fine LSBs, 14 mirror units (cells/dco_core.spice, XMMB0)
PATTERN = measure.prbs7(127)
DEMUXES = ("d0", "e90", "d180", "e270")
SAMPLER_PHASE = {"d0": "ck0", "e90": "ck90", "d180": "ck180", "e270": "ck270"}
RETIME_PHASE = {"d0": "ck270", "e90": "ck270", "d180": "ck0", "e270": "ck90"}   # doc/interfaces.md
# Every block's supply pin hangs on its own node, held at vdd by its own ideal source V<node>, so that
# the energy splits by block; vdd itself feeds nothing, and a block left on it shows as the blocks
# missing the total. (0 V ammeters from one vdd node left that node with no conductance of its own,
# and KLU's operating point then failed at ff and at 1.125 Gb/s: doc/failures.md.) Every node
# solves as with one supply node. The wires and loads are capacitors to ground: what charges them
# is drawn by the block that drives them.
SUPPLY_BLOCKS = {"rx_term": "vdd_term", "ctle_stage1": "vdd_ctle1", "ctle_stage2": "vdd_ctle2",
                 "bias_gen": "vdd_bias", "idac10": "vdd_dac", "dac_reg": "vdd_reg", "dco_core": "vdd_dco",
                 "clk_div": "vdd_div", "sa_latch_x4": "vdd_sa", "tspc_demux4_x4": "vdd_dm"}
ENERGY_SPLIT_TOLERANCE = 0.005      # the blocks' sum against the supply's total
ENERGY_SPLIT_FLOOR_J = 1e-18        # below 1 aJ a bit the sum and total are both nothing (the 1 Tohm shunts)
# signoff writes each --at value into the header as `.param NAME=VALUE`; a word such as `short`
# must then name a parameter, or ngspice stops on the header. The channel names are defined here.
CHANNEL_PARAMS = ".param long=1 short=2 $ channel names, so that the header's .param channel=NAME reads"


class LaneError(RuntimeError):
    """The bench can't give its figures."""


DECK_CPU_S = {}     # CPU seconds of each ngspice deck that run() ran, by deck name


def cpu_by_part(marks):
    """[(part, CPU s)] from [(part, the bench's CPU s when that part ended)], in order: each part's
    own share, the first counted from 0. No marks, or a mark below the one before, fail."""
    if not marks:
        raise LaneError("no CPU marks to split by part")
    out, before = [], 0.0
    for name, at in marks:
        if not np.isfinite(at) or at < before:
            raise LaneError(f"the CPU mark of {name!r} ({at} s) falls below the one before ({before} s)")
        out.append((name, at - before))
        before = at
    return out


def cpu_line(marks, total_s, bits_compared, decks_s, bits_sent):
    """The log line of the bench's CPU (user + system seconds, getrusage: its own Python and every
    program it ran and waited for, the ngspice runs, Verilator and Icarus): the total, a compared bit,
    by part (cpu_by_part), and by ngspice deck of this module's own (decks_s, with the judged lane
    run's CPU a bit sent)."""
    if bits_compared <= 0 or bits_sent <= 0:
        raise LaneError(f"no CPU a bit over {bits_compared} bits compared and {bits_sent} sent")
    parts = cpu_by_part(marks)
    if total_s < marks[-1][1]:
        raise LaneError(f"the bench's CPU ({total_s} s) falls below its last mark ({marks[-1][1]} s)")
    by_part = "; ".join(f"{name} {seconds / 60:.1f}" for name, seconds in parts)
    by_deck = "; ".join(f"{name}.sp {seconds:.1f}" for name, seconds in decks_s.items())
    lane = (f", the judged run lane.sp {decks_s['lane'] / bits_sent:.2f} CPU s a bit sent ({bits_sent})"
            if "lane" in decks_s else "")
    return (f"CPU of this bench (user + system, its Python and the ngspice, Verilator and Icarus runs it waited "
            f"for): {total_s / 60:.1f} min, {total_s / bits_compared:.2f} CPU s a bit compared ({bits_compared}); "
            f"by part, min: {by_part}; by ngspice deck of its own, s: {by_deck}{lane}")


def say(line):
    """A progress line, with the wall-clock time, flushed at once (command.log fills as it goes)."""
    print(f"# {time.strftime('%H:%M:%S')} {line}", flush=True)


def cpu_s():
    """CPU seconds used so far by this bench and the simulators it ran."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def boost_for(channel_name):
    """The CTLE boost code for a channel and its bits (b0, b1, b2): rx_logic's register value,
    BOOST_BY_CHANNEL of model/registers.py (read from the RTL's package)."""
    try:
        registers = importlib.import_module("model.registers")
        code = registers.BOOST_BY_CHANNEL[channel_name]
        return code, tuple(registers.boost_bits(code))
    except (ImportError, KeyError, ValueError, OSError, AttributeError) as error:
        raise LaneError(f"no boost code for the {channel_name} channel from model/registers.py: {error!r}") from None


def env(name):
    value = os.environ.get(name)
    if not value:
        raise LaneError(f"${name} is not set: run this bench through signoff (make lane)")
    return value


def pwl(points, scale=1.0, offset=0.0):
    """An ngspice PWL source's value from (time, volts) corners, scaled and offset."""
    return "PWL(" + " ".join(f"{t:.6e} {offset + scale * v:.6f}" for t, v in points) + ")"


def control(tstep_s, tstop_s, vectors, data_file):
    """The deck's control section: one thread, KLU, a transient, the vectors written as columns."""
    return [".control", "set num_threads=1",
            "option klu",                   # about a fifth faster than Sparse on the lane (no bipolars here)
            # 1 Tohm from every node to ground (1.9 pA at 1.89 V): with the extracted dco_core at ff, 1.89 V,
            # -40 C, KLU's source stepping failed without it and completed with it (the CTLE's output within
            # 0.05 mV of Sparse's point); ngspice's transient-op fallback had left the CTLE with no data
            "option rshunt=1e12",
            # only the vectors written are kept through the transient: the bench at tt on afc127f's cells,
            # run with and without it, wrote align.dat, aperture.dat and lane.dat equal byte for byte and
            # printed the same figures; its three decks took 819 CPU s against 875 (lane.sp over its first
            # 30 ns: 747 MB against 865)
            "save " + " ".join(vectors),
            f"tran {tstep_s:.3e} {tstop_s:.4e}", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
            f"wrdata {data_file} " + " ".join(vectors), "quit", ".endc", ".end"]


def en_dco_points(vdd_v):
    """en_dco: low through the operating point, then one rising edge to the lane's CMOS level vdd,
    150 ps from 20 to 80 % (a 250 ps linear ramp), mid-rail at T_EN_DCO_S (L2)."""
    return [(0.0, 0.0), (T_EN_DCO_S - EDGE_S / 2, 0.0), (T_EN_DCO_S + EDGE_S / 2, vdd_v)]


def control_sources(vdd_v, band, fine, boost):
    """The bench's stand-ins for rx_logic's outputs: static CMOS levels on the code (fine[9:0] on
    fi0..fi9, band[1:0] on bi0, bi1, into dac_reg) and the enables, and en_dco released by a real
    edge through 50 ohm (a bench driver) after the operating point."""
    if not (0 <= band <= 3 and 0 <= fine <= 1023):
        raise LaneError(f"no such DCO code: band {band}, fine {fine}")
    levels = {f"fi{k}": (fine >> k) & 1 for k in range(10)}
    levels |= {"bi0": band & 1, "bi1": band >> 1 & 1}
    levels |= {f"b{k}": bit for k, bit in enumerate(boost)}
    levels |= {"en_bias": 1, "en_rx": 1, "en_div": 1, "en_fast": 0}
    lines = [f"V{name} {name} 0 {vdd_v if bit else 0}" for name, bit in levels.items()]
    lines += ["* en_dco held low through the operating point, then released by one edge (the ring starts from it)",
              f"Ven_dco en_dco_drv 0 {pwl(en_dco_points(vdd_v))}",
              "Ren_dco en_dco_drv en_dco 50"]
    return "\n".join(lines)


def lane_netlist(vdd_v, band, fine, driver_points, channel_name, boost):
    """The whole slice at the top level, every block as transistors, each loaded by its next stage."""
    lines = [
        "* driver: 50 ohm a side, +-0.4 V open circuit a side (800 mVppd into 100 ohm), edges 150 ps 20 to 80 %",
        f"Vdrvp drvp 0 {pwl(driver_points, +1)}",
        f"Vdrvn drvn 0 {pwl(driver_points, -1)}",
        "Rdrvp drvp txp 50",
        "Rdrvn drvn txn 50",
        f"Xch txp txn padp padn channel_{channel_name}",
        "* the receiver's supply: every block on its own ideal source at vdd (its energy by block); vdd feeds nothing",
        f"Vdd vdd 0 {vdd_v}",
        *block_supplies(vdd_v),
        control_sources(vdd_v, band, fine, boost),
        f"Xterm padp padn en_fast {SUPPLY_BLOCKS['rx_term']} 0 rx_term",
        f"Xctle1 padp padn c1p c1n b0 b1 b2 en_rx nbias {SUPPLY_BLOCKS['ctle_stage1']} 0 ctle_stage",
        f"Xctle2 c1p c1n c2p c2n b0 b1 b2 en_rx nbias {SUPPLY_BLOCKS['ctle_stage2']} 0 ctle_stage",
        f"Xbias en_bias nbias iref_dco iref_dac {SUPPLY_BLOCKS['bias_gen']} 0 bias_gen",
        "* the code: dac_reg (transparent while en_dco is low, then taking it on ckd4's rising edges) to idac10 and dco_core",
        "Xreg en_dco ckd4 " + " ".join(f"fi{k}" for k in range(10)) + " bi0 bi1 " + " ".join(f"c{k}" for k in range(10))
        + f" band0 band1 {SUPPLY_BLOCKS['dac_reg']} 0 dac_reg",
        "Xdac " + " ".join(f"c{k}" for k in range(10)) + f" iref_dac ifine {SUPPLY_BLOCKS['idac10']} 0 idac10",
        f"Xdco en_dco band0 band1 ifine iref_dco ck0 ck90 ck180 ck270 ckdiv {SUPPLY_BLOCKS['dco_core']} 0 dco_core",
        f"Xdiv ckdiv en_div ckd4 ckd4b clk_word {SUPPLY_BLOCKS['clk_div']} 0 clk_div",
        "* loads of the next stage: rx_logic's clock pins on clk_word (its wire is in clk_div)",
        "Cload_clk_word clk_word 0 20f",
        "* wires between blocks (estimates at 0.15 fF/um; the cells hold their own inner wires)",
        "Ccw_c1p c1p 0 4.5f $ 30 um, stage 1 to stage 2",
        "Ccw_c1n c1n 0 4.5f $ 30 um, stage 1 to stage 2",
        *CODE_WIRES,
        *SAMPLER_WIRES,
        *CLOCK_WIRES,
        *sampler_bank(SUPPLY_BLOCKS["sa_latch_x4"], SUPPLY_BLOCKS["tspc_demux4_x4"]),
    ]
    return "\n".join(lines)


def block_supplies(vdd_v):
    """Each block's own ideal source at vdd: minus its current is what the block draws."""
    return [f"V{node} {node} 0 {vdd_v} $ supply of {name}" for name, node in SUPPLY_BLOCKS.items()]


def energy_by_block_j(wave, vdd_v, t0_s, t1_s, bits):
    """Energy per bit of each block of SUPPLY_BLOCKS over [t0_s, t1_s] (measure.energy_per_bit_j on
    minus its source's column i(v<node>)), and the total over every supply (the blocks' and vdd's,
    which no block should draw from). Returns ({name: J/bit}, total J/bit); a missing column, or
    blocks that do not make up the total within ENERGY_SPLIT_TOLERANCE (a block left on vdd), fail."""
    missing = [f"i(v{node})" for node in SUPPLY_BLOCKS.values() if f"i(v{node})" not in wave]
    missing += [name for name in ("time", "i(vdd)") if name not in wave]
    if missing:
        raise LaneError(f"no column for {', '.join(missing)}: the energy can't be split by block")
    t = wave["time"]
    drawn = -wave["i(vdd)"] - sum(wave[f"i(v{node})"] for node in SUPPLY_BLOCKS.values())
    total = measure.energy_per_bit_j(t, drawn, vdd_v, t0_s, t1_s, bits)
    blocks = {name: measure.energy_per_bit_j(t, -wave[f"i(v{node})"], vdd_v, t0_s, t1_s, bits)
              for name, node in SUPPLY_BLOCKS.items()}
    negative = [name for name, joules in blocks.items() if joules < -ENERGY_SPLIT_FLOOR_J]
    if negative:
        raise LaneError(f"{', '.join(negative)} returned energy to its supply over whole periods: a source "
                        "read with the wrong sign")
    gap = sum(blocks.values()) - total
    if abs(gap) > max(ENERGY_SPLIT_TOLERANCE * abs(total), ENERGY_SPLIT_FLOOR_J):
        raise LaneError(f"the blocks add up to {sum(blocks.values()) * 1e12:.4f} pJ/bit against the supply's "
                        f"{total * 1e12:.4f} ({100 * gap / total if total else float('inf'):+.2f} %): more than "
                        f"{100 * ENERGY_SPLIT_TOLERANCE:g} % apart; a block draws from vdd past its own supply")
    return blocks, total


# The wires from ctle_stage 2 to the samplers and from dco_core to its loads (estimates at
# 0.15 fF/um), and the four samplers with their demultiplexers: the DCO's loads in the lane, which
# benches/dco_phase.py hangs on the drawn ring as they are here.
CODE_WIRES = [f"Ccw_{name} {name} 0 15f $ 100 um, dac_reg to idac10 or dco_core"
              for name in [f"c{k}" for k in range(10)] + ["band0", "band1"]]
SAMPLER_WIRES = ["Ccw_c2p c2p 0 22.5f $ 150 um, stage 2 to the four samplers",
                 "Ccw_c2n c2n 0 22.5f $ 150 um, stage 2 to the four samplers"]
CLOCK_WIRES = ["Ccw_ck0 ck0 0 15f $ 100 um to sampler D0 and demultiplexer D180's ckr",
               "Ccw_ck90 ck90 0 15f $ 100 um to sampler E90 and demultiplexer E270's ckr",
               "Ccw_ck180 ck180 0 30f $ 200 um to sampler D180 and the four demultiplexers' ck",
               "Ccw_ck270 ck270 0 15f $ 100 um to sampler E270 and demultiplexers D0 and E90's ckr",
               "Ccw_ckdiv ckdiv 0 5f $ 30 um to clk_div"]


def sampler_bank(sa_supply="vdd", dm_supply="vdd"):
    """The four samplers on c2p/c2n, each into its demultiplexer, each output loaded by one logic input;
    the samplers on sa_supply, the demultiplexers on dm_supply."""
    lines = []
    for name in DEMUXES:
        lines.append(f"Xsa_{name} {SAMPLER_PHASE[name]} c2p c2n s_{name} sb_{name} {sa_supply} 0 sa_latch")
        outputs = " ".join(f"q_{name}_{k}" for k in range(4))
        lines.append(f"Xdm_{name} s_{name} {RETIME_PHASE[name]} ck180 ckd4 {outputs} {dm_supply} 0 tspc_demux4")
        lines += [f"Cload_q_{name}_{k} q_{name}_{k} 0 2f $ one logic input (the wire is in tspc_demux4)"
                  for k in range(4)]
    return lines


def deck(title, vdd_v, band, fine, driver_points, tstop_s, vectors, data_file, channel_name, boost):
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    return "\n".join([
        title,
        CHANNEL_PARAMS,
        f".include {header}",
        f".include {netlist}",
        ".include channel.spice",
        lane_netlist(vdd_v, band, fine, driver_points, channel_name, boost),
        *control(T_STEP_S, tstop_s, vectors, data_file),
    ]) + "\n"


NGSPICE_FATAL = ("timestep too small", "simulation(s) aborted", "singular matrix", "source stepping failed",
                 "no such vector", "unknown subckt", "could not find a valid modelname")


def ngspice_failures(body):
    """The lines of an ngspice log that void its run. A failed operating-point step voids it even
    where ngspice's transient-op fallback then reports success: at ff with the extracted dco_core
    that fallback's state left the CTLE with no data in the alignment run (doc/failures.md)."""
    return [line for line in body.splitlines()
            if line.lower().startswith(("error", "fatal")) or any(word in line.lower() for word in NGSPICE_FATAL)]


def rising_record(wave):
    """wave without the samples whose time repeats the next one's: wrdata prints time to numdgt (8)
    decimals, about 1 fs at 100 ns, and two of ngspice's timepoints closer than that (a breakpoint
    and a step) print alike (seen at 100.754253 ns in a run at 1.375 Gb/s on the stand-ins); the later
    is kept. A time that falls fails: the record is garbled. Returns (wave, samples dropped)."""
    t = np.asarray(wave["time"], float)
    step = np.diff(t)
    if t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(t)) or np.any(step < 0):
        raise LaneError("the record's time falls, or is not finite, or holds under two samples")
    keep = np.append(step > 0, True)
    return {name: np.asarray(v)[keep] for name, v in wave.items()}, int(np.count_nonzero(~keep))


def read_record(path, vectors):
    """measure.read_wrdata's columns of a deck's data file, each time once (rising_record)."""
    wave, dropped = rising_record(measure.read_wrdata(path, vectors))
    if dropped:
        say(f"{Path(path).name}: {dropped} sample(s) printed at the time of the next dropped (time to 8 decimals)")
    return wave


def run(folder, name, text, what):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    say(f"ngspice {path.name}: {what}")
    start = cpu_s()
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    DECK_CPU_S[name] = cpu_s() - start
    say(f"ngspice {path.name} ended ({DECK_CPU_S[name]:.1f} CPU s)")
    bad = ngspice_failures(log.read_text(errors="replace"))
    if done.returncode != 0 or bad:
        raise LaneError(f"ngspice failed on {path}: {(bad or ['exit code %d' % done.returncode])[0]}")


def lane_header(folder):
    """A header for the library decks that include $SIGNOFF_HEADER as it is (benches/dco_curve.py,
    benches/pulse.py): the channel names first, then signoff's header. Returns its path."""
    path = Path(folder) / "header_lane.spice"
    path.write_text(f"* the lane's header: the channel names, then signoff's\n{CHANNEL_PARAMS}\n"
                    f".include {env('SIGNOFF_HEADER')}\n")
    return path


def measured_law(folder):
    """The DCO law at this corner, measured in folder exactly as the model bench measures it
    (benches/model.py measure_law: benches/dco_curve.py's operating points and transients with the
    lane's loads, model/loop.py's DcoLaw), and its check transient's error in ppm."""
    from benches import dco_curve
    try:
        return model_bench.measure_law(folder)
    except (dco_curve.DcoCurveError, ValueError) as error:
        raise LaneError(f"the DCO law could not be measured: {error}") from None


def anchored_law(folder, law, f_target_hz):
    """R6 at the rate: the law from a few transients a band can read several hundred ppm off near
    the rate (at ff, where one code is about 460 ppm near 625 MHz, +420 ppm was seen at band 0,
    code 304), and the open-loop lane then drifts. Each band that holds f_target_hz is measured by
    one more transient at the law's code for it, and that band is rescaled to read it. Returns the
    anchored law and [(band, fine, f_measured_hz, law's error in ppm there)]."""
    from benches import dco_curve
    tab = law.table_hz()
    anchors = []
    for band in range(len(tab)):
        row = tab[band]
        if not row.min() <= f_target_hz <= row.max():
            continue
        fine = int(np.argmin(np.abs(row - f_target_hz)))
        try:
            f_meas = dco_curve.frequency_hz(Path(folder), band, fine)
        except (dco_curve.DcoCurveError, ValueError) as error:
            raise LaneError(f"the DCO's anchor transient at band {band}, code {fine} failed: {error}") from None
        anchors.append((band, fine, f_meas, (row[fine] / f_meas - 1) * 1e6))
        tab[band] = row * (f_meas / row[fine])
    if not anchors:
        raise LaneError(f"no band of the measured DCO law holds {f_target_hz / 1e6:.2f} MHz")
    table = {b: (np.arange(tab.shape[1], dtype=float), tab[b]) for b in range(len(tab))}
    return loop.DcoLaw(table, name=f"{law.name}, anchored at the rate", run=law.run), anchors


def acquire_code(folder, law, rate_bps, channel_name):
    """rx_logic (Verilator) acquiring on the model (benches/logic.py acquire(): model/loop.py's Link
    at this rate and channel, on the DCO law `law` measured in this run) until `locked`: (band, fine,
    trace), the stored code (intg's) and a (t_s, band, fine, code, mode) a word."""
    from benches import logic
    try:
        return logic.acquire(law, rate_bps, channel_name, work=Path(folder).resolve())
    except Exception as error:      # a build, a simulator or a lock that fails: the lane has no code
        raise LaneError(f"rx_logic gave no code on the model: {error}") from None


REPLAY_TB = ROOT / "benches" / "lane_replay_tb.sv"
HALF_BITS = 8           # d_in/e_in: one ckd4 cycle; two make one of rx_logic's 16-bit words


def replay_rows(d_in, e_in):
    """The replay bench's input rows "d_lo e_lo d_hi e_hi" (hex) of the lane's whole words: two
    ckd4 cycles a word, bit i of a cycle's byte the i-th oldest bit."""
    d, e = np.asarray(d_in), np.asarray(e_in)
    if d.shape != e.shape or d.ndim != 1 or not np.all((d == 0) | (d == 1)) or not np.all((e == 0) | (e == 1)):
        raise LaneError("the replay needs d_in and e_in as equal streams of 0 and 1")
    words = d.size // (2 * HALF_BITS)
    if words < 3:
        raise LaneError(f"{d.size} bits hold {words} whole words: the replay needs three at least")
    weights = 1 << np.arange(HALF_BITS)
    def bytes_of(x):
        return (x[:words * 2 * HALF_BITS].reshape(words, 2, HALF_BITS) * weights).sum(axis=2)
    db, eb = bytes_of(d), bytes_of(e)
    return [f"{db[j, 0]:02x} {eb[j, 0]:02x} {db[j, 1]:02x} {eb[j, 1]:02x}" for j in range(words)]


def parse_replay(text, words):
    """(rx_data bits, checker counts, checker syncs) from the replay bench's output: a first line
    "checker_latency L" (the checker's latency in rising edges, L >= 1), then words + L rows
    "rx_data count sync"; rx_data's bit i is the i-th oldest bit of its word. Row r's count holds
    the words before r - L + 1, so the counts and syncs returned (words + 1 of each) are realigned:
    element j holds the checker after the words before j, whatever L."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or len(lines[0]) != 2 or lines[0][0] != "checker_latency" or not lines[0][1].isdigit() \
            or int(lines[0][1]) < 1:
        raise LaneError("the replay's first line is not 'checker_latency L' with L >= 1")
    latency = int(lines[0][1])
    rows = lines[1:]
    if len(rows) != words + latency or any(len(row) != 3 for row in rows):
        raise LaneError(f"the replay wrote {len(rows)} rows, not {words + latency} of three fields")
    try:
        data = [int(row[0], 16) for row in rows[:words]]
        counts = np.array([int(row[1]) for row in rows])
        syncs = np.array([int(row[2]) for row in rows])
    except ValueError:
        raise LaneError("the replay's rows are garbled") from None
    if np.any(counts < 0) or np.any(np.diff(counts) < 0) or not np.all((syncs == 0) | (syncs == 1)) \
            or any(not 0 <= x < 1 << 2 * HALF_BITS for x in data):
        raise LaneError("the replay's rows hold a count that falls, a sync not 0 or 1, or a word out of range")
    bits = np.array([(x >> i) & 1 for x in data for i in range(2 * HALF_BITS)], dtype=np.int8)
    return bits, counts[latency - 1:], syncs[latency - 1:]


def checker_figures(counts, syncs):
    """(errors, bits judged, sync) of rx_logic's PRBS7 checker over the replayed words: element j
    (parse_replay's, realigned) holds the checker after the words before j, so the errors of words
    1 .. n-1 are counts[n] - counts[1]
    (word 0 fills the checker's seven bits of history); sync as the last word left it."""
    words = len(counts) - 1
    return int(counts[words] - counts[1]), (words - 1) * 2 * HALF_BITS, int(syncs[words])


def replay_build(folder):
    """Compile the replay bench (rx_logic's RTL and benches/lane_replay_tb.sv) in Icarus into
    folder/replay.vvp; returns its path."""
    from benches import logic
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        sources = [str(p) for p in logic.rtl_paths()]
    except FileNotFoundError as error:
        raise LaneError(str(error)) from None
    try:
        build = subprocess.run(["iverilog", "-g2012", "-o", "replay.vvp", *sources, str(REPLAY_TB)],
                               cwd=folder, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LaneError(f"the replay could not be compiled: {error}") from None
    if build.returncode != 0:
        raise LaneError(f"iverilog failed on the replay bench: {(build.stderr or build.stdout).strip()[:300]}")
    return folder / "replay.vvp"


def replay(folder, d_in, e_in, vvp=None):
    """The lane's words through rx_logic in Icarus (benches/lane_replay_tb.sv): parse_replay's arrays.
    The bench compiles the replay in folder; vvp, where given, is one that replay_build compiled
    from the same sources (tests/test_lane_bench.py shares one between its runs: the compile is
    about ten CPU seconds, the run one)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rows = replay_rows(d_in, e_in)
    (folder / "replay_words.txt").write_text("\n".join(rows) + "\n")
    out = folder / "replay_rows.txt"
    if out.exists():
        out.unlink()
    say(f"Icarus: {len(rows)} of the lane's words through rx_logic's 1:2 and PRBS7 checker")
    program = Path(vvp if vvp is not None else replay_build(folder)).resolve()
    if not program.is_file():
        raise LaneError(f"no compiled replay bench at {program}")
    try:
        done = subprocess.run(["vvp", "-n", str(program), "+words=replay_words.txt", f"+n={len(rows)}",
                               "+out=replay_rows.txt"], cwd=folder, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LaneError(f"the replay could not run: {error}") from None
    if done.returncode != 0 or "fatal" in done.stdout.lower() or not out.is_file():
        raise LaneError(f"the replay failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return parse_replay(out.read_text(), len(rows))


def model_eye_wave(t_pulse_s, h_v, ui_s, bits, t_grid_s):
    """The lane's own stimulus rebuilt from the transistor bit response h (one bit of the +-1 stream,
    benches/pulse.py): the driver at 0 V differential before bit 0, then bits a_k = +-1, so
    v(t) = sum_(k>=0) (2 b_k - 1) h(t - k UI) = superpose(2 h, bits) - superpose(h, all ones)
    (model/stateye.py's superpose, bit 0 starting at t = 0)."""
    from model import stateye
    bits = np.asarray(bits)
    ones = stateye.superpose(t_pulse_s, 2 * np.asarray(h_v, float), ui_s, bits, t_grid_s, v_base=0.0)
    level = stateye.superpose(t_pulse_s, h_v, ui_s, np.ones(bits.size, dtype=int), t_grid_s, v_base=0.0)
    return ones - level


def deterministic_eye_ui(t_s, v, ui_s, bits, t_first_s):
    """The deterministic eye width (UI) of a waveform over bits, bit 0's slot near t_first_s: no
    jitter, no offset, threshold 0 (model/stateye.py's eye_width_ui, the one function for both the
    lane and the model)."""
    from model import stateye
    try:
        return stateye.eye_width_ui(t_s, v, ui_s, bits, t_first_s, threshold_v=0.0)[0]
    except ValueError as error:
        raise LaneError(f"no deterministic eye width: {error}") from None


def lane_vectors():
    return (["v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)", "v(ckd4)", "v(c2p)", "v(c2n)", "i(vdd)"]
            + [f"v(q_{name}_{k})" for name in DEMUXES for k in range(4)]
            + [f"i(v{node})" for node in SUPPLY_BLOCKS.values()])


def sampler_aperture_s(folder, vdd_v, cm_v, amp_v, slope_v_per_s, period_s):
    """The samplers' aperture delay at this corner: one sa_latch, its clock through 50 ohm with
    40 ps edges, its inputs through 500 ohm a side (the CTLE's load resistors) at the CTLE's output
    common mode, swing and slope read from the alignment run. Cycle by cycle the input's zero
    crossing walks from 150 ps before the clock's mid-rail crossing to 300 ps after it, rising for
    one pass and falling for another; the decision flips where the sampler really samples."""
    period, offsets = period_s, np.arange(-150e-12, 300.1e-12, 5e-12)
    half_ramp = amp_v / slope_v_per_s
    if not 20e-12 < half_ramp < 300e-12:
        raise LaneError(f"an input ramp of {2 * half_ramp * 1e12:.0f} ps does not fit the vernier's cycle")
    t_first = 2e-9
    clock, vd, reads, kinds = [(0.0, 0.0)], [(0.0, -amp_v)], [], []
    for k, (sign, x) in enumerate([(+1, x) for x in offsets] + [(-1, x) for x in offsets]):
        t_k = t_first + k * period
        clock += [(t_k - 20e-12, 0.0), (t_k + 20e-12, vdd_v), (t_k + period / 2 - 20e-12, vdd_v),
                  (t_k + period / 2 + 20e-12, 0.0)]
        before = -sign * amp_v
        if k and kinds[-1] != sign:          # between the passes: turn the resting level over
            vd += [(t_k - 500e-12, vd[-1][1]), (t_k - 500e-12 + 2 * half_ramp, before)]
        vd += [(t_k + x - half_ramp, before), (t_k + x + half_ramp, -before),
               (t_k + 850e-12, -before), (t_k + 850e-12 + 2 * half_ramp, before)]
        reads.append(t_k + period / 2 + 300e-12)
        kinds.append(sign)
    tstop = reads[-1] + 100e-12
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    text = "\n".join([
        "* lane: the samplers' aperture delay, a vernier of input crossings against the clock",
        CHANNEL_PARAMS, f".include {header}", f".include {netlist}",
        f"Vdd vdd 0 {vdd_v}",
        f"Vck ckd 0 {pwl(clock, 1, 0)}", "Rck ckd clk 50",
        f"Vinp ipd 0 {pwl(vd, 0.5, cm_v)}", f"Vinn ind 0 {pwl(vd, -0.5, cm_v)}",
        "Rinp ipd inp 500", "Rinn ind inn 500",
        "Xsa clk inp inn q qb vdd 0 sa_latch",
        "Cq q 0 2f $ the demultiplexer's d", "Cqb qb 0 2f",
        *control(T_STEP_S / 2, tstop, ["v(clk)", "v(q)"], "aperture.dat")]) + "\n"
    run(folder, "aperture", text, f"one sampler, {2 * len(offsets)} clock cycles of a vernier for its aperture delay")
    wave = read_record(folder / "aperture.dat", ["v(clk)", "v(q)"])
    edges = measure.crossings(wave["time"], wave["v(clk)"], vdd_v / 2)
    if edges.size != len(reads):
        raise LaneError(f"the aperture bench's clock gave {edges.size} edges, not {len(reads)}")
    decided = (measure.sample(wave["time"], wave["v(q)"], reads) > vdd_v / 2).astype(int)
    kinds, n = np.array(kinds), offsets.size
    # the input's crossing against the clock's own mid-rail crossing, as simulated
    x = np.concatenate([offsets, offsets]) + (t_first + np.arange(2 * n) * period - edges)
    rise = measure.flip_time_s(x[kinds > 0], decided[kinds > 0], rising=True)
    fall = measure.flip_time_s(x[kinds < 0], decided[kinds < 0], rising=False)
    return 0.5 * (rise + fall), rise, fall


def read_times(loads_s, reads_s):
    """The read instant of each loaded word: the first ckd4 falling edge after its load. A word
    with no read before the run's end fails (a run cut short must not drop judged bits)."""
    reads = np.asarray(reads_s, float)
    out = []
    for load in loads_s:
        later = reads[reads > load]
        if later.size == 0:
            raise LaneError(f"the word loaded at {load * 1e9:.3f} ns has no read (ckd4 falling) before the run's end")
        out.append(float(later[0]))
    return out


def align_window(ui_s, period_s):
    """The alignment run: ALIGN_BITS PRBS7 bits from T_ALIGN_DATA_S, and its end, the later of the
    data's (the bits and 2 ns for the path) and T_SETTLE_S + ALIGN_CLOCK_PERIODS DCO periods (its data
    clocks are read where the lane's are). move_s takes its crossings to where the lane's data puts
    them; clocks_until_s ends the span over which its data clocks are set against them (the bits and
    2 ns from T_SETTLE_S, less a period: the span of the same bits sent at the lane's start)."""
    bits = measure.prbs7(ALIGN_BITS)
    tstop = max(T_ALIGN_DATA_S + len(bits) * ui_s + 2e-9, T_SETTLE_S + ALIGN_CLOCK_PERIODS * period_s)
    return {"bits": bits, "t_data_s": T_ALIGN_DATA_S, "tstop_s": float(np.ceil(tstop / T_STEP_S) * T_STEP_S),
            "move_s": T_SETTLE_S - T_ALIGN_DATA_S,
            "clocks_until_s": T_SETTLE_S + len(bits) * ui_s + 2e-9 - period_s}


def alignment_reading(wave, vdd_v, ui_s, period_s, align):
    """What the alignment run gives (align_window's run; wave holds time, v(ck0), v(ck180), v(c2p),
    v(c2n)): the path delay (the first 50 mV of the CTLE output after the data starts); the data
    crossings from the first bit wholly at the CTLE output to the last bit's end, moved by move_s to
    the lane's time; ck0's edges from the lane's first judged bit on (T_SETTLE_S + delay + 2 UI); the
    data clocks (ck0, ck180), each phase's edges read from there to the run's end, fitted by a line
    (an edge a period) and extended over the span of the moved crossings (to clocks_until_s), so that a
    DCO off rate/2 is set against the crossings over the same span as with the data at the lane's start
    (at ss, -240 ppm, the edges as read placed the data 2.4 ps earlier); and the CTLE output as the
    samplers see it (common mode and slope over the bits, and its median level at the data clocks'
    phase, taken back by move_s over the bits). Too few crossings or clock edges fail."""
    t, vdiff = wave["time"], wave["v(c2p)"] - wave["v(c2n)"]
    t_data, move_s, n_bits = align["t_data_s"], align["move_s"], len(align["bits"])
    arrived = t[(t > t_data) & (np.abs(vdiff) > 0.05)]
    if arrived.size == 0:
        raise LaneError("no data reached the CTLE output in the alignment run")
    delay_s = float(arrived[0] - t_data)
    settled, data_end = t_data + delay_s + 2 * ui_s, t_data + delay_s + n_bits * ui_s
    cross = np.sort(np.concatenate([measure.crossings(t, vdiff, 0.0, True), measure.crossings(t, vdiff, 0.0, False)]))
    cross = cross[(cross > settled) & (cross < data_end)]
    clock_from = T_SETTLE_S + delay_s + 2 * ui_s
    ck0 = measure.crossings(t, wave["v(ck0)"], vdd_v / 2)
    ck0 = ck0[ck0 > clock_from]
    edges = {name: measure.crossings(t, wave[f"v({name})"], vdd_v / 2) for name in ("ck0", "ck180")}
    edges = {name: e[(e > clock_from) & (e < t[-1] - period_s)] for name, e in edges.items()}
    if ck0.size < 6 or min(e.size for e in edges.values()) < 4 or cross.size < 4:
        raise LaneError(f"the alignment run holds {cross.size} data crossings and {ck0.size} ck0 edges from "
                        f"{clock_from * 1e9:.1f} ns: too few to place the eye centre (4 crossings, 6 edges)")
    clocks, level_at = [], []
    for e in edges.values():
        step, first = np.polyfit(np.arange(e.size), e, 1)       # e_k = first + step k
        k = np.arange(-int(first // step) - 1, int((align["clocks_until_s"] - first) // step) + 2)
        clocks.append(first + step * k)
        level_at.append(first + step * k - move_s)
    clocks = np.concatenate(clocks)
    clocks = clocks[(clocks > clock_from) & (clocks < align["clocks_until_s"])]
    level_at = np.concatenate(level_at)
    level_at = level_at[(level_at > settled) & (level_at < data_end)]
    inside = (t > settled) & (t < data_end)
    slope = np.gradient(vdiff, t)
    return {"delay_s": delay_s, "cross_s": cross + move_s, "clocks_s": clocks,
            "ck0_s": ck0, "cm_v": float(np.mean((wave["v(c2p)"][inside] + wave["v(c2n)"][inside]) / 2)),
            "amp_v": float(np.median(np.abs(measure.sample(t, vdiff, level_at)))),
            "slope_v_per_s": float(np.median(np.abs(np.interp(cross, t, slope))))}


def main(argv=None):
    sys.stdout.reconfigure(line_buffering=True)         # progress reaches command.log as it is printed
    sys.stderr.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--rate-gbps", type=float, default=float(os.environ.get("SIGNOFF_RATE_GBPS", RATE_GBPS)))
    parser.add_argument("--channel", choices=("long", "short"), default=os.environ.get("SIGNOFF_CHANNEL", "long"))
    parser.add_argument("--phase-ui", type=float, default=float(os.environ.get("SIGNOFF_PHASE_UI", 0)))
    parser.add_argument("--code-offset-pct", type=float,
                        default=float(os.environ.get("SIGNOFF_CODE_OFFSET_PCT", 0)))
    parser.add_argument("--bits", type=int, default=168, help="PRBS7 bits sent")
    args = parser.parse_args(argv)
    if args.channel not in ("long", "short"):
        raise LaneError(f"no channel {args.channel!r}: long or short")
    if not RATE_RANGE_GBPS[0] <= args.rate_gbps <= RATE_RANGE_GBPS[1]:
        raise LaneError(f"{args.rate_gbps} Gb/s lies outside the product's {RATE_RANGE_GBPS[0]} to {RATE_RANGE_GBPS[1]} Gb/s")
    folder = Path(env("SIGNOFF_DIR"))
    vdd_v = float(env("SIGNOFF_VDD"))
    ui_s = 1e-9 / args.rate_gbps
    f_target_hz = 0.5 / ui_s                    # half rate: one DCO period is two UI
    period_s = 1 / f_target_hz
    code, boost = boost_for(args.channel)
    (folder / "channel.spice").write_text(channel.subckt_text(args.channel))
    say(f"lane at {args.rate_gbps:g} Gb/s on the {args.channel} channel, boost code {code} "
        f"(b0 b1 b2 = {boost[0]} {boost[1]} {boost[2]}), vdd {vdd_v} V, in {folder}")

    # 1. The code from rx_logic: the DCO law at this corner measured as the model bench measures it,
    #    then rx_logic in Verilator acquiring on the model at this rate and channel (R6).
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    os.environ["SIGNOFF_HEADER"] = str(lane_header(folder))     # the library decks read the channel names too
    say(f"1. the DCO law at {corner}: benches/dco_curve.py as the model bench runs it, in {folder / 'dco_law'}")
    law, law_check_ppm = measured_law(folder / "dco_law")
    parts = {"DCO law": cpu_s()}
    say(f"DCO law measured ({cpu_s() / 60:.1f} CPU min so far); its check transient at band "
        f"{model_bench.DCO_CHECK[0]} code {model_bench.DCO_CHECK[1]}: {law_check_ppm:+.1f} ppm against the law")
    law, anchors = anchored_law(folder / "dco_anchor", law, f_target_hz)
    for a_band, a_fine, a_f, a_ppm in anchors:
        say(f"anchor: band {a_band} code {a_fine} reads {a_f / 1e6:.4f} MHz; the law from the transients "
            f"read {a_ppm:+.1f} ppm there, and that band is rescaled to it")
    parts["DCO law"] = cpu_s()
    say(f"rx_logic (Verilator) acquiring on the model: {args.rate_gbps:g} Gb/s, {args.channel} channel, "
        f"on the law just measured (benches/logic.py acquire())")
    t_acquire = cpu_s()
    band, fine, trace = acquire_code(folder / "acquire", law, args.rate_gbps * 1e9, args.channel)
    parts["acquire"] = cpu_s()
    lock_s = measure.lock_time_s(trace, loop.LM_ACQ, loop.LM_TRACK)
    f_model = law.f_hz(band, fine)
    say(f"rx_logic locked on the model {lock_s * 1e6:.2f} us after ACQ's start and stored band {band} fine "
        f"{fine} ({cpu_s() - t_acquire:.0f} CPU s); the model's frequency there {f_model / 1e6:.4f} MHz")
    found = (band, fine)
    if args.code_offset_pct:
        linear = band * BAND_S + fine
        # P % of the DCO's whole current code B0 + band S + fine, added to the fine code in the
        # same band (about 0.7 P % in frequency at 625 MHz at tt)
        step = int(round(args.code_offset_pct / 100 * (B0 + linear)))
        if not 0 <= fine + step <= 1023:
            raise LaneError(f"a {args.code_offset_pct:+g} % offset ({step:+d} codes) leaves band {band}'s fine range")
        fine += step
        say(f"code offset {args.code_offset_pct:+g} %: linear code {linear} -> {band * BAND_S + fine}")
    say(f"DCO code for {f_target_hz / 1e6:.2f} MHz: band {band} fine {fine}")

    def code_figures():
        print(f"dco_band = {band}")
        print(f"dco_fine = {fine}")
        print(f"dco_acquired_band = {found[0]}")
        print(f"dco_acquired_fine = {found[1]}")
        print(f"dco_model_mhz = {f_model / 1e6:.4f}")
        print(f"dco_law_check_ppm = {law_check_ppm:.1f}")
        for a_band, _, _, a_ppm in anchors:
            print(f"dco_anchor_band{a_band}_ppm = {a_ppm:.1f}")
        print(f"lock_time_us = {lock_s * 1e6:.3f}")

    # 2. Alignment: a short run with data. The samplers decide a little after their clock's
    #    mid-rail crossing (the aperture delay, from a vernier run of one sampler at this corner);
    #    the data is then moved so that the data samplers' decision instants sit at the eye centre.
    #    The deck is the lane's, data aside, so its ring keeps the lane's phase. The data path does
    #    not wait for the ring: the data starts at T_ALIGN_DATA_S, and its crossings, moved by
    #    T_SETTLE_S - T_ALIGN_DATA_S, are where the lane's data (at T_SETTLE_S) puts them; the data
    #    clocks are read from the lane's first judged bit on, once the ring has settled.
    align = align_window(ui_s, period_s)
    points = measure.nrz_pwl(align["bits"], ui_s, align["t_data_s"], EDGE_S, DRIVE_V, -DRIVE_V)
    vectors = ["v(ck0)", "v(ck180)", "v(c2p)", "v(c2n)"]
    run(folder, "align", deck("* lane, alignment run", vdd_v, band, fine, points, align["tstop_s"], vectors,
                              "align.dat", args.channel, boost),
        f"alignment, {len(align['bits'])} bits from {align['t_data_s'] * 1e9:g} ns, clocks read to "
        f"{align['tstop_s'] * 1e9:.1f} ns")
    wave = read_record(folder / "align.dat", vectors)
    reading = alignment_reading(wave, vdd_v, ui_s, period_s, align)
    delay_s = reading["delay_s"]
    # R6 at rx_logic's code, first read here: a DCO far off rate/2 leaves no eye centre to align to
    align_ppm = (measure.frequency_hz(reading["ck0_s"]) / f_target_hz - 1) * 1e6
    say(f"alignment run: the DCO {align_ppm:+.1f} ppm from rate/2 ({reading['ck0_s'].size} ck0 edges from "
        f"{reading['ck0_s'][0] * 1e9:.1f} ns)")
    if not args.code_offset_pct and abs(align_ppm) > DCO_ERROR_MAX_PPM:
        print(f"dco_error_ppm = {align_ppm:.1f}")
        code_figures()
        raise LaneError(f"the lane's DCO runs {align_ppm:+.1f} ppm from rate/2 at rx_logic's code (band {band}, fine "
                        f"{fine}; alignment run): more than {DCO_ERROR_MAX_PPM} ppm (R6); the open-loop lane drifts "
                        "out of the eye")
    cm_v, amp_v, slope_v_per_s = reading["cm_v"], reading["amp_v"], reading["slope_v_per_s"]
    aperture_s, rise_s, fall_s = sampler_aperture_s(folder, vdd_v, cm_v, amp_v, slope_v_per_s, period_s)
    offset_s = measure.eye_centre_offset_s(reading["cross_s"], reading["clocks_s"] + aperture_s, ui_s)
    shift_s = offset_s % ui_s + args.phase_ui * ui_s     # delaying the data moves the eye centre later
    say(f"CTLE output {cm_v:.3f} V common mode, {amp_v * 1e3:.0f} mV at the clocks, {slope_v_per_s / 1e9:.2f} V/ns; "
        f"sampler aperture delay {aperture_s * 1e12:.1f} ps (rising {rise_s * 1e12:.1f}, falling {fall_s * 1e12:.1f})")
    say(f"path delay {delay_s * 1e9:.3f} ns; decisions {offset_s * 1e12:+.1f} ps from the eye centre "
        f"({reading['cross_s'].size} crossings, {reading['clocks_s'].size} data clock edges fitted over their span); "
        f"data moved {shift_s * 1e12:.1f} ps ({args.phase_ui:+g} UI past aligned)")

    parts["alignment and aperture"] = cpu_s()

    # 3. The lane.
    t_data = T_SETTLE_S + shift_s
    bits = measure.prbs7(args.bits)
    tstop = t_data + len(bits) * ui_s + delay_s + READ_TAIL_PERIODS * period_s   # the last word's read
    points = measure.nrz_pwl(bits, ui_s, t_data, EDGE_S, DRIVE_V, -DRIVE_V)
    run(folder, "lane", deck(f"* lane, PRBS7 through the {args.channel} channel", vdd_v, band, fine, points, tstop,
                             lane_vectors(), "lane.dat", args.channel, boost),
        f"the lane, {len(bits)} PRBS7 bits to {tstop * 1e9:.1f} ns")
    parts["lane run"] = cpu_s()
    wave = read_record(folder / "lane.dat", lane_vectors())
    t = wave["time"]
    first_s = t_data + delay_s + 2 * ui_s                       # the first bit wholly at the samplers
    last_s = t_data + delay_s + (len(bits) - 2) * ui_s          # the last one
    loads = measure.crossings(t, wave["v(ckd4)"], vdd_v / 2, True)
    reads = measure.crossings(t, wave["v(ckd4)"], vdd_v / 2, False)
    # A word loaded at a ckd4 rising edge holds bits sampled within the six DCO periods before it.
    words = [load for load in loads if load - 6 * period_s > first_s and load < last_s]
    read_at = read_times(words, reads)
    if len(read_at) * measure.WORD_BITS < 127:
        raise LaneError(f"only {len(read_at)} whole words lie in the data window")
    outputs = {name: np.stack([measure.sample(t, wave[f"v(q_{name}_{k})"], read_at) > vdd_v / 2
                               for k in range(4)], axis=1).astype(np.int8) for name in DEMUXES}
    d_in, e_in = measure.words_from_demux(outputs)
    data_errors, compared, shift = measure.align_and_count(d_in, PATTERN)
    sent = PATTERN[(np.arange(d_in.size) + shift) % PATTERN.size]      # the bits sent, aligned to d_in
    edge_errors = measure.edge_errors(sent, e_in)
    # R4, S3: the same words through rx_logic's 1:2 and its PRBS7 checker
    rx_bits, counts, syncs = replay(folder / "replay", d_in, e_in)
    rx_data_errors = int(np.count_nonzero(rx_bits != sent[:rx_bits.size]))
    checker_errors, checker_bits, checker_sync = checker_figures(counts, syncs)
    parts["replay"] = cpu_s()
    say(f"rx_logic's rx_data: {rx_data_errors} errors in {rx_bits.size} bits against the bits sent; PRBS7 "
        f"checker: {checker_errors} errors in {checker_bits} bits (words 1 on), sync {checker_sync}")
    edge_judged = int(np.count_nonzero(sent[:-1] == sent[1:]))
    early, late = measure.detector_counts(d_in, e_in, measure.IAPD)
    a_early, a_late = measure.detector_counts(d_in, e_in, measure.ABPD)

    t0, t1 = read_at[0] - 6 * period_s, read_at[-1]
    ck0 = measure.crossings(t, wave["v(ck0)"], vdd_v / 2)
    ck0 = ck0[(ck0 >= t0) & (ck0 <= t1)]
    f_lane = measure.frequency_hz(ck0)
    # energy and eye offset over whole PRBS7 periods, so that the pattern's own imbalance (1 bit in
    # 127) is all that they hold
    w0, w1, w_bits = measure.whole_periods(first_s, last_s, ui_s, PATTERN.size)
    # the energy over every supply (the blocks' and vdd's), and each block's
    drawn = -wave["i(vdd)"] - sum(wave[f"i(v{node})"] for node in SUPPLY_BLOCKS.values())
    energy = measure.energy_per_bit_j(t, drawn, vdd_v, w0, w1, w_bits)
    try:
        energy_blocks, split_error = energy_by_block_j(wave, vdd_v, w0, w1, w_bits), None
    except LaneError as error:      # printed with the figures, then the bench fails
        energy_blocks, split_error = None, error
    vdiff = wave["v(c2p)"] - wave["v(c2n)"]
    eye_offset = measure.mean_level(t, vdiff, w0, w1)
    # this run's own alignment: its data clocks plus the aperture against its own CTLE crossings
    lane_cross = np.concatenate([measure.crossings(t, vdiff, 0.0, True), measure.crossings(t, vdiff, 0.0, False)])
    lane_cross = lane_cross[(lane_cross > first_s) & (lane_cross < last_s)]
    lane_clocks = np.concatenate([measure.crossings(t, wave[f"v({SAMPLER_PHASE[name]})"], vdd_v / 2)
                                  for name in ("d0", "d180")])
    lane_clocks = lane_clocks[(lane_clocks > first_s) & (lane_clocks < last_s)]
    dco_error_ppm = (f_lane / f_target_hz - 1) * 1e6
    off_code = args.code_offset_pct or abs(dco_error_ppm) > DCO_ERROR_MAX_PPM
    try:
        sampling_offset = measure.sampling_offset_ui(lane_cross, lane_clocks, aperture_s, ui_s)
    except measure.MeasureError as error:
        if not off_code:
            raise
        sampling_offset = None
        say(f"no sampling offset: with the DCO {dco_error_ppm:+.0f} ppm off, the phase walks over the UI ({error})")
    edge_clocks = np.concatenate([measure.crossings(t, wave[f"v({SAMPLER_PHASE[name]})"], vdd_v / 2)
                                  for name in ("e90", "e270")])
    edge_clocks = edge_clocks[(edge_clocks > first_s) & (edge_clocks < last_s)]
    try:    # where the edge samplers decide against the data crossings (information, not judged)
        edge_ui = measure.sampling_offset_ui(lane_cross, edge_clocks + ui_s / 2, aperture_s, ui_s)
        say(f"edge samplers decide {edge_ui:+.4f} UI from the data crossings (positive: after them)")
    except measure.MeasureError as error:
        say(f"edge samplers' place against the data crossings not taken: {error}")
    # 4. Model agreement (R3): the deterministic eye width of this run's CTLE output over the bits
    #    sent that lie wholly in the window, against the same bits superposed from the transistor
    #    bit response at this corner, channel, rate and boost (benches/pulse.py, run here).
    k0, k1 = 2, len(bits) - 2
    w_lane = deterministic_eye_ui(t, vdiff, ui_s, bits[k0:k1], t_data + delay_s + k0 * ui_s)
    from benches import ctle_eye, pulse
    t_pulse = cpu_s()
    try:
        t_h, h = pulse.pulse_response(folder / "pulse", args.channel, 1 / ui_s, code)
    except (ctle_eye.BenchError, measure.MeasureError, ValueError) as error:
        raise LaneError(f"no transistor bit response for the model's eye: {error}") from None
    grid = np.arange(0.0, (len(bits) + 4) * ui_s, 1e-12)
    v_model = model_eye_wave(t_h, h, ui_s, bits, grid)
    lead_s = float(t_h[np.argmax(h >= 0.5 * np.max(h))])     # the bit response's half-height, near its slot's start
    w_model = deterministic_eye_ui(grid, v_model, ui_s, bits[k0:k1], lead_s + k0 * ui_s)
    eye_error = measure.eye_width_error_pct(w_model, w_lane)
    parts["bit response and model eye"] = cpu_s()
    say(f"model agreement: deterministic eye {w_lane:.4f} UI in the lane, {w_model:.4f} UI superposed from "
        f"the bit response ({cpu_s() - t_pulse:.0f} CPU s), bits {k0} to {k1 - 1} sent")
    say(f"{len(read_at)} words read; pattern shift {shift}; ck0 edges in the window {ck0.size}; "
        f"{edge_judged} edge samples judged (between equal bits)")
    say(cpu_line(list(parts.items()), cpu_s(), compared, DECK_CPU_S, len(bits)))
    say(f"results in {folder}: lane.sp, lane.log, lane.dat (the judged run); figures below and in command.log")
    if energy_blocks is not None:
        blocks, total = energy_blocks
        say(f"energy by block over {w_bits} bits (whole PRBS7 periods): the blocks add up to "
            f"{sum(blocks.values()) * 1e12:.4f} pJ/bit, every supply's {total * 1e12:.4f}")
        for name, joules in blocks.items():
            print(f"# energy_by_block {name} {joules * 1e12:.4f}")
    print(f"errors = {data_errors + edge_errors + rx_data_errors}")
    print(f"data_errors = {data_errors}")
    print(f"edge_errors = {edge_errors}")
    print(f"rx_data_errors = {rx_data_errors}")
    print(f"rx_data_bits = {rx_bits.size}")
    print(f"checker_errors = {checker_errors}")
    print(f"checker_bits = {checker_bits}")
    print(f"checker_sync = {checker_sync}")
    print(f"bits = {compared}")
    print(f"energy_pj_per_bit = {energy * 1e12:.4f}")
    print(f"dco_error_ppm = {dco_error_ppm:.1f}")
    print(f"drift_ui = {measure.drift_ui(ck0, ui_s):.5f}")
    print(f"eye_offset_mv = {eye_offset * 1e3:.3f}")
    if sampling_offset is not None:
        print(f"sampling_offset_ui = {sampling_offset:.4f}")
    print(f"iapd_early = {early}")
    print(f"iapd_late = {late}")
    print(f"abpd_early = {a_early}")
    print(f"abpd_late = {a_late}")
    code_figures()
    print(f"eye_width_lane_ui = {w_lane:.4f}")
    print(f"eye_width_model_ui = {w_model:.4f}")
    print(f"eye_width_error_pct = {eye_error:.2f}")
    print(f"boost_code = {code}")
    print(f"rate_gbps = {args.rate_gbps:g}")
    if split_error is not None:
        raise split_error
    # R6: at rx_logic's code the lane's DCO must be within DCO_ERROR_MAX_PPM of rate/2 (not judged
    # on a run with the code set off on purpose).
    if not args.code_offset_pct and abs(dco_error_ppm) > DCO_ERROR_MAX_PPM:
        raise LaneError(f"the lane's DCO runs {dco_error_ppm:+.1f} ppm from rate/2 at rx_logic's code (band {band}, "
                        f"fine {fine}): more than {DCO_ERROR_MAX_PPM} ppm (R6); the open-loop lane drifts out of the eye")
    # The judged run checks its own alignment (L2). A run with the data moved on purpose (R4) is
    # held to the phase it asked for; a run with the code set off on purpose (R6) drifts by design.
    if sampling_offset is not None and not args.code_offset_pct:
        wanted = -args.phase_ui          # data moved later: the samples fall earlier in the eye
        if abs(sampling_offset - wanted) > SAMPLING_OFFSET_MAX_UI:
            raise LaneError(f"the judged run samples {sampling_offset:+.4f} UI from its own eye centre "
                            f"({wanted:+g} UI asked): more than {SAMPLING_OFFSET_MAX_UI} UI off; the alignment did not hold")
    return 0


def cli(argv=None):
    """The bench as a command: its figures and exit code 0, or an error line and exit code 1."""
    try:
        return main(argv)
    except (LaneError, measure.MeasureError) as error:
        print(f"Error: lane: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(cli())
