"""Writes the sa_latch kickback deck (stdout): four samplers on one CTLE output, as in the lane.

    python3 benches/blocks/sa_kick.py VDD [F_MHZ]    (run by benches/blocks/sa_run.py at a corner)

Input: the CTLE output's common mode, vdd - 0.95 mA x 520 ohm, through 520 ohm a side (ctle_stage's
load resistors), 150 um of wire (22.5 fF) a side. The source is a staircase of differential levels,
one a quarter period, changing T/8 (200 ps at 625 MHz) after each sampling instant so that every
sampler decides on a settled level; the levels are +-3 and +-10 mV (steps <= 20 mV leave under
0.2 mV of settling 150 ps after a step, tau = 520 ohm x ~45 fF = 23 ps; run it at 625 MHz).
Clocks: four bench sources, 150 ps from 20 to 80 %, at quadrature (D0 on ck0, E90 on ck90, D180 on
ck180, E270 on ck270), each through the last two stages of dco_core's phase buffer (n 1.5/p 3,
n 4/p 8) and its wire (100 um; ck180 200 um). Each q drives 1.3 fF (a demultiplexer d pin, measured
in demux_setup) over the sampler's own wire.
Figures, over the decision instants from the third period on (a sampler's clock pin crossing vdd/2,
rising):
  Set a holds the four samplers clocked as in the lane (decisions, common-mode peak); set k the
  same nodes with D0 clocked alone and the other three in precharge, so that D0's kick can be read
  at the others' decision instants without their own kick:
  kick_dm_mv   largest |(inp - inn) - (source p - source n)| in set k over the 50 ps after another
               sampler's decision instant (its clock pin's mid-rail crossing; the aperture lies in
               it: the lane's vernier put it 22 ps after the clock at tt); at D180's instant D0
               precharges. This is the kick's budget figure (doc/interfaces.md);
  kick_dm_sum_mv   the sum of D0's kick over the three windows of one period, worst period: a bound
               on what three aggressors leave at one victim's instant;
  kick_cm_mv   largest |mean(inp, inn) - source common mode| in the same windows;
  kick_cm_peak_mv   the largest common-mode deviation at any time (the old 10 mV figure's measure);
  errors, decisions   decisions that did not follow the sign of their slot, and their count.
"""

import sys

VDD = float(sys.argv[1])
F_HZ = float(sys.argv[2]) * 1e6 if len(sys.argv) > 2 else 625e6
T = 1 / F_HZ
RAMP = 0.15e-9 / 0.6
CM = VDD - 0.95e-3 * 520
PERIODS = 10
T0 = 1.0e-9          # ck0's first mid-rail crossing at the source
PHASES = {"d0": 0.0, "e90": 0.25, "d180": 0.5, "e270": 0.75}
WIRE = {"d0": "15f", "e90": "15f", "d180": "30f", "e270": "15f"}
# slot values in mV, four a period in the order d0 e90 d180 e270; every sampler sees both signs
# and both sizes, and most slots flip the sign of the one before
LEVELS = [3, -10, -3, 10, -3, 10, 3, -10, 10, 3, -10, -3, -10, -3, 10, 3, 3, -3, 10, -10]


def slot_mv(k):
    return LEVELS[k % len(LEVELS)]


def fmt(points):
    return "PWL(" + " ".join(f"{t * 1e9:.4f}n {v:.5f}" for t, v in points) + ")"


def clock(phase):
    pts, t = [(0.0, 0.0)], T0 + phase * T
    while t < T0 + (PERIODS + 1) * T:
        pts += [(t - RAMP / 2, 0.0), (t + RAMP / 2, VDD), (t + T / 2 - RAMP / 2, VDD), (t + T / 2 + RAMP / 2, 0.0)]
        t += T
    return fmt(pts)


def data():
    """Differential source in V: slot k holds from T/8 after instant k-1 to T/8 after instant k."""
    edge = 30e-12
    nslots = 4 * (PERIODS + 1)
    pts = [(0.0, slot_mv(0) / 1e3)]
    for k in range(1, nslots):
        t = T0 + (k - 1) * T / 4 + T / 8     # between sampling instants k-1 and k
        pts += [(t, slot_mv(k - 1) / 1e3), (t + edge, slot_mv(k) / 1e3)]
    return pts


