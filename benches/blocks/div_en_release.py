"""clk_div with en released at every phase of a running ckdiv: the first output edges must be clean.

    python3 benches/blocks/div_en_release.py VDD [F_MHZ]        writes the deck (stdout)
    python3 benches/blocks/div_en_release.py --post RUNDIR      reads its waveforms, prints figures
    (both run by benches/blocks/sa_run.py at a corner: 310 MHz at ss_cold, 625 at tt, 1250 at ff)

PHASES copies of clk_div, each with its own ckdiv buffer from one bench clock (150 ps edges, 20 to
80 %; the buffer is the last two stages of dco_core's ckdiv buffer, n 1.5/p 3 and n 2/p 4, and its
30 um of wire) and its own en, a bench source with 150 ps edges through two logic inverters
(n 0.42/p 0.84, n 0.65/p 1.3). Copy j releases en (its source's mid-rail point) at -0.1 + 0.7 j/15
of a ckdiv period from a rising edge of the clock source: the high half and 0.1 period either side
(the buffers delay ckdiv and en alike by about a gate or two). Loads: ckd4 into four
demultiplexer ckd4 pins (their local inverter), clk_word into 20 fF of logic.
Figures, worst over the copies, on ckd4, ckd4b and clk_word from the release on:
  en_runts        excursions that leave one rail band (below 20 % or above 80 % of vdd) and come back
                  to it without reaching the other: a runt that one flop may take and another not;
  en_min_width_pct  the shortest high or low time between mid-rail crossings after the first edge,
                  in % of the output's nominal half period (2 and 4 ckdiv periods): an early edge;
  en_first_edges  copies whose ckd4 rose at all (all must, within the run);
  en_align_ps     the largest departure of a ckd4 edge's delay from the last ckdiv rising crossing,
                  against the copy's own steady delay (an edge not aligned to the clock).
"""

import sys
from pathlib import Path

import numpy as np

PHASES = 16
RAMP = 0.15e-9 / 0.6
OUTPUTS = {"ckd4": 2, "ckd4b": 2, "word": 4}     # nominal half period in ckdiv periods


def fmt(points):
    return "PWL(" + " ".join(f"{t * 1e9:.4f}n {v:.4f}" for t, v in points) + ")"


def deck(vdd, f_hz):
    T = 1 / f_hz
    t_first = 1.0e-9
    t_rel0 = t_first + 3 * T               # releases over the fourth period of the clock source
    tstop = t_rel0 + T + 20 * T + 0.2e-9   # five word periods after the last release
    clock, t = [(0.0, 0.0)], t_first
    while t < tstop:
        clock += [(t - RAMP / 2, 0.0), (t + RAMP / 2, vdd), (t + T / 2 - RAMP / 2, vdd), (t + T / 2 + RAMP / 2, 0.0)]
        t += T
    lines = ["clk_div: en released at every phase of a running ckdiv",
             f"Vdd vdd 0 {vdd}", f"Vck cks 0 {fmt(clock)}"]
    for j in range(PHASES):
        tr = t_rel0 + (-0.1 + 0.7 * j / (PHASES - 1)) * T
        lines += [
            f"Ven{j} ens{j} 0 {fmt([(0, 0), (tr - RAMP / 2, 0), (tr + RAMP / 2, vdd)])}",
            f"XE1N{j} enm{j} ens{j} 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1",
            f"XE1P{j} enm{j} ens{j} vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1",
            f"XE2N{j} en{j} enm{j} 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1",
            f"XE2P{j} en{j} enm{j} vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=2.88 ps=2.88 m=1",
            f"XC2N{j} ckm{j} cks 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1",
            f"XC2P{j} ckm{j} cks vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1",
            f"XC3N{j} ckdiv{j} ckm{j} 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1",
            f"XC3P{j} ckdiv{j} ckm{j} vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1",
            f"Cw_ckdiv{j} ckdiv{j} 0 5f",
            f"Xdv{j} ckdiv{j} en{j} ckd4{j} ckd4b{j} word{j} vdd 0 clk_div",
            *[f"XL{j}{p}N l{j}{p} ckd4{j} 0 0 sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=1\n"
              f"XL{j}{p}P l{j}{p} ckd4{j} vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=1\n"
              f"Cl{j}{p} l{j}{p} 0 10f" for p in "abcd"],
            f"Cw{j} word{j} 0 20f",
        ]
    vectors = ["v(cks)"] + [f"v({n}{j})" for j in range(PHASES) for n in ("en", "ckdiv", "ckd4", "ckd4b", "word")]
    lines += [".control", "set num_threads=1", f"tran 5p {tstop * 1e9:.4f}n",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"wrdata en_release.dat {' '.join(vectors)}",
              f"echo \"f_mhz = {f_hz / 1e6:g}\"", f"echo \"vdd_v = {vdd}\"", ".endc", ".end"]
    return "\n".join(lines)


