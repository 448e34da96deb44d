"""The lane bench end to end, on the behavioural stand-ins of tests/cases/lane_standins.spice.

The stand-ins' DCO runs at exactly f = 0.15 MHz x (2870 + 768 band + fine) while its en is high,
and their samplers are ideal, so the bench's answers are known: the code nearest 625 MHz is band 1,
fine 529 (625.05 MHz, +80 ppm), every data and edge bit is read right, the clock is fast so drift
is negative, and moving the data +0.15 UI (later) makes the clock early against it. At 1.375 Gb/s
the code nearest 687.5 MHz is band 2, fine 177 (687.45 MHz, -72.7 ppm). The short channel keeps the
stand-ins' crude equaliser out of the question. Each run takes a few seconds of ngspice with XSPICE
parts. Faults of the lane's own wiring (an edge demultiplexer stuck, a pair swapped) and a wrong
alignment are planted by patching the bench in the test's own process, never in the product.

The code: the bench measures the DCO law through benches/dco_curve.py (on the stand-ins it must read
their exact law) and then runs benches/logic.py's acquire() on that law. Most runs replace
acquire_code, in the test's process, with the stand-ins' exact law's nearest code (what rx_logic
acquiring on that law would store, within its wander) and a short trace, so that they take seconds;
the plumbing from there (the code into the decks, the lock time, the law measured here at the code)
is what they test. One run calls the real acquire() in Verilator on the law measured from the
stand-ins: rx_logic must store the known code within its wander (band 1, fine 529), and the lane
must read every bit there; a second hands acquire() a law 8 % fast, so that its code runs the
stand-ins' DCO 8 % slow, and the bench must print the code's figures and fail on R6's 500 ppm.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lane, measure  # noqa: E402

# Runs the bench with a patch applied first: PATCH is Python that may rebind names in lane or measure.
PATCHED = """
import sys
from benches import lane, measure
exec(sys.argv[1])
sys.exit(lane.cli(sys.argv[2:]))
"""

# The stand-ins' exact law's nearest code in place of acquire() (see the module's note): locked
# 1 us after ACQ's start, as the short trace says.
STANDIN_ACQUIRE = """
import numpy as np
from model.loop import DcoLaw
_law = DcoLaw({b: (np.array([0.0, 1023.0]), 0.15e6 * (2870 + 768 * b + np.array([0.0, 1023.0]))) for b in range(4)})
def _acquire(folder, law, rate_bps, channel):
    band, fine = _law.code_for(rate_bps / 2)
    return band, fine, [(0.0, 3, 1023, 1023, 0), (0.1e-6, 3, 1023, 1023, 1), (1.1e-6, band, fine, fine, 3)]
