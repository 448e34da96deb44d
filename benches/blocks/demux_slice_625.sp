slice bench at 625 MHz: four samplers, four tspc_demux4, clk_div; sent bits against q0..q3
* Four sa_latch on ck0/ck90/ck180/ck270 (ideal sources, 50 ps edges, a stand-in for dco_core),
*   each q into a tspc_demux4 wired per doc/interfaces.md (D0 and E90 retimed on ck270, D180 on ck0,
*   E270 on ck90, all shifted on ck180), clk_div from its own 0 degree source with en rising at
*   4.8 ns, its ckd4 into the four demultiplexers and clk_word into 20 fF of logic.
* Input: a differential source, +/-50 mV per side around 1.3 V (100 mV differential),
*   250 ohm per side (ctle_stage 2's load) and 22 fF of wire per pin (150 um), 50 ps edges. It is
*   built of quarter-period slots, each centred on one sampler's edge, so every sampler sits
*   mid-slot and sees a known value: slot 4p is d of bit 2p (D0), 4p+1 the edge value after it (E90),
*   4p+2 bit 2p+1 (D180), 4p+3 the edge after that (E270). The data slots change on the
*   1.25 Gb/s grid; the edge slots carry independent known values, so e_in is tested too.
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
.param vcm=1.3 per=1.6n

Vdd vdd 0 {vdd}
Vsa vdd vsa 0
Vdm vdd vdm 0
Vdv vdd vdv 0
Ven en 0 PWL(0 0 4.8n 0 4.85n {vdd})

* phase clocks (50 % points at 0.5 ns + phase + p*1.6 ns)
Vck0 ck0 0 PULSE(0 {vdd} 0.475n 50p 50p 0.75n 1.6n)
Vck90 ck90 0 PULSE(0 {vdd} 0.875n 50p 50p 0.75n 1.6n)
Vck180 ck180 0 PULSE(0 {vdd} 1.275n 50p 50p 0.75n 1.6n)
Vck270 ck270 0 PULSE(0 {vdd} 1.675n 50p 50p 0.75n 1.6n)
Vckd ckdiv 0 PULSE(0 {vdd} 0.475n 50p 50p 0.75n 1.6n)

* data source
Vdd_in dd 0 PWL(
+ 0n 50m 0.675n 50m 0.725n 50m 1.075n 50m 1.125n -50m 1.475n -50m 1.525n 50m 1.875n 50m 1.925n 50m
+ 2.275n 50m 2.325n 50m 2.675n 50m 2.725n 50m 3.075n 50m 3.125n -50m 3.475n -50m 3.525n 50m
+ 3.875n 50m 3.925n 50m 4.275n 50m 4.325n -50m 4.675n -50m 4.725n -50m 5.075n -50m 5.125n -50m
+ 5.475n -50m 5.525n 50m 5.875n 50m 5.925n 50m 6.275n 50m 6.325n -50m 6.675n -50m 6.725n 50m
+ 7.075n 50m 7.125n -50m 7.475n -50m 7.525n -50m 7.875n -50m 7.925n 50m 8.275n 50m 8.325n -50m
+ 8.675n -50m 8.725n 50m 9.075n 50m 9.125n 50m 9.475n 50m 9.525n 50m 9.875n 50m 9.925n -50m
+ 10.275n -50m 10.325n 50m 10.675n 50m 10.725n 50m 11.075n 50m 11.125n 50m 11.475n 50m 11.525n -50m
+ 11.875n -50m 11.925n -50m 12.275n -50m 12.325n 50m 12.675n 50m 12.725n 50m 13.075n 50m
+ 13.125n -50m 13.475n -50m 13.525n -50m 13.875n -50m 13.925n 50m 14.275n 50m 14.325n -50m
+ 14.675n -50m 14.725n 50m 15.075n 50m 15.125n -50m 15.475n -50m 15.525n 50m 15.875n 50m
+ 15.925n -50m 16.275n -50m 16.325n 50m 16.675n 50m 16.725n 50m 17.075n 50m 17.125n 50m 17.475n 50m
+ 17.525n 50m 17.875n 50m 17.925n 50m 18.275n 50m 18.325n 50m 18.675n 50m 18.725n 50m 19.075n 50m
+ 19.125n -50m 19.475n -50m 19.525n -50m 19.875n -50m 19.925n -50m 20.275n -50m 20.325n -50m
+ 20.675n -50m 20.725n -50m 21.075n -50m 21.125n -50m 21.475n -50m 21.525n 50m 21.875n 50m
+ 21.925n -50m 22.275n -50m 22.325n -50m 22.675n -50m 22.725n -50m 23.075n -50m 23.125n -50m
+ 23.475n -50m 23.525n -50m 23.875n -50m 23.925n 50m 24.275n 50m 24.325n 50m 24.675n 50m
+ 24.725n -50m 25.075n -50m 25.125n -50m 25.475n -50m 25.525n -50m 25.875n -50m 25.925n -50m
+ 26.275n -50m 26.325n 50m 26.675n 50m 26.725n -50m 27.075n -50m 27.125n 50m 27.475n 50m
+ 27.525n -50m 27.875n -50m 27.925n -50m 28.275n -50m 28.325n -50m 28.675n -50m 28.725n 50m
+ 29.075n 50m 29.125n 50m 29.475n 50m 29.525n 50m 29.875n 50m 29.925n 50m 30.275n 50m 30.325n -50m
+ 30.675n -50m 30.725n -50m 31.075n -50m 31.125n 50m 31.475n 50m 31.525n -50m 31.875n -50m
+ 31.925n -50m 32.275n -50m 32.325n -50m 32.675n -50m 32.725n 50m 33.075n 50m 33.125n -50m
+ 33.475n -50m 33.525n 50m 33.875n 50m 33.925n 50m 34.275n 50m 34.325n -50m 34.675n -50m
+ 34.725n -50m 35.075n -50m 35.125n 50m 35.475n 50m 35.525n 50m 35.875n 50m 35.925n 50m 36.275n 50m
+ 36.325n -50m 36.675n -50m 36.725n 50m 37.075n 50m 37.125n -50m 37.475n -50m 37.525n 50m
+ 37.875n 50m 37.925n -50m 38.275n -50m 38.325n -50m 38.675n -50m 38.725n 50m 39.075n 50m
+ 39.125n 50m 39.475n 50m 39.525n 50m 39.875n 50m 39.925n 50m 40.275n 50m 40.325n 50m 40.675n 50m
+ 40.725n -50m 41.075n -50m 41.125n 50m 41.475n 50m 41.525n -50m 41.875n -50m 41.925n -50m
+ 42.275n -50m 42.325n -50m 42.675n -50m 42.725n -50m 43.075n -50m 43.125n 50m 43.475n 50m
+ 43.525n 50m 43.875n 50m 43.925n 50m 44.275n 50m 44.325n -50m 44.675n -50m 44.725n -50m
+ 45.075n -50m 45.125n -50m 45.475n -50m 45.525n 50m 45.875n 50m 45.925n -50m 46.275n -50m
+ 46.325n -50m 46.675n -50m 46.725n 50m 47.075n 50m 47.125n -50m 47.475n -50m 47.525n -50m
+ 47.875n -50m 47.925n 50m 48.275n 50m 48.325n 50m 48.675n 50m 48.725n -50m 49.075n -50m 49.125n 50m
+ 49.475n 50m 49.525n 50m 49.875n 50m 49.925n -50m 50.275n -50m 50.325n 50m 50.675n 50m 50.725n -50m
+ 51.075n -50m 51.125n 50m 51.475n 50m 51.525n 50m 51.875n 50m 51.925n -50m 52.275n -50m 52.325n 50m
+ 52.675n 50m 52.725n 50m 53.075n 50m 53.125n 50m 53.475n 50m 53.525n 50m 53.875n 50m 53.925n -50m
+ 54.275n -50m 54.325n 50m 54.675n 50m 54.725n 50m 55.075n 50m 55.125n -50m 55.475n -50m
+ 55.525n -50m 55.875n -50m 55.925n -50m 56.275n -50m 56.325n 50m 56.675n 50m 56.725n 50m
+ 57.075n 50m 57.125n -50m 57.475n -50m 57.525n 50m 57.875n 50m 57.925n -50m 58.275n -50m
+ 58.325n -50m 58.675n -50m 58.725n 50m 59.075n 50m 59.125n -50m 59.475n -50m 59.525n 50m
+ 59.875n 50m 59.925n 50m 60.275n 50m 60.325n 50m 60.675n 50m 60.725n -50m 61.075n -50m 61.125n 50m
+ 61.475n 50m 61.525n 50m 61.875n 50m 61.925n 50m 62.275n 50m 62.325n -50m 62.675n -50m 62.725n -50m
+ 63.075n -50m 63.125n 50m 63.475n 50m 63.525n 50m 63.875n 50m 63.925n -50m 64.275n -50m
+ 64.325n -50m 64.675n -50m 64.725n 50m 65.075n 50m 65.125n -50m 65.475n -50m 65.525n 50m
+ 65.875n 50m 65.925n -50m 66.275n -50m 66.325n 50m 66.675n 50m 66.725n -50m 67.075n -50m
+ 67.125n 50m 67.475n 50m 67.525n 50m 67.875n 50m 67.925n 50m 68.275n 50m 68.325n 50m 68.675n 50m
+ 68.725n 50m 69.075n 50m 69.125n 50m 69.475n 50m 69.525n 50m 69.875n 50m 69.925n -50m 70.275n -50m
+ 70.325n -50m 70.675n -50m 70.725n -50m 71.075n -50m 71.125n -50m 71.475n -50m 71.525n -50m
+ 71.875n -50m 71.925n -50m 72.275n -50m 72.325n 50m 72.675n 50m 72.725n -50m 73.075n -50m
+ 73.125n -50m 73.475n -50m 73.525n -50m 73.875n -50m 73.925n -50m 74.275n -50m 74.325n -50m
+ 74.675n -50m 74.725n 50m 75.075n 50m 75.125n 50m 75.475n 50m 75.525n -50m 75.875n -50m
+ 75.925n -50m 76.275n -50m 76.325n -50m 76.675n -50m 76.725n -50m )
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
tran 2p 77.3n
let vh = v(vdd)[0]/2
let T = 1.6e-9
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
    if tread lt 77.2e-9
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
