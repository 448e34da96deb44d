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
