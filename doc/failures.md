# Design failures

Each failure met while the blocks and benches were built: what went wrong, why, and what fixed it.
Entries are in the order they were met; each names the bench and corner that showed it.

## lane bench: the behavioural DCO stand-in gave no clock
The stand-in's phase integrator (a current into a capacitor) had no DC path, so the operating point
was singular; with a large resistor added, the operating point put the integrator at its DC value
(about 1e11 V) and the clock never toggled. Fix: the integrator's current is zero at time 0, so the
operating point holds the phase at 0. The bench now also fails on 'singular matrix' and 'source
stepping failed' in an ngspice log instead of reading a flat clock. (Run: tests/cases/lane_standins.spice
through benches/lane.py, by hand.)


## channel: plain FR4 lines of the specified delays miss the specified loss by a factor of seven
Cause: a 5-mil FR4 stripline and a 25 um package trace of these lengths lose -0.56 dB (short) and
-1.75 dB (long) at 625 MHz, where the specification asks -4 and -14 dB. Fix: each line keeps its
real delay, impedance and loss shape and takes one fitted loss scale (board 8.43, package 6.63).

## channel: the FFT pulse's DC bin dropped the sign of S21
Cause: pulse_from_s21 took |S21(df)| for the DC bin, so a sign-swapped S21 gave a pulse offset by
+S21(0) x area / window; the known-answer test on -S21 caught it. Fix: |S21(df)| with the sign of
its real part.

## rx_term: the en_fast divider gave 1.03 V instead of 1.1 V
Cause: its two legs were sized from the body resistance alone; at W = 2.85 um the poly heads add
~115 ohm a leg, which shifted the ratio (benches/blocks/rx_term_dc.sp, tt). Fix: heads counted in
each leg's length; vcm_fast_v now 1.199 V against 1.200 V (after the move to 1.2 V below).

## ctle_stage: stage 1's tails fell into triode at ss 125 C and the DC gain rose above 0 dB
Cause: a 40 um LVT pair under the pads' 1.1 V common mode left the half-tails 0.28 V against a 0.33 V
Vdsat (ss, res/cap high); their low output resistance shunted Rs/2, so stage 1's DC gain read +0.27 dB
(limit 0 dB) in benches/blocks/ctle_ac.sp. Fix: pair widened to 80 um and rx_term's centre tap raised
to 1.2 V: tail Vds 0.43 V at ss, stage 1 DC gain -1.4 dB there.
(Measured after the fix, the same bench at ss: stage 1 tail Vds 0.41 V against 0.33 V Vdsat.)

## sa_latch: decided -5 mV after a -200 mV decision wrongly (hysteresis > 5 mV)
Cause: the NAND SR latch hung directly on the StrongARM nodes xp/xn; its input load depends on its
state (one NAND's stack is conducting, the other's floats), so the side of the last decision carried
less charge and the latch favoured repeating it (benches/blocks/sa_latch.sp, tt: 4 errors of 12).
Fix: an inverter pair on each of xp/xn ahead of the SR latch, so both nodes see the same load; 0 errors
of 12 at tt, ss, ff, and 0.5 mV of hysteresis in sa_offset.sp.

## sa_latch bench: kickback figures read 0 mV
Cause: in the ngspice control section `let win = time > 3.2e-9` is an output redirection, not a
comparison, so the window vector was time itself and the peak search ran on garbage.
Fix: use gt/lt/ne in control expressions and .meas with from/to for windows.

## dco_core: ring held a common-mode latch from the operating point at ss
Cause: with keepers at 0.4 x the main inverters, the even (four-stage) pseudo-differential ring had a
stable state with op = on ~ 0.40 V in a stage (scratch transient from .op, ss 125 C, B0 + 150 uA).
Fix: keepers at 0.6 x main on the stage's own starved rails; the balanced point is then unstable and
the ring starts from .op and from 0 V (benches/blocks/dco_start.sp).

## bias_gen: Vgs/R core settled with its follower starved (PMOS |Vt| ~ 1 V)
Cause: the standard pfet_01v8 needs ~1.3 V of Vsg at W/L = 4 and 11 uA, so the mirror diode sat at
0.53 V and capped the resistor node at ~0.5 V, below Vgs of the sensing NMOS (scratch op, all corners).
Fix: pfet_01v8_lvt mirrors (Vsg ~ 0.65 V); the same change lifted dco_core's summing node to ~1.1 V.

## dco_core: f(I) seemed to collapse below ~300 uA (a bench error)
Cause: the scratch sweep measured 25 rising edges inside a 50 ns run; at 476 MHz the measure fell
outside the run and read as no oscillation. Fix: the decks measure 8 periods after the 6th edge and
size the run to the lowest frequency (40 ns at 430 MHz).

## idac10: 1.9 LSB lost at the 511 -> 512 carry with no mismatch at all
Cause: one 2 um switch carried the MSB's 72 uA, so its 512 units sat ~0.2 V lower in Vds than the
lower bits' units, and at L = 12 in weak inversion that moved the MSB by 0.4 % (benches/blocks/dac_dc.sp, tt).
Fix: switches scaled with the bit (m = 2^k/8), the same current a micron in every switch: every carry
now steps 0.99 to 1.00 LSB at tt.

## bias_gen: constant-gm core for the DCO moved x0.63 to x1.76 over the corners' temperatures
Cause: I ~ 1/(u R^2): flat at the two signoff pairs (ss 125 C R high, ff -40 C R low), but at ss -40 C
with R high it fell to 17 uA and at ff 125 C with R low rose to 48 uA (27 uA at tt; bias_dc.sp with
TEMP set), enough to lose 700 MHz or 550 MHz in the DCO rows run at -40 and 125 C.
Fix: one Vgs/R core feeds the DCO, the DAC and the CTLE: x0.79 to x1.25 over the corners, near R1's x0.83/x1.21.
## lane: behavioural samplers beside the transistor front end stopped on 'timestep too small'
Swapping rx_term and ctle_stage in first, with the XSPICE stand-ins for the samplers, demultiplexers
and divider still in place, stopped the alignment run at a driver corner (25.125 ns, tt) with the
time step at 2.5e-24 s; gear integration, looser tolerances, rshunt and a 2 ps step did not help,
and the same deck on stand-ins alone ran. Not root-caused. Fix taken: the samplers, demultiplexers
and divider were swapped in next, together, which removed the XSPICE bridges from the lane.

## lane: the transistor lane cost 24 ms a time step
The first all-transistor deck (about 800 MOSFETs and the 2,000-element long channel) took ~12 s of
CPU a nanosecond with a 2 ps step. Fix: a 10 ps largest step (edges still take small steps by error
control), KLU in place of Sparse (a fifth faster on this deck), shorter code-search (16 ns) and
alignment runs; the lane at tt now takes about 15 CPU minutes (README).

## dco_core: wire loads on the ring nodes slowed the DCO by about 12 %
Adding the estimated Ccw_* of 2 fF on each ring node moved the code for 625 MHz at tt from band 1,
fine 388 to fine 872, and left the top at ss 125 C at 690 MHz, under the 700 MHz row (dco_range
through dco_corner.py, with the summing diode at 14 units). Cause: the ring nodes carry only ~15 fF
of their own. Fix: the summing diode at 13 units (the stages' share 3/13): 401 to 912 MHz at tt, 324
to 720 at ss 125 C, 512 to 1159 at ff -40 C.

## lane: the first aperture estimate, from the lane's own decisions, was ill-posed
Reading the samplers' decision delay from which delay best explained their decisions in the short
alignment run gave 98 ps at tt, -13.5 at ss and 28.5 at ff: with an open eye, every delay across
most of the UI explains every decision, and the middle of that span is not the aperture. The lane
then sat off centre (IAPD 74 early, 0 late at tt). Fix: a vernier bench of one sampler at the corner,
its input crossing walking in 5 ps steps against the clock, rising and falling (22 ps at tt).

## lane: a +1 % code offset that crossed into the next band landed on the same frequency
The R6 run set linear code 1640 (band 1, fine 872) 32 codes up as band 2, fine 136: the lane ran
722 ppm slow and made no errors, because a band step of 768 codes is exact in current but not in
frequency. Fix: the offset is added to the fine code within the band, as the logic's code would be.

## lane: eye_offset_mv read -11.8 mV at tt
The first all-transistor lane averaged the CTLE output over its 152 compared bits, 1.2 PRBS7
periods; the extra 25 bits hold more zeros than ones, so the figure was the pattern's own mean, not
an offset of the eye (make lane, tt). Fix: the mean is taken over exactly one PRBS7 period (127 bits,
one more one than zeros): -0.09 mV at tt.


## lane: the ring released by en_dco ran 14 % fast for its first nanoseconds
With en_dco held low through the operating point and released by an edge (design review L2), the
ring at band 1, fine 384 started at 698 MHz and came down to 612.3 MHz with a time constant of about 2.3 ns
(periods 698, 647, 631, 622, 617, 615, 614 MHz...). Cause: the release switches XMWB0 and the band
switches on, their drains (dB0) jump from 0 to 0.69 V, and the mirrors' gate-drain capacitance kicks
dco_core's reference gate iref_dco up by 35 mV; the gate relaxes through the 30 uA diode (about
0.7 pF of mirror gates). The lane's 6 ns start then read the frequency 0.6 % high and would have
chosen a code 0.6 % low. Seen in the code-search deck of `signoff sim signoff/rx.toml lane --corner
tt` at commit ab8b165 (dco_1_384), rerun by hand to 30 ns with ck0, iref_dco and ifine written out.
Fix: the lane releases en_dco at 0.5 ns and starts its data and its frequency readings at 20 ns
(8.5 time constants, about 30 ppm at tt); the judged run's dco_error_ppm, drift_ui and its own
sampling offset show what is left. The kick itself is dco_core's; the cell was not changed for it.

## ctle_stage: the kit's mismatch model saw the 80 um input pair as one 5 um finger
Cause: the pair (m=16), the tails (m=20), the boost switches and MIMs (m=2, m=4) and rx_term's
en_fast switches and termination segments carried `m` without `mult`. The kit's mismatch terms
divide by sqrt(W L mult) and take mult=1 by default, so a mismatch run drew one finger's sigma for
the whole device. A scratch run of 100 ctle_stage instances under the tt_mm models (one seed,
inputs swept by a DC source at 1.2 V common mode, bias from bias_gen; build/work/ctle/mm, not
committed) gave the pair alone an input offset sigma of 9.20 mV with mult=1 against 2.37 mV with
mult=16 (the model's 5.456 mV um / sqrt(0.15 x 5 x 16) x sqrt(2) = 2.23 mV). Fix: `mult` beside `m`
on every device of both cells (commit dc07957). The whole stage's sigma is 9.05 mV input-referred at
tt: its load resistors' mismatch (their poly heads above all) outweighs the pair's.

## rx_logic: the ACQ sweep stalled 1.3 to 1.6 % above the rate and passed both lock qualifications
Cause: R5's case, live. With the detector registered (2 words of RTL latency, plus the
demultiplexers' cycle) and r = 2, ki = 9, kp = 12, the proportional and integral kicks arrive when
the slipping phase has moved on about half a UI; the phase then dwells in the late region, the net
lates balance r, intg stands still and Σc ≈ 0, and the IAPD confirmation (r = 0) held the stall too
(it even drifted up in TRACK). `locked` rose at +1.6 % with PRBS errors on every slip. Fix: the
detector is combinational into the loop's registers (1 word from a word's completion to the DAC
code), and r = 4, ki = 8 (s = 1 code a word), kp = 11: the bias r is larger than the anti-pull.
kp = 10 and 12 missed the capture at some rates, so the window is narrow; the model's runs set the
defaults. (Logic bench case cold_long_1g25 at commit dc0dbc8; gain scans on the typed tt and ff
laws, build/work/logic/prof, not committed.)

## rx_logic: warm relock took 14 to 19 us: the first window after the switch to IAPD failed
Cause: when r is removed the phase moves to its new balance and the integral overshoots; the first
CONFIRM window's |Σc| was 35 to 56 against T = 32, so the loop went back to ACQ from intg + Δ and
swept again, twice or three times. Fix: T = 96 (a sweep gives |Σc| = 256 a window at s = 1), T_u =
192. Relock 4.8 and 5.7 us after. (Logic bench warm_relock_plus1 and _minus1, commit 827d419.)

