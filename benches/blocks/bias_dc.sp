* bias_dc: bias_gen output currents into their real diodes, its own current, and the off state
* en is a CMOS level; each output is loaded by the diode that receives it in the lane (the
* dco_core reference diode, idac10's cascoded reference, and the CTLE diode inside bias_gen). Zero-volt sources
* in series measure the currents.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xb en nbias_ctle idco idac vdd 0 bias_gen
Vmdco idco dco_d 0
XNdco dco_d dco_d 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ dco_core's reference diode
Vmdac idac dac_d 0
* idac10's cascoded reference as in cells/idac10.spice: 62 kohm down to the units' gate line, the cascode, 59 units
XRdac dac_d dac_g 0 sky130_fd_pr__res_high_po W=0.69 L=130 m=1
XNdacc dac_g dac_d dac_z 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XNdac dac_z dac_g 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=59
* one CTLE tail unit (1/40 of a stage) to read the mirrored current: 50 uA a unit at tt
Vmct ct 0 1.0
XNct ct nbias_ctle 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
.control
set num_threads=1
op
let i_dco = i(Vmdco)*1e6
let i_dac = i(Vmdac)*1e6
let i_ctle_unit = i(Vmct)*1e6
let i_own = (-i(Vdd) - i(Vmdco) - i(Vmdac))*1e6
echo "iref_dco_ua = $&i_dco"
echo "iref_dac_ua = $&i_dac"
echo "ctle_unit_ua = $&i_ctle_unit"
echo "bias_own_ua = $&i_own"
echo "nbias_ctle_v = $&v(nbias_ctle)"
alter Ven dc = 0
op
let off_dco = i(Vmdco)*1e9
let off_ct = i(Vmct)*1e9
echo "off_iref_dco_na = $&off_dco"
echo "off_ctle_unit_na = $&off_ct"
.endc
.end
