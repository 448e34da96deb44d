.subckt dco_core en band0 band1 ifine iref ck0 ck90 ck180 ck270 ckdiv vdd vss

* enable
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1 $ drives the reset and off devices only
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1

* reference mirror: unit nfet W=2 L=1 carries 96 LSBs (15 uA, Vov ~ 0.2 V); L=1 for matching
* and rout, since the mirror drains sit ~0.4 V above the diode
XMRD iref iref vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ the diode: 2 units for the 192-LSB iref
XMMB0 dB0 iref vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=14 m=14 $ B0 = 14 units = 1344 LSBs: band 0, code 0 at 534 MHz at ff -40 C, under the 550 MHz row
XMWB0 ifine en dB0 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1 $ switch at the drain: it only has to stay in triode, its drop does not set the current
XMMS1 dS1 iref vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8 $ band0: 8 units = S = 768 LSBs
XMWS1 ifine band0 dS1 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1 $ switch at the drain: it only has to stay in triode, its drop does not set the current
XMMS2 dS2 iref vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16 $ band1: 16 units = 2S
XMWS2 ifine band1 dS2 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1

* summing diode and the two bias rails (LVT: the standard pfet needs ~1.2 V of Vsg here)
XMPD ifine ifine vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=8 m=8 $ 8 units: each stage gets 3/8 of the sum, for the drawn ring's 5 to 7 fF of wire a node
XMPOFF ifine en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1 $ en low: sources off (the DAC's current then flows here)
XMPNB vbn ifine vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2 $ 2/8 of the sum into the NMOS rail's diode
XMNNB vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2 $ NMOS rail diode, 2 units; each stage sinks 3 units = the PMOS source's current
XMNOFF vbn enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1 $ en low: sinks off

* ring: stage k drives op_k, on_k; stage k+1 takes (op_k, on_k); stage 1 takes (on4, op4), the
* crossing that makes the loop invert. Each stage has its own source (vp) and sink (vn) rails
* shared by its two halves and its keepers: the rising half draws from vp as the falling half
* sinks into vn. Keepers at 0.5 x the main inverter (were 0.6): the mains grew for the drawn
* wire and 0.5 keeps the top at ss 125 C; it still starts from .op and from 0 V at the corners
* of doc/failures.md. Weaker ones (0.4) let the stage sit with op = on (a common-mode latch of
* the even ring) at ss from .op.
* stage 1
XMPS1 vp1 ifine vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=3 m=3 $ source: 3/8 of the sum, XMPD's unit for matching
XMNS1 vn1 vbn vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=3 m=3 $ sink: 3 units of XMNNB
XMAP1 on1 on4 vp1 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1 $ main: Wp = 2 Wn for equal rise and fall; W 4/2 (was 3/1.5) for the drawn wire
XMAN1 on1 on4 vn1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMBP1 op1 op4 vp1 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMBN1 op1 op4 vn1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMKAP1 on1 op1 vp1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 $ keeper: 0.5 x the main
XMKAN1 on1 op1 vn1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMKBP1 op1 on1 vp1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMKBN1 op1 on1 vn1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMRN1 op1 enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 $ en low: op low, on high in every stage; the crossing at stage 1 is then the one edge that starts the ring
XMRP1 on1 en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 $ as XMRN, minimum size to load the node least
* stage 2
XMPS2 vp2 ifine vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=3 m=3
XMNS2 vn2 vbn vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=3 m=3
XMAP2 on2 op1 vp2 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMAN2 on2 op1 vn2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMBP2 op2 on1 vp2 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMBN2 op2 on1 vn2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMKAP2 on2 op2 vp2 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMKAN2 on2 op2 vn2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMKBP2 op2 on2 vp2 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMKBN2 op2 on2 vn2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMRN2 op2 enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMRP2 on2 en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* stage 3
XMPS3 vp3 ifine vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=3 m=3
XMNS3 vn3 vbn vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=3 m=3
XMAP3 on3 op2 vp3 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMAN3 on3 op2 vn3 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMBP3 op3 on2 vp3 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMBN3 op3 on2 vn3 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMKAP3 on3 op3 vp3 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMKAN3 on3 op3 vn3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMKBP3 op3 on3 vp3 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMKBN3 op3 on3 vn3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMRN3 op3 enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMRP3 on3 en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* stage 4
XMPS4 vp4 ifine vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=3 m=3
XMNS4 vn4 vbn vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=3 m=3
XMAP4 on4 op3 vp4 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMAN4 on4 op3 vn4 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMBP4 op4 on3 vp4 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMBN4 op4 on3 vn4 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMKAP4 on4 op4 vp4 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMKAN4 on4 op4 vn4 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMKBP4 op4 on4 vp4 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMKBN4 op4 on4 vn4 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMRN4 op4 enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMRP4 on4 en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1

* phase buffers: every ring node drives one first inverter of the same size (equal stage
* delays, so 45 degrees a stage); each first inverter drives two second-stage inputs (real or
* dummy) so every first stage sees the same load. Three inversions from node to clock.
XB1P_op1 b1_op1 op1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 $ first inverter, ~4 fF on the ring node
XB1N_op1 b1_op1 op1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XB2P_ck180 b2_ck180 b1_op1 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1 $ ck180 second stage, fan-out ~3 into the last
XB2N_ck180 b2_ck180 b1_op1 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1
XB3P_ck180 ck180 b2_ck180 vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=0.15 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 mult=1 m=1 $ ck180 driver for 110 fF (sampler 20, four shift clocks 60, wire 30): 9/18 puts its edge within 9 ps of its share at tt (dco_phase)
XB3N_ck180 ck180 b2_ck180 vss vss sky130_fd_pr__nfet_01v8 W=9 L=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 mult=1 m=1
XB1P_on1 b1_on1 on1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 $ first inverter, ~4 fF on the ring node
XB1N_on1 b1_on1 on1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XB2P_ck0 b2_ck0 b1_on1 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1 $ ck0 second stage, fan-out ~3 into the last
XB2N_ck0 b2_ck0 b1_on1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1 m=1
XB3P_ck0 ck0 b2_ck0 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1 $ ck0 driver, sized to its load 40 fF (sampler 20, retime 5, wire 15) for matched delay
XB3N_ck0 ck0 b2_ck0 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XD2P d2 b1_on1 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1 $ ckdiv second stage, from ck0's first inverter
XD2N d2 b1_on1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1 m=1
XD3P ckdiv d2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1 $ ckdiv driver: clk_div input 10 fF + 5 fF wire; the edge leads ck0 by ~26 ps, far inside clk_div's half-period margin
XD3N ckdiv d2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 $ ckdiv driver
XB1P_op2 b1_op2 op2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 $ first inverter, ~4 fF on the ring node
XB1N_op2 b1_op2 op2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XDMP_op2 dm_op2 b1_op2 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1 $ dummy: the two second-stage gates an output node's first inverter drives
XDMN_op2 dm_op2 b1_op2 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1
XB1P_on2 b1_on2 on2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 $ first inverter, ~4 fF on the ring node
XB1N_on2 b1_on2 on2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XDMP_on2 dm_on2 b1_on2 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1 $ dummy: the two second-stage gates an output node's first inverter drives
XDMN_on2 dm_on2 b1_on2 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1
XB1P_op3 b1_op3 op3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 $ first inverter, ~4 fF on the ring node
XB1N_op3 b1_op3 op3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XB2P_ck270 b2_ck270 b1_op3 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1 $ ck270 second stage, fan-out ~3 into the last
XB2N_ck270 b2_ck270 b1_op3 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1 m=1
XB3P_ck270 ck270 b2_ck270 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1 $ ck270 driver for 45 fF (sampler 20, two retime 10, wire 15): as ck0's; a larger one loads the second stage and adds skew
XB3N_ck270 ck270 b2_ck270 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XDMP_op3 dm_op3 b1_op3 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1 $ dummy: brings this first inverter's load to ck0's (second stage + ckdiv stage)
XDMN_op3 dm_op3 b1_op3 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1 m=1
XB1P_on3 b1_on3 on3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 $ first inverter, ~4 fF on the ring node
XB1N_on3 b1_on3 on3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XB2P_ck90 b2_ck90 b1_on3 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1 $ ck90 second stage, fan-out ~3 into the last
XB2N_ck90 b2_ck90 b1_on3 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1 m=1
XB3P_ck90 ck90 b2_ck90 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1 $ ck90 driver, sized to its load 40 fF (as ck0) for matched delay
XB3N_ck90 ck90 b2_ck90 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XDMP_on3 dm_on3 b1_on3 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1 $ dummy: brings this first inverter's load to ck0's (second stage + ckdiv stage)
XDMN_on3 dm_on3 b1_on3 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1 m=1
XB1P_op4 b1_op4 op4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 $ first inverter, ~4 fF on the ring node
XB1N_op4 b1_op4 op4 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XDMP_op4 dm_op4 b1_op4 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1 $ dummy: the two second-stage gates an output node's first inverter drives
XDMN_op4 dm_op4 b1_op4 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1
XB1P_on4 b1_on4 on4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 $ first inverter, ~4 fF on the ring node
XB1N_on4 b1_on4 on4 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XDMP_on4 dm_on4 b1_on4 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1 $ dummy: the two second-stage gates an output node's first inverter drives
XDMN_on4 dm_on4 b1_on4 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1

.ends dco_core
