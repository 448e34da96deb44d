dco_core layout
===============

The one drawn block. ``make gds`` (part of ``make build``) runs layout/dco_core.py, one script on
klayout.db that places every device as its own rectangles on the kit's layers and draws its own
wires, and writes build/gds/dco_core.gds; signoff/dco_core.toml judges it (Magic's full rules and
the kit's KLayout deck sky130A_mr.drc, LVS with netgen, extraction with Magic in "c" mode).
layout/npc_check.py (run by tests/test_layout_npc.py) holds npc 100 nm or more round every poly
licon, the kit's licon.15, which sky130A_mr.drc does not hold outside areaid:core (a tool row on
signoff/pending). The GDS is never committed. ``make layout-plot`` draws plots/layout.png from it.

Floorplan
---------

Left to right, 92.63 x 20.47 µm:

* **NMOS mirror bank**: XMRD, XMMB0, XMMS1, XMMS2 as 40 units W = 2, L = 1 in drain pairs, four
  rows of five pairs, one gate bar (iref) a row, sources strapped by li to the ptaps between rows.
  Pairs by row (top to bottom): dS2 dB0 dS1 dB0 dS2 / dB0 dS2 iref dS2 dB0 / dB0 dS2 dS1 dS2 dB0 /
  dS2 dS1 dB0 dS1 dS2, so every mirror spreads over the bank and XMRD sits at its centre.
* **Band switches** XMWB0, XMWS1, XMWS2 (two fingers W = 2) and XMEN, beside the bank; the port lines
  iref, en, band0, band1, ifine run vertically on met2 between them.
* **PMOS bank** in one nwell with XMPOFF and XMEP: XMPD (8 units), XMPNB (2) and the four stage
  sources XMPS1..4 (3 each) as 22 LVT fingers W = 8, L = 0.5, one a unit, in two mirrored rows
  under one gate bar each (ifine): twelve on top, ten below centred under them. Each row's drains
  go vdd-separated: row A PS1 PD PS2 PNB PS1 PD PS2, row B PS3 PD PS4 PS3 PD PS4 (a source's three
  units are a pair and one end finger), so all 22 units share one orientation and the sources
  sit among the diode's units.
* **NMOS bank**: XMNNB and the four stage sinks XMNS1..4 as 14 fingers W = 3, L = 0.5 in two
  mirrored rows (same scheme), and XMNOFF. The stages' source and sink rails reach their stages on
  met3 (vp) and met4 (vn) lines drawn to one length, so the four stages see alike rails.
* **The folded ring**: stages 1 and 2 in the top row, 4 and 3 in the bottom row, the bottom row
  the top row turned by 180 degrees about the ring's centre. The stage is one cell, placed four
  times: columns AB (XMAP/XMBP W = 4 and XMAN/XMBN W = 2 on one diffusion each, two fingers a
  device, drains shared), K (the keepers W = 2 and 1, likewise), B1 (the first phase inverters on on and op) and R (the
  resets). The NMOS half lies toward the centre line (one vss rail and ptap for both rows), the
  PMOS half outward (vdd rail and ntap at each edge); between them a 0.65 µm gap that the gates
  cross straight, contacted over their outer sources. The ring's nodes run on four met3 tracks
  over the NMOS half and the gap, reached from drains and gates by short met1 stubs.
* **Phase buffers** on the right, two halves on the ring rows' levels: second stages, drivers and
  the dummies of the schematic; ck0, ck180 and ckdiv leave the top half at the right edge, ck90
  and ck270 the bottom half. The eight first inverters' outputs come from the stages on eight
  met3 lines of one length.

Symmetry and matching
---------------------

