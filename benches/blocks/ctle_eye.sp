* ctle_eye: PRBS7 through the long channel, rx_term, two ctle_stage at boost code 5
* Driver: 50 ohm a side, +-0.4 V open circuit a side, 150 ps edges, 1.25 Gb/s, 0 V differential
* for the first 5 ns (R2). Loads: four sampler inputs a side + 150 um of wire.
* Writes ctle_eye.txt (time, stage 2 differential output); benches/blocks/ctle_eye_dev.py reads it.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vb0 b0 0 {vdd*1}
Vb1 b1 0 {vdd*0}
Vb2 b2 0 {vdd*1}
Vfast en_fast 0 0
Ibias vdd nbias 100u $ stands in for bias_gen's nbias_ctle: 100 uA into a 2-unit diode
XMd nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
Vsp sp 0 PWL(0p 0 5000p 0 5150p -0.4 9800p -0.4 9950p 0.4 10600p 0.4 10750p -0.4 14600p -0.4 14750p 0.4 16200p 0.4 16350p -0.4 19400p -0.4 19550p 0.4 20200p 0.4 20350p -0.4 21000p -0.4 21150p 0.4 21800p 0.4 21950p -0.4 24200p -0.4 24350p 0.4 27400p 0.4 27550p -0.4 29000p -0.4 29150p 0.4 29800p 0.4 29950p -0.4 32200p -0.4 32350p 0.4 33000p 0.4 33150p -0.4 33800p -0.4 33950p 0.4 35400p 0.4 35550p -0.4 37000p -0.4 37150p 0.4 39400p 0.4 39550p -0.4 40200p -0.4 40350p 0.4 41000p 0.4 41150p -0.4 41800p -0.4 41950p 0.4 42600p 0.4 42750p -0.4 44200p -0.4 44350p 0.4 48200p 0.4 48350p -0.4 49000p -0.4 49150p 0.4 49800p 0.4 49950p -0.4 53000p -0.4 53150p 0.4 55400p 0.4 55550p -0.4 57800p -0.4 57950p 0.4 58600p 0.4 58750p -0.4 60200p -0.4 60350p 0.4 61000p 0.4 61150p -0.4 62600p -0.4 62750p 0.4 64200p 0.4 64350p -0.4 65000p -0.4 65150p 0.4 66600p 0.4 66750p -0.4 67400p -0.4 67550p 0.4 68200p 0.4 68350p -0.4 69000p -0.4 69150p 0.4 70600p 0.4 70750p -0.4 71400p -0.4 71550p 0.4 74600p 0.4 74750p -0.4 75400p -0.4 75550p 0.4 77000p 0.4 77150p -0.4 79400p -0.4 79550p 0.4 81000p 0.4 81150p -0.4 81800p -0.4 81950p 0.4 82600p 0.4 82750p -0.4 84200p -0.4 84350p 0.4 85000p 0.4 85150p -0.4 85800p -0.4 85950p 0.4 88200p 0.4 88350p -0.4 89000p -0.4 89150p 0.4 91400p 0.4 91550p -0.4 93000p -0.4 93150p 0.4 94600p 0.4 94750p -0.4 96200p -0.4 96350p 0.4 97000p 0.4 97150p -0.4 97800p -0.4 97950p 0.4 98600p 0.4 98750p -0.4 99400p -0.4 99550p 0.4 100200p 0.4 100350p -0.4 101000p -0.4 101150p 0.4 106600p 0.4 106750p -0.4 111400p -0.4 111550p 0.4 112200p 0.4 112350p -0.4 116200p -0.4 116350p 0.4 117800p 0.4 117950p -0.4)
Vsn sn 0 PWL(0p 0 5000p 0 5150p 0.4 9800p 0.4 9950p -0.4 10600p -0.4 10750p 0.4 14600p 0.4 14750p -0.4 16200p -0.4 16350p 0.4 19400p 0.4 19550p -0.4 20200p -0.4 20350p 0.4 21000p 0.4 21150p -0.4 21800p -0.4 21950p 0.4 24200p 0.4 24350p -0.4 27400p -0.4 27550p 0.4 29000p 0.4 29150p -0.4 29800p -0.4 29950p 0.4 32200p 0.4 32350p -0.4 33000p -0.4 33150p 0.4 33800p 0.4 33950p -0.4 35400p -0.4 35550p 0.4 37000p 0.4 37150p -0.4 39400p -0.4 39550p 0.4 40200p 0.4 40350p -0.4 41000p -0.4 41150p 0.4 41800p 0.4 41950p -0.4 42600p -0.4 42750p 0.4 44200p 0.4 44350p -0.4 48200p -0.4 48350p 0.4 49000p 0.4 49150p -0.4 49800p -0.4 49950p 0.4 53000p 0.4 53150p -0.4 55400p -0.4 55550p 0.4 57800p 0.4 57950p -0.4 58600p -0.4 58750p 0.4 60200p 0.4 60350p -0.4 61000p -0.4 61150p 0.4 62600p 0.4 62750p -0.4 64200p -0.4 64350p 0.4 65000p 0.4 65150p -0.4 66600p -0.4 66750p 0.4 67400p 0.4 67550p -0.4 68200p -0.4 68350p 0.4 69000p 0.4 69150p -0.4 70600p -0.4 70750p 0.4 71400p 0.4 71550p -0.4 74600p -0.4 74750p 0.4 75400p 0.4 75550p -0.4 77000p -0.4 77150p 0.4 79400p 0.4 79550p -0.4 81000p -0.4 81150p 0.4 81800p 0.4 81950p -0.4 82600p -0.4 82750p 0.4 84200p 0.4 84350p -0.4 85000p -0.4 85150p 0.4 85800p 0.4 85950p -0.4 88200p -0.4 88350p 0.4 89000p 0.4 89150p -0.4 91400p -0.4 91550p 0.4 93000p 0.4 93150p -0.4 94600p -0.4 94750p 0.4 96200p 0.4 96350p -0.4 97000p -0.4 97150p 0.4 97800p 0.4 97950p -0.4 98600p -0.4 98750p 0.4 99400p 0.4 99550p -0.4 100200p -0.4 100350p 0.4 101000p 0.4 101150p -0.4 106600p -0.4 106750p 0.4 111400p 0.4 111550p -0.4 112200p -0.4 112350p 0.4 116200p 0.4 116350p -0.4 117800p -0.4 117950p 0.4)
Rsp sp txp 50
Rsn sn txn 50
Xch txp txn padp padn channel_long
Xterm padp padn en_fast vdd 0 rx_term
X1 padp padn o1p o1n b0 b1 b2 en nbias vdd 0 ctle_stage
X2 o1p o1n o2p o2n b0 b1 b2 en nbias vdd 0 ctle_stage
* stage 2 load: four sampler inputs a side (gate of nfet_01v8 W=2 L=0.15) and 150 um of met1
XLp 0 o2p 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XLn 0 o2n 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
Ccw_o2p o2p 0 22.5f
Ccw_o2n o2n 0 22.5f
.control
set num_threads=1
tran 5p 119.400n 0 5p
let vd = v(o2p) - v(o2n)
let vcm2 = (v(o2p) + v(o2n))/2
meas tran ocm2_v avg vcm2 from=1n to=4n
wrdata ctle_eye.txt vd
.endc
.end
