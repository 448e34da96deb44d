tspc_demux4 hold bench: one demultiplexer at the slowest clock, 400 MHz (ckd4 100 MHz, 10 ns words)
* Run at ss (125 C, the worst leakage) to show that every dynamic TSPC node holds through its half
*   period and the static output register holds q0..q3 for the whole word.
* Clocks: ideal, 50 ps edges; ck0/ck180/ck270 at 400 MHz (50 % points at 0.5 ns + phase);
*   ckr = ck270 and ck = ck180 (the D0 demultiplexer); ckd4 at 100 MHz rises 300 ps after ck0 (clk_div's
*   delay) every fourth period. d: ideal 50 ps edges, changing T/4 after each ck0 edge as a sampler's q
*   does, with the bits x[p] of PRBS7 from seed 0x33 (xpat below).
* Loads: each q one logic input (2 fF); the cell carries its wire.
* Figures: errors, bits (q3 = x[m-1] ... q0 = x[m-4] at each load after 12 periods, m the last ck180
*   edge, read just before the next load, i.e. after 9.9 ns of hold); droop_mv (largest move of any q
*   away from its rail over 1 to 9.9 ns after each load; the load's own transition takes up to 0.45 ns
*   at ss); power_uw (the demultiplexer at 400 MHz).
Vdd vdd 0 {vdd}
Vdm vdd vdm 0
Vck0 ck0 0 PULSE(0 {vdd} 0.475n 50p 50p 1.2n 2.5n)
Vck180 ck180 0 PULSE(0 {vdd} 1.725n 50p 50p 1.2n 2.5n)
Vck270 ck270 0 PULSE(0 {vdd} 2.35n 50p 50p 1.2n 2.5n)
Vckd4 ckd4 0 PULSE(0 {vdd} 0.775n 50p 50p 4.95n 10.0n)
Vd d 0 PWL(
+ 0n {vdd} 3.6n {vdd} 3.65n {0} 6.1n {0} 6.15n {vdd} 8.6n {vdd} 8.65n {0} 11.1n {0} 11.15n {vdd}
+ 13.6n {vdd} 13.65n {0} 16.1n {0} 16.15n {0} 18.6n {0} 18.65n {vdd} 21.1n {vdd} 21.15n {vdd}
+ 23.6n {vdd} 23.65n {vdd} 26.1n {vdd} 26.15n {vdd} 28.6n {vdd} 28.65n {vdd} 31.1n {vdd} 31.15n {0}
+ 33.6n {0} 33.65n {vdd} 36.1n {vdd} 36.15n {0} 38.6n {0} 38.65n {0} 41.1n {0} 41.15n {0} 43.6n {0}
+ 43.65n {0} 46.1n {0} 46.15n {vdd} 48.6n {vdd} 48.65n {vdd} 51.1n {vdd} 51.15n {vdd} 53.6n {vdd}
+ 53.65n {0} 56.1n {0} 56.15n {0} 58.6n {0} 58.65n {0} 61.1n {0} 61.15n {vdd} 63.6n {vdd} 63.65n {0}
+ 66.1n {0} 66.15n {0} 68.6n {0} 68.65n {vdd} 71.1n {vdd} 71.15n {0} 73.6n {0} 73.65n {0} 76.1n {0}
+ 76.15n {vdd} 78.6n {vdd} 78.65n {vdd} 81.1n {vdd} 81.15n {0} 83.6n {0} 83.65n {vdd} 86.1n {vdd}
+ 86.15n {vdd} 88.6n {vdd} 88.65n {0} 91.1n {0} 91.15n {vdd} 93.6n {vdd} 93.65n {0} 96.1n {0}
+ 96.15n {vdd} 98.6n {vdd} 98.65n {vdd} 101.1n {vdd} 101.15n {0} 103.6n {0} 103.65n {vdd}
+ 106.1n {vdd} 106.15n {vdd} 108.6n {vdd} 108.65n {vdd} )
Xd d ck270 ck180 ckd4 q0 q1 q2 q3 vdm 0 tspc_demux4
Cl0 q0 0 2f
Cl1 q1 0 2f
Cl2 q2 0 2f
Cl3 q3 0 2f

.control
set num_threads=1
tran 5p 110.5n
let vh = v(vdd)[0]/2
let vv = v(vdd)[0]
let T = 2.5e-9
let toff = 0.5e-9
compose xpat values 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1
let err = 0
let bits = 0
let droop = 0
let n = 1
while n le 12
  let tl = toff + 0.3e-9 + (n-1)*4*T
  if tl gt 12*T
    let tread = tl + 4*T - 0.1e-9
    if tread lt 110.5e-9
      let m = floor((tl - toff - T/2)/T)
      let t1 = tl + 1e-9
      let k = 0
      while k lt 4
        let p = m - 4 + k
        meas tran v1 find v(q$&k) at=$&tread
        meas tran qmax max v(q$&k) from=$&t1 to=$&tread
        meas tran qmin min v(q$&k) from=$&t1 to=$&tread
        if (v1 gt vh) ne (xpat[p] gt 0.5)
          let err = err + 1
        end
        if v1 gt vh
          let droop = max(droop, vv - qmin)
        else
          let droop = max(droop, qmax)
        end
        let bits = bits + 1
        let k = k + 1
      end
    end
  end
  let n = n + 1
end
echo "errors = $&err"
echo "bits = $&bits"
let x = droop*1e3
echo "droop_mv = $&x"
let t1 = 12*T
let t2 = 40*T
meas tran idm avg i(Vdm) from=$&t1 to=$&t2
let x = idm*vv*1e6
echo "power_uw = $&x"
.endc
.end