## rx_logic: data lost in the middle of a window unlocked through T_u and the warm sweep ran on a constant pattern
Cause: with the loss in the window's second half the density stayed inside 25-75 % while Σc passed
T_u, so the unlock went straight to a warm ACQ, which swept down on the alternating pattern
(1,1,0,0) until t_acq gave FAIL. Fix: every unlock holds the code in WAIT until a window has data
(density 25-75 %, edge errors at most 1/8), then starts the warm sweep. (Logic bench
loss_of_data_r8, pattern 3, commit 8057a60's parent.)

## rx_logic: an idle taken from ACQ left `locked` high in IDLE
Cause: ACQ went straight to IDLE; en_dco fell on the same pclk edge as run, the ring stopped before
the loop saw run low, and a loop that had just locked kept `locked` high with no clock. Fix: every
idle passes STORE: the loop freezes (mode HOLD) and writes the stored code only if it is in TRACK,
so an idle after an unlock keeps the code stored at the unlock (S4). (Logic bench
idle_phases_r10_slow, commit dc0dbc8.)

## logic bench: the loss-of-data case asked the warm start for a 2 % step
Cause: the case returned the data at +1 % and -1 % of the nominal rate in turn, so every second
relock started 2 % below the new rate; Δ = ⌈0.02 (band S + fine + B0)⌉ is 2 % of the DCO current,
about 1.4 % of frequency on the typed law (f grows about as the current to the 0.7), and can't reach
it. Fix: each return is ±1 % from the rate held before the loss, as R8 asks. The margin left at +1 %
is about 0.4 % of frequency on the typed law; B0 (register) sets Δ. (Logic bench loss_of_data_r8,
commit 8b736f6.)

## bias_gen: ngspice aborted at ss, at every temperature, on the start-up pull-up
The first DCO deck at ss (1.71 V, 125 °C, res and cap high) stopped in ngspice's parameter check:
"Fatal: Pclm = -0.00102272 is not positive" for bias_gen's XSB1 (pfet_01v8, W = 0.42, L = 20).
Cause: that width and length fall in a bin of the kit's PMOS model whose ss parameters give a
negative Pclm; ss at −40 °C aborts too, tt, ff, sf and fs do not. Fix: L = 10 (still a weak
pull-up of about 1 µA); a deck with bias_gen alone ran with no fatal line at tt, ss, ff, sf and fs
at −40 and 125 °C. (Scratch decks in build/work/dco by benches/blocks/dco_at.py.)

## idac10: a code step left the DCO 13 % off 23 ns later
Each bit's units were switched at their drains; a unit switched off fell into triode at 0 V, and
switching 512 of them on moved the charge of their gates on the shared reference line (about
150 pF, about 0.3 mS of diode transconductance: tau ≈ 0.5 µs). In one transient at tt, band 0
stepped from code 0 to 512 read a period of 1625 ps 23 ns after the step against 1862.8 ps in a
fresh run at code 512 (benches/dco_curve.py decks, tt). Fix: each bit steered by a pair of switches
to iout or to vdd, so no unit ever stops: the same step settles within two periods (1863.1 ps).
The DAC now draws its full scale (165 µA at tt) at every code.

## dco_core: the top at ss 125 °C left 3 % for the layout (design review C1)
The top (band 3, code 1023) was 720 MHz at ss, 1.71 V, 125 °C. Fix: B0 from 16 to 14 mirror units
(1536 to 1344 LSBs) to widen the range, and the summing diode from 13 to 10.8 units so that each
stage carries 3/10.8 of the sum: 336 to 775 MHz at ss 125 °C, 534 to 1256 MHz at ff −40 °C
(benches/dco_curve.py at the lane's 10 ps step, commit 6cf228c). The corner ratio of the top
(ff −40 °C over ss 125 °C) is 1.62, so 770 MHz at ss puts the ff top at 1.25 GHz; the top is
1256 MHz, 0.4 % above the 1.25 GHz that the samplers, demultiplexers and divider are rated to.

## dco_curve: ngspice stopped on 'timestep too small' at 46.455 ns
Twice at the same time, 46.455 ns: once where a code step's breakpoint fell, once where a fresh
transient's stop time fell (20 ns of settling and 8 periods at 0.9 × 336 MHz); the trouble node
was the DAC's ammeter, then en_dco's source when the ammeter was replaced. The same deck with the
step at 46.0 ns, or with gear integration, ran. Not root-caused beyond the time's being off the
10 ps step grid. Fix: stop times rounded up to whole steps, and one transient a code (no steps
inside a transient); dco_range at tt then ran at −40 and 125 °C.

## rx_logic: the loop's one-word path is far longer than the 6.4 ns clk_word at ss (estimate, not the flow)
Cause: the detector is combinational into the loop (one word of latency, needed for capture: with
a registered detector, two words, the cold cases missed the capture at 1.125 and 1.25 Gb/s on both
channels, logic bench on a copy). Between two clk_word edges run five popcounts, the 6-bit sum, the
23-bit integral add, the S1 drop, the band-step compare and reload add, the proportional add and
the saturation, plus the window's sum, absolute value and compares, all on ripple adders. A quick
estimate (Yosys generic synth + abc -D 6400 on sky130_fd_sc_hd ss_100C_1v60, OpenROAD global
placement, repair_design and repair_timing, wires as met2, no CTS; scripts in build/work/logic,
not committed) gave a worst setup slack of -37.5 ns (path 43.7 ns, a chain of maj3 carry cells).
With the flow's Kogge-Stone adders (-extra-map lcu_kogge_stone.v) the same estimate gave -32.7 ns,
and -18.5 ns with the warm code's arithmetic (a constant multiply for ⌈x/50⌉) taken out, so the
integral, window and mode chain alone is about four words' budget. The stock flow's own figure is
the flow row's. Not fixed yet: the adds can run in parallel
(candidates intg + c 2^ki + {0, -S1, +(S+M)} and the same plus c 2^kp, chosen by the compares) on
fast adders without changing the behaviour word by word; taking the window verdicts from the
previous word's sums would change the rules (doc/logic.md and model/loop.py with them).

## model: the loop misses the capture at ff -40 C with the register defaults
The model bench at ff (signoff sim signoff/rx.toml model --corner ff, commit 1a3faf5) found no lock
at 1.125 and 1.25 Gb/s in 102 us on the long channel (cold_lock_us 102.4; tt 34.4 and ss 29.0 us
with the same defaults). Cause: the DCO's fine step at ff -40 C is about 540 ppm a code near
562.5 MHz (0.29 MHz), against 225 at ss and 320 at tt; the acquisition gains are in codes, so at ff
the proportional kick (2 codes per unit of c, c down to -14 with r and the ABPD's earlies) moves
the sampling phase by up to 0.2 UI a word and the sweep passes the rate without capture, then
wraps. On a law of constant ppm a code the defaults capture every case up to 450 ppm a code and 3
of 18 at 525 (doc/loop_defaults.rst). Fix: not made. No register set tried meets all three
corners; a fine step within about 400 ppm a code at ff (dco_core, idac10), or acquisition gains
that follow the DCO's step (rx_logic), would. The rows stand unmet at ff.

## model: the first port of the loop locked 1.5 % above the rate (2-word latency, kp 12)
With the first RTL's defaults (r 2, ki 9, kp 12, T 32) and its registered detector (2 words from a
word to the DAC code) the model locked at +1.5 % on a typed response: a bang-bang limit cycle in
which the proportional kicks of +-64 codes made the slipping phase pass both windows (Sigma c ~ 0),
R5's case. Cause: kp 3 steps above ki with two words of delay. Fix: the logic now takes the
detector combinationally (1 word), with r 4, ki 8, kp 11, T 96; the model follows the RTL (held
equal by tests/test_loop_rtl.py). (Runs: build/work/model/try_trace.py, typed tt law.)

## model bench: the first circuit fault for the model crashed the bench instead of moving a row
A planted slip with dco_core's band1 switch on the band0 mirror left bands 2 and 3 at band 1's
current; their transients in the bench's DCO curve started late and benches/dco_curve.py found 7
periods where it needs 8, so the bench stopped with an error (signoff sim ... model --corner tt on a
patched copy in build/work/model). A crash is no catch, and this slip lies close to dco_core's
own planted fault (dco_band1_gate). Fix: the model's fault is a CTLE slip (the b2 capacitors' switch gated by b1), which closes
the long channel's eye and takes jtol_20mhz to 0 at tt while the bench runs through.

## rtl_replay_tb: rx_detect's acq read x in Icarus
The replay of the model's words into rx_logic gave c = x from the first word (Icarus 13). Cause:
rx_logic connects .acq(mode == LM_ACQ), a port expression that names a package constant; Icarus
evaluates it as x (and as 0 in a force written the same way), while a continuous assignment of the
same expression works (a three-line case in /tmp showed it). Fix in the test bench only: it assigns
the expression to a net of its own and forces rx_detect's acq from it; rx_logic.sv has avoided it
since fe9d2c0 by connecting acq through a named net.

## clk_div: en released while ckdiv was high gave an early first edge
Cause: en cut each TSPC stage's output pull-down directly; released while ckdiv was high, stage a's
o fell at the release itself (y high, clock device on), not at a rising edge, so ckd4 rose 332 ps
after the release with its first high time 69 to 97 % of two periods, and clk_word's first high
time was 42 to 66 % of its half period at every release phase, since stage c's clock ckd4b is high
while held (benches/blocks/div_en_release.py, tt, 625 MHz, 16 release phases; figures
en_min_width_pct 42.3, en_align_ps 1015). Fix: en reaches the stages through a latch open while
ckdiv is high and a NAND (hold rises at once when en falls, falls only while ckdiv is high); hold
keeps each stage's y low and stops its precharge, so o first falls at a rising edge after a whole
low half. After the fix: no runt, shortest first pulse 98.1 % (tt, 625 MHz), 98.6 % (ss -40 C,
310 MHz), 96.6 % (ff, 1250 MHz), edges within 69 ps of their steady delay (same bench, commit 31da3a5).

## demux_slice bench: D180 decided the E270 slot at 1.25 GHz
Cause: the bench drove ck180 through the stand-in of ck0's buffer (n 4/p 8), but ck180 also clocks
the four shift registers (about 90 fF); its edge came late enough that D180 sampled the next
quarter-period slot, which changes T/8 = 100 ps after the instant at 1.25 GHz: 13 errors in 96
bits, D180's q equal to E270's (benches/blocks/demux_slice.py, ff, 1250 MHz). Fix: ck180 through
dco_core's own ck180 sizes (n 3/p 6, n 9/p 18): 0 errors in 112 bits at ff, 1250 MHz.

## demux_setup bench: the first cycle read a clock-to-r delay of a whole period
Cause: the retiming flop's state from the operating point was already the one that the first cycle
wanted, so the first crossing of r after the clock edge was the next cycle's; the vernier's reference
delay read 862 ps (ff, 1250 MHz) and every setup figure failed. Fix: two clock cycles with d low
before the vernier; setup 66 ps at ff.

## Loop: gains counted in codes missed the capture at ff −40 °C
Cause: rx_loop's gains were shifts of c in fine codes, but the loop's dynamics are in relative
frequency, and dco_core's fine step near 562.5 MHz is about 225 ppm a code at ss, 320 at tt and
540 at ff −40 °C (α/xl, xl = band·S + code + B0 its current in LSBs): the model bench at ff gave
102.4 µs with 37 of 72 cold cases never captured (doc/loop_defaults.rst, first round). With the
demultiplexers' ckd4 cycle in the model (1.5 words to the DCO, as the hardware), gains in codes
also wrapped 1 to 4 of 72 to 78 cases at tt and ff. Fix: a gain schedule in rx_loop and the model:
c times xl to three significant bits over 2^gx (GX register, default gx 11 with 3/4), in the
sweep, integral and proportional paths alike, so that the loop is the same constant-step loop
(about 220 to 285 ppm a code) at every corner and rate (doc/logic.md, "Gain schedule"). Typed
laws, dev pulses (build/work/loop/tune.py, commit fe9d2c0's tree): every case locked at the right
frequency at tt, ss and ff, with one wrapped case at ss and one at ff (63.6 and 65.7 µs); over six
more seeds 1 wrap in 684 cases.

## R5: CONFIRM passed a phase slipping 3.5 % below the rate
Cause: with the gain schedule, the logic bench's stall_14lsb_r5 with R5's gains (r 2, ki 8, kp 8;
doc/design_review.rst) stalled 3.5 % below the rate (the ABPD's lates balancing r) and raised
locked there (293 PRBS errors after lock). A phase that slips fast turns through every phase within a window,
so the IAPD's earlies and lates cancel and |Σc| stays within T with r = 0: in the model with the
gains at zero and the code held 0.1 to 3.5 % off the rate, every window passed T
(build/work/loop/eerr2.py). Fix: CONFIRM also fails a window with more than bits/512 edge errors
(2 in 64 words): a lock has none (tt cold locks, both channels), the slip below the rate 5 to 11 a
window at −3.5 %. After it, R5's gains never raise locked in 40 µs, the defaults lock with
0 PRBS errors (logic bench, LOGIC_CASES=stall_14lsb_r5, commit fe9d2c0's tree).

## Logic bench: a forced start code raced clk_word's edge
Cause: stall_14lsb_r5 and double_rate_ff_1g125 wrote intg and band from cocotb at an arbitrary
time and read the code 1 ns later; when a rising edge of clk_word fell in that nanosecond the loop
had already moved the code, and the case reported "started: no" (the defaults' run, once the loop's
timing changed). Fix in the bench: the write waits for clk_word's falling edge, half a word before
the loop's next edge.

## dco benches: scratch runs read the ff top 0.15 % below signoff's
The same deck of benches/dco_curve.py gave 1255.5 MHz at ff −40 °C, band 3, code 1023, when run by
hand and 1257.4 MHz under `signoff sim` (a 2 ps step gives 1257.1). Cause: signoff's runs read a
.spiceinit with `set ngbehavior=hsa`, which the scratch runs (benches/blocks/dco_at.py) lacked; the
mismatch draw of a given seed differs too (tt sample 1: carry step 0.2974 against 0.2784 MHz).
Fix: dco_at.py writes signoff's ngspice settings for its runs; the DCO law in doc/interfaces.md was
run again with them and equals dco_range's figures. (An earlier commit message blamed a second
transient in one session; that was not the cause.) benches/run.sh and benches/blocks/dco_corner.py
still run without them.

## demux_slice bench: D180 again took the next slot at ss, 770 MHz
Cause: the bench centred its data slots on the clock sources' instants, but at ss the phase buffers
delay the clocks by about 140 ps; at 770 MHz a slot changes T/8 = 162 ps after the source's instant,
inside D180's aperture (its ck180 buffer is the slowest): 15 errors in 112 bits, D180's q equal to
E270's (benches/blocks/demux_slice.py, ss, 770 MHz). Fix: the slots move later by the buffers'
delay (a third argument, 140 ps at ss): 0 errors in 112 at ss, 770 MHz (commit of this note).

## Tracking ki 6 slowed the warm relock at ff's low codes (CONFIRM shared the tracking gains)
Cause: with ki 7 in TRACK intg wandered 5 to 7 codes (99th percentile over 128 words, tt, long,
10 ps), and the logic bench's data_stop_before_idle_s4 read the stored code 3 codes from the code at
the loss (±2 allowed). ki 6 halves the wander, but CONFIRM used the same gains: right after the
switch to IAPD with r = 0 it failed windows, and idle_phases_r10_slow (ff law, 1.1 Gb/s, band 0
code 53) relocked in 12.8 and 20.0 µs (> 10) in 2 of 50 tries (commit b2aa445). T 128 mended the
relock in the model but let R5's gains raise locked off the rate in stall_14lsb_r5
(commit fd09fdc), so it was not kept. Fix: the confirmation has gains of its own (GAIN_C, ki 7,
kp 11), tracking keeps ki 6 (commit 8238603); model, ff typed law, 81 warm cases: worst 6.3 µs.

## lane: rx_logic acquired the lane's code on a typed law, not on the law the lane measured
The lane's second round measured the DCO law at its corner (benches/dco_curve.py, as the model
bench does) but benches/logic.py's acquire() took only a corner's name and ran rx_logic on the law
typed in from earlier dco_range runs (DcoLaw.typed). At tt the two agreed within 24 ppm at the code
(624.974 against 624.998 MHz; `signoff sim signoff/rx.toml lane --corner tt`, commit 2fb22af), but
at ff the typed law read 465 ppm under the lane's own measurement at the first round's code, close to
R6's 500 ppm. Cause: the acquire() interface was written before the lane called it. Fix: acquire()
takes a DcoLaw (the measured law's table at every code goes to its run folder) or a corner's name;
the lane hands it the law it measured (commit 26006ab). The stand-in test now runs the real
acquisition on the stand-ins' measured law and gets their known code (band 1, fine 529 within 4),
and a law 8 % fast handed to acquire() must fail R6 before the lane's long run.

## lane replay: Icarus stopped on `import rx_pkg`
benches/lane_replay_tb.sv was compiled ahead of the RTL package, so Icarus found no rx_pkg when it
read the bench (first replay test, commit 2fb22af's work). Fix: the bench goes last in the file list.

## lane: at ff the lane's DCO ran +717 ppm at rx_logic's code, past R6's 500 ppm
CI's run in a clean clone at commit c4300c4 (`bash .ci/run`, lane at ff) stopped the lane after its
alignment run: rx_logic, acquiring on the law measured in the run, stored band 0, fine 304, which the
law put at 625.185 MHz (+296 ppm, the loop's last code before its dither), and the transistor lane
ran at +717 ppm there. Cause: the law from three transients a band, interpolated on the DAC's
current, read 407 ppm low at band 0, code 303 at ff −40 °C, where one code is about 460 ppm near
625 MHz; its check transient elsewhere (band 1, code 256) had read only −181 ppm. Fix: the lane
anchors the law at the rate, with one more transient in each band that holds rate/2, and rescales
that band to it before rx_logic acquires (commit eb5ae30). The same lane at ff then ran +223.5 ppm
at rx_logic's code in its alignment run (`signoff sim signoff/rx.toml lane --corner ff`, working tree
at eb5ae30). The model bench's law keeps its three transients a band: its rows do not hinge on a few
hundred ppm.

## dco_core layout: ring nodes of 10 to 12.5 fF in the first draw
The first draw of dco_core (layout/dco_core.py at commit 0e41e73; `signoff extract
signoff/dco_core.toml`) carried 10.2 to 12.5 fF of wiring on each ring node against the 2 fF the
schematic had assumed, 2.6 to 3.6 fF of it to the node's own partner. Cause: six met1 tracks at the
least spacing in a 3 µm channel between the PMOS and NMOS halves, en and enb among the node tracks,
the gate contacts' li under the partner drain's met2, and links drawn past their last gate. Fix: the
NMOS halves toward the centre line, a 0.65 µm gap crossed by straight gates contacted over their
sources, the node tracks on met3 over the NMOS half, the stage sinks moved into a bank beside the
PMOS bank, en and enb beside the diffusions (commits f6bf8f9, d069d3e): 5.3 to 6.7 fF.

## dco_core extracted: the ring's top misses dco_high at ss
`signoff sim signoff/rx.toml dco_range --corner ss` on the extracted dco_core gave high_mhz 641.96
at 125 °C and 654.10 at −40 °C (layout at commit d069d3e) against the 700 MHz row; the schematic with
2 fF a node gave 774.6. Cause: 5.3 to 6.7 fF of wiring a ring node (1.25 to 1.58 fF of it between
the two nodes of a stage), where the row is crossed at about 0.75 of that (single transients on the
same netlist, doc/layout.rst). Open: a tighter stage, or more current a stage (one of XMPD's ten
units out gives 670.74 MHz there); the circuit was not changed.

## dco_core: the drawn ring's wire needed more drive a stage (dco_high at ss)
Cause: the drawn ring nodes carry 5.3 to 6.7 fF of wiring (d069d3e) where the schematic had
estimated 2 fF, so the extracted top at ss 125 °C, band 3, code 1023 fell to 622.54 MHz (an
uncommitted draw before f6bf8f9), 646.75 (f6bf8f9) and 641.96 MHz (d069d3e) against 700.
Fix: more current and drive a stage (commit 51091fb): the summing diode 8 units (XMPDT out), so each
stage gets 3/8 of the sum; ring mains W 4/2 (were 3/1.5); keepers W 2/1, 0.5 x the mains (were
0.6). The layout then put the cross-centre links straight onto their gates and equal dummy wire on
the eight nodes, 5.90 to 6.14 fF (6b093f3). `signoff sim signoff/rx.toml dco_range` at 6b093f3:
ss 125 °C high 746.29, low 338.50, overlap 26.95 MHz; ss −40 °C high 769.08; ff −40 °C low 519.95,
high 1222.70 MHz; ff 125 °C low 500.84, high 1093.01 MHz; all rows met. dco_phase: 6.80, 9.12,
5.11 ps at tt, ss, ff.
From .op and from 0 V the extracted ring starts at band 0, code 0 (ss 125 and −40 °C, tt,
ff −40 °C, ff 125 °C 1.71 V) and at band 3, code 1023 (ss 125 °C, tt, ff −40 °C) with the keepers at
0.5 (benches/blocks/dco_start.sp and a band-3 copy through benches/blocks/dco_at.py, doc/layout.rst).

## rx_logic: on the extracted dco_core the loop locked 1.7 % off at ss and warm relocks took 50 µs
The model bench on the extracted ring (6b093f3) missed cold_lock at ss (102.4 µs), warm_relock at
tt and ss (49.9, 53.3 µs) and cold_lock at tt (67.6 µs). Replayed in the model from the runs' own
laws and pulse records. Causes: (1) at ss, 1.1828 Gb/s (band 2 code 132), the loop captured at band
2 code 133, its integral's wander crossed L and stepped to band 1 code 944, 1.7 % above the rate,
inside a window already counted good; the window's end gave q = N, CONFIRM sees no edge errors
above the rate, and the loop locked +17,423 ppm off. (2) Δ = ⌈0.02·x⌉ moved band 2 code 293 by only
+1.20 % of frequency on the ss law, so after a +1 % drift the warm sweep began 0.2 % above the rate
and missed the capture. (3) Any missed warm capture swept on to the wrap (44 µs at tt).
Fix (commit d691ba2, rx_loop and model/loop.py alike): a band step or wrap in ACQ restarts the
window and q; Δ = ⌈x/32⌉; a warm sweep that passes stored − Δ unlocked reloads warm(stored) once.
`signoff sim signoff/rx.toml model --corner tt,ss,ff -j 1` at d691ba2: cold 67.6 / 25.2 / 39.4 µs,
warm 6.62 / 6.78 / 6.58 µs; logic bench 0 failures in 20 (warm relocks up to 8.89 µs, were 6.34).
Open: cause (4), the cold capture itself misses on the long channel (1 in 312 cases at tt, 2 in 360
at ss, 4 in 264 at ff over 24 seeds) and a miss costs a wrap; tt's 1.3 Gb/s, long, seed 1 is one
(67.6 µs > 60). Not a DCO-law effect (δ·G at the lock codes 174 to 285 ppm a code, as on the typed
laws); no register set tried removes it (doc/loop_defaults.rst).

## rx_logic: a missed cold capture cost a wrap (tt 67.6 µs on the extracted dco_core)
Cause: the cold sweep passed the rate (tt, 1.3 Gb/s, long, 10 ps, seed 1, band 1 code 357) without
capture, swept on to band 0 code 0, wrapped and locked on the second pass; the capture misses about
once in 300 to 1000 passes on the long channel and nothing gave the loop a second look near the
rate. Fix (commit 18d9c8a, rx_loop and model/loop.py alike): eight words in a row with c ≥ 0 in ACQ
(the phase dwelling near the rate: within 0.56 % in every such run of the model bench's cold cases)
arm the reach from that code, once a pass; passing its floor unlocked reloads warm(hint) once. That
case then locks at 26.1 µs (one reload); over 24 seeds, the d691ba2 runs' laws: wraps 0 of 936 at tt (was
1), 1 of 1080 at ss, 5 of 792 at ff. Open: the ff misses show no dwell (the proportional kicks swing
the DCO ±0.8 % across the rate), so they still cost a wrap (64.9 to 74.7 µs); on the merged-finger
extraction (80b3f9a) the model bench at 18d9c8a read cold_lock 33.8 / 60.4 / 73.7 µs at tt / ss / ff,
ss and ff each one wrapped case (the same figures without the hint, at d691ba2).

## CI: the extracted dco_core tripled the DCO's transient time
With dco_core drawn, every bench that names it simulated Magic's extraction: 334 kit-device
instances, one a drawn finger, against the schematic's 111. A DCO transient (tt, band 1, code 512)
took 25.6 CPU s against 9.0 on the schematic, and the CPU of CI's benches would have grown by about
100 minutes (dac_steps' 10 samples alone 60 CPU min), past CI's 30 minutes. Cause: fingers in
parallel are each a BSIM4 instance. Fix (commit 80b3f9a): layout/merge_fingers.py merges parallel
fingers (same model, gate, bulk, diffusion nets, w and l) into one instance with m = mult = N, sizes
averaged in one orientation; the configurations name the result as dco_core's `extracted`, which
signoff holds to the schematic and to Magic's capacitance. 110 instances; the same transient 7.6
CPU s and 7 ppm from the unmerged netlist; dco_range at every corner equal to 0.01 MHz (CI at
129a274 against the design runs at 6b093f3); CI's main batch of rx.toml took 13.2 minutes.

## lane: at ff the alignment run's operating point failed with the extracted dco_core
CI in a clean clone at 129a274: on the merged extraction at ff, 1.89 V, −40 °C, gmin and source
stepping failed under KLU, ngspice fell back to its transient operating point, and the lane stopped
on "source stepping failed". Excusing the warning where the transient op reported success
(commit 2d45b7a) was wrong: the state it found left the CTLE with no data ("no data reached the CTLE
output in the alignment run", `signoff run signoff/rx.toml --only faults`, clean run at 6397114).
The same deck's `op` converged without KLU (c2p 1.35969 V) and with KLU and `option rshunt=1e12`
(1.35964 V). Fix: the lane's decks carry `option rshunt=1e12` (1 Tohm a node, 1.9 pA at 1.89 V), and
a failed stepping stays fatal whatever follows it (tests in tests/test_lane_bench.py). The ff
alignment deck then completed its source stepping and its transient.

## Faults: a regenerated patch lost its first lines, another no longer applied
CI at 129a274 refused tests/faults/dco_band1_gate.patch (no 'deliberate' in its first lines: the
shell read the header from the file it was rewriting) and logic_wrap_to_code0.patch (rx_loop's wrap
moved by 18d9c8a). Fix (commit 6397114): the header written again; the patch made again from the
present rx_loop.sv; every patch in tests/faults/ checked with `patch --dry-run` on the tree.

## Fault dco_band1_gate: a schematic-only slip would no longer reach the benches
Once signoff/rx.toml gave dco_core its layout key (commit 601c74b), dco_range simulated the
extracted ring, and the fault's patch to cells/dco_core.spice alone changed nothing that it
simulated: the fault would have gone uncaught. Cause: the slip lived in one view of a block that now
has two. Fix (commit 1a5aef6, header mended in 6397114): the patch makes the same slip in the
schematic and in layout/dco_core.py (the band1 switch's gate strapped to the band0 line), its build
draws the GDS and the extraction again, LVS still matches, and dco_overlap falls to −254 to −144 MHz
(`signoff run signoff/rx.toml --only faults` at 6397114; caught again in CI at e74f348).

## bias_gen: the DAC's reference did not come up from 0 V in a uic run (open)
Found by the layout's start-up runs (benches/blocks/dco_start.sp through benches/blocks/dco_at.py,
band 3 code 1023, extracted dco_core at 6b093f3): with every node at 0 V and vdd stepped up in 1 ns,
iref_dac sat at 29 mV for the 290 ns run (600 mV from .op) and the DCO ran 11 to 15 % slow (702.7
against 788.5 MHz at ss 125 °C). Cause not found yet; the .op start is right. Open on
signoff/pending (dac_reference_start_from_0v) for R14's start-up bench.

## The lane's supply ammeters: the operating point failed under KLU
With each block on its own 0 V ammeter from one vdd node (commit b9dc570), the lane's decks lost
their operating point where the one-supply decks had found it: R6's run (``signoff sim
signoff/rx.toml lane --corner tt --at code_offset_pct=1``, band 1 fine 250) stopped on "source
stepping failed" in its alignment deck; with ``option itl1=500`` (commit 123b56c) that deck
converged, but the ff lane (band 0 fine 349) and the 1.125 Gb/s lane at tt (band 0 fine 660) then
failed dynamic gmin, true gmin and source stepping and sat in ngspice's transient op for over 10
minutes (both stopped by hand). The same decks' ``op`` with one supply node converged (ff by source
stepping, 1.125 Gb/s by plain Newton), and at ff the ammeter deck converged with Sparse in place of
KLU. What differed: with the ammeters the node vdd carried no device at all, only the sources'
branch currents and the 1 Tohm shunt. Fix: each block on its own ideal source at vdd from ground
(the node vdd keeps its source and feeds nothing; a block left on it shows as the blocks missing the
total), and ``option itl1=500`` taken out again. Those decks' ``op`` then took the one-supply decks'
paths and reached their point: every node voltage equal as printed, at ff and at 1.125 Gb/s.

## rx_term: en_fast's divider left START at 342 µs against a 35 to 60 µs lock (R14)
Cause: the blocks (2 × 100 nF) charged through a 0.29 kΩ Thevenin divider plus the terminations
and the long channel's DC resistance: τ ≈ 200 nF × 0.35 kΩ, 10 mV of 1.2 V in 342 µs at tt (R14's
design deck). Fix (commit 54a9b7c): a 40 Ω divider of one res_high_po unit (ratio 2/3 by
construction) with switches at ~3 % of their legs; 88.1 / 95.7 / 83.0 µs from START's entry at tt
/ ss / ff (`signoff sim signoff/rx.toml startup`), ~10 mA while en_fast is high. Below ~57 µs no
divider can go: the channel, driver and terminations alone leave 200 nF × 60 Ω = 12 µs of τ.

## rx_term: a large L = 0.15 µm en_fast switch lifted vcm at hot through its off-leakage
Found while resizing the path: a 1 mm PMOS switch at L = 0.15 leaked into the 20 kΩ that holds vcm
and raised it 8 mV at ss 125 °C (a 3 mm one 24 mV; .op of rx_term with en_fast low). The leakage
is 0.31 nA/µm at ss 125 °C and 11 nA/µm at ff 125 °C for pfet_01v8 at L = 0.15, 0.4 pA/µm at
L = 0.35; the old 50 µm switch already put vcm 8 mV high at ff 125 °C, 1.71 V (1.148 V against
1.140 V). Fix: the PMOS switch at L = 0.35 (vcm 1.1398 V there with the 4 mm switch).

## startup bench: the ammeters read ±0.7 % of trapezoidal ringing on a 150 pF node
The first run B read iref_dac 0.7 % low and iref_dco 0.8 % high at START's end (tt) with every
node within µV of the operating point: at 0.1 µs steps the trapezoidal rule's capacitor current on
idac10's 150 pF gate line flipped sign every step and never decayed (10.381 and 10.234 µA in turn,
the mean the .op's 10.307 µA). Fix: runs A and B integrate by Gear's rule (0.0003 % after it).

## startup bench: the ring's runs from run B's state kicked the bias to zero at ss
With `.ic` on every node and `uic`, the devices' inner body nodes (name#body, which .ic can't set)
started at 0 V; their junctions pulled bias_gen's outputs to zero for ~10 ns and the ring released
at START's end had not settled in its window at ss (dco_curve's check: 1493.5 against 1356.4 ps).
Fix: `.ic` without `uic`, so the transient's operating point pins every named node and solves the
inner ones; the released ring then reads 746.27 against 746.29 MHz at ss.

## bias_gen: the DAC's reference from 0 V (the open entry above): no fault, the run was short
R14's start-up bench on a 10 µs supply ramp with en_bias at START's entry: bias_gen's currents are
within 1 % of their .op 2.2 / 2.7 / 3.3 µs after it and idac10's output at code 1023 within 1 %
after 5.0 / 6.3 / 8.3 µs (ff / tt / ss): the 10 µA reference charges idac10's 150 pF gate line, so
a 290 ns run saw it far from its level. The ring started with the bias from zero at tt ran at
832 MHz over 100 to 200 ns after en (957.6 MHz at its .op), and at START's end it is within 0.1 %
of the .op frequency at every corner. No start-up change is needed in bias_gen.

## Model: the statistical eye and JTOL counted the samplers' offset alone
The model bench estimated eye_width_1e12_ui and jtol_20mhz at ±30 mV, the samplers' own budget.
The CTLE chain puts its own offset at the samplers' inputs, common to the lane's four samplers:
σ 9.18 / 8.19 / 10.00 mV at tt / ss / ff, mean within 0.04 mV (benches/ctle_offset.py, 200
mismatch samples a corner by operating point; `signoff sim signoff/rx.toml ctle_offset`, commit
c19fbce). Stage 1's share at the samplers is 5.3 mV and stage 2's own 7.5 mV at tt (stage 2's DC
gain 0.72); the cause within each stage is the earlier note's (the load resistors' heads). Cause:
no row or budget took the CTLE's offset (pending row ctle_offset_not_budgeted). Fix (commit
6275779): the model bench measures the chain's offset in its own run and estimates the eye at
1e-12 and JTOL at |mean| + sqrt(30² + (3σ)²), 41.1 / 39.1 / 42.8 mV (the two offsets are
independent; this keeps the sampler row's 3σ coverage). In a clone at 8a6aa0f with the change,
`signoff sim signoff/rx.toml model --corner X`: jtol_20mhz 0.523 → 0.484 (tt), 0.453 → 0.422
(ss), 0.531 → 0.492 UIpp (ff); eye_width_1e12 0.715 → 0.692, 0.657 → 0.642, 0.706 → 0.674 UI; all
above 0.3 UIpp, so no sizing change. At c19fbce (rx_term's new en_fast path): 0.484 / 0.422 /
0.492 UIpp at 40.8 / 38.8 / 42.5 mV. Adding the two 3σ bounds linearly (54.9 to 60.3 mV, a scratch
run at 8a6aa0f) still gave 0.469 / 0.406 / 0.445 UIpp; the four samplers at +38.8 mV, or at
+, −, −, + 38.8 mV, in the loop model's JTOL runs as well (scratch, ss, c19fbce) gave 0.438 UIpp.

## ctle_offset: 50 chains in one operating point ran over 10 CPU min in 6.7 GB
The first deck held every sample's chain with its four samplers in one netlist. Cause: the kit's
FET subcircuits hold every model bin, copied into each instance, and ngspice's parse grew as the
square of the instances (tt, samplers left out: 5 chains 1.2 s, 20 chains 14 s, 50 chains 97 s);
the samplers were 104 of a chain's 147 FETs and carry no DC current. Fix (commit a016fe0): the
samplers out (with them, a 5-chain deck gave the same offsets to every printed digit at 7.9 times
the CPU), four chains a deck with a seed a deck: 200 samples in 31 to 40 CPU s a corner.

## ctle_offset: its check for a seed not taken failed on a coincidence
The first check asked that all 200 printed offsets differ; at ss in the model bench two chains of
different decks printed −3.44877 mV (six digits) and the bench stopped. Fix (commit a016fe0): a
deck fails only when all its chains repeat another deck's (tests/test_ctle_offset.py has both
cases).

## rx_logic's flow: the stock setup repair on a path eight words long
The first runs of flow/rx_logic.sh (TNS_END_PERCENT 10) spent 3.5 of the flow's minutes in setup
repair after floorplan, CTS and global routing on a path of about -53 ns (rx_loop's one-word path,
"rx_logic: the loop's one-word path" above); the floorplan's repair ran for 800 passes over the
worst 10 % of 687 violating endpoints, and the two later ones gained about 1.1 and 0.2 ns. Fix:
flow/setup_effort.tcl: where the worst setup slack is beyond one clk_word period, the floorplan's
repair works on the worst endpoint only (-63.2 to -53.8 ns in 17 s, run at 7f9503b) and the repairs
after CTS and global routing fix hold alone (their setup margin at twice the worst slack: at 1 ns
below the slack seen before global routing, the global route's parasitics moved it from -55.9 to
-66.1 ns and 40 endpoints went to a repair of 143 s). Otherwise the stock repair runs.

## rx_logic's flow: the detailed router's slow convergence
With the platform's defaults (no cell padding, 20 % off every routing layer) the global router put
met1 and met2 at 47 and 45 % and met3/met4 at 12 and 8 %; the detailed router began with 3506
violations (1976 of them met1 shorts beside the cells' pins), took about 2 minutes an iteration
and had 1602 after three; pin access took 2:52 in global routing and 3:47 in detailed routing.
Padding the cells (2 sites each side in global placement, 1 in detailed placement) cut pin access
to 1:11 and 1:27 but left 3256, 1457 and 1382 violations. Fix: the padding, and global routing's
capacity on met1 and met2 cut by 50 and 35 % (flow/fastroute.tcl): 2082 violations at the first
iteration, none at the fifth (run at 7567640).

## rx_logic's flow: antenna repair after detailed routing
The detailed router's wires broke the antenna rule on two or three nets that the global route's
repair had passed; their repair (diodes, then a second pin access and routing pass) cost 2 minutes
of the flow, also with a second repair at 20 % ratio margin after global routing. Fix:
flow/antenna_margin.tcl repairs again after global routing at 50 % margin (35 more diodes); the
routed check then found none at 7f9503b and 5e33924, and two at 45d7db4 (rtl/ as at b78fa96), which
the flow's own pass after detailed routing repaired (0 in the end; that run took 15 wall minutes).

## rx_logic's flow: the RTL edited during a run
A run read rtl/ from the shared tree while rx_loop was being restructured there: make saw the
sources newer than its synthesis and synthesised again half-way through the flow, on uncommitted
RTL. Fix: flow/rx_logic.sh copies rtl/ into its run folder first (RX_RTL_REV=COMMIT takes it from a
commit) and names the source in the run's run.txt and figures.

## rx_logic's flow: the APB read path against 40 % port budgets
rx_apb's read path is combinational from paddr to prdata; with input and output budgets of 40 % of
pclk each it kept 4 ns and missed by 0.75 ns at ss (routed, run at 7567640). Fix: 30 % each
(doc/interfaces.md, "rx_logic's timing constraints"): +1.74 ns at ss (run at 7f9503b).

## rx_logic's flow: the tie cells' padding named by Liberty cell
flow/pad_conb.tcl first gave set_placement_padding -masters a Liberty cell list, and detailed
placement stopped (DPL-0039: no master matched). Fix: the master's name.

## rx_logic's flow: the platform's full-adder map on the loop's path (not changed)
The sky130hd platform maps adders onto full- and half-adder cells (ADDER_MAP_FILE): the routed worst
path at ss (u_loop.band[0] to u_loop.fine[5], 62.3 ns of arrival) runs through 33 fa and 20 ha
cells, a ripple chain. Without the map (the flow's Kogge-Stone adders kept) the same RTL routed at
-34.43 ns at ss and -6.29 ns at ff (against -54.66 and -12.01), but with 10758 cells against 8033
and 19.5 wall minutes against 11 (detailed routing 9 minutes and a second antenna pass), over the
flow's CI budget (run at 8e2b0e1 with ADDER_MAP_FILE emptied in flow/config.mk, not committed;
the -54.66 ns run at 7f9503b; rtl/ as at 18d9c8a in both). Kept: the platform's map.

## rx_logic: no loop tried meets clk_word's 6.4 ns at ss and still captures (open)
The present loop needs 1 word from a word's completion to its proportional kick (1.5 words from its
last bit to the DCO); its detector alone takes 7.35 ns at ss_100C_1v60 (Yosys + abc, no wires). Three
attempts, each in the model on the typed laws (benches/model.py's cold and warm cases) and in
synthesis at ss; scripts and the RTL patch in build/loop_helper/, not committed (runs of 2026-12-20):
1. More latency, same loop. The DAC code applied one word later (2.5 words from the last bit): 39 of
   78 cold cases missed at tt (kp_acq 9, 10, 12: 78, 78, 77); half a word later (2.0 words): no
   miss, worst 80.0 µs. Cause: the kick, a word later, swings the phase past the ABPD's late side
   (c from +5 to −15 a word) and the sweep never dwells. A lower ki (7) captures (0 misses in 21
   tt cases) but sweeps at 0.5 code a word: 63.7 µs.
2. Two sweep rates for 2.5 words: r_far = 8 virtual earlies (1 code a word) until the phase dwells
   (HINT_RUN words with nL − nE ≥ r), then r = 4 (0.5 code a word); the reach's retry also slow;
   ki_acq 7. Model (code delayed one word): cold 33.4 / 25.6 / 43.4 µs at tt / ss / ff, no miss.
3. That loop pipelined in RTL and model alike (tests/test_loop_rtl.py's four replays equal word for
   word): detector registered (first half word counted from the falling edge), kick from the
   registered c in quarter codes, integral a word later, window verdicts two words after the
   window, gain schedule and warm codes from pipelines. Model: cold 34.3 / 25.7 / 42.5 µs, no miss;
   warm 8.17 / 7.14 / 7.02 µs (were 6.56 / 7.08 / 6.96). Logic bench 18 of 20: idle_phases_r10_slow
   relocked once in 10.19 µs (200 relocks in the model at ff, 1.1 Gb/s: 4 above 10 µs) and
   stall_14lsb_r5 with R5's gains locked 1 % above the rate (4 of 20 seeds in the model; TRACK
   then held +1.36 % with Σc ≈ 0: a phase slipping uniformly above the rate passes every lock rule).
   Timing, routed by flow/rx_logic.sh (uncommitted at the time): setup WNS −11.98 ns (TNS −1913 ns)
   at ss and +0.77 ns at ff, hold met at both; the present RTL in the same flow: −52.99 ns (TNS
   −7420 ns) at ss and −11.52 ns at ff. The worst ss path: S and M through the band step's offset
   into the 28-bit integral add (a ripple of fa_2 cells) to cp1_intg.
Why the row is out of reach for this loop: the capture needs the kick within 2 words of a word's
completion (3.5 words from its last bit failed: ki 6, kp 10, r_far 12 to 15 missed or passed 60 µs
at ff on half the cases), and at ss the detector (7.4 to 7.7 ns) and the kick (c times the scheduled
gain plus the code, saturated: 11.4 ns register to register with abc's adders) need about 19 ns
against those two words' 12.8 ns, before wires. The stock flow adds to it:
sky130hd's adder map (extract_fa to fa/ha cells) makes every adder a ripple chain, 0.9 ns a bit at ss
(a 10-bit accumulator 8.6 ns unplaced; 3.2 ns with abc's own adders). The same flow with
ADDER_MAP_FILE empty (a scratch copy of flow/, not committed), routed: the present RTL −34.29 ns at
ss and −6.27 ns at ff; attempt 3 −4.63 ns at ss (worst: the first stage of the warm codes and of xl,
band S + code + B0, then the integral's update and the PRBS count) and +0.63 ns at ff. Not fixed:
the present RTL is kept. Options open: time the ss Liberty at the DCO's ss top (774.6 MHz on
the typed ss law: 10.3 ns), leave adders to abc in the flow, or a capture that tolerates 3 words.

## rx_logic: a rate step of 1 % or more in TRACK left `locked` high while the phase slipped
Found while tracing attempt 3 above, then run on the loop at f8a5ffa (model, typed tt law, 1.25 Gb/s,
long channel, 10 ps, seeds 1 to 3; a cold lock, 5 µs held, then the data rate stepped; scratch
build/loop_helper/slipstep.py, not committed): a step of ±0.5 % unlocked within 0.7 µs and relocked
at the rate; steps of +1, +1.5, +2, +3 % and −1, −1.5, −3 % left `locked` high for the 30 µs run,
the DCO 1.8 to 3.2 % off the new rate. Cause: a phase slipping uniformly gives Σc ≈ 0 with the IAPD
and r = 0, its transition density and edge errors stay within R8's bounds, so no unlock rule fired;
the tracking gains' proportional dwell pulls in about 0.5 % and no more. Other signatures tried
(model, build/slip_helper/, not committed): |c| summed over a window is larger at a lock (440 to
470) than in a slip (200 to 450); sign changes of c a window (12 at a lock, 23 to 60 in a slip) are
32 to 33 under 20 MHz SJ of 0.3 UIpp and more, and 37 to 41 under 50 MHz SJ of 0.2 UIpp, so a
bound on them would cost JTOL; CONFIRM's bits/512 on edge errors left −3 % held for 25 µs in two of
four seeds at tt. Fix (749895d): TRACK also unlocks on a window with more than bits/2048 edge errors
(`EERR_TRACK_SHIFT` = 11: any in the default 64-word window), RTL and model alike (doc/logic.md, R8).
A lock had none in 30 µs (tt, ss, ff; 1.125, 1.25, 1.375 Gb/s long, 1.25 short; seeds 1 to 3); a
slip passing half a UI makes them. After it (model, typed laws, seeds 1 to 3, 40 µs after the step,
build/slip_helper/step.py): ±1 to ±2 % unlock 0.7 to 2.3 µs after the step and relock 4.7 to 14.2 µs
after it; −3 % unlocks 0.7 to 8.1 µs and relocks 10.2 to 20.3 µs after it; +3 %, beyond the warm
sweep's reach (stored + Δ), unlocks in 0.7 µs and relocks after a wrap 43.9 to 53.6 µs after the step
(200 µs runs); every relock within 0.01 % of the new rate, none dropped. Model bench (`signoff sim
signoff/rx.toml model --corner X`, 749895d's tree): JTOL 0.484 / 0.422 / 0.492 UIpp at tt / ss / ff
(as before), cold_lock 33.8 / 60.4 / 73.7 µs (as before), warm_relock 6.62 / 6.78 / 5.74 µs, no cold
misses. Logic bench 21 of 21 with the new case rate_step_track. Not run: the flow (one more compare
on the window's edge-error count, beside eerr_ok's). Left: the rule trusts that a lock gives no edge
error in 64 words; that was run with the Link's default sampler noise (0.5 mV rms), offsets, DCO
jitter and supply noise, not with more.

## CI: the flow bench listed first in signoff/rx.toml still started last
CI at 25923a7 took 27.1 minutes: the flow (13.0 wall minutes on two threads) started after the model
and logic benches and ran alone at the end. Cause: moving its [[bench]] entry to the top of
signoff/rx.toml (a1cc0af) changed nothing; signoff starts the benches in the order of the rows that
use them, and the flow's rows are the last of the locked limits file (CI at a1cc0af: the flow again
last, 24.3 minutes in all). Fix: none in the order; the entry's comment says what sets its start
(abd9f56). The flow's threads (two) were left as tested; more would shorten CI's tail. CI at
8bbec5f (a clean clone, green) then took 30.4 minutes, past the 30 it aims at: the flow started 9.5
minutes in and took 14.9 (detailed routing 677 s against 566 s at 25923a7), the faults 331 s against
225 s. Not fixed: the flow on four threads in CI's tail, where most cores are idle, is the next
step; it was not tried, as its routed figures would need a run of their own first.
Later: the locked limits now lead with the flow's and the logic's rows, so the flow starts first,
and it runs on four threads (flow/config.mk, benches/flow.py).

## rx_logic's flow: global routing failed on congestion with the pipelined loop
The first route of the pipelined loop (rtl/ at 63a8783, 14,855 nets, CORE_UTILIZATION 40) stopped in
global routing on 5 overflows (GRT-0116); the cells had been placed at 48 to 51 % of the core. Cause:
the pipeline's registers and parallel candidates grew the block from about 8,000 to 16,700 cells on
the same utilisation target. Fix: CORE_UTILIZATION 35 (flow/config.mk): global routing at dfb753a
with no overflow, 0 route and 0 antenna violations.

## rx_logic's flow: band and fine from the falling edge missed their quarter word at ss
At dfb753a the routed band/fine ports missed their budget (launched on clk_word's falling edge and
taken by the DAC's register a quarter word later, flow/constraint.sdc) by 0.50 ns at ss. Cause: the
fine flops reset to code 1023 and so were set-type flops, whose clock-to-output at ss (1.43 ns
driving the 80 fF port) is slower than a plain flop's. Fix (7596069): fine and band's DAC copy are
held inverted inside rx_loop, so their launch flops reset to 0; the port is the inverse.

## rx_logic: abc folded the adders into ripple chains of majority cells
With the kit's full-adder map removed (flow/config.mk), abc still made every adder off its critical
path, rtl/rx_add.sv's Kogge-Stone trees included, into chains of maj3 cells (about 0.9 ns a bit at
ss), and its delay target changed nothing (3200 and 6400 ps gave the same netlist). Keeping
rx_add as modules of their own (SYNTH_KEEP_MODULES) made the worst path worse (-8.26 against -3.46
ns, synthesis alone). Fix (7596069): rx_add marks its prefix levels as kept nets, so abc maps each
level and cannot fold the tree (estimate at ss after sizing, no wires: -2.99 to -0.99 ns with the
retiming of the same commits); the cost is area (about 112,000 to 208,000 um2 in the estimate).

## rx_prbs7: the parallel checker's error sum missed clk_word at ss
The first parallel checker (its 16 error bits registered, then summed into the count) had a -2.54
ns path from the error bits through the sum and the saturating count at ss (synthesis, no wires).
Fix: three stages (error bits, their sum, the count; PRBS_LATENCY = 3 in rx_pkg.sv); the lane's
replay reads the latency from its bench's first line (benches/lane.py).

## Loop: the pipelined loop missed captures with the one-latency defaults
At 2.25 words from a word's last bit to the DCO (the kick) and the integral 1.5 words after it
(dfb753a, model equal to the RTL word for word), the present defaults (r 4, ki 8, kp 11, HINT_RUN 8)
missed captures: the logic bench failed 9 of 25 cases (cold 1.125 long, 1.125 and 1.375 short,
double_rate, loss_of_data_r8, band_edge_r9, idle_phases_r10 fast and slow with a 20.04 us warm
relock at ff, data_stop_before_idle_s4), and the model locked 6 of 9 tt cases (long channel, seeds
1 to 3). Cause: the same sweep and gains with 0.75 word more delay swing the phase past the rate.
Fix: the capture rules of doc/logic.md ("Capture"): two sweep rates (R_FAR 8 far, R 4 near once
the phase dwells), the near bias scaled by the data's transitions, a mark and a retry that need no
dwell, odd-length runs for S1, ki_acq 7, tracking ki 6 kp 10 (runs in doc/loop_defaults.rst).

## Loop: the sweep's bias scaled by the sampled transitions slowed the far sweep
Scaling r by the last window's transitions a word, as planned for a scrambled line, also scaled the
far sweep: above the rate a word holds fewer data bits, so fewer transitions, and the sweep slowed
(model emulation: worst cold lock 20 us later at ff). Fix: r_far is not scaled; only the near bias
is, rounded up (ceil(4 t / 8): 4 on PRBS7 and PRBS31, 5 on 8b/10b, whose 9.8 transitions a word
let an unscaled r 4 stall above the rate in 46 of 198 ff cases).

## Logic bench: double_rate's part 2 no longer held the doubled pattern (a register added)
At 4bff3f4 the case's part 2 (r = 2 written, ACQ started 20 codes above twice the rate at ff) saw
no S1 rejection: the far sweep now runs at R_FAR (8 by default), not at R, so the doubled pattern
never held Σc within T and S1 had nothing to reject; the loop moved on and did not lock there.
Cause: the case's premise ("a register setting at which the doubled pattern holds a lock") named R
alone. Fix (dc35162): part 2 writes R_FAR = 0 too (one sweep rate, r = 2); the case passes, with S1
rejections counted (logic bench run of dc35162's cases in build/coord, not committed).

## Logic bench: stall_14lsb_r5 locks, then the gain switch moves the code 0.13 % (fixed)
With the pipelined loop's defaults (4bff3f4: GAIN_C ki 7 kp 11, GAIN_T ki 6 kp 10) the case started
14 codes above the rate's code (tt, 1.25 Gb/s, short, 1 ps, seed 92) raised `locked` on the rate's
code (190, model and RTL alike), then the switch from CONFIRM's kp 11 to TRACK's kp 10 moved intg's
code about 4 codes (to 194, +0.128 %) within 24 words while `locked` was high: past R5's 0.1 %.
Tried first (logic bench on copies of rtl/ with the defaults changed; model runs of the same start):
GAIN_C 6/10 (no switch) passed the case but failed idle_phases_r10_slow (13.89 µs relock at ff) and
put 31 of 528 model warm relocks above 10 µs; 7/10 and 6/11 failed the case's part with R5's gains;
GAIN_T ki 5 or kp 9 locked off in 1 and 5 of 8 seeds; GAIN_A kp 10 slowed the capture.
Cause: CONFIRM's limit cycle at GAIN_C swings intg 4 to 5 codes either side of the rate, TRACK's at
GAIN_T at most 3 (model, 16 seeds held 8,000 words). The switch at `locked`'s rise handed TRACK the
cycle's phase and intg, and TRACK's halved kick took about 30 words to bring the phase back while its
integral ran on: from the case's start in the model, 15 of 48 seeds were 4 codes off while locked, all
at the rise or within 32 words of it. It is the switch's transient, not TRACK's wander; intg loaded
with the last window's mean at the switch made it worse (15 of 24 seeds), since the phase drives it.
Fix: CONFIRM's first window runs at GAIN_C, its later windows at GAIN_T (rx_loop's and model/loop.py's
gain set, G1: TRACK's set for CONFIRM with q ≠ 0 outside a restart's edge), so the transient falls in
a window that must pass CONFIRM's test and `locked` rises with no change of gains (doc/logic.md, the
second rule for R5). The lock time is unchanged (N windows in CONFIRM). Runs, tree 13d4f10 with the
rule: the same start in the model 0 of 48 seeds off while locked; the model bench's cold cases at tt
(saved law) and at ss and ff (typed laws) lock at the same times (41.93, 25.74, 40.33 µs) with the
same returns from CONFIRM; its warm cases over seeds 1 to 8: 8 of 1,440 above 10 µs against 10
before, means within 0.05 µs; tests/test_loop_rtl.py's nine replays equal word for word (9 passed,
548 s); tests/test_loop_gain_switch.py (3 passed; on the old rule 2 of its 3 tests fail); the logic
bench, `python3 -m benches.logic` (this tree): failures = 0, cases = 31, unknown_outputs = 0
(stall_14lsb_r5 locked at the rate with both gain sets, idle_phases_r10_slow worst relock 8.24 µs).

## Model: TRACK's own wander puts intg's code more than 0.1 % off at ff (open)
R5 read word by word on intg's code (as the logic bench's stall_14lsb_r5 reads it): over the model
bench's PRBS7 cold locks (seeds 1 and 2; tt on its saved law, ss and ff on the typed laws), from word
256 to 1023 after `locked` the code passed 0.1 % off the rate in 15 of 78 locks at tt (worst
0.113 %), 2 of 78 at ss and 48 of 72 at ff (worst 0.125 %), with or without the gain-switch rule
(build/s2_lock/r5scan.py, not committed). TRACK's limit cycle at GAIN_T reaches about 0.1 % on its
own (at tt 3 codes of 0.032 %); why more often at ff is not examined. The model bench judges a lock by
its mean frequency over 4 µs (1000 ppm), the logic bench by every word of one case at tt. Not fixed.

