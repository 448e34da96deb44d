sa_latch bench: decisions at +/-5, 20, 200 mV, clk->q, pin capacitances, power; 625 MHz and 1.25 GHz
* Input: a differential source at the CTLE output's common mode (vdd - 0.95 mA x 520 ohm) through
*   520 ohm a side (ctle_stage 2's load resistors), with the sampler's share of the CTLE output node on
*   each pin: 22.5 fF of wire (150 um met1) and the other three samplers (15 fF). Steps of 50 ps at each
*   clock fall, so each decision sees a settled input. Kickback: benches/blocks/sa_kick.py.
* Clock: a bench source with 150 ps edges (20 to 80 %) through the last two stages of dco_core's phase
*   buffer (n 1.5/p 3, n 4/p 8), 100 um of wire (15 fF), then a 0 V ammeter into the clk pin.
*   Load on q: one demultiplexer d pin (1.6 fF, cin_d_ff of demux_setup.py).
* Decision pattern, k = 0..12: -200, +5, -5, +20, -20, +200, -200, +5, -200, +5, -20, +200, -5 mV;
*   every step flips the sign, so q toggles every cycle and each cycle gives one clk->q. Weak inputs
*   after strong ones of the other sign test the sampler's memory.
* Figures: errors_625, errors_1g25 (wrong or unfinished decisions of 12); tcq_<clk>_<amp> (ps, worst of
*   the cycles at that amplitude, clk pin 50 % to q 50 %); cin_ff (average inp pin capacitance over
*   clock cycles, slow common-mode ramp); cclk_ff (charge into the clk pin over a rising edge / vdd);
*   power_625_uw (sampler supply at 625 MHz, clock driver excluded).
.param vcm={vdd-0.494} cwire=22.5f cother=15f cdemux=1.6f

Vdd vdd 0 {vdd}

* clock driver: the last two stages of dco_core's phase buffer, and the clock wire
.subckt clkdrv in out vdd vss
XN1 m in vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
XP1 m in vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
XN2 out m vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XP2 out m vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
Cw out vss 15f
.ends clkdrv

* ---- decisions at 625 MHz ----
Vcs1 cs1 0 PULSE(0 {vdd} 0.675n 250p 250p 0.55n 1.6n)
Xdr1 cs1 cd1 vdd 0 clkdrv
Vck1 cd1 ck1 0
Vd1 dd1 0 PWL(0 -200m 1.6n -200m 1.65n 5m 3.2n 5m 3.25n -5m 4.8n -5m 4.85n 20m 6.4n 20m 6.45n -20m 8n -20m 8.05n 200m 9.6n 200m 9.65n -200m 11.2n -200m 11.25n 5m 12.8n 5m 12.85n -200m 14.4n -200m 14.45n 5m 16n 5m 16.05n -20m 17.6n -20m 17.65n 200m 19.2n 200m 19.25n -5m)
Bp1 sp1 0 V=vcm+v(dd1)/2
Bn1 sn1 0 V=vcm-v(dd1)/2
Rp1 sp1 ip1 520
Rn1 sn1 in1 520
Cp1 ip1 0 {cwire+cother}
Cn1 in1 0 {cwire+cother}
Xs1 ck1 ip1 in1 q1 qb1 vdd 0 sa_latch
Cq1 q1 0 {cdemux}

* ---- decisions at 1.25 GHz ----
Vcs2 cs2 0 PULSE(0 {vdd} 0.275n 250p 250p 0.15n 0.8n)
Xdr2 cs2 cd2 vdd 0 clkdrv
Vck2 cd2 ck2 0
Vd2 dd2 0 PWL(0 -200m 0.8n -200m 0.85n 5m 1.6n 5m 1.65n -5m 2.4n -5m 2.45n 20m 3.2n 20m 3.25n -20m 4n -20m 4.05n 200m 4.8n 200m 4.85n -200m 5.6n -200m 5.65n 5m 6.4n 5m 6.45n -200m 7.2n -200m 7.25n 5m 8n 5m 8.05n -20m 8.8n -20m 8.85n 200m 9.6n 200m 9.65n -5m)
Bp2 sp2 0 V=vcm+v(dd2)/2
Bn2 sn2 0 V=vcm-v(dd2)/2
Rp2 sp2 ip2 520
Rn2 sn2 in2 520
Cp2 ip2 0 {cwire+cother}
Cn2 in2 0 {cwire+cother}
Xs2 ck2 ip2 in2 q2 qb2 vdd 0 sa_latch
Cq2 q2 0 {cdemux}

* ---- power at 625 MHz: steady +5 mV ----
Vcs3 cs3 0 PULSE(0 {vdd} 0.675n 250p 250p 0.55n 1.6n)
Xdr3 cs3 ck3 vdd 0 clkdrv
Vp3 sp3 0 {vcm+2.5m}
Vn3 sn3 0 {vcm-2.5m}
Rp3 sp3 ip3 520
Rn3 sn3 in3 520
Cp3 ip3 0 {cwire+cother}
Cn3 in3 0 {cwire+cother}
Vsup3 vdd vdd3 0
Xs3 ck3 ip3 in3 q3 qb3 vdd3 0 sa_latch
Cq3 q3 0 {cdemux}

* ---- inp pin capacitance at 625 MHz: inp ramps 1.2 -> 1.4 V over 24 ns, inn held ----
Vcs5 cs5 0 PULSE(0 {vdd} 0.675n 250p 250p 0.55n 1.6n)
Xdr5 cs5 ck5 vdd 0 clkdrv
Vp5 sp5 0 PWL(0 1.2 24n 1.4)
Vn5 sn5 0 {vcm}
Rp5 sp5 ia5 520
Vi5 ia5 ip5 0
Rn5 sn5 in5 520
Xs5 ck5 ip5 in5 q5 qb5 vdd 0 sa_latch
Cq5 q5 0 {cdemux}

.ic v(q1)=0 v(qb1)={vdd} v(q2)=0 v(qb2)={vdd}

.control
set num_threads=1
tran 1p 22.5n
let vh = v(vdd)[0]/2
compose amp values 5 5 20 20 200 200 5 200 5 20 200 5
* cycle k = 1..12 of each clock: q toggles every cycle (odd k: q rises, even k: q falls)
foreach c 1 2
  if $c = 1
    let per = 1.6e-9
    let t0 = 0.825e-9
  else
    let per = 0.8e-9
    let t0 = 0.425e-9
  end
  let err = 0
  let w5 = 0
  let w20 = 0
  let w200 = 0
  let k = 1
  while k le 12
    let tedge = t0 + k*per - 0.1*per
    let tchk = t0 + k*per + 0.9*per
    meas tran qv find v(q$c) at=$&tchk
    meas tran tcq trig v(ck$c) val=$&vh rise=1 td=$&tedge targ v(q$c) val=$&vh cross=1 td=$&tedge
    if floor(k/2)*2 = k
      if qv gt vh
        let err = err + 1
      end
    else
      if qv lt vh
        let err = err + 1
      end
    end
    let a = amp[k-1]
    if a = 5
      let w5 = max(w5, tcq)
    end
    if a = 20
      let w20 = max(w20, tcq)
    end
    if a = 200
      let w200 = max(w200, tcq)
    end
    let k = k + 1
  end
  if $c = 1
    echo "errors_625 = $&err"
    let x = w5*1e12
    echo "tcq_625_5mv = $&x"
    let x = w20*1e12
    echo "tcq_625_20mv = $&x"
    let x = w200*1e12
    echo "tcq_625_200mv = $&x"
  else
    echo "errors_1g25 = $&err"
    let x = w5*1e12
    echo "tcq_1g25_5mv = $&x"
    let x = w20*1e12
    echo "tcq_1g25_20mv = $&x"
    let x = w200*1e12
    echo "tcq_1g25_200mv = $&x"
  end
end
* inp capacitance: mean current over 12 whole cycles / ramp slope (0.2 V / 24 ns)
meas tran iavg avg i(Vi5) from=1.6n to=20.8n
let x = iavg/(0.2/24e-9)*1e15
echo "cin_ff = $&x"
* clk pin: charge over the rising edge at 9.6 ns (tenth rise) of the 625 MHz sampler
meas tran qck integ i(Vck1) from=8.6n to=9.2n
let x = qck/v(vdd)[0]*1e15
echo "cclk_ff = $&x"
meas tran isup avg i(Vsup3) from=3.2n to=22.4n
let x = isup*v(vdd)[0]*1e6
echo "power_625_uw = $&x"
.endc
.end
