# brisk-sweep: a referenceless NRZ receiver slice on SKY130

A transistor-level receiver slice for SKY130 serial-link chips with no reference-clock pin:
1.25 Gb/s NRZ (any rate 1.125 to 1.375 Gb/s), from the pads to a 16-bit word at half rate, with
single-direction frequency acquisition by an asymmetric binary phase detector (ABPD) that sweeps a
digitally controlled ring oscillator downward until it locks, then tracks with the inverse Alexander
detector. Supply 1.8 V ± 5 %, −40 to 125 °C. Every analog block is a hand-written ngspice
subcircuit on the kit's devices, and the ring oscillator's core is drawn (a klayout.db script,
DRC-clean, LVS-matched, its extracted netlist in every bench that runs it); the logic is synthesisable SystemVerilog (rtl/), and the loop and
eye model is Python with numba (model/), held equal to the RTL word for word.

```
 bench driver 50 Ω ─ channel (RLGC, 100 nF DC blocks, 200 fF pads) ─ padp/padn
   rx_term (2 × 50 Ω res_high_po to vcm) ─ ctle_stage ─ ctle_stage ─┬ sa_latch ck0   ─ tspc_demux4 (ckr ck270) ─┐ d_in[0,2,4,6]
                               boost[2:0] to both stages            ├ sa_latch ck90  ─ tspc_demux4 (ckr ck270) ─┤ e_in[0,2,4,6]
   bias_gen ─ currents to ctle, dco_core, idac10                    ├ sa_latch ck180 ─ tspc_demux4 (ckr ck0)   ─┤ d_in[1,3,5,7]
   dac_reg ─ idac10 (fine[9:0]) ─┐                                  └ sa_latch ck270 ─ tspc_demux4 (ckr ck90)  ─┘ e_in[1,3,5,7]
   dco_core (band[1:0]: band switches, 4-stage ring, phase buffers) ─ ck0 ck90 ck180 ck270, ckdiv      all shift on ck180
   clk_div (TSPC ÷2 ÷4 ÷8, from ckdiv) ─ ckd4 to the demultiplexers and dac_reg, clk_word to the logic
   rx_logic  clk_word: 1:2 ─ ABPD/IAPD ─ Σ ─ gain schedule ─ PI filter ─ band/fine (to dac_reg) ─ lock ─ PRBS7 checker
             pclk:     APB registers, wake sequencer with time-outs
```

## Results

Every figure names the run that made it and what it comes from: "extracted" is ngspice with
dco_core's extracted netlist (drawn by layout/dco_core.py; Magic's wiring capacitance, parallel
fingers merged) and the other blocks' schematic netlists (junction areas and estimated wire loads);
"transistors" is ngspice on schematic netlists only; "model" is the loop and eye model fed by block
simulations made in the same run at the same corner, an estimate with the noise and jitter it
prints. Corners: tt 1.80 V 27 °C; ss 1.71 V 125 °C, res and cap high; ff 1.89 V −40 °C, res and
cap low. "CI" is CI's `bash .ci/run` in a clean clone with an empty HOME at 653bc50 (63.9 wall minutes on 8
cores; rx SIGNOFF OPEN, dco_core SIGNOFF PASS, 474 tests passed); the rows of the loop, the lane and
the flow were run again in CI at 8b984e5 (31.8 wall minutes on 8 cores; rx SIGNOFF OPEN with
flow_setup_slack and the sampler bank's three rows open, dco_core SIGNOFF PASS, 536 tests passed and
one listed miss: tests/test_loop_gain_switch.py's check that seed 1's code moves 4 codes after the
gain switch, doc/failures.md), whose figures those rows give where no later run is named; every other row's figure it printed as before. The rows of the DAC, the DCO, the lane, the loop, the logic and the flow were run again in CI at 350f9c6 (a clean clone with an empty HOME, 44 wall minutes on 8 cores: dco_core SIGNOFF PASS, 621 tests passed and the listed miss; rx SIGNOFF FAIL on one row not yet listed then, jtol_20mhz_carry, which signoff/pending lists from dcdf85b on), whose figures those rows give; CI at dcdf85b (the same tree with that row listed) was green in 40 wall minutes: rx SIGNOFF OPEN (flow_setup_slack, warm_relock at ss, jtol_20mhz_carry and the sampler bank's three rows open), dco_core SIGNOFF PASS, 621 tests passed and the listed miss. The rows of the loop, the logic and the flow were run again in CI at ac6237c (a warm sweep's band step lands S − 16 codes up, S − 32 from band 2; 60.7 wall minutes on 8 cores): rx SIGNOFF OPEN (flow_setup_slack, warm_relock_low_code at ff, jtol_20mhz_carry and the sampler bank's three rows open), dco_core SIGNOFF PASS, 626 tests passed and the listed miss; the warm relock, flow and logic rows give its figures.

