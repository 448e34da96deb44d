Loop register defaults: what was run and what met
=================================================

The loop model (model/loop.py, rx_logic's clk_word rules ported bit for bit and held equal to the
RTL word for word by tests/test_loop_rtl.py) reads its registers from model/registers.py, which
reads rtl/rx_pkg.sv. This page records the runs that judged those defaults against the model's
rows (cold_lock ≤ 60 µs, warm_relock ≤ 10 µs (stretch 5 µs), jtol_20mhz ≥ 0.3 UIpp) and what
they showed. Every figure is from the model: an estimate, with the noise and jitter that
Link.assumptions() prints (data RJ 10 ps rms, 1 ps on the short channel as the low-jitter case;
DCO period jitter 1 ps rms, white; supply noise 2 mVpp at 1 MHz with pushing 0.5 % a 10 mV;
sampler noise 0.5 mV rms, no sampler offset in the loop; PRBS7).

The capture at the pipeline's latency (2.25 words)
--------------------------------------------------

The pipelined loop (doc/logic.md's table of stages) puts the proportional kick 2.25 words after a
word's last bit and the integral two words after the kick; the capture rules and defaults below were
chosen for it in the model (two sweep rates, the near rate's bias scaled by the data's transitions,
two retries that need no dwell, odd-length runs for S1; the rules word by word: doc/logic.md).

Defaults: r (r_near) 4, r_far 8, acquisition ki 7 kp 11, confirmation ki 7 kp 11, tracking ki 6
kp 10; HINT_RUN 2, ODD_PER_WORD 2, Δ = ⌈11x/256⌉ (WARM_MUL 11, WARM_ADD 255, WARM_SHIFT 8); the
other registers as below.

* Two rates. r_far 8 (with ki 7: 1 code a word, as the previous loop's single rate) until two words
  in a row give c ≥ 0, then r_near 4 (half the sweep) while the reach is armed. Over the bench's cold
  cases (tt, ss, ff, three seeds, 1.15 to 1.35 Gb/s, both channels, both jitter cases) two such words
  came first 1.2 to 2.3 % above the rate and never more than 5 % from it (none in 850,000 words
  farther away); a single such word came 1 in 3,800 words far from the rate; eight words of c ≥ 0 (the
  previous loop's hint) never came at r_far. The previous single rate (r 4, ki 8, kp 11) at this
  latency (a model copy with the latency emulated, tt, 1.125 to 1.375 Gb/s, seed 1) wrapped in 7 of
  12 cases. With these rules, acquisition kp 12, or ki 8 (r_far 4 or 6), or ki 8 once near, missed
  135 to 465 of 468 cases a pattern (seeds 1 to 4, the same emulation): the gains sit on a narrow
  island at 2.25 words.
* The bias near the rate, r_w = ⌈r_near · t / 8⌉ with t the last window's transitions a word. The
  stall that R5 guards against goes with r_w over the transitions: r_near 4 unscaled let 8b/10b (9.8
  transitions a word) stall about 1 % above the rate (CONFIRM failed and returned in 46 of 198 ff
  cases), r_near 5 let PRBS31's sparse stretch after its all-ones state (6.9 a word over its first
  20,000 bits) miss the capture (10 wraps in 198 ff cases), r_near 3 stalled and locked off the rate
  on every pattern. ⌈4t/8⌉ gives 4 on PRBS7 and PRBS31 and 5 on 8b/10b. The far bias is not scaled:
  above the rate a word holds fewer bits, and a far bias scaled by them slowed the far sweep (cold
  worst +20 µs at ff).
* Retries that need no dwell. The pass's mark is the window with the most words of c ≥ 0 (at least
  two, with odd-length runs, while the reach is off); 2Δ below the mark, or at band 0's bottom, the
  loop reloads warm(mark) and sweeps at r_near. With the dwell's switch removed altogether (HINT_RUN
  99, seeds 1 to 4, 1404 cases), the retries alone locked 1402 cases, worst about 50 µs.
* S1 with odd-length runs, threshold 2 a word: in ff cold cases that pass twice the rate, 64-word
  windows there held at most 35 odd-length runs; locked windows at least 296 (PRBS31), 345 (PRBS7),
  356 (8b/10b). The same verdict gates the capture: near twice the rate 8b/10b gave two words of
  c ≥ 0 often enough to hold the sweep there for 100 µs until a window without odd-length runs
  stopped the near rate and the hint.
