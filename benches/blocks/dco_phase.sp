* dco_phase: quadrature skew, duty and ckdiv delay of dco_core at one code, with the lane's loads
* Stimulus as dco_range.sp (bias_gen on from the operating point, dco_core en at 0.5 ns); band and
* code are params (default: the tt code nearest 625 MHz). Skew of each phase = its rising edge
* minus ck0's rising edge minus its ideal share of the period; duty at vdd/2; all over 4 periods
* from the 10th rising edge of ck0.
.param band=1 code=384
Vddb vddb 0 {vdd}
Vddd vddd 0 {vdd}
Ven_b en_b 0 {vdd}
Ven_d en_d 0 PWL(0 0 0.5n 0 0.6n {vdd})
Vb0 band0 0 {vdd*(band-2*floor(band/2))}
Vb1 band1 0 {vdd*floor(band/2)}
Vc0 c0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vc5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vc6 c6 0 {vdd*(floor(code/64)-2*floor(code/128))}
Vc7 c7 0 {vdd*(floor(code/128)-2*floor(code/256))}
Vc8 c8 0 {vdd*(floor(code/256)-2*floor(code/512))}
Vc9 c9 0 {vdd*floor(code/512)}
Xbias en_b nbias_ctle iref_dco iref_dac vddb 0 bias_gen
Xdac c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 iref_dac ifine vddb 0 idac10
Xdco en_d band0 band1 ifine iref_dco ck0 ck90 ck180 ck270 ckdiv vddd 0 dco_core
* next stages (estimates): samplers <= 20 fF, retime clocks ~5 fF, shift clocks ~15 fF, wire
Cl0 ck0 0 40f
Cl90 ck90 0 40f
Cl180 ck180 0 110f
Cl270 ck270 0 45f
Cldiv ckdiv 0 15f
.control
set num_threads=1
tran 2p 40n 0
meas tran r0 when v(ck0)=0.9 rise=10
meas tran r0b when v(ck0)=0.9 rise=14
let per = (r0b-r0)/4
let hp = r0 - per/2
meas tran f0 when v(ck0)=0.9 fall=1 from=r0
meas tran r90 when v(ck90)=0.9 rise=1 from=r0
meas tran f90 when v(ck90)=0.9 fall=1 from=r90
meas tran r180 when v(ck180)=0.9 rise=1 from=r0
meas tran f180 when v(ck180)=0.9 fall=1 from=r180
meas tran r270 when v(ck270)=0.9 rise=1 from=r0
meas tran f270 when v(ck270)=0.9 fall=1 from=r270
meas tran rdiv when v(ckdiv)=0.9 rise=1 from=hp
meas tran idco avg i(Vddd) from=r0 to=r0b
let f_mhz = 1e-6/per
let skew90_ps = (r90 - r0 - per/4)*1e12
let skew180_ps = (r180 - r0 - per/2)*1e12
let skew270_ps = (r270 - r0 - 3*per/4)*1e12
let duty0_pct = (f0 - r0)/per*100
let duty90_pct = (f90 - r90)/per*100
let duty180_pct = (f180 - r180)/per*100
let duty270_pct = (f270 - r270)/per*100
let ckdiv_after_ck0_ps = (rdiv - r0)*1e12
let idd_dco_ma = -idco*1e3
echo "f_mhz = $&f_mhz"
echo "skew90_ps = $&skew90_ps"
echo "skew180_ps = $&skew180_ps"
echo "skew270_ps = $&skew270_ps"
echo "duty0_pct = $&duty0_pct"
echo "duty90_pct = $&duty90_pct"
echo "duty180_pct = $&duty180_pct"
echo "duty270_pct = $&duty270_pct"
echo "ckdiv_after_ck0_ps = $&ckdiv_after_ck0_ps"
echo "idd_dco_ma = $&idd_dco_ma"
.endc
.end
