.subckt dac_reg en ck fi0 fi1 fi2 fi3 fi4 fi5 fi6 fi7 fi8 fi9 bi0 bi1 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 band0 band1 vdd vss

* The DCO code's retiming register, beside idac10 on its supply: twelve static master-slave flops
* that take rx_logic's fine[9:0] (fi0..fi9) and band[1:0] (bi0, bi1) on ckd4's rising edge (ck),
* a quarter word after rx_logic launches them on clk_word's falling edge (doc/interfaces.md), and
* drive idac10's c0..c9 and dco_core's band0, band1. The routed skew of the twelve launch paths
* (up to the flow's budget, 0.75 word + setup from the falling edge) ends at the register: its
* outputs all switch from the slave's opening, one clock edge and one wire apart, so the DAC never
* passes an intermediate code at a carry.
* en (rx_logic's en_dco): high, edge-triggered; low, both latches open, so the outputs follow the
* code while the ring (and ckd4) is stopped: START and IDLE hold the code rx_logic sets, and the
* ring restarts at it. Static latches, because ckd4 stops whenever the ring does.
* Ports: en, ck, fi*, bi* CMOS in (each one TG source, ~1 fF, and its wire); c*, band* CMOS out, each
* an inverter (n 1.5 um, p 2 um) for up to 40 fF (100 um of wire and idac10's bit input, ~18 fF;
* dco_core's band switch). Budget: setup to ck rising <= 0.1 ns at ss (flow/constraint.sdc's
* dac_setup; under 30 ps at tt, ss and ff); ck -> out 0.41 / 0.52 / 0.33 ns at tt / ss / ff, rising and
* falling outputs within 5 / 16 / 6 ps of each other; load on ckd4 ~5 fF. Bench: benches/blocks/dac_reg.sp.

* local clocks, shared by the twelve bits (each line loads 12 TGs, ~1.2 fF each, and ~60 um of wire)
*   mo = NAND(ck, en): the master's pass gate, open while ck is low (or en is low)
*   so = NAND(ckb, en): the slave's pass gate, open while ck is high (or en is low)
* At ck's rising edge mo falls one gate before so rises, so the master closes before the slave opens.
XCKBP ckb ck vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 m=1 $ ckb: one NAND input (~2 fF) and its wire: the input load on ckd4 stays ~1.5 fF a gate
XCKBN ckb ck vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMOP1 mo ck vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 $ NAND(ck, en): drives 12 NMOS gates of the masters' pass gates and mob's inverter, ~20 fF
XMOP2 mo en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMON1 mo ck xmo vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 $ series pair at 2x a lone NMOS: the falling edge (master closes) as fast as an inverter's
XMON2 xmo en vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMOBP mob mo vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1 $ mob: 12 PMOS gates of the pass gates, ~20 fF
XMOBN mob mo vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XSOP1 so ckb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 $ NAND(ckb, en), as mo's
XSOP2 so en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XSON1 so ckb xso vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XSON2 xso en vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XSOBP sob so vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1 $ sob, as mob
XSOBN sob so vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
Ccw_mo mo vss 9f $ wire: 60 um of met1 along the twelve bits, 0.15 fF/um
Ccw_mob mob vss 9f $ wire: 60 um
Ccw_so so vss 9f $ wire: 60 um
Ccw_sob sob vss 9f $ wire: 60 um

* the twelve bits: one flop each
Xf0 fi0 c0 mo mob so sob vdd vss dac_reg_bit
Xf1 fi1 c1 mo mob so sob vdd vss dac_reg_bit
Xf2 fi2 c2 mo mob so sob vdd vss dac_reg_bit
Xf3 fi3 c3 mo mob so sob vdd vss dac_reg_bit
Xf4 fi4 c4 mo mob so sob vdd vss dac_reg_bit
Xf5 fi5 c5 mo mob so sob vdd vss dac_reg_bit
Xf6 fi6 c6 mo mob so sob vdd vss dac_reg_bit
Xf7 fi7 c7 mo mob so sob vdd vss dac_reg_bit
Xf8 fi8 c8 mo mob so sob vdd vss dac_reg_bit
Xf9 fi9 c9 mo mob so sob vdd vss dac_reg_bit
Xb0 bi0 band0 mo mob so sob vdd vss dac_reg_bit
Xb1 bi1 band1 mo mob so sob vdd vss dac_reg_bit

.ends dac_reg

.subckt dac_reg_bit d q mo mob so sob vdd vss
* One bit: master latch (open while mo is high), slave latch (open while so is high), output inverter.
* Pass and feedback gates are transmission gates at the kit's smallest width: the storage nodes see
* ~3 fF, so a gate's delay is ~25 ps (tt) and the setup (D through the master's pass gate and its
* inverter before mo falls) stays under 0.1 ns at ss. Keepers are closed only while their latch is.
XMPN m mo d vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 $ master's pass gate, from D
XMPP m mob d vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMIP mb m vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1 $ master's inverter: drives the slave's pass gate and its own keeper
XMIN mb m vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMKP mk mb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 $ keeper inverter: smallest, it only holds m
XMKN mk mb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMFN m mob mk vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 $ keeper's gate: closed while the master is shut (mo low)
XMFP m mo mk vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XSPN s so mb vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 $ slave's pass gate, from the master's inverter
XSPP s sob mb vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1 $ 0.84 um: the slave's PMOS pass gate opens one inverter after its NMOS, and at this width a rising s passes as fast as a falling one
XSIP sb s vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1 $ slave's inverter: its keeper and the output inverter
XSIN sb s vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XSKP sk sb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 $ keeper inverter
XSKN sk sb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XSFN s sob sk vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 $ keeper's gate: closed while the slave is shut (so low)
XSFP s so sk vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XOP q s vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 $ output: q = D; ~40 fF in ~60 ps (tt), so the storage node s never sees the load
XON q s vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1 m=1 $ 1.5 um against XOP's 2: q falls as fast as it rises, so the bits that turn off and on at a carry switch together
.ends dac_reg_bit