* Tracking gains kp 10, ki 6: kp 11 (the previous default) gave a JTOL estimate at 20 MHz of 0.156
  UIpp at ff at this latency; ki 5 with kp 10 unlocked TRACK in 8b/10b cases (the kick's gain halving
  at CONFIRM's end).
* Δ ≥ 2 % of frequency at every corner on the extracted laws: over the stored codes whose frequency
  is within 1.5 % of the rates' range, ⌈11x/256⌉ moves 2.92 to 3.79 % at tt, 2.15 to 2.75 % at ss,
  3.22 to 3.47 % at ff (⌈x/32⌉ gave 1.57 % at ss, band 3 code 416).

Runs (the model bench's DCO laws and pulse responses of ``signoff sim signoff/rx.toml model
--corner tt``, ``ss``, ``ff`` at commit 0185d1b, extracted dco_core; the loop: model/loop.py at
commit dfb753a with the rules above applied to a scratch copy, build/h2/h1/rules_patch.py, not
committed; model/loop.py at 4bff3f4, the rules ported, gives the same figures to the last digit shown;
seeds 1 to 24; the bench's rates, both channels, both jitter cases; not in CI):

=========  ==============================  ==============================
pattern    cold cases (tt + ss + ff)       misses / wraps / worst lock
=========  ==============================  ==============================
PRBS7      2808 (936 + 1080 + 792)         0 / 0 / 40.3 µs (ff 1.125 Gb/s)
PRBS31     2808                            0 / 0 / 42.0 µs (ff 1.2 Gb/s)
8b/10b     2808                            0 / 0 / 40.4 µs (ff 1.275 Gb/s)
=========  ==============================  ==============================

The present loop's capture over the same set (18d9c8a's rules at 1.5 words, recorded above): wraps 0
of 936 at tt, 1 of 1080 at ss, 5 of 792 at ff. Warm relocks (the bench's warm cases, ±1 %, seeds 1
to 8, PRBS7): 528 cases, none missed, one above 10 µs (10.55 µs: ss, stored band 1 code 1019, +1 %,
long channel, seed 4), the next 9.24 µs; on PRBS31, seeds 1 to 4: 7 of 168 ss cases above 10 µs
(worst 13.05 µs, band 2 code 300, +1 %): the warm sweep starts at r_far 1.2 to 1.5 % above the rate
after a +1 % drift, passes it before two words of c ≥ 0 switch it to r_near, and is caught only by
the reach's reload from warm(stored). Since then, while the warm sweep is armed (REACH 3, r_far) a
word counts toward the two-word dwell at c ≥ −3 (``ARMED_SLACK``, doc/logic.md's rule 5c): with
CONFIRM's gain switch (its windows after the first at GAIN_T) the warm cases over seeds 1 to 4 (792
relocks: tt, ss and ff, PRBS7, PRBS31 and 8b/10b, ±1 %) have 8 above 10 µs against 10 before, all at
ss, worst 19.34 µs (PRBS31, band 2 code 1019, −1 %: a CONFIRM window at TRACK's gains failed and
returned to ACQ); the bench's own cases (seed 1) read 9.61 / 9.28 / 8.32 µs at tt / ss / ff, and the
cold capture is unchanged. Those 8 are open (doc/failures.md, "Model bench: warm relock on PRBS31 at
ss above 10 µs with the pipelined loop", which names the runs: tree e777445 with the rule, a scratch
driver in build/ on the 0185d1b runs' laws and pulses, not in CI).

The model bench's loop part (run_model on the same laws and pulses, benches/model.py as changed for
the three patterns; Python CPU 41 / 38 / 46 s at tt / ss / ff against 11 to 12 s before):

====  ============  ===================  ================================================
corn  cold_lock_us  warm_relock_us       JTOL estimate (UIpp) at 1, 2, 5, 10, 20, 50 MHz
====  ============  ===================  ================================================
tt    41.9          9.32                 0.869, 0.244, 0.281, 0.336, 0.375, 0.336
ss    31.4          13.05 (PRBS31, +1 %) 0.400, 0.244, 0.258, 0.281, 0.344, 0.312
ff    39.9          8.33                 0.938, 0.273, 0.219, 0.328, 0.367, 0.352
====  ============  ===================  ================================================

The present loop at 0185d1b (model bench, ``signoff sim signoff/rx.toml model --corner tt`` and so
on, PRBS7 only): cold_lock 33.8 / 60.4 / 73.7 µs, warm_relock 6.62 / 6.78 / 5.74 µs, jtol_20mhz
0.484 / 0.422 / 0.492 UIpp at tt / ss / ff.

``make capture`` (benches/capture.py) replays the cold cases over seeds 1 to 24 at tt, ss and ff on
the laws and pulse steps that the model bench's last runs wrote (dco_law.json, pulses.json under
build/signoff/rx.sim.model/; a missing one fails the run). Run at commit 3d521a5 (model/loop.py as at
4bff3f4, the rules ported), on copies of the 0185d1b runs' laws and pulses (``python3 -m
benches.capture --runs DIR --jobs 3 --reg ki_cnf=7 --reg kp_cnf=11``, 72 s on three processes; not in
CI), PRBS7, beside the present loop's record at 18d9c8a:

