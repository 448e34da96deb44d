* ctle_stage: one stage of the two-stage source-degenerated CTLE (non-inverting: outp follows inp)
* Ports: inp inn   - CML in; stage 1: the pads, common mode ~1.2 V from rx_term; stage 2: stage 1's out
*        outp outn - CML out, common mode vdd - 0.95 mA x 0.52 kohm ~ 1.3 V (1.2 to 1.4 V when bias_gen's
*                    current follows the resistors, I x RL constant)
*        b0 b1 b2  - CMOS in, boost code (binary weights 1, 2, 4 of the degeneration capacitor)
*        en        - CMOS in, high = on; low = tails off, outputs pulled to vdd by the loads
*        nbias     - bias_gen's diode gate (2 units of nfet_01v8 W=2 L=0.5 at 100 uA); 40 units here
*        vdd vss
* Loads: stage 1 drives stage 2's inputs; stage 2 drives four sa_latch inputs (<= 10 fF each) and
*        ~150 um of wire (in the bench). Own output routing is in Ccw_* below.
* Budget: 2 mA (1.9 mA measured at tt); DC gain -6 to 0 dB; with two stages 0 to >= 16 dB of peaking
*         at 625 MHz over the codes, >= 2 GHz bandwidth, linear to +-0.4 V differential at DC.
*         Benches: benches/blocks/ctle_ac.sp, ctle_dc.sp, ctle_eye.sp.
.subckt ctle_stage inp inn outp outn b0 b1 b2 en nbias vdd vss

* input pair: LVT and wide (Vgs ~ 0.75 V at 1 mA, ss 125 C) so that under stage 1's 1.2 V input
* common mode the sources leave the tails 0.41 V against their 0.33 V Vdsat at ss; gm 14.7 mS at tt
XM1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 $ 80 um in 16 single fingers of 5 um, minimum L for speed
XM2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 $ matched to XM1

* loads: I x RL = 0.5 V puts the output common mode at vdd - 0.5 V, 1.21 to 1.39 V over the supply;
* ~115 ohm of heads (345.8 ohm.um / 3.0 um) plus 325 ohm/sq x (3.30 + 0.247) / 2.85 of body;
* W = 2.85 carries 1 mA at 0.35 mA/um
XRLp vdd outp vss sky130_fd_pr__res_high_po W=2.85 L=3.30 m=1 $ RL = 520 ohm
XRLn vdd outn vss sky130_fd_pr__res_high_po W=2.85 L=3.30 m=1 $ RL = 520 ohm

* degeneration resistor between the sources: DC gain gm RL / (1 + gm Rs/2) = 7.6 / 9.1 ~ -1.5 dB by
* hand (-2.3 dB measured: body effect, tail gds), boost ceiling 1 + gm Rs/2 ~ 9 (19 dB) a stage;
* 220 ohm of heads + 230 ohm per um of body at W = 1.41; RL/Rs ratio holds the DC gain over corners
XRs sp sn vss sky130_fd_pr__res_high_po W=1.41 L=3.57 m=1 $ Rs = 1.1 kohm

* degeneration capacitor, binary: each unit is two 260 fF MIMs in series through a switch at the
* differential virtual ground (130 fF between the sources); the zero 1/(2 pi Rs Cs) walks from
* 1.1 GHz (1 unit) down to 160 MHz (7 units). Switch 3 um at Vgs = 1.8 V: ~140 ohm a unit, its
* corner 1/(2 pi 140 ohm 130 fF) ~ 9 GHz stays far above the band. The middle nodes sit at vss
* (the switch junctions hold them), so a closed switch has the full 1.8 V of gate drive
XCa0 sp xa0 sky130_fd_pr__cap_mim_m3_1 W=11.4 L=11.4 m=1 $ 260 fF, b0 unit, p side
XCb0 sn xb0 sky130_fd_pr__cap_mim_m3_1 W=11.4 L=11.4 m=1 $ 260 fF, b0 unit, n side
XMs0 xa0 b0 xb0 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1 $ b0 switch, ~140 ohm
XCa1 sp xa1 sky130_fd_pr__cap_mim_m3_1 W=11.4 L=11.4 m=2 $ 2 x 260 fF, b1, p side
XCb1 sn xb1 sky130_fd_pr__cap_mim_m3_1 W=11.4 L=11.4 m=2 $ 2 x 260 fF, b1, n side
XMs1 xa1 b1 xb1 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 $ b1 switch, ~70 ohm, scaled with its caps
XCa2 sp xa2 sky130_fd_pr__cap_mim_m3_1 W=11.4 L=11.4 m=4 $ 4 x 260 fF, b2, p side
XCb2 sn xb2 sky130_fd_pr__cap_mim_m3_1 W=11.4 L=11.4 m=4 $ 4 x 260 fF, b2, n side
XMs2 xa2 b2 xb2 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 $ b2 switch, ~35 ohm, scaled with its caps

* tails: two half-tails of 20 units each, mirroring bias_gen's 2-unit diode (50 uA a unit): 1 mA each
XMt1 sp ng vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20 $ 20 units = 1 mA, unit of doc/interfaces.md
XMt2 sn ng vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20 $ 20 units = 1 mA

* enable: en passes nbias to the tail gates; en low grounds them (tails off, outputs at vdd)
XMen nbias en ng vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ pass gate, Vgs ~ 1 V, ~300 ohm against a DC gate
XMoff ng enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ holds the tail gates at vss when off
XCng ng vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1 $ 200 fF beside ~0.4 pF of tail gates: holds ng against kick through the tails' Cgd
XMip enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ inverter for en, drives one small gate
XMin enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ inverter NMOS, half the PMOS width

* own output routing (the ~150 um to the samplers is the bench's)
Ccw_outp outp vss 3f $ wire: 20 um met1 drain to load resistor and output, 0.15 fF/um
Ccw_outn outn vss 3f $ wire: 20 um met1 drain to load resistor and output, 0.15 fF/um

.ends ctle_stage
