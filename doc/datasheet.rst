==========================================================
brisk-sweep: referenceless NRZ receiver slice, SKY130
==========================================================

.. Every figure below names the run that made it. "CI" is `bash .ci/run` in a fresh clone with an
.. empty HOME at the commit given in the section's first lines; "extracted", "transistors", "model"
.. and "logic" say what a figure comes from (see "Sources of the figures").

What it is
==========

A receiver slice for serial links on SKY130 with no reference-clock pin. It takes NRZ data at
1.25 Gb/s (any rate from 1.125 to 1.375 Gb/s) from two pads, equalises it, samples it at half rate
with four StrongARM samplers on the four phases of a digitally controlled ring oscillator (DCO), and
delivers 16-bit words on a word clock. There is no reference clock: the DCO starts at its top
code and sweeps downward (single-direction acquisition) under an asymmetric binary phase detector
(ABPD) with a programmed acquisition bias, until the loop locks at the data rate; it then tracks
with an inverse Alexander detector (IAPD). A wake sequencer with time-outs, a stored code for warm
restarts after idle, and a PRBS7 checker complete the logic.

* Analog: eight hand-written transistor blocks (cells/), on the kit's devices, resistors and
  capacitors; the DCO core is drawn (layout/dco_core.py), DRC-clean and LVS-matched, and every
  bench that runs it simulates its extracted netlist.
* Logic: rx_logic, synthesisable SystemVerilog (rtl/), on the word clock and an APB clock.
* Model: the loop bit by bit (model/loop.py, held equal to the RTL word by word) and the statistical
  eye (model/stateye.py), fed by block simulations made at the same corner.

Block diagram
=============

::

   bench driver 50 ohm - channel (RLGC, 100 nF DC blocks, 200 fF pads) - padp/padn
     rx_term (2 x 50 ohm to vcm; en_fast) - ctle_stage - ctle_stage -+- sa_latch ck0   - tspc_demux4 -+ d_in[0,2,4,6]
                                boost[2:0] to both stages            +- sa_latch ck90  - tspc_demux4 -+ e_in[0,2,4,6]
     bias_gen - currents to ctle, dco_core, idac10                   +- sa_latch ck180 - tspc_demux4 -+ d_in[1,3,5,7]
     dac_reg - idac10 (fine[9:0]) -+                                 +- sa_latch ck270 - tspc_demux4 -+ e_in[1,3,5,7]
     dco_core (band[1:0], drawn) - ck0 ck90 ck180 ck270, ckdiv
     clk_div (/2 /4 /8) - ckd4 to the demultiplexers and dac_reg, clk_word to the logic
     rx_logic  clk_word: 1:2 - ABPD/IAPD - sum - gain schedule - PI filter - band/fine - lock - PRBS7
               pclk:     APB registers, wake sequencer with time-outs


Pins
====