====  ==============================  ================================
corn  pipelined loop, these rules     the loop at 18d9c8a (1.5 words)
====  ==============================  ================================
tt    0 wraps in 936, worst 35.1 µs   0 wraps in 936
ss    0 wraps in 1080, worst 26.3 µs  1 wrap in 1080 (54.4 µs)
ff    0 wraps in 792, worst 40.3 µs   5 wraps in 792 (64.9 to 74.7 µs)
====  ==============================  ================================

No case without a right lock in either.

Again with CONFIRM's first-window bias (model/loop.py at 09bdc36's tree; ``python3 -m benches.capture
--runs DIR --corners tt,ss,ff --jobs 1 --pattern P`` on the laws and pulses of that tree's model bench
runs at tt, ss and ff, seeds 1 to 24, both channels, both jitter cases; PRBS7 at every rate of the
grid, PRBS31 and 8b/10b at every other; 111, 61 and 62 s wall on one process; not in CI): PRBS7 2808
cases, 0 misses, 0 wraps, worst 40.3 µs (ff 1.125 Gb/s, short channel, 10 ps, seed 8); PRBS31 1296,
0 / 0, worst 41.9 µs (tt 1.175 Gb/s, short, 1 ps, seed 2); 8b/10b 1296, 0 / 0, worst 40.4 µs (ff 1.275
Gb/s, long, 10 ps, seed 10). In all 5400 cases, 0 wraps, as before the bias.

Defaults judged
---------------

The RTL's defaults at commit 8238603 (rx_pkg.sv); since d691ba2 the warm offset Δ is ⌈x/32⌉ of the
linear code x = band·S + fine + B0 (a constant of rx_pkg.sv, was ⌈0.02·x⌉):

