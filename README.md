# brisk-sweep: a referenceless NRZ receiver slice on SKY130

A transistor-level receiver slice for SKY130 serial-link chips with no reference-clock pin:
1.25 Gb/s NRZ (any rate 1.125 to 1.375 Gb/s), from the pads to a 16-bit word at half rate, with
single-direction frequency acquisition by an asymmetric binary phase detector (ABPD) that sweeps a
digitally controlled ring oscillator downward until it locks, then tracks with the inverse Alexander
detector. Supply 1.8 V ± 5 %, −40 to 125 °C. Every analog block is a hand-written ngspice
subcircuit on the kit's devices; the logic (SystemVerilog) and the loop model (Python) come next.

```
 bench driver 50 Ω ─ channel (RLGC, 100 nF DC blocks, 200 fF pads) ─ padp/padn
   rx_term (2 × 50 Ω res_high_po to vcm) ─ ctle_stage ─ ctle_stage ─┬ sa_latch ck0   ─ tspc_demux4 (ckr ck270) ─┐ d_in[0,2,4,6]
                               boost[2:0] to both stages            ├ sa_latch ck90  ─ tspc_demux4 (ckr ck270) ─┤ e_in[0,2,4,6]
   bias_gen ─ currents to ctle, dco_core, idac10                    ├ sa_latch ck180 ─ tspc_demux4 (ckr ck0)   ─┤ d_in[1,3,5,7]
   idac10 (fine[9:0]) ─┐                                            └ sa_latch ck270 ─ tspc_demux4 (ckr ck90)  ─┘ e_in[1,3,5,7]
   dco_core (band[1:0]: band switches, 4-stage ring, phase buffers) ─ ck0 ck90 ck180 ck270, ckdiv      all shift on ck180
   clk_div (TSPC ÷2 ÷4 ÷8, from ckdiv) ─ ckd4 to the demultiplexers, clk_word to the logic
   rx_logic (not built yet)  clk_word: 1:2 ─ ABPD/IAPD ─ Σ ─ PI filter ─ band/fine ─ lock ─ PRBS7 checker
```

## Results

Every figure names the run that made it and what it comes from. "Transistors" means ngspice on
the cells' schematic netlists (junction areas and estimated wire loads, no layout yet); no figure
here comes from an extracted layout or from the model, which are not built yet.

| figure | result | limit | run | from |
|---|---|---|---|---|
| Bit errors, PRBS7, long channel, 1.25 Gb/s, tt | **0 in 152 bits** | 0 in ≥ 127 (prbs_tt_errors, prbs_tt_bits: met) | `make lane`, commit 4f488fc ([doc/lane_runs.rst](doc/lane_runs.rst)) | transistors |
| The same at ss (1.71 V, 125 °C) and ff (1.89 V, −40 °C) | 0 in 152, 0 in 152 | 0 in ≥ 127 with the extracted ring | `signoff sim … --corner ss` / `ff`, commit 4f488fc | transistors, schematic ring (pending: extracted ring) |
| Energy per bit, tt, all analog blocks and clock buffers | **8.31 pJ/bit** (ss 6.74, ff 10.26) | ≤ 36 (energy: met) | as above | transistors |
| DCO error at the found code; sampling drift over 152 bits; eye-centre offset (R6, R2) | −8.2 ppm; 0.0013 UI; −0.09 mV | ±500 ppm; < 0.1 UI; ≤ 5 mV (design review) | `make lane` | transistors |
| Data phase ±0.15 UI: IAPD early / late (R4) | +0.15 UI: 74 / 0; −0.15 UI: 0 / 74 (aligned: 28 / 41) | the majority turns over | `make lane-phase` | transistors |
| DCO code 1 % high (R6) | 30 errors in 152 bits | must give errors | `make lane-code-offset` | transistors |
| CTLE output eye, long channel, boost code 5 | 254 mV held over 0.45 UI, 0.89 UI wide at ±30 mV (tt) | ≥ 120 mVppd at every corner | design deck benches/blocks/ctle_eye.sp by benches/run.sh, commit 0122845 | transistors (pending: no ctle_eye bench in signoff) |
| DCO range, lowest to highest code | 401–912 MHz tt; 324–720 ss 125 °C; 512–1159 ff −40 °C | ≤ 550 and ≥ 700, no gap, extracted | design deck benches/blocks/dco_range.sp by dco_corner.py, commit 4f488fc | transistors, schematic (pending) |
| Sampler offset, 20 mismatch samples | −18.4 to +20.8 mV (mean ± 3σ) | within ±30 mV | design deck benches/blocks/sa_offset.sp, tt, commit e4441e9 | transistors (pending: no sampler bench in signoff) |
| Cold lock, warm relock, jitter tolerance, model agreement | not built | ≤ 60 µs, ≤ 10 µs, ≥ 0.3 UIpp, ≤ 20 % | — | model (pending) |
| Logic bench, reset test, OpenROAD flow | not built | 0 failures, ≥ 8 cases, 0 unknowns, slack ≥ 0, 0 violations | — | logic (pending) |

