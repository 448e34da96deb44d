"""Writes the tspc_demux4 retiming-flop setup deck (stdout): a vernier of d edges against ckr.

    python3 benches/blocks/demux_setup.py VDD [F_MHZ]    (run by benches/blocks/sa_run.py at a corner)

The flop: tspc_demux4's input flop (d, ckr); its shift and output clocks ck and ckd4 are held low.
ckr: a bench source with 150 ps edges (20 to 80 %) at F (the corner's top DCO frequency: 912 MHz tt,
720 ss, 1159 ff; default 625) through the last two stages of dco_core's phase buffer (n 1.5/p 3,
n 4/p 8) and 100 um of wire. d: a bench source with 150 ps edges through two inverters, the last the
size of sa_latch's output NAND (n 1/p 2), and the sampler's 20 um of wire (3 fF), as a sampler's q.
After two cycles with d low, d toggles once a cycle; cycle k's edge lies x_k from the clock source's edge, x walking from
-300 ps to +60 ps in 5 ps steps, each x once rising and once falling.
Figures: setup_rise_ps, setup_fall_ps: the least d-to-clock time (d pin 50 % to ckr pin 50 %) for
which that cycle and every earlier one (with more time) took the new value with a clock-to-r delay
within 10 % of the first cycles'; setup_ps, the larger; tcq_r_ps, that first clock-to-r delay (worst
of rise and fall); cin_d_ff, the d pin's charge over a rising edge / vdd.
"""

import sys

VDD = float(sys.argv[1])
F_HZ = float(sys.argv[2]) * 1e6 if len(sys.argv) > 2 else 625e6
T = 1 / F_HZ
RAMP = 0.15e-9 / 0.6
T0 = 4e-9
XS = [(-300 + 5 * i) * 1e-12 for i in range(73)]      # -300 .. +60 ps
CYCLES = 2 * len(XS)


def fmt(points):
    return "PWL(" + " ".join(f"{t * 1e9:.4f}n {v:.4f}" for t, v in points) + ")"


def main():
    # two cycles with d low before the vernier, so that r starts from a known state
    clock, t = [(0.0, 0.0)], T0 - 2 * T
    for k in range(CYCLES + 3):
        clock += [(t - RAMP / 2, 0.0), (t + RAMP / 2, VDD), (t + T / 2 - RAMP / 2, VDD), (t + T / 2 + RAMP / 2, 0.0)]
        t += T
    # d source is inverted twice by its driver: the source's level is d's
    level, dsrc = 0.0, [(0.0, 0.0)]
    for k in range(CYCLES):
        x = XS[k // 2]
        tk = T0 + k * T + x
        new = VDD - level
        dsrc += [(tk - RAMP / 2, level), (tk + RAMP / 2, new)]
        level = new
    tstop = T0 + CYCLES * T + 0.2e-9
    lines = [
        "tspc_demux4 retiming flop: setup time by a vernier of d edges against ckr",
        f"Vdd vdd 0 {VDD}",
        f"Vck cks 0 {fmt(clock)}",
        "XB2N ckm cks 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1",
        "XB2P ckm cks vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1",
        "XB3N ckr ckm 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1",
        "XB3P ckr ckm vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1",
        "Cw_ckr ckr 0 15f",
        f"Vds ds 0 {fmt(dsrc)}",
        "XD1N dm ds 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1",
        "XD1P dm ds vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1",
        "XD2N da dm 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1",
        "XD2P da dm vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1",
        "Cw_d da 0 3f",
        "Vid da d 0",
        "Xd d ckr 0 0 q0 q1 q2 q3 vdd 0 tspc_demux4",
        ".control", "set num_threads=1", f"tran 2p {tstop * 1e9:.4f}n",
        "let vh = v(vdd)[0]/2",
        "let okr = 1", "let okf = 1", "let sr = 1", "let sf = 1",
    ]
    # reference clock-to-r from the first two cycles (300 ps of setup)
    for k in range(CYCLES):
        tc_search = T0 + k * T - T / 4
        lines += [f"meas tran tc when v(ckr)=$&vh rise=1 td={tc_search * 1e9:.4f}n",
                  f"meas tran tdd when v(d)=$&vh cross=1 td={(T0 + k * T + XS[k // 2] - T / 4) * 1e9:.4f}n",
                  "let tread = tc + 0.6e-9",
                  "meas tran rv find v(xd.r) at=$&tread",
                  "let tq = 1"]
        rising = k % 2 == 0
        want = 1 if rising else 0
        lines += [f"if (rv gt vh) eq {want}",
                  "  let tcm = tc - 20e-12",
                  "  meas tran tq trig v(ckr) val=$&vh rise=1 td=$&tcm targ v(xd.r) val=$&vh cross=1 td=$&tc",
                  "end"]
        if k < 2:
            lines += [f"let ref{k} = tq", f"if (ref{k} ge {T / 2:.4e}) or (ref{k} le 0)", "  let okr = 0", "  let okf = 0", "end"]
        ok, s = ("okr", "sr") if rising else ("okf", "sf")
        ref = "ref0" if rising else "ref1"
        lines += [f"if ({ok} eq 1) and ((rv gt vh) eq {want}) and (tq le 1.1*{ref}) and (tq gt 0)",
                  f"  let {s} = tc - tdd",
                  "else",
                  f"  let {ok} = 0",
                  "end"]
    rise_from = T0 + 0 * T + XS[0] - 0.2e-9
    lines += [
        "let x = sr*1e12", "echo \"setup_rise_ps = $&x\"",
        "let x = sf*1e12", "echo \"setup_fall_ps = $&x\"",
        "let x = max(sr, sf)*1e12", "echo \"setup_ps = $&x\"",
        "let x = max(ref0, ref1)*1e12", "echo \"tcq_r_ps = $&x\"",
        f"meas tran qd integ i(Vid) from={rise_from * 1e9:.4f}n to={(T0 - 60e-12) * 1e9:.4f}n",
        "let x = qd/v(vdd)[0]*1e15", "echo \"cin_d_ff = $&x\"",
        ".endc", ".end",
    ]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
