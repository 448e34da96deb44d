sa_latch offset: threshold of one sampler on a slow differential ramp, up then down, 625 MHz clock
* Input: the CTLE output's common mode (vdd - 0.95 mA x 520 ohm) through 520 ohm per side
*   (ctle_stage 2's load), 37.5 fF per pin (150 um of wire and the other three samplers). The
*   differential ramps -40 -> +40 mV over 160 clock cycles (0.5 mV a decision), then back down; the input moves 0.5 mV in a cycle, far below any hysteresis to resolve.
* Clock: ideal pulse, 50 ps edges, through the bench's two-inverter driver. Load on q: 1.6 fF (demux d).
*   At tt without mismatch (sa_run.py, commit of this line): offset -0.01 mV, hysteresis 0.55 mV.
* Figures: vth_up_mv (input at the first q rise on the up ramp), vth_dn_mv (at the first q fall on the
*   down ramp), offset_mv (their mean), hyst_mv (their difference). With the kit's mismatch section
*   (tt_mm, a fixed rndseed per sample) it gives one offset sample a run; with tt it gives the
*   systematic offset alone. The offset row is judged by benches/sampler.py (bisection, 20 samples).
.param vcm={vdd-0.494} cwire=22.5f cother=15f cdemux=1.6f

Vdd vdd 0 {vdd}

.subckt clkdrv in out vdd vss
XN1 m in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XP1 m in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XN2 out m vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XP2 out m vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
.ends clkdrv

Vcs cs 0 PULSE(0 {vdd} 0.8n 50p 50p 0.75n 1.6n)
Xdr cs ck vdd 0 clkdrv
* edges at 0.825 + k*1.6 ns; the ramp runs from 1.6 ns to 257.6 ns and back by 513.6 ns
Vd dd 0 PWL(0 -40m 1.6n -40m 257.6n 40m 513.6n -40m)
Bp sp 0 V=vcm+v(dd)/2
Bn sn 0 V=vcm-v(dd)/2
Rp sp ip 520
Rn sn in 520
Cp ip 0 {cwire+cother}
Cn in 0 {cwire+cother}
Xs ck ip in q qb vdd 0 sa_latch
Cq q 0 {cdemux}
.ic v(q)=0 v(qb)={vdd}

.control
set num_threads=1
tran 5p 514n
let vh = v(vdd)[0]/2
meas tran tup when v(q)=$&vh rise=1
meas tran tdn when v(q)=$&vh fall=1 td=257.6n
* the decision was taken at the clock edge before the output moved: read the input there
let tu = tup - 0.3e-9
let td = tdn - 0.3e-9
meas tran vup find v(dd) at=$&tu
meas tran vdn find v(dd) at=$&td
let x = vup*1e3
echo "vth_up_mv = $&x"
let x = vdn*1e3
echo "vth_dn_mv = $&x"
let x = (vup+vdn)/2*1e3
echo "offset_mv = $&x"
let x = (vup-vdn)*1e3
echo "hyst_mv = $&x"
.endc
.end
