Margins: schematic against extracted dco_core
=============================================

How the margins move once dco_core is drawn (layout/dco_core.py) and its extracted netlist (Magic,
wiring capacitance, from build/gds/dco_core.gds) replaces the schematic in every bench that names it.
The other blocks stay schematics in both columns.

* **schematic**: cells/dco_core.spice as it stands since it was drawn: no wire load at all (the
  estimated Ccw loads went when the block was drawn; the extraction carries the wiring now).
* **extracted**: the same circuit drawn, layout at commit 6b093f3; the netlist simulated is Magic's
  extraction with parallel fingers merged (layout/merge_fingers.py, commit 80b3f9a: the DCO's
  frequencies equal to 0.01 MHz with and without the merge).
* **before drawing** (for reference): the schematic with 2 fF estimated wire a ring node and the old
  sizes (summing diode 10.8 units, mains 3/1.5, keepers 0.6 x), the circuit that CI signed at
  eb5ae30 (commit 17f078d for the DCO runs).

Runs: extracted, CI's `bash .ci/run` in a clean clone at commit e74f348 (the lane, the model,
dco_range and dco_phase; dco_range and dco_phase gave the same figures in design runs at 6b093f3);
schematic, ``signoff sim signoff/rx.toml dco_range --schematic`` and ``signoff sim
signoff/dco_core.toml dco_phase --schematic`` in a clean worktree at 6b093f3 (its cells and layout
equal e74f348's), and ``signoff sim signoff/rx.toml lane model --schematic`` at e74f348 in a clean worktree, at tt and ss (at ff no band of the schematic holds 625 MHz: its lowest frequency is 694 MHz, and the lane and the model stop there, as they did at 6b093f3); before
drawing, ``signoff sim signoff/rx.toml dco_range`` at 17f078d, and CI's run in a clean clone at
eb5ae30 for the lane and the model. Corners: tt 1.80 V 27 °C; ss 1.71 V 125 °C (and −40 °C), res
and cap high; ff 1.89 V −40 °C (and 125 °C), res and cap low.

DCO range (band 0 code 0 to band 3 code 1023, least overlap between adjacent bands), MHz
------------------------------------------------------------------------------------------

Rows: dco_low ≤ 550, dco_high ≥ 700, dco_overlap ≥ 0, each judged on the extracted ring at every
corner and temperature. Also held: the top ≤ 1250 MHz that samplers, demultiplexers and clk_div are
rated to.

.. list-table::
   :header-rows: 1

   * - corner
     - before drawing (low / high / overlap)
     - schematic, no wire
     - extracted
   * - tt −40 °C
     - 417.18 / 1015.5 / 43.97
     - 543.94 / 1304.3 / 54.95
     - 406.10 / 981.24 / 40.80
   * - tt 125 °C
     - 409.62 / 933.15 / 36.37
     - 528.17 / 1191.1 / 45.03
     - 405.52 / 904.39 / 33.05
   * - ss −40 °C
     - 323.72 / 801.69 / 35.58
     - 424.69 / 1026.6 / 43.78
     - 318.62 / 769.08 / 32.23
   * - ss 125 °C
     - 336.71 / **774.62** / **30.68**
     - 436.32 / 983.63 / 37.17
     - 338.50 / **746.29** / **26.95**
   * - ff −40 °C
     - **533.52** / 1257.4 / 51.65
     - **694.01** (misses ≤ 550) / 1632.4 / 66.45
     - **519.95** / 1222.70 / 48.79
   * - ff 125 °C
     - 510.32 / 1122.0 / 41.50
     - 655.98 / 1448.2 / 53.16
     - 500.84 / 1093.01 / 38.59

Crossed corners on the extracted ring (sf and fs)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The crossings that doc/crossed_corners.rst ran before drawing, now on the drawn ring:
``python3 benches/blocks/dco_at.py --process P --vdd V --temp T --cells DIR OUT -- python3 -m
benches.dco_range`` at commit a3289ca (cells and benches as at b9dc570), DIR holding cells/ with
dco_core.spice replaced by build/extracted/dco_core_merged.spice from ``make build`` (layout of
6b093f3, fingers merged by 80b3f9a's script), typical passives. The same harness at tt 1.80 V
−40 °C gave 406.10 / 981.24 / 40.80 MHz, signoff's extracted row above to the digit. Each run took
47 to 50 CPU s (one ngspice thread).

.. list-table::
   :header-rows: 1

   * - corner
     - before drawing (low / high / overlap; doc/crossed_corners.rst)
     - extracted (low / high / overlap)
   * - sf 1.80 V 27 °C
     - 409.8 / 957.5 / 38.4
     - 390.56 / 917.10 / 35.50
   * - sf 1.89 V −40 °C
     - 425.3 / 1022.5 / 42.6
     - 398.61 / 979.68 / 40.19
   * - sf 1.71 V 125 °C
     - 384.8 / 876.0 / 33.8
     - 372.66 / 838.28 / 30.48
   * - fs 1.80 V 27 °C
     - 431.3 / 1011.6 / 41.7
     - 434.64 / 982.18 / 37.31
   * - fs 1.89 V −40 °C
     - 446.7 / 1099.1 / 48.2
     - 448.53 / 1082.89 / 45.26
   * - fs 1.71 V 125 °C
     - 429.0 / 912.9 / 32.6
     - 427.94 / 869.74 / 28.19

Every crossing meets dco_low, dco_high and dco_overlap and stays under 1.25 GHz, inside the locked
corners' extremes on the extracted ring: the lowest top is still ss 125 °C (746.29 MHz against
838.28 at sf 1.71 V 125 °C), the highest bottom ff −40 °C (519.95 against 448.53 at fs 1.89 V
−40 °C), and the least overlap ss 125 °C (26.95 against 28.19 at fs 1.71 V 125 °C, the closest
crossing). Against the ring before drawing, the tops came down 38 to 43 MHz at sf and 16 to 43 MHz
at fs, the sf bottoms 12 to 27 MHz, the fs bottoms moved by 3.4 MHz or less, and every overlap lost
2.4 to 4.4 MHz.

With mismatch (three samples, seeds 1 to 3, ``benches/blocks/dco_at.py --seed N`` with the
extracted netlist of 6b093f3 -- ``python3 -m benches.dco_range``): at ss 125 °C the top is 733.5 to
738.5 MHz and the overlap 25.9 to 35.3 MHz; at ff −40 °C the low end is 477.5 to 522.7 MHz and the
top 1191.9 to 1207.9 MHz. Before drawing, the ss 125 °C top with mismatch was 752.0 to 776.2 MHz.

Quadrature, frequency and ring current (band 1, fine 512, dco_phase)
---------------------------------------------------------------------

Row: quadrature_error ≤ 20 ps at tt, ss, ff on the extracted block (signoff/dco_core.toml).

.. list-table::
   :header-rows: 1

   * - figure (tt / ss / ff)
     - before drawing
     - schematic, no wire
     - extracted
   * - quadrature error (ps)
     - 9.94 / 10.35 / 9.25
     - 11.61 / 12.59 / 10.54
     - 6.80 / 9.12 / 5.11
   * - f (MHz)
     - 687.15 / 550.15 / 873.94
     - 889.31 / 709.44 / 1137.7
     - 678.70 / 547.25 / 859.32
   * - dco_core supply current (mA)
     - 1.378 / 1.088 / 1.784
     - 1.666 / 1.310 / 2.167
     - 1.587 / 1.249 / 2.063

The before-drawing column is the dco_phase bench on cells/dco_core.spice of 17f078d through a copy
of the configuration (doc/dco_phase.rst). The budget for ring and buffers is 3 mA at 625 MHz
(doc/interfaces.md): the extracted block draws 1.25 to 2.06 mA at band 1, fine 512. At the top code
(band 3, 1023) at ff −40 °C 1.89 V, a code the loop only passes through, it draws 3.14 mA at
1222.8 MHz (the same bench at that code, ``benches/blocks/dco_at.py``).

The lane (PRBS7, long channel, 1.25 Gb/s, 152 bits on transistors)
---------------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - figure (tt / ss / ff)
     - before drawing (CI, eb5ae30)
     - schematic, no wire
     - extracted (CI, e74f348)
   * - errors (data + edge + rx_data)
     - 0 / 0 / 0
     - 0 / 0 / no run
     - 0 / 0 / 0
   * - code from rx_logic (band, fine)
     - 1, 189 / 2, 339 / 0, 303
     - 0, 269 / 0, 821 / —
     - 1, 227 / 2, 421 / 0, 349
   * - dco_error_ppm at that code (R6, ≤ 500)
     - −178.0 / +255.1 / +260.9
     - +481.3 / +397.2 / —
     - +289.1 / −73.1 / +436.7
   * - drift over the bits (UI)
     - +0.0274 / −0.0393 / −0.0402
     - −0.0741 / −0.0612 / —
     - −0.0445 / +0.0113 / −0.0672
   * - eye-centre offset (mV)
     - −0.09 / +0.03 / −0.20
     - −0.09 / +0.03 / —
     - −0.09 / +0.03 / −0.20
   * - judged run's sampling offset (UI, ≤ 0.05)
     - +0.0104 / −0.0222 / −0.0177
     - −0.0334 / −0.0315 / —
     - −0.0197 / −0.0000 / −0.0273
   * - energy (pJ/bit; row at tt ≤ 36)
     - 8.40 / 6.76 / 10.39
     - 8.23 / 6.50 / —
     - 8.69 / 7.01 / 10.73
   * - model agreement, eye width (%; ≤ 20)
     - 0.07 / 0.33 / 0.25
     - 0.00 / 0.34 / —
     - 0.03 / 0.30 / 0.31

The lane with each block on its own supply source (commit 8b49f33, ``signoff sim signoff/rx.toml
lane --corner C`` in a clean export, doc/lane_runs.rst) gave the extracted column's figures again at
ss and ff (−73.1 and +436.7 ppm, drift +0.0113 and −0.0672 UI, 7.01 and 10.73 pJ/bit, 0 errors) and
at tt +289.2 ppm, drift −0.0445 UI, sampling offset −0.0197 UI, 8.69 pJ/bit; its energy by block is
in doc/lane_runs.rst. On the same ring at tt, R4's phase runs (±0.15 UI: 74 / 0 and 0 / 74 calls, no
error), R6's +1 % code (68 errors), the short channel and 1.375 and 1.125 Gb/s (no error) are recorded there.

