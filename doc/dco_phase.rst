dco_phase: quadrature of dco_core's clocks
==========================================

The bench of signoff/dco_core.toml's row ``quadrature_error`` (at most 20 ps at tt, ss 125 °C
1.71 V and ff −40 °C 1.89 V): benches/dco_phase.py, a command bench, run as
``signoff sim signoff/dco_core.toml dco_phase --corner tt`` (one ngspice run a corner, one thread).
Its measurement is tested in tests/test_dco_phase.py.

What it drives and loads
------------------------

dco_core comes from ``$SIGNOFF_NETLIST``: the extracted block once it is drawn, the schematic with
``--schematic`` or until then. Its neighbours come from cells/*.spice wherever that netlist does not
hold them, and are wired as benches/lane.py wires the slice:

- bias_gen (en high) gives dco_core's ``iref`` and idac10's reference; the two CTLE stages' tails
  load its ``nbias`` as 80 units of their tail device, as in benches/dco_curve.py;
- idac10 at fine code 512 (c9 high, c0 to c8 low) sinks the fine current out of ``ifine``;
  band 1 is band0 high and band1 low (I(ifine) = I_LSB (B0 + 768 + 512), the project's band
  index, as in the lane and dco_curve); every control input is a CMOS level from vdd;
- one ideal supply for every block, as in the lane; dco_core's supply pin goes through a 0 V
  ammeter, so ``idd_dco_ma`` is the ring's, its bias mirrors' and summing diode's (idac10's current
  flows through that diode) and the phase buffers' current;
- ``en`` is held low through the operating point and released by one edge (150 ps from 20 to 80 %,
  through 50 Ω, mid-rail at 0.5 ns), as the lane releases it; nothing else starts the ring;
- each clock carries the real cells the lane hangs on it, and the lane's wire estimates between
  blocks (0.15 fF/µm) and nothing else:

  ======  ==========================================================  ======
  clock   next stages (cells)                                          wire
  ======  ==========================================================  ======
  ck0     sampler D0's clk, demultiplexer D180's ckr                   15 fF
  ck90    sampler E90's clk, demultiplexer E270's ckr                  15 fF
  ck180   sampler D180's clk, the four demultiplexers' ck              30 fF
  ck270   sampler E270's clk, demultiplexers D0 and E90's ckr          15 fF
  ckdiv   clk_div (en high; its ckd4 clocks the four demultiplexers)   5 fF
  ======  ==========================================================  ======

  Each sampler's q drives its demultiplexer's d; the demultiplexers' outputs carry the lane's 2 fF
  each and clk_word its 20 fF. The samplers' inputs are ctle_stage 2's output as its Thevenin
  equivalent: 520 Ω a side from the common mode vdd − 0.95 mA × 520 Ω (as benches/sampler.py),
  PRBS7 at 1.25 Gb/s, ±100 mV a side, 150 ps edges, with the lane's 150 µm of wire (22.5 fF a side),
  so the samplers decide both ways and their clock pins see the loads of both decisions.

Definition
----------

Edges are the crossings of vdd/2, by linear interpolation between the simulator's points, from
12 ns on (en's kick settles the band mirrors with τ ≈ 3 ns; at tt the skews moved less than 1 ps
from 8 ns on). For each period n of ck0 (rising edge t0[n] to t0[n+1], T[n] their distance) and
k = 1, 2, 3, the error of ck(90k) is the distance of its nearest rising edge from
t0[n] + k·T[n]/4, as a phase of T[n]. The phases are averaged over the periods as a circular mean
(so that an error near half a period, a swapped pair, cannot cancel itself) and read in ps at the
mean period:

- ``skew90_ps``, ``skew180_ps``, ``skew270_ps``: the mean errors, positive = later than the quarter;
- ``quadrature_error_ps`` = max \|skew\| over k = 1, 2, 3 (the row);
- ``quadrature_halves_ps``: the largest change of a skew between the window's first and second
  halves; above 3 ps the bench fails (not settled);
- ``f_mhz`` (ck0 over the window), ``idd_dco_ma`` (mean over whole ck0 periods), ``duty0_pct`` …
  ``duty270_pct`` (rising to next falling edge over the mean period), ``ckdiv_after_ck0_ps``
  (ckdiv's nearest rising edge after ck0's, negative = before), ``periods``.

A missing or flat clock, a phase at another rate than ck0 (0.2 %), fewer than 6 periods, an
unsettled window, a log without the deck's last line or any ngspice error is an ``Error:`` line and
exit code 1, with no figure printed.

The window is 12 ns plus 11.5 periods at 520 MHz (0.95 × band 1, code 512 at ss 125 °C), 34.12 ns;
11 to 21 periods are measured. The time step is the lane's 10 ps: on the same deck at tt (dco_core
with its wire estimates) the row read 9.940 ps at 10 ps, 9.877 ps at 5 ps and 9.870 ps at 2 ps
(45 CPU s at 5 ps, 166 CPU s at 2 ps on a quiet machine). A run takes about 60 to 70 CPU s a
corner at 10 ps (the bench's own CPU line; the machine was shared).

Schematic figures
-----------------

Both schematics of dco_core at the three corners, ``--schematic``, benches/dco_phase.py as
committed in bbdf6d9 (the runs were made from the working tree with the same content just before
that commit). "With wire estimates": cells/dco_core.spice as at 17f078d (its fourteen Ccw_*
capacitors: 2 fF on each ring node, 4.5 fF on ifine, 3 fF on vbn, 1.5 fF on each second buffer
stage's output), through a copy of the configuration pointing at that file
(``signoff sim build/phase_helper/dco_core_ccw.toml dco_phase --corner C --schematic``). "Without":
cells/dco_core.spice as at 0e41e73, where the drawn block's extraction takes their place
(``signoff sim signoff/dco_core.toml dco_phase --corner C --schematic``).

========================  =========  =======  =======  =======  =======  =======  ===========  ======
dco_core                  corner     error    skew90   skew180  skew270  f        idd_dco      ckdiv
                                     ps       ps       ps       ps       MHz      mA           ps
========================  =========  =======  =======  =======  =======  =======  ===========  ======
with wire estimates       tt         9.94     +2.03    +9.94    +4.82    687.15   1.378        −25.2
with wire estimates       ss         10.35    +2.25    +10.35   +5.60    550.15   1.088        −31.9
with wire estimates       ff         9.25     +1.69    +9.25    +3.92    873.94   1.784        −20.5
without (0e41e73)         tt         12.02    +2.09    +12.02   +4.79    775.84   1.459        −21.3
without (0e41e73)         ss         13.04    +2.43    +13.04   +5.81    619.10   1.148        −26.7
without (0e41e73)         ff         10.88    +1.76    +10.88   +4.01    987.95   1.889        −17.3
========================  =========  =======  =======  =======  =======  =======  ===========  ======

Duty cycles: 49.7 to 49.9 % at tt, 50.5 % at ss, 48.6 to 49.2 % at ff (ck180 the lowest at ff,
48.8 and 48.6 %). ``quadrature_halves_ps`` 0.28 to 0.39 in each of these six runs. The row is met at every
corner on both schematics; ck180 is the latest phase everywhere and sets the row. Removing the wire
estimates raised the frequency at band 1, code 512 by 13 % (687 to 776 MHz at tt) and the row by
1.6 to 2.7 ps.

Where ck180's lag comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Dev runs at tt on cells/dco_core.spice as at 0e41e73 (not committed: the bench's deck with the
ring nodes and buffer nodes written as well, by a scratch script calling benches/dco_phase.py's
functions, same header and step). Each node's edge against its quarter of ck0's period, ps (the
ring node's falling edge, then the three buffer stages' outputs):

======  =========  ==============  ==============  ==============
clock   ring node  first inverter  second stage    driver (clock)
======  =========  ==============  ==============  ==============
ck0     −193.05    −96.22          −43.71          0 (reference)
ck90    −192.45    −95.25          −41.27          +2.09
ck180   −191.72    −94.63          −41.69          +12.02
ck270   −192.29    −94.83          −40.79          +4.79
======  =========  ==============  ==============  ==============

The ring's four nodes keep their quarter spacing within 1.3 ps of each other, and after the first two
buffer stages the four lie within 2.9 ps; ck180's last stage (9/18 µm into sampler D180's clock, the four demultiplexers' ck and
30 fF of wire) takes 53.7 ps against ck0's 43.7 ps (4/8 µm into its sampler, one ckr and 15 fF).
Resizing that driver alone does not remove it, since its gate loads the second stage: 7/14 µm gave
11.79 ps, 9/18 12.02 ps, 11/22 14.53 ps, and the second stage at 4/8 µm (from 3/6) with the driver
at 9/18 gave 21.09 ps (it loads ck180's first inverter, which then lags by 15 ps). The row is met as
drawn; if the extracted block misses it, the lever is the other three drivers' delay (ck0, ck90,
ck270 about 10 ps slower), not a larger ck180 chain.

Band index
~~~~~~~~~~

Band 1 is band0 high, band1 low. With band1 high and band0 low (band 2, I(ifine) = I_LSB (B0 +
1536 + 512)) at tt on 0e41e73's schematic the same deck gave 11.78 ps at 917.06 MHz (dev run, a
scratch script setting the band).
