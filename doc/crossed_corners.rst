Crossed corners
===============

Each block's shortest bench (design review X1, doc/design_review.rst), run once and not in CI, at
the crossings that the specification's ranges allow, beyond the three locked corners (tt 1.80 V
27 °C; ss 1.71 V 125 °C, res and cap high; ff 1.89 V −40 °C, res and cap low): slow and cold
(ss, −40 °C), fast and hot at low supply (ff, 125 °C, 1.71 V), and passives against transistors
(sf and fs, and ss transistors with low passives, ff transistors with high passives). Each section
names the bench, the corners run, what failed, and what was mended; a case that was mended stays
as a row of its bench or is listed on signoff/pending. The locked corners are unchanged.


rx_term, ctle_stage and bias_gen (bench ctle_eye)
-------------------------------------------------

Bench: ``python3 -m benches.ctle_eye`` (driver, long channel, rx_term, bias_gen, both ctle_stage,
four sa_latch clocked at 625 MHz; PRBS7 at 1.25 Gb/s, boost code 5), run by ``signoff sim`` from a
scratch configuration (not committed) that holds these corners and the same bench command; bench
and cells as at commit 7301cf0. The locked corners' rows are the signed runs (``signoff sim
signoff/rx.toml ctle_eye --corner tt,ss,ff``, same code). Tail headroom: stage 1's tail
(XMt1) Vds less the model's vdsat, from an operating point of the same deck at the corner.

.. list-table::
   :header-rows: 1

   * - corner
     - vdd, temp, res/cap
     - eye held over 0.45 UI (mV)
     - width at ±30 mV (UI)
     - eye offset (mV)
     - pads / stage 2 out CM (V)
     - tail a stage (mA)
     - stage 1 tail Vds − vdsat (V)
   * - tt (locked)
     - 1.80 V, 27 °C, typ
     - 250.5
     - 0.878
     - +1.67
     - 1.200 / 1.300
     - 1.92
     - 0.229
   * - ss (locked)
     - 1.71 V, 125 °C, high
     - 294.7
     - 0.818
     - +0.86
     - 1.141 / 1.245
     - 1.50
     - 0.126
   * - ff (locked)
     - 1.89 V, −40 °C, low
     - 210.1
     - 0.873
     - +1.68
     - 1.260 / 1.361
     - 2.42
     - 0.334
   * - ss cold
     - 1.71 V, −40 °C, high
     - 290.9
     - 0.864
     - +1.69
     - 1.140 / 1.222
     - 1.69
     - 0.164
   * - ff hot, low supply
     - 1.71 V, 125 °C, low
     - 210.9
     - 0.865
     - +1.62
     - 1.148 / 1.246
     - 1.97
     - 0.188
   * - sf
     - 1.80 V, 27 °C, typ
     - 242.8
     - 0.879
     - +1.60
     - 1.200 / 1.316
     - 1.86
     - 0.285
   * - fs
     - 1.80 V, 27 °C, typ
     - 261.8
     - 0.878
     - +1.77
     - 1.200 / 1.288
     - 1.96
     - 0.174
   * - ss, low passives
     - 1.71 V, 125 °C, low
     - 238.5
     - 0.869
     - +1.92
     - 1.140 / 1.245
     - 1.98
     - 0.067
   * - ff, high passives
     - 1.89 V, −40 °C, high
     - 264.6
     - 0.860
     - +1.45
     - 1.260 / 1.368
     - 1.80
     - 0.375

Nothing failed: every crossing keeps the row (≥ 120 mVppd) with at least 90 mV to spare, the eye
offset within R2's 5 mV, and stage 1's tails in saturation. The least headroom is ss transistors
with low passives (67 mV): bias_gen's current rises as its resistor falls while the pads' common
mode stays at 2/3 of 1.71 V, so the tails carry 1.98 mA with the slow pair's larger Vgs above them.
It is the case to watch if the centre tap or the tail size moves. Nothing was mended.


sa_latch, tspc_demux4 and clk_div (design decks)
------------------------------------------------

Benches: the design decks of benches/blocks/ run by ``build/venv/bin/python benches/blocks/sa_run.py
DECK CORNER`` (it writes the kit's continuous model files for the corner, no mismatch, and the
cells the deck instantiates), cells and benches as at commit 847f5d4 (clk_div with the en-release
mend of commit 31da3a5). Crossed corners: ss_cold = ss, 1.71 V, −40 °C, res and cap high; ff_hot =
ff, 1.71 V, 125 °C, res and cap low; sf and fs at 1.71 V, 27 °C, typical passives (these blocks hold
no kit resistor or capacitor, so the passives' crossings do not bear on them). Figures:
sa_latch.sp, decisions wrong of 12 at 625 MHz and 1.25 GHz and clk → q at ±5 mV (clock pin to q,
625 MHz / 1.25 GHz); demux_setup.py, the retiming flop's setup time (ckr at 912 MHz; 1250 MHz at
ff_hot); demux_hold.sp, one demultiplexer at 400 MHz, bits wrong and the largest droop of a held
output over a 10 ns word; div_sweep.sp, clk_div at 310, 400, 625 and 1250 MHz: held under en low,
÷4 and ÷8, and the duty cycle of ckd4 (worst of the four frequencies); demux_slice.py, the four
samplers, four demultiplexers and clk_div at 310 MHz, the DCO's bottom (bits wrong of 112).

