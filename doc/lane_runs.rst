Recorded lane runs
==================

Runs of the transistor lane (benches/lane.py) that are kept as make targets and recorded here,
not run by CI, and the corner runs that CI repeats. Every run is one ngspice thread at a time,
through ``signoff sim signoff/rx.toml lane`` with the corner and ``--at`` values given, on the
committed files of the commit named (a clean export of that commit, so that no one's uncommitted
edit is in the run): every block of cells/ as transistors, PRBS7, 168 bits sent, 152 compared at
the demultiplexer outputs through the port-to-time map. Each line's figures are the ones the bench
printed; "CPU" is the bench's own line "CPU of this bench" (user and system time of the bench and
its ngspice runs: in the first round the code search, sampler aperture, alignment and the lane run;
from the second round on the DCO law, rx_logic's acquisition, alignment and aperture, the lane run,
the replay through rx_logic and the bit response, each printed).

Third round: the drawn ring, energy by block
--------------------------------------------

From commit 8b49f33 on, every block of the lane draws from its own ideal source at vdd (the node
vdd keeps its source and feeds nothing), and the bench prints each block's energy per bit over the
same whole PRBS7 periods as energy_pj_per_bit, which is now the sum over every supply, as
``# energy_by_block NAME PJ``; it fails where the blocks miss that total by more than 0.5 % (a block
left on vdd) or a block returns energy. The first form, 0 V ammeters from one vdd node (commits
b9dc570 and 123b56c), lost the operating point at ff and at 1.125 Gb/s (doc/failures.md).
dco_core is the drawn ring (layout of 6b093f3): every run below simulates its extracted netlist
with merged fingers (build/extracted/dco_core_merged.spice from ``make build``; each run's
cells.spice holds it). Each run is ``signoff sim signoff/rx.toml lane --corner C`` with the
``--at`` value given, in a clean export (``git archive``) of 8b49f33 with that extracted netlist,
one export a run, at most two runs at once; the make targets run the same commands (``make
lane-phase`` the two phase runs, ``make lane-code-offset``, ``make lane CHANNEL=short`` and
``RATE=``). Long channel, 1.25 Gb/s, boost 5 unless the run says otherwise. CPU is the bench's own
line.

The lane at the three corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - run, ``--at``
     - errors (data + edge + rx_data) / bits
     - checker errors / bits, sync
     - code (band, fine)
     - dco_error_ppm
     - drift_ui
     - sampling offset; edge samplers from the crossings (UI)
     - IAPD early / late; ABPD early / late
     - pJ/bit
     - eye_width_error_pct
     - CPU (min)
   * - tt (1.80 V, 27 °C)
     - 0 (0 + 0 + 0) / 152
     - 0 / 128, 1
     - 1, 227
     - +289.2
     - −0.04453
     - −0.0197; −0.0189
     - 45 / 26; 46 / 26
     - 8.6871
     - 0.03
     - 10.2
   * - ss (1.71 V, 125 °C, res and cap high)
     - 0 (0 + 0 + 0) / 152
     - 0 / 128, 1
     - 2, 421
     - −73.1
     - +0.01125
     - −0.0000; −0.0001
     - 36 / 38; 36 / 38
     - 7.0135
     - 0.30
     - 12.4
   * - ff (1.89 V, −40 °C, res and cap low)
     - 0 (0 + 0 + 0) / 152
     - 0 / 128, 1
     - 0, 349
     - +436.7
     - −0.06723
     - −0.0273; −0.0259
     - 54 / 7; 60 / 7
     - 10.7343
     - 0.31
     - 11.2

Against CI's runs of the one-supply lane on the same ring (tt at 8e31e40: 0 errors in 152 bits,
8.69 pJ/bit, +289.3 ppm; ss and ff at e74f348, doc/margins.rst: −73.1 and +436.7 ppm, 7.01 and
10.73 pJ/bit, drift +0.0113 and −0.0672 UI, sampling offset −0.0000 and −0.0273 UI), the lane with
a source a block moved dco_error_ppm at tt by 0.1 ppm and nothing else compared here. The ammeter
form gave +289.3 ppm and 8.6873 pJ/bit at tt (b9dc570).

