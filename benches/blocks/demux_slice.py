"""The sampler slice at a given DCO frequency: four samplers, four tspc_demux4 and clk_div.

    python3 benches/blocks/demux_slice.py VDD F_MHZ [DELAY_PS]  writes the deck (stdout)
    python3 benches/blocks/demux_slice.py --post RUNDIR         reads its waveforms, prints figures
    (both run by benches/blocks/sa_run.py: the DCO's bottom, 310 MHz, at ss_cold; its top, 1250 MHz,
    at ff; 625 MHz at any corner. demux_slice_625.sp and demux_slice_1g25.sp are the first, fixed
    versions of this bench.)

Clocks: five bench sources with 150 ps edges (20 to 80 %) at quadrature, each through the last two
stages of its dco_core buffer (ck0, ck90, ck270: n 1.5/p 3, n 4/p 8; ck180, which also clocks the four
shift registers: n 3/p 6, n 9/p 18; ckdiv: n 1.5/p 3, n 2/p 4) and its wire
(ck0, ck90, ck270 100 um; ck180 200 um; ckdiv 30 um). Four sa_latch on ck0/ck90/ck180/ck270, each q
into a tspc_demux4 wired as doc/interfaces.md (D0 and E90 retimed on ck270, D180 on ck0, E270 on ck90,
all shifted on ck180); clk_div from ckdiv with en rising after three periods; its ckd4 into the four
demultiplexers and clk_word into 20 fF of logic; every q0..q3 into one logic input (2 fF).
Input: 100 mV differential at the CTLE output's common mode (vdd - 0.95 mA x 520 ohm) through 520 ohm
a side and 150 um of wire, in quarter-period slots centred on the samplers' instants: slot 4p is the
data bit 2p (D0), 4p+1 the edge value after it (E90), 4p+2 bit 2p+1 (D180), 4p+3 the edge after that
(E270); all slots from one PRBS7 (x^7 + x^6 + 1, seed 0x5A), so e_in is tested too. DELAY_PS (default
0) moves the slots later, onto the samplers' real instants: the clock buffers' delay. At ss the
buffers take about 140 ps, and at 770 MHz a slot's edge (T/8 = 162 ps from the source's instant)
then fell inside D180's aperture: run ss with 140.
Check: at each ckd4 rise after 12 periods, with m the index of the last ck180 rise before it (counted
from the first), q3 of each demultiplexer must hold period m-1, q2 m-2, q1 m-3, q0 m-4 (q0 oldest),
read two periods after the load.
Figures: errors, bits; errors_misaligned (D0 against the pattern one period off: near bits/8 shows that
the comparison can fail); m_retime_su_ps and m_retime_h_ps (over the four demultiplexers and every
cycle: ckr's rising crossing less the sampler q's last change before it, and q's next change less
it; against the retiming flop's setup and the flop's hold); m_load_su_ps and m_load_h_ps (ckd4's
rising crossing less D0's s4 last change before it, and s4's next change less it); t_div_ps (ckdiv
rising to ckd4 rising).
"""

import sys
from pathlib import Path

import numpy as np

PERIODS = 40
T_OFF = 1.0e-9                     # ck0's first mid-rail crossing at its source
RAMP = 0.15e-9 / 0.6
PHASE = {"ck0": 0.0, "ck90": 0.25, "ck180": 0.5, "ck270": 0.75, "ckdiv": 0.0}
WIRE = {"ck0": "15f", "ck90": "15f", "ck180": "30f", "ck270": "15f", "ckdiv": "5f"}
LAST = {"ckdiv": ("2", "4", "0.58", "1.16", "4.58", "8.58"), "ck180": ("9", "18", "2.61", "5.22", "18.58", "36.58")}
SECOND = {"ck180": ("3", "6", "0.87", "1.74", "6.58", "12.58")}
SAMPLERS = {"d0": ("ck0", "ck270", 0), "e90": ("ck90", "ck270", 1), "d180": ("ck180", "ck0", 2),
            "e270": ("ck270", "ck90", 3)}   # clock, ckr, slot index within a period


def prbs7(n, seed=0x5A):
    state, out = seed & 0x7F, []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return out


