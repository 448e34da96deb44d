* Behavioural stand-ins for the nine leaf blocks, with the cells' own ports. They are NOT the
* product: the committed lane runs the transistor cells of cells/. They served to close the lane
* bench (benches/lane.py) before the transistors existed, and now give tests/test_lane_bench.py a
* lane whose answers are known: a DCO at exactly f = K (B0 + 768 band + fine), K = 0.15 MHz, and
* ideal samplers, so the bench must find band 1, fine 529 for 625 MHz, read every bit right and
* report the frequency error of that code (+80 ppm). The DCO runs only while en is high.

.model sa_adc adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p)
.model sa_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model sa_dff d_dff(clk_delay=60p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model sa_inv d_inverter(rise_delay=1p fall_delay=1p)

.subckt rx_term padp padn en_fast vdd vss
Rp padp cm 50
Rn padn cm 50
Vcm cm vss 1.1
.ends rx_term

.subckt ctle_stage inp inn outp outn b0 b1 b2 en nbias vdd vss
* one zero at 250 MHz and a pole at 630 MHz (about 8 dB of peaking), then a 3 GHz pole
Ein a vss inp inn 1
R1 a b 1.5k
C1 a b 0.42p
R2 b vss 1k
Eg c vss b vss 2
Rbw c d 100
Cbw d vss 0.53p
Ep outp vss value={1.3 + 0.5*v(d)}
En outn vss value={1.3 - 0.5*v(d)}
.ends ctle_stage

.subckt bias_gen en nbias_ctle iref_dco iref_dac vdd vss
Rb nbias_ctle vss 10k
Rd iref_dco vss 10k
Ra iref_dac vss 10k
.ends bias_gen

.subckt idac10 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 iref iout vdd vss
* sinks 0.5 uA a code from dco_core's ifine node
Bdac iout vss I={0.5u*((v(c0)>0.9)+2*(v(c1)>0.9)+4*(v(c2)>0.9)+8*(v(c3)>0.9)+16*(v(c4)>0.9)
+ +32*(v(c5)>0.9)+64*(v(c6)>0.9)+128*(v(c7)>0.9)+256*(v(c8)>0.9)+512*(v(c9)>0.9))}
.ends idac10

.subckt dac_reg en ck fi0 fi1 fi2 fi3 fi4 fi5 fi6 fi7 fi8 fi9 bi0 bi1 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 band0 band1 vdd vss
* transparent: each output is its input through 1 ohm (the lane holds one code)
R0 fi0 c0 1
R1 fi1 c1 1
R2 fi2 c2 1
R3 fi3 c3 1
R4 fi4 c4 1
R5 fi5 c5 1
R6 fi6 c6 1
R7 fi7 c7 1
R8 fi8 c8 1
R9 fi9 c9 1
Rb0 bi0 band0 1
Rb1 bi1 band1 1
.ends dac_reg

.subckt dco_core en band0 band1 ifine iref ck0 ck90 ck180 ck270 ckdiv vdd vss
Vfine ifine vss 1.0
* phase in cycles integrates f = K (B0 + 768 band + fine) while en is high; with en low it stands
* still at 0, where every clock sits away from mid-rail (the phases are taken 1/8 cycle on), so the
* clocks are static until en rises and the first ck0 edge comes 1/8 cycle after the release
Cphi phi vss 1n
Rphi phi vss 1e12 $ DC path for the operating point; its leak (1000 s) is nothing over a run
Bf vss phi I={(v(en) > 0.9 ? 1n : 0)*0.15e6*(2870 + 768*(v(band0)>0.9) + 1536*(v(band1)>0.9) - i(Vfine)/0.5u)}
B0 ck0 vss V={0.9 + 0.9*tanh(25*sin(6.283185307*(v(phi) - 0.125)))}
B90 ck90 vss V={0.9 + 0.9*tanh(25*sin(6.283185307*(v(phi) - 0.375)))}
B180 ck180 vss V={0.9 + 0.9*tanh(25*sin(6.283185307*(v(phi) - 0.625)))}
B270 ck270 vss V={0.9 + 0.9*tanh(25*sin(6.283185307*(v(phi) - 0.875)))}
Bdiv ckdiv vss V={0.9 + 0.9*tanh(25*sin(6.283185307*(v(phi) - 0.125)))}
.ends dco_core

.subckt sa_latch clk inp inn q qb vdd vss
Bcmp cmp vss V={0.9 + 0.9*tanh((v(inp) - v(inn))/2m)} $ smooth, so the solver meets no step
Aad [cmp clk] [dcmp dclk] sa_adc
Aff dcmp dclk NULL NULL dq dqb sa_dff
Ada [dq dqb] [q qb] sa_dac
.ends sa_latch

.subckt tspc_demux4 d ckr ck ckd4 q0 q1 q2 q3 vdd vss
Aad [d ckr ck ckd4] [dd dckr dck dckd4] sa_adc
Ar dd dckr NULL NULL r NULL sa_dff
As0 r dck NULL NULL s0 NULL sa_dff
As1 s0 dck NULL NULL s1 NULL sa_dff
As2 s1 dck NULL NULL s2 NULL sa_dff
As3 s2 dck NULL NULL s3 NULL sa_dff
Ao0 s3 dckd4 NULL NULL o0 NULL sa_dff
Ao1 s2 dckd4 NULL NULL o1 NULL sa_dff
Ao2 s1 dckd4 NULL NULL o2 NULL sa_dff
Ao3 s0 dckd4 NULL NULL o3 NULL sa_dff
Ada [o0 o1 o2 o3] [q0 q1 q2 q3] sa_dac
.ends tspc_demux4

.subckt clk_div ckdiv en ckd4 ckd4b clk_word vdd vss
Aad [ckdiv] [dck] sa_adc
A2 d2b dck NULL NULL d2 d2b sa_dff
A4 d4b d2 NULL NULL d4 d4b sa_dff
Ai d4 d4n sa_inv
A8 d8b d4n NULL NULL d8 d8b sa_dff
Ada [d4 d4b d8] [ckd4 ckd4b clk_word] sa_dac
.ends clk_div

* Stand-ins for the two kit devices that benches/dco_curve.py's deck (the DCO law the lane measures,
* as the model bench does) places beside the blocks: the next stages' clock pins as MIM capacitors
* (2 fF/um2 over (W + 0.15)(L + 0.15) um, as the deck's comment says) and the CTLE tails' load on
* nbias (an nfet that draws nothing here: the stand-in bias_gen is three resistors).
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 mult=1
C c0 c1 {2f*(W + 0.15)*(L + 0.15)}
.ends sky130_fd_pr__cap_mim_m3_1

.subckt sky130_fd_pr__nfet_01v8 d g s b W=1 L=0.15 nf=1 ad=0 as=0 pd=0 ps=0 mult=1
R d s 1e9
.ends sky130_fd_pr__nfet_01v8
