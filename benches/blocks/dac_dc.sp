* dac_dc: idac10's current at every binary carry, by operating point, into the real summing node
* bias_gen feeds the DAC reference, dco_core (band 1, the band that holds 625 MHz at tt) holds
* ifine at its PMOS diode voltage. For each carry k (code 2^k - 1 -> 2^k) it prints the step in
* LSBs (1 = ideal; DNL = step - 1), where LSB = I(1023)/1023. With the mismatch corner (tt_mm by
* benches/blocks/dco_corner.py, a seed a run) the same deck gives one sample.
.param band=1
Vdd vdd 0 {vdd}
Vb0 band0 0 {vdd*(band-2*floor(band/2))}
Vb1 band1 0 {vdd*floor(band/2)}
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
Vc6 c6 0 0
Vc7 c7 0 0
Vc8 c8 0 0
Vc9 c9 0 0
Xbias vdd nbias_ctle iref_dco iref_dac vdd 0 bias_gen
Xdac c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 iref_dac iout vdd 0 idac10
Vmdac ifine iout 0
Xdco vdd band0 band1 ifine iref_dco ck0 ck90 ck180 ck270 ckdiv vdd 0 dco_core
Vctle ctle_tail 0 1.0
XNctle ctle_tail nbias_ctle 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=80
.control
set num_threads=1
* codes are set by alter on the sources (no alterparam/reset, which would draw the mismatch
* again); each op makes a new plot, so values carried across ops are shell variables
op
let t = v(vdd)
set vd = $&t
set worst_hi = 0
set worst_lo = 10
foreach k 10 1 2 3 4 5 6 7 8 9
  foreach side 0 1
    let code = 2^$k - 1 + $side
    if $k = 10
      let code = 1023
    end
    foreach j 0 1 2 3 4 5 6 7 8 9
      let lv = $vd*(floor(code/2^$j) - 2*floor(code/2^($j+1)))
      alter vc{$j} dc = $&lv
    end
    op
    let t = i(Vmdac)
    set i{$side} = $&t
  end
  if $k = 10
    set ifs = $i0
    let lsb_na = $ifs/1023*1e9
    let vf = v(ifine)
    echo "i_lsb_na = $&lsb_na"
    echo "ifine_v = $&vf"
  else
    let st = ($i1 - $i0)/($ifs/1023)
    echo "carry{$k}_step_lsb = $&st"
    if st > $worst_hi
      set worst_hi = $&st
    end
    if st < $worst_lo
      set worst_lo = $&st
    end
  end
end
echo "carry_step_max_lsb = $worst_hi"
echo "carry_step_min_lsb = $worst_lo"
.endc
.end