Runs at tt on the drawn ring, not in CI (R4, R6, the short channel, the rates)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - run, ``--at``
     - errors (data + edge + rx_data) / bits
     - checker errors / bits, sync
     - code (band, fine)
     - dco_error_ppm
     - drift_ui
     - sampling offset; edge samplers from the crossings (UI)
     - IAPD early / late; ABPD early / late
     - pJ/bit
     - eye_width_error_pct
     - CPU (min)
   * - R4: data +0.15 UI later, ``phase_ui=0.15``
     - 0 (0 + 0 + 0) / 152
     - 0 / 128, 1
     - 1, 227
     - +299.9
     - −0.04617
     - −0.1705; −0.1697
     - 74 / 0; 74 / 0
     - 8.6832
     - 0.09
     - 10.4
   * - R4: data 0.15 UI earlier, ``phase_ui=-0.15``
     - 0 (0 + 0 + 0) / 152
     - 0 / 128, 1
     - 1, 227
     - +320.1
     - −0.04929
     - +0.1280; +0.1290
     - 0 / 74; 0 / 74
     - 8.6794
     - 0.03
     - 10.1
   * - R6: code +1 %, ``code_offset_pct=1``
     - **68 (36 + 1 + 31) / 152**
     - 4 / 128, 1
     - 1, 250 (acquired 1, 227)
     - +7433.4
     - −1.13630
     - none (the phase walks over the UI)
     - 38 / 36; 38 / 36
     - 8.7039
     - 0.06
     - 13.9
   * - short channel, boost 2, ``channel=short``
     - 0 (0 + 0 + 0) / 152
     - 0 / 128, 1
     - 1, 227
     - +295.8
     - −0.04554
     - −0.0183; −0.0174
     - 42 / 16; 50 / 16
     - 8.6664
     - 0.19
     - 9.2
   * - 1.375 Gb/s, ``rate_gbps=1.375``
     - 0 (0 + 0 + 0) / 152
     - 0 / 128, 1
     - 1, 563
     - +285.2
     - −0.04390
     - −0.0215; −0.0205
     - 46 / 29; 46 / 29
     - 8.1023
     - 0.18
     - 10.1
   * - 1.125 Gb/s, ``rate_gbps=1.125``
     - 0 (0 + 0 + 0) / 152
     - 0 / 128, 1
     - 0, 660
     - −166.3
     - +0.02561
     - +0.0106; +0.0116
     - 3 / 65; 6 / 65
     - 9.2118
     - 0.10
     - 10.6

