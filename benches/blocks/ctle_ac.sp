* ctle_ac: rx_term + two ctle_stage, small-signal response from the pads at every boost code
* Stimulus: 1 V differential AC from a 50 ohm-a-side source through 100 nF blocks onto 200 fF pads.
* Loads: stage 2 drives four sampler inputs (gate of nfet_01v8 W=2 L=0.15 each) + 150 um of wire.
* Bias: a 100 uA bench current into a 2-unit diode stands in for bias_gen's nbias_ctle.
* Prints per code k: dcgain1_db_ck (stage 1), dcgain_db_ck (both), peak625_db_ck (|H(625 MHz)|/|H(DC)|
* of both; DC read at 1 MHz), fpeak_ghz_ck (frequency of the peak), bw_ghz_c0 (code 0, -3 dB from DC), ocm1_v, ocm2_v
* (output common modes), idd_ma (whole supply, bench bias and rx_term included).
.param code=0
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vb0 b0 0 {vdd*(code-2*floor(code/2))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 b2 0 {vdd*floor(code/4)}
Vfast en_fast 0 0
Ibias vdd nbias 100u
XMd nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
* driver and pads
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180
Rsp sp dp 50
Rsn sn dn 50
Cbp dp padp 100n
Cbn dn padn 100n
Cpp padp 0 200f
Cpn padn 0 200f
Xterm padp padn en_fast vdd 0 rx_term
X1 padp padn o1p o1n b0 b1 b2 en nbias vdd 0 ctle_stage
X2 o1p o1n o2p o2n b0 b1 b2 en nbias vdd 0 ctle_stage
* stage 2 load: four sampler inputs per side and 150 um of met1 to them
XLp1 0 o2p 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XLn1 0 o2n 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
Ccw_o2p o2p 0 22.5f
Ccw_o2n o2n 0 22.5f
.control
set num_threads=1
op
let ocm1 = (v(o1p)+v(o1n))/2
let ocm2 = (v(o2p)+v(o2n))/2
let it = -i(vdd)*1000
echo "ocm1_v = $&ocm1"
echo "ocm2_v = $&ocm2"
echo "idd_ma = $&it"
foreach k 0 1 2 3 4 5 6 7
  alterparam code = $k
  reset
  ac dec 40 1e6 30e9
  let h1db = 20*log10(mag((v(o1p)-v(o1n))/(v(padp)-v(padn))))
  let hdb = 20*log10(mag((v(o2p)-v(o2n))/(v(padp)-v(padn))))
  meas ac g1 find h1db at=1e6
  meas ac g2 find hdb at=1e6
  meas ac g625 find hdb at=625e6
  let pk = g625 - g2
  echo "dcgain1_db_c$k = $&g1"
  echo "dcgain_db_c$k = $&g2"
  echo "peak625_db_c$k = $&pk"
  if $k = 0
    let lvl = g2 - 3
    meas ac f3 when hdb=$&lvl fall=1
    let bw = f3/1e9
    echo "bw_ghz_c0 = $&bw"
  end
  meas ac fpk max_at hdb from=1e6 to=30e9
  let fpkg = fpk/1e9
  echo "fpeak_ghz_c$k = $&fpkg"
end
.endc
.end
