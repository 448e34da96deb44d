# rx_logic: register map and rules, word by word

This page and the RTL in rtl/ say the same thing; where they differ, the RTL is what runs and this
page is wrong and is mended to match it. It is written so that the loop can be ported bit for bit
(model/loop.py). Names in `CAPS` are localparams of rtl/rx_pkg.sv; model/registers.py reads them
from there (DEFAULTS, ADDRESS, CONSTANT).

## Modules

| file | module | clock, reset | latency |
|---|---|---|---|
| rx_pkg.sv | package rx_pkg | widths, constants, defaults, register numbers, state codes | |
| rx_logic.sv | rx_logic (top) | clk_word and pclk, asynchronous; rst_n (clk_word domain), presetn (both domains) | word complete to the launch of band and fine: 1.5 words (falling edge); the DAC a quarter word later |
| rx_deser.sv | 1:2 | clk_word, both edges; rst_n | word complete at the rising edge (bits 0-7 at the falling edge before) |
| rx_detect.sv | detector and sum | clk_word, both edges: S0 (lo half, c_lo's one-hot) falling, S1 (hi half, c, c_hi's one-hot) rising; rst_n | c 1 word after the word is complete |
| rx_loop.sv | the launch (S2), the integral's step (S3), PI filter (S4), bands, lock, unlock, stored code, warm start, the schedule's and warm codes' pipelines | clk_word, both edges; rst_n | launch 0.5 word after S1; intg 2 words after S1 |
| rx_add.sv | parallel-prefix (Kogge-Stone) adder, its levels kept nets (abc otherwise folds it into a ripple of maj3 cells) | none | none |
| rx_prbs7.sv | PRBS7 checker | clk_word rising; rst_n | 3 words (`PRBS_LATENCY`): error bits, their sum, then the count |
| rx_seq.sv | wake sequencer | pclk rising; presetn | 1 pclk |
| rx_apb.sv | APB registers | pclk rising; presetn | writes at the access phase's edge; reads combinational |
| rx_snap.sv | request/acknowledge snapshot of a multi-bit value | source and destination clocks | 3 + 3 cycles a round |
| rx_sync2.sv | two-flop synchroniser for a level | receiving clock | 2 cycles |
| rx_rst_sync.sv | reset synchroniser: asynchronous assert, release after 2 edges | its domain's clock | 2 cycles |

Every reset is asynchronous and active low. presetn resets both domains: pclk's synchroniser
takes presetn, clk_word's takes rst_n && presetn (each rx_rst_sync asserts at once and releases
after two edges of its own clock); while clk_word does not run (DCO off) its domain stays reset
once rst_n or presetn has been low. Reset values: sequencer OFF with every enable low; loop mode HOLD, band 3, intg = 1023·2^10
(fine 1023: the cold start code); stored code invalid; PRBS count 0; registers at their defaults.

## Ports

clk_word, rst_n, d_in[7:0], e_in[7:0]; band[1:0], fine[9:0], boost[2:0], en_bias, en_rx, en_fast,
en_dco; pclk, presetn, psel, penable, pwrite, paddr[5:0], pwdata[15:0], prdata[15:0], pready;
rx_data[15:0], locked, fail. boost, en_* and fail come from pclk flops; band, fine, locked and
rx_data from clk_word flops.

## Register map (APB, 16-bit registers, paddr = register number)

paddr is the register's number (not a byte address). pready is always 1 (no wait states); there is
no pslverr. Unmapped numbers read 0 and ignore writes; read-only registers ignore writes. A write
takes effect at the rising pclk edge with psel, penable and pwrite high.

| paddr | name | bits | default | access |
|---|---|---|---|---|
| 0 | CTRL | [0] enable, [1] warm, [2] idle request, [3] wake request, [4] PRBS clear (write 1) | 0 | [1:0] RW; [2], [3]: writing 1 sets the request (and clears the other one), it reads 1 while pending and clears when the sequencer takes it (or in OFF); [4] reads 0 |
| 1 | BOOST | [2:0] CTLE boost code, to the boost port | 5 | RW |
| 2 | R | [3:0] r (r_near): virtual earlies a word while unlocked and the reach is near (REACH 1 or 2), and always when R_FAR = 0; scaled by the last window's transitions | 4 | RW |
| 3 | GAIN_A | [3:0] ki, [7:4] kp, acquisition | ki 7, kp 11 | RW |
| 4 | GAIN_T | [3:0] ki, [7:4] kp, tracking (TRACK, and CONFIRM after its first window) | ki 6, kp 10 | RW |
| 5 | KW | [3:0] kw: a window is 2^kw words (above 10 taken as 10) | 6 | RW |
| 6 | N | [3:0] N windows (0 taken as 1) | 2 | RW |
| 7 | T | [15:0] lock: \|Σc\| ≤ T over a window | 96 | RW |
| 8 | T_U | [15:0] unlock: \|Σc\| > T_u over a window | 192 | RW |
| 9 | S | [9:0] band step in fine codes | 768 | RW |
| 10 | M | [9:0] reload margin | 48 | RW |
| 11 | L | [9:0] low-water mark | 128 | RW |
| 12 | B0 | [12:0] the DCO's base current in fine LSBs (warm offset, gain schedule) | 1344 | RW |
| 13 | T_START | [15:0] cold START wait in ticks of `TICK_PCLK` = 16 pclk (320 ns) | 400 (128.0 µs) | RW |
| 14 | T_ACQ | [15:0] ACQ time-out in ticks | 320 (102.4 µs) | RW |
| 15 | T_WARM | [15:0] warm START wait in ticks | 2 (640 ns) | RW |
| 16 | STORED | [9:0] stored fine code (STORE from TRACK: the mean of intg's code over TRACK's last two complete windows, rounded half up, or intg's code before two; an unlock: cp2's code), [11:10] stored band, [15] valid | 0 | RO |
| 17 | STATUS | [2:0] sequencer state, [3] locked, [4] fail, [5] PRBS sync, [8:6] loop mode, [9] STORE or STOP timed out (sticky) | | RO |
| 18 | CODE | [9:0] intg's fine code, [11:10] band | | RO |
| 19 | PRBS | [15:0] PRBS7 error count, saturating | 0 | RO |
| 20 | GX | [3:0] gain schedule exponent gx (0: no schedule), [4] gains times 3/4 | 27 (gx 11, times 3/4) | RW |
| 21 | GAIN_C | [3:0] ki, [7:4] kp, confirmation (CONFIRM's first window) | ki 7, kp 11 | RW |
| 22 | R_FAR | [3:0] r_far: the sweep's bias while the reach is not near (REACH 0 or 3), not scaled (0: R's, one rate) | 8 | RW |