lane.acquire_code = _acquire
"""


# The replay bench (rx_logic's RTL and benches/lane_replay_tb.sv in Icarus) compiled once for this module
# (the fixture replay_vvp): every run but default_run takes it in place of its own compile, about ten
# CPU seconds a run; default_run compiles its own, as the bench does under signoff.
SHARED = {}
SHARED_REPLAY = """
_replay = lane.replay
lane.replay = lambda folder, d_in, e_in: _replay(folder, d_in, e_in, vvp={vvp!r})
"""


@pytest.fixture(scope="module", autouse=True)
def replay_vvp(tmp_path_factory):
    SHARED["replay_vvp"] = lane.replay_build(tmp_path_factory.mktemp("replay_build"))
    yield SHARED["replay_vvp"]
    SHARED.pop("replay_vvp", None)


def run_lane(tmp_path, *args, netlist=ROOT / "tests/cases/lane_standins.spice", patch=None, extra_env=None,
             real_acquire=False, own_replay=False):
    header = tmp_path / "header.spice"
    header.write_text("* no device models: the stand-ins hold none\n.param channel=short\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    env = os.environ | {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "SPICE_USERINIT_DIR": str(tmp_path),
                        "SIGNOFF_CORNER": "tt"}
    for name in ("PHASE_UI", "CODE_OFFSET_PCT", "RATE_GBPS", "CHANNEL"):
        env.pop(f"SIGNOFF_{name}", None)
    env |= extra_env or {}
    if not real_acquire:
        patch = STANDIN_ACQUIRE + (patch or "")
    if not own_replay:
        patch = SHARED_REPLAY.format(vvp=str(SHARED["replay_vvp"])) + (patch or "")
    command = [sys.executable, "-m", "benches.lane"] if patch is None else [sys.executable, "-c", PATCHED, patch]
    if "SIGNOFF_CHANNEL" not in env:
        args = ("--channel", "short", *args)
    done = subprocess.run([*command, *args], cwd=ROOT, env=env, capture_output=True, text=True, timeout=900)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, figures


@pytest.fixture(scope="module")
def default_run(tmp_path_factory):
    """One run at the defaults, read by the tests that follow; it compiles its own replay bench."""
    folder = tmp_path_factory.mktemp("lane")
    done, figures = run_lane(folder, own_replay=True)
    return folder, done, figures


def test_lane_reads_every_bit_at_the_known_code(default_run):
    _, done, figures = default_run
    assert done.returncode == 0, done.stderr
    assert (figures["dco_band"], figures["dco_fine"]) == (1, 529)
    assert figures["dco_error_ppm"] == pytest.approx(80.0, abs=5.0)      # edges read on 10 ps steps
    assert figures["errors"] == 0 and figures["bits"] >= 127
    assert figures["data_errors"] == 0 and figures["edge_errors"] == 0
    assert figures["drift_ui"] < 0                       # a fast clock samples earlier and earlier
    assert figures["drift_ui"] == pytest.approx(-80e-6 * (figures["bits"] / 2 + 8) * 2, rel=0.35)
    assert abs(figures["sampling_offset_ui"]) < 0.02     # the judged run sits on its own eye centre
    assert (figures["dco_acquired_band"], figures["dco_acquired_fine"]) == (1, 529)
    assert figures["lock_time_us"] == pytest.approx(1.0)
    assert figures["dco_model_mhz"] == pytest.approx(625.05, abs=0.02)  # the law measured on the stand-ins
    assert abs(figures["dco_law_check_ppm"]) < 30
    assert abs(figures["dco_anchor_band1_ppm"]) < 30     # the stand-ins' law is exact: no rescale to speak of
    assert "dco_anchor_band0_ppm" not in figures and "dco_anchor_band2_ppm" not in figures  # 625 MHz: band 1 alone


def test_the_lane_and_the_model_see_one_eye_on_the_linear_stand_ins(default_run):
    _, done, figures = default_run
    assert done.returncode == 0, done.stderr
    # the stand-ins' front end is linear, so superposition is exact and the two widths agree
    assert 0.9 < figures["eye_width_lane_ui"] <= 1.0
    assert figures["eye_width_model_ui"] == pytest.approx(figures["eye_width_lane_ui"], abs=0.005)
    assert figures["eye_width_error_pct"] < 0.5


def test_a_bit_response_of_the_wrong_sign_shows_as_model_disagreement(tmp_path):
    patch = "f = lane.model_eye_wave; lane.model_eye_wave = lambda t, h, *a: f(t, -h, *a)"
    done, figures = run_lane(tmp_path, patch=patch)
    assert done.returncode == 0, done.stderr
    assert figures["errors"] == 0                                   # the lane itself is whole
    assert figures["eye_width_model_ui"] == 0 and figures["eye_width_error_pct"] == pytest.approx(100)


def test_rx_logic_acquires_the_known_code_on_the_stand_ins_law(tmp_path):
    done, figures = run_lane(tmp_path, real_acquire=True)
    assert done.returncode == 0, done.stderr
    assert figures["dco_acquired_band"] == 1 and abs(figures["dco_acquired_fine"] - 529) <= 4
    assert abs(figures["dco_error_ppm"]) < 500
    assert figures["errors"] == 0 and figures["bits"] >= 127
    assert 1 < figures["lock_time_us"] < 60


# A law 8 % fast handed to acquire() (in the test's process): rx_logic's code then runs the
# stand-ins' DCO about 8 % slow, which R6's 500 ppm must stop before the lane's long run.
FAST_LAW = """
_real = lane.acquire_code
def _fast(folder, law, rate_bps, channel):
    import numpy as np
    from model.loop import DcoLaw
    tab = law.table_hz() * 1.08
    fast = DcoLaw({b: (np.arange(1024.0), tab[b]) for b in range(4)}, name="8 % fast")
    return _real(folder, fast, rate_bps, channel)
