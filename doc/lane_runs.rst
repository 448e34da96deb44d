Recorded lane runs
==================

Runs of the transistor lane (benches/lane.py) that are kept as make targets and recorded here,
not run by CI, and the corner runs that CI repeats. Every run below was made on commit 4f488fc
(every block of cells/ as transistors, the long channel, 1.25 Gb/s PRBS7, 168 bits sent, 152
compared at the demultiplexer outputs through the port-to-time map), one ngspice thread each,
through ``signoff sim signoff/rx.toml lane`` with the corner and ``--at`` value given. Each line's
figures are the ones the bench printed; "CPU" is the user time of the whole bench (code search,
sampler aperture, alignment and the lane run).

The lane at the three corners
-----------------------------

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

R4: the data phase moved ±0.15 UI
---------------------------------

Command: ``make lane-phase`` (tt; the data moved 0.15 UI later, then 0.15 UI earlier, than the
aligned phase). The edge and data bits read at the demultiplexer outputs through the port-to-time
map, run through the architecture's detector table (early: the clock samples early against the
data):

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

R6: a code 1 % high
-------------------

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
