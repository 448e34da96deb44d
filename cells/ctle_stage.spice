.subckt ctle_stage inp inn outp outn b0 b1 b2 en nbias vdd vss

* input pair: LVT and wide (Vgs ~ 0.75 V at 1 mA, ss 125 C) so that under stage 1's 1.2 V input
* common mode the sources leave the tails 0.41 V against their 0.33 V Vdsat at ss; gm 14.7 mS at tt
XM1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=16 m=16 $ 80 um in 16 fingers of 5 um, minimum L for speed
XM2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=16 m=16 $ matched to XM1

* loads: I x RL = 0.52 V puts the output common mode at vdd - 0.52 V; 115 ohm of heads
* (345.8 ohm.um / 3.0 um) plus 325 ohm/sq x (3.30 + 0.247) / 2.85 of body
XRLp vdd outp vss sky130_fd_pr__res_high_po W=2.85 L=3.30 mult=1 m=1 $ RL = 520 ohm; W = 2.85 carries 1 mA at 0.35 mA/um
XRLn vdd outn vss sky130_fd_pr__res_high_po W=2.85 L=3.30 mult=1 m=1 $ RL = 520 ohm

* degeneration resistor: DC gain gm RL / (1 + gm Rs/2) ~ -1.5 dB by hand (-2.3 dB measured), boost
* ceiling 1 + gm Rs/2 ~ 9 (19 dB) a stage; 220 ohm of heads + 230 ohm per um of body at W = 1.41
XRs sp sn vss sky130_fd_pr__res_high_po W=1.41 L=3.57 mult=1 m=1 $ Rs = 1.1 kohm; the RL/Rs ratio holds the DC gain over corners

* degeneration capacitor, binary: a unit is two 260 fF MIMs in series through a switch at the
* differential virtual ground (130 fF between the sources); the zero 1/(2 pi Rs Cs) walks from
* 1.1 GHz (1 unit) to 160 MHz (7 units). The switch's middle nodes sit at vss (its junctions hold
* them), so a closed switch has the full 1.8 V of gate drive
XCa0 sp xa0 sky130_fd_pr__cap_mim_m3_1 W=11.4 L=11.4 mult=1 m=1 $ 260 fF, b0 unit
XCb0 sn xb0 sky130_fd_pr__cap_mim_m3_1 W=11.4 L=11.4 mult=1 m=1 $ 260 fF, b0 unit
XMs0 xa0 b0 xb0 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1 $ ~140 ohm: its corner with 130 fF, ~9 GHz, stays far above the band
XCa1 sp xa1 sky130_fd_pr__cap_mim_m3_1 W=11.4 L=11.4 mult=2 m=2 $ 2 x 260 fF, b1
XCb1 sn xb1 sky130_fd_pr__cap_mim_m3_1 W=11.4 L=11.4 mult=2 m=2 $ 2 x 260 fF, b1
XMs1 xa1 b1 xb1 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2 $ scaled with its caps, same corner
XCa2 sp xa2 sky130_fd_pr__cap_mim_m3_1 W=11.4 L=11.4 mult=4 m=4 $ 4 x 260 fF, b2
XCb2 sn xb2 sky130_fd_pr__cap_mim_m3_1 W=11.4 L=11.4 mult=4 m=4 $ 4 x 260 fF, b2
XMs2 xa2 b2 xb2 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=4 m=4 $ scaled with its caps, same corner

* tails: two half-tails mirroring bias_gen's 2-unit diode (doc/interfaces.md: 50 uA a unit)
XMt1 sp ng vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=20 m=20 $ 20 units = 1 mA
XMt2 sn ng vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=20 m=20 $ 20 units = 1 mA

* enable: en passes nbias to the tail gates; en low grounds them (tails off, outputs at vdd)
XMen nbias en ng vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 $ ~300 ohm at Vgs ~ 1 V, against a DC gate
XMoff ng enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XCng ng vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 mult=1 m=1 $ 200 fF beside ~0.4 pF of tail gates holds ng against kick through the tails' Cgd
XMip enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMin enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1

* own output routing (the wire to the samplers is the lane's)
Ccw_outp outp vss 3f $ wire: 20 um met1 drain to load resistor and output, 0.15 fF/um
Ccw_outn outn vss 3f $ wire: 20 um met1 drain to load resistor and output, 0.15 fF/um

.ends ctle_stage
