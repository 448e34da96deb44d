clk_div start: en held high through the operating point (as in the lane), ckdiv static, then running
* Two copies: ckdiv's bench source low through the operating point (copy 1) or high (copy 2), then
*   625 MHz with 150 ps edges (20 to 80 %) from 2 ns, through the last two stages of dco_core's ckdiv
*   buffer (n 1.5/p 3, n 2/p 4) and its 30 um of wire. en is vdd from the start. Loads: ckd4 four
*   demultiplexer pins, clk_word 20 fF.
* Figures: started_1, started_2 (1 if ckd4 made at least 8 edges and clk_word at least 4 by 30 ns),
*   first_ns_1, first_ns_2 (first ckd4 rise after the clock starts).
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

.subckt clkdrv in out vdd vss
XN1 m in vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
XP1 m in vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
XN2 out m vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XP2 out m vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
Cw out vss 5f
.ends clkdrv

.subckt d4pin in vdd vss
XN out in vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=1
XP out in vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=1
Cnext out 0 10f
.ends d4pin

Vc1 c1 0 PULSE(0 {vdd} 2n 250p 250p 0.55n 1.6n)
Xdr1 c1 ckdiv1 vdd 0 clkdrv
Xdv1 ckdiv1 en ckd4_1 ckd4b_1 word1 vdd 0 clk_div
Xl1a ckd4_1 vdd 0 d4pin
Xl1b ckd4_1 vdd 0 d4pin
Xl1c ckd4_1 vdd 0 d4pin
Xl1d ckd4_1 vdd 0 d4pin
Cw1 word1 0 20f

Vc2 c2 0 PULSE({vdd} 0 2n 250p 250p 0.55n 1.6n)
Xdr2 c2 ckdiv2 vdd 0 clkdrv
Xdv2 ckdiv2 en ckd4_2 ckd4b_2 word2 vdd 0 clk_div
Xl2a ckd4_2 vdd 0 d4pin
Xl2b ckd4_2 vdd 0 d4pin
Xl2c ckd4_2 vdd 0 d4pin
Xl2d ckd4_2 vdd 0 d4pin
Cw2 word2 0 20f

.control
set num_threads=1
tran 5p 30n
let vh = v(vdd)[0]/2
foreach i 1 2
  let n4 = 0
  let nw = 0
  meas tran c4 when v(ckd4_$i)=$&vh cross=8
  meas tran cw when v(word$i)=$&vh cross=4
  meas tran f4 when v(ckd4_$i)=$&vh rise=1 td=2n
  let ok = (c4 gt 2e-9) and (cw gt 2e-9)
  echo "started_$i = $&ok"
  let x = f4*1e9
  echo "first_ns_$i = $&x"
end
.endc
.end
