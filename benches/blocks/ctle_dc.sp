* ctle_dc: DC transfer of rx_term + two ctle_stage over +-0.4 V differential at the pads; en low state
* Stimulus: the pads driven by ideal DC sources at a 1.2 V common mode (the pads' own level), the
* differential swept -0.4 to +0.4 V. Loads: four sampler inputs a side + 150 um of wire on stage 2.
* Prints: gain1_db, gain2_db (small signal at 0 V), linerr1_pct, linerr2_pct (departure of the
* output at +-0.4 V from the small-signal line, the worse side, either sign), ocm1_v, ocm2_v, idd_ma (on),
* off_out_v (stage 2 outputs with en low), idd_off_ua (both stages off, rx_term and bench diode on).
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vfast en_fast 0 0
Ibias vdd nbias 100u $ stands in for bias_gen's nbias_ctle: 100 uA into a 2-unit diode
XMd nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
Vcm cm 0 1.2
Vdp padp cm 0
Edn padn cm padp cm -1
Xterm padp padn en_fast vdd 0 rx_term
X1 padp padn o1p o1n b0 b1 b2 en nbias vdd 0 ctle_stage
X2 o1p o1n o2p o2n b0 b1 b2 en nbias vdd 0 ctle_stage
XLp 0 o2p 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XLn 0 o2n 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
Ccw_o2p o2p 0 22.5f
Ccw_o2n o2n 0 22.5f
.control
set num_threads=1
op
let ocm1 = (v(o1p)+v(o1n))/2
let ocm2 = (v(o2p)+v(o2n))/2
let idd = -i(vdd)*1e3
echo "ocm1_v = $&ocm1"
echo "ocm2_v = $&ocm2"
echo "idd_ma = $&idd"
dc vdp -0.2 0.2 0.005
let vi = 2*v(padp,cm)
let v1 = v(o1p)-v(o1n)
let v2 = v(o2p)-v(o2n)
let n0 = 40
let a1 = (v1[41]-v1[39])/(vi[41]-vi[39])
let a2 = (v2[41]-v2[39])/(vi[41]-vi[39])
let g1 = 20*log10(abs(a1))
let g2 = 20*log10(abs(a2))
let c1 = 100*max(abs(abs(v1[80]-v1[40])/(0.4*abs(a1)) - 1), abs(abs(v1[0]-v1[40])/(0.4*abs(a1)) - 1))
let c2 = 100*max(abs(abs(v2[80]-v2[40])/(0.4*abs(a2)) - 1), abs(abs(v2[0]-v2[40])/(0.4*abs(a2)) - 1))
echo "gain1_db = $&g1"
echo "gain2_db = $&g2"
echo "linerr1_pct = $&c1"
echo "linerr2_pct = $&c2"
alter ven dc = 0
op
let offv = (v(o2p)+v(o2n))/2
let iddo = -i(vdd)*1e6
echo "off_out_v = $&offv"
echo "idd_off_ua = $&iddo"
.endc
.end
