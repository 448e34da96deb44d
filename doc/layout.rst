dco_core layout
===============

The one drawn block. ``make gds`` (part of ``make build``) runs layout/dco_core.py, one script on
klayout.db that places every device as its own rectangles on the kit's layers and draws its own
wires, and writes build/gds/dco_core.gds; signoff/dco_core.toml judges it (Magic's full rules and
the kit's KLayout deck, LVS with netgen, extraction with Magic in "c" mode). The GDS is never
committed. ``make layout-plot`` draws plots/layout.png from it.

Floorplan
---------

Left to right, 92.63 x 20.47 µm:

* **NMOS mirror bank**: XMRD, XMMB0, XMMS1, XMMS2 as 40 units W = 2, L = 1 in drain pairs, four
  rows of five pairs, one gate bar (iref) a row, sources strapped by li to the ptaps between rows.
  Pairs by row (top to bottom): dS2 dB0 dS1 dB0 dS2 / dB0 dS2 iref dS2 dB0 / dB0 dS2 dS1 dS2 dB0 /
  dS2 dS1 dB0 dS1 dS2, so every mirror spreads over the bank and XMRD sits at its centre.
* **Band switches** XMWB0, XMWS1, XMWS2 (two fingers W = 2) and XMEN, beside the bank; the port lines
  iref, en, band0, band1, ifine run vertically on met2 between them.
* **PMOS bank** in one nwell with XMPOFF and XMEP: XMPD, XMPNB and the four stage sources XMPS1..4 as
  48 LVT fingers W = 4, L = 0.5 (two per W = 8 unit) in two mirrored rows of twelve under one gate
  bar (ifine). Each row's drains go vdd-separated: row A PS1 PD PS2 PNB PS1 PD PS2, row B PS3 PD PS4
  PD PS3 PD PS4 (a source's three units are a pair and one end finger), so all 24 units share one
  orientation and the sources sit among the diode's units. XMPDT (W = 6.4) is the row's last
  finger on its own diffusion, under the same bar.
* **NMOS bank**: XMNNB and the four stage sinks XMNS1..4 as 14 fingers W = 3, L = 0.5 in two
  mirrored rows (same scheme), and XMNOFF. The stages' source and sink rails reach their stages on
  met3 (vp) and met4 (vn) lines drawn to one length, so the four stages see alike rails.
* **The folded ring**: stages 1 and 2 in the top row, 4 and 3 in the bottom row, the bottom row
  the top row turned by 180 degrees about the ring's centre. The stage is one cell, placed four
  times: columns AB (XMAP/XMBP and XMAN/XMBN on one diffusion each, two fingers a device, drains
  shared), K (the keepers, likewise), B1 (the first phase inverters on on and op) and R (the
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

* The links 1→2 and 3→4 run within a row; 2→3 and 4→1 cross the centre line at the right and the
  left edge, crossed so both links of a pair fall 4.64 µm. With the 180-degree turn, stage 1 is
  drawn as stage 3 and stage 2 as stage 4 (the loop's inversion is made at stage 1's inputs), and
  every quarter of the period holds one stage of each kind, so the vertical links' extra wire does
  not tilt the quadrature. The two kinds were not padded to one length: the ring has no frequency
  to spare (below).
* Within each stage, op and on get alike wire: each stage's two tracks lie symmetric about the
  gate contacts (the first stage's on the inner pair, 365 nm from them; the second stage's on the
  outer pair, 995 nm), and layout/dco_core.py pads the shorter node with dummy met3 to the
  other's length (node_lengths()). Only the inner pair are neighbours (400 nm apart).
* The mirrors and the PMOS sources share one orientation (vertical gates) and are interleaved as
  listed above. No dummy devices were drawn.
* Wells and substrate are tied inside the block: ntap strips in both nwells, ptap strips on every
  vss rail and between the mirror rows; one vss net taps the substrate.

Figures
-------

All from layout/dco_core.py at commit d069d3e (build/gds/dco_core.gds from ``make gds``).

``signoff run signoff/dco_core.toml --only drc,lvs,pex``: DRC no violation (Magic full rules and the
KLayout deck), LVS 111 devices and 12 ports match, area 1896 µm² (dco_core.area_um2), 353.3 fF of
wiring in all. ``signoff run signoff/dco_core.toml --only lvs,faults``: the layout's fault
(tests/faults/dco_layout_b1op_on_partner.patch, stage 1's B1op gate led to on1's track) is caught by
LVS.

Wiring capacitance from ``signoff extract signoff/dco_core.toml`` and
``build/venv/bin/python3 layout/wire_caps.py build/extracted/dco_core.spice NET ...`` (every
capacitor on the net, couplings included; the schematic carried 2 fF a ring node):

=========  ======  ======  ======  ======  ======  ======  ======  ======
node       op1     on1     op2     on2     op3     on3     op4     on4
=========  ======  ======  ======  ======  ======  ======  ======  ======
fF         5.28    5.30    6.13    6.14    5.30    5.33    6.71    6.41
=========  ======  ======  ======  ======  ======  ======  ======  ======

Between the two nodes of a stage: 1.57, 1.30, 1.58, 1.25 fF (stages 1 to 4). op4 stays 0.3 fF over
on4: its dummy may not run past stage 1's sink riser. Other nets: ifine 28.50, vbn 13.62, ck0 3.28,
ck90 3.36, ck180 4.24, ck270 2.82, ckdiv 2.90, b1_on1 9.07, b1_op1 8.24, b1_on3 9.04, b1_op3 8.91,
vp1..4 14.46, 13.56, 13.90, 13.15, vn1..4 8.87, 10.11, 8.40, 10.06 fF, and the second stages'
inputs that the schematic's estimates also carried (1.5 fF each) b2_ck0 3.60, b2_ck90 3.27,
b2_ck180 5.55, b2_ck270 3.69 fF.

The ring's top with this wiring, ``signoff sim signoff/rx.toml dco_range --corner ss`` (the
extracted dco_core, schematics of the rest): high_mhz 641.96 at 125 °C and 654.10 at −40 °C
against the 700 MHz row, **missed**; low_mhz 287.94 and 269.17, overlap 24.02 and 28.16 MHz, met.
The schematic with its 2 fF a node gave 774.6 MHz at ss 125 °C. Single transients at band 3, code
1023, ss 125 °C (benches.dco_curve.frequencies_hz on the cells netlist that this dco_range run
wrote, with its dco_core edited as said; 642.35 MHz unedited) place the loss: with no wiring
capacitor at all 910.85 MHz (the drawn devices' shared drains are faster than the schematic's,
868.81 MHz without its 2 fF), with every capacitor on a ring node halved 769.21 MHz, so the row is
crossed at about 0.75 of the ring nodes' present wiring; with one of XMPD's ten units taken out
(each stage's share of the sum up) 670.74 MHz.

Earlier draws, same commands: 0e41e73 (NMOS outward, six met1 tracks in a 3 µm channel) 10 to 12.5
fF a ring node; an uncommitted draw between it and f6bf8f9 (met1 tracks in a 2.1 µm channel) 6.0 to
7.7 fF and dco_range high 622.54 MHz at ss 125 °C; f6bf8f9 4.5 to 6.6 fF and 646.75 MHz.

Not done
--------

* The dco_high row at ss is not met (641.96 against 700 MHz); the layout now holds 5.3 to 6.7 fF a
  ring node. Closing it takes about a quarter less ring wiring than drawn, or more current a stage
  (one XMPD unit fewer buys 28.4 MHz there); neither was done.
* The horizontal and the vertical links are not padded to one length (stages 2 and 4 carry 0.8 to
  1.4 fF more than 1 and 3); see above.
* The quadrature row was not run here (benches/dco_phase.py belongs to another helper).
* No dummy devices in the mirrors or sources; no density fill, antenna check, LEF or resistance
  extraction. The bias side is taller than the ring (20.47 against 16.23 µm): the block's box could
  shrink by moving the PMOS bank to W = 4 rows.
