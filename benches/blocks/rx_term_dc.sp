* rx_term_dc: termination resistance, centre-tap level and supply current, en_fast low and high
* Stimulus: ideal currents into the pads: 1 mA differential; 10 uA of common mode (1 mA with en_fast
* high) for the Thevenin resistance that the off-chip DC blocks see. Loads: none at DC (stage 1's
* gates draw nothing).
* Prints: rdiff_ohm (pad to pad, target 100), vcm_v (~1.2), idd_ua (static, <= 200),
*         rcm_fast_ohm, vcm_fast_v, idd_fast_ma (en_fast high), rcm_slow_ohm.
Vdd vdd 0 {vdd}
Vfast en_fast 0 0
Idp 0 padp 0
Idn padn 0 0
Icp 0 padp 0
Icn 0 padn 0
Xterm padp padn en_fast vdd 0 rx_term
.control
set num_threads=1
op
let vcm = (v(padp)+v(padn))/2
let idd = -i(vdd)*1e6
echo "vcm_v = $&vcm"
echo "idd_ua = $&idd"
alter idp dc = 1m
alter idn dc = 1m
op
let rd = (v(padp)-v(padn))/1m
echo "rdiff_ohm = $&rd"
alter idp dc = 0
alter idn dc = 0
alter icp dc = 5u
alter icn dc = 5u
op
let rcs = ((v(padp)+v(padn))/2 - op1.vcm)/10u
echo "rcm_slow_ohm = $&rcs"
alter icp dc = 0
alter icn dc = 0
alter vfast dc = $&vdd
op
let vcmf = (v(padp)+v(padn))/2
let iddf = -i(vdd)*1e3
echo "vcm_fast_v = $&vcmf"
echo "idd_fast_ma = $&iddf"
alter icp dc = 0.5m
alter icn dc = 0.5m
op
let rcf = ((v(padp)+v(padn))/2 - op4.vcmf)/1m
echo "rcm_fast_ohm = $&rcf"
.endc
.end
