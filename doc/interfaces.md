# Block interfaces and lane clocking

What each leaf block of cells/ promises the blocks around it: levels, loads, budgets, and the
clock phases that tie the samplers, demultiplexers and divider together. The README's block table
is the short form; this page is the contract each block is designed to. Supply vdd = 1.8 V ± 5 %,
vss = 0 V; every CMOS control input is full swing (vss = 0, vdd = 1).

## Analog front end

| block | port | level, direction, load |
|---|---|---|
| rx_term | padp, padn | the receiver pads; 50 Ω each (four res_high_po segments, heads counted; +18/−16 % at ss 125 °C / ff −40 °C) to an inner centre tap at 2/3 of vdd from a 90 kΩ kit-resistor divider with 3.6 pF of MIM decap: 1.20 V at 1.80 V, 1.14 V at 1.71 V (ss), 1.26 V at 1.89 V (not 1.1 V: at 1.1 V stage 1's tails left saturation at ss, 125 °C; doc/failures.md); the pads are also stage 1's inputs; loads: the channel's 200 fF pads and 10 fF of wire a side (in the cell) |
| rx_term | en_fast | CMOS in; high during START: a 40 Ω Thevenin divider at the same 2/3 ratio (one res_high_po unit: 60 Ω up, 120 Ω down, switches about 3 % of their legs, a three-stage enable buffer) charges the off-chip DC blocks; with the channel, driver and terminations the pads settle within 10 mV of vcm 88.1 / 95.7 / 83.0 µs after START's entry at tt / ss / ff, drawing 9.72 / 7.69 / 12.28 mA while high (benches/startup.py, `signoff sim signoff/rx.toml startup`, bench at 7c427d9; ss at b78fa96); the 200 nF × 60 Ω of the channel, driver and terminations alone set a 12 µs time constant, so no divider settles below about 57 µs (R14) |
| rx_term | budget, benches | static ≤ 0.2 mA (20 µA at tt); benches/blocks/rx_term_dc.sp (resistance, centre tap, current), rx_term_settle.sp (en_fast settling); in the front end: benches/ctle_eye.py |
| ctle_stage | inp, inn | CML in; stage 1: the pads, common mode from rx_term (1.14 to 1.26 V with the supply); stage 2: stage 1's output over 30 µm of wire (4.5 fF a side) |
| ctle_stage | outp, outn | CML out, common mode vdd − I·RL: 1.30 V at tt, 1.25 V at ss 125 °C 1.71 V, 1.36 V at ff −40 °C 1.89 V (benches/ctle_eye.py); stage 2's real load is the four clocked sa_latch inputs (≈ 10 fF each, with their kickback at every clock edge) and 150 µm of wire (22.5 fF a side), as in the lane |
| ctle_stage | b0 b1 b2 | CMOS in, boost code b2 b1 b0 (binary weights of the degeneration capacitor); both stages get the same code; rx_logic's register default per channel: long 5, short 2 (benches/ctle_eye.py, BOOST_CODE) |
| ctle_stage | en | CMOS in, high = on; low = tails off, outputs at vdd |
| ctle_stage | nbias | bias voltage from bias_gen: the gate of a diode of 2 units (sky130_fd_pr__nfet_01v8, W = 2, L = 0.5, 50 µA a unit at tt); each stage's tail mirrors it with 40 such units. bias_gen's current follows its Vgs/R law (about 26 % less at ss 125 °C), and the tails with it, so they are not 2 mA at every corner: 1.92 mA a stage at tt, 1.50 mA (−22 %) at ss 125 °C 1.71 V, 2.42 mA (+26 %) at ff −40 °C 1.89 V (benches/ctle_eye.py); I·RL holds the output common mode within 1.25 to 1.36 V |
| ctle_stage | budget, benches | 2 mA a stage at tt; DC gain −6 to 0 dB a stage; both stages 0 to ≥ 16 dB of peaking at 625 MHz over the codes, ≥ 2 GHz into real loads, linear to ±0.4 V differential at DC; benches/ctle_eye.py (row ctle_eye: the eye through driver, channel, rx_term, bias_gen and the four clocked samplers), benches/pulse.py (the model's pulse responses through the same path), benches/blocks/ctle_ac.sp and ctle_dc.sp (design decks, with a bench bias current) |
| bias_gen | en | CMOS in, high = on, with start-up; low = core off, every output current zero |
| bias_gen | nbias_ctle | the diode voltage above, 100 µA at tt, set by a kit resistor so that the CTLE current follows the load resistors' spread |
| bias_gen | iref_dco, iref_dac | currents sourced by bias_gen (out of the port), each over 100 µm of wire (15 fF, inside the cell): iref_dco 30 µA at tt (192 LSBs) into dco_core's 2-unit NMOS diode at 0.6 to 0.9 V; iref_dac 9.7 µA at tt (59 LSBs) into idac10's cascoded reference, whose node sits at 1.16 to 1.27 V over the corners (its output PMOS gives ~6 % less there than into a diode at 0.63 V, which idac10's 59 reference units, not 64, make up) |
| bias_gen | law, budget, benches | I = Vgs(XNB1) / R(XRB), res_high_po: × 0.79 (ss 125 °C, R high) to × 1.25 (ff −40 °C, R low) of tt (benches/blocks/bias_dc.sp), the DCO's corner spread (R1); the DCO's and the DAC's references share the core, so a band step stays 768 LSBs at every corner; ≤ 0.3 mA of its own (core 2 × 20 µA, CTLE diode 100 µA, start-up ≈ 1 µA); with the DCO: dco_range |

## DCO, DAC and divider

| block | port | level, direction, load |
|---|---|---|
| idac10 | c0 … c9 | CMOS in from dac_reg, fine code, c0 = LSB; each ≈ 3 fF (its bit's inverter and pass gate, which drive the bit's switch pair) and 100 µm of wire from dac_reg (15 fF) |
| idac10 | iref | current in, from bias_gen.iref_dac, into a self-biased cascode reference: 62 kΩ (res_high_po) down to the gate line of 59 units (nfet_01v8 W = 1.5, L = 12, the bits' unit) behind a W = 0.5 LVT cascode whose gate is this node, ≈ 0.6 V above the gate line (1.23 V at tt); the units' drains sit at 0.31 / 0.41 / 0.50 V (ss / tt / ff) |
| idac10 | iout | current out of the node: the DAC sinks code × I_LSB from dco_core.ifine (≈ 1.05 V); I_LSB = iref_dac / 59 (164 nA at tt, within 2 % of the earlier DAC's 163 nA at tt, ss, ff and both ends of the temperature range); dco_core's base current is B0 = 1344 LSBs |
| idac10 | law, budget, benches | binary: bit k is 2^k units behind a cascode, steered by a switch pair to iout (c_k high) or to vdd, so no unit ever stops; the cascode holds the units' drains whatever the switches do, the dump switch holds the pair's node at its on level, and each pair is driven through two equal paths from c_k, so a code step moves only the node's few fF: the DCO's phase at a 255/256 or 511/512 step through dac_reg, at the band whose 511/512 carry lies in the rate range, is −2.6 to +1.0 ps at tt (band 1), −2.8 to +1.1 at ss (band 2), −4.4 to +0.7 at ff (band 0) (dac_code_step in CI at 350f9c6; with the standard cascodes before it, −6.2 to +1.8 ps over all four bands at tt); full scale 168 µA drawn from vdd at every code (0.3 mW at tt); dac_steps (the carry rows, R12), dac_code_step (the phase at a code step), dco_range |
| dac_reg | fi0 … fi9, bi0, bi1 | CMOS in: rx_logic's fine[9:0] and band[1:0], launched on clk_word's falling edge (the flow's output budget: valid by 0.75 word + 0.1 ns after it); each ≈ 1 fF (a pass gate) |
| dac_reg | ck | CMOS in: clk_div's ckd4; the code is taken on its rising edge, a quarter word after the launch; ≈ 5 fF (an inverter and two NAND inputs) |
| dac_reg | en | CMOS in: rx_logic's en_dco; high = edge-triggered; low = both latches open, the outputs follow the code, so while the ring (and ckd4) is stopped the DAC and the bands hold the code rx_logic sets and the ring starts at it |
| dac_reg | c0 … c9, band0, band1 | CMOS out to idac10's c0..c9 and dco_core's band0, band1, each an inverter (n 1.5 µm, p 2 µm) over 100 µm (15 fF); all twelve switch within ~15 ps of each other at a ckd4 edge (rising and falling outputs within 5 / 16 / 6 ps at tt / ss / ff) |
| dac_reg | budget, benches | twelve static master-slave flops (static: ckd4 stops whenever the ring does); setup under 30 ps at tt, ss and ff (the flow budgets 0.1 ns, dac_setup); ckd4 to the outputs 0.41 / 0.52 / 0.33 ns at tt / ss / ff into 40 fF; benches/blocks/dac_reg.sp (setup, clock to output, transparency); in the code-step path of dac_code_step and the lane |
| dco_core | ifine | dco_core's summing node, an LVT PMOS diode of 8 units (W = 8, L = 0.5), ≈ 1.1 V at tt; B0, the bands and idac10 sink from it, and each of the four stages' source and sink carries 3/8 of the sum |
| dco_core | iref | current in, from bias_gen.iref_dco (192 LSBs), into a 2-unit NMOS diode; mirror units of 96 LSBs: B0 = 14 units = 1344 LSBs, band0 8 units, band1 16 |
| dco_core | band0 band1 | CMOS in from dac_reg; each band step adds S = 768 fine LSBs of current (exact in current; in frequency the ring's law bends, so a band step is not exactly 768 codes' worth) |
| dco_core | en | CMOS in, high = ring on; low = sources and sinks off, every stage's op low and on high, clocks static. The ring's operating point with en high is unstable: hold en low through it and release it by an edge. After en rises (or a band step) the frequency settles with τ ≈ 3 ns, to 100 ppm in ≈ 20 ns |
| dco_core | ck0 ck90 ck180 ck270 | CMOS out, full swing, 50 % duty, quadrature (ck90 lags ck0 by a quarter period); loads: ck0 and ck90 40 fF + 100 µm, ck180 110 fF + 200 µm, ck270 45 fF + 100 µm; 562.5 to 687.5 MHz in use; the top code gives 1222.7 MHz at ff −40 °C on the extracted block, under the 1.25 GHz rating (see the law below) |
| dco_core | ckdiv | CMOS out, the 0° phase through a buffer of its own, to clk_div (≤ 10 fF + 30 µm) |
| dco_core | law, budget, benches | I(ifine) = I_LSB · (B0 + 768 · band + fine), B0 = 1344; f rises with I, compressive (table below); ring + buffers ≤ 3 mA at 625 MHz (extracted, band 1 code 512: 1.59 / 1.25 / 2.06 mA at tt / ss / ff); drawn by layout/dco_core.py and judged by signoff/dco_core.toml (DRC, LVS, quadrature by benches/dco_phase.py; doc/layout.rst); dco_range, dac_steps, and benches/dco_curve.py, the measurement library (frequency_hz, dac_currents_a, curve) that the model and the lane use |
| clk_div | ckdiv | CMOS in from dco_core's divider buffer, ≈ 5 fF (≤ 10 fF); 310 MHz (the DCO's bottom, ss −40 °C) to 1.25 GHz (its top, ff −40 °C) |
| clk_div | en | CMOS in (≈ 3 fF); low = held, at once: ckd4 = 0, ckd4b = 1, clk_word = 0; high = run. It may rise at any phase of ckdiv: inside, the release waits for ckdiv high, and the first output edges come at ckdiv rising edges, with full-width first pulses (div_en_release.py) |
| clk_div | ckd4, ckd4b | CMOS out, ckdiv ÷ 4, 50 % duty, and its complement; ckd4 drives the four demultiplexers' ckd4 pins (≈ 2.5 fF each) and dac_reg's ck (≈ 5 fF) over 200 µm of wire, ckd4b 50 µm of wire (both wires inside the cell) |
| clk_div | clk_word | CMOS out, ckdiv ÷ 8, toggling on ckd4 falling edges; drives the logic (≈ 20 fF) over 200 µm of wire (inside the cell) |
| clk_div | budget, benches | 0.6 mW at 625 MHz (tt); benches/blocks/div_sweep.sp (frequency, duty, delay, hold under en), div_en_release.py (en released at every phase of ckdiv), demux_slice.py (with the samplers and demultiplexers) |

The DCO's law on the extracted dco_core (layout at commit 6b093f3, Magic's wiring capacitance; idac10 and bias_gen schematics, the lane's clock loads; benches/dco_curve.py transients at the lane's 10 ps step as the model bench measures them, `signoff sim signoff/rx.toml model` in a clean worktree at 6b093f3). Frequencies in MHz; the last column is the code rx_logic stored in that run's lane for 625 MHz and the step of one code there (the lane's law, anchored at the rate). The model reads its curve from benches/dco_curve.py at the corner, not from this table. Codes 0 and 1023 at −40 and 125 °C of each corner are in doc/margins.rst (dco_range); the law on the schematic before drawing (2 fF estimated wire a ring node, summing diode 10.8 units) is in this file's history at commit 17f078d.

| corner | band 0: code 0 / 512 / 1023 | band 1 | band 2 | band 3 | 625 MHz at (band, code): MHz a code |
|---|---|---|---|---|---|
| tt 1.8 V 27 °C | 410.5 / 530.6 / 635.3 | 579.7 / 678.6 / 764.8 | 717.1 / 798.8 / 869.9 | 832.1 / 899.3 / 957.6 | (1, 227): 0.194 |
| ss 1.71 V 125 °C, res and cap high | 338.5 / 433.5 / 514.3 | 471.4 / 546.8 / 610.7 | 575.1 / 635.0 / 685.7 | 658.7 / 706.0 / 746.3 | (2, 419): 0.111 |
| ff 1.89 V −40 °C, res and cap low | 520.0 / 671.2 / 803.7 | 733.8 / 859.3 / 969.8 | 909.3 / 1014.3 / 1106.7 | 1057.9 / 1145.6 / 1222.7 | (0, 348): 0.289 |

## Samplers and demultiplexers

| block | port | level, direction, load |
|---|---|---|
| sa_latch | clk | CMOS in from a dco_core phase buffer, ≤ 20 fF; rising edge = evaluate, low = precharge |
| sa_latch | inp, inn | CML in from ctle_stage 2 (520 Ω a side), common mode 1.2 to 1.4 V, ≤ 10 fF (8.8 to 9.2 fF over tt, ss, ff). Kickback: the differential kick that one sampler leaves on the shared CTLE output over the 50 ps after another sampler's decision instant (its aperture) ≤ 5 mV, a sixth of the ±30 mV offset at which the eye width is budgeted (R11); the opposite sampler's precharge falls on that instant. The common-mode kick (the peak move of one input) is not the budget (design review C4): a common-mode step reaches a decision only through the deciding sampler's mismatch, so it is printed (kick_cm_peak_mv, 30 to 52 mV through 520 Ω) and not judged |
| sa_latch | q, qb | CMOS out from a NAND SR latch: q = 1 when inp > inn at the rising edge, held through precharge; q drives one tspc_demux4 d pin (1.6 fF) over 20 µm of wire; qb drives nothing but carries the same wire (inside the cell) so both latch sides see one load |
| sa_latch | budget, benches | offset mean ± 3σ within ±30 mV untrimmed (benches/sampler.py, the sampler row); clk → q at ±5 mV ≤ half a period at the corner's top DCO frequency less the retiming flop's setup time (tspc_demux4's input flop, demux_setup.py): tt 912 MHz 548 − 76 = 472 ps (1016 MHz at −40 °C: 416 ps), ss 125 °C 775 MHz 645 − 90 = 555 ps, ff −40 °C 1257 MHz 398 − 66 = 332 ps (tops from dco_range with dco_core at commit 83ff29e; 912 MHz from the first lane); measured 255, 354 and 187 ps (1.25 GHz clock): E90 is retimed on ck270, half a period after its own clock; clean decisions to a 1.25 GHz clock at ff; 0.2 mW at 625 MHz (tt); benches/blocks/sa_latch.sp (decisions, clk → q, pin capacitances, power), sa_kick.py (kickback), sa_offset.sp (offset on a slow ramp) |
| tspc_demux4 | d | CMOS in, one sampler's q; 1.6 fF (the retiming flop's first stage; cin_d_ff of demux_setup.py at tt, ss, ff); setup to ckr rising 76 ps (tt), 90 ps (ss), 66 ps (ff) |
| tspc_demux4 | ckr | CMOS in: clock of the input retiming flop (the retiming flop's own clock, see below) |
| tspc_demux4 | ck | CMOS in: the common shift phase, ck180 for all four demultiplexers |
| tspc_demux4 | ckd4 | CMOS in: the rising edge loads q0 … q3 |
| tspc_demux4 | q0 … q3 | CMOS out, static, launched on ckd4 rising, q0 oldest; each loads as one logic input (≈ 2 fF) and ≈ 100 µm of wire (inside the cell) |
| tspc_demux4 | budget, benches | ck to 1.25 GHz at ff; outputs held over a whole ckd4 period at the DCO's bottom (ss); 0.3 mW at 625 MHz (tt); benches/blocks/demux_slice.py (four samplers, four demultiplexers and clk_div at a given rate), demux_hold.sp (hold of every node over a slow ckd4), demux_setup.sp (the retiming flop's setup time) |

Figures in the sa_latch, tspc_demux4 and clk_div rows come from the design decks named there, run by `build/venv/bin/python benches/blocks/sa_run.py DECK CORNER` at tt, ss and ff (clk_div's en release at ss −40 °C, 310 MHz; tt, 625 MHz; ff, 1250 MHz), cells and benches at commit 847f5d4; the offset from `signoff sim signoff/rx.toml sampler --samples 20`.

## Clock phases (R4)

The four samplers take their own phase: data D0 on ck0, edge E90 on ck90, data D180 on ck180, edge
E270 on ck270. At 625 MHz the phases are 400 ps apart and a sampler's output is valid from its
clk → q (352 ps at ss, ±5 mV) to a period later, so the four valid windows overlap by only ≈ 200 ps, too little
for one flop clock at ss. Each demultiplexer therefore retimes its sampler first, on the phase that
lies nearest the middle of that sampler's window, and then all four shift on ck180:

| sampler | sampled at | ckr (retime) | retimed at | window left for ck180 |
|---|---|---|---|---|
| D0 | ck0 (0 ps) | ck270 | 1200 ps | 1200 + t_cq to 2800 + t_cq |
| E90 | ck90 (400 ps) | ck270 | 1200 ps | 1200 + t_cq to 2800 + t_cq |
| D180 | ck180 (800 ps) | ck0 | 1600 ps | 1600 + t_cq to 3200 + t_cq |
| E270 | ck270 (1200 ps) | ck90 | 2000 ps | 2000 + t_cq to 3600 + t_cq |

All four retimed outputs are valid from 2000 + t_cq to 2800 + t_cq; ck180's rising edge at 2400 ps
sits in the middle, 400 ps from each end (at 625 MHz), so the one set (D0, E90, D180, E270) taken from
one DCO period enters the four shift registers on the same edge. clk_div runs from ckdiv, the 0°
phase, so the ckd4 edge that loads the outputs falls half a DCO period away from the shift update on
ck180, at every rate.

Port-to-time map, per ckd4 cycle (eight UI): d_in[i] is time bit i (i = 0 oldest) and e_in[i] the
edge half a UI after it. The D0 demultiplexer's q0 … q3 give d_in[0, 2, 4, 6]; D180's give d_in[1, 3,
5, 7]; E90's give e_in[0, 2, 4, 6]; E270's give e_in[1, 3, 5, 7].

## rx_logic's timing constraints

flow/constraint.sdc, read at every step of rx_logic's flow (flow/rx_logic.sh) and by its routed
report. Every port delay counts from the mean arrival of its clock at the registers (signoff's
`at_mean_arrival`), so the budgets below are against the clock as the registers see it.

| ports | clock | budget | why |
|---|---|---|---|
| clk_word | — | 6.4 ns period; both edges used (rx_deser) | f_DCO / 8 at the DCO's 1.25 GHz top |
| pclk | — | 20 ns period | the APB clock, 50 MHz |
| clk_word, pclk | — | asynchronous to each other; no clock groups: every path between them is timed at their edges unless it is one of the crossings below, so a crossing left out fails in the report | unrelated sources; they meet only in rx_sync2, rx_snap and `locked`'s gate |
| all clocks | — | uncertainty 0.10 ns setup, 0.05 ns hold | divider edge jitter and tree variation beyond the derate |
| all cells and nets | — | derate 0.95 early, 1.05 late | the flow's 5 % |
| d_in, e_in | clk_word, rising and falling edges | input delay max 2.0 ns, min 1.2 ns | launched on ckd4 rising, midway between two clk_word edges (clk_word toggles on ckd4 falling): at the 1.25 GHz top a ckd4 cycle is 3.2 ns, so the data change 1.6 ns after each clk_word edge and stay 1.6 ns past the next; ±0.4 ns for the demultiplexers' clk → q against clk_div's clk → clk_word and their wires |
| psel, penable, pwrite, paddr, pwdata | pclk | input delay max 6 ns (30 %), min 1 ns | the APB master's outputs |
| prdata, pready | pclk | output delay max 6 ns (30 %), min 0 | the master's register setup and wire; rx_apb's read path, combinational from paddr to prdata, keeps the middle 40 % (at 40 % each way it missed by 0.75 ns at ss) |
| band, fine | clk_word, falling edge | output delay max 0.75 word + 0.1 ns = 4.9 ns from the falling edge, min 0 | launched on clk_word's falling edge and taken by dac_reg, the DAC code's retiming register beside idac10, on ckd4's next rising edge, a quarter word later (clk_word toggles on ckd4's falling edge): 1.6 ns at the 1.25 GHz top, less 0.1 ns for that register's setup (dac_setup; dac_reg's flops need under 30 ps at tt, ss and ff), less the clock uncertainty. A code launched on a rising edge fails by design. The budget counts from clk_word's edge at rx_logic's registers (mean arrival): the DAC's ckd4 must reach its register no earlier than clk_word reaches them, that is clk_word's wire from clk_div plus rx_logic's tree (the routed tree's insertion is printed by the flow's report); a ckd4 taken straight from clk_div would leave the code that much less |
| rx_data, locked | clk_word | output delay max 3.2 ns, min 0 | the chip's logic on clk_word; `locked` is the loop's flag gated by en_dco (a pclk flop), and the gate's path from pclk is not timed: it acts when the DCO stops and clk_word has no edge |
| boost, en_bias, en_rx, en_fast, en_dco, fail | pclk | output delay max 10 ns (half a period), min 0 | static levels to switches, bias and the DCO's enable, changed every few µs at most |
| rst_n, presetn | clk_word, pclk | max delay without clock latency: rst_n 6.4 ns, presetn 20 ns into pclk's synchroniser and 6.4 ns into clk_word's; no hold check | asynchronous, active low, into the two-flop reset synchronisers (rx_rst_sync): rst_n into clk_word's, presetn into both (clk_word's asynchronous input is rst_n && presetn, so presetn also resets the loop, the 1:2 and the checker, with no clock edge needed) |
| rx_sync2's first flops (u_s_*, rx_snap's u_req_sync and u_ack_sync) | from the other clock | false path | levels, taken at any time and two flops deep |
| rx_snap's held data (hold → dst_data, both snapshots) | — | max delay of one destination period (6.4 ns into clk_word, 20 ns into pclk) without clock latency; no hold check | the hold register is loaded a request round before the destination copies it and stays put until the acknowledge returns, so its bits need only arrive within a destination period whatever the clocks' phase; the routed report names each (max_delay_path) with its worst path and slack |

Drivers and loads: data and APB inputs and the resets are driven as by a sky130_fd_sc_hd__buf_2,
the clocks by a buf_4; band and fine carry 80 fF (the route to dac_reg, whose input is ≈ 1 fF: the
unretimed DAC's largest input, kept as the budget), the enables 50 fF, the other outputs 20 fF.

Corners: slow ss_100C_1v60 and fast ff_n40C_1v95 (sky130hd has no 125 °C Liberty; 100 °C is its
hottest slow view), both repaired by the flow and both in the routed report.