lane.acquire_code = _fast
"""


def test_a_code_from_a_wrong_law_fails_r6_on_the_stand_ins(tmp_path):
    done, figures = run_lane(tmp_path, real_acquire=True, patch=FAST_LAW)
    assert done.returncode != 0
    assert "more than 500 ppm (R6)" in done.stderr
    expected = (0.15 * (2870 + 768 * figures["dco_band"] + figures["dco_fine"]) / 625.0 - 1) * 1e6
    assert expected < -50000                                                  # the stand-ins' DCO there, about -8 %
    assert figures["dco_error_ppm"] == pytest.approx(expected, abs=200)
    assert 1 < figures["lock_time_us"] < 100
    assert "alignment run" in done.stderr                                    # found before the lane's long run


def test_model_eye_wave_of_a_one_ui_pulse_is_the_nrz_stream():
    ui = 1e-9
    t = np.arange(-1e-9, 5e-9, 1e-12)
    h = np.where((t >= 0) & (t < ui), 1.0, 0.0)                  # one bit: 1 V for one UI
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0])
    grid = np.arange(0, 10e-9, 1e-12)
    v = lane.model_eye_wave(t, h, ui, bits, grid)
    mids = (np.arange(bits.size) + 0.5) * ui
    assert np.allclose(np.interp(mids, grid, v), 2 * bits - 1)     # +-1 in each bit's middle
    assert np.allclose(v[grid > bits.size * ui + 0.1e-9], 0)      # back to 0 V after the stream
    assert lane.deterministic_eye_ui(grid, v, ui, bits, 0.0) == pytest.approx(1.0, abs=0.01)
    with pytest.raises(lane.LaneError):                              # garbled bits
        lane.deterministic_eye_ui(grid, v, ui, np.array([1, 2, 0, 1, 0]), 0.0)


def test_progress_lines_come_before_the_figures_and_the_figures_end_the_output(default_run):
    tmp_path, done, _ = default_run
    lines = done.stdout.splitlines()
    assert lines[0].startswith("# ") and any("ngspice lane.sp" in line for line in lines)
    assert re.fullmatch(r"\w+ = \S+", lines[-1])
    assert sum("CPU of this bench" in line for line in lines) == 1
    assert any(f"results in {tmp_path}" in line for line in lines)


def test_en_dco_is_released_by_an_edge_after_the_operating_point(default_run):
    tmp_path, done, _ = default_run
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "lane.sp").read_text()
    assert not re.search(r"(?im)^\s*\.(ic|nodeset)\b", text)          # nothing props the ring
    source = re.search(r"(?m)^Ven_dco en_dco_drv 0 PWL\((.*)\)$", text)
    assert source and re.search(r"(?m)^Ren_dco en_dco_drv en_dco 50$", text)
    t, v = np.array(source[1].split(), float).reshape(-1, 2).T
    assert v[0] == 0 and v[-1] == pytest.approx(1.8)                  # low through the operating point
    t20, t80 = measure.crossings(t, v, 0.36, True)[0], measure.crossings(t, v, 1.44, True)[0]
    assert t80 - t20 == pytest.approx(150e-12, rel=1e-3)               # a bench driver's edge
    wave = measure.read_wrdata(tmp_path / "lane.dat", ["v(ck0)"])
    ck0 = measure.crossings(wave["time"], wave["v(ck0)"], 0.9, True)
    # the stand-in's ck0 is static until en rises (mid-rail at 0.5 ns), then rises 1/8 cycle on
    assert ck0[0] == pytest.approx(0.5e-9 + 0.125 / 625.05e6, abs=20e-12)


@pytest.mark.parametrize("phase_ui, early_wins", [(0.15, True), (-0.15, False)])
def test_moved_data_phase_moves_the_detector(tmp_path, phase_ui, early_wins):
    done, figures = run_lane(tmp_path, "--phase-ui", str(phase_ui))
    assert done.returncode == 0, done.stderr
    assert figures["errors"] == 0
    early, late = figures["iapd_early"], figures["iapd_late"]
    assert (early > 2 * late) if early_wins else (late > 2 * early)
    assert figures["sampling_offset_ui"] == pytest.approx(-phase_ui, abs=0.02)   # later data: earlier in the eye


def test_a_code_one_percent_high_gives_errors(tmp_path):
    done, figures = run_lane(tmp_path, "--code-offset-pct", "1")
    assert done.returncode == 0, done.stderr
    assert figures["errors"] > 0


def test_the_rate_option_moves_the_code(tmp_path):
    done, figures = run_lane(tmp_path, extra_env={"SIGNOFF_RATE_GBPS": "1.375", "SIGNOFF_CHANNEL": "short"})
    assert done.returncode == 0, done.stderr
    assert (figures["dco_band"], figures["dco_fine"]) == (2, 177)
    assert figures["dco_error_ppm"] == pytest.approx(-72.7, abs=5.0)
    assert figures["rate_gbps"] == 1.375
    assert figures["errors"] == 0 and figures["bits"] >= 127
    assert abs(figures["sampling_offset_ui"]) < 0.02


def test_a_rate_outside_the_product_fails(tmp_path):
    done, _ = run_lane(tmp_path, "--rate-gbps", "1.5")
    assert done.returncode != 0 and "outside" in done.stderr


EDGE_FAULTS = {
    # E90's demultiplexer takes ground in place of its sampler: e_in[0, 2, 4, 6] stuck at 0
    "stuck": "f = lane.lane_netlist; lane.lane_netlist = lambda *a: f(*a).replace('Xdm_e90 s_e90 ', 'Xdm_e90 0 ')",
    # the two edge demultiplexers' outputs swapped on their way to the logic
    "swapped": ("f = lane.lane_netlist; lane.lane_netlist = lambda *a: f(*a).replace('q_e90_', 'q_tmp_')"
                ".replace('q_e270_', 'q_e90_').replace('q_tmp_', 'q_e270_')"),
}


@pytest.mark.parametrize("fault", sorted(EDGE_FAULTS))
def test_a_broken_edge_path_gives_edge_errors(tmp_path, fault):
    done, figures = run_lane(tmp_path, patch=EDGE_FAULTS[fault])
    assert done.returncode == 0, done.stderr
    assert figures["data_errors"] == 0                           # the data path is whole
    assert figures["edge_errors"] >= 10                          # about 19 in 152 bits either way
    assert figures["errors"] == figures["data_errors"] + figures["edge_errors"]


def test_a_misaligned_judged_run_fails_the_bench(tmp_path):
    # the alignment's first reading is taken 0.1 UI wrong; the judged run must see it and fail
    patch = ("g = measure.eye_centre_offset_s\n"
             "calls = []\n"
             "def wrong(c, s, ui):\n"
             "    calls.append(1)\n"
             "    return g(c, s, ui) + (0.1 * ui if len(calls) == 1 else 0)\n"
             "measure.eye_centre_offset_s = wrong")
    done, figures = run_lane(tmp_path, patch=patch)
    assert done.returncode != 0
    assert "sampling_offset_ui" in figures and abs(abs(figures["sampling_offset_ui"]) - 0.1) < 0.02
    assert "from its own eye centre" in done.stderr


def test_boost_is_the_register_value_of_the_channel():
    from model import registers
    for name in ("long", "short"):
        code = registers.BOOST_BY_CHANNEL[name]
        assert lane.boost_for(name) == (code, (code & 1, code >> 1 & 1, code >> 2 & 1))
    with pytest.raises(lane.LaneError):
        lane.boost_for("nochannel")


def test_the_deck_carries_the_boost_bits(default_run):
    tmp_path, _, figures = default_run
    text = (tmp_path / "lane.sp").read_text()
    code = int(figures["boost_code"])
    for k in range(3):
        assert re.search(rf"(?m)^Vb{k} b{k} 0 {1.8 if code >> k & 1 else 0}$", text)


def test_lane_fails_without_its_netlist(tmp_path):
    done, _ = run_lane(tmp_path, netlist=tmp_path / "missing.spice")
    assert done.returncode != 0


# --- rx_logic's 1:2 and PRBS7 checker on the lane's words (benches/lane_replay_tb.sv, Icarus) ---

def test_the_lane_words_come_out_of_rx_logic_as_sent(default_run):
    _, done, figures = default_run
    assert done.returncode == 0, done.stderr
    assert figures["rx_data_errors"] == 0 and figures["rx_data_bits"] == 144        # 9 whole words of 152 bits
    assert figures["checker_errors"] == 0 and figures["checker_bits"] == 128 and figures["checker_sync"] == 1
    assert figures["errors"] == figures["data_errors"] + figures["edge_errors"] + figures["rx_data_errors"]


def test_a_stuck_data_demultiplexer_shows_in_rx_data_and_the_checker(tmp_path):
    patch = "f = lane.lane_netlist; lane.lane_netlist = lambda *a: f(*a).replace('Xdm_d0 s_d0 ', 'Xdm_d0 0 ')"
    done, figures = run_lane(tmp_path, patch=patch)
    assert done.returncode == 0, done.stderr
    assert figures["data_errors"] >= 20 and figures["rx_data_errors"] >= 20       # a quarter of the bits, half of them wrong
    assert figures["checker_errors"] >= 20 and figures["checker_sync"] == 0
    assert figures["errors"] == figures["data_errors"] + figures["edge_errors"] + figures["rx_data_errors"]


def test_replay_rows_put_each_ckd4_cycle_in_its_half_word():
    d = np.zeros(48, np.int8)
    d[0] = 1          # word 0, first cycle, oldest bit
    d[15] = 1         # word 0, second cycle, newest bit
    d[17] = 1         # word 1, first cycle, bit 1
    e = np.zeros(48, np.int8)
    e[8] = 1          # word 0, second cycle, oldest edge
    assert lane.replay_rows(d, e) == ["01 00 80 01", "02 00 00 00", "00 00 00 00"]
    for bad in (d[:40], np.where(d == 1, 2, 0)):
        with pytest.raises(lane.LaneError):
            lane.replay_rows(bad, e[:bad.size])
    with pytest.raises(lane.LaneError):
        lane.replay_rows(d[:32], e[:32])                     # two words: too few for the checker


def replayed(tmp_path, d):
    return lane.replay(tmp_path, d, np.zeros_like(d), vvp=SHARED["replay_vvp"])


def test_replay_of_prbs7_gives_the_bits_and_a_clean_checker(tmp_path):
    d = measure.prbs7(160)
    bits, counts, syncs = replayed(tmp_path, d)
    assert np.array_equal(bits, d)
    assert lane.checker_figures(counts, syncs) == (0, 144, 1)


def test_replay_of_a_stuck_stream_counts_every_bit_and_drops_sync(tmp_path):
    bits, counts, syncs = replayed(tmp_path, np.zeros(160, np.int8))
    assert not bits.any()
    assert lane.checker_figures(counts, syncs) == (144, 144, 0)    # the zero-run rule: an error a bit


def test_replay_of_one_flipped_bit_counts_three_checker_errors(tmp_path):
    d = measure.prbs7(160)
    d[130] ^= 1                        # word 8: wrong itself, and wrong in the predictions of bits 136 and 137
    bits, counts, syncs = replayed(tmp_path, d)
    assert np.array_equal(bits, d)
    assert lane.checker_figures(counts, syncs) == (3, 144, 0)     # one clean word after it: not yet in sync


@pytest.mark.parametrize("text", [
    "checker_latency 1\n" + "0000 0 0\n" * 3,                         # one row short
    "checker_latency 2\n" + "0000 0 0\n" * 4,                         # one row short for L = 2
    "checker_latency 1\n0000 0 0\n0000 0 0\nzzzz 0 0\n0000 0 0\n",    # not hex
    "checker_latency 1\n0000 5 0\n0000 4 0\n0000 4 0\n0000 4 0\n",    # a count that falls
    "checker_latency 1\n0000 0 0\n0000 0 2\n0000 0 0\n0000 0 0\n",    # sync not 0 or 1
    "checker_latency 1\n0000 0\n0000 0 0\n0000 0 0\n0000 0 0\n",      # a field missing
    "0000 0 0\n" * 4,                                                 # no latency line
    "checker_latency 0\n" + "0000 0 0\n" * 3,                         # a latency below 1
    "checker_latency x\n" + "0000 0 0\n" * 4,                         # garbled latency
])
def test_parse_replay_refuses_garbled_rows(text):
    with pytest.raises(lane.LaneError):
        lane.parse_replay(text, 3)


def test_parse_replay_and_checker_figures_known_answer():
    bits, counts, syncs = lane.parse_replay("checker_latency 1\n8001 40 0\n0003 43 0\n0000 43 1\n0000 45 0\n", 3)
    assert bits[0] == 1 and bits[15] == 1 and bits[16] == 1 and bits[17] == 1 and bits.sum() == 4
    assert lane.checker_figures(counts, syncs) == (2, 32, 0)       # words 1 and 2: 45 - 43


def test_parse_replay_realigns_a_two_edge_checker():
    # the same words and checker as above, the checker a word later: one more row, each count a row down
    text = "checker_latency 2\n8001 0 0\n0003 40 0\n0000 43 0\n0000 43 1\n0000 45 0\n"
    bits, counts, syncs = lane.parse_replay(text, 3)
    assert bits[0] == 1 and bits[15] == 1 and bits[16] == 1 and bits[17] == 1 and bits.sum() == 4
    assert list(counts) == [40, 43, 43, 45] and list(syncs) == [0, 0, 1, 0]
    assert lane.checker_figures(counts, syncs) == (2, 32, 0)
    # read as a one-edge checker, the same rows would be one too many
    with pytest.raises(lane.LaneError):
        lane.parse_replay(text.replace("checker_latency 2", "checker_latency 1"), 3)


# ngspice's log: which lines void a run (lane.ngspice_failures)
STEPPING = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
            "Note: Starting true gmin stepping", "Warning: True gmin stepping failed",
            "Note: Starting source stepping", "Warning: source stepping failed"]


def test_stepping_warnings_void_the_run_even_where_a_transient_op_follows():
    body = "\n".join([*STEPPING, "Note: Transient op started", "Note: Transient op finished successfully",
                      "No. of Data Rows : 5519", "ngspice-45 done"])
    assert lane.ngspice_failures(body) == ["Warning: source stepping failed"]
    assert lane.ngspice_failures("\n".join([*STEPPING, "ngspice-45 done"])) == ["Warning: source stepping failed"]
    assert lane.ngspice_failures("Note: Source stepping completed\nngspice-45 done") == []


def test_the_lane_decks_carry_the_shunt_that_lets_the_operating_point_converge():
    text = "\n".join(lane.control(1e-11, 5e-8, ["v(ck0)"], "x.dat"))
    assert "option rshunt=1e12" in text and "option klu" in text
    assert text.index("option rshunt") < text.index("tran ")


def test_an_abort_or_an_error_voids_the_run_even_after_a_transient_op():
    body = "\n".join([*STEPPING, "Note: Transient op finished successfully", "Error: timestep too small",
                      "simulation(s) aborted"])
    assert lane.ngspice_failures(body) == ["Warning: source stepping failed", "Error: timestep too small",
                                           "simulation(s) aborted"]


# --- Energy by block: each block on its own ideal supply at vdd -------------------------------------

def split_wave(currents_a, t_end_s=10e-9, points=1001, extra_a=0.0):
    """A wave as read_wrdata gives it: each block's source delivering its constant current (ngspice's
    sign: minus what the block draws), and vdd's source extra_a (a block left on vdd)."""
    t = np.linspace(0.0, t_end_s, points)
    wave = {"time": t}
    for name, node in lane.SUPPLY_BLOCKS.items():
        wave[f"i(v{node})"] = -np.full(t.size, currents_a[name])
    wave["i(vdd)"] = -np.full(t.size, extra_a)
    return wave