R4 on the drawn ring: with the data 0.15 UI later every one of the 74 calls of both detectors is
early, with it 0.15 UI earlier every one is late, and neither run makes an error; each run's own
sampling offset follows the phase asked (−0.1705 and +0.1280 UI against −0.15 and +0.15, within the
bench's 0.05 UI), as the first lane's runs did (74 / 0 and 0 / 74, commit 4f488fc). R6: the code 23
fine steps above the acquired one (1 % of B0 + band S + fine) runs the ring 7433 ppm fast, the
sampling phase walks 1.14 UI over the compared bits and the lane makes 68 errors, as R6 says it
must. The short channel (boost 2) makes no error at the same code; it ran with ``--at
channel=short``, which signoff writes into the header as ``.param channel=short`` and which the
lane's decks read because they define ``short`` first (signoff/pending, lane_at_word_values). At
1.375 and 1.125 Gb/s rx_logic's codes for 687.5 and 562.5 MHz (band 1 fine 563, band 0 fine 660)
ran through its 1:2 and checker with no error; at 1.125 Gb/s the ring runs 166 ppm slow and the
tracking detector calls 3 early against 65 late (at 1.25 Gb/s, +289 ppm, 45 against 26). The runs
at fine 227 read +289 to +320 ppm at one code: the frequency is taken over each run's own window
of words, which moves with the data's phase and path delay.

The same runs (not in CI) with the 0 V ammeters (commit 123b56c, ``option itl1=500``) gave the same
errors and detector calls for R4, R6 and the short channel, dco_error_ppm within 0.1 ppm and
sampling offsets within 0.0001 UI; at 1.375 Gb/s they read +278.2 ppm (7.0 ppm lower), drift
−0.0428 UI and IAPD 44 / 30, with 0 errors. 1.125 Gb/s and ff did not run with the ammeters
(doc/failures.md).

Energy by block
~~~~~~~~~~~~~~~

pJ/bit over the 127 bits of one whole PRBS7 period, and each block's share of the total, from the
runs above (8b49f33):

.. list-table::
   :header-rows: 1

   * - block
     - tt
     - ss
     - ff
     - tt, 1.375 Gb/s
     - tt, 1.125 Gb/s
   * - rx_term
     - 0.0288 (0.3 %)
     - 0.0219 (0.3 %)
     - 0.0377 (0.4 %)
     - 0.0262 (0.3 %)
     - 0.0320 (0.3 %)
   * - ctle_stage 1
     - 2.7357 (31.5 %)
     - 2.0208 (28.8 %)
     - 3.6271 (33.8 %)
     - 2.4873 (30.7 %)
     - 3.0394 (33.0 %)
   * - ctle_stage 2
     - 2.7780 (32.0 %)
     - 2.0702 (29.5 %)
     - 3.6698 (34.2 %)
     - 2.5255 (31.2 %)
     - 3.0866 (33.5 %)
   * - bias_gen
     - 0.2556 (2.9 %)
     - 0.1916 (2.7 %)
     - 0.3363 (3.1 %)
     - 0.2323 (2.9 %)
     - 0.2840 (3.1 %)
   * - idac10
     - 0.1873 (2.2 %)
     - 0.1063 (1.5 %)
     - 0.2083 (1.9 %)
     - 0.0983 (1.2 %)
     - 0.0948 (1.0 %)
   * - dco_core (ring, buffers, the clock wires it drives)
     - 2.0812 (24.0 %)
     - 1.9993 (28.5 %)
     - 2.2049 (20.5 %)
     - 2.1060 (26.0 %)
     - 2.0616 (22.4 %)
   * - clk_div
     - 0.0761 (0.9 %)
     - 0.0707 (1.0 %)
     - 0.0822 (0.8 %)
     - 0.0752 (0.9 %)
     - 0.0745 (0.8 %)
   * - sa_latch, four
     - 0.2881 (3.3 %)
     - 0.2776 (4.0 %)
     - 0.2991 (2.8 %)
     - 0.2891 (3.6 %)
     - 0.2867 (3.1 %)
   * - tspc_demux4, four
     - 0.2564 (3.0 %)
     - 0.2551 (3.6 %)
     - 0.2688 (2.5 %)
     - 0.2623 (3.2 %)
     - 0.2523 (2.7 %)
   * - sum of the blocks; every supply's total
     - 8.6872; 8.6871
     - 7.0135; 7.0135
     - 10.7342; 10.7343
     - 8.1022; 8.1023
     - 9.2119; 9.2118

The clock wires and loads are capacitors to ground with no supply of their own: their charge is
drawn by the block that drives them (dco_core for ck0 to ck270 and ckdiv, clk_div for clk_word).
At tt the two CTLE stages take 63.5 % of the lane's energy and the ring 24.0 %; the samplers,
demultiplexers, bias, DAC, divider and termination together 12.5 %. The static blocks' energy a
bit goes as one over the rate (ctle_stage 1: 3.0394, 2.7357 and 2.4873 pJ/bit at 1.125, 1.25 and
1.375 Gb/s), while the ring's current follows its frequency and its energy a bit stays within 2.06
to 2.11 pJ/bit. The other runs at fine 227 (both phases and the short channel) split within
0.01 pJ/bit of tt's figures in every block; at code +1 % dco_core draws 2.0993 pJ/bit and idac10
0.1818.

Second round: the code from rx_logic, rx_logic's 1:2 and checker, model agreement
-----------------------------------------------------------------------------------

From commit 247f31f on (2fb22af for the replay), the lane no longer searches its own DCO code. It
measures the DCO law at its corner in its own folder exactly as the model bench does
(benches/model.py ``measure_law``: benches/dco_curve.py's operating points and twelve transients
plus a check transient, model/loop.py's ``DcoLaw``), then runs rx_logic in Verilator acquiring on the
model at the lane's rate and channel (benches/logic.py ``acquire()``) and runs the transistor lane
at the stored code (intg's). ``acquire()`` takes a corner's law by name (``DcoLaw.typed``, from
recorded dco_curve runs at that corner), not a law handed to it, so the logic acquires on the typed
law; the law measured in the run gives the model's frequency at the acquired code beside it. R6 is
judged on the lane itself: above 500 ppm from rate/2 at that code the bench prints the code's
figures and fails (read first in the alignment run). The lane's words (the four demultiplexers
through the port-to-time map) then go word by word through rx_logic's 1:2 and PRBS7 checker in
Icarus (benches/lane_replay_tb.sv): rx_data is compared with the bits sent and counts in
``errors`` beside data and edge errors; the checker's errors are counted from the second word on
(the first fills its seven bits of history). Model agreement (R3): the deterministic eye width (no
jitter, no offset, threshold 0; model/stateye.py's ``eye_width_ui``) of the lane's own CTLE output
(c2p − c2n) over the bits sent that lie wholly in its window (bits 2 to 165), and of the same bits
superposed (``stateye.superpose``, from 0 V differential before the first bit, as the lane's
driver) from the transistor bit response of benches/pulse.py at the lane's corner, channel, rate
and boost, run in the lane's folder.

The second-round lane at tt
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim signoff/rx.toml lane --corner tt`` on a clean export of commit 2fb22af;
long channel, 1.25 Gb/s, boost 5. Signoff's rows at tt: prbs_tt_errors, prbs_tt_bits,
prbs_errors, prbs_bits, model_agreement and energy met (on the schematic). ss and ff were not run
here (CI runs them).

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 2fb22af
   * - errors (data + edge + rx_data) / bits
     - 0 (0 + 0 + 0) / 152; rx_data 144 bits (9 whole words)
   * - rx_logic's PRBS7 checker: errors / bits, sync
     - 0 / 128, sync 1
   * - DCO code acquired on the model (band, fine); lock time from ACQ's start
     - 1, 190; 26.26 µs
   * - the model's frequency at the code: the law measured in the run; the typed law acquired on
     - 624.974 MHz; 624.998 MHz
   * - the law's check transient (band 1, code 256) against the law
     - −157.9 ppm
   * - dco_error_ppm (the lane at that code; R6 ≤ 500)
     - +127.5
   * - drift_ui; sampling_offset_ui; edge samplers from the crossings
     - −0.0196; −0.0096; −0.0113 UI
   * - energy (pJ/bit); eye_offset_mv
     - 8.41; −0.094
   * - IAPD early / late; ABPD early / late
     - 42 / 32; 42 / 32
   * - deterministic eye: lane; model; eye_width_error_pct (R3 ≤ 20)
     - 0.9316 UI; 0.9323 UI; 0.07 %
   * - sampler aperture
     - 22.0 ps
   * - CPU by part (min): DCO law; acquire (Verilator build and run); alignment and aperture; lane run; replay (Icarus); bit response and model eye; all
     - 2.7; 0.6; 3.6; 9.8; 0.0; 0.3; 17.1

rx_logic stored the same code (band 1, fine 190) that the first round's own search found at tt,
and the lane ran +127.5 ppm at it (+129.4 in the first round). The law measured in the DCO's own
deck puts that code 170 ppm lower (624.974 MHz) than the lane reads it, and the typed law 40 ppm
above the measured one. The eye figure compares the lane with superposition of its own front end's
step (the bit response comes from the same cells, channel and boost): it measures what linearity
leaves out at threshold 0, not the channel model, and at threshold 0 with no jitter the two differ
by 0.0007 UI. The R4 (``make lane-phase``) and R6 (``make lane-code-offset``) runs, the short channel
and 1.375 Gb/s were not run again with the acquired code in this round (the third round, above, ran
them on the drawn ring).

The lane at the three corners in CI's run (anchored law)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``bash .ci/run`` in a clean clone with an empty HOME, commit eb5ae30: signoff's lane bench at tt, ss
and ff, long channel, 1.25 Gb/s, boost 5. From this commit the lane anchors the measured DCO law at
the rate with one more transient in each band that holds rate/2 (doc/failures.md: at ff the law from
three transients a band read 407 ppm low at band 0, code 303, and CI's run at c4300c4 stopped the ff
lane at +717 ppm), then rx_logic acquires on it. Errors are data + edge + rx_data (rx_logic's 1:2
on the lane's words); the anchor column gives the law's error at the anchor before its band is
rescaled.

.. list-table::
   :header-rows: 1

   * - corner
     - errors / bits
     - checker
     - code (band, fine); lock on the model
     - anchor (ppm)
     - dco_error_ppm
     - drift_ui
     - sampling_offset_ui
     - eye_width_error_pct
     - pJ/bit
     - CPU (by part)
   * - tt
     - 0 (0 + 0 + 0) / 152
     - 0 in 128, sync 1
     - 1, 189; 26.262 µs
     - band 0: 184.4; band 1: -169.7
     - -178.0
     - 0.02742
     - 0.0104
     - 0.07
     - 8.3983
     - 17.9 min (DCO law 3.5; acquire 0.7; alignment and aperture 3.6; lane run 9.8; replay 0.0; bit response and model eye 0.3)
   * - ss
     - 0 (0 + 0 + 0) / 152
     - 0 in 128, sync 1
     - 2, 339; 16.516 µs
     - band 2: -62.1
     - 255.1
     - -0.03927
     - -0.0222
     - 0.33
     - 6.7580
     - 16.9 min (DCO law 3.0; acquire 0.5; alignment and aperture 3.3; lane run 9.7; replay 0.0; bit response and model eye 0.3)
   * - ff
     - 0 (0 + 0 + 0) / 152
     - 0 in 128, sync 1
     - 0, 303; 33.619 µs
     - band 0: -407.0
     - 260.9
     - -0.04018
     - -0.0177
     - 0.25
     - 10.3920
     - 18.6 min (DCO law 3.5; acquire 0.7; alignment and aperture 3.9; lane run 10.2; replay 0.0; bit response and model eye 0.4)

After the first lane's review (L1 to L3, N1)
--------------------------------------------

From commit 1d78328 on, the lane counts edge errors beside data errors (L1: an edge sample against
the bits sent wherever the two bits around it are equal); holds en_dco low through the operating
point and releases it with one edge, 150 ps from 20 to 80 %, through 50 ohm at 0.5 ns, then waits
until 20 ns for the ring to settle (doc/failures.md) before its data and frequency readings; checks
its judged run's own sampling offset from its own eye centre (from that run's clocks, the sampler's
measured aperture and that run's CTLE crossings) and fails above 0.05 UI (L2); drives 150 ps from
20 to 80 % (a 250 ps linear ramp, L3); and takes energy and eye offset over whole PRBS7 periods
(127 bits of the 152). dco_core is the re-centred one of commit 6cf228c (B0 = 1344 LSBs).

The lane at the three corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Long channel, 1.25 Gb/s, boost code 5 (BOOST_BY_CHANNEL of model/registers.py).

.. list-table::
   :header-rows: 1

   * - corner, command, commit
     - errors (data + edge) / bits
     - energy (pJ/bit)
     - DCO code (band, fine), found
     - dco_error_ppm
     - drift_ui
     - eye_offset_mv
     - sampling_offset_ui
     - IAPD early / late; ABPD early / late
     - sampler aperture
     - CPU
   * - tt (1.80 V, 27 °C); ``make lane``; 1d78328
     - 0 (0 + 0) / 152
     - 8.20
     - 1, 190; 625.079 MHz
     - +129.4
     - −0.0199
     - −0.094
     - −0.0097
     - 42 / 32; 42 / 32
     - 22.0 ps
     - 20.7 min
   * - ss (1.71 V, 125 °C, res and cap high); ``signoff sim signoff/rx.toml lane --corner ss``; bd0f5a2
     - 0 (0 + 0) / 152
     - 6.75
     - 2, 337; 624.957 MHz
     - −149.5
     - +0.0230
     - +0.029
     - +0.0041
     - 36 / 38; 36 / 38
     - 32.0 ps
     - 22.3 min
   * - ff (1.89 V, −40 °C, res and cap low); ``signoff sim signoff/rx.toml lane --corner ff``; bd0f5a2
     - 0 (0 + 0) / 152
     - 10.38
     - 0, 303; 625.142 MHz
     - +259.4
     - −0.0399
     - −0.198
     - −0.0177
     - 51 / 5; 60 / 5
     - 12.0 ps
     - 24.4 min

tt ran at 1d78328 and ss and ff at bd0f5a2, which differ in the lane bench only in B0 (the base of
a code offset, unused here) and a progress line; the cells are the same. Errors are 0 in 152 data
bits and 0 in the edge samples judged (those between two equal bits sent) at every corner, and the
judged run's own sampling offset stays within 0.02 UI of its eye centre. The code search reads the
DCO between 20 and 28 ns after en_dco's release: at ss its window's halves still differed by 90 to
130 ppm, and the lane's own frequency came 80 ppm under the search's (dco_error_ppm −149.5 against
−68 found), at ff 32 ppm over; both stay within ±500 ppm (R6), with drift under 0.04 UI. At ff the
tracking detector calls 51 early against 5 late with the data samplers 0.018 UI early of the eye
centre: where the edge samplers decide against the crossings at ff is printed from the next runs on
(the tt, ss and ff runs above did not write ck90 and ck270): ff rerun at 7400ad9 (``signoff sim
signoff/rx.toml lane --corner ff``, 24.7 CPU min) gave the same figures (0 + 0 errors in 152, 10.39
pJ/bit, +260.9 ppm, drift −0.0402 UI, sampling offset −0.0177 UI, IAPD 50 / 5) and put the edge
samplers −0.0195 UI from the data crossings, beside the data samplers' −0.0177: the quadrature holds,
and the early calls come from a clock that samples a little early and runs 260 ppm fast. CPU: the code search took 7.3 (tt),
9.1 (ss) and 10.8 (ff) of the bench's minutes, the lane run itself 9.7, 9.6 and 9.7.

Runs at tt, not in CI: the short channel and the top rate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Commands: ``make lane CHANNEL=short`` and ``make lane RATE=1.375`` (``signoff sim signoff/rx.toml
lane --corner tt --at channel=short``, and ``--at rate_gbps=1.375``), commit 7400ad9, which also
holds clk_div with en latched while ckdiv is high (31da3a5). The boost code is the channel's
register value: 2 for the short channel, 5 for the long one.

.. list-table::
   :header-rows: 1

   * - run
     - errors (data + edge) / bits
     - energy (pJ/bit)
     - DCO code (band, fine), found
     - dco_error_ppm
     - drift_ui
     - eye_offset_mv
     - sampling_offset_ui; edge samplers from the crossings
     - IAPD early / late; ABPD early / late
     - CPU
   * - short channel, 1.25 Gb/s, boost 2
     - 0 (0 + 0) / 152
     - 8.37
     - 1, 190; 625.079 MHz
     - +143.1
     - −0.0220
     - +1.128
     - −0.0086; −0.0103 UI
     - 26 / 12; 44 / 12
     - 16.3 min
   * - long channel, 1.375 Gb/s, boost 5
     - 0 (0 + 0) / 152
     - 7.82
     - 1, 514; 687.442 MHz
     - −81.5
     - +0.0126
     - −0.191
     - +0.0029; +0.0009 UI
     - 36 / 39; 36 / 39
     - 18.9 min

Runs of the first lane (before the review, commit 4f488fc)
----------------------------------------------------------

These ran with en_dco high through the operating point, a 150 ps 0 to 100 % driver edge (about
90 ps from 20 to 80 %), data errors only, and the DCO before its re-centre.

The first lane at the three corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``make lane`` (tt), and ``signoff sim signoff/rx.toml lane --corner ss`` (and ``ff``),
which CI runs again inside ``signoff run``.

.. list-table::
   :header-rows: 1

   * - corner
     - errors / bits
     - energy (pJ/bit)
     - DCO code (band, fine)
     - dco_error_ppm
     - drift_ui
     - eye_offset_mv
     - IAPD early / late
     - sampler aperture
     - CPU
   * - tt (1.80 V, 27 °C)
     - 0 / 152
     - 8.31
     - 1, 460
     - −8.2
     - 0.0013
     - −0.091
     - 28 / 41
     - 22 ps
     - 12.1 min
   * - ss (1.71 V, 125 °C, res and cap high)
     - 0 / 152
     - 6.74
     - 2, 787
     - +32.8
     - −0.0051
     - +0.032
     - 36 / 38
     - 32 ps
     - 12.2 min
   * - ff (1.89 V, −40 °C, res and cap low)
     - 0 / 152
     - 10.26
     - 0, 444
     - +87.2
     - −0.0134
     - −0.196
     - 21 / 13
     - 12 ps
     - 14.5 min

At the aligned phase the tracking detector's early and late calls are roughly balanced at every
corner, as they should be when the data samplers decide at the eye centre. The eye offset is the
CTLE output's mean differential level over one whole PRBS7 period of the compared bits (R2).

R4: the data phase moved ±0.15 UI (first lane)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``make lane-phase`` (tt; the data moved 0.15 UI later, then 0.15 UI earlier, than the
aligned phase). The edge and data bits read at the demultiplexer outputs through the port-to-time
map, run through the detector's table (doc/logic.md, "Detector and sum"; early: the clock samples
early against the data):

.. list-table::
   :header-rows: 1

   * - data phase
     - errors / bits
     - IAPD early / late
     - ABPD early / late
   * - aligned (``make lane``)
     - 0 / 152
     - 28 / 41
     - 31 / 41
   * - +0.15 UI (data later)
     - 0 / 152
     - 74 / 0
     - 74 / 0
   * - −0.15 UI (data earlier)
     - 0 / 152
     - 0 / 74
     - 0 / 74

Late calls outnumber early ones with the data moved earlier, and the reverse with it moved later:
the edge samplers, the retiming, the demultiplexers and the map keep each edge beside its own bit.
CPU 12.8 and 12.7 min.

R6: a code 1 % high (first lane)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``make lane-code-offset`` (tt). The bench found band 1, fine 460 (624.98 MHz) and then
set the fine code 1 % of B0 + band·S + fine higher: 28 codes, fine 488.

.. list-table::
   :header-rows: 1

   * - run
     - errors / bits
     - dco_error_ppm
     - drift_ui
   * - code as found (``make lane``)
     - 0 / 152
     - −8.2
     - 0.0013
   * - code +1 %
     - 30 / 152
     - +7383
     - −1.13

With the DCO 0.74 % fast the sampling phase walks 1.13 UI over the compared bits and the lane
makes errors, as R6 says it must; at the code found from the lane's own netlist it drifts 0.001 UI.
CPU 12.1 min. An earlier form of this run, which let the offset cross into the next band, landed
on the same frequency and made no errors (doc/failures.md).
