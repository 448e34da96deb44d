clk_div bench: hold under en low, then division, duty, delay and skew at 310 MHz, 400 MHz, 625 MHz and 1.25 GHz
* Clock: bench sources with 150 ps edges (20 to 80 %) through the last two stages of dco_core's ckdiv
*   buffer (n 1.5/p 3, n 2/p 4) and its 30 um of wire into ckdiv; en (a bench source, 50 ps edge) is
*   low for the first 10 ns while the clock runs, then high (en released at every phase of ckdiv:
*   div_en_release.py). 310 MHz is the DCO's bottom (ss, -40 C: run there), 1.25 GHz its top (ff,
*   -40 C: run there).
* Loads: ckd4 into four demultiplexer ckd4 pins (each the demux's local inverter, W 0.64/1.26);
*   clk_word into 20 fF of logic input; the cell carries its own wire loads.
* Figures, for each input f = 310, 400, 625, 1250 MHz (suffix _310, _400, _625, _1250):
*   held_<f> (1 if ckd4 < 0.1 vdd, ckd4b > 0.9 vdd and clk_word < 0.1 vdd through 1 to 10 ns),
*   fd4_mhz_<f> and fword_mhz_<f> (output frequencies), duty4_pct_<f> and dutyw_pct_<f> (high time
*   over period, at vdd/2), tdiv_ps_<f> (ckdiv rising at the pin to ckd4 rising, 50 % to 50 %),
*   skew_ps_<f> (ckd4 rising to ckd4b falling), tword_ps_<f> (ckd4 falling to the clk_word edge),
*   power_uw_625 (clk_div supply at 625 MHz, driver excluded).
Vdd vdd 0 {vdd}
Ven en 0 PWL(0 0 10n 0 10.05n {vdd})

.subckt clkdrv in out vdd vss
XN1 m in vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
XP1 m in vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
XN2 out m vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XP2 out m vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
Cw out vss 5f
.ends clkdrv

* one demultiplexer's ckd4 pin: its local clock inverter
.subckt d4pin in vdd vss
XN out in vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=1
XP out in vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=1
Cnext out 0 10f
.ends d4pin

Vc1 c1 0 PULSE(0 {vdd} 1.125n 250p 250p 1.0n 2.5n)
Xdr1 c1 ckdiv1 vdd 0 clkdrv
Xdv1 ckdiv1 en ckd4_1 ckd4b_1 word1 vdd 0 clk_div
Xl1a ckd4_1 vdd 0 d4pin
Xl1b ckd4_1 vdd 0 d4pin
Xl1c ckd4_1 vdd 0 d4pin
Xl1d ckd4_1 vdd 0 d4pin
Cw1 word1 0 20f

Vc2 c2 0 PULSE(0 {vdd} 0.7n 250p 250p 0.55n 1.6n)
Xdr2 c2 ckdiv2 vdd 0 clkdrv
Vsup2 vdd vdd2 0
Xdv2 ckdiv2 en ckd4_2 ckd4b_2 word2 vdd2 0 clk_div
Xl2a ckd4_2 vdd 0 d4pin
Xl2b ckd4_2 vdd 0 d4pin
Xl2c ckd4_2 vdd 0 d4pin
Xl2d ckd4_2 vdd 0 d4pin
Cw2 word2 0 20f

Vc3 c3 0 PULSE(0 {vdd} 0.3n 250p 250p 0.15n 0.8n)
Xdr3 c3 ckdiv3 vdd 0 clkdrv
Xdv3 ckdiv3 en ckd4_3 ckd4b_3 word3 vdd 0 clk_div
Xl3a ckd4_3 vdd 0 d4pin
Xl3b ckd4_3 vdd 0 d4pin
Xl3c ckd4_3 vdd 0 d4pin
Xl3d ckd4_3 vdd 0 d4pin
Cw3 word3 0 20f

Vc4 c4 0 PULSE(0 {vdd} 1.5n 250p 250p 1.363n 3.2258n)
Xdr4 c4 ckdiv4 vdd 0 clkdrv
Xdv4 ckdiv4 en ckd4_4 ckd4b_4 word4 vdd 0 clk_div
Xl4a ckd4_4 vdd 0 d4pin
Xl4b ckd4_4 vdd 0 d4pin
Xl4c ckd4_4 vdd 0 d4pin
Xl4d ckd4_4 vdd 0 d4pin
Cw4 word4 0 20f

.control
set num_threads=1
tran 2p 80n
let vh = v(vdd)[0]/2
let vv = v(vdd)[0]
foreach i 1 2 3 4
  if $i = 1
    let per = 2.5e-9
    set f = 400
  end
  if $i = 2
    let per = 1.6e-9
    set f = 625
  end
  if $i = 3
    let per = 0.8e-9
    set f = 1250
  end
  if $i = 4
    let per = 3.2258e-9
    set f = 310
  end
  meas tran m4 max v(ckd4_$i) from=1n to=10n
  meas tran mb min v(ckd4b_$i) from=1n to=10n
  meas tran mw max v(word$i) from=1n to=10n
  let held = (m4 lt 0.1*vv) and (mb gt 0.9*vv) and (mw lt 0.1*vv)
  echo "held_$f = $&held"
  * from 22 ns on: the first ckd4 rise there, its period and high time
  meas tran tr1 when v(ckd4_$i)=$&vh rise=1 td=22n
  meas tran tr2 when v(ckd4_$i)=$&vh rise=2 td=22n
  meas tran tf1 when v(ckd4_$i)=$&vh fall=1 td=$&tr1
  let x = 1e-6/(tr2-tr1)
  echo "fd4_mhz_$f = $&x"
  let x = 100*(tf1-tr1)/(tr2-tr1)
  echo "duty4_pct_$f = $&x"
  meas tran wr1 when v(word$i)=$&vh rise=1 td=22n
  meas tran wr2 when v(word$i)=$&vh rise=2 td=22n
  meas tran wf1 when v(word$i)=$&vh fall=1 td=$&wr1
  let x = 1e-6/(wr2-wr1)
  echo "fword_mhz_$f = $&x"
  let x = 100*(wf1-wr1)/(wr2-wr1)
  echo "dutyw_pct_$f = $&x"
  * ckdiv edge before tr1: the last rising crossing of ckdiv within one period before it
  let tq = tr1 - per
  meas tran tc when v(ckdiv$i)=$&vh rise=1 td=$&tq
  let x = (tr1-tc)*1e12
  echo "tdiv_ps_$f = $&x"
  meas tran tbf when v(ckd4b_$i)=$&vh fall=1 td=$&tq
  let x = (tbf-tr1)*1e12
  echo "skew_ps_$f = $&x"
  * clk_word edge after a ckd4 fall: the nearest word crossing after tf1 - 50 ps
  let tq = tf1 - 50e-12
  meas tran tw when v(word$i)=$&vh cross=1 td=$&tq
  let x = (tw-tf1)*1e12
  echo "tword_ps_$f = $&x"
end
meas tran isup avg i(Vsup2) from=22n to=54n
let x = isup*v(vdd)[0]*1e6
echo "power_uw_625 = $&x"
.endc
.end