A time register of 0 is taken as 1 tick. STORED, STATUS[3], STATUS[5], STATUS[8:6], CODE and
PRBS are the clk_word domain's values through the status snapshot (a few words and pclk cycles
old); STATUS[2:0], [4] and [9] are the sequencer's own; STATUS[3] is the snapshot's locked and
en_dco (low at once when the DCO's enable falls). Sequencer states: OFF 0, START 1, ACQ 2,
TRACK 3, STORE 4, IDLE 5, FAIL 6, STOP 7. Loop modes: HOLD 0, ACQ 1, CONFIRM 2, TRACK 3, WAIT 4.

## Crossings

- pclk to clk_word, levels through rx_sync2: start (sequencer in START), warm (this start is warm),
  run (sequencer in ACQ, TRACK, STORE or STOP), store_req (sequencer in STORE or STOP), and the PRBS clear toggle
  (a clear pulse at each change).
- clk_word to pclk, levels through rx_sync2: locked, waiting (loop mode WAIT), store_ack.
- The configuration (r, r_far, the gain sets, kw, N, T, T_u, S, M, L, B0, GX) crosses into clk_word by a
  repeating snapshot (rx_snap); the loop uses the last copy, reset to the defaults. The status
  (mode, locked, band, code, stored band, fine and valid, PRBS count and sync) crosses out by
  another.
- boost, t_start, t_acq and t_warm stay in pclk.

## The clk_word pipeline

Word W_k completes in rx_deser's word register at rising edge k; its bits 0-7 were taken at falling
edge k − ½. By the project's convention (model/loop.py, the lane) the word's last bit is sampled half a
word before edge k. Each register takes its new value from the values all registers held before its
edge; model/loop.py holds the same stages and delays (_logic_fall, _logic_rise; the kick's terms in
the model's form B, c_lo·u, c_hi where the RTL holds the 33 candidates and the halves' one-hots) and
tests/test_loop_rtl.py replays the model's words into the RTL and compares every word.

| stage | edge | registered | from | routed worst slack, ss | routed worst slack, ff |
|---|---|---|---|---|---|
| deser lo | falling k − ½ | d_lo, e_lo: W_k's bits 0-7 | d_in, e_in | below the table | below the table |
| deser word | rising k | d_word, e_word: W_k (rx_data) | d_in, d_lo, e_lo | below the table | below the table |
| copies | falling k − ½ | W_(k−1)'s d[8..15], e[15] | the word register | below the table | below the table |
| S0 | falling k + ½ | lo half of W_k, both detectors: c_lo − r_w (ABPD), c_lo (IAPD); c_lo's one-hot (17) for the mode's detector; transitions, odd runs, edge errors of bits 0-7 | d_lo, e_lo, the copies; r_w (falling copy) as after rising k − 1; the mode as after rising k picks the one-hot's detector (the last gate) | below the table | below the table |
| S1 | rising k + 1 | c = c_lo − r_w + c_hi (6 bits: S0's term and the hi half's two sums of four as a carry-save row and one adder), c_hi's one-hot (17), n_trans, n_odd, n_eerr (likewise) | the word register (bits 8-15, d[6..7], e[7]), S0; mode as after rising k picks the detector | below the table | below the table |
| kick's candidates | falling k + ½ | K_m = sat(((intg ≫ 6) − R + m·u) ≫ 4) for m = −16..16 (33 codes), intg's code, band, kick enable | the falling copies made at falling k − ½ of intg, band, kick, R and u, 3u, ..., 15u (as after rising k − 1): a carry-save row and one adder each | below the table | below the table |
| S2 (launch) | falling k + 1½ | fine = K_(c_lo + c_hi), or intg's code; band | the candidates and S0's one-hot of c_lo (falling k + ½: taken to binary, 17 rows picked by a five-stage shifter, a full word), c_hi's one-hot (rising k + 1: one row picked, half a word) | below the table | below the table |
| DAC | ckd4 rising k + 1¾ | dac_reg, the DAC code's retiming register beside idac10 (outside rx_logic, cells/dac_reg.spice) | band, fine | | |
| S3 | rising k + 2 | I = c·ui (radix 8 on c: two multiples of ui, one add); the upper parts (bits 10 and up) of I + K·2^10 for K in {−S1_DROP, S + M, S + M − S1_DROP, −L, −L − S1_DROP, S − STEP_LESS, S − STEP_LESS − S1_DROP} (STEP_LESS_21 in place of STEP_LESS while band is 2: S4 acts on the band S3 saw) | S1's c; ui's multiples; the constants (registered), band | below the table | below the table |
| S4 | rising k + 3 | intg, band, mode, kick enable, run, REACH and its base, the retry's mark, ODD_LAST, RETRY_USED, stored, since | intg + I + K for K in {0, −S1_DROP, S + M, S + M − S1_DROP, −L, −L − S1_DROP, S − STEP_LESS, S − STEP_LESS − S1_DROP}·2^10 side by side (intg's upper part + S3's, each formed for a carry in of 0 and 1 beside the low 10 bits' adder, whose carry picks one), picked by sign bits, the mode and the registered verdict; the loads' codes from registers | below the table | below the table |
| windows | rising | sums of c, transitions, odd runs, edge errors, hits (c ≥ 0 formed in ACQ: AHIT); the totals at the window's last word (WT_HIT beside Σc) | S1's registers, C_ACQ | below the table | below the table |
| stored code's mean | rising | the window's sum of intg's code (SM_ACC, 20 bits); at its last word the window's sum (SM_W1), the last two windows' sum (SM_PAIR, 21 bits: a carry-save row of SM_W1, SM_ACC and the code, one adder), its band (SM_B1) and the count of TRACK's windows of that band (SM_N, to 2); at STORE the mean ((SM_PAIR ≫ kw') + 1) ≫ 1 (an 11-bit increment) | intg's code, band, mode, the window's count; off intg's path | | |
| verdict | rising (a window's totals + 1) | sum_ok, sum_bad, dens_ok, odd_ok, eerr_ok, eerr_lock, eerr_track | the totals, T, T_u | below the table | below the table |
| restart | rising (S4's + 1) | the window, its count q and both checkpoints restart; a verdict in flight dropped | S4's restart, registered | below the table | below the table |
| bias | rising, two stages | ta = transitions a word in eighths, then r_w | the last window's transitions; R, R_FAR, the dwell flag (REACH ∈ {1, 2}) | below the table | below the table |
| schedule G1..G6 | rising, six stages | G1 xl = band·S + code + B0; G2 its leading one p, mantissa m, Δ(xl); G3 the warm code and floors (xl − Δ, xl − 2Δ) of that code, the shifts and mantissa for the gain set's ki, kp (G1: the mode, or TRACK's set in CONFIRM after its first window); G4 the units u, ui; G5 R's bias, 3u, 5u, 7u, 3ui, 5ui, 7ui; G6 R = r·u, the multiples copied | band, intg, mode, q, the restart flag as after the last edge; the registers | below the table | below the table |
| stored code's warm unit | rising, three stages | x, Δ, warm(stored) and floor(stored), with a count to 3 since stored changed | stored band, fine | below the table | below the table |
| CP1's warm unit | rising | a 3-edge delay of cp1's loads; at its end the warm codes' third stage (warm(cp1), x − 2Δ) held | G3 | below the table | below the table |

Each stage's worst setup slack (ns; routed runs of flow/rx_logic.sh on four threads, 5 % derate,
6.4 ns). At fb02b59 (abc's mapping held to 2.0 ns, flow/abc_speed.script; the kick's rows picked by a
shifter; CONFIRM's first-window bias; `RX_RTL_REV=HEAD NUM_CORES=4 flow/rx_logic.sh`, 26.2 wall
minutes), ss_100C_1v60 / ff_n40C_1v95: the kick's candidates (kc) −1.41 / +3.81; S2's launch (fine)
−1.38 / +1.67; S3 (I + K, s3_ik) −1.29 / +3.75; S4 (reach_wf; intg_f at ff) −1.28 / +2.10; the
restart −1.26 / +3.88; the schedule (G1 xl) −1.10 / +3.89; S1 (c) −1.01 / +1.83; S0 (c_lo's
one-hot) −0.96 / +1.80; the windows (q) −0.93 / +3.99; the bias (r_w) −0.88 / +4.03; the verdicts
(eerr) −0.78 / +4.11; the deserialiser −0.57 / +0.55; the stored code's warm unit −0.23 / +4.17; the
PRBS checker −0.13 / +4.28; CONFIRM's bias count (rwc, cb1) +1.19 / +4.76; worst −1.4046 / +0.549,
hold +0.345 / +0.097, 0 route and 0 antenna violations (OpenSTA on the routed block with its
extracted parasitics, endpoints grouped by register name; the grouping script is not committed).
The repair works on the worst endpoint alone, so the groups sit within 0.5 ns of each other. In CI at 653bc50 (routed, the flow's settings for CI's time: setup repaired on the worst endpoint
at each step), ss_100C_1v60 / ff_n40C_1v95: S4 (intg) −4.93 / +2.82; S3 (I + K, s3_ik) −4.72 / +2.93;
the kick's candidates (kc) −4.70 / +2.00; the verdicts (sum_ok) −4.61 / +3.30; the schedule (G3)
−4.28 / +3.01; the stored code's warm unit −4.21 / +2.98; the windows (Σc) −4.02 / +3.35; S1 (c)
−2.51 / +1.62; the bias (r_w) −2.45 / +3.73; S0 −1.86 / +1.85; S2's launch (fine, band) −1.55 / +0.70;
the deserialiser −0.52 / +0.57; CP1's unit +1.57 / +4.82; hold +0.467 / +0.116, 0 route and 0 antenna
violations (OpenSTA on the routed block with its extracted parasitics, endpoints grouped by register
name; the grouping script is not committed). At dfb753a (the first pipeline), routed, ss_100C_1v60: the launch S2 (S0's lo-half terms
and the kick's base into the falling-edge fine) −3.92; S3 (c → I) −2.54; S0 (d_lo/e_lo → the lo
sums) −2.42; windows (c → the sums) −2.3; the schedule (band → xl) −2.20; verdicts (window totals →
sum_ok) −2.10; the warm unit −2.00; S4 (intg → intg) −1.77; ff_n40C_1v95 met at every stage
(worst +0.755), hold +0.298 (ss) and +0.103 (ff), 0 route and 0 antenna violations. At 7596069
(the kick's candidates a word ahead, S3's upper parts, S4 carry-select, prefix levels kept as
nets), after global routing's repair at ss: −1.49 (S1's c). At afc127f (levels not kept), in CI
after global routing's repair at ss: −4.95 (the verdict sum_ok), post-CTS −4.82; its routed
figures are CI's flow report. Estimates per stage at ss without wires (Yosys and abc, OpenROAD's
repair, levels kept): S4 −0.99, S3 −0.90, S1 −0.78, S0 −0.77, the bias −0.40, the schedule −0.29,
the candidates −0.07, S2, the windows, the verdicts and the warm unit ≥ 0.

