Crossed corners (issue 5)
=========================

Each block's shortest bench, run once outside CI at the crossings that the specification's ranges
allow, beyond the three locked corners (tt 1.80 V 27 °C; ss 1.71 V 125 °C, res and cap high;
ff 1.89 V −40 °C, res and cap low): slow and cold (ss, −40 °C), fast and hot at low supply (ff,
125 °C, 1.71 V), and passives against transistors (sf and fs, and ss transistors with low
passives, ff transistors with high passives). Each section names the bench, the corners run, what
failed, and what was mended; a case that was mended stays as a row of its bench or is listed on
signoff/pending. The locked corners are unchanged.


rx_term, ctle_stage and bias_gen (bench ctle_eye)
-------------------------------------------------

Bench: ``python3 -m benches.ctle_eye`` (driver, long channel, rx_term, bias_gen, both ctle_stage,
four sa_latch clocked at 625 MHz; PRBS7 at 1.25 Gb/s, boost code 5), run by ``signoff sim`` from a
scratch configuration (not committed) that holds these corners and the same bench command; bench
and cells as at commit 7301cf0. The locked corners' rows are the signed runs (``signoff sim
signoff/rx.toml ctle_eye --corner tt,ss,ff``, same code). Tail headroom: stage 1's tail
(XMt1) Vds less the model's vdsat, from an operating point of the same deck at the corner.

.. list-table::
   :header-rows: 1

   * - corner
     - vdd, temp, res/cap
     - eye held over 0.45 UI (mV)
     - width at ±30 mV (UI)
     - eye offset (mV)
     - pads / stage 2 out CM (V)
     - tail a stage (mA)
     - stage 1 tail Vds − vdsat (V)
   * - tt (locked)
     - 1.80 V, 27 °C, typ
     - 250.5
     - 0.878
     - +1.67
     - 1.200 / 1.300
     - 1.92
     - 0.229
   * - ss (locked)
     - 1.71 V, 125 °C, high
     - 294.7
     - 0.818
     - +0.86
     - 1.141 / 1.245
     - 1.50
     - 0.126
   * - ff (locked)
     - 1.89 V, −40 °C, low
     - 210.1
     - 0.873
     - +1.68
     - 1.260 / 1.361
     - 2.42
     - 0.334
   * - ss cold
     - 1.71 V, −40 °C, high
     - 290.9
     - 0.864
     - +1.69
     - 1.140 / 1.222
     - 1.69
     - 0.164
   * - ff hot, low supply
     - 1.71 V, 125 °C, low
     - 210.9
     - 0.865
     - +1.62
     - 1.148 / 1.246
     - 1.97
     - 0.188
   * - sf
     - 1.80 V, 27 °C, typ
     - 242.8
     - 0.879
     - +1.60
     - 1.200 / 1.316
     - 1.86
     - 0.285
   * - fs
     - 1.80 V, 27 °C, typ
     - 261.8
     - 0.878
     - +1.77
     - 1.200 / 1.288
     - 1.96
     - 0.174
   * - ss, low passives
     - 1.71 V, 125 °C, low
     - 238.5
     - 0.869
     - +1.92
     - 1.140 / 1.245
     - 1.98
     - 0.067
   * - ff, high passives
     - 1.89 V, −40 °C, high
     - 264.6
     - 0.860
     - +1.45
     - 1.260 / 1.368
     - 1.80
     - 0.375

Nothing failed: every crossing keeps the row (≥ 120 mVppd) with at least 90 mV to spare, the eye
offset within R2's 5 mV, and stage 1's tails in saturation. The least headroom is ss transistors
with low passives (67 mV): bias_gen's current rises as its resistor falls while the pads' common
mode stays at 2/3 of 1.71 V, so the tails carry 1.98 mA with the slow pair's larger Vgs above them.
It is the case to watch if the centre tap or the tail size moves. Nothing was mended.