The slice's own pins. The nets between rx_logic and the analog blocks (band, fine, boost, en_*,
d_in, e_in, clk_word) are internal; doc/interfaces.md is their contract.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - pin
     - direction
     - function
   * - padp, padn
     - analog in
     - NRZ data from the channel, AC-coupled off chip (100 nF a side in the benches); 50 Ω each to
       an on-die centre tap at 2/3 of vdd (1.20 V at 1.80 V), 100 Ω differential in res_high_po
   * - vdd, vss
     - supply
     - 1.8 V ± 5 %; every analog block, the clock buffers and (in the benches) the logic
   * - rst_n
     - in
     - asynchronous, active low: the word-clock domain (loop to HOLD, band 3, fine 1023)
   * - pclk, presetn
     - in
     - APB clock (50 MHz, 20 ns) and its reset, asynchronous, active low
   * - psel, penable, pwrite, paddr[5:0], pwdata[15:0]
     - in
     - APB (paddr is the register's number); no wait states, no pslverr
   * - prdata[15:0], pready
     - out
     - APB read data; pready always 1
   * - rx_data[15:0]
     - out
     - the received word, bit 0 oldest, on the rising edge of the word clock
   * - clk_word
     - out
     - the word clock, f_DCO / 8 (78.1 MHz at 1.25 Gb/s); rx_data changes on its rising edge
   * - locked
     - out
     - the loop is in TRACK (word-clock domain)
   * - fail
     - out
     - the wake sequencer's ACQ time-out ran out (pclk domain)

Registers
=========

APB, 16-bit registers, paddr = the register's number. doc/logic.md holds every rule that they set,
word by word.

.. list-table::
   :header-rows: 1
   :widths: 8 12 50 15 15

   * - paddr
     - name
     - bits
     - default
     - access
   * - 0
     - CTRL
     - [0] enable, [1] warm, [2] idle request, [3] wake request, [4] PRBS clear (write 1)
     - 0
     - RW; [2], [3] self-clearing requests
   * - 1
     - BOOST
     - [2:0] CTLE boost code (long channel 5, short channel 2)
     - 5
     - RW
   * - 2
     - R
     - [3:0] r (r_near): virtual earlies a word while unlocked and the reach is near (REACH 1 or 2),
       and always when R_FAR = 0; scaled by the last window's transitions
     - 4
     - RW
   * - 3
     - GAIN_A
     - [3:0] ki, [7:4] kp, acquisition
     - ki 7, kp 11
     - RW
   * - 4
     - GAIN_T
     - [3:0] ki, [7:4] kp, tracking (TRACK, and CONFIRM after its first window)
     - ki 6, kp 10
     - RW
   * - 5
     - KW
     - [3:0] a lock window is 2^kw words
     - 6
     - RW
   * - 6
     - N
     - [3:0] windows in a row that qualify a lock
     - 2
     - RW
   * - 7
     - T
     - [15:0] lock: \|Σc\| ≤ T over a window
     - 96
     - RW
   * - 8
     - T_U
     - [15:0] unlock: \|Σc\| > T_u over a window
     - 192
     - RW
   * - 9
     - S
     - [9:0] band step in fine codes
     - 768
     - RW
   * - 10
     - M
     - [9:0] reload margin after a band step
     - 48
     - RW
   * - 11
     - L
     - [9:0] low-water mark of the fine code
     - 128
     - RW
   * - 12
     - B0
     - [12:0] the DCO's base current in fine LSBs (warm offset, gain schedule)
     - 1344
     - RW
   * - 13
     - T_START
     - [15:0] cold START wait, ticks of 320 ns (16 pclk)
     - 400 (128.0 µs)
     - RW
   * - 14
     - T_ACQ
     - [15:0] ACQ time-out, ticks
     - 320 (102.4 µs)
     - RW
   * - 15
     - T_WARM
     - [15:0] warm START wait, ticks
     - 2 (640 ns)
     - RW
   * - 16
     - STORED
     - [9:0] stored fine code (a STORE from TRACK: intg's code averaged over TRACK's last two lock
       windows, rounded half up, or intg's code before two; an unlock: cp2's code), [11:10] stored band,
       [15] valid
     - 0
     - RO
   * - 17
     - STATUS
     - [2:0] sequencer state, [3] locked, [4] fail, [5] PRBS sync, [8:6] loop mode, [9] STORE timed out
     - 
     - RO
   * - 18
     - CODE
     - [9:0] the integral's fine code, [11:10] band
     - 
     - RO
   * - 19
     - PRBS
     - [15:0] PRBS7 error count, saturating
     - 0
     - RO
   * - 20
     - GX
     - [3:0] gain-schedule exponent (0: none), [4] gains × 3/4
     - 27
     - RW
   * - 21
     - GAIN_C
     - [3:0] ki, [7:4] kp, confirmation after the switch to IAPD
     - ki 7, kp 11
     - RW
   * - 22
     - R_FAR
     - [3:0] r_far: the sweep's bias while the reach is not near (REACH 0 or 3), not scaled (0: R's,
       one rate)
     - 8
     - RW