## Model bench: warm relock on PRBS31 at ss above 10 µs with the pipelined loop
The model bench at ss with the pipelined loop and its capture rules (benches/model.py's warm cases on
PRBS7, PRBS31 and 8b/10b) read warm_relock 13.05 µs: 7 of 168 ss PRBS31 warm cases (+1 % drift)
above 10 µs; tt 9.32, ff 7.49 µs; PRBS7 alone 1 of 528 above 10 µs (10.55 µs) over seeds 1 to 8.
Before the pipeline the row read 6.62 / 6.78 / 5.74 µs on PRBS7 alone. Cause (word traces of the
slow cases): every case above 10 µs was a missed first pass, caught only by the reach's reload from
warm(stored) after a sweep to stored − Δ. The armed sweep runs at r_far 8 until two words in a row
give c ≥ 0; over the far sweeps of all 792 warm cases (tt, ss, ff, three patterns, ±1 %, seeds 1 to
4) that dwell came 0.5 to 2.0 % above the rate, but below it in 4 cases and never in 5 (8 of the 9 on
PRBS31, whose sparse stretches hold 5 to 7 transitions a word), and the near sweep switched on less
than about 1.2 % above the rate missed the capture (ss PRBS31 +1 %, seeds 1 to 8: 38 of 168 misses
from 0.1 to 0.4 % above, 21 from 0.6 to 1.0 %).
Fix: while armed (REACH 3) a word counts toward the dwell at c ≥ −`ARMED_SLACK` (3: lates − earlies
≥ r_far − 3); in all 792 far sweeps that came 0.8 to 3.2 % above the rate. The cold hint (REACH 0)
keeps c ≥ 0. Tried and worse on ss PRBS31 (seeds 1 to 4, 168 cases, above 10 µs): c ≥ −4 (1, and 38
above 8 µs), c ≥ −4 three words in a row (5), r_near from the warm load (2), r_near below stored +
Δ/2 or + 3Δ/4 (5 and 4).
Tried and not taken: a band step while near landing S − ⌊M/2⌋ up (x + S lands 23 to 41 codes, 0.4
to 0.9 %, above the code of the same frequency in the band below on the extracted laws). With the
dwell rule it takes the warm cases over seeds 1 to 4 from 8 to 4 above 10 µs, but the logic bench's
stall_14lsb_r5 then fails in its part with R5's gains (r 2, ki 8, kp 8): the loop stalls 0.38 %
above the rate, passes CONFIRM, raises locked at +0.48 % and unlocks 67 words later. That is the
open R5 stall above the rate (below), not the band step: in the model (ACQ from the rate's code + 14,
band 1, tt typed law, 1.25 Gb/s, short channel, 1 ps RJ, R5's gains, seeds 60 to 119, locked while
more than 0.1 % off) it comes in 7 of 60 seeds at e777445, 9 of 60 with the dwell rule and 8 of 60
with both rules (the note "under R5's gains a stall above the rate raises `locked`" has its cause).
Open.
Also measured with both warm rules and not taken (792 cases, above 10 µs; the bench's seed 1 worst):
CONFIRM's second window at ki 6, kp 11 for its first 32 words, then GAIN_T: 5 (ss 11.11 µs at seed
1); at ki 7, kp 10 for 32 words: 5 (14.38); GAIN_T from word 16 of the second window: 8 (16.32);
GAIN_T from word 32, 58 or 62 of the first window: 17, 36 and 9; CONFIRM at GAIN_C throughout and
locked raised only after TRACK's first passing window: 9 (10.60 µs at seed 1; one window more in
every lock).