End to end: the kick of W_k reaches the DCO at the DAC's register, ckd4 rising k + 1¾: 2.25 words
after W_k's last bit (at most 2.5: doc/interfaces.md). The model applies a new code from that instant:
the first two of the four DCO periods of the half word after the falling launch run at the old code,
the last two at the new one (Link._half_word takes the code per pair of periods). The integral step
of W_k enters intg at rising k + 3 (1.5 words after the kick's launch) and reaches the DCO with the
kick launched at falling k + 4½ (the candidates take intg as it was one word before the launch's
word, so that the final stage holds only their pick): 5.25 words after the last bit. The
gain schedule's units are those of the code as it was five to six words before (G1 takes band and
intg as after the last edge); the warm codes' third stage those of the code three to four words
before (the hint's base, the retry's mark, CONFIRM's return). A window's verdict acts two edges
after the edge that adds its last word (its totals at that edge, the verdict at the next). rx_prbs7
is three words behind rx_data (`PRBS_LATENCY`).

The falling edge launches band and fine: both come from falling-edge registers (band from a falling
copy of the loop's band as after the same rising edge as B's intg), so both change together; the
DAC code's retiming register (dac_reg) takes them a quarter word later. The loop's own band (S4's) is what CODE
reports.

## Detector and sum (rx_detect)

For i = 0..15 the triple is (e[i−1], d[i], e[i]) with e[−1] the previous word's e[15]. Table I of
the cited paper, {early, late}:

| e[i−1] d[i] e[i] | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| IAPD | 0,0 | 0,1 | 0,0 | 1,0 | 1,0 | 0,0 | 0,1 | 0,0 |
| ABPD | 0,0 | 0,1 | 1,0 | 1,0 | 1,0 | 1,0 | 0,1 | 0,0 |

nE, nL: the numbers of earlies and lates. S0 sums bits 0-7, S1 bits 8-15, each half for both
detectors; the mode as after rising edge k (the one the loop holds between edges k and k + 1) picks
ABPD with r_w (ACQ) or IAPD with no bias for word k in both halves. c = nL − nE − (ACQ ? r_w : 0),
6-bit two's complement (−31..16); r_w as after rising edge k − 1 (S0 takes its falling copy). The
kick takes nL − nE (no r_w) as c_lo + c_hi, each half as a one-hot.

Per-word counts (d[−8..−1] the previous word's d[8..15]):
- n_trans = #{i = 0..15 : d[i] ≠ d[i−1]}.
- n_odd = #{j = −1..14 : d[j] ≠ d[j+1] and the run of equal bits ending at d[j] is 1, 3, 5 or 7
  long} (the run counted back over at most eight bits: a run of eight or more does not count). At
  twice the rate each bit is sampled twice, so every run has an even length and n_odd is 0; PRBS7,
  PRBS31 and 8b/10b data have runs of one and three bits.
- n_eerr = #{j = −1..14 : d[j] = d[j+1] and e[j] ≠ d[j]} (edge errors: an edge between two equal
  bits that disagrees with them).

## The loop (rx_loop), at each rising edge

intg is 21-bit two's complement; its code is intg[19:10], the fraction intg[9:0]. X_TOP = 1023·2^10
(fine 1023, fraction 0); INTG_MAX = 2^20 − 1. The arithmetic below is exact in 23 bits.

Window: the loop counts words in a window (wcnt) and sums S1's registered c, n_trans, n_odd and
n_eerr over it. The edge where wcnt ≥ 2^kw' − 1 (kw' = min(kw, 10)) adds the window's last word and
registers its totals (Σc, trans, odd, eerr); the next edge registers its verdict; S4 acts on it at
the edge after that. With bits = 16·2^kw':
- dens_ok: 4·trans ≥ bits and 4·trans ≤ 3·bits (25 % to 75 %).
- odd_ok: odd ≥ `ODD_PER_WORD`·2^kw' (`ODD_PER_WORD` = 2: on average two odd-length runs a word;
  twice the rate none).
- eerr_ok: eerr ≤ bits/8.
- eerr_lock: eerr ≤ bits/512 (`EERR_LOCK_SHIFT` = 9: 2 in a window of 64 words), CONFIRM's only.
- eerr_track: eerr ≤ bits/2048 (`EERR_TRACK_SHIFT` = 11: none in a window of 64 words, 1 in 128),
  TRACK's only (a slip, R8).
- sum_ok: |Σc| ≤ T; sum_bad: |Σc| > T_u. data_ok = dens_ok and eerr_ok. good = sum_ok and dens_ok
  and odd_ok.

A restart (any mode change, start load, band step, wrap, reach reload, retry, CONFIRM's return,
TRACK's unlock) is registered; at the next edge the window, its sums, q and both checkpoints restart
from (band, intg) as the restart left them, that edge's word is not counted (S1 took it in the old
mode) and a verdict in flight is dropped (S4 does not act on it). In HOLD the window stays at zero.

