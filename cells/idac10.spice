.subckt idac10 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 iref iout vdd vss

* reference diode: 64 units, the same device as the bits, so I_LSB = iref / 64
XMREF iref iref vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=64 m=64 $ 64 units at ~160 nA; L=12 for matching (0.79 mV a unit) and rout

* bit k: 2^k units (m) under its switch at the drain. The switches scale with the bit (m = 2^k/8,
* at least 1) so every unit sees the same few-mV drop: one 2 um switch for the MSB's 72 uA moved its
* units' Vds by ~0.2 V against the lower bits' and cost 1.9 LSB at the 511 -> 512 carry (doc/failures.md).
XMU0 d0 iref vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1 m=1 $ bit 0: 1 unit, 0.16 uA
XMS0 iout c0 d0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1 $ switch, 1 x 1 um: <= 1.2 uA a micron in every bit
XMU1 d1 iref vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=2 m=2 $ bit 1: 2 units, 0.32 uA
XMS1 iout c1 d1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1 $ switch, 1 x 1 um: <= 1.2 uA a micron in every bit
XMU2 d2 iref vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=4 m=4 $ bit 2: 4 units, 0.64 uA
XMS2 iout c2 d2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1 $ switch, 1 x 1 um: <= 1.2 uA a micron in every bit
XMU3 d3 iref vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=8 m=8 $ bit 3: 8 units, 1.28 uA
XMS3 iout c3 d3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1 $ switch, 1 x 1 um: <= 1.2 uA a micron in every bit
XMU4 d4 iref vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=16 m=16 $ bit 4: 16 units, 2.56 uA
XMS4 iout c4 d4 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2 $ switch, 2 x 1 um: <= 1.2 uA a micron in every bit
XMU5 d5 iref vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=32 m=32 $ bit 5: 32 units, 5.12 uA
XMS5 iout c5 d5 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4 $ switch, 4 x 1 um: <= 1.2 uA a micron in every bit
XMU6 d6 iref vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=64 m=64 $ bit 6: 64 units, 10.24 uA
XMS6 iout c6 d6 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8 $ switch, 8 x 1 um: <= 1.2 uA a micron in every bit
XMU7 d7 iref vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=128 m=128 $ bit 7: 128 units, 20.48 uA
XMS7 iout c7 d7 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16 $ switch, 16 x 1 um: <= 1.2 uA a micron in every bit
XMU8 d8 iref vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=256 m=256 $ bit 8: 256 units, 40.96 uA
XMS8 iout c8 d8 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32 $ switch, 32 x 1 um: <= 1.2 uA a micron in every bit
XMU9 d9 iref vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=512 m=512 $ bit 9: 512 units, 81.92 uA
XMS9 iout c9 d9 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=64 m=64 $ switch, 64 x 1 um: <= 1.2 uA a micron in every bit
* wire loads (estimates, 0.15 fF/um; they go when the block is drawn)
Ccw_iout iout vss 7.5f $ wire: 50 um met2 from the bit switches' drains to dco_core's summing node
Ccw_iref iref vss 3f $ wire: 20 um, the reference diode's gate line under the ten bits

.ends idac10