Runs (not in CI): tree e777445 with the dwell rule; the model bench's warm cases (same rates, stored
codes, channels and jitter cases; the bench runs seed 1) on the laws and pulses of the 0185d1b model
bench runs, through a scratch driver in build/ that calls benches/model.py's warm_relock_case's steps;
warm_relock_us, µs:

| corner | pattern | seed 1 (cases) | seeds 1 to 4: above 10 µs, worst |
|---|---|---|---|
| tt | PRBS7 | 9.61 (18) | 0 of 72, 9.61 |
| tt | PRBS31 | 9.35 (18) | 0 of 72, 9.41 |
| tt | 8b/10b | 9.12 (18) | 0 of 72, 9.27 |
| ss | PRBS7 | 9.13 (42) | 1 of 168, 10.30 |
| ss | PRBS31 | 9.28 (42) | 6 of 168, 19.34 |
| ss | 8b/10b | 8.58 (42) | 1 of 168, 13.54 |
| ff | PRBS7 | 8.32 (6) | 0 of 24, 8.32 |
| ff | PRBS31 | 7.49 (6) | 0 of 24, 9.14 |
| ff | 8b/10b | 7.48 (6) | 0 of 24, 7.49 |

e777445 alone: 10 of 792 above 10 µs. The 8 misses above 10 µs (all ss, seeds 2 to 4; listed, not
fixed): PRBS7 band 2 code 132 −1 % long 10 ps seed 4 (10.30); PRBS31 band 2 code 132 −1 % long 10 ps
seeds 2 and 4 (10.38, 10.15) and short 1 ps seed 2 (10.00); band 2 code 600 +1 % short 1 ps seed 3
(11.87, a reach's reload); band 2 code 1019 −1 % long 10 ps seeds 2 and 4 (13.57, 19.34); 8b/10b band
3 code 300 −1 % long 10 ps seed 3 (13.54). The last three are a CONFIRM window at TRACK's gains that
ends with |Σc| above T and returns to ACQ; the band 2 code 132 ones are −1 % drifts whose near sweep
crosses a band step. The cold capture is unchanged (``python3 -m benches.capture --runs DIR --jobs 1
--pattern P`` on the same laws: PRBS7 2808 cases, PRBS31 and 8b/10b 1296 each, 0 misses, 0 wraps,
worst 40.3, 41.9 and 40.4 µs; PRBS7 35.1 / 26.3 / 40.3 µs at tt / ss / ff as before);
tests/test_loop_rtl.py's nine replays are equal word for word (538 s); the logic bench (``python3 -m
benches.logic``, build/venv): failures = 0, cases = 31, unknown_outputs = 0, CPU 304 s. JTOL was not
rerun: the rule acts only in ACQ.