CPU of the lane at one corner: 12 to 15 minutes (one ngspice thread; about 800 MOSFETs and the
2,000-element long channel; 152 bits compared).

Only `signoff`'s last line SIGNOFF PASS means signed off. CI's run ends in SIGNOFF OPEN: everything
not yet met or not yet built stands, with its reason, in [signoff/pending](signoff/pending), which
CI prints.

## Two commands

    make lane    # the typical lane: PRBS7 through the long channel on transistors, printing its figures
    make test    # the tests, then `signoff run` on each configuration in signoff/

Each sets up what it needs on a fresh machine (a Python virtual environment in build/venv from
requirements.txt, the channel subcircuits in build/gen). `make lane` runs `signoff sim` on the lane
at tt (about 12 CPU minutes); signoff's own line for the row model_agreement stays unmet until the
model exists, so `make lane` fails only when the lane bench itself gives no figures. `bash .ci/run`
is what CI runs: it checks that the machine's tools are there, prints the open items, then runs
`make test` (CI's last run: about 16 minutes on 8 cores, SIGNOFF OPEN).

Tools the project needs on the machine: `signoff` (the project's sign-off command, installed with
the machine; the project writes no check of its own for what it checks), ngspice 45, Python 3.11
with venv, GNU make, and the SKY130 kit under `$PDK_ROOT/sky130A`.

More runs, kept as make targets and recorded in [doc/lane_runs.rst](doc/lane_runs.rst), not in CI:

    make lane-phase        # data phase moved ±0.15 UI: the detector's early and late calls (R4)
    make lane-code-offset  # DCO code set 1 % high: the lane must make errors (R6)
    make plots             # plots/channel_loss.png from ngspice runs

## Blocks

One subcircuit a file in [cells/](cells); the header of each gives its ports, levels, loads and
budget, and every device carries the reason for its size. The contract between blocks (levels,
loads, clock phases, the port-to-time map) is [doc/interfaces.md](doc/interfaces.md).

| block | ports | what it is |
|---|---|---|
| rx_term | padp padn en_fast vdd vss | 2 × 50 Ω res_high_po to a 1.2 V centre tap (kit-resistor divider, MIM decap); en_fast charges the DC blocks at start-up (R14) |
| ctle_stage ×2 | inp inn outp outn b0 b1 b2 en nbias vdd vss | source-degenerated NMOS pair, res_high_po loads, MIM degeneration switched by b[2:0], 2 mA tail |
| bias_gen | en nbias_ctle iref_dco iref_dac vdd vss | resistor-set reference with start-up, mirrors to the CTLE, DCO and DAC |
| sa_latch ×4 | clk inp inn q qb vdd vss | StrongARM sampler with NAND SR latch |
| tspc_demux4 ×4 | d **ckr** ck ckd4 q0 q1 q2 q3 vdd vss | retiming flop on ckr, 4-stage TSPC shift register on ck, output register on ckd4 |
| clk_div | ckdiv en ckd4 ckd4b clk_word vdd vss | TSPC ÷2 ÷4 ÷8 |
| idac10 | c0..c9 iref iout vdd vss | 10-bit binary current DAC, 161 nA a code at tt, sinking from dco_core's summing node |
| dco_core | en band0 band1 ifine iref ck0 ck90 ck180 ck270 ckdiv vdd vss | 4-stage pseudo-differential current-starved ring with keepers, I = LSB (1536 + 768 band + fine), phase buffers; 401 to 912 MHz at tt |

Changes from the architecture's port and level lists, with their reasons:
- tspc_demux4 gains the port **ckr**, the clock of its input retiming flop. At 625 MHz the four
  samplers' valid windows overlap by only about 200 ps, too little for one flop clock at ss; each
  sampler is first retimed on the phase mid-way in its own window (ck270, ck270, ck0, ck90), and all
  four then shift together on ck180 (doc/interfaces.md, R4).
- rx_term's centre tap is 1.2 V, not about 1.1 V: at 1.1 V the first CTLE stage's tails went into
  triode at ss, 125 °C, and its DC gain rose above 0 dB (doc/failures.md).
- dco_core's base current is B0 = 1536 fine LSBs (the architecture's 2870 was an estimate for a
  linear law); its law bends, so at 625 MHz one code is about 0.14 MHz at tt.
- Transistors that stand for several in parallel carry `mult` beside `m` (the kit's convention), so
  that the kit's mismatch model scales with the device's real area.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | the eight leaf blocks (SPICE subcircuits, transistors) |
| benches/ | lane.py (the lane bench), measure.py (its measurements), run.sh (a deck by hand at one corner), blocks/ (each block's design decks) |
| model/ | channel.py (the two channels; the loop and eye models come next) |
| signoff/ | rx.toml (the configuration), rx.limits.toml (the locked limits), pending (open items) |
| tests/ | pytest tests; tests/cases/ holds inputs written here |
| doc/ | interfaces, design review, design failures, recorded runs |
| plots/ | small PNG plots, each naming the run that made it |

The channels are the project's own models (RLGC ladders fitted to the specified loss); no
compliance with any standard is claimed. A short transistor run proves no low error rate: the
figures give the count of bits simulated.