warm(b, f): x = b·S + f + B0; Δ = (x·11 + 255) ≫ 8 = ⌈11x/256⌉ (`WARM_MUL`, `WARM_ADD`,
`WARM_SHIFT`: 4.3 % of the DCO's current); f' = f + Δ; if f' > 1023: if b < 3 then b ← b + 1,
f' ← f' − S + M clamped to 0..1023, else f' ← 1023. Result: band b, intg = f'·2^10 (fraction 0).
floor(b, f) = x − Δ, in the units of the gain schedule's xl (band·S + code + B0): the warm sweep's
reach. On every typed law (doc/interfaces.md's table, nine corners and temperatures) warm(b, f) is
at least 2.21 % above (b, f) in frequency where band 3's top does not clip it (worst: ff 125 °C,
band 3 code 819), and the floor at least 2.33 % below (tests/test_rtl_registers.py); ⌈x/32⌉ gave
1.61 % there. Δ was ⌈0.02·x⌉ until commit d691ba2 and ⌈x/32⌉ until this revision.

Sweep bias: near (the reach in state 1 or 2, as registered after the last edge) or R_FAR = 0:
r_w = min(15, (R·ta + 63) ≫ 6) = min(15, ⌈R·ta/64⌉); else r_w = R_FAR (r_far, not scaled).
ta = (trans·8) ≫ kw' is the last window's transitions a word in eighths (64 for 8 a word: PRBS7's),
set to 8 a word at a start load until a window has counted; r_w follows ta two edges later. A line with fewer transitions a word (near the
rate a scrambled line has about as many as PRBS7; far above it the DCO samples each bit more than
once) gets a smaller bias.

The controls are taken in this order; the first that applies is the edge's action:

1. start: load the start code: warm and stored valid: (band, intg) = warm(stored) from the stored
   code's unit, REACH 3 (armed, r_far until a dwell) with base = stored, floor(stored) and warm
   code warm(stored); else band 3, intg = X_TOP (cold), REACH 0. Mode HOLD, armed set; the mark
   (MARK_V, MARK_BEST) and RETRY_USED cleared, ODD_LAST set; ta nominal.
2. not run: mode HOLD; intg and band held.
3. store_req and not store_ack: if mode is TRACK, stored ← (band, m), valid, with m the mean of
   intg's code over TRACK's last two complete windows, rounded half up, when two windows of this
   band have completed in TRACK since its last restart (SM_N = 2 and SM_B1 = band), else intg's
   code. Mode HOLD; store_ack set. (store_ack clears at any edge where store_req is low.)
   The windows are the lock detector's (2^kw' words, restarted with it): each edge that adds a word
   to the window adds intg's code as it was before the edge (the code CODE reads), so a window
   entered at TRACK's restart (the edge after the one that entered TRACK, which counts no word)
   holds the codes of the 2^kw' rows after that entry's row. At a window's last word SM_W1 ← its
   sum, SM_PAIR ← SM_W1 + its sum, SM_B1 ← band and SM_N ← 2 if SM_N ≠ 0 and SM_B1 = band, else 1
   (0 outside TRACK); SM_N ← 0 at a restart, in HOLD and at any edge outside TRACK. m =
   ((SM_PAIR ≫ kw') + 1) ≫ 1 = ⌊(SM_PAIR + 2^kw') / 2^(kw'+1)⌋, at most 1023. The mean of two
   windows holds the stored code near the middle of TRACK's wander, not at one draw of it
   (doc/failures.md, the stored code's note).
4. mode HOLD: if armed and not store_req: mode ACQ, armed cleared. Else nothing.
5. mode WAIT: a verdict with data_ok, the stored code's unit valid (three edges since stored
   changed): (band, intg) = warm(stored), mode ACQ, REACH 3 with base = stored, floor(stored) and
   warm code warm(stored); the mark and RETRY_USED cleared. Else held.
6. mode ACQ, CONFIRM or TRACK: the PI filter, x = intg + I (S3's step of the word that S1 held an
   edge earlier). ki, kp: GAIN_A in ACQ, GAIN_C in CONFIRM's first window, GAIN_T in its later windows
   and in TRACK (the schedule's gain set: G1 takes TRACK's for CONFIRM with q ≠ 0, except at the edge
   after a restart, where q still holds ACQ's count). Through CONFIRM's first window the loop counts
   `CNF_BIAS` (3) virtual earlies a word, times the last window's transitions a word over 8 (rounded
   up, at most 3), as r_w is scaled in ACQ: in S3's step (I − b·ui), in S4's candidates, in the window
   sums (Σc − b a word) and in the kick's base (R = b·u through the schedule); none from the first
   window's verdict on. It is larger than the push of the kick's 3.25-word lag at GAIN_C (2.22 a
   word), so no point above the rate holds CONFIRM (R5's stall above the rate, doc/failures.md).
   - ACQ:
     The capture's state: REACH (0 off, 1 first pass near, 2 retry near, 3 armed: r_far until the
     dwell), its base, floor and warm code; run; ODD_LAST (the last ACQ verdict's odd_ok); the mark
     (MARK_V, MARK_B/F, MARK_BEST, warm(mark) and x_m − 2Δ(x_m)); RETRY_USED. A word's hit: S1's c ≥ 0
     and c formed with the ABPD (C_ACQ, registered beside c: ACQ picked the detector). AHIT counts a
     window's hits beside its Σc (cleared with it; 11 bits, up to 2^`KW_MAX` words); WT_HIT is the window's total, registered with
     its Σc. Every rule reads the state as registered before the edge; in this order:
     1. the mark: a verdict, REACH 0, odd_ok, WT_HIT ≥ 2 and WT_HIT > MARK_BEST: MARK_V set,
        MARK_BEST ← WT_HIT, the mark ← cp1 (the window's start), with cp1's warm code and floor
        x − 2Δ from CP1's unit (the warm codes' third stage three edges after cp1 was taken, held
        from then on: valid at every verdict for kw ≥ 2). At every verdict ODD_LAST ← odd_ok.
     2. a verdict with sum_ok, dens_ok and not odd_ok (S1): x ← x − S1_DROP·2^10 (`S1_DROP` = 64
        codes). x > INTG_MAX: x ← INTG_MAX (no step up).
     3. band > 0 and x < L·2^10: band − 1; REACH ≠ 0 (a warm sweep, a reach or its retry): x ← x +
        (S − `STEP_LESS`)·2^10 (16), or (S − `STEP_LESS_21`)·2^10 (32) from band 2, no M, REACH
        kept; REACH 0 (the cold sweep): x ← x + (S + M)·2^10. The DCO's band step is worth fewer
        fine codes in frequency than S (S = 768 is exact in current only): where the rate is in
        range, 731 to 746 codes for the steps from band 3 and from band 1 and 719 to 730 for the step
        from band 2, whose both band bits switch (the nine typed laws and the model bench's measured
        tt, ss and ff laws at dcdf85b). So the step lands at or just above the frequency the sweep
        left, the least that is never below it; S + M is the cold sweep's reload with its margin.
        The constant is the one S3 added for the band it saw, an edge before S4's step.
     4. else band = 0 and x < 0, the pass ends: MARK_V and not RETRY_USED: the retry:
        (band, intg) = warm(mark), REACH 2 with base = mark, floor x_m − 2Δ(x_m) and warm(mark),
        RETRY_USED set; else the wrap: band 3, x ← X_TOP, REACH 0, RETRY_USED cleared. Either way
        the mark is cleared (MARK_V, MARK_BEST 0); rule 5's 0 to d are skipped at this edge.
     5. run ← run + 1 (to 15) on a hit, else 0 (0 in any other mode); while REACH is 3 (armed, r_far) a
        word counts with c ≥ −`ARMED_SLACK` (3: lates − earlies ≥ r_far − 3) formed in ACQ. Then the
        first that applies (its loads override rule 3's step at the same edge):
        0. a verdict with not odd_ok and REACH 1 or 2 (twice the rate): REACH 0, run 0.
        a. REACH ≠ 0, at least one edge since the last load, and G1's xl (the code as it was two
           edges before) < the reach's floor: REACH 1 or 3: (band, intg) = the reach's warm code,
           REACH 2 (the retry at r_near); REACH 2: REACH 0 (on at r_far). run 0.
        b. REACH 0, MARK_V, at least one edge since the last load and G1's xl < x_m − 2Δ(x_m) (the
           mark's own reach, no dwell needed): (band, intg) = warm(mark), REACH 2 with base = mark,
           that floor and warm(mark); the mark cleared; run 0.
        c. REACH 3, run ≥ `HINT_RUN` (2) and ODD_LAST: REACH 1 (base and floor kept). (With c ≥ 0 at
           r_far 8 the dwell came 0.5 to 2 % above the rate, or below it, or never on PRBS31's sparse
           stretches; with c ≥ −3 it came 0.8 to 3.2 % above the rate in all 792 far sweeps of the
           model bench's warm cases over seeds 1 to 4, and the near sweep needs about 1.2 % of run-in
           to capture: doc/failures.md, "Model bench: warm relock on PRBS31 at ss above 10 µs with the
           pipelined loop".)
        d. REACH 0, run ≥ `HINT_RUN` and ODD_LAST: the hint: REACH 1 with base = the code the warm
           codes' third stage holds (three words before), its warm code and floor xl − `HINT_FLOOR_K`·Δ
           (`HINT_FLOOR_K` = 2; the warm start's and CONFIRM's floors stay 1 Δ).
        The dwell flag (r_near) after the edge is REACH ∈ {1, 2}. CONFIRM's return to ACQ leaves the
        reach as it is.
     6. a verdict: good: q ← q + 1, and q ≥ N' (N' = max(N, 1)) switches to CONFIRM unless 3, 4 or 5
        moved (band, intg) at this edge; not good: q ← 0.
   - CONFIRM and TRACK: x < 0: x ← 0, clamp hit; x > INTG_MAX: x ← INTG_MAX, clamp hit. No band step
     or wrap (R9).
     - CONFIRM: clamp hit, or a verdict that is not good or not eerr_lock: (band, intg) = the warm
       code the warm codes' third stage holds (of the code three to four words before), mode ACQ
       (R5). Else a verdict: q ← q + 1, and q ≥ N' switches to TRACK.
     - TRACK (unlock rules, R8): clamp hit, or a verdict with not data_ok, sum_bad or not
       eerr_track: stored ← (cp2 band, cp2 intg's code), valid (S4); (band, intg) = cp2 and mode
       WAIT: the code is held until a window has data, and WAIT then starts the warm sweep from
       stored + Δ.
7. locked = (mode after the edge = TRACK). The kick's enable = a PI mode after the edge and no load
   (start, WAIT's load, wrap, retry, reach reload, CONFIRM's return, TRACK's unlock) at the edge.

The kick (S2): fine = sat(⌊(B + c_lo·u + c_hi·u) / 2^4⌋) to 0..1023, B = ⌊intg / 2^6⌋ − R (the RTL
forms the 33 codes for c_lo + c_hi = −16..16 a word ahead and picks one by the halves' one-hots), with u
= min(⌊g_p·2^(sh_p − 6)⌋, `KICK_UNIT_MAX`) the kick's unit in 2^−4 code (g_p, sh_p the schedule's
mantissa and shift for kp) and R = r_w·u (r_w in ACQ, else 0): the kick is c·u with c's r, as
(c·g_p)·2^(sh_p − 10) codes was before, exact at the default gains (sh_p ≥ 6). When the kick's
enable (as after the rising edge before B's) is low fine is intg's code. The integral's step: I =
c·ui, ui = min(⌊g_i·2^sh_i⌋, `INTG_UNIT_MAX`) in 2^−10 code.

Checkpoints: cp1 holds (band, intg) at the last verdict and cp2 the one before; at a verdict cp2 ←
cp1 and cp1 ← (band, intg) as before that edge. A restart resets both (above). A band step restarts
the window since commit d691ba2: before it, a loop captured at band 2 code 133 (just above L) at ss
stepped on its integral's wander to band 1 code 944, 1.7 % above the rate, in the middle of a window
whose good sums were counted; the window's end gave q = N, CONFIRM (IAPD, r = 0) saw no edge errors
above the rate and |Σc| within T, and the loop locked 1.74 % off (doc/failures.md). So an unlock
returns the code of one to two windows before the failing verdict, before whatever ran the DCO away
(R8: code held).

Cold start: band 3, code 1023. Sweep rate in ACQ with no detector imbalance: s = r_w·2^(ki−10)·G
codes a word, G the gain schedule's factor below (R7).

## Gain schedule

The loop's dynamics are in relative frequency; its arithmetic is in codes. dco_core's frequency
goes about as its current, and its current in fine LSBs is xl = band·S + code + B0 (B0 the base
current, 1344 LSBs since the DCO's re-centre, doc/interfaces.md), so a fine code moves the
frequency by about α/xl with α = 0.60 to 0.78 on every law of doc/interfaces.md's table (the law
is slightly compressive). At 562.5 to 687.5 MHz the step is 160 to 250 ppm a code at ss, 270 to
380 at tt and 400 to 540 at ff −40 °C: a loop with gains in codes has 2.4 times the gain at ff
that it has at ss, and no one set of gains captured at every corner (doc/loop_defaults.rst). The
schedule multiplies c by xl, so that δ·G = α/X_REF, the same at every corner and rate:

  xl = band·S + intg's code + B0 (14 bits, the schedule's pipeline: G1, from band and intg as after the last edge);
  p = the position of xl's leading one, m = the two bits of xl below it (xl ≈ 2^p·(4 + m)/4,
  truncated: within −20 %..0 of xl);
  sched(c, k) = (c·(4 + m)·g3) shifted by k + p − 2 − gx', arithmetically (floor) when negative,
  the shift clamped to −`SH_NEG`..`SH_MAX` (−8..15); gx = GX[3:0], and with GX[4] set g3 = 3 and
  gx' = gx + 2 (times 3/4), else g3 = 1 and gx' = gx.

So G = (xl's three-bit value)·g3/(4·2^gx') ≈ xl/X_REF with X_REF = 2^gx (·4/3 with GX[4]): with the
default GX = 27, X_REF = 2731 and the loop's gains are those of a constant-step loop at
α/X_REF = 220 to 285 ppm a code (less up to 20 % for the truncation), sweep, integral and
proportional paths together (r is part of c). GX[3:0] = 0 switches the schedule off: c·2^k as before.

Why these numbers (model runs on the typed laws of doc/interfaces.md at tt, ss and ff, dev pulses,
bench latency, build/work/loop/, not committed; the runs that judge the defaults are in
doc/loop_defaults.rst): with the 1.5-word latency of the hardware (next paragraph) the loop
captures reliably only at about 120 to 290 ppm a code equivalent with (r, ki, kp) = (4, 8, 11):
gx 11 (340 ppm) wrapped in 1 to 4 of 72 to 78 cases a corner; gx 12 (170 ppm) captured everywhere
but swept the ff range in 56 µs; gx 11 with 3/4 wrapped in 1 of 684 cases over six more seeds
(tt 34.3, ss 25.6, ff 64.9 µs worst) against 2 of 684 for gx 12. Lower kp (10) or more r (5 to 8)
lost the capture at every δ: the proportional kick is what pulls in, the integral what limits
the sweep.

R7 in relative frequency: the sweep is r·2^(ki−10)·δ·G = α/X_REF·(4·2^−2) ≈ 175 to 285 ppm a word; the
widest range to sweep is ff's, band 3 code 1023 (1257 MHz) to 562.5 MHz, ln 2.24 = 0.80, about
3,000 to 4,600 words (28 to 40 µs at the words' mean length there) plus the band steps' reloads.
At ss, R7's own case (0.13 MHz a code), 562.5 MHz sits at band 1 code 600: G = 15/16, so s = 0.94
code a word there, below R5's 1 code; the budget still closes, since the schedule makes
the sweep faster than 1 code a word above it (G up to 2·3/4 at band 3's top): the model bench's R7
figures at 1.125 Gb/s are 32.5 (tt), 23.0 (ss) and 37.7 µs (ff) to the first qualified window, no
wrap (commit 8238603, doc/loop_defaults.rst). There is no margin for a missed capture: one costs a
wrap and a second sweep over the whole range (since d691ba2 a warm sweep reloads warm(stored) once
instead, and since 18d9c8a a cold sweep reloads once from its hint, where the phase dwelt). On the
extracted dco_core's laws the cold capture missed, with the hint, in 0 of 936 cases at tt, 1 of 1080
at ss and 5 of 792 at ff (seeds 1 to 24, doc/loop_defaults.rst); the ff misses show no dwell and
cost a wrap (64.9 to 74.7 µs). The model bench at 18d9c8a: cold_lock 33.8, 60.4 and 73.7 µs at tt,
ss and ff, each over 60 a single wrapped case. The capture rules above (REACH's four states, r_far until a dwell, the
mark's own reach and the pass's retry) replace that single hint; their defaults and figures:
doc/loop_defaults.rst.

Since the pipeline (The clk_word pipeline, above) the schedule is six registered stages beside the
loop, off every path of c; the paragraph below records the one-word loop it was first built in.
On clk_word's one-word path (−32.7 ns at ss in the estimate of doc/failures.md, "rx_logic: the loop's one-word path is far longer than the 6.4 ns clk_word at ss") the schedule adds, after c: c·(4 + m)
(two adds of 8 to 10 bits), its 3/4 (one more add) and a wider shift (26 bits, was 23). xl, its
leading one and the shift counts come from registered band and intg in parallel with the
detector, off c's path. The confirmation gains (GAIN_C) add a third input to the ki/kp select,
from the registered mode, also off c's path. The edge-error tests of CONFIRM (eerr_lock) and
TRACK (eerr_track) are compares beside eerr_ok's on the window's count. The hint (since 18d9c8a)
puts c's sign bit (and C_ACQ) into a 4-bit run counter and a compare with `HINT_RUN` before the reach's register enables, beside the window's sum;
the reach's floor compare and its reload take registered band, intg and base, off c's path. The
stock flow (flow/rx_logic.sh, routed, rtl/ as at a3289ca) reads a worst setup slack of −52.99 ns at
ss and −11.52 ns at ff on this path (band to fine); a pipelined loop that keeps the capture (2.5
words from a word's last bit to the DCO, two sweep rates) met ff and read −11.98 ns at ss, and was
not adopted (doc/failures.md, "no loop tried meets clk_word's 6.4 ns at ss"; doc/loop_defaults.rst).

Why these gains (logic bench runs, typed tt and ff laws, commit of this page): with r = 2, ki = 9
the ACQ sweep stalled 0.7 to 1.6 % above the rate (R5's case: the proportional and integral kicks,
acting one to two words late, make the slipping phase dwell in the late region, and the net lates
balance r), and the IAPD confirmation held the stall because the slip gives Σc ≈ 0. r = 4, ki = 8
(s = 1) with kp = 11 captured at every rate tried; kp = 10 and 12 missed the capture at some rates.
The gains are registers; model/loop.py's runs decide the defaults that meet the rows. Those runs
were on gains in codes, before the gain schedule; since it, ki and kp are in the schedule's units
(doc/loop_defaults.rst has the runs that chose GX 27 with (4, 8, 11), confirmation (7, 11) and
tracking (6, 11)). The confirmation has gains of its own since this round: tracking ki 6 halves
intg's wander in TRACK (the stored code, R6, S4), but in CONFIRM, just after the switch to IAPD with
r = 0, it failed more windows (warm relocks from ff's low codes up to 16 µs in the model, 12.8 and
20 µs in the logic bench's idle_phases_r10_slow); ki 7 there gives the first round's confirmation.

## PRBS7 checker (rx_prbs7)

Bits of rx_data in time order (bit 0 oldest), polynomial x^7 + x^6 + 1, self-synchronising: bit
b[n] is an error when the seven bits before it have been received and b[n] ≠ b[n−6] ⊕ b[n−7]
(the received bits are the predictor). A zero that makes seven or more zeros in a row is also an
error (S3: an all-zero stream satisfies the recursion; PRBS7 has at most six zeros in a row).
Count: 16-bit, saturating at 65535, the sum of a word's errors; a clear (CTRL[4]) zeroes it. sync:
low at any word with an error; high after `PRBS_SYNC_WORDS` = 2 clean words in a row. The sixteen
bits are judged side by side (no chain from bit to bit): bit i from the word and the previous
word's last seven bits, its zero run likewise. A word in rx_data after rising edge k has its
sixteen error bits registered at k+1, their sum at k+2, and it is counted into count and sync at
k+3 (`PRBS_LATENCY` = 3); a clear at an edge drops the word whose sum is registered then. All ones
give an error on every bit; a dead (constant) path never reads clean.

## Sequencer (rx_seq, pclk)

The time-out counter counts pclk: t ticks load t·16 − 1 and the state moves when it reads 0. At
each pclk edge, first that applies:
- STOP: as STORE (store_ack seen, then `STORE_SNAPS` = 2 status snapshots, or the time-out with
  STATUS[9] set), then OFF. Pending requests are cleared while enable is low.
- enable low: from ACQ, TRACK and STORE, where the loop may run: STOP (counter `STORE_TIMEOUT` − 1);
  from any other state: OFF (pending requests cleared).
- OFF: START (cold), t_start.
- START: at the time-out: ACQ, t_acq.
- ACQ: idle request: STORE (request taken), counter `STORE_TIMEOUT` − 1. Else locked: TRACK.
  Else at the time-out: FAIL. While waiting (loop mode WAIT: unlocked with no data) the counter
  holds.
- TRACK: idle request: STORE (request taken), counter `STORE_TIMEOUT` − 1 = 63 pclk. Else locked
  low (unlock): ACQ, t_acq.
- STORE: once store_ack has been seen, and after that `STORE_SNAPS` = 2 status snapshots have
  arrived (so STORED holds the stored code): IDLE. At the time-out instead: IDLE and STATUS[9] set.
- IDLE: wake request: START, warm when CTRL.warm (t_warm; the loop loads warm(stored) if the
  stored code is valid, else the cold code), cold otherwise (t_start).
- FAIL: idle request: STORE (request taken), counter `STORE_TIMEOUT` − 1.

Every idle passes STORE, and every stop with the loop running passes STOP: the loop freezes (mode
HOLD, so `locked` is low before the DCO stops) and writes the stored code only if its mode is
TRACK. rx_logic's `locked` is the loop's flag and en_dco, so it falls with the DCO's enable even
where no clk_word edge follows (presetn, a STOP that times out). After an unlock (mode WAIT or ACQ) or in FAIL
(HOLD) the code stored at the unlock stays (S4).

Enables (flops, from the new state): en_bias in every state but OFF; en_rx and en_dco in every
state but OFF and IDLE (so high in STOP); en_fast in a cold START only; fail in FAIL. The loop's
levels: start in START, warm as set at START's entry, run in ACQ, TRACK, STORE and STOP, store_req
in STORE and STOP.

warm_relock_us counts from the wake request: t_warm (640 ns) plus the warm sweep from stored + Δ
and 2N windows of qualification (S2). vcm and bias are held in IDLE (en_bias high, en_fast low), so
the DC blocks stay charged and a warm START does not wait t_start.

## What each review rule is, in this logic

| rule | where |
|---|---|
| P1 | c includes −r in ACQ; lock needs \|Σc\| ≤ T with r in, then again with r = 0 |
| R4 | rx_deser: falling edge bits 0-7, rising bits 8-15, bit 0 oldest; e[i] after d[i] |
| R5 | the kick 2.25 words from a word's last bit to the DCO (launched on clk_word falling 1.5 words after the word is complete, the DAC's register a quarter word later), the integral 1.5 words after the kick, in the model and the RTL alike; CONFIRM (IAPD, r = 0, N windows: the first at the confirmation gains, the others at the tracking gains; at most bits/512 edge errors a window) before locked, else ACQ from warm(band, code) |
| R6 | the stored and reported code is intg's, never out's (STORED: intg's code averaged over TRACK's last two windows) |
| R7 | s = r_w·2^(ki−10)·G codes a word (r_w: R_FAR while the reach is not near, else R times the transitions a word over 8, rounded up), G the gain schedule's factor: 175 to 285 ppm a word at every corner (budget: Gain schedule) |
| R8 | TRACK unlocks on a clamp hit, \|Σc\| > T_u, density outside 25-75 %, edge errors above 1/8 of the bits (no data) or above bits/2048 (a slip: any in a 64-word window); the code returns to cp2 and waits (WAIT) for a window with data |
| R9 | no band step or wrap in CONFIRM and TRACK; steps at L in ACQ, each restarting the window and its count |
| R10 | STORE: store_req, store_ack, two status snapshots or 63 pclk, then IDLE |
| S1 | a window with fewer odd-length runs (1, 3, 5, 7 bits) than one a word is not good; in ACQ it drops intg by 64 codes |
| S2 | warm START waits t_warm only; en_bias held in IDLE; the warm sweep from stored + Δ (REACH 3, r_far until a dwell) reloads warm(stored) at r_near when it passes stored − Δ unlocked (the cold sweep likewise from its hint, floor 2Δ below); the window of most words c ≥ 0 marks the pass: the sweep reloads warm(mark) when it passes 2Δ below the mark with no hint, and a pass that ends unlocked with a mark retries once from warm(mark) at r_near |
| S3 | seven zeros in a row are errors; sync drops |
| S4 | the stored code is written at unlock (cp2) and in STORE only when the loop is in TRACK (the mean of the last two windows' codes, or intg's code before two); an idle from ACQ (after an unlock) or FAIL keeps it |

One rule added to R5's confirmation: a window in CONFIRM with more than bits/512 edge errors
fails. A phase that slips fast (the DCO 0.3 % or more off the rate: a slip of 0.05 UI a word and
more) turns through every phase within a window, so the IAPD's earlies and lates cancel and
|Σc| stays within T with r = 0: in the model, with the gains at zero and the code held 3.5 %, 1 %,
0.3 % and 0.1 % below and above the rate (tt law, build/work/loop/eerr2.py, not committed), every
window passed T and the loop reached TRACK. At a lock the edge sampler between two equal bits reads
them (0 edge errors in every window of the tt cold locks, long channel with 10 ps and short with
1 ps); slipping below the rate it reads 5 to 11 a window at −3.5 % and 0 to 6 at −1 %. The
logic bench's stall_14lsb_r5 with R5's gains (r 2, ki 8, kp 8) under the gain schedule
stalled 3.5 % below the rate and locked there (293 PRBS errors) before this rule. Above the rate
the slip gives no edge errors; there the sweep, not the lock detector, carries the loop on.

A second rule for R5: the tracking gains take over inside CONFIRM. At GAIN_C (ki 7, kp 11) the
confirmation's limit cycle swings intg 4 to 5 codes either side of the rate (at tt, band 1, a code
is 0.032 %); at GAIN_T (ki 6, kp 10) TRACK's stays within 3. When the gains switched at `locked`'s
rise, TRACK took over CONFIRM's phase and intg wherever the cycle had left them, and its slower loop
needed about 30 words to settle: in the model, from the logic bench's stall_14lsb_r5 start (tt typed
law, 1.25 Gb/s, short channel, 1 ps RJ, ACQ from band 1 code 190 + 14, the defaults), intg's code
was 4 codes (0.128 %) off the rate while `locked` was high in 15 of 48 seeds, at the rise or within
the 32 words after it, and in none from word 32 to 256; TRACK held 8,000 words never passed 3 codes
(16 seeds). Loading intg at the switch with the last window's mean (a bumpless integral) made it
worse, 15 of 24 seeds 4 to 5 codes off within 32 words: the move comes from the phase the cycle
leaves, which TRACK's halved kick corrects more slowly while its integral runs on. So the gains
switch where a window still has to pass: CONFIRM's first window runs at GAIN_C (the transient after
ACQ, where ki 6 failed windows), its later windows at GAIN_T, and `locked` rises at the end of a
window passed at the tracking gains, with no change of gains there. With N = 1 the switch still
falls at the rise. CONFIRM still takes N windows, so the lock time is the same. Model runs with the
rule (scratch scripts in build/s2_lock/, not committed; tree 13d4f10 with the rule): the stall start
had 0 of 48 seeds more than 3 codes off while locked; the model bench's cold cases (150 at tt on its
saved law, 150 at ss and 144 at ff on the typed laws with tt's saved pulses) locked at the same
times as before (worst 41.93, 25.74 and 40.33 µs; the traces are equal up to CONFIRM's second
window) with the same returns from CONFIRM (0, 1, 0); its warm cases with seeds 1 to 8 (1,440
relocks) had 8 above 10 µs against 10 before, mean 7.08, 7.01 and 7.12 µs at tt, ss and ff against
7.05, 7.02 and 7.17 (each relock runs on a different random history after the rule, so single cases
move either way: seed 1's worst at tt 9.34 µs against 9.32). Over the model bench's PRBS7 cold
locks (seeds 1 and 2), the locks with intg's code more than 0.1 % off the rate while `locked` was
high in the first 256 words fell from 34 to 7 of 78 at tt, 22 to 2 of 78 at ss and 52 to 35 of 72
at ff; from word 256 to 1023 TRACK's own wander passed 0.1 % in 15, 2 and 48 of them (before: 15, 0
and 52; up to 0.125 % at ff, where a code is 0.04 to 0.05 %), which this rule does not touch.
tests/test_loop_gain_switch.py holds the known trace. The logic bench, `python3 -m benches.logic`
(build/venv, this tree): failures = 0, cases = 31, unknown_outputs = 0, 326 CPU s; stall_14lsb_r5
locked at the rate with both gain sets (f error +0.032 % and −0.032 %, 0 PRBS errors after),
idle_phases_r10_slow's worst warm relock 8.24 µs.

One rule added to the three above for R8: edge errors above 1/8 of a window's bits also
unlock (to WAIT). A dead input with a noisy front end gives random bits: their transition density
is 50 % and Σc is a random walk of about 22 rms over a 64-word window, so neither the density rule
nor T_u unlocks it within two windows; random bits give edge errors on a quarter of the bits, locked
data almost none.

A second edge-error rule for R8: a TRACK window with more than bits/2048 edge errors (any at all in
the default 64-word window) unlocks. A step of the data rate that the tracking gains can't follow
(1 % or more at 1.25 Gb/s) leaves the phase slipping through every phase: Σc ≈ 0 with the IAPD, the
density stays within 25-75 % and the edge errors far below bits/8, so before this rule `locked`
stayed high for 30 µs with the DCO 1.8 to 3.2 % off the new rate (doc/failures.md). When the
slipping phase passes half a UI the data samplers sit on the transitions and the edge sampler on the
bit centres: two equal data samples around an isolated bit read the bit's neighbours, an edge error.
A lock does not put the data samplers there: in the model no TRACK word of a lock held 30 µs had an
edge error (tt, ss, ff; 1.125, 1.25 and 1.375 Gb/s on the long channel with 10 ps RJ, 1.25 Gb/s on
the short one with 1 ps; seeds 1 to 3; build/slip_helper/held.py, not committed), nor a TRACK window
on the long channel under 20 MHz SJ of 0.3 and 0.5 UIpp or 50 MHz SJ of 0.2 and 0.4 UIpp (tt, ss,
ff, seeds 1 to 4, 25 µs each); one window did at ss with 0.6 UIpp at 20 MHz, above the model's
0.42 UIpp tolerance there. Above the rate the proportional kicks make the phase dwell near half a UI
(4 to 16 edge errors a window at +1 to +3 %); below it they hurry the phase across (0 to 5 a window,
some windows none), which is why the bound is no edge error rather than CONFIRM's bits/512: with
more than 2 allowed, −3 % at tt held `locked` for 25 µs in two of four seeds
(build/slip_helper/ev2.py, not committed). Figures after the rule: doc/failures.md, the rate-step
note.

Every unlock goes to WAIT, not straight to ACQ: the code is held and ACQ's time-out is not counted
until a window has data again (density 25-75 % and edge errors at most 1/8), then the warm sweep
starts from stored + Δ. With data present this costs one window; without it (data lost in the
middle of a window can pass the density rule and trip T_u first) the sweep would run away on a
constant pattern. A link that goes quiet waits with locked low and fail low.

## Verification

- The logic bench, `signoff sim signoff/rx.toml logic -j 1` (benches/logic.py, cases in
  benches/logic_cases.py; cocotb 2.1 on Verilator 5.046 around model/loop.py's Link and typed DCO
  laws; the Icarus 13 reset test first): failures = 0, cases = 20, unknown_outputs = 0, 101 CPU s
  user + 2 s system for the whole command, commit 8238603. Each case prints its own figures (lock
  times, codes, frequency errors, relock times from the wake request, PRBS errors after lock):
  cold locks 20.6 to 33.8 µs from START's end (tt law), double_rate_ff_1g125 locked at 562.5 MHz
  after passing 1125 MHz, warm relocks 3.4 to 6.3 µs, stall_14lsb_r5 never locked with the
  review's gains and locked at the rate with the defaults.
  At commit d691ba2 (band step restarts the window, Δ = ⌈x/32⌉, the warm sweep's reach; `signoff
  sim signoff/rx.toml logic`, logic bench CPU 71 s): failures = 0, cases = 20, unknown_outputs = 0;
  cold locks 21.2 to 33.6 µs from START's end; warm relocks warm_relock_plus1 4.79 µs, _minus1
  6.54, loss_of_data_r8 worst 6.90, idle_phases_r10_slow worst 8.89, _fast worst 5.64,
  data_stop_before_idle_s4 4.79 µs. The same bench at 8ecc148, before the change: 3.99, 5.69, 6.10,
  6.34, 3.39 and 4.79 µs: the larger Δ starts every warm sweep and every return from CONFIRM
  further above the rate (in the model at the ff law, 2.3 Gb/s, a return from CONFIRM made 5.55 µs
  of a 3.33 µs relock).
  With TRACK's slip rule (eerr_track; `signoff sim signoff/rx.toml logic -j 1`, this tree before
  its commit): failures = 0, cases = 21, unknown_outputs = 0; the new case rate_step_track (tt
  law, 1.25 Gb/s, long channel) unlocked 0.80 µs after a +1.5 % step and relocked 5.60 µs after it
  (f error +0.023 %), and 1.40 and 13.20 µs after a −2 % step (+0.006 %), 0 PRBS errors after
  either relock.
- The pipeline with the capture's rules and today's defaults (`python3 -m benches.logic` in
  build/venv, this tree on 63a8783, not committed; logic bench CPU 287 s): failures = 9, cases = 25,
  unknown_outputs = 0. Passed: cold_long_1g25 (31.98 µs from START's end), cold_long_1g375 (24.98),
  cold_short_1g25 (30.78), both out_of_range cases, warm_relock_plus1 (5.69 µs) and _minus1 (6.59),
  rate_step_track (relocked 6.40 and 10.80 µs after +1.5 and −2 %), prbs_checker_s3, stall_14lsb_r5
  (R5's gains and the defaults both locked at the rate, 0 PRBS errors after), apb_readback,
  sequence_start_idle_wake and the four enable/presetn cases. Failed, each on the capture at 2.25
  words with the gains chosen for 1.5: cold_long_1g125, cold_short_1g125 and _1g375 (no lock in
  100 µs), double_rate_ff_1g125 (no lock at 562.5 MHz in 120 µs; never locked at 1125 MHz, S1
  rejected 38 windows there), loss_of_data_r8 (relock 20 µs, f error −10 %), band_edge_r9 (1.4979
  Gb/s: no lock in 100 µs), idle_phases_r10_slow and _fast (worst warm relock 20.04 µs, ff law),
  data_stop_before_idle_s4 (warm relock 10.64 µs). The model sees the same (typed tt law, long
  channel, 1.125, 1.25 and 1.375 Gb/s, seeds 1 to 3; a scratch script, not committed): the defaults
  locked 6 of 9 within 100 µs; ki_acq 7 locked all 9, in 44.8 to 82.0 µs (far above the rate each
  bit is sampled more than once, so the bias scaled by transitions sweeps slower there). The gains
  and the capture's defaults for the new latency are not chosen yet.
- The capture rules (The loop, ACQ's rules 1 to 6; REACH, the mark, R_FAR 8, GAIN_A ki 7, GAIN_T
  kp 10, `HINT_RUN` 2, `ODD_PER_WORD` 2) in model and RTL alike: `python3 -m pytest -q
  tests/test_loop_rtl.py` (build/venv, this tree, not committed): 9 passed, every replay equal word
  for word: the cold lock, the unlock and warm relock, the warm sweep past its reach, the rate step
  that slips (it relocks), GX 30, the cold sweep that reloads from its hint (REACH 1, 3 after a band
  step, the reload to 2, off at its floor, then the mark's own reach) and the pass's end that retries
  from warm(mark) at ff's law (1.125 Gb/s, then 5 % faster). The logic bench was not rerun.
- How the bench drives rx_logic (benches/logic_cases.py, Bench._drive), as the hardware does:
  each ckd4 cycle is one Link.half_word at the code rx_logic outputs when the cycle starts (ckd4
  rising: dac_reg, the DAC code's retiming register); its bits reach d_in/e_in one ckd4 cycle later (the
  demultiplexers launch on ckd4 rising what they sampled in the cycle before); clk_word toggles in
  the middle of each ckd4 cycle (ckd4 falling), so a falling edge takes the older half and the next
  rising edge the newer one, and band and fine, launched on clk_word falling, reach the DCO at the
  next ckd4 rising edge, a quarter word later. From the last bit of a word to the DCO's new code
  this is 2.0 words in the bench (its word ends a quarter word before the rising edge that completes
  it) and 2.25 words in model/loop.py, whose convention puts the word's last bit half a word before
  that edge (at most 2.5 words); tests/test_loop_rtl.py replays the model's own
  d_in/e_in into the RTL.
- Planted slips checked on copies in build/work/logic/ (not committed, except the signoff fault):
  the wrap to band 3 code 0 (tests/faults/logic_wrap_to_code0.patch) fails out_of_range_above and
  _below; S1 removed fails double_rate_ff_1g125 (a lock held at 1125 MHz with r = 2); the edge-error
  rule removed fails loss_of_data_r8 (noise unlocks after 4.7 windows, code 24 off); the zero-run
  rule removed fails prbs_checker_s3 (stuck-at-0 reads 0 errors with sync); STORE's wait removed
  fails both idle_phases_r10 cases (STORED stale against intg).
- tests/test_rtl_registers.py (defaults read from rx_pkg.sv, the warm offset's ceiling),
  tests/test_rtl_reset.py (the reset test clean, and catching a reset removed in a copy),
  tests/test_rtl_acquire.py (acquire() returns the rate's code; no lock out of range).