# unequal currents, each block its own, so that a block read from another's column shows
BLOCK_CURRENTS_A = {name: (k + 1) * 1e-4 for k, name in enumerate(lane.SUPPLY_BLOCKS)}


def test_energy_by_block_known_answer():
    wave = split_wave(BLOCK_CURRENTS_A)
    blocks, total = lane.energy_by_block_j(wave, 1.8, 2e-9, 8e-9, 5)
    assert list(blocks) == list(lane.SUPPLY_BLOCKS)
    for name, amps in BLOCK_CURRENTS_A.items():
        assert blocks[name] == pytest.approx(1.8 * amps * 6e-9 / 5, rel=1e-9)    # V I T / bits
    assert total == pytest.approx(1.8 * 5.5e-3 * 6e-9 / 5, rel=1e-9)             # 0.1 + ... + 1.0 mA
    # a current that steps inside the window: only the window's part counts
    wave["i(vvdd_dco)"] = np.where(wave["time"] < 5e-9, 0.0, -1e-3)
    blocks, _ = lane.energy_by_block_j(wave, 1.8, 2e-9, 8e-9, 5)
    assert blocks["dco_core"] == pytest.approx(1.8 * 1e-3 * 3e-9 / 5, rel=2e-3)


@pytest.mark.parametrize("drop", ["i(vvdd_term)", "i(vvdd_dm)", "i(vdd)"])
def test_energy_by_block_fails_on_a_missing_column(drop):
    wave = split_wave(BLOCK_CURRENTS_A)
    del wave[drop]
    with pytest.raises(lane.LaneError, match=re.escape(drop)):
        lane.energy_by_block_j(wave, 1.8, 2e-9, 8e-9, 5)


