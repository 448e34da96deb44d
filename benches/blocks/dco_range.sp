* dco_range: dco_core + idac10 + bias_gen with the lane's clock loads; f at bands 0..3 x codes
* 0, 512, 1023, and the supply currents of each block at each point
* Stimulus: band and code as static CMOS levels; bias_gen on from the operating point, dco_core's
* en rising at 0.5 ns with a 100 ps edge (the ring starts from its reset state). f from ck0's
* rising edges 6 to 14 (8 periods) of a 50 ns run (enough down to ~300 MHz). idd_dco is dco_core's whole supply (summing
* diode, rails, ring, buffers); i_dac is the DAC's sink; i_bias_own is bias_gen's supply less the
* two reference currents it hands out (the CTLE diode's 100 uA is its own).
.param band=0 code=0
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
Xbias en_b nbias_ctle bo_dco bo_dac vddb 0 bias_gen
Vmido bo_dco iref_dco 0
Vmida bo_dac iref_dac 0
Xdac c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 iref_dac iout vddb 0 idac10
Vmdac ifine iout 0
Xdco en_d band0 band1 ifine iref_dco ck0 ck90 ck180 ck270 ckdiv vddd 0 dco_core
* next stages (estimates): samplers <= 20 fF, retime clocks ~5 fF, shift clocks ~15 fF, wire
Cl0 ck0 0 40f
Cl90 ck90 0 40f
Cl180 ck180 0 110f
Cl270 ck270 0 45f
Cldiv ckdiv 0 15f
* the two CTLE stages' tails (2 x 40 units) on nbias_ctle, as in the lane, fed apart from bias_gen's vdd
Vctle ctle_tail 0 1.0
XNctle ctle_tail nbias_ctle 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=80
.control
set num_threads=1
foreach b 0 1 2 3
  foreach c 0 512 1023
    alterparam band=$b
    alterparam code=$c
    reset
    tran 5p 50n 0
    meas tran t1 when v(ck0)=0.9 rise=6
    meas tran t2 when v(ck0)=0.9 rise=14
    let f = 8/(t2-t1)/1e6
    meas tran idco avg i(Vddd) from=t1 to=t2
    meas tran idac avg i(Vmdac) from=t1 to=t2
    meas tran ibias avg i(Vddb) from=t1 to=t2
    meas tran iout_dco avg i(Vmido) from=t1 to=t2
    meas tran iout_dac avg i(Vmida) from=t1 to=t2
    let ima = -idco*1e3
    let iua = idac*1e6
    let iown = (-ibias - iout_dco - iout_dac)*1e6
    echo "f_b{$b}_c{$c}_mhz = $&f"
    echo "idd_dco_b{$b}_c{$c}_ma = $&ima"
    echo "i_dac_b{$b}_c{$c}_ua = $&iua"
    echo "i_bias_own_b{$b}_c{$c}_ua = $&iown"
    destroy all
  end
end
.endc
.end