def read_wrdata(path):
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: no waveform")
    names = lines[0].split()
    data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape[1] if data.ndim == 2 else 0} columns for {len(names)} names")
    return {name: data[:, k] for k, name in enumerate(names)}


def crossings(t, v, level, rising):
    """Times where v crosses level upward (rising) or downward, by linear interpolation."""
    a, b = v[:-1] - level, v[1:] - level
    k = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    return t[k] + (t[k + 1] - t[k]) * (level - v[k]) / (v[k + 1] - v[k])


def runts(v, vdd):
    """Excursions that leave a rail band (< 20 % or > 80 % of vdd) and return to it without
    reaching the other band."""
    lo, hi = 0.2 * vdd, 0.8 * vdd
    state = "low" if v[0] < lo else "high" if v[0] > hi else None
    count, away = 0, False
    for x in v:
        if state == "low":
            if x > hi:
                state, away = "high", False
            elif x > lo:
                away = True
            elif away:
                count, away = count + 1, False
        elif state == "high":
            if x < lo:
                state, away = "low", False
            elif x < hi:
                away = True
            elif away:
                count, away = count + 1, False
        else:
            state = "low" if x < lo else "high" if x > hi else None
    return count


def widths(t, v, vdd, t_from):
    """High and low times between successive mid-rail crossings after t_from (the first one starts
    at the first crossing)."""
    up = crossings(t, v, vdd / 2, True)
    dn = crossings(t, v, vdd / 2, False)
    edges = np.sort(np.concatenate([up[up > t_from], dn[dn > t_from]]))
    return np.diff(edges)


def judge(wave, vdd, f_hz):
    T = 1 / f_hz
    t = wave["time"]
    worst_runts, worst_width, rose, worst_align = 0, np.inf, 0, 0.0
    for j in range(PHASES):
        en = wave[f"v(en{j})"]
        t_rel = crossings(t, en, vdd / 2, True)
        if t_rel.size != 1:
            raise ValueError(f"copy {j}: en crossed mid-rail {t_rel.size} times, not once")
        after = t > t_rel[0]
        for name, half in OUTPUTS.items():
            v = wave[f"v({name}{j})"]
            worst_runts += runts(v[after], vdd)
            w = widths(t, v, vdd, t_rel[0])
            if w.size < 3:
                raise ValueError(f"copy {j}: {name} made {w.size + 1} edges after the release")
            worst_width = min(worst_width, w.min() / (half * T) * 100)
        ck = crossings(t, wave[f"v(ckdiv{j})"], vdd / 2, True)
        d4 = np.sort(np.concatenate([crossings(t, wave[f"v(ckd4{j})"], vdd / 2, r) for r in (True, False)]))
        d4 = d4[d4 > t_rel[0]]
        rose += d4.size > 0
        delays = np.array([e - ck[ck < e][-1] for e in d4])
        worst_align = max(worst_align, np.abs(delays - delays[-1]).max())
    return {"en_runts": worst_runts, "en_min_width_pct": worst_width, "en_first_edges": rose,
            "en_align_ps": worst_align * 1e12}


def main(argv):
    if argv[0] == "--post":
        folder = Path(argv[1])
        log = (folder / "run.log").read_text()
        f_mhz = float(log.split("f_mhz = ")[1].split()[0])
        vdd = float(log.split("vdd_v = ")[1].split()[0])
        for name, value in judge(read_wrdata(folder / "en_release.dat"), vdd, f_mhz * 1e6).items():
            print(f"{name} = {value:.4g}", flush=True)
    else:
        print(deck(float(argv[0]), float(argv[1]) * 1e6 if len(argv) > 1 else 625e6))


if __name__ == "__main__":
    main(sys.argv[1:])