@pytest.mark.parametrize("extra_pct, fails", [(0.4, False), (-0.4, False), (0.6, True), (-0.6, True)])
def test_energy_by_block_fails_where_the_blocks_miss_the_total(extra_pct, fails):
    wave = split_wave(BLOCK_CURRENTS_A, extra_a=5.5e-3 * extra_pct / 100)
    if fails:
        with pytest.raises(lane.LaneError, match="past its own supply"):
            lane.energy_by_block_j(wave, 1.8, 2e-9, 8e-9, 5)
    else:
        lane.energy_by_block_j(wave, 1.8, 2e-9, 8e-9, 5)


def test_energy_by_block_of_a_source_read_with_the_wrong_sign():
    wave = split_wave(BLOCK_CURRENTS_A)
    wave["i(vvdd_ctle1)"] = -wave["i(vvdd_ctle1)"]      # a source read with the wrong sign: the block negative
    with pytest.raises(lane.LaneError, match="ctle_stage1 returned energy"):
        lane.energy_by_block_j(wave, 1.8, 2e-9, 8e-9, 5)


def test_every_block_of_the_lane_hangs_on_its_own_supply():
    text = lane.lane_netlist(1.8, 1, 190, [(0.0, 0.0), (1e-9, 0.4)], "long", (1, 0, 1))
    instances = [line.split() for line in text.splitlines() if line.startswith("X") and not line.startswith("Xch")]
    supplies = [fields[-3] for fields in instances]          # ... vdd vss subckt
    assert "vdd" not in supplies and all(fields[-2] == "0" for fields in instances)
    nodes = lane.SUPPLY_BLOCKS
    for name, node in nodes.items():
        assert re.search(rf"(?m)^V{node} {node} 0 1.8\b", text), name
    blocks = {fields[-1]: set() for fields in instances}
    for fields in instances:
        blocks[fields[-1]].add(fields[-3])
    assert blocks["rx_term"] == {nodes["rx_term"]} and blocks["dco_core"] == {nodes["dco_core"]}
    assert blocks["dac_reg"] == {nodes["dac_reg"]} and blocks["idac10"] == {nodes["idac10"]}
    assert blocks["sa_latch"] == {nodes["sa_latch_x4"]} and blocks["tspc_demux4"] == {nodes["tspc_demux4_x4"]}
    ctle = [fields[-3] for fields in instances if fields[-1] == "ctle_stage"]
    assert ctle == [nodes["ctle_stage1"], nodes["ctle_stage2"]]
    assert sum(fields[-1] == "sa_latch" for fields in instances) == 4
    # nothing on vdd but its source
    on_vdd = [line.split()[0] for line in text.splitlines() if " vdd " in f" {line} " and not line.startswith("*")]
    assert on_vdd == ["Vdd"]
    # dco_phase hangs the same bank on one supply node
    bank = [line for line in lane.sampler_bank() if line.startswith("X")]
    assert len(bank) == 8 and all(line.split()[-3] == "vdd" for line in bank)