## Model: under R5's gains a stall above the rate raises `locked` (fixed: CONFIRM's first-window bias)
R5's case, ACQ started 14 codes above the rate's code with R5's gains (r 2, ki 8, kp 8), run in the
model over more seeds than the logic bench's (band 1, tt typed law, 1.25 Gb/s, short channel, 1 ps
RJ, seeds 60 to 119): `locked` rises off the rate in 9 of 60 seeds within 40 µs at 4a39b38 (11 of 60
within 80 µs; 7 of 60 at e777445, before the armed dwell). `locked` rises at +0.54 to +0.95 % (two
seeds entering from above at +1.8 %), and TRACK then carries intg's code up to +1.49 to +1.58 %,
where it stays: `locked` held all 20,000 words of the run in 8 of the 9 seeds. The logic bench's
stall_14lsb_r5 (seeds 91 and 92) passes in both parts, so its pass is partly the seed's. With the
default gains (R 4, R_FAR 8, GAIN_A ki 7 kp 11) the same starts and six others (+0.51 to +3.00 %)
gave 0 of 60 off locks each.
Cause (word traces, and runs with intg held and the mode forced, 2048 words a code): (1) the kick
acts about 3.25 words after the mean decision, so at a frequency offset ε the phase has slipped
about 52·ε UI by then; the mean of c then follows the detector's own correlation at that lag: it
pulls in below 0.25 UI, pushes away between 0.25 and 0.75 UI, and is zero at 0.75 UI, a false
equilibrium at about +1.44 to +1.52 % (measured: mean c +0.14 to +2.22 from +0.51 to +1.40 % at
GAIN_C, −0.03 at +1.52 %); the kick alone holds the phase only to +0.38 % (GAIN_C) or +0.25 % (GAIN_T);
(2) above the rate a slip takes a bit twice, so the edge samplers make no edge error (0.00 to 0.09 a
window at +0.5 to +2.5 % on the short channel), and CONFIRM's |Σc| ≤ T passes on the push-away's
Σc of +57 to +91; (3) with R5's gains ACQ enters CONFIRM at +0.32 to +0.54 %, at the edge of the
kick's hold range, where the default gains' sweep (r_w 4, kp 11) does not dwell.
A test that would catch it, measured and not built: the frequency of intg's code rising more than
0.4 % from CONFIRM's entry to TRACK's eighth window flags 8 of 10 off locks and 0 of 489 right ones
(R5's 46 right locks and the model bench's cold grid on the typed laws, seeds 1 and 2; under
sinusoidal jitter up to 0.5 UIpp at 10 to 50 MHz intg's window means moved at most 1.04 codes); it
misses a stall entered from above. The count of sign changes of c a window separates without
sinusoidal jitter but reads 12 to 41 a window on a true lock under the JTOL row's jitter, so not on
its own. Runs: scratch drivers on the model in a clone of 4a39b38 (build/, not committed). It was
open in signoff/pending (r5_stall_above_rate) until the fix below was taken on its own (attempt 3).
Tried, not taken (model and RTL at d3c028f, scratch drivers in build/, not in CI). Over seeds 60 to
119 from +14 codes and from +0.5, +1.0, +1.5, +2.0, +2.5 and +3.0 % (420 starts), R5's gains lock
more than 0.25 % off in 114 and fail to lock within 40 µs in 25; the defaults lock off in none.
(1) Register values alone: r 2 with kp 11 locked 1.3 to 1.5 % above the rate in 58 of 60 (the
sweep stalls at the lag's false point); kp 10 gave 5 off and 47 unlocked; r 3 or 4, or ki 5, none
off but 31 to 60 of 60 unlocked after 40 µs. (2) A bias of CONFIRM's own, 3 virtual earlies a word
scaled by the transitions as r is (CNF_BIAS; in the integral's step, the window sums and the kick's
base), above the lag's largest push (2.22 a word at GAIN_C), so that no point above the rate holds:
ended after CONFIRM's first window it gave R5 0 of 420 off, the defaults 0 of 420 with every lock
time unchanged, tests/test_loop_rtl.py's replays equal and the logic bench 0 of 31 failures, but
the model bench at ss (`signoff sim signoff/rx.toml model --corner ss -j 1`) read warm_relock 12.56
µs and cold_lock 35.92 µs against 9.28 and 26.10 without it: the bias's end is a transient that
pushes CONFIRM's second window past T (|Σc| 127 against 96 in a cold 8b/10b case at tt; the lowest
second-window sums over 300 entries −96 against −74). Ended at TRACK's entry it moved TRACK's code
0.127 % in 16 of 60 default locks; kept in TRACK it missed a warm relock at tt and took jtol_20mhz
to 0.32 (tt) and 0.25 UIpp (ss). Next: the first-window bias eased out through the second window,
or intg corrected by the bias's share when it ends. Also found: R5's right locks wander 0.105 to
0.118 % in TRACK in 6 of 60 seeds (3 to 4 codes of limit cycle), above stall_14lsb_r5's 0.1 %
bound, so that case's pass also depends on its seed.
Tried and reverted (model and RTL at 0c1aacc, CNF_BIAS = 3 in rtl/rx_pkg.sv): through CONFIRM's first
window the loop counts 3 virtual earlies a word, times the last window's transitions a word over 8
(rounded up, at most 3), in the integral's step, the window sums and the kick's base; none from the
first window's verdict on. The attempt above capped the bias at 7 (up to 6 at 16 transitions a
word), and its end was the transient that failed the second window (11.11 µs on the ss law, 8b/10b
band 3 code 300 +1 % short 1 ps); capped at 3 the second window stays within T. R5's 420 starts lock
off in 0 (114 before; 25 not locked in 40 µs and 8 between 0.1 and 0.25 %, all from +14 codes); the
defaults' 420 lock off in 0, each seed's lock time as before. Model bench (`signoff sim
signoff/rx.toml model --corner C -j 1`, on the law read after the en edge, before its fix below):
cold_lock / warm_relock / jtol_20mhz ss 26.10 / 9.47 / 0.336, tt 41.93 / 9.77 / 0.375, ff 39.91 /
8.32 / 0.375 (before: 26.10 / 9.28 / 0.336, 41.93 / 9.61 / 0.375, 39.9 / 8.32 / 0.375). The bench's
warm cases at seeds 1 to 4 on the same laws (scratch driver, not in CI): ss 8 of 504 above 10 µs,
worst 14.28 (before 8, 19.34); tt 1 of 216, PRBS7 band 1 code 300 +1 % short 10 ps seed 4, 13.44 µs
(before 0). tests/test_loop_rtl.py's nine replays equal (610 s); tests/test_loop_cnf_bias.py (34
known answers, both signs); the logic bench 0 failures of 31. Not taken: the bias stepped down by
one each quarter of the second window (ss warm_relock 13.57 µs: c stayed near 3 a word at TRACK's
gains and the second window summed 118 against T 96); the kick's bias ended at once and the rest
stepped down (ss 9.47, tt 9.46 µs, but one default lock time changed at +14 codes).
Listed miss: tests/test_loop_gain_switch.py's test_the_switch_transient_falls_before_locked_and_locked_holds_within_r5
(marked xfail, strict) fails its check that seed 1's code moves 4 codes or more after the gain
switch: it moves 3 (4 of 13 seeds move 4 or more, 7 before); `locked` holds within 0.1 % in all 13.
Why reverted: CI in a clean clone at 0c1aacc (with the law's fix of the note "dco_curve: the en
edge ...", 2bbfd7a) stopped the lane at tt: rx_logic acquired band 1 fine 228 on the lane's law
(226 before) and the alignment run read the DCO +580.8 ppm from rate/2, past R6's 500 ppm (the
bench's error ends its rows, so CI fails); the model bench read warm_relock 12.56 us at ss (PRBS31
from band 2 code 600, +1 %, short channel, 10 ps; 10.45 with the law's fix alone, 9.47 with the
bias alone, 9.28 with neither), 9.45 at tt and 8.29 at ff, cold_lock 34.90 / 35.92 / 40.11 us,
jtol_20mhz 0.391 / 0.336 / 0.383 UIpp, and 547 tests passed with 1 listed miss. The two changes
were not run apart on the lane at tt, so which of them moved the code is not known. The CI was
ended there (its flow in detailed routing) and both were reverted; the test of the rule and the
listed miss went with the bias.
Taken again on its own (attempt 3, the bias of 0c1aacc's model, rtl/ and tests on e682563, without
the law's start from the operating point): tests/test_loop_rtl.py's nine replays equal,
tests/test_loop_cnf_bias.py's 34 pass, the logic bench 0 failures of 31, the whole suite 536 passed
with the listed miss above back in (tests/test_loop_gain_switch.py, xfail, strict: seed 1's code moves 3 codes after the gain switch, not 4). The lane (`signoff sim signoff/rx.toml lane --corner C -j 1`): tt band 1 fine
226 as before, -36.6 ppm in its alignment run and -26.6 ppm in the judged run, 0 errors in 152 bits;
ff (0, 349), +436.8 ppm, 0 errors; ss (2, 421), -73.0 ppm, 0 errors (420 before). The model bench
(`signoff sim signoff/rx.toml model --corner C -j 1`): cold_lock / warm_relock / jtol_20mhz ss 26.10
/ 9.47 / 0.336, tt 41.93 / 9.77 / 0.375, ff 39.91 / 8.32 / 0.375. R5's case in the model (ACQ from the
rate's code + 14, tt typed law, short channel, 1 ps RJ, seeds 60 to 119, 40 us): locked more than
0.25 % off in 0 of 60 (11 without the bias), 8 not locked within 40 us (5 without); the defaults 0 of
60 either way, each lock time within 1 ns. The cold capture (benches/capture.py on that bench's laws
and pulses, seeds 1 to 24, both channels, both jitter cases; PRBS7 at every rate of the grid, PRBS31
and 8b/10b at every other): 5400 cases, 0 misses, 0 wraps, worst 41.9 us (tt 1.175 Gb/s, PRBS31,
short channel, 1 ps, seed 2), as doc/loop_defaults.rst's record. Why CI's fine 228 at 0c1aacc: the
note "Lane bench: the stored code is a draw of TRACK's wander" below.

## Lane bench: the stored code is a draw of TRACK's wander (fixed: the stored code is a two-window mean)
Found while running the bias above apart from the law's change. In TRACK intg's code wanders over
about ±3 codes (223 to 229 at tt on the lane's law, 311 ppm a code; 346 to 350 at ff, 462 ppm a code;
64 windows after the lock, seeds 1 to 30: 25 to 27 % of TRACK's words lie more than 500 ppm from the
rate, 226 the mode, 224 and 228 about 12 % each, with and without the bias), and the stored code is
intg's at the STORE's edge. The lane runs open loop at that code and stops above 500 ppm (R6), so its
R6 is met by where its one acquisition (seed 1) stores: rx_logic's own acquisition on the lanes' laws
(benches/logic.py's acquire, seeds 1 to 8) stored a code beyond 500 ppm in 2 of 8 at tt (fine 228,
+627 ppm on the law) and 1 of 8 at ff without the bias, 1 and 3 of 8 with it; seed 1 lands on 226 and
349 in both. CI's fine 228 at 0c1aacc was one such draw. Runs: scratch drivers on the model and on
rx_logic in Verilator in a working tree at e682563 with the bias (build/, not committed). Not fixed:
a stored code averaged over a window of intg (still intg's, as R6 asks) or a smaller wander in TRACK
would give R6 a margin that does not rest on the seed. It stays on signoff/pending
(r6_stored_code_wander).
Tried, not taken (attempt 1; model/loop.py and rtl/rx_loop.sv in a working tree at 09bdc36, scratch
drivers in build/, not committed): the wander is a limit cycle of about 79 words a period. Over
seeds 1 to 30 on the lanes' tt and ff laws the model's stores landed beyond 500 ppm in 6 and 19 of
30; intg's code averaged over TRACK's last complete window, or its last two, in 0 of 30 at both (over
1,950 two-window means none beyond; the worst at ff 0.29 codes inside the bound, ff's long-run mean
348.11 lying 0.61 codes inside it). Built as a rule (each window sums intg's code; STORE from TRACK
writes the mean of the last two complete windows, rounded half up, intg's code before the first; 73
flops off intg's recursion; tests of the mean and an RTL-against-model store test passed, the nine
replays equal): rx_logic's acquisitions on the lanes' laws over seeds 1 to 8 stored (1, 226) and (0,
348) every time, 0 beyond 500 ppm; the lane at ff read -43.9 ppm and 0.0068 UI of drift (+436.8 ppm
and -0.067 UI before), at tt as before. Not taken: the model bench at ss (`signoff sim signoff/rx.toml
model --corner ss -j 1`) read warm_relock 12.40 us (9.47 before): the mean stored (2, 601) where the
code at the store's edge had been (2, 602), and from 601 the warm case misses its first capture (the
next note); the logic bench's idle_phases_r10_fast (1 failure of 31) and tests/test_rtl_acquire.py
compare STORED with intg's code at the freeze, the rule this would change.
Taken (0ae7e88), when the mended idac10 moved the tt law (I_LSB +0.6 %, the rate's code from 226
to 225) and the lane's acquisition stored band 1 fine 227, intg's code at the freeze: the lane at tt
stopped at +656.3 ppm (R6). The rule as built: each lock window sums intg's code; a STORE from TRACK
writes the mean of TRACK's last two complete windows of the present band, rounded half up, else
intg's code (doc/logic.md). With it the same acquisition stored 224 (window means 224.45 and 224.53)
and the lane at tt read -245.4 ppm, 0 errors in 152 bits (`signoff sim signoff/rx.toml lane --corner
tt`); on that law, seeds 1 to 8 stored 224 three times (-217 ppm) and 225 five times (+96 ppm), where
intg's code at the freeze would have given 225 to 227, 2 of 8 beyond 500 ppm (a scratch driver, not
committed). The logic bench: 0 failures of 31. The reason not to take it before, the ss warm case's
hole, is drawn by the mended DAC's law anyway (the note on idac10's code step).

