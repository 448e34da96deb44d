.subckt rx_term padp padn en_fast vdd vss

* termination: 4 parallel segments of 200 ohm = 50 ohm; a segment is 58.6 ohm of heads (345.8 ohm.um
* over 5.9 um) plus 325 ohm/sq x (2.25 + 0.247) um / 5.73 um of body; +18/-16 % at ss 125 C / ff -40 C
XRtp padp vcm vss sky130_fd_pr__res_high_po W=5.73 L=2.25 mult=4 m=4 $ 50 ohm; 4 mA peak a side is 0.17 mA/um
XRtn padn vcm vss sky130_fd_pr__res_high_po W=5.73 L=2.25 mult=4 m=4 $ 50 ohm

* centre tap, always on: 1.8 V x 60/90 = 1.2 V (1.14 V at 1.71 V); 471 ohm per um of length at
* W = 0.69 plus ~410 ohm of heads
XRvt vdd vcm vss sky130_fd_pr__res_high_po W=0.69 L=62.6 mult=1 m=1 $ 30 kohm: 90 kohm in all draws 20 uA
XRvb vcm vss vss sky130_fd_pr__res_high_po W=0.69 L=126.3 mult=1 m=1 $ 60 kohm
XCvcm vcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=2 m=2 $ 3.6 pF: 25 ohm x 3.6 pF = 90 ps holds vcm against the pads' common-mode kick

* fast charge path (en_fast high): a 0.43k / 0.86k divider (Thevenin 0.29 kohm, the same ratio)
* with its switches; 200 nF of blocks x (0.29 + 0.025) kohm = 63 us (R14)
XRft vdd_sw vcm vss sky130_fd_pr__res_high_po W=2.85 L=2.15 mult=1 m=1 $ ~390 ohm: 115 ohm of heads + 114 ohm per um, with the PMOS switch's ~40 ohm
XRfb vcm vss_sw vss sky130_fd_pr__res_high_po W=2.85 L=6.41 mult=1 m=1 $ ~870 ohm: ratio trimmed for 1.20 V in rx_term_dc
XMfp vdd_sw en_fast_b vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=10 m=10 $ ~40 ohm at Vgs = -1.8 V, counted in the upper leg
XMfn vss_sw en_fast vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4 $ ~12 ohm, small next to 0.87 kohm
XMip en_fast_b en_fast vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 $ drives ~0.1 pF of switch gate in < 1 ns, far below the ms start-up
XMin en_fast_b en_fast vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1 $ half the PMOS width for a mid-rail threshold

* wire loads (the pads' own 200 fF is in the channel model)
Ccw_padp padp vss 10f $ wire: 50 um of 2 um met3 to the termination and stage 1, 0.2 fF/um
Ccw_padn padn vss 10f $ wire: 50 um of 2 um met3, as padp
Ccw_vcm vcm vss 3f $ wire: 20 um met1, centre tap to the divider and decap

.ends rx_term