=========  =====  ======================================================================
register   value  role
=========  =====  ======================================================================
r          4      virtual earlies a word while unlocked (P1)
ki, kp     8, 11  acquisition gains, in units of the gain schedule
ki, kp     7, 11  confirmation gains (GAIN_C, since 8238603; GAIN_T's before)
ki, kp     6, 11  tracking gains (ki 7 until b2aa445)
GX         27     gain schedule: c times xl = band·S + code + B0 to three bits, over 2^11, times
                  3/4 (doc/logic.md, "Gain schedule"): a constant-step loop at about 220 to 285
                  ppm a code at every corner; sweep r·2^(ki−10)·G, 175 to 285 ppm a word (R7)
kw, N      6, 2   windows of 64 words, two in a row before and after the switch to IAPD
T, T_u     96,    lock and unlock thresholds on \|Σc\| over a window; CONFIRM also fails a window
           192    with more than 2 edge errors (bits/512, R5)
S, M, L    768,   band step, reload margin, low-water mark
           48,
           128
B0         1344   dco_core's base current in fine LSBs (doc/interfaces.md): the warm offset is
                  1/32 of the current (2 % until d691ba2), and the schedule's xl
t_warm     2      640 ns warm START wait (S2)
t_acq      320    102.4 µs ACQ time-out; the model reads a lock not made by then as that time
=========  =====  ======================================================================

The model and the logic bench now share the hardware's latency: 1.5 words from a word's last bit
to the DCO (the demultiplexers' ckd4 cycle, rx_logic's word, the DAC's next ckd4 cycle); the
first round's model ran 0.5 word faster. Every TRACK unlock goes to WAIT in the model as in the RTL.

Runs on the extracted dco_core (commit d691ba2)
-----------------------------------------------

dco_core drawn (commits 51091fb, 6b093f3) changed the law the benches measure: band 0 code 0 to
band 3 code 1023 410.5 to 957.6 MHz at tt and 338.5 to 746.3 MHz at ss 125 °C. On it the model bench
at 6b093f3 missed cold_lock at tt (67.6 µs) and ss (102.4 µs) and warm_relock at tt (49.9 µs) and
ss (53.3 µs). Replayed in the model alone from each run's law (dco_law.json) and its own pulse
records (build/loop_helper/, not committed), three causes, none in the law's gain fit (the gain
schedule's δ·G at the lock codes is 174 to 285 ppm a code on the extracted laws, as on the typed
ones):

* ss cold, 1.1828 Gb/s (band 2 code 132), long, 10 ps, seed 2: captured at band 2 code 133, the
  integral's wander crossed L and stepped to band 1 code 944, 1.7 % above the rate, inside a window
  whose good sums were already counted; q reached N, CONFIRM (no edge errors above the rate) passed
  and the loop locked +17,423 ppm off. Fix: a band step or wrap in ACQ restarts the window and q.
* ss warm, +1 %: Δ = ⌈0.02·x⌉ moved band 2 code 293 by +1.20 % of frequency on the ss law, so the
  sweep began 0.2 % above the rate and missed the capture (4 of 168 warm cases over seeds 1 to 4).
  Fix: Δ = ⌈x/32⌉ (+1.87 to +2.90 % at the bench's stored codes, tt and ss).
* tt warm, −1 %, and the remaining warm misses: a capture missed once costs a wrap, 44 µs at tt.
  Fix: the warm sweep's reach: passing stored − Δ unlocked reloads warm(stored) once
  (doc/logic.md). Over seeds 1 to 8 (model, this round's laws): 0 of 144 warm cases at tt and 0 of
  336 at ss above 10 µs, worst 6.62 and 8.15 µs; with the reach and the old Δ ss kept 3 above 10 µs.
* tt cold, 1.3 Gb/s, long, 10 ps, seed 1: the sweep passed the rate at band 1 code 357 without
  capture (c −8 to −14 for 16 words at the crossing, no good window), wrapped, and locked on the
  second pass at 67.6 µs. Mended in part at 18d9c8a (below): the capture's own miss rate stays. Long channel, 10 ps, 24 seeds, the
  runs' laws and pulses (commit d691ba2): 1 wrap in 312 cases at tt, 2 in 360 at ss (worst 54.6 µs),
  4 in 264 at ff (worst 74.3 µs); over all three channels (tt seeds 1 to 24, ss 9 to 24, ff 1 to 16)
  every wrap was on the long channel. On the typed ff law with the same pulses, 0 in 576 (all
  channels, seeds 1 to 16). kp_acq 10 or 12, ki_acq 7 with r 8 miss in 6 to 98 % of
  those cases; r 3 none at tt but 1 wrong lock at ss and 86.4 µs at ff; gx 12 11 wraps at ss.

``signoff sim signoff/rx.toml model --corner tt,ss,ff -j 1`` at d691ba2 (extracted dco_core):

====  ===================================  ============  ==========  =====================
corn  cold_lock_us                         warm_relock   jtol_20mhz  CPU (Python + ngspice)
====  ===================================  ============  ==========  =====================
tt    67.6 (0 misses in 78; 1.3 Gb/s long  6.62 µs       0.52 UIpp   6 s + 355 s
      seed 1 wrapped; others ≤ 34.0)
ss    25.2 (0 misses in 90, no wrap)       6.78 µs       0.45 UIpp   6 s + 280 s
ff    39.4 (0 misses in 66, no wrap)       6.58 µs       0.53 UIpp   6 s + 234 s
====  ===================================  ============  ==========  =====================

At 6b093f3 (the same netlists; the model bench at that commit, doc/failures.md) the figures were tt 67.6 / 49.9, ss 102.4 / 53.3,
ff 39.1 / 5.74 µs (cold / warm). cold_lock stays missed at tt; the 5 µs warm stretch stays missed.

The cold sweep's hint (commit 18d9c8a): in that tt miss the phase dwelt 8 words with c ≥ 0 at
−350 to −570 ppm before the sweep ran on. Eight words in a row with c ≥ 0 in ACQ arm the reach from
that code (doc/logic.md), once a pass; over the model bench's cold cases (tt and ff laws, three
seeds) every such run came within 0.56 % of the rate (runs of c < 0 of any length come far from
it, where c ≈ −r). The first run of 5 words came more than 1 % off in 49 of 117 tt cases, of 6 words
in 5 of 117 (and 28 of 99 at ff, the double rate among them), of 8 in none: so 8. Over
seeds 1 to 24, all three channels, the d691ba2 runs' laws and pulses: wraps 0 of 936 cases at tt
(was 1), 1 of 1080 at ss (54.4 µs), 5 of 792 at ff (64.9 to 74.7 µs); warm cases over seeds 1 to 8:
none above 10 µs (tt 6.62, ss 8.15, ff 6.58 µs worst). At ff the misses show no dwell: the
proportional kicks swing the DCO ±0.8 % across the rate and the phase never rests 8 words, so the
hint does not arm there; those misses stay open, as does any ss miss without a dwell.

``signoff sim signoff/rx.toml model --corner tt,ss,ff -j 1`` at 18d9c8a. dco_core's extracted
netlist had changed between the two runs (commit 80b3f9a, parallel fingers merged: the law's check
point moved −175.71 → −175.91 ppm at tt, −197.18 → −196.68 at ss, −171.15 → −171.04 at ff), which
is enough to move which case misses:

====  ===================================  ============  ==========  =====================
corn  cold_lock_us                         warm_relock   jtol_20mhz  CPU (Python + ngspice)
====  ===================================  ============  ==========  =====================
tt    33.8 (0 misses in 78, no wrap)       6.62 µs       0.52 UIpp   7 s + 118 s
ss    60.4 (0 misses in 90; 1.325 Gb/s     6.78 µs       0.45 UIpp   7 s + 107 s
      long seed 1 wrapped)
ff    73.7 (0 misses in 66; 1.2 Gb/s long  5.74 µs       0.53 UIpp   6 s + 117 s
      seed 2 wrapped)
====  ===================================  ============  ==========  =====================

Both wrapped cases replay to the same figures in the model at d691ba2 (no hint): a miss without a
dwell, on the new netlist. So cold_lock is missed at ss and ff on this run; the row's verdict over
a few dozen long-channel cases a corner rests on a capture that misses about once in 160 passes at
ff (5 in 792) and once in a thousand at ss and tt. What remains is the capture at ff's gains
(δ·G 245 to 285 ppm a code at the lock codes, the top of the range that captures); no register set
tried helps (above).

Runs of the model bench (signoff, schematic cells), round before
----------------------------------------------------------------

``signoff sim signoff/rx.toml model --corner C -j 1``; DCO law and pulse responses measured in the
same run (benches/dco_curve.py, benches/pulse.py); 78 cold-lock cases at tt and ss, 72 at ff
(11 rates 1.125 to 1.375 Gb/s in 25 Mb/s steps plus the band-edge rates, long 10 ps, short 10 ps,
short 1 ps, two seeds), warm relock from stored codes in every band that holds a rate and at band
edges, ±1 %.

====  ========  ==========================  ============  ===============  ==========  ============
corn  commit    cold_lock_us                warm_relock   jtol_20mhz       eye ±30 mV  CPU
====  ========  ==========================  ============  ===============  ==========  ============
tt    8238603   34.3 (0 misses in 78, no    5.72 µs       0.52 UIpp        0.849 UI    21 s + 207 s
                wrap; 1.125 Gb/s long)
ss    8238603   24.8 (0 misses in 78, no    5.85 µs       0.47 UIpp        0.800 UI    13 s + 196 s
                wrap; 1.125 Gb/s short)
ff    8238603   39.5 (0 misses in 72, no    6.06 µs       0.54 UIpp        0.836 UI    17 s + 234 s
                wrap; 1.125 Gb/s short)
====  ========  ==========================  ============  ===============  ==========  ============

CPU: Python (the loop and eye) + ngspice; the whole command 3 min 47 s (tt), 3 min 29 s (ss),
4 min 10 s (ff) user time. So the defaults meet cold_lock (≤ 60 µs), warm_relock (≤ 10 µs) and
jtol_20mhz (≥ 0.3 UIpp) at tt, ss and ff; the 5 µs warm stretch stays missed (5.72, 5.85,
6.06 µs: t_warm 0.64 µs, the sweep from stored + Δ and four windows of qualification; N = 1 would
reach it and halve R5's evidence, not taken). The tt run wrote plots/ (MODEL_PLOTS, make
model-plots). R7 at 1.125 Gb/s: sweep 32.5 (tt), 23.0 (ss), 37.7 µs (ff) to the first qualified
window, no wrap. On the same tree (b2aa445, tracking ki 6 in CONFIRM too, T 96) ss and ff gave
27.3 / 5.85 / 0.47 and 44.0 / 6.06 / 0.54; the typed-law dev runs below saw one wrap at ss and at
ff that these real-law runs did not: the cold lock's margin rests on the capture, which misses
about once in 300 to 700 passes in the model.

Faults on patched copies of commit 8238603's tree (build/work/loop/fault_*): the logic fault
logic_wrap_to_code0 gave logic failures 2 (out_of_range_above and _below); the model fault
model_ctle_b2_switch_on_b1 at tt gave jtol_20mhz 0 and an eye of 0 UI at ±30 mV (its row fails), with
cold_lock 97.5 µs and warm_relock 5.72 µs.

Attempts on the way (model, typed laws of doc/interfaces.md at tt, ss, ff, dev tt pulses,
bench latency; build/work/loop/tune.py and seeds.py, not committed; cold worst µs / cases without
a right lock / warm worst µs / JTOL UIpp):

==============================  ===========================  ===========================  ===========================
registers                       tt                           ss                           ff
==============================  ===========================  ===========================  ===========================
gx 0, first round's gains       102.4 / 2 / 43.0 / 0.55      29.0 / 0 / 6.18 / 0.48       102.4 / 66 / 102.4 / 0
gx 11 (≈ 340 ppm a code)        102.4 / 1 / 38.3 / 0.58      60.6 / 0 / 38.9 / 0.58       102.4 / 4 / 62.8 / 0.55
gx 11, kp_acq 10                102.4 / 36 / 102.4 / 0.13    102.4 / 41 / 102.4 / 0       102.4 / 34 / 102.4 / 0.05
gx 12 (≈ 170 ppm a code)        48.7 / 0 / 8.21 / 0.47       79.9 / 0 / 82.5 / 0.44       56.4 / 0 / 6.96 / 0.45
gx 12, r 5 / r 6 / r 7          102.4 / 1, 4, 19 misses      91.6 / 0, 5, 24              102.4 / 1, 1, 16
gx 12, kp_acq 12                49.7 / 0 / 9.04 / 0.48       102.4 / 1 / 9.26 / 0.46      102.4 / 1 / 6.96 / 0.46
gx 12, T 64; kw 7, T 192; N 1   48.9; 51.7; 46.9 (no miss)   79.9; 83.6; 78.4             64.0; 61.1; 54.6
gx 11 × 3/4 (GX 27)             33.6 / 0 / 5.72 / 0.54       63.6 / 0 / 52.7 / 0.52       65.7 / 0 / 6.07 / 0.55
GX 27, kp_acq 12                102.4 / 51 / … / 0           102.4 / 21 / … / 0.48        102.4 / 66 / … / 0
GX 27, ki_trk 6                 36.4 / 0 / 5.72 / 0.52       63.6 / 0 / 9.02 / 0.50       65.7 / 0 / 9.66 / 0.53
GX 27, ki_trk 6, T 128          33.6 / 0 / 5.72 / 0.52       63.6 / 0 / 9.02 / 0.50       65.7 / 0 / 6.06 / 0.52
==============================  ===========================  ===========================  ===========================

(GX 27, ki_trk 6, T 128: the logic bench's stall_14lsb_r5 raised locked off the rate with the
review's gains; not taken.)

Over six more seeds (3 to 8, cold cases only): GX 27 wrapped once in 684 cases (ff 64.9 µs; tt
34.3, ss 25.6 worst otherwise), gx 12 twice (tt 97.7 µs) with ff's worst 57.2 µs from the slow
sweep. The capture is what limits the sweep: the proportional kick pulls in (kp 10 loses it at
every setting), and a faster sweep (more r, or the integral's gain) misses it more often. A missed
capture costs a wrap and a second sweep over the whole range (48 µs at ss), so the cold lock's
worst case is set by the rare miss: GX 27's cold-lock figures at ss and ff above, 63.6 and 65.7
µs, are each one wrapped case of 78 and 72 on the typed laws. ki_trk 6 halves intg's wander in
TRACK (tt, long, 10 ps: the 99th percentile of the code's change over 128 words 2 codes, against
6 with ki_trk 7 and 7 with the first round's loop): the stored code (R6) and the logic bench's S4
case (code held ±2) need it.

First round (gains in codes, 1-word model latency)
--------------------------------------------------

====  ========  ==========================  ============  ===============  ==========  ============
corn  commit    cold_lock_us                warm_relock   jtol_20mhz       eye ±30 mV  CPU
====  ========  ==========================  ============  ===============  ==========  ============
tt    85b5b70   33.7 (0 misses in 78)       5.72 µs       0.48 UIpp        0.849 UI    27 s + 209 s
ss    773b489   58.3 (0 misses; one case    5.85 µs       0.41 UIpp        0.800 UI    13 s + 181 s
                missed the capture once
                and wrapped: 1.325 Gb/s
                long, seed 1)
ff    224e6b2   102.4 (37 misses in 72:     102.4 (no     0 (no lock at    0.836 UI    16 s + 199 s
                no lock at 1.125 to         relock in 8   1.25 Gb/s long
                1.25 Gb/s; 1.375 locks)     of 12)        before the SJ)
====  ========  ==========================  ============  ===============  ==========  ============

Why ff missed in the first round: the DCO's fine step
-----------------------------------------------------

The loop's gains are in codes; its dynamics are in relative frequency. The fine step near
562.5 MHz is about 225 ppm a code at ss, 320 at tt and 540 at ff −40 °C (doc/interfaces.md's law
table: 0.126, 0.199 and 0.29 MHz a code). A run on a geometric law (constant ppm a code, f =
625 MHz·exp(δ (code − 1700))), 1.2, 1.25 and 1.3 Gb/s, both channels, both jitter cases, two
seeds, dev pulses (build/work/model, not committed):

===========  =========================  ============================
δ ppm/code   defaults (kp_acq 11)       kp_acq 10
===========  =========================  ============================
150          18/18 right, worst 27 µs   15/18
225          18/18, 25 µs               13/18
300          18/18, 23 µs               18/18, 64 µs
375          18/18, 22 µs               16/18
450          18/18, 61 µs               16/18
525          3/18                       15/18
600          0/18                       17/18
===========  =========================  ============================

At 525 ppm a code and above the proportional kick (2 codes per unit of c, c down to −14 in ACQ
with r and the ABPD's earlies below the rate) moves the sampling phase by up to 0.2 UI a word,
and the sweep passes the rate without capture, then wraps. One step less of kp captures only
by chance at every δ. No register set tried meets the rows at all three corners:

* typed laws (doc/interfaces.md's table) at tt, ss, ff, dev pulses, full case set
  (build/work/model/tune2.py): r 3, ki 8, kp 11, T 64: tt 44.5 µs, ss 37.4 µs, ff 7 misses;
  r 6, ki 7, kp 10, T 64: ff 84.7 µs with no miss, but ss 5 misses; r 4, ki 7, kp 10:
  ss 2 misses; r 5, ki 7, kp 10: tt 3 and ss 5 misses;
* a search over r 2 to 6, ki 7 to 9, kp 9 to 12 with 0.75 ≤ s ≤ 2 (tune4.py), and over T 48 to
  96 with tracking gains (7, 11), (7, 10), (6, 10) (tune5.py): none had zero misses at ff with
  worst lock ≤ 60 µs while meeting tt and ss;
* the ff run's own law and pulses (run_ff): the defaults 35 misses, r 3 ki 8 kp 11 T 64 9
  misses, kp_acq 10 9 misses.

The capture is marginal at the low end too: on the geometric law with 63 cases a step (1.15 to
1.36 Gb/s, three seeds), 200 and 300 ppm a code gave 63/63 with no wrap and 400 ppm 60/63 with 6
wraps; the real ss law (about 170 to 250 ppm a code in use) missed once in 78. Two changes to the
logic were tried on a copy of the model (not the RTL): the acquisition kick from the IAPD's count
alone (without r and the ABPD's earlies), and c clamped to ±4 or ±6 in the kick; neither widened
the range (27 misses at ff; 19 to 30 of 30 at 150 to 550 ppm).

The fix that the model pointed to: a fine step at ff within about 400 ppm a code, or a logic
change that scales the gains with the DCO's step. The second is made this round (the gain
schedule, above).

Other findings
--------------

* Tracking gains (first round, gains in codes, 1-word latency): lower kp_trk lowers the JTOL
  estimate (at tt, run_model on a tt run's law and dev pulses:
  (7, 11) 0.51 UIpp, (6, 10) 0.45, (6, 9) 0.38, (5, 8) 0.30); kp_trk 12 gives 0 (the dither
  alone leaves the 1e-12 eye). (7, 11) and (8, 11) are the best tried.
* Warm relock stretch: N = 1 (one window before and one after the switch) gives 4.0 µs at tt
  with no miss in the full case set (tt run's law, dev pulses); kw = 5 with T = 48 gives 5.5 µs;
  kw = 5, N = 1 misses a cold lock. N = 1 halves the evidence against a stall (R5), so it is not
  proposed as a default.
* T = 32 (the first RTL default) with the 2-word latency of the first RTL failed most
  confirmations in the first port's runs (r's removal moves Σc by r a word); with the 1-word
  latency T = 48 to 96 all captured alike (tune5.py).
* B0: dco_core's base current is 1344 LSBs since its re-centring (doc/interfaces.md); the
  register's default is 1344 since this round (it was 1536: Δ 4 codes more than 2 %).
* R6: the law from three transients a band, interpolated on the DAC's operating-point current,
  reads the check transient (band 1, code 256) within −158 ppm at tt, −123 ppm at ss and −181 ppm at ff in the
  bench runs above; a dev run with five transients a band at tt gave at most −297 ppm at
  codes 256 and 768 (band 0), all within ±500 ppm.

Latency: the loop against clk_word's 6.4 ns at ss (not adopted)
---------------------------------------------------------------

The defaults above hold with rx_logic's 1 word from a word's completion to the DAC code (1.5 words
from its last bit to the DCO), which does not fit 6.4 ns at ss (doc/failures.md). Runs of
2026-12-20 on the typed laws (benches/model.py's cold cases, 78 / 78 / 72 at tt / ss / ff, and warm
cases, 18 / 30 / 12), scripts build/loop_helper/cases.py, warm.py, grid.py on model copies, not
committed; the present loop (rtl/ and model/loop.py at a3289ca):

====================================================  ================================  ==================
loop (latency from a word's last bit to the DCO)      cold: misses, worst µs tt/ss/ff   warm worst µs
====================================================  ================================  ==================
present, 1.5 words                                    0, 33.5 / 24.7 / 39.6             6.56 / 7.08 / 6.96
code half a word later, 2.0 words                     tt: 0, 80.0 (4 above 60)
code a word later, 2.5 words                          tt: 39 misses
  same, kp_acq 9 / 10 / 12                            tt: 78 / 78 / 77 misses
  same, ki_acq 7 (half the cases, seed 1)             tt: 0 of 21, 63.7
  ki_acq 7, r_far 8 until the dwell, then r 4 (a)     0, 33.4 / 25.6 / 43.4             9.59 / 7.09 / 6.07
(a) pipelined in RTL and model alike (b)              0, 34.3 / 25.7 / 42.5             8.17 / 7.14 / 7.02
(a) with the code 1.5 words later still, 3.5 words    ff: every set tried above 60 or missed (c)
====================================================  ================================  ==================

(a) HINT_RUN words in a row with nL − nE ≥ r (the phase dwelling) switch the sweep from r_far to r
and arm the reach as the hint does now; the reach's retry also slow; HINT_RUN 7 here, 5 in (b)
(6 and 7 in (b): 2 and 3 ff cases above 60 µs). (b) rx_detect registered (the first half word's
counts from the falling edge), the kick in quarter codes from the registered c and the code, the
integral's step a word after the kick, the window's verdicts two words after its last word, the
gain schedule and warm codes from registered pipelines, the reach blanked for an edge after a
load, the retry from base + Δ/2; tests/test_loop_rtl.py's four replays equal word for word. Its
JTOL estimate at 20 MHz on the typed long step's pulse: 0.469 UIpp (present loop 0.516). Its logic
bench: 18 of 20 cases (doc/failures.md). (c) ki 6, kp 10, r_far 12 or 15, r 3 or 4, HINT_RUN 6 or 8,
half the cases (seed 1): ff worst 61.1 to 102.4 µs. Warm relocks in the model at ff, 1.1 Gb/s
(stored band 0 code 54, 200 relocks after idles): (b) worst 10.36 µs, 4 above 10 (ss, 1.15 Gb/s:
9.81 µs, none); r 3 or 5 near the
rate: 10 and 19 above 10; HINT_RUN 4: 3. A floor at half of Δ below the dwell: ff 0 above 10 but
ss 51 of 200 above 8 µs (the dwell came 1 % above the rate and the floor fell on it).