def fmt(points):
    return "PWL(" + " ".join(f"{t * 1e9:.4f}n {v:.4f}" for t, v in points) + ")"


def deck(vdd, f_hz, delay_s=0.0):
    T = 1 / f_hz
    tstop = T_OFF + PERIODS * T
    slots = prbs7(4 * PERIODS + 8)
    cm = vdd - 0.95e-3 * 520
    lines = ["sampler slice: four sa_latch, four tspc_demux4, clk_div; sent slots against q0..q3",
             f"Vdd vdd 0 {vdd}"]
    for name, phase in PHASE.items():
        pts, t = [(0.0, 0.0)], T_OFF + phase * T
        while t < tstop + T:
            pts += [(t - RAMP / 2, 0.0), (t + RAMP / 2, vdd), (t + T / 2 - RAMP / 2, vdd), (t + T / 2 + RAMP / 2, 0.0)]
            t += T
        wn, wp, adn, adp, pdn, pdp = LAST.get(name, ("4", "8", "1.16", "2.32", "8.58", "16.58"))
        sn, sp, sadn, sadp, spdn, spdp = SECOND.get(name, ("1.5", "3", "0.435", "0.87", "3.58", "6.58"))
        lines += [f"Vs_{name} s_{name} 0 {fmt(pts)}",
                  f"XB2N_{name} m_{name} s_{name} 0 0 sky130_fd_pr__nfet_01v8 W={sn} L=0.15 nf=1 ad={sadn} as={sadn} pd={spdn} ps={spdn} m=1",
                  f"XB2P_{name} m_{name} s_{name} vdd vdd sky130_fd_pr__pfet_01v8 W={sp} L=0.15 nf=1 ad={sadp} as={sadp} pd={spdp} ps={spdp} m=1",
                  f"XB3N_{name} {name} m_{name} 0 0 sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={adn} as={adn} pd={pdn} ps={pdn} m=1",
                  f"XB3P_{name} {name} m_{name} vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={adp} as={adp} pd={pdp} ps={pdp} m=1",
                  f"Cw_{name} {name} 0 {WIRE[name]}"]
    # slot k is centred on sampler instant k (T_OFF + k T/4) and changes T/8 either side
    pts, edge = [(0.0, 0.05 if slots[0] else -0.05)], 30e-12
    for k in range(1, 4 * PERIODS + 4):
        t = T_OFF + delay_s + (k - 1) * T / 4 + T / 8
        a, b = (0.05 if slots[k - 1] else -0.05), (0.05 if slots[k] else -0.05)
        pts += [(t - edge / 2, a), (t + edge / 2, b)]
    t_en = T_OFF + 3 * T + T / 4
    lines += [f"Vdm dd 0 {fmt(pts)}",
              f"Bsp sp 0 V={cm:.4f}+v(dd)", f"Bsn sn 0 V={cm:.4f}-v(dd)",
              "Rsp sp inp 520", "Rsn sn inn 520", "Ccw_inp inp 0 22.5f", "Ccw_inn inn 0 22.5f",
              f"Ven en 0 {fmt([(0, 0), (t_en - RAMP / 2, 0), (t_en + RAMP / 2, vdd)])}",
              "Xdv ckdiv en ckd4 ckd4b clk_word vdd 0 clk_div", "Cword clk_word 0 20f"]
    for s, (ck, ckr, _) in SAMPLERS.items():
        lines += [f"Xs_{s} {ck} inp inn q_{s} qb_{s} vdd 0 sa_latch",
                  f"Xd_{s} q_{s} {ckr} ck180 ckd4 {s}q0 {s}q1 {s}q2 {s}q3 vdd 0 tspc_demux4",
                  *[f"Cl_{s}{k} {s}q{k} 0 2f" for k in range(4)]]
    vectors = ["v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)", "v(ckdiv)", "v(ckd4)", "v(xd_d0.s4)"]
    vectors += [f"v(q_{s})" for s in SAMPLERS] + [f"v({s}q{k})" for s in SAMPLERS for k in range(4)]
    tmax = min(5e-12, T / 300)
    lines += [".control", "set num_threads=1", f"tran {tmax * 1e12:.3g}p {tstop * 1e9:.4f}n",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"wrdata slice.dat {' '.join(vectors)}",
              f"echo \"f_mhz = {f_hz / 1e6:g}\"", f"echo \"vdd_v = {vdd}\"", ".endc", ".end"]
    return "\n".join(lines)