def node_set(s, clocked):
    """One CTLE output (source, 520 ohm a side, wire) with the four samplers; those not in clocked
    sit in precharge (clock pin at 0 V) as load."""
    lines = [
        f"Bsp{s} sp{s} 0 V={CM:.4f}+v(dd)/2",
        f"Bsn{s} sn{s} 0 V={CM:.4f}-v(dd)/2",
        f"Rsp{s} sp{s} inp{s} 520",
        f"Rsn{s} sn{s} inn{s} 520",
        f"Ccw_inp{s} inp{s} 0 22.5f",
        f"Ccw_inn{s} inn{s} 0 22.5f",
    ]
    for name, phase in PHASES.items():
        if name in clocked:
            lines += [
                f"Vcs_{name}{s} cs_{name}{s} 0 {clock(phase)}",
                f"XN2_{name}{s} cm_{name}{s} cs_{name}{s} 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1",
                f"XP2_{name}{s} cm_{name}{s} cs_{name}{s} vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1",
                f"XN3_{name}{s} ck_{name}{s} cm_{name}{s} 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1",
                f"XP3_{name}{s} ck_{name}{s} cm_{name}{s} vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1",
                f"Cw_ck_{name}{s} ck_{name}{s} 0 {WIRE[name]}",
            ]
            clk = f"ck_{name}{s}"
        else:
            clk = "0"
        lines += [f"Xs_{name}{s} {clk} inp{s} inn{s} q_{name}{s} qb_{name}{s} vdd 0 sa_latch",
                  f"Cq_{name}{s} q_{name}{s} 0 1.6f"]
    return lines


def main():
    lines = [
        "sa_latch kickback: samplers on one CTLE output through 520 ohm a side, quadrature clocks",
        f"Vdd vdd 0 {VDD}",
        f"Vdm dd 0 {fmt(data())}",
        "* set a: the four samplers clocked, as in the lane",
        *node_set("a", PHASES),
        "* set k: D0 clocked alone, the others in precharge: its kick at the others' decision instants",
        *node_set("k", ["d0"]),
    ]
    tstop = T0 + (PERIODS + 0.9) * T
    lines += [".control", "set num_threads=1", f"tran 2p {tstop * 1e9:.4f}n",
              "let vh = v(vdd)[0]/2"]
    for s in "ak":
        lines += [f"let aedm{s} = abs(v(inp{s}) - v(inn{s}) - v(sp{s}) + v(sn{s}))",
                  f"let aecm{s} = abs((v(inp{s}) + v(inn{s}))/2 - {CM:.4f})"]
    lines += ["let wdm = 0", "let wcm = 0", "let wsum = 0", "let err = 0", "let dec = 0"]
    # set k: D0's kick over the 50 ps after each other sampler's decision instant, taken at D0's own
    # clock pin (all four buffers are equal): E90 a quarter period after its rising crossing, D180 at
    # its falling crossing (D0's precharge), E270 three quarters after the rising one
    for p in range(2, PERIODS):
        t_search = T0 + p * T - T / 8
        lines += ["let s = 0",
                  f"meas tran tr when v(ck_d0k)=$&vh rise=1 td={t_search * 1e9:.4f}n",
                  "meas tran tf when v(ck_d0k)=$&vh fall=1 td=$&tr"]
        for start in (f"tr + {T / 4:.6e}", "tf", f"tr + {3 * T / 4:.6e}"):
            lines += [f"let ta = {start}", "let tb = ta + 50e-12",
                      "meas tran xd max aedmk from=$&ta to=$&tb",
                      "meas tran xc max aecmk from=$&ta to=$&tb",
                      "let wdm = max(wdm, xd)", "let wcm = max(wcm, xc)", "let s = s + xd"]
        lines.append("let wsum = max(wsum, s)")
    # set a: every decision against the sign of its slot, read from q 0.45 T after the instant
    for name, phase in PHASES.items():
        index = list(PHASES).index(name)
        for p in range(2, PERIODS):
            k = 4 * p + index
            t_read = T0 + (p + phase) * T + 0.45 * T
            want = 1 if slot_mv(k) > 0 else 0
            lines += [f"meas tran qv find v(q_{name}a) at={t_read * 1e9:.4f}n",
                      f"if (qv gt vh) ne {want}", "  let err = err + 1", "end", "let dec = dec + 1"]
    t_from = T0 + 2 * T
    lines += [f"meas tran pcm max aecma from={t_from * 1e9:.4f}n to={tstop * 1e9:.4f}n",
              "let x = wdm*1e3", "echo \"kick_dm_mv = $&x\"",
              "let x = wsum*1e3", "echo \"kick_dm_sum_mv = $&x\"",
              "let x = wcm*1e3", "echo \"kick_cm_mv = $&x\"",
              "let x = pcm*1e3", "echo \"kick_cm_peak_mv = $&x\"",
              "echo \"errors = $&err\"", "echo \"decisions = $&dec\"",
              ".endc", ".end"]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