| figure | result (tt / ss / ff) | limit | run | from |
|---|---|---|---|---|
| Bit errors, PRBS7, long channel, 1.25 Gb/s: data, edge (L1) and rx_data through rx_logic's 1:2 (R4) | **0 / 0 / 0 in 152 bits** (data + edge + rx_data at each corner) | 0 in ≥ 127 (prbs_tt_errors, prbs_tt_bits, prbs_errors, prbs_bits: met) | CI | extracted dco_core, transistors |
| rx_logic's PRBS7 checker on the lane's words (S3) | 0 / 0 / 0 errors in 128 bits, sync 1 / 1 / 1 | (no row) | CI | extracted, logic |
| DCO code: rx_logic acquiring on the model at the corner's measured law (band, fine); lock on the model | tt 1, 225; ss 2, 416; ff 0, 348; 27.3 / 16.8 / 33.5 µs (the stored code: intg's code averaged over TRACK's last two lock windows, doc/logic.md) | (no row) | CI at 350f9c6 | model, logic |
| The lane's DCO at that code (R6); drift over the bits; eye-centre offset (R2); the judged run's sampling offset (L2) | +61.6 / −136.6 / −20.8 ppm; −0.0095 / +0.0211 / +0.0032 UI; −0.09 / +0.03 / −0.20 mV; −0.0047 / +0.0054 / +0.0032 UI | ≤ 500 ppm (the bench fails beyond); drift: no limit (printed); ≤ 5 mV (design review, R2); within ±0.05 UI of the run's own eye centre (the bench fails beyond) | CI at 350f9c6 | extracted |
| Energy per bit, all analog blocks and clock buffers | **8.75 pJ/bit** at tt (ss 7.06, ff 10.78) | ≤ 36 at tt (energy: met) | CI at 350f9c6 | extracted |
| The same by block at tt, pJ/bit (each block on its own supply in the lane) | CTLE stages 2.74 + 2.78, dco_core 2.08, sa_latch ×4 0.29, tspc_demux4 ×4 0.26, bias_gen 0.25, idac10 0.19, clk_div 0.08, dac_reg 0.05, rx_term 0.03 | (no row) | CI at 350f9c6 | extracted |
| Model agreement: deterministic eye width, model on the lane's bits against the lane (R3) | 0.02 / 0.29 / 0.08 % | ≤ 20 % (model_agreement: met) | CI at 350f9c6 | model against extracted |
| CTLE output eye, long channel, boost 5: height held over 0.45 UI | **250.5 / 294.6 / 210.1 mV**; width at ±30 mV 0.878 / 0.818 / 0.873 UI; eye-centre offset +1.67 / +0.86 / +1.68 mV | ≥ 120 mVppd (ctle_eye: met) | CI (height); `signoff sim signoff/rx.toml ctle_eye`, commit f9f8896 (width, offset) | transistors (driver, channel, rx_term, bias_gen, four clocked samplers) |
| The same, short channel, boost 2 | 360.3 / 401.1 / 308.3 mV | (no row) | `--at boost=2` on the short channel, f9f8896 | transistors |
| DCO range, every band at codes 0 and 1023, −40 and 125 °C at each corner | lowest 519.93 MHz (ff −40 °C), highest **747.23 MHz** (ss 125 °C), least band overlap 28.14 MHz (ss 125 °C); top at ff −40 °C 1223.3 MHz (≤ 1.25 GHz rating) | ≤ 550, ≥ 700, ≥ 0 (dco_low, dco_high, dco_overlap: met) | CI at 350f9c6 | extracted |
| The same with mismatch, 3 samples | ss 125 °C top 733.5 to 738.5 MHz; ff −40 °C low 477.5 to 522.7, top 1191.9 to 1207.9 MHz | as above | `benches/blocks/dco_at.py --seed 1..3`, extraction of 6b093f3 | extracted |
| DCO quadrature error, band 1, fine 512, lane's loads (signoff/dco_core.toml) | **6.80 / 9.12 / 5.11 ps** at 678.7 / 547.2 / 859.3 MHz; dco_core 1.59 / 1.25 / 2.06 mA | ≤ 20 ps (quadrature_error: met) | CI | extracted |
| dco_core drawn (signoff/dco_core.toml) | DRC 0 (Magic's full rules and the kit's KLayout deck sky130A_mr.drc, as signoff runs them), npc 100 nm or more round all 134 poly licons (layout/npc_check.py: the kit's licon.15, which that deck does not hold outside areaid:core; a tool row on signoff/pending), LVS 110 devices and 12 ports match, 1896 µm² (92.6 × 20.5 µm), 352 fF of wiring; ring nodes 5.90 to 6.14 fF; SIGNOFF PASS | 0, match | CI | layout |
| DCO fine step at any binary carry; reversal; 10 mismatch samples | 0.257 to 0.377 MHz; at most 0.016 MHz (tt; at ss, `signoff sim ... dac_steps --corner ss` at 8581af4: 0.197 to 0.280 MHz, at most 0.020) | ≤ 0.5 MHz, ≤ 0.2 MHz (dac_carry_step, dac_reversal: met) | CI at 350f9c6 | extracted dco_core, idac10 and bias_gen schematics |
| DCO phase at a fine-code step through dac_reg (255/256 and 511/512, both ways; the code from stand-in launch flops with ~1 ns of routed skew), at the band whose 511/512 carry lies in the rate range (tt 1, ss 2, ff 0) | −2.62 to +1.04 / −2.81 to +1.08 / −4.43 to +0.69 ps: worst **−0.0036 / −0.0036 / −0.0060 UI**; dac_reg's outputs within 15 ps (the unmended DAC through dac_reg at tt: up to 122.5 ps, 86.6 at band 1's 511 → 512; doc/failures.md) | within ±0.02 UI (dac_code_step_phase, the project's row: met) | CI at 350f9c6 | extracted dco_core, transistors |
| Sampler offset, mean ± 3σ, 20 mismatch samples | −27.99 to +28.42 mV (σ 9.4 mV) | within ±30 mV (sampler_offset: met) | CI | transistors |
| CTLE chain's offset at the samplers' inputs, 200 mismatch samples by operating point | σ 9.18 / 8.19 / 10.00 mV, mean within 0.04 mV; the eye's and JTOL's offset budget \|mean\| + √(30² + (3σ)²) = 40.8 / 38.8 / 42.5 mV | (no row; counted in jtol_20mhz) | CI (model bench) | transistors |
| Cold lock from the top code, worst of 1.125 to 1.375 Gb/s (25 Mb/s steps and band edges; PRBS31 and 8b/10b at six rates), both channels, 10 ps and 1 ps RJ, PRBS7, PRBS31 and 8b/10b | **34.9** / 26.1 / 40.0 µs, no miss, no wrap (the carry rate's cases included) | ≤ 60 µs (cold_lock) | CI at 350f9c6 | model, extracted DCO law |
| Cold capture on the extracted DCO laws (`make capture`: tt, ss, ff, seeds 1 to 24, both channels, both jitter cases) | 0 wraps in 936 / 1080 / 792 passes, worst 35.1 / 26.3 / 40.3 µs (the loop before the pipeline: 0 / 1 / 5 wraps); 2808 cases each on PRBS7, PRBS31 and 8b/10b, no miss or wrap | (no row) | benches/capture.py on the model bench's laws, 3d521a5 (doc/loop_defaults.rst) | model, extracted DCO laws |
| Warm relock from the wake request, ±1 % drift, stored codes in every band and at band edges, PRBS7, PRBS31 and 8b/10b; and from stored codes L to L + 50 with the rate 1 % lower (every code, long and short channel, seeds 1 to 3, PRBS7) | 9.44 / 9.24 / 8.32 µs; from stored codes L to L + 50 with the rate 1 % lower: 9.76 / 9.87 / **16.18** µs (ff: band 0 code 169, long channel, 10 ps, seed 1, the warm sweep's first capture missed with no band step; signoff/pending) | ≤ 10 µs (warm_relock: met; warm_relock_low_code: **missed at ff**, pending); stretch ≤ 5 µs: missed | CI at ac6237c | model |
| Sinusoidal jitter tolerance at 20 MHz, estimate at 1e-12 | **0.375** / 0.336 / 0.375 UIpp (CTLE and sampler offset ±40.8 mV at tt in the eye; data RJ 10 ps rms, DCO jitter 1 ps rms, supply 2 mVpp at 1 MHz with 0.5 % per 10 mV pushing); at tt against frequency 0.80 / 0.24 / 0.25 / 0.33 / 0.38 / 0.34 UIpp at 1 / 2 / 5 / 10 / 20 / 50 MHz (below 0.3 at 2 and 5 MHz: no row there; doc/datasheet.rst) | ≥ 0.3 UIpp at 20 MHz (jtol_20mhz) | CI at 350f9c6 | model |
| At the rate whose lock code sits on the 511/512 carry (tt 1.358, ss 1.271, ff 1.342 Gb/s), with the DAC's code-step loss measured in the run (−5.1 / −5.5 / −8.7 fs a unit turned on): JTOL at 20 MHz; tracking with no SJ | 0.320 / **0.289** / **0.297** UIpp (an estimate that moved by ±0.03 between runs of this design; signoff/pending); mean error probability 3.4e-16 / 4.3e-16 / 4.4e-16 over 31 / 27 / 35 of 128 phase bins | ≥ 0.3 UIpp (jtol_20mhz_carry, the project's row: **missed at ss and ff**); ≤ 1e-12 (carry_track: met) | CI at 350f9c6 | model |
| Eye width at ±30 mV, no RJ (R11); at the offset budget; at 1e-12 with 10 ps RJ and the budget | 0.850 / 0.804 / 0.836 UI; 0.836 / 0.786 / 0.807 UI; 0.693 / 0.642 / 0.675 UI | ≥ 0.55 UI (design review) | CI | model from transistor pulse responses |
| Logic bench (cocotb on Verilator, closed around the model) and Icarus reset test | **0 failures in 31 cases** (stall_14lsb_r5 with R5's gains and the defaults, PRBS31 and 8b/10b cold and warm cases, enable low and presetn from TRACK at the DCO's top and bottom); 0 unknown outputs; in the model, R5's gains lock more than 0.25 % off in 0 of 60 seeds with CONFIRM's first-window bias (11 of 60 without it; doc/failures.md) | 0, ≥ 8, 0 (logic_failures, logic_cases, logic_unknown_outputs: met) | CI | logic |
| Start-up from 0 V (R14): pads within 10 mV of vcm after the supply ramp's start; `locked` after it (T_START 128 µs, then the first lock on the model) | 98.1 / 105.7 / 93.0 µs; 164.9 / 155.3 / 171.6 µs; bias, DAC, CTLE tail and headroom within 0.02 %, the ring at START's end within 0.003 % of its operating point | the project's startup rows (met) | CI | transistors (supply ramp, bias, en_fast, CTLE, ring), model (first lock) |
| rx_logic through the kit's stock OpenROAD flow (flow/rx_logic.sh on four threads; sky130hd ss_100C_1v60 and ff_n40C_1v95, 5 % derate, clk_word 6.4 ns with band/fine launched on its falling edge, pclk 20 ns), routed, the pipelined loop | setup **−1.40 ns** at ss, hold +0.115 ns; 0 route and 0 antenna violations; 28.2 wall minutes (77.6 CPU) on four threads in CI at ac6237c (with the warm band step's constants picked by band; earlier: −1.31 ns in CI at 350f9c6 with the stored code's window mean, −1.40 ns in CI at 8b984e5, −4.93 ns in CI at 1f807f4 with the stock mapping, −3.92 ns at dfb753a; worst by stage at fb02b59 in doc/logic.md) | slack ≥ 0, 0 violations (flow_setup_slack: **missed at ss**, pending with this design's attempts; hold, route, antenna: met) | CI at ac6237c | flow |

How the margins moved from the schematic to the extracted ring, corner by corner, is in
[doc/margins.rst](doc/margins.rst); in short:

| figure (worst corner) | before drawing (schematic, 2 fF estimated wire a ring node, old sizes) | schematic now (no wire) | extracted |
|---|---|---|---|
| DCO top at ss 125 °C (≥ 700) | 774.6 MHz | 983.6 MHz | 746.3 MHz |
| DCO low at ff −40 °C (≤ 550) | 533.5 MHz | 694.0 MHz (missed) | 520.0 MHz |
| Least band overlap (≥ 0) | 30.7 MHz | 37.2 MHz | 26.9 MHz |
| DCO top at ff −40 °C (≤ 1250 rating) | 1257.4 MHz | 1632.4 MHz | 1222.7 MHz |
| Quadrature error (≤ 20 ps) | 10.35 ps | 12.59 ps | 9.12 ps |
| dco_core current, band 1 code 512, tt | 1.38 mA | 1.67 mA | 1.59 mA |

The drawn block, from the script's GDS ([doc/layout.rst](doc/layout.rst)):

![dco_core layout](plots/layout.png)

rx_logic routed by the stock flow (`make flow`; the plot from the flow run at 5e33924):

![rx_logic routed](plots/rx_logic_layout.png)

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), holds the pins, registers, operating
conditions, every result with its source and run, the energy by block, start-up, the plots, and
what is not met and not claimed.