The model (loop on the corner's measured DCO law and pulses)
------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - figure (tt / ss / ff)
     - before drawing (CI, eb5ae30)
     - schematic, no wire
     - extracted
   * - cold_lock, worst case (µs; ≤ 60)
     - 34.3 / 24.8 / 39.5
     - 40.1 / 35.3 / no run
     - 33.8 / **60.4 / 73.7** (missed at ss and ff)
   * - warm_relock, worst case (µs; ≤ 10)
     - 5.72 / 5.85 / 6.06
     - 6.85 / 7.67 / no run
     - 6.62 / 6.78 / 5.74
   * - jtol_20mhz (UIpp; ≥ 0.3)
     - 0.52 / 0.47 / 0.54
     - 0.52 / 0.45 / no run
     - 0.52 / 0.45 / 0.53
   * - eye width at ±30 mV, no RJ (UI)
     - 0.849 / 0.800 / 0.836
     - 0.849 / 0.800 / no run
     - 0.849 / 0.800 / 0.836

The eye width does not move: the pulses come from the CTLE and channel, which dco_core does not
touch. The loop's figures move with the DCO's law and with rx_logic, which changed in this round to
meet the extracted ring's band edges (commits d691ba2, 18d9c8a; doc/failures.md,
doc/loop_defaults.rst): on the extracted law one cold case at ss and one at ff still sweeps past the
rate and wraps (signoff/pending, rx:spec:cold_lock, with its three recorded attempts).

