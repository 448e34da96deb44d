Design review
=============

Before design work the plan was reviewed by working concrete cases through reading and
arithmetic; each finding was checked against the kit's model files or by
recomputing it, and the plan was fixed with no requirement eased. A second review of the plan
added case S1. This table keeps the result: the failing case, its severity, the fix, and the test
or run that covers it. "Not run" and "pending" mean what they say: the case stands on
signoff/pending, or the run was not repeated after the part changed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With the DCO above the rate (700 MHz, 1.125 Gb/s, short channel, 1 ps RJ) no pulse is narrower
       than a DCO UI, so the ABPD gives no extra early; the integral random-walks and a plain
       \|nE − nL\| detector calls the stall a lock.
     - Serious
     - r virtual earlies a word while unlocked; the lock detector works on Σc, which includes r.
     - benches/model.py prints a P1 line at every corner: with r = 0 no lock at 1, 3, 10 or 20 ps of
       RJ; with r = 4 (default) every cold case locks (signoff sim model, tt/ss/ff, commit 8238603).
       The logic bench's stall_14lsb_r5 and tests/test_loop_rtl.py hold r inside Σc in ACQ and its
       removal for the confirmation.
   * - R1
     - The kit's resistor alone moves a resistor-set current ×0.83 (ss, 125 °C) and ×1.21 (ff, −40 °C),
       so a 455 to 875 MHz typical range just misses 550 to 700 MHz at the corners.
     - Serious
     - Typical range ≈ 430 to 930 MHz, top ≤ 1.25 GHz at every corner; samplers, demultiplexers and
       divider rated to 1.25 GHz.
     - dco_range (signoff sim dco_range --corner tt,ss,ff, both temperature ends, commit c889762,
       schematic): lowest 533.5 MHz (ff −40 °C), highest 774.6 MHz (ss 125 °C), least band overlap
       30.7 MHz; the top was at most 1.25 GHz at every corner but ff −40 °C (1257.4 MHz). Eleven
       crossed corners inside those ends (doc/crossed_corners.rst). Drawn and extracted (CI in a
       clean clone at e74f348): lowest 519.95 MHz (ff −40 °C), highest 746.29 MHz (ss 125 °C), least
       overlap 26.95 MHz, top at ff −40 °C 1222.7 MHz, under 1.25 GHz at every corner; schematic
       against extracted in doc/margins.rst.
   * - R2
     - The 100 nF DC blocks (τ = 10 µs) keep the first bit's charge through a 160 ns lane, shifting
       the eye by half a swing when the pattern starts on a 1.
     - Serious
     - The driver sits at 0 V differential through the operating point and start-up.
     - ctle_eye bench (tt/ss/ff, commit f9f8896): eye-centre offset +1.67, +0.86, +1.68 mV; started
       on a 1 and on a 0 at tt, 251.1 and 250.5 mV held over 0.45 UI (0.2 % apart). The lane holds
       the driver at 0 V differential through the operating point: eye_offset_mv −0.094, +0.029,
       −0.198 at tt, ss, ff over whole PRBS7 periods (doc/lane_runs.rst).
   * - R3
     - The agreement figure compared a 1e-12 statistical eye with a noiseless transient; 10 ps RJ alone
       narrows the eye by 0.176 UI.
     - Serious
     - Agreement on deterministic eyes on both sides, one measuring function.
     - Agreement on deterministic eyes on both sides: the lane prints eye_width_error_pct from
       model/stateye.py's eye_width_ui applied to its own CTLE output and to the same bits superposed from
       the transistor bit response at the corner (benches/pulse.py): 0.07 % at tt (lane 0.9316 UI, model
       0.9323 UI; `signoff sim signoff/rx.toml lane --corner tt`, commit 2fb22af); 0.07, 0.33, 0.25 % at
       tt, ss, ff in CI's run at eb5ae30. tests/test_stateye.py: doubling RJ moves only the 1e-12 figure. The bit response comes
       from the same front-end cells, so the figure checks superposition, not the channel model.
   * - R4
     - Four shift registers updating 400 ps apart, loaded by one ckd4 edge ≈ 300 ps late: one stream
       slips a cycle during the sweep, and the detector's triples span 2.5 UI.
     - Serious
     - A written port-to-time map; each sampler retimed onto ck180 (through a retiming flop on the
       phase mid-way in its valid window, doc/interfaces.md), ckd4 from the 0° phase, half a DCO
       period from the shift update; bits read through the map.
     - The lane reads its bits through the port-to-time map and then through rx_logic's 1:2 and PRBS7
       checker (benches/lane_replay_tb.sv in Icarus): at tt rx_data 0 errors in 144 bits, checker 0
       errors in 128 bits with sync (commit 2fb22af); 0 data and 0 edge errors in 152 bits at tt, ss and
       ff. On the drawn ring (doc/lane_runs.rst, third round, commit 8b49f33, tt): ``make lane-phase``
       +0.15 UI: 74 early, 0 late; −0.15 UI: 0 early, 74 late; 0 errors in 152 bits in both. The
       lanes at 1.125 and 1.375 Gb/s (562.5, 687.5 MHz) went through the checker with 0 errors in
       152 bits; the top code was not (slice bench demux_slice.py: 0 errors at 310, 625, 770 and
       1250 MHz).
   * - R5
     - With 3 words of latency, r = 2, ki = kp = 8 the DCO stalls at +14 LSB with c ≈ 0, which passes
       a \|Σc\| lock detector.
     - Serious
     - Latency ≤ 2 words in the model's gains; after the switch to IAPD with r = 0, lock is qualified
       again for N windows, else back to ACQ.
     - Latency: the pipelined loop's kick reaches the DCO 2.25 words after a word's last bit, the
       same in model/loop.py and the logic bench (doc/logic.md); after the switch to IAPD with r = 0
       the lock is confirmed for N windows with \|Σc\| ≤ T and at most bits/512 edge errors, the
       windows after CONFIRM's first at TRACK's gains (the gain switch's transient inside a window
       that must pass). Logic bench stall_14lsb_r5: with R5's gains (r 2, ki 8, kp 8) locked never
       rises; with the defaults it locks at the rate with 0 PRBS errors (CI at 653bc50).
       tests/test_loop_rtl.py holds the model equal to the RTL word for word;
       tests/test_loop_gain_switch.py holds the gain switch. In the model over seeds 60 to 119 with
       R5's gains, locked rose 0.5 to 1.8 % above the rate in 11 of 60 seeds (a false point of the
       kick's lag); CONFIRM's first-window bias (doc/logic.md, rule 6) takes that to 0 of 60, the
       defaults' lock times unchanged (tests/test_loop_cnf_bias.py; runs on 09bdc36's tree,
       doc/failures.md).
   * - R6
     - Over 200 UI, ±0.2 UI of drift allows \|Δf\| ≤ 0.1 %; a curve not tied to the lane's netlist, or a
       stored code that includes the proportional kick, misses that.
     - Serious
     - Stored code is intg's; the DCO curve comes from the same netlist and loads at the corner; the
       lane prints dco_error_ppm and drift_ui.
     - The lane runs at the code that rx_logic stores (intg's) after acquiring on the model, on the DCO
       law measured in the lane's own run with its loads and time step and anchored at the rate by one
       more transient in each band that holds it (benches/logic.py acquire(), benches/lane.py): CI's
       run at eb5ae30 gave dco_error_ppm −178.0, +255.1, +260.9 and drift +0.027, −0.039, −0.040 UI
       over 152 bits at tt, ss, ff; the bench fails above 500 ppm (CI's run at c4300c4, before the
       anchor, stopped the ff lane at +717 ppm: doc/failures.md). R6's +1 % code run on the drawn ring
       (``make lane-code-offset``, doc/lane_runs.rst third round, 8b49f33, tt): fine 250 against 227,
       +7433 ppm, −1.136 UI of drift, 68 errors in 152 bits. Open: the stored code is intg's at one
       edge of TRACK's ±3-code wander, so the 500 ppm bound is met by the acquisition's seed (over
       seeds 1 to 8, beyond it in 1 of 8 at tt and 3 of 8 at ff; signoff/pending,
       r6_stored_code_wander; doc/failures.md).
   * - R7
     - The cold-lock budget used the top's word rate; at LSB 0.13 MHz, s = 0.6, 1100 → 562.5 MHz takes
       68.8 µs > 60.
     - Serious
     - s = r·2^(ki−10) ≥ 1 code a word; budget ≈ 32 + 2 + 4 µs at ff.
     - s = r·2^(ki−10) scaled by the gain schedule (doc/logic.md): 175 to 285 ppm a word. Model
       bench R7 lines at 1.125 Gb/s, sweep to the first qualified window: 32.5 µs (tt), 23.0 µs
       (ss), 37.7 µs (ff); cold_lock_us worst 34.3, 24.8, 39.5 µs with no case wrapping (commit
       8238603).
   * - R8
     - Loss of data in TRACK with offsets (1,0,0,1) gives c = +16 a word and runs the DCO away with
       ``locked`` high.
     - Serious
     - Unlock on clamp, on \|Σc\| > T_u, or on transition density outside 25 to 75 %; freeze intg; warm
       re-acquisition.
     - Logic bench loss_of_data_r8: 16 constant patterns and noise in TRACK, unlock within 1.53
       windows at worst, the code held, relock at most 6.05 µs, 0 PRBS errors; the loss lasts 25.6
       µs (over twice the bench's t_acq); a 1 ms loss was not run. tests/test_loop_rtl.py replays an
       unlock and warm relock word for word.
   * - R9
     - Band steps and the wrap active in TRACK: a lock at band 2, fine ≈ 1, dithers below 0 and jumps
       +63 codes (1.2 %).
     - Serious
     - TRACK clamps intg (a clamp hit unlocks); ACQ steps the band at a low-water mark L.
     - Logic bench band_edge_r9: locks just above the low-water mark of bands 1 to 3 and at the top
       of band 1, then ±1 % drift over 100 µs: no band step, locked held, 0 errors (commit 8238603).
   * - R10
     - Entering IDLE stopped clk_word before the stored code crossed domains.
     - Serious
     - TRACK → STORE (freeze, snapshot, acknowledge with time-out) → IDLE.
     - Logic bench idle_phases_r10_slow and _fast: 50 idle requests each with the DCO at 550 and
       1155 MHz, 15 and 16 of 16 pclk phase bins; STORED equals intg; IDLE within 18 pclk; warm
       relock ≤ 10 µs. tests/test_rtl_reset.py: Icarus four-state reset test, unknown_outputs 0
       (signoff sim logic).
   * - R11
     - 0.45 UI at 120 mV less 14.07 × 10 ps of RJ leaves 0.274 UI < 0.3 UIpp of SJ.
     - Serious
     - Eye width ≥ 0.55 UI at ±30 mV with no RJ, at every corner, printed by the model.
     - Model bench eye width at ±30 mV with no RJ: 0.849 UI (tt), 0.800 (ss), 0.836 (ff), each ≥
       0.55 UI; jtol_20mhz 0.52, 0.47, 0.54 UIpp (commit 8238603). tests/test_stateye.py: a
       rectangular pulse of known width and σ returns width − 14.07σ at 1e-12.
   * - R12
     - dac_steps by transient at every carry and sample costs ≈ 7,200 CPU s.
     - Serious
     - dac_steps from operating-point currents × df/dI from a few transients; the lane simulates only
       the band that holds the rate; a CPU figure for each bench.
     - dac_steps: operating-point currents at every carry of every band × df/dI from three
       transients a band, 2.8 CPU min a mismatch sample (10 samples 27.6 CPU min); carry_step 0.255
       to 0.319 MHz, reversal 0 (commit f71c059). Recorded run benches/blocks/dco_at.py ...
       dac_steps --direct (tt, seed 1, commit fb82f76): the current-based step matches a direct
       transient pair at the MSB carry within 0.0020 MHz in every band. Per-bench CPU in the closing
       note.
   * - R13
     - rx_term spread is +21/−17 %; warm relock ≈ 4 + 4 µs puts the 5 µs stretch at risk; 7.5 ns logic
       period did not cover a 1.1 GHz top.
     - Minor
     - Plan corrected (rx_term budget, 6.4 ns clk_word).
     - rx_term's contract in doc/interfaces.md states its spread. clk_word is 6.4 ns in the flow's
       constraints (flow/constraint.sdc): routed by the stock flow (flow/rx_logic.sh, the flow bench
       at 5e33924) the present loop misses it by 54.66 ns at ss_100C_1v60 (hold +0.119 ns, 0 route
       and 0 antenna violations); three recorded attempts show the setup row out of reach for this
       loop (signoff/pending, doc/failures.md). The warm-relock stretch (5 µs) is missed: 5.72, 5.85,
       6.06 µs at tt, ss, ff (model bench, commit 8238603).
   * - R14
     - Through a 2 kΩ divider the DC blocks' common mode settles in ≈ 1 ms; below ≈ 0.9 V the CTLE tail
       has no headroom and ACQ sweeps with no data.
     - Serious
     - rx_term's en_fast charges the blocks during START; t_start ≥ the measured settling.
     - Met on transistors: benches/startup.py powers the slice from 0 V (10 µs supply ramp, bias
       start, en_fast charging the DC blocks, CTLE headroom, the ring's start from band 3 code 1023)
       and hands START's end to the loop model. rx_term's en_fast path is now a 40 Ω divider: the
       pads settle within 10 mV of vcm 88.1 / 95.7 / 83.0 µs after START's entry at tt / ss / ff
       (was 342 µs at tt); T_START's default is 400 ticks (128.0 µs, 32.3 µs of margin at ss);
       `locked` 154.4 µs after the ramp's start at ss (`signoff sim signoff/rx.toml startup`, b78fa96;
       tt and ff at 7c427d9 with the old T_START). The 290 ns run that left iref_dac at 29 mV was too
       short: bias_gen's 10 µA charges idac10's 150 pF gate line in 5 to 8 µs (doc/failures.md).
   * - S1
     - At ff the cold sweep from ≈ 1.2 GHz reaches 1125 MHz, twice the right 562.5 MHz for 1.125 Gb/s,
       before the right frequency. Each bit then spans a whole DCO period: the data samplers take it
       twice and the 270° edge sampler sits on the real transitions, so the loop has a stable lock
       point; d's transitions fall to 64/254 = 25.2 % for PRBS7, just inside the 25 to 75 % window,
       and Σc ≈ 0 passes both lock qualifications; a warm restart 2 % higher locks there again.
     - Serious
     - Rule for rx_logic and the model: before ``locked`` rises, the qualification windows must hold
       single-bit runs in d (at twice the frequency every run in d is even, so there are none); a
       rejected lock moves intg down past the pull-in range and goes on sweeping. The model counts a
       lock only at the right frequency, so a false lock can't shorten cold_lock_us.
     - Logic bench double_rate_ff_1g125: the sweep passes 1125 MHz and locks at 562.5 MHz; started
       at 1125 MHz, S1 rejects every window there. tests/test_loop_bench.py's two double-rate tests
       on the ff law; the model bench counts a lock only within 1000 ppm of the right frequency
       (commit 8238603). A copy with S1 removed locked at 1125 MHz.
   * - S2
     - Warm relock waits for DC-block settling: if IDLE dropped vcm or the bias, warm START would
       have to wait the 342 µs of R14 again, and warm_relock_us would miss 10 µs by far.
     - Serious
     - vcm and bias held through IDLE (en_bias stays high, en_fast low); warm START has its own short
       wait (bias, CTLE and DCO only), and warm_relock_us is measured from the wake request with that
       wait included.
     - IDLE keeps en_bias (vcm and bias held); warm START waits t_warm (640 ns); warm_relock_us
       counts from the wake request with that wait: 5.72, 5.85, 6.06 µs at tt, ss, ff (model bench,
       commit 8238603); logic bench sequence_start_idle_wake (warm START 0.71 µs) and warm_relock ±1
       %.
   * - S3
     - A dead data path (a stuck sampler or demultiplexer) passes the PRBS rows: a self-synchronising
       checker locks onto an all-zero stream and counts no errors, and a lane that compares with
       itself reads clean.
     - Serious
     - The lane compares with the bits sent (data and edge bits); rx_logic's checker counts seven or
       more zeros in a row as errors and drops sync.
     - rx_logic's PRBS7 checker: logic bench prbs_checker_s3 gives 0 errors with sync on PRBS7, and
       1328, 1376 and 752 errors with no sync on a stuck-at-0, a stuck-at-1 and a dead d180 path; a
       copy without the zero-run rule read a stuck-at-0 stream clean. The lane compares data and
       edge bits with the bits sent; rx_logic's checker on the transistor lane's words: 0 errors in
       128 bits with sync at tt (commit 2fb22af); on replayed words a stuck stream counts every bit
       and drops sync (tests/test_lane_bench.py).
   * - S4
     - Data stops before idle is commanded: the loop unlocks and the warm sweep moves intg before the
       idle request arrives, so the stored code is the sweep's, not the lock's.
     - Serious
     - On unlock the frozen intg and band are stored before the warm sweep; idle is accepted from ACQ
       and FAIL without overwriting the stored code.
     - Logic bench data_stop_before_idle_s4: the stored code after an idle that follows a loss of
       data is the code from before the loss; relock 4.79 µs. doc/logic.md states the rule (unlock
       stores intg and band before the warm sweep; an idle from ACQ (after an unlock) or FAIL keeps
       the stored code; STORE writes it only from TRACK).

Review of the first lane
------------------------

The first lane (schematic, before logic and model) was reviewed by reading its cells, decks and
waveforms and by runs at skipped and crossed corners. Each case below, its fix and the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The DCO's top at ss 125 °C 1.71 V was 720 MHz, and +0.55 fF on each ring node takes it below
       700 MHz: about 3 % left for the layout.
     - Serious
     - Re-centre dco_core to ≥ 770 MHz at ss 125 °C on the schematic, ≤ 550 MHz at ff −40 °C.
     - dco_core re-centred (B0 1344 LSBs, summing diode 10.8 units; commit 6cf228c): 774.6 MHz at ss
       125 °C 1.71 V and 533.5 MHz at ff −40 °C 1.89 V (dco_range, commit c889762); 700 MHz is
       crossed at +2.0 fF a ring node (was +0.55). With mismatch the ss top was 752.0 to 776.2 MHz
       over 3 samples. Drawn, the ring nodes carried 5.3 to 6.7 fF of wire and the extracted top
       fell to 642.0 MHz (d069d3e); summing diode 8 units, mains 4/2, keepers 0.5 × (51091fb) and
       equal wire of 5.90 to 6.14 fF a node (6b093f3) give 746.3 MHz at ss 125 °C and 520.0 MHz at
       ff −40 °C extracted (CI, e74f348), 733.5 to 738.5 MHz at ss 125 °C over 3 mismatch samples;
       schematic against extracted at every corner in doc/margins.rst.
   * - C2
     - The double rate is reachable at ff and grows with C1's fix.
     - Serious
     - S1 in rx_logic; the model counts a lock only at the right frequency.
     - As S1; the re-centred top at ff −40 °C is 1257.4 MHz, above 2 × 562.5 MHz.
   * - C3
     - Supply pushing ≈ 0.5 % per 10 mV at ff −40 °C.
     - Margin
     - The model states it, and JTOL's assumptions name the supply noise taken.
     - Link.assumptions() prints the supply noise (2 mVpp at 1 MHz) and pushing (0.5 % a 10 mV)
       beside jtol_20mhz_uipp in the model bench's output.
   * - C4
     - The sampler's kickback bench drove through 250 Ω; the CTLE's load is 520 Ω.
     - Margin
     - 520 Ω, a second sampler on the opposite phase, budget as the differential kick at its
       decision; clk→q budget of half a period at the corner's top less the retiming setup.
     - benches/blocks/sa_kick.py (520 Ω a side at the CTLE common mode, four samplers on the node):
       differential kick at another sampler's decision instant 1.17, 1.26, 0.99 mV at tt, ss, ff
       against the new 5 mV budget (doc/interfaces.md); clk→q 255, 354, 187 ps against half a period
       at the corner's top less the retiming flop's setup (472, 555, 332 ps; setup from
       demux_setup.py 76, 90, 66 ps).
   * - C5
     - CTLE decks forced a 1.2 V common mode and an ideal 100 µA bias, and loaded stage 2 with gate
       capacitors.
     - Margin
     - ctle_eye through the channel, rx_term and bias_gen, with the four clocked samplers as load.
     - ctle_eye bench through the long channel, rx_term, bias_gen and four clocked samplers: 250.5,
       294.7, 210.1 mV held over 0.45 UI at tt, ss, ff (signoff sim ctle_eye, commit f9f8896).
   * - C6
     - `mult` missing on multi-device transistors; wire caps to node 0 in sa_latch and clk_div.
     - Margin
     - `mult` on every multi-device transistor; wire caps to vss.
     - mult beside m on ctle_stage's and rx_term's multi-device transistors (commit dc07957) and
       dco_core's, idac10's and bias_gen's (6cf228c): the input pair's offset sigma 2.37 mV with
       mult against 9.20 mV without (100 mismatch samples, tt). Wire caps to vss in sa_latch and
       clk_div (6fa82fc).
   * - L1
     - The lane judged d only: an edge path stuck or swapped left errors at 0.
     - Serious for coverage
     - Edge errors (e[i] ≠ d[i] where d[i] = d[i+1]) count into the lane's errors.
     - measure.edge_errors with known answers (stuck-at-0 32, stuck-at-1 31, shifted 32, swapped
       edge demultiplexers 128 in 1016 bits, clean 0, garbled fails; tests/test_measure.py); on the
       stand-ins a stuck and a swapped edge demultiplexer give edge errors with 0 data errors
       (tests/test_lane_bench.py); the transistor lane 0 + 0 in 152 at tt, ss and ff
       (doc/lane_runs.rst).
   * - L2
     - The ring started from an unstable operating point, and the alignment was carried from another
       run unchecked.
     - Margin
     - en_dco low through the operating point, released by an edge; the judged run prints its own
       sampling offset and fails above 0.05 UI.
     - en_dco low through the operating point, released by a 150 ps edge through 50 Ω, 20 ns to
       settle; the judged run's own sampling_offset_ui −0.0097, +0.0041, −0.0177 at tt, ss, ff and
       the bench fails above 0.05 UI (test_a_misaligned_judged_run_fails_the_bench).
   * - L3
     - The driver's 150 ps edge was 0 to 100 % (≈ 90 ps from 20 to 80 %).
     - Margin
     - 150 ps from 20 to 80 %.
     - Driver edges 150 ps from 20 to 80 % (a 250 ps linear ramp;
       test_a_150_ps_20_to_80_edge_is_a_250_ps_ramp); the lane was rerun at tt, ss and ff.
   * - N1
     - The lane as a new user met it: buffered progress, a good run ending on "Error 1 (ignored)",
       the CPU stated twice and low, rate and channel not settable.
     - Margin
     - Flushed progress, `--at rate_gbps=`, `--at channel=`, the results' place printed.
     - Progress lines flushed with time and CPU per ngspice run; make lane ends cleanly and prints
       the run folder, log, CPU and figures; --at rate_gbps=1.375 and --at channel=short were run at
       tt (0 errors in 152 each, doc/lane_runs.rst); the lane's CPU as measured in the README.
   * - X1
     - Crossed corners (slow and cold, fast and hot at low supply, passives against transistors) were
       never run on the blocks.
     - Margin
     - Each block's shortest bench once at those crossings, outside CI (doc/crossed_corners.rst).
     - doc/crossed_corners.rst: ctle_eye at ss −40 °C, ff 125 °C 1.71 V, sf, fs and passives against
       transistors (lowest 210.9 mV held); dco_range at eleven crossings (top ≤ 1099 MHz, least
       overlap 30.0 MHz); sa_latch, demux setup and hold, div_sweep and the slice at ss −40 °C, ff
       125 °C 1.71 V, sf and fs. Nothing failed; nothing needed mending.
   * - D1
     - clk_div and the demultiplexers were swept from 400 MHz, above the DCO's real bottom (≈ 310 MHz
       at ss −40 °C), and clk_div's en released while ckdiv was high was never swept.
     - Margin
     - Sweep from 310 MHz to 1.25 GHz; release en at every phase of ckdiv.
     - div_sweep.sp at 310, 400, 625, 1250 MHz (tt, ss, ff, ss −40 °C): ÷4 and ÷8 correct, duty ≤ 52.5 %;
       demux_slice.py 0 errors in 112 bits at 310 MHz (ss −40 °C, ss, ff 125 °C), 770 MHz (ss) and
       1250 MHz (ff). div_en_release.py found an early first edge (first ckd4 pulse 69 to 97 % wide);
       clk_div now releases en only while ckdiv is high, through a latch (commit 31da3a5), and the
       shortest first pulse is 96.6 to 98.6 % (doc/failures.md).
   * - H1
     - Cell files opened with 10 to 16 line headers that restated the contract, which drifted from
       doc/interfaces.md.
     - Minor
     - Each cell file starts at its .subckt line; the contract lives in doc/interfaces.md; device
       comments keep the reason for a size where it is not obvious.
     - Commits 6cf228c (dco_core, idac10, bias_gen), dc07957 (ctle_stage, rx_term), 6fa82fc
       (sa_latch, tspc_demux4, clk_div); doc/interfaces.md rows in a4c39ee, cb57dd5 and 0da7a92.
   * - K1
     - The lock gained signoff/dco_core.limits.toml (the drawn ring's corners and quadrature row);
       signoff's lock check fails until the project holds an equal copy.
     - Minor
     - The copy, unchanged.
     - Commit e9ce8ed; `signoff lock` passes in the working tree (a clean clone has no lock beside
       it, where signoff reports the check N/A).

Review of the built slice
-------------------------

After the layout, the flow and the datasheet, the built slice was reviewed by reading its cells,
the lane bench, rtl/, the loop's and the flow's failure notes and signoff/pending, by CI in a clean
clone with an empty HOME, and by two small Icarus benches on rx_logic; no synthesis or timing of a
changed loop was run. Each case below, its fix and the test that covers it; "not built yet" means
that neither the fix nor its test is in the project.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The loop does not run at its clock: routed with 5 % derate, rx_logic misses clk_word's 6.4 ns
       by 51.19 ns at ss_100C_1v60 and by 11.34 ns at ff_n40C_1v95, since one cycle holds the
       detector, the gain schedule's multiply and leading one, the warm code's multiply, the
       integral, the kick and the saturation. The record does not show the row out of reach: the
       pipelined attempt routed at −4.63 ns at ss with abc's adders (doc/failures.md), and three of
       its four worst paths lay outside the one-word recursion.
     - Serious
     - The loop as a pipeline: intg's update the only wide one-word recursion, its candidates formed
       in parallel and chosen by sign bits and the mode; the detector, the kick and the window
       verdicts registered stages; the gain schedule, constants and warm codes from registers a word
       or two old; fast adders in the flow.
     - The flow's setup rows, routed (flow/rx_logic.sh): ff met (+0.755 ns at dfb753a), ss still
       missed (-3.92 ns at dfb753a, -1.49 ns after global routing at 7596069, -4.93 ns routed in CI
       at 653bc50, -1.40 ns routed in CI at 8b984e5 with abc's mapping held to 2.0 ns; signoff/pending); tests/test_loop_rtl.py's nine replays, RTL against model word
       for word (CI at 653bc50). Open: the ss row.
   * - V2
     - A missed cold capture costs a wrap: about one cold case in 80 at ss and at ff sweeps past the
       rate without a lock, so cold_lock reads 60.4 and 73.7 µs against 60.
     - Serious
     - Two sweep rates (fast while the phase races, slower once it dwells near the rate) and, after
       a pass with no lock, a retry that does not wait for a dwell.
     - benches/capture.py (``make capture``) on the model bench's extracted laws, tt, ss, ff, seeds
       1 to 24, both channels and jitter cases: 0 wraps in 936 / 1080 / 792 passes, worst 35.1 /
       26.3 / 40.3 µs (at 3d521a5); 2808 cases each on PRBS7, PRBS31 and 8b/10b with no miss or
       wrap (doc/loop_defaults.rst); cold_lock in the model bench at every corner (CI).
   * - V3
     - Enable written low leaves ``locked`` high with the clock stopped: the sequencer sends every
       state to OFF and drops run and en_dco on the same pclk edge, so rx_loop never sees run low
       (an Icarus bench from TRACK: ``locked`` and STATUS still read locked 10 µs later).
     - Serious
     - ``locked`` gated by en_dco; enable low passes through a stop state (freeze, acknowledge,
       time-out, as STORE) before en_dco falls; with T3's reset of the clk_word domain.
     - Logic-bench cases enable_low_track_top and _bottom, presetn_track_top and _bottom (ff law,
       band 3 and band 0): pass at dfb753a and 4bff3f4, fail on the RTL before the fix.
   * - V4
     - GX 30 and 31 overflow the gain schedule's 4-bit exponent: the RTL shifts by 15 where the
       model shifts by 0 and −1.
     - Minor
     - A 5-bit exponent.
     - tests/test_loop_rtl.py's replay at GX 30 (equal word for word in CI at 653bc50); it fails on a
       planted 4-bit exponent.
   * - V5
     - rx_snap's held data crosses into the other clock with no timing on it: the two clock groups
       are asynchronous and no datapath-only maximum delay is set.
     - Margin
     - set_max_delay -datapath_only of one destination period on that crossing.
     - The flow's routed report names each snapshot's datapath-only maximum delay with its slack;
       benches/flow.py fails where one is missing (tests/test_flow.py).
   * - V6
     - The DAC code's bits reach idac10 unretimed: the constraints let each bit arrive anywhere in
       0 to 3.2 ns, so at the 511/512 crossing the DCO passes through code 0 or 1023 for the skew,
       ±90 to 150 MHz, about 0.3 UI of phase a ns of skew at ff, whenever a kick crosses a major
       carry.
     - Serious
     - A retiming register at the DAC, clocked a quarter word after rx_logic launches the code.
     - dac_reg (cells/dac_reg.spice) on ckd4's rising edge. benches/dac_code_step.py steps the
       255/256 and 511/512 carries from stand-in launch flops through buffer chains (skew up to
       ~1 ns) and dac_reg, and prints the phase lost (row dac_code_step_phase, ±0.02 UI).
   * - V12
     - A 511/512 step shared the MSB's unit-drain charge with ifine: up to 95 ps of phase lost,
       JTOL 0 at the carry rate.
     - Serious
     - Cascoded cells, matched switch levels and drives, dac_reg.
     - dac_code_step; the model's carry cases.
   * - V13
     - A warm sweep's band step landed S + M up, 1 to 2 % above the rate: 15.4 µs relocks at ss.
     - Minor
     - Reach on: S − 16 up (S − 32 from band 2).
     - warm_relock_low_code: tt, ss met.
   * - V7
     - Nothing in the product drives clk_div's en (the lane ties it high): in IDLE the ring stops
       with ckdiv low, a stage node floats, leaks in about 1 µs at 125 °C and may clock a runt.
     - Major
     - en driven by rx_logic together with en_dco, and wired so in the lane.
     - Not built yet. Its test: the ring stopped and restarted through IDLE at ff 125 °C.
   * - V8
     - The CTLE tails' bias crosses about 200 µm as a gate voltage: 15 to 24 mV of ground between
       bias_gen's diode and the tails moves the tail current by 9 to 14 % (0.6 % a mV at ss).
     - Major
     - The bias sent as a current into a diode beside each stage's tails.
     - Not built yet. Its test: ctle_eye unchanged, and a run with a ground offset.
   * - V9
     - The DCO shares the 1.8 V rail and is pushed 0.5 % a 10 mV; the model's 2 mVpp of supply
       ripple at 1 MHz has no source.
     - Serious for silicon
     - The model prints the largest ripple at which jtol_20mhz stays ≥ 0.3 UIpp, and the datasheet
       states that budget.
     - Not built yet. Its test: the model's JTOL against ripple amplitude at 1, 3, 10 and 30 MHz.
   * - V10
     - CI's flow runs last and alone: 13 to 15 minutes on 2 threads after 9.5 minutes of the rest
       (30.4 minutes at 8bbec5f, doc/failures.md); in the review's clean-clone run, under about
       twice the load, the flow timed out at 30 minutes and the rx configuration ended in error.
     - Margin
     - The flow's rows first in the locked limits file, so that its bench starts first; the flow on
       4 threads.
     - CI's wall time (the closing runs' record in doc/failures.md): the flow starts first on four
       threads; in CI at 653bc50 (green) it took 55.4 of CI's 63.9 minutes, the faults 7.6 after
       it; in CI at 8b984e5 (green; abc's mapping held to a delay target, the kick's rows by a
       shifter) 27.0 of 31.8 minutes, 72 s past the lane's last corner, the faults 4.0 after it; in
       CI at 350f9c6 44 minutes, the model bench's code-step transient in its own run and in the
       model fault's three reruns (doc/failures.md); open.
   * - V11
     - Stage 1's half-tails leave saturation at ss during long runs: 0.126 V of margin at rest,
       about −0.05 V with ±0.18 V at the input.
     - Margin
     - A DC sweep at ss through rx_term and bias_gen, recorded; or a lower Vdsat for the tails.
     - Not built yet. Its test: that sweep.

Review of the repairs' plan
---------------------------

The plan for V1 to V10 (the pipelined loop and the repairs between the blocks) and for the
offset-trimmed sampler bank was reviewed by reading, before it was built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The planned stages gave the kick 3 words and the DAC's retiming register half a word more:
       3.75 words from a word's last bit to the DCO, where 3.5 words already failed the capture
       (doc/failures.md).
     - Serious
     - The kick in one stage from the registered c with a held gain mantissa; the DAC's register on
       ckd4's rising edge a quarter word after launch; at most 2.5 words end to end, the same in
       RTL, model and lane.
     - doc/logic.md's table of stages: the kick launched on clk_word's falling edge 1.5 words after
       a word completes, taken by the DAC a quarter word later, 2.25 words after its last bit; the
       model applies the code at that instant (two of a half word's four DCO periods).
   * - T2
     - A calibration early in a cold START runs while en_fast's divider still pulls the common mode
       down to about 0.7 V: stage 1's tails are in triode and carry part of their current, so the
       trim misses stage 1's offset (3σ about 16 mV against ±5 mV).
     - Serious
     - Calibrate at START's end; ACQ starts when the calibration is done or on a time-out.
     - Not built yet (the trimmed sampler bank is not built, signoff/pending). Its test: the
       start-up bench prints the residual after a calibration from 0 V at tt, ss and ff.
   * - T3
     - presetn stops en_dco at once, and with the divider held no clk_word edge carries run low:
       ``locked`` stays 1 in OFF.
     - Serious
     - ``locked`` gated by en_dco; presetn also resets the clk_word domain; enable low passes
       through a stop state (V3).
     - As V3: the four logic-bench cases, pass.
   * - T4
     - The two-rate capture's evidence (78, 78 and 72 cold cases on the typed laws) cannot see the
       recorded miss rate (no miss in 72 cases happens with 63 % chance at 1 in 160), and the
       recorded ff misses show no dwell, so a retry armed by a dwell cannot act on them.
     - Serious
     - A retry that does not wait for a dwell; the loop accepted on the extracted laws at every
       corner, seeds 1 to 24, both channels, with no wrap.
     - As V2: the capture runs on the extracted laws, seeds 1 to 24, no wrap; the retries (the
       mark's reach and warm(mark) at a pass's end) need no dwell.