Block budgets met on design benches (benches/blocks/, runs named in doc/interfaces.md and
doc/failures.md, on the schematic before drawing): sampler kickback, differential, at another
sampler's decision instant 1.17 / 1.26 / 0.99 mV (≤ 5 mV); clk→q 255 / 354 / 187 ps against half a
period at the corner's top less the retiming flop's setup (472 / 555 / 332 ps); clk_div and the
demultiplexers from 310 MHz (ss −40 °C) to 1.25 GHz; dco_core's supply 1.25 to 2.06 mA at band 1,
code 512 (extracted, ≤ 3 mA at 625 MHz). Crossed corners (slow and cold, fast and hot at 1.71 V, sf,
fs, passives against transistors) were run once on every block outside CI, before dco_core was drawn:
nothing failed ([doc/crossed_corners.rst](doc/crossed_corners.rst)).

Only `signoff`'s last line SIGNOFF PASS means signed off. CI's run ends in SIGNOFF OPEN: everything
not yet met or not yet built stands, with its reason and best figure, in
[signoff/pending](signoff/pending), which CI prints.

## Two commands

    make lane    # the typical lane: PRBS7 through the long channel on transistors, printing its figures
    make test    # the tests and, beside them, `signoff run` on each configuration in signoff/

Each sets up what it needs on a fresh machine (a Python virtual environment in build/venv from
requirements.txt, the channel subcircuits in build/gen, dco_core's GDS in build/gds from
layout/dco_core.py and its extracted netlist in build/extracted). `make lane` runs `signoff sim` on
the lane at tt, prints its progress as it goes, and ends on where its results are and its figures;
`make lane RATE=1.375` and `make lane CHANNEL=short` choose the rate and the channel (the CTLE
boost is the channel's register value, model/registers.py). The lane printed 15.9, 14.8 and 16.1 CPU
minutes at tt, ss and ff in CI at 8b984e5 (its log line: user and system seconds of the bench and of the
ngspice, Verilator and Icarus runs it waited for; the judged run about half of it), one ngspice
thread a run. `bash .ci/run` is what CI runs: it checks the machine's tools (installing
Icarus or Verilator from Debian's packages if either is missing), prints the open items, then runs
`make test`: signoff/rx.toml in the foreground, signoff/dco_core.toml and the tests beside it
(CI at a1cc0af in a clean clone with an empty HOME: 24.3 minutes on 8 cores, 120 CPU minutes; rx SIGNOFF OPEN, dco_core SIGNOFF PASS, 389 tests passed; at 25923a7 27.1 minutes; at 8bbec5f 30.4 minutes, the flow taking 14.9 wall minutes at the end; with the pipelined loop, CI at 13d4f10 failed after 91 minutes (make test's rx run; the part of its log on record does not show which item), and a local run at afc127f still had the flow in detailed routing 54 minutes in; at 653bc50 63.9 minutes, the flow taking 55.4 of them on four threads and the three faults after it 7.6; at 1f807f4 (the same loop and RTL) 71.0 minutes, rx SIGNOFF OPEN with the same four open rows, dco_core SIGNOFF PASS, 503 tests passed, the flow 63.2 wall minutes (179.2 CPU minutes, the same routed figures) and the faults 6.4 after it; at 8b984e5 (abc's mapping held to a delay target and the kick's rows
picked by a shifter, CONFIRM's first-window bias) 31.8 minutes, rx SIGNOFF OPEN with flow_setup_slack
and the sampler bank's three rows, dco_core SIGNOFF PASS, 536 tests passed and one listed miss, the
flow 27.0 wall minutes and still the last of rx's benches by 72 s (the lane's last corner before
it), the faults 4.0 minutes after it: CI's 30 minutes are missed by 1.8, doc/failures.md; at 350f9c6, with
the DAC's code-step transients in the model bench, its fault's reruns and dac_code_step, 44 minutes:
the spec phase 29.4, the flow 18.2 of them, the faults 11.0; at ac6237c, with the model bench's 1,164 warm
cases from stored codes L to L + 50, 60.7 minutes: the spec phase 46.1, the flow 28.2 of them on four
threads, the faults 14.1, the tests 19.2 beside them).

Tools the project needs on the machine: `signoff` (the project's sign-off command, installed with
the machine; the project writes no check of its own for what it checks, and only its last line
SIGNOFF PASS means signed off), ngspice 45, Icarus Verilog and Verilator, the OpenROAD flow
scripts at `$FLOW_HOME` with Yosys and OpenROAD (rx_logic's flow), a Python with the klayout
module (`$PYTHON_EXE`; dco_core's layout), Python 3.11 with venv, GNU make, and the SKY130 kit
under `$PDK_ROOT/sky130A`.
The Python packages (numpy, scipy, matplotlib, pytest, pytest-xdist, numba, cocotb) come from requirements.txt.

More runs, kept as make targets and recorded in [doc/lane_runs.rst](doc/lane_runs.rst) and
[doc/loop_defaults.rst](doc/loop_defaults.rst), not in CI:

    make lane-phase        # data phase moved ±0.15 UI: the detector's early and late calls (R4)
    make lane-code-offset  # DCO code set 1 % high: the lane must make errors (R6)
    make model-plots       # the model's plots at tt (eye, bathtub, training trace, JTOL)
    make plots             # plots/channel_loss.png, and plots/layout.png from the GDS (make layout-plot)
    make flow              # rx_logic's stock OpenROAD flow alone, its figures and plots/rx_logic_layout.png

## Blocks

One subcircuit a file in [cells/](cells), starting at its .subckt line; every device carries the
reason for its size where it is not obvious. The contract between blocks (levels, loads, budgets,
clock phases, the port-to-time map, the DCO's law at every corner) is
[doc/interfaces.md](doc/interfaces.md); rx_logic's register map and its rules word by word are
[doc/logic.md](doc/logic.md).

| block | ports | what it is |
|---|---|---|
| rx_term | padp padn en_fast vdd vss | 2 × 50 Ω res_high_po to a 1.2 V centre tap (1.14 V at 1.71 V; kit-resistor divider, MIM decap); en_fast charges the DC blocks at start-up (R14) |
| ctle_stage ×2 | inp inn outp outn b0 b1 b2 en nbias vdd vss | source-degenerated NMOS pair, res_high_po loads, MIM degeneration switched by b[2:0], 1.9 mA tail at tt from bias_gen (1.5 at ss, 2.4 at ff) |
| bias_gen | en nbias_ctle iref_dco iref_dac vdd vss | resistor-set reference with start-up, mirrors to the CTLE, DCO and DAC |
| sa_latch ×4 | clk inp inn q qb vdd vss | StrongARM sampler with NAND SR latch |
| tspc_demux4 ×4 | d **ckr** ck ckd4 q0 q1 q2 q3 vdd vss | retiming flop on ckr, 4-stage TSPC shift register on ck, output register on ckd4 |
| clk_div | ckdiv en ckd4 ckd4b clk_word vdd vss | TSPC ÷2 ÷4 ÷8; en released only while ckdiv is high, so the first edges are whole |
| idac10 | c0..c9 iref iout vdd vss | 10-bit binary current DAC, 164 nA a code at tt; each bit's units behind a cascode, steered to dco_core's summing node or to vdd by a switch pair held at one level on and off and driven through two equal paths, so a code step leaves ifine undisturbed |
| dac_reg | en ck fi0..fi9 bi0 bi1 c0..c9 band0 band1 vdd vss | the DCO code's retiming register beside idac10: twelve static flops on ckd4's rising edge (transparent while en_dco is low), so all twelve bits of band and fine switch together whatever the routed skew from rx_logic |
| dco_core (drawn) | en band0 band1 ifine iref ck0 ck90 ck180 ck270 ckdiv vdd vss | 4-stage pseudo-differential current-starved ring with keepers at 0.5 × the mains, I = LSB (1344 + 768 band + fine), phase buffers; drawn by layout/dco_core.py (klayout.db), 92.6 × 20.5 µm; 410.5 to 957.6 MHz at tt, extracted |
| rx_logic (rtl/) | clk_word, rst_n, d_in[7:0], e_in[7:0]; band, fine, boost, en_*; APB; rx_data, locked, fail | 1:2, ABPD/IAPD, Σ with the acquisition bias r, a gain schedule that follows the DCO's step, 21-bit PI filter, bands with low-water mark and wrap, lock with a second qualification (R5, S1), TRACK clamp and unlock (R8, R9), warm start, sequencer with time-outs and STORE (R10), PRBS7 checker (S3) |

Choices in the blocks' ports, levels and registers, with their reasons (the IDs are doc/design_review.rst's):
- tspc_demux4 gains the port **ckr**, the clock of its input retiming flop. At 625 MHz the four
  samplers' valid windows overlap by only about 200 ps, too little for one flop clock at ss; each
  sampler is first retimed on the phase mid-way in its own window (ck270, ck270, ck0, ck90), and all
  four then shift together on ck180 (doc/interfaces.md, R4).
- rx_term's centre tap is 1.2 V, not about 1.1 V: at 1.1 V the first CTLE stage's tails went into
  triode at ss, 125 °C, and its DC gain rose above 0 dB (doc/failures.md).
- dco_core's base current is B0 = 1344 fine LSBs (2870 was the first estimate, on a linear law);
  re-centred so that the schematic reached 774.6 MHz at ss 125 °C (C1). Drawn, its ring
  nodes carry 5.9 to 6.1 fF of wire against the 2 fF estimated, and the top fell to 642 MHz; the
  summing diode went from 10.8 to 8 units and the ring's devices were resized (keepers 0.5 × the
  mains), and the extracted top at ss 125 °C is 746.3 MHz (doc/margins.rst). Its law bends,
  so one code near 562.5 MHz is about 225 ppm at ss, 320 at tt and 540 at ff; rx_logic therefore
  scales its loop gains with the DCO's linear code (register GX, doc/logic.md), so that the loop
  keeps one gain in relative frequency at every corner.
- rx_logic has two registers beside the loop's own gains: GX (the gain schedule) and GAIN_C (the
  gains of the confirmation after the switch to IAPD; doc/logic.md).
- The sampler's kickback budget is the differential kick at another sampler's decision instant
  (≤ 5 mV), not a common-mode peak (C4, doc/interfaces.md).
- Transistors that stand for several in parallel carry `mult` beside `m` (the kit's convention), so
  that the kit's mismatch model scales with the device's real area.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | the eight leaf blocks (SPICE subcircuits, transistors) |
| layout/ | dco_core.py (the klayout.db script that draws dco_core), merge_fingers.py (the simulated netlist: Magic's extraction with parallel fingers merged), plot_layout.py (both layout pictures), wire_caps.py, npc_check.py (npc round every poly licon, the kit's 100 nm), dco_core_magic.toml (for `signoff extract` in the build) |
| rtl/ | rx_logic, one module a file (SystemVerilog) |
| flow/ | rx_logic.sh (the kit's stock OpenROAD flow on sky130hd into build/flow), config.mk, constraint.sdc (clocks, derate, port budgets), its hooks, report.tcl (the routed timing at both Liberty corners) |
| benches/ | the signoff benches: lane.py, ctle_eye.py, dco_range.py, dac_steps.py, sampler.py, model.py, logic.py, dco_phase.py, flow.py, startup.py, ctle_offset.py; their shared measurements (measure.py, dco_curve.py, pulse.py); blocks/ (each block's design decks) |
| model/ | channel.py (the two channels), loop.py (the bit-level loop, bit-true to rx_logic), stateye.py (statistical and deterministic eyes), registers.py (rx_logic's defaults, read from rtl/rx_pkg.sv) |
| signoff/ | rx.toml (the slice), dco_core.toml (the drawn block: DRC, LVS, extraction, quadrature), rx.limits.toml and dco_core.limits.toml (the locked limits), pending (open items) |
| tests/ | pytest tests; tests/cases/ holds inputs written here; tests/faults/ the planted faults (patches) |
| doc/ | the datasheet, interfaces, logic, design review, design failures, recorded runs, loop defaults, crossed corners, layout, margins (schematic against extracted), dco_phase |
| plots/ | small PNG plots, each naming the run that made it |

The channels are the project's own models (RLGC ladders fitted to the specified loss); no
compliance with any standard is claimed. A short transistor run proves no low error rate: the
figures give the count of bits simulated; a rate or a tolerance from the model is an estimate.