## Model: the warm sweep misses its first capture from one stored code (open)
Found with the stored-code mean above. The model bench's worst warm case at ss (PRBS31, stored band 2
code 600 drifted +1 %, short channel, 1 ps), replayed with the stored code forced after the first lock
and the warm unit's registers formed again (a scratch driver on the model at 09bdc36 and on the mean's
tree, the same times in both): from stored fine 597 to 602 the relock takes 5.46 us, from 596 and 603 to
606 about 6.25, from 601 12.40 us: ACQ starts at 751, the sweep passes its reach unlocked at 6.79 us and
reloads warm(base), confirms at 10.75 us and locks at 12.36 us. The bench's own run stores 602 there,
one draw of TRACK's wander, so its warm_relock at ss (9.47 us) is met by that draw. Not fixed; on
signoff/pending (warm_capture_miss_from_one_code).

## rx_logic's flow: the kept prefix levels doubled the block and its routing time
With rx_add's prefix levels kept (7596069), the estimate at ss went from -2.99 to -0.99 ns and the
flow's global route reached -1.49 ns after its repair, but the block grew to 207,684 µm² of cells
(43 % of its core) and detailed routing began with 6,517 violations and had 2,065 after its third
iteration, 45 minutes into the route step (run of flow/rx_logic.sh on 7596069 in build/coord, ended
there after 65 minutes). Cause: every level of every Kogge-Stone tree kept as a net stops abc's
sharing and sizing across them. Fix, for CI's time: the levels are not kept (afc127f); the
routed slack of that RTL is CI's figure (signoff/pending, flow_setup_slack).