What moved, and why
-------------------

* The first drawn ring (commit d069d3e, old sizes) carried 5.3 to 6.7 fF of wiring a ring node
  against the 2 fF the schematic estimated, and its top at ss 125 °C fell from 774.6 to 642.0 MHz
  (dco_high missed). The summing diode went from 10.8 to 8 units and the ring's mains and keepers
  were resized (keepers 0.5 x the mains; commit 51091fb, doc/failures.md): the extracted top is
  746.3 MHz, and the ff −40 °C top came down to 1222.7 MHz, under the 1.25 GHz rating (it was
  1257.4 before drawing).
* Without any wire the schematic of the new sizes runs 30 % fast and its low end at ff (694 MHz)
  misses dco_low: the drawn wiring is now part of the design, and only the extracted ring is judged.
* The equal wire on the eight ring nodes (5.90 to 6.14 fF) took the quadrature error down from the
  schematic's 10.5 to 12.6 ps to 5.1 to 9.1 ps.
* The lane's closest margin is R6 at ff: rx_logic stored band 0, code 349, where the lane's law
  reads +413 ppm, and the lane ran +436.7 ppm from rate/2 against 500. One code there is 462 ppm
  (the lane's law near 625 MHz at ff): the stored code lies one above the nearest, and one more would
  miss R6. The ring's fine step at ff, not the layout, sets this margin.
