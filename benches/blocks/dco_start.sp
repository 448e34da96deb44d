* dco_start: the ring must start with no kick from outside, in two ways, at band 0 code 0 (the
* lowest current, where a stuck state is likeliest):
*  1. from the operating point with every enable already high (the ring's balanced DC point);
*  2. from 0 V on every node (uic) with vdd and the enables stepped up in 1 ns together, so
*     bias_gen's start-up, the DAC reference and the ring all start from nothing.
* Each prints the time of ck0's 5th rising edge and f over the next 8 periods.
.param v0={vdd}
Vdd vdd 0 PWL(0 {v0} 1n {vdd})
Ven en 0 PWL(0 {v0} 1n {vdd})
Vz z 0 0
Xbias en nbias_ctle iref_dco iref_dac vdd 0 bias_gen
Xdac z z z z z z z z z z iref_dac ifine vdd 0 idac10
Xdco en z z ifine iref_dco ck0 ck90 ck180 ck270 ckdiv vdd 0 dco_core
Cl0 ck0 0 40f
Cl90 ck90 0 40f
Cl180 ck180 0 110f
Cl270 ck270 0 45f
Cldiv ckdiv 0 15f
Vctle ctle_tail 0 1.0
XNctle ctle_tail nbias_ctle 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=80
.control
set num_threads=1
* 1. from the operating point (v0 = vdd: supplies and enables high through the .op)
tran 5p 100n 0
meas tran t5 when v(ck0)=0.9 rise=5
meas tran t13 when v(ck0)=0.9 rise=13
let start_op_ns = t5*1e9
let f_op_mhz = 8/(t13-t5)/1e6
echo "start_op_ns = $&start_op_ns"
echo "f_op_mhz = $&f_op_mhz"
destroy all
* 2. from 0 V on every node, supplies and enables ramped in 1 ns
alterparam v0=0
reset
tran 5p 300n 0 uic
meas tran t5 when v(ck0)=0.9 rise=5
meas tran t13 when v(ck0)=0.9 rise=13
meas tran tl when v(ck0)=0.9 rise=2 from=250n
meas tran tl2 when v(ck0)=0.9 rise=10 from=250n
let start_uic_ns = t5*1e9
let f_uic_mhz = 8/(tl2-tl)/1e6
echo "start_uic_ns = $&start_uic_ns"
echo "f_uic_end_mhz = $&f_uic_mhz"
.endc
.end
