slice bench at 1.25 GHz: four samplers, four tspc_demux4, clk_div; sent bits against q0..q3
* Four sa_latch on ck0/ck90/ck180/ck270 (ideal sources, 50 ps edges, a stand-in for dco_core),
*   each q into a tspc_demux4 wired per doc/interfaces.md (D0 and E90 retimed on ck270, D180 on ck0,
*   E270 on ck90, all shifted on ck180), clk_div from its own 0 degree source with en rising at
*   2.4 ns, its ckd4 into the four demultiplexers and clk_word into 20 fF of logic.
* Input: a differential source, +/-50 mV per side around 1.3 V (100 mV differential),
*   250 ohm per side (ctle_stage 2's load) and 22 fF of wire per pin (150 um), 50 ps edges. It is
*   built of quarter-period slots, each centred on one sampler's edge, so every sampler sits
*   mid-slot and sees a known value: slot 4p is d of bit 2p (D0), 4p+1 the edge value after it (E90),
*   4p+2 bit 2p+1 (D180), 4p+3 the edge after that (E270). The data slots change on the
*   2.5 Gb/s grid; the edge slots carry independent known values, so e_in is tested too.
*   Slot values: PRBS7 from seed 0x5A over all slots (xpat below).
* Check: at each ckd4 rise after 12 periods, with m the index of the last ck180 rise before it, q3 of
*   each demux must hold period m-1, q2 m-2, q1 m-3, q0 m-4 (q0 oldest): D0 slot 4p, E90 4p+1,
*   D180 4p+2, E270 4p+3. The outputs are read mid-word (2 periods after the load).
* Figures: errors, bits (compared), errors_d0_misaligned (D0 against the pattern one period off:
*   near bits/8 shows that the comparison can fail); t_cq_sa_ps (ck0 to D0's q, worst of 4 edges), t_cq_r_ps (ck270 to
*   D0's retimed r), t_cq_s_ps (ck180 to D0's s1), t_cq_q_ps (ckd4 to D0's q0..q3, worst
*   of those that move at four loads), t_div_ps (ck0 to ckd4
*   rising); margins from these: m_retime_su_ps (E90: ckr edge - sampler q, the tightest retime),
*   m_retime_h_ps (D0: next sampler q - ckr edge), m_load_su_ps (ckd4 rise - s1's change),
*   m_load_h_ps (next s1 change - ckd4 rise); p_sa_uw, p_demux_uw, p_div_uw (supplies, four
*   samplers, four demultiplexers, divider).
.param vcm=1.3 per=0.8n

Vdd vdd 0 {vdd}
Vsa vdd vsa 0
Vdm vdd vdm 0
Vdv vdd vdv 0
Ven en 0 PWL(0 0 2.4n 0 2.45n {vdd})

* phase clocks (50 % points at 0.5 ns + phase + p*0.8 ns)
Vck0 ck0 0 PULSE(0 {vdd} 0.475n 50p 50p 0.35n 0.8n)
Vck90 ck90 0 PULSE(0 {vdd} 0.675n 50p 50p 0.35n 0.8n)
Vck180 ck180 0 PULSE(0 {vdd} 0.875n 50p 50p 0.35n 0.8n)
Vck270 ck270 0 PULSE(0 {vdd} 1.075n 50p 50p 0.35n 0.8n)
Vckd ckdiv 0 PULSE(0 {vdd} 0.475n 50p 50p 0.35n 0.8n)

* data source
Vdd_in dd 0 PWL(
+ 0n 50m 0.575n 50m 0.625n 50m 0.775n 50m 0.825n -50m 0.975n -50m 1.025n 50m 1.175n 50m 1.225n 50m
+ 1.375n 50m 1.425n 50m 1.575n 50m 1.625n 50m 1.775n 50m 1.825n -50m 1.975n -50m 2.025n 50m
+ 2.175n 50m 2.225n 50m 2.375n 50m 2.425n -50m 2.575n -50m 2.625n -50m 2.775n -50m 2.825n -50m
+ 2.975n -50m 3.025n 50m 3.175n 50m 3.225n 50m 3.375n 50m 3.425n -50m 3.575n -50m 3.625n 50m
+ 3.775n 50m 3.825n -50m 3.975n -50m 4.025n -50m 4.175n -50m 4.225n 50m 4.375n 50m 4.425n -50m
+ 4.575n -50m 4.625n 50m 4.775n 50m 4.825n 50m 4.975n 50m 5.025n 50m 5.175n 50m 5.225n -50m
+ 5.375n -50m 5.425n 50m 5.575n 50m 5.625n 50m 5.775n 50m 5.825n 50m 5.975n 50m 6.025n -50m
+ 6.175n -50m 6.225n -50m 6.375n -50m 6.425n 50m 6.575n 50m 6.625n 50m 6.775n 50m 6.825n -50m
+ 6.975n -50m 7.025n -50m 7.175n -50m 7.225n 50m 7.375n 50m 7.425n -50m 7.575n -50m 7.625n 50m
+ 7.775n 50m 7.825n -50m 7.975n -50m 8.025n 50m 8.175n 50m 8.225n -50m 8.375n -50m 8.425n 50m
+ 8.575n 50m 8.625n 50m 8.775n 50m 8.825n 50m 8.975n 50m 9.025n 50m 9.175n 50m 9.225n 50m 9.375n 50m
+ 9.425n 50m 9.575n 50m 9.625n 50m 9.775n 50m 9.825n -50m 9.975n -50m 10.025n -50m 10.175n -50m
+ 10.225n -50m 10.375n -50m 10.425n -50m 10.575n -50m 10.625n -50m 10.775n -50m 10.825n -50m
+ 10.975n -50m 11.025n 50m 11.175n 50m 11.225n -50m 11.375n -50m 11.425n -50m 11.575n -50m
+ 11.625n -50m 11.775n -50m 11.825n -50m 11.975n -50m 12.025n -50m 12.175n -50m 12.225n 50m
+ 12.375n 50m 12.425n 50m 12.575n 50m 12.625n -50m 12.775n -50m 12.825n -50m 12.975n -50m
+ 13.025n -50m 13.175n -50m 13.225n -50m 13.375n -50m 13.425n 50m 13.575n 50m 13.625n -50m
+ 13.775n -50m 13.825n 50m 13.975n 50m 14.025n -50m 14.175n -50m 14.225n -50m 14.375n -50m
+ 14.425n -50m 14.575n -50m 14.625n 50m 14.775n 50m 14.825n 50m 14.975n 50m 15.025n 50m 15.175n 50m
+ 15.225n 50m 15.375n 50m 15.425n -50m 15.575n -50m 15.625n -50m 15.775n -50m 15.825n 50m
+ 15.975n 50m 16.025n -50m 16.175n -50m 16.225n -50m 16.375n -50m 16.425n -50m 16.575n -50m
+ 16.625n 50m 16.775n 50m 16.825n -50m 16.975n -50m 17.025n 50m 17.175n 50m 17.225n 50m 17.375n 50m
+ 17.425n -50m 17.575n -50m 17.625n -50m 17.775n -50m 17.825n 50m 17.975n 50m 18.025n 50m
+ 18.175n 50m 18.225n 50m 18.375n 50m 18.425n -50m 18.575n -50m 18.625n 50m 18.775n 50m 18.825n -50m
+ 18.975n -50m 19.025n 50m 19.175n 50m 19.225n -50m 19.375n -50m 19.425n -50m 19.575n -50m
+ 19.625n 50m 19.775n 50m 19.825n 50m 19.975n 50m 20.025n 50m 20.175n 50m 20.225n 50m 20.375n 50m
+ 20.425n 50m 20.575n 50m 20.625n -50m 20.775n -50m 20.825n 50m 20.975n 50m 21.025n -50m
+ 21.175n -50m 21.225n -50m 21.375n -50m 21.425n -50m 21.575n -50m 21.625n -50m 21.775n -50m
+ 21.825n 50m 21.975n 50m 22.025n 50m 22.175n 50m 22.225n 50m 22.375n 50m 22.425n -50m 22.575n -50m
+ 22.625n -50m 22.775n -50m 22.825n -50m 22.975n -50m 23.025n 50m 23.175n 50m 23.225n -50m
+ 23.375n -50m 23.425n -50m 23.575n -50m 23.625n 50m 23.775n 50m 23.825n -50m 23.975n -50m
+ 24.025n -50m 24.175n -50m 24.225n 50m 24.375n 50m 24.425n 50m 24.575n 50m 24.625n -50m
+ 24.775n -50m 24.825n 50m 24.975n 50m 25.025n 50m 25.175n 50m 25.225n -50m 25.375n -50m 25.425n 50m
+ 25.575n 50m 25.625n -50m 25.775n -50m 25.825n 50m 25.975n 50m 26.025n 50m 26.175n 50m 26.225n -50m
+ 26.375n -50m 26.425n 50m 26.575n 50m 26.625n 50m 26.775n 50m 26.825n 50m 26.975n 50m 27.025n 50m
+ 27.175n 50m 27.225n -50m 27.375n -50m 27.425n 50m 27.575n 50m 27.625n 50m 27.775n 50m 27.825n -50m
+ 27.975n -50m 28.025n -50m 28.175n -50m 28.225n -50m 28.375n -50m 28.425n 50m 28.575n 50m
+ 28.625n 50m 28.775n 50m 28.825n -50m 28.975n -50m 29.025n 50m 29.175n 50m 29.225n -50m
+ 29.375n -50m 29.425n -50m 29.575n -50m 29.625n 50m 29.775n 50m 29.825n -50m 29.975n -50m
+ 30.025n 50m 30.175n 50m 30.225n 50m 30.375n 50m 30.425n 50m 30.575n 50m 30.625n -50m 30.775n -50m
+ 30.825n 50m 30.975n 50m 31.025n 50m 31.175n 50m 31.225n 50m 31.375n 50m 31.425n -50m 31.575n -50m
+ 31.625n -50m 31.775n -50m 31.825n 50m 31.975n 50m 32.025n 50m 32.175n 50m 32.225n -50m
+ 32.375n -50m 32.425n -50m 32.575n -50m 32.625n 50m 32.775n 50m 32.825n -50m 32.975n -50m
+ 33.025n 50m 33.175n 50m 33.225n -50m 33.375n -50m 33.425n 50m 33.575n 50m 33.625n -50m
+ 33.775n -50m 33.825n 50m 33.975n 50m 34.025n 50m 34.175n 50m 34.225n 50m 34.375n 50m 34.425n 50m
+ 34.575n 50m 34.625n 50m 34.775n 50m 34.825n 50m 34.975n 50m 35.025n 50m 35.175n 50m 35.225n -50m
+ 35.375n -50m 35.425n -50m 35.575n -50m 35.625n -50m 35.775n -50m 35.825n -50m 35.975n -50m
+ 36.025n -50m 36.175n -50m 36.225n -50m 36.375n -50m 36.425n 50m 36.575n 50m 36.625n -50m
+ 36.775n -50m 36.825n -50m 36.975n -50m 37.025n -50m 37.175n -50m 37.225n -50m 37.375n -50m
+ 37.425n -50m 37.575n -50m 37.625n 50m 37.775n 50m 37.825n 50m 37.975n 50m 38.025n -50m
+ 38.175n -50m 38.225n -50m 38.375n -50m 38.425n -50m 38.575n -50m 38.625n -50m )
Bp sp 0 V=vcm+v(dd)
Bn sn 0 V=vcm-v(dd)
Rp sp inp 250
Rn sn inn 250
Cp inp 0 22f
Cn inn 0 22f

* samplers
Xs0 ck0 inp inn q_d0 qb_d0 vsa 0 sa_latch
Xs90 ck90 inp inn q_e90 qb_e90 vsa 0 sa_latch
Xs180 ck180 inp inn q_d180 qb_d180 vsa 0 sa_latch
Xs270 ck270 inp inn q_e270 qb_e270 vsa 0 sa_latch

* demultiplexers (d ckr ck ckd4 q0..q3)
Xd0 q_d0 ck270 ck180 ckd4 d0q0 d0q1 d0q2 d0q3 vdm 0 tspc_demux4
Xd90 q_e90 ck270 ck180 ckd4 e90q0 e90q1 e90q2 e90q3 vdm 0 tspc_demux4
Xd180 q_d180 ck0 ck180 ckd4 d180q0 d180q1 d180q2 d180q3 vdm 0 tspc_demux4
Xd270 q_e270 ck90 ck180 ckd4 e270q0 e270q1 e270q2 e270q3 vdm 0 tspc_demux4
* each q: one logic input
Cl0 d0q0 0 2f
Cl1 d0q1 0 2f
Cl2 d0q2 0 2f
Cl3 d0q3 0 2f
Cl4 e90q0 0 2f
Cl5 e90q1 0 2f
Cl6 e90q2 0 2f
Cl7 e90q3 0 2f
Cl8 d180q0 0 2f
Cl9 d180q1 0 2f
Cl10 d180q2 0 2f
Cl11 d180q3 0 2f
Cl12 e270q0 0 2f
Cl13 e270q1 0 2f
Cl14 e270q2 0 2f
Cl15 e270q3 0 2f

* divider
Xdv ckdiv en ckd4 ckd4b clk_word vdv 0 clk_div
Cword clk_word 0 20f

.control
set num_threads=1
tran 2p 38.9n
let vh = v(vdd)[0]/2
let T = 0.8e-9
let toff = 0.5e-9
compose xpat values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0
let err = 0
let errs = 0
let bits = 0
let n = 1
let tlast = 0
let tstart = 12*T
while n le 14
  meas tran tl when v(ckd4)=$&vh rise=$&n
  if (tl gt tstart) and (tl gt tlast)
    let tlast = tl
    let tread = tl + 2*T
    if tread lt 38.8e-9
      let m = floor((tl - toff - T/2)/T)
      let k = 0
      while k lt 4
        let p = m - 4 + k
        meas tran v1 find v(d0q$&k) at=$&tread
        meas tran v2 find v(e90q$&k) at=$&tread
        meas tran v3 find v(d180q$&k) at=$&tread
        meas tran v4 find v(e270q$&k) at=$&tread
        if (v1 gt vh) ne (xpat[4*p] gt 0.5)
          let err = err + 1
        end
        if (v1 gt vh) ne (xpat[4*p+4] gt 0.5)
          let errs = errs + 1
        end
        if (v2 gt vh) ne (xpat[4*p+1] gt 0.5)
          let err = err + 1
        end
        if (v3 gt vh) ne (xpat[4*p+2] gt 0.5)
          let err = err + 1
        end
        if (v4 gt vh) ne (xpat[4*p+3] gt 0.5)
          let err = err + 1
        end
        let bits = bits + 4
        let k = k + 1
      end
    end
  end
  let n = n + 1
end
echo "errors = $&err"
echo "bits = $&bits"
* self-check of the comparison: D0's bits against the pattern one period late must mostly fail
echo "errors_d0_misaligned = $&errs"
* clock-to-output of each block, on edges from 12 periods on
let w = 0
let k = 0
while k lt 4
  let t1 = tstart + k*T - T/4
  meas tran tsa trig v(ck0) val=$&vh rise=1 td=$&t1 targ v(q_d0) val=$&vh cross=1 td=$&t1
  if tsa lt T/2
    let w = max(w, tsa)
  end
  let k = k + 1
end
let tcq_sa = w
let x = w*1e12
echo "t_cq_sa_ps = $&x"
let wr = 0
let ws = 0
let k = 0
while k lt 8
  let t1 = tstart + k*T
  meas tran tr trig v(ck270) val=$&vh rise=1 td=$&t1 targ v(xd0.r) val=$&vh cross=1 td=$&t1
  meas tran ts trig v(ck180) val=$&vh rise=1 td=$&t1 targ v(xd0.s1) val=$&vh cross=1 td=$&t1
  if tr lt T/2
    let wr = max(wr, tr)
  end
  if ts lt T/2
    let ws = max(ws, ts)
  end
  let k = k + 1
end
let x = wr*1e12
echo "t_cq_r_ps = $&x"
let x = ws*1e12
echo "t_cq_s_ps = $&x"
* output register: every D0 output that moves within a period of a load, over four loads
let wq = 0
let n = 1
while n le 4
  meas tran tl when v(ckd4)=$&vh rise=$&n td=$&tstart
  let k = 0
  while k lt 4
    meas tran tq trig v(ckd4) val=$&vh rise=$&n td=$&tstart targ v(d0q$&k) val=$&vh cross=1 td=$&tl
    if tq lt T
      let wq = max(wq, tq)
    end
    let k = k + 1
  end
  let n = n + 1
end
let x = wq*1e12
echo "t_cq_q_ps = $&x"
meas tran tl when v(ckd4)=$&vh rise=1 td=$&tstart
let tc = tl - T
meas tran tc0 when v(ckdiv)=$&vh rise=1 td=$&tc
let tdiv = tl - tc0
let x = tdiv*1e12
echo "t_div_ps = $&x"
* margins: E90 is sampled T/4 after ck0 and retimed on ck270, T/2 later; D0 is retimed 3T/4 after its
* sample, with its next change one period after the sample
let x = (T/2 - tcq_sa)*1e12
echo "m_retime_su_ps = $&x"
let x = (T/4 + tcq_sa)*1e12
echo "m_retime_h_ps = $&x"
* ckd4 rises tdiv after a ck0 edge; s1 changes ws after each ck180 edge, T/2 before and after it
let x = (T/2 + tdiv - ws)*1e12
echo "m_load_su_ps = $&x"
let x = (T/2 + ws - tdiv)*1e12
echo "m_load_h_ps = $&x"
let t2 = tstart + 4*T*3
meas tran isa avg i(Vsa) from=$&tstart to=$&t2
meas tran idm avg i(Vdm) from=$&tstart to=$&t2
meas tran idv avg i(Vdv) from=$&tstart to=$&t2
let x = isa*v(vdd)[0]*1e6
echo "p_sa_uw = $&x"
let x = idm*v(vdd)[0]*1e6
echo "p_demux_uw = $&x"
let x = idv*v(vdd)[0]*1e6
echo "p_div_uw = $&x"
.endc
.end
