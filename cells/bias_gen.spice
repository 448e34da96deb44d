.subckt bias_gen en nbias_ctle iref_dco iref_dac vdd vss

* enable inverter
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1 $ drives 4 small gates only
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1 $ as XMEP

* core, Vgs/R: 20 uA a branch, in units of pfet_01v8_lvt W=4 L=1 at 10 uA
XPB1 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2 $ diode; LVT leaves b ~ 1.1 V so XNB2 can lift g to Vgs(XNB1)
XPB2 y b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2 $ 1:1 with XPB1
XNB1 y g vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1 $ its Vgs (~0.7 V at 20 uA) is the voltage across XRB
XNB2 b y g vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1 $ follower that puts Vgs(XNB1) on XRB
XRB g vss vss sky130_fd_pr__res_high_po W=0.69 L=73 m=1 $ ~35 kohm: 20 uA at Vgs ~ 0.72 V
* core start-up: XSB3 pulls the diode gate b low while y is still at 0 V
XSB1 sb enb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 $ weak pull-up, ~1 uA once XSB2 holds sb low; L=20 falls in a kit bin whose ss model aborts ngspice (Pclm < 0)
XSB2 sb y vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1 $ y ~ 1.4 V in operation holds sb low
XSB3 b sb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 $ the kick into the core
XSB4 sb enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 $ holds the kick off while en is low
* core off-state
XPBOFF b en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1 $ en low: PMOS gates to vdd
XNBOFF y enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1 $ en low: follower off

* outputs (the core's unit device, so each ratio is set by m alone)
XPODAC iref_dac b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1 $ 9.7 uA at tt into idac10's cascoded reference at ~1.2 V (10.3 into a diode at 0.63 V): 59 DAC LSBs of 164 nA
XPODCO iref_dco b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=3 m=3 $ 30 uA = 192 LSBs; DAC and bands share the core, so S stays 768 LSBs at every corner
* CTLE reference: 5 x the core branch into the interface's diode
XPOCT nbias_ctle b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=10 m=10 $ 10 units = 100 uA
XNCT nbias_ctle nbias_ctle vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ the interface's diode: 2 units at 50 uA, mirrored x20 by each CTLE tail
XNCOFF nbias_ctle enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1 $ en low: CTLE tails held off
* wire loads (estimates, 0.15 fF/um of met1/met2; they go when the block is drawn)
Ccw_b b vss 3f $ wire: 20 um, the core's PMOS gate line along its five output mirrors
Ccw_g g vss 1.5f $ wire: 10 um, core resistor to the follower
Ccw_nbias_ctle nbias_ctle vss 30f $ wire: 200 um met2 to the two CTLE stages' tail gates
Ccw_iref_dco iref_dco vss 15f $ wire: 100 um met2 to dco_core's reference diode
Ccw_iref_dac iref_dac vss 15f $ wire: 100 um met2 to idac10's reference diode

.ends bias_gen
