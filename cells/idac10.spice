.subckt idac10 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 iref iout vdd vss

* reference diode: 64 units, the same device as the bits, so I_LSB = iref / 64
XMREF iref iref vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=64 m=64 $ L=12 for matching: 0.79 mV of sigma a unit, ~2 % of its current in weak inversion

* bit k: 2^k units (mult) steered by a pair of switches, to iout when c_k is high, else to vdd.
* The units never stop: a unit switched off at its drain fell into triode, and the gate charge it
* moved on the shared 150 pF gate line (tau ~ 0.5 us) left the current 13 % off 23 ns after a
* 512-code step (doc/failures.md). Switches scale with the bit (mult = 2^k/8, at least 1): the
* same current a micron, so every unit sees the same drop (one 2 um MSB switch cost 1.9 LSB).
XMU0 d0 iref vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1 m=1 $ bit 0: 1 unit
XMS0 iout c0 d0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1 $ <= 1.2 uA a micron in every bit
XMD0 vdd cb0 d0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1 $ the dump switch, as XMS; d_k then sits near 1.2 V, ~0.1 V from its level on iout
XMIP0 cb0 c0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1 $ inverter for the dump switch: <= 80 fF of gates (the MSB's) in ~0.1 ns
XMIN0 cb0 c0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMU1 d1 iref vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=2 m=2 $ bit 1: 2 units
XMS1 iout c1 d1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMD1 vdd cb1 d1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMIP1 cb1 c1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMIN1 cb1 c1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMU2 d2 iref vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=4 m=4 $ bit 2: 4 units
XMS2 iout c2 d2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMD2 vdd cb2 d2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMIP2 cb2 c2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMIN2 cb2 c2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMU3 d3 iref vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=8 m=8 $ bit 3: 8 units
XMS3 iout c3 d3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMD3 vdd cb3 d3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMIP3 cb3 c3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMIN3 cb3 c3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMU4 d4 iref vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=16 m=16 $ bit 4: 16 units
XMS4 iout c4 d4 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XMD4 vdd cb4 d4 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XMIP4 cb4 c4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMIN4 cb4 c4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMU5 d5 iref vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=32 m=32 $ bit 5: 32 units
XMS5 iout c5 d5 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
XMD5 vdd cb5 d5 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
XMIP5 cb5 c5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMIN5 cb5 c5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMU6 d6 iref vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=64 m=64 $ bit 6: 64 units
XMS6 iout c6 d6 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
XMD6 vdd cb6 d6 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
XMIP6 cb6 c6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMIN6 cb6 c6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMU7 d7 iref vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=128 m=128 $ bit 7: 128 units
XMS7 iout c7 d7 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
XMD7 vdd cb7 d7 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
XMIP7 cb7 c7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMIN7 cb7 c7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMU8 d8 iref vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=256 m=256 $ bit 8: 256 units
XMS8 iout c8 d8 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32
XMD8 vdd cb8 d8 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32
XMIP8 cb8 c8 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMIN8 cb8 c8 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMU9 d9 iref vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=512 m=512 $ bit 9: 512 units
XMS9 iout c9 d9 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=64 m=64
XMD9 vdd cb9 d9 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=64 m=64
XMIP9 cb9 c9 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMIN9 cb9 c9 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* wire loads (estimates, 0.15 fF/um; they go when the block is drawn)
Ccw_iout iout vss 7.5f $ wire: 50 um met2 from the bit switches' drains to dco_core's summing node
Ccw_iref iref vss 3f $ wire: 20 um, the reference diode's gate line under the ten bits
Ccw_dump vdd vss 7.5f $ wire: 50 um, the dump switches' drains to vdd

.ends idac10
