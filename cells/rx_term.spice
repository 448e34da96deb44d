* rx_term: on-die 100 ohm differential termination of the receiver pads, centre tap at vcm ~ 1.2 V
* Ports: padp padn  - the receiver pads (CML in, common mode ~1.2 V set here); also stage 1's inputs;
*                     1.2 V, not 1.1 V, so that stage 1's tails keep 0.1 V over Vdsat at ss 125 C
*        en_fast    - CMOS in, high during START: adds a ~0.3 kohm divider that charges the off-chip
*                     100 nF DC blocks to within 10 mV in ~0.3 ms instead of ~10 ms (review R14)
*        vdd vss    - 1.8 V supply, ground
* Loads: the channel's 200 fF pads and the gates of ctle_stage 1 (~50 fF a side, degenerated pair).
* Budget: 2 x 50 ohm (res_high_po, heads counted; +21/-17 % allowed over corners); static <= 0.2 mA
*         (20 uA measured); 1.33 mA only while en_fast is high.
* Benches: benches/blocks/rx_term_dc.sp (resistance, vcm, current), rx_term_settle.sp (en_fast settling),
*          benches/blocks/ctle_ac.sp and ctle_eye.sp (in the front end).
.subckt rx_term padp padn en_fast vdd vss

* termination: 4 parallel segments of 200 ohm = 50 ohm; a segment is 58.6 ohm of heads (345.8 ohm.um
* over 5.9 um) plus 325 ohm/sq x (2.25 + 0.247) um / 5.73 um of body; 50.05 ohm at tt, +18/-16 %
* at ss 125 C / ff -40 C with res high / low; 4 mA peak a side is 1 mA a segment, 0.17 mA/um
XRtp padp vcm vss sky130_fd_pr__res_high_po W=5.73 L=2.25 m=4 $ 50 ohm pad p to centre tap
XRtn padn vcm vss sky130_fd_pr__res_high_po W=5.73 L=2.25 m=4 $ 50 ohm pad n to centre tap

* centre tap bias, always on: 1.8 V x 60/90 = 1.2 V; 90 kohm total draws 20 uA (budget 0.2 mA);
* W=0.69 is 471 ohm per um of length plus ~410 ohm of heads
XRvt vdd vcm vss sky130_fd_pr__res_high_po W=0.69 L=62.6 m=1 $ 30 kohm upper leg
XRvb vcm vss vss sky130_fd_pr__res_high_po W=0.69 L=126.3 m=1 $ 60 kohm lower leg
XCvcm vcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=2 $ 3.6 pF: holds vcm against the pads' common-mode kick (25 ohm x 3.6 pF = 90 ps)

* fast charge path (en_fast high): a 0.43k / 0.86k divider with its switches (Thevenin 0.29 kohm, the
* same 1.2 V ratio) switched in at both ends; 200 nF of blocks x (0.29 + 0.025) kohm = 63 us
XRft vdd_sw vcm vss sky130_fd_pr__res_high_po W=2.85 L=2.15 m=1 $ ~390 ohm upper leg: 115 ohm of heads + 114 ohm per um (+ ~40 ohm of PMOS switch)
XRfb vcm vss_sw vss sky130_fd_pr__res_high_po W=2.85 L=6.41 m=1 $ ~870 ohm lower leg: 115 ohm of heads + 114 ohm per um (+ ~12 ohm of NMOS switch); ratio trimmed for 1.20 V in rx_term_dc
XMfp vdd_sw en_fast_b vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10 $ PMOS switch, ~40 ohm at Vgs = -1.8 V, counted in the upper leg; 1.3 mA
XMfn vss_sw en_fast vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 $ NMOS switch, ~12 ohm at Vgs = 1.8 V, small next to 0.87 kohm
XMip en_fast_b en_fast vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ inverter for the PMOS gate: drives ~50 um of gate (~0.1 pF) in < 1 ns, far below the ms start-up
XMin en_fast_b en_fast vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ inverter NMOS, half the PMOS width for a mid-rail threshold

* wire loads (estimates; the pads' own 200 fF is in the channel model)
Ccw_padp padp vss 10f $ wire: 50 um of 2 um met3 from the pad to the termination and stage 1, 0.2 fF/um
Ccw_padn padn vss 10f $ wire: 50 um of 2 um met3, as padp
Ccw_vcm vcm vss 3f $ wire: 20 um met1, centre tap to the divider and decap

.ends rx_term