* The links 1→2 and 3→4 run within a row. 2→3 and 4→1 leave the second stage's track where the
  other row's first-stage gate lies (x' = 2 WS − x in that row's frame) and drop on met2 straight
  across the centre line onto that gate's contact: no met3 runs past the ring's edge or lands in
  the other row (the first draws ran both links out to the edge, down and back in on the other
  row's tracks). on4's drop would meet op4's reset stub at gate A, so it drops at its own reset
  drain and jogs 150 nm at the gate; op2's reset stub joins its drop on met1. With the 180-degree
  turn, stage 1 is drawn as stage 3 and stage 2 as stage 4 (the loop's inversion is made at
  stage 1's inputs), and every quarter of the period holds one stage of each kind.
* Equal wire on the eight nodes: each node's track runs on as dummy met3 by a length per node
  (layout/dco_core.py, DUMMY) tuned on the extraction so that all eight carry 5.90 to 6.14 fF
  (table below), on2 (the longest drop, no dummy) the mark. The first stage's dummy runs left to
  1.3 µm past the ring's edge, the second stage's left within its row. With DUMMY at zero (the
  same script, not committed) the nodes carried 5.05 (op3) to 6.10 fF (on2), mean 5.49; the 17.15
  µm of dummy met3 (3.7, 2.45, 1.8, 0, 4.5, 2.4, 1.26, 1.04 µm on op1, on1, op2, on2, op3, on3,
  op4, on4) add 0.50 fF a node on average.
* The mirrors and the PMOS sources share one orientation (vertical gates) and are interleaved as
  listed above. No dummy devices were drawn.
* Wells and substrate are tied inside the block: ntap strips in both nwells, ptap strips on every
  vss rail and between the mirror rows; one vss net taps the substrate.

Figures
-------

All from layout/dco_core.py and cells/dco_core.spice at commit 6b093f3 (build/gds/dco_core.gds
from ``make gds``).

``signoff run signoff/dco_core.toml --only drc,lvs,pex``: DRC no violation (Magic full rules and the
kit's KLayout deck sky130A_mr.drc), LVS 110 devices and 12 ports match, area 1896 µm² (dco_core.area_um2, 92.63 x
20.47 µm), 351.9 fF of wiring in all. ``signoff run signoff/dco_core.toml --only lvs,faults``: the
layout's fault (tests/faults/dco_layout_b1op_on_partner.patch, stage 1's B1op gate led to on1's
track; refreshed for the moved lines) is caught by LVS.

At cc8e23b (the gate bars' npc drawn 50 nm past the bar, 100 nm past its end licons): ``signoff run
signoff/dco_core.toml`` SIGNOFF PASS (drc, lvs, pex, dco_phase, the LVS fault), Magic's extraction
the same file as at 8078122. ``$PYTHON_EXE layout/npc_check.py build/gds/dco_core.gds``: 134 poly
licons, none outside npc, none enclosed by under 100 nm (worst 100 nm). The kit's other KLayout
deck, sky130A.lydrc, with its front-end rules switched on in a copy (run by hand, not in CI): no
licon.15 marker (8 at 8078122); two licon.12 markers, each a whole multi-finger diffusion 8 µm
tall (that deck marks a diffusion wider than 5.7 µm both ways, licons or not); each of the 413
source/drain regions holds licons (a klayout.db script run by hand, not committed).

Wiring capacitance from ``signoff extract signoff/dco_core.toml`` and
``build/venv/bin/python3 layout/wire_caps.py build/extracted/dco_core.spice NET ...`` (every
capacitor on the net, couplings included; the schematic carried 2 fF a ring node):

=========  ======  ======  ======  ======  ======  ======  ======  ======
node       op1     on1     op2     on2     op3     on3     op4     on4
=========  ======  ======  ======  ======  ======  ======  ======  ======
6b093f3    5.90    5.93    5.99    6.14    5.96    5.96    6.00    6.03
51091fb    5.61    5.63    6.45    6.46    5.62    5.65    7.03    6.74
d069d3e    5.28    5.30    6.13    6.14    5.30    5.33    6.71    6.41
=========  ======  ======  ======  ======  ======  ======  ======  ======

(fF; 51091fb is the new sizes drawn with d069d3e's links, whose larger diffusions added 0.3 fF a
node.) Between the two nodes of a stage at 6b093f3: 1.79, 1.15, 1.87, 1.09 fF (stages 1 to 4).
Other nets: ifine 25.44, vbn 13.56, ck0 3.28, ck90 3.36, ck180 4.24, ck270 2.82, ckdiv 2.90,
b1_on1 9.07, b1_op1 8.24, b1_on3 9.04, b1_op3 8.88, vp1..4 14.69, 13.73, 14.13, 13.43, vn1..4 9.05,
10.23, 8.47, 10.17, and the second stages' inputs b2_ck0 3.60, b2_ck90 3.27, b2_ck180 5.55,
b2_ck270 3.69 fF.

The range with the extracted block (schematics of the rest),
``signoff sim signoff/rx.toml dco_range --corner ss -j 2`` and ``--corner ff -j 2``, MHz:

================  ========  ========  ========  ========  ==================
corner            low       high      overlap   rows      commit
================  ========  ========  ========  ========  ==================
ss 125 °C 1.71 V  338.50    746.29    26.95     met       6b093f3
ss −40 °C 1.71 V  318.62    769.08    32.23     met       6b093f3
ff −40 °C 1.89 V  519.95    1222.70   48.79     met       6b093f3
ff 125 °C 1.89 V  500.84    1093.01   38.59     met       6b093f3
ss 125 °C 1.71 V  336.69    743.07    26.85     met       51091fb
ss −40 °C 1.71 V  317.68    765.72    32.09     met       51091fb
ss 125 °C 1.71 V  287.94    641.96    24.02     missed    d069d3e (old sizes)
================  ========  ========  ========  ========  ==================

(rows: dco_low at most 550, dco_high at least 700, dco_overlap at least 0 MHz.) The equal wire of
6b093f3 cost no frequency against 51091fb: its nodes' mean went down from 6.15 to 5.99 fF as the
cross-centre links lost their met3 runs, and the dummies put less back.

Quadrature at band 1, fine 512 with the extracted block, ``signoff sim signoff/dco_core.toml
dco_phase -j 2`` at 6b093f3: quadrature_error 6.80 ps at tt (678.7 MHz), 9.12 ps at ss 125 °C
(547.25 MHz), 5.11 ps at ff −40 °C (859.32 MHz) against at most 20 ps, met; the halves' spread
0.32, 0.21, 0.31 ps.

Start-up with the extracted block at 6b093f3: benches/blocks/dco_start.sp (band 0, code 0) and a
scratch copy of it with the bands and the DAC's bits tied to vdd (band 3, code 1023), run by
``benches/blocks/dco_at.py --cells DIR`` with DIR holding build/extracted/dco_core.spice and the
other cells' schematics. The 5th rising edge of ck0 in ns, from .op / from 0 V:

================  ===============  ==================
corner            band 0, code 0   band 3, code 1023
================  ===============  ==================
ss 125 °C 1.71 V  16.01 / 37.12    18.34 / 26.73
ss −40 °C 1.71 V  17.31 / 34.85    not run
tt 27 °C 1.8 V    12.33 / 30.35     6.98 / 21.52
ff −40 °C 1.89 V  11.19 / 24.92     5.47 / 17.12
ff 125 °C 1.71 V  11.90 / 32.77    not run
================  ===============  ==================

The ring starts in every case. At band 0 both starts end on one frequency (373.22 MHz at ss
125 °C in this deck's loads). At band 3, code 1023 the start from 0 V runs 11 to 15 % slower
(ss 125 °C 702.7 against 788.5 MHz, tt 831.8 against 958.3, ff −40 °C 955.6 against 1118.4) and
stays there: at ss 125 °C it is 702.7 MHz from 40 to 290 ns, with iref_dac at 29 mV where the
start from .op holds 600 mV (ifine 0.956 against 0.898 V; iref_dco equal). The fine DAC's
reference does not come up from 0 V; that is in bias_gen or idac10, not in this block, and
band 0, code 0 cannot show it.

Earlier draws, same commands: 0e41e73 (NMOS outward, six met1 tracks in a 3 µm channel) 10 to 12.5
fF a ring node; an uncommitted draw between it and f6bf8f9 (met1 tracks in a 2.1 µm channel) 6.0 to
7.7 fF and dco_range high 622.54 MHz at ss 125 °C; f6bf8f9 4.5 to 6.6 fF and 646.75 MHz; d069d3e
(above) 641.96 MHz. At d069d3e, single transients at band 3, code 1023, ss 125 °C
(benches.dco_curve.frequencies_hz on that run's netlist) gave 910.85 MHz with no wiring capacitor
and 769.21 MHz with every ring-node capacitor halved. Commit 51091fb changed the circuit instead
(summing diode 8 units, mains W 4/2, keepers 0.5 x the mains; cells/dco_core.spice and
doc/failures.md).

Not done
--------

* The drawn ring still carries 5.9 to 6.1 fF a node against the schematic's 2 fF estimate; the
  rows are met by the circuit change of 51091fb, not by less wire.
* The dummies are tuned on Magic's "c" extraction only (no resistance); a change to the ring's
  wiring needs them tuned again (DUMMY in layout/dco_core.py).
* The PMOS bank's rows are 12 and 10 fingers: the box keeps the nwell's old right end (the unit
  that XMPDT left is empty, about 1.5 x 17 µm), so the block's box did not shrink.
* No dummy devices in the mirrors or sources; no density fill, antenna check, LEF or resistance
  extraction. The bias side is taller than the ring (20.47 against 16.23 µm).
