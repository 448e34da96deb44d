.subckt sa_latch clk inp inn q qb vdd vss

* tail switch: the one evaluate device
XM1  tail clk vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ pulls tail down within the clock edge; a 6 um tail gained 8 ps at ss and lost the 1.25 GHz precharge at ss

* input pair: sets offset and input capacitance
XM2  dp inp tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ W*L = 1 um2: sigma dVt of the pair ~ 6 mV against the 10 mV that 3 sigma = 30 mV allows
XM3  dn inn tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ twin of XM2

* cross-coupled latch: regeneration
XM4  xp xn dp vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ regeneration gm against the xp/xn capacitance (tau ~ C/gm); 3 um gained < 10 ps at ss
XM5  xn xp dn vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ twin of XM4
XM6  xp xn vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ restores the winning side to vdd; its mismatch is divided by the pair's gain before it acts
XM7  xn xp vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ twin of XM6

* precharge: all four internal nodes to vdd while clk is low (no memory of the last decision)
XM8  xp clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ recharges xp in < 150 ps at ss (half of a 1.25 GHz period is 400 ps)
XM9  xn clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ twin of XM8
XM10 dp clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ resets dp so a strong last decision leaves no offset
XM11 dn clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ twin of XM10

* output buffers: an equal, state-free load on xp and xn; the SR latch's load depends on its state and,
* hung on xp/xn directly, gave a hysteresis of more than 5 mV (doc/failures.md)
XM12 sb xp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ minimum: about 1 fF on xp, the same on xn, whatever the latch holds
XM13 sb xp vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=1 $ 3x n puts the trip point high, so sb rises early on xp's slow regenerative fall
XM14 sbb sb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ falling sbb sets q: the fast edge, fanout 2 of XM12/13
XM15 sbb sb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ rise only at precharge, not timed
XM16 rb xn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ twin of XM12 on xn
XM17 rb xn vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=1 $ twin of XM13
XM18 rbb rb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ twin of XM14
XM19 rbb rb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ twin of XM15

* NAND SR latch: q = nand(sbb, qb), qb = nand(rbb, q); sbb falls when xp falls, i.e. when inp > inn
XM20 q   sbb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ sets q: rise into the demux d, 20 um of wire and the other NAND
XM21 q   qb  vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ holds q through precharge only: minimum
XM22 q   qb  na  vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ 2-stack pull-down, twice the unit so q falls about as fast as it rises
XM23 na  sbb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ second of the stack
XM24 qb  rbb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ mirror of XM20
XM25 qb  q   vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ mirror of XM21
XM26 qb  q   nb  vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ mirror of XM22
XM27 nb  rbb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ mirror of XM23

* wire loads
Ccw_q  q  vss 3f $ wire: 20 um met1 to the demultiplexer's d, 0.15 fF/um
Ccw_qb qb vss 3f $ wire: dummy 20 um on qb so the SR latch is balanced
.ends sa_latch