.. list-table::
   :header-rows: 1

   * - bench, figure
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - sa_latch.sp: errors (625 MHz, 1.25 GHz)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - sa_latch.sp: clk → q at ±5 mV (ps, 625 MHz / 1.25 GHz)
     - 341 / 405
     - 251 / 250
     - 282 / 297
     - 293 / 293
   * - demux_setup.py: setup time (ps)
     - 112
     - 63
     - 99
     - 74
   * - demux_hold.sp: errors of 28, droop (mV)
     - 0, 1.7
     - 0, 1.5
     - 0, 2.0
     - 0, 1.7
   * - div_sweep.sp: held, ÷4 and ÷8 at every frequency; worst ckd4 duty (%)
     - yes, yes, 52.1
     - yes, yes, 51.7
     - yes, yes, 51.5
     - yes, yes, 52.2
   * - demux_slice.py at 310 MHz: errors of 112
     - 0
     - 0
     - not run
     - not run

The slice at 310 MHz was also run at the locked ss corner (125 °C): 0 of 112. Nothing failed at the
crossings. The one figure to watch is clk → q at ss_cold with a 1.25 GHz clock, 405 ps (its
precharge half period is short there): with that corner's setup time of 112 ps, the clk → q budget
of doc/interfaces.md (half a period at the corner's top DCO frequency less the setup) holds while
the DCO's top at ss, −40 °C stays below 1/(2 × (405 + 112) ps) = 967 MHz. The dco_range bench
gave 801.7 MHz there (``signoff sim signoff/rx.toml dco_range``, ss at −40 °C, dco_core as at
commit 83ff29e): half a period, 624 ps, less 112 ps leaves 512 ps against 405. Nothing was mended for the crossings; clk_div's en release was mended before
these runs (doc/failures.md).

dco_core, idac10, bias_gen (dco_range)
--------------------------------------

Bench: dco_range (dco_core + idac10 + bias_gen with the lane's clock loads, every band at codes 0
and 1023, benches/dco_curve.py at the lane's 10 ps step), run once at each crossing by
``python3 benches/blocks/dco_at.py --process P --vdd V --temp T --res R --cap C OUT -- python3 -m
benches.dco_range`` (the kit's model files for that corner, signoff's ngspice settings), cells of
commit 734526f. Limits as the rows: low ≤ 550 MHz, high ≥ 700 MHz, overlap ≥ 0; the top is also
held against the 1.25 GHz that the samplers, demultiplexers and divider are rated to.

.. list-table::
   :header-rows: 1

   * - corner
     - low (MHz)
     - high (MHz)
     - least overlap (MHz)
     - ngspice CPU (s)
   * - ss 1.71 V −40 °C, res and cap high
     - 323.7
     - 801.7
     - 35.6
     - 109
   * - ss 1.89 V −40 °C, res and cap high
     - 363.4
     - 912.0
     - 40.9
     - 89
   * - ff 1.71 V 125 °C, res and cap low
     - 485.0
     - 1042.7
     - 37.5
     - 88
   * - sf 1.80 V 27 °C
     - 409.8
     - 957.5
     - 38.4
     - 107
   * - sf 1.89 V −40 °C
     - 425.3
     - 1022.5
     - 42.6
     - 111
   * - sf 1.71 V 125 °C
     - 384.8
     - 876.0
     - 33.8
     - 108
   * - fs 1.80 V 27 °C
     - 431.3
     - 1011.6
     - 41.7
     - 121
   * - fs 1.89 V −40 °C
     - 446.7
     - 1099.1
     - 48.2
     - 117
   * - fs 1.71 V 125 °C
     - 429.0
     - 912.9
     - 32.6
     - 88
   * - ss 1.71 V 125 °C, res and cap low
     - 417.1
     - 881.1
     - 30.0
     - 107
   * - ff 1.89 V −40 °C, res and cap high
     - 424.1
     - 1052.6
     - 46.2
     - 106

Every crossing lies inside the locked corners' extremes: the lowest top is ss 125 °C with high
passives (774.6 MHz), the highest bottom ff −40 °C with low passives (533.5 MHz), both from
``signoff sim signoff/rx.toml dco_range --corner tt,ss,ff``. The top exceeds 1.25 GHz only at the
locked ff −40 °C, 1.89 V (1257.4 MHz); at every crossing it is 1099 MHz or less. What failed at a
crossing: before these runs, bias_gen's start-up pull-up (pfet W = 0.42, L = 20) aborted ngspice at
ss at every temperature (a kit model bin with a negative Pclm at ss); mended by L = 10, and bias_gen
alone then ran at tt, ss, ff, sf and fs at −40 and 125 °C (doc/failures.md). Nothing failed in the
runs above, and nothing else was mended.