Sequencer: OFF → START (en_bias, en_rx, en_fast, en_dco; wait T_START) → ACQ (ABPD with r, downward
sweep from band 3 code 1023) → TRACK (IAPD), or FAIL when T_ACQ runs out; TRACK → STORE (freeze, store
the code) → IDLE (vcm and bias held) → warm START (wait T_WARM, reload the stored code plus 1/32 of
the DCO's current) on wake; an unlock in TRACK waits for data and re-acquires warm.

Operating conditions
====================

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - supply vdd
     - 1.71 to 1.89 V (1.8 V ± 5 %)
   * - junction temperature
     - −40 to 125 °C
   * - process corners judged
     - tt 1.80 V 27 °C; ss 1.71 V 125 °C with high resistors and capacitors; ff 1.89 V −40 °C with
       low resistors and capacitors; crossed corners sf and fs run outside CI (doc/margins.rst,
       doc/crossed_corners.rst)
   * - data rate
     - 1.125 to 1.375 Gb/s NRZ; DCO 562.5 to 687.5 MHz in use
   * - input
     - the bench driver: 50 Ω source, 800 mVppd, 150 ps edges, AC-coupled (100 nF a side)
   * - channels
     - the project's own RLGC ladders with skin and dielectric loss and 200 fF of pad and ESD
       capacitance: short (package and trace) 4.000 dB at 625 MHz, long (board trace and
       connector) 13.999 dB at 625 MHz (ngspice .ac, model/channel.py)
   * - logic clocks
     - clk_word f_DCO / 8 (timed at 6.4 ns, the DCO's 1.25 GHz top); pclk 20 ns, asynchronous

.. image:: ../plots/channel_loss.png
   :width: 70 %

Sources of the figures
======================

* **extracted**: ngspice with dco_core's extracted netlist (drawn by layout/dco_core.py, Magic's
  wiring capacitance, parallel fingers merged) and the other blocks' schematics (junction areas and
  estimated wire loads).
* **transistors**: ngspice on the schematic netlists alone.
* **model**: the loop and eye model (model/), fed by block simulations made in the same run at the
  same corner: an estimate, with the noise and jitter that it prints (data RJ 10 ps rms, 1 ps rms on
  the short channel's low-jitter case; DCO jitter 1 ps rms a period; supply 2 mVpp at 1 MHz with
  0.5 % per 10 mV of pushing; sampler noise 0.5 mV rms).
* **logic**: rx_logic's RTL in Verilator (cocotb) or Icarus; **flow**: the kit's stock OpenROAD flow.

A short transistor run proves no low error rate: each error figure gives the count of bits simulated,
and ngspice's devices are silent in transient. A rate or a tolerance from the model is an estimate.

Results
=======

