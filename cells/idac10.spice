.subckt idac10 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 iref iout vdd vss

* 10-bit binary current DAC into dco_core's summing node (ifine). Bit k is 2^k units, each a cascoded
* current cell whose current a switch pair steers to iout (c_k high) or to vdd (c_k low), so no unit
* ever stops. Ports: c0..c9 CMOS in from dac_reg (c0 = LSB; each ~3 fF: its bit's inverter and pass
* gate); iref current in from bias_gen.iref_dac (10 uA at tt), the node ~1.2 V (the cascodes' gate
* line); iout sinks code x I_LSB out of dco_core.ifine (~1.05 V at tt), I_LSB = iref / 59 (164 nA at
* tt). Full scale 168 uA (tt), drawn from vdd at every code. Benches: dac_steps (the carries by
* operating point), dac_code_step (the DCO's phase at a code step, transient), dco_range.
* A code step must not disturb ifine (doc/failures.md): the cascode holds the units' drains at z
* (~0.4 V) whatever the switches do, so the switches' node d_k is only the cascode's drain and two
* small switches (~5 fF for the MSB), and the units' 150 pF gate line is never kicked; the dump
* switch holds d_k at its on level; and each pair is driven from one edge through two equal paths.

* reference: a self-biased cascode (iref -> RCAS -> g; the cascode XMCR from g to zr; the diode XMREF)
* The units' gates take g, the cascodes' gates take iref = g + iref x RCAS: zr = g + iref RCAS - Vgs(XMCR),
* ~0.4 V, which the bits' cascodes (LVT, as XMCR) copy onto the units' drains (same current density).
XRCAS iref g vss sky130_fd_pr__res_high_po W=0.69 L=130 m=1 $ ~62 kohm: iref x R ~ 0.6 V over the gate line; with the LVT cascodes zr sits at 0.41 V (tt; 0.31 ss, 0.50 ff), far enough above the units' 4 kT/q (0.14 V at 125 C) that a cascode's Vth mismatch does not move the units' current, and the cascodes stay saturated at ifine's lowest (0.78 V, ss -40 C)
XMCR g iref zr vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1 $ the reference's cascode: at its current (59 units) the density of every bit's cascode unit (64 units a W=0.5)
XMREF zr g vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=59 m=59 $ 59 units of the bits' unit (L=12 for matching: 0.79 mV of sigma a unit, ~2 % of its current in weak inversion): bias_gen's source gives 9.7 uA at this node's ~1.2 V (tt), and 59 puts I_LSB at 164 nA, the LSB that dco_core's band steps (768 LSBs from iref_dco) are sized to, within 2 % at tt, ss, ff and -40 / 125 C

* bit k: 2^k units (XMU); their LVT cascode (XMC: 2^k/64 cascode units of W=0.5, the reference's density;
* bits 0-5 one W=0.42 device); the output switch XMS to iout and the dump switch XMD to vdd.
* XMS: 0.84 um (bits 0-7), 1 um (bit 8), 2 um (bit 9): in triode its drop (~0.3 V for the MSB) only
* has to leave the cascode saturated; small switches keep d_k small. XMD at 0.7 x XMS: its source
* follows vdd - Vgs, and at 0.7 x an off bit's d_k sits within ~20 mV of an on bit's at tt, ss and
* ff (MSB: 0.749 / 0.748 V at tt), so neither d_k nor the cascode's source u_k (the 2^k units'
* drain junctions) moves when the bit switches. XMQ: XMS's twin at half width, source and drain on
* iout, gate gd_k: as XMS's gate rises gd_k falls, so the two gates' charge on iout cancels.
* Drive: gs_k = not x_k, x_k = not c_k (two inverters); gd_k = not p_k, p_k = c_k through an open
* pass gate (an inverter's delay): two equal paths from c_k's edge, so an on bit's dump switch and
* an off bit's output switch open together and the code never passes through a third value.
XMU0 u0 g vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1 m=1 $ bit 0: 1 unit
XMC0 d0 iref u0 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 $ cascode: holds u_k at zr's level
XMS0 iout gs0 d0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1 $ to iout while c_k is high
XMD0 vdd gd0 d0 vss sky130_fd_pr__nfet_01v8 W=0.59 L=0.15 nf=1 ad=0.1711 as=0.1711 pd=1.76 ps=1.76 mult=1 m=1 $ to vdd while c_k is low
XMQ0 iout gd0 iout vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 $ XMS's twin at half width, source and drain on iout, gate gd_k: it takes back the charge XMS's gate puts on iout
XMXP0 x0 c0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1 $ x_k = not c_k, gs_k's input
XMXN0 x0 c0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMTN0 p0 vdd c0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 $ p_k: c_k through an open pass gate, an inverter's delay, gd_k's input
XMTP0 p0 vss c0 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMGSP0 gs0 x0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 m=1 $ gs_k: XMS's gate
XMGSN0 gs0 x0 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMGDP0 gd0 p0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 m=1 $ gd_k: XMD's gate, the twin of gs_k's inverter
XMGDN0 gd0 p0 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMU1 u1 g vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=2 m=2 $ bit 1: 2 units
XMC1 d1 iref u1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 $ cascode
XMS1 iout gs1 d1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMD1 vdd gd1 d1 vss sky130_fd_pr__nfet_01v8 W=0.59 L=0.15 nf=1 ad=0.1711 as=0.1711 pd=1.76 ps=1.76 mult=1 m=1
XMQ1 iout gd1 iout vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMXP1 x1 c1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMXN1 x1 c1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMTN1 p1 vdd c1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMTP1 p1 vss c1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMGSP1 gs1 x1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 m=1
XMGSN1 gs1 x1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMGDP1 gd1 p1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 m=1
XMGDN1 gd1 p1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMU2 u2 g vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=4 m=4 $ bit 2: 4 units
XMC2 d2 iref u2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 $ cascode
XMS2 iout gs2 d2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMD2 vdd gd2 d2 vss sky130_fd_pr__nfet_01v8 W=0.59 L=0.15 nf=1 ad=0.1711 as=0.1711 pd=1.76 ps=1.76 mult=1 m=1
XMQ2 iout gd2 iout vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMXP2 x2 c2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMXN2 x2 c2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMTN2 p2 vdd c2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMTP2 p2 vss c2 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMGSP2 gs2 x2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 m=1
XMGSN2 gs2 x2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMGDP2 gd2 p2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 m=1
XMGDN2 gd2 p2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMU3 u3 g vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=8 m=8 $ bit 3: 8 units
XMC3 d3 iref u3 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 $ cascode
XMS3 iout gs3 d3 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMD3 vdd gd3 d3 vss sky130_fd_pr__nfet_01v8 W=0.59 L=0.15 nf=1 ad=0.1711 as=0.1711 pd=1.76 ps=1.76 mult=1 m=1
XMQ3 iout gd3 iout vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMXP3 x3 c3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMXN3 x3 c3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMTN3 p3 vdd c3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMTP3 p3 vss c3 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMGSP3 gs3 x3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 m=1
XMGSN3 gs3 x3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMGDP3 gd3 p3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 m=1
XMGDN3 gd3 p3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMU4 u4 g vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=16 m=16 $ bit 4: 16 units
XMC4 d4 iref u4 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 $ cascode
XMS4 iout gs4 d4 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMD4 vdd gd4 d4 vss sky130_fd_pr__nfet_01v8 W=0.59 L=0.15 nf=1 ad=0.1711 as=0.1711 pd=1.76 ps=1.76 mult=1 m=1
XMQ4 iout gd4 iout vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMXP4 x4 c4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMXN4 x4 c4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMTN4 p4 vdd c4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMTP4 p4 vss c4 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMGSP4 gs4 x4 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 m=1
XMGSN4 gs4 x4 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMGDP4 gd4 p4 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 m=1
XMGDN4 gd4 p4 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMU5 u5 g vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=32 m=32 $ bit 5: 32 units
XMC5 d5 iref u5 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 $ cascode
XMS5 iout gs5 d5 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMD5 vdd gd5 d5 vss sky130_fd_pr__nfet_01v8 W=0.59 L=0.15 nf=1 ad=0.1711 as=0.1711 pd=1.76 ps=1.76 mult=1 m=1
XMQ5 iout gd5 iout vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMXP5 x5 c5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMXN5 x5 c5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMTN5 p5 vdd c5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMTP5 p5 vss c5 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMGSP5 gs5 x5 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 m=1
XMGSN5 gs5 x5 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMGDP5 gd5 p5 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 m=1
XMGDN5 gd5 p5 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMU6 u6 g vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=64 m=64 $ bit 6: 64 units
XMC6 d6 iref u6 vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1 $ cascode
XMS6 iout gs6 d6 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMD6 vdd gd6 d6 vss sky130_fd_pr__nfet_01v8 W=0.59 L=0.15 nf=1 ad=0.1711 as=0.1711 pd=1.76 ps=1.76 mult=1 m=1
XMQ6 iout gd6 iout vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMXP6 x6 c6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMXN6 x6 c6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMTN6 p6 vdd c6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMTP6 p6 vss c6 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMGSP6 gs6 x6 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 m=1
XMGSN6 gs6 x6 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMGDP6 gd6 p6 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 m=1
XMGDN6 gd6 p6 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMU7 u7 g vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=128 m=128 $ bit 7: 128 units
XMC7 d7 iref u7 vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2 $ cascode
XMS7 iout gs7 d7 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMD7 vdd gd7 d7 vss sky130_fd_pr__nfet_01v8 W=0.59 L=0.15 nf=1 ad=0.1711 as=0.1711 pd=1.76 ps=1.76 mult=1 m=1
XMQ7 iout gd7 iout vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMXP7 x7 c7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMXN7 x7 c7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMTN7 p7 vdd c7 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMTP7 p7 vss c7 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMGSP7 gs7 x7 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 m=1
XMGSN7 gs7 x7 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMGDP7 gd7 p7 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 m=1
XMGDN7 gd7 p7 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMU8 u8 g vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=256 m=256 $ bit 8: 256 units
XMC8 d8 iref u8 vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4 $ cascode
XMS8 iout gs8 d8 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMD8 vdd gd8 d8 vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 mult=1 m=1
XMQ8 iout gd8 iout vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
XMXP8 x8 c8 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMXN8 x8 c8 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMTN8 p8 vdd c8 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMTP8 p8 vss c8 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMGSP8 gs8 x8 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 m=1
XMGSN8 gs8 x8 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMGDP8 gd8 p8 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 m=1
XMGDN8 gd8 p8 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMU9 u9 g vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=512 m=512 $ bit 9: 512 units
XMC9 d9 iref u9 vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8 $ cascode
XMS9 iout gs9 d9 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMD9 vdd gd9 d9 vss sky130_fd_pr__nfet_01v8 W=1.4 L=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 mult=1 m=1
XMQ9 iout gd9 iout vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMXP9 x9 c9 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMXN9 x9 c9 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMTN9 p9 vdd c9 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMTP9 p9 vss c9 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMGSP9 gs9 x9 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 m=1
XMGSN9 gs9 x9 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMGDP9 gd9 p9 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 m=1
XMGDN9 gd9 p9 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
* wire loads (estimates, 0.15 fF/um)
Ccw_iout iout vss 7.5f $ wire: 50 um met2 from the bit switches' drains to dco_core's summing node
Ccw_g g vss 3f $ wire: 20 um, the units' gate line under the ten bits
Ccw_iref iref vss 3f $ wire: 20 um, the cascodes' gate line
Ccw_dump vdd vss 7.5f $ wire: 50 um, the dump switches' drains to vdd

.ends idac10