## CI: the pipelined loop's flow is CI's tail, far past 30 minutes (open)
CI in a clean clone at afc127f (started 23:41 UTC): the flow started first on four threads, but with
the pipelined block (190,595 µm² of cells at 42 % of its core) and every other bench beside it
(a load of 10 to 14 on 8 cores) it reached the clock tree after about 11 minutes, finished global
routing with its repair (-4.95 ns at ss) after about 32, and began detailed routing 40 minutes in;
the model, sampler and start-up benches started about 30 minutes in, once the lane's corners had
ended. The session's time ran out before the run ended, so its wall time and verdict are not
recorded here. Cause: the block doubled (8,065 to about 16,700 cells) with the pipeline's registers
and parallel candidates, and the repair runs long on a slack of -5 ns; the flow at 0185d1b took 15
minutes on four threads. Not fixed. Next steps: close the ss paths (fewer repair passes follow), a
smaller kick (the 33 candidates), and the stock repair limited where the slack is beyond reach.
CI in a clean clone at 653bc50 (the flow's settings of the note "CI's flow past 80 minutes", pytest
on four workers, rx's signoff on 9 cores): green, 63.9 wall minutes; rx SIGNOFF OPEN (flow_setup_slack
-4.93 ns and the sampler bank's three rows), dco_core SIGNOFF PASS, 474 tests passed in 18.7 minutes
beside signoff. The flow took 55.4 wall minutes (160.9 CPU minutes; detailed routing its longest
step) and rx's three faults 7.6 minutes after it, so the flow is still CI's tail and CI is 34
minutes past its 30. Still open: a smaller block (the kick's 33 candidates, the set and reset
flops of registers that need none) or more threads for detailed routing.
CI in a clean clone at 1f807f4 (the same loop, RTL and flow; dco_range and dac_steps in one ngspice
session each, the lane's shorter alignment run): green, 71.0 wall minutes under a load of 12 to 19;
rx SIGNOFF OPEN with the same four open rows, dco_core SIGNOFF PASS, 503 tests passed in 23.6
minutes; the flow 63.2 wall minutes and 179.2 CPU minutes with the same routed figures as 653bc50's,
then the faults 6.4 minutes. The tests alone on four workers at a load of about 7 took 10.0
minutes (514 tests, tests/test_loop_rtl.py 573 s and tests/test_lane_bench.py 361 s of it; not in
CI). abc's mapping (the note above) gave -2.03 ns routed but a flow of 84.7 minutes.
CI in a clean clone at 8b984e5 (abc's mapping held to a delay target and the kick's rows picked by a
shifter, the note "abc's mapping held to a delay target"; CONFIRM's first-window bias): green, 31.8
wall minutes (1907 s) under a load of 10 to 18; rx SIGNOFF OPEN (flow_setup_slack -1.4046 ns and the
sampler bank's three rows), faults 3 of 3, dco_core SIGNOFF PASS, 536 tests passed and one listed
miss in 14.8 minutes beside signoff. rx's spec runs took 1622 s: the flow 1621 s (synthesis 88,
floorplan 29, placement 176, the tree 107, routing 1132, finishing 63, the report 26; the same routed
figures as a run on a quieter machine), ending 72 s after the lane's last corner (ff, 16.1 CPU
minutes); then the faults 241 s (the logic bench's fault the longest, 237 s; the model's 204, the
DCO's 190). Still open: 1.8 minutes over 30, and the flow is still rx's last bench. What is left:
the flow's detailed routing under CI's load (1132 s against 958 on a quieter machine, its antenna
repair's second pass about two minutes of it), the lane's three corners (about 15 CPU minutes each,
single-threaded), and the logic bench's fault.

## flow/rx_logic.sh: a step's grandchild outlived the script on a loaded machine
In CI at afc127f (a load of 10 to 14 on 8 cores) tests/test_flow.py's
test_the_flow_script_ends_its_running_step[15] failed: after TERM the script ended the step's
group and waited for the group's leader (make) only, and one of the stand-in step's two sleeps was
still alive when the script exited (462 other tests passed). Cause: the wait covered the leader, not
the grandchildren that TERM had not yet ended. Fix (1dd7f7d): the script waits until no process of
the group is left (up to 10 s, then KILL); the test passed 4 times of 4 on the loaded machine.

## rx_logic's flow: the floorplan's setup-effort rule read the unbuffered reset net (fixed: the next note)
flow/setup_effort.tcl limits the floorplan's setup repair to the worst endpoint when the worst slack
is beyond one clk_word period. On the pipelined loop (63a8783, dfb753a) the floorplan's worst slack
was -58.8 ns on the reset synchroniser's unbuffered net to every register (a recovery path that the
later steps buffer), so the rule took the pipelined loop for an unreachable one and repaired one
endpoint there; the steps after the clock tree and global routing repaired as stock. Not changed:
the rule should judge data paths only (the reset's recovery set aside), which was not tried.

## rx_logic's flow: CI's flow past 80 minutes, in its repairs and its detailed routing (partly fixed)
A clean-clone run at afc127f (four threads, a load of 10 to 14 on 8 cores) still had the flow in
detailed routing 54 minutes in, when it was ended; the project's CI at 13d4f10 (the same RTL and
flow) failed after 91 minutes in make test's rx run (the part of its log on record does not name
the item). Where the time went in the afc127f run: the setup
repair after global routing, 741 s on all 1067 violating endpoints, whose worst slack (-5.50 ns with
the global route's parasitics) reached -4.95 ns by pass 174 of about 3060 (the rest moved the total
alone); the repair after the clock tree, 236 s, its worst slack settled by pass 95 of 1550; the
stock reports at each step; and the detailed router, about 18 CPU minutes an iteration (8676
violations after its first, 4112 after its second, 1502 in its fourth 21 minutes in).
Causes: (1) the stock repair works on every violating endpoint; (2) timing-driven global placement
keeps the buffers of its own repair (about 4,650 on this RTL, 165,709 to 190,595 um2 of cells) and
raises its density target to fit them, 0.60 to 0.76, so the cells sat closer than CORE_UTILIZATION
35 and PLACE_DENSITY 0.60 say, and the global router loaded met1 and met2 to 66 and 57 % of their
reduced capacity; (3) the floorplan's setup-effort rule read the unbuffered reset net (the
note above: -85.67 ns of recovery against -4.66 ns on the data paths), so its repair went to the
reset net; (4) that net's buffer tree was a six-stage chain with 0.8 to 1.0 ns slews (recovery
-0.60 ns at ss after global routing).
Fix (flow/): every setup repair on the worst endpoint only, hold as stock, no last-gasp pass
(flow/setup_effort.tcl); the floorplan's step leaves recovery and removal out of its timing
(flow/pre_floorplan.tcl; this closes the note above); CORE_UTILIZATION 30 (density target
0.72); met1 and met2 70 and 50 % off in global routing, read again before it (flow/fastroute.tcl,
flow/pre_global_route.tcl); SLEW_MARGIN 50; one antenna repair after global routing; no stock
reports (SKIP_REPORT_METRICS). Whole run, `NUM_CORES=4 python3 -m benches.flow` with rtl/ at
e777445 (a load of 3 to 15): 47.6 wall minutes, 126 CPU minutes (synthesis 2.5, floorplan 0.4,
placement 5.3, tree 1.2, global routing 5.9, detailed routing 30.2, finishing and report 2.0);
setup -4.577 ns at ss and +0.564 at ff, hold +0.385 and +0.109, recovery +0.039 ns at ss, route 0,
antenna 0; 22,693 cells, 200,211 um2 in a core of 521,888 um2. Detailed routing went 6185, 2182,
1968, 383, 59, 10, 10, 0 violations in 24 minutes (75.8 CPU minutes), then 13 antenna nets, 18
diodes and a second pass. Not taken: GPL_KEEP_OVERFLOW 0 (placement's buffers left virtual): 1,537
buffers against 5,108, but -6.94 ns against -5.46 ns after placement, recovery -2.49 ns, and 195 s
of repair after placement; SLEW_MARGIN 75: its repair ran past 10 minutes.
Open: 47.6 minutes is not the 30 that CI aims at. The detailed router's first three passes cost
about 15 to 20 CPU minutes each on this block (about 2 CPU minutes per 100 mm of wire: 249 mm at
0185d1b, 529 mm at dfb753a, 860 mm here), so on four threads it needs about 15 minutes at the
least; a smaller block or more threads for that step are what is left.

## dco_curve: the en edge at a transient's start left idac10's reference low for the whole run
Found while cutting dco_range's and dac_steps' CPU (benches/dco_session.py's docstring has the
trace): the law's transients hold en_dco low through the operating point and release it by an edge.
dco_core's summing node falls from 1.21 to 1.08 V (tt, band 0, code 1023), and idac10's reference
line (about 150 pF, tau about 0.5 us) takes a kick from that swing and keeps it through the run:
70 uV under its operating point at tt, band 0, code 1023, mismatch seed 1, where the ring ran 377
ppm slow (618.013 against 618.246 MHz from the operating point). Codes 512 and 1023 ran 200 to 600
ppm slow; code 0 and every operating-point current were unaffected. Fix for dco_range and dac_steps
(benches/dco_session.py): one ngspice session a run, en_dco high from the operating point, the
ring's eight nodes started from en's reset state by .ic (held through the operating point only),
edges counted after three periods with dco_curve's window rules, and a check that ck90 lags ck0 by a
quarter period. Figures (signoff sim ... -j 1, working tree on d3c028f, against d3c028f):
dco_range's rows unchanged at code 0 (low_mhz to 0.05 MHz), code 1023 +0.04 to +0.07 % at every
corner (worst overlap 26.949 -> 27.068 MHz at ss 125 C); dac_steps' carry steps 0.2790/0.3145 ->
0.2792/0.3149 MHz, 80 idac10 currents a sample identical. CPU 0.70x for both (time points 51,030 ->
35,910 for a dac_steps sample, 34,020 -> 23,940 for a dco_range run).
Tried and reverted for benches/dco_curve.py (the model's, lane's and start-up bench's law, at
2bbfd7a; reverted with CONFIRM's bias, the note "under R5's gains", for the CI run there): measure()
runs its operating points and transients in one ngspice session, or `jobs` sessions with a share of
the transients each (the model bench and the lane: 4); the first session takes the .op at every
point, each other session at its own transients' codes, and the currents must agree to 1e-6.
Figures at tt (benches/model.py's points; the working tree on d3c028f, old and new library): code
1023 +211 to +365 ppm (band 0 635.3118 -> 635.5439 MHz), code 512 +44 to +173 ppm, code 0 -10 to -21
ppm, the check code (band 1, 256) +11 ppm; the 16 idac10 currents identical, one session and four
the same to the printed digit. Run 400 ns from each start (band 0): at code 1023 the edge start
climbs from 635.311 to 635.411 MHz and the new start holds 635.544 +- 0.001 MHz; at code 0 the edge
start read +17 ppm in 20 to 60 ns (its count's window) and agrees within about 1 ppm from 60 ns on.
Model bench (`signoff sim signoff/rx.toml model --corner tt -j 1`, same tree both ways):
dco_law_check_ppm -175.9 -> -173.2, cold_lock_us 41.933 -> 34.901, warm_relock_us 9.767 -> 9.452,
jtol_20mhz_uipp 0.375 -> 0.391 (the worst cold case moved from PRBS31 at 1.175 Gb/s to PRBS7 at
1.125 Gb/s), ngspice CPU 372 -> 309 s. The law alone: 55,314 -> 38,949 time points, 14 -> 4
sessions, about 200 -> 112 to 152 CPU s. The lane's test stand-ins (tests/cases/lane_standins.spice)
took dco_core's ring nodes for the .ic and clock edges linear through mid-rail: their tanh edges
read the law about 30 ppm off on 10 ps steps (law check -31.9 ppm against the test's 30); now exact
to 2 ppb.
With it, `signoff sim signoff/rx.toml model --corner ss -j 1` read warm_relock 10.45 us (PRBS7
from band 2 code 132, -1 %, long channel, 10 ps), past its 10 us: the law read after the en edge
hides that margin. The lane at ff and the start-up bench at tt passed on it (0 errors in 152 bits;
startup_ring -0.0242 %). Open: the law's start in dco_curve, with warm_relock's margin at ss and
the lane's code at tt run together.

## Lane bench: a record's repeated time point broke its reading (fixed), and its CPU
Cutting the lane run's tail from 8 to 3 DCO periods after the last bit (benches/lane.py) exposed a
latent fault: ngspice's wrdata prints time to 8 decimals (about 1 fs at 100 ns), so a breakpoint and
a step closer than that print alike, and tests/test_lane_bench.py's test_the_rate_option_moves_the_code
failed with "time must rise" (at 100.754253 ns, 1.375 Gb/s, the stand-ins). Fix: the lane's record
readers drop a sample whose time repeats the next one's and fail on a time that falls
(rising_record, read_record); a loaded word with no read edge now fails the bench (it was dropped).
The same reading (measure.read_wrdata) still accepts repeated times for the other benches: open.
CPU: the alignment run's data from 2 ns (not 20), its data clocks fitted per phase from the lane's
first judged bit and extended over the lane's span (without the extension ss placed the data 2.4
ps early, with it 0.5 ps): align.sp 184.8 -> 126.2 CPU s back to back on one core (5520 -> 3721
time points); lane.sp's time points 17406 -> 16607. The whole bench at tt 20.0 -> 20.1 CPU minutes
under a load of 5 to 6 (about 7 % of its work by time points; `signoff sim signoff/rx.toml lane
--corner tt -j 1`, d3c028f against it with the change). Figures: tt unchanged in errors (0 in 152),
code (band 1, 226), eye widths (0.9321 / 0.9323 UI); energy 8.6983 -> 8.6965 pJ/bit, sampling offset
0.0009 -> 0.0014 UI; ss equal to CI at 653bc50 except dco_error_ppm -241.3 -> -241.1 and sampling
offset 0.0110 -> 0.0116 UI. Not halved: the rest is the DCO law (dco_curve), the acquisition's RTL
run and the judged run at the law's 10 ps step.

## rx_logic's flow: abc's mapping relaxes every cone to the slowest one's delay
Read from the routed paths of CI at 653bc50 (worst at ss: u_loop.intg[6] -> intg[19] through nine
maj3 cells in a row, 0.7 ns each) and from runs of the synthesis alone on rtl/ at d3c028f (OpenSTA
at ss_100C_1v60 with flow/constraint.sdc, no wires, build/ scratch): the ripples are made in two
places. (1) Yosys's generic `abc` inside `synth -run fine:` (the stock flow leaves it on) rewrites
Yosys's own Kogge-Stone adders and rtl/rx_add.sv's trees as ripples before the mapping sees them: a
20-bit adder's longest path went from 13 to 38 gates; SYNTH_ARGS = -noabc keeps them (worst
clk_word slack -5.11 -> -3.63 ns, area +4 %). (2) abc maps the flat block as one network with one
required time, the delay of its slowest cone (about 4.0 ns at tt with the stock speed script), and
recovers area on every faster cone up to it; the stock script's five rounds of &syn2, &if -g and
&synch2 also made a lone 16-bit rx_add 1.70 ns deep at tt where one &nf on Yosys's tree gives 1.26.
One round of choices and one &nf with the stock sizing (flow/synth.tcl, a wrapper that passes the
stock synthesis this script): -3.63 -> -2.11 ns, 146,893 against 155,767 um2. abc's delay target
(-D) is not read by &nf, so the slowest cones still set the bound (the bias's r x ta product and
S3's I + K at about 3.5 ns at tt; with them removed the next is xl - 2 delta at 3.2 ns). OpenROAD's
`restructure -target timing` (resynthesis of the failing cones at the slow Liberty) ended in a
segmentation fault on this block (in its path expansion, with the project's SDC and with a four-line
one): not used.
Whole flow with both (flow/rx_logic.sh on four threads, rtl/ at d3c028f, a load of 6 to 8): routed
setup -2.03 ns at ss and +0.55 at ff (against -4.93 / +0.57 in CI at 653bc50), hold +0.434 /
+0.101, antenna 0, route 0, 21,216 cells, 189,825 um2 in a core of 486,867 um2; but 84.7 wall
minutes, past the flow bench's 80-minute time-out: detailed routing began with 7,964 violations
(5,739 in CI's run) and took 152 CPU minutes in its first pass (107 in CI's) and two more passes
for 14 and then 2 antenna nets. The smaller netlist sat in a smaller core (39 % against 37.5 % of
it in cells after the repairs).
A second run with CORE_UTILIZATION 28 (a core as large as CI's) began detailed routing with 7,844
violations (25.6 CPU minutes for the first pass's first iteration, as the 30 % run); it was ended
there. Not taken: the flow bench's time-out is 80 minutes and CI's flow took 55 with the stock
mapping. The wrapper is kept out of flow/ (the runs: build/ scratch, rtl/ at d3c028f); the next
step is the slow cones in rtl/ (the bias's product, S3, xl - 2 delta, the kick's candidates) and
then this mapping again.

## Lane bench: a longer largest time step moves the ring's frequency (tried, not taken)
To cut the lane's CPU (8.5 of its 15.3 CPU minutes at tt are the judged run, 3.03 CPU s a bit sent),
its decks' largest time step (benches/lane.py T_STEP_S, the transient's step with no separate
maximum) was doubled from 10 to 20 ps in a scratch copy, on the grounds that error control takes the
edges' steps anyway. The lane at tt (`signoff sim signoff/rx.toml lane --corner tt -j 1` on 8576819's
tree with that one change): the alignment deck took 81.0 CPU s against 142.3, but read the DCO -598.9
ppm from rate/2 at band 1 fine 226 against -36.6 ppm at 10 ps, and the bench stopped on R6's 500 ppm
(the law's own transients, run at their own step, read the same 625.1975 MHz anchor in both runs).
Cause: the ring's period in the lane's deck depends on the step between its edges at the 0.05 % level,
so the step away from the edges is not free; the law and the lane would both have to move to the
coarser step, and the judged figures then rest on a less converged ring. Not taken: T_STEP_S stays
10 ps.

## rx_logic's flow: abc's mapping held to a delay target, and the kick's crossbar (attempt 5)
Mapping. Synthesis alone (ORFS's synthesis and OpenSTA at ss_100C_1v60 with flow/constraint.sdc, no
wires, rtl/ at e682563) gave a worst clk_word slack of -5.110 ns with the stock flow, -3.626 with
SYNTH_ARGS -noabc, -2.148 with one &dch and &nf (attempt 4), the same with `&nf -D 2500` (the same
netlist: &nf takes no target), and -1.469, -1.034 and -0.725 ns with `map -D` at 2.6, 2.2 and 2.0 ns
(abc's Liberty is tt), the rx_loop paths at -0.02 with 2.0 ns; but that block grew to 21,692 cells,
2,842 of them inverters, and to global routing (two threads) it had 1,355 mm of wire against 1,185
stock, with placement's routability inflation at +35 %. Fix (flow/synth.tcl, flow/abc_speed.script):
the stock synthesis with the script `strash; dch; map -D 2000; &get -n; &st; &nf; &put`, then the
stock buffering and sizing: &nf remaps map's structure and takes its inverters into cells; -0.885 ns
(rx_loop -0.58) in 18,360 cells (455 inverters), 155,356 um2.
Crossbar. Detailed routing's first iteration (two threads, the same placement settings) took 12:05
CPU minutes and ended with 5,739 violations on the stock netlist, 16:07 and 7,964 on attempt 4's; the
extra ones were met1 spacing and shorts, and the densest bins held the kick's candidates (kc) and the
launch flops: the 17 x 17 x 10 AND-OR by which c_lo's one-hot picked 17 rows, each candidate into 17
gates. Fix (rtl/rx_loop.sv): c_lo + 8 in binary and a five-stage shifter pick the rows (each
candidate into two muxes); the candidates, every register and every edge are as before,
tests/test_loop_rtl.py's nine replays equal and the logic bench 0 failures of 31. Synthesis alone:
-0.530 ns, 17,896 cells, 149,949 um2. Tried, not kept: 17 unsaturated candidates with c_lo's multiple
added after S0 (144,016 um2, the fastest routing: a first iteration of 5,249 violations in 7:40 CPU
minutes on four threads), -2.44 ns after global routing on its longer launch path.
Whole flow (flow/rx_logic.sh on four threads, rtl/ at e682563 with the shifter, a load of 1 to 4 on 8
cores): 24.7 wall minutes and 65.4 CPU minutes (CI at 1f807f4: 63.2 and 179.2); synthesis 77 s,
floorplan 27, placement 212, the tree 112, routing 958 (detailed 760), finishing 69, the report 27.
Detailed routing went 5,294, 956, 656, 58, 16, 0 violations (26:55 CPU minutes), then 21 antenna nets,
30 diodes and a second pass (421, 137, 100, 0). Routed: setup -1.359 ns at ss and +0.545 at ff, hold
+0.495 / +0.109, 0 route and 0 antenna violations; 24,303 cells and 717 diodes (most from the 50 %
antenna margin after global routing), 204,272 um2 in a core of 497,757 um2, 834 mm of wire. Open:
setup at ss, about twenty register groups at -1.1 to -1.4 ns with none ahead (kc -1.36, s3_ik -1.35,
the launch from clo_oh -1.31, intg -1.30, the mode's detector pick -1.28, the schedule -1.18).

## rx_logic's flow: I/O pins beside a power stripe at the core's edge
In a run of the flow with a smaller block (the kick variant above, 144,016 um2 of cells,
CORE_UTILIZATION 30 and the stock CORE_MARGIN of 1 um: core 692.3 um wide, die 694.855 um) the last
met4 stripe's via stack (x 692.65 to 694.25 um) lay beside three of fine's met3 pins (694.055 to
694.855 um), and detailed routing held 6 met3 spacing violations between them and VSS from its fifth
iteration on, which routing can't change; its stubborn-tile passes took about a minute each and the
run was ended in its 16th iteration. At e682563's block (core 719.9 um wide) the same stripe had
left 0.38 um to the pins. Fix: CORE_MARGIN 2.5 (flow/config.mk): the pins start about 1.7 um beyond
the core's edge, about 0.9 um clear of a stripe centred on it; the run above (core 706.6 um wide)
ended with none.

## rx_logic's flow: a denser core and a wider antenna margin, for CI's time (tried, not taken)
Two whole flows on 8c389c1's RTL (flow/rx_logic.sh on four threads each, side by side on 8 cores,
scratch copies of flow/; not in CI), to cut detailed routing's time that sets CI's tail. (1)
CORE_UTILIZATION 35 (30 in flow/config.mk): global routing failed on congestion (GRT-0116 after its
30 extra iterations, 1,234,837 um of global wire), as at 40 % on the first pipelined loop; 30 stays.
(2) The antenna repair after global routing with 70 % of margin (50 in flow/antenna_margin.tcl):
2,695 diodes against 869, and detailed routing still ended its first pass with antenna nets (21
diodes inserted, a second pass of 146, 54, 54, 0 violations); the flow took 1468 s (1574 s for the
50 % run at fb02b59 on a quieter machine, so the two times do not compare one for one), routed setup
-1.4377 ns at ss and +0.496 at ff, hold +0.345 / +0.098, 0 antenna. Not taken: three times the
diodes for no saved pass. What is left for the flow's time: the work of detailed routing itself
(the smaller kick variant of the note "abc's mapping held to a delay target" routed fastest but
missed its launch path).

## idac10: a code step across a major carry cost up to 95 ps of the DCO's phase (fixed)
Seen (a transistor run of the slice as the lane wires it: bias_gen, idac10, extracted dco_core, the
lane's clock loads; the fine code stepped once, all ten bits switched together as flop outputs, 100 ps
edges through 1 kohm; the phase lost over the next 8 ck0 periods against the settled period):
511 -> 512 73.3 ps at tt (band 1), 64.3 at ss (band 2), 95.0 at ff (band 0); 512 -> 511 69.6 ps,
255 -> 256 35.7 ps, 300 -> 301 -0.4 ps (tt). In the loop model with that loss put in at every fine
step (0.143 / 0.126 / 0.186 ps a unit turned on) at the rates whose lock code sits on the 511/512
carry, JTOL at 20 MHz fell from 0.352 UIpp to 0.000 (tt), 0.102 (ss), 0.000 (ff). No bench had
stepped the code in a transient (dac_steps reads operating points), the model changed the
frequency with no phase disturbance, the lane holds one code, and JTOL ran at 1.25 Gb/s only.
Cause: (1) each bit's switch pair met at the drains of its 2^k units (~200 fF for the MSB), which
the dump switch held ~0.15 V above ifine (1.054 V at tt); at turn-on that charge went onto ifine
and starved the ring for about a period (with the dump drains held at ifine's voltage by an ideal
follower, a diagnosis only: 13.7 ps against 73.3). (2) Those drains moving also kicked the units'
150 pF gate line, a tail that lasts tens of periods. (3) No cell held the retiming register that
doc/interfaces.md and flow/constraint.sdc assumed: the bits came straight from rx_logic's launch
flops, so their routed skew (up to the flow's 0.75 word) put intermediate codes in the DAC at
every carry.
Fix: dac_reg (cells/dac_reg.spice), twelve static flops on ckd4's rising edge beside idac10, so all
twelve bits switch from one edge; idac10's units behind a cascode with small switches, the dump
switch sized to hold the pair's node at its on level, a half-width twin of the output switch on
iout, and each pair driven through two equal paths (cells/idac10.spice says why each is there).
The way there, in scratch runs (not in CI): the DCO's phase through dac_reg with the extracted ring
(band 1 at tt, settled figure: mean over edges 16 to 40 after the step), and the charge the DAC
moves at a step into an ideal 1.056 V ifine stand-in (a diagnosis only; ~1.9 ps of phase a fC):
- the unmended DAC through dac_reg: 86.5 / 71.6 ps lost at 511 -> 512 / 512 -> 511 (46 / 29 ps over
  8 periods), -50 / -43 fC;
- cascode, small switches, the dump switch as wide as the output switch, cb from one inverter: 8.5
  / 11.0 ps (-4.3 / -6.1 fC). The output switches of the bits turning off opened at the top of c's
  falling edge (they need c above ifine + Vth ~ 1.6 V), while the dump switches of the bits turning
  on closed one inverter after c rose: a gap of tens of ps with too little current;
- each pair from two equal paths: +3.0 / +0.45 fC, but dac_reg's rising outputs led its falling ones
  by 67 ps (the slave's 0.42 um PMOS pass gate, which opens one inverter after its NMOS); that
  gate at 0.84 um and the output NMOS at 1.5 um: 5 / 16 / 6 ps apart at tt / ss / ff, then -2.1 /
  -4.9 fC;
- the half-width twin on iout took the pair's split between its two directions from 2.9 to 0.9 fC;
  the common -3.5 fC came over ~4 ns after the step: an on bit's node sat 57 mV below an off bit's
  (the output switch's drop), the cascode's finite gain moved the 512 units' drains by 3.4 mV, and
  their junctions drew the difference from ifine. The dump switch at 0.7 x the output switch puts
  the two levels within ~20 mV at tt, ss and ff: +2.1 / -0.5 fC at tt, within +-2.1 fC at ss and ff;
- with that DAC through dac_reg and the extracted ring: -2.4 / +0.5 ps at tt (band 1), -4.6 / -1.2
  at ss (band 2), -3.5 / +0.8 at ff (band 0).
The cascoded reference sits at ~1.2 V, where bias_gen's iref_dac gave 6 % less than into the old
diode at 0.63 V (its output PMOS's channel-length modulation), and the units' matched drains took
away the old DAC's +1.2 % ratio: 59 reference units in place of 64 keep I_LSB within 2 % of the old
DAC's at tt, ss, ff and both ends of the temperature range (167.75 against 166.78 uA at code 1023,
tt), so the law against dco_core's band steps holds. CI's figures are in the README and datasheet.
The law's small shift moved two draws that rows had rested on: the lane's stored code at tt (227,
+656 ppm; fixed by the stored code's two-window mean, the note "Lane bench: the stored code is a
draw of TRACK's wander") and the model bench's warm case at ss onto the warm sweep's known holes
(11.97 us in `signoff sim signoff/rx.toml model --corner ss` before that fix, 11.73 after it;
signoff/pending).
With the first cascodes (standard nfet_01v8, the units' drains at 0.23 V at ss) dac_steps at ss read a
0.548 MHz carry step, 2 of 10 mismatch samples over 0.5 MHz (`signoff sim signoff/rx.toml dac_steps
--corner ss`): at 125 C weak inversion wants Vds well above 4 kT/q (0.14 V), and a cascode's Vth
mismatch moved its units' drains and so their current. LVT cascodes put the drains at 0.31 V at ss
(0.41 tt, 0.50 ff) with the same current: 0.197 to 0.280 MHz, reversal at most 0.020 MHz.

## CI: the DAC's code-step transients put CI at 44 minutes (open)
CI at 350f9c6 (a clean clone, empty HOME, 8 cores): 44 wall minutes against 31.8 at 8b984e5. rx's
spec phase took 29.4 minutes (the flow 18.2 of them, 47.0 CPU minutes), its faults 11.0 (4.0 before).
Cause: the model bench measures the DAC's code-step loss in its own run, one transient of 511 -> 512
-> 511 with the extracted ring and the lane's loads, 8.5 to 11 wall minutes a corner (623 s at tt),
and model_ctle_b2_switch_on_b1 reruns the model bench at every corner; dac_code_step adds two
transients a corner (937 CPU s at tt). Not cut here: a shorter step transient (one step, fewer
settled edges) is the next thing to try; the fault's bench needs the loss only to run its carry case.

## Model bench: JTOL at the MSB carry's rate sits on its limit (open)
Found with the carry cases that the DAC's code step asked for (benches/model.py, part 7). At the rate
whose lock code sits on the 511/512 carry, JTOL at 20 MHz read 0.320 / 0.289 / 0.297 UIpp at tt / ss /
ff in CI at 350f9c6 (1.358 / 1.271 / 1.342 Gb/s; the DAC's loss -5.1 / -5.5 / -8.7 fs a unit), against
0.3. Runs a step earlier on the same eye and loop (standard cascodes, the loss -5.7 / -7.9 / -7.3 fs a
unit) read 0.3125 / 0.336 / 0.305, and at tt with no loss at all over seeds 1 to 4 0.297 to 0.320
(scratch runs on that run's law and pulses, not committed). Cause: the long channel's eye at the top
of the rate range (0.545 UI at 1e-12 at 1.375 Gb/s against 0.693 at 1.25) leaves the estimate at the
limit, where it moves by +-0.03 with changes that leave the eye and loop as they are; the DAC's
residual step (under 5 ps) does not set it. Not fixed: signoff/pending (jtol_20mhz_carry).

## dac_code_step: all four bands cost 90 CPU minutes a corner (fixed), and a miscounted last step
As first written the bench ran eight transients a corner, all four bands, 16 edges before a step and
16 to 40 after, steps six words apart: 5427 CPU s at tt (32.9 wall minutes three at a time), about
three times CI's whole budget for one bench. Fix (d053a0d): the band whose 511/512 carry lies in the
rate range at the corner (the run fails if its carry rate is out of range), 12 edges before and 8 to 20
after, steps four words apart: 937 CPU s at tt in CI at 350f9c6. Its first run on the unmended DAC
stopped on its own check: each run ends on the clock edge that would step the code once more, and the
count of the code source's changes took that last edge for a step; changes in a run's last 0.5 ns are
now left out (fixed before 5c40bb8).

## Model: warm relock across a band step from stored codes just above L, rate 1 % lower (fixed at tt and ss)
Found by a run of the model bench's warm_relock_case from stored codes 140 to 172 at ss: relocks of
10.07 to 10.68 µs when the rate fell 1 % (5 of 40 above 10 µs), one of 14.84; tt 10.09 µs from band 1
code 136. The bench's own warm cases stored L + 4, and at ss their first lock already landed in band
1, so no case crossed a band. Row first: warm_relock_low_code (benches/model.py, 71e0246), a warm wake
from every stored code L to L + 50 in every band in range, −1 %, long 10 ps and short 1 ps, seeds 1
to 3, the stored code set directly. On CI's laws at dcdf85b (a scratch driver over that code, not
committed): tt 10.60 µs (3 of 306 cases above 10), ss 15.42 (113 of 612), ff 16.18 (1 of 246).
Cause (word traces, ss): a band step in ACQ adds S + M = 816 codes unless the reach is near, so an
armed warm sweep (REACH 3, r_far) that reaches L lands 1.1 to 2 % above the rate (the DCO's band step
is worth only 719 to 746 codes in frequency where the rate is in range: S = 768 is exact in current,
not in frequency, and M is the cold sweep's margin); the dwell then comes at once and r_near sweeps it
back at about 0.35 % a µs. A near step added S alone, 22 to 49 codes above the frequency it left, and
set REACH 1 to 3, so the far sweep either dwelt again at once or, from a close landing, ran past the
rate and its floor and reloaded (the 14 µs cases).
Fix: a band step with the reach on (REACH 1, 2 or 3: a warm sweep, a reach or its retry) lands
S − 16 codes up (`STEP_LESS`), S − 32 from band 2 (`STEP_LESS_21`: both band bits switch, and that
step is worth 719 to 730 codes against 731 to 746 for the other two), no M, the reach kept; the cold
sweep (REACH 0) keeps S + M. The landing is at or just above the frequency the sweep left on the nine
typed laws and on CI's measured laws. rtl/rx_loop.sv and model/loop.py together: both constants (and
each less S1_DROP) are registered from S like the others; S3 takes the one for the band it sees and
S4 steps on it an edge later (the model's L_S3_B). tests/test_loop_rtl.py replays a warm band step
from band 2 (ss law) and from band 1 (tt) word for word, and its cold-hint case keeps REACH 1 across
the step; the logic bench (`signoff sim signoff/rx.toml logic --corner tt`): 0 failures of 31, 0
unknown outputs; the tests: 626 passed and the listed miss.
Runs on CI's dcdf85b laws (scratch driver, every code, 306 / 612 / 246 cases), before → after:
tt 10.60 → 9.76 µs, ss 15.42 → 9.87 (0 of 612 above 10 µs), ff 16.18 → 16.18 (the first-capture miss
of warm_capture_miss_from_one_code, in band 0 code 169: no band step). On the typed laws (the same
driver, tt and ss at −40, 27 and 125 °C): 9.17 to 9.61 µs. The listed warm capture miss (ss, band 2
code 600, +1 %, PRBS31, short 1 ps, stored 596 to 606) has no band step down and read the same with
the first version below (5.45 to 6.24 µs on CI's law; 11.73 at 601 on the earlier standard-cascode
law). Routed setup slack at ss (`signoff sim signoff/rx.toml flow`, this tree): −1.401 ns (worst
u_detect.c → S3's I + K; before, c → S3's I), hold +0.115 ns; fcea34e's tree rerun: −1.307 ns.
CI at ac6237c (this change, 60.7 wall minutes): warm_relock_low_code 9.76 / 9.87 / 16.18 µs at tt / ss
/ ff (1 of 1,164 cases above 10 µs, the ff case above), warm_relock 9.44 / 9.24 / 8.32 µs (ss 10.10 in
CI at 350f9c6: met now), cold lock 34.9 / 26.1 / 40.0 µs, JTOL at 20 MHz 0.375 / 0.336 / 0.375 and at
the carry's rate 0.320 / 0.289 / 0.297 UIpp as before; routed setup −1.401 ns; the logic bench 0
failures of 31; 626 tests passed and the listed miss. The listed warm capture case on CI's ss law
(scratch driver): 5.46 to 6.24 µs from stored codes 596 to 606, as before.
Tried and not taken (the same scratch driver and laws, −1 % unless named):
1. The step lands S − 16 but REACH 1 still goes to 3 (r_far after a near step): the far sweep from a
   landing close above the rate ran past it and its floor and reloaded, 13.5 to 14.7 µs at ss.
2. A low-water hysteresis: a near sweep (REACH 1 or 2; also REACH 3) steps only below L − 24 or L − 48.
   Fewer steps, but more first-capture misses below L: ss worst 14.5 to 16.4 µs; tt 10.78 at L − 48.
3. The warm start one band down for stored codes below L + M (at min(1023, f + Δ + S)): no band step
   at −1 % (ss 8.5 µs), but band b − 1's code 1023 is only 1.45 to 1.9 % above the stored code at
   L + M on the typed laws, under the 2 % the warm start must add.
4. No M on a warm step alone (S + 0, REACH 1 still to 3): tt 10.47 µs, ss 11.09.
5. S − 16 on every step with the reach kept: tt 9.76, ss 10.68 µs (23 of 612 above 10, all band 2
   codes 140 to 156: the 2 to 1 step lands up to 33 codes above); the model bench at ss read
   warm_relock 9.24 µs, cold lock 26.05 µs, JTOL 0.336 UIpp and the cold capture (benches/capture.py,
   seeds 1 and 2) no miss or wrap in 234 cases; but its routed setup slack read −1.513 ns at ss, 0.21 ns
   worse than the tree before it, over a tenth: left out.
6. S − 32 on every step: tt at −40 °C 13.27 µs (the 3 to 2 and 1 to 0 steps landed below the rate).
Open: warm_relock_low_code at ff (16.18 µs, the first-capture miss) stays on signoff/pending.

## dco_core: npc 90 nm past the end licons of four gate bars (fixed)
The kit's KLayout deck sky130A.lydrc, with its front-end rules on, marked licon.15 8 times: mos()
drew a gate bar's npc 40 nm past the bar, 90 nm past its end licons where the fingers are 150 nm
long, under the kit's 100 nm. signoff's deck (sky130A_mr.drc) holds that enclosure only inside
areaid:core, so signoff's drc passed it. Fix (cc8e23b): the npc 50 nm past the bar; layout/npc_check.py
and tests/test_layout_npc.py hold the rule (the planted tests/faults/dco_layout_npc_short.patch is
found), with a tool row on signoff/pending.