Every row at tt / ss / ff. Run: CI at commit 653bc50 (`bash .ci/run` in a fresh clone with an empty
HOME; rx SIGNOFF OPEN, dco_core SIGNOFF PASS; 63.9 wall minutes) unless the row names another; CI at
350f9c6 is the same command (44 wall minutes; rx SIGNOFF FAIL on jtol_20mhz_carry alone, listed on
signoff/pending from dcdf85b on), and so is CI at ac6237c (60.7 wall minutes; rx SIGNOFF OPEN, dco_core
SIGNOFF PASS). Corners: tt 1.80 V 27 °C;
ss 1.71 V 125 °C, resistors and capacitors high; ff 1.89 V −40 °C, low.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 10 10

   * - figure
     - tt / ss / ff
     - limit (row)
     - from
     - run
   * - Bit errors, PRBS7, long channel, 1.25 Gb/s: data, edge and rx_data through rx_logic's 1:2
     - **0 / 0 / 0 in 152 bits** (rx_data 0 in 144; the PRBS7 checker 0 in 128, sync)
     - 0 in ≥ 127 (prbs_tt_errors, prbs_tt_bits, prbs_errors, prbs_bits: met)
     - extracted
     - CI
   * - DCO code rx_logic acquired on the model at the corner's law (band, fine); its lock time
     - (1, 225) / (2, 416) / (0, 348); 27.3 / 16.8 / 33.5 µs (STORED: intg's code averaged over
       TRACK's last two lock windows)
     - (no row)
     - model, logic
     - CI at 350f9c6
   * - The lane's DCO at that code; drift over the bits; the judged run's sampling offset
     - +61.6 / −136.6 / −20.8 ppm; −0.009 / +0.021 / +0.003 UI; −0.005 / +0.005 / +0.003 UI
     - ≤ 500 ppm (the lane fails beyond, R6); drift printed, not judged; data samplers within
       ±0.05 UI of the run's own eye centre (the lane fails beyond, L2)
     - extracted
     - CI at 350f9c6
   * - Energy per bit, all analog blocks and clock buffers
     - **8.75** / 7.06 / 10.78 pJ/bit
     - ≤ 36 at tt (energy: met)
     - extracted
     - CI at 350f9c6
   * - Model eye width against the lane's, same bits
     - 0.02 / 0.29 / 0.08 %
     - ≤ 20 % (model_agreement: met)
     - model vs extracted
     - CI at 350f9c6
   * - CTLE output eye, long channel, boost 5: height held over 0.45 UI; width at ±30 mV
     - **250.5 / 294.6 / 210.1 mV**; 0.878 / 0.818 / 0.873 UI
     - ≥ 120 mVppd (ctle_eye: met)
     - transistors
     - CI
   * - DCO range, every band at codes 0 and 1023, −40 and 125 °C at each corner: lowest, highest,
       least overlap
     - lowest 519.93 MHz (ff −40 °C); highest **747.23 MHz** (ss 125 °C); least overlap 28.14 MHz
       (ss 125 °C); top at ff −40 °C 1223.3 MHz (≤ the 1.25 GHz rating)
     - ≤ 550, ≥ 700, ≥ 0 (dco_low, dco_high, dco_overlap: met)
     - extracted
     - CI at 350f9c6
   * - The same at the crossed corners sf and fs (1.80 V 27 °C, 1.89 V −40 °C, 1.71 V 125 °C)
     - lowest 372.66 MHz, highest 1082.89 MHz, least overlap 28.19 MHz; every row met
     - as above
     - extracted
     - benches/blocks/dco_at.py at a3289ca (doc/margins.rst)
   * - DCO quadrature error, band 1, fine 512, the lane's loads
     - **6.80 / 9.12 / 5.11 ps** at 678.7 / 547.2 / 859.3 MHz; dco_core 1.59 / 1.25 / 2.06 mA
     - ≤ 20 ps (quadrature_error: met)
     - extracted
     - CI (signoff/dco_core.toml)
   * - DCO fine step at any binary carry, every band, 10 mismatch samples; reversal
     - 0.257 to 0.377 MHz; at most 0.016 MHz (at ss, outside CI: 0.197 to 0.280; 0.020)
     - ≤ 0.5 MHz, ≤ 0.2 MHz (dac_carry_step, dac_reversal: met)
     - extracted dco_core, schematic idac10
     - CI at 350f9c6 (tt); `signoff sim signoff/rx.toml dac_steps --corner ss` at 8581af4
   * - DCO phase lost at a fine-code step through dac_reg, 255/256 and 511/512 both ways, at the band
       whose 511/512 carry lies in the rate range (tt 1, ss 2, ff 0); the code from stand-in launch
       flops with ~1 ns of routed skew
     - −2.62 to +1.04 / −2.81 to +1.08 / −4.43 to +0.69 ps; worst **−0.0036 / −0.0036 / −0.0060 UI**
     - within ±0.02 UI (dac_code_step_phase, the project's row: met)
     - extracted dco_core, transistors
     - CI at 350f9c6
   * - Sampler offset, mean ± 3σ, 20 mismatch samples
     - −27.99 to +28.42 mV
     - within ±30 mV (sampler_offset: met)
     - transistors
     - CI (tt)
   * - CTLE chain's offset at the samplers' inputs, 200 mismatch samples; the eye's offset budget
     - σ 9.18 / 8.19 / 10.00 mV; \|mean\| + √(30² + (3σ)²) = 40.8 / 38.8 / 42.5 mV
     - (no row; counted in the eye and JTOL below)
     - transistors
     - CI (model bench)
   * - Cold lock from the top code, worst of 1.125 to 1.375 Gb/s (25 Mb/s steps and band edges;
       PRBS31 and 8b/10b at six rates), both channels, 10 ps and 1 ps RJ, PRBS7, PRBS31, 8b/10b
     - **34.9** / 26.1 / 40.0 µs, no miss, no wrap (the MSB carry's rate among the cases)
     - ≤ 60 µs (cold_lock)
     - model
     - CI at 350f9c6
   * - Cold capture on the extracted DCO laws, seeds 1 to 24, both channels and jitter cases
       (`make capture`)
     - 0 wraps in 936 / 1080 / 792 passes, worst 35.1 / 26.3 / 40.3 µs; PRBS31 and 8b/10b 2808
       cases each, no miss or wrap
     - (no row; the loop before the pipeline wrapped 0 / 1 / 5 times)
     - model
     - benches/capture.py at 3d521a5 (doc/loop_defaults.rst)
   * - Warm relock from the wake request, ±1 % drift, PRBS7, PRBS31, 8b/10b; and from stored codes L
       to L + 50 with the rate 1 % lower
     - 9.44 / 9.24 / 8.32 µs; from stored codes L to L + 50 with the rate 1 % lower: 9.76 / 9.87 /
       **16.18** µs (ff: band 0 code 169, the warm sweep's first capture missed, no band step)
     - ≤ 10 µs (warm_relock: met; warm_relock_low_code: **missed at ff**, pending); stretch ≤ 5 µs:
       missed
     - model
     - CI at ac6237c
   * - Sinusoidal jitter tolerance at 20 MHz, estimate at 1e-12
     - **0.375** / 0.336 / 0.375 UIpp
     - ≥ 0.3 UIpp (jtol_20mhz)
     - model
     - as cold lock
   * - At the rate whose lock code sits on the 511/512 carry (1.358 / 1.271 / 1.342 Gb/s), with the
       DAC's code-step loss measured in the run (−5.1 / −5.5 / −8.7 fs a unit turned on): JTOL at
       20 MHz; tracking, no SJ, the data samples' mean error probability
     - 0.320 / **0.289** / **0.297** UIpp (an estimate that moved by ±0.03 between runs of this
       design); 3.4e-16 / 4.3e-16 / 4.4e-16
     - ≥ 0.3 UIpp (jtol_20mhz_carry, the project's row: **missed at ss and ff**, pending);
       ≤ 1e-12 (carry_track: met)
     - model
     - as cold lock
   * - The same against frequency at tt: 1, 2, 5, 10, 20, 50 MHz
     - 0.87, 0.27, 0.24, 0.34, 0.38, 0.34 UIpp
     - (no row below 20 MHz)
     - model
     - `make model-plots` at bba8031 (plot below)
   * - Eye width: at ±30 mV, no RJ; at the offset budget; at 1e-12 with 10 ps RJ and the budget
     - 0.850 / 0.804 / 0.836 UI; 0.836 / 0.786 / 0.807 UI; 0.693 / 0.642 / 0.675 UI
     - ≥ 0.55 UI at ±30 mV (design review R11)
     - model from transistor pulses
     - CI
   * - Start-up from 0 V: pads within 10 mV of vcm, from the supply ramp's start; `locked`
     - 98.1 / 105.7 / 93.0 µs; 164.9 / 155.3 / 171.6 µs
     - T_START margin ≥ 10 µs: 39.9 / 32.3 / 45.0 µs (startup rows: met)
     - transistors, model (first lock)
     - CI
   * - Logic bench (cocotb on Verilator, closed around the model); Icarus reset test
     - **0 failures in 31 cases**; 0 unknown outputs
     - 0, ≥ 8, 0 (logic_failures, logic_cases, logic_unknown_outputs: met)
     - logic
     - CI
   * - rx_logic routed by the stock flow: setup, hold (worst of ss_100C_1v60 and ff_n40C_1v95, 5 %
       derate), route and antenna violations
     - setup **−1.40** ns at ss; hold +0.115 ns; 0 route, 0 antenna violations (28.2 wall minutes on four threads in CI at ac6237c; −1.31 ns in CI at 350f9c6, −1.40 ns in CI at 8b984e5)
     - slack ≥ 0, 0, 0 (flow_setup_slack: **missed at ss**, pending; the others met)
     - flow
     - CI
   * - Lane variants at tt: data phase ±0.15 UI; fine code +1 %; short channel; 1.375 and 1.125 Gb/s
     - IAPD early/late 74/0 and 0/74, 0 errors; 68 errors in 152 (+7433 ppm); 0; 0 (+285.2 ppm); 0
       (−166.3 ppm), each in 152 bits
     - the lane must err at +1 % (R6); none elsewhere
     - extracted
     - doc/lane_runs.rst, third round, 8b49f33

Energy per bit by block
=======================

The lane feeds each block from its own supply and prints each one's energy per bit over the same
whole PRBS7 periods as the total (benches/lane.py; the bench fails where the blocks miss the total by
more than 0.5 %). CI at 350f9c6, extracted dco_core, pJ/bit:

.. list-table::
   :header-rows: 1

   * - block
     - tt
     - ss
     - ff
   * - ctle_stage 1
     - 2.736
     - 2.021
     - 3.627
   * - ctle_stage 2
     - 2.778
     - 2.070
     - 3.670
   * - dco_core (ring, band switches, phase buffers and the clock wires they drive)
     - 2.082
     - 2.000
     - 2.203
   * - sa_latch × 4
     - 0.290
     - 0.278
     - 0.297
   * - tspc_demux4 × 4
     - 0.264
     - 0.255
     - 0.264
   * - bias_gen
     - 0.255
     - 0.191
     - 0.335
   * - idac10
     - 0.188
     - 0.108
     - 0.208
   * - clk_div (and clk_word's wire)
     - 0.080
     - 0.074
     - 0.086
   * - dac_reg (the code's retiming register, holding one code)
     - 0.047
     - 0.045
     - 0.053
   * - rx_term
     - 0.029
     - 0.022
     - 0.038
   * - **total**
     - **8.748**
     - **7.063**
     - **10.781**

The two CTLE stages take 63 % at tt and the ring 24 %. The logic's energy is not in these figures
(rx_logic is not simulated on transistors).

Start-up
========

benches/startup.py powers the slice from 0 V (R14): a 10 µs supply ramp, rx_logic's enable at its end,
START with en_bias, en_rx, en_fast and en_dco high for T_START, the pads starting at 0 V with the DC
blocks discharged. On transistors: the front end (the long channel with its DC blocks, rx_term,
bias_gen, both CTLE stages, the samplers as load), the DCO's references (bias_gen, idac10 at code
1023, dco_core at band 3), and the ring's start from its reset code. The first lock after START is
the loop model's (model/loop.py, the corner's typed law, 1.25 Gb/s, long channel). rx_term's en_fast
path is a 40 Ω divider at the centre tap's ratio; the 200 nF of DC blocks with the channel, driver and
terminations (60 Ω) set a 12 µs time constant that no divider can beat.

.. list-table::
   :header-rows: 1

   * - figure (CI at 653bc50)
     - tt
     - ss
     - ff
   * - pads within 10 mV of vcm, from the ramp's start (from START's entry)
     - 98.1 µs (88.1)
     - 105.7 µs (95.7)
     - 93.0 µs (83.0)
   * - en_fast's current while high
     - 9.72 mA
     - 7.69 mA
     - 12.28 mA
   * - bias currents, idac10's output within 1 %, after START's entry
     - 2.7, 6.3 µs
     - 3.3, 8.3 µs
     - 2.2, 5.0 µs
   * - the ring's frequency at START's end against its operating point
     - 957.64 MHz (−0.0000 %)
     - 746.27 MHz (−0.0025 %)
     - 1222.72 MHz (+0.0001 %)
   * - T_START (128.0 µs) margin over the pads' settling
     - 39.9 µs
     - 32.3 µs
     - 45.0 µs
   * - ACQ's start to `locked` (model); the ramp's start to `locked`
     - 26.9 µs; 164.9 µs
     - 17.3 µs; 155.3 µs
     - 33.6 µs; 171.6 µs

.. image:: ../plots/startup_tt.png
   :width: 70 %

The plot is the bench's at tt (commit 7c427d9, with T_START at its former 409.6 µs; the pads' settling
is the same).

Eye, bathtub, training and jitter tolerance
===========================================

The model's plots at tt (the model bench with MODEL_PLOTS, `make model-plots` at commit bba8031, whose
model and cells equal CI's run at 653bc50): the statistical eye of the long
channel at 1.25 Gb/s from the transistor pulse response, its bathtub at the offset budget, a cold start
from band 3 code 1023 and a warm start after idle with the rate 1 % higher, and the jitter tolerance
against frequency.

.. image:: ../plots/eye_tt.png
   :width: 70 %

.. image:: ../plots/bathtub_tt.png
   :width: 70 %

.. image:: ../plots/training_tt.png
   :width: 70 %

.. image:: ../plots/jtol_tt.png
   :width: 70 %

The CTLE's output eye on transistors (benches/ctle_eye.py, tt):

.. image:: ../plots/ctle_eye_tt.png
   :width: 70 %

Layout
======

dco_core (ring core, band switches and phase buffers) is drawn by layout/dco_core.py (klayout.db):
92.63 × 20.47 µm (1896 µm²), DRC 0 in Magic's full rules and the kit's KLayout deck sky130A_mr.drc,
npc 100 nm or more round all 134 poly licons (layout/npc_check.py, the rule that deck does not hold
outside areaid:core), LVS 110 devices and 12 ports matched, the eight ring nodes at 5.90 to 6.14 fF
of wire (signoff/dco_core.toml, doc/layout.rst).

.. image:: ../plots/layout.png
   :width: 90 %

rx_logic through the kit's stock OpenROAD flow on sky130hd (flow/rx_logic.sh): slow ss_100C_1v60 and fast ff_n40C_1v95
(sky130hd has no 125 °C Liberty), 5 % derate on cells and nets, clk_word 6.4 ns and pclk 20 ns
asynchronous; 8065 cells and 51 antenna diodes, 75,324 µm² of cells in a 152,083 µm² core; hold
+0.092 ns, 0 route and 0 antenna violations, setup −51.19 ns (CI at 25923a7). The plot is from the
flow run at 5e33924 (its figures: setup −54.66 ns, hold +0.119 ns, 0 and 0).

.. image:: ../plots/rx_logic_layout.png
   :width: 60 %

What is not met
===============

Each stands in signoff/pending with its reason and is printed by CI. `signoff run --release` on the
slice therefore ends SIGNOFF FAIL on the specification's row among them; on dco_core it ends SIGNOFF PASS
(doc/release_check.md, at a1cc0af).

* **rx_logic's setup slack** (flow_setup_slack ≥ 0): the loop is now a pipeline (doc/logic.md:
  one recursion a word, the kick launched on clk_word's falling edge 2.25 words after a word's last
  bit with the DAC's quarter-word retiming), met at ff_n40C_1v95 and missed at ss_100C_1v60:
  −3.92 ns routed at dfb753a, −1.49 ns after global routing at 7596069 (its prefix adders kept as
  nets, 208,000 µm², a route too long for CI), −4.95 ns after global routing at afc127f, −4.93 ns routed in CI at 653bc50 with the flow's settings for CI's time (setup repaired on the worst endpoint at each step), −1.40 ns routed in CI at 8b984e5 with abc's mapping held to a delay target and the kick's rows picked by a shifter, and −1.40 ns in CI at ac6237c with the warm band step's constants picked by band (signoff/pending).
  The one-word loop before it read −51.19 ns.
* **Warm relock stretch** (≤ 5 µs, a stretch row that gates nothing): 9.44 µs at tt in CI at ac6237c.
* **JTOL at the MSB carry's rate** (the project's row jtol_20mhz_carry ≥ 0.3 UIpp): at the rate whose
  lock code sits on the 511/512 carry, with the DAC's code-step loss measured in the run, 0.320 / 0.289
  / 0.297 UIpp at tt / ss / ff in CI at 350f9c6. The estimate moved by ±0.03 between runs of this
  design whose eye and loop were the same, and with no DAC loss at all it read 0.297 to 0.320 at tt
  over four seeds: the long channel's eye at the top of the rate range (0.545 UI at 1e-12 at 1.375
  Gb/s against 0.693 at 1.25), not the DAC's residual step (under 5 ps), sets it. Open.
* **Warm relock at tt, ss and ff** (warm_relock and the project's row warm_relock_low_code ≤ 10 µs):
  from stored codes L to L + 50 with the rate 1 % lower, 9.76 / 9.87 / 16.18 µs at tt / ss / ff in CI
  at ac6237c, where a warm sweep's band step lands S − 16 codes up (S − 32 from band 2) with its reach
  kept; the ff case (band 0 code 169, long channel, 10 ps, seed 1) is the warm sweep's first capture
  missed, below, with no band step. The bench's own warm cases: 9.44 / 9.24 / 8.32 µs, met.
* **The warm capture from one stored code** (the project's own row warm_capture_miss_from_one_code):
  the warm sweep can pass the rate unlocked before its first capture and reload at its floor: in the
  model bench's warm case at ss (PRBS31, band 2 code 600 drifted +1 %, short channel, 1 ps) from
  stored code 601 on the earlier DAC's law, 12.40 µs (5.5 to 6.3 µs from 596 to 606 otherwise; on the
  ss law of CI at ac6237c 5.46 to 6.24 µs from every one of them, a scratch driver), and at ff from
  band 0 code 169 with the rate 1 % lower, 16.18 µs in CI at ac6237c (above). Not fixed.
* The tool row lane_at_word_values: `signoff sim --at channel=short` writes an unquoted parameter that
  ngspice refuses; the lane takes the channel from its environment instead.

What is not claimed
===================

* No compliance with any standard: the channels are the project's own RLGC models fitted to the
  specified losses (4 and 14 dB at 625 MHz), and the driver is a bench source.
* No low error rate from the transistor runs: each lane compares 152 bits (PRBS7), with noiseless
  devices. Error rates and jitter tolerance at 1e-12 are model estimates with the noise and jitter
  stated above.
* No timing closure of rx_logic at clk_word's 6.4 ns at the slow Liberty corner (see above); no
  jitter tolerance of 0.3 UIpp between 2 and 5 MHz (0.24 and 0.28 UIpp at tt, model); the
  sky130hd libraries have no 125 °C view, so the slow corner is ss_100C_1v60.
* Only dco_core is drawn. The other blocks are schematics with estimated wire loads; no fill, no
  dummy devices in dco_core's banks, no LEF, no resistance extraction.
* No antenna check runs on dco_core: its signoff (signoff/dco_core.toml) runs DRC (Magic's full
  rules and the kit's KLayout deck sky130A_mr.drc), LVS, extraction and the quadrature bench, none
  of which checks the antenna rule (doc/layout.rst). The antenna rows are rx_logic's, from the routed flow.
* Crossed corners (sf, fs, slow-cold, fast-hot at 1.71 V) were run on blocks outside CI, not on the
  whole lane (doc/crossed_corners.rst, doc/margins.rst).
