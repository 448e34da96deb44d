dac_reg bench: the DCO code's retiming register, setup time, clock-to-output, and en's transparency
* Clock ck: ckd4 at 156.25 MHz (625 MHz / 4), 80 ps edges (clk_div's at the lane's loads), rising at
*   3.2 ns + k 6.4 ns. en (en_dco): low until 2 ns (transparent: the outputs must follow D), then high.
* D: bit fi9 changes 0 -> 1 at 1.0 ns (en low: q must follow at once), then 1 -> 0 at tsu before the
*   rising edge at 9.6 ns; bi0 rises at tsu before that edge; the other inputs are static. Ideal
*   sources through 1 kohm with 100 ps edges stand in for rx_logic's output buffers.
* Loads: each output 40 fF (100 um of wire and idac10's bit input, or dco_core's band switch); wires inside the cell.
* Figures (tsu swept by alterparam, 400 ps down to -40 ps): t_cq9_ps (c9 falling) and t_cqb_ps (band0 rising),
*   each output's 50 % crossing after the clock's; follow_ps,
*   c9's crossing after fi9's while en is low; setup = the least tsu whose t_cq stays within 10 % of
*   its value at tsu = 400 ps (read off the printed sweep).
.param tsu=400p
Vck ck 0 PULSE(0 {vdd} {3.2n-40p} 80p 80p {3.2n-80p} 6.4n)
Ven en_s 0 PWL(0 0 1.95n 0 2.05n {vdd})
Ren en_s en 1k
Vfi9 fi9_s 0 PWL(0 0 0.95n 0 1.05n {vdd} {9.6n-tsu-50p} {vdd} {9.6n-tsu+50p} 0)
Rfi9 fi9_s fi9 1k
Vbi0 bi0_s 0 PWL(0 0 {9.6n-tsu-50p} 0 {9.6n-tsu+50p} {vdd})
Rbi0 bi0_s bi0 1k
Vlo lo 0 0
Xr en ck lo lo lo lo lo lo lo lo lo fi9 bi0 lo c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 band0 band1 vdd 0 dac_reg
Vdd vdd 0 {vdd}
Cl9 c9 0 40f
Clb band0 0 40f
Cl0 c0 0 40f
.control
set num_threads=1
foreach t 400p 200p 120p 90p 70p 50p 30p 10p 0p -20p -40p
  alterparam tsu=$t
  reset
  tran 2p 12n
  let vh = v(vdd)[0]/2
  meas tran follow_ps trig v(fi9) val=$&vh rise=1 targ v(c9) val=$&vh rise=1
  meas tran t_cq9_ps trig v(ck) val=$&vh rise=2 targ v(c9) val=$&vh fall=1
  meas tran t_cqb_ps trig v(ck) val=$&vh rise=2 targ v(band0) val=$&vh rise=1
  meas tran c0_max max v(c0)
  echo "tsu = $t"
  print follow_ps t_cq9_ps t_cqb_ps
end
.endc
.end