# the stand-ins with a resistor from each block's vdd to its vss: block k draws 1.8 V / R_k
SUPPLY_LOADS_OHM = {"rx_term": 1800, "ctle_stage": 900, "bias_gen": 3600, "idac10": 7200, "dac_reg": 14400,
                    "dco_core": 600, "clk_div": 2400, "sa_latch": 4800, "tspc_demux4": 9600}


def loaded_standins(folder):
    text = (ROOT / "tests/cases/lane_standins.spice").read_text()
    for cell, ohms in SUPPLY_LOADS_OHM.items():
        text, n = re.subn(rf"(?m)^(\.subckt {cell} .*)$", rf"\1\nRsupply vdd vss {ohms}", text)
        assert n == 1, cell
    path = folder / "standins_loaded.spice"
    path.write_text(text)
    return path


def test_the_lane_prints_each_blocks_known_energy(tmp_path):
    done, figures = run_lane(tmp_path, netlist=loaded_standins(tmp_path))
    assert done.returncode == 0, done.stderr
    printed = {name: float(value) for name, value in re.findall(r"(?m)^# energy_by_block (\w+) (\S+)$", done.stdout)}
    ui = 0.8e-9
    pj = {name: 1.8 ** 2 / ohms * ui * 1e12 for name, ohms in SUPPLY_LOADS_OHM.items()}
    expected = {"rx_term": pj["rx_term"], "ctle_stage1": pj["ctle_stage"], "ctle_stage2": pj["ctle_stage"],
                "bias_gen": pj["bias_gen"], "idac10": pj["idac10"], "dac_reg": pj["dac_reg"], "dco_core": pj["dco_core"],
                "clk_div": pj["clk_div"], "sa_latch_x4": 4 * pj["sa_latch"], "tspc_demux4_x4": 4 * pj["tspc_demux4"]}
    assert list(printed) == list(expected)
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, rel=2e-3), name
    assert figures["energy_pj_per_bit"] == pytest.approx(sum(expected.values()), rel=2e-3)


def test_a_block_left_on_vdd_fails_the_lane(tmp_path):
    patch = ("_n = lane.lane_netlist\n"
             "lane.lane_netlist = lambda *a: _n(*a) + '\\nRmissed vdd 0 1800 $ a block left on vdd'")
    done, figures = run_lane(tmp_path, netlist=loaded_standins(tmp_path), patch=patch)
    assert done.returncode == 1
    assert "past its own supply" in done.stderr
    assert figures["bits"] >= 127            # the figures were printed before the bench failed


def test_replay_with_a_compiled_bench_that_is_not_there_fails(tmp_path):
    d = measure.prbs7(160)
    with pytest.raises(lane.LaneError, match="no compiled replay bench"):
        lane.replay(tmp_path, d, np.zeros_like(d), vvp=tmp_path / "none.vvp")
