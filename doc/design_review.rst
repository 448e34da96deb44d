Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases by reading and arithmetic; each finding was checked against the kit's model files or by
recomputing it, and the plan was fixed with no requirement eased. A second review of the plan
added case S1. This table keeps the result: the failing case, its severity, the fix, and the test
or run that covers it. "Not yet covered" means what it says: the part is not built, and the case
stands on signoff/pending.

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
     - Not yet covered: the loop model (lock time against RJ for r = 0 and the default r) is not built.
   * - R1
     - The kit's resistor alone moves a resistor-set current ×0.83 (ss, 125 °C) and ×1.21 (ff, −40 °C),
       so a 455 to 875 MHz typical range just misses 550 to 700 MHz at the corners.
     - Serious
     - Typical range ≈ 430 to 930 MHz, top ≤ 1.25 GHz at every corner; samplers, demultiplexers and
       divider rated to 1.25 GHz.
     - Partly: dco_core spans 401 to 912 MHz at tt, 324 to 720 at ss 125 °C and 512 to 1159 at
       ff −40 °C (design deck benches/blocks/dco_range.sp, commit 4f488fc); the dco_range bench,
       the −40/125 °C extremes of every corner, and schematic against extracted are not run
       (pending).
   * - R2
     - The 100 nF DC blocks (τ = 10 µs) keep the first bit's charge through a 160 ns lane, shifting
       the eye by half a swing when the pattern starts on a 1.
     - Serious
     - The driver sits at 0 V differential through the operating point and start-up.
     - The lane (benches/lane.py): driver at 0 V differential for 6 ns after the operating point;
       eye_offset_mv over one PRBS7 period of the compared bits is −0.09 (tt), +0.03 (ss) and
       −0.20 mV (ff) (CI's signoff run, doc/lane_runs.rst). The same PRBS started on a 0 and on a 1
       gave eye heights of 253.6 and 257.9 mV, 1.7 % apart, in the design deck
       benches/blocks/ctle_eye.sp at tt; as a signoff bench (ctle_eye) it is pending.
   * - R3
     - The agreement figure compared a 1e-12 statistical eye with a noiseless transient; 10 ps RJ alone
       narrows the eye by 0.176 UI.
     - Serious
     - Agreement on deterministic eyes on both sides, one measuring function.
     - Not yet covered: the model is not built (model_agreement pending).
   * - R4
     - Four shift registers updating 400 ps apart, loaded by one ckd4 edge ≈ 300 ps late: one stream
       slips a cycle during the sweep, and the detector's triples span 2.5 UI.
     - Serious
     - A written port-to-time map; each sampler retimed onto ck180 (through a retiming flop on the
       phase mid-way in its valid window, doc/interfaces.md), ckd4 from the 0° phase, half a DCO
       period from the shift update; bits read through the map.
     - tests/test_measure.py (the map, round trip and order); the lane reads its bits through the map
       (0 errors in 152 at tt, ss and ff); ``make lane-phase``: with the data 0.15 UI later the IAPD
       calls 74 early, 0 late, and 0 early, 74 late with it 0.15 UI earlier (doc/lane_runs.rst).
       Through rx_logic's 1:2 and checker, and at 562.5, 687.5 MHz and the top code: not yet
       covered (logic not built).
   * - R5
     - With 3 words of latency, r = 2, ki = kp = 8 the DCO stalls at +14 LSB with c ≈ 0, which passes
       a \|Σc\| lock detector.
     - Serious
     - Latency ≤ 2 words in the model's gains; after the switch to IAPD with r = 0, lock is qualified
       again for N windows, else back to ACQ.
     - Not yet covered: logic and model not built.
   * - R6
     - Over 200 UI, ±0.2 UI of drift allows \|Δf\| ≤ 0.1 %; a curve not tied to the lane's netlist, or a
       stored code that includes the proportional kick, misses that.
     - Serious
     - Stored code is intg's; the DCO curve comes from the same netlist and loads at the corner; the
       lane prints dco_error_ppm and drift_ui.
     - The lane finds its code from short runs of its own netlist and loads: dco_error_ppm −8.2,
       +32.8, +87.2 and drift_ui 0.001, −0.005, −0.013 over 152 bits at tt, ss, ff;
       ``make lane-code-offset`` sets the code 1 % high: 30 errors in 152 bits, drift −1.13 UI
       (doc/lane_runs.rst). The stored-code rule waits for rx_logic.
   * - R7
     - The cold-lock budget used the top's word rate; at LSB 0.13 MHz, s = 0.6, 1100 → 562.5 MHz takes
       68.8 µs > 60.
     - Serious
     - s = r·2^(ki−10) ≥ 1 code a word; budget ≈ 32 + 2 + 4 µs at ff.
     - Not yet covered: model not built.
   * - R8
     - Loss of data in TRACK with offsets (1,0,0,1) gives c = +16 a word and runs the DCO away with
       ``locked`` high.
     - Serious
     - Unlock on clamp, on \|Σc\| > T_u, or on transition density outside 25 to 75 %; freeze intg; warm
       re-acquisition.
     - Not yet covered: logic not built.
   * - R9
     - Band steps and the wrap active in TRACK: a lock at band 2, fine ≈ 1, dithers below 0 and jumps
       +63 codes (1.2 %).
     - Serious
     - TRACK clamps intg (a clamp hit unlocks); ACQ steps the band at a low-water mark L.
     - Not yet covered: logic not built.
   * - R10
     - Entering IDLE stopped clk_word before the stored code crossed domains.
     - Serious
     - TRACK → STORE (freeze, snapshot, acknowledge with time-out) → IDLE.
     - Not yet covered: logic not built.
   * - R11
     - 0.45 UI at 120 mV less 14.07 × 10 ps of RJ leaves 0.274 UI < 0.3 UIpp of SJ.
     - Serious
     - Eye width ≥ 0.55 UI at ±30 mV with no RJ, at every corner, printed by the model.
     - Not yet covered: model not built.
   * - R12
     - dac_steps by transient at every carry and sample costs ≈ 7,200 CPU s.
     - Serious
     - dac_steps from operating-point currents × df/dI from a few transients; the lane simulates only
       the band that holds the rate; a CPU figure for each bench.
     - Partly: the lane simulates one band (its code search runs short transients of the whole lane,
       4 to 6 of them). dac_steps not built.
   * - R13
     - rx_term spread is +21/−17 %; warm relock ≈ 4 + 4 µs puts the 5 µs stretch at risk; 7.5 ns logic
       period did not cover a 1.1 GHz top.
     - Minor
     - Plan corrected (rx_term budget, 6.4 ns clk_word).
     - rx_term's header states its spread; the rest waits for the logic.
   * - R14
     - Through a 2 kΩ divider the DC blocks' common mode settles in ≈ 1 ms; below ≈ 0.9 V the CTLE tail
       has no headroom and ACQ sweeps with no data.
     - Serious
     - rx_term's en_fast charges the blocks during START; t_start ≥ the measured settling.
     - Partly: with en_fast high the pads settle within 10 mV of 1.2 V in 342 µs from 0 V (7.2 ms
       to reach 1.0 V without it) in the design deck benches/blocks/rx_term_settle.sp at tt; the
       start-up bench with the sequencer is not built.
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
     - Not yet covered: logic and model not built; stands on signoff/pending
       (review2_case1_double_rate_lock).
   * - S2
     - Warm relock waits for DC-block settling: if IDLE dropped vcm or the bias, warm START would
       have to wait the 342 µs of R14 again, and warm_relock_us would miss 10 µs by far.
     - Serious
     - vcm and bias held through IDLE (en_bias stays high, en_fast low); warm START has its own short
       wait (bias, CTLE and DCO only), and warm_relock_us is measured from the wake request with that
       wait included.
     - PENDING_S2
   * - S3
     - A dead data path (a stuck sampler or demultiplexer) passes the PRBS rows: a self-synchronising
       checker locks onto an all-zero stream and counts no errors, and a lane that compares with
       itself reads clean.
     - Serious
     - The lane compares with the bits sent (data and edge bits); rx_logic's checker counts seven or
       more zeros in a row as errors and drops sync.
     - PENDING_S3
   * - S4
     - Data stops before idle is commanded: the loop unlocks and the warm sweep moves intg before the
       idle request arrives, so the stored code is the sweep's, not the lock's.
     - Serious
     - On unlock the frozen intg and band are stored before the warm sweep; idle is accepted from ACQ
       and FAIL without overwriting the stored code.
     - PENDING_S4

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
     - PENDING_C1
   * - C2
     - The double rate is reachable at ff and grows with C1's fix.
     - Serious
     - S1 in rx_logic; the model counts a lock only at the right frequency.
     - PENDING_C2
   * - C3
     - Supply pushing ≈ 0.5 % per 10 mV at ff −40 °C.
     - Margin
     - The model states it, and JTOL's assumptions name the supply noise taken.
     - PENDING_C3
   * - C4
     - The sampler's kickback bench drove through 250 Ω; the CTLE's load is 520 Ω.
     - Margin
     - 520 Ω, a second sampler on the opposite phase, budget as the differential kick at its
       decision; clk→q budget of half a period at the corner's top less the retiming setup.
     - PENDING_C4
   * - C5
     - CTLE decks forced a 1.2 V common mode and an ideal 100 µA bias, and loaded stage 2 with gate
       capacitors.
     - Margin
     - ctle_eye through the channel, rx_term and bias_gen, with the four clocked samplers as load.
     - PENDING_C5
   * - C6
     - `mult` missing on multi-device transistors; wire caps to node 0 in sa_latch and clk_div.
     - Margin
     - `mult` on every multi-device transistor; wire caps to vss.
     - PENDING_C6
   * - L1
     - The lane judged d only: an edge path stuck or swapped left errors at 0.
     - Serious for coverage
     - Edge errors (e[i] ≠ d[i] where d[i] = d[i+1]) count into the lane's errors.
     - PENDING_L1
   * - L2
     - The ring started from an unstable operating point, and the alignment was carried from another
       run unchecked.
     - Margin
     - en_dco low through the operating point, released by an edge; the judged run prints its own
       sampling offset and fails above 0.05 UI.
     - PENDING_L2
   * - L3
     - The driver's 150 ps edge was 0 to 100 % (≈ 90 ps from 20 to 80 %).
     - Margin
     - 150 ps from 20 to 80 %.
     - PENDING_L3
   * - N1
     - The lane as a new user met it: buffered progress, a good run ending on "Error 1 (ignored)",
       the CPU stated twice and low, rate and channel not settable.
     - Margin
     - Flushed progress, `--at rate_gbps=`, `--at channel=`, the results' place printed.
     - PENDING_N1
   * - X1
     - Crossed corners (slow and cold, fast and hot at low supply, passives against transistors) were
       never run on the blocks.
     - Margin
     - Each block's shortest bench once at those crossings, outside CI (doc/crossed_corners.rst).
     - PENDING_X1
