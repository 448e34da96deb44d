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

* fast charge path (en_fast high, cold START only): the off-chip blocks (2 x 100 nF) charge through
* the channel and driver (~35 ohm of common mode), the terminations (25 ohm) and this divider's
* Thevenin R_th = 40 ohm: tau = 200 nF x 100 ohm = 20 us, 10 mV of 1.2 V in ~5 tau (R14); R_th -> 0
* would still leave 200 nF x 60 ohm = 12 us. Both legs are one resistor unit (8 in parallel above,
* 8 strings of 2 below) so the ratio is 2/3 at every corner; each switch is ~3 % of its leg, which
* holds vcm_fast within ~2 mV of the always-on divider over the PMOS/NMOS corner spread (+-20 %).
* Draws ~10 mA while high (1.8 V / 180 ohm), nothing when low.
XRft vdd_sw vcm vss sky130_fd_pr__res_high_po W=5.73 L=7.18 mult=8 m=8 $ unit ~480 ohm (58.6 of heads + 325 ohm/sq x 7.43/5.73); 8 in parallel = 60 ohm, 1.2 mA a unit
XRfb1 vcm vfm vss sky130_fd_pr__res_high_po W=5.73 L=7.18 mult=8 m=8 $ the same unit: 8 strings of two = 120 ohm, so 60/(60 + 120) tracks to 2/3
XRfb2 vfm vss_sw vss sky130_fd_pr__res_high_po W=5.73 L=7.18 mult=8 m=8 $ second unit of each string
XMfp vdd_sw en_fast_pb vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=800 m=800 $ ~1.8 ohm = 3 % of 60; L = 0.35: off, it leaks 0.4 pA/um at ff 125 C (L = 0.15: 11 nA/um, 44 uA into the 20 kohm that holds vcm)
XMfn vss_sw en_fast_n vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=44 m=44 $ ~3.6 ohm = 3 % of 120, twice XMfp's, so the two drops keep the ratio at tt
* enable buffers: en_fast -> en_fast_b (the pin's only load) -> en_fast_n (NMOS switch, ~0.3 pF)
* -> en_fast_pb (PMOS switch, ~13 pF of gate): on 5 ns and off 10 ns after en_fast at ss, far below START
XMib1 en_fast_b en_fast vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1 $ small: rx_logic's flop sees ~3 fF
XMin1 en_fast_b en_fast vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1 $ half the PMOS width for a mid-rail threshold
XMib2 en_fast_n en_fast_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 $ drives XMfn's 0.3 pF and the last stage in ~1 ns
XMin2 en_fast_n en_fast_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1 $ as XMib2
XMib3 en_fast_pb en_fast_n vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2 $ 8 um: XMfp's 13 pF, 11 ns from 90 to 10 % at ss
XMin3 en_fast_pb en_fast_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ half the PMOS width

* wire loads (the pads' own 200 fF is in the channel model)
Ccw_padp padp vss 10f $ wire: 50 um of 2 um met3 to the termination and stage 1, 0.2 fF/um
Ccw_padn padn vss 10f $ wire: 50 um of 2 um met3, as padp
Ccw_vcm vcm vss 3f $ wire: 20 um met1, centre tap to the divider and decap

.ends rx_term