def read_wrdata(path):
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: no waveform")
    names = lines[0].split()
    data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: columns do not match {len(names)} names")
    return {name: data[:, k] for k, name in enumerate(names)}


def crossings(t, v, level, rising=None):
    a, b = v[:-1] - level, v[1:] - level
    if rising is None:
        k = np.nonzero(a * b < 0)[0]
    elif rising:
        k = np.nonzero((a < 0) & (b >= 0))[0]
    else:
        k = np.nonzero((a > 0) & (b <= 0))[0]
    return t[k] + (t[k + 1] - t[k]) * (level - v[k]) / (v[k + 1] - v[k])


def margins(edges, changes):
    """(least time from a data change to the next clock edge, least time from a clock edge to the
    next data change), over the clock edges that have a change on both sides."""
    su, h = np.inf, np.inf
    for e in edges:
        before, after = changes[changes < e], changes[changes > e]
        if before.size and after.size:
            su, h = min(su, e - before[-1]), min(h, after[0] - e)
    return su, h


def judge(w, vdd, f_hz):
    T = 1 / f_hz
    t, vh = w["time"], vdd / 2
    slots = prbs7(4 * PERIODS + 8)
    ck180 = crossings(t, w["v(ck180)"], vh, True)
    loads = crossings(t, w["v(ckd4)"], vh, True)
    loads = loads[(loads > T_OFF + 12 * T) & (loads + 2 * T < t[-1])]
    if loads.size < 4:
        raise ValueError(f"only {loads.size} ckd4 loads to compare")
    errors = errors_mis = bits = 0
    for tl in loads:
        m = np.count_nonzero(ck180 < tl) - 1        # index of the last ck180 rise before the load
        t_read = tl + 2 * T
        for s, (_, _, index) in SAMPLERS.items():
            for k in range(4):
                p = m - 4 + k
                got = int(np.interp(t_read, t, w[f"v({s}q{k})"]) > vh)
                errors += got != slots[4 * p + index]
                if s == "d0":
                    errors_mis += got != slots[4 * (p + 1) + index]
                bits += 1
    su_r, h_r = np.inf, np.inf
    t_from = T_OFF + 6 * T
    for s, (_, ckr, _) in SAMPLERS.items():
        edges = crossings(t, w[f"v({ckr})"], vh, True)
        a, b = margins(edges[edges > t_from], crossings(t, w[f"v(q_{s})"], vh))
        su_r, h_r = min(su_r, a), min(h_r, b)
    su_l, h_l = margins(loads, crossings(t, w["v(xd_d0.s4)"], vh))
    ckdiv = crossings(t, w["v(ckdiv)"], vh, True)
    t_div = np.mean([tl - ckdiv[ckdiv < tl][-1] for tl in loads])
    return {"errors": errors, "bits": bits, "errors_misaligned": errors_mis,
            "m_retime_su_ps": su_r * 1e12, "m_retime_h_ps": h_r * 1e12,
            "m_load_su_ps": su_l * 1e12, "m_load_h_ps": h_l * 1e12, "t_div_ps": t_div * 1e12}


def main(argv):
    if argv[0] == "--post":
        folder = Path(argv[1])
        log = (folder / "run.log").read_text()
        f_mhz = float(log.split("f_mhz = ")[1].split()[0])
        vdd = float(log.split("vdd_v = ")[1].split()[0])
        for name, value in judge(read_wrdata(folder / "slice.dat"), vdd, f_mhz * 1e6).items():
            print(f"{name} = {value:.5g}", flush=True)
    else:
        print(deck(float(argv[0]), float(argv[1]) * 1e6, float(argv[2]) * 1e-12 if len(argv) > 2 else 0.0))


if __name__ == "__main__":
    main(sys.argv[1:])
