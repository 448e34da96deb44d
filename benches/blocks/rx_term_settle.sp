* rx_term_settle: the off-chip DC blocks charging at power-up, with en_fast high (START) and low (R14)
* Stimulus: bench driver of 50 ohm a side held at 0 V and the long channel's DC resistance (20 ohm a
* side: 250 mm of stripline at 64.9 ohm/m and 12 mm of package trace at 305 ohm/m, model/channel.py),
* through 100 nF blocks onto 200 fF pads; every node starts at 0 V (uic), vdd present from t = 0.
* Load: stage 1's gates (negligible at these times). benches/startup.py runs the whole front end
* with the channel's ladder on a supply ramp; this deck is the design check of rx_term alone.
* Prints: t_settle_fast_us (pads' common mode within 10 mV of its final 1.2 V, en_fast high),
*         t_1v0_fast_us (pads reach 1.0 V), t_1v0_slow_us (en_fast low: the case R14 warns of).
Vdd vdd 0 {vdd}
Vfast en_fast 0 {vdd}
Vsp sp 0 0
Vsn sn 0 0
Rsp sp dp 70 $ driver 50 + channel 20
Rsn sn dn 70
Cbp dp padp 100n
Cbn dn padn 100n
Cpp padp 0 200f
Cpn padn 0 200f
Xterm padp padn en_fast vdd 0 rx_term
.control
set num_threads=1
tran 0.2u 1.5m 0 0.5u uic
let pcm = (v(padp)+v(padn))/2
meas tran t1f when pcm=1.0 rise=1
meas tran tsf when pcm=1.19 rise=1
let a = t1f*1e6
let b = tsf*1e6
echo "t_1v0_fast_us = $&a"
echo "t_settle_fast_us = $&b"
alter vfast dc = 0
tran 2u 12m 0 10u uic
let pcm = (v(padp)+v(padn))/2
meas tran t1s when pcm=1.0 rise=1
let c = t1s*1e6
echo "t_1v0_slow_us = $&c"
.endc
.end
